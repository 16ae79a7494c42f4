bias_dc: bias output compliance and bias good supply threshold
* ------------------------------------------------------------------
* bias_dc.sp  output compliance and bias good threshold
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------
.param ven_high = {min(vdd, 2.9)}

* ------------------------------------------------------------------
* Force
* ------------------------------------------------------------------
* compliance: ib_ea and ib_ss into swept sources
vvin  vin    0 {vdd}
ven   en_h   0 {ven_high}
vout  ib_ea  0 1.0
vouts ib_ss  0 1.0

* threshold: en_h follows VIN below 2.9 V as the up-shifter's does
vsup  sup    0 3.0
esup  en_sup 0 sup 0 1

* ------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------
xdut vin 0 en_h ib_ea ib_dac ib_ffa ib_sum ib_ss bias_ok_h bias
xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlffa ib_ffa ib_ffa 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlsum ib_sum ib_sum 0 0 sg13_hv_nmos w=2u l=2u ng=1

xsup sup 0 en_sup ea2 dac2 ffa2 sum2 ss2 ok2 bias
xl2a ea2  ea2  0 0 sg13_hv_nmos w=2u l=2u ng=1
xl2d dac2 dac2 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl2f ffa2 ffa2 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl2s sum2 sum2 0 0 sg13_hv_nmos w=2u l=2u ng=1
xl2t ss2  ss2  0 0 sg13_hv_nmos w=2u l=2u ng=1

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4

* compliance from 0.4 V to VIN - 1.0 V, against the value at 1.0 V
op
let top = v(vin) - 1.0
set top = $&top
dc vout 0.4 $top 0.05
let m_ref = -1
meas dc m_ref find i(vout) at=1.0
let dev = abs(i(vout) / m_ref - 1) * 100
let ib_ea_dev_pct = vecmax(dev)
set ib_ea_dev_pct = $&ib_ea_dev_pct
dc vouts 0.4 $top 0.05
let m_ref_ss = -1
meas dc m_ref_ss find i(vouts) at=1.0
let dev = abs(i(vouts) / m_ref_ss - 1) * 100
let ib_ss_dev_pct = vecmax(dev)
set ib_ss_dev_pct = $&ib_ss_dev_pct

* bias good threshold, supply swept upwards
dc vsup 1.8 3.0 0.01
let m_trip = -1
meas dc m_trip when v(ok2)=1.0 rise=1
let vin_ok_v = m_trip
if m_trip lt 0
  let vin_ok_v = 999
end

echo "ib_ea_dev_pct = $ib_ea_dev_pct"
echo "ib_ss_dev_pct = $ib_ss_dev_pct"
echo "vin_ok_v = $&vin_ok_v"
.endc

.end
