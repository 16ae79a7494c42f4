==========================================
tomtit-rail design notes
==========================================

Each entry records a failure met while designing: the symptom, its
cause, the fix and the run that showed it. Runs named ``dev ...`` were
``signoff sim`` runs of development decks under ``benches/dev``, or plain
ngspice runs of copies of a bench's deck. Those decks have since been
removed, because CI never ran them. Every other run named here is a
``signoff sim`` run of the named bench on the schematic.

1. Rejection at 1 MHz
=====================

1.1 Cascode gate carried PG's ripple
------------------------------------

Symptom
   ``psr_1meg_db`` was 31.7 dB at tt_3v3_27C with ideal bias currents
   (dev core_psr).
Cause
   The gate of Mc's cascode (``vcasc``) is a high-impedance node. The
   cascode's gate-drain capacitance coupled PG's ripple, nearly all of
   VIN's, into it; ``vcasc`` moved by 22 % of VIN at 1 MHz and took Mc's
   drain with it.
Fix
   A 4 pF cap_cmim from ``vcasc`` to VOUT, which is where the cascode
   bias is referenced. The same run then gave 33.5 dB.

1.2 The EA's mirror copied VIN's ripple into eo_s
-------------------------------------------------

Symptom
   After 1.1, ``psr_1meg_db`` was still 33.5 dB. eo_s moved by 1.9 % of
   VIN at 1 MHz, as much as VOUT, and Mc passed it on as a follower.
   With 1 nF on eo_s instead of 10 pF the figure rose to 52 dB, and with
   1 uF on VOUT eo_s still carried 1.1 % (dev core_psr, core_psr2).
Cause
   The diode side of the EA's PMOS mirror (``gp``, ``mir``) follows VIN.
   Its capacitance to ground (the substrate capacitance of the 160 kOhm
   self-bias resistor, the wire, the NMOS cascode's drain) draws a
   current of C times dV/dt that the mirror copies into eo, about 1 uA
   for each volt of VIN ripple at 1 MHz.
Fix
   The self-bias resistor's body and the ``mir`` wire sit over VIN's
   n-well, so that capacitance moves with VIN. The PMOS of the eo to
   eo_s switch has its well on eo instead of VIN. ``psr_1meg_db`` rose
   to 41.0 dB and ``psr_10k_db`` to 73.3 dB (dev core_psr, tt).

2. Operating point of the whole core
====================================

2.1 Soft-start node unconnected
-------------------------------

Symptom
   In the regulating operating point VOUT sat at 0.23 V with ss at
   0.11 V (dev op_check, tt_3v3_27C).
Cause
   The soft-start cell took the bias current on a port that was wired to
   nothing inside it.
Fix
   The bias block's 1 uA output now drives ss directly, and three
   diodes clamp ss near 2.7 V once the ramp is over, which gives the
   node a DC level.

2.2 Operating point did not converge with the comparator
--------------------------------------------------------

Symptom
   Newton iteration, gmin stepping and source stepping all failed for
   the regulating core. ngspice fell back to a transient operating
   point, which left the FFA's gate at 2.34 V (charged through its
   coupling capacitor) instead of 0.69 V, so every AC figure was taken
   about the wrong bias point (dev op_check, tt_3v3_27C). The core
   without the comparator converged.
Cause
   With its header off, the comparator's supply rested at about 0.18 V,
   where its SR latch and preamplifier had no defined state. The
   3850 um header resistor, in one body, also stopped convergence.
Fix
   NMOS bleeds on cal_hb and en_hb pull the comparator's supply to VSS
   outside calibration (ports added), the header resistor is ten
   385 um segments, and the benches give the idle comparator's nodes a
   nodeset of 0 V (``benches/include/nodeset.inc``). Pull-downs on the
   preamplifier's tail were tried and made convergence worse at 50 uA,
   so they were removed. The operating point then converged by Newton
   iteration at all three corners, at 50 uA and at 5 mA.

2.3 EN-low state has no operating point
---------------------------------------

Symptom
   The operating point with EN low did not converge at tt_3v3_27C or
   ss_2v7_m40C (dev op_enlow).
Cause
   With the bias off, most EA and summing-stage nodes are held only by
   leakage.
Fix
   None in the circuit. The cal and system benches start from a
   power-up instead: VIN and VAON ramp from zero in 2 us and the
   transient skips the operating point (``uic``).

2.4 Bias block without an operating point at 2.7 V and -40 C
-----------------------------------------------------------

Symptom
   The bias block on its own, enabled and with its outputs held at 1.5
   to 1.7 V, failed Newton iteration, both gmin methods and source
   stepping at ss_2v7_m40C, and converged only through the transient
   fallback. At 27 C it needed gmin stepping (dev operating points).
   Every MOS diode fed only by a current needed gmin stepping at that
   corner, and psr still needed it with the trim DAC's pnps replaced by
   NMOS diodes (dev runs).
Cause
   The gate of the triode NMOS that trims the bias current's slope sits
   on three stacked diodes, which run out of headroom at 2.7 V and
   -40 C. The node settles 24 mV below VIN and the PMOS that feeds it is
   in triode. The trim DAC's pnps add a node (ve) with almost no
   conductance until their current flows (about 3e-23 A of saturation
   current at -40 C).
