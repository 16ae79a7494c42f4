#------------------------------------------------------------------------------
# ngspice.tcl  run ngspice in a command bench's folder
#------------------------------------------------------------------------------
namespace eval ngspice {
    # Messages of an operating point that Newton iteration alone did not
    # solve, and of the stepping methods that ngspice tries first
    variable fallback {(?i)transient op|singular matrix|iteration limit|timestep too small|op simulation\(s\) aborted|no convergence}
    variable stepping {(?i)starting (dynamic gmin|true gmin|source) stepping}
}

# Environment that every command bench needs from signoff.
proc ngspice::require_env {bench names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$bench: environment variable $name is not set"
        }
    }
}

# The kit's compact models are OSDI; ngspice loads them from .spiceinit.
proc ngspice::init {dir} {
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    set models [glob -nocomplain -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]
    if {![llength $models]} {
        close $init
        error "no OSDI models under $::env(PDK_ROOT)"
    }
    foreach model [lsort $models] {
        puts $init "osdi $model"
    }
    close $init
}

# True when a transient in the log gave up on a collapsed time step
proc ngspice::step_collapsed {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [regexp {(?i)timestep too small} $text]
}

# Runs one deck in dir and returns its log. A non-zero exit, an error
# line or a transient that gave up fails the run.
proc ngspice::run {dir deck log} {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    set handle [open [file join $dir $log]]
    set output [read $handle]
    close $handle
    foreach pattern {{^(Error|.*[Ff]atal).*$} {^.*[Tt]imestep too small.*$} {^.*simulation\(s\) aborted.*$}} {
        if {[regexp -line $pattern $output line]} {
            error "ngspice reported in $deck: $line"
        }
    }
    return $output
}
