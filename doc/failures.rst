Design failures
===============

Each entry is a failure met while the converter was built, with its cause and
the fix. Figures are from schematic simulation at the corner named.

Comparator
----------

Comparator too slow at the VCM common mode
   With its inputs at VCM, the comparator with an 8 uA tail took 11.2 ns to
   decide 0.5 mV at typ and 11.9 ns at slow_cold, because its tail source
   and switch had little headroom below the input pair. That would have
   needed a ring period near 45 ns. The tail is now 16 uA through a source of
   16 um and a switch of 4 um, and the input pair is 8 um wide for a lower
   gate-source voltage. It decides 0.5 mV in 4.9 ns at typ and 7.3 ns at
   slow_cold, for about the same energy a decision.

Timestep too small at the comparator's bias node (fixed)
   The trim bench stopped with a timestep too small at xc.ibias in two of ten
   samples, where the tail's 0.3 pF gate hangs on a 1 uA diode and is kicked
   at every ckc edge. A 0.1 pF cap_cmim on ibias cleared sample 1 in a rerun,
   but the clean-clone run still stopped at typ and in samples 2, 3 and 6 with
   the same message. The same kind of stop met the start-up deck (see
   below). With Newton's voltage tolerance vntol at 10 uV in place of
   ngspice's 1 uV, the typ trim run that had stopped at code 16 ran through,
   but samples 2 and 9 still stopped at xc.ibias. Each stopped node sits on
   a device resting at zero drain-source voltage: here the tail source
   XMS, whose drain is pulled to VSS while the tail switch is open, and in
   the start-up deck the output devices of a buffer resting at a rail. Both
   samples ran through with vntol at 100 uV, and with vntol at 10 uV and
   abstol at 100 pA in place of 1 pA, and gave the same codes and
   thresholds within the bisection's 0.005 of FS. With abstol at 100 pA
   in every configuration the start-up deck stopped at slow_hot instead
   (node en), and with it in the trim bench alone sample 5 stopped at
   xc.ibias at 657 ns. Each change of a tolerance moves the stops without
   removing them, and a stop recurs at the same instant when a run is
   repeated. Every configuration now runs at vntol 10 uV, and the trim
   bench adds abstol 100 pA to its own decks. When a transient still stops
   with a timestep too small, the bench starts that code again from a fresh
   operating point with another largest step and drops the reads of the
   stopped transient. In the clean-clone run of commit d2f1ac8 sample 5
   stopped at code 17, ran through on its restart at 0.08 ns (code 18,
   thresholds 0.221, 0.265 and 0.307 of FS), and the sign-off voided the run
   all the same, because an ngspice failure was printed. The bench's largest
   step is now 0.08 ns in place of 0.1 ns, at which the four corners and ten
   samples at typ ran through with no restart. The device-level cause was
   not traced further.

Latch time constant far too short
   The latch's own node capacitance gave tau = 0.22 ns and t0 = 2.8 ns, so
   the three references would have needed taps a fraction of a ring stage
   apart. Capacitors between the latch nodes slow only the differential
   mode, and the tail current was raised to 8 uA to hold t0.

Small inputs never decided at slow_cold
   With 1 um latch devices, Vsg of the PMOS plus Vgs of the NMOS exceeded
   1.08 V at 8 uA, the stack starved and the tail no longer set the current.
   The latch devices were widened to 4 um so that they work in weak
   inversion.

Buffer trip margin of 51 mV at slow_cold
   The margin to the metastable level was under the 100 mV needed against
   the 11 outcome. Wider latch PMOS raised the metastable level, and a 2 um
   NMOS with a 0.15/0.5 um PMOS lowered the buffer trip point, giving 119 mV.

False late decision at zero input at fast_cold
   The previous decision's kickback stayed on two separate 10 kohm and 2 pF
   inputs as a differential residue. The metastability bench ties both
   inputs to one node.

Sampler and DAC
---------------

No operating point in the settling bench at slow_cold
   The bench started in conversion, where the top plates float at DC. It now
   starts in acquisition.

MSB settling of 21.3 ns at slow_cold
   The VCM switches of the other groups were too weak for the return
   current, and the top plates overshot by 52 mV. The MSB group's VCM gate
   was widened from 18 to 48 um with stronger drivers, giving 8.5 ns.

Tracking HD3 at the limit at slow_cold
   Gates of 0.3 um per unit gave -66.7 dBc, because the gate resistance
   peaks at mid-rail. Gates of 0.5 um per unit give -70.8 dBc.

Tracking HD3 of -57 dBc at slow_cold
   The sampler tracking bench, rerun at the four corners after the top
   plates moved to VCM, gave -57.2 dBc at slow_cold against the -66 dBc
   budget, and -79.9, -85.8 and -88.6 dBc at slow_hot, typ and fast_cold.
   The bottom-plate gates were unchanged since the -70.8 dBc above. The
   whole array's tracking current (about 3.4 uA at full scale and 500 kHz)
   flows through the top-plate transmission gate, which at VCM, 0.54 V at
   slow_cold, has both devices near threshold. Its resistance then moves
   with the millivolts across it, and that odd term is the HD3. The gate
   was doubled to 16 and 8 um, and the same bench at slow_cold gave
   -86.9 dBc.

Full-scale words 10 LSB short at typ
   With the first cut's taps moved, a 3-conversion run at typ read 42 and
   983 for inputs of -479.5 and +480.5 LSB, a gain error of 2%. The top
   plates were sampled at VTOP = 3/4 VREF, so a full-scale input took one
   plate to 1.48 V, 0.28 V above VDD. The PMOS top-plate switch, with its
   gate at VDD, then conducted through its channel: 6.7 uA at typ and 48 uA
   at fast_cold in a DC run, for the first period and stage 1 of every
   large input. The top plates are now sampled at VCM, which keeps both
   plates inside the rails for any input, through a transmission gate.
   The same run then read 32 and 992. The comparator is slower at the lower
   common mode (8.3 to 11.2 ns at 0.5 mV, tau 0.72 to 1.24 ns at typ), and
   the ring was retuned to it.

Ring oscillator and bias
------------------------

Diode and resistor reference too slow at slow_cold
   A PMOS diode over a poly resistor made the period 1.59 times its typical
   value at slow_cold, because the current follows VDD - Vsg and the wcs
   resistor. The reference is now the Vgs of a strong-inversion NMOS across
   800 um of rppd, with a follower loop and a start-up kick.

Current fell 25% at slow_hot
   A weak-inversion Vgs reference has a negative temperature coefficient. A
   strong-inversion device gives a flat current within 5%.

Period collapsed to 4.7 ns
   Starving sources of 1 to 3 um length dumped their channel charge onto the
   ring nodes. Sources of 0.25 um length and small area fixed it.

Mirror ratio spread from 2.3 to 6.1 over corners
   A 0.15 um diode against wider sources suffered the narrow-width effect,
   and fast_cold ran at 41 ns. Diode and sources are now fingers of one
   width, giving 28.4 ns.

ck_int fell early in the first period
   The wrapped tap rests high while the ring is stopped. It is gated by the
   tap half a period earlier, which rests low.

Inverted taps lagged by 0.26 ns
   Falling ring edges were slower than rising ones. Stronger NMOS sources and
   two or three logic inverters per tap by polarity equalise them.

Ring drew 10.5 uW running
   Minimum logic and smaller sense gates bring it to 7.6 uW.

Start-up bleed far above its design value
   Pstart, a 0.15/20 um PMOS with its gate on VSS, was meant to bleed a few
   nA but drew 0.29 uA at typ and 0.46 uA at fast_cold, up to a quarter of
   the reference's own supply current. Its gate now takes loop_out, which
   the zero-current state holds low, so it is strongly on only while the
   loop is dead. It bleeds 22 nA at typ and 114 nA at fast_cold, and the
   reference takes 1.54 uW at typ in place of 1.86 uW. The added gate load
   lowers the loop's unity-gain frequency from 7.7 to 4.1 MHz and raises its
   phase margin from 76 to 85 degrees at typ.

