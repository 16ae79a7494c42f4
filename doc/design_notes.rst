==========================================
tomtit-rail design notes
==========================================

Each entry records a failure met while designing: the symptom, its
cause, the fix and the run that showed it. Runs named ``dev ...`` are
``signoff sim`` runs of the development decks under ``benches/dev`` with
the configuration that each note names; they are not part of CI.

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
