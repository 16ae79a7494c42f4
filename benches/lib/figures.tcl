#------------------------------------------------------------------------------
# figures.tcl  read "name = number" figures from simulator output
#------------------------------------------------------------------------------
namespace eval figures {}

# A line that starts with a name and "=" is a figure and must hold one
# number after it; other lines (simulator chatter) are skipped.
# Returns a dict of name -> list of values, in the order printed.
proc figures::parse {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} continue
        if {![regexp {^\s*(\S+)\s*$} $rest -> value]} {
            error "garbled figure line: $line"
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        dict lappend result $name $value
    }
    return $result
}

# The one value printed under name; fails when it is missing or repeated.
proc figures::single {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name was not printed"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "figure $name was printed [llength $values] times"
    }
    return [lindex $values 0]
}

# Exactly count values printed under name.
proc figures::series {figures name count} {
    if {![dict exists $figures $name]} {
        error "figure $name was not printed"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "figure $name was printed [llength $values] times, not $count"
    }
    return $values
}

# Runs a command bench's script at global level and prints the dict it
# returns as "name = value" lines; an error ends the process with status 1.
proc figures::main {bench script} {
    if {[catch {uplevel #0 $script} result]} {
        puts stderr "$bench: $result"
        exit 1
    }
    dict for {name values} $result {
        foreach value $values {
            puts "$name = $value"
        }
    }
}
