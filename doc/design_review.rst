==========================================
tomtit-rail design review
==========================================

The plan was reviewed before design by reviewers who had no part in it.
The first review's findings (R1 to R10) were worked into the
architecture before the first circuit. The first cut was then run at the
corners and at their crossings, which gave findings R11 to R16, and the
changes that followed were reviewed again (R17 to R21). A second reading
of the plan gave cases C1 to C4. Each row below names the test or run
that covers it and, where that run has been made, its figure. Figures
come from ``signoff sim`` runs of the named bench on the schematic at
commit e1ccf78 or its successors on this branch, unless said otherwise,
and the state of each finding is the one at that commit. Section 8
covers the drawn blocks and their extracted figures.

1. Findings of the first review
===============================

The first review's findings, their fixes and their coverage are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R1
     - Mc's body on VSS adds about 0.27 V of threshold, so eo_s sits at
       2.3 V at ss_2v7_m40C and the EA's load drops out.
     - breaks cal_error_corners at the slow corner
     - Mc and its cascode are isolated hv NMOS with the body on the
       source (``analog/sum_drv.sp``).
     - loop bench prints VIN - eo_s and vds - vdsat of the EA's output
       cascodes at 50 uA and 5 mA; see section 5.
   * - R2
     - Mc's drain conductance reaches VOUT multiplied by N + 1.
     - breaks psr_10k
     - An isolated hv NMOS cascode between Mc and PG, its gate bypassed
       to VOUT (design note 1.1).
     - psr bench prints Mc's drain-current ripple per volt of VIN and
       its drain-conductance part; see section 5. The run with the FFA's
       coupling opened has not been made.
   * - R3
     - The PG pole at 50 uA sits near the fast loop's crossover.
     - loses pm_50u margin
     - Ib of 50 uA, N = 10, Mc of 2 mm at 0.5 um.
     - loop bench prints the PG pole (an estimate from device
       capacitances) and the fast loop's unity gain at 50 uA.
   * - R4
     - A 50 kHz slow loop lags the soft start and breaks start-up.
     - breaks startup
     - Slow loop above 200 kHz, eo_s parked near Mc's threshold while
       calibrating, 5 us soft start.
     - loop bench prints the slow loop's unity gain; system bench
       prints t_ready_us and VOUT at READY's rising edge.
   * - R5
     - Plateaus of the system bench too short to settle.
     - breaks function_tt
     - 5 us plateaus read over their last microsecond.
     - system bench prints each plateau's error and slope.
   * - R6
     - The 10 kHz rejection added up to 55 dB, not 60 dB.
     - loses psr_10k margin
     - R4's slow loop.
     - psr bench, ``psr_10k_db``.
   * - R7
     - The search left a full LSB, and the LSB follows temperature.
     - minor for cal_error
     - Half-code unit switched in while calibrating, unit current that
       tracks the pair's gm (R11).
     - The cal bench sweeps the held code over all 32 values by
       operating point and prints the step and range at the input
       (0.82 mV, +13.1 and -12.3 mV at tt_3v3_27C). trim_lsb prints the
       step at -40, 27 and 105 C at every corner (section 4).
   * - R8
     - No power-on reset or supply sequencing.
     - breaks start-up in a real power-up
     - BIAS_OK_H from the bias, logic in reset while EN or BIAS_OK is
       low, up-shifters low without VAON, eo_s pulled down while EN_H
       is low.
     - ``make power-up`` at tt_3v3_27C, whole circuit with the logic
       (section 6). VIN ramped 0 to 3.3 V in 20 us with EN high: READY at
       44.6 us, highest VOUT before READY 1.2009 V. VAON and EN 8 us after
       VIN: READY 28.5 us after EN, highest VOUT before READY 1.2009 V.
       The runs were made at commits f85c973 and 272f7c4, before the
       trim DAC and FFA changes.
   * - R9
     - Equalise, strobe and capture raced on one edge.
     - wrong bits
     - Three half-periods a bit, SR latch after the StrongARM, capture
       at the next bit's first edge.
     - cal bench prints eo - mir at each decision; system bench prints
       the least separation of EQ and STROBE edges; the Icarus bench
       ``make logic-sim`` checks the order of events.
   * - R10
     - hv gates above 3.3 V at VIN 3.6 V in a lasting state.
     - reliability
     - Up-shifters swing to a clamped VCL, the comparator is powered
       only while calibrating, drivers at VIN use resistor pull-ups, the
       down-shifter's VIN-absent pull-up has its gate on a diode stack
       (design note 9.2), and the EA's mirror is parked while the bias
       is off (design note 9.4).
     - ``gate_stress`` scans every MOS device of ldo_core in four
       settled states at VIN 3.6 V (own rows ``gate_stress_hv``,
       ``gate_stress_lv``, ``gate_stress_vaon_off``; section 5): 3.04 V
       at ff_3v6_105C and 2.90 V at tt_3v3_27C (signoff sim gate_stress
       at 3.6 V).

