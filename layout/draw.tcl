#------------------------------------------------------------------------------
# draw.tcl  drawing primitives shared by the layout scripts
#------------------------------------------------------------------------------
# Coordinates are in um. Metal2 runs vertically and Metal3 horizontally
# between the rows, so a wire joins its bus only where a via is drawn.
namespace eval drawing {}

proc drawing::start {name} {
    drc off
    snap internal
    load $name
}

proc drawing::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a cut with its pads on both metals, each 0.05 um beyond the contact
proc drawing::via {layer x y {half 0.15}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                via4 {metal4 metal5} via5 {metal5 metal6}}
    set pad [expr {$half + ($layer eq "via5" ? 0.4 : 0.05)}]
    foreach metal [dict get $metals $layer] {
        drawing::rect $metal [expr {$x - $pad}] [expr {$y - $pad}] \
            [expr {$x + $pad}] [expr {$y + $pad}]
    }
    drawing::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

#------------------------------------------------------------------------------
# Kit devices placed by their own origin
#------------------------------------------------------------------------------
# The generator puts a cell's corner at the box, so the cell is drawn once,
# removed and placed again with its origin on the point given.
proc drawing::place {generator name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set definition [instance list celldef $name]
    delete
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $definition child 0 0
    identify $name
    select clear
}

# one finger, gate contact below only, so drains and sources leave upwards
proc drawing::mos {generator name x y w l} {
    drawing::place $generator $name $x $y w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
}

# a row of fingers on one gate bar below, first stripe at x0, pitch l + 0.38
# Stripes are Metal1 only and go up where strapped, which keeps the gate
# to drain wiring capacitance about a quarter lower.
proc drawing::fingers {generator name x0 y w l nf} {
    set pitch [expr {$l + 0.38}]
    drawing::place $generator $name [expr {$x0 + $nf * $pitch / 2.0}] $y \
        w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 conn_gates 1 viagate 0 \
        viasrc 0 viadrn 0
}

# one finger with its drain, source and gate taken to their buses
proc drawing::wired_mos {generator name x y w l drain source gate} {
    drawing::mos $generator $name $x $y $w $l
    set top [expr {$y + $w / 2.0 - 0.1}]
    drawing::riser [expr {$x - $l / 2.0 - 0.19}] $top $drain
    drawing::riser [expr {$x + $l / 2.0 + 0.19}] $top $source
    drawing::gate_drop $x [expr {$y - $w / 2.0 - 0.125}] $gate
}

#------------------------------------------------------------------------------
# Wires
#------------------------------------------------------------------------------
proc drawing::bus {y x1 x2} {
    drawing::rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# drain or source stripe up to its bus
proc drawing::riser {x y0 ybus} {
    drawing::rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $ybus
    drawing::via via2 $x $ybus
}

# gate contact down to its bus
proc drawing::gate_drop {x ypad ybus} {
    drawing::rect metal2 [expr {$x - 0.15}] $ybus [expr {$x + 0.15}] $ypad
    drawing::via via2 $x $ybus
}

# gate bar down on Metal1 to a Metal3 wire running to xto
proc drawing::gate_stub {x ybar ystub xto} {
    drawing::rect metal1 [expr {$x - 0.15}] [expr {$ystub - 0.2}] [expr {$x + 0.15}] $ybar
    drawing::via via1 $x $ystub
    drawing::via via2 $x $ystub
    drawing::rect metal3 [expr {min($x, $xto)}] [expr {$ystub - 0.2}] \
        [expr {max($x, $xto)}] [expr {$ystub + 0.2}]
}

# stripe of a row into the Metal3 bus over it, cuts along y1 to y2
proc drawing::strap {x y1 y2} {
    drawing::rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    drawing::rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    drawing::rect via2 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y2 - 0.05}]
}

# Metal4 vertical joining Metal3 wires of one net, cuts reaching half
# above and below each wire
proc drawing::column {x width ys {half 0.15}} {
    set ys [lsort -real $ys]
    set w [expr {$width / 2.0}]
    drawing::rect metal4 [expr {$x - $w}] [expr {[lindex $ys 0] - $half - 0.1}] \
        [expr {$x + $w}] [expr {[lindex $ys end] + $half + 0.1}]
    foreach y $ys {
        drawing::rect metal3 [expr {$x - $w}] [expr {$y - $half - 0.05}] \
            [expr {$x + $w}] [expr {$y + $half + 0.05}]
        drawing::rect via3 [expr {$x - $w + 0.1}] [expr {$y - $half}] \
            [expr {$x + $w - 0.1}] [expr {$y + $half}]
    }
}

# Metal2 vertical joining buses of one net
proc drawing::tie {x args} {
    set ys [lsort -real $args]
    drawing::rect metal2 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    foreach y $ys {
        drawing::via via2 $x $y
    }
}

# tap ring's Metal1 up to a bus above it
proc drawing::ring_to_bus {x y ybus} {
    drawing::rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    drawing::via via1 $x $y
    drawing::rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ybus
    drawing::via via2 $x $ybus
}

#------------------------------------------------------------------------------
# Taps
#------------------------------------------------------------------------------
proc drawing::ptap_ring {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sg13g2::subconn_guard_draw
}

