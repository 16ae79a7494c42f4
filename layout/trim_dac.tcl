#------------------------------------------------------------------------------
# trim_dac.tcl  trim DAC layout from the kit's generators
#------------------------------------------------------------------------------
# Start from an empty cell: load would read the last run's trim_dac.mag.
file delete -force trim_dac.mag
units microns
snap internal
load trim_dac

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# device centred at (x, y), optionally rotated
proc place {device name x y args} {
    set rotation 0
    if {[dict exists $args rotate]} {
        set rotation [dict get $args rotate]
        dict unset args rotate
    }
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$rotation != 0} { rotate $rotation }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}] [expr {$y1 + $y - ($y1 + $y2) / 2.0}]
    select clear
}

# cut with square pads of both metals around it
proc via {level x y {pad 0.39}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# unit array: 10 x 10 places, the outer ring dummies
set array_x      4.0
set array_y      17.0
set column_pitch 19.0
set row_pitch    2.0

# buses under the array, one per net, in track order
set bus_nets {nd dh d0 d1 d2 d3 d4}
set bus_y0   14.6
set bus_step 0.7

# switches and inverters, one slice a bit
set slice_x0    204.0
set slice_pitch 8.0
set switch_y    21.0
set fold_a_y    19.0
set fold_b_y    18.2
set vaon_y      29.15
set pin_top     37.0

proc unit_x {column} { return [expr {$::array_x + $column * $::column_pitch + 6.84}] }
proc unit_y {row}    { return [expr {$::array_y + $row * $::row_pitch + 0.62}] }
proc bus_y {net}     { return [expr {$::bus_y0 - [lsearch $::bus_nets $net] * $::bus_step}] }
proc track_x {column net} {
    return [expr {[unit_x $column] + 7.6 + [lsearch $::bus_nets $net] * 0.5}]
}

#------------------------------------------------------------------------------
# Unit array
#------------------------------------------------------------------------------
# Each bit's units sit point-symmetric about the centre (bit 0 pairs with
# the half-code unit). Rows from the top, d the reference diode, x a dummy.
set unit_map {
    2d4d3d4x
    d4d3d4d1
    2d4d3d4d
    d4d3h4dd
    dd403d4d
    d4d3d4d2
    1d4d3d4d
    x4d3d4d2
}
set net_of {0 d0 1 d1 2 d2 3 d3 4 d4 h dh d nd}

for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 10} {incr row} {
        set x [unit_x $column]
        set y [unit_y $row]
        set code x
        if {$column >= 1 && $column <= 8 && $row >= 1 && $row <= 8} {
            set code [string index [lindex $unit_map [expr {8 - $row}]] [expr {$column - 1}]]
        }
        place sg13_hv_nmos u_${column}_$row $x $y w 0.5 l 13 nf 1 m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0

        # source to the column's strap
        rect metal1 [expr {$x - 7.6}] [expr {$y - 0.15}] [expr {$x - 6.54}] [expr {$y + 0.15}]

        if {$code eq "x"} {
            # dummy: gate and drain on the source
            rect metal1 [expr {$x - 6.84}] [expr {$y - 0.575}] [expr {$x - 6.34}] [expr {$y + 0.575}]
            rect metal1 [expr {$x + 6.34}] [expr {$y - 0.575}] [expr {$x + 6.84}] [expr {$y + 0.575}]
        } else {
            set net [dict get $net_of $code]
            set tx [track_x $column $net]
            rect metal1 [expr {$x + 6.54}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
            rect via1 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
        }
    }

    # source strap
    set x [unit_x $column]
    vwire metal1 [expr {$x - 7.75}] [expr {$array_y - 0.9}] [expr {[unit_y 9] + 1.52}] 0.3

    if {$column >= 1 && $column <= 8} {
        # gate bar over the column's units, short of its dummies
        set rows {}
        for {set row 1} {$row <= 8} {incr row} {
            if {[string index [lindex $unit_map [expr {8 - $row}]] [expr {$column - 1}]] ne "x"} {
                lappend rows $row
            }
        }
        vwire metal1 $x [expr {[unit_y [lindex $rows 0]] - 0.575}] [expr {[unit_y [lindex $rows end]] + 0.575}] 0.3

        # tied to the diode's track between rows 4 and 5
        set link_y [expr {[unit_y 4] + 1.0}]
        set tx [track_x $column nd]
        rect metal1 [expr {$x - 0.15}] [expr {$link_y - 0.13}] [expr {$tx + 0.15}] [expr {$link_y + 0.13}]
        rect via1 [expr {$tx - 0.1}] [expr {$link_y - 0.1}] [expr {$tx + 0.1}] [expr {$link_y + 0.1}]

        # tracks down to the buses
        foreach net $bus_nets {
            set tx [track_x $column $net]
            vwire metal2 $tx [expr {[bus_y $net] - 0.15}] [expr {[unit_y 8] + 0.2}] 0.24
            rect via2 [expr {$tx - 0.1}] [expr {[bus_y $net] - 0.1}] [expr {$tx + 0.1}] [expr {[bus_y $net] + 0.1}]
        }
    }
}