2. Findings of the first cut's runs and of the changed plan
===========================================================

The findings from the first cut's runs (R11 to R16) and from the review
of the changes (R17 to R21) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R11
     - A held trim code drifts when the part warms after calibration,
       because I_unit/gm grew 1.62 times from -40 C to 105 C.
     - breaks cal_error in use
     - Unit current from V_BE of a pnp across rppd (design note 8.1).
     - trim_lsb: I_unit/gm 0.392 to 0.422 mV over three corners at -40,
       27 and 105 C. Own row ``cal_error_other_temp``: the code found is
       held at the other end of the temperature range, 0.89 mV at
       tt_3v3_27C and 0.80 mV at ss_2v7_m40C (cal, nominal devices).
   * - R12
     - The search ended two codes low at ff_3v6_105C.
     - halves cal_error's margin hot
     - The isolation PMOS's gate follows mir while calibrating (design
       note 9.1).
     - Own row ``cal_code_error``: the code found against the best of
       the 32-code sweep, 1 at tt_3v3_27C and 0 at ss_2v7_m40C.
   * - R13
     - VOUT overshoots to 1.7 V or more when an overload is released.
     - reliability of the core supply
     - eo_s is clamped to VOUT by a diode-connected 1:4000 copy of Mc with
       its body on VSS, so the EA cannot wind up under a short (design
       note 4.3, three attempts before it).
     - overload bench, own rows ``overload_peak_*``: 1.1991 to 1.1993 V
       at the three corners and three loads (signoff sim overload).
   * - R14
     - The undershoot misses 100 mV hot: 107.3 mV at ff_3v6_105C,
       110.9 and 111.6 mV at 2.7 V and 105 C (ff, ss).
     - breaks undershoot
     - Ib of 90 uA, kept after the operating points were mended (design
       note 4.1, attempt 4). Quiescent current 147.7 uA at tt against
       150.
     - load_step, locked row and own row ``undershoot_hot_low_vin``:
       72.6, 61.7 and 90.3 mV (tt, ss, ff) and 96.1 mV worst at 2.7 V
       and 105 C (signoff sim load_step).
   * - R15
     - Operating points fell back to ngspice's transient, or to an
       unpowered state.
     - no margin can be read
     - The cal bench takes its held-code points from a full first guess
       (design note 3.3), the load_step and overload benches start from
       a power-up (design note 4.2), the FFA's gate has a resistor bias
       (design note 3.5), and psr and loop take nodesets from a power-up
       of their own circuit (design note 2.5). Transients whose step
       collapsed at the pnp's turn-on are repeated once with a 2 ns step
       (design note 2.6).
     - Own rows ``cal_op_newton``, ``psr_op_newton`` and
       ``loop_op_newton`` count the operating points that needed gmin or
       source stepping: 0 at every corner (signoff sim psr and loop at
       the three corners). A transient fallback fails those benches.
       bias_start still reaches its EN-low starting point only through
       the transient fallback at tt and ss (listed).
   * - R16
     - Supply rejection was never run over mismatch.
     - may lose psr_1meg margin
     - none until a run shows a need
     - Own row ``psr_1meg_mismatch``, 30 samples at tt_3v3_27C: worst
       40.22 dB over 29 samples, sample 11 without an operating point
       (make test at commit 6fe965b; listed).
   * - R17
     - A copy of the pass current fed into PG makes the undershoot worse.
     - breaks undershoot
     - Not built. Ib raised instead (attempt 2 of R14).
     - load_step prints Mc's current on both plateaus: 99.6 and
       495.4 uA at ff_3v6_105C.
   * - R18
     - The cal bench's transient and the mismatch run at every corner
       strain the CI budget.
     - loses the CI margin
     - The mismatch runs skip the 32-code sweep. The search transient
       still runs to 25 us (43 to 45 s at tt), because the held-code
       point needs the soft-started core as its first guess.
     - CI's measured time in the closing note.
   * - R19
     - A fixed eo_s clamp does not hold 1.32 V at light load.
     - reliability
     - The clamp of R13 is referred to VOUT through Mc's own threshold,
       not a step above eo_s's level, so light load needs no allowance.
     - overload bench at 50 uA: 1.1992 V (tt), 1.1991 V (ss), 1.1993 V
       (ff).
   * - R20
     - A flat trim LSB with a +/-15 % spread cannot meet both old trim
       targets.
     - loses margin
     - The pnp-based unit keeps I_unit/gm within about +/-4 %, and its
       resistor is the bias resistor's rppd.
     - trim_lsb rows: step 0.787 to 0.824 mV, range 11.80 to 13.19 mV
       each side, except ss_2v7_m40C at 27 C, whose code-31 point comes
       from the transient fallback (1.056 mV, design note 8.4, listed).
   * - R21
     - One p-well for Mc and its cascode breaks LVS and costs Mc
       headroom.
     - fails LVS
     - Drawn with three nBuLay-isolated p-wells whose bodies match the
       schematic: Mc's on VOUT, the cascode's on nc and its bias
       device's on nk (section 8).
     - LVS of sum_drv matches. The loop bench prints Mc's vds from its
       nodes less 0.1 V, its saturation voltage at ss_2v7_m40C and
       5 mA: 0.0657 V at ss (extracted sum_drv, 0.0678 V from the
       device on the schematic). Own row ``sum_drv_mc_headroom`` on the
       block alone: 83.6 / 86.2 / 67.5 mV at tt / ss / ff (extracted).
   * - R22
     - The feedforward path adds little at 1 MHz. With the FFA's
       coupling capacitor on VSS instead of VIN, psr_1meg read 38.4 dB
       (ff) to 47.0 dB against 39.3 to 48.9 dB with it; a doubled FFA
       output mirror read 40.3 to 51.3 dB (signoff sim psr, three
       corners, on patched copies of commit fa0e90c).
     - misses the psr_1meg stretch aim at ff_3v6_105C
     - Open. The FFA's gain is below its optimum, so the cancellation
       is far from complete; its gain against corner needs a sweep. Two
       other patched copies also read higher rejection: the cascode
       gate's bypass on VSS instead of VOUT (40.0 to 49.5 dB) and a
       replica diode a tenth as wide (41.3 to 57.9 dB). The balance of
       the replica, Mc and the FFA has to be revisited as one.
     - psr, stretch row ``psr_1meg_stretch`` (39.3 dB at ff_3v6_105C).