proc drawing::ntap_ring {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sg13g2::nwell_draw
}

# nBuLay box with its NWell ring on the box edge, p-well filled inside
proc drawing::isolation {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sg13g2::hvdeep_nwell_draw
    # The generator's upper tap comes out 0.01 um short of TGO.f once
    # ThickGateOx is grown around it, so it is widened here.
    drawing::rect hvnsd [expr {$x1 - 0.185}] [expr {$y2 + 0.03 - 0.155}] \
        [expr {$x2 + 0.185}] [expr {$y2 + 0.03 + 0.175}]
    drawing::rect nwell [expr {$x1 - 0.805}] [expr {$y2 + 0.7}] [expr {$x2 + 0.805}] [expr {$y2 + 0.825}]
    drawing::rect pwell [expr {$x1 + 1.0}] [expr {$y1 + 1.0}] [expr {$x2 - 1.0}] [expr {$y2 - 1.0}]
}

#------------------------------------------------------------------------------
# Passives
#------------------------------------------------------------------------------
# rppd bars at 0.98 um pitch in an n-well ring (or a p-tap ring with
# well 0), joined head to head in series
proc drawing::resistor_chain {name x y bars length {well 1}} {
    drawing::place rppd $name $x $y w 0.5 l $length nx $bars snake 0 bar 0 \
        n_guard $well guard 1 vias 0
    set head [expr {$length / 2 + 0.095}]
    for {set i 0} {$i < $bars - 1} {incr i} {
        set left [expr {$x + ($i - ($bars - 1) / 2.0) * 0.98 - 0.23}]
        set right [expr {$left + 0.98 + 0.46}]
        if {$i % 2 == 0} {
            drawing::rect metal1 $left [expr {$y - $head - 0.29}] $right [expr {$y - $head}]
        } else {
            drawing::rect metal1 $left [expr {$y + $head}] $right [expr {$y + $head + 0.29}]
        }
    }
}

# resistor head up on Metal3, across to a Metal2 vertical, down to its bus
proc drawing::head_up {x yhead ytop xvert ybus} {
    drawing::via via1 $x $yhead
    drawing::via via2 $x $yhead
    drawing::rect metal3 [expr {$x - 0.15}] $yhead [expr {$x + 0.15}] $ytop
    drawing::rect metal3 $xvert [expr {$ytop - 0.2}] $x [expr {$ytop + 0.2}]
    drawing::via via2 $xvert $ytop
    drawing::rect metal2 [expr {$xvert - 0.15}] $ybus [expr {$xvert + 0.15}] $ytop
    drawing::via via2 $xvert $ybus
}

# MIM units with one bottom plate and one top sheet, tabs out to two buses
proc drawing::mim_array {name x y nx ny size ybottom ytop xbottom xtop} {
    drawing::place cap_cmim $name $x $y w $size l $size nx $nx ny $ny
    set pitch [expr {$size + 1.8}]
    set half_x [expr {($nx - 1) * $pitch / 2.0 + $size / 2.0}]
    set half_y [expr {($ny - 1) * $pitch / 2.0 + $size / 2.0}]
    drawing::rect metal5 [expr {$x - $half_x - 0.6}] [expr {$y - $half_y - 0.6}] \
        [expr {$x + $half_x + 0.6}] [expr {$y + $half_y + 0.6}]
    drawing::rect metal6 [expr {$x - $half_x + 0.2}] [expr {$y - $half_y + 0.2}] \
        [expr {$x + $half_x - 0.2}] [expr {$y + $half_y - 0.2}]
    set edge [expr {$x - $half_x - 0.6}]

    # bottom plate: Metal5 tab, stack down to Metal3
    set stack [expr {$edge - 3.0}]
    drawing::rect metal5 [expr {$stack - 0.6}] [expr {$ybottom - 0.6}] $edge [expr {$ybottom + 0.6}]
    drawing::via via4 $stack $ybottom 0.3
    drawing::via via3 $stack $ybottom 0.3
    drawing::bus $ybottom $xbottom $stack

    # top plate: TopMetal1 tab over the edge, stack down to Metal3
    set stack [expr {$edge - 6.0}]
    drawing::rect metal6 [expr {$stack - 1.0}] [expr {$ytop - 1.0}] \
        [expr {$x - $half_x + 1.0}] [expr {$ytop + 1.0}]
    drawing::via via5 $stack $ytop 0.7
    drawing::via via4 $stack $ytop 0.3
    drawing::via via3 $stack $ytop 0.3
    drawing::bus $ytop $xtop $stack
}

#------------------------------------------------------------------------------
# Ports and output
#------------------------------------------------------------------------------
proc drawing::port {name x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c metal3
    # Magic's port command fails when called inside a procedure.
    uplevel #0 {port make}
}

# a name on an inner net, which is no port
proc drawing::net_label {name x y layer} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
}

# writes NAME.mag and NAME_magic.gds, and reports Magic's own rule count
proc drawing::finish {name} {
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "drawing: $name has $errors errors in Magic's rules"
    foreach {why boxes} [drc listall why] {
        puts "drawing:   [llength $boxes] x $why at [lindex $boxes 0]"
    }
    writeall force
    gds write ${name}_magic.gds
    quit -noprompt
}
