* ------------------------------------------------------------------
* ls_up.sp  VAON to clamped VIN level shifter
* ------------------------------------------------------------------
.subckt ls_up vin vaon vss in out_h outb_h

* ------------------------------------------------------------------
* Clamped supply
* ------------------------------------------------------------------
* The reference current needs VAON. vg sits on four diodes, or near
* VIN at low supply, and vcl follows one threshold below it.
* Without VAON pm rests near VIN while vaon and vg are at VSS, so the
* reference and its mirror output each have a cascode. The NMOS's gate is
* on VIN. The PMOS's gate is on vg1, one diode above VSS, which keeps it
* under 3.3 V in regulation, and without VAON its source then rests a
* threshold above VSS.
xmref nr        vaon      vss       vss       sg13_hv_nmos w=0.5u l=100u ng=1     ; tens of nA from VAON
xmcr  pm        vin       nr        vss       sg13_hv_nmos w=1u   l=0.6u ng=1
xmpm  pm        pm        vin       vin       sg13_hv_pmos w=1u   l=2u   ng=1
xmpg  np        pm        vin       vin       sg13_hv_pmos w=1u   l=2u   ng=1
xmcp  vg        vg1       np        vin       sg13_hv_pmos w=1u   l=0.5u ng=1

* gate clamp
xmd4  vg        vg        vg3       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmd3  vg3       vg3       vg2       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmd2  vg2       vg2       vg1       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmd1  vg1       vg1       vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1

* follower and bleed
* The cascode shares the follower's well. With VAON absent its body is
* at VSS and its threshold high, so the follower's drain rests about a
* volt below VIN. With VAON present its body is on vcl and it costs
* little headroom.
xmcf  vin       vin       nf        vcl       sg13_hv_nmos w=10u  l=0.6u ng=1     ; isolated p-well, body on vcl
xmfol nf        vg        vcl       vcl       sg13_hv_nmos w=10u  l=0.6u ng=1     ; isolated p-well, body on vcl
xmbl  vcl       vaon      vss       vss       sg13_hv_nmos w=0.5u l=100u ng=1

* ------------------------------------------------------------------
* VAON absent
* ------------------------------------------------------------------
* Without VAON, nv rises to a two-diode clamp and holds vg and vcl at
* VSS, so both outputs are low whatever VIN does. With VAON present
* the reference device holds nv low and only the pull-up current flows.
xmnd  nd        nd        vin       vin       sg13_hv_pmos w=0.5u l=2u   ng=1
xmnpu nv        vss       nd        vin       sg13_hv_pmos w=0.5u l=100u ng=1     ; tens of nA, one diode below VIN keeps VSG under 3 V
xmnc2 nv        nv        nc1       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmnc1 nc1       nc1       vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmnv  nv        vaon      vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmkg  vg        nv        vss       vss       sg13_hv_nmos w=1u   l=0.6u ng=1
xmkc  vcl       nv        vss       vss       sg13_hv_nmos w=1u   l=0.6u ng=1

xcvcl vcl       vss                           cap_cmim     w=10u  l=10u           ; supplies the output edge

* ------------------------------------------------------------------
* Input
* ------------------------------------------------------------------
xmip  inb       in        vaon      vaon      sg13_lv_pmos w=0.3u l=0.13u ng=1
xmin  inb       in        vss       vss       sg13_lv_nmos w=0.15u l=0.13u ng=1

* lv pull-downs under hv cascodes held at VAON
xmi1  a1        in        vss       vss       sg13_lv_nmos w=1u   l=0.13u ng=1
xmc1  x1        vaon      a1        vss       sg13_hv_nmos w=2u   l=0.6u ng=1
xmi2  a2        inb       vss       vss       sg13_lv_nmos w=1u   l=0.13u ng=1
xmc2  x2        vaon      a2        vss       sg13_hv_nmos w=2u   l=0.6u ng=1

* ------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------
xml1  x1        x2        vcl       vcl       sg13_hv_pmos w=0.5u l=4u   ng=1     ; weak, the cascoded pull-down wins at VAON 1.08 V
xml2  x2        x1        vcl       vcl       sg13_hv_pmos w=0.5u l=4u   ng=1

* ------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------
xmop  out_h     x1        vcl       vcl       sg13_hv_pmos w=2u   l=0.5u ng=1     ; 100 fF in under 20 ns
xmon  out_h     x1        vss       vss       sg13_hv_nmos w=1u   l=0.6u ng=1
xmobp outb_h    x2        vcl       vcl       sg13_hv_pmos w=2u   l=0.5u ng=1
xmobn outb_h    x2        vss       vss       sg13_hv_nmos w=1u   l=0.6u ng=1

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
* Estimates at 0.075 fF/um of Metal2, remove once drawn
xwvcl vcl       vss       cparasitic   c=4.5f                                   ; 60 um
xwvg  vg        vss       cparasitic   c=2.3f                                   ; 30 um
xwpm  pm        vss       cparasitic   c=1.5f                                   ; 20 um
xwnv  nv        vss       cparasitic   c=2.3f                                   ; 30 um
xwinb inb       vss       cparasitic   c=0.75f                                  ; 10 um
xwx1  x1        vss       cparasitic   c=1.5f                                   ; 20 um
xwx2  x2        vss       cparasitic   c=1.5f                                   ; 20 um

.ends ls_up
