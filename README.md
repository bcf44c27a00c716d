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
| CLK | in | 1 MHz master clock. High is acquisition (250 ns or more), the falling edge samples, low is conversion (500 ns or more; every conversion of the codes bench of the CI of 9f43aa4 ended 306 ns or more before the next rise) |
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
extracted layout (C only, parallel fingers merged at their own width with
the kit's multiplier and every extracted parameter kept). The sampler, the
DAC and the buffers are schematic, and the logic is the RTL, cosimulated
with the routed clock-to-output delays of its corner. The sign-off figures
come from the clean-clone run of `bash .ci/run` of commit 21b5ce5 on
2026-12-28 (the codes bench at gear, xtrtol 7, reltol 1e-4 and ngspice's
own vntol of 1 uV, the other benches at reltol 1e-4 and vntol 10 uV), read
from its run folders, and `signoff/pending` lists every row that is not met,
which CI prints. The verdicts of that run are SIGNOFF PASS for the decision
core and SIGNOFF OPEN for the converter: the trim run of mismatch sample 1
met a failed operating point on its quick path at code 27, recovered on
ngspice's default path and finished inside the window, but signoff gave
threshold_mismatch no value there for the ngspice error in its output, and
that row stands in `signoff/pending`. Every other row is met at every
corner and sample. The circuit is that of 9f43aa4, whose clean-clone run
gave the same figures.

The model is fitted once for each corner and mismatch sample in a sign-off
run, by the first of the codes, trim and model benches that needs it, in
`build/signoff/siltrimsar/spec/fits/`, and the others read that fit; its
key covers the corner, the seed, the netlist with every file it includes
and the fit's own code. Each bench takes the code that the tester procedure
chooses on it. The codes bench converts in two runs side by side, the
second starting from reset with the conversion before its first one as an
unjudged lead-in. The first run converts the four offset inputs at code 0,
switches the TRIM pins to the procedure's code at the DRDY of the last of
them, about 600 ns before the next sample edge, and converts the rest
there. Both runs take xtrtol 7 at the configuration's reltol of 1e-4, and
a run that stops fails the bench. The redundancy inputs (0.1 and 2.1
LSB above a transition) are converted at typ, the inputs 0.25 LSB from a
transition at every corner, and the mismatch samples convert the offset
and static inputs. Because the offset taken at
code 0 contains the G3 threshold h0, it is corrected by h0 - h before it is
removed from the code rows, each threshold being half of the procedure's
flag fraction at its code. The trim bench bisects the core's 00 band at the
procedure's code and both neighbours.

### Sign-off rows

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | Samples at typ | Status |
|---|---|---|---|---|---|---|---|---|
| static_typ, worst code error after the offset (LSB) | 1 at typ | 0.510 | | | | | | met |
| static_corners (LSB) | 2 | 0.510 | 0.537 | 0.506 | 0.496 | 0.626 | | met |
| static_mismatch (LSB) | 2 | | | | | | 0.010, 0.254, 0.014 | met |
| conversion_end, worst margin to CLK rise (ns) | 0 or more | 371.8 | 339.6 | 306.5 | 402.2 | 366.0 | 378.7, 372.1, 368.8 | met |
| power, analog plus routed logic at typ (uW) | 60 | 57.75 (19.26 + 38.48) | | | | | 57.40, 57.84, 57.29 | met |
| offset after the h0 - h correction, printed only (LSB) | | -0.490 | -0.463 | -0.494 | -0.496 | -0.374 | 1.990, -0.254, 1.986 | |
| codes bench trim code, from the procedure | | 20 | 8 | 12 | 10 | 3 | 26, 21, 20 | |
| oscillator_startup, worst of codes 0 and 31 from all low and all high (periods) | 1 | 0.84 | 0.87 | 0.84 | 0.84 | 0.83 | | met on the extracted core |
| threshold at the procedure's code and both neighbours (of FS) | 3/16 to 3/8 | 0.210, 0.243, 0.279 | 0.219, 0.263, 0.309 | 0.226, 0.266, 0.309 | 0.215, 0.267, 0.314 | 0.224, 0.263, 0.354 | 0.236 to 0.277 at the code, 0.201 to 0.317 with neighbours | met; sample 1 voided (pending) |
| trim code from the procedure | 2 to 29 | 20 | 8 | 12 | 10 | 3 | 26, 21, 20, 23, 21, 21, 15, 17, 18, 20 | met |
| model_agreement, model against core at that code (%) | 15 at typ | 1.80 | 0.24 | 0.24 | 0.23 | 0.71 | 0.00 to 1.99 | met at typ |
| threshold_untrimmed, code 0 (of FS) | printed only | 0.003 | 0.049 | 0.021 | 0.022 | 0.143 | 0.000 to 0.006 | |
| alpha | | 0.967 | 0.969 | 0.968 | 0.966 | 0.966 | 0.967 to 0.968 | |
| reference_startup, 1 us ramp (us) | 20 | 0.20 | 0.15 | 0.21 | 0.20 | 0.27 | | met (schematic reference) |
| reference_stability, phase margin (degrees) | 45 | 83.9 | 77.3 | 83.8 | 84.3 | 89.2 | | met (schematic reference) |
| logic_bench failures / unknown outputs | 0 / 0 | 0 / 0 | | | | | | met (RTL) |
| flow: route violations, setup and hold slack (ns) | 0, 0, 0 | 0, 0.000, 0.144 | | | | | | met (`make flow` inside the CI) |
| merge_period, merged ring against the fingers (%) | 1 at typ | 0.007 | | | | | | met |
| merge_threshold, merged G3 half-width against the fingers (%) | 2 at typ | 1.630 (0.1559 against 0.1534) | | | | | | met |

Every figure in the table comes from the clean-clone CI of 9f43aa4, read
from its run folders; the clean-clone CI of 21b5ce5, on the same circuit,
gave the same figures. The procedure's codes are those of the shared fits of
that run, and the codes, trim and model benches of each corner and sample
read the same fit. The offset is taken at code 0 in whole codes and
corrected by h0 - h, the procedure's estimate of the G3 threshold at the
two codes, so the words, which sit at code centres, stay up to about 0.63
LSB from it at the corners. The reference settles before the supply reaches
90% on the 100 us ramp, so reference_delay_us is 0 there at every corner.
The reference start-up is not the macro's wake-up time, which the VCM and
VTOP divider sets (about 18 us, see VDD in the port table). The ring's
enable gating of the wrong polarity moves oscillator_startup to 6.6
periods, and the time comparators decoded on their own give 627 failures
in logic_bench. One DAC unit too many in every group moves dnl at typ to
1.156 LSB with 55 missing codes, against 0.250 LSB and none without it
(the fault is judged on dnl_typ, the dnl row at typ alone; the run of
9f43aa4, which judged it at all five corners, read 1.09 to 1.16 LSB there).
All three faults are caught, and the
tie-pitch fault of the layout fails the decision core's DRC. The decision
core's own configuration gave SIGNOFF PASS in the same run: no DRC error,
an LVS match of the drawn core, and start-up on its extracted netlist
within 0.87 periods at all five corners.

### Block figures

These come from the block benches in `benches/blocks.toml` and from the short
runs named, before the sign-off run. They are not rows of the sign-off.

| Figure | Budget | typ | slow_cold | slow_hot | fast_cold | fast_hot | Run |
|---|---|---|---|---|---|---|---|
| Comparator decision time at 0.5 mV (ns) | | 5.29 | 7.28 | 7.23 | 5.24 | | comparator_delay.sp |
| Comparator tau (ns) | | 0.48 | 0.76 | 0.68 | 0.55 | | comparator_delay.sp |
| Comparator and buffers at 10 decisions/us (uW) | 5 | 4.09 | | | | | comparator_delay.sp |
| Sampler tracking HD3, full scale at 500 kHz (dBc) | -66 or less | -85.8 | -86.9 | -78.0 | -88.6 | | sampler tracking bench, top-plate gate of 16 and 8 um |
| Ring period at code 0 / 31 (ns) | 40 or less | 35.25 / 23.94 | 38.38 / 26.10 | 41.36 (missed) / 28.49 | 32.44 / 21.28 | 35.91 / 24.13 | core timing bench, extracted core, `signoff sim benches/blocks.toml core_timing -j 3 --corner typ,slow_cold,slow_hot,fast_cold,fast_hot` on 2026-12-28 |
| tap3 after ckc at code 0 / 31 (ns) | | 10.14 / 7.02 | 11.31 / 7.91 | 12.15 / 8.58 | 9.25 / 6.15 | 10.28 / 6.98 | the same runs |
| tap1 after ckc at code 0 / 31 (ns) | | 8.59 / 5.99 | 9.34 / 6.53 | 10.17 / 7.16 | 7.96 / 5.36 | 8.95 / 6.15 | the same runs |
| Comparator decision time in the core at full scale / 1/4 LSB (ns) | | 4.94 / 8.96 | 5.77 / 11.67 | 6.13 / 10.93 | 4.60 / 8.60 | 5.63 / 13.11 | the same runs |
| tap1 margin over the full-scale decision time, code 31 (ns) | more than 0 | 1.04 | 0.76 | 1.03 | 0.76 | 0.52 | the same runs |
| Ring period sigma at code 0, ten samples (%) | 4 or less | 1.45 | | | | | core timing bench, seeds 1 to 10, `signoff sim benches/blocks.toml core_timing -j 4 --corner typ --samples 10` on 2026-12-28 |
| tap1 margin at code 31, worst of ten samples (ns) | more than 0 | 0.69 | | | | | the same sample runs |
| Ring and bias reference while running, code 16 (uW) | | 13.4 | 9.5 | 10.0 | 19.2 | | ring bench, schematic ring with its estimated wire loads, the base of 32 units and the single 30 um diode, `signoff sim benches/blocks.toml ring_period` on 2026-12-25, not rerun |

The comparator figures are from the comparator bench with an ideal 1 uA bias.
The typ column was run with the final comparator, the other three before its
0.1 pF bias capacitor was added (4.89 ns and 0.46 ns at typ then). The core
timing rows come from the two commands of `make blocks`, run as named in
the table, on the extraction merged with the kit's multiplier (fingers at
their own width, every extracted parameter kept). The period at code 0
exceeds its 40 ns budget at slow_hot (`signoff/pending`, ring_period); the
codes in use are faster (the procedure's codes of the sign-off run are in
the results above). tap1 clears the comparator's decision at full scale at
code 31, the fastest ring, at every corner. At fast_hot, code 31, the
comparator left one 1/4 LSB input open until ckc fell, so the bench took
the reset as that decision's time; the 13.11 ns in the table is a decision
made at code 0.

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
there to the rise of ck_int. The figures below come from `signoff sim
benches/blocks.toml timecomp_aperture` on the extraction merged with the
kit's multiplier (2026-12-27), one run a corner, as three runs of two or
three corners side by side on a loaded machine. Where a tap comes before the comparator's
floor no decision falls near its strobe: G1 reads none at fast_cold, code
31, and at fast_hot at both codes, and G2 and G3 read none at fast_hot,
code 31; at fast_hot, code 16, G2 decides only 9 of its 34 reads, and its
outp aperture comes out 17 ps before the strobe.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| G3 aperture of outp / outn after the strobe, code 16 (ps) | 87 / 91 | 115 / 198 | 184 / 212 | 63 / 48 | 59 / 43 |
| G2 aperture of outp / outn, code 16 (ps) | 98 / 53 | 138 / 205 | 133 / 141 | 39 / 56 | -17 / 66 |
| G3 strobe to capture, code 16 / 31 (ns) | 3.54 / 3.03 | 4.35 / 3.63 | 4.20 / 3.59 | 3.04 / 2.61 | 3.18 / 2.77 |
| Comparator output rise, 10 to 90% (ns) | 0.17 | 0.22 | 0.25 | 0.12 | 0.14 |
| Latest resolution after the strobe, every read (ns) | 1.45 | 1.97 | 2.48 | 0.68 | 0.64 |
| Least margin to the capture, every read (ns) | 2.12 | 2.01 | 1.80 | 2.07 | 2.54 |
| Reads off their rail at the capture | 0 | 0 | 0 | 0 | 0 |
| Comparator buffer trip margin below the latch's metastable level (mV) | 293 | 106 | 189 | 460 | |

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
the bench, 15 ps apart near the strobe, is now at its rail at least 1.80 ns
before the capture (slow_hot, G3, code 16), and the flow's input delay for
tcp and tcn takes 1.50 ns, 0.3 ns under that figure. A read nearer the aperture still can resolve later, with a time
constant of about 0.16 ns at slow_hot (the latch alone); it can only give
00 or the decided digit, both within the redundancy, and the digit register
has the pulse's two stage delays to settle before any other flop reads it.

