#------------------------------------------------------------------------------
# sum_drv.tcl  layout of the summing stage and pass-gate driver
#------------------------------------------------------------------------------
source ../../layout/draw.tcl

drawing::start sum_drv

# Metal4 columns on the left carry each net between the bands, Metal3
# trunks along the bottom carry it to the small devices on the right.
# vcasc and eo_s run only beside quiet nets (VOUT, VSS, vpark), because
# the nets that follow VIN (pd, hg, xen and VIN itself) would couple
# VIN's ripple into them.
set column {vin -6.0 bias -7.5 vss -9.0 eo_s -10.5 vout -13.0 vcasc -15.5}
set trunk  {vin -30.0 pd -31.5 hg -33.0 xen -34.5 vout -36.0 vcasc -37.5
            vss -39.0 eo_s -40.5 vpark -42.0 cal_h -43.5 en_h -45.0}

# straps of every other stripe of a row into the bus over it
proc straps {x0 pitch first last y1 y2 {skip {}}} {
    for {set i $first} {$i <= $last} {incr i 2} {
        if {$i in $skip} continue
        drawing::strap [expr {$x0 + $i * $pitch}] $y1 $y2
    }
}

proc wire {y x1 x2 {half 0.2}} {
    drawing::rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

#------------------------------------------------------------------------------
# Mc, two rows of 100 fingers in a p-well on VOUT
#------------------------------------------------------------------------------
# Sources take the lower bus of each row and drains the upper one. The
# p-tap ring ties the well to VOUT, the nBuLay ring goes to VIN.
set p05 0.88
foreach {name yc} {xmca 0.0 xmcb 14.0} {
    drawing::fingers sg13_hv_nmos $name 0 $yc 10 0.5 100
    straps 0 $p05 0 100 [expr {$yc - 4.5}] [expr {$yc - 1.0}]
    straps 0 $p05 1 99  [expr {$yc + 1.0}] [expr {$yc + 4.5}]
    wire [expr {$yc - 2.75}] [dict get $column vout] 88.3 1.75
    wire [expr {$yc + 2.75}] -0.3 88.3 1.75
    drawing::gate_stub 0.44 [expr {$yc - 5.125}] [expr {$yc - 6.2}] [dict get $column eo_s]
    drawing::via via1 -1.2 [expr {$yc - 2.75}]
    drawing::via via2 -1.2 [expr {$yc - 2.75}]
}
drawing::ptap_ring -1.2 -7.4 89.2 20.3
drawing::isolation -3.7 -9.9 91.7 22.8
drawing::via via1 -3.7 6.0
drawing::via via2 -3.7 6.0
wire 6.0 [dict get $column vin] -3.7

#------------------------------------------------------------------------------
# Cascode, 100 fingers in a p-well on its source
#------------------------------------------------------------------------------
set yk 36.7
drawing::fingers sg13_hv_nmos xmk 0 $yk 10 0.5 100
straps 0 $p05 0 100 [expr {$yk - 4.5}] [expr {$yk - 1.0}]
straps 0 $p05 1 99  [expr {$yk + 1.0}] [expr {$yk + 4.5}]
wire [expr {$yk - 2.75}] -1.5 88.3 1.75
wire [expr {$yk + 2.75}] -0.3 88.3 1.75
drawing::gate_stub 0.44 [expr {$yk - 5.125}] [expr {$yk - 6.2}] [dict get $column vcasc]
drawing::via via1 -1.2 [expr {$yk - 2.75}]
drawing::via via2 -1.2 [expr {$yk - 2.75}]
drawing::ptap_ring -1.2 29.3 89.2 43.0
drawing::isolation -3.7 26.8 91.7 45.5
drawing::via via1 -3.7 44.5
drawing::via via2 -3.7 44.5
wire 44.5 [dict get $column vin] -3.7

# nc between the wells, VOUT between Mc's rows and the bleed
foreach x {11.0 33.0 55.0 77.0} {
    drawing::column $x 2.0 [list 2.75 16.75 [expr {$yk - 2.75}]] 1.5
}
foreach x {22.0 66.0 86.0} {
    drawing::column $x 2.0 {-20.7 -2.75 11.25} 0.75
}
drawing::column 44.0 2.0 {-2.75 11.25} 1.5

#------------------------------------------------------------------------------
# PMOS band on VIN: replica, Ib with its diode, hold-off
#------------------------------------------------------------------------------
# Replica, twelve fingers, gate on PG
set yp 55.9
drawing::fingers sg13_hv_pmos xmr 0 $yp 10 0.5 12
straps 0 $p05 0 12 [expr {$yp - 4.5}] [expr {$yp - 1.0}]
straps 0 $p05 1 11 [expr {$yp + 1.0}] [expr {$yp + 4.5}]
wire [expr {$yp - 2.75}] [dict get $column vin] 14.3 1.75
wire [expr {$yp + 2.75}] -0.3 10.8 1.75
wire [expr {$yp + 2.75}] 10.0 65.6 0.5
drawing::gate_stub 0.44 [expr {$yp - 5.125}] [expr {$yp - 6.2}] 5.5

# Ib (stripes 1 to 17) and its diode (stripe 19), 4 um fingers
set p2 2.38
set yi 52.9
drawing::fingers sg13_hv_pmos xmib 14.0 $yi 4 2 19
straps 14.0 $p2 0 18 51.1 52.6
straps 14.0 $p2 1 17 53.2 54.7
drawing::strap [expr {14.0 + 19 * $p2}] 53.2 54.7
wire 51.85 10.0 64.8 0.75
wire 53.95 16.1 57.2 0.75
wire 53.95 59.0 62.4 0.75
drawing::gate_stub [expr {14.0 + 18.5 * $p2}] [expr {$yi - 2.125}] 49.7 62.4

# hold-off switch from PG to VIN
drawing::fingers sg13_hv_pmos xmho 64.5 $yp 10 0.5 1
drawing::strap 64.5 51.15 52.55
drawing::strap 65.38 58.2 59.1
drawing::gate_stub 64.94 [expr {$yp - 5.125}] 49.7 68.9

drawing::ntap_ring -1.2 48.5 67.0 62.2
drawing::via via1 -1.2 [expr {$yp - 2.75}]
drawing::via via2 -1.2 [expr {$yp - 2.75}]

# PG between the cascode and the PMOS band
drawing::column 5.0 1.0 [list 49.7 [expr {$yk + 2.75}] [expr {$yp + 2.75}]]
drawing::column 30.0 1.0 [list [expr {$yk + 2.75}] 53.95 [expr {$yp + 2.75}]]

#------------------------------------------------------------------------------
# Bleed and bias mirror, forty 5 um fingers on one gate
#------------------------------------------------------------------------------
# Stripe 19 is the bias diode's drain and stripe 21 the mirror's, in the
# middle of the bleed.
set yb -22.0
drawing::fingers sg13_hv_nmos xmbl 0 $yb 5 2 40
straps 0 $p2 0 40 -24.2 -22.4
straps 0 $p2 1 39 -21.6 -19.8 {19 21}
wire -23.3 [dict get $column vss] 95.4 0.9
wire -20.7 2.18 40.66 0.9
wire -20.7 54.54 93.02 0.9
foreach {stripe y} {19 -16.5 21 -15.5} {
    set x [expr {$stripe * $p2}]
    drawing::rect via1 [expr {$x - 0.1}] -21.5 [expr {$x + 0.1}] -19.9
    drawing::rect metal2 [expr {$x - 0.2}] -21.6 [expr {$x + 0.2}] -19.8
    drawing::riser $x -19.8 $y
}
wire -16.5 [dict get $column bias] [expr {19 * $p2}]
wire -15.5 [expr {21 * $p2}] 62.4
drawing::gate_stub 1.19 [expr {$yb - 2.625}] [expr {$yb - 3.7}] [dict get $column bias]
drawing::ptap_ring -1.2 -26.7 96.4 -18.5
drawing::via via1 -1.2 -23.3
drawing::via via2 -1.2 -23.3

# pd and hg pass the bands on their own columns
drawing::column 62.0 0.8 [list [dict get $trunk pd] -15.5 49.7 53.95]
drawing::column 68.5 0.8 [list [dict get $trunk hg] 49.7]

#------------------------------------------------------------------------------
# Compensation 10 pF and cascode bypass 4 pF
#------------------------------------------------------------------------------
# The bypass sits above the PMOS band and the compensation above the small
# devices, with its buses led across above the bypass.
drawing::mim_array xckb 45.0 110.0 2 2 26.0 100.0 120.0 \
    [dict get $column vout] [dict get $column vcasc]
drawing::mim_array xcc 140.0 130.0 3 3 27.3 150.0 165.0 \
    [dict get $column vss] [dict get $column eo_s]

#------------------------------------------------------------------------------
# Small NMOS on the substrate
#------------------------------------------------------------------------------
# name x w l drain source gate
set yn -8.0
set small {
    xmpk0 104 10  0.5 vpark vss  vpark
    xmpk1 108 10  0.5 vpark vss  vpark
    xswpk 112 4   0.6 eo_s  vpark cal_h
    xmcl  116 0.5 0.5 eo_s  vout eo_s
    xmpo  120 2   1   eo_s  vss  xen
    xmxn  124 1   0.6 xen   vss  en_h
    xnhc  128 2   0.6 hg    hk   xa
    xnh1  132 2   0.6 hk    nh   cal_h
    xnh2  136 2   0.6 nh    vss  en_h
}
set ntop    {vss -1.0 vpark 0.0 eo_s 1.0 vout 2.0 xen 3.0 hg 4.0 nh 5.0 hk 6.0}
set nbottom {vpark -15.5 cal_h -16.5 eo_s -17.5 xen -18.5 en_h -19.5 xa -20.5}
foreach {name x w l drain source gate} $small {
    drawing::wired_mos sg13_hv_nmos $name $x $yn $w $l \
        [dict get $ntop $drain] [dict get $ntop $source] [dict get $nbottom $gate]
}
drawing::ptap_ring 101.0 -14.3 139.0 -2.0
drawing::ring_to_bus 101.0 -2.0 [dict get $ntop vss]

# drops to the trunks, one per net; the cascode's gate rises to xa
set drops {vss 141.0 vpark 142.5 eo_s 144.0 vout 145.5 xen 147.0 hg 148.5
           cal_h 150.0 en_h 151.5}
foreach {net y} $ntop {
    if {$net ni {nh hk}} { wire $y 101.0 [dict get $drops $net] }
}
wire [dict get $ntop nh] 101.0 138.0
wire [dict get $ntop hk] 101.0 138.0
foreach {net y} $nbottom {
    if {$net ne "xa"} { wire $y 101.0 [dict get $drops $net] }
}
wire [dict get $nbottom xa] 101.0 153.9
foreach {net x} $drops {
    set ys [list [dict get $trunk $net]]
    if {[dict exists $ntop $net]}    { lappend ys [dict get $ntop $net] }
    if {[dict exists $nbottom $net]} { lappend ys [dict get $nbottom $net] }
    drawing::column $x 0.8 $ys
}

#------------------------------------------------------------------------------
# Small PMOS: cascode and park currents, enable clamp diodes
#------------------------------------------------------------------------------
# The clamp diodes each sit in an n-well on their own source.
set yq 14.0
set small {
    xmik 104 1.6 2  vcasc vin  pd
    xmip 108 0.4 2  vpark vin  pd
    xmx1 122 0.5 20 xa    vin  xa
    xmx2 150 0.5 20 xb    xa   xb
    xmx3 178 0.5 20 xen   xb   xen
}
set qtop    {vin 16.5 xa 17.5 xb 18.5 xen 19.5 vpark 20.5 vcasc 21.5}
set qbottom {pd 11.0 xa 10.0 xb 9.0 xen 8.0}
foreach {name x w l drain source gate} $small {
    drawing::wired_mos sg13_hv_pmos $name $x $yq $w $l \
        [dict get $qtop $drain] [dict get $qtop $source] [dict get $qbottom $gate]
}

# Metal1 pads on the narrow park source's stripes for their minimum area
foreach x {106.81 109.19} {
    drawing::rect metal1 [expr {$x - 0.15}] $yq [expr {$x + 0.15}] [expr {$yq + 0.4}]
}
foreach {net x1 x2} {vin 101.0 134.5 xa 137.5 162.5 xb 165.5 190.5} {
    drawing::ntap_ring $x1 [expr {$yq - 2.0}] $x2 [expr {$yq + 2.0}]
    drawing::ring_to_bus $x1 [expr {$yq + 2.0}] [dict get $qtop $net]
}

set drops {vin 193.0 vcasc 99.5 vpark 196.0 xen 197.5 pd 199.0}
set joins {xa 190.0 xb 191.5}
foreach {net y} [concat $qtop $qbottom] {
    if {$net eq "vcasc"} {
        wire $y [dict get $drops $net] 103.2
    } elseif {[dict exists $drops $net]} {
        wire $y 101.0 [dict get $drops $net]
    } else {
        wire $y 101.0 [expr {[dict get $joins $net] + 0.4}]
    }
}
foreach {net x} $joins {
    drawing::column $x 0.8 [list [dict get $qtop $net] [dict get $qbottom $net]]
}
drawing::column 153.5 0.8 [list [dict get $nbottom xa] [dict get $qbottom xa]]
foreach {net x} $drops {
    set ys [list [dict get $trunk $net]]
    if {[dict exists $qtop $net]}    { lappend ys [dict get $qtop $net] }
    if {[dict exists $qbottom $net]} { lappend ys [dict get $qbottom $net] }
    drawing::column $x 0.8 $ys
}

#------------------------------------------------------------------------------
# pd sink, 20 um long, in its own p-tap ring right of the small NMOS
#------------------------------------------------------------------------------
# Its buses run on at the heights of the small NMOS buses, beyond their
# drops.
set xs 175.0
drawing::wired_mos sg13_hv_nmos xmps $xs $yn 0.5 20 0.0 -1.0 -15.5
wire 0.0 [expr {$xs - 10.4}] 199.4
wire -1.0 141.0 [expr {$xs + 10.4}]
wire -15.5 [expr {$xs - 0.2}] 197.9
drawing::column 199.0 0.8 {-31.5 0.0}
drawing::column 197.5 0.8 {-34.5 -15.5}
drawing::ptap_ring 163.0 -14.3 187.0 -2.0
drawing::ring_to_bus 163.0 -2.0 -1.0

#------------------------------------------------------------------------------
# Resistors and the cascode bias diode
#------------------------------------------------------------------------------
# rk 192 um as eight 24 um bars, rho 385 um as ten 38.5 um bars, both on
# p-tap rings as the schematic's bodies are on VSS.
set rtop {hg 77.0 vin 78.0 vout 79.0 nk 80.0 vcasc 81.0}
set rvss 47.0
foreach {name x bars length first last} {
    xrk  106.0 8  24.0 nk  vout
    xrho 124.0 10 38.5 vin hg
} {
    set y [expr {75.0 - $length / 2 - 0.24}]
    drawing::resistor_chain $name $x $y $bars $length 0
    set xfirst [expr {$x - ($bars - 1) * 0.49}]
    set xlast  [expr {$x + ($bars - 1) * 0.49}]
    drawing::via via1 $xfirst 75.0
    drawing::riser $xfirst 75.0 [dict get $rtop $first]
    drawing::via via1 $xlast 75.0
    drawing::riser $xlast 75.0 [dict get $rtop $last]
    drawing::ring_to_bus [expr {$xfirst - 0.81}] [expr {$y - $length / 2 - 0.99}] $rvss
}

# cascode bias diode in a p-well on nk
set xk 160.0
set yk2 60.0
drawing::mos sg13_hv_nmos xmkb $xk $yk2 10 0.5
drawing::riser [expr {$xk - 0.44}] [expr {$yk2 + 4.9}] [dict get $rtop vcasc]
drawing::riser [expr {$xk + 0.44}] [expr {$yk2 + 4.9}] [dict get $rtop nk]
drawing::gate_drop $xk [expr {$yk2 - 5.125}] 49.5
wire 49.5 [expr {$xk - 0.2}] 167.4
drawing::column 167.0 0.8 [list [dict get $trunk vcasc] 49.5 [dict get $rtop vcasc]]
drawing::ptap_ring 157.5 53.5 162.5 66.0
drawing::ring_to_bus 157.5 66.0 [dict get $rtop nk]
# The nBuLay ring sits on vcasc, a VGS above nk, so VIN's ripple is not
# injected into nk through the isolation junction.
drawing::isolation 155.0 51.0 165.0 68.5
drawing::ring_to_bus 155.0 68.5 [dict get $rtop vcasc]

set drops {vout 203.0 vin 204.5 hg 206.0}
foreach {net y} $rtop {
    if {[dict exists $drops $net]} {
        wire $y 101.0 [dict get $drops $net]
        drawing::column [dict get $drops $net] 0.8 [list $y [dict get $trunk $net]]
    }
}
wire [dict get $rtop nk] 101.0 160.8
wire [dict get $rtop vcasc] 154.8 167.4
wire $rvss 101.0 209.0
drawing::column 209.0 0.8 [list $rvss [dict get $trunk vss]]

#------------------------------------------------------------------------------
# Left columns and trunks
#------------------------------------------------------------------------------
drawing::column [dict get $column vin] 1.0 \
    [list [dict get $trunk vin] 6.0 44.5 [expr {$yp - 2.75}]]
drawing::column [dict get $column vss] 1.0 [list [dict get $trunk vss] -23.3 150.0]
drawing::column [dict get $column vout] 2.0 \
    [list [dict get $trunk vout] -2.75 11.25 100.0]
drawing::column [dict get $column eo_s] 0.8 \
    [list [dict get $trunk eo_s] -6.2 7.8 165.0]
drawing::column [dict get $column vcasc] 0.8 \
    [list [dict get $trunk vcasc] [expr {$yk - 6.2}] 120.0]
drawing::column [dict get $column bias] 0.8 {-25.7 -16.5}

foreach {net y} $trunk {
    set x1 [expr {[dict exists $column $net] ? [dict get $column $net] - 0.5 : 100.0}]
    set x2 {}
    foreach {name x} {vin 204.9 vss 209.4 vout 203.4 eo_s 144.4 vcasc 167.4 pd 199.4
                      hg 206.4 vpark 196.4 xen 197.9 cal_h 150.4 en_h 151.9} {
        if {$name eq $net} { set x2 $x }
    }
    if {$net eq "pd" || $net eq "hg"} { set x1 61.5 }
    wire $y $x1 $x2 0.3
}

#------------------------------------------------------------------------------
# Isolated p-wells
#------------------------------------------------------------------------------
# name, body net, nBuLay ring net, as scripts/well_rings.py checks them
set isolated_wells {
    mc            vout   vin
    cascode       nc     vin
    cascode_bias  nk     vcasc
}

# Inner nets of the table are named on their own wiring, away from the
# wells' taps, so that a tap on the wrong net shows.
drawing::net_label nc    11.0 25.0 metal4
drawing::net_label nk    110.0 [dict get $rtop nk] metal3
drawing::net_label vcasc 0.0 [dict get $trunk vcasc] metal3

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
foreach net {vin vss vout eo_s} {
    drawing::port $net [dict get $column $net] [dict get $trunk $net]
}
drawing::port pg    2.0   [expr {$yk + 2.75}]
drawing::port bias  0.0   -16.5
drawing::port en_h  100.5 [dict get $trunk en_h]
drawing::port cal_h 100.5 [dict get $trunk cal_h]

drawing::finish sum_drv
