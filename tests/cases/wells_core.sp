* wells_core.sp  a level above blk, with the port well's junction
.subckt ldo_core vin vss a vout
xb vin vss a vout blk
xo vin vss b other
xmcwell vout vin vss isolbox w=10u l=20u aw=150p pw=50u
+       ab=200p pb=60u
.ends ldo_core
