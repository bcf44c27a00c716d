SILTRIMSAR datasheet
====================

SILTRIMSAR is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2
sg13_lv devices, for the multiplexed ECG and PPG channels of a wearable
monitor. It samples on the bottom plates of a merged-capacitor-switching DAC
of cap_cmim units and decides each stage with a StrongARM comparator. When
the comparator is still undecided at a delayed strobe, the stage returns the
third level 00, the DAC stays where it is and the logic skips the rest of
that stage's group. A current-starved ring oscillator gives the internal
clock and the strobes, and a 5-bit trim from pins sets the last group's
threshold.

.. image:: decision_core_layout.png
   :width: 60%

The decision core (comparator, time comparators, ring oscillator with its
trim DAC and bias reference) is drawn and its extracted netlist is used in
every bench that holds it. The sampler and the DAC are schematic, and the
logic is the RTL, cosimulated with the routed clock-to-output delays of each
corner.

Pins
----

========== ========= ===========================================================
Pin        Direction Description
========== ========= ===========================================================
VDD, VSS   supply    1.08 to 1.32 V
VREF       supply    Reference, equal to VDD, a separate pin for its power
VINP, VINN analog in Differential input, common mode VDD/2, 200 ohm source,
                     full scale plus or minus VREF
CLK        in        1 MHz master clock. High is acquisition, the falling edge
                     samples
RST_N      in        Asynchronous reset, active low
TRIM[4:0]  in        Oscillator trim. 0 is the slowest ring and the untrimmed
                     code
DOUT[9:0]  out       Offset binary word, valid while DRDY is high
DRDY       out       Conversion done. It falls at the next sample edge
TFLAG      out       High when the last-stage digit of the previous conversion
                     was zero
========== ========= ===========================================================

Operating conditions
--------------------

====================== =============================================
Supply and reference   1.08 to 1.32 V, VREF equal to VDD
Temperature            0 to 85 C
Clock                  1 MHz, high for 250 ns or more (acquisition),
                       low for 500 ns or more (conversion)
Input source           200 ohm, common mode VDD/2
====================== =============================================

Conversion
----------

The falling edge of CLK samples. The ring oscillator then runs one start-up
period and up to ten comparison periods, and DOUT, TFLAG and DRDY are
registered when the last stage is decided or skipped. The stages form three
groups (1 to 4, 5 to 7 and 8 to 10), each with its own strobe. When a stage
of the last group returns 00, the word takes the upper code of the
transition that it sits on and TFLAG is set. A rising CLK always stops the
ring and returns the DAC to sampling, so a conversion must end before it.
Read DOUT while DRDY is high.

From the falling edge of CLK to the rise of DRDY a conversion takes up to
335 ns at typ, 427 ns at slow_cold, 424 ns at slow_hot and 324 ns at
fast_cold at the procedure's code, and up to 398, 512, 472 and 347 ns at
the untrimmed code 0, the slowest ring (extracted core, the codes bench of
the CI of 94d7f25, 24 conversions at each corner with a 750 ns low clock;
the three mismatch samples at typ took up to 347 ns and 415 ns). A clock
low for 500 ns, a 50% duty cycle at 1 MHz, therefore holds at the
procedure's code at the four corners, but not at code 0 at slow_cold, which
takes 512 ns. Take the offset at code 0 with the clock low for 600 ns or
more (see the known limits).

Trim and test procedure
-----------------------

The threshold of the last group is trimmed on the tester, once for each
chip. Apply a uniform ramp across full scale, read TFLAG of every
conversion, add +1 for each TFLAG set and -1 for each TFLAG clear, and step
TRIM from 0 upwards to the first code at which the sum is zero or positive.
At that code half of the last-stage decisions are redundant, which is a
threshold of 1/4 of the last stage's full scale. The flag fraction is twice
the threshold only below 1/2. If the fraction never reaches one half, the
chip fails. The procedure is ``siltrimsar/procedure.py``, and it runs on the
model at each corner in the model and trim benches.

The common offset is taken at the untrimmed code 0 and removed from the
code rows. It contains the threshold at code 0, so it must be corrected by
the difference of the thresholds at code 0 and at the trimmed code, both
read from the flag fractions.

Results
-------

