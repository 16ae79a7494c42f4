#------------------------------------------------------------------------------
# netlist.tcl  flatten SPICE subcircuits down to the kit's MOS devices
#------------------------------------------------------------------------------
namespace eval netlist {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}

    # kit devices without a MOS gate, and wire estimates
    variable passives {rppd rsil rhigh cap_cmim cap_rfcmim cparasitic isolbox
                       pnpmpa npn13g2 npn13g2l npn13g2v dantenna dpantenna}
}

# Logical lines of a SPICE text, lower case, comments and continuations
# folded. Inline comments start with ';' or '$ '.
proc netlist::lines {text} {
    set result {}
    foreach raw [split [string tolower $text] \n] {
        set line [string trim [regsub {(;|\$\s).*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "continuation line without a line before it: $raw"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Dict of subcircuit name -> {ports {...} elements {{name nodes model} ...}}.
# Only X and M elements are kept; passives are not stressed here.
proc netlist::parse {text} {
    set subckts [dict create]
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit $current has no .ends before .subckt"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} break
                lappend ports $word
            }
            set elements {}
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                error ".ends without .subckt"
            }
            dict set subckts $current [dict create ports $ports elements $elements]
            set current ""
            continue
        }
        if {$current eq ""} continue
        set kind [string index $first 0]
        if {$kind ne "x" && $kind ne "m"} continue
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend positional $word
        }
        if {[llength $positional] < 2} {
            error "element without nodes and model: $line"
        }
        lappend elements [list $first [lrange $positional 0 end-1] [lindex $positional end]]
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $subckts
}

# Every net inside instance of cell, by its hierarchical name
proc netlist::inner_nets {subckts cell instance} {
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell"
    }
    set ports [dict get $subckts $cell ports]
    set nets {}
    foreach device [dict get $subckts $cell elements] {
        lassign $device name connected model
        foreach net $connected {
            if {$net ni $ports && $net ne "0"} {
                lappend nets $instance.$net
            }
        }
        if {[dict exists $subckts $model]} {
            lappend nets {*}[inner_nets $subckts $model $instance.$name]
        }
    }
    return [lsort -unique $nets]
}

# Nets of one instance line of the bench, less ground
proc netlist::instance_nets {text instance} {
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq $instance} {
            # ngspice reads eq, ne, gt, lt, ge and le in v() as operators.
            set nets {}
            foreach net [lrange $words 1 end-1] {
                if {$net ni {0 eq ne gt lt ge le}} {
                    lappend nets $net
                }
            }
            return [lsort -unique $nets]
        }
    }
    error "the bench has no instance $instance"
}

# Nets that a file of .nodeset lines guesses, lower case
proc netlist::nodeset_nets {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [lines $text] {
        if {![string match .nodeset* $line]} continue
        foreach {match net} [regexp -all -inline {v\(([^)]+)\)} $line] {
            lappend result $net
        }
    }
    if {![llength $result]} {
        error "$path guesses no net"
    }
    return $result
}

# Flattened MOS devices of one instance of cell, as a list of
# {path model drain gate source body}. Nodes inside carry the path as
# ngspice names them (xcore.xbias.nb); ports take the caller's nodes.
proc netlist::devices {subckts cell path nodes} {
    variable mos_models
    variable passives
    if {![dict exists $subckts $cell]} {
        error "subcircuit $cell is not defined"
    }
    set ports [dict get $subckts $cell ports]
    if {[llength $ports] != [llength $nodes]} {
        error "$path: $cell has [llength $ports] ports, given [llength $nodes] nodes"
    }
    set map [dict create 0 0 gnd 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set result {}
    foreach element [dict get $subckts $cell elements] {
        lassign $element name inner model
        set outer {}
        foreach node $inner {
            if {[dict exists $map $node]} {
                lappend outer [dict get $map $node]
            } else {
                lappend outer $path.$node
            }
        }
        if {$model in $mos_models} {
            if {[llength $outer] != 4} {
                error "$path.$name: a MOS device needs 4 nodes, has [llength $outer]"
            }
            lappend result [list $path.$name $model {*}$outer]
        } elseif {[dict exists $subckts $model]} {
            lappend result {*}[devices $subckts $model $path.$name $outer]
        } elseif {$model ni $passives} {
            error "$path.$name: $model is neither a subcircuit here nor a kit device"
        }
    }
    return $result
}

# Node voltages at the last point of an ngspice ASCII raw file, as a dict
# of node name -> volts.
proc netlist::raw_last {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    # Sections are cut by index: a non-greedy regexp over a raw file of a
    # few megabytes took minutes.
    set start [string first "\nVariables:\n" $text]
    set split [string first "\nValues:\n" $text]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]
        || ![regexp {No\. Points:\s*(\d+)} $text -> points]
        || $start < 0 || $split < $start} {
        error "$file is not an ASCII raw file"
    }
    set header [string range $text [expr {$start + 12}] [expr {$split - 1}]]
    set values [string range $text [expr {$split + 9}] end]
    set names {}
    foreach line [split $header \n] {
        if {[llength $line] != 3} {
            error "$file: unreadable variable line: $line"
        }
        lappend names [lindex $line 1]
    }
    set numbers [regexp -all -inline {\S+} $values]
    if {$points < 1 || [llength $names] != $count
        || [llength $numbers] != $points * ($count + 1)} {
        error "$file holds [llength $numbers] numbers, not $points points of $count variables"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set result [dict create]
    foreach name $names value $last {
        if {![string is double -strict $value]} {
            error "$file: $name is not a number: $value"
        }
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            dict set result $node $value
        }
    }
    return $result
}