3. Cases of the second reading
==============================

The cases found by reading the plan a second time are answered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Case
     - Status
     - Test or run
   * - C1
     - The held trim code drifts when the chip warms after calibration.
     - Fixed with R11.
     - ``cal_error_other_temp`` and trim_lsb
   * - C2
     - The specification's rows are never measured on the extracted
       layout.
     - Fixed. ea, trim_dac, ffa and sum_drv are drawn, and their
       layout keys make every bench simulate their extracted netlists.
       The EA's mirror wiring cost 3 dB of rejection at 1 MHz, found
       and partly recovered in the drawing (design note 10.9).
     - every bench; section 8
   * - C3
     - READY rises before VOUT is in regulation at the slow corner.
     - Fixed. READY rises 23 us after reset release; own rows
       ``ready_vout`` and ``ready_time``.
     - system bench, ``vout_at_ready_error_mv`` and ``t_ready_pin_us``
   * - C4
     - Full-swing control signals hold 3.6 V across hv gates in lasting
       states.
     - Fixed. The whole-core scan finds every hv device within 3.3 V
       in every lasting state: 3.04 V at ff_3v6_105C and 2.90 V at
       tt_3v3_27C, after the EA's mirror park (design note 9.4).
     - gate_stress (section 5)

4. Block figures
================

