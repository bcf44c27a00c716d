Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from schematic simulation.

Comparator
----------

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

Every word at slow_hot within 32 LSB of mid-scale
   At slow_hot every G1 stage returned 00, even for a full-scale input, and
   the word stopped at 480 or 543. The comparator's decision time does not
   fall below its integration time however large the input (6.4 ns at 50 mV
   at slow_hot), while tap1, eight stage delays after ckc, comes at 5.95 ns.
   G1 then over-ranges. The fix is to strobe G1 and G2 later, at 10 and 12
   stage delays, which puts their thresholds between 3 and 16 mV at every
   corner against an over-range limit of 72 mV for G1 and 8 mV for G2. It is
   not applied yet, and static_corners stays pending.

One mismatch sample with every G1 and G2 stage at 00
   The second fixed-seed sample at typ returned 00 in G1 and G2 for every
   input, so its words stayed within 4 LSB of mid-scale. The cause has not
   been traced yet, and static_mismatch stays pending.

Last word of the codes bench never read
   The codes deck stopped at the rising CLK edge after the last conversion,
   before the acquisition in which its word is read, so the measurement
   refused the record. The deck now runs 250 ns into that acquisition.