# substrate rails above and below the array
set rail_x1 [expr {[unit_x 0] - 8.2}]
set rail_x2 [expr {[unit_x 9] + 7.0}]
box $rail_x1 [expr {$array_y - 0.9}] $rail_x2 [expr {$array_y - 0.5}]
sg13g2::hvsubconn_draw
box $rail_x1 [expr {[unit_y 9] + 1.12}] $rail_x2 [expr {[unit_y 9] + 1.52}]
sg13g2::hvsubconn_draw

#------------------------------------------------------------------------------
# Switches and inverters
#------------------------------------------------------------------------------
# vss rail under the slices and the reference
hwire metal1 $rail_x2 327.0 [expr {$array_y - 0.7}] 0.4
box [expr {$slice_x0 - 3.0}] [expr {$array_y - 0.85}] 292.0 [expr {$array_y - 0.55}]
sg13g2::subconn_draw

for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$slice_x0 + $bit * $slice_pitch}]
    set y $switch_y
    set w [expr {$bit == 4 ? 1.0 : 0.5}]
    set gate_top [expr {$y + $w / 2.0 + 0.215}]
    set gate_bottom [expr {$y - $w / 2.0 - 0.215}]

    # Gate contacts 0.14 um further out than the generator's default, whose
    # metal2 pads sit 0.12 um from the drain and source pads (M2.b).
    set lv {l 0.13 nf 1 m 1 gate_to_polycont 0.36}
    place sg13_lv_nmos xs${bit}a $x $y w $w guard 0 {*}$lv
    place sg13_lv_nmos xs${bit}b [expr {$x + 2.0}] $y w $w guard 0 {*}$lv
    place sg13_lv_nmos xi${bit}n $x [expr {$y + 3.0}] w 0.3 guard 0 {*}$lv
    place sg13_lv_pmos xi${bit}p $x [expr {$y + 6.0}] w 0.5 guard 1 {*}$lv

    # unused gate pads, lengthened to the minimum area
    vwire metal2 $x [expr {$gate_bottom - 0.75}] $gate_bottom 0.2
    vwire metal2 [expr {$x + 2.0}] [expr {$gate_bottom - 0.75}] $gate_bottom 0.2

    # unit current in
    hwire metal2 [expr {$x + 0.155}] [expr {$x + 1.845}] $y 0.2
    via 2 [expr {$x + 1.0}] $y
    via 3 [expr {$x + 1.0}] $y
    vwire metal4 [expr {$x + 1.0}] [expr {[bus_y d$bit] - 0.15}] [expr {$y + 0.15}] 0.3
    via 3 [expr {$x + 1.0}] [bus_y d$bit]

    # folds
    hwire metal2 [expr {$x - 0.9}] [expr {$x - 0.155}] $y 0.2
    vwire metal2 [expr {$x - 0.78}] [expr {$fold_a_y - 0.15}] [expr {$y + 0.1}] 0.24
    via 2 [expr {$x - 0.78}] $fold_a_y 0.3
    hwire metal2 [expr {$x + 2.155}] [expr {$x + 2.9}] $y 0.2
    vwire metal2 [expr {$x + 2.78}] [expr {$fold_b_y - 0.15}] [expr {$y + 0.1}] 0.24
    via 2 [expr {$x + 2.78}] $fold_b_y 0.3

    # trim input, through the gates
    vwire metal2 $x $gate_top [expr {$y + 3.0 - 0.365}] 0.2
    vwire metal2 $x [expr {$y + 3.365}] [expr {$y + 6.0 - 0.465}] 0.2
    vwire metal2 $x [expr {$y + 6.465}] $pin_top 0.2
    pin trim$bit metal2 [expr {$x - 0.1}] [expr {$pin_top - 0.4}] [expr {$x + 0.1}] $pin_top

    # complement to the fold_b switch
    hwire metal2 [expr {$x + 0.155}] [expr {$x + 1.1}] [expr {$y + 3.0}] 0.2
    hwire metal2 [expr {$x + 0.155}] [expr {$x + 1.1}] [expr {$y + 6.0}] 0.2
    vwire metal2 [expr {$x + 1.0}] [expr {$y + 1.3}] [expr {$y + 6.1}] 0.2
    hwire metal2 [expr {$x + 0.9}] [expr {$x + 2.1}] [expr {$y + 1.4}] 0.2
    vwire metal2 [expr {$x + 2.0}] $gate_top [expr {$y + 1.5}] 0.2
    rect metal1 [expr {$x + 0.105}] [expr {$y + 2.895}] [expr {$x + 0.6}] [expr {$y + 3.105}]

    # inverter supplies
    rect metal1 [expr {$x - 1.6}] [expr {$y + 2.9}] [expr {$x - 0.3}] [expr {$y + 3.1}]
    vwire metal1 [expr {$x - 1.45}] [expr {$array_y - 0.9}] [expr {$y + 3.1}] 0.3
    rect metal1 [expr {$x - 0.845}] [expr {$y + 5.85}] [expr {$x - 0.3}] [expr {$y + 6.15}]
    rect metal1 [expr {$x - 0.6}] [expr {$y + 6.9}] [expr {$x - 0.3}] [expr {$vaon_y + 0.15}]
    hwire metal2 [expr {$x - 0.9}] [expr {$x - 0.155}] [expr {$y + 3.0}] 0.2
    hwire metal2 [expr {$x - 0.9}] [expr {$x - 0.155}] [expr {$y + 6.0}] 0.2
}
hwire metal1 [expr {$slice_x0 - 1.0}] [expr {$slice_x0 + 4 * $slice_pitch + 1.0}] $vaon_y 0.3
pin vaon metal1 [expr {$slice_x0 - 1.0}] [expr {$vaon_y - 0.15}] [expr {$slice_x0 - 0.6}] [expr {$vaon_y + 0.15}]