### Layout of the decision core

![Decision core layout](doc/decision_core_layout.png)

`layout/decision_core.py` places the kit's PCells one at a time and draws
the wires of the decision core (`make layout`). The cell is 121.76 by
293.75 um (35,767 um²), 2.8 pF of it the two MIM caps on the ring's bias
line nbias in the bottom row. The ring is folded as stages 0, 6, 1, 5, 2, 4
and 3 in two facing rows, so every stage, the return to stage 0 included,
drives a wire of the same length, and every ring node carries the same
sense or dummy inverter. The comparator's input pair is common-centroid with
dummies, and the comparator and both time comparators are drawn as mirror
images about one axis with their wiring mirrored too, the three inverters of
each comparator buffer and the strobe's three-input driver included (the
driver's middle device sits on the axis). The reference, base
and trim DAC units sit in arrays with dummies at the ends, and the ring's
starving diode, its feed to the p side and the comparator's tail diode are
stacks of equal devices at the length of the devices they mirror into. The kit's DRC
deck (through signoff) finds no error, LVS matches, and `make rules`
measures the space beside wide metal, which that deck does not hold. The
20 um distance from N+ outside a well to a substrate tie (LU.b) is held by
the kit's deck in signoff's DRC, so the project has no script of its own for
it, although the specification asks for one. The layout places a tie every
24 um along each row, and the planted tie-pitch fault (40 um) is caught by
that DRC.

