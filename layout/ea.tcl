#------------------------------------------------------------------------------
# ea.tcl  error amplifier layout, kit generators wired by coordinates
#------------------------------------------------------------------------------
# Transistors are placed finger by finger (nf 1), so matched devices can be
# interleaved in one row. Above each row a channel holds one Metal4 track a
# net, every drain, source and gate rises to its track on its own Metal3
# stub, and nets that leave a channel run on Metal5 trunks at the block's
# sides. No line is wider than 0.3 um, so the wide-line rules never apply.

# A stale ea.mag would be loaded and painted over.
file delete -force ea.mag
load ea -silent
units microns
snap internal
drc off

set finger_gap 0.5
set track_pitch 0.7
set trunk_pitch 0.8
set stub 0.2

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
proc paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Place one generated cell with its lower left corner at (x, y), and return
# its bounding box and its labels in ea's coordinates.
proc place {device name x y labels args} {
    box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set placed [box values]
    set def [instance list celldef $name]
    load $def
    select top cell
    set own [box values]
    set dx [expr {[lindex $placed 0] - [lindex $own 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $own 1]}]
    set points {}
    foreach label $labels {
        findlabel $label
        set point [box values]
        lappend points $label [list [expr {[lindex $point 0] + $dx}] \
                                    [expr {[lindex $point 1] + $dy}]]
    }
    load ea
    return [list $placed $points]
}

# terminal record: net x y kind (column, gate, pad or tap)
set terminals {}
proc terminal {net x y kind} {
    lappend ::terminals [list $net $x $y $kind]
}

