#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# merge_fingers.tcl  parallel MOS fingers of an extraction merged
#------------------------------------------------------------------------------
# The kit's MOS subcircuits take w as the whole device's width and ng as
# its finger count (each finger is w/ng wide), as the schematics write
# them. Their mismatch draws scale with the whole device, for example in
# sg13_hv_nmos of the SG13G2 MOS models with mismatch (PSP 103.6):
#
#   + w='agauss(w, sg13g2_hv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
#   + l='agauss(l, sg13g2_hv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
#   + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), ...)'
#   + factuo='agauss(1, sg13g2_hv_nmos_factuo_mm/sqrt(m*l*w*1e12), ...)'
#
# so a merged device draws the threshold and mobility spread of its
# fingers taken together. The w and l draws (3 nm for hv, 4 nm and 2 nm for
# lv) are not scaled by area and become one draw for the whole device, as
# on the schematic's multi-finger devices. The kit divides an lv device's
# outer fringe capacitance (cfrw) by ng, so a merged lv device counts it
# once where its fingers counted it once each.

namespace eval merge {
    variable models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable summed {w ad as pd ps ng}
    variable scales {meg 1e6 g 1e9 t 1e12 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 meg 9 g}
}

#------------------------------------------------------------------------------
# Numbers
#------------------------------------------------------------------------------
proc merge::number {text} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa*[dict get $scales [string tolower $suffix]]}]
}

proc merge::format_number {value} {
    variable prefixes
    if {$value == 0} {
        return 0
    }
    set exponent [expr {3*int(floor(log10(abs($value))/3.0 + 1e-9))}]
    set exponent [expr {min(max($exponent, -15), 9)}]
    set mantissa [format %.12g [expr {$value/pow(10, $exponent)}]]
    return $mantissa[dict get $prefixes $exponent]
}

#------------------------------------------------------------------------------
# Netlist text
#------------------------------------------------------------------------------
# Items in file order, each {kind lines text}. Comment and blank lines are
# items of their own; a continuation line joins the last statement.
proc merge::items {text} {
    set items {}
    set last -1
    foreach raw [split $text \n] {
        set raw [string trimright $raw \r]
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            lappend items [list comment [list $raw] {}]
        } elseif {[string index $line 0] eq "+"} {
            if {$last < 0} {
                error "continuation line with no statement before it: $raw"
            }
            lassign [lindex $items $last] kind lines joined
            lset items $last [list statement [concat $lines [list $raw]] \
                "$joined [string range $line 1 end]"]
        } else {
            lappend items [list statement [list $raw] $line]
            set last [expr {[llength $items] - 1}]
        }
    }
    # split leaves one empty item after a closing newline
    if {[llength $items] && [lindex $items end 1] eq {{}}} {
        set items [lrange $items 0 end-1]
    }
    return $items
}

# A MOS line of the listed models as a dict, or {} for any other line
proc merge::device {text} {
    variable models
    set text [regsub {(;|\$\s).*$} $text ""]
    regsub -all {\s*=\s*} $text = text
    set words [regexp -all -inline {\S+} $text]
    if {![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0 && ![llength $params]} {
            lappend positional $word
        } elseif {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "unreadable parameter '$word' in: $text"
        } else {
            set name [string tolower $name]
            if {[dict exists $params $name]} {
                error "parameter $name given twice in: $text"
            }
            dict set params $name $value
        }
    }
    set model [string tolower [lindex $positional end]]
    if {$model ni $models} {
        foreach word $positional {
            if {[string tolower $word] in $models} {
                error "MOS model $word not after exactly four nets in: $text"
            }
        }
        return {}
    }
    if {[llength $positional] != 5} {
        error "MOS device without exactly four nets: $text"
    }
    foreach name {w l} {
        if {![dict exists $params $name]} {
            error "MOS device without $name: $text"
        }
    }
    dict for {name value} $params {
        if {$name in {w l ad as pd ps ng m}} {
            number $value
        }
    }
    lassign $positional drain gate source body
    return [dict create name [lindex $words 0] model $model \
        drain $drain gate $gate source $source body $body params $params]
}

proc merge::group_key {scope device} {
    set nets {}
    foreach net {drain gate source body} {
        lappend nets [string tolower [dict get $device $net]]
    }
    lassign $nets drain gate source body
    set length [format_number [number [dict get $device params l]]]
    return [list $scope [dict get $device model] $length $gate $body \
        [lsort [list $drain $source]]]
}

# Two values of a parameter agree as numbers, or else as text
proc merge::same {a b} {
    if {[catch {number $a} x] || [catch {number $b} y]} {
        return [string equal -nocase $a $b]
    }
    return [expr {$x == $y || abs($x - $y) <= 1e-9*max(abs($x), abs($y))}]
}