`make extract` takes signoff's C-only extraction and merges the parallel
fingers of each transistor (`layout/merge_fingers.py`), so the converter's
benches simulate 192 transistors in place of 530 fingers and draw one
mismatch sample for each transistor, as the schematic does. Each merged
transistor keeps the finger's own width and every parameter as the
extraction writes it, `pre_layout=0` among them, and takes the kit's
multiplier `m` set to the finger count and the mean finger's junction areas
(a finger drawn the other way round brings its areas to the other side).
The kit's card then evaluates one finger and multiplies it, as it does each
separate finger; with the summed width and `ng` set to the count it would
divide the outer fringe capacitance by `ng`. The merge bench
(`benches/merge.py`, rows `merge_period` and `merge_threshold`) runs both
netlists at typ: the ring at code 21, G3 select, 24.999 ns merged against
25.001 ns for signoff's extraction with its fingers, with the strobe 7.242
against 7.243 ns after ckc; and the G3 band at code 17 as the trim bench
reads it, a half-width of 0.3572 against 0.3547 of FS (0.705%, one
bisection step of 0.005 of FS at the lower edge) and a decision at 1/4 of
FS 7.845 against 7.842 ns after ckc (`signoff sim signoff/siltrimsar.toml merge
--corner typ`, 2026-12-27). Extracted wiring of the drawn core, summed by
net (`make extract` on 2026-12-25):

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
the model bench of the clean-clone CI of 9f43aa4, on the fits shared with
the codes and trim benches:

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| procedure's code | 20 | 8 | 12 | 10 | 3 |
| DNL (LSB) / missing codes | 0.250 / 0 | 0.219 / 0 | 0.219 / 0 | 0.188 / 0 | 0.281 / 0 |
| SNDR at Nyquist, noise an estimate (dB) | 61.21 | 61.13 | 60.86 | 61.33 | 61.05 |
| comparisons a conversion, uniform input | 9.55 | 9.49 | 9.50 | 9.54 | 9.56 |
| G1 / G2 / G3 threshold (of its last stage's FS) | 0.024 / 0.040 / 0.247 | 0.031 / 0.051 / 0.262 | 0.031 / 0.050 / 0.265 | 0.016 / 0.035 / 0.267 | 0.014 / 0.034 / 0.265 |
| tap1 / tap2 / tap3 (ns) | 6.58 / 7.56 / 7.73 | 8.24 / 9.59 / 9.94 | 8.56 / 9.89 / 10.21 | 6.69 / 7.66 / 7.72 | 8.53 / 9.71 / 9.76 |
| tau (ns) / floor (ns) | 0.556 / 5.08 | 0.831 / 5.84 | 0.786 / 6.24 | 0.655 / 4.81 | 0.878 / 5.96 |
| apertures outp / outn (ps) | 72.9 / 77.8 | 133.8 / 131.0 | 139.7 / 138.4 | 55.1 / 56.9 | 53.8 / 56.9 |
| comparator noise, .noise estimate (uV rms) | 226.9 | 208.9 | 276.4 | 204.7 | 273.9 |

The first group's threshold stays small because tap1 clears the
comparator's floor at the procedure's code, so G1 rarely skips, and most of
the gap to the 8.5-cycle stretch figure lies there. The placement study of
tap2 (`benches/tap2_placement.py`, on the model fits of the CI of 94d7f25)
was not rerun.

The trim bench reads the shared fit of its corner or sample, takes the
procedure's code, and bisects the extracted core's 00 band at code 0, at that code and at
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
threshold at two corners"). In the CI run of 9f43aa4 they agree
within 1.80% at typ, 0.24% or less at the other corners and 1.99% or less
in the ten mismatch samples, and the threshold at the procedure's code and
both neighbours lies in 3/16 to 3/8 at every corner (0.210 to 0.354 of FS)
and sample (0.201 to 0.317). These agreements still rest on apertures read at the band of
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
files. From `make trim-hold` on the working tree of 2026-12-27, on the
extraction merged with the kit's multiplier, before the ring's starving
diode and the comparator's tail diode were stacked (not rerun since), code 15 held (the model bench
at typ in that run chose 15, at a flag fraction of 0.509):

