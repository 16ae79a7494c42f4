#------------------------------------------------------------------------------
# cal_low_vin.tcl  codes found at low VIN against the same samples' codes
#------------------------------------------------------------------------------
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib figures.tcl]

namespace eval cal_low_vin {
    variable picked 3
    variable wanted {code_found error_before_mv error_after_mv}
}

proc cal_low_vin::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

#------------------------------------------------------------------------------
# Run folders
#------------------------------------------------------------------------------
# One run of the cal bench: its sample (0 for nominal devices), its VIN,
# its header less the point and VIN lines, and its figures.
proc cal_low_vin::read_run {folder} {
    variable wanted
    set header [read_text [file join $folder header.spice]]
    set lines  [split $header \n]
    if {![regexp {^\* (\S+)( .*)?$} [lindex $lines 0] -> corner rest]} {
        error "$folder: the header does not open with its point"
    }
    set sample 0
    if {[regexp { sample (\S+)$} $rest -> sample]} {
        if {![string is integer -strict $sample] || $sample < 1} {
            error "$folder: sample is not a positive integer: $sample"
        }
    }
    set supplies [regexp -all -inline -line {^\.param vdd=(\S+)$} $header]
    if {[llength $supplies] != 2 || ![string is double -strict [lindex $supplies 1]]} {
        error "$folder: the header sets VIN [expr {[llength $supplies]/2}] times or not as a number"
    }
    set rest [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\.param vdd=}]

    set figures [figures::parse [read_text [file join $folder command.log]]]
    set run [dict create corner $corner sample $sample vdd [lindex $supplies 1] models [join $rest \n]]
    foreach name $wanted {
        dict set run $name [figures::single $figures $name]
    }
    if {![string is integer -strict [dict get $run code_found]]
        || [dict get $run code_found] < 0 || [dict get $run code_found] > 31} {
        error "$folder: code_found is not a 5-bit code: [dict get $run code_found]"
    }
    return $run
}

# Every run of the cal bench under one signoff sim folder, by sample. All
# share one corner and one VIN, and the nominal run and samples 1 to N
# are there, N at least the number picked.
proc cal_low_vin::read_runs {out} {
    variable picked
    set folders [lsort [glob -nocomplain -type d [file join $out spec cal *]]]
    if {[llength $folders] == 0} {
        error "no run of the cal bench under $out"
    }
    set runs [dict create]
    foreach folder $folders {
        set run [read_run $folder]
        set sample [dict get $run sample]
        if {[dict exists $runs $sample]} {
            error "$out holds sample $sample twice"
        }
        dict set runs $sample $run
    }
    set first [lindex [dict values $runs] 0]
    dict for {sample run} $runs {
        foreach key {corner vdd} {
            if {[dict get $run $key] ne [dict get $first $key]} {
                error "$out mixes [dict get $run $key] and [dict get $first $key]"
            }
        }
    }
    if {![dict exists $runs 0]} {
        error "$out has no run with nominal devices"
    }
    if {[dict size $runs] - 1 < $picked} {
        error "$out has [expr {[dict size $runs] - 1}] samples, fewer than $picked"
    }
    for {set sample 1} {$sample < [dict size $runs]} {incr sample} {
        if {![dict exists $runs $sample]} {
            error "$out has no sample $sample"
        }
    }
    return $runs
}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------
# The samples with the largest error before calibration, largest first; the
# lower sample wins a tie.
proc cal_low_vin::worst_before {runs count} {
    set errors {}
    dict for {sample run} $runs {
        if {$sample == 0} continue
        lappend errors [list $sample [dict get $run error_before_mv]]
    }
    if {[llength $errors] < $count} {
        error "[llength $errors] samples, fewer than $count"
    }
    set order [lsort -real -decreasing -index 1 [lsort -integer -index 0 $errors]]
    set samples {}
    foreach pair [lrange $order 0 [expr {$count - 1}]] {
        lappend samples [lindex $pair 0]
    }
    return $samples
}

# One row for each sample, with both supplies' figures. The two sets must
# hold the same samples at one corner, drawn from the same models and seed,
# with VIN lower in the second.
proc cal_low_vin::compare {high low samples} {
    set high_samples [lsort -integer [dict keys $high]]
    if {$high_samples ne [lsort -integer [dict keys $low]]} {
        error "the two sets hold different samples"
    }
    set any [dict get $high 0]
    if {[dict get [dict get $low 0] corner] ne [dict get $any corner]} {
        error "the two sets are at different corners"
    }
    if {[dict get [dict get $low 0] vdd] >= [dict get $any vdd]} {
        error "VIN of the low set is not below the other's"
    }
    set rows {}
    foreach sample $samples {
        if {![dict exists $high $sample]} {
            error "no sample $sample"
        }
        set one [dict get $high $sample]
        set two [dict get $low $sample]
        if {[dict get $one models] ne [dict get $two models]} {
            error "sample $sample has other models or another seed at the two supplies"
        }
        lappend rows [dict create sample $sample \
            before_high [dict get $one error_before_mv] before_low [dict get $two error_before_mv] \
            code_high   [dict get $one code_found]      code_low   [dict get $two code_found] \
            shift       [expr {abs([dict get $two code_found] - [dict get $one code_found])}] \
            after_high  [dict get $one error_after_mv]  after_low  [dict get $two error_after_mv]]
    }
    return $rows
}

proc cal_low_vin::largest {rows key} {
    set largest {}
    foreach row $rows {
        if {$largest eq {} || [dict get $row $key] > $largest} {
            set largest [dict get $row $key]
        }
    }
    return $largest
}

proc cal_low_vin::report {high_out low_out} {
    variable picked
    set high [read_runs $high_out]
    set low  [read_runs $low_out]
    set chosen [concat 0 [worst_before $high $picked]]
    set rows [compare $high $low $chosen]
    set every [compare $high $low [lsort -integer [dict keys $high]]]

    set vin_high [dict get [dict get $high 0] vdd]
    set vin_low  [dict get [dict get $low 0] vdd]
    set lines [list "[dict get [dict get $high 0] corner], VIN $vin_high V against $vin_low V"]
    lappend lines [format "%-8s %15s %15s %10s %10s %6s %14s %14s" sample \
        "before $vin_high" "before $vin_low" "code $vin_high" "code $vin_low" shift \
        "after $vin_high" "after $vin_low"]
    foreach row $rows {
        set name [expr {[dict get $row sample] == 0 ? "nominal" : [dict get $row sample]}]
        lappend lines [format "%-8s %15.2f %15.2f %10d %10d %6d %14.2f %14.2f" $name \
            [dict get $row before_high] [dict get $row before_low] \
            [dict get $row code_high] [dict get $row code_low] [dict get $row shift] \
            [dict get $row after_high] [dict get $row after_low]]
    }
    lappend lines "code_shift_picked = [largest $rows shift]"
    lappend lines "error_after_low_picked_mv = [format %.3f [largest $rows after_low]]"
    lappend lines "code_shift_all = [largest $every shift]"
    lappend lines "error_after_low_all_mv = [format %.3f [largest $every after_low]]"
    lappend lines "samples_compared = [expr {[llength $every] - 1}]"
    return [join $lines \n]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "cal_low_vin.tcl"} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh scripts/cal_low_vin.tcl HIGH_VIN_OUT LOW_VIN_OUT"
        exit 2
    }
    if {[catch {cal_low_vin::report {*}$::argv} result]} {
        puts stderr "cal_low_vin: $result"
        exit 1
    }
    puts $result
}
