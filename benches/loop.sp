* loop.sp  loop gain by Tian probes at PG and at VFB
*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include $ROOT/analog/ldo_core.sp
.param vin_ac=0
.param power_up=0
.include $ROOT/benches/include/regulating.inc

*------------------------------------------------------------------------------
* DUT, probes and load
*------------------------------------------------------------------------------
* Each probe is a series source and a shunt current into the loop's input
* side. T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(out)/v(in) with voltage
* injection and Ti = i(out)/i(in) with current injection.
xcore vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
+     cmp bias_ok pg pgate vfb vfbe ldo_core
vpgv pgate pg   dc 0 ac 0
ipgi 0     pgate dc 0 ac 0
vfbv vfbe  vfb  dc 0 ac 0
ifbi 0     vfbe dc 0 ac 0
iload vout 0 50u                ; loop.tcl runs 50u and 5m

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin pg pgate vfb vfbe vout xcore.eo_s xcore.xsum.nc vpgv#branch vfbv#branch
save xcore.eo xcore.fold_a xcore.xea.xp4

op
let head_eos  = v(vin) - v(xcore.eo_s)
let vds_pc = v(xcore.xea.xp4) - v(xcore.eo)
let vds_nc = v(xcore.eo) - v(xcore.fold_a)

* Mc's drain-source voltage from its nodes, less its saturation voltage
* of 0.1 V at ss_2v7_m40C and 5 mA
let vds_mc    = v(xcore.xsum.nc) - v(vout)
let margin_mc = vds_mc - 0.1
echo "mc_vds_{$load} = $&vds_mc"
echo "vin_minus_eos_{$load} = $&head_eos"
echo "ea_pmos_cascode_vds_{$load} = $&vds_pc"
echo "ea_nmos_cascode_vds_{$load} = $&vds_nc"
echo "mc_vds_margin_{$load} = $&margin_mc"

* Each break's return ratio goes to a file, from which loop.tcl reads
* every crossing. A resonance narrower than the 6 % step of 40 points a
* decade could fall between two samples.

* PG probe
alter vpgv acmag=1
alter ipgi acmag=0
ac dec 40 10 1g
let tv = -v(pg)/v(pgate)
set pvolt = $curplot
alter vpgv acmag=0
alter ipgi acmag=1
ac dec 40 10 1g
let ix = vpgv#branch
let ti = ix/(1 - ix)
let tvp = {$pvolt}.tv
let t = (tvp*ti - 1)/(tvp + ti + 2)
wrdata loop_pg_{$load}.dat t
alter ipgi acmag=0

* VFB probe
alter vfbv acmag=1
alter ifbi acmag=0
ac dec 40 10 1g
let tv = -v(vfb)/v(vfbe)
set pvolt = $curplot
alter vfbv acmag=0
alter ifbi acmag=1
ac dec 40 10 1g
let ix = vfbv#branch
let ti = ix/(1 - ix)
let tvp = {$pvolt}.tv
let t = (tvp*ti - 1)/(tvp + ti + 2)
wrdata loop_vfb_{$load}.dat t
let tmag = mag(t)
let dc_gain_db = db(tmag[0])
alter ifbi acmag=0
echo "slow_loop_gain_10hz_{$load}_db = $&dc_gain_db"
.endc
.end