# half-code switch
set x [expr {$slice_x0 + 5 * $slice_pitch + 2.0}]
set y $switch_y
place sg13_hv_nmos xsh $x $y w 0.5 l 0.6 nf 1 m 1 guard 0
hwire metal2 [expr {$x - 1.3}] [expr {$x - 0.39}] $y 0.2
via 2 [expr {$x - 1.2}] $y
via 3 [expr {$x - 1.2}] $y
vwire metal4 [expr {$x - 1.2}] [expr {[bus_y dh] - 0.15}] [expr {$y + 0.15}] 0.3
via 3 [expr {$x - 1.2}] [bus_y dh]
hwire metal2 [expr {$x + 0.39}] [expr {$x + 1.42}] $y 0.2
vwire metal2 [expr {$x + 1.3}] [expr {$fold_b_y - 0.15}] [expr {$y + 0.1}] 0.24
via 2 [expr {$x + 1.3}] $fold_b_y 0.3
vwire metal2 $x [expr {$y + 0.325}] $pin_top 0.2
rect metal2 [expr {$x - 0.19}] [expr {$y - 1.0}] [expr {$x + 0.19}] [expr {$y - 0.325}]
pin cal_h metal2 [expr {$x - 0.1}] [expr {$pin_top - 0.4}] [expr {$x + 0.1}] $pin_top

# folds and buses
set fold_x1 [expr {$slice_x0 - 1.0}]
hwire metal3 $fold_x1 [expr {$slice_x0 + 4 * $slice_pitch + 2.93}] $fold_a_y 0.3
hwire metal3 $fold_x1 [expr {$x + 1.45}] $fold_b_y 0.3
pin fold_a metal3 $fold_x1 [expr {$fold_a_y - 0.15}] [expr {$fold_x1 + 0.4}] [expr {$fold_a_y + 0.15}]
pin fold_b metal3 $fold_x1 [expr {$fold_b_y - 0.15}] [expr {$fold_x1 + 0.4}] [expr {$fold_b_y + 0.15}]

