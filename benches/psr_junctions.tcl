#------------------------------------------------------------------------------
# psr_junctions.tcl  psr with the inner wells' junctions added
#------------------------------------------------------------------------------
# Usage: tclsh benches/psr_junctions.tcl LOAD ...
#
# The extracted blocks hold no nBuLay junction. The junctions of wells on
# port nets sit in ldo_core, and those of wells on inner nets are added
# here to a copy of the cells' netlist, which psr.sp then runs on.
set here [file dirname [file normalize [info script]]]
source [file join $here from_power_up.tcl]
source [file join $here lib wells.tcl]

namespace eval psr_junctions {
    variable blocks {sum_drv ea}
}

# The cells' text with an isolbox for every inner well, and their count.
# ldo_core must hold the port wells' junctions as drawn.
proc psr_junctions::add_junctions {root cells core} {
    variable blocks
    set drawn [wells::blocks $root $cells $blocks]
    wells::check_core $core ldo_core $drawn $wells::substrate

    set count 0
    dict for {block entry} $drawn {
        lassign $entry ports found
        set lines {}
        foreach well [wells::inner $found $ports] {
            lappend lines [wells::isolbox_line $well $wells::substrate]
        }
        set cells [wells::add_devices $cells $block $lines]
        incr count [llength $lines]
    }
    if {!$count} {
        error "no well on an inner net"
    }
    return [list $cells $count]
}

proc psr_junctions::run {root loads} {
    ngspice::require_env psr_junctions {SIGNOFF_DIR SIGNOFF_NETLIST}
    lassign [add_junctions $root [wells::read_text $::env(SIGNOFF_NETLIST)] \
        [wells::read_text [file join $root analog ldo_core.sp]]] cells count

    set path [file join $::env(SIGNOFF_DIR) cells_junctions.spice]
    set handle [open $path w]
    puts $handle $cells
    close $handle
    set ::env(SIGNOFF_NETLIST) $path

    set result [power_up::run $root benches/psr.sp $loads]
    dict set result inner_junctions $count
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq "psr_junctions.tcl"} {
    figures::main psr_junctions {psr_junctions::run [pwd] $argv}
}
