* merge case, extracted form
.subckt core a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u pre_layout=0
X4 b g vdd vdd sg13_lv_pmos ad=0.5p pd=1u as=0.5p ps=1u w=0.5u l=1u pre_layout=0 trise=2
X5 b g vdd vdd sg13_lv_pmos ad=0.5p pd=1u as=0.5p ps=1u w=0.5u l=1u pre_layout=1
X6 vdd vdd vdd vdd sg13_lv_pmos ad=0.5p pd=1u as=9p ps=9u w=0.5u l=1u pre_layout=0
C0 a vss 2f
.ends core
