#!/usr/bin/env tclsh
# gyrosize: sizing tool of the gyrator tank

lappend auto_path [file dirname [file normalize [info script]]]
package require cmdline
package require gyrosize

set usage "tclsh tools/gyrosize.tcl ?options?

Sizes the gyrator tank for a target frequency and a power budget and writes
DIR/NAME.tcl for xschem and Magic and DIR/NAME.param for the benches.
Options:"
set options [list \
    {target.arg 2.5 "target frequency at tt and trim code 4, in GHz"} \
    {budget.arg 2.5 "power budget, total supply current at 1.2 V in mA"} \
    {name.arg gyro_osc "name of the sizing"} \
    {kit.arg ihp-sg13g2 "process kit"} \
    {reference.arg vbe_r "reference current: flat, vbe_r or delta_vbe"} \
    {limits.arg signoff/gyro_osc.limits.toml "locked limits file"} \
    {outdir.arg sizing "folder of the sizing files"} \
    {work.arg build/gyrosize "folder of the ngspice runs"} \
    [list jobs.arg [::gyrosize::spice::cores] "ngspice runs at a time"] \
]

# Read the options
set given $argv
if {[catch {cmdline::getoptions argv $options $usage} parsed]} {
    if {[lindex $::errorCode 1] eq "USAGE" && [lsearch -regexp $given {^--?(help|\?)$}] >= 0} {
        puts $parsed
        exit 0
    }
    puts stderr $parsed
    exit 2
}
if {[llength $argv]} {
    puts stderr "gyrosize: unexpected arguments: $argv"
    exit 2
}
foreach key {target budget} {
    if {![string is double -strict [dict get $parsed $key]]} {
        puts stderr "gyrosize: --$key [dict get $parsed $key] is not a number"
        exit 2
    }
}
if {![string is integer -strict [dict get $parsed jobs]] || [dict get $parsed jobs] < 1} {
    puts stderr "gyrosize: --jobs [dict get $parsed jobs] is not a positive count"
    exit 2
}
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $parsed name]]} {
    puts stderr "gyrosize: --name [dict get $parsed name] is not a plain name"
    exit 2
}

# Size, then write both files
set name [dict get $parsed name]
set command "tclsh tools/gyrosize.tcl --target [dict get $parsed target] --budget [dict get $parsed budget] --name $name"
foreach key {kit reference} default {ihp-sg13g2 vbe_r} {
    if {[dict get $parsed $key] ne $default} {
        append command " --$key [dict get $parsed $key]"
    }
}
set started [clock milliseconds]
if {[catch {::gyrosize::flow::size $parsed} result options]} {
    puts stderr $result
    if {![string match "gyrosize: *" $result] && ![string match "*pass at *failed:*" $result]} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
set folder [dict get $parsed outdir]
::gyrosize::output::write_sizing [file join $folder $name.tcl] $name $command [dict get $result design]
::gyrosize::output::write_param [file join $folder $name.param] $name $command $result
::gyrosize::design::progress "wrote [file join $folder $name.tcl] and [file join $folder $name.param]"

# Report the nominal point
set point [dict get $result predictions tt 4]
set hand [dict get $point hand]
::gyrosize::design::progress [format "tt, code 4: f0 %.3f GHz, Re Zin %.1f Ohm, margin %.2f, core relation %.1f Ohm" \
    [expr {[dict get $point f0] / 1e9}] [dict get $point rezin] [dict get $point margin] [dict get $hand re]]
lassign [::gyrosize::design::dc_report [dict get $result predictions] [dict get $result corners]] cold vsd vbc kept
::gyrosize::design::progress [format "%s, code 7: %.3f V across the load, %.3f V forward on the sensing pair, %s" \
    $cold $vsd $vbc [expr {$kept ? "inside the operating-point budget" : "outside the operating-point budget, which the tool reports and does not hold"}]]
::gyrosize::design::progress [format "done in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