#------------------------------------------------------------------------------
# Rows of fingers
#------------------------------------------------------------------------------
# finger: type w l drain gate source
# segment: body net, then its fingers; segments of one row sit side by side
set finger_count 0
proc row {x y segments} {
    global finger_gap finger_count
    set top $y
    set row_terminals_start [llength $::terminals]
    foreach segment $segments {
        lassign $segment body fingers isolated
        if {$isolated ne ""} { set x [expr {$x + 4.0}] }
        set x0 $x
        set segment_top $y
        foreach finger $fingers {
            lassign $finger type w l drain gate source
            set device [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            set cell "f[incr finger_count]"
            lassign [place $device $cell $x [expr {$y + 1.0}] {D S G} \
                w $w l $l nf 1 m 1 guard 0 botc 0 topc 1] bbox points
            set x [expr {[lindex $bbox 2] + $finger_gap}]
            set segment_top [expr {max($segment_top, [lindex $bbox 3])}]
            dict with points {
                terminal $drain  {*}$D column
                terminal $source {*}$S column
                terminal $gate   {*}$G gate
            }
        }
        set x1 [expr {$x - $finger_gap}]
        set top [expr {max($top, $segment_top)}]

        # body tap along the segment, via stack at its left end
        if {$type eq "n"} {
            box $x0 $y $x1 [expr {$y + 0.3}]
            sg13g2::hvsubconn_draw
        } else {
            paint_box hvnsd [expr {$x0 - 0.07}] [expr {$y - 0.07}] \
                            [expr {$x1 + 0.07}] [expr {$y + 0.37}]
            paint_box hvnsc $x0 $y $x1 [expr {$y + 0.3}]
            paint_box nwell [expr {$x0 - 1.2}] [expr {$y - 1.0}] \
                            [expr {$x1 + 1.0}] [expr {$segment_top + 1.0}]
        }
        paint_box m1 [expr {$x0 - 1.0}] [expr {$y - 0.1}] $x0 [expr {$y + 0.4}]
        terminal $body [expr {$x0 - 0.7}] [expr {$y + 0.15}] tap

        # isolated p-well, its ring on the net named by isolated
        if {$isolated ne ""} {
            set left [expr {$x0 - 3.0}]
            box $left [expr {$y - 2.0}] [expr {$x1 + 2.0}] \
                [expr {$segment_top + 2.0}]
            sg13g2::hvdeep_nwell_draw

            # widen the ring's upper side outwards, else its thick-oxide
            # marker is 0.85 um wide where the rules want 0.86 um
            set bx1 $left
            set bx2 [expr {$x1 + 2.0}]
            set by2 [expr {$segment_top + 2.0}]
            set line [expr {$by2 + 0.03}]
            paint_box hvnsd [expr {$bx1 - 0.185}] [expr {$line + 0.15}] \
                            [expr {$bx2 + 0.185}] [expr {$line + 0.2}]
            paint_box nwell [expr {$bx1 - 0.805}] [expr {$by2 + 0.8}] \
                            [expr {$bx2 + 0.805}] [expr {$by2 + 0.88}]

            set ring_x [expr {$left - 0.03}]
            set ring_y [expr {$y + 0.15}]
            paint_box m1 [expr {$ring_x - 0.25}] [expr {$ring_y - 0.25}] \
                         [expr {$ring_x + 0.25}] [expr {$ring_y + 0.25}]
            terminal $isolated $ring_x $ring_y tap
        }
        set x [expr {$x1 + ($isolated ne "" ? 9.0 : 5.0)}]
    }
    return [list [expr {$x - 5.0}] [expr {$top + 1.0}] $row_terminals_start]
}

#------------------------------------------------------------------------------
# Stubs and tracks
#------------------------------------------------------------------------------
# Each terminal listed since index first rises to its net's track in a
# channel whose lowest track is centred at base. Returns the channel's top.
set tracks {}
proc channel {first base} {
    global stub track_pitch
    set nets {}
    foreach t [lrange $::terminals $first end] {
        if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] }
    }
    foreach net $nets { set span($net) {} }

    # Mirror gate tracks come first, each between two VIN shields, so their
    # stubs are short and pass no other net's.
    set quiet [lmap net {gp mir} { expr {$net in $nets ? $net : [continue]} }]
    if {[llength $quiet]} {
        set rest [lmap net $nets { expr {$net in $quiet ? [continue] : $net} }]
        set nets {}
        foreach net $quiet { lappend nets shield $net }
        lappend nets shield {*}$rest
    }

    foreach t [lrange $::terminals $first end] {
        lassign $t net x y kind
        set x1 [expr {$x - $stub / 2.0}]
        set x2 [expr {$x + $stub / 2.0}]
        switch $kind {
            column {
                set reach 0.2
                paint_box m2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.2}]
            }
            pad {
                set reach 0.1
                paint_box m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.5}]
            }
            gate {
                set reach 0.1
                paint_box m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.6}]
            }
            tap {
                set reach 0.15
                paint_box via1 [expr {$x - 0.15}] [expr {$y - 0.15}] \
                               [expr {$x + 0.15}] [expr {$y + 0.15}]
                paint_box m2   [expr {$x - 0.2}] [expr {$y - 0.2}] \
                               [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
        paint_box via2 $x1 [expr {$y - $reach}] $x2 [expr {$y + $reach}]
        set yc [expr {$base + $track_pitch * [lsearch $nets $net]}]
        paint_box m3   $x1 [expr {$y - $reach - 0.05}] $x2 [expr {$yc + 0.15}]
        paint_box via3 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
        lappend span($net) $x
    }

    if {[llength $quiet]} {
        set xs [lsort -real [concat {*}[lmap net $quiet { set span($net) }]]]
        set span(shield) [list \
            [expr {min([lindex $xs 0] - 1.0, $::rows_x - 2.6)}] \
            [expr {[lindex $xs end] + 1.0}]]
    }
    set index 0
    foreach net $nets {
        set xs [lsort -real $span($net)]
        set yc [expr {$base + $track_pitch * $index}]
        incr index
        if {$net eq "shield"} { set net vin }
        lappend ::tracks [list $net $yc [lindex $xs 0] [lindex $xs end]]
    }
    return [expr {$base + $track_pitch * ([llength $nets] - 1) + 0.15}]
}

# Lay a row, then its channel; returns the y where the next row may start.
proc row_with_channel {x y segments} {
    lassign [row $x $y $segments] x_end top first
    lappend ::row_ends $x_end
    set base [expr {$top + 1.5 + 0.15}]
    return [expr {[channel $first $base] + 2.5}]
}

