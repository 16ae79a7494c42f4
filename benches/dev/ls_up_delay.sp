ls_up_delay: ls_up propagation delay into 100 fF
* ------------------------------------------------------------------
* ls_up_delay.sp  ls_up delay and clamped supply droop
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Force
* ------------------------------------------------------------------
vvin  vin    0 {vdd}
vvaon vaon   0 {vaon}
vsrc  in_src 0 pwl(0 0 2u 0 2.002u {vaon} 4u {vaon} 4.002u 0)
rsrc  in_src in 1k

* ------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------
xdut vin vaon 0 in out_h outb_h ls_up
cout  out_h  0 100f
coutb outb_h 0 100f

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vaon) v(in) v(out_h) v(outb_h) v(xdut.vcl) i(vvin)
tran 1n 6u 0 1n

let m_high = -1
meas tran m_high find v(out_h) at=3.9u
let half = m_high / 2
let m_aon = -1
meas tran m_aon find v(vaon) at=1u
let in_half = m_aon / 2
let m_in_r = -1
let m_in_f = -1
let m_out_r = -1
let m_out_f = -1
let m_outb_f = -1
let m_outb_r = -1
meas tran m_in_r   when v(in)=in_half rise=1
meas tran m_in_f   when v(in)=in_half fall=1
meas tran m_out_r  when v(out_h)=half rise=1
meas tran m_out_f  when v(out_h)=half fall=1
meas tran m_outb_f when v(outb_h)=half fall=1
meas tran m_outb_r when v(outb_h)=half rise=1
let m_droop = -1
meas tran m_droop min v(xdut.vcl) from=1.9u to=6u
let m_idle = -1
meas tran m_idle avg i(vvin) from=5u to=6u

let out_rise_ns  = (m_out_r - m_in_r) * 1e9
let out_fall_ns  = (m_out_f - m_in_f) * 1e9
let outb_fall_ns = (m_outb_f - m_in_r) * 1e9
let outb_rise_ns = (m_outb_r - m_in_f) * 1e9
let delay_max_ns = max(max(out_rise_ns, out_fall_ns), max(outb_fall_ns, outb_rise_ns))
let vcl_min_v    = m_droop
let iq_idle_ua   = -m_idle * 1e6

* a failed measure prints 999 so that the figure fails
if m_out_r lt 0 or m_out_f lt 0 or m_outb_f lt 0 or m_outb_r lt 0 or m_high lt 1
  let delay_max_ns = 999
end

echo "out_high_v = $&m_high"
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "vcl_min_v = $&vcl_min_v"
echo "iq_idle_ua = $&iq_idle_ua"
.endc

.end
