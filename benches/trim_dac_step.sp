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
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save vfa#branch vfb#branch vaon

* difference fold_a - fold_b at each code, in nA
let hi = v(vaon)
let diff = vector(32)
let total = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vt4 dc = $&b4*$&hi
  alter vt3 dc = $&b3*$&hi
  alter vt2 dc = $&b2*$&hi
  alter vt1 dc = $&b1*$&hi
  alter vt0 dc = $&b0*$&hi
  op
  let ia = -i(vfa)
  let ib = -i(vfb)
  let diff[code] = 1e9*(ia - ib)
  let total[code] = 1e9*(ia + ib)
  let code = code + 1
end

* steps against the mean step
let mean_step = (diff[31] - diff[0])/31
let step_min = 1e9
let step_max = -1e9
let code = 1
while code < 32
  let step = diff[code] - diff[code - 1]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
let dnl_max_lsb = max(abs(step_max/mean_step - 1), abs(step_min/mean_step - 1))
let unit_na = mean_step/2
let full_scale_na = total[0]
let total_spread = (max(total) - min(total))/mean(total)
echo "unit_na = $&unit_na"
echo "full_scale_na = $&full_scale_na"
echo "total_spread = $&total_spread"
echo "step_min_lsb = $&step_min/$&mean_step"
echo "dnl_max_lsb = $&dnl_max_lsb"
.endc
.end
