#------------------------------------------------------------------------------
# margins.tcl  phase and gain margins of a sampled return ratio
#------------------------------------------------------------------------------
# T is the return ratio of a negative feedback loop. Its phase is unwrapped
# from the lowest frequency, where T must have a positive real part so that
# the principal value is the true phase, and each later step is taken as
# less than 180 degrees. A crossing's phase margin is 180 - |phase|, the
# usual 180 + phase for a lag, which stays right for a lead.
#
# The gain margin is the least -20 log10 |T| where T crosses the negative
# real axis, so an axis crossing with |T| above 1 gives a negative margin.
# A sweep in which T never reaches that axis gives no gain margin figure,
# only a count of zero, and a row on it fails.
namespace eval margins {
    variable pi [expr {acos(-1.0)}]
}

#------------------------------------------------------------------------------
# Data file
#------------------------------------------------------------------------------
# ngspice wrdata of one complex vector with wr_singlescale and wr_vecnames:
# a header "frequency NAME NAME", then frequency, real and imaginary parts.
proc margins::read {path} {
    if {![file exists $path]} {
        error "return ratio file $path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3 || [lindex $header 0] ne "frequency"
            || [lindex $header 1] ne [lindex $header 2]} {
        error "return ratio file $path: header is not \"frequency NAME NAME\""
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set frequency {}
    set real {}
    set imaginary {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "return ratio file $path: row $row has [llength $values] values, not 3"
        }
        foreach value $values {
            if {![regexp $number $value] || abs(double($value)) > 1e300} {
                error "return ratio file $path: row $row holds \"$value\", not a finite number"
            }
        }
        lassign $values f re im
        if {$f <= 0 || ([llength $frequency] && $f <= [lindex $frequency end])} {
            error "return ratio file $path: frequency $f in row $row is not above the one before"
        }
        lappend frequency $f
        lappend real $re
        lappend imaginary $im
    }
    if {[llength $frequency] < 2} {
        error "return ratio file $path holds fewer than two rows"
    }
    return [dict create frequency $frequency real $real imaginary $imaginary]
}

#------------------------------------------------------------------------------
# Magnitude and phase
#------------------------------------------------------------------------------
# Phase in degrees, each step brought within +-180 degrees
proc margins::unwrap {phases} {
    set result [list [lindex $phases 0]]
    set previous [lindex $phases 0]
    set offset 0.0
    foreach phase [lrange $phases 1 end] {
        set step [expr {$phase + $offset - $previous}]
        set turns [expr {round($step / 360.0)}]
        set offset [expr {$offset - 360.0 * $turns}]
        set previous [expr {$phase + $offset}]
        lappend result $previous
    }
    return $result
}

# {frequency magnitude_db phase_deg}, phase unwrapped from the lowest point
proc margins::response {data} {
    variable pi
    set magnitude {}
    set phase {}
    foreach re [dict get $data real] im [dict get $data imaginary] {
        set modulus [expr {hypot($re, $im)}]
        if {$modulus == 0} {
            error "return ratio is zero"
        }
        lappend magnitude [expr {20.0 * log10($modulus)}]
        lappend phase [expr {atan2($im, $re) * 180.0 / $pi}]
    }
    if {[lindex [dict get $data real] 0] <= 0} {
        error "return ratio has no positive real part at the lowest frequency\
            ([format %.4g [lindex $phase 0]] deg), so its phase cannot be anchored"
    }
    return [list [dict get $data frequency] $magnitude [unwrap $phase]]
}

