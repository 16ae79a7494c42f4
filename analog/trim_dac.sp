*------------------------------------------------------------------------------
* trim_dac.sp  5-bit current steering trim in the EA folds
*------------------------------------------------------------------------------
* The unit current is V_BE/R from a pnp and an rppd of the bias resistor's
* kind. The pair's gm falls about as V_BE does with temperature, so one code
* stays near 0.82 mV at the EA input from -40 to 105 C. Code c puts c units
* on fold_a and 31 - c on fold_b. One more unit goes to fold_b while
* calibrating, half a code, so that the search ends within half a code of
* the null.
.subckt trim_dac vin vaon vss fold_a fold_b bias cal_h trim4 trim3 trim2 trim1 trim0

* V_BE at 5 uA
* ib_dac runs through the level shift xma into the pnp bank. Area sets the
* current density, and with it the slope of V_BE that matches the pair's gm.
xma   bias bias  ve    vss sg13_hv_nmos w=20u l=2u ng=4
xq0   vss  vss   ve        pnpMPA       a=20p p=18u
xq1   vss  vss   ve        pnpMPA       a=20p p=18u
xq2   vss  vss   ve        pnpMPA       a=20p p=18u
xq3   vss  vss   ve        pnpMPA       a=20p p=18u
xq4   vss  vss   ve        pnpMPA       a=20p p=18u
xq5   vss  vss   ve        pnpMPA       a=20p p=18u
xq6   vss  vss   ve        pnpMPA       a=20p p=18u
xq7   vss  vss   ve        pnpMPA       a=20p p=18u

* V_BE across rppd, 1 uA
* xmb runs at xma's current density, so its V_GS cancels xma's.
xmb   pd   bias  vr    vss sg13_hv_nmos w=4u  l=2u ng=1
xr0   vr   r1    vss       rppd         w=0.5u l=325u
xr1   r1   r2    vss       rppd         w=0.5u l=325u
xr2   r2   r3    vss       rppd         w=0.5u l=325u
xr3   r3   vss   vss       rppd         w=0.5u l=325u

* PMOS mirror, 2:1 into the unit reference
xmpd  pd   pd    vin   vin sg13_hv_pmos w=4u  l=8u ng=1
xmpm  nd   pd    vin   vin sg13_hv_pmos w=2u  l=8u ng=1

* reference diode, 30 units wide
* Its fingers are as narrow as a unit. With 5 um fingers the ratio to the
* units drifted by a quarter from -40 to 105 C.
xmd   nd   nd    vss   vss sg13_hv_nmos w=15u l=13u ng=30

* complements for the steering pairs
xi0p t0n trim0 vaon vaon sg13_lv_pmos w=0.5u l=0.13u
xi0n t0n trim0 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xi1p t1n trim1 vaon vaon sg13_lv_pmos w=0.5u l=0.13u
xi1n t1n trim1 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xi2p t2n trim2 vaon vaon sg13_lv_pmos w=0.5u l=0.13u
xi2n t2n trim2 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xi3p t3n trim3 vaon vaon sg13_lv_pmos w=0.5u l=0.13u
xi3n t3n trim3 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xi4p t4n trim4 vaon vaon sg13_lv_pmos w=0.5u l=0.13u
xi4n t4n trim4 vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* bit 0, one unit
xu0_0 d0 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xs0a fold_a trim0 d0 vss sg13_lv_nmos w=0.5u l=0.13u
xs0b fold_b t0n   d0 vss sg13_lv_nmos w=0.5u l=0.13u

* bit 1, two units
xu1_0 d1 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu1_1 d1 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xs1a fold_a trim1 d1 vss sg13_lv_nmos w=0.5u l=0.13u
xs1b fold_b t1n   d1 vss sg13_lv_nmos w=0.5u l=0.13u

* bit 2, four units
xu2_0 d2 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu2_1 d2 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu2_2 d2 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu2_3 d2 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xs2a fold_a trim2 d2 vss sg13_lv_nmos w=0.5u l=0.13u
xs2b fold_b t2n   d2 vss sg13_lv_nmos w=0.5u l=0.13u

* bit 3, eight units
xu3_0 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu3_1 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu3_2 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu3_3 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu3_4 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu3_5 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu3_6 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu3_7 d3 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xs3a fold_a trim3 d3 vss sg13_lv_nmos w=0.5u l=0.13u
xs3b fold_b t3n   d3 vss sg13_lv_nmos w=0.5u l=0.13u

* bit 4, sixteen units
xu4_0  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_1  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_2  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_3  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_4  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_5  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_6  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_7  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_8  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_9  d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_10 d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_11 d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_12 d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_13 d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_14 d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xu4_15 d4 nd   vss vss sg13_hv_nmos w=0.5u l=13u
xs4a fold_a trim4 d4 vss sg13_lv_nmos w=1u l=0.13u
xs4b fold_b t4n   d4 vss sg13_lv_nmos w=1u l=0.13u

* half-code unit, calibration only
* hv switch because cal_h reaches about 2.9 V.
xuh dh nd   vss vss sg13_hv_nmos w=0.5u l=13u
xsh fold_b cal_h dh vss sg13_hv_nmos w=0.5u l=0.6u
.ends trim_dac
