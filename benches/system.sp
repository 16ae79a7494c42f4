* system.sp  whole regulator with its logic, start-up and load plateaus
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.include $ROOT/analog/tomtit_rail.sp

*------------------------------------------------------------------------------
* Supplies, reference, clock and enable
*------------------------------------------------------------------------------
* VIN and VAON ramp up in 2 us from zero, so the run starts from a real
* power-up with no operating point. EN rises at 5 us and READY about
* 27.5 us later. Load: 24 kOhm (50 uA) throughout, plus 0.95 mA from 37
* to 42 us and 4.95 mA from 42 to 47 us, so the plateaus are 1 mA, 5 mA
* and 50 uA, each 5 us long.
vvin  vin  0 pwl(0 0 2u {vdd})
vvaon vaon 0 pwl(0 0 2u {vaon})
vvref vref_src 0 0.6
rvref vref_src vref 10k
cvref vref 0 1p

* 1 pF of pad and wiring on CLK and EN; ngspice stalled on the clock
* edges without it
vclk_s clk_s 0 pulse(0 {vaon} 0.5u 5n 5n 495n 1u)
rclk   clk_s clk 1k
cclk   clk   0   1p
ven_s  en_s  0 pwl(0 0 5u 0 5.005u {vaon})
ren    en_s  en  1k
cen    en    0   1p

*------------------------------------------------------------------------------
* DUT and load
*------------------------------------------------------------------------------
xdut vin vaon 0 vref clk en vout ready trim4 trim3 trim2 trim1 trim0 tomtit_rail
xcload vout 0 cap_cmim w=816u l=816u

* READY's next stage, a VAON-domain input at the end of about 300 um of
* wire. Unloaded but for 10 fF, READY rose to 0.11 V while VAON ramped,
* because the well of its output PMOS couples VAON's ramp onto it.
cready ready  0 50f
vsense vout vload 0
rload  vload 0 24k
iload  vload 0 pwl(0 0 37u 0 37.1u 0.95m 42u 0.95m 42.1u 4.95m 47u 4.95m 47.1u 0)

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
* 10 fF from every node to ground, a wiring estimate. Without it the
* transient stopped with "timestep too small" a few ns after a clock edge
* at tt_3v3_27C; with 1 fF it still stopped.
.option cshunt=1e-14

* Each clock edge took about 100 time points, set by the truncation error
* of the logic's device charges against the 0.01 pC default floor, and
* the 104 edges set the run time. A 0.1 pC floor halves the points per
* edge, and the 50 ns step cap lets the quiet half-periods pass in ten
* steps. At tt_3v3_27C and ss_2v7_m40C the figures agreed with those of
* a 5 ns cap and the default floor within 0.03 us, 0.1 uV and 0.1 uA, in
* half the time. Mc's isolation junction has made the step collapse with
* these settings at ss_2v7_m40C, so system.tcl repeats a collapsed run
* with the default floor and a 5 ns cap.
.option chgtol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vout vin en ready xdut.eq xdut.strobe xdut.cal vvin#branch vsense#branch
tran 5n 52u 0 50n uic
let vout_v         = v(vout)
let en_v           = v(en)
let ready_v        = v(ready)
let eq_v           = v(xdut.eq)
let strobe_v       = v(xdut.strobe)
let cal_v          = v(xdut.cal)
let supply_current = -vvin#branch
let load_current   = vsense#branch
wrdata system.dat vout_v en_v ready_v eq_v strobe_v cal_v supply_current load_current
echo "simulated_us = 52"
.endc
.end
