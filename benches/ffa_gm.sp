* ffa_gm.sp  feedforward transconductance against frequency
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Force
*------------------------------------------------------------------------------
* PG sits about 1.1 V below VIN at 5 mA, so iff is read into that level.
vvin  vin  0    dc {vdd} ac 1
ibias vin  bias 5u
vpg   pg   0    {vdd - 1.1}
vcal  cal  0    0
vpiff iff  pg   0

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xdut vin 0 bias iff cal ffa

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
op
let iff_dc_ua = 1e6*i(vpiff)
echo "iff_dc_ua = $&iff_dc_ua"
ac dec 20 1k 10meg
meas ac gm_1meg  find vm(vpiff#branch) at=1meg
meas ac gm_10k   find vm(vpiff#branch) at=10k
let gm_1meg_us = 1e6*gm_1meg
let gm_10k_us  = 1e6*gm_10k
echo "gm_1meg_us = $&gm_1meg_us"
echo "gm_10k_us = $&gm_10k_us"
.endc

.end
