#------------------------------------------------------------------------------
# test_wells.tcl  tests of the isolbox junctions of the drawn wells
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches psr_junctions.tcl]
source [file join $root tests lib check.tcl]

set cases  [file join $root tests cases]
set folder [file join $root build test_wells]
file delete -force $folder
file mkdir $folder

proc case {name} {
    return [file join $::cases $name]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc names {wells} {
    set result {}
    foreach well $wells {
        lappend result [dict get $well name]
    }
    return $result
}

#------------------------------------------------------------------------------
# SPICE numbers
#------------------------------------------------------------------------------
check number_pico   {[near [wells::spice_number 2930.93p] 2.93093e-9 1e-18]}
check number_micro  {[near [wells::spice_number 97.01u] 97.01e-6 1e-15]}
check number_meg    {[wells::spice_number 1meg] == 1e6}
check number_milli  {[wells::spice_number 1M] == 1e-3}
check number_plain  {[wells::spice_number 2.5e-3] == 2.5e-3}
must_fail number_unit  {wells::spice_number 3x}
must_fail number_empty {wells::spice_number ""}

#------------------------------------------------------------------------------
# Ring check output
#------------------------------------------------------------------------------
set good [wells::rings [case wells_blk.wells]]
check rings_count   {[names $good] eq {casc mc kb}}
check rings_area    {[dict get [lindex $good 2] aw] == 8.0}
check rings_nets    {[dict get [lindex $good 2] ring] eq "nb"}
must_fail rings_missing   {wells::rings [case none.wells]}
must_fail rings_garbled   {wells::rings [case wells_garbled.wells]}
must_fail rings_violation {wells::rings [case wells_violation.wells]}
must_fail rings_unparsed  {wells::rings [case wells_unparsed.wells]}
must_fail rings_empty     {wells::rings [write $folder/empty.wells ""]}

set text [wells::read_text [case wells_blk.wells]]
must_fail rings_counter {wells::rings [write $folder/counter.wells \
    [string map {"ring_violations = 0" "ring_violations = 1"} $text]]}
must_fail rings_no_counter {wells::rings [write $folder/no_counter.wells \
    [string map {"ring_violations = 0" ""} $text]]}
must_fail rings_zero_area {wells::rings [write $folder/zero.wells \
    [string map {"aw 8.0000" "aw 0"} $text]]}

# the table's order differs from the file's
set table [case wells_blk_table.tcl]
set drawn [wells::drawn [case wells_blk.wells] $table]
check drawn_order   {[names $drawn] eq {mc casc kb}}
must_fail drawn_short {wells::drawn [case wells_short.wells] $table}
must_fail drawn_extra {wells::drawn [case wells_blk.wells] \
    [write $folder/two.tcl "set isolated_wells {\n    mc out sup\n    casc nx sup\n}\n"]}
must_fail drawn_body  {wells::drawn [case wells_blk.wells] \
    [write $folder/body.tcl "set isolated_wells {\n    mc out sup\n    casc nk sup\n    kb nx nb\n}\n"]}
must_fail drawn_no_table {wells::drawn [case wells_blk.wells] [case none.tcl]}

#------------------------------------------------------------------------------
# Devices added to a block
#------------------------------------------------------------------------------
set cells [wells::read_text [case wells_cells.spice]]
lassign [wells::subckt_nets $cells blk] ports nets
check nets_ports    {$ports eq {sup gnd in out}}
check nets_inner    {"nk" in $nets && "nb" in $nets && "sg13_hv_nmos" ni $nets}
check inner_wells   {[names [wells::inner $drawn $ports]] eq {casc kb}}

set casc [lindex $drawn 1]
set line [wells::isolbox_line $casc gnd]
check line_text     {$line eq "xwell_casc nx sup gnd isolbox w=30.000u l=5.000u aw=100.0000p pw=62.000u ab=150.0000p pb=70.000u"}
regexp {aw=(\S+)} $line -> area
check line_area_si  {[near [wells::spice_number $area] 1e-10 1e-16]}

set added [wells::add_devices $cells blk [list $line]]
set start [string first ".subckt blk" $added]
set end   [string first ".ends blk" $added]
set at    [string first "xwell_casc" $added]
check add_inside    {$start < $at && $at < $end}
check add_once      {[regexp -all {xwell_casc} $added] == 1}
check add_other     {[string first ".subckt other" $added] > $end}
check add_nets      {[lindex [wells::subckt_nets $added blk] 0] eq $ports}
must_fail add_no_subckt {wells::add_devices $cells none [list $line]}
must_fail add_no_net    {wells::add_devices $cells blk \
    [list [wells::isolbox_line [dict replace $casc body nz] gnd]]}
must_fail add_other_net {wells::add_devices $cells other \
    [list [wells::isolbox_line [lindex $drawn 2] gnd]]}
must_fail add_twice     {wells::add_devices "$cells\n$cells" blk [list $line]}

#------------------------------------------------------------------------------
# Junctions in the level above
#------------------------------------------------------------------------------
set core   [wells::read_text [case wells_core.sp]]
set blocks [dict create blk [list $ports $drawn]]
check core_good     {[wells::check_core $core ldo_core $blocks gnd] == 1}
check core_near     {[wells::check_core [string map {aw=150p aw=151.4p} $core] ldo_core $blocks gnd] == 1}
must_fail core_far      {wells::check_core [string map {aw=150p aw=152p} $core] ldo_core $blocks gnd}
must_fail core_double   {wells::check_core [string map {pw=50u pw=100u} $core] ldo_core $blocks gnd}
must_fail core_scale    {wells::check_core [string map {ab=200p ab=200u} $core] ldo_core $blocks gnd}
must_fail core_w_l      {wells::check_core [string map {w=10u w=20u l=20u l=10u} $core] ldo_core $blocks gnd}
must_fail core_swapped  {wells::check_core [string map {"xmcwell vout vin" "xmcwell vin vout"} $core] ldo_core $blocks gnd}
must_fail core_no_pb    {wells::check_core [string map {" pb=60u" ""} $core] ldo_core $blocks gnd}
must_fail core_missing  {wells::check_core [string map {xmcwell rmcwell} $core] ldo_core $blocks gnd}
must_fail core_extra    {wells::check_core [string map {".ends ldo_core" "xold b vin vss isolbox w=1u l=1u\n.ends ldo_core"} $core] ldo_core $blocks gnd}
must_fail core_two_blks {wells::check_core [string map {"xo vin vss b other" "xc vin vss a vout blk"} $core] ldo_core $blocks gnd}
must_fail core_no_sub   {wells::check_core $core ldo_core $blocks vss}

#------------------------------------------------------------------------------
# The bench's copy of the cells
#------------------------------------------------------------------------------
set project [file join $folder project]
file mkdir $project/build/layout $project/layout
file copy [case wells_blk.wells] $project/build/layout/blk.wells
file copy $table $project/layout/blk.tcl

set psr_junctions::blocks {blk}
set wells::substrate gnd
lassign [psr_junctions::add_junctions $project $cells $core] copy count
check bench_count   {$count == 2}
check bench_lines   {[regexp -line {^xwell_kb nk nb gnd isolbox } $copy] && [regexp -line {^xwell_casc nx sup gnd isolbox } $copy]}
check bench_no_port {![regexp {xwell_mc} $copy]}
must_fail bench_drift   {psr_junctions::add_junctions $project $cells [string map {aw=150p aw=75p} $core]}
set psr_junctions::blocks {blk other}
must_fail bench_no_file {psr_junctions::add_junctions $project $cells $core}
set psr_junctions::blocks {blk}
file delete [file join $project build layout blk.wells]
must_fail bench_removed {psr_junctions::add_junctions $project $cells $core}

summary
