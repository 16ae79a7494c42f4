bias_states: bias static states, idle current and gate stress
* ------------------------------------------------------------------
* bias_states.sp  bias static states and device stress
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Force
* ------------------------------------------------------------------
* one instance per case: VIN 2.7 or 3.6, en_h low or high
vs27off vs27off 0 2.7
vs27on  vs27on  0 2.7
vs36off vs36off 0 3.6
vs36on  vs36on  0 3.6
ven27   en27    0 2.7
ven36   en36    0 2.9

* ------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------
.subckt load ib_ea ib_dac ib_ffa ib_sum ib_ss
xlea  ib_ea  ib_ea  0 0 sg13_hv_nmos w=2u l=2u ng=1
xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlffa ib_ffa ib_ffa 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlsum ib_sum ib_sum 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlss  ib_ss  ib_ss  0 0 sg13_hv_nmos w=2u l=2u ng=1
.ends load

x27off vs27off 0 0    ea27off dac27off ffa27off sum27off ss27off ok27off bias
x27on  vs27on  0 en27 ea27on  dac27on  ffa27on  sum27on  ss27on  ok27on  bias
x36off vs36off 0 0    ea36off dac36off ffa36off sum36off ss36off ok36off bias
x36on  vs36on  0 en36 ea36on  dac36on  ffa36on  sum36on  ss36on  ok36on  bias
xl27off ea27off dac27off ffa27off sum27off ss27off load
xl27on  ea27on  dac27on  ffa27on  sum27on  ss27on  load
xl36off ea36off dac36off ffa36off sum36off ss36off load
xl36on  ea36on  dac36on  ffa36on  sum36on  ss36on  load

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
op

foreach case 27off 27on 36off 36on
  let supply = -i(vs{$case}) * 1e6
  let good = v(ok{$case})
  let load_ea = v(ea{$case})
  let high = v(x{$case}.vhi)
  echo "case $case: i_vin_ua=$&supply bias_ok_h=$&good v_ib_ea=$&load_ea vhi=$&high"
end

let iq_off_ua     = max(-i(vs27off), -i(vs36off)) * 1e6
let bias_ok_off_v = max(v(ok27off), v(ok36off))
let bias_ok_on_v  = min(v(ok27on), v(ok36on))
let bias_ok_max_v = max(v(ok27on), v(ok36on))

* hv gate stress at VIN 3.6 V. The models report PMOS values as source
* minus gate, so one formula serves both types. The source is taken as
* whichever end gives the larger stress.
let hv_vgs_max_v = 0
let hv_vg_any_max_v = 0
foreach case 36off 36on
  foreach dev xdc6 xdc5 xdc4 xdc3 xdc2 xdc1 xmneb xmn1 xmn2 xmr xmsw xmnr xdv3 xdv2 xdv1 xdvr xmsd xmsr xmsi xncb xnk1 xnkr xny2 xny3 xno2 xno3 xno4
    let vgs = @n.x{$case}.{$dev}.nsg13_hv_nmos[vgs]
    let vgd = vgs - @n.x{$case}.{$dev}.nsg13_hv_nmos[vds]
    let hv_vgs_max_v = max(hv_vgs_max_v, max(vgs, vgd))
    let hv_vg_any_max_v = max(hv_vg_any_max_v, max(abs(vgs), abs(vgd)))
  end
  foreach dev xmpeb xmp1 xmp2 xmvr xmsu xmcb xmoa xmca xmod xmcd xmof xmcf xmos xmcs xmot xmct xmk1 xmkd xmy1 xmo1
    let vgs = @n.x{$case}.{$dev}.nsg13_hv_pmos[vgs]
    let vgd = vgs - @n.x{$case}.{$dev}.nsg13_hv_pmos[vds]
    let hv_vgs_max_v = max(hv_vgs_max_v, max(vgs, vgd))
    let hv_vg_any_max_v = max(hv_vg_any_max_v, max(abs(vgs), abs(vgd)))
  end
end

echo "iq_off_ua = $&iq_off_ua"
echo "bias_ok_off_v = $&bias_ok_off_v"
echo "bias_ok_on_v = $&bias_ok_on_v"
echo "bias_ok_max_v = $&bias_ok_max_v"
echo "hv_vgs_max_v = $&hv_vgs_max_v"
echo "hv_vg_any_max_v = $&hv_vg_any_max_v"
.endc

.end
