Time comparator sampling window

* supplies
Vsup vdd 0 {vdd}
Vtc vddt 0 {vdd}

* comparator outputs, one edge 1 ns before and one 1 ns after each strobe
Vp praw 0 pwl(0 0 18n 0 18.2n {vdd} 24n {vdd} 24.2n 0 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0)
Vn nraw 0 pwl(0 0 20n 0 20.2n {vdd} 24n {vdd} 24.2n 0 48n 0 48.2n {vdd} 55n {vdd} 55.2n 0)
Vst straw 0 pulse(0 {vdd} 19n 0.2n 0.2n 15n 30n)
Xbp outp praw vdd 0 sg13g2_buf_1
Xbn outn nraw vdd 0 sg13g2_buf_1
Xbst strobe straw vdd 0 sg13g2_buf_1

* device under test with a standard-cell input and wire on each output
Xtc outp outn strobe tcp tcn vddt 0 timecomp
Xlp tcp_b tcp vdd 0 sg13g2_buf_1
Xln tcn_b tcn vdd 0 sg13g2_buf_1
XCWP tcp 0 cparasitic c=5f
XCWN tcn 0 cparasitic c=5f

.options method=gear reltol=1e-4
.csparam vdd_c = {vdd}
.control
set num_threads=1
let vh = vdd_c/2
save outp outn strobe tcp tcn i(vtc)
tran 10p 110n 0 20p

* edge times
let ts1 = -1
let ts2 = -1
let ts3 = -1
let tp1 = -1
let tn1 = -1
let tp2 = -1
let tn2 = -1
meas tran ts1 when v(strobe)=$&vh rise=1
meas tran ts2 when v(strobe)=$&vh rise=2
meas tran ts3 when v(strobe)=$&vh rise=3
meas tran tp1 when v(outp)=$&vh rise=1
meas tran tn1 when v(outn)=$&vh rise=1
meas tran tp2 when v(outp)=$&vh rise=2
meas tran tn2 when v(outn)=$&vh rise=2
let lead_p1_ns = (ts1 - tp1)*1e9
let lag_n1_ns = (tn1 - ts1)*1e9
let lead_n2_ns = (ts2 - tn2)*1e9
let lag_p2_ns = (tp2 - ts2)*1e9
echo "period 1: outp leads strobe by $&lead_p1_ns ns, outn lags by $&lag_n1_ns ns"
echo "period 2: outn leads strobe by $&lead_n2_ns ns, outp lags by $&lag_p2_ns ns"
echo "period 3: neither output rises"

* outputs at strobe + 4 ns and + 12 ns, and cleared just before the next strobe
let nfail = 0
let k = 0
foreach tstr 19n 49n 79n
  let k = k + 1
  if k = 1
    let wantp = 1
    let wantn = 0
  end
  if k = 2
    let wantp = 0
    let wantn = 1
  end
  if k = 3
    let wantp = 0
    let wantn = 0
  end
  let j = 0
  foreach dly 4.1n 12.1n 29.8n
    let j = j + 1
    meas tran qp find v(tcp) at=$tstr+$dly
    meas tran qn find v(tcn) at=$tstr+$dly
    let bp = 0
    let bn = 0
    if qp > vh
      let bp = 1
    end
    if qn > vh
      let bn = 1
    end
    let heldp = wantp
    let heldn = wantn
    if j = 3
      let heldp = 0
      let heldn = 0
    end
    if bp <> heldp
      let nfail = nfail + 1
    end
    if bn <> heldn
      let nfail = nfail + 1
    end
    if abs(qp - heldp*vdd_c) > 0.1*vdd_c
      let nfail = nfail + 1
    end
    if abs(qn - heldn*vdd_c) > 0.1*vdd_c
      let nfail = nfail + 1
    end
    echo "period $&k, strobe + $dly: tcp = $&bp, tcn = $&bn"
  end
end

* strobe to output delay, from the second strobe
let tq = -1
meas tran tq when v(tcn)=$&vh rise=1 td=40n
let clk_to_q_ns = (tq - ts2)*1e9
echo "clk_to_q_ns = $&clk_to_q_ns"
echo "timecomp_failures = $&nfail"

* power at 10 samples per microsecond, from the three periods above
meas tran etc integ i(vtc) from=19n to=109n
let ptc_uw = -etc*vdd_c/3*1e7*1e6
echo "timecomp_power_uw = $&ptc_uw"
.endc
.end