Fix
   The gate sits on two long diodes (0.5 by 5 um), whose overdrive rises
   with temperature and offsets part of the threshold's fall, and xmr is
   0.65 um wide. The gate is 0.46 V below VIN at ss_2v7_m40C and -40 C
   (0.024 V before) and its feed PMOS is 0.24 V into saturation (own
   rows bias_gate_headroom and bias_gate_feed_saturated, bias_op). xmr's
   resistance at tt is 13.4, 19.7 and 28.6 kOhm at -40, 27 and 105 C
   against 13.5, 19.7 and 29.1 kOhm before, and the trim step stays at
   0.79 to 0.82 mV at 8 of the 9 points of trim_lsb. An earlier try of
   two short diodes made the trim step at ss_2v7_m40C and 27 C worse
   (1.670 mV).

   With the gate fixed, psr at tt fell back to VOUT = 3.9 mV, because the
   six-diode chain that set vhi for the enable complement carried only
   pA when cold and its nodes were left to leakage. vhi now comes from
   a 10-segment rhigh divider (0.7 VIN, 0.3 uA at 3.3 V), which also
   flows with EN low (0.14, 0.26 and 0.44 uA at ss, tt and ff,
   bias_start).

2.5 Small-signal benches without a clean operating point
---------------------------------------------------------

Symptom
   psr at ss_2v7_m40C reached its operating point only through the
   transient fallback, loop at ff_3v6_105C had none at 5 mA after every
   fallback (pm rows void), and psr and loop needed gmin stepping at
   every corner (make test at 6fe965b).
Cause
   The operating point of the whole core from ngspice's own first guess
   (section 2.4, and the nodes held only by leakage).
Fix
   psr and loop run from a powered-up core (benches/from_power_up.tcl).
   For each load a transient powers the deck's circuit up from zero
   (regulating.inc with power_up = 1, load on at 20 us, 40 us long), and
   the last value of every net becomes a nodeset of the small-signal run.
   The idle comparator keeps the guesses of nodeset.inc, because its
   nodes keep their charge through the power-up but sit at VSS at DC.
   Two guesses had to go. With the soft-start node guessed at VIN the
   fast corner needed gmin stepping, and guessed from its ramp the slow
   corner at 5 mA did; with no guess it converged by Newton iteration at
   all three corners and both loads. The own rows psr_op_newton and
   loop_op_newton count the stepping notes. Run: signoff sim psr and loop
   at the three corners after the change: 0 notes each, pm_50u 72.9,
   76.5, 71.6 deg and pm_5m 89.6, 89.9, 89.5 deg (tt, ss, ff), psr_1meg
   40.95, 45.93, 38.58 dB, unchanged where a value existed before.

2.6 Step collapse at the pnp's turn-on
--------------------------------------

Symptom
   Five of 30 mismatch samples of psr at tt_3v3_27C (5, 13, 14, 23, 28)
   stopped in the power-up with "timestep too small", naming the trim
   DAC's pnp or vref, at 0.79 to 0.86 us and once at 12.0 us (signoff
   sim psr, 30 samples). The cal bench's searches of samples 14 and 23 at
   tt_3v3_27C and 5 and 30 at ss_2v7_m40C stopped the same way (make
   test at 6fe965b).
Cause
   The time step collapses while the pnp turns on during the supply
   ramp, or at a control edge. The kit's pnp model has a base resistance
   that falls with current from a knee at 1 fA (irb), which its
   derivative follows badly near turn-on. A 1 ns step through 0.9 us
   passed sample 5, so the circuit itself is not at fault.
Fix
   A 1 TOhm shunt from every node (rshunt) passed four of the five psr
   samples but not sample 23. A maximum step of 2 ns passed all five psr
   samples and the four cal searches, but it costs 57% more time in every
   search (84 s against 53 s on a passing sample). The power-up
   transients of psr, loop and cal are therefore repeated once with a
   2 ns step when the step collapsed, and the benches print the count
   (power_up_retries, search_retries). Run: cal.tcl on sample 14 at
   tt_3v3_27C gave code 19 and 0.08 mV after one repeat.

2.7 False point of the trim bench at ss_2v7_m40C and 27 C
---------------------------------------------------------

Symptom
   At codes 16 and 31 Newton iteration, both gmin methods and source
   stepping failed, and the transient fallback left eo 51 mV below its
   DC value: lsb 1.020 mV, step balance 0.693 and mid-scale repeat
   5.84 mV (signoff sim trim_lsb, ss_2v7_m40C at 27 C).
Cause
   The solver's path from ngspice's own guess, not a node without a DC
   path: every node has one in the converged solution, and 1 GOhm on any
   one of five unrelated nets (tail, gis, eo_s, fold_a, fold_b) let gmin
   stepping finish (dev runs). A DC sweep of VIN from zero failed at its
   first point, and itl1 = 1000 changed nothing.
Fix
   The bench guesses the EA's nets near the regulating state, the PMOS
   side referred to VIN. All four points there converge by Newton
   iteration and give 0.833 mV, the figure that gmin stepping reached
   with 1 GOhm on tail or fold_b (0.8332 and 0.8331 mV). The other eight
   points still need gmin stepping, but none falls back (trim_lsb, three
   corners at -40, 27 and 105 C: 0.788 to 0.833 mV, balance 1.000).

3. Calibration bench
====================

3.1 Transient stopped at a strobe
---------------------------------

Symptom
   The first cal run stopped with "timestep too small, trouble with node
   vref" at the second strobe, and the control script went on reading
   the last sample, so every later decision read the same value and the
   search returned code 0 (cal, tt_3v3_27C).
