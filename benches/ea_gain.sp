* ea_gain.sp  EA open-loop gain at DC
*------------------------------------------------------------------------------
* Supplies, bias and controls
*------------------------------------------------------------------------------
vvin  vin  0 {vdd}
vvref vref_src 0 0.6
rvref vref_src vref 10k

* 5 uA from the bias block
ibias vin bias 5u

* regulating state: CAL and EQ low, soft start over
vhi  hi 0 {vdd}
rchb hi cal_hb 1k
reqb hi eq_hb  1k
rss  hi ss     1k
rch  cal_h 0 1k
reqh eq_h  0 1k

* trim DAC at mid code, 16 and 15 units of 16.7 nA
idaca fold_a 0 267n
idacb fold_b 0 250n

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xea vin 0 vref vfb ss eo eo_s mir fold_a fold_b bias cal_h cal_hb eq_h eq_hb ea

* summing stage input
xceos eo_s 0 cap_cmim w=81.6u l=81.6u

*------------------------------------------------------------------------------
* Servo
*------------------------------------------------------------------------------
* VFB follows eo - mir through a 1 GOhm, 1 F low pass, so the operating
* point holds eo at mir while the loop is open at 0.1 Hz.
evfb vfb_err vref eo mir 1
rlp  vfb_err vfb_dc 1G
clp  vfb_dc vref 1
vac  vfb_ac vfb_dc dc 0 ac 1
rvfb vfb_ac vfb 1k

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save vfb vref eo mir
op
let offset_mv = 1000*(v(vfb) - v(vref))
echo "offset_mv = $&offset_mv"
ac dec 1 0.1 0.1
let gain_db = mean(db(v(eo)/v(vfb)))
echo "gain_db = $&gain_db"
.endc
.end
