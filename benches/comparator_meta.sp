Comparator held at zero input

* supplies
Vsup vdd 0 {vdd}
Vcmp vddc 0 {vdd}
Vtc vddt 0 {vdd}

* Tie both inputs to one node at the top-plate level. Separate top plates
* would keep a differential kickback from the previous decision.
Vin src 0 {0.5*vref}
Rin src in 5k
XCIN in 0 cparasitic c=4p

* bias current
Ibias vddc ibias 1u

* clocks through standard-cell buffers
Vck ckraw 0 pulse(0 {vdd} 10n 0.2n 0.2n 14n 30n)
Vst straw 0 pulse(0 {vdd} 19n 0.2n 0.2n 15n 30n)
Xbck ckc ckraw vdd 0 sg13g2_buf_1
Xbst strobe straw vdd 0 sg13g2_buf_1

* device under test
Xcmp in in ckc ibias outp outn vddc 0 comparator
Xtc outp outn strobe tcp tcn vddt 0 timecomp
XCL1 tcp 0 cparasitic c=5f
XCL2 tcn 0 cparasitic c=5f

* Hold a second copy in reset and force its latch node from outside to find
* the buffer trip point. The hierarchical node name reaches inside the cell.
Xtrip src src 0 ibias2 tp tn vddc 0 comparator
Ibias2 vddc ibias2 1u
Vforce xtrip.xp 0 {vdd}

.options method=gear reltol=1e-4
.csparam vdd_c = {vdd}
.control
set num_threads=1
let vh = vdd_c/2
save ckc outp outn tcp tcn xcmp.xp xcmp.xn tp

* second evaluation, ckc high from about 40 ns to 54 ns
tran 10p 56n 0 20p
let tck = -1
let tfall = -1
meas tran tck when v(ckc)=$&vh rise=2
meas tran tfall when v(ckc)=$&vh fall=2
meas tran pmax max v(outp) from=40n to=54n
meas tran nmax max v(outn) from=40n to=54n
* Read the plateau 6 ns into the evaluation. Numerical asymmetry alone can
* still resolve the latch late in the window.
meas tran xpmeta find v(xcmp.xp) at=46n
meas tran xnmeta find v(xcmp.xn) at=46n
let split_mv = abs(xpmeta - xnmeta)*1000
echo "latch_split_at_6ns_mv = $&split_mv"
let late = -1
if pmax > vh
  meas tran late when v(outp)=$&vh cross=last from=40n to=54n
end
if nmax > vh
  meas tran late2 when v(outn)=$&vh cross=last from=40n to=54n
  let late = max(late, late2)
end
if late < 0
  echo "no buffer output exceeded vdd/2 while ckc was high"
  let late_ns = 0
else
  let late_ns = (late - tck)*1e9
  echo "buffer output exceeded vdd/2 until ckc + $&late_ns ns"
end
echo "latest_rise_ns = $&late_ns"
let pmax_mv = pmax*1000
let nmax_mv = nmax*1000
echo "outp_max_mv = $&pmax_mv"
echo "outn_max_mv = $&nmax_mv"
let eval_ns = (tfall - tck)*1e9
echo "evaluation_ns = $&eval_ns"

let meta = xpmeta
if xnmeta < xpmeta
  let meta = xnmeta
end
let meta_mv = meta*1000
set meta_text = "$&meta_mv"

* buffer trip point from the forced copy
dc vforce 0 $&vdd_c 1m
let trip = -1
meas dc trip when v(tp)=$&vh
let trip_mv = trip*1000
let meta_mv = $meta_text
let trip_margin_mv = meta_mv - trip_mv
echo "metastable_mv = $&meta_mv"
echo "trip_mv = $&trip_mv"
echo "trip_margin_mv = $&trip_margin_mv"
.endc
.end
