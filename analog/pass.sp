*------------------------------------------------------------------------------
* pass.sp  PMOS pass device, ten equal slices
*------------------------------------------------------------------------------
* Ten slices of the replica's size, so the 1:10 ratio in sum_drv is exact.
* 1200 um at 0.5 um keeps VSG near 1.05 V at 5 mA in the slow corner, which
* leaves PG about 0.45 V above VOUT for Mc and its cascode at VIN 2.7 V.
.subckt pass vin pg vout
xm0 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm1 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm2 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm3 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm4 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm5 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm6 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm7 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm8 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12
xm9 vout pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12

* wire load estimate, remove once drawn
xwpg pg vin cparasitic c=150f
.ends pass
