#------------------------------------------------------------------------------
# test_power_up_deck.tcl  power_up.sp's measures on pin waveforms
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The deck's .csparam lines and control section, after the stub's circuit
set bench [read_text [file join $root benches power_up.sp]]
set csparams [regexp -all -inline -line {^\.csparam .*$} $bench]
if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $bench -> control] || [llength $csparams] == 0} {
    puts "FAIL power_up.sp has no .csparam lines or no control section"
    exit 1
}

set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] power_up_deck_test_[pid]]
file mkdir $dir

# Runs the measures with some of the stub's parameters changed. Returns the
# figures echoed, or raises an error when ngspice exits non-zero.
proc measure {name changes} {
    global root dir csparams control
    set path [file join $dir $name.sp]
    set deck [open $path w]
    puts $deck "* power_up_deck_test $name"
    puts $deck ".include [file join $root tests cases power_up_stub.sp]"
    dict for {parameter value} $changes {
        puts $deck ".param $parameter = $value"
    }
    puts $deck [join $csparams \n]
    puts $deck $control
    puts $deck ".end"
    close $deck
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1}]} {
        error "ngspice failed on $name"
    }
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
set plain [measure plain {}]
check cal_end_last     {[near [dict get $plain t_cal_end_us] 10.005 0.002]}
check ready_after_cal  {[near [dict get $plain t_ready_us] 14.005 0.002]}
check ready_peak       {[near [dict get $plain ready_before_cal_end_v] 0.4 0.001]}
check ready_ratio      {[near [dict get $plain ready_before_cal_end_ratio] 0.3333 0.001]}
check vin_at_cal_end   {[near [dict get $plain vin_at_cal_end_v] 2.6417 0.002]}
check code             {[dict get $plain code_found] == 19}
check vout_peak        {[near [dict get $plain vout_peak_before_ready_v] 1.21 0.0001]}
check vout_at_ready    {[near [dict get $plain vout_at_ready_error_mv] 2.5 0.01]}
check vout_end         {[near [dict get $plain vout_end_error_mv] 1.0 0.01]}

# the higher pulse first
set swapped [measure swapped {pulse_3u 0.4 pulse_5u 0.2}]
check peak_swapped     {[near [dict get $swapped ready_before_cal_end_v] 0.4 0.001]}

# a pulse to VAON before the search ends is READY's peak, not its rise
set pulse [measure full_pulse {pulse_5u 1.2}]
check full_peak        {[near [dict get $pulse ready_before_cal_end_ratio] 1.0 0.001]}
check full_rise        {[near [dict get $pulse t_ready_us] 14.005 0.002]}

# threshold and ratio follow VAON
set low [measure low_vaon {vaon 1.08}]
check low_ratio        {[near [dict get $low ready_before_cal_end_ratio] 0.3704 0.001]}
check low_rise         {[near [dict get $low t_ready_us] 14.005 0.002]}

# a longer run moves the last microsecond
set long [measure long {tstop 30u cal_end 20u ready_rise 24u}]
check long_cal_end     {[near [dict get $long t_cal_end_us] 20.005 0.002]}
check long_vin         {[near [dict get $long vin_at_cal_end_v] 3.3 0.002]}
check long_end         {[near [dict get $long vout_end_error_mv] 1.0 0.01]}

#------------------------------------------------------------------------------
# Runs that must fail
#------------------------------------------------------------------------------
must_fail no_ready     {measure no_ready {ready_rise 25u}}
must_fail no_cal_end   {measure no_cal_end {cal_end 25u}}
must_fail trim_mid     {measure trim_mid {trim_mid 0.5}}

file delete -force $dir
summary
