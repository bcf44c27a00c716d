ring oscillator period, trim law, tap delays and supply current

.param code=16
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

* supplies, the cell apart from the stimulus buffers
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* stimulus through standard-cell buffers
VEN en_s 0 pulse(0 {vdd} 20n 100p 100p 1 2)
Vt0 t0_s 0 {vdd*b0}
Vt1 t1_s 0 {vdd*b1}
Vt2 t2_s 0 {vdd*b2}
Vt3 t3_s 0 {vdd*b3}
Vt4 t4_s 0 {vdd*b4}
* sel steps to 01 and then 10 late in the run, read only on later edges
Vs0 s0_s 0 pwl(0 0 290n 0 290.1n {vdd} 360n {vdd} 360.1n 0)
Vs1 s1_s 0 pwl(0 0 360n 0 360.1n {vdd})
XBen en en_s vddl 0 sg13g2_buf_1
XBt0 trim0 t0_s vddl 0 sg13g2_buf_1
XBt1 trim1 t1_s vddl 0 sg13g2_buf_1
XBt2 trim2 t2_s vddl 0 sg13g2_buf_1
XBt3 trim3 t3_s vddl 0 sg13g2_buf_1
XBt4 trim4 t4_s vddl 0 sg13g2_buf_1
XBs0 sel0 s0_s vddl 0 sg13g2_buf_1
XBs1 sel1 s1_s vddl 0 sg13g2_buf_1

XDUT en trim0 trim1 trim2 trim3 trim4 sel0 sel1 ckc strobe ck_int ibias vdd 0 ringosc

* loads: comparator clock, logic inputs, comparator bias diode
XCck ckc 0 cparasitic c=15f
XCckw ckc 0 cparasitic c=5f
XLstb stb_o strobe vddl 0 sg13g2_buf_1
XCstb strobe 0 cparasitic c=3f
XLcki cki_o ck_int vddl 0 sg13g2_buf_1
XCcki ck_int 0 cparasitic c=3f
XMcmp ibias ibias 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.csparam vdd_c = {vdd}
.control
set num_threads=1
save ckc strobe ck_int i(VDD) ibias
let half = vdd_c/2
set hv = "$&half"

* period over four cycles at each code, all three taps at code 16
foreach c 0 1 15 16 17 30 31
  alterparam code = $c
  reset
  if $c = 16
    tran 0.1n 440n 0 0.2n
  else
    tran 0.1n 280n 0 0.2n
  end
  meas tran t_a when v(ckc)=$hv rise=2
  meas tran t_b when v(ckc)=$hv rise=6
  let period = (t_b - t_a)/4
  let p_ns = period*1e9
  echo "period_ns_code$c = $&p_ns"
  set p$c = "$&period"
  if $c = 16
    meas tran i_run avg i(VDD) from=t_a to=t_b
    meas tran i_stop avg i(VDD) from=5n to=18n
    meas tran v_ibias find v(ibias) at=10n
    let run_ua = -i_run*1e6
    let stop_ua = -i_stop*1e6
    let p_uw = vdd_c*(0.25*run_ua + 0.75*stop_ua)
    echo "supply_run_ua = $&run_ua"
    echo "supply_stop_ua = $&stop_ua"
    echo "power_uw = $&p_uw"
    echo "ibias_v = $&v_ibias"
    meas tran t_first when v(ckc)=$hv rise=1
    let first_ns = (t_first - 20n)*1e9
    echo "enable_to_ckc_ns = $&first_ns"
    meas tran t_k1 when v(ckc)=$hv rise=4
    meas tran t_s1 when v(strobe)=$hv rise=1 td=t_k1
    meas tran t_ci when v(ck_int)=$hv rise=1 td=t_k1
    meas tran t_cf when v(ck_int)=$hv fall=1 td=t_k1
    meas tran t_k2 when v(ckc)=$hv rise=1 td=300n
    meas tran t_s2 when v(strobe)=$hv rise=1 td=t_k2
    meas tran t_k3 when v(ckc)=$hv rise=1 td=370n
    meas tran t_s3 when v(strobe)=$hv rise=1 td=t_k3
    let d1 = (t_s1 - t_k1)*1e9
    let d2 = (t_s2 - t_k2)*1e9
    let d3 = (t_s3 - t_k3)*1e9
    let dci = (t_ci - t_k1)*1e9
    let dcf = (t_cf - t_k1)*1e9
    echo "tap1_ns = $&d1"
    echo "tap2_ns = $&d2"
    echo "tap3_ns = $&d3"
    echo "ckint_ns = $&dci"
    echo "ckint_fall_ns = $&dcf"
  end
end

* trim law
let st0 = 100*($p0 - $p1)/$p0
let st15 = 100*($p15 - $p16)/$p15
let st16 = 100*($p16 - $p17)/$p16
let st30 = 100*($p30 - $p31)/$p30
echo "step_pct_code0 = $&st0"
echo "step_pct_code15 = $&st15"
echo "step_pct_code16 = $&st16"
echo "step_pct_code30 = $&st30"
let stmax = max(st0, st15)
let stmax = max(stmax, st16)
let stmax = max(stmax, st30)
echo "step_pct_max = $&stmax"
let span = $p0/$p31
echo "span = $&span"
let td = $p16/14*1e9
echo "stage_delay_ns = $&td"
.endc
.end
