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
ten comparisons of the ring's period. The codes bench read up to 456 ns at
slow_cold at the untrimmed code 0, the slowest ring, and up to 407 ns at
the trimmed code (clean-clone CI of ffac9cc), so a clock low for 500 ns, a
50% duty cycle at 1 MHz, holds. At fast_cold and fast_hot the trim
procedure finds no code (see the known limits), so no conversion time is
given there.

Trim and test procedure
-----------------------

The threshold of the last group is trimmed on the tester, once for each
chip. Apply a uniform ramp across full scale, read TFLAG of every
conversion, add +1 for each TFLAG set and -1 for each TFLAG clear, and step
TRIM from 0 upwards to the first code at which the sum is zero or positive.
At that code half of the last-stage decisions are redundant, which is a
threshold of 1/4 of the last stage's full scale. The flag fraction is twice
the threshold only below 1/2. If the fraction is above one half already at
code 0, or never reaches one half, the chip cannot be trimmed and fails.
The procedure is ``siltrimsar/procedure.py``, and it runs on the model at
each corner in the model and trim benches.

The common offset is taken at the untrimmed code 0 and removed from the
code rows. It contains the threshold at code 0, so it must be corrected by
the difference of the thresholds at code 0 and at the trimmed code, both
read from the flag fractions.

Results
-------

