#------------------------------------------------------------------------------
# test_power_up.tcl  tests of the powered-up start of the small-signal benches
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches from_power_up.tcl]
source [file join $root tests lib check.tcl]

set deck [join {
    "* title"
    ".param power_up=0"
    "xcore vin vout 0 ldo_core"
    "iload vout 0 5m"
    ".control"
    "op"
    ".endc"
    ".end"} \n]

#------------------------------------------------------------------------------
# Deck text
#------------------------------------------------------------------------------
lassign [power_up::split_deck $deck] circuit control
check split_circuit   {[string match "*iload vout 0 5m" $circuit]}
check split_control   {$control eq ".control\nop\n.endc"}
must_fail split_none  {power_up::split_deck "* title\niload vout 0 5m\n.end"}

set settle [power_up::settle_circuit $circuit 50u]
check settle_power    {[regexp -line {^\.param power_up=1$} $settle]}
check settle_no_zero  {![regexp {power_up=0} $settle]}
check settle_ramp     {[regexp -line {^iload vout 0 pwl\(0 0 20u 0 21u 50u\)$} $settle]}
check run_load        {[regexp -line {^iload vout 0 dc 5m$} [power_up::run_circuit $circuit 5m]]}
check run_keeps_param {[regexp -line {^\.param power_up=0$} [power_up::run_circuit $circuit 5m]]}

must_fail load_twice  {power_up::run_circuit "$circuit\niload vout 0 1m" 5m}
must_fail load_none   {power_up::run_circuit ".param power_up=0" 5m}
must_fail param_none  {power_up::settle_circuit "iload vout 0 5m" 5m}
must_fail load_volts  {power_up::run_circuit $circuit 5V}
must_fail load_empty  {power_up::run_circuit $circuit {}}

#------------------------------------------------------------------------------
# Guesses
#------------------------------------------------------------------------------
set log "guess vout = 1.2\nguess xcore.pg = 2.5e+00\nguess xcore.ss = 1.6\nchatter = words"
set guess [power_up::guesses $log {vout xcore.pg xcore.ss}]
check guess_vout      {[dict get $guess vout] == 1.2}
check guess_pg        {[dict get $guess xcore.pg] == 2.5}
check guess_ss_none   {![dict exists $guess xcore.ss]}
check guess_count     {[dict size $guess] == 2}
must_fail guess_miss  {power_up::guesses $log {vout xcore.pg xcore.eo}}
must_fail guess_twice {power_up::guesses "$log\nguess vout = 1.1" {vout}}
must_fail guess_nan   {power_up::guesses "guess vout = nan" {vout}}
must_fail guess_text  {power_up::guesses "guess vout = high" {vout}}

set presets [netlist::nodeset_nets [file join $root benches include nodeset.inc]]
check preset_cmp      {"xcore.xcmp.vdd" in $presets}
check preset_only_cmp {[llength [lsearch -all -not -glob $presets xcore.xcmp.*]] == 0}
must_fail preset_missing {netlist::nodeset_nets [file join $root benches include none.inc]}

#------------------------------------------------------------------------------
# Operating points
#------------------------------------------------------------------------------
set clean "Note: No compatibility mode selected!\npsr_1meg_db = 41.2"
set one   "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
set two   "$one\nNote: Starting source stepping\nNote: source stepping completed"
check steps_none      {[power_up::steppings $clean] == 0}
check steps_one       {[power_up::steppings "$clean\n$one"] == 1}
check steps_two       {[power_up::steppings $two] == 2}
must_fail steps_tran  {power_up::steppings "$one\nNote: Transient op started"}
must_fail steps_limit {power_up::steppings "Warning: iteration limit reached"}

set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] power_up_test_[pid]]
file mkdir $dir
set collapsed [file join $dir collapsed.log]
set other     [file join $dir other.log]
set handle [open $collapsed w]
puts $handle "doAnalyses: TRAN:  Timestep too small; time = 8.5e-07, timestep = 1.25e-20"
close $handle
set handle [open $other w]
puts $handle "Error: unknown subckt: ldo_core"
close $handle
check collapsed_yes   {[ngspice::step_collapsed $collapsed]}
check collapsed_no    {![ngspice::step_collapsed $other]}
must_fail collapsed_missing {ngspice::step_collapsed [file join $dir none.log]}
file delete -force $dir

summary
