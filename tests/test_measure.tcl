#------------------------------------------------------------------------------
# test_measure.tcl  known-answer tests of the bench measurements
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib figures.tcl]
source [file join $root benches lib waves.tcl]
source [file join $root benches system.tcl]
source [file join $root tests lib check.tcl]

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------
set text "chatter line\n1 : condition met: stop when time = 5e-06\nerror_after_mv = 2.5\ncode_found = 17\neo_minus_mir_mv = -3\neo_minus_mir_mv = 4\n"
set parsed [figures::parse $text]
check figures_single   {[figures::single $parsed error_after_mv] == 2.5}
check figures_code     {[figures::single $parsed code_found] == 17}
check figures_series   {[figures::series $parsed eo_minus_mir_mv 2] eq {-3 4}}
must_fail figures_missing  {figures::single $parsed error_before_mv}
must_fail figures_repeated {figures::single $parsed eo_minus_mir_mv}
must_fail figures_count    {figures::series $parsed eo_minus_mir_mv 5}
must_fail figures_garbled  {figures::parse "error_after_mv = 2.5 mV"}
must_fail figures_not_num  {figures::parse "error_after_mv = nan-ish"}

#------------------------------------------------------------------------------
# waves: a 1 us ramp from 0 to 1 V, then flat
#------------------------------------------------------------------------------
set times  {0 1e-6 2e-6 3e-6}
set values {0 1.0 1.0 1.0}
check at_half        {[near [waves::at $times $values 0.5e-6] 0.5 1e-12]}
check crossing_rise  {[near [lindex [waves::edges $times $values 0.25 rise] 0] 0.25e-6 1e-15]}
check crossing_none  {[llength [waves::edges $times $values 0.25 fall]] == 0}
check average_ramp   {[near [waves::average $times $values 0 2e-6] 0.75 1e-12]}
check slope_ramp     {[near [waves::slope $times $values 0 1e-6] 1e6 1e-3]}
check slope_flat     {[near [waves::slope $times $values 2e-6 3e-6] 0 1e-6]}
check worst_error    {[near [waves::worst_error $times $values 0.5e-6 2e-6 1.0] 0.5 1e-12]}
must_fail at_outside {waves::at $times $values 4e-6}

# a falling edge must not pass for a rising one
set falling {1.0 0 0 0}
check crossing_fall  {[near [lindex [waves::edges $times $falling 0.5 fall] 0] 0.5e-6 1e-15]}
check crossing_sense {[llength [waves::edges $times $falling 0.5 rise]] == 0}

# settling: leaves the band at 2 us, back for good at 3 us
set times  {0 1e-6 2e-6 3e-6 4e-6}
set values {1.0 1.0 1.5 1.0 1.0}
check settled        {[near [waves::settled $times $values 0.9 1.1 4e-6] 2e-6 1e-15]}
must_fail settled_out {waves::settled $times {1 1 1 1 2} 0.9 1.1 4e-6}

# least separation, unequal lists in both orders
check separation_ab  {[near [waves::least_separation {1 5 9} {3 8.5}] 0.5 1e-12]}
check separation_ba  {[near [waves::least_separation {3 8.5} {1 5 9}] 0.5 1e-12]}
must_fail separation_empty {waves::least_separation {} {1}}

#------------------------------------------------------------------------------
# waveform file: good, missing and garbled
#------------------------------------------------------------------------------
set folder [file join [pwd] build test_measure]
file mkdir $folder
set good [file join $folder good.dat]
set handle [open $good w]
puts $handle " time vout_v\n 0 1.0\n 1e-6 1.1\n 2e-6 1.2"
close $handle
set columns [waves::read $good]
check read_good      {[lindex [waves::column $columns vout_v] 2] == 1.2}
must_fail read_missing_column {waves::column $columns ready_v}
must_fail read_missing_file   {waves::read [file join $folder none.dat]}
set bad [file join $folder bad.dat]
set handle [open $bad w]
puts $handle " time vout_v\n 0 1.0\n 1e-6"
close $handle
must_fail read_short_row {waves::read $bad}
set handle [open $bad w]
puts $handle " time vout_v\n 0 1.0\n 1e-6 x"
close $handle
must_fail read_not_number {waves::read $bad}

