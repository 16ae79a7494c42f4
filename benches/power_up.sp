* power_up.sp  whole regulator powered up in either supply order
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.include $ROOT/analog/tomtit_rail.sp

*------------------------------------------------------------------------------
* Supplies, reference, clock and enable
*------------------------------------------------------------------------------
* VIN starts at 2 us and rises in vin_rise. VAON, EN and CLK follow
* after vaon_delay. The defaults ramp VIN over 20 us with EN already
* high, so BIAS_OK alone holds the logic in reset until VIN is near
* 2.4 V. vaon_delay = 10u with vin_rise = 2u brings VAON after VIN.
.param vin_rise = 20u
.param vaon_delay = 0.1u
vvin  vin  0 pwl(0 0 2u 0 {2u + vin_rise} {vdd})
vvaon vaon 0 pwl(0 0 {vaon_delay} 0 {vaon_delay + 1u} {vaon})
vvref vref_src 0 0.6
rvref vref_src vref 10k
cvref vref 0 1p

vclk_s clk_s 0 pulse(0 {vaon} {vaon_delay + 1.5u} 5n 5n 495n 1u)
rclk   clk_s clk 1k
cclk   clk   0   1p
ven_s  en_s  0 pwl(0 0 {vaon_delay} 0 {vaon_delay + 1u} {vaon})
ren    en_s  en  1k
cen    en    0   1p

*------------------------------------------------------------------------------
* DUT and load, 50 uA
*------------------------------------------------------------------------------
xdut vin vaon 0 vref clk en vout ready trim4 trim3 trim2 trim1 trim0 tomtit_rail
xcload vout 0 cap_cmim w=816u l=816u
rload  vout 0 24k

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
* 10 fF from every node to ground, as in the system bench
.option cshunt=1e-14

* READY's threshold is half of VAON at tt_3v3_27C, the corner of these runs
.control
set num_threads=1
save vout vin ready
tran 5n 55u uic
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_peak_before max v(vout) from=0 to=t_ready
meas tran vout_at_ready find v(vout) at=t_ready
meas tran vout_end avg v(vout) from=54u to=55u
let t_ready_us = 1e6*t_ready
let vout_peak_before_ready_v = vout_peak_before
let vout_at_ready_error_mv = 1000*abs(vout_at_ready - 1.2)
let vout_end_error_mv = 1000*abs(vout_end - 1.2)
echo "t_ready_us = $&t_ready_us"
echo "vout_peak_before_ready_v = $&vout_peak_before_ready_v"
echo "vout_at_ready_error_mv = $&vout_at_ready_error_mv"
echo "vout_end_error_mv = $&vout_end_error_mv"
.endc
.end
