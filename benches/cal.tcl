#------------------------------------------------------------------------------
# cal.tcl  offset search and held-code operating points
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] lib netlist.tcl]
source [file join [file dirname [file normalize [info script]]] lib ngspice.tcl]

namespace eval cal {
    variable target_v   1.2
    variable cold       -40
    variable hot        105
    variable stops      {8 8.5 9.5 10 11 11.5 12.5 13 14 14.5}
    variable temp_steps 10
}

#------------------------------------------------------------------------------
# Measurements
#------------------------------------------------------------------------------
# Tcl reads nan and inf as doubles, so finite numbers are matched here.
proc cal::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a finite number: $value"
    }
    return $value
}

proc cal::error_mv {volts} {
    variable target_v
    number $volts "VOUT"
    return [expr {1000.0*abs($volts - $target_v)}]
}

# The other end of the temperature range, or both ends from the middle
proc cal::other_temps {home} {
    variable cold
    variable hot
    number $home "temperature"
    if {$home <= $cold} {
        return [list $hot]
    }
    if {$home >= $hot} {
        return [list $cold]
    }
    return [list $hot $cold]
}

# code -> VOUT from two lists printed side by side
proc cal::sweep_table {codes volts} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $volts]} {
        error "the sweep printed [llength $codes] codes and [llength $volts] voltages"
    }
    set table [dict create]
    foreach code $codes value $volts {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "sweep code is not a 5-bit code: $code"
        }
        if {[dict exists $table $code]} {
            error "sweep code $code printed twice"
        }
        dict set table $code [number $value "VOUT at code $code"]
    }
    return $table
}

# Code with the least |VOUT - target|; the lower code wins a tie.
proc cal::best_code {table} {
    if {[dict size $table] != 32} {
        error "the sweep holds [dict size $table] codes, not 32"
    }
    set best  {}
    set least {}
    foreach code [lsort -integer [dict keys $table]] {
        set error [error_mv [dict get $table $code]]
        if {$least eq {} || $error < $least} {
            set best  $code
            set least $error
        }
    }
    return $best
}

# LSB and range at the EA input, where VFB = VOUT/2
proc cal::trim_step {table} {
    foreach code {0 16 31} {
        if {![dict exists $table $code]} {
            error "the sweep has no code $code"
        }
    }
    set low  [dict get $table 0]
    set mid  [dict get $table 16]
    set high [dict get $table 31]
    return [dict create \
        lsb_mv        [expr {1000.0*($high - $low)/31/2}] \
        range_low_mv  [expr {1000.0*($low - $mid)/2}] \
        range_high_mv [expr {1000.0*($high - $mid)/2}]]
}

proc cal::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    set worst [number [lindex $values 0] "value"]
    foreach value $values {
        if {[number $value "value"] > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Every planned stop, then the end of the transient
proc cal::check_stops {printed end_us tend_us} {
    variable stops
    if {[llength $printed] != [llength $stops]} {
        error "the search stopped [llength $printed] times, not [llength $stops]"
    }
    foreach stop $printed want $stops {
        if {abs($stop - $want) > 0.01} {
            error "the search stopped at $stop us, not $want us"
        }
    }
    if {abs($end_us - $tend_us) > 0.01} {
        error "the transient ended at $end_us us, not $tend_us us"
    }
}

# Each operating point starts at an "op_start" line. None may end in the
# transient fallback or fail; the points that Newton iteration reached
# only through gmin or source stepping are counted and returned.
proc cal::check_ops {log count} {
    set fallback $ngspice::fallback
    set stepping $ngspice::stepping
    set current {}
    set seen 0
    set stepped {}
    foreach line [split $log \n] {
        if {[regexp {^op_start (.*)$} $line -> current]} {
            incr seen
        } elseif {$current ne {} && [regexp $fallback $line]} {
            error "the operating point at $current did not converge: $line"
        } elseif {$current ne {} && [regexp $stepping $line] && $current ni $stepped} {
            lappend stepped $current
        }
    }
    if {$seen != $count} {
        error "$seen operating points ran, not $count"
    }
    return [llength $stepped]
}

# Trim source levels for a code, bit 4 first
proc cal::trim_levels {code logic_hi} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "not a 5-bit code: $code"
    }
    set levels {}
    foreach bit {4 3 2 1 0} {
        lappend levels [expr {(($code >> $bit) & 1)*$logic_hi}]
    }
    return $levels
}

