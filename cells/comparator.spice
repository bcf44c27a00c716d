* StrongARM comparator
.subckt comparator inp inn ckc ibias outp outn vdd vss

* tail bias, 1:16 from the untrimmed reference
* The diode is a stack of four at the tail's own length: 28 um2 against the
* single 2 um2 device, whose mismatch moved the tail current, and with it the
* decision time against tap3, by several trim codes.
XMB0 ibias ibias ibias_s1 vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMB1 ibias_s1 ibias ibias_s2 vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMB2 ibias_s2 ibias ibias_s3 vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMB3 ibias_s3 ibias vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMS src ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 16 uA tail, low Vdsat at the VCM common mode

* Hold ibias still while the tail switches: XMS's gate carries 0.3 pF and its
* drain kicks it at every ckc edge.
XCB ibias vss cap_cmim w=8u l=8u $ about 0.1 pF against the diode's 30 kohm

* clocked tail
XMT tail ckc src vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch only, wide for a small drop

* input pair
XM1 dip inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ weak inversion, low Vgs for the tail at VCM
XM2 din inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ weak inversion, low Vgs for the tail at VCM

* cross-coupled latch
* Keep the latch devices wide so they stay in weak inversion at 1.08 V and
* 0 C. Narrow ones starve the stack there and the tail no longer sets tau.
XM3 xp xn dip vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ low Vgs for stack headroom
XM4 xn xp din vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ low Vgs for stack headroom
XM5 xp xn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ raises the metastable level
XM6 xn xp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ raises the metastable level

* Slow the differential mode only: a cap between the latch nodes sets tau
* while the common-mode discharge, and with it t0, is left alone.
XCC1 xp xn cap_cmim w=4.5u l=4.5u $ about 30 fF, tau near 0.7 ns at typical
XCC2 xn xp cap_cmim w=4.5u l=4.5u $ reversed copy keeps both nodes alike

* reset switches
XR1 xp ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ resets within a few ns
XR2 xn ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ resets within a few ns
XR3 dip ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ clears decision memory
XR4 din ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ clears decision memory

* output buffers
* The first inverter is skewed (strong NMOS, weak PMOS) so its trip point
* sits well below the latch's metastable level and an undecided latch keeps
* both outputs low. It drives only the next gate, and two plain inverters
* then give the time comparators a sharp edge at every corner.
XBN1 op1 xp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-down, low trip
XBP1 op1 xp vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak pull-up, low trip
XBN2 on1 xn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-down, low trip
XBP2 on1 xn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak pull-up, low trip
XBN3 op2 op1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XBP3 op2 op1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ trips near mid-supply, keeps the first inverter's low trip
XBN4 on2 on1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XBP4 on2 on1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ trips near mid-supply, keeps the first inverter's low trip
XBN5 outp op2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XBP5 outp op2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ rises within 0.1 ns into the wire and two latches
XBN6 outn on2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XBP6 outn on2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ rises within 0.1 ns into the wire and two latches
.ends comparator