#------------------------------------------------------------------------------
# Resistors
#------------------------------------------------------------------------------
# Straight bars joined in series on Metal2 at alternate ends, because the
# generator's snake extracts with both ends on one net.
proc resistor_bank {name x y bars length ends body args} {
    set labels {B}
    for {set i 0} {$i < $bars} {incr i} { lappend labels R1_$i R2_$i }
    lassign [place rppd $name $x $y $labels w 0.5 l $length m 1 nx $bars \
        snake 0 bar 0 {*}$args] bbox points
    for {set i 0} {$i < $bars - 1} {incr i} {
        set end [expr {$i % 2 ? "R1" : "R2"}]
        lassign [dict get $points ${end}_$i] xa ya
        lassign [dict get $points ${end}_[expr {$i + 1}]] xb yb
        paint_box m2 [expr {$xa - 0.15}] [expr {$ya - 0.1}] \
                     [expr {$xb + 0.15}] [expr {$ya + 0.1}]
    }
    lassign $ends first last
    terminal $first {*}[dict get $points R1_0] pad
    terminal $last  {*}[dict get $points R1_[expr {$bars - 1}]] pad

    # body contact on the ring's lower side, rising between the bars
    lassign [dict get $points B] xb yb
    paint_box m1 [expr {$xb - 0.25}] [expr {$yb - 0.25}] \
                 [expr {$xb + 0.25}] [expr {$yb + 0.25}]
    terminal $body $xb $yb tap
    return $bbox
}

set first [llength $terminals]
set rvcn [resistor_bank rvcn 2.0 2.0 2 77 {bias nb} vss]
set rvcp [resistor_bank rvcp [expr {[lindex $rvcn 2] + 2.5}] 2.0 8 76.875 \
    {gp mir} vin n_guard 1]
set resistor_terminals [lrange $terminals $first end]
set terminals [lrange $terminals 0 [expr {$first - 1}]]
set rows_x [expr {[lindex $rvcp 2] + 4.0}]

#------------------------------------------------------------------------------
# NMOS rows
#------------------------------------------------------------------------------
proc repeat {count finger} { lrepeat $count $finger }

set dn2  {n 5 2 vss vss vss}
set msa  {n 5 2 fold_a nb vss}
set msb  {n 5 2 fold_b nb vss}
set y 2.0
set y [row_with_channel $rows_x $y [list [list vss [concat \
    [list $dn2 $msa $msb $msa $msb $msa $msb $dn2] \
    [repeat 4 {n 5 2 nbs nb vss}] \
    [repeat 2 {n 5 2 pt nb vss}] \
    [list {n 4 2 idle nb vss}]]]]]

set dn1  {n 5 1 vss vss vss}
set mca  {n 5 1 eo bias fold_a}
set mcb  {n 5 1 mir bias fold_b}
set y [row_with_channel $rows_x $y [list [list vss [concat \
    [list $dn1 $mca $mcb $mca $mcb $dn1 {n 1 0.6 eo eq_h mir}] \
    [repeat 2 {n 5 0.6 eo cal_hb eo_s}] \
    [list {n 2 0.6 vfb cal_hb vfbi} {n 2 0.6 vref cal_h vfbi} \
          {n 1 0.6 gis cal_hb vss}]]] \
    [list nbs [repeat 2 {n 5 1 nb bias nbs}] vin]]]

set y [row_with_channel $rows_x $y [list [list vss \
    [list {n 0.5 150 mir idle vss}]]]]

#------------------------------------------------------------------------------
# Input pair and soft-start device
#------------------------------------------------------------------------------
# Two rows of A B C C B A over C B A A B C, so each device's centroid is the
# array's centre. Dummies at the row ends.
set dp  {p 10 2 tail tail tail}
set m1  {p 10 2 fold_a vfbi tail}
set m2  {p 10 2 fold_b vref tail}
set mss {p 10 2 fold_b ss tail}
set y [row_with_channel $rows_x $y [list [list tail \
    [list $dp $m1 $m2 $mss $mss $m2 $m1 $dp]]]]
set y [row_with_channel $rows_x $y [list [list tail \
    [list $dp $mss $m2 $m1 $m1 $m2 $mss $dp]]]]

