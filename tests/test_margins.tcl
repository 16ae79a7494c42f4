#------------------------------------------------------------------------------
# test_margins.tcl  known-answer tests of the loop margins
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]
source [file join $root tests lib check.tcl]

set pi [expr {acos(-1.0)}]

#------------------------------------------------------------------------------
# Analytic networks
#------------------------------------------------------------------------------
# A network is a list of factors: {gain A}, {pole f}, {zero f} and
# {peak fn zeta_zero zeta_pole}, the last a pair of complex zeros over a
# pair of complex poles at fn. Each factor's phase is continuous in f, so
# their sum is the true unwrapped phase.
proc magnitude_phase {network f} {
    set db 0.0
    set phase 0.0
    foreach factor $network {
        lassign $factor kind a b c
        switch $kind {
            gain {
                set db [expr {$db + 20.0 * log10($a)}]
            }
            pole - zero {
                set sign [expr {$kind eq "zero" ? 1 : -1}]
                set db [expr {$db + $sign * 10.0 * log10(1.0 + ($f / $a) ** 2)}]
                set phase [expr {$phase + $sign * atan($f / $a)}]
            }
            peak {
                set u [expr {$f / $a}]
                foreach zeta [list $b $c] sign {1 -1} {
                    set re [expr {1.0 - $u * $u}]
                    set im [expr {2.0 * $zeta * $u}]
                    set db [expr {$db + $sign * 20.0 * log10(hypot($re, $im))}]
                    set phase [expr {$phase + $sign * atan2($im, $re)}]
                }
            }
        }
    }
    return [list $db [expr {$phase * 180.0 / $::pi}]]
}

# Roots of the named part minus level over 10 Hz to 1 GHz, found on a
# fine grid and bisected to the last bit
proc exact_roots {network part level} {
    set index [expr {$part eq "db" ? 0 : 1}]
    set roots {}
    set previous_f 10.0
    set previous [expr {[lindex [magnitude_phase $network 10.0] $index] - $level}]
    for {set k 1} {$k <= 16000} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 2000.0)}]
        set value [expr {[lindex [magnitude_phase $network $f] $index] - $level}]
        if {($previous < 0) != ($value < 0)} {
            set low $previous_f
            set high $f
            for {set i 0} {$i < 200} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                set at [expr {[lindex [magnitude_phase $network $middle] $index] - $level}]
                if {($at < 0) == ($previous < 0)} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend roots [expr {sqrt($low * $high)}]
        }
        set previous_f $f
        set previous $value
    }
    return $roots
}

# Exact crossings {f phase_margin} and negative real axis points {f gm}
proc exact_crossings {network} {
    set result {}
    foreach f [exact_roots $network db 0.0] {
        set phase [lindex [magnitude_phase $network $f] 1]
        lappend result [list $f [expr {180.0 - abs($phase)}]]
    }
    return $result
}

proc exact_axis {network} {
    set result {}
    foreach level {-180.0 -540.0 180.0} {
        foreach f [exact_roots $network phase $level] {
            lappend result [list $f [expr {-[lindex [magnitude_phase $network $f] 0]}]]
        }
    }
    return [lsort -real -index 0 $result]
}

# A wrdata file as loop.sp writes it, 40 points a decade from 10 Hz to 1 GHz
proc write_network {path network {name t}} {
    set handle [open $path w]
    puts $handle " frequency $name $name"
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 40.0)}]
        lassign [magnitude_phase $network $f] db phase
        set modulus [expr {10 ** ($db / 20.0)}]
        set angle [expr {$phase * $::pi / 180.0}]
        puts $handle [format " %.8e %.8e %.8e" $f \
            [expr {$modulus * cos($angle)}] [expr {$modulus * sin($angle)}]]
    }
    close $handle
}

set folder [file join [pwd] build test_margins]
file delete -force $folder
file mkdir $folder

proc measured {network prefix} {
    set path [file join $::folder $prefix.dat]
    write_network $path $network
    return [margins::figures [margins::response [margins::read $path]] $prefix]
}

