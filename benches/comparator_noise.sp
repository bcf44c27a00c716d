Comparator input-referred noise estimate

* supplies
Vcmp vddc 0 {vdd}

* inputs at the top-plate level, no source resistance
Vinp inp 0 dc {0.5*vref} ac 1
Vinn inn 0 dc {0.5*vref}

* bias current and a held evaluation
Ibias vddc ibias 1u
Vck ckc 0 {vdd}
Xcmp inp inn ckc ibias outp outn vddc 0 comparator

* Hold both latch nodes at the supply to freeze the integration phase, and
* read the input pair's differential current through the holding sources.
Vfp xcmp.xp vddc 0
Vfn xcmp.xn vddc 0
Hp sense 0 vfp 1
Hn sensen 0 vfn 1

.options method=gear reltol=1e-4
.csparam vdd_c = {vdd}
.control
set num_threads=1

* integration window of about 1 ns, so the noise band ends at 500 MHz
op
print v(xcmp.dip) v(xcmp.tail) i(vfp)
noise v(sense, sensen) vinp dec 20 100k 500meg
setplot noise2
let noise_uv = inoise_total*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
