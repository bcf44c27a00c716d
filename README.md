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
 VINN --[sampler]--+--[cdac N]-- top_n --+          |   ckc, taps, ck_int    |
                        ^ dp/dn[9:1]      |          |   ibias (fixed)        |
                        |                 +-->[comparator]--outp/outn-->[timecomp]--tcp/tcn--+
                        |                     (StrongARM + inverter buffers)  ^ strobe        |
                        |                                                     | sel[1:0]      |
 CLK, RST_N ----->[siltrimsar_ctrl.sv]<---------------------------------------+---------------+
                        |--> DOUT[9:0], DRDY, TFLAG            decision_core = comparator,
                                                               timecomp, ringosc
```

## Using the macro

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | supply | Reference, equal to VDD, a separate pin so that its power can be measured |
| VINP, VINN | analog in | Differential input, common mode VDD/2, from a 200 ohm source. Full scale is plus or minus VREF |
| CLK | in | 1 MHz master clock. High is acquisition (250 ns or more), the falling edge samples |
| RST_N | in | Asynchronous reset, active low |
| TRIM[4:0] | in | Oscillator trim. 16 (10000) is the untrimmed code |
| DOUT[9:0] | out | Offset binary output word, valid while DRDY is high |
| DRDY | out | Conversion done. It falls at the next sample edge |
| TFLAG | out | High when the last-stage digit d10 of the previous conversion was zero |

A conversion starts at the falling edge of CLK. The top-plate switch opens
first, the bottom-plate gates follow, the plates move to VCM and the ring
oscillator starts. Its first period is a start-up period, and every later
period decides one stage. A rising CLK always stops the ring and hands the
plates back to the sampler, so a conversion must end before it. The groups are
stages 1 to 4, 5 to 7 and 8 to 10. When any stage of the last group returns 00,
the word takes the upper code of the transition it sits on and TFLAG is set, so
the fraction of conversions with TFLAG high is twice the last group's threshold
over a uniform input. The tester trims TRIM until half of the flags are set.

## Results

All figures are from schematic simulation: no block is drawn yet, so the
threshold rows, which the specification sets on the extracted core, judge the
schematic core for now. The sign-off figures come from `signoff run
signoff/siltrimsar.toml`, and `signoff/pending` lists every row that is not
met or not built, which CI prints.

### Sign-off rows

These come from the clean-clone CI run of this tree on 2026-12-23 (`bash
.ci/run`, commit a908084), read from its run folders. That run differed from
this tree in two benches and one time limit (the codes bench was held to 100
minutes, now 95): its start-up deck ran at reltol 1e-4, which
lost the operating point at slow_cold (fixed here, and the four corners rerun
by hand at 1e-3 gave the start-up figures below), and its codes deck stopped
before the last word could be read, so the codes figures cover the first 23 of
24 conversions.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | Samples at typ | Status |
|---|---|---|---|---|---|---|---|
| static_typ, worst code error (LSB) | 1 at typ | 449 | | | | | missed |
| static_corners (LSB) | 2 | 449 | 0.75 | 449.5 | 449 | | missed |
| static_mismatch (LSB) | 2 | | | | | samples 1 and 2: 454.5, 477.5 | missed |
| conversion_end, worst margin to CLK rise (ns) | 0 or more | 483 | 407 | 514 | 446 | samples 1 and 2: 424, 640 | met over 23 conversions |
| offset, printed only (LSB) | | -0.25 | -0.25 | -0.50 | 0.00 | samples 1 and 2: 6.5, -0.5 | |
| analog power over the code inputs (uW) | 60 with the logic | 13.9 | 11.8 | | | | logic share not built |
| oscillator_startup (periods) | 1 | 0.90 | 0.78 | 0.79 | 0.96 | | met |
| threshold at the chosen code and both neighbours (of FS) | 3/16 to 3/8 | bench stopped | bench stopped | 0.22, 0.25, 0.30 (code 3) | 0.21, 0.25, 0.27 (code 26) | bench stopped | missed |
| threshold_untrimmed, code 16 (of FS) | printed only | | | 1.01 | 0.07 | | |
| alpha | | 0.964 | | 0.965 | 0.962 | | |
| tap3 over decision time at 1/4 of FS, code 16 | | | | 0.87 | 1.10 | | |

A design-session run of the trim bench at typ with a finer output step gave
0.20, 0.22, 0.26 and 0.32 of FS at codes 15, 16, 17 and 19, before it reached
its time limit. The codes rows fail because tap1 strobes G1 no later than the
comparator's large-signal decision time, so a full-scale input returns 00 in
G1 and over-ranges. At slow_cold, where tap1 falls 0.5 ns after that time, the
converter meets 0.75 LSB over all 16 inputs including plus and minus 15/16 of
full scale. The failure log gives the fix.

### Block figures

These come from the block benches, run once with `signoff sim` at the corners
named. They are not rows of the sign-off.

| Figure | Budget | typ | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Tracking HD3, 500 kHz full scale (dBc) | -66 or less | -85.9 | -70.8 | -77.6 | not run | sampler_track.sp |
| MSB settling to 1/4 LSB (ns) | about 12 | 3.8 | 8.5 | not run | not run | dac_settle.sp |
| alpha, array over top-plate capacitance | | 0.963 | 0.964 | | | dac_settle.sp |
| VCM and VTOP divider (uW) | 2 | 1.24 | 0.75 | 0.92 | not run | sampler_track.sp |
| Comparator tau (ns) | | 0.72 | 0.94 | 0.85 | 0.66 | comparator_delay.sp |
| Comparator decision time at 1 mV (ns) | | 7.76 | 9.25 | 9.99 | 7.60 | comparator_delay.sp |
| Buffer trip below the metastable level (mV) | 100 or more | 331 | 119 | 214 | 495 | comparator_meta.sp |
| Comparator noise, estimate from .noise (uV rms) | 400 | 305 | 277 | 371 | 278 | comparator_noise.sp |
| Comparator and buffers at 10 decisions/us (uW) | 5 | 3.70 | 2.97 | 3.16 | 4.30 | comparator_delay.sp |
| Ring period at code 0 / 16 / 31 (ns) | 40 or less | 32.1 / 27.4 / 24.2 | 37.1 / 32.1 / 28.7 | 35.3 / 30.7 / 27.5 | 33.4 / 28.4 / 24.9 | ring_period.sp |
| Largest trim step (% of delay) | about 1.1 | 1.07 | 0.98 | 0.95 | 1.09 | ring_period.sp |
| Trim span, code 0 over code 31 | 1.35 to 1.55 | 1.32 | 1.29 | 1.28 | 1.34 | ring_period.sp |
| tap1 / tap2 / tap3 after ckc (ns) | | 5.29 / 7.39 / 8.73 | 6.24 / 8.57 / 10.15 | 5.95 / 8.20 / 9.71 | 5.47 / 7.72 / 9.11 | ring_period.sp |
| Ring, trim DAC and bias (uW) | 8 | 7.57 | 5.84 | 5.76 | 9.92 | ring_period.sp |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the
integration phase is frozen at a bias point and its .noise is integrated over
a 1 ns window. The trim span is short of its 1.35 target at every corner, and
the ring exceeds its 8 uW budget at fast_cold (1.32 V), where the budget was
set at 1.2 V.

## Building and testing

The project needs these tools, which the machine image provides: ngspice 45
with XSPICE and d_cosim, Icarus Verilog 13 (built with libvvp for d_cosim),
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, GNU make, and
`signoff`, the project's sign-off command. Only a run of `signoff` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

Pass the tests (the project's own measurement code and the RTL build):

    make test

Run the whole converter at the typical corner:

    make typ

Run the sign-off as CI does:

    bash .ci/run

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One subcircuit a file. cdac.spice and ringosc.spice are written by cdac.py and ringosc.py beside them |
| rtl/siltrimsar_ctrl.sv | The conversion logic, cosimulated in ngspice through d_cosim on Icarus |
| benches/ | ngspice decks and the trim command. codes.sp is written by codes_deck.py |
| siltrimsar/ | Measurement code of the benches |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code |
| doc/ | The design review table and the failure log |

## CI times

Times of the clean-clone CI run (8 cores shared by all runs, so each run saw
some contention).

| Run | Time |
|---|---|
| codes, typ | 78 minutes |
| codes, slow_cold / slow_hot / fast_cold | 79 / 65 / 85 minutes |
| codes, mismatch samples 1 / 2 / 3 | 89 / 54 / stopped at the 100-minute limit |
| trim, fast_cold / slow_hot | 20 / 17 minutes (typ and the samples stop early) |
| startup, each corner | 5 to 7 minutes |
| signoff run, whole | about 105 minutes |

The codes bench is the longest run at 54 to 89 minutes a corner, against an
aim of 15 minutes on one core, and the whole CI is far over its 30-minute aim.
ngspice spends most of its time evaluating the PSP models of about 800
transistors; the failure log records what was cut and what failed. The bench
limit is now 95 minutes, so that a slow mismatch sample cannot hold the run
past the CI limit.
