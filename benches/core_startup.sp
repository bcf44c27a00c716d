* ring oscillator start-up

.param code=0 start=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

* supplies, the cell apart from the load buffers
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* Static pins through 1 kohm, as in the trim bench. Standard-cell buffers
* resting at a rail here stopped runs with a timestep too small at their
* output or inner node (sel0, xbs0.net1, xben.net1) at three corners.
VEN en_s 0 {vdd}
Vt0 t0_s 0 {vdd*b0}
Vt1 t1_s 0 {vdd*b1}
Vt2 t2_s 0 {vdd*b2}
Vt3 t3_s 0 {vdd*b3}
Vt4 t4_s 0 {vdd*b4}
Vs0 s0_s 0 0
Vs1 s1_s 0 0
RBen en_s en 1k
RBt0 t0_s trim0 1k
RBt1 t1_s trim1 1k
RBt2 t2_s trim2 1k
RBt3 t3_s trim3 1k
RBt4 t4_s trim4 1k
RBs0 s0_s sel0 1k
RBs1 s1_s sel1 1k

* the oscillator inside the decision core, with its real comparator and
* time-comparator loads; the comparator inputs rest at VCM
Vcm cm 0 {0.5*vdd}
Rinp cm inp 1k
Rinn cm inn 1k
Cinp inp 0 2p
Cinn inn 0 2p
XDUT inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd 0 decision_core

* loads: logic inputs
XLtcp tcp_o tcp vddl 0 sg13g2_buf_1
XLtcn tcn_o tcn vddl 0 sg13g2_buf_1
XLcki cki_o ck_int vddl 0 sg13g2_buf_1
XCcki ck_int 0 cparasitic c=3f


* every ring node forced to one level, released at t = 0 with en already high
.ic v(xdut.xosc.ring0)={start}
.ic v(xdut.xosc.ring1)={start}
.ic v(xdut.xosc.ring2)={start}
.ic v(xdut.xosc.ring3)={start}
.ic v(xdut.xosc.ring4)={start}
.ic v(xdut.xosc.ring5)={start}
.ic v(xdut.xosc.ring6)={start}

.options method=gear reltol=1e-4
.csparam vdd_c = {vdd}
.control
set num_threads=1
save v(xdut.ckc) i(VDD)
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
    tran 0.1n 330n 0 0.5n

    * A ring that never starts must still print a failing figure: a failed
    * measure keeps the value set here, the whole run and a 50 ns period.
    let t_low = 0
    let t_edge = 330e-9
    let t_a = 0
    let t_b = 100e-9

    * first full-swing rising edge of ckc after it was low
    let v0 = v(xdut.ckc)[0]
    if v0 >= low
      meas tran t_low when v(xdut.ckc)=$lo fall=1
    end
    meas tran t_edge when v(xdut.ckc)=$hi rise=1 td=t_low

    * steady period later in the same run
    meas tran t_a when v(xdut.ckc)=$hv rise=3
    meas tran t_b when v(xdut.ckc)=$hv rise=5
    let period = (t_b - t_a)/2
    let delay = t_edge/period
    let p_ns = period*1e9
    let e_ns = t_edge*1e9
    echo "start from level $s at code $c, first full-swing edge after $&e_ns ns"
    echo "delay_periods = $&delay"
    echo "period_ns = $&p_ns"
  end
end
.endc
