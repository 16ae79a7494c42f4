#------------------------------------------------------------------------------
# well_junctions.tcl  ldo_core's isolbox junctions against the drawn wells
#------------------------------------------------------------------------------
# Usage: tclsh scripts/well_junctions.tcl BLOCK ...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib wells.tcl]

if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/well_junctions.tcl BLOCK ..."
    exit 2
}
if {[catch {
    set schematics {}
    foreach block $argv {
        append schematics [wells::read_text [file join $root analog $block.sp]] \n
    }
    set drawn [wells::blocks $root $schematics $argv]
    set core  [wells::read_text [file join $root analog ldo_core.sp]]
    wells::check_core $core ldo_core $drawn $wells::substrate
} count]} {
    puts stderr "well_junctions: $count"
    exit 1
}
puts "core_junctions = $count"