#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------
# Cubic through the four samples around interval index, in log frequency.
# A straight line between samples misread the phase by about 1 degree at
# a crossing on the flank of a resonance, 40 points a decade.
proc margins::cubic {logs values index x} {
    set count [llength $logs]
    if {$count < 4} {
        set first [expr {min($index, $count - 2)}]
        set last  [expr {$first + 1}]
    } else {
        set first [expr {max(0, min($index - 1, $count - 4))}]
        set last  [expr {$first + 3}]
    }
    set sum 0.0
    for {set j $first} {$j <= $last} {incr j} {
        set term [lindex $values $j]
        for {set m $first} {$m <= $last} {incr m} {
            if {$m == $j} continue
            set term [expr {$term * ($x - [lindex $logs $m]) / ([lindex $logs $j] - [lindex $logs $m])}]
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Points where values cross level, as {frequency log10_frequency index}.
# The samples on either side bracket the point, which is then bisected on
# the cubic.
proc margins::level_crossings {frequency values level} {
    set logs [lmap f $frequency { expr {log10($f)} }]
    set result {}
    for {set i 0} {$i < [llength $frequency] - 1} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {($v0 < $level) == ($v1 < $level)} continue
        set low  [lindex $logs $i]
        set high [lindex $logs $i+1]
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {([cubic $logs $values $i $middle] < $level) == ($v0 < $level)} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set x [expr {0.5 * ($low + $high)}]
        lappend result [list [expr {10 ** $x}] $x $i]
    }
    return $result
}

# 0 dB crossings as {frequency phase_margin}, in frequency order
proc margins::unity_crossings {response} {
    lassign $response frequency magnitude phase
    set logs [lmap f $frequency { expr {log10($f)} }]
    set result {}
    foreach crossing [level_crossings $frequency $magnitude 0.0] {
        lassign $crossing f x index
        set at [cubic $logs $phase $index $x]
        lappend result [list $f [expr {180.0 - abs($at)}]]
    }
    return $result
}

# Negative real axis crossings as {frequency gain_margin_db}, in frequency
# order. Phase is compared with every odd multiple of 180 degrees that
# the sweep passes.
proc margins::axis_crossings {response} {
    lassign $response frequency magnitude phase
    set logs [lmap f $frequency { expr {log10($f)} }]
    set low  [tcl::mathfunc::min {*}$phase]
    set high [tcl::mathfunc::max {*}$phase]
    set result {}
    for {set k [expr {int(floor(($low - 180.0) / 360.0))}]} \
            {180.0 + 360.0 * $k <= $high} {incr k} {
        set level [expr {180.0 + 360.0 * $k}]
        foreach crossing [level_crossings $frequency $phase $level] {
            lassign $crossing f x index
            lappend result [list $f [expr {-[cubic $logs $magnitude $index $x]}]]
        }
    }
    return [lsort -real -index 0 $result]
}

# Least of the values at index position of each item
proc margins::least {items position} {
    if {![llength $items]} {
        error "nothing to take the least of"
    }
    set worst [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[lindex $item $position] < [lindex $worst $position]} {
            set worst $item
        }
    }
    return $worst
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
# Figures of one return ratio, named from prefix. A sweep with no 0 dB
# crossing fails.
proc margins::figures {response prefix} {
    set crossings [unity_crossings $response]
    if {![llength $crossings]} {
        lassign $response frequency magnitude
        error "$prefix: no 0 dB crossing between [lindex $frequency 0] and\
            [lindex $frequency end] Hz (|T| from [format %.3g [lindex $magnitude 0]]\
            to [format %.3g [lindex $magnitude end]] dB)"
    }
    set result [dict create ${prefix}_crossings [llength $crossings]]
    set number 0
    foreach crossing $crossings {
        incr number
        dict set result ${prefix}_crossing_${number}_hz [lindex $crossing 0]
        dict set result ${prefix}_pm_${number}_deg      [lindex $crossing 1]
    }
    dict set result ${prefix}_pm_deg [lindex [least $crossings 1] 1]

    set axis [axis_crossings $response]
    dict set result ${prefix}_axis_crossings [llength $axis]
    if {[llength $axis]} {
        set worst [least $axis 1]
        dict set result ${prefix}_gm_db    [lindex $worst 1]
        dict set result ${prefix}_gm_at_hz [lindex $worst 0]
    }
    return $result
}
