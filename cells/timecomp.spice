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
XMT tail strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ full-swing inputs, small is enough
XM1 ds d tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM2 dr db tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM3 sb rb ds vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM4 rb sb dr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM5 sb rb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum, keeps switching energy low
XM6 rb sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XR1 sb strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XR2 rb strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* hold latch, q = nand(sb, qb)
XA1 q sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XA2 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XA3 q sb na vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XA4 na qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XB1 qb rb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XB2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XB3 qb rb nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XB4 nb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends timecomp_latch
