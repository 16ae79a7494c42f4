* trim_dac_step.sp  trim DAC fold currents over all 32 codes
*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
vvin  vin  0 {vdd}
vvaon vaon 0 {vaon}

* bias current as the bias block's ib_dac delivers it
iib vin bias 5u

* folds held near their operating level in the EA
vfa fold_a 0 0.2
vfb fold_b 0 0.2

rch cal_h 0 1k

vt4 t4_s 0 0
vt3 t3_s 0 0
vt2 t2_s 0 0
vt1 t1_s 0 0
vt0 t0_s 0 0
rt4 t4_s trim4 1k
rt3 t3_s trim3 1k
rt2 t2_s trim2 1k
rt1 t1_s trim1 1k
rt0 t0_s trim0 1k

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xdac vin vaon 0 fold_a fold_b bias cal_h trim4 trim3 trim2 trim1 trim0 trim_dac

*------------------------------------------------------------------------------
* First guess
*------------------------------------------------------------------------------
* The reference loop (pnp, rppd, PMOS mirror, diode) needed gmin stepping at
* every point from ngspice's own guess.
.nodeset v(bias)=1.5 v(xdac.ve)=0.65 v(xdac.vr)=0.65 v(xdac.nd)=0.65
.nodeset v(xdac.pd)={vdd-1.05}

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save vfa#branch vfb#branch vaon

* fold currents at each code, in nA
* Each op opens a new plot, so the loop keeps its state in shell variables.
op
let hi = v(vaon)
set hi = "$&hi"
set fold_a = ""
set fold_b = ""
set code = 0
while $code < 32
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let v4 = b4*$hi
  let v3 = b3*$hi
  let v2 = b2*$hi
  let v1 = b1*$hi
  let v0 = b0*$hi
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let ia = -1e9*i(vfa)
  let ib = -1e9*i(vfb)
  set fold_a = "$fold_a $&ia"
  set fold_b = "$fold_b $&ib"
  let next = $code + 1
  set code = "$&next"
end
* compose reads a list with a minus sign as one expression, so the two
* fold currents, both positive, are kept apart until here.
compose ia values $fold_a
compose ib values $fold_b
let diff = ia - ib
let total = ia + ib

* steps against the mean step
let mean_step = (diff[31] - diff[0])/31
let step = vector(31)
let code = 1
while code < 32
  let step[code - 1] = (diff[code] - diff[code - 1])/mean_step
  let code = code + 1
end
let step_min_lsb = vecmin(step)
let step_max_lsb = vecmax(step)
let dnl_max_lsb = vecmax(abs(step - 1))
let unit_na = mean_step/2
let full_scale_na = total[0]
let total_spread = (vecmax(total) - vecmin(total))/mean(total)
echo "unit_na = $&unit_na"
echo "full_scale_na = $&full_scale_na"
echo "total_spread = $&total_spread"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
.endc
.end
