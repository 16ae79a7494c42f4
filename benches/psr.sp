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
let gm_mc  = 10*@n.xcore.xsum.xmc0.nsg13_hv_nmos[gm]
let gds_mc = 10*@n.xcore.xsum.xmc0.nsg13_hv_nmos[gds]
set gm_mc  = "$&gm_mc"
set gds_mc = "$&gds_mc"
ac dec 20 1k 10meg
let gm_mc  = $gm_mc
let gds_mc = $gds_mc

let psr = -db(v(vout))
meas ac m_psr_1meg find psr at=1meg
meas ac m_psr_10k  find psr at=10k

* Mc drain current ripple per volt of VIN, and its drain-conductance part
let imc     = mag(gm_mc*(v(xcore.eo_s)-v(vout)) + gds_mc*(v(xcore.xsum.nc)-v(vout)))
let imc_gds = mag(gds_mc*(v(xcore.xsum.nc)-v(vout)))
meas ac m_imc_1meg     find imc     at=1meg
meas ac m_imc_gds_1meg find imc_gds at=1meg
meas ac m_imc_10k      find imc     at=10k
let mc_ripple_1meg_ua_per_v     = m_imc_1meg*1e6
let mc_gds_ripple_1meg_ua_per_v = m_imc_gds_1meg*1e6
let mc_ripple_10k_ua_per_v      = m_imc_10k*1e6
echo "psr_1meg_db = $&m_psr_1meg"
echo "psr_10k_db = $&m_psr_10k"
echo "mc_ripple_1meg_ua_per_v = $&mc_ripple_1meg_ua_per_v"
echo "mc_gds_ripple_1meg_ua_per_v = $&mc_gds_ripple_1meg_ua_per_v"
echo "mc_ripple_10k_ua_per_v = $&mc_ripple_10k_ua_per_v"
.endc
.end
