#------------------------------------------------------------------------------
# wells.tcl  isolbox junctions of the drawn isolated p-wells
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval wells {
    variable substrate vss
    variable geometry  {w l aw pw ab pb}
    variable areas     {aw ab}
    variable tolerance 0.01
}

proc wells::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE value in SI units, such as 2930.93p or 1meg
proc wells::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> number suffix]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

#------------------------------------------------------------------------------
# Ring check output
#------------------------------------------------------------------------------
# The lines that well_rings.py printed for one block, as a list of dicts.
# The file is kept only when the check passed, so violations or a count
# that disagrees with the well lines mean a garbled file.
proc wells::rings {path} {
    variable geometry
    set keys [concat {name body ring} $geometry]
    set result {}
    set count ""
    set violations ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^wells = ([0-9]+)$} $line -> count]} continue
        if {[regexp {^ring_violations = ([0-9]+)$} $line -> violations]} continue
        if {[string match "violation *" $line]} {
            error "$path: $line"
        }
        if {[lindex $line 0] ne "well" || [llength $line] % 2 != 1} {
            error "$path: unparsed line: $line"
        }
        set well [lrange $line 1 end]
        foreach key $keys {
            if {![dict exists $well $key]} {
                error "$path: well line without $key: $line"
            }
        }
        if {[dict size $well] != [llength $keys]} {
            error "$path: well line with unknown or repeated keys: $line"
        }
        foreach key $geometry {
            set value [dict get $well $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $key is not a positive number: $line"
            }
        }
        foreach key {name body ring} {
            if {![regexp {^[a-z_][a-z0-9_]*$} [dict get $well $key]]} {
                error "$path: well line without a $key net: $line"
            }
        }
        lappend result $well
    }
    if {$count eq "" || $violations eq ""} {
        error "$path: no wells or ring_violations line"
    }
    if {$violations != 0} {
        error "$path: $violations ring violations"
    }
    if {$count != [llength $result]} {
        error "$path: wells = $count, but [llength $result] well lines"
    }
    return $result
}

# {name body ring ...} of the "set isolated_wells" table of a layout script
proc wells::table {path} {
    set found [regexp -all -inline -lineanchor {^set isolated_wells \{([^{}]*)\}} [read_text $path]]
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] isolated_wells tables, not one"
    }
    set words [lindex $found 1]
    if {![llength $words] || [llength $words] % 3} {
        error "$path: isolated_wells is not triples of name, body and ring"
    }
    return $words
}

# The wells of a drawn block, exactly one for each entry of its table
proc wells::drawn {wells_path table_path} {
    set found [rings $wells_path]
    set result {}
    foreach {name body ring} [table $table_path] {
        set matches {}
        foreach well $found {
            if {[dict get $well name] eq $name} {
                lappend matches $well
            }
        }
        if {[llength $matches] != 1} {
            error "$wells_path: [llength $matches] geometry lines for well $name, not one"
        }
        set well [lindex $matches 0]
        if {[dict get $well body] ne $body || [dict get $well ring] ne $ring} {
            error "$wells_path: well $name has body [dict get $well body] and ring\
                [dict get $well ring], the table $body and $ring"
        }
        lappend result $well
    }
    if {[llength $result] != [llength $found]} {
        error "$wells_path: [llength $found] wells, the table lists [llength $result]"
    }
    return $result
}

# {block {ports wells} ...} of the drawn blocks, with the ports that the
# netlist text gives each block
proc wells::blocks {root text names} {
    set result [dict create]
    foreach block $names {
        set path [file join $root build layout $block.wells]
        if {![file isfile $path]} {
            error "$path: no such file (make well-rings writes it)"
        }
        set found [drawn $path [file join $root layout $block.tcl]]
        dict set result $block [list [lindex [subckt_nets $text $block] 0] $found]
    }
    return $result
}

# Wells with the body or the ring on a net inside the block
proc wells::inner {wells ports} {
    set result {}
    foreach well $wells {
        if {[dict get $well body] ni $ports || [dict get $well ring] ni $ports} {
            lappend result $well
        }
    }
    return $result
}

# The kit's isolbox (isolated p-well, ring and nBuLay, substrate) is
# given the drawn areas and perimeters, because its own formulas assume a
# 1.05 um ring.
proc wells::isolbox_line {well substrate} {
    variable geometry
    variable areas
    set line "xwell_[dict get $well name] [dict get $well body] [dict get $well ring] $substrate isolbox"
    foreach key $geometry {
        set unit [expr {$key in $areas ? "p" : "u"}]
        append line " $key=[dict get $well $key]$unit"
    }
    return $line
}

