Comparator decision time against input

* supplies
Vsup vdd 0 {vdd}
Vcmp vddc 0 {vdd}
Vtc vddt 0 {vdd}
Vref vref 0 {vref}

* inputs around the top-plate level
Vinp srcp 0 {0.5*vref}
Vinn srcn 0 {0.5*vref}
Rinp srcp inp 10k
Rinn srcn inn 10k
XCP inp 0 cparasitic c=2p
XCN inn 0 cparasitic c=2p

* bias current
Ibias vddc ibias 1u

* clocks through standard-cell buffers
Vck ckraw 0 pulse(0 {vdd} 10n 0.2n 0.2n 14n 30n)
Vst straw 0 pulse(0 {vdd} 19n 0.2n 0.2n 15n 30n)
Xbck ckc ckraw vdd 0 sg13g2_buf_1
Xbst strobe straw vdd 0 sg13g2_buf_1

* device under test
Xcmp inp inn ckc ibias outp outn vddc 0 comparator
Xtc outp outn strobe tcp tcn vddt 0 timecomp
XCL1 tcp 0 cparasitic c=5f
XCL2 tcn 0 cparasitic c=5f

.options method=gear reltol=1e-4
.csparam vdd_c = {vdd}
.csparam vref_c = {vref}
.control
set num_threads=1
let vh = vdd_c/2
let vtop = 0.5*vref_c
save ckc outp outn tcp tcn strobe inp inn i(vcmp) i(vtc) xcmp.xp xcmp.xn

echo "vd_mv    td_ns   tcp tcn"
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let nfail = 0
foreach vd 0.05 0.02 0.005 0.002 0.001 0.0005 0.0002 -0.05 -0.02 -0.005 -0.002 -0.001 -0.0005 -0.0002
  alter vinp dc = $&vtop + $vd/2
  alter vinn dc = $&vtop - $vd/2
  tran 10p 72n 0 20p
  let vdv = $vd
  let tck = -1
  let tup = -1
  meas tran tck when v(ckc)=$&vh rise=2
  if vdv > 0
    meas tran tup when v(outp)=$&vh rise=1 td=38n
    meas tran vwrong max v(outn) from=38n to=54n
  else
    meas tran tup when v(outn)=$&vh rise=1 td=38n
    meas tran vwrong max v(outp) from=38n to=54n
  end
  meas tran qp find v(tcp) at=60n
  meas tran qn find v(tcn) at=60n
  let td = (tup - tck)*1e9
  if tup < 0
    let td = -1
    let nfail = nfail + 1
  end
  if tck < 0
    let nfail = nfail + 1
  end
  if vwrong > vh
    echo "wrong output rose at vd = $vd"
    let nfail = nfail + 1
  end
  let qpb = 0
  let qnb = 0
  if qp > vh
    let qpb = 1
  end
  if qn > vh
    let qnb = 1
  end
  let vdm = vdv*1000
  echo "$&vdm  $&td  $&qpb $&qnb"
  if abs(vdv) < 0.0021
    if tup > 0
      let x = ln(abs(vdv))
      let n = n + 1
      let sx = sx + x
      let sy = sy + td
      let sxx = sxx + x*x
      let sxy = sxy + x*td
    end
  end
  if abs(vdv) = 0.001
    let t1 = td
  end
  if abs(vdv) = 0.0005
    echo "td_0p5mv_ns = $&td"
  end
  if abs(vdv) = 0.02
    echo "td_20mv_ns = $&td"
  end
end

* fit td = a - tau*ln|v| over the small inputs
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let tau_ns = -slope
let a = (sy - slope*sx)/n
let t0_ns = a + slope*ln(0.001)
let vx_mv = exp(t0_ns/tau_ns)
echo "tau_ns = $&tau_ns"
echo "t0_ns = $&t0_ns"
echo "vx_mv = $&vx_mv"
echo "failures = $&nfail"

* power at 10 decisions per microsecond
meas tran ecmp integ i(vcmp) from=40n to=70n
meas tran iq avg i(vcmp) from=36n to=39n
let pq = -iq*vdd_c
let pcmp_uw = (-ecmp*vdd_c - pq*30n)*1e7*1e6 + pq*1e6
echo "comparator_power_uw = $&pcmp_uw"
meas tran etc integ i(vtc) from=40n to=70n
meas tran iqt avg i(vtc) from=36n to=39n
let pqt = -iqt*vdd_c
let ptc_uw = (-etc*vdd_c - pqt*30n)*1e7*1e6 + pqt*1e6
echo "timecomp_power_uw = $&ptc_uw"
.endc
.end