Ring too costly to simulate
   The first cut's 21-stage ring kept a ring edge in flight at every
   instant, and the codes bench spent 20,500 Newton iterations on a
   conversion. A 9-stage ring with the same period still took 37,000
   iterations a conversion at typ in a 3-conversion run, because a
   conversion of 10 comparisons at its 43 ns period lasted 470 ns. A 5-stage
   ring took 27,000. Once the comparator was made faster, the ring got 7
   stages of about 1.3 ns at typ, with the taps 3 and 4 stage delays after
   ckc and ck_int 5, so that tap1 keeps its margin over the comparator's
   large-signal decision time. It takes 33,000 iterations a conversion at
   trtol 1, and the ring with its reference went from 236 to 108
   transistors.

Threshold out of reach at fast_cold, trim codes at the ends of the range
   With the base current at 48 units against the DAC's 1 to 31, fast_cold
   gave a threshold of 1.28 to 1.43 of FS even at code 0, and slow_hot chose
   code 0, outside 2 to 29. In the decision core the comparator decided
   1/4 LSB in 6.06 ns at fast_cold against tap3 at 5.36 ns at code 0,
   because the comparator slows there while the ring speeds up. The base
   current is now 36 units, a span of 1.86: tap3 at code 0 comes at 6.48 ns
   at fast_cold, and in the clean-clone run of commit 07523ca the trim
   bench chose codes 21 (typ), 14 (slow_cold), 12 (slow_hot) and 2
   (fast_cold), and 16 to 24 in the ten samples, every threshold and both
   neighbours in 0.201 to 0.309 of FS. The ring period at code 0 rose from 22.2 to
   26.8 ns at typ and from 27.3 to 33.9 ns at slow_cold, inside the 40 ns
   budget, and tap1's margin over the full-scale decision time at code 31
   rose from 0.42 to 0.81 ns at typ and from -0.18 to +0.23 ns at fast_cold.

Ring node capacitance set by the devices
   A 2 by 2 um cap_cmim on every ring node was meant to set the stage delay,
   as the latch capacitors set the comparator's tau. Halving it moved the
   delay by only 12%, because the sources, switches and sense gates put
   about 10 fF on every node. The capacitors were removed, and the delay is
   set by the sources' current alone.

G2 strobe from two blended taps
   The first G2 strobe blended tap1 and tap3 in two inverters driving one
   node, the usual phase interpolator. On the schematic ring at typ, code
   16, it came 0.13 of the way from tap1 to tap3 with the tap1 side three
   times the tap3 side, and 0.97 of the way with both sides equal (ring
   bench). tap1 and tap3 are sharp edges a whole stage delay apart, so the
   node settles at the fight's ratio after tap1 and either crosses the next
   inverter's threshold then or waits for tap3, and the position would
   have swung with the corner. tap2 now comes from a stage that tap1 pulls
   down through one copy of the ring's own starving source, which puts it
   0.47 to 0.56 of the way at code 16 at the four corners (time comparator
   bench, schematic core).

Trim steps alternating with bit 0 (fixed)
   In the clean-clone CI of 94d7f25 the G3 strobe in the trim bench's G3
   periods moved by about 0.05 ns from an odd code to the next even one and
   by about 0.15 ns from an even code to the next odd one, at every corner
   and in every sample (typ 0.055 and 0.148 ns at codes 15 to 17; sample 8
   0.166 and 0.047 ns at codes 16 to 18, which put its lower neighbour at
   0.1791 of FS, under 3/16). The DAC's DC staircase on the same extracted
   core was even (nbias 2.35, 2.30 and 2.28 mV a step at codes 15 to 18,
   operating point with the ring stopped), and in a running copy the steps
   became even (0.106 and 0.101 ns) once the 3.7 fF between the wire of
   dac0 and the wires of tap1 and tap3 was moved to ground. Each bit's
   switch sat between its source's drain and nbias with its gate at 0 V
   and nbias at 0.4 V, so it was barely on, and the kicks that the taps
   put on dac0 every period reached nbias through it unevenly in the two
   directions, which moved the ring current by about half a step whenever
   bit 0 was on. The switches now sit at the supply end of their sources,
   fully on with 1.2 V of gate drive, so a source's drain is nbias itself
   and the node between them is held at vdd while the bit is on. On the
   redrawn core's extraction, all switches still 0.5 um, the running steps
   at typ were 0.106, 0.101 and 0.108 ns at codes 15 to 18 (G3 strobe in the
   tenth period, one run a code). At 0.5 um the switch of the 16-unit bit
   took 0.11 of a step off the MSB (nbias 2.09 mV from code 15 to 16
   against 2.36 from 14 to 15); the switches of bits 3 and 4 are now 1 and
   2 um, and the step from 15 to 16 is 2.32 mV.

Trim step too coarse at the MSB (fixed at typ)
   With the switches at the supply end and the new time comparator latch,
   the clean-clone CI of b2d509b (stopped after its trim runs at typ and
   slow_cold) chose code 16 at typ, 0.2338 of FS on the core, and its lower
   neighbour 15 read 0.1869, under 3/16 by less than the bisection's 0.005;
   the upper one read 0.2804. The steps were ln(0.2338/0.1869) = 0.22 tau
   across the MSB and 0.18 tau above it. Below the target the window is
   ln(4/3) = 0.29 tau, so a code half a step under 1/4 and a neighbour one
   step further leave room for steps of 0.19 tau at most; the plan's review
   asked for 0.1 (R2). Five bits cannot give 0.1 tau over the codes that the
   corners and samples choose (4 to 22 at the old step, about 3.6 tau). The
   unit is now 0.5 by 3 um, which carries 0.77 of the current of the 2.2 um
   unit (operating point at typ), and the base 42 units, so code 0 keeps its
   current (nbias 0.3534 V against 0.3530) and a step is 0.77 of what it
   was, 1.85 mV of nbias at code 16 against 2.32. A code that was 16 is about
   21 now and one that was 4 about 5, and code 31 carries 0.89 of the
   current it did.

