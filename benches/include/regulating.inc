*------------------------------------------------------------------------------
* regulating.inc  supplies and DC controls for a regulating core
*------------------------------------------------------------------------------
* Logic levels come from VAON through 1 kOhm; trim holds mid-scale (16).
vvin  vin  0 dc {vdd} ac {vin_ac}
vvaon vaon 0 {vaon}
vvref vref_src 0 0.6
rvref vref_src vref 10k
cvref vref 0 1p

vlogic_hi logic_hi 0 {vaon}
ren   logic_hi en    1k
rssr  logic_hi ssrel 1k
rt4   logic_hi trim4 1k
rcal  cal    0 1k
req   eq     0 1k
rstr  strobe 0 1k
rt3   trim3  0 1k
rt2   trim2  0 1k
rt1   trim1  0 1k
rt0   trim0  0 1k

.include $ROOT/benches/include/nodeset.inc

* 1 nF load capacitor
xcload vout 0 cap_cmim w=816u l=816u
