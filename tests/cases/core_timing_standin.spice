* Behavioural decision core with known timing

* The clock runs at 40 ns with trim code 0 and 30 ns with code 31. Every delay
* below is in ns after a rising ckc, and the parameter fault breaks one thing:
* 1 swaps the full-scale outputs, 2 never strobes with select 10, 3 stops the
* clock after two periods, 4 leaves the quarter inputs unresolved, 5 puts
* tap3 after the comparator reset at code 0 and 6 leaves the full-scale
* inputs unresolved.

.subckt sg13g2_buf_1 X A VDD VSS
EBUF X VSS A VSS 1
.ends sg13g2_buf_1

.subckt cparasitic a b c=1f
C1 a b {c}
.ends cparasitic

.subckt decision_core inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd vss
.param late3={fault == 5 ? 25n : 14.5n}

* clocks
Vck0 ck0 vss pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n)
Vck31 ck31 vss pulse(0 {vdd} 20n 0.1n 0.1n 14.9n 30n)
Vstop run vss pwl(0 {vdd} 99n {vdd} 99.1n {fault == 3 ? 0 : vdd})
Bckc ckc vss V = v(run) * (v(trim4) > 0.6 ? v(ck31) : v(ck0)) / {vdd}

* taps: 12, 13 and 14.5 at code 0, and 10, 13.5 and 14 at code 31, with
* tap1 at 11.8 and 10.3 while the input is the negative quarter
Vt1c0 t1c0 vss pulse(0 {vdd} 32n 0.1n 0.1n 19.9n 40n)
Vt2c0 t2c0 vss pulse(0 {vdd} 33n 0.1n 0.1n 19.9n 40n)
Vt3c0 t3c0 vss pulse(0 {vdd} {20n + late3} 0.1n 0.1n 10n 40n)
Vt1c31 t1c31 vss pulse(0 {vdd} 30n 0.1n 0.1n 14.9n 30n)
Vt1c0q t1c0q vss pulse(0 {vdd} 31.8n 0.1n 0.1n 19.9n 40n)
Vt1c31q t1c31q vss pulse(0 {vdd} 30.3n 0.1n 0.1n 14.9n 30n)
Bqneg qneg vss V = v(inn) > v(inp) && v(inn) - v(inp) < 0.1 ? 1 : 0
Vt2c31 t2c31 vss pulse(0 {vdd} 33.5n 0.1n 0.1n 14.9n 30n)
Vt3c31 t3c31 vss pulse(0 {vdd} 34n 0.1n 0.1n 14.9n 30n)
Bstrobe strobe vss V = v(trim4) > 0.6
+ ? (v(sel1) > 0.6 ? ({fault} == 2 ? 0 : v(t3c31)) : (v(sel0) > 0.6 ? v(t2c31) : (v(qneg) > 0.5 ? v(t1c31q) : v(t1c31))))
+ : (v(sel1) > 0.6 ? ({fault} == 2 ? 0 : v(t3c0)) : (v(sel0) > 0.6 ? v(t2c0) : (v(qneg) > 0.5 ? v(t1c0q) : v(t1c0))))

* decisions: full scale +5.0 and -5.5, quarter +8.0 and -7.6 at code 0;
* full scale +5.2 and -5.3, quarter +7.8 and -7.9 at code 31
Vfp0 fp0 vss pulse(0 {vdd} 25n 0.1n 0.1n 14n 40n)
Vfn0 fn0 vss pulse(0 {vdd} 25.5n 0.1n 0.1n 14n 40n)
Vqp0 qp0 vss pulse(0 {vdd} 28n 0.1n 0.1n 11n 40n)
Vqn0 qn0 vss pulse(0 {vdd} 27.6n 0.1n 0.1n 11n 40n)
Vfp31 fp31 vss pulse(0 {vdd} 25.2n 0.1n 0.1n 9n 30n)
Vfn31 fn31 vss pulse(0 {vdd} 25.3n 0.1n 0.1n 9n 30n)
Vqp31 qp31 vss pulse(0 {vdd} 27.8n 0.1n 0.1n 6n 30n)
Vqn31 qn31 vss pulse(0 {vdd} 27.9n 0.1n 0.1n 6n 30n)
Bpos pos vss V = v(trim4) > 0.6
+ ? (v(inp) - v(inn) > 0.1 ? v(fp31) : v(qp31))
+ : (v(inp) - v(inn) > 0.1 ? v(fp0) : v(qp0))
Bneg neg vss V = v(trim4) > 0.6
+ ? (v(inn) - v(inp) > 0.1 ? v(fn31) : v(qn31))
+ : (v(inn) - v(inp) > 0.1 ? v(fn0) : v(qn0))
Bfull full vss V = abs(v(inp) - v(inn)) > 0.1 ? 1 : 0
Boutp outp vss V = {fault} == 4 && v(full) < 0.5 ? 0 : {fault} > 5.5 && v(full) > 0.5 ? 0
+ : (v(inp) > v(inn) ? ({fault} == 1 && v(full) > 0.5 ? 0 : v(pos)) : ({fault} == 1 && v(full) > 0.5 ? v(neg) : 0))
Boutn outn vss V = {fault} == 4 && v(full) < 0.5 ? 0 : {fault} > 5.5 && v(full) > 0.5 ? 0
+ : (v(inn) > v(inp) ? ({fault} == 1 && v(full) > 0.5 ? 0 : v(neg)) : ({fault} == 1 && v(full) > 0.5 ? v(pos) : 0))

* unused outputs
Rtcp tcp vss 1meg
Rtcn tcn vss 1meg
Rcki ck_int vss 1meg
.ends decision_core