# Every crossing's frequency and margin, the least margin and the gain
# margin against the exact values
proc check_network {name network} {
    set figures [measured $network $name]
    set exact [exact_crossings $network]
    check ${name}_count {[dict get $figures ${name}_crossings] == [llength $exact]}
    set number 0
    foreach crossing $exact {
        incr number
        lassign $crossing f margin
        check ${name}_f_$number {[near [dict get $figures ${name}_crossing_${number}_hz] $f [expr {0.005 * $f}]]}
        check ${name}_pm_$number {[near [dict get $figures ${name}_pm_${number}_deg] $margin 0.3]}
    }
    set least [lindex [lsort -real -index 1 $exact] 0 1]
    check ${name}_pm {[near [dict get $figures ${name}_pm_deg] $least 0.3]}

    set axis [exact_axis $network]
    check ${name}_axis_count {[dict get $figures ${name}_axis_crossings] == [llength $axis]}
    if {[llength $axis]} {
        lassign [lindex [lsort -real -index 1 $axis] 0] f gm
        check ${name}_gm    {[near [dict get $figures ${name}_gm_db] $gm 0.1]}
        check ${name}_gm_at {[near [dict get $figures ${name}_gm_at_hz] $f [expr {0.005 * $f}]]}
    } else {
        check ${name}_no_gm {![dict exists $figures ${name}_gm_db]}
    }
    return $exact
}

#------------------------------------------------------------------------------
# One crossing
#------------------------------------------------------------------------------
# Two poles: |T| = 1 solves a quadratic in f^2, so the answer is closed.
set two_pole {{gain 1000} {pole 1e3} {pole 1e6}}
set x [expr {(-(1e-6 + 1e-12) + sqrt((1e-6 + 1e-12) ** 2 - 4e-18 * (1 - 1e6))) / 2e-18}]
set f_two [expr {sqrt($x)}]
set pm_two [expr {180.0 - (atan($f_two / 1e3) + atan($f_two / 1e6)) * 180.0 / $pi}]
set exact [check_network two_pole $two_pole]
check two_pole_closed_f  {[near [lindex $exact 0 0] $f_two [expr {1e-9 * $f_two}]]}
check two_pole_closed_pm {[near [lindex $exact 0 1] $pm_two 1e-6]}
check two_pole_value     {[near $pm_two 51.9 0.01]}

# Three equal poles at 1 MHz and a gain of 2: the phase reaches -180
# degrees at sqrt(3) MHz, where |T| is 2/8, so the gain margin is 12.04 dB.
set three_pole {{gain 2} {pole 1e6} {pole 1e6} {pole 1e6}}
check_network three_pole $three_pole
set figures [measured $three_pole three_pole]
check three_pole_gm_closed {[near [dict get $figures three_pole_gm_db] [expr {20 * log10(4.0)}] 0.05]}
check three_pole_gm_at     {[near [dict get $figures three_pole_gm_at_hz] [expr {sqrt(3) * 1e6}] 5e3]}
set u [expr {sqrt(2 ** (2.0 / 3) - 1)}]
check three_pole_pm_closed {[near [dict get $figures three_pole_pm_deg] [expr {180 - 3 * atan($u) * 180 / $pi}] 0.3]}

#------------------------------------------------------------------------------
# Three crossings
#------------------------------------------------------------------------------
# A resonant peak at 5 MHz lifts |T| above 1 again: the worst crossing
# is the last, falling through the peak's lag.
set peak {{gain 1000} {pole 1e3} {pole 3e7} {peak 5e6 1.0 0.15}}
set exact [check_network peak $peak]
check peak_three      {[llength $exact] == 3}
check peak_worst_last {[lindex $exact end 1] < [lindex $exact 0 1] - 20 && [lindex $exact end 1] < [lindex $exact 1 1] - 20}

# Three zeros at 1.5 MHz lift |T| again after a crossing close to the
# second pole, so the worst crossing is the first.
set shelf {{gain 1000} {pole 1e3} {pole 2e5} {zero 1.5e6} {zero 1.5e6} {zero 1.5e6}
           {pole 5e7} {pole 5e7}}
set exact [check_network shelf $shelf]
check shelf_three       {[llength $exact] == 3}
check shelf_worst_first {[lindex $exact 0 1] < [lindex $exact 1 1] - 20 && [lindex $exact 0 1] < [lindex $exact 2 1] - 20}

# A sharper peak with two negative real axis points, the nearer to -1
# first; the peak's lag takes the phase past -180 degrees, where the last
# crossing's margin must come out below zero.
set unstable {{gain 1000} {pole 1e3} {pole 1e7} {peak 5e6 1.0 0.05}}
set exact [check_network unstable $unstable]
check unstable_negative {[lindex $exact end 1] < 0}
check unstable_read     {[dict get [measured $unstable unstable] unstable_pm_deg] < 0}
set exact [check_network gm_two {{gain 1000} {pole 1e3} {pole 1e7} {peak 5e6 1.0 0.1}}]
check gm_two_axis {[llength [exact_axis {{gain 1000} {pole 1e3} {pole 1e7} {peak 5e6 1.0 0.1}}]] == 2}

