ring oscillator and bias reference start-up

* the ring from every node low and high, at codes 0 and 31
.include $ROOT/benches/core_startup.sp

* bias reference on its own supply ramp, its own current through Vrefsup
.param ramp=1u
VDDR vddr 0 DC {vdd} PWL(0 0 0.5u 0 {0.5u+ramp} {vdd})
Vrefsup vddr vddr_ref 0
Xref pref loop_out loop_in vddr_ref 0 biasref
XWpref pref 0 cparasitic c=20f

* loop break, closed at DC so both sides keep their operating point
Vloop loop_in loop_out DC 0 AC 0
Iloop 0 loop_in DC 0 AC 0

* comparator bias mirror into a copy of its diode, through the current probe
XMLcmp ibias pref vddr vddr sg13_lv_pmos w=53u l=1u ng=106 as=18.02p ad=18.02p ps=106.7u pd=106.7u
Vibias ibias ibias_d 0
XMLdiode0 ibias_d ibias_d ibias_d1 0 sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMLdiode1 ibias_d1 ibias_d ibias_d2 0 sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMLdiode2 ibias_d2 ibias_d ibias_d3 0 sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMLdiode3 ibias_d3 ibias_d 0 0 sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XWibias ibias 0 cparasitic c=3f

* ring base current into a copy of its starving diode
XMLbase nbias pref vddr vddr sg13_lv_pmos w=14u l=3u ng=28 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMLnbias0 nbias nbias nbias_s1 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias1 nbias_s1 nbias nbias_s2 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias2 nbias_s2 nbias nbias_s3 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias3 nbias_s3 nbias nbias_s4 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias4 nbias_s4 nbias nbias_s5 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias5 nbias_s5 nbias nbias_s6 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias6 nbias_s6 nbias nbias_s7 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias7 nbias_s7 nbias nbias_s8 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias8 nbias_s8 nbias nbias_s9 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias9 nbias_s9 nbias nbias_s10 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias10 nbias_s10 nbias nbias_s11 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias11 nbias_s11 nbias nbias_s12 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias12 nbias_s12 nbias nbias_s13 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias13 nbias_s13 nbias nbias_s14 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias14 nbias_s14 nbias nbias_s15 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias15 nbias_s15 nbias nbias_s16 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias16 nbias_s16 nbias nbias_s17 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias17 nbias_s17 nbias nbias_s18 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias18 nbias_s18 nbias nbias_s19 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias19 nbias_s19 nbias nbias_s20 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias20 nbias_s20 nbias nbias_s21 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLnbias21 nbias_s21 nbias 0 0 sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* trim DAC units at code 0, where the open switches leave their drains at
* the supply and their gates load pref the most
XMLdac dac pref vddr vddr sg13_lv_pmos w=15.5u l=3u ng=31 as=5.27p ad=5.27p ps=31.68u pd=31.68u

.control
* power down the ring for the bias reference runs
echo "bias reference: operating point"
alterparam start = 0
reset
alter @VDD[dc] = 0
alter @VDDL[dc] = 0
save i(Vibias) i(Vrefsup) v(vddr) v(loop_out) v(loop_in) i(Vloop)
op
let i_op = i(Vibias)
let i_ua = i_op*1e6
let p_uw = i(Vrefsup)*vdd_c*1e6
set op_current = "$&i_op"
echo "reference_current_ua = $&i_ua"
echo "reference_power_uw = $&p_uw"

* Measure the loop gain by Middlebrook's double injection, one voltage run
* and one current run. Neither side's impedance is negligible at the break (a
* drain of megohms into a gate), and the 0 V source keeps the DC loop and both
* loads as they are.
echo "bias reference: loop gain"
alter @Vloop[acmag] = 1
ac dec 20 1 10g
let t_voltage = -v(loop_out)/v(loop_in)
set voltage_plot = $curplot
alter @Vloop[acmag] = 0
alter @Iloop[acmag] = 1
ac dec 20 1 10g
let t_voltage = {$voltage_plot}.t_voltage
let t_current = i(Vloop)/(1 - i(Vloop))
let loop_gain = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let gain_mag = mag(loop_gain)
let gain_phase = 180/pi*cph(loop_gain)
let dc_gain = real(loop_gain[0])

* take the worse of the first and last unity crossings
let f_first = 0
let f_last = 0
let margin = 0
meas ac f_first when gain_mag=1 fall=1
meas ac f_last when gain_mag=1 fall=last
if f_first > 0 & dc_gain > 1 & $op_current > 1e-7
  meas ac phase_first find gain_phase at=f_first
  meas ac phase_last find gain_phase at=f_last
  let margin = 180 + phase_first
  if phase_last < phase_first
    let margin = 180 + phase_last
  end
end
let gain_db = 20*log10(abs(dc_gain))
let f_mhz = f_first*1e-6
echo "loop gain $&gain_db dB at DC, unity at $&f_mhz MHz"
echo "reference_phase_margin_deg = $&margin"

* ramp the supply from every node at 0 V
let v_ninety = 0.9*vdd_c
set v90 = "$&v_ninety"
foreach ramp 1e-6 1e-4
  echo "bias reference: supply ramp of $ramp s"
  alterparam ramp = $ramp
  reset
  alter @VDD[dc] = 0
  alter @VDDL[dc] = 0
  let t_stop = 0.5e-6 + $ramp + 40e-6
  let t_tail = t_stop - 5e-6
  set stop = "$&t_stop"
  set tail = "$&t_tail"
  tran 10n $stop 0 50n uic
  let t_stop = $stop

  * find the final current and its 1 % band
  meas tran t_supply when v(vddr)=$v90 rise=1
  meas tran i_final avg i(Vibias) from=$tail to=$stop
  let i_high = 1.01*i_final
  let i_low = 0.99*i_final
  set high_band = "$&i_high"
  set low_band = "$&i_low"

  * A current that only rises never crosses the upper edge. A current that
  * never reaches the lower edge keeps the whole run as its delay.
  let t_over = 0
  let t_under = t_stop
  meas tran t_over when i(Vibias)=$high_band cross=last
  meas tran t_under when i(Vibias)=$low_band cross=last
  let t_settled = t_supply
  if t_over > t_settled
    let t_settled = t_over
  end
  if t_under > t_settled
    let t_settled = t_under
  end
  let delay = (t_settled - t_supply)*1e6

  * A run that ends off the operating point, or an operating point below a
  * tenth of the working current, fails with the whole run.
  if $op_current < 1e-7 | abs(i_final - $op_current) > 0.01*$op_current
    let delay = t_stop*1e6
  end
  let final_ua = i_final*1e6
  echo "ramp of $ramp s ends at $&final_ua uA"
  echo "reference_delay_us = $&delay"
end
.endc
.end
