*------------------------------------------------------------------------------
* regulating.inc  supplies and DC controls for a regulating core
*------------------------------------------------------------------------------
* Logic levels come from VAON through 1 kOhm; trim holds mid-scale (16).
* With power_up = 1 a transient starts from zero, so it needs no
* operating point: the supplies ramp up in 2 us, CAL stays high until
* 12 us, as after a search, and SSREL rises at 12.5 us. VOUT is in
* regulation by about 20 us.
vvin  vin  0 dc {vdd} ac {vin_ac} pwl(0 {vdd*(1 - power_up)} 2u {vdd})
vvaon vaon 0 dc {vaon} pwl(0 {vaon*(1 - power_up)} 2u {vaon})
vvref vref_src 0 0.6
rvref vref_src vref 10k
cvref vref 0 1p

vlogic_hi logic_hi 0 dc {vaon} pwl(0 {vaon*(1 - power_up)} 2u {vaon})
vcal_s    cal_s    0 dc 0 pwl(0 0 2u {vaon*power_up} 12u {vaon*power_up} 12.01u 0)
vssr_s    ssr_s    0 dc {vaon} pwl(0 0 2u {vaon*(1 - power_up)} 12.5u {vaon*(1 - power_up)} 12.51u {vaon})
ren   logic_hi en    1k
rssr  ssr_s    ssrel 1k
rt4   logic_hi trim4 1k
rcal  cal_s    cal   1k
req   eq     0 1k
rstr  strobe 0 1k
rt3   trim3  0 1k
rt2   trim2  0 1k
rt1   trim1  0 1k
rt0   trim0  0 1k

.include $ROOT/benches/include/nodeset.inc

* 1 nF load capacitor
xcload vout 0 cap_cmim w=816u l=816u
