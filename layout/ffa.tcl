#------------------------------------------------------------------------------
# ffa.tcl  layout of the feedforward transconductor
#------------------------------------------------------------------------------
source ../../layout/draw.tcl

drawing::start ffa

#------------------------------------------------------------------------------
# NMOS row: bias diode around the transconductor
#------------------------------------------------------------------------------
# Eight 2 um fingers of the diode sit symmetrically about the single finger
# of the transconductor, so their 1:8 ratio holds across gradients.
set pitch 3.6
set row {dummy diode diode diode diode gm diode diode diode diode dummy}
set drain  {dummy vss diode bias gm nf}
set gate   {dummy vss diode bias gm ng}
set top    {vss 2.5 bias 3.5 nf 4.5 ng 5.5}
set bottom {vss -2.7 bias -3.7 ng -4.7 cal_h -5.7}

set x 0
foreach role $row {
    drawing::mos sg13_hv_nmos n$x [expr {$x * $pitch}] 0 2 2
    set xd [expr {$x * $pitch - 1.19}]
    set xs [expr {$x * $pitch + 1.19}]
    drawing::riser $xd 0.9 [dict get $top [dict get $drain $role]]
    drawing::riser $xs 0.9 [dict get $top vss]
    drawing::gate_drop [expr {$x * $pitch}] -1.22 [dict get $bottom [dict get $gate $role]]
    incr x
}

# gate settling switch, drain on ng and source on bias
set xw 40.0
drawing::mos sg13_hv_nmos nsw $xw 0 1 0.6
drawing::riser [expr {$xw - 0.49}] 0.4 [dict get $top ng]
drawing::riser [expr {$xw + 0.49}] 0.4 [dict get $top bias]
drawing::gate_drop $xw -0.72 [dict get $bottom cal_h]

drawing::ptap_ring -3.0 -2.1 42.2 2.0
drawing::ring_to_bus -3.0 2.0 [dict get $top vss]

#------------------------------------------------------------------------------
# PMOS mirror, ABBA with dummies
#------------------------------------------------------------------------------
set yp 12.0
set row {dummy diode out out diode dummy}
set drain {dummy vin diode nf out iff}
set gate  {dummy vin diode nf out nf}
set ptop    {vin 15.3 nf 16.3 iff 17.3}
set pbottom {vin 8.4 nf 7.4}

set x 0
foreach role $row {
    drawing::mos sg13_hv_pmos p$x [expr {$x * $pitch}] $yp 2 2
    set xd [expr {$x * $pitch - 1.19}]
    set xs [expr {$x * $pitch + 1.19}]
    drawing::riser $xd [expr {$yp + 0.9}] [dict get $ptop [dict get $drain $role]]
    drawing::riser $xs [expr {$yp + 0.9}] [dict get $ptop vin]
    drawing::gate_drop [expr {$x * $pitch}] [expr {$yp - 1.22}] \
        [dict get $pbottom [dict get $gate $role]]
    incr x
}

drawing::ntap_ring -3.0 9.7 21.0 14.4
drawing::ring_to_bus -3.0 14.4 [dict get $ptop vin]

#------------------------------------------------------------------------------
# Buses and the ties between rows
#------------------------------------------------------------------------------
foreach {net y} $top     { drawing::bus $y -7.5 42.0 }
foreach {net y} $bottom  { drawing::bus $y -7.5 42.0 }
foreach {net y} $ptop    { drawing::bus $y -9.5 22.0 }
foreach {net y} $pbottom { drawing::bus $y -9.5 22.0 }

# one vertical per net left of the rows
drawing::tie -4.5 [dict get $top nf] [dict get $pbottom nf] [dict get $ptop nf]
drawing::tie -5.5 [dict get $top bias] [dict get $bottom bias]
drawing::tie -6.5 [dict get $top vss] [dict get $bottom vss]
drawing::tie -7.5 [dict get $top ng] [dict get $bottom ng]
drawing::tie -9.5 [dict get $ptop vin] [dict get $pbottom vin]

#------------------------------------------------------------------------------
# Gate bias resistor, 5 MOhm
#------------------------------------------------------------------------------
# Eighty bars of 120.25 um in series make the schematic's ten 962 um
# segments. They sit in an n-well ring on VIN, as the schematic's bodies do.
set bars 80
set length 120.25
set rx 37.0
set ry 86.0
drawing::resistor_chain xrg $rx $ry $bars $length
set head [expr {$length / 2 + 0.24}]
set first [expr {$rx - ($bars - 1) * 0.49}]
set last  [expr {$rx + ($bars - 1) * 0.49}]
drawing::head_up $first [expr {$ry + $head}] [expr {$ry + $head + 2.5}] -5.5 [dict get $top bias]
drawing::head_up $last  [expr {$ry + $head}] [expr {$ry + $head + 3.5}] -7.5 [dict get $top ng]

# ring's lower edge across on Metal1 to VIN's vertical
set ring_x [expr {$rx - ($bars - 1) * 0.49 - 1.115}]
set ring_y [expr {$ry - $length / 2 - 1.035}]
drawing::rect metal1 -9.7 [expr {$ring_y - 0.2}] $ring_x [expr {$ring_y + 0.2}]
drawing::via via1 -9.5 $ring_y
drawing::tie -9.5 [dict get $pbottom vin] $ring_y

#------------------------------------------------------------------------------
# Coupling capacitor, nine units of 27.3 um
#------------------------------------------------------------------------------
drawing::mim_array xcc 125.0 37.0 3 3 27.3 [dict get $top ng] [dict get $ptop vin] 42.0 22.0

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
drawing::port vss   -6.5 [dict get $bottom vss]
drawing::port bias  -5.5 [dict get $bottom bias]
drawing::port cal_h 41.5 [dict get $bottom cal_h]
drawing::port vin   -9.0 [dict get $ptop vin]
drawing::port iff   21.5 [dict get $ptop iff]

drawing::finish ffa
