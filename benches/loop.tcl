#------------------------------------------------------------------------------
# loop.tcl  loop margins at PG and VFB from a powered-up core
#------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here from_power_up.tcl]
source [file join $here lib margins.tcl]

namespace eval loop {}

# Figures of one load from the return ratios that loop.sp wrote in dir:
# the PG break gives the locked pm_LOAD_deg, the VFB break the slow loop's.
proc loop::load_figures {dir load} {
    set result [dict create]
    foreach break {pg vfb} {
        set path [file join $dir loop_${break}_$load.dat]
        set response [margins::response [margins::read $path]]
        set result [dict merge $result [margins::figures $response ${break}_$load]]
    }
    foreach {old new} [list pg_${load}_pm_deg pm_${load}_deg pg_${load}_gm_db gm_${load}_db] {
        if {[dict exists $result $old]} {
            dict set result $new [dict get $result $old]
            dict unset result $old
        }
    }
    return $result
}

proc loop::run {root loads} {
    if {![llength $loads]} {
        error "no load given"
    }
    ngspice::require_env loop {SIGNOFF_DIR}
    set dir $::env(SIGNOFF_DIR)

    # Files left by an earlier run must not stand in for this one's.
    foreach load $loads {
        file delete [file join $dir loop_pg_$load.dat] [file join $dir loop_vfb_$load.dat]
    }

    set result [power_up::run $root benches/loop.sp $loads]
    foreach load $loads {
        dict for {name value} [load_figures $dir $load] {
            if {[dict exists $result $name]} {
                error "figure $name printed by the deck as well"
            }
            dict set result $name $value
        }
    }
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq "loop.tcl"} {
    figures::main loop {loop::run [pwd] $argv}
}
