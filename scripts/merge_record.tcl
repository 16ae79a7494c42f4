#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# merge_record.tcl  one row on merged and finger-by-finger netlists
#------------------------------------------------------------------------------
namespace eval record {
    variable tolerance 0.1
}

# A row's value and unit at one place from signoff's spec/values.csv
proc record::figure {text row where} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values table without its header line"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "unreadable line in the values table: $line"
        }
        lassign $fields name place value unit
        if {$name ne $row || $place ne $where} continue
        if {$found ne {}} {
            error "$row at $where is in the values table twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$row at $where is not a number: $value"
        }
        set found [list $value $unit]
    }
    if {$found eq {}} {
        error "$row at $where is not in the values table"
    }
    return $found
}

# merged less finger-by-finger, and whether it is within the tolerance
proc record::compare {merged fingers} {
    variable tolerance
    set difference [expr {$merged - $fingers}]
    return [list $difference [expr {abs($difference) <= $tolerance}]]
}

proc record::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc record::simulate {config bench corner out args} {
    set start [clock milliseconds]
    exec signoff sim $config $bench --corner $corner --samples 0 --out $out {*}$args >@ stdout 2>@ stderr
    return [expr {([clock milliseconds] - $start)/1000.0}]
}

proc record::run {config bench row corner out} {
    variable tolerance
    set merged_s  [simulate $config $bench $corner $out/merged]
    set fingers_s [simulate $config $bench $corner $out/fingers -D merged=]
    lassign [figure [read_text $out/merged/spec/values.csv] $row $corner] merged unit
    lassign [figure [read_text $out/fingers/spec/values.csv] $row $corner] fingers
    lassign [compare $merged $fingers] difference within
    puts [format "%s at %s: merged %s %s in %.0f s, Magic's fingers %s %s in %.0f s" \
        $row $corner $merged $unit $merged_s $fingers $unit $fingers_s]
    puts [format "difference %.4f %s (at most %s)" $difference $unit $tolerance]
    return $within
}

if {[info exists ::argv0] && [file tail $::argv0] eq "merge_record.tcl"} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: tclsh scripts/merge_record.tcl CONFIG BENCH ROW CORNER OUT"
        exit 1
    }
    if {[catch {record::run {*}$::argv} within]} {
        puts stderr "merge_record: $within"
        exit 1
    }
    exit [expr {!$within}]
}