Cause
   The VREF pin had no capacitance of its own, only the 10 kOhm source
   resistance, so the comparator's kick through the EA input made a
   node with almost no capacitance.
Fix
   1 pF of pin capacitance on VREF in every bench. The cal script now
   checks that each stop happened at its planned time and that the
   transient reached its end, and fails otherwise.

3.2 Whole-circuit transient stopped at clock edges
--------------------------------------------------

Symptom
   The system bench stopped with "timestep too small" 3.0 to 3.3 ns
   after a CLK edge, at a different edge in each run (between 9.0 and
   23.5 us), nearly always naming node vref (system, tt_3v3_27C, and
   copies of its deck run by hand).
Cause
   Not found. The stall comes with the logic's switching: the cal
   bench, which drives the same core from bench sources, runs through.
   None of these helped: KLU, a 1 ns or 2 ns maximum step, reltol 1e-3
   with looser abstol and vntol, rshunt of 1 TOhm, 50 fF wire estimates
   on the logic's outputs, 1 fF from every node to ground, and moving
   the EA's input switches off vref.
Fix
   ``.option cshunt=1e-14`` in the system deck, 10 fF from every node
   to ground as a wiring estimate. The run at tt_3v3_27C then finished
   its 47 us in about 16 minutes.

3.3 Final operating point fell to VOUT = 0
------------------------------------------

Symptom
   In the mismatch run of the cal bench, 8 of 30 samples reported an
   error of 1200 mV (signoff run, cal, tt_3v3_27C samples). An operating
   point at code 16 over the 30 samples, from ngspice's default guess,
   converged in 21 only through gmin stepping, and 9 fell to VOUT
   between -0.04 and -0.24 V (dev operating points).
Cause
   Not a second solution of the core. Newton iteration, gmin stepping
   and source stepping all failed from the default guess, and ngspice's
   transient fallback read the bench's PWL supplies at time 0, which
   gives the unpowered core.
Fix
   The held-code operating points run in a second ngspice run whose
   first guess is every net at the end of the search transient. From a
   full guess, the failing sample converged by Newton iteration in
   0.33 s (dev operating point, sample 2).

3.4 Soft-start node in the first guess
--------------------------------------

Symptom
   From the transient's last point, the operating point of tt sample 2
   still failed.
Cause
   ss is still ramping at 25 us (about 1.13 V), below its clamp.
Fix
   The guess for ss is VIN, which converged in 0.27 s. A guess taken
   from the state just after CAL falls (15.5 us) failed even with that.

3.5 Operating points at -40 C
----------------------------

Symptom
   The held-code operating points at -40 C need gmin stepping at every
   corner (cal, three corners, nominal devices), while those at 27 C
   and 105 C converge by Newton iteration. A transient at -40 C with the
   same code reaches 1.1993 V (tt, sample 2), so the solution exists.
Cause
   Not found. Nodes held only by leakage at cold are the likely cause:
   1 GOhm from every net to ground, a diagnosis only, let a temperature
   sweep reach -40 C. The trim DAC's pnp is named in every failed
   operating point at ss_2v7_m40C (section 8.3).
Fix
   The FFA's gate was biased by a pseudo-resistor of two PMOS diodes,
   whose conductance at -40 C falls below gmin, so the gate had no DC
   level. It is now biased by 5 MOhm of rppd in ten segments (a 3 kHz
   high-pass corner with the 10 pF coupling). Every held-code, sweep and
   other-temperature point then converged by Newton iteration (cal,
   three corners, nominal devices, 0 points needing gmin stepping).
   The cal bench counts the points that needed gmin or source stepping
   (own row ``cal_op_newton``) and fails a run on the transient fallback
   or a point that did not converge. The same change left psr at
   ss_2v7_m40C reaching its operating point only through the transient
   fallback, and the loop bench at ff_3v6_105C without any operating
   point at 5 mA (make test at commit 6fe965b), where the
   pseudo-resistor had needed gmin stepping alone. It was kept because
   the cal bench's rows can be read only with it. Nodes held only by leakage are not all
   found, and this stays open.

4. Load step
============

4.1 Undershoot above the limit at the fast corner
-------------------------------------------------

Symptom
   ``undershoot_mv`` was 84.5 mV at tt_3v3_27C, 71.3 mV at ss_2v7_m40C
   and 107.2 mV at ff_3v6_105C against 100 mV (load_step, three
   corners).
Cause
   At 105 C Mc's transconductance at the 0.5 mA load (about 95 uA in
   Mc) is a quarter lower than at 27 C, so the fast loop answers the
   100 ns step later.
Attempt 1
   Ib raised from 50 uA to 75 uA, which raises Mc's current at the
   light end of the step. The undershoot fell to 76.4, 53.0 and
   96.3 mV, but the operating point of the loop bench at 50 uA
   (tt_3v3_27C) and of the psr bench (ss_2v7_m40C) no longer converged,
   so the change was reverted. The row stays pending.
