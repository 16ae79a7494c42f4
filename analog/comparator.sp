* ------------------------------------------------------------------------
* comparator.sp  StrongARM comparator with SR latch, headed supply
* ------------------------------------------------------------------------
.subckt comparator vin vss inp inn clk_h cal_h en_h cal_hb en_hb out_h

* ---------------------------------------------------------------- header
* The gate is held at VIN by 2 MOhm and pulled low only while cal_h and
* en_h are both high, so the header holds zero VGS in every lasting state.
* The pull-down current, about 1.2 uA, is reused as the preamplifier bias.
* ten 385 um segments in series: the operating point of the whole core
* did not converge with one 3850 um body
xrpu0    vin    rp1    vss    rppd w=0.5u l=385u
xrpu1    rp1    rp2    vss    rppd w=0.5u l=385u
xrpu2    rp2    rp3    vss    rppd w=0.5u l=385u
xrpu3    rp3    rp4    vss    rppd w=0.5u l=385u
xrpu4    rp4    rp5    vss    rppd w=0.5u l=385u
xrpu5    rp5    rp6    vss    rppd w=0.5u l=385u
xrpu6    rp6    rp7    vss    rppd w=0.5u l=385u
xrpu7    rp7    rp8    vss    rppd w=0.5u l=385u
xrpu8    rp8    rp9    vss    rppd w=0.5u l=385u
xrpu9    rp9    gate   vss    rppd w=0.5u l=385u
xncc     gate   vin    gc     vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
xncal    gc     cal_h  mid    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
xnen     mid    en_h   bias   vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
xnbias   bias   bias   vss    vss  sg13_hv_nmos w=1u   l=2u   ng=1
xhead    hd     gate   vin    vin  sg13_hv_pmos w=4u   l=0.5u ng=2
xhcas    vdd    sb     hd     vin  sg13_hv_pmos w=4u   l=0.5u ng=2

* ---------------------------------------------------------------- cascode gates
* Outside calibration the header's gate sits at VIN and the headed
* supply at VSS. The cascodes keep the header's drain above sb, a third
* of VIN, and xncal's drain a threshold below VIN, so neither gate holds
* more than 3.3 V to its drain. Three long diodes set sb for about 0.1 uA.
xst1     sa     sa     vin    vin  sg13_hv_pmos w=0.5u l=40u  ng=1
xst2     sb     sb     sa     sa   sg13_hv_pmos w=0.5u l=40u  ng=1
xst3     vss    vss    sb     sb   sg13_hv_pmos w=0.5u l=40u  ng=1

* supply bleed
* Either control low drains the headed supply to about one threshold, so no
* gate inside can hold VIN. The long channels keep the loss small while on.
xbcal    vss    cal_h  vdd    vdd  sg13_hv_pmos w=0.3u l=10u  ng=1
xben     vss    en_h   vdd    vdd  sg13_hv_pmos w=0.3u l=10u  ng=1
* With VAON present the complements pull the headed supply right to VSS,
* so the SR latch has one state outside calibration and the operating
* point of the whole core converges.
xbncal   vdd   cal_hb vss  vss  sg13_hv_nmos w=1u   l=0.6u ng=1
xbnen    vdd   en_hb  vss  vss  sg13_hv_nmos w=1u   l=0.6u ng=1

* ---------------------------------------------------------------- preamplifier
* Unity-gain stage with diode loads. It keeps the latch's kickback off the
* error amplifier nodes, whose capacitances need not match.
xptail   ptail  bias   vss    vss  sg13_hv_nmos w=1u   l=2u   ng=1
xpinp    an     inp    ptail  vss  sg13_hv_nmos w=4u   l=1u   ng=2
xpinn    ap     inn    ptail  vss  sg13_hv_nmos w=4u   l=1u   ng=2
xpldn    an     an     vdd    vdd  sg13_hv_pmos w=1u   l=1u   ng=1
xpldp    ap     ap     vdd    vdd  sg13_hv_pmos w=1u   l=1u   ng=1
* tail to VSS outside calibration, so the preamplifier's nodes are set
* while its supply is off