set bus_x1 [expr {[track_x 1 nd] - 0.3}]
for {set bit 0} {$bit < 5} {incr bit} {
    hwire metal3 $bus_x1 [expr {$slice_x0 + $bit * $slice_pitch + 1.2}] [bus_y d$bit] 0.3
}
hwire metal3 $bus_x1 [expr {$x - 1.0}] [bus_y dh] 0.3

#------------------------------------------------------------------------------
# Reference: pnp bank, level shift, rppd, PMOS mirror
#------------------------------------------------------------------------------
# pnp bank, 4 x 2, emitters on one metal2 grid
set pnp_x0 296.6
set pnp_y0 22.0
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        set x [expr {$pnp_x0 + 8.6 * $i}]
        set y [expr {$pnp_y0 + 9.6 * $j}]
        place pnpMPA xq[expr {4 * $j + $i}] $x $y w 4 l 5
        # base to collector ring
        rect metal1 [expr {$x - 0.3}] [expr {$y + 2.78}] [expr {$x + 0.3}] [expr {$y + 4.3}]
        rect metal1 [expr {$x - 0.3}] [expr {$y - 4.3}] [expr {$x + 0.3}] [expr {$y - 2.78}]
    }
    vwire metal1 [expr {$pnp_x0 + 8.6 * $i}] [expr {$array_y - 0.9}] [expr {$pnp_y0 - 4.1}] 0.6
}
foreach j {0 1} {
    hwire metal2 [expr {$pnp_x0 - 1.9}] [expr {$pnp_x0 + 3 * 8.6 + 1.9}] [expr {$pnp_y0 + 9.6 * $j}] 0.7
}
foreach i {1 2} {
    vwire metal2 [expr {$pnp_x0 + 8.6 * $i}] $pnp_y0 [expr {$pnp_y0 + 9.6}] 0.7
}

# level shift xma (4 x 5/2, diode) and xmb (4/2)
set mos_y  21.0
set xmb_x  260.0
set xma_x0 266.0
set bias_y [expr {$mos_y + 3.6}]
set ve_y   [expr {$mos_y - 3.6}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$xma_x0 + 4.0 * $k}]
    place sg13_hv_nmos xma$k $x $mos_y w 5 l 2 nf 1 m 1 guard 0
    via 2 [expr {$x - 1.19}] [expr {$mos_y + 1.8}] 0.3
    vwire metal3 [expr {$x - 1.19}] [expr {$mos_y + 1.65}] [expr {$bias_y + 0.15}] 0.3
    via 2 $x [expr {$mos_y + 2.72}] 0.3
    vwire metal3 $x [expr {$mos_y + 2.57}] [expr {$bias_y + 0.15}] 0.3
    via 2 [expr {$x + 1.19}] [expr {$mos_y - 1.8}] 0.3
    vwire metal3 [expr {$x + 1.19}] [expr {$ve_y - 0.15}] [expr {$mos_y - 1.65}] 0.3
}

# ve, under the bottom pnp row to its second emitter
set x [expr {$pnp_x0 + 8.6}]
hwire metal3 [expr {$xma_x0 + 1.04}] [expr {$x + 0.15}] $ve_y 0.3
vwire metal3 $x $ve_y [expr {$pnp_y0 - 2.0}] 0.3
via 2 $x [expr {$pnp_y0 - 2.0}] 0.3

set x $xmb_x
place sg13_hv_nmos xmb $x $mos_y w 4 l 2 nf 1 m 1 guard 0
via 2 $x [expr {$mos_y + 2.22}] 0.3
vwire metal3 $x [expr {$mos_y + 2.07}] [expr {$bias_y + 0.15}] 0.3
hwire metal3 [expr {$x - 0.15}] [expr {$xma_x0 + 12.15}] $bias_y 0.3
pin bias metal3 [expr {$x - 0.15}] [expr {$bias_y - 0.15}] [expr {$x + 0.25}] [expr {$bias_y + 0.15}]
via 2 [expr {$x - 1.19}] [expr {$mos_y + 1.0}]
via 3 [expr {$x - 1.19}] [expr {$mos_y + 1.0}]
via 2 [expr {$x + 1.19}] [expr {$mos_y - 1.0}]
via 3 [expr {$x + 1.19}] [expr {$mos_y - 1.0}]

# rppd, four bars joined in series, both ends on the right
place rppd xr 165.95 3.74 w 0.5 l 325 nx 4 snake 0 bar 0 rotate 90

