* power_up.sp  whole regulator powered up in either supply order
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.include $ROOT/analog/tomtit_rail.sp

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* VIN starts at 2 us and rises in vin_rise. VAON and EN rise together in
* vaon_rise from vaon_delay, and CLK starts 0.5 us after VAON is up. The
* defaults ramp VIN over 20 us with EN already high, so BIAS_OK alone
* holds the logic in reset until VIN is near 2.4 V. vaon_delay = 10u with
* vin_rise = 2u brings VAON and EN after VIN, as where EN is tied to VAON.
.param vin_rise   = 20u
.param vaon_delay = 0.1u
.param vaon_rise  = 1u
.param load       = 50u
.param tstop      = 55u
.csparam tstop      = {tstop}
.csparam vaon_level = {vaon}

*------------------------------------------------------------------------------
* Supplies, reference, clock and enable
*------------------------------------------------------------------------------
vvin  vin  0 pwl(0 0 2u 0 {2u + vin_rise} {vdd})
vvaon vaon 0 pwl(0 0 {vaon_delay} 0 {vaon_delay + vaon_rise} {vaon})
vvref vref_src 0 0.6
rvref vref_src vref 10k
cvref vref 0 1p

vclk_s clk_s 0 pulse(0 {vaon} {vaon_delay + vaon_rise + 0.5u} 5n 5n 495n 1u)
rclk   clk_s clk 1k
cclk   clk   0   1p
ven_s  en_s  0 pwl(0 0 {vaon_delay} 0 {vaon_delay + vaon_rise} {vaon})
ren    en_s  en  1k
cen    en    0   1p

*------------------------------------------------------------------------------
* DUT and load
*------------------------------------------------------------------------------
* The load is a resistor, so that it draws little while VOUT is low.
xdut vin vaon 0 vref clk en vout ready trim4 trim3 trim2 trim1 trim0 tomtit_rail
xcload vout 0 cap_cmim w=816u l=816u

* READY's next stage, a VAON-domain input at the end of about 300 um of
* wire. Unloaded but for 10 fF, READY rose to 0.11 V while VAON ramped,
* because the well of its output PMOS couples VAON's ramp onto it.
cready ready  0 50f
rload  vout 0 {1.2/load}

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
* 10 fF from every node to ground, as in the system bench
.option cshunt=1e-14

* The search ends at CAL's last fall. CAL is high in reset, so it follows
* VAON up, and it may also glitch while VAON ramps. READY's rise is the
* first after the search.
*
* ngspice leaves a vector as it was when its measure fails, so every
* measured vector starts at a value that no run can give, and the run
* stops with an error if any is left there.
.control
set num_threads=1
save vout vin ready xdut.cal trim4 trim3 trim2 trim1 trim0
tran 5n $&tstop uic

let half  = vaon_level/2
let unset = 1e30
let t_cal_end        = unset
let t_ready          = unset
let vin_at_cal_end   = unset
let ready_peak       = unset
let vout_peak_before = unset
let vout_at_ready    = unset
let vout_end         = unset
let cal_at_ready     = unset

meas tran t_cal_end when v(xdut.cal)=$&half fall=last
meas tran vin_at_cal_end find v(vin) at=$&t_cal_end
meas tran ready_peak max v(ready) from=0 to=$&t_cal_end
meas tran t_ready when v(ready)=$&half rise=1 td=$&t_cal_end
meas tran vout_peak_before max v(vout) from=0 to=$&t_ready
meas tran vout_at_ready find v(vout) at=$&t_ready
meas tran cal_at_ready find v(xdut.cal) at=$&t_ready
let end_start = tstop - 1e-6
meas tran vout_end avg v(vout) from=$&end_start to=$&tstop

let missing = (t_cal_end eq unset) + (t_ready eq unset) + (vin_at_cal_end eq unset)
let missing = missing + (ready_peak eq unset) + (vout_peak_before eq unset)
let missing = missing + (vout_at_ready eq unset) + (vout_end eq unset) + (cal_at_ready eq unset)
if missing > 0
  echo "Error: $&missing measures of power_up.sp found nothing"
  quit 1
end
if cal_at_ready > half
  echo "Error: READY rose with CAL high, so the search's end was not found"
  quit 1
end

* trim code at the end, each bit a clean logic level
let last  = length(time) - 1
let bits  = vector(5)
let bits[0] = v(trim4)[last]
let bits[1] = v(trim3)[last]
let bits[2] = v(trim2)[last]
let bits[3] = v(trim1)[last]
let bits[4] = v(trim0)[last]
let unclear = vecmax((bits gt 0.2*vaon_level) and (bits lt 0.8*vaon_level))
if unclear > 0
  echo "Error: a trim bit sits between the logic levels at the end"
  quit 1
end
let high = bits gt half
let code = 16*high[0] + 8*high[1] + 4*high[2] + 2*high[3] + high[4]

let t_cal_end_us               = 1e6*t_cal_end
let t_ready_us                 = 1e6*t_ready
let ready_before_cal_end_v     = ready_peak
let ready_before_cal_end_ratio = ready_peak/vaon_level
let vin_at_cal_end_v           = vin_at_cal_end
let vout_peak_before_ready_v   = vout_peak_before
let vout_at_ready_error_mv     = 1000*abs(vout_at_ready - 1.2)
let vout_end_error_mv          = 1000*abs(vout_end - 1.2)
echo "t_cal_end_us = $&t_cal_end_us"
echo "t_ready_us = $&t_ready_us"
echo "ready_before_cal_end_v = $&ready_before_cal_end_v"
echo "ready_before_cal_end_ratio = $&ready_before_cal_end_ratio"
echo "vin_at_cal_end_v = $&vin_at_cal_end_v"
echo "code_found = $&code"
echo "vout_peak_before_ready_v = $&vout_peak_before_ready_v"
echo "vout_at_ready_error_mv = $&vout_at_ready_error_mv"
echo "vout_end_error_mv = $&vout_end_error_mv"
.endc
.end