The figures quoted above come from the runs below at commit e1ccf78,
nominal devices (load_step and overload from one run, trim_lsb, loop and
psr from another, of the same circuits).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_3v3_27C
     - ss_2v7_m40C
     - ff_3v6_105C
   * - undershoot, 0.5 to 5 mA (mV)
     - 84.6
     - 71.3
     - 107.3
   * - undershoot at 2.7 V and 105 C (mV)
     -
     - 111.6
     - 110.9
   * - overload peak at 50 uA, 1 mA, 5 mA (V)
     - 1.708, 1.716, 1.721
     - 1.648, 1.651, 1.605
     - 1.753, 1.763, 1.770
   * - trim step at -40, 27, 105 C (mV)
     - 0.791, 0.821, 0.808
     - 0.824, 1.056, 0.820
     - 0.787, 0.824, 0.820
   * - PG pole / fast loop unity gain at 50 uA (MHz)
     - 10.3 / 1.87
     - 12.8 / 1.90
     - 8.34 / 1.47
   * - slow loop unity gain at 50 uA (kHz)
     - 313
     - 302
     - 303
   * - VIN - eo_s at 50 uA / 5 mA (V)
     - 1.55 / 1.47
     - 0.83 / 0.76
     - 2.00 / 1.89
   * - EA PMOS cascode vds - vdsat at 50 uA / 5 mA (V)
     - 1.12 / 1.04
     - 0.43 / 0.35
     - 1.56 / 1.46
   * - Mc drain-current ripple at 1 MHz (uA/V)
     - 8.7
     - 18.5
     - 6.0

5. Gate stress
==============

With the four blocks extracted, the scan takes the source of each hv
device as the lower of its drain and source for an NMOS and the higher
for a PMOS (design note 11.1). At commit 09bdff8 the worst hv abs(VGS)
at 3.6 V was 2.84 V at tt and 2.86 V at ff_3v6_105C in the lasting
states, and 3.04 V at ff with VAON absent; the lv rows read 1.20 and
1.32 V. The earlier runs below took the schematic's third terminal as
the source.