# terminal pads of the rotated cell, bar 0 on top
set rppd_left  3.17
set rppd_right 328.73
set bar_y {5.21 4.23 3.25 2.27}
rect metal2 [expr {$rppd_left - 0.185}] [expr {[lindex $bar_y 1] - 0.18}] [expr {$rppd_left + 0.185}] [expr {[lindex $bar_y 0] + 0.18}]
rect metal2 [expr {$rppd_right - 0.185}] [expr {[lindex $bar_y 2] - 0.18}] [expr {$rppd_right + 0.185}] [expr {[lindex $bar_y 1] + 0.18}]
rect metal2 [expr {$rppd_left - 0.185}] [expr {[lindex $bar_y 3] - 0.18}] [expr {$rppd_left + 0.185}] [expr {[lindex $bar_y 2] + 0.18}]
# last bar to the guard ring (vss), its pad to the minimum area
rect metal2 [expr {$rppd_right - 0.185}] [expr {[lindex $bar_y 3] - 0.18}] [expr {$rppd_right + 0.3}] [expr {[lindex $bar_y 3] + 0.18}]
rect metal1 [expr {$rppd_right - 0.13}] [expr {[lindex $bar_y 3] - 0.15}] [expr {$rppd_right + 0.79}] [expr {[lindex $bar_y 3] + 0.15}]
# guard ring to the array rail
vwire metal1 [expr {$rail_x1 + 0.15}] 5.94 [expr {$array_y - 0.5}] 0.3

# vr from the first bar to xmb
via 2 $rppd_right [lindex $bar_y 0]
via 3 $rppd_right [lindex $bar_y 0]
vwire metal4 $rppd_right [lindex $bar_y 0] 8.0 0.3
hwire metal4 [expr {$xmb_x + 1.19}] $rppd_right 8.0 0.3
vwire metal4 [expr {$xmb_x + 1.19}] 8.0 [expr {$mos_y - 0.85}] 0.3

# PMOS mirror, 2:1
set pmos_y 31.0
set xmpd_x 258.0
set xmpm_x 270.5
place sg13_hv_pmos xmpd $xmpd_x $pmos_y w 4 l 8 nf 1 m 1 guard 1
place sg13_hv_pmos xmpm $xmpm_x $pmos_y w 2 l 8 nf 1 m 1 guard 1
foreach x [list $xmpd_x $xmpm_x] {
    # source to the n-well ring
    rect metal1 [expr {$x + 4.04}] [expr {$pmos_y - 0.5}] [expr {$x + 4.78}] [expr {$pmos_y + 0.5}]
}
hwire metal1 [expr {$xmpd_x + 4.62}] [expr {$xmpm_x - 4.62}] $pmos_y 0.3
pin vin metal1 [expr {$xmpd_x + 4.9}] [expr {$pmos_y - 0.15}] [expr {$xmpd_x + 5.3}] [expr {$pmos_y + 0.15}]

# pd: xmpd drain and gate, xmpm gate, xmb drain
set pd_y [expr {$pmos_y - 1.5}]
via 2 [expr {$xmpd_x - 4.19}] $pd_y 0.3
hwire metal3 [expr {$xmpd_x - 4.34}] [expr {$xmpm_x + 0.15}] $pd_y 0.3
via 2 $xmpd_x [expr {$pmos_y + 2.22}] 0.3
vwire metal3 $xmpd_x $pd_y [expr {$pmos_y + 2.22}] 0.3
via 2 $xmpm_x [expr {$pmos_y + 1.22}] 0.3
vwire metal3 $xmpm_x $pd_y [expr {$pmos_y + 1.22}] 0.3
vwire metal4 [expr {$xmb_x - 1.19}] [expr {$mos_y + 0.85}] [expr {$pd_y + 0.15}] 0.3
via 3 [expr {$xmb_x - 1.19}] $pd_y

# nd: xmpm drain down to the bus
set x [expr {$xmpm_x - 4.19}]
via 2 $x $pmos_y
via 3 $x $pmos_y
vwire metal4 $x [expr {[bus_y nd] - 0.15}] [expr {$pmos_y + 0.15}] 0.3
via 3 $x [bus_y nd]
hwire metal3 $bus_x1 [expr {$x + 0.15}] [bus_y nd] 0.3

# vss
pin vss metal1 $rail_x1 [expr {$array_y - 0.9}] [expr {$rail_x1 + 0.4}] [expr {$array_y - 0.5}]

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
select top cell
writeall force
gds write trim_dac_magic.gds
quit -noprompt
