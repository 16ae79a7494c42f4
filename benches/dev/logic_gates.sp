* sar_cal gate netlist, start-up at typical

* =============================================================================
* logic_gates.sp
* Transistor-level run of the sar_cal gate netlist
* =============================================================================

* -----------------------------------------------------------------------------
* Include
* -----------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../build/sar_cal.spice

* -----------------------------------------------------------------------------
* Options
* -----------------------------------------------------------------------------

.option method=gear reltol=1e-4
.temp 27

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

* The decisions 1 0 1 1 0 change between strobes, so the search lands on 22
vaon    vaon     0  1.2
vclk    clk_src  0  pulse(0 1.2 50n 5n 5n 495n 1u)
ven     en_src   0  pwl(0 0 1u 0 1.005u 1.2)
vbias   bias_src 0  1.2
vcmp    cmp_src  0  pwl(0 1.2 7.6u 1.2 7.605u 0 9.1u 0 9.105u 1.2 12.1u 1.2 12.105u 0)

rclk    clk_src  clk      1k
ren     en_src   en       1k
rbias   bias_src bias_ok  1k
rcmp    cmp_src  cmp      1k

* Pad and wiring capacitance on the two pins. Without it on clk, ngspice
* stopped with a timestep too small 2 to 3 ns into a clk edge.
cclk    clk      0        1p
cen     en       0        1p

* -----------------------------------------------------------------------------
* Logic and its loads
* -----------------------------------------------------------------------------

xlogic  clk en bias_ok cmp cal eq strobe ssrel ready trim4 trim3 trim2 trim1 trim0
+       vaon 0 sar_cal

* Each output drives one shifter or trim switch gate, about 5 fF
ccal    cal     0  5f
ceq     eq      0  5f
cstrobe strobe  0  5f
cssrel  ssrel   0  5f
cready  ready   0  5f
ctrim4  trim4   0  5f
ctrim3  trim3   0  5f
ctrim2  trim2   0  5f
ctrim1  trim1   0  5f
ctrim0  trim0   0  5f

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
save en cal eq strobe ssrel ready trim4 trim3 trim2 trim1 trim0 i(vaon)
tran 1n 30u

meas tran t_en     when v(en)=0.6     rise=1
meas tran t_cal    when v(cal)=0.6    fall=1
meas tran t_ssrel  when v(ssrel)=0.6  rise=1
meas tran t_ready  when v(ready)=0.6  rise=1
meas tran t_eq     when v(eq)=0.6     fall=1
meas tran t_strobe when v(strobe)=0.6 rise=1
meas tran v_trim4  find v(trim4) at=29u
meas tran v_trim3  find v(trim3) at=29u
meas tran v_trim2  find v(trim2) at=29u
meas tran v_trim1  find v(trim1) at=29u
meas tran v_trim0  find v(trim0) at=29u
meas tran i_idle   avg  i(vaon) from=27u to=30u

let cal_us    = (t_cal - t_en) * 1e6
let ssrel_us  = (t_ssrel - t_en) * 1e6
let ready_us  = (t_ready - t_en) * 1e6
let eq_us     = (t_eq - t_en) * 1e6
let strobe_us = (t_strobe - t_en) * 1e6
let code = 16 * (v_trim4 gt 0.6) + 8 * (v_trim3 gt 0.6) + 4 * (v_trim2 gt 0.6) + 2 * (v_trim1 gt 0.6) + (v_trim0 gt 0.6)
let idle_ua = -i_idle * 1e6

echo "cal_fall_us = $&cal_us"
echo "ssrel_rise_us = $&ssrel_us"
echo "ready_rise_us = $&ready_us"
echo "eq_first_fall_us = $&eq_us"
echo "strobe_first_rise_us = $&strobe_us"
echo "trim_code = $&code"
echo "vaon_current_ua = $&idle_ua"
rusage time
.endc

.end