Figures come from the runs named in the last column, the clean-clone CI of
94d7f25 on 2026-12-25. "Extracted" means the extracted decision core with
the schematic sampler and DAC, "model" means the Python model fitted by the
model bench on the extracted core at that corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - Source and run
   * - Code error, 16 inputs after the offset (LSB)
     - 1 at typ, 2 at corners
     - 0.481
     - 0.508
     - 0.513
     - 0.431
     - extracted, CI of 94d7f25
   * - Code error, three mismatch samples (LSB)
     - 2
     - 0.720, 0.266, 0.280
     - -
     - -
     - -
     - extracted, CI of 94d7f25
   * - Conversion end before the next CLK rise (ns)
     - 0 or more
     - 351.5
     - 238.2
     - 277.9
     - 403.1
     - extracted, CI of 94d7f25
   * - Offset after the h0 - h correction (LSB)
     - printed
     - -0.481
     - -0.492
     - -0.513
     - -0.431
     - extracted, CI of 94d7f25
   * - Trim code of the codes bench, from the procedure
     - 
     - 16
     - 16
     - 11
     - 4
     - model on the extracted core, CI of 94d7f25
   * - Analog power over the code inputs (uW)
     - 
     - 19.2
     - 15.4
     - 15.7
     - 24.1
     - extracted, CI of 94d7f25
   * - Logic power, routed (uW)
     - 
     - 37.3
     - -
     - -
     - -
     - ``make flow`` inside the CI, CI of 94d7f25
   * - Power, analog plus logic (uW)
     - 60 at typ
     - 56.6
     - -
     - -
     - -
     - extracted plus routed, CI of 94d7f25
   * - Oscillator start-up (periods)
     - 1
     - 0.82
     - 0.85
     - 0.83
     - 0.82
     - extracted, CI of 94d7f25
   * - Reference start-up, 1 us ramp (us)
     - 20
     - 0.19
     - 0.15
     - 0.19
     - 0.18
     - schematic reference, CI of 94d7f25
   * - Reference loop phase margin (degrees)
     - 45
     - 83.2
     - 76.9
     - 83.2
     - 83.6
     - schematic reference, CI of 94d7f25
   * - G3 threshold at the procedure's code and neighbours (of FS)
     - 3/16 to 3/8
     - 0.211, 0.231, 0.307
     - 0.225, 0.249, 0.316
     - 0.214, 0.280, 0.329
     - 0.206, 0.253, 0.362
     - extracted, code from the model, CI of 94d7f25
   * - G3 threshold, ten mismatch samples (of FS)
     - 3/16 to 3/8
     - 0.218 to 0.284 at the code
     - -
     - -
     - -
     - extracted, code from the model, CI of 94d7f25
   * - Model against core threshold at that code (%)
     - 15 at typ
     - 0.27
     - 0.25
     - 1.12
     - 0.74
     - model and extracted, CI of 94d7f25
   * - Untrimmed threshold, code 0 (of FS)
     - printed
     - 0.003
     - 0.002
     - 0.013
     - 0.072
     - extracted, CI of 94d7f25
   * - DNL (LSB)
     - 0.7
     - 0.19
     - 0.19
     - 0.22
     - 0.16
     - model, CI of 94d7f25
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, CI of 94d7f25
   * - SNDR at Nyquist, noise an estimate (dB)
     - 55, 57 at typ
     - 61.2
     - 61.2
     - 60.8
     - 61.4
     - model, CI of 94d7f25
   * - Comparisons a conversion, uniform input
     - 8.5 (stretch)
     - 9.52
     - 9.52
     - 9.43
     - 9.52
     - model, CI of 94d7f25
   * - G1 / G2 / G3 threshold (of its last stage's FS)
     - 1/2 over-ranges
     - 0.030 / 0.063 / 0.231
     - 0.025 / 0.050 / 0.249
     - 0.037 / 0.074 / 0.277
     - 0.019 / 0.053 / 0.255
     - model, CI of 94d7f25
   * - Trim code from the procedure
     - 2 to 29
     - 16
     - 16
     - 11
     - 4
     - model, CI of 94d7f25

Curves
------

.. image:: dnl.png
   :width: 70%

.. image:: spectrum.png
   :width: 70%

.. image:: decision_time.png
   :width: 70%

.. image:: threshold_trim.png
   :width: 70%

``doc/plots.py`` draws these from the model bench's fits in the clean-clone
CI of 0942c5b (``make plots``), before the time comparators and the G2
strobe of the present core. The comparator noise in the model is an estimate from
.noise and kT/C, because ngspice has no periodic noise analysis.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its reason and
best figure. At the time of the runs above these were:

- One trim step moves the threshold by 0.1 to 0.4 tau against the 0.1 tau
  that the trim window asks for. The threshold at the procedure's code lies
  in 3/16 to 3/8 because the model agrees with the core within about 1.4%
  there, and a model 10% off would put it outside. In mismatch sample 8 the
  lower neighbour of the procedure's code reads 0.179 of FS, under 3/16.
- The trim holds only at the temperature and supply where it was taken. A
  part trimmed at 27 C and 1.2 V can leave the window at 0 C, 85 C, 1.08 V
  or 1.32 V, so trim at the conditions of use.
- The ring period at code 0 exceeds its 40 ns budget at the slow corners,
  and tap1 at code 31 comes before the comparator's full-scale decision at
  fast_cold. The codes in use run faster. Code 0 at slow_cold takes 512 ns
  to convert, so the offset taken there needs a clock low for 600 ns or
  more.
- A time comparator whose comparator decides within about 15 ps of its
  aperture can resolve after the logic captures it, by up to 0.09 ns at the
  slow corners. The logic then takes 00 or the decided digit, both within
  the redundancy.
- The routed logic takes 37.3 uW against its 25 uW share of the budget,
  which the converter's total still meets at typ (56.6 uW).
- The model misses the 8.5-comparison stretch figure by about one
  comparison, because the first group's threshold is kept small to clear
  the comparator's integration floor.
