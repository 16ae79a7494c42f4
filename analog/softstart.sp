*------------------------------------------------------------------------------
* softstart.sp  soft-start ramp for the EA's second reference
*------------------------------------------------------------------------------
* The bias block's 1 uA output drives ss directly; 1 uA into 8.4 pF
* ramps 0 to 0.6 V in 5 us.
.subckt softstart vin vss cal_h cal_hb ssrel_hb ss

* ramp capacitor
xcss ss vss cap_cmim w=75u l=75u

* park high while calibrating
* A follower from VIN puts ss near cal_h - 0.8 V, well above the pair's
* common source, so the VREF device alone sets the input while the
* offset is read. Its cascode, gate on VIN, holds the follower's drain
* a threshold below VIN, so the follower's gate on cal_h at 0 never sees
* more than 3.3 V to its drain after calibration or without VAON.
xmpc vin vin   npk vss sg13_hv_nmos w=2u l=0.6u ng=1
xmpk npk cal_h ss  vss sg13_hv_nmos w=2u l=0.6u ng=1

* end-of-ramp clamp, about 2.7 V at 1 uA
* Gives ss a DC level once the ramp is done (the operating point would
* not converge without it), far above the pair's common source (about
* 1.3 V) so the soft-start device leaks nothing into fold_b. Below 2.8 V
* of VIN the bias output's compliance limits ss first.
xmc1 ss  ss  nc1 vss sg13_hv_nmos w=2u l=2u ng=1
xmc2 nc1 nc1 nc2 vss sg13_hv_nmos w=2u l=2u ng=1
xmc3 nc2 nc2 vss vss sg13_hv_nmos w=2u l=2u ng=1

* hold at zero after calibration until SSREL
xmh1 ss  cal_hb   nh  vss sg13_hv_nmos w=2u l=0.6u ng=1
xmh2 nh  ssrel_hb vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* wire load estimate, Metal2 at 0.075 fF/um, remove once drawn
xwss ss vss cparasitic c=4.5f                            ; 60 um
.ends softstart
