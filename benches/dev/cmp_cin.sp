comparator input capacitance from the charge of an input step
* ------------------------------------------------------------------------
* cmp_cin.sp  comparator input capacitance per side
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- Parameters
.param vcl  = {min(vdd, 2.9)}
.param step = 10m

* ---------------------------------------------------------------- Force
vvin     vin    0      {vdd}
vvcl     vcl    0      {vcl}
rcal     vcl    cal_h  1k
ren      vcl    en_h   1k

* strobes at 1 us and 2.5 us
vstrobe  strobe 0      pulse(0 {vcl} 1u 10n 10n 0.49u 1.5u)
rstrobe  strobe clk_h  1k

* input steps
* One step lands in the precharge phase (2.0 us) and one after the second
* decision (2.7 us). inn sits 1 mV low so that every decision is the same.
vcm      cm     0      1.7
vstep    inp    cm     pwl(0 0 2u 0 2.01u {step} 2.2u {step} 2.21u 0
+                          2.7u 0 2.71u {step} 2.9u {step} 2.91u 0)
vinn     inn    cm     -1m
xload    0      out_h  0      0    sg13_hv_nmos w=2u l=0.6u ng=1

* ---------------------------------------------------------------- DUT
* cal_hb and en_hb held low: the NMOS supply bleeds stay off, as without VAON
xdut     vin    0      inp    inn  clk_h cal_h en_h 0 0 out_h  comparator

* ---------------------------------------------------------------- Options
* rshunt gives every node a DC path. Without it the op with the latches
* fails at -40 C.
.option method=gear reltol=1e-4 rshunt=1e12
.save i(vstep) v(out_h) v(vin) v(xdut.an) v(xdut.ptail)

* ---------------------------------------------------------------- control
.control
set num_threads=1
compose commons values 1.7 2.0 2.4
let stepv    = 10m
let failed   = 0
let cpre     = 0
let cdec     = 0
let vdsmin   = 10
let c = 0
while c < 3
  let cmv = commons[c]
  alter vcm dc = $&cmv
  tran 1n 3u

  * charge drawn by each step, less the quiet leakage
  let qpre  = 1
  let qdec  = 1
  let qbase = 1
  let vout  = -1
  let vds   = -1
  meas tran qpre integ i(vstep) from=1.99u to=2.1u
  meas tran qdec integ i(vstep) from=2.69u to=2.8u
  meas tran qbase integ i(vstep) from=2.3u to=2.41u
  meas tran vout find v(out_h) at=2.8u
  let vdsv = v(xdut.an) - v(xdut.ptail)
  meas tran vds find vdsv at=2.4u
  if qpre = 1 | qdec = 1 | qbase = 1 | vout < 0 | vds < 0
    let failed = failed + 1
  end
  if vout < v(vin)[0]/2
    let failed = failed + 1
  end

  let cp = abs(qpre - qbase)/stepv
  let cd = abs(qdec - qbase)/stepv
  if cp > cpre
    let cpre = cp
  end
  if cd > cdec
    let cdec = cd
  end
  if vds < vdsmin
    let vdsmin = vds
  end
  let cpf = cp*1e15
  let cdf = cd*1e15
  echo "cm $&cmv V: precharge $&cpf fF, decided $&cdf fF, preamplifier vds $&vds V"
  destroy
  let c = c + 1
end

let cin_precharge_ff = cpre*1e15
let cin_decided_ff   = cdec*1e15
echo "measures_failed = $&failed"
echo "cin_precharge_ff = $&cin_precharge_ff"
echo "cin_decided_ff = $&cin_decided_ff"
echo "preamp_vds_min = $&vdsmin"
.endc
.end
