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
ten comparisons of the ring's period. In the codes bench every conversion,
at the untrimmed code 0 and at the trimmed code, ended 306 ns or more
before the next rising edge of CLK (slow_hot, clean-clone CI of 9f43aa4),
so a clock low for 500 ns, a 50% duty cycle at 1 MHz, holds.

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
9f43aa4 on 2026-12-28, on the extraction merged with the kit's multiplier.
The codes bench converts at xtrtol 7 and reltol 1e-4. The reference rows
simulate the schematic reference, which the merge does not touch.
"Extracted" means the extracted decision core with the schematic sampler
and DAC, "model" means the Python model fitted by the model bench on the
extracted core at that corner.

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
     - 0.510
     - 0.537
     - 0.506
     - 0.496
     - 0.626
     - extracted, CI of 9f43aa4
   * - Code error, three mismatch samples (LSB)
     - 2
     - 0.010, 0.254, 0.014
     - -
     - -
     - -
     - -
     - extracted, CI of 9f43aa4
   * - Conversion end before the next CLK rise (ns)
     - 0 or more
     - 371.8
     - 339.6
     - 306.5
     - 402.2
     - 366.0
     - extracted, CI of 9f43aa4
   * - Offset after the h0 - h correction (LSB)
     - printed
     - -0.490
     - -0.463
     - -0.494
     - -0.496
     - -0.374
     - extracted, CI of 9f43aa4
   * - Trim code of the codes bench, from the procedure
     - 
     - 20
     - 8
     - 12
     - 10
     - 3
     - model on the extracted core, CI of 9f43aa4
   * - Analog power over the code inputs (uW)
     - 
     - 19.26
     - 15.29
     - 15.69
     - 24.16
     - 27.03
     - extracted, CI of 9f43aa4
   * - Logic power, routed (uW)
     - 
     - 38.48
     - -
     - -
     - -
     - -
     - ``make flow`` inside the CI of 9f43aa4
   * - Power, analog plus logic (uW)
     - 60 at typ
     - 57.75
     - -
     - -
     - -
     - -
     - extracted plus routed, CI of 9f43aa4
   * - Oscillator start-up (periods)
     - 1
     - 0.84
     - 0.87
     - 0.84
     - 0.84
     - 0.83
     - extracted, CI of 9f43aa4
   * - Reference start-up, 1 us ramp (us)
     - 20
     - 0.20
     - 0.15
     - 0.21
     - 0.20
     - 0.27
     - schematic reference, CI of 9f43aa4
   * - Reference loop phase margin (degrees)
     - 45
     - 83.9
     - 77.3
     - 83.8
     - 84.3
     - 89.2
     - schematic reference, CI of 9f43aa4
   * - G3 threshold at the procedure's code and neighbours (of FS)
     - 3/16 to 3/8
     - 0.210, 0.243, 0.279
     - 0.219, 0.263, 0.309
     - 0.226, 0.266, 0.309
     - 0.215, 0.267, 0.314
     - 0.224, 0.263, 0.354
     - extracted, code from the model, CI of 9f43aa4
   * - G3 threshold, ten mismatch samples (of FS)
     - 3/16 to 3/8
     - 0.236 to 0.277 at the code, 0.201 to 0.317 with neighbours (sample 1's run voided, see the known limits)
     - -
     - -
     - -
     - -
     - extracted, code from the model, CI of 9f43aa4
   * - Model against core threshold at that code (%)
     - 15 at typ
     - 1.80
     - 0.24
     - 0.24
     - 0.23
     - 0.71
     - model and extracted, CI of 9f43aa4
   * - Untrimmed threshold, code 0 (of FS)
     - printed
     - 0.003
     - 0.049
     - 0.021
     - 0.022
     - 0.143
     - extracted, CI of 9f43aa4
   * - DNL (LSB)
     - 0.7
     - 0.250
     - 0.219
     - 0.219
     - 0.188
     - 0.281
     - model, CI of 9f43aa4
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, CI of 9f43aa4
   * - SNDR at Nyquist, noise an estimate (dB)
     - 55, 57 at typ
     - 61.21
     - 61.13
     - 60.86
     - 61.33
     - 61.05
     - model, CI of 9f43aa4
   * - Comparisons a conversion, uniform input
     - 8.5 (stretch)
     - 9.55
     - 9.49
     - 9.50
     - 9.54
     - 9.56
     - model, CI of 9f43aa4
   * - G1 / G2 / G3 threshold (of its last stage's FS)
     - 1/2 over-ranges
     - 0.024 / 0.040 / 0.247
     - 0.031 / 0.051 / 0.262
     - 0.031 / 0.050 / 0.265
     - 0.016 / 0.035 / 0.267
     - 0.014 / 0.034 / 0.265
     - model, CI of 9f43aa4
   * - Trim code from the procedure
     - 2 to 29
     - 20
     - 8
     - 12
     - 10
     - 3
     - model, CI of 9f43aa4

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
The plots shown were drawn from the fits of the clean-clone CI of 9f43aa4. The comparator noise in
the model is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its reason and
best figure. At the time of the runs above these were:

- One trim step moves the threshold by up to 0.30 tau at the low codes
  that fast_hot takes, against the 0.1 tau that the trim window asks for
  (steps of 0.14 to 0.30 tau over the corners, CI of 9f43aa4).
  The threshold at the procedure's code and both neighbours lies in 3/16
  to 3/8 at every corner and in the samples. At typical silicon, 1.32 V and
  85 C (outside CI) the lower neighbour of the chosen code reads 0.184.
- In the sign-off run the trim bench's run of mismatch sample 1 met a
  failed operating point on its quick path, recovered and finished inside
  the window, but the sign-off gave that run no value.
- The trim holds only at the temperature and supply where it was taken.
  With the previous ring and its single 30 um starving diode, the code
  chosen at 27 C and 1.2 V (15) held gave the extracted core's G3 threshold
  as 0.081 of FS at 0 C, 1.91 at 85 C (G3 over-ranges), 0.166 at 1.08 V and
  0.836 at 1.32 V (``make trim-hold``, 2026-12-27, not rerun on the present
  ring), so trim at the conditions of use.
- The ring period at code 0 exceeds its 40 ns budget at slow_hot (41.4 ns,
  core timing bench, 2026-12-28). The codes in use run faster.
- The routed logic takes 38.5 uW against its 25 uW share of the budget;
  the converter's total at typ is 57.75 uW (CI of 9f43aa4).
- The model misses the 8.5-comparison stretch figure by about one
  comparison, because the first group's threshold is kept small to clear
  the comparator's integration floor.
