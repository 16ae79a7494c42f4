* load_step.sp  VOUT undershoot for a 0.5 to 5 mA step
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.param vin_ac=0
.include $ROOT/benches/include/regulating.inc

*------------------------------------------------------------------------------
* DUT and load step, 100 ns edges
*------------------------------------------------------------------------------
xcore vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
+     cmp bias_ok pg pg vfb vfb ldo_core
iload vout 0 pwl(0 0.5m 2u 0.5m 2.1u 5m 12u 5m 12.1u 0.5m 22u 0.5m)

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
save vout @n.xcore.xsum.xmc0.nsg13_hv_nmos[ids]
tran 2n 22u
meas tran v_before avg v(vout) from=1u to=2u
meas tran v_low    min v(vout) from=2u to=12u
meas tran v_5m     avg v(vout) from=11u to=12u
meas tran v_high   max v(vout) from=12u to=22u

* Mc's current, ten equal slices
* Read by instance name, so it comes from a schematic run only.
let i_mc = 10*@n.xcore.xsum.xmc0.nsg13_hv_nmos[ids]
meas tran i_mc_light avg i_mc from=1u  to=2u
meas tran i_mc_heavy avg i_mc from=11u to=12u
let mc_current_500u_ua = 1e6*i_mc_light
let mc_current_5m_ua   = 1e6*i_mc_heavy

let undershoot_mv = 1000*(v_before - v_low)
let overshoot_mv  = 1000*(v_high - v_5m)
let load_reg_mv   = 1000*(v_before - v_5m)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_regulation_mv = $&load_reg_mv"
echo "mc_current_500u_ua = $&mc_current_500u_ua"
echo "mc_current_5m_ua = $&mc_current_5m_ua"
.endc
.end
