comparator gate stress and supply current with the header off
* ------------------------------------------------------------------------
* cmp_off.sp  comparator gate stress in the lasting states
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- Parameters
.param vstress = 3.6
.param vcl     = {min(vstress, 2.9)}
.param vinput  = 2.4

* ---------------------------------------------------------------- Force
vvin     vin    0      {vstress}

* controls
* The op points take the dc values. The transient calibrates, strobes once
* and drops cal_h at 3 us.
vcal     calsrc 0      dc 0 pwl(0 {vcl} 3u {vcl} 3.01u 0)
ven      ensrc  0      dc {vcl}
vstrobe  strobe 0      dc 0 pulse(0 {vcl} 1u 10n 10n 0.49u 100u)
rcal     calsrc cal_h  1k
ren      ensrc  en_h   1k
rstrobe  strobe clk_h  1k

* error amplifier nodes
vinp     srcp   0      {vinput}
vinn     srcn   0      {vinput - 10m}
rsrcp    srcp   inp    100k
rsrcn    srcn   inn    100k

* down-shifter input gate
xload    0      out_h  0      0    sg13_hv_nmos w=2u l=0.6u ng=1

* ---------------------------------------------------------------- DUT
* cal_hb and en_hb held low: the NMOS supply bleeds stay off, as without VAON
xdut     vin    0      inp    inn  clk_h cal_h en_h 0 0 out_h  comparator

* ---------------------------------------------------------------- Options
* rshunt gives the dead comparator's nodes a DC path. Without it the op
* fails at -40 C and falls back silently to a transient op with cal_h high.
.option method=gear reltol=1e-4 rshunt=1e12

* ---------------------------------------------------------------- control
.control
set num_threads=1
define lo(a, b) (a + b - abs(a - b))/2
define hi(a, b) (a + b + abs(a - b))/2
define nvgs(g, d, s) abs(g - lo(d, s))
define pvgs(g, d, s) abs(hi(d, s) - g)

set devices = ( xncal xnen xnbias xhead xbcal xben xptail xpinp xpinn xpldn xpldp
+ xpck1 xnck1 xpck2 xnck2 xtail xinp xinn xnxp xnxn xpxp xpxn xdmp xdmn
+ xprxn xprxp xprdp xprdn xpset xnset xpres xnres xpqr xpqq xnqr xnqq
+ xpbs xpbq xnbs xnbq xpout xnout )

