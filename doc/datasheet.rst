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

Conversions are valid from about 18 us after VDD and VREF reach their final
value, the settling of the VCM and VTOP divider (an estimate, not a run).
Earlier conversions can return wrong words or no DRDY.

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
350 ns at typ, 437 ns at slow_cold, 442 ns at slow_hot and 333 ns at
fast_cold at the procedure's code, and up to 397, 508, 473 and 344 ns at
the untrimmed code 0, the slowest ring (extracted core, the codes bench of
the CI of b3a83f7, 24 conversions at each corner with a 750 ns low clock;
the three mismatch samples at typ took up to 358 ns and 405 ns). A clock
low for 500 ns, a 50% duty cycle at 1 MHz, therefore holds at the
procedure's code at the four corners, but not at code 0 at slow_cold, which
takes 508 ns. Take the offset at code 0 with the clock low for 600 ns or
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
b3a83f7 on 2026-12-26. "Extracted" means the extracted decision core with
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
     - 0.508
     - 0.505
     - 0.529
     - 0.397
     - extracted, CI of b3a83f7
   * - Code error, three mismatch samples (LSB)
     - 2
     - 0.505, 0.763, 0.008
     - -
     - -
     - -
     - extracted, CI of b3a83f7
   * - Conversion end before the next CLK rise (ns)
     - 0 or more
     - 353.3
     - 241.9
     - 276.6
     - 405.7
     - extracted, CI of b3a83f7
   * - Offset after the h0 - h correction (LSB)
     - printed
     - -0.508
     - -0.505
     - -0.471
     - -0.397
     - extracted, CI of b3a83f7
   * - Trim code of the codes bench, from the procedure
     - 
     - 21
     - 21
     - 14
     - 4
     - model on the extracted core, CI of b3a83f7
   * - Analog power over the code inputs (uW)
     - 
     - 19.9
     - 16.0
     - 16.2
     - 25.1
     - extracted, CI of b3a83f7
   * - Logic power, routed (uW)
     - 
     - 37.3
     - -
     - -
     - -
     - ``make flow`` inside the CI, CI of b3a83f7
   * - Power, analog plus logic (uW)
     - 60 at typ
     - 57.2
     - -
     - -
     - -
     - extracted plus routed, CI of b3a83f7
   * - Oscillator start-up (periods)
     - 1
     - 0.81
     - 0.83
     - 0.82
     - 0.81
     - extracted, CI of b3a83f7
   * - Reference start-up, 1 us ramp (us)
     - 20
     - 0.18
     - 0.15
     - 0.20
     - 0.18
     - schematic reference, CI of b3a83f7
   * - Reference loop phase margin (degrees)
     - 45
     - 83.2
     - 76.9
     - 83.2
     - 83.6
     - schematic reference, CI of b3a83f7
   * - G3 threshold at the procedure's code and neighbours (of FS)
     - 3/16 to 3/8
     - 0.223, 0.262, 0.300
     - 0.229, 0.263, 0.300
     - 0.201, 0.236, 0.275
     - 0.179 (missed), 0.234, 0.285
     - extracted, code from the model, CI of b3a83f7
   * - G3 threshold, ten mismatch samples (of FS)
     - 3/16 to 3/8
     - 0.237 to 0.267 at the code, neighbours 0.203 to 0.318
     - -
     - -
     - -
     - extracted, code from the model, CI of b3a83f7
   * - Model against core threshold at that code (%)
     - 15 at typ
     - 0.24
     - 0.24
     - 0.27
     - 0.27
     - model and extracted, CI of b3a83f7
   * - Untrimmed threshold, code 0 (of FS)
     - printed
     - 0.003
     - 0.003
     - 0.012
     - 0.093
     - extracted, CI of b3a83f7
   * - DNL (LSB)
     - 0.7
     - 0.19
     - 0.19
     - 0.28
     - 0.16
     - model, CI of b3a83f7
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, CI of b3a83f7
   * - SNDR at Nyquist, noise an estimate (dB)
     - 55, 57 at typ
     - 61.3
     - 61.2
     - 60.8
     - 61.4
     - model, CI of b3a83f7
   * - Comparisons a conversion, uniform input
     - 8.5 (stretch)
     - 9.47
     - 9.52
     - 9.54
     - 9.56
     - model, CI of b3a83f7
   * - G1 / G2 / G3 threshold (of its last stage's FS)
     - 1/2 over-ranges
     - 0.034 / 0.064 / 0.261
     - 0.027 / 0.047 / 0.263
     - 0.030 / 0.053 / 0.235
     - 0.019 / 0.047 / 0.233
     - model, CI of b3a83f7
   * - Trim code from the procedure
     - 2 to 29
     - 21
     - 21
     - 14
     - 4
     - model, CI of b3a83f7

The reference start-up is the time that the ring's bias reference takes to
settle after the supply ramp. It is not the macro's wake-up time, which the
VCM and VTOP divider sets (see the operating conditions).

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

- One trim step moves the threshold by 0.13 to 0.27 tau against the 0.1 tau
  that the trim window asks for. The threshold at the procedure's code lies
  in 3/16 to 3/8 at every corner and in every sample, and so do both
  neighbours except the lower one at fast_cold (0.179 of FS), where the
  ring sits at a low code and one unit is the largest fraction of its
  current. A tester that lands one code low there leaves the window.
- The trim holds only at the temperature and supply where it was taken.
  With the code chosen at 27 C and 1.2 V (21) held, the extracted core's G3
  threshold is 0.084 of FS at 0 C, 1.95 at 85 C (G3 over-ranges), 0.169 at
  1.08 V and 0.854 at 1.32 V (``make trim-hold``, 2026-12-26), so trim at
  the conditions of use.
- The ring period at code 0 exceeds its 40 ns budget at the slow corners
  (47.4 ns at slow_cold, 44.2 ns at slow_hot, core timing bench). The codes
  in use run faster. Code 0 at slow_cold takes 508 ns
  to convert, so the offset taken there needs a clock low for 600 ns or
  more.
- The routed logic takes 37.3 uW against its 25 uW share of the budget,
  which the converter's total still meets at typ (57.2 uW).
- The model misses the 8.5-comparison stretch figure by about one
  comparison, because the first group's threshold is kept small to clear
  the comparator's integration floor.
