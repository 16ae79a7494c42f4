#------------------------------------------------------------------------------
# from_power_up.tcl  small-signal deck started from a powered-up core
#------------------------------------------------------------------------------
# Usage: tclsh benches/from_power_up.tcl DECK LOAD ...
#
# The core's operating point at the cold, low-VIN corner found no solution by
# Newton iteration from ngspice's own guess. So for each load the deck's
# circuit is first powered up from zero in a transient, and the last point
# of every net becomes a nodeset of the deck's own run. The deck must hold
# ".param power_up=0" (regulating.inc), one "iload vout 0 ..." line, and a
# control section that reads the load from the variable "load".
set here [file dirname [file normalize [info script]]]
source [file join $here lib netlist.tcl]
source [file join $here lib figures.tcl]
source [file join $here lib ngspice.tcl]

namespace eval power_up {
    variable settle_us  40
    variable load_on_us 20

    # The soft-start node is still on its ramp when the power-up ends, and
    # at 2.7 V it ends on the bias output's compliance. A guess from the
    # ramp sent Newton iteration at that corner to gmin stepping, so it
    # gets none and is found from the rest.
    variable unguessed  {xcore.ss}
}

#------------------------------------------------------------------------------
# Deck text
#------------------------------------------------------------------------------
# {circuit control}: the text ahead of the first control section, and every
# control section after it
proc power_up::split_deck {text} {
    regsub {(?n)^\.end\s*$} $text {} text
    if {![regexp {(?s)^(.*?)\n(\.control\n.*\.endc)\s*$} $text -> circuit control]} {
        error "the deck has no control section at its end"
    }
    return [list $circuit $control]
}

# The circuit with exactly one line changed
proc power_up::replace_line {circuit pattern line what} {
    set count [regsub -all -line $pattern $circuit $line result]
    if {$count != 1} {
        error "the deck has $count $what lines, not one"
    }
    return $result
}

proc power_up::load_value {load} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)(m|u)?$} $load -> number unit]} {
        error "not a load current: $load"
    }
    return $load
}

# Powered up, with the load switched on once VOUT is up
proc power_up::settle_circuit {circuit load} {
    variable load_on_us
    load_value $load
    set circuit [replace_line $circuit {^\.param\s+power_up\s*=\s*0\s*$} \
        {.param power_up=1} "power_up parameter"]
    set ramp "pwl(0 0 ${load_on_us}u 0 [expr {$load_on_us + 1}]u $load)"
    return [replace_line $circuit {^iload\s+vout\s+0\s.*$} \
        "iload vout 0 $ramp" "load"]
}

proc power_up::run_circuit {circuit load} {
    load_value $load
    return [replace_line $circuit {^iload\s+vout\s+0\s.*$} \
        "iload vout 0 dc $load" "load"]
}

#------------------------------------------------------------------------------
# Logs
#------------------------------------------------------------------------------
# "PREFIX NET = value" for every net, once each
proc power_up::values {log prefix nets} {
    set result [dict create]
    foreach line [split $log \n] {
        if {![regexp "^$prefix (\\S+) = (\\S+)\$" $line -> net value]} continue
        if {[dict exists $result $net]} {
            error "$prefix of $net printed twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$prefix of $net is not a finite number: $value"
        }
        dict set result $net $value
    }
    foreach net $nets {
        if {![dict exists $result $net]} {
            error "no $prefix printed for $net"
        }
    }
    return $result
}

# Last values of the nets, less those left to Newton iteration
proc power_up::guesses {log nets} {
    variable unguessed
    set result [values $log guess $nets]
    foreach net $unguessed {
        dict unset result $net
    }
    return $result
}

# A fallback fails the run; gmin and source stepping are counted.
proc power_up::steppings {log} {
    if {[regexp -line $ngspice::fallback $log line]} {
        error "an operating point did not converge by Newton iteration: $line"
    }
    return [regexp -all -line $ngspice::stepping $log]
}

# True when the log of a failed transient ends on a collapsed step
#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
proc power_up::run {root deck_path loads} {
    variable settle_us
    ngspice::require_env from_power_up {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT}
    if {![llength $loads]} {
        error "no load given"
    }
    # The decks and their includes name the project's folder as $ROOT.
    set ::env(ROOT) $root
    set handle [open [file join $root $deck_path]]
    set text [read $handle]
    close $handle
    lassign [split_deck $text] circuit control

    set handle [open [file join $root analog ldo_core.sp]]
    set core [read $handle]
    close $handle
    set handle [open $::env(SIGNOFF_NETLIST)]
    set cells [read $handle]
    close $handle
    set subckts [netlist::parse "$cells\n$core"]
    set nets [lsort -unique [concat [netlist::instance_nets $circuit xcore] \
        [netlist::inner_nets $subckts ldo_core xcore]]]
    set includes ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)"

    set dir $::env(SIGNOFF_DIR)
    ngspice::init $dir
    cd $dir

    set steps   0
    set retries 0
    set output  {}
    foreach load $loads {
        # power-up
        # With some mismatch draws the step collapsed where the trim DAC's
        # pnp turned on ("timestep too small"). Such a run is repeated once
        # with the step held at 2 ns, which doubles its time, and counted.
        set name settle_$load
        foreach max_step {{} 2n} {
            set handle [open $name.sp w]
            puts $handle "$name power-up to the state of the small-signal run"
            puts $handle $includes
            puts $handle [settle_circuit $circuit $load]
            puts $handle ".control"
            foreach net $nets {
                puts $handle "save $net"
            }
            if {$max_step eq {}} {
                puts $handle "tran 10n ${settle_us}u uic"
            } else {
                puts $handle "tran 10n ${settle_us}u 0 $max_step uic"
            }
            foreach net $nets {
                puts $handle "let last = v($net)\[length(time) - 1\]"
                puts $handle "echo \"guess $net = \$&last\""
            }
            puts $handle ".endc"
            puts $handle ".end"
            close $handle
            if {![catch {ngspice::run $dir $name.sp $name.log} log]} break
            if {$max_step ne {} || ![ngspice::step_collapsed $name.log]} {
                error $log
            }
            file rename -force $name.log $name.first.log
            incr retries
        }
        set guess [guesses $log $nets]

        # The idle comparator's nodes keep their charge through the power-up
        # but sit at VSS in the operating point; nodeset.inc guesses them.
        foreach net [netlist::nodeset_nets [file join $root benches include nodeset.inc]] {
            dict unset guess $net
        }

        # small-signal run
        set name run_$load
        set handle [open $name.sp w]
        puts $handle "$name [file tail $deck_path] at $load"
        puts $handle $includes
        puts $handle [run_circuit $circuit $load]
        dict for {net value} $guess {
            puts $handle ".nodeset v($net)=$value"
        }
        puts $handle ".control"
        puts $handle "set load = \"$load\""
        puts $handle ".endc"
        puts $handle $control
        puts $handle ".end"
        close $handle
        set log [ngspice::run $dir $name.sp $name.log]
        incr steps [steppings $log]
        append output $log \n
    }

    # The deck's figures, each checked to be a number
    set result [figures::parse $output]
    if {![dict size $result]} {
        error "the deck printed no figure"
    }
    dict set result op_steppings    $steps
    dict set result power_up_retries $retries
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq "from_power_up.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/from_power_up.tcl DECK LOAD ..."
        exit 1
    }
    figures::main from_power_up {power_up::run [pwd] [lindex $argv 0] [lrange $argv 1 end]}
}
