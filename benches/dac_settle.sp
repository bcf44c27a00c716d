DAC settling after the first group switches

.param vcm_in = {vdd/2}
.param vdiff = {0.1*vref}
.csparam vdd_c = {vdd}
.csparam vref_c = {vref}
.csparam vdiff_c = {vdiff}

* supplies, the sampler on its own source for its power
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VREF vref 0 {vref}

* acquisition until 270 ns, then group 1 up at 330 ns and acquisition again from 1020 ns
* Start in acquisition, because the top plates float without it and the operating point fails.
VSMP smp_in 0 pulse({vdd} 0 270n 100p 100p 750n 1u)
XBSMP smp smp_in vdd 0 sg13g2_buf_1
VDP1 dp1_in 0 pulse(0 {vdd} 330n 100p 100p 2u 4u)
XBDP1 dp1 dp1_in vdd 0 sg13g2_buf_1

* differential DC input, 200 ohm per side
VINP sp 0 {vcm_in + vdiff/2}
VINN sn 0 {vcm_in - vdiff/2}
RSP sp vinp 200
RSN sn vinn 200

* sampler and array
XS vinp vinn smp vtop top_p top_n drv_en
+ bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd vdds 0 sampler
XD top_p top_n
+ bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd
+ dp1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ drv_en vtop vref vdd 0 cdac

* comparator input load
XCLP top_p 0 cparasitic c=10f
XCLN top_n 0 cparasitic c=10f

.options method=gear reltol=1e-4
.save v(top_p) v(top_n) v(dp1) v(smp) v(drv_en) v(vtop) v(xs.topg) v(xs.gaten) v(xs.gatep) i(VDDS) i(VREF) i(VDD)

.control
set num_threads=1
echo "running acquisition and first conversion step"
tran 20p 1.04u
let vd = v(top_p) - v(top_n)

* find the phase order at the end of acquisition
meas tran t_top when v(xs.topg)=vdd_c/2 rise=1
meas tran t_gaten when v(xs.gaten)=vdd_c/2 fall=1
meas tran t_gatep when v(xs.gatep)=vdd_c/2 rise=1
meas tran t_en when v(drv_en)=vdd_c/2 rise=1
let top_to_gate_ps = (t_gaten - t_top) * 1e12
let gate_to_en_ps = (t_en - t_gatep) * 1e12

* check the order at the start of the next acquisition
meas tran t_en_off when v(drv_en)=vdd_c/2 fall=1
meas tran t_gaten_on when v(xs.gaten)=vdd_c/2 rise=1
let en_to_gate_ps = (t_gaten_on - t_en_off) * 1e12

* settle to a quarter LSB at the top plates
meas tran t_step when v(dp1)=vdd_c/2 rise=1
meas tran vd_final avg vd from=480n to=500n
let verr = abs(vd - vd_final)
let thr = 0.95 * vref_c / 2048
meas tran t_settled when verr=thr fall=last
let settle_ns = (t_settled - t_step) * 1e9
meas tran vd_sampled avg vd from=320n to=329n
let alpha = -vd_sampled / (vdiff_c)
let alpha_step = (vd_final - vd_sampled) / (vref_c / 2)

* power over one 1 us period
meas tran q_sampler integ i(VDDS) from=25n to=1.025u
meas tran q_ref integ i(VREF) from=25n to=1.025u
meas tran q_logic integ i(VDD) from=25n to=1.025u
let sampler_uw = -q_sampler * vdd_c / 1u * 1e6
let dac_uw = -q_ref * vref_c / 1u * 1e6
let decoder_uw = -q_logic * vdd_c / 1u * 1e6
print top_to_gate_ps gate_to_en_ps en_to_gate_ps alpha alpha_step settle_ns sampler_uw dac_uw decoder_uw
.endc
.end