Attempt 2
   Ib raised to 90 uA, the most that the quiescent limit allows. The
   undershoot was 72.4 mV at tt_3v3_27C and 62.4 mV at ss_2v7_m40C
   (load_step), about 91 mV at ff with 3.6 V and 95.7 mV at ff with
   2.7 V and 105 C (dev runs at VAON 1.2 V). Mc carried 140 and 540 uA
   on the two plateaus against 100 and 495 uA at 50 uA. The operating
   point of the psr and loop benches at ss_2v7_m40C then failed every
   fallback, so the change was reverted. A load-following part of Ib,
   filtered below the slow loop, would need its own equal bleed from
   VOUT, because after a 5 to 0.05 mA release the filtered current
   exceeds the light load. It was not built.
Attempt 3
   Ib of 90 uA again, with the load_step bench starting from a power-up
   (section 4.2) and the FFA's gate on its resistor bias (section 3.5).
   loop at ss_2v7_m40C converged (pm_50u 74.3 deg), but psr there
   reached its operating point only through the transient fallback and
   read 60.1 dB at 10 kHz with 88.7 uA/V of Mc ripple against 70.0 dB
   and 3.8 uA/V at 50 uA of Ib, a point away from regulation (psr and
   loop, ss_2v7_m40C). Not kept. The undershoot can be met with more Ib
   once the operating points of section 2.4 are solved.
Fix
   Ib of 90 uA, kept once the bias block's gate stack had its headroom
   (section 2.4) and psr and loop started from a power-up (section 2.5).
   The undershoot is 72.6, 61.7 and 90.3 mV at tt_3v3_27C, ss_2v7_m40C
   and ff_3v6_105C, and 95.2, 96.1 and 94.5 mV at 2.7 V and 105 C (tt,
   ss, ff), with Mc at 127 to 147 uA on the light plateau (load_step).
   psr and loop converge by Newton iteration at every corner (psr_1meg
   39.3 dB at ff, pm_50u at least 70.2 deg). The quiescent current at
   tt_3v3_27C and 50 uA is 147.7 uA against 150 (operating point of the
   loop deck), so Ib cannot grow further.

4.2 Operating point of the transient benches at ss_2v7_m40C
------------------------------------------------------------

Symptom
   With the trim DAC of section 8.1, the load_step and overload benches
   at ss_2v7_m40C stopped with "Transient op failed", naming the DAC's
   pnp (load_step, overload, three corners).
Cause
   The whole core's operating point at -40 C (section 3.5). The same
   deck with the pnps replaced by an NMOS diode converged (dev
   operating point).
Fix
   Both benches start from zero with the supplies ramped in 2 us, CAL
   high until 12 us and SSREL at 12.5 us, so they need no operating
   point. A first version left CAL low from the start, so the FFA's gate
   charged through its coupling capacitor and never returned to its
   bias, and the undershoot read 69.6 mV at tt_3v3_27C instead of
   84.6 mV. With CAL first, the figures match the earlier
   operating-point start (84.6, 71.3 and 107.3 mV).

4.3 Overshoot after an overload
-------------------------------

Symptom
   VOUT peaked at 1.708, 1.716 and 1.721 V (tt_3v3_27C) and 1.648,
   1.651 and 1.605 V (ss_2v7_m40C) at 50 uA, 1 mA and 5 mA after a 2 us
   short through 1 Ohm was released (overload).
Cause
   The EA winds eo_s up while VOUT is held low. After release Mc stays
   on until VOUT nears eo_s less a threshold.
Attempt 1
   A 1:400 copy of Mc from eo_s to VOUT, through a switch whose gate
   sits on the 5 uA bias diode, so that it conducts only while VOUT is
   below about 0.4 V. On release Mc's gate capacitance lifts eo_s by
   about 0.4 V, so the switch must be wide (20 um). VOUT then peaked at
   1.199 V at tt_3v3_27C and ff_3v6_105C at every load, with load
   regulation and undershoot unchanged. The operating point at
   ss_2v7_m40C then failed at most loads, so the clamp was reverted.
Attempt 2
   A 2 um diode-connected copy of Mc (1:1000) from eo_s to VOUT with its
   body on VSS. VOUT peaked at 1.1993 V at ff_3v6_105C, but at
   ss_2v7_m40C and 5 mA it held the pass current under the short to
   about 10.8 mA (dev run), too little margin for a small device's
   threshold mismatch to let VOUT recover at 5 mA.
Attempt 3
   Two 5 um diodes stacked from eo_s to VOUT in Mc's well, to keep the
   clamp above Mc's threshold for any VOUT. eo_s was held at 1.68 V at
   ss_2v7_m40C and 50 uA, and VOUT peaked at 1.434 V (dev run), because
   PG recovers too slowly from Mc's gate drive under the short.
Fix
   The diode of attempt 2 at 0.5 by 0.5 um (1:4000). Under the short
   eo_s is held at 0.79 to 0.94 V and the pass current at 38 to 48 mA.
   After release VOUT follows eo_s up at the EA's slew and peaks at
   1.1991 to 1.1993 V at every corner and load (overload). In regulation
   the clamp's body effect keeps it at 1.45 pA (ss, 50 uA) to 0.50 nA
   (ff, 5 mA) (dev runs), and the undershoot did not move (load_step).
   With the old loop bench the 50 uA point at ss_2v7_m40C then failed
   every fallback; from the power-up start of section 2.5 it converges
   by Newton iteration (loop, three corners).

5. Bias and shifters
====================

The following failures were met while designing the bias and the level
shifters, on development decks outside the project (bias) and on
``benches/dev/ls_up_states.sp``.

