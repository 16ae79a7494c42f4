comparator input offset by bisection
* ------------------------------------------------------------------------
* cmp_offset.sp  comparator offset and memory by bisection
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- Parameters
.param vcl    = {min(vdd, 2.9)}
.param cratio = 1

* ---------------------------------------------------------------- Force
vvin     vin   0     {vdd}
vvcl     vcl   0     {vcl}
rcal     vcl   cal_h 1k
ren      vcl   en_h  1k

* setting strobe at 1 us, trial strobe at 2.5 us
vstrobe  strobe 0    pulse(0 {vcl} 1u 10n 10n 0.49u 1.5u)
rstrobe  strobe clk_h 1k

* inputs
* The setting difference (+-40 mV, set by alter) holds until 1.75 us and
* leaves the trial difference alone for the second strobe.
vcm      cm    0     1.7
vprep    prep  cm    pulse(20m 0 1.75u 10n 10n 100u 200u)
vtrialp  srcp  prep  0
vpren    cm    pren  pulse(20m 0 1.75u 10n 10n 100u 200u)
vtrialn  pren  srcn  0

* error amplifier nodes
rsrcp    srcp  inp   100k
rsrcn    srcn  inn   100k
cnodep   inp   0     100f
cnoden   inn   0     {100f*cratio}

* down-shifter input gate
xload    0     out_h 0     0    sg13_hv_nmos w=2u l=0.6u ng=1

* ---------------------------------------------------------------- DUT
* cal_hb and en_hb held low: the NMOS supply bleeds stay off, as without VAON
xdut     vin   0     inp   inn  clk_h cal_h en_h 0 0 out_h  comparator

* ---------------------------------------------------------------- Options
* rshunt gives every node a DC path. Without it the op with the latches
* can fail at -40 C.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(vin) v(out_h)

* ---------------------------------------------------------------- control
.control
set num_threads=1
compose commons values 1.7 2.0 2.4

let failed  = 0
let offmax  = 0
let memmax  = 0
let meanmax = 0
let c = 0
while c < 3
  let cmv = commons[c]
  alter vcm dc = $&cmv
  let thup = 0
  let p = 0
  while p < 2
    let half = 20m - 40m*p
    alter @vprep[pulse] = [ $&half 0 1.75u 10n 10n 100u 200u ]
    alter @vpren[pulse] = [ $&half 0 1.75u 10n 10n 100u 200u ]

    * decision is 1 at hi and 0 at lo
    let lo = -20m
    let hi = 20m
    let n = 0
    while n < 12
      let mid   = (lo + hi)/2
      let trial = mid/2
      alter vtrialp dc = $&trial
      alter vtrialn dc = $&trial
      tran 1n 3u
      let vout = -1e3
      meas tran vout find v(out_h) at=2.9u
      let vinv = v(vin)[0]
      if vout < -1
        let failed = failed + 1
      end
      if vout > vinv/2
        let hi = mid
      else
        let lo = mid
      end
      destroy
      let n = n + 1
    end
    if lo = -20m | hi = 20m
      let failed = failed + 1
    end
    let th = (lo + hi)/2
    if abs(th) > offmax
      let offmax = abs(th)
    end
    if p = 0
      let thup = th
    else
      if abs(th - thup) > memmax
        let memmax = abs(th - thup)
      end
      if abs(th + thup)/2 > abs(meanmax)
        let meanmax = (th + thup)/2
      end
    end
    let thmv  = th*1e3
    let setmv = 2*half*1e3
    echo "threshold at $&cmv V after $&setmv mV: $&thmv mV"
    let p = p + 1
  end
  let c = c + 1
end

let offset_mv      = offmax*1e3
let offset_mean_mv = meanmax*1e3
let memory_mv      = memmax*1e3
echo "measures_failed = $&failed"
echo "offset_mv = $&offset_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "memory_mv = $&memory_mv"
.endc
.end
