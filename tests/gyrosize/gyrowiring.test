# Wiring table command: its inputs

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set scratch [makeDirectory gyrowiring_scratch]
set command [file join $root tools gyrowiring.tcl]

# Write a file into the scratch folder
proc scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the command and return its exit status and output
proc run {args} {
    set status [catch {exec tclsh $::command {*}$args 2>@1} output]
    list $status [string trim [string map {"child process exited abnormally" ""} $output]]
}

test missing-param {a missing parameter file fails} -body {
    run [file join $scratch none.param] [file join $scratch none.spice] [file join $scratch out.wiring] $scratch/work
} -result [list 1 "gyrowiring: cannot read [file join $scratch none.param]"]

test param-without-f0 {a parameter file without the predicted f0 fails} -body {
    set param [scratch nof0.param ".param pred_f0_tt_c0 = 2.1\n"]
    run $param [file join $scratch none.spice] [file join $scratch out.wiring] $scratch/work
} -result [list 1 "gyrowiring: [file join $scratch nof0.param] holds no pred_f0_tt_c4"]

test param-garbled-f0 {a predicted f0 that is not a positive number fails} -body {
    set param [scratch garbled.param ".param pred_f0_tt_c4 = -2.9\n"]
    run $param [file join $scratch none.spice] [file join $scratch out.wiring] $scratch/work
} -result [list 1 "gyrowiring: pred_f0_tt_c4 in [file join $scratch garbled.param] is not a positive number: -2.9"]

test missing-netlist {a missing extracted netlist fails and writes no table} -body {
    set param [scratch good.param ".param pred_f0_tt_c4 = 2.9\n"]
    set result [run $param [file join $scratch none.spice] [file join $scratch out.wiring] $scratch/work]
    list {*}$result [file exists [file join $scratch out.wiring]]
} -result [list 1 "gyrowiring: cannot read the extracted netlist [file join $scratch none.spice]" 0]

test garbled-netlist {an extracted netlist without the tank fails and writes no table} -body {
    set param [scratch good.param ".param pred_f0_tt_c4 = 2.9\n"]
    set netlist [scratch garbled.spice "* not a tank\nr1 a b 1k\n"]
    set result [run $param $netlist [file join $scratch out.wiring] $scratch/work]
    list [lindex $result 0] [string match "*gyrosize: * holds no .subckt*" [lindex $result 1]] [file exists [file join $scratch out.wiring]]
} -result {1 1 0}

test usage {too few arguments print the usage} -body {
    run only.param
} -result {1 {usage: tclsh tools/gyrowiring.tcl PARAM NETLIST OUT ?WORK?}}

cleanupTests