#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------
# {ports nets} of one subcircuit; nets holds every node of its elements
proc wells::subckt_nets {text cell} {
    set cell [string tolower $cell]
    set ports ""
    set nets {}
    set inside 0
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$ports ne ""} {
                error "subcircuit $cell is defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} break
                lappend ports $word
            }
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend positional $word
        }
        switch -- [string index $first 0] {
            x - m   { lappend nets {*}[lrange $positional 0 end-1] }
            .       {}
            default { lappend nets {*}[lrange $positional 0 1] }
        }
    }
    if {$ports eq ""} {
        error "no subcircuit $cell"
    }
    return [list $ports [lsort -unique [concat $ports $nets]]]
}

# The text with the lines added ahead of the subcircuit's .ends. Every
# node of a line must already be a net of the subcircuit.
proc wells::add_devices {text cell lines} {
    lassign [subckt_nets $text $cell] ports nets
    foreach line $lines {
        set positional {}
        foreach word [regexp -all -inline {\S+} [string tolower $line]] {
            if {[string first = $word] < 0} {
                lappend positional $word
            }
        }
        foreach net [lrange $positional 1 end-1] {
            if {$net ni $nets} {
                error "$cell has no net $net for: $line"
            }
        }
    }
    set result {}
    set inside 0
    foreach raw [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[string tolower $cell](\\s|\$)" $raw]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends\M} $raw]} {
            lappend result {*}$lines
            set inside 0
        }
        lappend result $raw
    }
    return [join $result \n]
}

#------------------------------------------------------------------------------
# Junctions placed in ldo_core
#------------------------------------------------------------------------------
# isolbox instances of a subcircuit as {name nodes params}, params in SI
proc wells::isolboxes {text cell} {
    set result {}
    set inside 0
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside || [string index [lindex $words 0] 0] ne "x"} continue
        set positional {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=(.+)$} $word -> key value]} {
                dict set params $key [spice_number $value]
            } else {
                lappend positional $word
            }
        }
        if {[lindex $positional end] ne "isolbox"} continue
        if {[llength $positional] != 4} {
            error "[lindex $words 0]: an isolbox needs 3 nodes: $line"
        }
        lappend result [list [lindex $words 0] [lrange $positional 0 2] $params]
    }
    return $result
}

# Nodes of the one instance of block in cell, by port
proc wells::instance_map {text cell block ports} {
    set found {}
    set inside 0
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside} continue
        if {[string index [lindex $words 0] 0] ne "x" || [lindex $words end] ne $block} continue
        lappend found [lrange $words 1 end-1]
    }
    if {[llength $found] != 1} {
        error "$cell holds [llength $found] instances of $block, not one"
    }
    set nodes [lindex $found 0]
    if {[llength $nodes] != [llength $ports]} {
        error "$cell: the instance of $block has [llength $nodes] nodes, the block [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    return $map
}

# Every well of a block with both nets on its ports must have exactly one
# isolbox in cell beside the block, on the same nets and within the
# tolerance of the drawn geometry, and every isolbox in cell must be one
# of those. blocks is {block {ports wells} ...}. Returns the count.
proc wells::check_core {text cell blocks substrate} {
    variable geometry
    variable areas
    variable tolerance
    set boxes [isolboxes $text $cell]
    set used {}
    dict for {block entry} $blocks {
        lassign $entry ports found
        if {$substrate ni $ports} {
            error "$block has no port $substrate"
        }
        set map [instance_map $text $cell $block $ports]
        foreach well $found {
            if {$well in [inner $found $ports]} continue
            set nodes [list [dict get $map [dict get $well body]] \
                [dict get $map [dict get $well ring]] [dict get $map $substrate]]
            set matches {}
            foreach box $boxes {
                if {[lindex $box 1] eq $nodes} {
                    lappend matches $box
                }
            }
            if {[llength $matches] != 1} {
                error "$cell: [llength $matches] isolbox on $nodes for ${block}'s well\
                    [dict get $well name], not one"
            }
            lassign [lindex $matches 0] name nodes params
            foreach key $geometry {
                if {![dict exists $params $key]} {
                    error "$cell: $name gives no $key"
                }
                set scale [expr {$key in $areas ? 1e-12 : 1e-6}]
                set drawn [dict get $well $key]
                set given [expr {[dict get $params $key] / $scale}]
                if {abs($given - $drawn) > $tolerance * $drawn} {
                    error "$cell: $name has $key $given, the drawn well $drawn"
                }
            }
            lappend used $name
        }
    }
    foreach box $boxes {
        if {[lindex $box 0] ni $used} {
            error "$cell: [lindex $box 0] on [lindex $box 1] belongs to no drawn well on ports"
        }
    }
    return [llength $used]
}
