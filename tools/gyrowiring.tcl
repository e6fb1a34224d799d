#!/usr/bin/env tclsh
# gyrowiring: wiring table of the drawn tank

lappend auto_path [file dirname [file normalize [info script]]]
package require gyrosize

# Read the options
proc usage {} {
    puts stderr "usage: tclsh tools/gyrowiring.tcl PARAM NETLIST OUT ?WORK?"
    exit 2
}
if {[llength $argv] < 3 || [llength $argv] > 4} {
    usage
}
lassign $argv param netlist out work
if {$work eq ""} {
    set work build/gyrowiring
}

# Take the predicted f0 at tt and code 4 from the parameter file
proc predicted_f0 {path} {
    if {![file readable $path]} {
        error "gyrowiring: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+pred_f0_tt_c4\s*=\s*(\S+)\s*$} $text -> value]} {
        error "gyrowiring: $path holds no pred_f0_tt_c4"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "gyrowiring: pred_f0_tt_c4 in $path is not a positive number: $value"
    }
    expr {$value * 1e9}
}

# Measure the wiring at that frequency and write the table
if {[catch {
    set frequency [predicted_f0 $param]
    if {![file readable $netlist]} {
        error "gyrowiring: cannot read the extracted netlist $netlist"
    }
    puts [format "gyrowiring: reading %s at %.4f GHz" $netlist [expr {$frequency / 1e9}]]
    set table [::gyrosize::wiring::measure ihp-sg13g2 $netlist [::gyrosize::wiring::tank_nets] $frequency $work]
    ::gyrosize::wiring::write $out $table [list "tclsh tools/gyrowiring.tcl $param $netlist $out" \
        "from the layout of the sizing whose parameter file is $param"]
} message]} {
    puts stderr $message
    exit 1
}
puts "gyrowiring: wrote $out"