Trim step too coarse at fast_cold (open)
   With the 3 um unit the clean-clone CI of b3a83f7 put every threshold and
   both neighbours in 3/16 to 3/8 at typ (codes 20 to 22: 0.2228, 0.2617,
   0.3003, steps of 0.16 and 0.14 tau), slow_cold and slow_hot and in all
   ten samples (0.2033 to 0.3176 with both neighbours), but at fast_cold the
   procedure chose code 4 (0.2337 of FS) and code 3 read 0.1792, a step of
   0.27 tau. At fast_cold the ring needs the least current, so it sits at a
   low code, where one unit is the largest fraction of the ring current
   (1/45 there against 1/63 at typ's code 21), and its tap3 step was 0.177
   ns. Sample 5 needed code 29, so the unit cannot shrink much further: the
   currents that the corners and samples need span about 1.5 to 1, and 31
   equal steps over it are at least 1.6% of the current at its low end,
   about 0.19 tau at fast_cold, with no code to spare at either end (steps
   of equal ratio would be 1.3%, about 0.16 tau). A step of equal ratio at every code
   (a trim whose unit grows with the code) or a sixth bit would hold the
   window; neither is built, and the row stands in ``signoff/pending``.

No trim code at fast_cold and fast_hot (fixed)
   With fast_hot among the corners (ff, 1.32 V, 85 C), the procedure found
   no code there nor at fast_cold: the model's flag fraction was 1.000 and
   0.530 at code 0, the slowest ring (clean-clone CI of ffac9cc). The model
   fits put tap3 at code 0 only 2.0 tau after the comparator's floor at
   fast_hot against 8.2 at slow_cold. The cause was the starving mirror, a
   1 by 30 um diode feeding 1.55 by 1 um ring sources. The two lengths see
   different threshold shifts over process and temperature, so the ring
   current was 15.7 times the DAC current at slow_cold and 29.9 times at
   fast_hot (operating point, 22.2 at typ), and the trim's span of 1.74
   could not hold that on top of the comparator's own spread. The diode is
   now a stack of 22 devices of 1.5 by 1 um, the sources' own length, and
   the feed to the p side a stack of 15, and their ratio stays within 26.8
   to 27.8 over the five corners. The corners still need ring currents
   about 2 to 1 apart, typical the fastest because its comparator tau (0.56
   ns) is the shortest, so the base went to 25 units (span 2.24). The trim
   bench then chose code 3 at fast_hot, but the typical mismatch samples
   spread over 10 codes and sample 1 found none up to code 31: its tail
   current, set by a single 1 by 2 um diode, ran about 6% high. The
   comparator's tail diode is now a stack of four 3.5 by 2 um devices at
   the tail's length (28 um2), and the ten samples then needed codes 21 to
   26 against 23 at typ. Fast silicon at 1.08 V and 0 C then needed just
   over code 31, so the base is 28 units (span 2.11), which moves every
   code down by three (trim bench runs outside CI, 2026-12-28). The
   clean-clone CI of 9f43aa4 then chose codes 20 (typ), 8, 12, 10 and 3
   (fast_hot) and 15 to 26 in the samples, with every threshold and both
   neighbours in 3/16 to 3/8, and ``make trim-crossings`` chose 5 to 28 at
   the six crossings, where only the lower neighbour at typical silicon,
   1.32 V and 85 C fell under 3/16 (0.184).

Trim run voided by a recovered operating point (open)
   In the CI of 9f43aa4 the trim bench of mismatch sample 1 found no
   operating point at code 27 with source stepping alone (trouble at the
   tap2 delay stage's source node, xc.xosc_tap2_n, which floats while tap1
   is low), took it on ngspice's default path and finished, but the failed
   attempt's ngspice error in its output made signoff give the run no value.
   The CI of 21b5ce5, on the same circuit, met the same failure in the
   same run. From a fresh ngspice on that run's core deck, source stepping
   alone found the point at code 27 at ten levels of that run, with the
   G1 and G3 selects (2026-12-28), so the failure depends on what the
   earlier runs of the shared ngspice leave behind, not on the level
   alone. The quick path needs an operating point that does not fail at
   that node.

Whole converter
---------------

Codes run far over its 15-minute aim
   The first typical codes run took 7.3 minutes for 3 conversions. ngspice
   spends 85% of the time loading the PSP models of about 800 transistors,
   with 3,600 time points per conversion. The saved nodes were already the
   14 that the figures need. The logic's output pins lost their analog
   buffers and the offset staircase went from eight to four inputs. The
   output step stays at 0.5 ns, which ngspice also takes as its largest
   time step: at 2 ns a mismatch sample stopped with a timestep too small in
   its first conversion. reltol stays at 1e-4:
   gear at 1e-3 and trapezoidal integration at 1e-3 both stopped with a
   timestep too small during a conversion.

First conversions wrong by 8 LSB
   The logic holds the top-plate switch open at the operating point, so the
   floating top plates started near 0.1 V. Closing the switch pulled VTOP
   down to 0.45 V, which recovers through the divider over microseconds, and
   the comparator ran slow at that common mode until a G2 stage returned 00
   on an 11 LSB residue. The bench now starts the top plates at VTOP with an
   initial condition, as after any earlier acquisition.

No operating point for the start-up bench at slow_cold
   With every ring node forced high at code 0, the operating point failed
   with a timestep too small at reltol 1e-4. The start-up bench measures
   edges to a fraction of a period and runs at reltol 1e-3, which converges
   at every corner.

Trim bench over its time limit
   The first trim bench ramped over 150 periods at a 0.05 ns output step and
   took over 20 minutes at one corner. The ramp is now 50 periods long at a
   0.2 ns output step. A 1 ns step, which is also the largest time step,
   stopped with a timestep too small at the comparator input.

Every word at slow_hot within 32 LSB of mid-scale (fixed)
   At slow_hot every G1 stage returned 00, even for a full-scale input, and
   the word stopped at 480 or 543. The comparator's decision time does not
   fall below its integration time however large the input (6.4 ns at 50 mV
   at slow_hot), while tap1, eight stage delays after ckc, comes at 5.95 ns.
   G1 then over-ranges. The fix is to strobe G1 and G2 later, at 10 and 12
   stage delays, which puts their thresholds between 3 and 16 mV at every
   corner against an over-range limit of 72 mV for G1 and 8 mV for G2. The
   ring was redesigned instead (see the ring entries below): tap1 comes
   three of seven stage delays after ckc, 1.4 ns or more after the
   decision time at 50 mV at code 0.

One mismatch sample with every G1 and G2 stage at 00
   The second fixed-seed sample at typ returned 00 in G1 and G2 for every
   input, so its words stayed within 4 LSB of mid-scale. A rerun of the
   first cut's macro at seed 2, with a full-scale first conversion, showed a
   ring period of 19.1 ns against 27.4 ns nominal. Its single-finger bias
   diodes drew +17.3 mV (Nbias) and -23.2 mV (Nfeed) of threshold shift,
   1.2 and 1.7 sigma for a 0.3 by 0.25 um device, so the ring ran 30% fast.
   tap1 then strobed at 3.7 ns and tap2 at 5.1 ns, both before the
   comparator's large-signal decision time of 5.9 ns. The new ring's bias
   devices are 30 to 46 um2 each, with sources of 1.6 and 2.2 um2 a stage,
   and its period sigma at code 0 over ten samples is 1.3%.

Start-up deck stopped at typ under the converter's configuration (fixed)
   The start-up deck ran at reltol 1e-3 until the new comparator stopped it
   with a timestep too small at xdut.outp at three corners. At reltol 1e-4 it
   runs at every corner under the decision core's own configuration, but
   under the converter's configuration, whose cell file also holds the
   sampler and DAC, its typ run stopped 106 ns into the run from every ring
   node high at code 0, reported at node sel0, and the run at code 31 from
   every node high stopped at 243 ns at xben.net1, both nodes held at a rail
   by a standard-cell buffer. ``.option rshunt=1e12`` moved the stop to
   173 ns (node trim0). The run at code 0 from every node high, alone and
   rerun with one change each, passed through its 330 ns with vntol 10 uV
   (0.492 periods), abstol 100 pA or gmin 1e-11, and stopped at the same
   instant with none. With vntol 10 uV alone the runs at slow_hot and
   fast_cold then stopped near 320 ns at sel0 and xbs0.net1, and gmin
   1e-11 did not clear slow_hot. The static pins of the deck (enable, trim
   and select) now come through 1 kohm, as in the trim bench, in place of
   standard-cell buffers resting at a rail, and all four corners run
   through. The logic still drives these pins through standard-cell buffers
   in the codes bench.

Codes run over its time aims
   After the ring and comparator changes a 3-conversion run at typ took 99,600
   Newton iterations at trtol 1, about 33,000 a conversion, because every
   conversion now runs 10 comparisons and its time points follow about 27
   points a nanosecond. ``set xtrtol=3`` with gear kept every G3 decision
   time within 0.020 ns of the trtol 1 run at typ and 0.018 ns at fast_cold,
   with the same codes, for 26% fewer iterations, and the codes bench now
   uses it. In the clean-clone CI run each codes run took 32 to 50 minutes
   with seven side by side, and the whole run about 370 core-minutes.
   A second round on three conversions at typ (inputs +480.5, +100.25 and
   -32.5 LSB, gear, reltol 1e-4, largest step 10 ns, vntol 10 uV) counted
   110,000 Newton iterations at trtol 1, 79,300 at ``xtrtol=3``, 69,000 at
   5, 62,500 at 7 and 57,200 at 10, all with the same words. Against the
   trtol 1 run, measured at the comparator's buffered outputs, the latest
   G3 decision time moved by 0.033 ns at 5, 0.046 ns at 7 and 0.080 ns at
   10. reltol 2e-4 with ``xtrtol=7`` stopped with a timestep too small at
   2.28 us. abstol of 100 pA and vntol of 10 uV changed the iterations by
   under 4%. The codes bench was moved to ``xtrtol=5`` with the
   configuration's vntol of 10 uV, and in the next clean-clone run (commit
   216c6d3) every codes run that finished had stopped with a timestep too
   small and no recorded cause, at 0.40 us (mismatch sample 3), 6.4 us
   (slow_cold), 8.5 us (fast_cold) and 11.5 us (slow_hot). The first
   conversion of sample 3, rerun alone, stopped at the same instant, and ran
   through at ``xtrtol=3``, at ``xtrtol=1``, at vntol 1 uV or with abstol
   100 pA. The codes bench is back at ``xtrtol=3`` with ngspice's own 1 uV,
   the settings with which every codes run of the earlier clean-clone run
   ran through. A conversion costs about 26,000 iterations there, so the
   aim is still missed.

   A third round, on the codes deck of the clean-clone CI of 0942c5b at typ
   cut to its first three conversions (the offset inputs at code 0, on the
   extracted core), beside one other run on 8 cores: 77,951
   iterations, 14,273 accepted and 6,849 rejected time points, 261 s, so
   26,000 iterations and 3.3 ms an iteration. The active part of a
   conversion, about 400 ns at code 0, takes 10.5 accepted points a
   nanosecond; the 600 ns between conversions take about 60 in all. A profile of
   the same run (perf) put 57% of the time in the PSP model's evaluation
   and 12% more in the mathematical library's power, logarithm and
   exponential that it calls, 27% in ngspice itself (matrix factor 9%, solve
   3%). ``.options maxord=3`` and ``itl4=30`` gave the same 77,951
   iterations and the same points, so the rejected points are truncation
   rejections and not Newton failures. The macro holds 525 PSP transistors
   (core 163 after merging fingers, DAC drivers and decoder 186, sampler 80,
   logic pin buffers 96), each a part of the circuit that the plan names.
   With 24 conversions a run, 24 x 26,000 iterations at 3.3 ms take 34
   minutes on one core before the model fit of 4 to 11 minutes, so the seven
   codes runs need 270 core-minutes or more on their own. Meeting 12 minutes
   would need about 7,000 iterations a conversion, fewer than the 9,000
   accepted and rejected points it takes now; the points follow the ring,
   which passes an edge every stage delay (about 2 ns) through the whole
   conversion, and the comparator's, time comparators', logic's and DAC's
   events, under a truncation control that must hold the G3 decision times
   within 0.05 ns, and the conversion's length follows the ring period that the
   threshold and the DAC's settling set (up to 40 ns in the plan, 11
   periods). The aim is out of reach with this bench content on this
   simulator; ci_time stays pending with its measured figure.

