#------------------------------------------------------------------------------
# test_gate_stress.tcl  known-answer tests of the gate-stress scan
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches gate_stress.tcl]
source [file join $root tests lib check.tcl]

#------------------------------------------------------------------------------
# flattening
#------------------------------------------------------------------------------
set text {
* two levels, a continuation and an inline comment
.subckt leaf a b vss
xmn a b vss vss sg13_hv_nmos w=1u
+ l=0.6u ; rated length
xr  a b vss rppd w=1u l=10u
xq  vss vss a pnpMPA a=20p p=18u
.ends leaf
.subckt top vin out vss
xp  out g vin vin sg13_hv_pmos w=2u l=0.5u
xl  g out vss leaf
xs  out g vss vss sg13_lv_nmos w=1u l=0.13u
.ends top
}
set devices [netlist::devices [netlist::parse $text] top xdut {supply o 0}]
check flat_count  {[llength $devices] == 3}
check flat_top    {[lindex $devices 0] eq {xdut.xp sg13_hv_pmos o xdut.g supply supply}}
check flat_nested {[lindex $devices 1] eq {xdut.xl.xmn sg13_hv_nmos xdut.g o 0 0}}
must_fail flat_ports   {netlist::devices [netlist::parse $text] top xdut {supply o}}
must_fail flat_unknown {netlist::devices [netlist::parse ".subckt a x\nxq x y nosuchcell\n.ends"] a xa {n}}
must_fail flat_no_ends {netlist::parse ".subckt a x\nxm x x 0 0 sg13_hv_nmos"}

#------------------------------------------------------------------------------
# worst device, unequal stresses in both orders
#------------------------------------------------------------------------------
set pair {
    {xa sg13_hv_nmos d1 g1 0 0}
    {xb sg13_hv_pmos d2 g2 s2 s2}
    {xs sg13_lv_nmos d1 d1 0 0}
}
set low_first  {d1 1 g1 2.0 d2 0 g2 0.5 s2 3.6}
set high_first {d1 1 g1 3.5 d2 0 g2 1.0 s2 3.6}
set found [gate_stress::worst $pair $low_first]
check worst_b      {[dict get $found hv_gate] eq {3.1 xb gate-source}}
set found [gate_stress::worst $pair $high_first]
check worst_a      {[dict get $found hv_gate] eq {3.5 xa gate-source}}

# a source above the gate counts as much as a gate above the source
set found [gate_stress::worst {{xc sg13_hv_pmos d g s s} {xl sg13_lv_nmos d d 0 0}} {d 0 g 0.2 s 3.5}]
check worst_sign   {abs([lindex [dict get $found hv_gate] 0] - 3.3) < 1e-12}

# drain and source in either order, as an extraction lists them
set off_nmos {{xn sg13_hv_nmos hg cal nh 0} {xl sg13_lv_nmos d d 0 0}}
set off_swap {{xn sg13_hv_nmos nh cal hg 0} {xl sg13_lv_nmos d d 0 0}}
set levels   {hg 3.0 cal 0.0 nh 0.2 d 0}
foreach {name devices} [list source_nmos $off_nmos source_nmos_swap $off_swap] {
    lassign [dict get [gate_stress::worst $devices $levels] hv_gate] volts device which
    check $name {[near $volts 3.0 1e-12] && $which eq "gate-drain"}
}
set on_pmos  {{xp sg13_hv_pmos a g b vin} {xl sg13_lv_nmos d d 0 0}}
set on_swap  {{xp sg13_hv_pmos b g a vin} {xl sg13_lv_nmos d d 0 0}}
set levels   {a 2.0 g 3.0 b 3.6 vin 3.6 d 0}
foreach {name devices} [list source_pmos $on_pmos source_pmos_swap $on_swap] {
    lassign [dict get [gate_stress::worst $devices $levels] hv_gate] volts device which
    check $name {[near $volts 1.0 1e-12] && $which eq "gate-drain"}
}
set levels   {a 0.5 g 3.0 b 3.6 vin 3.6 d 0}
lassign [dict get [gate_stress::worst $on_swap $levels] hv_gate] volts device which
check source_pmos_gs {[near $volts 2.5 1e-12] && $which eq "gate-drain"}

