ls_up_states: static levels, current and gate stress of ls_up
* ------------------------------------------------------------------
* ls_up_states.sp  ls_up static states and device stress
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Force
* ------------------------------------------------------------------
* one instance per case: VIN 2.7 or 3.6, VAON present or absent, in
vaon   aon   0 {vaon}
vinhi  inhi  0 {vaon}

vs27a0 vs27a0 0 2.7
vs27a1 vs27a1 0 2.7
vs27n0 vs27n0 0 2.7
vs36a0 vs36a0 0 3.6
vs36a1 vs36a1 0 3.6
vs36n0 vs36n0 0 3.6

* ------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------
x27a0 vs27a0 aon 0 0    oh27a0 ob27a0 ls_up
x27a1 vs27a1 aon 0 inhi oh27a1 ob27a1 ls_up
x27n0 vs27n0 0   0 0    oh27n0 ob27n0 ls_up
x36a0 vs36a0 aon 0 0    oh36a0 ob36a0 ls_up
x36a1 vs36a1 aon 0 inhi oh36a1 ob36a1 ls_up
x36n0 vs36n0 0   0 0    oh36n0 ob36n0 ls_up

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
op

foreach case 27a0 27a1 27n0 36a0 36a1 36n0
  let iq = -i(vs{$case}) * 1e6
  let high = v(oh{$case})
  let low = v(ob{$case})
  let clamp = v(x{$case}.vcl)
  echo "case $case: out_h=$&high outb_h=$&low vcl=$&clamp iq_ua=$&iq"
end

* levels
let out_low_max_v  = max(max(max(v(oh27a0), v(ob27a1)), max(v(oh36a0), v(ob36a1))), max(max(v(oh27n0), v(ob27n0)), max(v(oh36n0), v(ob36n0))))
let out_high_min_v = min(min(v(ob27a0), v(oh27a1)), min(v(ob36a0), v(oh36a1)))
let iq_max_ua      = max(max(-i(vs27a0), -i(vs27a1)), max(-i(vs36a0), -i(vs36a1))) * 1e6
let iq_vaon_ua     = -i(vaon) * 1e6
let vcl_max_v      = max(v(x36a0.vcl), v(x36a1.vcl))

* hv gate stress at VIN 3.6 V. The models report PMOS values as source
* minus gate, so one formula serves both types. The source is taken as
* whichever end gives the larger stress.
let hv_vgs_max_v = 0
let hv_vg_any_max_v = 0
foreach case 36a0 36a1 36n0
  foreach dev xmref xmd4 xmd3 xmd2 xmd1 xmfol xmbl xmnc2 xmnc1 xmnv xmkg xmkc xmc1 xmc2 xmon xmobn
    let vgs = @n.x{$case}.{$dev}.nsg13_hv_nmos[vgs]
    let vgd = vgs - @n.x{$case}.{$dev}.nsg13_hv_nmos[vds]
    let hv_vgs_max_v = max(hv_vgs_max_v, max(vgs, vgd))
    let hv_vg_any_max_v = max(hv_vg_any_max_v, max(abs(vgs), abs(vgd)))
  end
  foreach dev xmpm xmpg xmnd xmnpu xml1 xml2 xmop xmobp
    let vgs = @n.x{$case}.{$dev}.nsg13_hv_pmos[vgs]
    let vgd = vgs - @n.x{$case}.{$dev}.nsg13_hv_pmos[vds]
    let hv_vgs_max_v = max(hv_vgs_max_v, max(vgs, vgd))
    let hv_vg_any_max_v = max(hv_vg_any_max_v, max(abs(vgs), abs(vgd)))
  end
end

* lv devices, every terminal pair, every case
let lv_v_max_v = 0
foreach case 27a0 27a1 27n0 36a0 36a1 36n0
  foreach dev xmin xmi1 xmi2
    let vgs = @n.x{$case}.{$dev}.nsg13_lv_nmos[vgs]
    let vds = @n.x{$case}.{$dev}.nsg13_lv_nmos[vds]
    let lv_v_max_v = max(lv_v_max_v, max(max(abs(vgs), abs(vds)), abs(vgs - vds)))
  end
  let vgs = @n.x{$case}.xmip.nsg13_lv_pmos[vgs]
  let vds = @n.x{$case}.xmip.nsg13_lv_pmos[vds]
  let lv_v_max_v = max(lv_v_max_v, max(max(abs(vgs), abs(vds)), abs(vgs - vds)))
end

echo "out_low_max_v = $&out_low_max_v"
echo "out_high_min_v = $&out_high_min_v"
echo "iq_max_ua = $&iq_max_ua"
echo "iq_vaon_ua = $&iq_vaon_ua"
echo "vcl_max_v = $&vcl_max_v"
echo "hv_vgs_max_v = $&hv_vgs_max_v"
echo "hv_vg_any_max_v = $&hv_vg_any_max_v"
echo "lv_v_max_v = $&lv_v_max_v"
.endc

.end