CI ran past its 120 minutes
   The landing run of the commit after b1a6331 did not end within its 120
   minutes, and the clean-clone run of b1a6331 on 8 cores had not ended at
   112 minutes, its codes runs still converting 81 minutes after their
   model fits. Three causes added up. The two configurations ran side by
   side with 8 runs each, so up to 13 simulations shared 8 cores and their
   memory bus: the same ring deck took 44 s beside one other run and 92 s
   beside twelve. Each codes, trim and model run fitted the model again, 28
   fits in all with the planted DAC fault's, where the corners and samples
   need 15. And the codes conversions cost about 30,000 iterations each at
   xtrtol 3 on this netlist (90,765 for the first three at typ, 555 s
   beside two other runs on 2026-12-27).

   Each fit is now made once per corner and sample in a sign-off run and
   read by every bench that needs it. The first model of a fit starts from
   apertures of 0.1 ns, so that its first band read is mostly at the code
   that it keeps, and the sweep reads its small levels again about the
   offset in the same run, after its first levels, in place of a second run
   of every level. At typ the fit read 143 periods in place of 210 and
   chose the same code 15 with thresholds 0.2156, 0.2554 and 0.2964 of FS
   at codes 14 to 16 (0.2160, 0.2549 and 0.2967 before); the offset stayed
   at 609.6 uV, tau moved from 0.568 to 0.563 ns, and the law's residual
   rose from 11.0 to 18.5 ps rms, as the small levels are now read 30
   periods later in the run. The decision core's configuration runs on one
   core beside the converter's. The codes bench converts in two runs side
   by side, the redundancy inputs at typ only and no edge inputs in the
   mismatch samples.

   The codes bench first took xtrtol 7 and reltol 3e-4, about 15,400
   iterations a conversion, and ran a stopped run again at xtrtol 3 and
   reltol 1e-4. The clean-clone CI of ffac9cc then took 103.6 minutes and
   620 core-minutes, but one of its twelve codes runs (mismatch sample 2)
   stopped with a timestep too small at 6.34 us, and signoff voided that
   run for the stop that the bench reported, although the second try ran
   through. Rerun beside each other at xtrtol 7 and reltol 1e-4, that run
   and seven more (typ, slow_cold, slow_hot and a run of sample 1, 90
   conversions) ran through with about 21,000 iterations a conversion;
   sample 2's run gave the words of xtrtol 3 with end margins within 0.2
   ns, and the others gave one code more than reltol 3e-4 on several static
   inputs, so reltol 3e-4 had moved words too. The codes bench now takes
   xtrtol 7 at the configuration's reltol 1e-4 with no second try. The
   trim and model benches read G3 decision times on the core alone with a
   largest step of 0.1 ns and keep their control.

CI ran past its 120 minutes with every corner converting
   The landing run of e739231 did not end within its 7200 s. Once the
   trim span reached fast_cold and fast_hot, their codes, trim and model
   runs converted in full, where before they stopped when the procedure
   found no code: two more codes runs (60 to 65 minutes each beside the
   others in the run of 21b5ce5) and two more trim runs. The planted faults run after every row, and the
   faulted DAC's copy fitted the model at all five corners of the dnl
   row, two fits at a time, since signoff shares its runs among the three
   faults: in the clean-clone run of 9f43aa4 the rows took 97 minutes and
   the faults 33 more, most of it on two of the eight cores. The DAC fault
   is now judged on an own row, dnl_typ, the dnl row's figure and limit at
   the typical corner, so its copy fits the model once.
   The clean-clone run of 21b5ce5 on an otherwise idle 8-core machine
   then took 102.7 minutes and 742 core-minutes: the rows 93 minutes and
   the faults 8, with the same figures as the run of 9f43aa4. It is still
   over the aim of 240 core-minutes (ci_time stays pending), and its
   margin to 120 minutes on a machine like this one is about 17 minutes.

Decoder and pin buffers evaluated at every time point
   Every transistor is evaluated at every Newton iteration, and the DAC
   decoder (216 transistors of AND, NOR and inverter cells) and the five
   TRIM pin buffers (20) were about a quarter of the macro's devices. The
   logic already clears dp and dn whenever CLK is high, so only the VCM
   switches still need drv_en, and the decoder became one inverter for each
   of dp and dn plus the NOR and its inverter (90 transistors). TRIM now
   goes straight to the ring's own input inverters. Six conversions at typ,
   run side by side with the earlier netlist, took 161,196 against 162,807
   iterations and 581 s against 749 s, with the same words and every DRDY
   edge within 0.02 ns. The whole typical codes run on the schematic core then took
   39.6 minutes alone on one core, still over its 12-minute aim.