#------------------------------------------------------------------------------
# gate to drain, as in an off switch whose drain sits at VIN
#------------------------------------------------------------------------------
set hold_off {{xnh1 sg13_hv_nmos hg cal_h nh 0} {xl sg13_lv_nmos d d 0 0}}
lassign [dict get [gate_stress::worst $hold_off {hg 3.6 cal_h 0 nh 0.05 d 0}] hv_gate] volts device which
check gd_nmos      {[near $volts 3.6 1e-12] && $device eq "xnh1" && $which eq "gate-drain"}
set park_pmos {{xp sg13_hv_pmos vin g x vin} {xl sg13_lv_nmos d d 0 0}}
lassign [dict get [gate_stress::worst $park_pmos {vin 3.6 g 3.4 x 0.1 d 0}] hv_gate] volts device which
check gd_pmos      {[near $volts 3.3 1e-12] && $which eq "gate-drain"}

# the worse of gate-source and gate-drain, in both orders
set two {{xg sg13_hv_nmos hi g1 0 0} {xd sg13_hv_nmos hi g2 0 0} {xl sg13_lv_nmos d d 0 0}}
set found [gate_stress::worst $two {hi 3.6 g1 0.2 g2 3.0 d 0}]
check gd_first     {[dict get $found hv_gate] eq {3.4 xg gate-drain}}
set found [gate_stress::worst $two {hi 3.6 g1 3.0 g2 0.1 d 0}]
check gd_second    {[dict get $found hv_gate] eq {3.5 xd gate-drain}}
set found [gate_stress::worst $two {hi 1.0 g1 3.2 g2 0.5 d 0}]
check gs_over_gd   {[dict get $found hv_gate] eq {3.2 xg gate-source}}

#------------------------------------------------------------------------------
# gate to body in accumulation only
#------------------------------------------------------------------------------
# NMOS whose body sits above its gate
set nacc {{xn sg13_hv_nmos d g s b} {xl sg13_lv_nmos z z 0 0}}
lassign [dict get [gate_stress::worst $nacc {d 1.0 g 0.2 s 1.0 b 3.6 z 0}] hv_gate] volts device which
check acc_nmos     {[near $volts 3.4 1e-12] && $which eq "gate-body"}

# PMOS whose gate sits above its body
set pacc {{xp sg13_hv_pmos d g s b} {xl sg13_lv_nmos z z 0 0}}
lassign [dict get [gate_stress::worst $pacc {d 2.0 g 3.6 s 2.0 b 0.1 z 0}] hv_gate] volts device which
check acc_pmos     {[near $volts 3.5 1e-12] && $which eq "gate-body"}

# depletion: a PMOS with its body on VIN and gate low, an NMOS with its
# body low and gate high; gate to body is not counted
lassign [dict get [gate_stress::worst $pacc {d 0.5 g 0.4 s 0.5 b 3.6 z 0}] hv_gate] volts device which
check dep_pmos     {[near $volts 0.1 1e-12] && $which ne "gate-body"}
lassign [dict get [gate_stress::worst $nacc {d 3.5 g 3.6 s 3.5 b 0 z 0}] hv_gate] volts device which
check dep_nmos     {[near $volts 0.1 1e-12] && $which ne "gate-body"}

# accumulation against gate-drain, in both orders
set mixed_hv {{xa sg13_hv_nmos d1 g1 s1 b1} {xb sg13_hv_pmos d2 g2 s2 b2} {xl sg13_lv_nmos z z 0 0}}
set found [gate_stress::worst $mixed_hv {d1 0.5 g1 0 s1 0.5 b1 3.4 d2 0 g2 3.6 s2 0.3 b2 3.6 z 0}]
check acc_before_gd {[dict get $found hv_gate] eq {3.6 xb gate-drain}}
set found [gate_stress::worst $mixed_hv {d1 0.5 g1 0 s1 0.5 b1 3.5 d2 0 g2 3.2 s2 0 b2 3.6 z 0}]
check acc_after_gd  {[dict get $found hv_gate] eq {3.5 xa gate-body}}

# lv devices by their largest terminal pair, drain to body here
set mixed [concat $pair {{xl sg13_lv_nmos n1 n2 0 0}}]
set found [gate_stress::worst $mixed {d1 1 g1 2.0 d2 0 g2 0.5 s2 3.6 n1 1.6 n2 0.3}]
check worst_lv     {[dict get $found lv_pair] eq {1.6 xl drain-source}}
set found [gate_stress::worst $mixed {d1 1.7 g1 2.0 d2 0 g2 0.5 s2 3.6 n1 1.6 n2 0.3}]
check worst_lv_b   {[dict get $found lv_pair] eq {1.7 xs gate-source}}
must_fail worst_no_lv    {gate_stress::worst [lrange $pair 0 1] $low_first}
must_fail worst_no_hv    {gate_stress::worst [lrange $pair 2 2] $low_first}
must_fail worst_no_node  {gate_stress::worst $mixed $low_first}
must_fail worst_model    {gate_stress::worst {{xq sg13_hv_nfet a b 0 0}} {a 1 b 1}}
must_fail worst_garbled  {gate_stress::worst $pair {d1 1 g1 high d2 0 g2 0.5 s2 3.6}}

