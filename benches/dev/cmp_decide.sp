comparator decisions, delay and kickback
* ------------------------------------------------------------------------
* cmp_decide.sp  comparator decisions at three common modes
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- Parameters
.param vcl    = {min(vdd, 2.9)}
.param rsrc   = 100k
.param cnode  = 100f
.param cratio = 1

* ---------------------------------------------------------------- Force
vvin     vin    0      {vdd}
vvcl     vcl    0      {vcl}
rcal     vcl    cal_h  1k
ren      vcl    en_h   1k

* strobe, 0.5 us high every 1.5 us
vstrobe  strobe 0      pulse(0 {vcl} 1u 10n 10n 0.49u 1.5u)
rstrobe  strobe clk_h  1k

* common mode 1.7, 2.0 and 2.4 V
vcm      cm     0      pwl(0u 1.7 7.75u 1.7 7.76u 2.0 13.75u 2.0 13.76u 2.4)

* half difference
* A setting strobe at -2 mV, then +2, -2, +0.5 and -0.5 mV at each common
* mode. Every step lands mid-way through a precharge phase.
vhalfp   srcp   cm     pwl(0u -1m 1.75u -1m 1.76u 1m 3.25u 1m 3.26u -1m 4.75u -1m
+                          4.76u 0.25m 6.25u 0.25m 6.26u -0.25m 7.75u -0.25m
+                          7.76u 1m 9.25u 1m 9.26u -1m 10.75u -1m
+                          10.76u 0.25m 12.25u 0.25m 12.26u -0.25m 13.75u -0.25m
+                          13.76u 1m 15.25u 1m 15.26u -1m 16.75u -1m
+                          16.76u 0.25m 18.25u 0.25m 18.26u -0.25m)
vhalfn   cm     srcn   pwl(0u -1m 1.75u -1m 1.76u 1m 3.25u 1m 3.26u -1m 4.75u -1m
+                          4.76u 0.25m 6.25u 0.25m 6.26u -0.25m 7.75u -0.25m
+                          7.76u 1m 9.25u 1m 9.26u -1m 10.75u -1m
+                          10.76u 0.25m 12.25u 0.25m 12.26u -0.25m 13.75u -0.25m
+                          13.76u 1m 15.25u 1m 15.26u -1m 16.75u -1m
+                          16.76u 0.25m 18.25u 0.25m 18.26u -0.25m)

* error amplifier nodes
rsrcp    srcp   inp    {rsrc}
rsrcn    srcn   inn    {rsrc}
cnodep   inp    0      {cnode}
cnoden   inn    0      {cnode*cratio}

* down-shifter input gate
xload    0      out_h  0      0    sg13_hv_nmos w=2u l=0.6u ng=1

* ---------------------------------------------------------------- DUT
* cal_hb and en_hb held low: the NMOS supply bleeds stay off, as without VAON
xdut     vin    0      inp    inn  clk_h cal_h en_h 0 0 out_h  comparator

* ---------------------------------------------------------------- Options
* rshunt gives every node a DC path. Without it the op with the latches
* can fail at -40 C.
.option method=gear reltol=1e-4 rshunt=1e12
.save i(vvin) v(vin) v(vcl) v(clk_h) v(out_h) v(inp) v(inn) v(srcp) v(srcn)

* ---------------------------------------------------------------- control
.control
set num_threads=1
tran 0.5n 20.5u

let clkmid = v(vcl)[0]/2
let outmid = v(vin)[0]/2
let ip     = (v(srcp) - v(inp))/100k
let in     = (v(srcn) - v(inn))/100k

* expected out_h of each test strobe
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0

let wrong    = 0
let failed   = 0
let delaymax = 0
let kickmax  = 0
let kickdiff = 0
let peakmax  = 0
let k = 1
while k < 13
  let trise = 1u + k*1.5u
  let tpre  = trise - 5n
  let tdec  = trise + 105n
  let tpeak = trise + 100n
  let tend  = trise + 0.49u
  let thold = trise + 1.48u
  let rise  = k + 1

  * decision 100 ns after the edge, and still held before the next
  let early = -1e3
  let late  = -1e3
  meas tran early find v(out_h) at=$&tdec
  meas tran late find v(out_h) at=$&thold
  if early < -1 | late < -1
    let failed = failed + 1
  end
  if (early > outmid) ne expect[k-1] | (late > outmid) ne expect[k-1]
    let wrong = wrong + 1
  end

  * delay from the strobe's mid-point
  let dly = -1
  meas tran dly trig v(clk_h) val=$&clkmid rise=$&rise targ v(out_h) val=$&outmid cross=1 td=$&trise
  if dly < 0
    let failed = failed + 1
  end
  if dly > delaymax
    let delaymax = dly
  end

  * kickback as the step a floating 100 fF node would keep
  * The charge that the source resistor returns over the high phase is the
  * charge that the comparator took from the node.
  let qp = 1
  let qn = 1
  meas tran qp integ ip from=$&tpre to=$&tend
  meas tran qn integ in from=$&tpre to=$&tend
  if qp = 1 | qn = 1
    let failed = failed + 1
  end
  if abs(qp)/100f > kickmax
    let kickmax = abs(qp)/100f
  end
  if abs(qn)/100f > kickmax
    let kickmax = abs(qn)/100f
  end
  if abs(qp - qn)/100f > kickdiff
    let kickdiff = abs(qp - qn)/100f
  end

  * transient peak on the bench nodes
  let vp0 = -1e3
  let vpl = -1e3
  let vph = -1e3
  let vn0 = -1e3
  let vnl = -1e3
  let vnh = -1e3
  meas tran vp0 find v(inp) at=$&tpre
  meas tran vpl min v(inp) from=$&trise to=$&tpeak
  meas tran vph max v(inp) from=$&trise to=$&tpeak
  meas tran vn0 find v(inn) at=$&tpre
  meas tran vnl min v(inn) from=$&trise to=$&tpeak
  meas tran vnh max v(inn) from=$&trise to=$&tpeak
  if vp0 < -1 | vpl < -1 | vph < -1 | vn0 < -1 | vnl < -1 | vnh < -1
    let failed = failed + 1
  end
  let peak = max(max(vp0 - vpl, vph - vp0), max(vn0 - vnl, vnh - vn0))
  if peak > peakmax
    let peakmax = peak
  end

  let k = k + 1
end

* supply current over the last bit and its precharge phase
let iper = 1
let ipre = 1
meas tran iper avg i(vvin) from=17.5u to=19u
meas tran ipre avg i(vvin) from=19.1u to=19.9u
if iper = 1 | ipre = 1
  let failed = failed + 1
end

let delay_ns         = delaymax*1e9
let kickback_mv      = kickmax*1e3
let kickback_diff_mv = kickdiff*1e3
let kickback_peak_mv = peakmax*1e3
let ion_ua           = -iper*1e6
let iprecharge_ua    = -ipre*1e6
echo "measures_failed = $&failed"
echo "decisions_wrong = $&wrong"
echo "delay_ns = $&delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "ion_ua = $&ion_ua"
echo "iprecharge_ua = $&iprecharge_ua"
.endc
.end
