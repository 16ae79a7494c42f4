#------------------------------------------------------------------------------
# system.tcl  whole regulator run, repeated once on a collapsed step
#------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here lib ngspice.tcl]
source [file join $here lib figures.tcl]
source [file join $here system_figures.tcl]

namespace eval system {
    # The deck's own charge floor and step cap, and the settings of the
    # repeat: the kit's default floor and a 5 ns cap, with which every
    # corner ran through before the faster settings came in.
    variable floor_line {.option chgtol=1e-13}
    variable tran_line  {tran 5n 52u 0 50n uic}
    variable repeat_tran {tran 5n 52u 0 5n uic}
}

# The deck with its floor and cap as the repeat runs it. Each line must
# stand in the deck exactly once.
proc system::repeat_text {text} {
    variable floor_line
    variable tran_line
    variable repeat_tran
    set lines [split $text \n]
    foreach line [list $floor_line $tran_line] {
        set count [llength [lsearch -all -exact $lines $line]]
        if {$count != 1} {
            error "the deck holds \"$line\" $count times, not once"
        }
    }
    set lines [lreplace $lines [lsearch -exact $lines $floor_line] [lsearch -exact $lines $floor_line]]
    lset lines [lsearch -exact $lines $tran_line] $repeat_tran
    return [join $lines \n]
}

proc system::run {root} {
    ngspice::require_env system {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VAON PDK_ROOT}
    set ::env(ROOT) $root
    set handle [open [file join $root benches system.sp]]
    set text [read $handle]
    close $handle

    set dir $::env(SIGNOFF_DIR)
    ngspice::init $dir
    set retries 0
    foreach attempt {first repeat} {
        set deck [expr {$attempt eq "first" ? $text : [repeat_text $text]}]
        file delete [file join $dir system.dat]
        set handle [open [file join $dir system_run.sp] w]
        puts $handle "system_run whole regulator at $::env(SIGNOFF_CORNER)"
        puts $handle ".include $::env(SIGNOFF_HEADER)"
        puts $handle ".include $::env(SIGNOFF_NETLIST)"
        puts $handle $deck
        close $handle
        if {![catch {ngspice::run $dir system_run.sp system_run.log} message]} break
        if {$attempt eq "repeat" || ![ngspice::step_collapsed [file join $dir system_run.log]]} {
            error $message
        }
        file rename -force [file join $dir system_run.log] [file join $dir system_run.first.log]
        incr retries
    }

    set figures [system_figures [waves::read [file join $dir system.dat]] $::env(SIGNOFF_VAON)]
    set result [dict create]
    dict for {name value} $figures {
        dict set result $name [format %.4g $value]
    }
    dict set result step_retries $retries
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq "system.tcl"} {
    figures::main system {system::run [pwd]}
}
