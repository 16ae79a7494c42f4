* load_step.sp  VOUT undershoot for a 0.5 to 5 mA step
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.param vin_ac=0
.param power_up=1
.include $ROOT/benches/include/regulating.inc

*------------------------------------------------------------------------------
* DUT and load step, 100 ns edges
*------------------------------------------------------------------------------
* The core powers up from zero and soft-starts, the 0.5 mA load comes at
* 20 us, and the step is taken from 30 us, after the slow loop has settled.
xcore vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
+     cmp bias_ok pg pg vfb vfb ldo_core
iload vout 0 pwl(0 0 20u 0 21u 0.5m 30u 0.5m 30.1u 5m 40u 5m 40.1u 0.5m 50u 0.5m)

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
save vout
tran 2n 50u uic
meas tran v_before avg v(vout) from=29u to=30u
meas tran v_low    min v(vout) from=30u to=40u
meas tran v_5m     avg v(vout) from=39u to=40u
meas tran v_high   max v(vout) from=40u to=50u

let undershoot_mv = 1000*(v_before - v_low)
let overshoot_mv  = 1000*(v_high - v_5m)
let load_reg_mv   = 1000*(v_before - v_5m)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_regulation_mv = $&load_reg_mv"
.endc
.end
