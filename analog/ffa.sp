*------------------------------------------------------------------------------
* ffa.sp  feedforward transconductor into the pass gate
*------------------------------------------------------------------------------
* The output current iff ~ gm_ff * vin_ripple raises PG by iff/gm_replica
* on top of VIN's ripple, which cancels the pass device's drain
* conductance: iff/vin = gds_pass/N, about 13 uS at 5 mA.
.subckt ffa vin vss bias iff cal_h

* bias diode, 5 uA in
* Eight 2 um fingers, drawn about the transconductor's one finger.
xmd bias bias vss vss sg13_hv_nmos w=16u l=2u ng=8

* AC coupling from VIN, 10 pF in nine units
xcc0 vin ng cap_cmim w=27.3u l=27.3u
xcc1 vin ng cap_cmim w=27.3u l=27.3u
xcc2 vin ng cap_cmim w=27.3u l=27.3u
xcc3 vin ng cap_cmim w=27.3u l=27.3u
xcc4 vin ng cap_cmim w=27.3u l=27.3u
xcc5 vin ng cap_cmim w=27.3u l=27.3u
xcc6 vin ng cap_cmim w=27.3u l=27.3u
xcc7 vin ng cap_cmim w=27.3u l=27.3u
xcc8 vin ng cap_cmim w=27.3u l=27.3u

* gate bias resistor, 5 MOhm in ten segments
* The high-pass corner with the 10 pF is about 3 kHz. A pseudo-resistor
* left the gate without a DC level below gmin when cold, so the core's
* operating point did not converge. The segments' bodies sit on VIN, so
* their capacitance adds to the coupling instead of loading it.
xrg0 bias rg1  vin rppd w=0.5u l=962u
xrg1 rg1  rg2  vin rppd w=0.5u l=962u
xrg2 rg2  rg3  vin rppd w=0.5u l=962u
xrg3 rg3  rg4  vin rppd w=0.5u l=962u
xrg4 rg4  rg5  vin rppd w=0.5u l=962u
xrg5 rg5  rg6  vin rppd w=0.5u l=962u
xrg6 rg6  rg7  vin rppd w=0.5u l=962u
xrg7 rg7  rg8  vin rppd w=0.5u l=962u
xrg8 rg8  rg9  vin rppd w=0.5u l=962u
xrg9 rg9  ng   vin rppd w=0.5u l=962u

* settle the gate while calibrating
* The bias resistor takes about 50 us to settle, so the gate is tied to
* the diode while CAL_H is high.
xsw ng cal_h bias vss sg13_hv_nmos w=1u l=0.6u ng=1

* transconductor, 1:8 of the diode
xmf nf ng vss vss sg13_hv_nmos w=2u l=2u ng=1

* PMOS mirror into PG, two 2 um fingers each, drawn ABBA
xmpd nf nf  vin vin sg13_hv_pmos w=4u l=2u ng=2
xmpo iff nf vin vin sg13_hv_pmos w=4u l=2u ng=2
.ends ffa
