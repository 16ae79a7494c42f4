#------------------------------------------------------------------------------
# test_cal_low_vin.tcl  tests of the low-VIN code comparison
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cal_low_vin.tcl]
source [file join $root tests lib check.tcl]

set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cal_low_vin_test_[pid]]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One run folder as signoff sim leaves it. sample 0 is nominal devices.
proc write_run {out sample vdd figures {seed {}}} {
    set point ss_2v7_m40C
    if {$vdd != 2.7} {
        append point " vdd=$vdd"
    }
    set library mos_ss
    if {$sample > 0} {
        append point " sample $sample"
        set library mos_ss_mismatch
    }
    if {$seed eq {}} {
        set seed [expr {max($sample, 1)}]
    }
    set folder [file join $out spec cal [string map {" " _ = _} $point]]
    write_file [file join $folder header.spice] [join [list "* $point" \
        ".lib /kit/cornerMOShv.lib $library" \
        ".option seed=$seed method=gear reltol=1e-4" \
        ".temp -40" ".param vdd=$vdd" ".param vaon=1.08" ""] \n]
    set log {}
    dict for {name value} $figures {
        append log "$name = $value\n"
    }
    write_file [file join $folder command.log] $log
    return $folder
}

# before, code and after of each sample, 0 first
proc write_set {out vdd table} {
    file delete -force $out
    foreach {sample before code after} $table {
        write_run $out $sample $vdd [dict create eo_minus_mir_mv 0.5 code_found $code \
            error_after_mv $after error_before_mv $before ops_by_stepping 0]
    }
}

set high_table {
    0  0.40 16 0.90
    1  3.00 14 0.70
    2  9.50 27 1.10
    3  7.00 24 0.60
    4  9.50  5 0.80
    5 12.00 31 1.30
}
set low_table {
    0  0.50 16 1.00
    1  3.10 14 0.90
    2  9.40 27 1.20
    3  7.20 21 5.60
    4  9.60  6 2.40
    5 11.90 29 9.10
}
set high [file join $dir high]
set low  [file join $dir low]
write_set $high 2.7 $high_table
write_set $low 2.45 $low_table

#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------
set runs [cal_low_vin::read_runs $high]
check read_count        {[dict size $runs] == 6}
check read_nominal      {[dict get [dict get $runs 0] code_found] == 16}
check read_sample       {[dict get [dict get $runs 5] error_before_mv] == 12.0}
check read_vdd          {[dict get [dict get [cal_low_vin::read_runs $low] 3] vdd] == 2.45}

#------------------------------------------------------------------------------
# Picking
#------------------------------------------------------------------------------
# 2 and 4 tie; the lower sample wins, whatever the order of the runs
check pick_worst        {[cal_low_vin::worst_before $runs 3] eq {5 2 4}}
set reversed [dict create]
foreach sample [lreverse [dict keys $runs]] {
    dict set reversed $sample [dict get $runs $sample]
}
check pick_reversed     {[cal_low_vin::worst_before $reversed 3] eq {5 2 4}}
dict set runs 1 error_before_mv 15.0
check pick_moved        {[cal_low_vin::worst_before $runs 3] eq {1 5 2}}
check pick_no_nominal   {0 ni [cal_low_vin::worst_before $runs 5]}
must_fail pick_too_many {cal_low_vin::worst_before $runs 6}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------
set rows [cal_low_vin::compare [cal_low_vin::read_runs $high] [cal_low_vin::read_runs $low] {0 5 2 4}]
check rows_count        {[llength $rows] == 4}
check rows_shift        {[lmap row $rows {dict get $row shift}] eq {0 2 0 1}}
check rows_after_low    {[dict get [lindex $rows 1] after_low] == 9.1}
check rows_largest      {[cal_low_vin::largest $rows shift] == 2}

set report [cal_low_vin::report $high $low]
check report_picked     {[regexp -line {^code_shift_picked = 2$} $report]}
check report_after      {[regexp -line {^error_after_low_picked_mv = 9.100$} $report]}
check report_all        {[regexp -line {^code_shift_all = 3$} $report]}
check report_all_after  {[regexp -line {^error_after_low_all_mv = 9.100$} $report]}
check report_count      {[regexp -line {^samples_compared = 5$} $report]}
check report_rows       {[regexp -line {^5 +12\.00 +11\.90 +31 +29 +2 +1\.30 +9\.10$} $report]}
check report_no_3       {![regexp -line {^3 } $report]}

# the supplies given the wrong way round
must_fail report_swapped {cal_low_vin::report $low $high}

#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------
set bad [file join $dir bad]

must_fail empty_folder {cal_low_vin::read_runs [file join $dir none]}

write_set $bad 2.45 $low_table
file delete [file join $bad spec cal ss_2v7_m40C_vdd_2.45_sample_4 command.log]
must_fail missing_log {cal_low_vin::read_runs $bad}

write_set $bad 2.45 $low_table
write_file [file join $bad spec cal ss_2v7_m40C_vdd_2.45_sample_4 command.log] "code_found = high\n"
must_fail garbled_log {cal_low_vin::read_runs $bad}

write_set $bad 2.45 $low_table
write_file [file join $bad spec cal ss_2v7_m40C_vdd_2.45_sample_4 command.log] "error_after_mv = 1\nerror_before_mv = 2\n"
must_fail missing_code {cal_low_vin::read_runs $bad}

write_set $bad 2.45 {0 0.5 16 1.0 1 3.1 32 0.9 2 9.4 27 1.2 3 7.2 21 5.6}
must_fail code_range {cal_low_vin::read_runs $bad}

write_set $bad 2.45 $low_table
write_file [file join $bad spec cal ss_2v7_m40C_vdd_2.45_sample_4 header.spice] "* ss_2v7_m40C vdd=2.45 sample 4\n.temp -40\n"
must_fail header_no_vdd {cal_low_vin::read_runs $bad}

write_set $bad 2.45 $low_table
file copy [file join $bad spec cal ss_2v7_m40C_vdd_2.45_sample_4] [file join $bad spec cal copy_of_sample_4]
must_fail sample_twice {cal_low_vin::read_runs $bad}

write_set $bad 2.45 [lrange $low_table 4 end]
must_fail no_nominal {cal_low_vin::read_runs $bad}

write_set $bad 2.45 [lrange $low_table 0 11]
must_fail too_few {cal_low_vin::read_runs $bad}

write_set $bad 2.45 $low_table
file delete -force [file join $bad spec cal ss_2v7_m40C_vdd_2.45_sample_3]
must_fail sample_gap {cal_low_vin::read_runs $bad}

write_set $bad 2.45 [lrange $low_table 0 end-4]
must_fail other_samples {cal_low_vin::report $high $bad}

write_set $bad 2.45 $low_table
write_run $bad 2 2.45 [dict create code_found 27 error_after_mv 1.2 error_before_mv 9.4] 7
must_fail other_seed {cal_low_vin::report $high $bad}

write_set $bad 2.45 $low_table
file delete -force [file join $bad spec cal ss_2v7_m40C_vdd_2.45_sample_2]
write_run $bad 2 2.6 [dict create code_found 27 error_after_mv 1.2 error_before_mv 9.4]
must_fail mixed_vdd {cal_low_vin::read_runs $bad}

file delete -force $dir
summary
