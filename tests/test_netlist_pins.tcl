#!/usr/bin/env tclsh
# =============================================================================
# test_netlist_pins.tcl
# Pin order check of the gate netlist against the kit
# =============================================================================

package require Tcl 8.6

set netlist_path [file join [file dirname [info script]] .. build sar_cal.spice]
set cells_path   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {[llength $argv] >= 1} { set netlist_path [lindex $argv 0] }
if {[llength $argv] >= 2} { set cells_path [lindex $argv 1] }

set supplies {VDD vaon VSS vss}

proc abort {message} {
    puts "test_netlist_pins: $message"
    puts "0 passed, 1 failed"
    exit 1
}

# Logical lines with their first physical line number, continuations joined
proc read_lines {path} {
    if {![file readable $path]} { abort "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Kit pins
# -----------------------------------------------------------------------------

set kit [dict create]
foreach entry [read_lines $cells_path] {
    set line [lindex $entry 1]
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
        set pins {}
        foreach token $rest {
            if {[string first = $token] >= 0} break
            lappend pins $token
        }
        dict set kit $name $pins
    }
}
if {[dict size $kit] == 0} { abort "no subcircuits in $cells_path" }

# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------

set passed    0
set failed    0
set unparsed  0
set in_subckt 0

foreach entry [read_lines $netlist_path] {
    lassign $entry number line
    set where "$netlist_path:$number"
    set line [string trim $line]

    if {$line eq "" || [string match {\**} $line]} continue

    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.+)$} $line -> top ports]} {
        if {$in_subckt} {
            puts "UNPARSED $where: nested .subckt"
            incr unparsed
        } elseif {[lrange $ports end-1 end] ne [dict values $supplies]} {
            puts "FAIL $where: $top does not end in [dict values $supplies]"
            incr failed
        }
        set in_subckt 1
        continue
    }
    if {[regexp -nocase {^\.ends\M} $line]} {
        set in_subckt 0
        continue
    }
    if {!$in_subckt || ![regexp -nocase {^x\S*$} [lindex $line 0]] || [string first = $line] >= 0} {
        puts "UNPARSED $where: $line"
        incr unparsed
        continue
    }

    set name  [lindex $line 0]
    set cell  [lindex $line end]
    set nodes [lrange $line 1 end-1]
    set problems {}

    if {![dict exists $kit $cell]} {
        lappend problems "cell $cell is not in the kit"
    } else {
        set pins [dict get $kit $cell]
        if {[llength $nodes] != [llength $pins]} {
            lappend problems "[llength $nodes] nodes for [llength $pins] pins ($pins)"
        } else {
            foreach pin $pins node $nodes {
                if {[dict exists $supplies $pin]} {
                    if {$node ne [dict get $supplies $pin]} {
                        lappend problems "$pin on $node"
                    }
                } elseif {$node in [dict values $supplies]} {
                    lappend problems "$pin on supply $node"
                }
            }
        }
    }

    if {[llength $problems] == 0} {
        incr passed
    } else {
        puts "FAIL $where: $name $cell: [join $problems {, }]"
        incr failed
    }
}

if {$in_subckt} {
    puts "UNPARSED $netlist_path: no .ends"
    incr unparsed
}
if {$passed + $failed == 0} {
    puts "test_netlist_pins: no instances in $netlist_path"
    incr failed
}

puts "$passed passed, [expr {$failed + $unparsed}] failed"
exit [expr {$failed + $unparsed > 0}]
