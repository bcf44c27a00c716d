ring oscillator start-up from forced ring states

.param code=0 start=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

* supplies, the cell apart from the stimulus buffers
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* stimulus through standard-cell buffers
VEN en_s 0 {vdd}
Vt0 t0_s 0 {vdd*b0}
Vt1 t1_s 0 {vdd*b1}
Vt2 t2_s 0 {vdd*b2}
Vt3 t3_s 0 {vdd*b3}
Vt4 t4_s 0 {vdd*b4}
Vs0 s0_s 0 0
Vs1 s1_s 0 0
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
XMcmp ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u


* every ring node forced to one level, released at t = 0 with en already high
.ic v(xdut.ring0)={start}
.ic v(xdut.ring1)={start}
.ic v(xdut.ring2)={start}
.ic v(xdut.ring3)={start}
.ic v(xdut.ring4)={start}
.ic v(xdut.ring5)={start}
.ic v(xdut.ring6)={start}
.ic v(xdut.ring7)={start}
.ic v(xdut.ring8)={start}
.ic v(xdut.ring9)={start}
.ic v(xdut.ring10)={start}
.ic v(xdut.ring11)={start}
.ic v(xdut.ring12)={start}
.ic v(xdut.ring13)={start}
.ic v(xdut.ring14)={start}
.ic v(xdut.ring15)={start}
.ic v(xdut.ring16)={start}
.ic v(xdut.ring17)={start}
.ic v(xdut.ring18)={start}
.ic v(xdut.ring19)={start}
.ic v(xdut.ring20)={start}

.options method=gear reltol=1e-4
.csparam vdd_c = {vdd}
.control
set num_threads=1
save ckc i(VDD)
let half = vdd_c/2
let high = 0.9*vdd_c
let low = 0.1*vdd_c
set hv = "$&half"
set hi = "$&high"
set lo = "$&low"

foreach c 0 31
  foreach s 0 1
    alterparam code = $c
    if $s = 1
      alterparam start = $&vdd_c
    else
      alterparam start = 0
    end
    reset
    tran 20p 330n

    * first full-swing rising edge of ckc after it was low
    let v0 = v(ckc)[0]
    if v0 < low
      let t_low = 0
    else
      meas tran t_low when v(ckc)=$lo fall=1
    end
    meas tran t_edge when v(ckc)=$hi rise=1 td=t_low

    * steady period later in the same run
    meas tran t_a when v(ckc)=$hv rise=4
    meas tran t_b when v(ckc)=$hv rise=7
    let period = (t_b - t_a)/3
    let delay = t_edge/period
    let p_ns = period*1e9
    let e_ns = t_edge*1e9
    echo "start from level $s at code $c, first full-swing edge after $&e_ns ns"
    echo "delay_periods = $&delay"
    echo "period_ns = $&p_ns"
  end
end
.endc
.end