#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
proc cal::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cal::ngspice {deck} {
    set log [file rootname $deck].log
    # Unbuffered, so that each message stays beside the step it belongs to
    if {[catch {exec stdbuf -o0 -e0 ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set text [read_text $log]
    if {[regexp -line {^(Error|.*[Ff]atal).*$} $text line]} {
        error "ngspice reported on $deck: $line"
    }
    return $text
}

# The deck's own values, printed as "PREFIX NAME = value"
proc cal::printed {log prefix} {
    set lines {}
    foreach line [split $log \n] {
        if {[regexp "^$prefix (.*)\$" $line -> figure]} {
            lappend lines $figure
        }
    }
    return [figures::parse [join $lines \n]]
}

# "guess NET = value" for every net, once each
proc cal::guesses {log nets} {
    set guess [dict create]
    foreach line [split $log \n] {
        if {![regexp {^guess (\S+) = (\S+)$} $line -> net value]} continue
        if {[dict exists $guess $net]} {
            error "guess of $net printed twice"
        }
        dict set guess $net [number $value "guess of $net"]
    }
    foreach net $nets {
        if {![dict exists $guess $net]} {
            error "no guess printed for $net"
        }
    }
    return $guess
}

proc cal::run {root} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_SEED PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "environment variable $name is not set"
        }
    }
    set dir  $::env(SIGNOFF_DIR)
    set home $::env(SIGNOFF_TEMP)

    # A mismatch sample carries its seed. Nominal runs add the transient
    # reading and the full code sweep. Every run goes on to 25 us, because
    # the operating points take their first guess from the soft-started core.
    set nominal [expr {$::env(SIGNOFF_SEED) eq ""}]
    set others  [other_temps $home]
    set tend_us 25
    set sweep   {16}
    if {$nominal} {
        set sweep {}
        for {set code 0} {$code < 32} {incr code} {
            lappend sweep $code
        }
    }

    # circuit and nets
    set search [read_text [file join $root benches cal_search.sp]]
    regsub {(?n)^\.end\s*$} $search {} search
    set circuit [lindex [regexp -inline {(?s)^(.*?)\n\.control\n} $search] 1]
    if {$circuit eq ""} {
        error "cal_search.sp has no control section"
    }
    set core [read_text [file join $root analog ldo_core.sp]]
    set subckts [netlist::parse "[read_text $::env(SIGNOFF_NETLIST)]\n$core"]
    # The trim nets follow the code under test, so they get no guess. The
    # idle comparator's nodes keep their charge through the search but sit
    # at VSS in the operating points, so they keep nodeset.inc's guesses.
    set preset [netlist::nodeset_nets [file join $root benches include nodeset.inc]]
    set nets {}
    foreach net [lsort -unique [concat [netlist::instance_nets $circuit xcore] [netlist::inner_nets $subckts ldo_core xcore]]] {
        if {![string match trim* $net] && ![string match xcore.xdac.* $net]
            && $net ni $preset} {
            lappend nets $net
        }
    }
    set includes [list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root analog ldo_core.sp]"]

    ngspice::init $dir
    cd $dir

    #--------------------------------------------------------------------------
    # Search in transient
    #--------------------------------------------------------------------------
    # With some mismatch draws the step collapsed where the trim DAC's pnp
    # turned on ("timestep too small"). Such a search is repeated once with
    # the step held at 2 ns instead of 5 ns, and counted.
    set retries 0
    foreach max_step {5n 2n} {
        set deck [open cal_search_run.sp w]
        puts $deck "cal_search_run offset search at $::env(SIGNOFF_CORNER)"
        puts $deck [join $includes \n]
        puts $deck ".include [file join $root benches include nodeset.inc]"
        puts $deck ".control"
        puts $deck "set tend     = ${tend_us}u"
        puts $deck "set max_step = $max_step"
        puts $deck "set readout  = $nominal"
        foreach net $nets {
            puts $deck "save $net"
        }
        puts $deck ".endc"
        puts $deck $search

        # last state of the transient, the first guess of every operating point
        puts $deck ".control"
        foreach net $nets {
            puts $deck "let guess = v($net)\[length(time) - 1\]"
            puts $deck "echo \"guess $net = \$&guess\""
        }
        puts $deck ".endc"
        puts $deck ".end"
        close $deck
        set failed [catch {ngspice cal_search_run.sp} log]
        set collapsed [regexp {(?i)timestep too small} [read_text cal_search_run.log]]
        if {!$collapsed || $max_step eq "2n"} break
        file rename -force cal_search_run.log cal_search_run.first.log
        incr retries
    }
    if {$failed} {
        error $log
    }

    set found [printed $log figure]
    check_stops [figures::series $found stop_us [llength $cal::stops]] \
        [figures::single $found end_us] $tend_us
    set decided  [figures::series $found eo_minus_mir_mv 5]
    set code     [figures::single $found code_found]
    set logic_hi [number [figures::single $found logic_hi_v] "logic level"]
    trim_levels $code $logic_hi
    set guess [guesses $log $nets]

    # ss sits on its end-of-ramp clamp in the held state, which the ramp
    # reaches only about 20 us after SSREL. Newton iteration found that
    # level from a guess above the clamp but not from one on the ramp, so
    # ss is guessed at VIN.
    dict set guess xcore.ss [dict get $guess vin]

    #--------------------------------------------------------------------------
    # Operating points with the code held
    #--------------------------------------------------------------------------
    # The circuit is the same text, so the same seed draws the same sample.
    set points {}
    lappend points [list held $home $code]
    foreach sweep_code $sweep {
        lappend points [list sweep $home $sweep_code]
    }
    foreach other $others {
        lappend points [list other $other $code]
    }

    set deck [open cal_hold_run.sp w]
    puts $deck "cal_hold_run held code at $::env(SIGNOFF_CORNER)"
    puts $deck [join $includes \n]
    puts $deck ".include [file join $root benches include nodeset.inc]"
    puts $deck $circuit
    foreach net $nets {
        puts $deck ".nodeset v($net)=[dict get $guess $net]"
    }
    puts $deck ".control"
    foreach point $points {
        lassign $point kind temp held
        foreach source {vt4 vt3 vt2 vt1 vt0} level [trim_levels $held $logic_hi] {
            puts $deck "alter $source dc = $level"
        }
        puts $deck "echo \"op_start $kind at code $held, $temp C\""
        if {$kind eq "other"} {
            # Newton iteration did not reach the far end of the range from
            # the guess at home, so temperature is stepped by a DC sweep,
            # each point starting from the last.
            set step [expr {($temp - $home)/double($cal::temp_steps)}]
            puts $deck "dc temp $home $temp $step"
            puts $deck "let vout_op = v(vout)\[length(v(vout)) - 1\]"
            puts $deck "let temp_points = length(v(vout))"
            puts $deck "echo \"figure temp_points = \$&temp_points\""
        } else {
            puts $deck "option temp = $temp"
            puts $deck "op"
            puts $deck "let vout_op = v(vout)"
        }
        puts $deck "echo \"figure ${kind}_vout_v = \$&vout_op\""
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    set log [ngspice cal_hold_run.sp]
    set stepped [check_ops $log [llength $points]]
    set held [printed $log figure]

    foreach count [figures::series $held temp_points [llength $others]] {
        if {$count != $cal::temp_steps + 1} {
            error "a temperature sweep ended after $count of [expr {$cal::temp_steps + 1}] points"
        }
    }
    set other_errors {}
    foreach volts [figures::series $held other_vout_v [llength $others]] {
        lappend other_errors [error_mv $volts]
    }
    set table [sweep_table $sweep [figures::series $held sweep_vout_v [llength $sweep]]]

    set result [dict create]
    foreach value $decided {
        dict lappend result eo_minus_mir_mv $value
    }
    dict set result code_found          $code
    dict set result error_after_mv      [error_mv [figures::single $held held_vout_v]]
    dict set result error_before_mv     [error_mv [dict get $table 16]]
    dict set result error_other_temp_mv [worst $other_errors]
    dict set result ops_by_stepping     $stepped
    dict set result search_retries      $retries
    if {$nominal} {
        dict set result error_after_tran_mv [error_mv [figures::single $found vout_tran_v]]
        set best [best_code $table]
        dict set result best_code  $best
        dict set result code_error [expr {abs($code - $best)}]
        set result [dict merge $result [trim_step $table]]
    }
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq "cal.tcl"} {
    set root [pwd]
    source [file join $root benches lib figures.tcl]
    figures::main cal {cal::run [pwd]}
}