* states: regulating, EN low with CAL high, no VAON
let vclv   = 2.9
let failed = 0
let worst  = 0
let state  = 1
while state < 4
  let calset = 0
  let enset  = 0
  if state = 1
    let enset = vclv
  end
  if state = 2
    let calset = vclv
  end
  alter vcal dc = $&calset
  alter ven dc = $&enset
  op
  if abs(v(cal_h) - calset) > 0.1 | abs(v(en_h) - enset) > 0.1
    let failed = failed + 1
  end

  * header, bias and bleed
  let g_xncal  = nvgs(v(cal_h), v(xdut.gate), v(xdut.mid))
  let g_xnen   = nvgs(v(en_h), v(xdut.mid), v(xdut.bias))
  let g_xnbias = nvgs(v(xdut.bias), v(xdut.bias), 0)
  let g_xhead  = pvgs(v(xdut.gate), v(xdut.vdd), v(vin))
  let g_xbcal  = pvgs(v(cal_h), 0, v(xdut.vdd))
  let g_xben   = pvgs(v(en_h), 0, v(xdut.vdd))

  * preamplifier
  let g_xptail = nvgs(v(xdut.bias), v(xdut.ptail), 0)
  let g_xpinp  = nvgs(v(inp), v(xdut.an), v(xdut.ptail))
  let g_xpinn  = nvgs(v(inn), v(xdut.ap), v(xdut.ptail))
  let g_xpldn  = pvgs(v(xdut.an), v(xdut.an), v(xdut.vdd))
  let g_xpldp  = pvgs(v(xdut.ap), v(xdut.ap), v(xdut.vdd))

  * clock
  let g_xpck1  = pvgs(v(clk_h), v(xdut.clkb), v(xdut.vdd))
  let g_xnck1  = nvgs(v(clk_h), v(xdut.clkb), 0)
  let g_xpck2  = pvgs(v(xdut.clkb), v(xdut.clk), v(xdut.vdd))
  let g_xnck2  = nvgs(v(xdut.clkb), v(xdut.clk), 0)

  * latch
  let g_xtail  = nvgs(v(xdut.clk), v(xdut.tail), 0)
  let g_xinp   = nvgs(v(xdut.ap), v(xdut.dp), v(xdut.tail))
  let g_xinn   = nvgs(v(xdut.an), v(xdut.dn), v(xdut.tail))
  let g_xnxp   = nvgs(v(xdut.xp), v(xdut.xn), v(xdut.dp))
  let g_xnxn   = nvgs(v(xdut.xn), v(xdut.xp), v(xdut.dn))
  let g_xpxp   = pvgs(v(xdut.xp), v(xdut.xn), v(xdut.vdd))
  let g_xpxn   = pvgs(v(xdut.xn), v(xdut.xp), v(xdut.vdd))
  let g_xdmp   = nvgs(v(xdut.ap), v(xdut.clk), v(xdut.clk))
  let g_xdmn   = nvgs(v(xdut.an), v(xdut.clk), v(xdut.clk))
  let g_xprxn  = pvgs(v(xdut.clk), v(xdut.xn), v(xdut.vdd))
  let g_xprxp  = pvgs(v(xdut.clk), v(xdut.xp), v(xdut.vdd))
  let g_xprdp  = pvgs(v(xdut.clk), v(xdut.dp), v(xdut.vdd))
  let g_xprdn  = pvgs(v(xdut.clk), v(xdut.dn), v(xdut.vdd))

  * SR latch and output
  let g_xpset  = pvgs(v(xdut.xn), v(xdut.set), v(xdut.vdd))
  let g_xnset  = nvgs(v(xdut.xn), v(xdut.set), 0)
  let g_xpres  = pvgs(v(xdut.xp), v(xdut.reset), v(xdut.vdd))
  let g_xnres  = nvgs(v(xdut.xp), v(xdut.reset), 0)
  let g_xpqr   = pvgs(v(xdut.reset), v(xdut.qr), v(xdut.vdd))
  let g_xpqq   = pvgs(v(xdut.qb), v(xdut.q), v(xdut.qr))
  let g_xnqr   = nvgs(v(xdut.reset), v(xdut.q), 0)
  let g_xnqq   = nvgs(v(xdut.qb), v(xdut.q), 0)
  let g_xpbs   = pvgs(v(xdut.set), v(xdut.qbs), v(xdut.vdd))
  let g_xpbq   = pvgs(v(xdut.q), v(xdut.qb), v(xdut.qbs))
  let g_xnbs   = nvgs(v(xdut.set), v(xdut.qb), 0)
  let g_xnbq   = nvgs(v(xdut.q), v(xdut.qb), 0)
  let g_xpout  = pvgs(v(xdut.qb), v(out_h), v(xdut.vdd))
  let g_xnout  = nvgs(v(xdut.qb), v(out_h), 0)

  compose vgs values $&g_xncal $&g_xnen $&g_xnbias $&g_xhead $&g_xbcal $&g_xben
  + $&g_xptail $&g_xpinp $&g_xpinn $&g_xpldn $&g_xpldp
  + $&g_xpck1 $&g_xnck1 $&g_xpck2 $&g_xnck2 $&g_xtail $&g_xinp $&g_xinn
  + $&g_xnxp $&g_xnxn $&g_xpxp $&g_xpxn $&g_xdmp $&g_xdmn
  + $&g_xprxn $&g_xprxp $&g_xprdp $&g_xprdn $&g_xpset $&g_xnset $&g_xpres $&g_xnres
  + $&g_xpqr $&g_xpqq $&g_xnqr $&g_xnqq $&g_xpbs $&g_xpbq $&g_xnbs $&g_xnbq
  + $&g_xpout $&g_xnout
  if length(vgs) ne 42
    let failed = failed + 1
  end

  * worst device
  let vgsmax = vecmax(vgs)
  let i = 0
  while i < length(vgs)
    if vgs[i] = vgsmax
      let worst = i + 1
    end
    let i = i + 1
  end
  set device = $devices[$&worst]

  let iq_ua = -i(vvin)*1e6
  print v(xdut.gate) v(xdut.bias) v(xdut.vdd) v(xdut.ap) v(xdut.clk) v(xdut.tail) v(xdut.xn) v(out_h)
  if state = 1
    echo "worst device regulating: $device"
    echo "vgs_max_regulating = $&vgsmax"
    echo "iq_regulating_ua = $&iq_ua"
  end
  if state = 2
    echo "worst device with EN low: $device"
    echo "vgs_max_en_low = $&vgsmax"
    echo "iq_en_low_ua = $&iq_ua"
  end
  if state = 3
    echo "worst device without VAON: $device"
    echo "vgs_max_no_vaon = $&vgsmax"
    echo "iq_no_vaon_ua = $&iq_ua"
  end
  let state = state + 1
end

* header turn-off after a decision
alter ven dc = $&vclv
tran 1n 13u
let vhold = -1
let toff  = -1
let vend  = -1
let ioff  = 1
meas tran vhold find v(out_h) at=2.9u
meas tran toff when v(xdut.vdd)=2.5 fall=1
meas tran vend find v(xdut.vdd) at=13u
meas tran ioff avg i(vvin) from=12u to=13u
if vhold < 0 | toff < 0 | vend < 0 | ioff = 1
  let failed = failed + 1
end

let off_settle_us   = (toff - 3.005u)*1e6
let iq_after_off_ua = -ioff*1e6
echo "measures_failed = $&failed"
echo "out_h_before_off = $&vhold"
echo "off_settle_us = $&off_settle_us"
echo "vdd_after_off = $&vend"
echo "iq_after_off_ua = $&iq_after_off_ua"
.endc
.end
