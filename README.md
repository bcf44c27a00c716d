# SILTRIMSAR

SILTRIMSAR is a 10-bit, 1 MS/s ternary SAR ADC hard macro on IHP SG13G2 sg13_lv
devices, made for the multiplexed ECG and PPG channels of a wearable monitor
within 60 uW. It runs from 1.08 to 1.32 V over 0 to 85 C, with the reference
equal to the supply. Its comparator is slow on purpose: when a decision is
still open at a delayed strobe, the residue is taken as near zero, the stage
returns the third level 00, the DAC stays put and the logic skips the rest of
that stage's group. A 5-bit trim of the ring oscillator sets where the last
group's 00 band lies.

```
                 VREF VDD VSS                          TRIM[4:0]
                   |                                        |
 VINP --[sampler]--+--[cdac P]-- top_p --+          +--[ringosc + trim DAC]--+
 VINN --[sampler]--+--[cdac N]-- top_n --+          |   ckc, tap1 to tap3,   |
            (top plates at VCM)           |          |   ck_int, ibias (fixed)|
                        ^ dp/dn[9:1]      |          +--[biasref]-------------+
                        |                 +-->[comparator]--outp/outn-->[timecomp]--tcp/tcn--+
                        |                     (StrongARM + inverter buffers)  ^ strobe        |
                        |                                                     | sel[1:0]      |
 CLK, RST_N ----->[siltrimsar_ctrl.sv]<---------------------------------------+---------------+
                        |--> DOUT[9:0], DRDY, TFLAG            decision_core = comparator,
                                                               timecomp, ringosc, biasref
```

## Using the macro

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V. Conversions are valid from about 18 us after VDD and VREF reach their final value, the settling of the VCM and VTOP divider (an estimate, not a run); earlier conversions can return wrong words or no DRDY |
| VREF | supply | Reference, equal to VDD, a separate pin so that its power can be measured |
| VINP, VINN | analog in | Differential input, common mode VDD/2, from a 200 ohm source. Full scale is plus or minus VREF |
| CLK | in | 1 MHz master clock. High is acquisition (250 ns or more), the falling edge samples, low is conversion (500 ns or more; up to 409 ns at the trimmed code and 498 ns at code 0 in the codes bench) |
| RST_N | in | Asynchronous reset, active low |
| TRIM[4:0] | in | Oscillator trim. 0 (00000), the slowest ring and the smallest threshold, is the untrimmed code |
| DOUT[9:0] | out | Offset binary output word, valid while DRDY is high |
| DRDY | out | Conversion done. It falls at the next sample edge |
| TFLAG | out | High when the last-stage digit d10 of the previous conversion was zero |

A conversion starts at the falling edge of CLK. The top plates, which track at
VCM, are released first, the bottom-plate gates follow, the bottom plates move
to VCM and the ring oscillator starts. Its first period is a start-up period,
and every later period decides one stage. The ring has seven stages. ckc rises
at its first stage, G1 strobes three stage delays later (tap1), G3 four stage
delays later (tap3), and G2 at tap2, which a starved stage on the ring's own
bias takes from tap1 and places between the two. The logic clock ck_int is a
pulse from two stage delays after tap3 to one stage delay after the fall of
ckc: the logic takes the stage's digit at its rise and moves the DAC at its
fall, so the DAC settles for the six stage delays before the next ckc. A rising CLK always stops
the ring and hands the plates back to the sampler, so a conversion must end before it. The groups are
stages 1 to 4, 5 to 7 and 8 to 10. When any stage of the last group returns 00,
the word takes the upper code of the transition it sits on and TFLAG is set, so
the fraction of conversions with TFLAG high is twice the last group's threshold
over a uniform input. The tester trims TRIM until half of the flags are set.

## Results

The decision core is drawn, and every bench that holds it simulates its
extracted layout (C only, fingers merged). The sampler, the DAC and the
buffers are schematic, and the logic is the RTL, cosimulated with the routed
clock-to-output delays of its corner. The sign-off figures come from the
clean-clone run of `bash .ci/run` of commit b3a83f7 on 2026-12-26 (the codes
bench at gear, reltol 1e-4, xtrtol 3 and ngspice's own vntol of 1 uV, the
other benches at vntol 10 uV), read from its run folders, and
`signoff/pending` lists every row that is not met, which CI prints. The
commits after b3a83f7 change only the documents, `signoff/pending`, the
trim-hold bench (outside CI) and a helper that two benches outside CI use.
The verdicts of that run are SIGNOFF PASS for the decision core and SIGNOFF
FAIL for the converter on one row, threshold, whose lower neighbour of the
procedure's code at fast_cold reads 0.1792 of FS; that row is now listed in
`signoff/pending` with its figure, so the same figures give SIGNOFF OPEN.

