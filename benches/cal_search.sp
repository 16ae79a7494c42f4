*------------------------------------------------------------------------------
* cal_search.sp  offset search, then operating points with the code held
*------------------------------------------------------------------------------
* cal.tcl sets the control variables tend, max_step and readout, and the
* saved nodes, in a control block ahead of this one.
*
* VIN and VAON ramp up from zero in 2 us (the transient starts without an
* operating point) and EN rises at 3.2 us. Timing then follows the logic
* from reset release R = 5 us: settle to 7 us, five bits of three
* half-periods (trial code and EQ, integrate, STROBE), each result
* captured at the next bit's first edge, CAL low at 15 us. SSREL rises at
* 15.5 us and the 1 mA load comes at 21 us.

*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
* Each dc value is the held state (EN high, CAL low, SSREL high, 1 mA), which
* every operating point after the search uses.
vvin   vin      0 dc {vdd}  pwl(0 0 2u {vdd})
vvaon  vaon     0 dc {vaon} pwl(0 0 2u {vaon})
vvref  vref_src 0 0.6
rvref  vref_src vref 10k
cvref  vref     0 1p

ven_s  en_s  0 dc {vaon} pwl(0 0 3.2u 0 3.205u {vaon})
vcal_s cal_s 0 dc 0      pwl(0 0 2u {vaon} 15u {vaon} 15.005u 0)
veq_s  eq_s  0 dc 0      pwl(0 0 2u {vaon} 7.5u {vaon} 7.505u 0
+  8.5u 0 8.505u {vaon} 9u {vaon} 9.005u 0
+  10u 0 10.005u {vaon} 10.5u {vaon} 10.505u 0
+  11.5u 0 11.505u {vaon} 12u {vaon} 12.005u 0
+  13u 0 13.005u {vaon} 13.5u {vaon} 13.505u 0)
vstr_s str_s 0 dc 0      pwl(0 0
+  8u 0 8.005u {vaon} 8.5u {vaon} 8.505u 0
+  9.5u 0 9.505u {vaon} 10u {vaon} 10.005u 0
+  11u 0 11.005u {vaon} 11.5u {vaon} 11.505u 0
+  12.5u 0 12.505u {vaon} 13u {vaon} 13.005u 0
+  14u 0 14.005u {vaon} 14.5u {vaon} 14.505u 0)
vssr_s ssr_s 0 dc {vaon} pwl(0 0 15.5u 0 15.505u {vaon})
ren    en_s  en     1k
rcal   cal_s cal    1k
req    eq_s  eq     1k
rstr   str_s strobe 1k
rssr   ssr_s ssrel  1k

* Pin and wire capacitance of the VAON-domain controls. Without it the
* 1 kOhm sources drive nodes of a few fF and the transient stalled.
cen    en     0 1p
ccal   cal    0 1p
ceq    eq     0 1p
cstr   strobe 0 1p
cssr   ssrel  0 1p

* trim code, set by alter
vt4    t4_s  0 dc {vaon}
vt3    t3_s  0 dc 0
vt2    t2_s  0 dc 0
vt1    t1_s  0 dc 0
vt0    t0_s  0 dc 0
rt4    t4_s  trim4 1k
rt3    t3_s  trim3 1k
rt2    t2_s  trim2 1k
rt1    t1_s  trim1 1k
rt0    t0_s  trim0 1k
ct4    trim4 0 0.5p
ct3    trim3 0 0.5p
ct2    trim2 0 0.5p
ct1    trim1 0 0.5p
ct0    trim0 0 0.5p

*------------------------------------------------------------------------------
* DUT and load
*------------------------------------------------------------------------------
xcore  vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
+      cmp bias_ok pg pg vfb vfb ldo_core
xcload vout 0 cap_cmim w=816u l=816u
iload  vout 0 dc 1m pwl(0 0 21u 0 21.1u 1m)

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
save cmp xcore.eo xcore.mir vout vaon

* Strobe rises at 8, 9.5, 11, 12.5, 14 us, capture at 8.5, 10, 11.5, 13,
* 14.5 us. Each stop falls 1 ns before its edge, because a stop exactly on
* a source's breakpoint left the transient unable to resume.
stop when time=7999n
stop when time=8499n
stop when time=9499n
stop when time=9999n
stop when time=10999n
stop when time=11499n
stop when time=12499n
stop when time=12999n
stop when time=13999n
stop when time=14499n
tran 5n $tend 0 $max_step uic

* search
let vhi  = v(vaon)[length(time) - 1]
let code = 0
let bit  = 4
while bit >= 0
  let last = length(time) - 1
  let eo_mir_mv = 1000*(v(xcore.eo)[last] - v(xcore.mir)[last])
  let stop_us = 1e6*time[last]
  echo "figure eo_minus_mir_mv = $&eo_mir_mv"
  echo "figure stop_us = $&stop_us"
  resume

  * capture, then the next trial
  let last = length(time) - 1
  let decision = v(cmp)[last]
  let stop_us = 1e6*time[last]
  echo "figure stop_us = $&stop_us"
  if decision > vhi/2
    let code = code + 2^bit
  end
  let bit = bit - 1
  let next = code
  if bit >= 0
    let next = code + 2^bit
  end
  let b4 = vhi*(floor(next/16))
  let b3 = vhi*(floor(next/8) - 2*floor(next/16))
  let b2 = vhi*(floor(next/4) - 2*floor(next/8))
  let b1 = vhi*(floor(next/2) - 2*floor(next/4))
  let b0 = vhi*(next - 2*floor(next/2))
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  resume
end
let end_us = 1e6*time[length(time) - 1]
echo "figure end_us = $&end_us"
echo "figure code_found = $&code"
echo "figure logic_hi_v = $&vhi"

* transient reading, code held at 1 mA
if $readout = 1
  meas tran vout_tran avg v(vout) from=24u to=25u
  echo "figure vout_tran_v = $&vout_tran"
end
.endc
.end
