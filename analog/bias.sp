* ------------------------------------------------------------------
* bias.sp  constant-gm bias reference with start-up
* ------------------------------------------------------------------
.subckt bias vin vss en_h ib_ea ib_dac ib_ffa ib_sum ib_ss bias_ok_h

* ------------------------------------------------------------------
* Enable complement
* ------------------------------------------------------------------
* vhi at 0.7 VIN keeps en_b under 3.3 V at VIN 3.6 V with no PMOS gate
* tied to VSS. A resistor divider is used because a diode chain carries only
* pA when cold, which leaves its nodes to leakage.
xrh1  vin       vh1       vss                 rhigh        w=0.5u l=400u   ; 1.1 MOhm a segment, 0.3 uA at 3.3 V
xrh2  vh1       vh2       vss                 rhigh        w=0.5u l=400u
xrh3  vh2       vhi       vss                 rhigh        w=0.5u l=400u
xrl1  vhi       vl1       vss                 rhigh        w=0.5u l=400u
xrl2  vl1       vl2       vss                 rhigh        w=0.5u l=400u
xrl3  vl2       vl3       vss                 rhigh        w=0.5u l=400u
xrl4  vl3       vl4       vss                 rhigh        w=0.5u l=400u
xrl5  vl4       vl5       vss                 rhigh        w=0.5u l=400u
xrl6  vl5       vl6       vss                 rhigh        w=0.5u l=400u
xrl7  vl6       vl7       vss                 rhigh        w=0.5u l=200u
xrl8  vl7       vss       vss                 rhigh        w=0.5u l=200u
* holds vhi while en_b charges
xcvhi vhi       vss                           cap_cmim     w=12u  l=12u

xmpeb en_b      en_h      vhi       vhi       sg13_hv_pmos w=1u   l=1u   ng=1
xmneb en_b      en_h      vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1

* ------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------
* one switch under both branches, so its drop cancels in I*R
* With EN low pb leaks up to only 0.25 V below VIN. nb and st then rest
* on vl6 (0.1 VIN) and vr on vl7 (0.05 VIN) instead of VSS, which keeps
* the devices between them and pb under 3.3 V at VIN 3.6 V. vr gates the
* start-up pull-down, and on vl6 it ended the injection early and nearly
* doubled the start time.
xmp1  nb        pb        vin       vin       sg13_hv_pmos w=4u   l=4u   ng=2
xmp2  pb        pb        vin       vin       sg13_hv_pmos w=4u   l=4u   ng=2
xmn1  nb        nb        src       vss       sg13_hv_nmos w=4u   l=2u   ng=1
xmn2  pb        nb        res       vss       sg13_hv_nmos w=32u  l=2u   ng=8     ; K = 8
xr1   res       rm        vss                 rppd         w=1u   l=128u          ; sets 2 uA a branch
xmr   rm        vr        src       vss       sg13_hv_nmos w=0.65u l=2.5u ng=1     ; triode, cancels the PTAT slope
xmsw  src       en_h      vss       vss       sg13_hv_nmos w=8u   l=0.6u ng=2
xmnr  nb        en_b      vl6       vss       sg13_hv_nmos w=1u   l=1u   ng=1

* triode gate, two diodes above VSS
* The diodes are long, so their overdrive rises with temperature and offsets
* part of the threshold's fall. Two of them then give xmr the slope that three
* short ones gave, and leave xmvr in saturation at VIN 2.7 V and -40 C.
xmvr  vr        pb        vin       vin       sg13_hv_pmos w=1u   l=4u   ng=1
xdv2  vr        vr        vr1       vss       sg13_hv_nmos w=0.5u l=5u   ng=1
xdv1  vr1       vr1       vss       vss       sg13_hv_nmos w=0.5u l=5u   ng=1
xdvr  vr        en_b      vl7       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xdvr1 vr1       en_b      vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* Weak pull-up from en_h, gate on nb so it weakens once the core runs.
* A PMOS from VIN with its gate low would hold VIN gate to source.
xmsu  st        nb        en_h      en_h      sg13_hv_pmos w=0.5u l=100u ng=1     ; 0.1 to 0.2 uA from en_h
xmsd  st        vr        vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmsr  st        en_b      vl6       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xmsi  pb        st        nb        vss       sg13_hv_nmos w=0.5u l=2u   ng=1     ; small, limits overshoot

