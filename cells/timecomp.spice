* Strobed latches for the comparator outputs
.subckt timecomp outp outn strobe tcp tcn vdd vss
Xp outp strobe tcp vdd vss timecomp_latch
Xn outn strobe tcn vdd vss timecomp_latch
.ends timecomp

* one channel: sense latch reset while strobe is low, then a NAND hold latch
.subckt timecomp_latch d strobe q vdd vss

* complementary input
XIN db d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum, light load on outp
XIP db d vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* sense latch
XMT tail strobe vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ with the wide latch, resolves within 1 ns at slow_hot
XM1 ds d tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM2 dr db tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM7 ds vdd dr vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ always on: once d has switched, the side whose input is off still reaches the tail and the latch regenerates; without it a read 1.5 ps from the aperture stuck half-way for 4.9 ns (latch alone, slow_hot), with it 1.0 ns
XM3 sb rb ds vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ wide against the hold latch's gates, for a short tau
XM4 rb sb dr vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XM5 sb rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM6 rb sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XR1 sb strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XR2 rb strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* hold latch, q = nand(sb, qb), qb = nand(rb, q, strobe)
* strobe low clears q, so a sense latch that is still unresolved when ck_int
* captures reads 0 and never the previous period's digit
XA1 q sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ drives the logic's input and 8 fF of wire
XA2 q qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XA3 q sb na vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XA4 na qb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XB1 qb rb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XB2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XB5 qb strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ clear
XB3 qb rb nb vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ three in series, wider
XB4 nb q nc vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XB6 nc strobe vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends timecomp_latch
