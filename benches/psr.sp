* psr.sp  supply rejection at 5 mA
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.param vin_ac=1
.param power_up=0
.include $ROOT/benches/include/regulating.inc

*------------------------------------------------------------------------------
* DUT and load
*------------------------------------------------------------------------------
xcore vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
+     cmp bias_ok pg pg vfb vfb ldo_core
iload vout 0 5m

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
save vout pg xcore.eo_s xcore.xsum.nc
op
ac dec 20 1k 10meg

let psr = -db(v(vout))
meas ac m_psr_1meg find psr at=1meg
meas ac m_psr_10k  find psr at=10k

* ripple on eo_s and on Mc's drain, per volt of VIN
let eos_ripple = mag(v(xcore.eo_s))
let nc_ripple  = mag(v(xcore.xsum.nc))
meas ac m_eos_1meg find eos_ripple at=1meg
meas ac m_nc_1meg  find nc_ripple  at=1meg
let eos_ripple_1meg_mv_per_v = 1000*m_eos_1meg
let nc_ripple_1meg_mv_per_v  = 1000*m_nc_1meg
echo "psr_1meg_db = $&m_psr_1meg"
echo "psr_10k_db = $&m_psr_10k"
echo "eos_ripple_1meg_mv_per_v = $&eos_ripple_1meg_mv_per_v"
echo "nc_ripple_1meg_mv_per_v = $&nc_ripple_1meg_mv_per_v"
.endc
.end
