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
ten comparisons of the ring's period. On the earlier merge the codes bench
read up to 455 ns at slow_cold at the untrimmed code 0, the slowest ring,
so a clock low for 500 ns, a 50% duty cycle at 1 MHz, held; the figures of
the corrected merge are being retaken (clean-clone CI of b1a6331). At
fast_cold and fast_hot the trim procedure finds no code (see the known
limits), so no conversion time is given there.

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
b1a6331 on 2026-12-27, on the extraction merged with the kit's multiplier.
That run had not ended when this was written; "not retaken" marks a figure
of the earlier merge, whose comparator was faster than drawn, removed and
not yet taken again. The reference rows simulate the schematic reference,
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
     - not retaken
     - not retaken
     - not retaken
     - no code (missed)
     - no code (missed)
     - extracted, CI of b1a6331 (running)
   * - Code error, three mismatch samples (LSB)
     - 2
     - not retaken
     - -
     - -
     - -
     - -
     - extracted, CI of b1a6331 (running)
   * - Conversion end before the next CLK rise (ns)
     - 0 or more
     - not retaken
     - not retaken
     - not retaken
     - no code (missed)
     - no code (missed)
     - extracted, CI of b1a6331 (running)
   * - Offset after the h0 - h correction (LSB)
     - printed
     - not retaken
     - not retaken
     - not retaken
     - -
     - -
     - extracted, CI of b1a6331 (running)
   * - Trim code of the codes bench, from the procedure
     - 
     - 15
     - 15
     - 9
     - none
     - none
     - model on the extracted core, CI of b1a6331
   * - Analog power over the code inputs (uW)
     - 
     - not retaken
     - not retaken
     - not retaken
     - -
     - -
     - extracted, CI of b1a6331 (running)
   * - Logic power, routed (uW)
     - 
     - 38.5
     - -
     - -
     - -
     - -
     - ``make flow`` inside the CI of b1a6331
   * - Power, analog plus logic (uW)
     - 60 at typ
     - not retaken
     - -
     - -
     - -
     - -
     - extracted plus routed, CI of b1a6331 (running)
   * - Oscillator start-up (periods)
     - 1
     - 0.83
     - 0.85
     - 0.84
     - 0.83
     - 0.84
     - extracted, CI of b1a6331
   * - Reference start-up, 1 us ramp (us)
     - 20
     - 0.19
     - 0.15
     - 0.20
     - 0.18
     - 0.26
     - schematic reference, CI of b1a6331
   * - Reference loop phase margin (degrees)
     - 45
     - 83.2
     - 76.9
     - 83.2
     - 83.6
     - 88.4
     - schematic reference, CI of b1a6331
   * - G3 threshold at the procedure's code and neighbours (of FS)
     - 3/16 to 3/8
     - 0.217, 0.256, 0.305
     - 0.208, 0.243, 0.283
     - not retaken
     - no code (missed)
     - no code (missed)
     - extracted, code from the model, CI of b1a6331
   * - G3 threshold, ten mismatch samples (of FS)
     - 3/16 to 3/8
     - not retaken
     - -
     - -
     - -
     - -
     - extracted, code from the model, CI of b1a6331 (running)
   * - Model against core threshold at that code (%)
     - 15 at typ
     - 0.24
     - 0.26
     - not retaken
     - -
     - -
     - model and extracted, CI of b1a6331
   * - Untrimmed threshold, code 0 (of FS)
     - printed
     - 0.008
     - 0.011
     - not retaken
     - -
     - -
     - extracted, CI of b1a6331
   * - DNL (LSB)
     - 0.7
     - not retaken
     - not retaken
     - not retaken
     - no code (missed)
     - no code (missed)
     - model, CI of b1a6331 (running)
   * - Missing codes
     - 0
     - not retaken
     - not retaken
     - not retaken
     - no code (missed)
     - no code (missed)
     - model, CI of b1a6331 (running)
   * - SNDR at Nyquist, noise an estimate (dB)
     - 55, 57 at typ
     - not retaken
     - not retaken
     - not retaken
     - no code (missed)
     - no code (missed)
     - model, CI of b1a6331 (running)
   * - Comparisons a conversion, uniform input
     - 8.5 (stretch)
     - not retaken
     - not retaken
     - not retaken
     - -
     - -
     - model, CI of b1a6331 (running)
   * - G1 / G2 / G3 threshold (of its last stage's FS)
     - 1/2 over-ranges
     - not retaken
     - not retaken
     - not retaken
     - -
     - -
     - model, CI of b1a6331 (running)
   * - Trim code from the procedure
     - 2 to 29
     - 15
     - 15
     - 9
     - none
     - none
     - model, CI of b1a6331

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
The plots shown were drawn from the fits of the clean-clone CI of c001eeb,
on the earlier merge, and are to be redrawn from the CI of b1a6331 at the
three corners where the procedure finds a code. The comparator noise in
the model is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its reason and
best figure. At the time of the runs above these were:

- At fast_cold and fast_hot (fast silicon, 1.32 V, 0 and 85 C) the trim
  cannot be set. Even code 0, the slowest ring, strobes G3 so early against
  the comparator's decision that the model's flag fraction is already 0.573
  at fast_cold and 1.000 at fast_hot, and the procedure finds no code. The
  comparator's regeneration slows with temperature while the ring does not,
  so it is worst hot. The code rows, the threshold and the model's rows have
  no value there.
- At code 31 tap1 comes before the comparator's decision at full scale at
  fast_cold (by 0.15 ns) and at fast_hot (by 1.08 ns), so G1 would return
  00 for the largest inputs there. At code 0 tap1 clears it there.
- One trim step moves the threshold by 0.15 to 0.18 tau at typ and
  slow_cold on the corrected merge (CI of b1a6331), against the 0.1 tau
  that the trim window asks for. The threshold at the procedure's code and
  both neighbours lies in 3/16 to 3/8 there.
- The trim holds only at the temperature and supply where it was taken.
  With the code chosen at 27 C and 1.2 V (15) held, the extracted core's G3
  threshold is 0.081 of FS at 0 C, 1.91 at 85 C (G3 over-ranges), 0.166 at
  1.08 V and 0.836 at 1.32 V (``make trim-hold``, 2026-12-27), so trim at
  the conditions of use.
- The ring period at code 0 exceeds its 40 ns budget at slow_cold (42.5 ns,
  core timing bench, 2026-12-27). The codes in use run faster.
- The routed logic takes 38.5 uW against its 25 uW share of the budget;
  the converter's total at typ on the corrected merge is being retaken (it
  was 57.6 uW on the earlier merge).
- The model misses the 8.5-comparison stretch figure by about one
  comparison, because the first group's threshold is kept small to clear
  the comparator's integration floor.