5.1 Bias spread over corners
   A plain beta multiplier gave 3.88 to 7.25 uA over the corners
   (-26 % to +38 %), because its PTAT current adds to the +/-10 % of
   rppd. An NMOS in triode in series with the rppd resistor, its gate on
   three diodes, now cancels most of the slope (4.42 to 5.31 uA).
5.2 Start-up did not finish
   A weak start-up pull-down left the injector on, and the current
   drifted from 5.0 to 4.6 uA over 10 us. A stronger pull-down, gated by
   the diode stack, fixed it. An injector fed from a VIN diode chain did
   not start the core at ss_2v7_m40C, where the chain carries only fA;
   the pull-up is now fed from en_h. A large injector then overshot to
   22 uA at ff_3v6_105C and was shrunk to 0.5 um by 2 um.
5.3 Up-shifter output without VAON
   With VAON absent, outb_h sat at 0.95 V at ss_2v7_m40C, because VCL
   floated on leakage. A detector now pulls the follower's gate and VCL
   to VSS while VAON is absent.

6. Comparator
=============

The following failures were met on ``benches/dev/cmp_decide.sp`` and
``benches/dev/cmp_offset.sp``.

6.1 Every decision the same
   An SR latch of NAND gates on the StrongARM's outputs loaded them
   unequally, depending on its own state, and out_h stayed high. The
   outputs now go through equal inverters into a NOR latch.
6.2 Kickback acting as offset
   With the inputs straight on the latch, a floating 100 fF node stepped
   by 72 to 105 mV at each strobe, and unequal node capacitance on eo and
   mir turned that into 14 to 20 mV of offset. A unity-gain
   preamplifier now isolates the EA's nodes (kickback 0.02 mV).

7. Logic
========

7.1 Stall at the clock edges
   ngspice stopped with "timestep too small" at clock edges when CLK
   drove the gate netlist through 1 kOhm with no pin capacitance
   (``benches/dev/logic_gates.sp``). 1 pF of pad capacitance on CLK and
   EN fixed the logic-only run.
7.2 Kit Verilog in Icarus
   Icarus 13 rejects the kit's edge-sensitive ``ifnone`` paths; the make
   rule builds a copy without them in ``build/logic``. They carry only
   zero delays.

8. Trim over temperature
========================

8.1 Trim step grew with temperature
   The unit current was a fixed fraction of the constant-gm bias, while
   the input pair's gm in weak inversion falls as 1/T. The step at the
   input went from 0.652 to 1.183 mV from -40 C to 105 C at tt_3v3_27C
   (trim_lsb on the first cut's DAC). The unit current is now V_BE of a
   pnp across rppd of the bias resistor's kind, which gives 0.787 to
   0.824 mV at every corner at -40, 27 and 105 C (trim_lsb), except the
   case of 8.4.
8.2 Reference finger width
   With 5 um fingers on the DAC's reference diode, the unit current fell
   only 1.21 times from -40 C to 105 C while the resistor current fell
   1.51 times. Fingers as narrow as a unit (0.5 um) fixed the ratio.
8.3 pnp in every failed operating point at -40 C
   The load_step deck's operating point at ss_2v7_m40C failed every
   fallback with the pnps and converged with an NMOS diode in their
   place (dev operating points). An NMOS diode in place of the pnp was
   tried as the unit's reference: its step grew from 0.61 to 0.75 mV
   over temperature (trim_lsb, nine points), outside the window between
   a 0.9 mV step and an 11 mV range, so the pnp stays. The cause is
   open (section 3.5).
8.4 Trim step wrong at ss_2v7_m40C and 27 C
   trim_lsb reads a step of 1.056 mV and a step balance of 1.505 there,
   against 0.787 to 0.824 mV and 1.000 elsewhere (trim_lsb, nine
   points). Its operating point at code 31 is taken from ngspice's
   transient fallback after gmin and source stepping fail, so the
   figure belongs to a point that nobody chose. The first cut's DAC
   converged there. Tighter tolerances did not help. Open, with the
   operating points of section 2.4.

9. Calibration read-out and stress
==================================

9.1 Search two codes low at the hot corner
   At ff_3v6_105C, cal_h is only 2.335 V because the up-shifter clamps
   its output, while eo sat at 2.372 V. The isolation PMOS between eo
   and eo_s conducted (0.97 nA at a gate-source voltage of 0.04 V) and
   held eo 250 mV below mir in calibration, so eo - mir moved only 25 to
   30 mV a code. Its gate now comes from mir through a long PMOS while
   calibrating and is pulled to VSS otherwise. The search then found
   code 15 with 0.88 mV (cal, ff_3v6_105C, nominal devices) against
   code 14 with 3.55 mV before, and eo - mir moves 100 to 120 mV a
   code. A gate tied to eo instead also fixed the search but stopped the
   operating point of psr and loop converging at ss_2v7_m40C.
9.2 VIN across a down-shifter gate without VAON
   The gate-stress scan found 3.6 V gate to source on the down-shifter's
   VIN-absent pull-up with VIN up and VAON absent (gate_stress,
   ff_3v6_105C and tt_3v3_27C at 3.6 V), because its gate sat on VIN
   and its source on VAON. Its gate now sits on a diode stack at about
   0.75 VIN, 2.72 V at 3.6 V (dev operating point).
9.3 Power-up stalled without VAON
   The gate-stress deck with VAON absent stopped with "timestep too
   small" on vref during the VIN ramp (gate_stress, tt_3v3_27C at 3.6 V).
   10 fF from every node to ground, the system bench's wiring estimate,
   let it run.
9.4 EA switches above 3.3 V while the EA is off
   After the change of 9.1, the scan found 3.40 V gate to source on the
   EA's EQ switch PMOS with EN low and 3.38 V on its isolation PMOS with
   VAON absent (gate_stress, ff_3v6_105C, commit 6fe965b), against 2.86 V
   before; 3.21 V at tt_3v3_27C and 3.6 V. With the bias off nothing
   sinks the PMOS cascode mirror, so mir and eo float up to VIN - 0.2 V
   while eq_hb, cal_hb and eo_s sit at VSS. Pulling mir to VSS would put
   3.6 V on the mirror's own gates. A long NMOS sink on mir, gated by a
   node that two PMOS diodes pull up and a copy of the bias holds low
   while the bias runs, parks mir 0.55 to 0.7 V below VIN. At 150 um it
   gives 3.04 V (ff) and 2.90 V (tt) in both off states (gate_stress at
   3.6 V), with eo and mir in regulation unchanged to the millivolt.
   Sinks of 50 to 100 um sent psr and loop operating points to the
   transient fallback or stopped the cal power-up at tt_3v3_27C, and the
   150 um sink first stopped the cal bench's -40 C sweep points at
   ss_2v7_m40C (dev runs before the changes of sections 2.4 and 2.5).
   With those changes cal at ss_2v7_m40C converges by Newton iteration
   at every point (0.74 mV, code error 0), and psr and loop at the three
   corners show no stepping (signoff sim cal, psr, loop).

10. Layout
==========

10.1 Serpentine rppd extracted as a short
   The kit's Magic generator drew the FFA's gate resistor as one snake
   of eight bars (``snake 1``), and Magic extracted it as one device
   with both ends on the same net (trial extraction of a single
   generated cell). The resistors are now straight bars joined head to
   head by Metal1 straps, which LVS merges into the schematic's series
   segments.
10.2 Stale cell reloaded by the layout script
   A second ``make build/layout/ffa.gds`` wrote a GDS without the
   resistor, because ``load ffa`` read the previous run's ffa.mag, whose
   generated subcells had never been written. The make rule now deletes
   the block's .mag first, and the script writes every cell with
   ``writeall force``.
10.3 Ports not made inside a procedure
   Magic's ``port make`` failed with an empty message when called from a
   Tcl procedure, and the labels stayed plain text. It is called at the
   global level through ``uplevel #0``.
10.4 Thick oxide beside the NMOS row's tap ring
   The kit's deck found TGO.b (0.27 um from ThickGateOx to thin-oxide
   Activ) between the hv transistors and the lv tap ring 0.43 um above
   their poly (signoff run ffa). The ring was moved 0.3 um further out.
   Its via stack then left a 0.1 um Metal2 notch (M2.b), closed by
   drawing the stack's Metal2 as wide as its pads.
