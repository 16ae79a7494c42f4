* bias_op.sp  bias operating point and triode-gate headroom
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Force
*------------------------------------------------------------------------------
vvin  vin    0      {vdd}
ven   en_src 0      {min(vdd, 2.9)}
ren   en_src en_h   1k

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xdut vin 0 en_h ib_ea ib_dac ib_ffa ib_sum ib_ss bias_ok_h bias

* diode loads, the EA's behind a current probe
vpea  ib_ea  ld_ea  0
xlea  ld_ea  ld_ea  0 0 sg13_hv_nmos w=2u l=2u ng=1
xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlffa ib_ffa ib_ffa 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlsum ib_sum ib_sum 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlss  ib_ss  ib_ss  0 0 sg13_hv_nmos w=2u l=2u ng=1

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
op

let ib_ea_ua        = 1e6*i(vpea)
let vr_v            = v(xdut.vr)
let vr_headroom_v   = v(vin) - v(xdut.vr)
let feed_margin_v   = abs(@n.xdut.xmvr.nsg13_hv_pmos[vds]) - @n.xdut.xmvr.nsg13_hv_pmos[vdss]
let triode_ron_kohm = 1e-3*(v(xdut.rm) - v(xdut.src))/@n.xdut.xmr.nsg13_hv_nmos[ids]
echo "ib_ea_ua = $&ib_ea_ua"
echo "vr_v = $&vr_v"
echo "vr_headroom_v = $&vr_headroom_v"
echo "feed_margin_v = $&feed_margin_v"
echo "triode_ron_kohm = $&triode_ron_kohm"
.endc

.end