Looser time-step control stopped the codes run
   With the 5-stage ring, gear at reltol 5e-4 or 1e-3, and gear with
   ``set xtrtol=7``, stopped with a timestep too small 37 to 47 ns into
   the first conversion at typ, where the ring's last stage drives its
   enable stage. Trapezoidal integration at reltol 1e-4 and trtol 1 ran at
   typ, slow_cold and slow_hot with the same codes, every G3 decision time
   within 0.032 ns of the gear run and 23% fewer iterations, but stopped
   1.6 us into the fast_cold run. With ``xtrtol=2`` or reltol 2e-4 it stopped
   at typ. The codes bench stays at gear, reltol 1e-4, trtol 1 and a largest
   step of 10 ns. With the 9-stage ring, ``xtrtol=7`` had run through but
   moved a G3 decision time by 0.077 ns, outside the 0.05 ns agreement.

Start-up bench stopped at the crossings (fixed)
   ``make crossings`` stopped in each of its three start-up runs with an
   unknown subcircuit biasref. The start-up deck has carried its own copy
   of the bias reference since the reference start-up and phase margin
   were added, and the block benches' configuration, unlike the
   converter's, did not list that cell. It does now, and the start-up runs
   of ``make crossings`` on 2026-12-25 ran at all three crossings.

Last word of the codes bench never read
   The codes deck stopped at the rising CLK edge after the last conversion,
   before the acquisition in which its word is read, so the measurement
   refused the record. The deck now runs 250 ns into that acquisition.


Core runs lost to a singular matrix and an unreadable period (fixed)
   In the clean-clone CI of c89e2f3 the trim run of mismatch sample 8 stopped
   when source stepping reported a singular matrix at a node between two of
   the reference's resistor segments (xc.net_42_27_9), though it went on to
   an operating point, and the slow_hot trim run and the slow_cold model run
   of the DAC fault lost a period: after a transient interrupted without
   convergence at the first ckc edge, ngspice started the analysis again on
   resume, and the record then held no rising ck_int edge while ckc was high.
   A core run now takes the default operating-point path after a singular
   matrix, as it already did where source stepping found no point, and
   starts again with the next largest step when a period cannot be read, as
   it does after a timestep too small. Sample 8 and the slow_hot trim ran
   through in the CI of 94d7f25, the latter after one restart.

Layout
------

Source and drain pads under the Metal1 minimum area (M1.d)
   The Via1 pad on a short source or drain strip, 0.21 by 0.29 um over a
   strip of 0.16 by 0.26 um, left 0.066 um² of Metal1 against the 0.09 um²
   minimum. Each pad now reaches 0.3 um below the strip centre, off the
   diffusion, which gives 0.093 um².

Gate via too close to the strip below it (M2.b)
   On a 0.3 um finger the gate's Via1 sat 0.34 um above the diffusion, and
   its Metal2 came within 0.20 um of the drain's Via1 pad, against the
   0.21 um minimum. The gate contact, poly bar and Via1 were moved up by
   0.1 um.

Trunks of two nets touching on one track (M3.b)
   The track packing kept 0.5 um between the outermost pins of two nets on a
   track, but each trunk runs 0.25 um past its outermost pin, so two trunks
   came within 0.01 um. The packing now keeps 0.8 um between pins.

Wire-load estimates refused by LVS
   The schematic of the decision core carried its estimated wire loads as
   ideal capacitors (cparasitic) in decision_core.spice and ringosc.spice,
   which LVS refuses because no layout can draw them. The drawn cells'
   files now hold devices only. The estimates moved to
   decision_core_wires.spice and ringosc_wires.spice, which define the same
   subcircuits with the loads added and are listed by the schematic-level
   configurations (siltrimsar.toml and blocks.toml) in place of the plain
   files. Once the extracted core replaced the schematic core in every
   bench that holds it, decision_core_wires.spice was dropped.

Extracted wiring far above the estimates
   The first cut of the core puts each block in device rows with one trunk
   channel on each side and Metal4 spines between channels. Its extraction
   gives 22 fF on ckc, 25 fF on strobe, 26 fF on each latch node and 6 to
   22 fF on the ring nodes, where the schematic assumed 5, 3, 0 and 0.5 fF.
   ring6, which wraps back to the first stage, carries 22 fF, and 7 fF of
   it couples to nbias along a shared channel. Moving the ring, the
   comparator and the latch caps next to each other took ckc from 36 to
   22 fF. The ring and the latch still need a denser placement before the
   extracted core can meet the schematic's timing.

Ring wiring set by the stage order
   With the stages in order along a row, the return from stage 6 ran the
   whole ring width and shared a channel with nbias and pbias. The ring is
   now folded as 0, 6, 1, 5, 2, 4, 3 in an n row and a p row that face each
   other across a channel holding the ring nodes alone. The stages that run
   leftwards are mirrored, the bias gates and the supplies turn to the outer
   channels, and the forward and return trunks keep fixed tracks 1.2 um
   apart. Every node now extracts to 3.1 to 3.8 fF.

Two Via2 cuts 0.2 um apart (V2.b)
   In the shared ring channel the drain stubs from the n and p rows of one
   stage land on the same trunk 0.2 um apart. Stubs of one net that land
   closer than 0.45 um now share one Via2 and are joined on Metal2.

pSD too close between ring devices (pSD.b)
   A 0.2 um filler between the starving PMOS and the sense PMOS left 0.14 um
   between their pSD regions against the 0.31 um minimum. The filler in the
   p row is now 0.4 um, and the n row takes 0.2 um to keep the stage pitch.

Padded ring trunks shorting on one track (LVS)
   Padding every ring trunk to the longest, which is ring0's because it also
   reaches the enable switch, ran the stage 4 trunk into the stage 3 trunk on
   the same track. The trunks are now padded to the median length, and only
   into the free room on their own track.

Latch, clock and strobe nets spanning the comparator
   The input pair sat between the two latch halves with the clocked tail at
   both row ends, so xp and xn ran the full row on parallel tracks beside
   ckc, and the strobed time-comparator devices sat at the outer ends of
   their rows. The pair now has its own row with the clocked tail between
   its two common-centroid halves, the latch and the buffers sit in a short
   row of their own, and the time comparators mirror about the strobe
   driver. This took ckc from 23 to 14 fF, strobe from 26 to 12 fF and
   each latch node from about 27 to 16 to 19 fF. Sharing one channel
   between the latch row and the reset row was tried and dropped, because
   the gate stubs of one row fall within the Metal2 spacing of the source
   stubs of the other.

Comparator offset from unequal wiring of the two halves
   With the extracted core in the trim bench the comparator showed an
   offset of about 2.9 FS units and a period-2 memory near the band edge.
   The two halves were drawn in one order and packed onto tracks from the
   left, so outp and outn extracted to 25.6 and 18.8 fF, xp and xn to 18.7
   and 16.0 fF, dip and din to 16.2 and 12.7 fF, and outp coupled 2.0 fF
   into dip against 0.2 fF from outn into din. The comparator and the time
   comparators now have rows of their own, centred on one axis, with the
   right half drawn as flipped PCells of the left half's partners. The
   input pair runs ABBA on the left and BAAB on the right. A net and its
   partner share a track at mirrored spans, their spines sit at mirrored x,
   the clock spine runs on the axis and the strobe and mux spines in
   mirrored pairs beside it. Every pair now extracts within 2 % of its
   partner (outp and outn 10.9 fF each, xp and xn 17.7 fF each, dip and din
   13.7 and 13.8 fF).