Figures come from the runs named in the last column, the clean-clone CI of
ffac9cc on 2026-12-27, on the extraction merged with the kit's multiplier.
Its codes runs converted at reltol 3e-4; at the reltol of 1e-4 that the
codes bench now takes, the worst code errors were 0.503, 0.526 and 0.707
LSB at typ, slow_cold and slow_hot (runs outside CI, 2026-12-27). The
reference rows simulate the schematic reference,
which the merge does not touch. "Extracted" means the extracted decision core with
the schematic sampler and DAC, "model" means the Python model fitted by the
model bench on the extracted core at that corner. "No code" means that the
trim procedure found no code at that corner, so the bench stopped there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source and run
   * - Code error, 16 inputs after the offset (LSB)
     - 1 at typ, 2 at corners
     - 0.497
     - 0.474
     - 0.543
     - no code (missed)
     - no code (missed)
     - extracted, CI of ffac9cc
   * - Code error, three mismatch samples (LSB)
     - 2
     - 0.509, 0.765, 0.017
     - -
     - -
     - -
     - -
     - extracted, CI of ffac9cc
   * - Conversion end before the next CLK rise (ns)
     - 0 or more
     - 394.2
     - 294.5
     - 323.5
     - no code (missed)
     - no code (missed)
     - extracted, CI of ffac9cc
   * - Offset after the h0 - h correction (LSB)
     - printed
     - -0.497
     - -0.474
     - -0.457
     - -
     - -
     - extracted, CI of ffac9cc
   * - Trim code of the codes bench, from the procedure
     - 
     - 15
     - 15
     - 9
     - none
     - none
     - model on the extracted core, CI of ffac9cc
   * - Analog power over the code inputs (uW)
     - 
     - 19.20
     - 15.42
     - 15.65
     - -
     - -
     - extracted, CI of ffac9cc
   * - Logic power, routed (uW)
     - 
     - 38.48
     - -
     - -
     - -
     - -
     - ``make flow`` inside the CI of ffac9cc
   * - Power, analog plus logic (uW)
     - 60 at typ
     - 57.68
     - -
     - -
     - -
     - -
     - extracted plus routed, CI of ffac9cc
   * - Oscillator start-up (periods)
     - 1
     - 0.83
     - 0.85
     - 0.84
     - 0.83
     - 0.84
     - extracted, CI of ffac9cc
   * - Reference start-up, 1 us ramp (us)
     - 20
     - 0.19
     - 0.15
     - 0.20
     - 0.18
     - 0.26
     - schematic reference, CI of ffac9cc
   * - Reference loop phase margin (degrees)
     - 45
     - 83.2
     - 76.9
     - 83.2
     - 83.6
     - 88.4
     - schematic reference, CI of ffac9cc
   * - G3 threshold at the procedure's code and neighbours (of FS)
     - 3/16 to 3/8
     - 0.216, 0.254, 0.307
     - 0.207, 0.243, 0.281
     - 0.202, 0.240, 0.284
     - no code (missed)
     - no code (missed)
     - extracted, code from the model, CI of ffac9cc
   * - G3 threshold, ten mismatch samples (of FS)
     - 3/16 to 3/8
     - 0.239 to 0.275 at the code, 0.204 to 0.322 with neighbours
     - -
     - -
     - -
     - -
     - extracted, code from the model, CI of ffac9cc
   * - Model against core threshold at that code (%)
     - 15 at typ
     - 0.74
     - 0.26
     - 0.26
     - -
     - -
     - model and extracted, CI of ffac9cc
   * - Untrimmed threshold, code 0 (of FS)
     - printed
     - 0.010
     - 0.011
     - 0.037
     - -
     - -
     - extracted, CI of ffac9cc
   * - DNL (LSB)
     - 0.7
     - 0.188
     - 0.250
     - 0.250
     - no code (missed)
     - no code (missed)
     - model, CI of ffac9cc
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - no code (missed)
     - no code (missed)
     - model, CI of ffac9cc
   * - SNDR at Nyquist, noise an estimate (dB)
     - 55, 57 at typ
     - 61.21
     - 61.27
     - 60.80
     - no code (missed)
     - no code (missed)
     - model, CI of ffac9cc
   * - Comparisons a conversion, uniform input
     - 8.5 (stretch)
     - 9.50
     - 9.58
     - 9.54
     - -
     - -
     - model, CI of ffac9cc
   * - G1 / G2 / G3 threshold (of its last stage's FS)
     - 1/2 over-ranges
     - 0.029 / 0.052 / 0.255
     - 0.022 / 0.036 / 0.243
     - 0.031 / 0.049 / 0.240
     - -
     - -
     - model, CI of ffac9cc
   * - Trim code from the procedure
     - 2 to 29
     - 15
     - 15
     - 9
     - none
     - none
     - model, CI of ffac9cc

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

``doc/plots.py`` draws these from the model bench's fits (``make plots``).
The plots shown were drawn from the fits of the clean-clone CI of ffac9cc
at the three corners where the procedure finds a code. The comparator noise in
the model is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its reason and
best figure. At the time of the runs above these were:

- At fast_cold and fast_hot (fast silicon, 1.32 V, 0 and 85 C) the trim
  cannot be set. Even code 0, the slowest ring, strobes G3 so early against
  the comparator's decision that the model's flag fraction is already 0.530
  at fast_cold and 1.000 at fast_hot, and the procedure finds no code. The
  comparator's regeneration slows with temperature while the ring does not,
  so it is worst hot. The code rows, the threshold and the model's rows have
  no value there.
- At code 31 tap1 comes before the comparator's decision at full scale at
  fast_cold (by 0.15 ns) and at fast_hot (by 1.08 ns), so G1 would return
  00 for the largest inputs there. At code 0 tap1 clears it there.
- One trim step moves the threshold by 0.13 to 0.22 tau at typ, slow_cold,
  slow_hot and in the ten mismatch samples (CI of ffac9cc), against the 0.1
  tau that the trim window asks for. The threshold at the procedure's code
  and both neighbours lies in 3/16 to 3/8 there.
- The trim holds only at the temperature and supply where it was taken.
  With the code chosen at 27 C and 1.2 V (15) held, the extracted core's G3
  threshold is 0.081 of FS at 0 C, 1.91 at 85 C (G3 over-ranges), 0.166 at
  1.08 V and 0.836 at 1.32 V (``make trim-hold``, 2026-12-27), so trim at
  the conditions of use.
- The ring period at code 0 exceeds its 40 ns budget at slow_cold (42.5 ns,
  core timing bench, 2026-12-27). The codes in use run faster.
- The routed logic takes 38.5 uW against its 25 uW share of the budget;
  the converter's total at typ is 57.7 uW (CI of ffac9cc).
- The model misses the 8.5-comparison stretch figure by about one
  comparison, because the first group's threshold is kept small to clear
  the comparator's integration floor.