The codes and trim benches each fit the model in their own run folder and
take the code that the tester procedure chooses on it. The codes bench
converts its four offset inputs at code 0, switches the TRIM pins to the
procedure's code at the DRDY of the last of them, about 600 ns before the
next sample edge, and converts the rest there. Because the offset taken at
code 0 contains the G3 threshold h0, it is corrected by h0 - h before it is
removed from the code rows, each threshold being half of the procedure's
flag fraction at its code. The trim bench bisects the core's 00 band at the
procedure's code and both neighbours.

### Sign-off rows

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Samples at typ | Status |
|---|---|---|---|---|---|---|---|
| static_typ, worst code error after the offset (LSB) | 1 at typ | 0.508 | | | | | met |
| static_corners (LSB) | 2 | 0.508 | 0.505 | 0.529 | 0.397 | | met |
| static_mismatch (LSB) | 2 | | | | | 0.505, 0.763, 0.008 | met |
| conversion_end, worst margin to CLK rise (ns) | 0 or more | 353.3 | 241.9 | 276.6 | 405.7 | 354.3, 365.4, 344.8 | met |
| power, analog plus routed logic at typ (uW) | 60 | 57.21 (19.91 + 37.30) | | | | 57.23, 57.31, 56.29 | met |
| analog power over the code inputs (uW) | | 19.91 | 15.96 | 16.22 | 25.05 | 19.92, 20.00, 18.98 | |
| offset after the h0 - h correction, printed only (LSB) | | -0.508 | -0.505 | -0.471 | -0.397 | -2.505, -0.763, -1.992 | |
| offset at code 0 before it (LSB) | | -0.25 | -0.25 | -0.25 | -0.25 | -2.25, -0.5, -1.75 | |
| codes bench trim code, from the procedure | | 21 | 21 | 14 | 4 | 24, 21, 21 | |
| oscillator_startup, worst of codes 0 and 31 from all low and all high (periods) | 1 | 0.81 | 0.83 | 0.82 | 0.81 | | met on the extracted core |
| reference_startup, 1 us ramp (us) | 20 | 0.18 | 0.15 | 0.20 | 0.18 | | met |
| reference_stability, phase margin (degrees) | 45 | 83.2 | 76.9 | 83.2 | 83.6 | | met |
| threshold at the procedure's code and both neighbours (of FS) | 3/16 to 3/8 | 0.223, 0.262, 0.300 | 0.229, 0.263, 0.300 | 0.201, 0.236, 0.275 | 0.179, 0.234, 0.285 | at the code 0.237 to 0.267 in ten samples, neighbours 0.203 to 0.318 | threshold missed at fast_cold's lower neighbour (pending); threshold_mismatch met |
| trim code from the procedure | 2 to 29 | 21 | 21 | 14 | 4 | 17 to 29 | |
| model_agreement, model against core at that code (%) | 15 at typ | 0.24 | 0.24 | 0.27 | 0.27 | 0.25 to 1.96 | met |
| threshold_untrimmed, code 0 (of FS) | printed only | 0.003 | 0.003 | 0.012 | 0.093 | 0.000 to 0.005 | |
| alpha | | 0.968 | 0.969 | 0.969 | 0.966 | 0.967 to 0.968 | |
| logic_bench failures / unknown outputs | 0 / 0 | 0 / 0 | | | | | met |
| flow: route violations, setup and hold slack (ns) | 0, 0, 0 | 0, 0.000, 0.135 | | | | | met |

An ideal converter reads the code inputs with no error. The rows at the
corners read 0.40 to 0.53 LSB because of the offset that they remove: it is
taken at code 0 in whole codes (-0.25 LSB at every corner) and corrected by
h0 - h, the procedure's estimate of the G3 threshold at the two codes, so
it lands near -0.5 LSB and the words, which sit at code centres, stay
about half an LSB from it (0.01 to 0.76 in the samples, whose offsets are
whole codes of their own). The reference settles before the supply reaches
90% on the 100 us ramp, so reference_delay_us is 0 there at every corner.
The reference start-up is not the macro's wake-up time, which the VCM and
VTOP divider sets (about 18 us, see VDD in the port table).
The planted faults are all caught: the ring's enable gating of the wrong
polarity fails oscillator_startup in both configurations, the time
comparators decoded on their own fail logic_bench, one DAC unit too many in
every group fails dnl, and the tie-pitch fault of the layout fails the
decision core's DRC. The decision core's own configuration gave SIGNOFF
PASS: no DRC error, an LVS match of the drawn core, and start-up on its
extracted netlist within 0.85 periods. The codes and trim benches draw the
same chips for each seed (both print one comparator device's threshold
shift, core_delvto_mv, which is -1.334, 1.208 and 1.629 mV in samples 1 to 3
in both benches).

### Block figures

These come from the block benches in `benches/blocks.toml` and from the short
runs named, before the sign-off run. They are not rows of the sign-off.

