sampler tracking distortion

.param fin = 500k
.param vcm_in = {vdd/2}
.param amp = {vref/2}
.csparam vref_c = {vref}

* supplies
VDD vdd 0 {vdd}
VREF vref 0 {vref}

* hold acquisition through a standard-cell buffer
VSMP smp_in 0 {vdd}
XBSMP smp smp_in vdd 0 sg13g2_buf_1

* full-scale differential sine, 200 ohm per side
VINP sp 0 sin({vcm_in} {amp} {fin})
VINN sn 0 sin({vcm_in} {-amp} {fin})
RSP sp vinp 200
RSN sn vinn 200

* sampler and array, every digit low
XS vinp vinn smp vtop top_p top_n drv_en
+ bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd vdd 0 sampler
XD top_p top_n
+ bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ drv_en vtop vref vdd 0 cdac

* comparator input load
XCLP top_p 0 cparasitic c=10f
XCLN top_n 0 cparasitic c=10f

.options method=gear reltol=1e-5
.save v(bpp1) v(bpn1) v(top_p) v(top_n) v(vinp) v(vinn) i(VREF)

.control
set num_threads=1
echo "running tracking transient"
tran 1n 6u 2u
linearize v(bpp1) v(bpn1) v(top_p) v(top_n) v(vinp) v(vinn) i(VREF)
let vs = v(bpp1) - v(top_p) - v(bpn1) + v(top_n)
let t = time - time[0]
let npts = length(t) - 1
let last = length(t) - 1
let w = 2 * pi * 500e3
let y = vs * sin(w * t)
let a1 = (mean(y) * length(t) - 0.5 * (y[0] + y[last])) * 2 / npts
let y = vs * cos(w * t)
let b1 = (mean(y) * length(t) - 0.5 * (y[0] + y[last])) * 2 / npts
let y = vs * sin(2 * w * t)
let a2 = (mean(y) * length(t) - 0.5 * (y[0] + y[last])) * 2 / npts
let y = vs * cos(2 * w * t)
let b2 = (mean(y) * length(t) - 0.5 * (y[0] + y[last])) * 2 / npts
let y = vs * sin(3 * w * t)
let a3 = (mean(y) * length(t) - 0.5 * (y[0] + y[last])) * 2 / npts
let y = vs * cos(3 * w * t)
let b3 = (mean(y) * length(t) - 0.5 * (y[0] + y[last])) * 2 / npts
let fund = sqrt(a1 * a1 + b1 * b1)
let hd3_dbc = 20 * log10(sqrt(a3 * a3 + b3 * b3) / fund)
let hd2_dbc = 20 * log10(sqrt(a2 * a2 + b2 * b2) / fund)
let fund_v = fund
let divider_uw = -mean(i(VREF)) * vref_c * 1e6
print fund_v hd3_dbc hd2_dbc divider_uw
.endc
.end
