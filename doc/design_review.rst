==========================================
tomtit-rail design review
==========================================

The plan was reviewed before design by reviewers who had no part in it,
and again by reading the plan and the specification a second time. The
first review's findings (R1 to R10) were worked into the architecture
before the first circuit; the second review's cases (C1 to C4) came after
the first cut. The table below is introduced by finding; each row names
the test or run that covers it and, where that run has been made, its
figure. Figures come from ``signoff sim`` runs of the named bench at the
named corner on the schematic, unless said otherwise.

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
       cascodes at 50 uA and 5 mA; see section 3.
   * - R2
     - Mc's drain conductance reaches VOUT multiplied by N + 1.
     - breaks psr_10k
     - An isolated hv NMOS cascode between Mc and PG, its gate bypassed
       to VOUT (design note 1.1).
     - psr bench prints Mc's drain-current ripple per volt of VIN and
       its drain-conductance part; see section 3. The run with the FFA's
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
     - Half-code unit switched in while calibrating
       (``analog/trim_dac.sp``).
     - The LSB sweep (alterparam across one LSB at tt and ff) is not
       built; it is listed in signoff/pending.
   * - R8
     - No power-on reset or supply sequencing.
     - breaks start-up in a real power-up
     - BIAS_OK_H from the bias, logic in reset while EN or BIAS_OK is
       low, up-shifters low without VAON, eo_s pulled down while EN_H
       is low.
     - The system bench now starts from a VIN and VAON ramp. The two
       recorded power-up runs (VIN ramp with EN high, VAON after VIN)
       are not built; listed in signoff/pending.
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
       only while calibrating, drivers at VIN use resistor pull-ups.
     - The gate-stress script over all hv devices is not built; listed
       in signoff/pending. Block-level checks of the shifters, bias and
       comparator are in section 3.

2. Cases of the second review
=============================

The second review's cases, read against the first cut, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Case
     - Status
     - Test or run
   * - C1
     - The held trim code drifts when the chip warms after calibration,
       because the correction I_trim/gm grows with absolute temperature.
     - Still open. The unit current is a fixed fraction of the bias
       current while the pair's gm falls with temperature, so the ratio
       remains. Listed in signoff/pending.
     - none yet
   * - C2
     - The specification's rows are never measured on the extracted
       layout.
     - Not built yet: no block is drawn. The rule (a drawn block's
       extracted netlist replaces its schematic in every bench) is part
       of the layout item in signoff/pending.
     - none yet
   * - C3
     - READY rises before VOUT is in regulation at the slow corner.
     - Fixed. READY rises 23 us after reset release (27.5 to 28.5 us
       after EN in the signoff run, BIAS_OK and synchronisation included);
       own rows ``ready_vout`` (VOUT within 1 % at READY's rising edge)
       and ``ready_time`` (READY within 30 us of EN).
     - system bench, ``vout_at_ready_error_mv`` and ``t_ready_pin_us``
   * - C4
     - Full-swing control signals hold 3.6 V across hv gates in lasting
       states.
     - Partly fixed. The up-shifters swing to VCL of at most about
       2.95 V, the comparator is powered only while calibrating. The
       whole-core check is not built; listed in signoff/pending.
     - block runs in section 3

3. Block runs behind the rows above
===================================

The block figures quoted in the tables are listed below. The bias and
shifter figures come from the development benches ``benches/dev/bias_*``
and ``benches/dev/ls_*``; the comparator's from ``benches/dev/cmp_*``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_3v3_27C
     - ss_2v7_m40C
     - ff_3v6_105C
   * - largest static hv abs(VGS) in ls_up at VIN 3.6 V (V)
     - 2.75
     - 2.95
     - 2.86
   * - largest static hv abs(VGS) in bias at VIN 3.6 V (V)
     - 2.90
     - 3.01
     - 2.90
   * - largest hv abs(VGS) in the idle comparator at VIN 3.6 V (V)
     - 2.90
     - 2.90
     - 2.88
