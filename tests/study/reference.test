# Reference current study: spreads against tt

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches study_reference.tcl]

# Make one corner's figures
proc figures {flat vbe delta} {
    dict create flat_ua $flat vbe_r_ua $vbe delta_vbe_ua $delta
}

test spread-ratio {each kind is divided by its own tt current} -body {
    set result [dict create tt [figures 20.0 20.0 20.0] ff_hot [figures 23.2 18.0 29.8]]
    set spreads [::reference::spreads $result]
    list [format %.3f [dict get $spreads ff_hot flat_ua]] [format %.3f [dict get $spreads ff_hot vbe_r_ua]] \
        [format %.3f [dict get $spreads ff_hot delta_vbe_ua]] [dict get $spreads tt flat_ua]
} -result {1.160 0.900 1.490 1.0}

test spread-order {the order of the corners does not change a spread} -body {
    set first [::reference::spreads [dict create tt [figures 20.0 21.0 22.0] ss_cold [figures 18.0 23.1 15.4]]]
    set second [::reference::spreads [dict create ss_cold [figures 18.0 23.1 15.4] tt [figures 20.0 21.0 22.0]]]
    expr {[dict get $first ss_cold] eq [dict get $second ss_cold]}
} -result 1

test spread-no-tt {a run without the tt corner fails} -body {
    ::reference::spreads [dict create ss_cold [figures 18.0 23.1 15.4]]
} -returnCodes error -match glob -result {*no tt corner*}

test spread-missing-kind {a run that printed no current for a kind fails} -body {
    ::gyrosize::spice::figures [dict create code 0 log "flat_ua = 20.1\nvbe_r_ua = 19.9\n"] \
        $::reference::kinds "study_reference at tt"
} -returnCodes error -match glob -result {*missing 1 figures*delta_vbe_ua*}

test spread-garbled {a garbled current fails} -body {
    ::gyrosize::spice::figures [dict create code 0 log "flat_ua = 20.1\nvbe_r_ua = abc\ndelta_vbe_ua = 19\n"] \
        $::reference::kinds "study_reference at tt"
} -returnCodes error -match glob -result {*unparsed figure line*}

cleanupTests
