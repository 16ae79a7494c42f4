* ------------------------------------------------------------------
* ls_down.sp  VIN-domain level to VAON logic
* ------------------------------------------------------------------
.subckt ls_down vin vaon vss in_h out

* ------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------
* Both devices are hv and powered from VAON. A high in_h sits above
* VAON, so the PMOS is off and no static current flows in either state.
* Rated lengths, because in_h reaches VIN while CAL is high.
xmip  inb       in_h      vaon      vaon      sg13_hv_pmos w=2u   l=0.5u ng=1
xmin  inb       in_h      vss       vss       sg13_hv_nmos w=1u   l=0.6u ng=1

* VAON ramping
* The hv pull-up conducts only once VAON passes its threshold, about
* 0.7 V at ss and -40 C, while the lv output stage switches from about
* 0.4 V. Without this coupling inb lagged a 2 us VAON ramp and out rose to
* 0.43 V, a high BIAS_OK before the bias had started. About 96 fF against
* inb's 20 fF keeps inb within a fifth of VAON however fast VAON rises.
xcup  vaon      inb                           cap_cmim     w=8u   l=8u

* VIN absent
* Holds inb at VAON when VIN is down, so out stays low even if the
* undriven in_h drifts a little. Its gate sits at about 0.75 VIN on a
* diode stack rather than on VIN, which would hold 3.6 V gate to source
* with VAON absent. At VIN 2.7 V the gate is still above VAON.
xmvp  inb       vsense    vaon      vaon      sg13_hv_pmos w=2u   l=0.5u ng=1
xmsp  vsense    vsense    vin       vin       sg13_hv_pmos w=0.5u l=20u  ng=1     ; tens of nA
xms3  vsense    vsense    vs2       vss       sg13_hv_nmos w=0.5u l=20u  ng=1
xms2  vs2       vs2       vs1       vss       sg13_hv_nmos w=0.5u l=20u  ng=1
xms1  vs1       vs1       vss       vss       sg13_hv_nmos w=0.5u l=20u  ng=1

* ------------------------------------------------------------------
* Output
* ------------------------------------------------------------------
xmop  out       inb       vaon      vaon      sg13_lv_pmos w=0.6u l=0.13u ng=1
xmon  out       inb       vss       vss       sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
* Estimates at 0.075 fF/um of Metal2, remove once drawn
xwinb inb       vss       cparasitic   c=0.75f                                  ; 10 um
xwvs  vsense    vss       cparasitic   c=1.5f                                   ; 20 um

.ends ls_down