# One device from the fingers of a group, oriented as the first finger.
# A finger listed with drain and source the other way round adds its
# source junction to the drain's and its drain junction to the source's.
proc merge::combine {fingers} {
    variable summed
    set first  [lindex $fingers 0]
    set params [dict get $first params]
    set names  [lsort [dict keys $params]]
    set totals [dict create ng 0]
    foreach name {w ad as pd ps} {
        if {[dict exists $params $name]} {
            dict set totals $name 0.0
        }
    }
    foreach finger $fingers {
        set own [dict get $finger params]
        set label [dict get $finger name]
        foreach name [lsort -unique [concat $names [dict keys $own]]] {
            if {$name eq "ng"} continue
            if {![dict exists $own $name] || ![dict exists $params $name]} {
                error "fingers [dict get $first name] and $label differ in whether they give $name"
            }
            if {$name ni $summed && ![same [dict get $own $name] [dict get $params $name]]} {
                error "fingers [dict get $first name] and $label differ in $name"
            }
        }
        set swapped [expr {
            ![string equal -nocase [dict get $finger drain] [dict get $finger source]] &&
            [string equal -nocase [dict get $finger drain] [dict get $first source]]}]
        foreach name {w ad as pd ps} {
            if {![dict exists $own $name]} continue
            set from $name
            if {$swapped} {
                set from [string map {ad as as ad pd ps ps pd} $name]
            }
            dict set totals $name [expr {[dict get $totals $name] + [number [dict get $own $from]]}]
        }
        set count 1
        if {[dict exists $own ng]} {
            set count [number [dict get $own ng]]
        }
        dict incr totals ng [expr {int(round($count))}]
    }

    # the first finger's order, ng after l where it had none
    set words {}
    foreach net {name drain gate source body model} {
        lappend words [dict get $first $net]
    }
    dict for {name value} $params {
        if {$name eq "ng"} continue
        if {[dict exists $totals $name]} {
            set value [format_number [dict get $totals $name]]
        }
        lappend words $name=$value
        if {$name eq "l"} {
            lappend words ng=[dict get $totals ng]
        }
    }
    return [join $words " "]
}

#------------------------------------------------------------------------------
# Merge
#------------------------------------------------------------------------------
# Returns the merged text and the counts of MOS lines and devices.
proc merge::netlist {text} {
    set items [items $text]
    set scope {}
    set groups [dict create]
    set keys {}
    set fingers 0
    foreach item $items {
        lassign $item kind lines line
        if {$kind ne "statement"} {
            lappend keys {}
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            if {$scope ne ""} {
                error "subcircuit $scope has no .ends before the next .subckt"
            }
            set scope [lindex $words 1]
            if {$scope eq ""} {
                error ".subckt without a name"
            }
            lappend keys {}
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            if {$scope eq ""} {
                error ".ends without .subckt"
            }
            set scope {}
            lappend keys {}
            continue
        }
        set device [device $line]
        if {![llength $device]} {
            lappend keys {}
            continue
        }
        if {$scope eq ""} {
            error "MOS device outside a subcircuit: $line"
        }
        set key [group_key $scope $device]
        dict lappend groups $key $device
        lappend keys $key
        incr fingers
    }
    if {$scope ne ""} {
        error "subcircuit $scope has no .ends"
    }
    if {![dict size $groups]} {
        error "no MOS device of the kit's models found"
    }

    set output {}
    set written [dict create]
    foreach item $items key $keys {
        lassign $item kind lines
        if {$key eq {}} {
            lappend output {*}$lines
            continue
        }
        set group [dict get $groups $key]
        if {[llength $group] == 1} {
            lappend output {*}$lines
        } elseif {![dict exists $written $key]} {
            lappend output [combine $group]
            dict set written $key 1
        }
    }
    return [list [join $output \n] $fingers [dict size $groups]]
}

proc merge::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The target is written whole or not at all.
proc merge::run {source target} {
    lassign [netlist [read_text $source]] text fingers devices
    set partial $target.partial
    set channel [open $partial w]
    puts $channel "* Generated by scripts/merge_fingers.tcl from $source, do not edit."
    puts $channel "* $fingers MOS fingers merged into $devices devices."
    puts $channel $text
    close $channel
    file rename -force $partial $target
    return [list $fingers $devices]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "merge_fingers.tcl"} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 1
    }
    lassign $::argv source target
    if {[catch {merge::run $source $target} counts]} {
        puts stderr "merge_fingers: $source: $counts"
        file delete -force $target.partial
        exit 1
    }
    puts "merge_fingers: $target, [lindex $counts 0] MOS fingers into [lindex $counts 1] devices"
}