Pairs whose pins lie on both sides of the axis
   The common-centroid pair, the cross-coupled latch and the coupling caps
   put pins of both nets on both sides of the axis, so the two nets of such
   a pair took two tracks and the one nearer the row saw other neighbours
   (inp coupled 2.0 fF to ibias and inn 0.1 fF). Such a pair now takes the
   two tracks farthest from the row, with an empty track on each side, and
   the nets swap tracks at the axis, one over on Metal5 and the other under
   on Metal2. Metal1 was tried for the lower path and dropped, because it
   gave that net 0.35 fF more to vss than its partner. Pair spines keep
   1.8 um from the axis to leave room for the swap. The coupling caps are
   stacked on the axis in two rows, the second one reversed, so their
   landings need no swap, and spines keep clear of their plates.

Swap cutting off the latch gates (LVS)
   The first swap point was chosen clear of pins by spacing alone, and in
   the latch rows it fell outside the gates of the cross-coupled devices,
   which sit 0.86 um from the axis. Their stubs landed where the trunk had
   been cut, and xp and xn came out open. The latch rows now have a 1.8 um
   gap at the axis, the swap stays inside the pair's innermost pins, and
   the script stops when it cannot.

Spine shorting a stacked cap landing (LVS)
   With the tail-bias cap moved to a row low in the stack, the vss spine
   passed 0.15 um from the Metal4 pad of its ibias landing and shorted the
   two nets. The cap now sits in the top row, where no spine passes its
   landings.

Supply trunks reaching one side only
   The vss and vdd trunks in the comparator channels were extended to their
   spines, which stand outside the block on one side, so outp saw 3.4 fF
   to vss and outn 3.1 fF. The supplies now run across the whole block in
   every channel of it.

Extracted core slower and offset in the trim bench
   The trim bench at typ was run on the extracted core of the folded-ring
   layout (fingers merged, C-only extraction). Against the schematic, the
   ring period at code 0 rose from 26.8 to 29.8 ns, but the strobe at code
   16 came about 2 ns later, because the long-channel sense inverters now
   drive 15 to 18 fF of tap wiring. The comparator slowed more: the
   integration phase discharges xp, xn, dip and din, which gained 12 to
   19 fF each in common mode. The asymmetric wiring of the two halves (outp
   25.6 against outn 18.8 fF, dip 16.2 against din 12.7 fF) gave an offset
   of about 3 of the bench's FS units. Near the edge of the 00 band the
   decision also alternated from period to period (decided at 8.957, 9.026,
   8.947 and 9.020 ns at one input), and the bench stopped on decisions that
   did not rise with the input. With every coupling capacitor between two
   signal nets moved to ground, the alternation went away, so it is carried
   by coupling from the previous decision. With all wiring capacitance
   removed, the merged netlist chose code 19 with thresholds of 0.213,
   0.253 and 0.289 of FS, beside the schematic's code 21. That merge still
   dropped the extraction's pre_layout=0 (see "Merged extraction lost
   pre_layout=0"), so it did not show that the merge kept the circuit. The
   converter's benches therefore
   still judge the schematic core. The fix needs symmetric wiring of the
   comparator halves, a shield between the decision nets and the time
   comparators' outputs, and the comparator and ring recentred for the
   drawn loads.

Trim code 1 at fast_cold on the extracted core
   With the symmetric layout in the trim bench the offset fell to -0.26 of
   the bench's FS units and the period-2 memory was gone, but fast_cold
   chose code 1, outside 2 to 29, because the drawn loads slow the
   comparator more than the ring. The base current went from 36 to 32
   units, a span of 1.97, and the trim bench on the extracted core then
   chose codes 19 (typ), 20 (slow_cold), 14 (slow_hot) and 5 (fast_cold),
   and 15 to 24 in the ten samples.

Ring period over its budget at the slow corners (open)
   The drawn wiring adds 3.1 to 3.8 fF to each ring node against the
   schematic's 0.5 fF estimate, and with the lower base current the period
   at code 0 on the extracted core is 48.1 ns at slow_cold and 44.1 ns at
   slow_hot, against the 40 ns budget. The codes in use run faster, and the
   conversion still ends before the next rising CLK, but a conversion at
   code 0 takes longer to simulate. Raising every ring current with the
   comparator's tail current would restore both, and needs the threshold
   recentred at every corner.

Merged extraction lost pre_layout=0 (fixed)
   ``layout/merge_fingers.py`` wrote each merged transistor with its summed
   width, junction areas and finger count only. The extraction gives every
   finger ``pre_layout=0``, and without it the kit's default of 1 adds the
   model's own overlap and fringe capacitance on top of the extracted
   wiring, so every bench that holds the core ran a slower core than the one
   drawn. At typ, code 21, G3 select, the merged ring ran at 27.845 ns with
   the strobe 8.044 ns after ckc, against 25.001 and 7.243 ns for signoff's
   extraction with its fingers (merge bench). The model agreed with the
   core within 0.3% because it was fitted on the same netlist. The merge
   also added each finger's source area to the merged source whatever the
   finger's orientation, which mixed the drain and source areas of the
   latch devices. The merge now keeps every parameter that it does not sum,
   merges only fingers that share them, and adds a flipped finger's areas
   to the other side; the merged ring then runs at 24.975 ns (0.105% from
   the fingers). The merge bench's row ``merge_period`` and
   ``tests/test_merge_fingers.py`` now guard it. With the corrected netlist
   the fastest ring period fell to 19.39 ns (fast_cold, code 31), under the
   19.9 ns at which the logic was timed, so the flow now runs at 18.0 ns.

Merged fingers lost their fringe capacitance (fixed)
   After the entry above the merge still wrote each group of fingers as
   one transistor of the summed width with ``ng`` set to the finger count.
   The kit's card divides the outer fringe capacitance by ``ng``, so such a
   transistor carries the fringe of one finger where its fingers carry one
   each. The comparator's input pair and latch, drawn with many fingers,
   lost most of it and regenerated faster than drawn; the ring's devices
   hardly changed. At typ, code 17, G3 select, the merge bench read a G3
   half-width of 0.2506 of FS on the merged netlist against 0.3547 on
   signoff's extraction with its fingers (29.3%), where the ring period
   agreed within 0.1%. The model agreed with the merged core within 0.25%
   because it was fitted on it, the merge bench compared only the ring,
   and the merge test checked that parameters were kept, not that the
   kit's card saw the same device. The merge now writes each group at the
   finger's own width with the kit's multiplier ``m`` set to the count and
   the mean finger's areas, and the merge bench's row ``merge_threshold``
   compares the G3 half-width as the trim bench reads it: 0.3572 against
   0.3547 (0.705%, one bisection step at the lower edge), decision at 1/4
   of FS 7.845 against 7.842 ns (2026-12-27). With the corrected netlist
   the comparator is slower at every code, so the procedure's codes fell
   (model bench of 2026-12-27: 14 at typ and slow_cold, 8 at slow_hot), and
   at fast_cold the flag fraction is already 0.573 at code 0, so the
   procedure finds no code there either (``signoff/pending``). The time
   comparators' least margin to the capture fell to 1.80 ns (slow_hot, code
   16, G3), under the 1.82 ns that the logic's constraint took, so the
   constraint now takes 1.50 ns.

Threshold neighbours under 3/16 in two mismatch samples (fixed)
   On the extracted core a trim step is 0.05 of FS at typ, 0.15 to 0.29 tau
   by the ratio of neighbouring thresholds. In samples 3 and 7 the chosen
   code gave 0.2375 and 0.2317 of FS, and its lower neighbour 0.1843 and
   0.1798, under the 3/16 limit. The schematic core, with a step of 0.11 to
   0.22 tau, kept every neighbour in range. With the band read in a
   conversion's G3 periods, the nbias caps that even out the trim steps and
   the model's apertures read at the code it chooses (the entries "Trim
   steps uneven in a conversion's G3 periods" and "Model's aperture read far
   from the code it chose"), the clean-clone CI of 0942c5b gave every
   sample's threshold and both neighbours in 0.198 to 0.353 of FS.

