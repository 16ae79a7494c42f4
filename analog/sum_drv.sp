*------------------------------------------------------------------------------
* sum_drv.sp  FVF summing stage, replica and Ib
*------------------------------------------------------------------------------
.subckt sum_drv vin vss eo_s pg vout bias en_h cal_h

* Mc, isolated p-well with body on source (VOUT)
* 2 mm at 0.5 um keeps Mc in weak to moderate inversion up to 0.5 mA
xmc0 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc1 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc2 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc3 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc4 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc5 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc6 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc7 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc8 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20
xmc9 nc eo_s vout vout sg13_hv_nmos w=200u l=0.5u ng=20

* cascode, isolated, body on its own source
xmk0 pg vcasc nc nc sg13_hv_nmos w=200u l=0.5u ng=20
xmk1 pg vcasc nc nc sg13_hv_nmos w=200u l=0.5u ng=20
xmk2 pg vcasc nc nc sg13_hv_nmos w=200u l=0.5u ng=20
xmk3 pg vcasc nc nc sg13_hv_nmos w=200u l=0.5u ng=20
xmk4 pg vcasc nc nc sg13_hv_nmos w=200u l=0.5u ng=20

* cascode bias: VOUT + 0.2 V + VGS of a 1:100 replica
* The 0.2 V across rk sets Mc's drain-source voltage. It follows VOUT,
* so the cascode also works while VOUT ramps from zero.
xmkb vcasc vcasc nk nk sg13_hv_nmos w=10u l=0.5u ng=1
xrk  nk vout vss rppd w=0.5u l=192u

* cascode gate bypass to VOUT, 4 pF in four 26 um units
* The cascode's gate-drain capacitance couples PG's ripple, about the
* whole of VIN's, into vcasc. The bypass holds vcasc to VOUT.
xckb0 vcasc vout cap_cmim w=26u l=26u
xckb1 vcasc vout cap_cmim w=26u l=26u
xckb2 vcasc vout cap_cmim w=26u l=26u
xckb3 vcasc vout cap_cmim w=26u l=26u

* replica diode, one pass slice (N = 10)
xmr pg pg vin vin sg13_hv_pmos w=120u l=0.5u ng=12

* bias mirrors, 5 uA in
xmnd  bias bias vss vss sg13_hv_nmos w=10u l=2u ng=2
xmnp  pd   bias vss vss sg13_hv_nmos w=10u l=2u ng=2
xmpd  pd   pd   vin vin sg13_hv_pmos w=4u  l=2u ng=1

* Ib into PG and the equal bleed from VOUT, 90 uA
* Mc carries about Ib at the light end of a load step, and at 105 C it
* needs 90 uA for the gm that keeps the 0.5 to 5 mA undershoot in limit.
xmib0 pg pd vin vin sg13_hv_pmos w=20u l=2u ng=5
xmib1 pg pd vin vin sg13_hv_pmos w=20u l=2u ng=5
xmib2 pg pd vin vin sg13_hv_pmos w=20u l=2u ng=5
xmib3 pg pd vin vin sg13_hv_pmos w=12u l=2u ng=3     ; 15 uA
xmbl0 vout bias vss vss sg13_hv_nmos w=50u l=2u ng=10
xmbl1 vout bias vss vss sg13_hv_nmos w=50u l=2u ng=10
xmbl2 vout bias vss vss sg13_hv_nmos w=50u l=2u ng=10
xmbl3 vout bias vss vss sg13_hv_nmos w=30u l=2u ng=6     ; 15 uA

* cascode bias current 2 uA, park current 0.5 uA
xmik vcasc pd vin vin sg13_hv_pmos w=1.6u l=2u ng=1
xmip vpark pd vin vin sg13_hv_pmos w=0.4u l=2u ng=1

* eo_s park near Mc's threshold during calibration
* The park diode is Mc scaled 1:100 at 0.5 uA, so Mc carries about Ib
* with VOUT near zero and the pass device held off.
xmpk  vpark vpark vss vss sg13_hv_nmos w=20u l=0.5u ng=2
xswpk eo_s  cal_h vpark vss sg13_hv_nmos w=4u l=0.6u ng=1

* eo_s clamp to VOUT
* Diode-connected 1:4000 copy of Mc from eo_s to VOUT, body on VSS. With
* VOUT near zero it has Mc's threshold, so the EA cannot wind eo_s up
* under a short and the pass current stays near 38 to 48 mA. At 1.2 V
* its body effect keeps it off (0.5 nA or less in regulation).
xmcl eo_s eo_s vout vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* compensation, 10 pF in nine 27.3 um units
xcc0 eo_s vss cap_cmim w=27.3u l=27.3u
xcc1 eo_s vss cap_cmim w=27.3u l=27.3u
xcc2 eo_s vss cap_cmim w=27.3u l=27.3u
xcc3 eo_s vss cap_cmim w=27.3u l=27.3u
xcc4 eo_s vss cap_cmim w=27.3u l=27.3u
xcc5 eo_s vss cap_cmim w=27.3u l=27.3u
xcc6 eo_s vss cap_cmim w=27.3u l=27.3u
xcc7 eo_s vss cap_cmim w=27.3u l=27.3u
xcc8 eo_s vss cap_cmim w=27.3u l=27.3u

* PG hold-off to VIN, only while CAL_H and EN_H
* A resistor pull-up keeps the hold-off gate at VIN in both lasting
* states; it draws current only during calibration. The cascode's gate
* on xa, one diode below VIN, keeps xnh1's drain under 3.3 V above its
* gate when cal_h is low, with or without VAON.
xmho pg  hg   vin vin sg13_hv_pmos w=10u l=0.5u ng=1
xrho vin hg   vss rppd w=0.5u l=385u
xnhc hg  xa    hk vss sg13_hv_nmos w=2u l=0.6u ng=1
xnh1 hk  cal_h nh vss sg13_hv_nmos w=2u l=0.6u ng=1
xnh2 nh  en_h vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* eo_s pull-down while EN_H is low
* Three long PMOS diodes pull xen up to about VIN - 1.2 V, so the pull-down
* gate never holds more than 3.3 V and needs no supply from VAON.
xmx1 xa  xa  vin vin sg13_hv_pmos w=0.5u l=20u ng=1
xmx2 xb  xb  xa  xa  sg13_hv_pmos w=0.5u l=20u ng=1
xmx3 xen xen xb  xb  sg13_hv_pmos w=0.5u l=20u ng=1
xmxn xen en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmpo eo_s xen vss vss sg13_hv_nmos w=2u l=1u ng=1

* pd sink while EN_H is low
* With the bias off pd leaks up to 0.2 V below VIN while vpark, bias and
* vcasc sit near VSS, which put 3.3 to 3.4 V on the mirror and the
* cascode at VIN 3.6 V. A weak sink from xen opens the mirror a little,
* and xmik's share lifts vcasc and with it the cascode's gate.
xmps pd xen vss vss sg13_hv_nmos w=0.5u l=20u ng=1
.ends sum_drv
