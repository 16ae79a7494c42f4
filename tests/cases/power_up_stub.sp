*------------------------------------------------------------------------------
* power_up_stub.sp  regulator pins as sources, for power_up.sp's measures
*------------------------------------------------------------------------------
* CAL dips once at 2 us, as while VAON ramps, and falls for good at
* cal_end. READY has two pulses before cal_end, one after it below the
* threshold, and rises at ready_rise. Every edge takes 10 ns.
.param vdd        = 3.3
.param vaon       = 1.2
.param tstop      = 20u
.param cal_end    = 10u
.param ready_rise = 14u
.param pulse_3u   = 0.2
.param pulse_5u   = 0.4
.param pulse_12u  = 0.5
.param trim_mid   = 0

vvin  vin 0 pwl(0 0 2u 0 12u {vdd})
xdut  ready vout trim4 trim3 trim2 trim1 trim0 stub

.subckt stub ready vout trim4 trim3 trim2 trim1 trim0
vcal   cal   0 pwl(0 0 1u {vaon} 2u {vaon} 2.01u 0 2.05u 0 2.06u {vaon}
+                  {cal_end} {vaon} {cal_end + 10n} 0)
vready ready 0 pwl(0 0 3u 0 3.01u {pulse_3u} 3.05u {pulse_3u} 3.06u 0
+                  5u 0 5.01u {pulse_5u} 5.05u {pulse_5u} 5.06u 0
+                  12u 0 12.01u {pulse_12u} 12.05u {pulse_12u} 12.06u 0
+                  {ready_rise} 0 {ready_rise + 10n} {vaon})
vvout  vout  0 pwl(0 0 6u 0 7u 1.21 9u 1.2025 15u 1.2025 16u 1.199)
* code 19, with bit 3 at trim_mid of VAON when set
vt4    trim4 0 {vaon}
vt3    trim3 0 {trim_mid*vaon}
vt2    trim2 0 0
vt1    trim1 0 {vaon}
vt0    trim0 0 {vaon}
.ends stub
