#------------------------------------------------------------------------------
# system_figures.tcl  start-up, plateau and quiescent figures
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] lib waves.tcl]

# Load steps of benches/system.sp: plateaus end at these times (s).
set system_first_step 37e-6
set system_plateaus   {1m 42e-6 5m 47e-6 50u 52e-6}

# Figures of one run, from the columns of its waveform file.
# Times in seconds in, microseconds and millivolts out.
proc system_figures {columns vaon} {
    set time   [waves::column $columns time]
    set vout   [waves::column $columns vout_v]
    set half   [expr {$vaon / 2.0}]
    set target 1.2
    set band   [expr {0.01 * $target}]

    # enable, search and READY
    set enable [lindex [waves::edges $time [waves::column $columns en_v] $half rise] 0]
    if {$enable eq ""} { error "EN never rises" }
    set strobe_falls [waves::edges $time [waves::column $columns strobe_v] $half fall]
    if {[llength $strobe_falls] != 5} {
        error "[llength $strobe_falls] strobes fell, not 5"
    }
    set last_decision [lindex $strobe_falls end]
    set ready [lindex [waves::edges $time [waves::column $columns ready_v] $half rise] 0]
    if {$ready eq ""} { error "READY never rises" }

    # VOUT in band for good before the first load step
    set in_band [waves::settled $time $vout [expr {$target - $band}] [expr {$target + $band}] $::system_first_step]
    set figures [dict create]
    dict set figures t_ready_us     [expr {1e6 * (max($last_decision, $in_band) - $enable)}]
    dict set figures t_ready_pin_us [expr {1e6 * ($ready - $enable)}]
    dict set figures vout_at_ready_error_mv [expr {1e3 * abs([waves::at $time $vout $ready] - $target)}]

    # plateaus, last microsecond of each
    set worst 0.0
    foreach {name stop} $::system_plateaus {
        set start [expr {$stop - 1e-6}]
        set error_mv [expr {1e3 * [waves::worst_error $time $vout $start $stop $target]}]
        dict set figures plateau_${name}_error_mv $error_mv
        dict set figures plateau_${name}_slope_mv_per_us [expr {1e-3 * [waves::slope $time $vout $start $stop]}]
        set worst [expr {max($worst, $error_mv)}]
    }
    dict set figures vout_error_mv $worst

    # quiescent current on the 50 uA plateau
    set last [lindex $::system_plateaus end]
    set supply [waves::average $time [waves::column $columns supply_current] [expr {$last - 1e-6}] $last]
    set load   [waves::average $time [waves::column $columns load_current] [expr {$last - 1e-6}] $last]
    dict set figures iq_ua [expr {1e6 * ($supply - $load)}]

    # No EQ edge comes near a STROBE rise. STROBE's fall and the next
    # bit's EQ rise share an edge by design: the SR latch holds the result.
    set eq_edges     [concat [waves::edges $time [waves::column $columns eq_v] $half rise] \
                             [waves::edges $time [waves::column $columns eq_v] $half fall]]
    set strobe_rises [waves::edges $time [waves::column $columns strobe_v] $half rise]
    dict set figures eq_strobe_separation_ns [expr {1e9 * [waves::least_separation $eq_edges $strobe_rises]}]
    return $figures
}
