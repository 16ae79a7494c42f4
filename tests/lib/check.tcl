#------------------------------------------------------------------------------
# check.tcl  counters and checks shared by the Tcl tests
#------------------------------------------------------------------------------
set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $condition"
    }
}

proc must_fail {name script} {
    if {[catch {uplevel 1 $script}]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: no error raised"
    }
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Prints the summary line and exits non-zero on any failure.
proc summary {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
