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
XMLdiode ibias_d ibias_d 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWibias ibias 0 cparasitic c=3f

* ring base current into a copy of its starving diode
XMLbase nbias pref vddr vddr sg13_lv_pmos w=16u l=2.2u ng=32 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMLnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim DAC units at code 0, where the open switches leave their drains at
* the supply and their gates load pref the most
XMLdac dac pref vddr vddr sg13_lv_pmos w=15.5u l=2.2u ng=31 as=5.27p ad=5.27p ps=31.68u pd=31.68u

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