* ---------------------------------------------------------------- clock
* clk_h reaches only VCL, so the first pull-up is long and weak and stays
* ratioed against its NMOS when VIN is above VCL.
xpck1    clkb   clk_h  vdd    vdd  sg13_hv_pmos w=0.5u l=2u   ng=1
xnck1    clkb   clk_h  vss    vss  sg13_hv_nmos w=1u   l=0.6u ng=1
xpck2    clk    clkb   vdd    vdd  sg13_hv_pmos w=4u   l=0.5u ng=2
xnck2    clk    clkb   vss    vss  sg13_hv_nmos w=2u   l=0.6u ng=1

* ---------------------------------------------------------------- latch
xtail    tail   clk    vss    vss  sg13_hv_nmos w=2u   l=0.6u ng=1
xinp     dp     ap     tail   vss  sg13_hv_nmos w=2u   l=0.6u ng=1
xinn     dn     an     tail   vss  sg13_hv_nmos w=2u   l=0.6u ng=1
xnxp     xn     xp     dp     vss  sg13_hv_nmos w=1u   l=0.6u ng=1
xnxn     xp     xn     dn     vss  sg13_hv_nmos w=1u   l=0.6u ng=1
xpxp     xn     xp     vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
xpxn     xp     xn     vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1

* kickback cancel
* Each input device gains a channel as the tail falls. A dummy of 0.85 of
* its area, with source and drain on clk, gives that charge back.
xdmp     clk    ap     clk    vss  sg13_hv_nmos w=1.7u l=0.6u ng=1
xdmn     clk    an     clk    vss  sg13_hv_nmos w=1.7u l=0.6u ng=1

* precharge
xprxn    xn     clk    vdd    vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
xprxp    xp     clk    vdd    vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
xprdp    dp     clk    vdd    vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
xprdn    dn     clk    vdd    vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1

* ---------------------------------------------------------------- SR latch
* Inverters give xn and xp the same load in either latch state. A NAND
* latch on xn and xp directly made every decision the same.
xpset    set    xn     vdd    vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
xnset    set    xn     vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
xpres    reset  xp     vdd    vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
xnres    reset  xp     vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* cross-coupled NOR
xpqr     qr     reset  vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
xpqq     q      qb     qr     vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
xnqr     q      reset  vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
xnqq     q      qb     vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
xpbs     qbs    set    vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
xpbq     qb     q      qbs    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
xnbs     qb     set    vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
xnbq     qb     q      vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* output buffer
xpout    out_h  qb     vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
xnout    out_h  qb     vss    vss  sg13_hv_nmos w=1u   l=0.6u ng=1

* ---------------------------------------------------------------- wire loads
* Estimates at 0.075 fF/um of Metal2, remove once drawn. Both sides of
* each matched pair get the same load, as a mirrored drawing would give.
xwvdd    vdd    vss    cparasitic c=9f                   ; 120 um
xwgate   gate   vss    cparasitic c=2.3f                 ; 30 um
xwsb     sb     vss    cparasitic c=0.75f                ; 10 um
xwclk    clk    vss    cparasitic c=3f                   ; 40 um
xwclkb   clkb   vss    cparasitic c=0.75f                ; 10 um
xwan     an     vss    cparasitic c=1.9f                 ; 25 um
xwap     ap     vss    cparasitic c=1.9f                 ; 25 um
xwdn     dn     vss    cparasitic c=0.75f                ; 10 um
xwdp     dp     vss    cparasitic c=0.75f                ; 10 um
xwxn     xn     vss    cparasitic c=1.5f                 ; 20 um
xwxp     xp     vss    cparasitic c=1.5f                 ; 20 um
xwset    set    vss    cparasitic c=0.75f                ; 10 um
xwreset  reset  vss    cparasitic c=0.75f                ; 10 um
xwq      q      vss    cparasitic c=0.75f                ; 10 um
xwqb     qb     vss    cparasitic c=0.75f                ; 10 um

.ends comparator