10.5 Old cell under a new drawing
   The trim DAC and EA scripts first loaded the previous run's .mag and
   drew over it, which shorted nd to VSS in the DAC and every EA port to
   the substrate (signoff extract). Each script now starts from an empty
   cell, as in 10.2.
10.6 Trim DAC's reference shorted to VSS
   A gate bar of the unit array ran through two dummies whose gates are
   on VSS, so nd merged with VSS (signoff extract trim_dac). The dummies
   moved to the column ends and each gate bar stops short of them.
10.7 lv generator not clean at narrow widths
   Magic's lv MOS generator put the gate pads of 0.3 and 0.5 um devices
   too close to their source and drain pads (144 M2.b, 40 V1.b and 20
   M1.b errors in the trim DAC). ``gate_to_polycont 0.36`` moves the gate
   contacts out. Unused gate pads and via stacks under Metal1 and Metal2
   minimum area were lengthened.
10.8 Body of the EA's cascode bias device
   xmbc's body is its source (nbs) in the schematic, but drawn in the
   substrate it was on VSS and LVS failed. It now sits in an isolated
   p-well with its ring on VIN. That ring's ThickGateOx was 0.85 um wide
   against 0.86 (TGO.f) and was widened outwards.
10.9 Rejection lost on the EA's mirror wiring
   With the EA first extracted, psr_1meg and psr_10k fell to 32.19 and
   62.94 dB against 41.95 and 71.59 dB on the schematic (psr,
   tt_3v3_27C). mir and gp ran on long tracks to trunks at the right
   edge, with 175 fF on mir (29.5 fF to VSS, 30.7 fF to bias), and VIN's
   ripple reached eo through the mirror. Adding the extracted
   capacitances to the schematic net by net gave 34.43 dB with mir's
   alone and 39.31 dB with those of gp, xp3 and xp4. The trunks of gp,
   mir and eo now sit at the rows' left ends, with VIN shields beside
   the mirror's tracks, which gives 38.87 dB (psr, tt_3v3_27C) and
   36.21 dB at ff_3v6_105C, against 39.35 dB on the schematic. eo
   between VIN shields fell to 32.14 dB and between ground shields to
   37.70 dB. The rest of the loss is spread over the interleaved
   cascodes (5.3 fF from mir to eo) and 45 fF from gp and mir to VIN.
10.10 Thick oxide of the isolation ring
   The kit's deck found three TGO.f errors at the isolated p-wells of
   sum_drv, because the generator's upper n-tap grows only 0.85 um of
   ThickGateOx. The tap is widened and 0.02 um of NWell added to keep
   NW.e1 (signoff run sum_drv, DRC then zero).
