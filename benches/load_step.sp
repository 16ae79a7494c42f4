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
save vout
tran 2n 22u
meas tran v_before avg v(vout) from=1u to=2u
meas tran v_low    min v(vout) from=2u to=12u
meas tran v_5m     avg v(vout) from=11u to=12u
meas tran v_high   max v(vout) from=12u to=22u
let undershoot_mv = 1000*(v_before - v_low)
let overshoot_mv  = 1000*(v_high - v_5m)
let load_reg_mv   = 1000*(v_before - v_5m)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_regulation_mv = $&load_reg_mv"
.endc
.end
