Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and it was fixed before the first circuit. A
second reading of the plan added cases S1 and S2. The first transistor cut was
reviewed in turn (cases C1 to C9), and the top-plate level was changed after a
finding of the corner work (case T1). The signed-off macro was reviewed again
as a release would be (cases D1 to D10), and two faults of the extraction's
finger merge found later are cases D11 and D12, and the fast_hot corner D13. The table keeps each failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
"Not covered yet" means that the part which would show it is not built, and
the matching row stands in ``signoff/pending``.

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
       The logic bench checks the inputs 0.1 and 2.1 LSB against the model's
       logic (``benches/logic_bench.py``), and a model test holds the flag
       fraction to twice the threshold (``tests/test_model.py``).
   * - R2
     - With a trim step of 0.19 tau, half a step of quantization plus one
       step of procedure tolerance fills the 0.29 tau window below 1/4, and a
       model 10% off lands below 3/16.
     - serious
     - Trim step 0.1 tau or less at every code. The model is aimed at 5% of
       the core.
     - trim bench prints ``threshold_fs`` at the chosen code and at both
       neighbours, every value held to 3/16 to 3/8; met at all five corners
       with steps of 0.14 to 0.30 tau and in the samples (CI of 9f43aa4),
       sample 1's run voided (``signoff/pending``); below the table, "Trim
       window with the measured step".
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
     - trim bench prints ``tap3_over_decision`` at the procedure's code at
       every corner. ``make crossings`` runs the block benches at three
       crossings and ``make trim-crossings`` the trim bench at six (README).
       The starving diode is now a stack at the ring sources' length, so the
       ring-to-DAC ratio holds within 4% over the corners (D13). 3-sigma
       samples are not covered yet.
   * - R5
     - At slow_cold code 16 can strobe 2 tau early, so h16 nears 1.85 LSB
       and an offset taken at code 16 carries h16 into the code rows.
     - serious
     - The removed offset is corrected by h16 - h from the procedure's flag
       fractions, and h16 stays below 1/2 at every corner.
     - ``tests/test_offset_correction.py``: on a slow_cold-like model with
       h0 of 0.05 to 0.18, the offset at code 0 corrected by h0 - h agrees
       with a transition search at the procedure's code within 0.1 LSB. The
       codes bench applies the correction and prints ``h0_lsb``, ``h_lsb``
       and ``offset_raw_lsb``. The trim bench prints ``untrimmed_fs``.
   * - R6
     - At slow_cold the sampling gates see 0.54 V of drive at mid-rail, so
       tracking distortion takes SNDR to 50 to 52.5 dB.
     - serious
     - Gates sized for 300 ohm at slow_cold, with 4 uW of margin moved to
       their drivers.
     - sampler tracking bench (``benches/sampler_track.sp``) at slow_cold
       and slow_hot, figures in the README. With the top plates at VCM the
       top-plate gate, near threshold at slow_cold, set -57.2 dBc there.
       Doubled to 16 and 8 um it gives -86.9 dBc at slow_cold and -78.0 dBc
       at slow_hot, and -79.3 dBc or less at the crossings.
   * - R7
     - A metastable StrongARM holds both outputs near 0.55 V, a balanced
       buffer trips at 0.53 V, and the time comparators return 11.
     - moderate
     - The logic reads 11 as 00. The buffers trip 100 mV or more below the
       metastable level.
     - ``rtl/siltrimsar_ctrl.sv`` decodes 11 as 00; comparator metastability
       bench (``benches/comparator_meta.sp``) at slow_cold and fast_cold.
       The logic bench puts an 11 at stages of every group
       (``benches/logic_bench.py``), and the planted logic fault, which
       decodes 11 as a decided digit, fails it.
   * - R8
     - A conversion ending after CLK rose passes a margin measured to the
       falling edge while the gates reconnect during stage 10.
     - moderate
     - The end margin is measured to the next rising CLK edge, and a rising
       CLK stops the ring and returns the DAC to sampling.
     - codes bench ``end_margin_ns`` over every conversion. The logic bench
       stops conversions with a rising CLK during stages 4 and 10 and checks
       that en falls and the DAC words clear at once.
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
     - codes bench prints ``analog_power_uw`` over the code inputs and adds
       the routed logic's share from ``make flow`` at typ as ``power_uw``.
       The flow's power report takes 11 ck_int edges a microsecond and the
       register activity counted in the logic bench's vectors, not yet the
       activity written by the codes run itself.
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
     - The flow (``make flow``) constrains every logic port from the ring's
       stage delays and meets setup and hold at the slow and fast corners,
       and writes the routed clock-to-output delays at slow, typ and fast.
       The codes bench delays each logic output by its group's latest
       figure at the corner's supply (``build/flow/routed_delays.spice``).
   * - C1
     - A full-scale input at typ: tap1 came no later than the comparator's
       large-signal decision time (5.2 ns at 50 mV), every G1 stage returned
       00 and the word over-ranged to 480 or 543.
     - serious
     - The ring has 7 stages, tap1 sits 3 and tap3 4 stage delays after ckc,
       and G2 takes tap2 between them. On the extraction merged with the
       kit's multiplier (trim unit of 0.5 by 3 um, base of 28 units) tap1
       clears the comparator's decision time at full scale at code 31, its
       fastest, by 1.04 ns at typ, 0.76 ns at slow_cold, 1.03 ns at
       slow_hot, 0.76 ns at fast_cold and 0.52 ns at fast_hot, and by 0.69
       ns or more in the ten samples (core timing bench, 2026-12-28).
     - ``benches/core_timing.sp`` prints the decision time at plus and minus
       alpha VREF and the margin of each tap (``make blocks``, five corners
       and ten samples); codes bench inputs at plus and minus
       15/16 of full scale inside ``error_lsb`` at every corner and sample.
   * - C2
     - The codes bench took 54 to 89 minutes a corner and CI 105 of its 120
       minutes on 8 cores.
     - serious
     - A largest step of 10 ns, a ring of 7 stages in place of 21 with
       less than half the ring's transistors, and a DAC decoder and pin
       buffers cut from 236 to 90 transistors (22% less time a
       conversion). The codes bench, which judges words at code centres
       and end margins of hundreds of ns, converts at xtrtol 7 in two runs
       side by side, ngspice's own truncation control without XSPICE
       devices; the trim and model benches, where G3 decision times must
       hold within 0.05 ns, read the core alone with a largest step of 0.1
       ns (Design failures, "CI ran past its 120 minutes"). About 70% of the time is in the PSP model of
       the macro's transistors, so the 240 core-minute aim is still missed
       and ci_time stays pending.
     - README table of CI times, from the clean-clone run.
   * - C3
     - The trim bench stopped on its input ramp and resolved the band to
       only 0.02 or 0.03 of FS.
     - serious
     - Both band edges are bisected on DC levels of the core's input to
       0.005 of FS, read in the G3 periods of runs of one conversion's
       periods after a fresh ring start, the two edges in turn so that a
       late time comparator's held digit reads as inside; the search is
       centred on the model's offset at code 0 and on code 0's band after
       it, with the resolution printed.
     - trim bench at every corner and sample; ``tests/test_trim.py``
       recovers a band of known width centred off zero, also from a core
       that holds its last digit inside the band.
   * - C4
     - Single-finger bias diodes gave the ring a delay sigma of 16 to 28%,
       and mismatch sample 2 had every G1 and G2 stage at 00.
     - serious
     - Bias diodes and mirrors of 22 to 46 um2 (the starving diode a stack
       of 22 devices, 33 um2, the comparator's tail diode a stack of four,
       28 um2), sources of 1.6 and 2.2 um2. The ring period sigma at code 0
       over ten samples is 1.45% on the extraction merged with the kit's
       multiplier (core timing bench, 2026-12-28).
       Sample 2 was traced to a ring 30% fast (Design failures, "One
       mismatch sample with every G1 and G2 stage at 00").
     - ``benches/core_timing.sp`` prints the ring period at code 0 for ten
       fixed-seed samples (``make blocks``).
   * - C5
     - The trim span was 1.32 against 1.35 to 1.55 planned, and the corners
       alone chose codes 3 and 26.
     - moderate
     - The base current is 28 units against 31, a span of 2.11 in current,
       with units of 0.5 by 3 um (Design failures, "Trim step too coarse at
       the MSB" and "No trim code at fast_cold and fast_hot").
     - trim bench prints the procedure's code at every corner and sample:
       20 at typ, 8 at slow_cold, 12 at slow_hot, 10 at fast_cold, 3 at
       fast_hot and 15 to 26 in the ten mismatch samples (clean-clone CI of
       9f43aa4), and 5 to 28 at the six crossings of ``make
       trim-crossings``. The window sum is redone below the table.
   * - C6
     - At code 16 the untrimmed threshold spread from 0.07 to 1.01, beyond
       what the offset correction can use.
     - serious
     - The untrimmed code is 0. The codes bench takes its offset there and
       converts the rest at the procedure's code, corrected by h0 - h (R5).
     - codes bench ``offset_raw_lsb`` and ``h0_lsb`` at code 0; trim bench
       ``untrimmed_fs``.
   * - C7
     - Mismatch is drawn in instance order, so a seed in the codes deck and
       in the trim decks named different chips.
     - serious
     - The decision core is the first instance in the top netlist and in
       every deck of the trim bench.
     - codes and trim benches print ``core_delvto_mv`` of the comparator's
       input device, and the trim bench fails when its decks differ. The
       model fit that the trim and codes benches run in their own folders
       instantiates the core first too, but does not print the shift.
   * - C8
     - The plan's text had the trimmed current feeding the comparator.
     - minor
     - Text corrected. The comparator's tail bias mirrors the untrimmed
       reference (``cells/comparator.spice``).
     - None needed.
   * - C9
     - The ring's bias reference has a zero-current state and a follower
       loop, and neither its start-up nor its stability was shown.
     - serious
     - Start-up bleed gated by the loop, and the loop compensated by the
       start-up device's gate load.
     - start-up bench: ``reference_delay_us`` from supply ramps of 1 us and
       100 us, and ``reference_phase_margin_deg`` by Middlebrook's double
       injection, at every corner.
   * - T1
     - With the top plates sampled at 3/4 VREF, a full-scale input takes one
       plate 0.28 V above VDD, and the PMOS top-plate switch conducts
       through its channel (6.7 uA at typ, 48 uA at fast_cold), so full
       scale read 10 LSB short at typ.
     - serious
     - The top plates are sampled at VCM through a transmission gate, which
       keeps both plates inside the rails. The comparator's common mode
       moves to VCM with them.
     - codes bench inputs at plus and minus 15/16 of full scale at every
       corner and sample.
   * - D1
     - The model-against-core figure cannot fail: at the code that it
       chooses, the model reads its apertures, and that code's tap3 and
       lag3, off the extracted core's own G3 band edges, and its threshold is
       then that band passed through the fitted law and back. A synthetic
       core with tau doubled, or the floor moved by 1 ns, still agrees within
       0.4%.
     - serious
     - The model takes each parameter from a block run at the same corner:
       the apertures from the time comparator bench, the taps and lags from
       the fixed tap codes. The error is printed at the procedure's code and
       both neighbours at every corner and sample.
     - Not covered yet. The time comparator bench
       (``benches/timecomp_aperture.py``) now prints each side's aperture at
       every corner, but the model bench still reads its apertures at the
       band edges of the code it chooses, so ``model_agreement`` still
       cannot fail. The tests of a synthetic core with tau doubled are not
       written yet.
   * - D2
     - A late time comparator hands the logic the previous period's digit.
       The hold latch kept its state through the sense latch's reset, the
       buffer's weak 0.15/0.5 um pull-up gave outp a rise of about 3 ns at
       slow_hot, and ck_int came one stage after tap3, so the held output
       was still falling and the new one at 0.41 to 0.63 V when ck_int rose.
       tcp and tcn fed about 20 flip-flops and the word's clock-gate latch
       directly.
     - serious
     - Each time comparator's hold latch is cleared while the strobe is
       low, so an unresolved one reads 0 (``cells/timecomp.spice``). Each
       comparator buffer is three inverters, the first still skewed for a
       low trip point and the next two plain (``cells/comparator.spice``),
       and the time comparator's output NAND, sense latch and strobe driver
       are widened for the drawn wiring.
       The logic captures tcp and tcn once at the rise of ck_int into one
       2-bit register and moves every other flop at its fall, two stage
       delays later, six before the next ckc (``rtl/siltrimsar_ctrl.sv``).
       ck_int rises two stage delays after tap3 (``cells/ringosc.py``), and
       the sense latch has an always-on device between its input drains, so
       a read near the aperture regenerates instead of sticking half-way.
     - Time comparator bench on the extracted core at the five corners,
       printing each side's aperture, the latest resolution after the
       strobe, the margin to the capture and the outputs' distance from a
       rail: every read, 15 ps apart near the strobe, is at its rail 1.80 ns
       or more before the capture and none is off its rail there (runs of
       2026-12-27 on the extraction merged with the kit's multiplier, README
       "Time comparators and the capture"); the flow takes 1.50 ns. Comparator meta bench
       for the trip margin (106 mV or more). Logic bench cases with the
       digit changing 3 ps before, at and 3 ps after the capture edge.
   * - D3
     - One tester trim does not hold over temperature and supply. Held at the
       code chosen at 27 C and 1.2 V, the model of each run puts the G3
       threshold at 0.07 of FS at 0 C, 1.66 at 85 C (G3 over-ranges), 0.16
       at 1.08 V and 0.72 at 1.32 V. Every sign-off row re-trims at its own
       corner, so none sees it.
     - serious
     - A trim-hold bench, then either a time reference that tracks the
       comparator or the background calibration of the time references.
     - Measured, not repaired: ``make trim-hold`` holds the code chosen at
       typ (15) and bisects the extracted core's band at 0 and 85 C and at
       1.08 and 1.32 V: 0.081, 1.914, 0.166 and 0.836 of FS, every one
       outside 3/16 to 3/8, with the model within 0.1 to 4% of each
       (README, "Trim hold"). The background calibration is not built; the
       datasheet states that the trim holds only at the temperature and
       supply where it was taken.
   * - D4
     - A swap of any two of DOUT[4:0] passes every code row, because the 16
       static inputs at 32(2i-15)+0.5 LSB leave bits 0 to 4 at 00000, and
       at typ and fast_cold every code conversion takes 10 comparisons with
       TFLAG low, so the ternary path is not exercised there.
     - serious
     - Code inputs that take every output bit to both values, some 0.25 LSB
       from a G3 transition, some inside the G3 band and some whose
       residues G1 and G2 return as 00.
     - Not covered yet. The codes bench converts the inputs named in the
       failing case.
   * - D5
     - The procedure as the datasheet states it mis-trims on a plain linear
       ramp, landing anywhere from 0.137 to 0.373 of FS, while the model
       feeds golden-ratio-ordered levels that the datasheet does not name.
     - serious
     - The datasheet states the ramp the procedure needs, and the model
       bench runs the procedure on exactly that ramp.
     - Not covered yet.
   * - D6
     - The measurement arithmetic of the model and trim benches has no
       tests (unit capacitance from the AC run, taps and lags, apertures
       with inverted bounds accepted, alpha, quarter times, model error).
     - moderate
     - The arithmetic moves into the ``siltrimsar`` package with a known
       answer, a factor-of-2 or sign case and a garbled input each.
     - Not covered yet. The new read of the time comparators' resolution
       (``siltrimsar/characterise.py``, ``read_resolution``) and the model's
       group thresholds have tests; the rest has not moved.
   * - D7
     - The logic's power rests on activities typed into the power script,
       which a change in the RTL keeps, and the macro's power at 1.32 V is
       not printed.
     - moderate
     - Activity read from a value-change dump of the logic bench, power
       printed at every corner, the logic redesigned for a few uW.
     - Not covered yet. The power script still takes the typed activity.
   * - D8
     - The codes bench starts the top plates at VREF/2 by an initial
       condition, while the VCM and VTOP divider settles in 15 to 18 us from
       power-up.
     - moderate
     - A wake-up run from a supply ramp, or a fast-start switch on VTOP.
     - Not covered yet. The datasheet's operating conditions give about
       18 us from the supplies to the first valid conversion, an estimate
       from the divider's time constant, not a run.
   * - D9
     - Sign-off takes 742 core-minutes with all five corners converting
       (clean-clone CI of 21b5ce5), so a 2-core machine would take over 6
       hours.
     - serious
     - One fit per corner and sample, read by the codes, trim and model
       benches; codes conversions in two runs side by side at xtrtol 7;
       fewer sweep periods and band reads in a fit; the DAC fault judged
       at typ alone (dnl_typ), one fit in place of five.
     - README table of CI times; ``ci_time`` stands in ``signoff/pending``
       while the aim is missed.
   * - D10
     - The ring gave two time references, not three: G2 shared tap3 with
       G3, so its threshold was G3's absolute level, about 1/32 of its last
       stage's full scale.
     - moderate
     - G2 takes its own strobe, tap2, from a stage that tap1 pulls down
       through three copies of the ring's own starving source
       (``cells/ringosc.py``), so it follows the ring's current over trim
       and corners. On the drawn core it sits 0.78 to 0.91 of the way from
       tap1 to tap3 at the procedure's code, where the model puts G2 at
       0.036 to 0.052 of its last stage's full scale, far from its
       over-range limit, and mean_cycles at 9.50 to 9.58 (CI of ffac9cc).
       The placement study, on the fits of the CI of 94d7f25 (the netlist that
       the merge had slowed, not rerun), gave 9.29 to
       9.44 mean cycles with tap2 a quarter of the way and 9.52 to 9.59 at
       tap3. G1's threshold of 0.02 to 0.03 holds most of the gap to the
       8.5-cycle stretch figure.
     - Model bench: ``tap2_ns``, ``threshold_g1_fs`` to ``threshold_g3_fs``,
       ``tap1_margin_ns``, ``tap2_margin_ns`` and ``mean_cycles`` at every
       corner (README, "Model"); ``benches/tap2_placement.py`` for the
       placement.

   * - D11
     - The finger merge dropped pre_layout=0, so every core bench ran a ring
       11% slower than drawn, and the model agreed, fitted on it.
     - serious
     - The merge keeps every parameter it does not sum.
     - Row ``merge_period``; ``tests/test_merge_fingers.py``.
   * - D12
     - The merge wrote ng, and the kit's card divides fringe
       capacitance by ng, so the comparator regenerated faster than drawn:
       the model sat 30% below the drawn core.
     - serious
     - Merged groups carry the kit's m.
     - Row ``merge_threshold``; ``tests/test_merge_fingers.py``.
   * - D13
     - Fast silicon at 85 C: even code 0 strobed G3 too early, so no code.
     - serious
     - Starving and tail diodes stacked at their mirrors' lengths; base of 28 units.
     - Trim bench at fast_hot; ``make trim-crossings``.

Trim window with the measured step
----------------------------------

The window below the 1/4 target is ln(4/3) = 0.29 tau wide, and the threshold
moves as exp(-t/tau) with the strobe time t, so the step between neighbouring
codes in tau is the logarithm of their thresholds' ratio. A code half a step
under 1/4 and a neighbour one step further fit only with steps of 0.19 tau
or less. In the clean-clone CI of 9f43aa4, on the extraction merged with
the kit's multiplier (trim unit 0.5 by 3 um, base 28 units), the steps
were 0.15 and 0.14 tau at typ, 0.18 and 0.16 at slow_cold, 0.16 and 0.15
at slow_hot, 0.22 and 0.16 at fast_cold and 0.16 and 0.30 at fast_hot
(code 3), and every neighbour stayed in 3/16 to 3/8. Each threshold is
bisected to 0.005 of FS. The 0.1 tau step that R2 asks for is not met
anywhere. A linear 5-bit trim over a span of 2.11 gives its coarsest steps
at the low codes that fast silicon takes when hot; at typical silicon,
1.32 V and 85 C the lower neighbour of code 5 read 0.184 (``make
trim-crossings``). A trim of equal ratio steps, a sixth bit, or a strobe
that follows the comparator over temperature would narrow them.