| Figure | Budget | typ | slow_cold | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|---|
| Comparator decision time at 0.5 mV (ns) | | 5.29 | 7.28 | 7.23 | 5.24 | comparator_delay.sp |
| Comparator tau (ns) | | 0.48 | 0.76 | 0.68 | 0.55 | comparator_delay.sp |
| Comparator and buffers at 10 decisions/us (uW) | 5 | 4.09 | | | | comparator_delay.sp |
| Sampler tracking HD3, full scale at 500 kHz (dBc) | -66 or less | -85.8 | -86.9 | -78.0 | -88.6 | sampler tracking bench, top-plate gate of 16 and 8 um |
| Ring period at code 0 / 31 (ns) | 40 or less | 37.0 / 25.3 | 47.4 (missed) / 30.7 | 44.2 (missed) / 30.2 | 32.2 / 21.8 | core timing bench, extracted core of this commit, `signoff sim benches/blocks.toml core_timing -j 2` at two corners a run on 2026-12-26 |
| tap3 after ckc at code 0 / 31 (ns) | | 10.61 / 7.35 | 13.84 / 9.17 | 12.91 / 9.00 | 9.16 / 6.25 | the same runs |
| tap1 after ckc at code 0 / 31 (ns) | | 8.96 / 6.08 | 11.89 / 7.66 | 10.85 / 7.36 | 7.69 / 5.18 | the same runs |
| Comparator decision time in the core at full scale / 1/4 LSB (ns) | | 5.18 / 9.95 | 5.80 / 12.08 | 6.32 / 11.34 | 5.02 / 9.27 | the same runs |
| tap1 margin over the full-scale decision time, code 31 (ns) | more than 0 | 0.90 | 1.85 | 1.04 | 0.16 | the same runs |
| Ring period sigma at code 0, ten samples (%) | 4 or less | 2.44 | | | | core timing bench, seeds 1 to 10, on the extracted core of 9a97d20 with the nbias caps, not rerun since |
| tap1 margin at code 31, worst of ten samples (ns) | more than 0 | 0.31 | | | | the same sample runs, not rerun since |
| Ring and bias reference while running, code 16 (uW) | | 13.4 | 9.5 | 10.0 | 19.2 | ring bench, schematic ring with its estimated wire loads and the base of 32 units, `signoff sim benches/blocks.toml ring_period` on 2026-12-25 |