#------------------------------------------------------------------------------
# Least, unequal values in both orders
#------------------------------------------------------------------------------
check least_first {[margins::least {{1e6 40.0} {5e6 70.0} {9e6 90.0}} 1] eq {1e6 40.0}}
check least_last  {[margins::least {{1e6 90.0} {5e6 70.0} {9e6 40.0}} 1] eq {9e6 40.0}}
check least_sign  {[margins::least {{1e6 3.0} {5e6 -5.0}} 1] eq {5e6 -5.0}}
must_fail least_empty {margins::least {} 1}

#------------------------------------------------------------------------------
# Unwrapping
#------------------------------------------------------------------------------
check unwrap_down  {[margins::unwrap {-170.0 170.0 150.0}] eq {-170.0 -190.0 -210.0}}
check unwrap_up    {[margins::unwrap {170.0 -170.0}] eq {170.0 190.0}}
check unwrap_twice {[lindex [margins::unwrap {0.0 -120.0 120.0 0.0 -120.0 120.0}] end] == -600.0}

#------------------------------------------------------------------------------
# Refused data
#------------------------------------------------------------------------------
# No 0 dB crossing: |T| above 1 over the whole sweep, and below 1
must_fail no_crossing_high {measured {{gain 1e9} {pole 1e3}} high}
must_fail no_crossing_low  {measured {{gain 0.5} {pole 1e3}} low}

# A loop whose lowest point has a negative real part cannot be anchored.
must_fail anchor {measured {{gain 100} {pole 1} {pole 1} {pole 2}} anchor}

proc write_text {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set good " frequency t t\n 1e1 2.0 -0.1\n 1e2 1.0 -1.0\n 1e3 0.1 -0.5\n"
check read_good {[dict get [margins::read [write_text good.dat $good]] imaginary] eq {-0.1 -1.0 -0.5}}
must_fail read_missing    {margins::read [file join $folder none.dat]}
must_fail read_empty      {margins::read [write_text empty.dat ""]}
must_fail read_header     {margins::read [write_text header.dat " time t t\n 1e1 2.0 -0.1\n 1e2 1.0 -1.0\n"]}
must_fail read_real_only  {margins::read [write_text real.dat " frequency t\n 1e1 2.0\n 1e2 1.0\n"]}
must_fail read_short_row  {margins::read [write_text short.dat " frequency t t\n 1e1 2.0 -0.1\n 1e2 1.0\n"]}
must_fail read_text       {margins::read [write_text text.dat " frequency t t\n 1e1 2.0 -0.1\n 1e2 x -1.0\n"]}
must_fail read_nan        {margins::read [write_text nan.dat " frequency t t\n 1e1 2.0 -0.1\n 1e2 nan -1.0\n"]}
must_fail read_inf        {margins::read [write_text inf.dat " frequency t t\n 1e1 2.0 -0.1\n 1e2 1e400 -1.0\n"]}
must_fail read_order      {margins::read [write_text order.dat " frequency t t\n 1e2 2.0 -0.1\n 1e1 1.0 -1.0\n"]}
must_fail read_one_row    {margins::read [write_text one.dat " frequency t t\n 1e1 2.0 -0.1\n"]}
must_fail read_cut        {margins::read [write_text cut.dat [string range $good 0 end-8]]}

#------------------------------------------------------------------------------
# Bench figures of one load
#------------------------------------------------------------------------------
# pm_LOAD_deg and gm_LOAD_db come from the PG break, the vfb_ figures
# from the VFB break.
set load_dir [file join $folder load]
file mkdir $load_dir
write_network [file join $load_dir loop_pg_50u.dat]  $three_pole
write_network [file join $load_dir loop_vfb_50u.dat] $two_pole
set figures [loop::load_figures $load_dir 50u]
set three_exact [lindex [exact_crossings $three_pole] 0 1]
check load_pm        {[near [dict get $figures pm_50u_deg] $three_exact 0.3]}
check load_gm        {[near [dict get $figures gm_50u_db] [expr {20 * log10(4.0)}] 0.05]}
check load_vfb_pm    {[near [dict get $figures vfb_50u_pm_deg] $pm_two 0.3]}
check load_vfb_no_gm {![dict exists $figures vfb_50u_gm_db] && [dict get $figures vfb_50u_axis_crossings] == 0}
check load_count     {[dict get $figures pg_50u_crossings] == 1}
check load_renamed   {![dict exists $figures pg_50u_pm_deg] && ![dict exists $figures pg_50u_gm_db]}
must_fail load_other {loop::load_figures $load_dir 5m}
must_fail run_no_load {loop::run $root {}}
write_text load/loop_vfb_50u.dat " frequency t t\n 1e1 2.0 -0.1\n garbled\n"
must_fail load_garbled {loop::load_figures $load_dir 50u}

file delete -force $folder
summary
