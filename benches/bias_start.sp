bias_start: bias reference start-up after enable
* ------------------------------------------------------------------
* bias_start.sp  bias start-up time and output currents
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------
.param ven_high = {min(vdd, 2.9)}
.param t_edge   = 1u

* ------------------------------------------------------------------
* Force
* ------------------------------------------------------------------
vvin  vin    0      {vdd}
ven   en_src 0      pwl(0 0 {t_edge} 0 {t_edge + 10n} {ven_high})
ren   en_src en_h   1k

* ------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------
xdut vin 0 en_h ib_ea ib_dac ib_ffa ib_sum ib_ss bias_ok_h bias

* diode loads, each behind a current probe
vpea  ib_ea  ld_ea  0
vpdac ib_dac ld_dac 0
vpffa ib_ffa ld_ffa 0
vpsum ib_sum ld_sum 0
vpss  ib_ss  ld_ss  0
xlea  ld_ea  ld_ea  0 0 sg13_hv_nmos w=2u l=2u ng=1
xldac ld_dac ld_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlffa ld_ffa ld_ffa 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlsum ld_sum ld_sum 0 0 sg13_hv_nmos w=2u l=2u ng=1
xlss  ld_ss  ld_ss  0 0 sg13_hv_nmos w=2u l=2u ng=1

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save i(vvin) i(ven) i(vpea) i(vpdac) i(vpffa) i(vpsum) i(vpss) v(bias_ok_h)
tran 5n 12u 0 5n

let t_en   = 1u
let i_ea   = i(vpea)
let i_load = i(vpea) + i(vpdac) + i(vpffa) + i(vpsum) + i(vpss)
let i_core = -i(vvin) - i(ven) - i_load

* final values at the end of the run
let m_ea = -1
let m_sum = -1
let m_ss = -1
let m_core = -1
let m_off = -1
let m_okhigh = -1
meas tran m_ea     find i_ea       at=11.9u
meas tran m_sum    find i(vpsum)   at=11.9u
meas tran m_ss     find i(vpss)    at=11.9u
meas tran m_core   find i_core     at=11.9u
meas tran m_off    find i_core     at=0.9u
meas tran m_okhigh find v(bias_ok_h) at=11.9u

* last sample outside the 5% band
let outside = abs(i_ea - m_ea) gt 0.05 * m_ea
let t_outside = outside * time
let t_last = vecmax(t_outside)

* bias good at half its final level
let ok_half = 0.5 * m_okhigh
let m_ok = -1
meas tran m_ok when v(bias_ok_h)=ok_half rise=1

let t_start_us   = (t_last - t_en) * 1e6
let t_bias_ok_us = (m_ok - t_en) * 1e6
let ib_ea_ua     = m_ea * 1e6
let ib_sum_ua    = m_sum * 1e6
let ib_ss_ua     = m_ss * 1e6
let iq_bias_ua   = m_core * 1e6
let iq_off_ua    = m_off * 1e6

* a failed measure prints 999 so that the row fails
if m_ea le 0 or m_sum le 0 or m_ss le 0
  let t_start_us = 999
  let ib_ea_ua = 999
  let ib_sum_ua = 999
  let ib_ss_ua = 999
end
if m_core eq -1 or m_off eq -1
  let iq_bias_ua = 999
  let iq_off_ua = 999
end
if m_ok lt t_en or m_okhigh lt 1
  let t_bias_ok_us = 999
end

echo "t_start_us = $&t_start_us"
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_sum_ua = $&ib_sum_ua"
echo "ib_ss_ua = $&ib_ss_ua"
echo "iq_bias_ua = $&iq_bias_ua"
echo "iq_off_ua = $&iq_off_ua"
.endc

.end