10.11 Mc's gate to drain wiring
   With sum_drv first extracted, psr_1meg at tt_3v3_27C read 41.41 dB
   against 41.95 dB with its schematic. Deleting eo_s's coupling
   capacitances from the netlist gave 42.19 dB. About 60 fF of eo_s to nc
   was gate poly beside the generator's Metal2 drain stripes. The
   stripes are now Metal1 only, strapped up under their buses
   (41.52 dB).
10.12 vcasc and eo_s beside wires that follow VIN
   vcasc had about 27 fF to hg, VIN and pd, and 19 fF to eo_s. The
   columns, trunks and buses were reordered and the vcasc wires
   shortened, which took those couplings below 3 fF and psr_1meg to
   42.34 dB (psr, tt_3v3_27C, sum_drv and ffa extracted).
10.13 Isolation junction into nk
   Extraction has no model of the nBuLay junctions. With the kit's
   isolation-box model added by hand to a copy of the extracted
   netlist, psr_1meg at tt_3v3_27C fell from 42.34 to 40.98 dB with
   every ring on VIN, and nc's ripple rose to 101.9 mV/V; the cascode
   well alone gave 42.20 dB. The cascode bias device's nBuLay, about
   0.1 pF, carried VIN's ripple into nk. Its ring now sits on vcasc, a
   VGS above nk, which read 42.28 dB in the same hand run (plain ngspice
   runs of the psr deck). The junctions now reach the benches (10.14).
10.14 Isolation junctions in the benches
   Mc's well lies between VOUT and VIN, two ports of sum_drv, so the
   kit's isolbox for it sits in ldo_core, sized from the drawn well. It
   gives 2.94 pF at 0 V and 1.85 pF at the 2.1 V of regulation at
   tt_3v3_27C (dev isolbox deck). The wells on inner nets get theirs in
   a copy of the cells' netlist made by the psr_junctions bench. Against
   the CI run at c9e704d without junctions, Mc's junction moved psr_1meg
   by at most 0.05 dB (38.89, 44.11 and 36.32 dB at tt_3v3_27C,
   ss_2v7_m40C and ff_3v6_105C, psr at cf7b515). The inner ones then
   raised it to 38.98, 44.64 and 36.43 dB (psr_junctions at a1af3f6), and
   psr_10k moved by 0.02 dB at most. The hand runs of 10.13 predate the
   EA's extraction.
10.15 Stale layout after a failed script
   ``make layout`` passed after the sum_drv script stopped on a Tcl error
   and kept the old GDS, because Magic exits 0 after a script error and
   the old ``sum_drv_magic.gds`` passed the size test. The rule removes
   the Magic GDS before drawing (make layout while the inner nets' labels
   were added).
10.16 Ring nets unseen by LVS
   A ring on the wrong net passes LVS, and the inner nets had no names in
   the GDS. Each block's layout script holds an ``isolated_wells`` table,
   the inner nets are labelled on their own wiring away from the wells'
   taps, and ``make well-rings`` checks each ring's and body's net and
   prints each well's isolbox geometry. A scratch build of sum_drv with
   the cascode bias ring on nk failed it, as it should.

11. Gate-stress scan on extracted netlists
==========================================

11.1 Drain and source swapped by the extraction
   With sum_drv extracted, the scan read 3.6 V on xnh1 and 3.37 V on a
   cascode finger (CI run at 6c9b94e, gate_stress at tt_3v3_27C and
   ff_3v6_105C, 3.6 V). The extracted netlist lists a symmetric
   device's drain and source in either order, and the scan took the
   third terminal as the source, so it read gate to drain of an off
   NMOS whose drain sits at VIN. The source is now the lower of the two
   terminals for an NMOS and the higher for a PMOS, with tests of both
   orders. The rows then read 2.84 and 2.86 V at tt and ff, and 3.04 V
   with VAON absent (signoff sim at 09bdff8).
11.2 Raw reader took minutes
   The scan spent 229 s a state reading a 1.3 MB raw file of 7,067
   vectors, in a non-greedy regexp over the whole file, and the bench
   took 17 minutes a corner in CI. The sections are now cut by index
   (0.13 s).
11.3 Off switches with VIN from gate to drain
   Read gate to drain as well as gate to source, gate_stress at VIN
   3.6 V gave 3.60 V in every state at tt_3v3_27C and ff_3v6_105C
   (signoff sim at 6fa2560). While regulating, sum_drv's hold-off switch
   (xnh1), the soft-start park follower (xmpk) and the comparator's
   header pull-down (xncal) had their gates on cal_h at 0 and their
   drains at VIN, and the comparator's header had its gate at VIN over a
   headed supply held at VSS. Cascodes were added: xnhc with its gate
   on xa, one PMOS diode below VIN, xmpc and xncc with their gates on
   VIN, and xhcas on sb, a third of VIN from three long diodes (38 nA at
   tt). The regulating states then read 3.19 V at tt and 2.97 V at ff
   (gate_stress at 18073d1).
11.4 Step collapse with VAON absent
   Once the wire loads were added, the VAON-absent power-up at tt
   stopped with "timestep too small" at 1.9 us (gate_stress at 3243a9e),
   while the comparator's latch regenerated on its half-powered supply.
   A state whose step collapsed is run once more with a 10 ns step and
   counted (step_retries).

