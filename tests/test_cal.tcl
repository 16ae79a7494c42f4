#------------------------------------------------------------------------------
# test_cal.tcl  known-answer tests of the cal bench's measurements
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib figures.tcl]
source [file join $root benches cal.tcl]
source [file join $root tests lib check.tcl]

# VOUT for every code: 1.22 V at code 0 falling 1.25 mV a code
proc ramp_table {} {
    set codes {}
    set volts {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
        lappend volts [expr {1.22 - 0.00125*$code}]
    }
    return [cal::sweep_table $codes $volts]
}

#------------------------------------------------------------------------------
# Error and worst
#------------------------------------------------------------------------------
check error_high      {[near [cal::error_mv 1.2035] 3.5 1e-9]}
check error_low       {[near [cal::error_mv 1.1965] 3.5 1e-9]}
check error_exact     {[near [cal::error_mv 1.2] 0 1e-9]}
must_fail error_text  {cal::error_mv 1.2V}
must_fail error_nan   {cal::error_mv nan}
must_fail error_empty {cal::error_mv {}}

check worst_last      {[cal::worst {1.5 0.2 3.25}] == 3.25}
check worst_first     {[cal::worst {3.25 0.2 1.5}] == 3.25}
must_fail worst_none  {cal::worst {}}
must_fail worst_text  {cal::worst {1.5 high}}

#------------------------------------------------------------------------------
# Temperatures
#------------------------------------------------------------------------------
check temps_cold      {[cal::other_temps -40] eq {105}}
check temps_hot       {[cal::other_temps 105] eq {-40}}
check temps_middle    {[cal::other_temps 27] eq {105 -40}}
must_fail temps_text  {cal::other_temps warm}

#------------------------------------------------------------------------------
# Code sweep
#------------------------------------------------------------------------------
# |VOUT - 1.2 V| is least at code 16 on the ramp (1.2 V exactly).
set table [ramp_table]
check best_ramp       {[cal::best_code $table] == 16}

# Unequal neighbours, in both orders: 0.3 mV beats 0.4 mV.
dict set table 16 1.23
dict set table 10 1.2004
dict set table 11 1.1997
check best_below      {[cal::best_code $table] == 11}
dict set table 10 1.1997
dict set table 11 1.2004
check best_above      {[cal::best_code $table] == 10}

set steps [cal::trim_step [ramp_table]]
check lsb             {[near [dict get $steps lsb_mv] -0.625 1e-9]}
check range_low       {[near [dict get $steps range_low_mv] 10 1e-9]}
check range_high      {[near [dict get $steps range_high_mv] -9.375 1e-9]}

must_fail sweep_short   {cal::best_code [cal::sweep_table {0 1 2} {1.2 1.2 1.2}]}
must_fail sweep_lengths {cal::sweep_table {0 1} {1.2}}
must_fail sweep_twice   {cal::sweep_table {3 3} {1.2 1.2}}
must_fail sweep_code    {cal::sweep_table {32} {1.2}}
must_fail sweep_value   {cal::sweep_table {5} {garbled}}
must_fail step_missing  {cal::trim_step [cal::sweep_table {0 31} {1.22 1.18}]}

check levels_17       {[cal::trim_levels 17 1.2] eq {1.2 0.0 0.0 0.0 1.2}}
check levels_6        {[cal::trim_levels 6 1.0] eq {0.0 0.0 1.0 1.0 0.0}}
must_fail levels_32   {cal::trim_levels 32 1.2}

#------------------------------------------------------------------------------
# Stops and operating points
#------------------------------------------------------------------------------
set stops {7.999 8.499 9.499 9.999 10.999 11.499 12.499 12.999 13.999 14.499}
check stops_good      {[catch {cal::check_stops $stops 25 25}] == 0}
must_fail stops_late  {cal::check_stops [lreplace $stops 3 3 10.2] 25 25}
must_fail stops_count {cal::check_stops [lrange $stops 0 8] 25 25}
must_fail stops_end   {cal::check_stops $stops 21.3 25}

set log "Note: vvin: dc value used for op\nop_start held at code 16, 27 C\nfigure held_vout_v = 1.2\nop_start other at code 16, 105 C\nfigure other_vout_v = 1.2\n"
check ops_good        {[cal::check_ops $log 2] == 0}
must_fail ops_count   {cal::check_ops $log 3}
must_fail ops_optran  {cal::check_ops "$log\nNote: Transient op started\n" 2}
must_fail ops_failed  {cal::check_ops "$log\nWarning: source stepping failed\nError: no convergence\n" 2}

# points that needed stepping are counted once each, in either order
set first  "op_start a\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nop_start b\n"
set second "op_start a\nop_start b\nNote: Starting true gmin stepping\n"
check ops_step_first  {[cal::check_ops $first 2] == 1}
check ops_step_second {[cal::check_ops $second 2] == 1}
check ops_step_both   {[cal::check_ops "${first}Note: Starting true gmin stepping\n" 2] == 2}

set guess_log "guess vout = 1.19\nchatter\nguess xcore.ss = 2.7\n"
set guess [cal::guesses $guess_log {vout xcore.ss}]
check guess_read      {[dict get $guess xcore.ss] == 2.7}
must_fail guess_miss  {cal::guesses $guess_log {vout xcore.ss xcore.eo}}
must_fail guess_twice {cal::guesses "$guess_log\nguess vout = 1.2\n" {vout}}
must_fail guess_nan   {cal::guesses "guess vout = nan\n" {vout}}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------
set netlist {
* two levels
.subckt top a b
x1 a n1 inner
xm n1 b
+ n2 0 sg13_hv_nmos w=1u l=1u ; continued
.ends top
.subckt inner p z
xr p q 0 rppd w=1u l=2u
.ends inner
}
set cells [netlist::parse $netlist]
check nets_inner      {[netlist::inner_nets $cells top xcore] eq {xcore.n1 xcore.n2 xcore.x1.q}}
must_fail nets_absent {netlist::inner_nets $cells other xcore}
must_fail nets_bare   {netlist::parse ".subckt top a\nxbad inner\n.ends"}

check bench_nets      {[netlist::instance_nets "xcore vin 0 eq vout\n+ pg top" xcore] eq {pg vin vout}}
must_fail bench_none  {netlist::instance_nets "xother a b top" xcore}

summary
