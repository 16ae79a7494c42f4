* sum_drv_vds.sp  Mc's drain-source headroom at 5 mA
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Force
*------------------------------------------------------------------------------
* A high-gain servo on eo_s, fed through 10 kOhm, holds VOUT at 1.2 V as the
* error amplifier does, and the pass device is ten slices of the replica.
vvin  vin   0    {vdd}
ibias vin   bias 5u
ven   en_h  0    {vdd}
vcal  cal_h 0    0
vset  set   0    1.2
eeo   eo_drive 0 set vout 1e3
reo   eo_drive eo_s 10k
iload vout  0    5m

*------------------------------------------------------------------------------
* DUT and pass device
*------------------------------------------------------------------------------
xdut  vin 0 eo_s pg vout bias en_h cal_h sum_drv
xpass vout pg vin vin sg13_hv_pmos w=1200u l=0.5u ng=120

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
* Mc's saturation voltage at ss_2v7_m40C and 5 mA is 0.1 V, so the margin
* is its drain-source voltage less 0.1 V.
.control
set num_threads=1
option method=gear reltol=1e-4
op
let vds_mv    = 1000*(v(xdut.nc) - v(vout))
let margin_mv = vds_mv - 100
let pg_mv     = 1000*(v(vin) - v(pg))
echo "mc_vds_mv = $&vds_mv"
echo "mc_vds_margin_mv = $&margin_mv"
echo "vin_minus_pg_mv = $&pg_mv"
.endc

.end
