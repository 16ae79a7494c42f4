* trim_lsb.sp  trim step and range at the EA input
*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
vvin  vin  0 {vdd}
vvaon vaon 0 {vaon}
vvref vref_src 0 0.6
rvref vref_src vref 10k

* regulating state: CAL and EQ low, enabled, soft start over
* The controls come from VIN, not the shifters' clamped level. With the
* shifters in the deck the first operating point at ss_2v7_m40C settled
* 7 mV away from the same point reached from a neighbouring code.
vhi  hi 0 {vdd}
ren  hi en_h   1k
rchb hi cal_hb 1k
reqb hi eq_hb  1k
rss  hi ss     1k
rch  cal_h 0 1k
reqh eq_h  0 1k

* trim code, mid-scale until altered
vt4 t4_s 0 {vaon}
vt3 t3_s 0 0
vt2 t2_s 0 0
vt1 t1_s 0 0
vt0 t0_s 0 0
rt4 t4_s trim4 1k
rt3 t3_s trim3 1k
rt2 t2_s trim2 1k
rt1 t1_s trim1 1k
rt0 t0_s trim0 1k

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xbias vin 0 en_h ib_ea ib_dac ib_ffa ib_sum ib_ss bias_ok_h bias
xea   vin 0 vref vfb ss eo eo_s mir fold_a fold_b ib_ea cal_h cal_hb eq_h eq_hb ea
xdac  vin vaon 0 fold_a_dac fold_b_dac ib_dac cal_h trim4 trim3 trim2 trim1 trim0 trim_dac

* Ammeters for the unit current. The DAC is drawn, so its devices are
* renumbered in the extracted netlist and cannot be probed by name.
vmfa fold_a fold_a_dac 0
vmfb fold_b fold_b_dac 0

* unused bias outputs, each into an NMOS diode
xlffa ib_ffa ib_ffa 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlsum ib_sum ib_sum 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlss  ib_ss  ib_ss  0 0 sg13_hv_nmos w=2u l=2u ng=1

* summing stage input
xceos eo_s 0 cap_cmim w=81.6u l=81.6u

*------------------------------------------------------------------------------
* Servo
*------------------------------------------------------------------------------
* VFB follows eo - mir, so the operating point holds eo at mir and
* VFB - VREF is the input offset at the code applied. The servo belongs to
* the testbench only.
evfb vfb_src vref eo mir 1
rvfb vfb_src vfb 1k

*------------------------------------------------------------------------------
* First guess
*------------------------------------------------------------------------------
* From ngspice's own guess the points at ss_2v7_m40C and 27 C ended in the
* transient fallback, which left eo and mir unsettled. A guess for the EA's
* nets near the regulating state, referred to VIN on the PMOS side, lets
* Newton iteration solve them. The other corners still need gmin stepping,
* and at -40 C only a guess for every net, bias included, avoided it.
.nodeset v(xea.xp3)={vdd-0.31}  v(xea.xp4)={vdd-0.31}  v(xea.gp)={vdd-0.82}
.nodeset v(mir)={vdd-1.21}      v(eo)={vdd-1.21}       v(eo_s)={vdd-1.21}
.nodeset v(xea.pt)={vdd-0.87}   v(xea.tail)=1.36       v(xea.nb)=0.71
.nodeset v(xea.nbs)=0.36        v(fold_a)=0.35         v(fold_b)=0.35
.nodeset v(vfb)=0.6             v(xea.vfbi)=0.6        v(xea.gis)=0

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save vfb vref eo mir vaon vmfa#branch vmfb#branch

* mid-scale (16)
op
let offset_mid = v(vfb) - v(vref)
* 31 units share the folds while cal_h is low
let i_unit     = (i(vmfa) + i(vmfb))/31
set offset_mid = "$&offset_mid"
set i_unit     = "$&i_unit"

* code 0
alter vt4 dc = 0
op
let offset_low = v(vfb) - v(vref)
set offset_low = "$&offset_low"

* code 31
let hi = v(vaon)
alter vt4 dc = $&hi
alter vt3 dc = $&hi
alter vt2 dc = $&hi
alter vt1 dc = $&hi
alter vt0 dc = $&hi
op
let offset_high = v(vfb) - v(vref)
set offset_high = "$&offset_high"

* mid-scale again, which must repeat the first point
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let offset_again = v(vfb) - v(vref)

* Offset falls as the code rises, because more trim current on fold_a
* lowers eo. The wrong sign therefore prints negative.
let offset_mid  = $offset_mid
let offset_low  = $offset_low
let offset_high = $offset_high
let lsb_mv        = 1000*(offset_low - offset_high)/31
let range_low_mv  = 1000*(offset_low - offset_mid)
let range_high_mv = 1000*(offset_mid - offset_high)
let unit_na       = 1e9*$i_unit
let mid_repeat_mv = 1000*abs(offset_again - offset_mid)
let step_balance  = (range_high_mv/15)/(range_low_mv/16)
echo "lsb_mv = $&lsb_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "unit_na = $&unit_na"
echo "mid_repeat_mv = $&mid_repeat_mv"
echo "step_balance = $&step_balance"
.endc
.end
