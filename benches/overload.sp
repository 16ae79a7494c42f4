* overload.sp  VOUT peak after a released output short
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.param vin_ac=0
.param power_up=1
.include $ROOT/benches/include/regulating.inc

*------------------------------------------------------------------------------
* DUT, load and short
*------------------------------------------------------------------------------
* The core powers up from zero and soft-starts, the load comes at 20 us,
* and the short, a bench switch in series with 1 Ohm, is closed from
* 30 us to 32 us with 10 ns edges on its control.
xcore vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
+     cmp bias_ok pg pg vfb vfb ldo_core
iload  vout   0     pwl(0 0 20u 0 21u 1m)
vshort ctl    0     pwl(0 0 30u 0 30.01u 1 32u 1 32.01u 0)
sshort vout   nshort ctl 0 short_switch
rshort nshort 0     1
.model short_switch sw vt=0.5 vh=0 ron=1m roff=1e12

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
save vout
let peak_worst = 0
foreach load 50u 1m 5m
  alter iload pwl = [ 0 0 20u 0 21u $load ]
  tran 2n 44u uic
  meas tran v_held avg v(vout) from=31u to=32u
  meas tran v_peak max v(vout) from=32u to=44u
  meas tran v_end  avg v(vout) from=43u to=44u
  echo "overload_held_{$load}_v = $&v_held"
  echo "overload_peak_{$load}_v = $&v_peak"
  echo "overload_end_{$load}_v = $&v_end"
  if v_peak > peak_worst
    let peak_worst = v_peak
  end
  destroy all
end
echo "overload_peak_v = $&peak_worst"
.endc
.end
