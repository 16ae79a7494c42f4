#------------------------------------------------------------------------------
# gate_stress.tcl  worst device voltages in the lasting states
#------------------------------------------------------------------------------
set root [pwd]
source [file join $root benches lib netlist.tcl]
source [file join $root benches lib ngspice.tcl]

namespace eval gate_stress {
    # Control levels as fractions of VAON, and the load at VOUT. The logic
    # holds CAL and EQ high and TRIM at mid-scale while EN is low; without
    # VAON every logic output is low.
    variable states {
        en_low   {vaon 1 en 0 cal 1 eq 1 ssrel 0 load 24k}
        vaon_off {vaon 0 en 0 cal 0 eq 0 ssrel 0 load 24k}
        reg_50u  {vaon 1 en 1 cal 0 eq 0 ssrel 1 load 24k}
        reg_5m   {vaon 1 en 1 cal 0 eq 0 ssrel 1 load 240}
        cal      {vaon 1 en 1 cal 1 eq 1 ssrel 0 load 24k}
    }

    # The specification's lasting states. VAON absent with VIN up is
    # printed on its own. The search holds CAL high for about 10 us a
    # power-up, so its state is printed for information only.
    variable lasting {en_low reg_50u reg_5m}

    # settled state read over the last half microsecond
    variable stop_us 30

    # The pass device holds all of VIN from gate to drain whenever it is
    # off with VOUT discharged, so each state also prints the worst of
    # the other devices.
    variable pass_devices xcore.xpass.*
}

# Stress of one device and the terminal pair that sets it. An hv device
# counts gate to source and gate to drain, and gate to body only in
# accumulation (NMOS body above its gate, PMOS gate above its body); in
# depletion or inversion the channel and its depletion layer take part
# of the gate-body voltage. An lv device counts its largest terminal
# pair. An extracted netlist lists a symmetric device's drain and source
# in either order, so the source is the lower of the two for an NMOS and
# the higher for a PMOS, as in the silicon.
proc gate_stress::device_stress {model vd vg vs vb} {
    switch -glob -- $model {
        sg13_*_nmos {
            set source       [expr {min($vd, $vs)}]
            set drain        [expr {max($vd, $vs)}]
            set accumulation [expr {$vb - $vg}]
        }
        sg13_*_pmos {
            set source       [expr {max($vd, $vs)}]
            set drain        [expr {min($vd, $vs)}]
            set accumulation [expr {$vg - $vb}]
        }
        default { error "unknown device model $model" }
    }
    set pairs [list gate-source [expr {abs($vg - $source)}] \
                    gate-drain  [expr {abs($vg - $drain)}]]
    if {[string match sg13_lv_* $model]} {
        lappend pairs gate-body    [expr {abs($vg - $vb)}] \
                      drain-source [expr {abs($drain - $source)}] \
                      drain-body   [expr {abs($drain - $vb)}] \
                      source-body  [expr {abs($source - $vb)}]
    } elseif {$accumulation > 0} {
        lappend pairs gate-body $accumulation
    }

    set worst {-1 none}
    foreach {pair volts} $pairs {
        if {$volts > [lindex $worst 0]} {
            set worst [list $volts $pair]
        }
    }
    return $worst
}

# Worst stress of each device class at one set of node voltages.
# Returns a dict of class -> {volts device pair}.
proc gate_stress::worst {devices voltages} {
    set worst [dict create hv_gate {-1 none none} lv_pair {-1 none none}]
    foreach device $devices {
        lassign $device path model drain gate source body
        set volts {}
        foreach node [list $drain $gate $source $body] {
            if {$node eq "0"} {
                lappend volts 0.0
            } elseif {[dict exists $voltages $node]} {
                lappend volts [dict get $voltages $node]
            } else {
                error "no voltage for node $node of $path"
            }
        }
        switch -glob -- $model {
            sg13_hv_* { set class hv_gate }
            sg13_lv_* { set class lv_pair }
            default   { error "$path: unknown device model $model" }
        }
        lassign [device_stress $model {*}$volts] stress pair
        if {$stress > [lindex [dict get $worst $class] 0]} {
            dict set worst $class [list $stress $path $pair]
        }
    }
    foreach class {hv_gate lv_pair} {
        if {[lindex [dict get $worst $class] 0] < 0} {
            error "no $class device was found"
        }
    }
    return $worst
}

# Devices whose path does not match pattern. A pattern that matches
# nothing is an error, so a renamed instance cannot leave the list whole.
proc gate_stress::without {devices pattern} {
    set kept {}
    foreach device $devices {
        if {![string match $pattern [lindex $device 0]]} {
            lappend kept $device
        }
    }
    if {[llength $kept] == [llength $devices]} {
        error "no device matches $pattern"
    }
    return $kept
}