* ------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------
xmcb  pcas      pcas      vin       vin       sg13_hv_pmos w=1u   l=8u   ng=1     ; weak, leaves 0.3 V on the mirrors
xncb  pcas      nb        src       vss       sg13_hv_nmos w=1u   l=2u   ng=1

* ------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------
xmoa  da        pb        vin       vin       sg13_hv_pmos w=10u  l=4u   ng=5
xmca  ib_ea     pcas      da        vin       sg13_hv_pmos w=10u  l=1u   ng=5
xmod  dd        pb        vin       vin       sg13_hv_pmos w=10u  l=4u   ng=5
xmcd  ib_dac    pcas      dd        vin       sg13_hv_pmos w=10u  l=1u   ng=5
xmof  df        pb        vin       vin       sg13_hv_pmos w=10u  l=4u   ng=5
xmcf  ib_ffa    pcas      df        vin       sg13_hv_pmos w=10u  l=1u   ng=5
xmos  ds        pb        vin       vin       sg13_hv_pmos w=10u  l=4u   ng=5
xmcs  ib_sum    pcas      ds        vin       sg13_hv_pmos w=10u  l=1u   ng=5
xmot  dt        pb        vin       vin       sg13_hv_pmos w=2u   l=4u   ng=1
xmct  ib_ss     pcas      dt        vin       sg13_hv_pmos w=2u   l=1u   ng=1

* ------------------------------------------------------------------
* Bias good
* ------------------------------------------------------------------
* delay and supply check
xmk1  ka        pb        vin       vin       sg13_hv_pmos w=1u   l=4u   ng=1
xmkd  ka        ck        ck        vin       sg13_hv_pmos w=0.5u l=20u  ng=1     ; trip near VIN 2.4 V
xnk1  ck        nb        src       vss       sg13_hv_nmos w=1u   l=4u   ng=1
xnkr  ck        en_b      vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xcck  ck        vss                           cap_cmim     w=14u  l=14u           ; about 1 us delay

* inverter, clamped by en_h
* The inverter and the output have cascodes on pcas like the outputs
* above, because with EN low ya and oa are held only by leakage and can
* rest at VSS, which put 3.3 V on a mirror device at ff_3v6_105C.
xmy1  yd        pb        vin       vin       sg13_hv_pmos w=1u   l=4u   ng=1
xmyc  ya        pcas      yd        vin       sg13_hv_pmos w=1u   l=1u   ng=1
xny2  ya        en_h      yb        vss       sg13_hv_nmos w=1u   l=1u   ng=1
xny3  yb        ck        vss       vss       sg13_hv_nmos w=0.5u l=3u   ng=1

* output, clamped by en_h
xmo1  od        pb        vin       vin       sg13_hv_pmos w=1u   l=4u   ng=1
xmoc  oa        pcas      od        vin       sg13_hv_pmos w=1u   l=1u   ng=1
xno2  oa        en_h      bias_ok_h vss       sg13_hv_nmos w=1u   l=1u   ng=1
xno3  bias_ok_h yb        vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1
xno4  bias_ok_h en_b      vss       vss       sg13_hv_nmos w=1u   l=1u   ng=1

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
* Estimates at 0.075 fF/um of Metal2, remove once drawn
xwpb  pb        vss       cparasitic   c=11f                                    ; 150 um
xwpc  pcas      vss       cparasitic   c=9f                                     ; 120 um
xwnb  nb        vss       cparasitic   c=4.5f                                   ; 60 um
xweb  en_b      vss       cparasitic   c=7.5f                                   ; 100 um
xwvr  vr        vss       cparasitic   c=2.3f                                   ; 30 um
xwsrc src       vss       cparasitic   c=2.3f                                   ; 30 um
xwres res       vss       cparasitic   c=1.5f                                   ; 20 um
xwck  ck        vss       cparasitic   c=1.5f                                   ; 20 um
xwvl6 vl6       vss       cparasitic   c=4.5f                                   ; 60 um
xwvl7 vl7       vss       cparasitic   c=2.3f                                   ; 30 um
xwoa  oa        vss       cparasitic   c=1.5f                                   ; 20 um
xwya  ya        vss       cparasitic   c=1.5f                                   ; 20 um

.ends bias
