* cell, extracted by Magic
.subckt cell a b g h vdd vss
* three fingers of one device, the third listed with drain and source swapped
X0 a g b vss sg13_hv_nmos ad=2p pd=4u as=1p ps=3u w=5u l=1u pre_layout=0
X1 a g b vss sg13_hv_nmos ad=2.5p pd=4.5u as=1.5p ps=3.5u w=5u l=1u pre_layout=0
R0 a vss 1e15
X2 b g a vss sg13_hv_nmos ad=0.5p pd=2u as=0.25p ps=1u w=5u
+ l=1u pre_layout=0
* the same nets with one of them, the length or the model different
X3 a h b vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=1u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=2u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=1u pre_layout=0
X6 a g b vdd sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=1u pre_layout=0
* fingers that give ng count it
X7 vdd h a vdd sg13_hv_pmos ad=3p pd=6u as=3p ps=6u w=8u l=0.5u ng=2 pre_layout=0
X8 vdd h a vdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=0.5u pre_layout=0 ; one finger
X9 h a vdd rppd l=20u w=0.5u
C0 a b 1.5e-15
Cw1 g h 2e-17
.ends cell