| Condition | Core threshold at code 15 (of FS) | Model at code 15 | Procedure's own code there |
|---|---|---|---|
| 27 C, 1.2 V (trim bench of the CI of ffac9cc) | 0.2535 | 0.2554 | 15 |
| 0 C, 1.2 V | 0.0813 (under 3/16) | 0.0782 | 21 |
| 85 C, 1.2 V | 1.9139 (G3 over-ranges) | 1.9158 | 2 |
| 27 C, 1.08 V | 0.1662 (under 3/16) | 0.1618 | 18 |
| 27 C, 1.32 V | 0.8355 (over 3/8; G3 over-ranges at 1/2) | 0.8324 | 8 |

One trim does not hold: the G3 threshold leaves the 3/16 to 3/8 window at
every one of the four conditions, as the plan's review found with the model
alone (case D3), so a part must be trimmed at the temperature and supply of
its use until the time references are calibrated in the background. The
model follows the core within 0.1 to 4% at all four.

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
In the CI of ffac9cc it gave 0 failures and 0 unknown outputs, with ck_int
from the sixth to the eighth stage delay of each period. The planted logic fault (each time
comparator decoded on its own, so 11 counts as a decided digit) gave 627
failures on a patched copy in the same run.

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
ck_int at 18.0 ns, 15% under the ring's fastest period over all corners and
codes on the extracted core (21.28 ns at fast_cold, code 31, core timing
bench) to cover its mismatch (1.45% sigma at code 0), with a pulse of two
stage delays, the slow and fast Liberty and a 5% derate. The port budgets
count ring stage delays of 1.29 ns: tcp and tcn are taken at their rail
1.50 ns before the rise that captures them, 0.3 ns under the least margin
over every read of the time comparator bench (1.80 ns), and dacp, dacn and sel must settle
within two stage delays after the fall, which leaves the DAC four more
before the next ckc. The sum is read off the DAC registers rather than held
in its own, the word and TFLAG registers take a clock gated open for the
finishing edge alone, and the clock tree is built of sg13g2_buf_2. The kit
has rising-edge flops only, so the flops clocked at the fall each take an
inverted clock. From `make flow` inside the CI of ffac9cc, with tcp and
tcn taken 1.50 ns before the capture (414 cells after synthesis; the
routed counts from the CI of 94d7f25, on the same RTL: 450 cells after
routing with the clock tree, 39 flip-flops and the gate's latch). The
clean-clone CI runs of c001eeb and e76a12e, with 1.82 ns, gave the same
routed figures and clock-to-output delays, but a run of `make flow` outside CI on the same sources
gave another route, with a hold slack of 0.131 ns and 37.28 uW.

| Figure | slow | fast |
|---|---|---|
| Setup slack (ns) | 0.000, latch borrowing | 0.000, latch borrowing |
| Hold slack (ns) | 0.347 | 0.144 |
| Routing and antenna violations | 0 | |
| Power at typ, 11 ck_int pulses a microsecond (uW) | 38.48 at typ_1p20V_25C | |

The word gate's latch is transparent while ck_int is high and holds its
enable while it is low, so STA lets it borrow time and reports its path with
0.000 ns. The clock gating check at the AND gate after it is the check that
bounds that path. The power report still takes the register activity
typed into `flow/power.tcl` (0.125, counted for 37 registers) and the gate
open for one ck_int period in eleven. Routed clock-to-output delays of the
flow inside the CI of ffac9cc (ns, minimum to maximum, clock tree
included):

| Output | From | slow | typ | fast |
|---|---|---|---|---|
| smp | CLK rise / fall | 0.448 / 0.431 | 0.280 / 0.269 | 0.181 / 0.176 |
| en | ck_int fall | 1.268 to 1.297 | 0.796 to 0.806 | 0.510 to 0.517 |
| en | CLK rise | 1.014 to 1.252 | 0.635 to 0.796 | 0.409 to 0.494 |
| en | CLK fall | 1.119 to 1.133 | 0.707 to 0.713 | 0.447 to 0.450 |
| sel | ck_int fall | 1.086 to 1.252 | 0.675 to 0.785 | 0.437 to 0.500 |
| dacp | ck_int fall | 1.119 to 1.203 | 0.694 to 0.753 | 0.447 to 0.479 |
| dacn | ck_int fall | 1.107 to 1.211 | 0.686 to 0.759 | 0.442 to 0.483 |
| dout | ck_int fall | 1.131 to 1.158 | 0.704 to 0.724 | 0.458 to 0.468 |
| tflag | ck_int fall | 1.150 to 1.165 | 0.716 to 0.729 | 0.466 to 0.471 |
| drdy | ck_int fall | 1.589 to 1.830 | 0.991 to 1.148 | 0.647 to 0.743 |
| drdy | CLK rise / fall | 1.000 to 1.013 / 1.006 to 1.050 | 0.628 to 0.637 / 0.634 to 0.663 | 0.409 to 0.414 / 0.416 to 0.432 |

The typ column is timed at typ_1p20V_25C on the same routed design. The codes bench delays
every logic output by the latest figure of its group, over its bits and both
clocks, and the corner's supply selects the column: slow at 1.08 V, fast at
1.32 V and typ at 1.20 V. The slow Liberty is characterized at 125 C and the
fast at -40 C, so slow_cold runs with a late bound and fast_cold and
fast_hot with an early one. d_cosim applies the first 0.1 ns of each delay itself, in place of
its default 1 ns.

### Crossings

`make crossings` runs each block's shortest bench once, outside CI, with the
transistors at one extreme and the passives at the other. The figures below
are from that run on a clean clone of 6d0e372 on 2026-12-25 (with the block
configuration's missing reference cell added, see the failure log's "Start-up
bench stopped at the crossings"), one run a bench and crossing, but for the
start-up row, which `signoff sim benches/blocks.toml startup` gave on the
extraction of the core merged with the kit's multiplier on 2026-12-27. The sampler,
DAC, comparator, time comparator and ring rows simulate the schematic blocks,
the ring with its estimated wire loads; the start-up row simulates the
extracted decision core. The ring and comparator figures here are block
figures, so the trim range at the crossings is not shown by them. Nothing
here missed its budget.

| Figure | Budget | slow, 0 C, fast passives | slow, 85 C, fast passives | fast, 85 C, 1.08 V, slow passives |
|---|---|---|---|---|
| Sampler tracking HD3, full scale at 500 kHz (dBc) | -66 or less | -80.2 | -79.3 | -85.8 |
| DAC MSB settling (ns) | | 7.3 | 5.2 | 4.7 |
| alpha | | 0.967 | 0.969 | 0.968 | | | 0.967 to 0.968 | |
| Comparator decision time at 0.5 mV / tau (ns) | | 6.38 / 0.66 | 6.40 / 0.60 | 7.09 / 0.73 |
| Time comparator clock to output (ns) | | 0.38 | 0.39 | 0.24 |
| Ring period at code 0 / 16 / 31, schematic ring (ns) | 40 or less | 30.2 / 22.7 / 19.2 | 28.6 / 22.3 / 19.2 | 31.7 / 25.0 / 21.7 |
| tap1 / tap3 after ckc at code 16, schematic ring (ns) | | 5.15 / 6.40 | 4.95 / 6.26 | 5.66 / 6.97 |
| Ring and bias reference while running, code 16 (uW) | | 11.9 | 12.6 | 10.4 |
| Start-up on the extracted core, worst of codes 0 and 31 (periods) | 1 | 0.86 | 0.85 | 0.82 |
| Reference delay, 1 us ramp (us) / phase margin (degrees) | 20 / 45 | 0.14 / 77.1 | 0.17 / 81.9 | 0.32 / 89.8 |

The ring, start-up and reference rows above come from before the ring's
starving diode and the comparator's tail diode were stacked, and were not
rerun since.

`make trim-crossings` runs the trim bench on the extracted core at the six
crossings of supply and temperature that the ranges allow, with the
corner's own passives, side by side. The figures below are from that run
on 9f43aa4 on 2026-12-28 (runs in build/signoff/blocks.sim.trim_crossings).

| Crossing | Trim code | Threshold at the code and both neighbours (of FS) | Untrimmed, code 0 (of FS) | Model against core (%) |
|---|---|---|---|---|
| fast, 1.08 V, 85 C, fast passives | 12 | 0.228, 0.275, 0.303 | 0.030 | 0.68 |
| typical, 1.32 V, 85 C | 5 | 0.184 (missed), 0.229, 0.283 | 0.068 | 0.27 |
| slow, 1.32 V, 85 C, slow passives | 12 | 0.226, 0.269, 0.318 | 0.014 | 0.70 |
| fast, 1.08 V, 0 C, fast passives | 28 | 0.224, 0.254, 0.280 | 0.001 | 0.74 |
| typical, 1.08 V, 0 C | 25 | 0.214, 0.243, 0.273 | 0.002 | 1.29 |
| slow, 1.32 V, 0 C, slow passives | 21 | 0.207, 0.245, 0.284 | 0.002 | 0.26 |

The procedure finds a code inside 3/16 to 3/8 at every crossing. At
typical silicon, 1.32 V and 85 C the lower neighbour of code 5 reads 0.184,
under 3/16 by less than the bisection's 0.005 of FS, because a step near the
bottom of the span is 0.22 tau there. Together with the five corners, whose
codes run from 3 (fast_hot) to 20 (typ), the codes needed lie in 3 to 28.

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

Run the block benches of the decision core (core timing at the five corners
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

The clean-clone run of `bash .ci/run` of commit 21b5ce5 on 8 cores on
2026-12-28, on an otherwise idle machine, took 102.7 minutes and 742
core-minutes of CPU time (user plus system of the whole run,
`/usr/bin/time`). The landing run of the commit before it did not end
within its 120 minutes, and the run of 9f43aa4, with side runs beside it,
took 132.7 minutes: both were configured to judge the planted DAC fault
at five corners, after every row, which the run of 9f43aa4 did two model
fits at a time (failure log, "CI ran past its 120 minutes with every
corner converting"). The decision core's
configuration ran on one core beside the converter's. Times of the runs of
21b5ce5, each from its first file to its last:

| Run | Time |
|---|---|
| build, flow and tests | 2 minutes |
| decision core configuration, DRC, LVS, five start-up runs one after another and its fault | 61 minutes |
| codes, each corner and the three mismatch samples, each with its model fit (8 to 14 minutes) | 60 to 65 minutes each, all eight side by side |
| trim, corners and samples 1 to 3, on the fits of the codes runs | 7 to 9 minutes each |
| trim, samples 4 to 10, each with its model fit | 18 to 22 minutes each |
| model, each corner, on the shared fits | under a minute |
| merge | 13 minutes |
| the converter's rows in all | 93 minutes |
| planted faults, side by side, after the rows | 8 minutes, most of it the DAC fault's one model fit |

The whole run is over its aim of 240 core-minutes; `ci_time` in
`signoff/pending` keeps the figures. About 70% of a codes conversion's time
is in the PSP model of the macro's transistors, and the failure log ("Codes
run over its time aims") records what was measured and refused.
