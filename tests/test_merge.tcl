#------------------------------------------------------------------------------
# test_merge.tcl  known-answer tests of the finger merge
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]
source [file join $root scripts merge_record.tcl]
source [file join $root tests lib check.tcl]

set cases  [file join $root tests cases]
set script [file join $root scripts merge_fingers.tcl]
set build  [file join $root build tests merge]
file mkdir $build

# MOS devices of a merged text by name, and its other lines
proc devices {text} {
    set found [dict create]
    foreach line [split $text \n] {
        set device [merge::device $line]
        if {[llength $device]} {
            dict set found [dict get $device name] $device
        }
    }
    return $found
}

proc param {devices name param} {
    return [merge::number [dict get $devices $name params $param]]
}

#------------------------------------------------------------------------------
# Numbers
#------------------------------------------------------------------------------
check number_pico     {[near [merge::number 1.36p] 1.36e-12 1e-24]}
check number_milli    {[near [merge::number 0.15m] 1.5e-4 1e-16]}
check number_mega     {[near [merge::number 2MEG] 2e6 1e-6]}
check number_plain    {[merge::number 3] == 3.0}
check number_exponent {[near [merge::number 1.5e-15] 1.5e-15 1e-27]}
must_fail number_unit {merge::number 5uu}
must_fail number_text {merge::number wide}
must_fail number_none {merge::number {}}

check format_micro    {[merge::format_number 2e-05] eq "20u"}
check format_pico     {[merge::format_number [expr {1.36e-12 + 1.36e-12}]] eq "2.72p"}
check format_milli    {[merge::format_number 1.01008e-3] eq "1.01008m"}
check format_zero     {[merge::format_number 0.0] eq "0"}

#------------------------------------------------------------------------------
# Merge
#------------------------------------------------------------------------------
lassign [merge::netlist [merge::read_text [file join $cases merge_fingers.spice]]] text fingers count
set found [devices $text]
check counts          {$fingers == 9 && $count == 6}
check names           {[lsort [dict keys $found]] eq {X0 X3 X4 X5 X6 X7}}

# X0, X1 and X2 (reversed): unequal junctions, so a straight sum shows
check merged_w        {[near [param $found X0 w] 15e-6 1e-15]}
check merged_ng       {[param $found X0 ng] == 3}
check merged_ad       {[near [param $found X0 ad] 4.75e-12 1e-20]}
check merged_as       {[near [param $found X0 as] 3.0e-12 1e-20]}
check merged_pd       {[near [param $found X0 pd] 9.5e-6 1e-14]}
check merged_ps       {[near [param $found X0 ps] 8.5e-6 1e-14]}
check merged_nets     {[dict get $found X0 drain] eq "a" && [dict get $found X0 source] eq "b"}
check merged_kept     {[dict get $found X0 params l] eq "1u" && [dict get $found X0 params pre_layout] eq "0"}

# one net, the length, the model or the body differs
foreach name {X3 X4 X5 X6} {
    check single_$name {![dict exists $found $name params ng] && [near [param $found $name w] 5e-6 1e-15]}
}

# a finger that gives ng adds it
check ng_counted      {[param $found X7 ng] == 3}
check ng_w            {[near [param $found X7 w] 12e-6 1e-15]}
check ng_ad           {[near [param $found X7 ad] 4e-12 1e-20]}

# other lines as extracted, in place
set lines [split $text \n]
check kept_resistor   {"X9 h a vdd rppd l=20u w=0.5u" in $lines}
check kept_cap        {"C0 a b 1.5e-15" in $lines && "Cw1 g h 2e-17" in $lines}
check kept_float      {"R0 a vss 1e15" in $lines}
check kept_comment    {"* fingers that give ng count it" in $lines}
check kept_order      {[lsearch -glob $lines X0*] < [lsearch $lines "R0 a vss 1e15"]}
check no_continuation {[lsearch -glob $lines +*] < 0}
check kept_ends       {[lindex $lines end] eq ".ends cell"}

# the merge of a merge changes nothing but its own lines
lassign [merge::netlist $text] again
check idempotent      {[devices $again] eq $found}

#------------------------------------------------------------------------------
# Failures
#------------------------------------------------------------------------------
foreach name {disagree garbled_nets garbled_value unclosed} {
    must_fail case_$name {merge::netlist [merge::read_text [file join $cases merge_$name.spice]]}
}
must_fail orphan      {merge::netlist "+ w=1u\n.subckt c a\n.ends c"}
must_fail twice       {merge::device "X0 a g b vss sg13_hv_nmos w=1u w=2u l=1u"}
must_fail bare_param  {merge::device "X0 a g b vss sg13_hv_nmos w=1u l"}
must_fail model_place {merge::device "X0 a g b sg13_hv_nmos vss w=1u l=1u"}
must_fail no_length   {merge::device "X0 a g b vss sg13_hv_nmos w=1u"}
must_fail no_mos      {merge::netlist ".subckt c a b\nC0 a b 1f\n.ends c"}
must_fail outside     {merge::netlist "X0 a g b vss sg13_hv_nmos w=1u l=1u\n.subckt c a\n.ends c"}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
set target [file join $build merged.spice]
file delete -force $target
check cli_good        {[catch {exec tclsh $script [file join $cases merge_fingers.spice] $target}] == 0}
set header [lindex [split [merge::read_text $target] \n] 0]
check cli_header      {[string match "* Generated by scripts/merge_fingers.tcl from *" $header]}

foreach {name source} [list missing [file join $cases absent.spice] \
                            garbled [file join $cases merge_garbled_value.spice]] {
    file delete -force $target
    check cli_$name   {[catch {exec tclsh $script $source $target}] == 1}
    check cli_${name}_none {![file exists $target] && ![file exists $target.partial]}
}
check cli_arguments   {[catch {exec tclsh $script [file join $cases merge_fingers.spice]}] == 1}

#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------
set values [merge::read_text [file join $cases merge_values.csv]]
check record_row      {[record::figure $values undershoot tt_3v3_27C] eq {73.373 mV}}
check record_place    {[lindex [record::figure $values undershoot_hot_low_vin "tt_3v3_27C temp=105 vdd=2.7"] 0] == 96.016}
must_fail record_none {record::figure $values undershoot ss_2v7_m40C}
must_fail record_twice {record::figure "$values\nundershoot,tt_3v3_27C,73.1,mV,schematic" undershoot tt_3v3_27C}
must_fail record_nan  {record::figure [string map {73.373 nan} $values] undershoot tt_3v3_27C}
must_fail record_text {record::figure [string map {73.373 low} $values] undershoot tt_3v3_27C}
must_fail record_head {record::figure [join [lrange [split $values \n] 1 end] \n] undershoot tt_3v3_27C}
must_fail record_line {record::figure "$values\nundershoot,tt" undershoot tt_3v3_27C}

lassign [record::compare 73.373 73.371] difference within
check record_close    {[near $difference 0.002 1e-9] && $within}
lassign [record::compare 73.371 73.373] difference within
check record_sign     {[near $difference -0.002 1e-9] && $within}
check record_far_up   {![lindex [record::compare 73.50 73.37] 1]}
check record_far_down {![lindex [record::compare 73.37 73.50] 1]}

summary