Routed logic missed setup at the slow corner
   With ck_int five stage delays after ckc and tap3 at four, tcp and tcn
   reach the logic one stage delay (1.42 ns at the fastest period of 19.9 ns)
   before the edge that captures them, and the paths through the stage logic
   and the word's adders took up to 2.1 ns at the slow corner. The stock
   flow left -0.818 ns. An ABC delay target of 1000 or 400 ps gave the same
   netlist, and the hierarchical flow with arithmetic swapping gave
   -0.683 ns. Forming both sums and the three candidate words ahead of tcp
   and tcn gave -0.289 ns, and with keep on those nets -0.429 ns, because
   CLK, which was part of the word's load enable, made the clock tree
   builder buffer the enable as a clock net in the path. With CLK kept to
   the clear of ready alone, setup at the slow corner is 0.032 ns.

Routed logic over its power share
   The routed logic took 53.2 uW at typ at 11 ck_int edges a microsecond,
   against its 25 uW share, so the converter's total came to about 71 uW.
   Flip-flop internal power was 28 uW of it, about 54 fJ a register for
   each edge over 47 registers, and the clock tree of sg13g2_buf_4 another
   9 uW. The signed sum is now read off the DAC registers (bit stage-1 of
   dacp and dacn carries the stage's weight), the word and TFLAG registers
   take a clock gated open for the finishing edge alone, and the tree is
   built of sg13g2_buf_2. With the register activity counted in the logic
   bench's vectors (51 transitions a conversion over 37 registers), the
   routed logic takes 36.0 uW. The gate's latch borrows time, so the
   flow's worst setup slack reads 0.000 ns at that latch, and the clock
   gating check after it has 0.11 ns at the slow corner.

Logic outputs carried d_cosim's own delay
   d_cosim delays every output by its parameter delay, 1 ns by default, so
   every codes run before the routed delays were applied moved the DAC,
   the strobe select and the ring enable 1 ns after each ck_int edge at
   every corner. With the least delay of 1 ps the short typical run stopped
   with time reversal errors in the Icarus interface and then a timestep
   too small at 1456 ns. d_cosim now takes 0.1 ns, and a d_buffer on each
   output adds the rest of that output's routed delay at the corner.

Clock tree repair stopped after CTS
   repair_timing after the clock tree stopped with ODB-0445. The tree is
   built with -apply_ndr none.

Register budget reached the output ports
   A set_max_delay to the clock pin also reached the output ports and
   subtracted their output delays, leaving budgets of 0 ns. It is applied to
   the registers alone, and CLK's paths to the outputs are false paths.

Decision-time fit off by half a nanosecond
   A single knee fit of the decision time against input left 518 ps rms
   and an offset of 30 uV, because full scale decides later than half scale
   (5.3 against 4.8 ns at typ) and the extracted core has about 0.55 mV of
   offset without mismatch. The floor is now the full-scale decision, the
   log law is fitted only to decisions 0.3 ns or more above it, and the
   offset is searched on a log grid. The residual is 35 ps at typ.

Uniform model input read one flag fraction for two thresholds
   With four levels a code, every level sat at one of four places in its
   code, and the flag fraction read 0.49 for thresholds of both 3/16 and
   1/4. The uniform inputs are now in golden-ratio order.

Decision time moves with the trim code and after enable
   In continuous running the comparator decides about one tau later at code
   31 than at code 0, and its decision time drifts over the first 10 to 20
   periods after enable. The model bench reads the taps and each code's
   lag over the fitted law in runs of one conversion's periods after a
   fresh start (G1 in periods 2 to 5, G2 in 6 to 8, G3 in 9 to 11), and the
   law after 8 warm-up periods in G3.

Trim steps uneven in a conversion's G3 periods (fixed)
   Read in a conversion's G3 periods, the extracted core's band grew
   unevenly with the code: at typ 0.2163, 0.2658 and 0.3648 of FS at codes
   18, 19 and 20 (steps of 1.23 and 1.37 in ratio, where the model's smooth
   taps give 1.23 and 1.19), and at slow_hot 0.1827, 0.2553 and 0.3229 at
   codes 11, 12 and 13 (1.40 and 1.26), which put a neighbour of the
   procedure's code under 3/16 at slow_hot and in mismatch sample 8. The
   DAC's DC current is even (5.28 to 5.31 nA a code at typ from code 4 to
   31, read in the diode at ``xosc_nbias`` on the extracted core), and the
   running-ring bisection of earlier runs gave even steps (0.2092, 0.2662
   and 0.3224 at typ). In one conversion run a code, tap3 in the G3 periods
   at typ moved by 0.217 ns from code 11 to 12 and by 0.111 and 0.167 ns
   from 18 to 19 to 20, and the taps drifted later over the periods at odd
   codes and earlier at even ones: the ring's edges kick the starving
   mirror's gate line nbias after enable, and how far it has recovered by
   G3 depends on which DAC bits are on. With an ideal capacitor added on
   nbias in a copy of the extracted netlist the same steps were 0.175,
   0.110 and 0.131 ns at 1 pF and 0.145, 0.103 and 0.107 ns at 5 pF. The
   core now has two 30 by 30 um cap_cmim on nbias, about 2.8 pF, drawn in a
   row of their own below the bias arrays (cell 32,684 um2 against
   28,526), and on its extraction the steps are 0.146, 0.107 and 0.108 ns.

Model's aperture read far from the code it chose (fixed)
   The model first read its apertures at the band edges of the code that a
   model with no aperture chooses. At the slow corners the aperture is
   about -0.5 ns, so that first choice lay three to four codes from the
   final one (15 against 11 at slow_hot, 21 against 17 at slow_cold, with
   the nbias caps drawn), where the band is twice as wide, and the model
   came out 23% and 16% above the core. The model bench now reads the band
   edges at each code that the model chooses, with the apertures and the
   taps of the codes read so far, until it chooses a code it has read, at
   most three times. In ``signoff sim`` runs of the trim bench on
   2026-12-25 it read codes 15, 11 and 12 at slow_hot and 21, 17 and 18 at
   slow_cold, and agreed with the core within 1.2% and 0.25% there.

Held digit in the untrimmed band (fixed)
   Reading the two edges in turn shows a held digit as the other side only
   when the two levels lie on either side of the band. At code 0 the band
   is narrower than the bisection's resolution, so both levels can sit on
   one side: in the slow_hot trim run of the clean-clone CI of 0942c5b,
   period 10 read -1 at -0.3553 FS and period 11 then read -1 at -0.3525 FS
   with its decision 85 ps after the strobe, where the aperture is about
   -0.35 ns. The time comparators' hold latches are now cleared while the
   strobe is low (see "Slow time comparator at the slow corners"), so no
   period can read the digit of the one before it.

Late decisions lost at ck_int
   Reading the comparator at ck_int lost decisions that came after it. The
   model bench pauses at the fall of ckc.

Unequal time comparators
   The two time comparators differ by up to 150 ps in aperture. The model
   carries one aperture a side, from the G3 band edges bisected on each side
   in conversion runs at the code that its first fit chooses.

