*------------------------------------------------------------------------------
* ea.sp  folded-cascode error amplifier, PMOS input
*------------------------------------------------------------------------------
* fold_a and eo are on the VFB side, fold_b and mir on the VREF side, so a
* rising VFB lowers eo and more trim current on fold_a lowers eo too.
.subckt ea vin vss vref vfb ss eo eo_s mir fold_a fold_b bias cal_h cal_hb eq_h eq_hb

* NMOS bias, self-biased cascode
* 5 uA in; rvcn puts the cascode gates 0.2 V above the sinks' gate,
* which holds fold_a and fold_b near 0.2 V for the lv trim switches.
xrvcn bias nb  vss rppd w=0.5u l=154u
xmbc  nb   bias nbs nbs sg13_hv_nmos w=10u l=1u ng=2
xmb0  nbs  nb  vss vss sg13_hv_nmos w=20u l=2u ng=4

* folded sinks, 3.75 uA each
xmsa fold_a nb vss vss sg13_hv_nmos w=15u l=2u ng=3
xmsb fold_b nb vss vss sg13_hv_nmos w=15u l=2u ng=3

* NMOS cascodes, 1.25 uA a branch
xmca eo  bias fold_a vss sg13_hv_nmos w=10u l=1u ng=2
xmcb mir bias fold_b vss sg13_hv_nmos w=10u l=1u ng=2

* tail, 5 uA through a 2.5 uA PMOS diode
xmtn pt  nb  vss vss sg13_hv_nmos w=10u l=2u ng=2
xmtp pt  pt  vin vin sg13_hv_pmos w=10u l=2u ng=2
xmt  tail pt vin vin sg13_hv_pmos w=20u l=2u ng=4

* input pair, own n-well on the tail
* 40 um x 2 um a side puts the pair in weak inversion with about 0.5 mV
* of 1-sigma threshold mismatch.
xm1  fold_a vfbi tail tail sg13_hv_pmos w=40u l=2u ng=4
xm2  fold_b vref tail tail sg13_hv_pmos w=40u l=2u ng=4
xmss fold_b ss   tail tail sg13_hv_pmos w=40u l=2u ng=4

* VFB input, tied to VREF while calibrating
xswf vfb  cal_hb vfbi vss sg13_hv_nmos w=2u l=0.6u ng=1
xswr vref cal_h  vfbi vss sg13_hv_nmos w=2u l=0.6u ng=1

* PMOS cascode mirror, self-biased
* rvcp drops 0.2 V at 1.25 uA, so mir sits near VIN - 1.05 V and eo can
* swing to about VIN - 0.4 V.
xmp3 xp3 gp  vin vin sg13_hv_pmos w=8u l=2u ng=2
xmp4 xp4 gp  vin vin sg13_hv_pmos w=8u l=2u ng=2
xmp5 gp  mir xp3 vin sg13_hv_pmos w=8u l=1u ng=2
xmp6 eo  mir xp4 vin sg13_hv_pmos w=8u l=1u ng=2
* The resistor's body and the mir wire sit over VIN's n-well. Any
* capacitance from the diode side to ground carries VIN's ripple as a
* current that the mirror copies into eo.
xrvcp gp mir vin rppd w=0.5u l=615u

* equalise eo to mir
xeqn eo eq_h  mir vss sg13_hv_nmos w=1u l=0.6u ng=1
xeqp eo eq_hb mir vin sg13_hv_pmos w=1u l=0.5u ng=1

* eo to eo_s, open while calibrating
* Wide, so that its pole with the 10 pF on eo_s sits far above the slow
* loop's unity gain. The PMOS well is on eo, not VIN, to keep VIN's
* junction capacitance off eo_s; eo stays above eo_s while calibrating.
xisn eo cal_hb eo_s vss sg13_hv_nmos w=10u l=0.6u ng=2
xisp eo gis    eo_s eo sg13_hv_pmos w=20u l=0.5u ng=4

* isolation PMOS gate, mir while calibrating
* cal_h stops at the shifters' clamped level, below eo at ff_3v6_105C, so
* a gate on cal_h left the switch on and clamped eo. On mir the gate holds
* the switch off for every reading at or below mir.
xgsp mir cal_hb gis vin sg13_hv_pmos w=0.5u l=4u   ng=1
xgsn gis cal_hb vss vss sg13_hv_nmos w=1u   l=0.6u ng=1

* mirror park while the bias is off
* With the bias off nothing sinks the mirror, and mir and eo rose to
* VIN - 0.2 V, 3.4 V above the switch gates and eo_s held at VSS. The
* long sink draws a few hundred nA and parks mir 0.55 to 0.7 V below VIN.
* Sinks of 50 to 100 um disturbed the core's operating points.
xid1 id1  id1  vin vin sg13_hv_pmos w=0.5u l=40u ng=1
xid2 idle idle id1 id1 sg13_hv_pmos w=0.5u l=40u ng=1
xidn idle nb   vss vss sg13_hv_nmos w=4u   l=2u  ng=1   ; 1 uA copy holds idle low while the bias runs
xmpk mir  idle vss vss sg13_hv_nmos w=0.5u l=150u ng=1  ; idle is held about 1 V below VIN by the diode pair
.ends ea
