ls_down_states: static levels, current and gate stress of ls_down
* ------------------------------------------------------------------
* ls_down_states.sp  ls_down static states and device stress
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Force
* ------------------------------------------------------------------
* one instance per case: VIN, VAON present or absent, in_h level
vs27   vs27  0 2.7
vs36   vs36  0 3.6
vin16  in16  0 1.6
vin30  in30  0 3.0
vin05  in05  0 0.5

va27l  a27l  0 {vaon}
va27h  a27h  0 {vaon}
va36l  a36l  0 {vaon}
va36m  a36m  0 {vaon}
va36h  a36h  0 {vaon}
va36c  a36c  0 {vaon}
va0l   a0l   0 {vaon}
va0d   a0d   0 {vaon}

* ------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------
x27l vs27 a27l 0 0    o27l ls_down
x27h vs27 a27h 0 vs27 o27h ls_down
x36l vs36 a36l 0 0    o36l ls_down
x36m vs36 a36m 0 in16 o36m ls_down
x36h vs36 a36h 0 in30 o36h ls_down
x36c vs36 a36c 0 vs36 o36c ls_down
x0l  0    a0l  0 0    o0l  ls_down
x0d  0    a0d  0 in05 o0d  ls_down
x36n vs36 0    0 in30 o36n ls_down

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
op

foreach case 27l 27h 36l 36m 36h 36c 0l 0d
  let level = v(o{$case})
  let iq = -i(va{$case}) * 1e6
  echo "case $case: out=$&level iq_vaon_ua=$&iq"
end

* levels and current
let out_low_max_v  = max(max(max(v(o27l), v(o36l)), max(v(o0l), v(o0d))), v(o36n))
let out_high_min_v = min(min(v(o27h), v(o36m)), min(v(o36h), v(o36c)))
let iq_max_ua = 0
foreach case 27l 27h 36l 36m 36h 36c 0l 0d
  let iq_max_ua = max(iq_max_ua, -i(va{$case}) * 1e6)
end

* hv gate stress at VIN 3.6 V, in_h up to 3.0 V in lasting states and
* VIN while CAL is high
let hv_vgs_max_v = 0
let hv_vg_any_max_v = 0
let hv_vgs_cal_v = 0
foreach case 36l 36m 36h 36n 36c
  let worst = 0
  let vgs = @n.x{$case}.xmin.nsg13_hv_nmos[vgs]
  let vgd = vgs - @n.x{$case}.xmin.nsg13_hv_nmos[vds]
  let worst = max(vgs, vgd)
  let hv_vg_any_max_v = max(hv_vg_any_max_v, max(abs(vgs), abs(vgd)))
  foreach dev xmip xmvp
    let vgs = @n.x{$case}.{$dev}.nsg13_hv_pmos[vgs]
    let vgd = vgs - @n.x{$case}.{$dev}.nsg13_hv_pmos[vds]
    let worst = max(worst, max(vgs, vgd))
    let hv_vg_any_max_v = max(hv_vg_any_max_v, max(abs(vgs), abs(vgd)))
  end
  if $case eq 36c
    let hv_vgs_cal_v = worst
  else
    let hv_vgs_max_v = max(hv_vgs_max_v, worst)
  end
end

* lv devices, every terminal pair
let lv_v_max_v = 0
foreach case 27l 27h 36l 36m 36h 36c 0l 0d
  let vgs = @n.x{$case}.xmon.nsg13_lv_nmos[vgs]
  let vds = @n.x{$case}.xmon.nsg13_lv_nmos[vds]
  let lv_v_max_v = max(lv_v_max_v, max(max(abs(vgs), abs(vds)), abs(vgs - vds)))
  let vgs = @n.x{$case}.xmop.nsg13_lv_pmos[vgs]
  let vds = @n.x{$case}.xmop.nsg13_lv_pmos[vds]
  let lv_v_max_v = max(lv_v_max_v, max(max(abs(vgs), abs(vds)), abs(vgs - vds)))
end

echo "out_low_max_v = $&out_low_max_v"
echo "out_high_min_v = $&out_high_min_v"
echo "iq_max_ua = $&iq_max_ua"
echo "hv_vgs_max_v = $&hv_vgs_max_v"
echo "hv_vgs_cal_v = $&hv_vgs_cal_v"
echo "hv_vg_any_max_v = $&hv_vg_any_max_v"
echo "lv_v_max_v = $&lv_v_max_v"
.endc

.end
