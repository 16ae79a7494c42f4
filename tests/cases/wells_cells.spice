* wells_cells.spice  two blocks for the isolbox tests
.subckt blk sup gnd
+ in out
xm1 nx in out out sg13_hv_nmos w=10u l=1u
xm2 sup nk nx nx sg13_hv_nmos w=10u l=1u
xm3 nb nb nk nk sg13_hv_nmos w=1u l=1u
c1 nx gnd 1f
.ends blk

.subckt other sup gnd nx
r1 sup nx 1k
.ends other