#------------------------------------------------------------------------------
# worst device other than the pass device
#------------------------------------------------------------------------------
set core {
    {xcore.xpass.xm0 sg13_hv_pmos vout pg vin vin}
    {xcore.xsum.xmk0 sg13_hv_nmos pg vcasc nc nc}
    {xcore.xbias.xmp1 sg13_hv_pmos nb pb vin vin}
    {xcore.xlsen.xmi1 sg13_lv_nmos a1 en 0 0}
}
set others [gate_stress::without $core $gate_stress::pass_devices]
check without_count {[llength $others] == 3}
check without_pass  {[lsearch -glob $others xcore.xpass.*] < 0}
check without_order {[lindex $others 0 0] eq "xcore.xsum.xmk0"}
must_fail without_nothing {gate_stress::without [lrange $core 1 end] $gate_stress::pass_devices}

# the pass device worst, then another device worse than the pass device
set off_pass {vin 3.6 pg 3.6 vout 0.0 vcasc 0.2 nc 0.5 pb 3.3 nb 0.1 a1 0.4 en 1.2}
lassign [dict get [gate_stress::worst $core $off_pass] hv_gate] volts device
check pass_worst    {[near $volts 3.6 1e-12] && $device eq "xcore.xpass.xm0"}
lassign [dict get [gate_stress::worst $others $off_pass] hv_gate] volts device which
check other_worst   {[near $volts 3.4 1e-12] && $device eq "xcore.xsum.xmk0" && $which eq "gate-drain"}
set over_pass {vin 3.6 pg 3.5 vout 0.2 vcasc 0.5 nc 0.5 pb 3.5 nb 0.0 a1 0.4 en 1.2}
lassign [dict get [gate_stress::worst $core $over_pass] hv_gate] volts device
check other_over    {[near $volts 3.5 1e-12] && $device eq "xcore.xbias.xmp1"}
lassign [dict get [gate_stress::worst $others $over_pass] hv_gate] volts device
check other_same    {[near $volts 3.5 1e-12] && $device eq "xcore.xbias.xmp1"}

#------------------------------------------------------------------------------
# deck: controls of a state and the step limit of a repeated run
#------------------------------------------------------------------------------
array set ::env {SIGNOFF_CORNER tt SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice}
set text [gate_stress::deck cal {vaon 1 en 1 cal 1 eq 1 ssrel 0 load 24k}]
check deck_step    {[string first "tran 20n 30u 29.5u 100n uic" $text] >= 0}
check deck_cal     {[string first "vcal_s cal_s 0 pwl(0 0 3u 0 3.005u {vaon})" $text] >= 0}
check deck_ssrel   {[string first "vssrel_s ssrel_s 0 pwl(0 0 3u 0 3.005u 0)" $text] >= 0}
set text [gate_stress::deck vaon_off {vaon 0 en 0 cal 0 eq 0 ssrel 0 load 24k} 10n]
check deck_retry   {[string first "tran 20n 30u 29.5u 10n uic" $text] >= 0}
check deck_no_vaon {[string first "vvaon vaon 0 pwl(0 0 2u 0)" $text] >= 0}

#------------------------------------------------------------------------------
# raw file: good, truncated and missing
#------------------------------------------------------------------------------
set folder [file join [pwd] build test_gate_stress]
file mkdir $folder
set good [file join $folder good.raw]
set handle [open $good w]
puts $handle "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(x1.m)\tvoltage\nValues:\n 0\t1e-6\n\t3.0\n\t1.0\n\n 1\t2e-6\n\t3.3\n\t1.5\n"
close $handle
set last [netlist::raw_last $good]
check raw_last     {[dict get $last a] == 3.3 && [dict get $last x1.m] == 1.5}
set bad [file join $folder short.raw]
set handle [open $bad w]
puts $handle "Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nValues:\n 0\t1e-6\n\t3.0\n\t1.0\n\n 1\t2e-6\n\t3.3\n"
close $handle
must_fail raw_short   {netlist::raw_last $bad}
must_fail raw_missing {netlist::raw_last [file join $folder none.raw]}

summary
