#------------------------------------------------------------------------------
# waves.tcl  measurements on waveforms written by ngspice wrdata
#------------------------------------------------------------------------------
namespace eval waves {}

# Read a wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name -> list of values; time is "time".
proc waves::read {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "waveform file $path has no header starting with time"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set rows 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform file $path: row [expr {$rows + 2}] has [llength $values] values, not [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "waveform file $path: $name is not a number in row [expr {$rows + 2}]"
            }
            dict lappend columns $name $value
        }
        incr rows
    }
    if {$rows < 2} {
        error "waveform file $path holds fewer than two rows"
    }
    return $columns
}

# Column by name; fails when the file did not hold it.
proc waves::column {columns name} {
    if {![dict exists $columns $name]} {
        error "waveform column $name is missing"
    }
    return [dict get $columns $name]
}

# Threshold crossings with linear interpolation, as {time rise|fall} pairs.
proc waves::crossings {times values threshold} {
    set result {}
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set below_before [expr {$previous_value < $threshold}]
        set below_now    [expr {$value < $threshold}]
        if {$below_before != $below_now} {
            set fraction [expr {($threshold - $previous_value) / double($value - $previous_value)}]
            set at [expr {$previous_time + $fraction * ($time - $previous_time)}]
            lappend result [list $at [expr {$below_before ? "rise" : "fall"}]]
        }
        set previous_time  $time
        set previous_value $value
    }
    return $result
}

# Times of the crossings in one direction.
proc waves::edges {times values threshold direction} {
    set result {}
    foreach crossing [crossings $times $values $threshold] {
        if {[lindex $crossing 1] eq $direction} {
            lappend result [lindex $crossing 0]
        }
    }
    return $result
}

# Value at a time, linearly interpolated.
proc waves::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time  $t
        set previous_value $v
    }
    return [lindex $values end]
}

# Samples inside [start, stop], with the interpolated end points.
proc waves::window {times values start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    set window_times  [list $start]
    set window_values [list [at $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend window_times  $t
            lappend window_values $v
        }
    }
    lappend window_times  $stop
    lappend window_values [at $times $values $stop]
    return [list $window_times $window_values]
}

# Time average over [start, stop] by the trapezoidal rule.
proc waves::average {times values start stop} {
    lassign [window $times $values $start $stop] window_times window_values
    set area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Largest |value - target| over [start, stop].
proc waves::worst_error {times values start stop target} {
    lassign [window $times $values $start $stop] -> window_values
    set worst 0.0
    foreach v $window_values {
        set worst [expr {max($worst, abs($v - $target))}]
    }
    return $worst
}

# Least-squares slope over [start, stop], in value units per time unit.
proc waves::slope {times values start stop} {
    lassign [window $times $values $start $stop] window_times window_values
    set count [llength $window_times]
    set mean_t 0.0
    set mean_v 0.0
    foreach t $window_times v $window_values {
        set mean_t [expr {$mean_t + $t / $count}]
        set mean_v [expr {$mean_v + $v / $count}]
    }
    set covariance 0.0
    set variance   0.0
    foreach t $window_times v $window_values {
        set covariance [expr {$covariance + ($t - $mean_t) * ($v - $mean_v)}]
        set variance   [expr {$variance + ($t - $mean_t) ** 2}]
    }
    return [expr {$covariance / $variance}]
}

# Time after which the value stays inside [low, high] up to stop; fails
# when it is outside the band at stop.
proc waves::settled {times values low high stop} {
    if {[at $times $values $stop] < $low || [at $times $values $stop] > $high} {
        error "waveform is outside the band at $stop"
    }
    set entered [lindex $times 0]
    foreach t $times v $values {
        if {$t > $stop} break
        if {$v < $low || $v > $high} {
            set entered $t
        }
    }
    return $entered
}

# Least |a - b| over two lists of edge times.
proc waves::least_separation {edges_a edges_b} {
    if {[llength $edges_a] == 0 || [llength $edges_b] == 0} {
        error "no edges to compare"
    }
    set least Inf
    foreach a $edges_a {
        foreach b $edges_b {
            set least [expr {min($least, abs($a - $b))}]
        }
    }
    return $least
}
