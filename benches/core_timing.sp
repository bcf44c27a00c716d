Decision core timing against the comparator decision time

.param alpha=0.97
.param code=0 sel=0 fraction=1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
.param s0={sel-2*floor(sel/2)} s1={floor(sel/2)}

* The core is the first instance, so that a seed draws the same core mismatch
* here as in every other deck that instantiates it first.
XDUT inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd 0 decision_core

* supplies, the core apart from the stimulus buffers
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* enable, trim and select through standard-cell buffers
VEN en_s 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Vt0 t0_s 0 {vdd*b0}
Vt1 t1_s 0 {vdd*b1}
Vt2 t2_s 0 {vdd*b2}
Vt3 t3_s 0 {vdd*b3}
Vt4 t4_s 0 {vdd*b4}
Vs0 s0_s 0 {vdd*s0}
Vs1 s1_s 0 {vdd*s1}
XBen en en_s vddl 0 sg13g2_buf_1
XBt0 trim0 t0_s vddl 0 sg13g2_buf_1
XBt1 trim1 t1_s vddl 0 sg13g2_buf_1
XBt2 trim2 t2_s vddl 0 sg13g2_buf_1
XBt3 trim3 t3_s vddl 0 sg13g2_buf_1
XBt4 trim4 t4_s vddl 0 sg13g2_buf_1
XBs0 sel0 s0_s vddl 0 sg13g2_buf_1
XBs1 sel1 s1_s vddl 0 sg13g2_buf_1

* residue of fraction times alpha VREF around VTOP, on top-plate sized nodes
Vinp srcp 0 {0.5*vref + fraction*alpha*vref/2}
Vinn srcn 0 {0.5*vref - fraction*alpha*vref/2}
Rinp srcp inp 1k
Rinn srcn inn 1k
XCinp inp 0 cparasitic c=2p
XCinn inn 0 cparasitic c=2p

* loads: logic inputs
XLtcp tcp_o tcp vddl 0 sg13g2_buf_1
XLtcn tcn_o tcn vddl 0 sg13g2_buf_1
XLcki cki_o ck_int vddl 0 sg13g2_buf_1
XCcki ck_int 0 cparasitic c=3f

.csparam vdd_c = {vdd}
.control
set num_threads=1
save v(xdut.ckc) v(xdut.strobe) v(xdut.outp) v(xdut.outn)
let half = vdd_c/2
set hv = "$&half"

* select and input, in alpha VREF, of the four runs at each code
let fractions = vector(4)
let fractions[0] = 1
let fractions[1] = -1
let fractions[2] = 1/2048
let fractions[3] = -1/2048
let selects = vector(4)
let selects[0] = 0
let selects[1] = 1
let selects[2] = 2
let selects[3] = 0
let decisions = vector(8)
let taps = vector(6)
let periods = vector(2)
let codes = vector(2)
let codes[1] = 31
let unresolved = 0