# Deck of one state: a power-up from zero with static controls, run until
# every block has settled, saving the last half microsecond. 10 fF from
# every node to ground, as in the system bench, because the VAON-absent
# power-up stalled on vref without it at tt_3v3_27C and 3.6 V.
proc gate_stress::deck {name levels {max_step 100n}} {
    variable stop_us
    set vaon [expr {[dict get $levels vaon] ? "{vaon}" : "0"}]
    set lines [list "gate_stress $name at $::env(SIGNOFF_CORNER)" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $::root analog ldo_core.sp]" \
        "vvin  vin  0 pwl(0 0 2u {vdd})" \
        "vvaon vaon 0 pwl(0 0 2u $vaon)" \
        "vvref vref_src 0 0.6" \
        "rvref vref_src vref 10k" \
        "cvref vref 0 1p"]
    foreach {control port} {en en cal cal eq eq ssrel ssrel} {
        set level [expr {[dict get $levels $control] ? $vaon : "0"}]
        lappend lines "v${control}_s ${control}_s 0 pwl(0 0 3u 0 3.005u $level)" \
            "r$control ${control}_s $port 1k" "c$control $port 0 1p"
    }
    lappend lines "vt4_s t4_s 0 pwl(0 0 3u 0 3.005u $vaon)" "rt4 t4_s trim4 1k"
    foreach bit {3 2 1 0} {
        lappend lines "rt$bit trim$bit 0 1k"
    }
    lappend lines "rstrobe strobe 0 1k" \
        "xcore vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0" \
        "+ cmp bias_ok pg pg vfb vfb ldo_core" \
        "xcload vout 0 cap_cmim w=816u l=816u" \
        "rload vout 0 [dict get $levels load]" \
        ".option cshunt=1e-14" \
        ".control" \
        "set filetype=ascii" \
        "tran 20n ${stop_us}u [expr {$stop_us - 0.5}]u $max_step uic" \
        "write $name.raw" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Flattened MOS devices of ldo_core as the decks instantiate it.
proc gate_stress::core_devices {} {
    set text ""
    foreach file [list $::env(SIGNOFF_NETLIST) [file join $::root analog ldo_core.sp]] {
        set handle [open $file]
        append text [read $handle] \n
        close $handle
    }
    set nodes {vin vaon 0 vref vout en cal eq strobe ssrel trim4 trim3 trim2 trim1 trim0
               cmp bias_ok pg pg vfb vfb}
    return [netlist::devices [netlist::parse $text] ldo_core xcore $nodes]
}

proc gate_stress::main {} {
    variable states
    variable lasting
    variable pass_devices
    ngspice::require_env gate_stress {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT}
    set dir $::env(SIGNOFF_DIR)
    ngspice::init $dir
    set devices [core_devices]
    set others [without $devices $pass_devices]

    set overall [dict create hv_gate {-1 none none none} lv_pair {-1 none none none}]
    set retries 0
    foreach {name levels} $states {
        # The comparator's latch regenerating on a half-powered supply
        # collapsed the step of the VAON-absent power-up at tt_3v3_27C.
        # Such a run is repeated once with the step held at 10 ns, and
        # counted.
        foreach max_step {100n 10n} {
            set handle [open [file join $dir $name.sp] w]
            puts $handle [deck $name $levels $max_step]
            close $handle
            if {![catch {ngspice::run $dir $name.sp $name.log} message]} break
            set log [file join $dir $name.log]
            if {$max_step eq "10n" || ![ngspice::step_collapsed $log]} {
                error $message
            }
            file rename -force $log [file join $dir $name.first.log]
            incr retries
        }
        set voltages [netlist::raw_last [file join $dir $name.raw]]
        set found [worst $devices $voltages]
        foreach class {hv_gate lv_pair} {
            lassign [dict get $found $class] volts device pair
            puts "worst $class in $name: $device, $pair"
            puts "${class}_${name}_v = [format %.4f $volts]"
            if {$name in $lasting && $volts > [lindex [dict get $overall $class] 0]} {
                dict set overall $class [list $volts $device $pair $name]
            }
        }
        lassign [dict get [worst $others $voltages] hv_gate] volts device pair
        puts "worst hv_gate other than the pass device in $name: $device, $pair"
        puts "hv_gate_${name}_other_v = [format %.4f $volts]"
    }
    foreach class {hv_gate lv_pair} {
        lassign [dict get $overall $class] volts device pair state
        puts "worst $class in a lasting state: $device, $pair, in $state"
        puts "${class}_max_v = [format %.4f $volts]"
    }
    puts "step_retries = $retries"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "gate_stress.tcl"} {
    if {[catch gate_stress::main message]} {
        puts stderr "gate_stress: $message"
        exit 1
    }
}
