# Lever tables: least and latest figures, and bad inputs

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches study_levers.tcl]
set cases [file join $root tests cases levers]
set scratch [makeDirectory levers_scratch]

# Write a file into the scratch folder
proc scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read the overview row of one case
proc overview {name} {
    set text [::levers::main [list run=[file join $::cases $name]]]
    lindex [split $text \n] 2
}

test least-amplitude-ab {the least amplitude at ff_hot is at code 4} -body {
    set made [::levers::table [::levers::read_param [file join $cases study_ab.param]]]
    dict get $made summary vpp
} -result {140.0 {ff_hot, code 4}}

test least-amplitude-ba {the least amplitude at ff_hot is at code 0 when the order is swapped} -body {
    set made [::levers::table [::levers::read_param [file join $cases study_ba.param]]]
    dict get $made summary vpp
} -result {140.0 {ff_hot, code 0}}

test least-margin-both-orders {the least margin is found at code 2 and at code 6} -body {
    set first [::levers::table [::levers::read_param [file join $cases study_ab.param]]]
    set second [::levers::table [::levers::read_param [file join $cases study_ba.param]]]
    list [dict get $first summary margin] [dict get $second summary margin]
} -result {{0.210 {ss_hot, code 2}} {0.210 {ss_hot, code 6}}}

test latest-startup-both-orders {a tank that never starts is the latest, at either code} -body {
    list [string match "*never (ff_hot, code 0)*" [overview study_ab.param]] \
        [string match "*never (ff_hot, code 7)*" [overview study_ba.param]]
} -result {1 1}

test supply-at-ff-hot {the overview gives the code-7 supply at ff_hot} -body {
    string match "*| 2.220 mA |" [overview study_ab.param]
} -result 1

test command-named {each table names the command of its run} -body {
    string match "*Command: `tclsh tools/gyrosize.tcl --target 2.2*" \
        [::levers::main [list run=[file join $cases study_ab.param]]]
} -result 1

test missing-file {a missing parameter file fails} -body {
    ::levers::main [list run=[file join $scratch none.param]]
} -returnCodes error -match glob -result "levers: cannot read *"

test garbled-value {a prediction that is not a number fails} -body {
    set text [string map {"pred_lsratio_tt = 1.500" "pred_lsratio_tt = 1.5x"} \
        [read [open [file join $cases study_ab.param]]]]
    ::levers::main [list run=[scratch garbled.param $text]]
} -returnCodes error -match glob -result "*pred_lsratio_tt is not a number*"

test missing-key {a missing prediction fails} -body {
    set lines {}
    foreach line [split [read [open [file join $cases study_ab.param]]] \n] {
        if {![string match "*pred_iosc_ff_hot_c7*" $line]} {
            lappend lines $line
        }
    }
    ::levers::main [list run=[scratch short.param [join $lines \n]]]
} -returnCodes error -result "levers: no pred_iosc_ff_hot_c7"

test no-command {a file without the tool's command fails} -body {
    ::levers::main [list run=[scratch bare.param ".param pred_vpp_tt_c0 = 150\n"]]
} -returnCodes error -match glob -result "*names no command"

test bad-argument {an argument without a name fails} -body {
    ::levers::main [list [file join $cases study_ab.param]]
} -returnCodes error -match glob -result "*is not NAME=PATH"

test no-arguments {no run fails} -body {
    ::levers::main {}
} -returnCodes error -match glob -result "levers: give one or more*"

cleanupTests
