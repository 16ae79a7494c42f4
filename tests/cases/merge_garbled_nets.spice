* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=1u pre_layout=0
X1 a g vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=1u pre_layout=0
.ends cell