#------------------------------------------------------------------------------
# system figures on a synthetic start-up
#------------------------------------------------------------------------------
# EN at 5 us; five strobes, the last falling at 16.5 us; VOUT ramps from
# 0 at 17 us to 1.2 V at 23 us; READY at 30 us; plateaus flat at 1.2 V
# but for 1.206 V on the 5 mA plateau; supply 5 uA above the load.
proc synthetic {} {
    set columns [dict create time {} vout_v {} en_v {} ready_v {} eq_v {} strobe_v {} cal_v {} supply_current {} load_current {}]
    for {set step 0} {$step <= 5200} {incr step} {
        set t [expr {$step * 1e-8}]
        set us [expr {$t * 1e6}]
        if {$us < 17} {
            set vout 0.0
        } elseif {$us < 23} {
            set vout [expr {1.2 * ($us - 17) / 6.0}]
        } elseif {$us > 42.05 && $us < 47} {
            set vout 1.206
        } else {
            set vout 1.2
        }
        set strobe 0.0
        foreach start {9 10.5 12 13.5 15} {
            if {$us >= $start + 1.0 && $us < $start + 1.5} { set strobe 1.2 }
        }
        set eq [expr {$us < 8.5 ? 1.2 : 0.0}]
        dict lappend columns time $t
        dict lappend columns vout_v $vout
        dict lappend columns en_v [expr {$us >= 5 ? 1.2 : 0.0}]
        dict lappend columns ready_v [expr {$us >= 30 ? 1.2 : 0.0}]
        dict lappend columns eq_v $eq
        dict lappend columns strobe_v $strobe
        dict lappend columns cal_v [expr {$us < 17 ? 1.2 : 0.0}]
        dict lappend columns load_current 50e-6
        dict lappend columns supply_current 55e-6
    }
    return $columns
}
set figures [system_figures [synthetic] 1.2]
check system_t_ready   {[near [dict get $figures t_ready_us] 17.94 0.02]}
check system_ready_pin {[near [dict get $figures t_ready_pin_us] 25 0.02]}
check system_error     {[near [dict get $figures vout_error_mv] 6 0.01]}
check system_error_5m  {[near [dict get $figures plateau_5m_error_mv] 6 0.01]}
check system_error_1m  {[near [dict get $figures plateau_1m_error_mv] 0 0.01]}
check system_iq        {[near [dict get $figures iq_ua] 5 0.01]}
check system_eq_strobe {[near [dict get $figures eq_strobe_separation_ns] 1500 10]}
set broken [synthetic]
dict set broken strobe_v [lrepeat [llength [dict get $broken time]] 0.0]
must_fail system_no_strobe {system_figures $broken 1.2}

# the repeat's deck: the charge floor dropped, the 5 ns cap in place
set deck ".include a\n.option chgtol=1e-13\n.control\ntran 5n 52u 0 50n uic\n.endc"
set repeat [system::repeat_text $deck]
check repeat_floor  {[string first chgtol $repeat] < 0}
check repeat_cap    {[string first "\ntran 5n 52u 0 5n uic\n" $repeat] >= 0}
check repeat_rest   {[string first ".include a\n.control\n" $repeat] == 0}
must_fail repeat_no_floor {system::repeat_text [string map {chgtol=1e-13 reltol=1e-4} $deck]}
must_fail repeat_no_tran  {system::repeat_text [string map {"0 50n uic" "uic"} $deck]}
must_fail repeat_two_tran {system::repeat_text "$deck\ntran 5n 52u 0 50n uic"}

summary