Slow time comparator at the slow corners (fixed)
   At slow_hot outp rose to about 0.6 V by the strobe, over about 3 ns
   through the buffer's weak 0.15/0.5 um pull-up, and the time comparator
   then resolved about 2 ns after the strobe, racing ck_int one stage delay
   after tap3. Its NAND hold latch kept the previous period's digit through
   the sense latch's reset, and tcp and tcn fed about 20 flops and the
   word's clock gate directly, so the logic could take the previous digit,
   or a DAC bit could move while the stage counter read 00. A run of the
   extracted core at slow_hot, code 12, G3 select, with the input
   alternating every two periods between the band edges, showed the held
   output falling 1.3 ns after the strobe and the new one at 0.41 to 0.63 V
   of 1.08 V when ck_int rose, in every period where the digit changed. The
   benches could not see it, because the bridges and Icarus flops never go
   metastable and the flow budgeted 0.4 ns for the time comparator from a
   bench with standard-cell edges.

   Three changes fix it. The hold latch's second NAND takes the strobe as a
   third input, so the latch reads 0 while the strobe is low and an
   unresolved time comparator reads 0 at the capture. Each comparator
   buffer is now three inverters: the skewed first one, unchanged, keeps
   the low trip point (106 mV below the metastable level at slow_cold,
   comparator meta bench) and drives only the next gate, and two plain
   inverters give outp and outn a 10 to 90% rise of 0.07 to 0.16 ns at
   every corner. The logic captures tcp and tcn once into a 2-bit register
   at the rise of ck_int, now a pulse that ends with ckc, and every other
   flop moves at its fall. The time comparator bench
   (``benches/timecomp_aperture.py``) steps each group's decisions across
   its strobe in conversion runs at codes 16 and 31. On the schematic core
   every read was at a rail at the capture at the four corners, with 0.58
   ns of margin at least. On the extracted core see the next entry.

Time comparator outputs slow on the drawn core (fixed)
   On the extracted core at slow_hot the time comparator's outputs reached
   90% of the supply 1.9 ns after the strobe even for decisions 0.6 ns ahead
   of it, where the schematic core took 0.5 ns: each output is the hold
   latch's NAND, whose 0.15 um pull-up drove the logic's input and 8.4 fF
   of drawn wire, and the strobe's two-input driver of minimum size took
   11.4 fF of wire. At code 16 that left 0.52 ns before the capture in G3,
   and a read near the aperture at slow_hot came 0.15 ns after it. Three
   attempts, each a run of the time comparator bench at the four corners
   on the extracted core of 2026-12-25:

   1. The NAND that drives tcp and tcn widened to 0.45 um: clear decisions
      at slow_hot resolved 1.5 ns after the strobe.
   2. The strobe's three-input driver at 0.45/0.9 um and the sense latch's
      cross-coupled pair and tail doubled: clear decisions resolve within
      1.3 ns of the strobe and at least 0.79 ns before the capture at every
      corner, and the comparator's edge into the time comparators rises in
      0.13 to 0.27 ns.
   3. The same run's reads within about 15 ps of the aperture: the latch
      sits near its metastable point, and three of them resolved up to
      0.09 ns after the capture (slow_cold and slow_hot, G3 at code 31, and
      slow_hot, G2 at code 16), with the output up to 0.46 of the supply at
      the capture in others.

   Such a read gives 00 or the decided digit, and the clear keeps the
   previous period's digit out.

   4. The capture two stage delays after tap3: ck_int from the ring's sixth
      stage delay to its eighth, which leaves the DAC six of the fourteen.
      Strobe to capture grew by about a stage delay (G3 at code 31: 3.64 ns
      at slow_hot, 3.71 ns at slow_cold), and every read at typ and
      fast_cold resolved 0.97 ns or more before it, but reads near the
      aperture now resolved up to 5.2 ns after the strobe, 0.02 ns after
      the capture at slow_cold (G1, code 31) and 0.13 ns after it at
      slow_hot (G2, code 31), with 3 and 2 reads off their rail (bench of
      2026-12-26).
   5. The cause was in the sense latch. With the latch alone at slow_hot
      and its input rising in 0.27 ns, a read 13.5 ps from the aperture
      resolved 1.0 ns after the strobe and one 1.5 ps from it 4.9 ns after,
      a time constant of several ns where a latch regenerates in a fraction
      of one. Once d has switched, the input device of the other side is
      off, so that side's latch node has no path to the tail; it stops
      half-way and the latch drifts on the fight between the cross-coupled
      pull-down of one side and the pull-up of the other. An always-on
      0.15 um device between the two input drains, as in a sense-amplifier
      flip-flop, keeps both paths: the same read 1.3 ps from the aperture
      resolves 0.98 ns after the strobe and one 0.3 ps from it 1.24 ns
      after, a time constant of about 0.16 ns. On the extracted core every
      read of the bench resolved at least 1.94 ns before the capture at
      the four corners, and none was off its rail (2026-12-26).

Flag fraction collapses at fast_cold at high codes
   At fast_cold tap1 comes before the comparator's floor at high codes, so
   G1 returns 00 for large inputs and the flag fraction falls to 0.085 at
   code 31. The procedure steps up from code 0 and stops at the first code
   that reaches one half.

Procedure's code misses the threshold at two corners (fixed)
   With the code chosen by the tester procedure on the model, the trim bench
   found the extracted core's threshold inside 3/16 to 3/8 with both
   neighbours at typ (0.2092, 0.2662 and 0.3224 of FS at code 19, model
   0.2649) and at slow_cold (0.2052, 0.2438 and 0.2843 at code 20, model
   0.2600), but not at slow_hot (lower neighbour 0.1594 at code 13, model
   0.2707) or fast_cold (upper neighbour 0.4415 at code 6, model 0.2664),
   in the clean-clone CI of 160c542. In an earlier run, before the model's
   sweep was recentred on a large offset, slow_cold chose code 18 and gave
   0.1738 against a model 0.2551. The model bench fits the decision time and
   the taps in runs of a few periods after a fresh start of the ring, as in
   a conversion, while the trim bench bisects the band with the ring running
   on. At typ both agree within 0.5%. At the slow corners the time
   comparators resolve close to ck_int, and the decision time drifts over
   the first 10 to 20 periods after enable, so the two regimes differ. In
   the mismatch samples the model's threshold is 5.6 to 30% under the
   core's, and the upper neighbour passes 3/8 in five of ten samples.

   The cause was the two benches' reading of the band, not the taps. The
   trim bench read each level twice in a row with the ring running on and
   took it when both reads agreed; a time comparator that resolved after
   ck_int then showed the previous period's digit, which was the same
   side, so late decisions counted as read and the band came out narrow
   (at slow_hot code 13 a decision 7 ps before the strobe read as 00 and
   one 30 ps before it as read, an aperture of about -0.02 ns). The model
   bench bisected its aperture at code 16 after a period decided plainly on
   the other side by 1/64 of full scale, and measured it through the fitted
   law, which is 110 to 170 ps rms off at the slow corners and at code 16
   sat at a band several times wider than 1/4 at fast_cold. Both benches now
   read the band in the same way, through ``siltrimsar/conversion.py``:
   each run starts the ring afresh and runs one conversion's periods with
   the select that the logic sets (G1 in periods 2 to 5, G2 in 6 to 8, G3 in
   9 to 11), and the G3 periods read the two edges in turn, so a held digit
   shows the other side and reads as inside. The model takes its apertures
   from decision times less strobe times at the band edges of the code that
   a first model (no aperture) chooses, and adds that code's taps and lags
   from the same runs. In ``signoff sim`` runs of the trim bench on the
   working tree of 2026-12-25 the model's threshold lay within 0.24% of the
   core's at typ, 1.2% at slow_hot, 1.5% at fast_cold and 14.6% at
   slow_cold, and 0.2 to 9.6% in the samples, and a neighbour still fell
   under 3/16 at slow_hot and in sample 8, where the core's trim steps were
   uneven. With the nbias caps and the model's repeated edge reads (the
   two entries above) the same runs gave the model within 0.25 to 1.94% at
   the corners and 0 to 2.55% in the samples, and the threshold and both
   neighbours inside 3/16 to 3/8 everywhere.