``gate_stress`` powers the core up with static controls in each state,
lets it settle for 30 us, and reads every MOS device's terminal voltages
from the last point. The worst figures at VIN 3.6 V are listed below,
first at commit f85c973 (first cut's EA and trim DAC) and then at commit
6fe965b with the scan's parser mended to skip the trim DAC's pnp.

.. list-table::
   :header-rows: 1

   * - State
     - tt at 3.6 V, f85c973
     - ff_3v6_105C, f85c973
     - tt at 3.6 V, 6fe965b
     - ff_3v6_105C, 6fe965b
   * - EN low, worst hv abs(VGS) (V)
     - 3.08 (EA's EQ PMOS)
     - 2.86
     - 3.21 (EA's EQ PMOS)
     - 3.40 (EA's EQ PMOS)
   * - regulating at 50 uA and 5 mA (V)
     - 2.75
     - 2.86
     - 2.88
     - 2.86
   * - VAON absent (V)
     - 3.60 (down-shifter)
     - 3.60 (down-shifter)
     - 3.21 (EA's isolation PMOS)
     - 3.38 (EA's isolation PMOS)
   * - lv devices, largest terminal pair (V)
     - 1.20
     - 1.32
     - 1.20
     - 1.32

The EA's switch changes for the hot search (design note 9.1) raised the
EN-low and VAON-absent figures above 3.3 V at ff_3v6_105C. With the EA's
mirror parked while the bias is off (design note 9.4, the circuits of
commit f4137a2), signoff sim gate_stress at VIN 3.6 V gave the figures
below.

.. list-table::
   :header-rows: 1

   * - State
     - tt at 3.6 V
     - ff_3v6_105C
   * - EN low, worst hv abs(VGS) (V)
     - 2.90
     - 3.04
   * - regulating at 50 uA and 5 mA (V)
     - 2.88
     - 2.86
   * - VAON absent (V)
     - 2.90
     - 3.04
   * - lv devices, largest terminal pair (V)
     - 1.20
     - 1.32

6. Power-up runs
================

``make power-up`` runs the whole circuit with the logic's gate netlist
from a power-up in two supply orders at tt_3v3_27C. Each run takes about
19 minutes and is kept out of CI. The first run was made at commit
f85c973 and the second at 272f7c4, with the first cut's trim DAC and FFA.

.. list-table::
   :header-rows: 1

   * - Run
     - READY (us)
     - highest VOUT before READY (V)
     - VOUT error at READY (mV)
   * - VIN 0 to 3.3 V in 20 us from 2 us, EN and VAON high from 1 us
     - 44.6
     - 1.2009
     - 0.90
   * - VIN up at 2 us, VAON and EN from 10 to 11 us
     - 39.5
     - 1.2009
     - 0.90

7. Crossings
============

``make crossings`` runs each block's shortest bench at the crossings of
the specification's ranges (ss at 2.7 V and 105 C, ff at 3.6 V and
-40 C, ff at 2.7 V and 105 C, tt at 2.7 V, and ss and ff devices with the
opposite passives). It was run once on the circuits of commit 865c8e0
(schematic, nominal devices). Every row that the benches print was met
at all six crossings, with no operating point by stepping or fallback.
The main figures are listed below; trim_lsb is the mean step at -40, 27
and 105 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - psr_1meg (dB)
     - pm_50u / pm_5m (deg)
     - undershoot (mV)
     - cal error (mV) / code error
     - trim_lsb (mV)
     - bias start (us)
   * - ss_2v7_105C
     - 43.32
     - 74.3 / 90.6
     - 96.1
     - 0.77 / 0
     - 0.81 / 0.83 / 0.81
     - 0.75
   * - ff_3v6_m40C
     - 40.12
     - 66.0 / 88.1
     - 56.4
     - 0.88 / 1
     - 0.79 / 0.82 / 0.81
     - 0.29
   * - ff_2v7_105C
     - 37.42
     - 73.0 / 89.5
     - 94.5
     - 0.84 / 0
     - 0.83 / 0.86 / 0.84
     - 0.62
   * - tt_2v7_27C
     - 48.32
     - 72.2 / 89.5
     - 74.6
     - 0.81 / 0
     - 0.82 / 0.85 / 0.82
     - 0.44
   * - ss_bcs_2v7_m40C
     - 44.75
     - 70.5 / 88.5
     - 59.6
     - 0.78 / 0
     - 0.86 / 0.89 / 0.87
     - 0.47
   * - ff_wcs_3v6_105C
     - 41.53
     - 73.8 / 90.1
     - 91.8
     - 0.90 / 1
     - 0.74 / 0.77 / 0.75
     - 0.34

Two figures sit close to their limits: the trim step with ss devices and
bcs passives (0.894 mV at 27 C against 0.9), and the trim range towards
code 31 with ff devices and wcs passives at -40 C (11.09 mV against 11).
The unit current and the pair's gm move apart when the rppd and the
MOS devices sit at opposite corners. The overload peaks were 1.1991 to
1.1994 V, the bias gate headroom at least 0.38 V, and psr_10k at least
67.6 dB at every crossing.

8. Layout
=========

ea, trim_dac, ffa and sum_drv are drawn by Magic Tcl scripts under
``layout/`` on the kit's device generators, and ``make layout`` builds
their GDS under ``build/``. Each has a configuration of kind analog in
``signoff/`` with one short row on the block alone, and each passed
DRC with the kit's deck, LVS and extraction in the CI run of commit
6c9b94e, which gave the figures below. The project's own rule script measured LU.b and the
wide-metal spacing on each (``make layout-rules``).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Arrangement
     - Own row, tt / ss / ff
     - LU.b worst distance (um)
   * - ea
     - 25701
     - pair and soft-start device as A B C C B A over C B A A B C with
       end dummies in their own well; sinks, cascodes and mirror ABAB
       with end dummies; cascode bias device in an isolated p-well
     - ea_gain (>= 60 dB): 83.1 / 83.0 / 76.1 dB
     - 5.81
   * - trim_dac
     - 11850
     - 31 units, the half-code unit and the 30 reference fingers in an
       8 x 8 array, each bit point-symmetric about the centre, dummy
       ring; pnp bank 4 x 2
     - trim_dac_dnl (<= 0.5 LSB): 0.0003 / 0.0003 / 0.0063; over 30
       samples at tt 0.425 worst
     - 9.30
   * - ffa
     - 27903
     - diode's eight fingers symmetric about the transconductor's one,
       mirror ABBA, dummies at the row ends, coupling capacitor in nine
       units
     - ffa_gm_1meg (>= 6.5 uS): 8.8 / 9.6 / 7.7 uS
     - 1.90
   * - sum_drv
     - 49351
     - Mc, its cascode and the cascode's bias device in three isolated
       p-wells; capacitors in unit arrays; replica, Ib and bleed rows on
       common gate bars
     - sum_drv_mc_headroom (>= 30 mV): 83.6 / 86.2 / 67.5 mV
     - 12.35

The figures below were taken while each block was drawn, with that
block extracted (sum_drv together with ffa) and the others on their
schematics (``signoff sim``, nominal
devices), against the same bench with the block's schematic. ffa
extracted left psr_1meg at 42.01 dB (42.03 dB on the schematic). The
trim DAC extracted gave the same trim step (0.821 mV at 27 C) and the
same calibration (code 15, 0.87 mV). The EA extracted gave psr_1meg
38.87 dB against 41.95 dB, and 36.21 dB at ff_3v6_105C against 39.35 dB,
after the repair of design note 10.9; loop, trim_lsb and cal at
tt_3v3_27C were unchanged within 2 degrees and 0.13 mV. sum_drv extracted gave psr_1meg
42.44 dB (tt) and 39.73 dB (ff), pm_5m 89.2 degrees, undershoot 72.3
and 89.9 mV, and overload peaks of 1.1993 V. The whole core with all
four blocks extracted is judged in CI.

The own rule script differs from the kit's deck in ways that its tests
show. The deck passes an N+ area of which only a part lies within 20 um
of a tie and counts an uncontacted P+ area as a tie, where the script
flags both (cases ``lu_b_tie_21um`` and ``lu_b_tie_uncontacted``), and
the deck's shielded M1.e check misses two wide Metal1 lines facing each
other at 0.21 um, which the script flags (case ``m1e_both_wide``).

Extraction leaves out the junctions of the nBuLay isolation. With the
kit's isolation-box model added by hand to a copy of the extracted
netlist, psr_1meg at tt_3v3_27C read 40.98 dB with every ring on VIN
against 42.34 dB without the junctions, because the cascode bias
device's nBuLay injected VIN's ripple into nk. That ring now sits on
vcasc (42.28 dB in the same hand run). The junctions stay out of every
bench, which ``signoff/pending`` lists.

Two faults are planted with the layout and the circuits. A tap ring
of the FFA's NMOS row that ends at 12.2 um instead of 42.2 um is caught
by the own rule script (LU.b, 28.3 um worst distance), and the bias
output to the summing stage sized at half its width is caught by
``undershoot_hot_low_vin`` (205 and 251 mV against 100 mV).