12. CI time
===========

12.1 Every finger a device
   The four drawn blocks extracted to 604 MOS devices against 132 in
   their schematics, and CI took about 80 minutes (6c9b94e). The benches
   now simulate Magic's extraction with parallel fingers of equal model,
   length, gate, body and drain-source pair merged into one device, 96
   in all. load_step at tt_3v3_27C took 155 s against 451 s, with
   undershoot 73.373 against 73.363 mV (make merge-record). The kit's
   threshold and mobility mismatch scale with the whole device's w times
   l, so the merged devices keep their fingers' spread. A merged lv
   device counts the kit's outer fringe capacitance once instead of once
   a finger (1.41 against 2.00 fF for four 1 um fingers, dev deck).
12.2 Fresh clone stopped before the system run
   ``make`` on a fresh clone stopped with "there is no file
   build/layout/ea.gds", because the typical target built the logic but
   not the drawn blocks. Every target that simulates now depends on the
   merged netlists, which depend on the layouts. ``signoff extract``
   refused to write Magic's netlist while the merged one named in the
   configuration was missing, so make extracts with that key emptied
   (-D merged=), which is also how a bench runs on Magic's netlist. A
   fresh clone at b0cde2b then ran ``make`` to the end in 1289 s.
12.3 Clock edges set the system run's time
   The system run at ss_2v7_m40C took 1719 s on the merged netlists.
   Each of its 104 clock edges took about 100 time points at steps of
   20 to 30 ps, against about one point per 50 ns between edges, and the
   logic's 116 cells are half the devices that every point evaluates.
   Gating the logic's own clock after READY left about 80 points an edge
   (dev logic deck), so the points come from the step's fall and
   recovery, not from the number of cells that switch. A looser reltol
   (3e-4) stopped the power-up with "timestep too small" at ss and at a
   clock edge at tt. A 0.1 pC charge floor (chgtol) with a 50 ns step
   cap halved the points an edge and took 733 s, with every figure equal
   within 0.03 us, 0.1 uV and 0.1 uA at tt_3v3_27C and ss_2v7_m40C
   (signoff sim system at b921869, both settings).
12.4 Held state not reached soon after CAL falls
   With the mismatch transient of the cal bench stopped between 15.2 and
   20 us instead of 25 us, every held-code operating point needed gmin
   stepping at tt_3v3_27C, since VOUT was still near zero (dev decks). A
   DC ramp of ss from the 16 us state reached the held state by Newton
   iteration at tt but failed in 4 of 12 samples at ss_2v7_m40C. Gmin
   stepping from the 16 us guess gave the same VOUT but took 32 to 90 s,
   more than the 10 to 14 s of transient it saves. A 50 ns step cap with
   the 0.1 pC charge floor and a 5 ns step held over the power-up left
   the nominal run at ss_2v7_m40C as long as before (106 against 109 s).
   The mismatch runs keep the 25 us transient.
12.5 Step caps only where needed
   load_step with a 4 ns step held by breakpoints over the power-up and
   a 20 ns cap after it read undershoot 73.48 and 91.40 mV at tt_3v3_27C
   and ff_3v6_105C against 73.35 and 91.22 mV with its 2 ns cap, and
   stopped at ss_2v7_m40C with "timestep too small" at 3.2 us in Mc's
   isolation junction (signoff sim load_step, both decks at 0cd7861). The
   psr bench's power-up with a 50 ns cap and the 0.1 pC charge floor
   took 24 s against 42 s at ff_3v6_105C, but stopped the same way at
   0.85 us at tt_3v3_27C and at 3.2 us at ss_2v7_m40C and was repeated
   with its 2 ns step (signoff sim psr at 1587048). Each collapse named
   the reverse-leakage diode of the kit's isolbox model, so these
   benches keep their caps.

13. Supply order
================

13.1 READY high while VAON ramped
   With VIN up and VAON and EN ramping together from 6 to 8 us,
   READY rose to 0.61 V as VAON passed 0.56 V at ss_2v7_m40C (dev deck of
   bias, shifters and logic). BIAS_OK read up to 0.43 V, because the
   down-shifter's hv pull-up conducts only above about 0.7 V of VAON
   while its lv output stage switches from about 0.4 V. A 96 fF
   capacitor from VAON to the shifter's inner node held BIAS_OK under
   0.07 V, but READY still rose, because the flip-flops came up in any
   state and were cleared only 60 ns later, once the synchronisers'
   reset had passed through run_n. READY now has its own flip-flop,
   cleared by EN and BIAS_OK directly, and leaves the logic through an
   AND with BIAS_OK, whose output stays low below the supply at which
   the flip-flop resolves. READY then peaked at 0.105 V during the ramp,
   against 0.124 V from the flip-flop's own output.

14. Loop measurement
====================

14.1 Margins read at one crossing
   pm_50u and pm_5m came from the last falling 0 dB crossing of the PG
   return ratio only, with no gain margin, and the margin at the VFB
   break was never computed (``meas ... fall=last`` in loop.sp). The deck
   now writes both return ratios, and loop.tcl reads every crossing
   (benches/lib/margins.tcl). Straight-line interpolation misread the
   phase by about 1 degree on a resonance's flank at 40 points a
   decade, so each crossing is found on a cubic through four samples.
   Every loop had one crossing at the three corners (loop at 474e61e).
