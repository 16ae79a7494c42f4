*------------------------------------------------------------------------------
* ffa.sp  feedforward transconductor into the pass gate
*------------------------------------------------------------------------------
* The output current iff ~ gm_ff * vin_ripple raises PG by iff/gm_replica
* on top of VIN's ripple, which cancels the pass device's drain
* conductance: iff/vin = gds_pass/N, about 13 uS at 5 mA.
.subckt ffa vin vss bias iff cal_h

* bias diode, 5 uA in
xmd bias bias vss vss sg13_hv_nmos w=16u l=2u ng=4

* AC coupling from VIN, 10 pF
xcc vin ng cap_cmim w=82u l=82u

* pseudo-resistor to the diode, corner far below 5 kHz
xpr1 nm nm bias bias sg13_hv_pmos w=0.5u l=2u ng=1
xpr2 nm nm ng   ng   sg13_hv_pmos w=0.5u l=2u ng=1

* settle the gate while calibrating
* The pseudo-resistor takes milliseconds, so the gate is tied to the
* diode while CAL_H is high.
xsw ng cal_h bias vss sg13_hv_nmos w=1u l=0.6u ng=1

* transconductor, 1:8 of the diode
xmf nf ng vss vss sg13_hv_nmos w=2u l=2u ng=1

* PMOS mirror into PG
xmpd nf nf  vin vin sg13_hv_pmos w=4u l=2u ng=1
xmpo iff nf vin vin sg13_hv_pmos w=4u l=2u ng=1
.ends ffa
