#------------------------------------------------------------------------------
# cal.tcl  offset search and trimmed VOUT, one ngspice run
#------------------------------------------------------------------------------
# Run by signoff from the project root, once a corner and sample.
set root [pwd]
source [file join $root benches lib figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "cal: environment variable $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)

# deck: header, cells, core, then the search
set body [open [file join $root benches cal_search.sp]]
set search [read $body]
close $body
set deck [open [file join $dir cal_run.sp] w]
puts $deck "cal_run offset search at $::env(SIGNOFF_CORNER)"
puts $deck ".include $::env(SIGNOFF_HEADER)"
puts $deck ".include $::env(SIGNOFF_NETLIST)"
puts $deck ".include [file join $root analog ldo_core.sp]"
puts $deck ".include [file join $root benches include nodeset.inc]"
puts $deck [join [lrange [split $search \n] 1 end] \n]
close $deck

# The kit's compact models are OSDI; ngspice loads them from .spiceinit.
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach model [lsort [glob -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
    puts $init "osdi $model"
}
close $init

cd $dir
if {[catch {exec ngspice -b cal_run.sp > cal_run.log 2>@1} message]} {
    puts stderr "cal: ngspice failed: $message"
    exit 1
}
set log [open cal_run.log]
set output [read $log]
close $log
if {[regexp -line {^(Error|.*[Ff]atal).*$} $output line]} {
    puts stderr "cal: ngspice reported: $line"
    exit 1
}

# The search prints its own figures as "figure NAME = value"; meas and
# simulator lines are left out.
set printed {}
foreach line [split $output \n] {
    if {[regexp {^figure (.*)$} $line -> figure]} {
        lappend printed $figure
    }
}

if {[catch {
    set found   [figures::parse [join $printed \n]]
    set decided [figures::series $found eo_minus_mir_mv 5]
    set stops   [figures::series $found stop_us 11]
    set expected {8 8.5 9.5 10 11 11.5 12.5 13 14 14.5 25}
    foreach stop $stops want $expected {
        if {abs($stop - $want) > 0.01} {
            error "the search stopped at $stop us, not $want us"
        }
    }
    if {abs([figures::single $found end_us] - 29) > 0.01} {
        error "the transient ended at [figures::single $found end_us] us, not 29 us"
    }
    set code    [figures::single $found code_found]
    set after   [figures::single $found error_after_mv]
    set before  [figures::single $found error_before_mv]
} message]} {
    puts stderr "cal: $message"
    exit 1
}

foreach value $decided {
    puts "eo_minus_mir_mv = $value"
}
puts "code_found = $code"
puts "error_after_mv = $after"
puts "error_before_mv = $before"