#------------------------------------------------------------------------------
# PMOS rows
#------------------------------------------------------------------------------
set dp2 {p 4 2 vin vin vin}
set dp1 {p 4 1 vin vin vin}
set mp3 {p 4 2 xp3 gp vin}
set mp4 {p 4 2 xp4 gp vin}
set mp5 {p 4 1 gp mir xp3}
set mp6 {p 4 1 eo mir xp4}
set y [row_with_channel $rows_x $y [list [list vin [concat \
    [list $dp2 $mp3 $mp4 $mp3 $mp4 $dp2 $dp1 $mp5 $mp6 $mp5 $mp6 $dp1] \
    [list {p 1 0.5 eo eq_hb mir} {p 0.5 4 mir cal_hb gis}] \
    [repeat 2 {p 5 2 pt pt vin}] \
    [repeat 4 {p 5 2 tail pt vin}] \
    [list {p 0.5 40 id1 id1 vin}]]]]]

set y [row_with_channel $rows_x $y [list \
    [list eo  [repeat 4 {p 5 0.5 eo gis eo_s}]] \
    [list id1 [list {p 0.5 40 idle idle id1}]]]]

# resistor ends and bodies on the top channel
set first [llength $terminals]
set terminals [concat $terminals $resistor_terminals]
set y [expr {max($y, [lindex $rvcp 3] + 2.0)}]
set top [channel $first $y]

#------------------------------------------------------------------------------
# Trunks and ports
#------------------------------------------------------------------------------
set ports {vin vss vref vfb ss eo eo_s mir fold_a fold_b bias cal_h cal_hb
           eq_h eq_hb}
foreach entry $tracks {
    dict lappend channels [lindex $entry 0] $entry
}
# The mirror's gate nets carry VIN's ripple, and every femtofarad from them
# to ground or to the NMOS bias costs rejection, as does eo's wiring. Their
# terminals lie near the rows' left ends, so their trunks run there, short
# and away from the other trunks. eo's stands clear of the mirror's.
set left_trunks {mir -1.6 gp -2.4 eo -3.6}
set trunk_x [expr {[tcl::mathfunc::max {*}$row_ends] + 2.0}]
set index 0
dict for {net entries} $channels {
    if {[llength $entries] < 2 && $net ni $ports} {
        lassign [lindex $entries 0] net yc xa xb
        paint_box m4 [expr {$xa - 0.15}] [expr {$yc - 0.15}] \
                     [expr {$xb + 0.15}] [expr {$yc + 0.15}]
        continue
    }
    if {[dict exists $left_trunks $net]} {
        set x [expr {$rows_x + [dict get $left_trunks $net]}]
    } else {
        set x [expr {$trunk_x + $trunk_pitch * $index}]
        incr index
    }
    set ys {}
    foreach entry $entries {
        lassign $entry net yc xa xb
        paint_box m4 [expr {min($xa, $x) - 0.15}] [expr {$yc - 0.15}] \
                     [expr {max($xb, $x) + 0.15}] [expr {$yc + 0.15}]
        paint_box via4 [expr {$x - 0.15}] [expr {$yc - 0.15}] \
                       [expr {$x + 0.15}] [expr {$yc + 0.15}]
        lappend ys $yc
    }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.15}]
    set y2 [expr {[lindex $ys end] + 0.15}]
    if {$y2 - $y1 < 2.0} { set y2 [expr {$y1 + 2.0}] }
    paint_box m5 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {$net in $ports} {
        box [expr {$x - 0.15}] [expr {$y2 - 0.5}] [expr {$x + 0.15}] $y2
        label $net c metal5
        set number [expr {[lsearch $ports $net] + 1}]
        port make $number
    }
}

#------------------------------------------------------------------------------
# Isolated p-well
#------------------------------------------------------------------------------
# name, body net, nBuLay ring net, as scripts/well_rings.py checks them
set isolated_wells {
    bias_cascode  nbs  vin
}

# An inner net of the table is named on a device terminal's Metal3 stub,
# not on the well's tap, so that a tap on the wrong net shows.
foreach {well body ring} $isolated_wells {
    foreach net [list $body $ring] {
        if {$net in $ports} continue
        foreach t $terminals {
            lassign $t name x y kind
            if {$name eq $net && $kind eq "column"} {
                box $x $y $x $y
                label $net c m3
                break
            }
        }
    }
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
select top cell
writeall force
gds write ea_magic.gds
quit -noprompt
