Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and it was fixed before the first circuit. A
second reading of the plan added cases S1 and S2. The table keeps each failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. "Not covered yet" means that the part which would show it is not
built, and the matching row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An input 0.1 LSB above a transition returns 00 in every group, so
       stage 10 is skipped. If only a decided 00 at stage 10 set TFLAG and the
       upper-code rule, the flag fraction would equal the threshold instead of
       twice it, and the trim would land on the wrong code.
     - serious
     - d10 is zero when any G3 stage returned 00, decided or skipped. TFLAG
       and the upper code both follow d10 (``rtl/siltrimsar_ctrl.sv``).
     - codes bench inputs at 0.1 and 2.1 LSB (``flag_input_error_lsb``).
       The model's flag fractions at 3/16, 1/4 and 3/8 and the logic bench
       vectors are not covered yet.
   * - R2
     - With a trim step of 0.19 tau, half a step of quantization plus one
       step of procedure tolerance fills the 0.29 tau window below 1/4, and a
       model 10% off lands below 3/16.
     - serious
     - Trim step 0.1 tau or less at every code. The model is aimed at 5% of
       the core.
     - trim bench prints ``threshold_fs`` at the chosen code and at both
       neighbours, every value held to 3/16 to 3/8.
   * - R3
     - A threshold referred to the converter input, while the core works at
       the comparator input, is 3 to 6% off through the attenuation alpha.
     - moderate
     - The threshold is the band at the comparator input over
       alpha VREF/512, with alpha from a DAC step at each corner.
     - trim bench prints ``alpha`` beside the threshold.
   * - R4
     - At fast_cold a comparator integrating three times faster against a
       ring starved from a fixed current needs the strobe 2.4 tau earlier,
       beyond the trim's reach.
     - serious
     - One reference sets both the ring's and the comparator's currents, so
       both delays scale as C/I. The comparator's common mode VTOP is chosen
       for headroom. S1 refines this.
     - trim bench prints ``tap3_over_decision`` at code 16 at every corner.
       The crossings and 3-sigma samples are not covered yet.
   * - R5
     - At slow_cold code 16 can strobe 2 tau early, so h16 nears 1.85 LSB
       and an offset taken at code 16 carries h16 into the code rows.
     - serious
     - The removed offset is corrected by h16 - h from the procedure's flag
       fractions, and h16 stays below 1/2 at every corner.
     - trim bench prints ``untrimmed_fs``. The offset correction needs the
       model and is not covered yet.
   * - R6
     - At slow_cold the sampling gates see 0.54 V of drive at mid-rail, so
       tracking distortion takes SNDR to 50 to 52.5 dB.
     - serious
     - Gates sized for 300 ohm at slow_cold, with 4 uW of margin moved to
       their drivers.
     - sampler tracking bench (``benches/sampler_track.sp``) at slow_cold
       and slow_hot, figures in the README.
   * - R7
     - A metastable StrongARM holds both outputs near 0.55 V, a balanced
       buffer trips at 0.53 V, and the time comparators return 11.
     - moderate
     - The logic reads 11 as 00. The buffers trip 100 mV or more below the
       metastable level.
     - ``rtl/siltrimsar_ctrl.sv`` decodes 11 as 00; comparator metastability
       bench (``benches/comparator_meta.sp``) at slow_cold and fast_cold.
       The logic bench vector for 11 is not covered yet.
   * - R8
     - A conversion ending after CLK rose passes a margin measured to the
       falling edge while the gates reconnect during stage 10.
     - moderate
     - The end margin is measured to the next rising CLK edge, and a rising
       CLK stops the ring and returns the DAC to sampling.
     - codes bench ``end_margin_ns`` over every conversion. The slowed-ring
       fault is not planted yet.
   * - R9
     - Without a sampling gate on the dummy unit, full scale is 511 units
       against steps of 1/512, 0.94 LSB of gain error at 15/16 of full scale.
     - moderate
     - The dummy samples with the array and sits at VCM in conversion.
     - codes bench inputs at plus and minus 15/16 of full scale, inside
       ``error_lsb``.
   * - R10
     - Power from one mid-scale input reads about 10 uW low, and a logic flow
       clocked at the fastest ring period over-reports the logic.
     - moderate
     - Power over the full-scale code inputs, and the logic's share from the
       routed design with the activity of the same run.
     - codes bench prints ``analog_power_uw`` and comparisons per conversion
       over the code inputs. The logic's routed share is not covered yet.
   * - R11
     - Seven whole-macro runs plus trim runs and the flow overrun a
       30-minute CI.
     - moderate
     - Edge inputs and power fold into the codes bench.
     - The typical codes run is timed on one core and the time is kept in
       the README.
   * - R12
     - The noise table gave mV^2 powers in uV^2.
     - minor
     - Units corrected.
     - None needed.
   * - S1
     - With the trim current feeding the comparator too, both delays scale
       by the same factor, so (tap3 - t0)/tau and with it the threshold
       barely move with the code.
     - serious
     - The comparator's tail is a fixed mirror of the base reference
       (``ibias``), and the trim DAC changes the ring's current alone.
     - trim bench prints the threshold at the chosen code, its neighbours
       and code 16, so a trim without effect fails the threshold rows.
   * - S2
     - The cosimulated logic has no routed delay from the time comparators
       to the DAC, so a late routed path could overrun the DAC's settling
       while register-to-register slack still passes.
     - moderate
     - The flow must constrain every logic port from the analog budgets, and
       the routed worst-case clock-to-output delays are to be applied to the
       cosimulated logic at each corner.
     - Not covered yet. The flow is not built, and the case is listed in
       ``signoff/pending``.
