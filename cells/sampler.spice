* Bottom-plate input sampler

.subckt sampler vinp vinn smp vtop top_p top_n drv_en
+ bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd vdd vss

* buffer smp
XI1N smpb smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P smpb smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N smpd smpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2P smpd smpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive the top-plate switches
* The top plates open three inverter delays after smp falls, about 1 ns ahead of the bottom plates.
XI3N topg smpd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3P topg smpd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* delay smp for the bottom plates
* Long-channel inverters set the top-to-bottom non-overlap.
XD1N dl1 smpd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD1P dl1 smpd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD2N dl2 dl1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2P dl2 dl1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD3N dl3 dl2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3P dl3 dl2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD4N dl4 dl3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD4P dl4 dl3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* gate the bottom plates with smp and not drv_en
* gateb = nand(dl4, enc) with enc = not drv_en, so the gates close only after drv_en has fallen.
XG1NA gateb dl4 gx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1NB gx enc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1PA gateb dl4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1PB gateb enc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the transmission-gate gates
* Sized for about 260 fF on each of gaten and gatep.
XG2N gaten gateb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG2P gaten gateb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XG3N gatep gaten vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG3P gatep gaten vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* raise drv_en once both gates are open
* enx = nor(smpd, gaten, gpi) with gpi = not gatep, so it waits for the slower gate.
XE0N gpi gatep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE0P gpi gatep vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE1NA enx smpd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE1NB enx gaten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE1NC enx gpi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE1PA ex1 smpd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XE1PB ex2 gaten ex1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XE1PC enx gpi ex2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XE2N enb enx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE2P enb enx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE3N drv_en enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XE3P drv_en enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XE4N enc drv_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE4P enc drv_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch the top plates to vtop
* vtop is VCM, so a full-scale residue keeps both plates inside the rails. A
* plate above VDD would turn the PMOS back on through its gate at VDD.
XTPP top_p topg vtop vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ with the NMOS, about 500 ohm at slow_cold mid-rail
XTPN top_p smpd vtop vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ both devices are near threshold at slow_cold, and the array current through them sets HD3
XTNP top_n topg vtop vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XTNN top_n smpd vtop vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* track vinp on the P-side bottom plates
* Each device is 0.5u per unit capacitor, about 100 ohm for the whole array at slow_cold mid-rail.
* The width is set by tracking HD3 at slow_cold rather than by the 300 ohm limit.
XP1N vinp gaten bpp1 vss sg13_lv_nmos w=128u l=0.13u ng=26 as=43.52p ad=43.52p ps=256.68u pd=256.68u
XP1P vinp gatep bpp1 vdd sg13_lv_pmos w=128u l=0.13u ng=26 as=43.52p ad=43.52p ps=256.68u pd=256.68u
XP2N vinp gaten bpp2 vss sg13_lv_nmos w=64u l=0.13u ng=13 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XP2P vinp gatep bpp2 vdd sg13_lv_pmos w=64u l=0.13u ng=13 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XP3N vinp gaten bpp3 vss sg13_lv_nmos w=32u l=0.13u ng=6 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XP3P vinp gatep bpp3 vdd sg13_lv_pmos w=32u l=0.13u ng=6 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XP4N vinp gaten bpp4 vss sg13_lv_nmos w=16u l=0.13u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XP4P vinp gatep bpp4 vdd sg13_lv_pmos w=16u l=0.13u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XP5N vinp gaten bpp5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP5P vinp gatep bpp5 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP6N vinp gaten bpp6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP6P vinp gatep bpp6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP7N vinp gaten bpp7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP7P vinp gatep bpp7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP8N vinp gaten bpp8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP8P vinp gatep bpp8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP9N vinp gaten bpp9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP9P vinp gatep bpp9 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDN vinp gaten bppd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDP vinp gatep bppd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* track vinn on the N-side bottom plates
XN1N vinn gaten bpn1 vss sg13_lv_nmos w=128u l=0.13u ng=26 as=43.52p ad=43.52p ps=256.68u pd=256.68u
XN1P vinn gatep bpn1 vdd sg13_lv_pmos w=128u l=0.13u ng=26 as=43.52p ad=43.52p ps=256.68u pd=256.68u
XN2N vinn gaten bpn2 vss sg13_lv_nmos w=64u l=0.13u ng=13 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XN2P vinn gatep bpn2 vdd sg13_lv_pmos w=64u l=0.13u ng=13 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XN3N vinn gaten bpn3 vss sg13_lv_nmos w=32u l=0.13u ng=6 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN3P vinn gatep bpn3 vdd sg13_lv_pmos w=32u l=0.13u ng=6 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XN4N vinn gaten bpn4 vss sg13_lv_nmos w=16u l=0.13u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XN4P vinn gatep bpn4 vdd sg13_lv_pmos w=16u l=0.13u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XN5N vinn gaten bpn5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN5P vinn gatep bpn5 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN6N vinn gaten bpn6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN6P vinn gatep bpn6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN7N vinn gaten bpn7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7P vinn gatep bpn7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN8N vinn gaten bpn8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN8P vinn gatep bpn8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN9N vinn gaten bpn9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN9P vinn gatep bpn9 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNDN vinn gaten bpnd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNDP vinn gatep bpnd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sampler
