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

Whole converter
---------------

Codes run far over its 15-minute aim
   The first typical codes run took 7.3 minutes for 3 conversions. ngspice
   spends 85% of the time loading the PSP models of about 800 transistors,
   with 3,600 time points per conversion. The saved nodes were already the
   14 that the figures need. reltol was relaxed from 1e-4 to 1e-3 for this
   bench (1.8 times faster), the logic's output pins lost their analog
   buffers, and the warm-up conversion was dropped.
