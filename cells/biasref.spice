* Bias reference
* loop_out drives the follower gate through loop_in; the parent ties them.
.subckt biasref pref loop_out loop_in vdd vss

* reference, the gate-source voltage of Nvgs across the poly resistor
XMPref pref pref vdd vdd sg13_lv_pmos w=53u l=1u ng=106 as=18.02p ad=18.02p ps=106.7u pd=106.7u $ 106 fingers of the trim DAC unit width
XMNfollow pref loop_in vgs vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide for a low gate-source voltage at 1.08 V
XMNvgs loop_out vgs vss vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ its gate-source voltage sets the reference
XMPvgs loop_out pref vdd vdd sg13_lv_pmos w=13u l=1u ng=26 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ a quarter of the reference current keeps the loop cheap
XRref0 vgs rref1 vss rppd w=0.5u l=200u $ rppd for its 10 % corner spread and low temperature coefficient
XRref1 rref1 rref2 vss rppd w=0.5u l=200u
XRref2 rref2 rref3 vss rppd w=0.5u l=200u
XRref3 rref3 vss vss rppd w=0.5u l=200u

* start-up, pulls pref down until the loop carries current
* Pstart takes its gate from loop_out, which the zero-current state holds low,
* so it is strongly on only while the loop is dead.
XMPstart start loop_out vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel, bleeds 22 nA at typ once the loop runs
XMNsense start vgs vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong enough to hold start low once vgs is up
XMNkick pref start vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small, leaks well under 1 nA when off
.ends biasref