The comparator figures are from the comparator bench with an ideal 1 uA bias.
The typ column was run with the final comparator, the other three before its
0.1 pF bias capacitor was added (4.89 ns and 0.46 ns at typ then). The core
timing rows at the four corners come from the runs named in the table, on
the extracted core of this commit. The two sample rows come from `signoff sim
benches/blocks.toml core_timing -j 1 --corner typ --samples 10` on the
extracted core of 9a97d20 (2026-12-25), before the three-inverter comparator
buffers, tap2, the later capture and the trim switches at the supply end, and
were not rerun: the ten samples had a mean period of 36.88 ns at code 0, and
their least tap1 margin at code 31 was 0.31 ns (sample 2). The drawn wiring
slows the ring by about a third at code 0, so the period at code 0 exceeds
its 40 ns budget at the slow corners. The codes in use are faster (the
procedure's codes of the sign-off run are in the results above). At
fast_cold the comparator is slower than at typ while the ring is faster, so
tap1 at code 31 comes closest to the full-scale decision there: 0.16 ns
after it with the trim unit of 3 um. With the unit of 2.2 um, code 31
carried 1.13 times that current and put tap1 0.18 ns before it (same bench,
2026-12-26).

The tracking HD3 was -57.2 dBc at slow_cold with a top-plate gate of 8 and
4 um, where both of its devices sit near threshold at VCM. With the gate
doubled the sampler tracking bench gives the figures above, rerun at all
seven corners on 2026-12-24.

### Time comparators and the capture

`benches/timecomp_aperture.py` (`signoff sim benches/blocks.toml
timecomp_aperture`) runs the extracted decision core as in a conversion: the
comparator's own buffered outputs drive the time comparators, each group's
strobe comes through its tap and the strobe mux, and the logic's inputs load
tcp and tcn. At codes 16 and 31 each group's periods take levels whose
decisions fall from 0.6 ns before to 0.6 ns after that group's strobe, 17
steps a side, 15 ps apart near the strobe. A read is resolved when the output
that ends high has crossed 90% of the supply, and the margin is the time from
there to the rise of ck_int. From the runs of 2026-12-26 on the layout of
this commit (`signoff sim benches/blocks.toml timecomp_aperture -j 2
--corner slow_cold,slow_hot`, then `typ,fast_cold`), one run a corner. At
fast_cold, code 31, tap1 comes close to the comparator's floor, so G1 reads
fewer decisions there (15 of 34).

| Figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| G3 aperture of outp / outn after the strobe, code 16 (ps) | 88 / 93 | 106 / 183 | 102 / 196 | 62 / 48 |
| G2 aperture of outp / outn, code 16 (ps) | 94 / 102 | 126 / 188 | 133 / 207 | 41 / 59 |
| G3 strobe to capture, code 16 / 31 (ns) | 3.96 / 3.38 | 4.84 / 4.04 | 4.65 / 3.96 | 3.42 / 2.93 |
| Comparator output rise, 10 to 90% (ns) | 0.18 | 0.23 | 0.28 | 0.13 |
| Latest resolution after the strobe, every read (ns) | 1.47 | 2.08 | 2.38 | 0.70 |
| Least margin to the capture, every read (ns) | 2.29 | 2.29 | 2.13 | 2.37 |
| Reads off their rail at the capture | 0 | 0 | 0 | 0 |
| Comparator buffer trip margin below the latch's metastable level (mV) | 293 | 106 | 189 | 460 |

The trip margin comes from the comparator meta bench (schematic comparator,
`signoff sim benches/blocks.toml comparator_meta`, 2026-12-25), where both
outputs stay low at zero input until ckc falls at slow_cold and fast_cold.
Before the hold-latch clear, a late time comparator showed the previous
period's digit: its output fell 1.3 ns after the strobe at slow_hot while
the new one stood at 0.41 to 0.63 V at the capture. Now an output is at 0 at
the start of every period. Two more changes made every read resolve before
the capture (failure log, "Time comparator outputs slow on the drawn
core"): ck_int rises two stage delays after tap3 instead of one, and the
sense latch has an always-on device between its input drains, without which
a read near the aperture left one side of the latch with no path to its
tail and resolved up to 5.2 ns after the strobe at slow_cold. Every read of
the bench, 15 ps apart near the strobe, is now at its rail at least 2.13 ns
before the capture. The flow's input delay for tcp and tcn takes 1.94 ns,
the least margin of the same bench on the layout before the trim unit grew
to 3 um (slow_cold, 2026-12-26). A read nearer the aperture still can resolve later, with a time
constant of about 0.16 ns at slow_hot (the latch alone); it can only give
00 or the decided digit, both within the redundancy, and the digit register
has the pulse's two stage delays to settle before any other flop reads it.

### Layout of the decision core

![Decision core layout](doc/decision_core_layout.png)

`layout/decision_core.py` places the kit's PCells one at a time and draws
the wires of the decision core (`make layout`). The cell is 121.8 by
293.15 um (35,694 um²), 2.8 pF of it the two MIM caps on the ring's bias
line nbias in the bottom row. The ring is folded as stages 0, 6, 1, 5, 2, 4
and 3 in two facing rows, so every stage, the return to stage 0 included,
drives a wire of the same length, and every ring node carries the same
sense or dummy inverter. The comparator's input pair is common-centroid with
dummies, and the comparator and both time comparators are drawn as mirror
images about one axis with their wiring mirrored too, the three inverters of
each comparator buffer and the strobe's three-input driver included (the
driver's middle device sits on the axis). The reference, base
and trim DAC units sit in arrays with dummies at the ends. The kit's DRC
deck (through signoff) finds no error, LVS matches, and `make rules`
measures the space beside wide metal, which that deck does not hold. The
20 um distance from N+ outside a well to a substrate tie (LU.b) is held by
the kit's deck in signoff's DRC, so the project has no script of its own for
it, although the specification asks for one. The layout places a tie every
24 um along each row, and the planted tie-pitch fault (40 um) is caught by
that DRC.

`make extract` takes signoff's C-only extraction and merges the parallel
fingers of each transistor (`layout/merge_fingers.py`), so the converter's
benches simulate 188 transistors in place of 520 fingers and draw one
mismatch sample for each transistor, as the schematic does. With every
wiring capacitance removed, the merged netlist chose the schematic's trim
code within two codes at typ (19 against 21), on the layout before the
three-inverter buffers. Extracted wiring of the drawn core, summed by net
(`make extract` on 2026-12-25):

| Net | Extracted (fF) | Schematic estimate (fF) |
|---|---|---|
| ring0 to ring6 | 3.2 to 3.9 | 0.5 |
| ckc | 19.7 | 5 |
| strobe | 11.4 | 3 |
| outp, outn | 10.46, 10.45 | 2 each |
| first buffer outputs op1, on1 | 5.54 each | none |
| latch nodes xp, xn | 17.24, 17.28 | none |
| tcp, tcn | 8.36, 8.46 | 5 each |
| tap1, tap2, tap3 | 11.9, 6.4, 10.5 | none |
| tap2's starved node | 6.4 | none |
| ck_int | 5.0 | 3 |

### Model

`siltrimsar/model.py` converts with the same ternary logic as the RTL
(`siltrimsar/logic.py`), every cap_cmim unit of both sides with its own
mismatch draw (1% over the square root of the unit area in um², the kit's
mismatch model, capacitor seed 1), kT/C at the corner's temperature, the
comparator's noise from .noise and its offset, the fitted decision time (an
integration floor and tau ln(V0/|v|) below it), tap1, tap2 and tap3 against
the trim code, and alpha from the DAC netlist. The model bench
(`benches/model.py`) fits all of these on the extracted core at each corner,
each tap and its group's lag in that group's own periods of a conversion,
runs the tester procedure (`siltrimsar/procedure.py`) on the model for the
code, and prints the model rows at that code. Each group's threshold is the
level that decides exactly at its strobe, over the full scale of the group's
last stage (alpha VREF/8, /64 and /512); a group over-ranges at 1/2. From
the model bench of the clean-clone `bash .ci/run` of commit b3a83f7 on
2026-12-26, one run at each corner:

| Figure | Limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| dnl_lsb | 0.7 | 0.19 | 0.19 | 0.28 | 0.16 |
| missing_codes | 0 | 0 | 0 | 0 | 0 |
| sndr_db, noise an estimate | 55, 57 at typ | 61.25 | 61.19 | 60.83 | 61.37 |
| mean_cycles | 8.5 (stretch) | 9.47 | 9.52 | 9.54 | 9.56 |
| procedure's code | 2 to 29 | 21 | 21 | 14 | 4 |
| tap1 / tap2 / tap3 after ckc at that code (ns) | | 6.69 / 7.65 / 8.04 | 8.53 / 9.84 / 10.13 | 8.82 / 10.13 / 10.60 | 7.16 / 8.14 / 8.51 |
| G1 / G2 / G3 threshold (of its last stage's FS) | 1/2 over-ranges | 0.034 / 0.064 / 0.261 | 0.027 / 0.047 / 0.263 | 0.030 / 0.053 / 0.235 | 0.019 / 0.047 / 0.233 |
| tap1 / tap2 margin over the decision time at alpha VREF (ns) | more than 0 | 1.36 / 2.32 | 2.68 / 3.99 | 2.41 / 3.72 | 1.87 / 2.86 |
| tau / floor (ns) | | 0.581 / 5.32 | 0.841 / 5.84 | 0.817 / 6.41 | 0.744 / 5.29 |
| apertures of outp / outn after the strobe (ps) | | +85 / +84 | +145 / +133 | +149 / +142 | +61 / +62 |
| comparator noise from .noise / kT/C (uV rms) | | 229 / 58 | 206 / 53 | 276 / 61 | 210 / 58 |

tap2 sits 0.71 to 0.82 of the way from tap1 to tap3 at the procedure's code
on the drawn core (0.65 to 0.75 in the CI of 94d7f25, with the 2.2 um trim
unit), later than the schematic placed it, because tap1 is the slow edge of a long-channel sense inverter
with 12 fF of wire and tap2's starved node carries 6 fF. The placement
study (`benches/tap2_placement.py` on the model fits of the CI of 94d7f25)
gives
9.29 to 9.44 mean cycles with tap2 a quarter of the way, 9.38 to 9.49
halfway and 9.52 to 9.59 at tap3, with no group over-ranging at any of
them, so the drawn tap2 takes 0.04 to 0.08 cycles off a shared tap3. The
first group's threshold is 0.02 to 0.03, because tap1 clears the
comparator's floor by 1.36 ns or more, so G1 rarely skips, and most of the
gap to the 8.5-cycle stretch figure lies there.

The trim bench fits the model in its own run folder, takes the procedure's
code, and bisects the extracted core's 00 band at code 0, at that code and at
both neighbours. The model and trim benches read the core in the same way
(`siltrimsar/conversion.py`): every run starts the ring afresh and runs one
conversion's periods with the select that the logic sets (G1 in periods 2 to
5, G2 in 6 to 8, G3 in 9 to 11), and the band is read in the G3 periods, the
two edges in turn. The model reads its apertures, and that code's taps,
at the band edges of each code that it chooses until it chooses one it has
read. In the CI run of 9e66fdc, before this, the trim bench read
the band with the ring running on and the model took its apertures from a
bisection through the fitted law; the two then differed by 23 to 36% at
slow_hot and fast_cold (Design failures, "Procedure's code misses the
threshold at two corners"). In the CI run of b3a83f7 they agree within
0.24 to 0.27% at the corners and 0.25 to 1.96% in the ten samples, and the
threshold at the procedure's code lies in 3/16 to 3/8 everywhere (0.234 to
0.267 of FS). One neighbour falls outside, the lower one at fast_cold at
0.179, and the threshold row, which judges the code and both neighbours, is
missed there (`signoff/pending`). These agreements still rest on apertures read at the band of
the code that the model chooses, so they cannot show an error in the
fitted law itself (design review case D1). The apertures of the time
comparator bench below are the block figures that are to replace them.

### Trim hold

A tester trims a part once. `make trim-hold` takes the code that the
procedure chooses on the model bench at typ (27 C, 1.2 V), holds it, and
reads the extracted core's G3 band at 0 and 85 C (1.2 V) and at 1.08 and
1.32 V (27 C) at the typical process, as the trim bench reads it
(`benches/trim_hold.py`, the `trim_hold` bench of `benches/blocks.toml`).
The model is fitted to each run's own blocks, so its threshold at the held
code is its prediction there. It is not a CI run and no row of the locked
files. From `make trim-hold` on the working tree of 2026-12-26, the core of
this commit, code 21 held:

| Condition | Core threshold at code 21 (of FS) | Model at code 21 | Procedure's own code there |
|---|---|---|---|
| 27 C, 1.2 V (trim bench of the CI) | 0.2617 | 0.2611 | 21 |
| 0 C, 1.2 V | 0.0844 (under 3/16) | 0.0813 | 28 |
| 85 C, 1.2 V | 1.9473 (G3 over-ranges) | 1.8968 | 6 |
| 27 C, 1.08 V | 0.1687 (under 3/16) | 0.1656 | 24 |
| 27 C, 1.32 V | 0.8537 (over 3/8; G3 over-ranges at 1/2) | 0.8237 | 13 |

One trim does not hold: the G3 threshold leaves the 3/16 to 3/8 window at
every one of the four conditions, as the plan's review found with the model
alone (case D3), so a part must be trimmed at the temperature and supply of
its use until the time references are calibrated in the background. The
model follows the core within 2 to 4% at all four.

### Logic

The logic bench (`benches/logic_bench.py`, Icarus) checks
`rtl/siltrimsar_ctrl.sv` against the model's ternary logic
(`siltrimsar/logic.py`) at every comparison and every conversion: 449
conversions (49 named cases and 400 seeded random inputs with ring periods of
20 to 40 ns), 31,590 checks, and a reset test that names any output bit left
X or Z. The named cases hold the inputs 0.1 and 2.1 LSB, a 00 and an 11 at
every group, both ends of full scale, conversions cut by a rising CLK, and
six cases in which tcp or tcn rises 3 ps before, exactly at or 3 ps after
the capture edge at a G2 or a G3 band edge. There the bench accepts either
digit only if the DAC bits, the select, the stages that follow and the word
all follow the same one, and each word must lie within 1 LSB of the input
(513 either way at stage 5; 517 and 518, -0.75 and +0.25 LSB, at stage 9).
Run by `signoff sim signoff/siltrimsar.toml logic_bench` on 2026-12-26 and
in the CI of b3a83f7, it gave 0 failures and 0 unknown outputs, with ck_int
from the sixth to the eighth stage delay of each period. The planted logic fault (each time
comparator decoded on its own, so 11 counts as a decided digit) gave 627
failures on a patched copy.

ck_int is a pulse from the ring: it rises six stage delays after ckc, two
after tap3, and falls two stage delays later, one after ckc, from the NAND of
two sensed ring nodes (ring6 and ring1). The logic captures
tcp and tcn once, at its rise, into one 2-bit digit register, and every other
flop (stage, DAC bits, select, the G3 flag, ready, and the word behind its
clock gate) moves at its fall from that register alone. The DAC then has six
stage delays to settle before the next ckc. A time comparator that has not
resolved at the capture reads 0, because its hold latch is cleared while the
strobe is low, so a late comparator can only turn a decided digit into 00,
which the groups' redundancy absorbs.

`make flow` runs the stock OpenROAD flow on the logic (`flow/`), clocked by
ck_int at 19.9 ns, under the ring's fastest period over all corners and codes
on the extracted core (21.8 ns at fast_cold, code 31, core timing bench), with a pulse of two stage delays, the slow and fast
Liberty and a 5% derate. The port budgets count ring stage delays of
1.42 ns: tcp and tcn are at their rail at least 1.94 ns before the rise
that captures them, the least margin over every read of the time comparator
bench, and dacp, dacn and sel must settle within two stage delays after the
fall, which leaves the DAC four more before the next ckc. The sum is read off the
DAC registers rather than held in its own, the word and TFLAG registers take
a clock gated open for the finishing edge alone, and the clock tree is built
of sg13g2_buf_2. The kit has rising-edge flops only, so the flops clocked at
the fall each take an inverted clock. From `make flow` inside the CI of b3a83f7 (the
cell counts from the CI of 94d7f25, on the same RTL: 414 cells after
synthesis, 450 after routing with the clock tree, 39 flip-flops and the
gate's latch):

| Figure | slow | fast |
|---|---|---|
| Setup slack (ns) | 0.000, latch borrowing | 0.000, latch borrowing |
| Hold slack (ns) | 0.329 | 0.135 |
| Routing and antenna violations | 0 | |
| Power at typ, 11 ck_int pulses a microsecond (uW) | 37.30 at typ_1p20V_25C | |

The word gate's latch is transparent while ck_int is high and holds its
enable while it is low, so STA lets it borrow time and reports its path with
0.000 ns. The clock gating check at the AND gate after it is the check that
bounds that path. The power report still takes the register activity
typed into `flow/power.tcl` (0.125, counted for 37 registers) and the gate
open for one ck_int period in eleven. Routed clock-to-output delays of the flow of 94d7f25 (ns,
minimum to maximum, clock tree included):

| Output | From | slow | typ | fast |
|---|---|---|---|---|
| smp | CLK rise / fall | 0.467 / 0.446 | 0.291 / 0.278 | 0.188 / 0.182 |
| en | ck_int fall | 1.281 to 1.317 | 0.800 to 0.816 | 0.512 to 0.522 |
| en | CLK rise | 1.051 to 1.294 | 0.657 to 0.821 | 0.423 to 0.510 |
| en | CLK fall | 1.173 to 1.184 | 0.739 to 0.744 | 0.466 to 0.469 |
| sel | ck_int fall | 1.073 to 1.260 | 0.666 to 0.789 | 0.431 to 0.503 |
| dacp | ck_int fall | 1.110 to 1.196 | 0.689 to 0.749 | 0.445 to 0.476 |
| dacn | ck_int fall | 1.108 to 1.200 | 0.688 to 0.753 | 0.444 to 0.478 |
| dout | ck_int fall | 1.159 to 1.184 | 0.721 to 0.740 | 0.467 to 0.476 |
| tflag | ck_int fall | 1.175 to 1.189 | 0.731 to 0.744 | 0.474 to 0.479 |
| drdy | ck_int fall | 1.577 to 1.833 | 0.983 to 1.148 | 0.642 to 0.742 |
| drdy | CLK rise / fall | 1.021 to 1.034 / 1.021 to 1.064 | 0.642 to 0.650 / 0.643 to 0.671 | 0.418 to 0.422 / 0.422 to 0.437 |

The typ column is timed at typ_1p20V_25C on the same routed design. The codes bench delays
every logic output by the latest figure of its group, over its bits and both
clocks, and the corner's supply selects the column: slow at 1.08 V, fast at
1.32 V and typ at 1.20 V. The slow Liberty is characterized at 125 C and the
fast at -40 C, so slow_cold runs with a late bound and fast_cold with an
early one. d_cosim applies the first 0.1 ns of each delay itself, in place of
its default 1 ns.

### Crossings

`make crossings` runs each block's shortest bench once, outside CI, with the
transistors at one extreme and the passives at the other. The figures below
are from that run on a clean clone of 6d0e372 on 2026-12-25 (with the block
configuration's missing reference cell added, see the failure log's "Start-up
bench stopped at the crossings"), one run a bench and crossing. The sampler,
DAC, comparator, time comparator and ring rows simulate the schematic blocks,
the ring with its estimated wire loads; the start-up row simulates the
extracted decision core. The ring and comparator figures here are block
figures, so the trim range at the crossings is not shown by them. Nothing
here missed its budget.

| Figure | Budget | slow, 0 C, fast passives | slow, 85 C, fast passives | fast, 85 C, 1.08 V, slow passives |
|---|---|---|---|---|
| Sampler tracking HD3, full scale at 500 kHz (dBc) | -66 or less | -80.2 | -79.3 | -85.8 |
| DAC MSB settling (ns) | | 7.3 | 5.2 | 4.7 |
| alpha | | 0.972 | 0.972 | 0.973 |
| Comparator decision time at 0.5 mV / tau (ns) | | 6.38 / 0.66 | 6.40 / 0.60 | 7.09 / 0.73 |
| Time comparator clock to output (ns) | | 0.38 | 0.39 | 0.24 |
| Ring period at code 0 / 16 / 31, schematic ring (ns) | 40 or less | 30.2 / 22.7 / 19.2 | 28.6 / 22.3 / 19.2 | 31.7 / 25.0 / 21.7 |
| tap1 / tap3 after ckc at code 16, schematic ring (ns) | | 5.15 / 6.40 | 4.95 / 6.26 | 5.66 / 6.97 |
| Ring and bias reference while running, code 16 (uW) | | 11.9 | 12.6 | 10.4 |
| Start-up on the extracted core, worst of codes 0 and 31 (periods) | 1 | 0.80 | 0.80 | 0.77 |
| Reference delay, 1 us ramp (us) / phase margin (degrees) | 20 / 45 | 0.14 / 77.1 | 0.17 / 81.9 | 0.32 / 89.8 |

## Building and testing

The project needs these tools, which the machine image provides: ngspice 45
with XSPICE and d_cosim and its shared library libngspice (the trim bench
drives it), Icarus Verilog 13 (built with libvvp for d_cosim),
the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow unless
you set it), Python 3 with pytest and NumPy (matplotlib for the datasheet
plots), GNU make, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

Pass the tests (the project's own measurement code and the RTL build):

    make test

Run the whole converter at the typical corner (it builds the extracted core
and the routed logic first if they are missing, and takes about 50 minutes
on one core):

    make typ

Run the block benches of the decision core (core timing at the four corners
and ten samples, about 35 minutes):

    make blocks

Run each block's shortest bench at the three crossings (about 15 minutes):

    make crossings

Draw the decision core with the Python that has KLayout's module
(`PYTHON_EXE`, /opt/eda/bin/python unless you set it), measure the space
beside its wide metal, and extract it for the converter's benches:

    make layout rules extract

Put the logic through the stock OpenROAD flow (about 6 minutes), which the
codes bench's power row and the flow bench read:

    make flow

Besides its reports, `make flow` writes the routed clock-to-output delays at
slow, typ and fast (build/flow/clock_to_output.txt and
clock_to_output_typ.txt) and, from them, build/flow/routed_delays.spice, the
delay models that the codes bench applies to the cosimulated logic. Run it
before the codes bench.

Draw the datasheet's curves (`doc/datasheet.rst`) from the model bench's fits
of the last sign-off run:

    make plots

Run the sign-off as CI does:

    bash .ci/run

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One subcircuit a file. cdac.spice, ringosc.spice and ringosc_wires.spice are written by cdac.py and ringosc.py beside them. biasref.spice is the ring's bias reference. The drawn decision core's files hold devices only, and ringosc_wires.spice adds the ring's estimated wire loads for the ring's own bench |
| layout/ | The decision core's layout script, which places the kit's PCells and writes build/gds/decision_core.gds, the wide-metal space measurement, the finger merge of the extraction and the layout plot |
| rtl/siltrimsar_ctrl.sv | The conversion logic, cosimulated in ngspice through d_cosim on Icarus |
| flow/ | The stock OpenROAD flow's configuration and constraints for the logic |
| benches/ | ngspice decks and the codes, trim and model commands. The codes command writes its deck with codes_deck.py in its run folder. blocks.toml runs the block benches, which are not signed off |
| siltrimsar/ | The model, the tester procedure, the model's copy of the ternary logic, and the measurement code of the benches |
| signoff/ | The sign-off configurations of the converter and of the decision core, the locked limits and the pending list |
| tests/ | pytest tests of the model, the procedure and the measurement code, the logic testbench (tests/logic/), and the planted faults |
| doc/ | The datasheet with its plots (written by doc/plots.py and layout/render.py), the design review table and the failure log |

## CI times

The clean-clone run of `bash .ci/run` of commit 94d7f25 on 8 cores on
2026-12-25 took 85.0 minutes and 538 core-minutes of CPU time (user
plus system of the whole run, `/usr/bin/time`). The run of c89e2f3 before it,
the same circuits without the retries of a core run, took 76.5 minutes and
475 core-minutes and stopped in two trim runs and one fault run (failure
log, "Core runs lost to a singular matrix and an unreadable period").
Times of the run of 94d7f25, each run from its first file to its last, with
the runs of each configuration side by side:

| Run | Time |
|---|---|
| codes, typ / slow_cold / slow_hot / fast_cold, each with its model fit | 51.8 / 53.8 / 52.3 / 51.8 minutes |
| codes, mismatch samples 1 / 2 / 3 | 54.5 / 51.9 / 52.3 minutes |
| trim, each corner and sample, with its model fit | 8.6 to 12.5 minutes, 152.8 in all |
| model, each corner | 4.3 to 6.6 minutes, 21.6 in all |
| start-up, each corner, in the converter's configuration / the decision core's | 1.4 to 2.3 / 3.2 to 4.6 minutes |

The clean-clone run of b3a83f7 on 2026-12-26, which the figures above come
from, took 136.2 minutes and 652 core-minutes of CPU time, but it shared the
8 cores with up to eight other simulations of this work (the core timing,
time comparator and trim-hold benches, and a codes run of its own that ran
through the mismatch samples at slow_cold), so neither figure is a clean
measurement: its codes runs took 89.9 to 95.9 minutes each and its trim runs
12.3 to 21.3. The run of 94d7f25 above is the last measurement on an
otherwise idle machine.

The whole run is over its aim of 240 core-minutes, and the codes bench over
its aim of 12 minutes alone on one core; `ci_time` in `signoff/pending`
keeps the figures. The codes runs' conversions cost about 26,000 Newton
iterations each at 3.3 ms an iteration, 69% of it in the PSP model of the
macro's transistors (measured on commit 0942c5b), and the failure log
("Codes run over its time aims") records what was measured and refused.
