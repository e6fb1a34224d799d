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
    {target.arg 2.2 "large-signal frequency of the tank at tt and trim code 4, in GHz"} \
    {budget.arg 2.5 "power budget, total supply current at 1.2 V in mA"} \
    {name.arg gyro_osc "name of the sizing"} \
    {kit.arg ihp-sg13g2 "process kit"} \
    {reference.arg measured "reference spread: measured, or the models flat, vbe_r or delta_vbe"} \
    {limits.arg signoff/gyro_osc.limits.toml "locked limits file"} \
    {outdir.arg sizing "folder of the sizing files"} \
    {work.arg build/gyrosize "folder of the ngspice runs"} \
    {wiring.arg "" "wiring table of an extracted tank to add to the nodal solve and the lumped model"} \
    {tank.arg "" "sizing file whose tank is kept: size only the bias cell and the buffer for it, and hold every budget"} \
    {close.arg 0 "close the sizing through the layout in at most this many passes of sizing, drawing and extraction"} \
    {follower.arg 0.0 "share of its own code-0 current that each follower carries on top of it at code 0"} \
    {follower-scale.arg 1.0 "each follower's code-7 current over the pair's side current"} \
    {ptat.arg 0.0 "share of each line's code-0 current that the PTAT legs give at tt"} \
    {degeneration.arg 0.0 "resistance of each follower's emitter resistor at tt, in Ohm"} \
    {load-length.arg 1.5 "length of each load in um"} \
    {buffer-pad.arg 3.2 "side of the buffer's input padding capacitor in um, 0 for none"} \
    {all-codes "run the lumped model at every trim code, not only at the held codes 0, 4 and 7"} \
    {rf-length.arg 0 "search only this length of Rf in um, 0 for every length"} \
    {study "carry the closest candidate through to its figures and write it, with the budgets it breaks, instead of refusing"} \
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
if {![string is integer -strict [dict get $parsed close]] || [dict get $parsed close] < 0} {
    puts stderr "gyrosize: --close [dict get $parsed close] is not a pass count"
    exit 2
}
if {[dict get $parsed tank] ne "" && [dict get $parsed close] > 0} {
    puts stderr "gyrosize: --tank keeps the tank, so it cannot be closed through the layout with --close"
    exit 2
}
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $parsed name]]} {
    puts stderr "gyrosize: --name [dict get $parsed name] is not a plain name"
    exit 2
}

# Size, then write both files
set name [dict get $parsed name]
set command "tclsh tools/gyrosize.tcl --target [dict get $parsed target] --budget [dict get $parsed budget] --name $name"
foreach key {kit reference follower follower-scale ptat degeneration load-length buffer-pad rf-length} \
        default {ihp-sg13g2 measured 0.0 1.0 0.0 0.0 1.5 3.2 0} {
    if {[dict get $parsed $key] ne $default} {
        append command " --$key [dict get $parsed $key]"
    }
}
foreach flag {all-codes study} {
    if {[dict get $parsed $flag]} {
        append command " --$flag"
    }
}
if {[dict get $parsed tank] ne ""} {
    append command " --tank [dict get $parsed tank]"
}
set baseCommand $command
if {[dict get $parsed wiring] ne ""} {
    append command " --wiring [dict get $parsed wiring]"
}

# Size, draw, extract and read the wiring of one pass of the closed sizing
proc close_pass {parsed command number wiring} {
    set name [dict get $parsed name]
    set folder [file join [dict get $parsed work] close pass$number]
    set options [dict merge $parsed [dict create wiring $wiring \
        work [file join [dict get $parsed work] pass$number]]]
    set result [::gyrosize::flow::size $options]
    set passCommand $command
    if {$wiring ne ""} {
        append passCommand " --wiring $wiring"
    }
    ::gyrosize::output::write_sizing [file join $folder $name.tcl] $name $passCommand [dict get $result design] [dict get $result broken]
    ::gyrosize::output::write_param [file join $folder $name.param] $name $passCommand $result

    # Draw and extract the pass's tank
    ::gyrosize::design::progress "pass $number: drawing and extracting [file join $folder $name.tcl]"
    exec make -B netlist layout SIZING=[file join $folder $name.tcl] >@ stdout 2>@ stderr
    exec signoff extract signoff/gyro_osc.toml gyro_tank >@ stdout 2>@ stderr

    # Read its wiring at the predicted f0 and predict f0 again with it
    set sized [dict get $result predictions tt 4 f0]
    set table [::gyrosize::wiring::measure [dict get $parsed kit] build/extracted/gyro_tank.spice \
        [::gyrosize::wiring::tank_nets] $sized [file join [dict get $parsed work] pass$number wiring]]
    set own [file join $folder $name.wiring]
    ::gyrosize::wiring::write $own $table [list "tclsh tools/gyrosize.tcl --close, pass $number, from the layout of $passCommand"]
    set design [dict get $result design]
    dict set design wiring_table $table
    dict set design wiring_half [::gyrosize::wiring::half $table]
    set point [::gyrosize::design::predict_point [dict get $result characterised tt] $design 4]
    dict create sized $sized own [dict get $point f0] wiring $own result $result folder $folder
}

set started [clock milliseconds]
set folder [dict get $parsed outdir]
set ::gyrosize::flow::study [dict get $parsed study]
if {[dict get $parsed close] > 0} {
    set run {
        set found [::gyrosize::flow::settle [dict get $parsed close] 0.02 \
            [list close_pass $parsed $baseCommand] \
            [dict get $parsed wiring]]
        set result [dict get $found result]
        set used [dict get $found wiring_used]
        set finalCommand $baseCommand
        if {$used ne ""} {
            if {[file normalize $used] ne [file normalize [file join $folder $name.wiring]]} {
                file mkdir $folder
                file copy -force $used [file join $folder $name.wiring]
            }
            set finalCommand "$baseCommand --wiring [file join $folder $name.wiring]"
        }
        ::gyrosize::output::write_sizing [file join $folder $name.tcl] $name $finalCommand [dict get $result design] [dict get $result broken]
        ::gyrosize::output::write_param [file join $folder $name.param] $name $finalCommand $result
        ::gyrosize::design::progress "settled in [dict get $found passes] passes"
    }
} else {
    set run {
        set result [::gyrosize::flow::size $parsed]
        ::gyrosize::output::write_sizing [file join $folder $name.tcl] $name $command [dict get $result design] [dict get $result broken]
        ::gyrosize::output::write_param [file join $folder $name.param] $name $command $result
    }
}
if {[catch $run message options]} {
    puts stderr $message
    if {![string match "gyrosize: *" $message] && ![string match "*pass at *failed:*" $message]} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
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