foreach index 0 1
  let code_now = codes[$index]
  alterparam code = $&code_now

  * The first run at a code is long enough for a ring three times slower than
  * its budget, and later runs at that code stop just past the fourth clock.
  let stop_value = 500e-9
  set stop_time = "$&stop_value"
  foreach run 0 1 2 3
    let fraction_now = fractions[$run]
    let select_now = selects[$run]
    alterparam fraction = $&fraction_now
    alterparam sel = $&select_now
    reset

    * Hold the largest step to 0.1 ns. At 0.5 ns the transient stopped with a
    * timestep too small at xdut.ibias in five of ten samples and at fast_cold.
    tran 20p $stop_time 0 0.1n

    * catch a transient that ngspice aborted short of its end
    let t_end = time[length(time) - 1]
    if t_end lt stop_value - 1e-12
      echo "error: the transient stopped at $&t_end s at code $&code_now, select $&select_now"
      quit 1
    end

    * Preset every time to -1, because a failed measure keeps its old value.
    * Each one is checked before it is used.
    let t_ck2 = -1
    let t_ck4 = -1
    let t_reset = -1
    meas tran t_ck2 when v(xdut.ckc)=$hv rise=2
    meas tran t_ck4 when v(xdut.ckc)=$hv rise=4
    if t_ck4 lt 0
      echo "error: fewer than four comparator clock edges by $stop_time at code $&code_now"
      quit 1
    end
    meas tran t_reset when v(xdut.ckc)=$hv fall=1 td=$&t_ck2
    if t_reset lt 0
      echo "error: the comparator clock never fell at code $&code_now"
      quit 1
    end

    * which buffer rose while the comparator was clocked
    meas tran high_p max v(xdut.outp) from=$&t_ck2 to=$&t_reset
    meas tran high_n max v(xdut.outn) from=$&t_ck2 to=$&t_reset
    let rose_p = high_p gt half
    let rose_n = high_n gt half

    * A 1/4 LSB input may still be open when ckc falls (hot, fast ring). The
    * reset then stands in for its decision time, a lower bound, and is counted.
    let open = 0
    if rose_p + rose_n eq 0
      if abs(fraction_now) lt 0.5
        let open = 1
        let unresolved = unresolved + 1
      end
    end
    if rose_p + rose_n ne 1
      if open eq 0
        echo "error: outp and outn reached $&high_p V and $&high_n V before the comparator reset at code $&code_now, input $&fraction_now alpha VREF, so both or neither rose"
        quit 1
      end
    end
    if fraction_now ge 0.5
      if rose_n
        echo "error: outn rose at the positive full-scale input, code $&code_now"
        quit 1
      end
    end
    if fraction_now le -0.5
      if rose_p
        echo "error: outp rose at the negative full-scale input, code $&code_now"
        quit 1
      end
    end

    * decision time and strobe delay after the second comparator clock
    let t_out = -1
    if open
      let t_out = t_reset
      set side = "neither output"
    else
      if rose_p
        meas tran t_out when v(xdut.outp)=$hv rise=1 td=$&t_ck2
        set side = "outp"
      else
        meas tran t_out when v(xdut.outn)=$hv rise=1 td=$&t_ck2
        set side = "outn"
      end
    end
    let t_strobe = -1
    meas tran t_strobe when v(xdut.strobe)=$hv rise=1 td=$&t_ck2
    if t_out lt 0
      echo "error: no decision edge at code $&code_now, input $&fraction_now alpha VREF"
      quit 1
    end
    if t_strobe lt 0
      echo "error: no strobe edge at code $&code_now, select $&select_now"
      quit 1
    end
    if t_strobe gt t_reset
      echo "error: the strobe came after the comparator reset at code $&code_now, select $&select_now"
      quit 1
    end

    * store for the summary
    let decision_ns = (t_out - t_ck2)*1e9
    let strobe_ns = (t_strobe - t_ck2)*1e9
    let period_ns = (t_ck4 - t_ck2)/2*1e9
    let slot = 4*$index + $run
    let decisions[$&slot] = decision_ns
    let slot = 3*$index + select_now
    if $run eq 0
      let taps[$&slot] = strobe_ns
      let periods[$index] = period_ns
      let stop_value = t_ck4 + 5e-9
      set stop_time = "$&stop_value"
    else
      if $run lt 3
        let taps[$&slot] = strobe_ns
      else
        if strobe_ns lt taps[$&slot]
          let taps[$&slot] = strobe_ns
        end
      end
    end
    echo "code $&code_now, select $&select_now, input $&fraction_now alpha VREF: $side after $&decision_ns ns, strobe after $&strobe_ns ns, period $&period_ns ns"
  end
end

* worst decision times over both codes
let td_full_pos_ns = decisions[0]
if decisions[4] gt td_full_pos_ns
  let td_full_pos_ns = decisions[4]
end
let td_full_neg_ns = decisions[1]
if decisions[5] gt td_full_neg_ns
  let td_full_neg_ns = decisions[5]
end
let td_full_ns = td_full_pos_ns
if td_full_neg_ns gt td_full_ns
  let td_full_ns = td_full_neg_ns
end
let td_quarter_pos_ns = decisions[2]
if decisions[6] gt td_quarter_pos_ns
  let td_quarter_pos_ns = decisions[6]
end
let td_quarter_neg_ns = decisions[3]
if decisions[7] gt td_quarter_neg_ns
  let td_quarter_neg_ns = decisions[7]
end
let td_quarter_ns = td_quarter_pos_ns
if td_quarter_neg_ns gt td_quarter_ns
  let td_quarter_ns = td_quarter_neg_ns
end
echo "td_full_pos_ns = $&td_full_pos_ns"
echo "td_full_neg_ns = $&td_full_neg_ns"
echo "td_full_ns = $&td_full_ns"
echo "td_quarter_pos_ns = $&td_quarter_pos_ns"
echo "td_quarter_neg_ns = $&td_quarter_neg_ns"
echo "td_quarter_ns = $&td_quarter_ns"
echo "quarter_unresolved = $&unresolved"

* taps at both codes, margins at the earlier one
foreach tap 1 2 3
  let slot0 = $tap - 1
  let slot31 = $tap + 2
  let tap_code0 = taps[$&slot0]
  let tap_code31 = taps[$&slot31]
  let earliest = tap_code0
  if tap_code31 lt earliest
    let earliest = tap_code31
  end
  let margin = earliest - td_full_ns
  echo "tap{$tap}_code0_ns = $&tap_code0"
  echo "tap{$tap}_code31_ns = $&tap_code31"
  echo "tap{$tap}_margin_ns = $&margin"
end

* ring period
let period_code0_ns = periods[0]
let period_code31_ns = periods[1]
echo "period_code0_ns = $&period_code0_ns"
echo "period_code31_ns = $&period_code31_ns"
.endc
.end
