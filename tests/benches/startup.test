# startup measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

# Locate the repository, the measurement and the cases
# tests/cases/startup_cases.tcl generated the waveform cases, and the broken
# ones are written by hand.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root tools gyrosize waveform.tcl]
set post [file join $root benches startup.tcl]
set folder [exec mktemp -d]

# Run the post script on a case, as signoff does after a run
proc post {name} {
    set run [file join $::folder run_[incr ::runs]]
    file mkdir $run
    if {$name ne ""} {
        file copy [file join $::cases startup_$name.txt] [file join $run startup.txt]
    }
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_CODE) 0.0
    set status [catch {exec tclsh $::post 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "  $line"
    }
    if {$status} {
        error $output
    }

    # Collect the figures, some of which are printed twice
    set figures [dict create output $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Compare a figure within a share
proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Amplitude by 50 ns and at the end

test vpp-past "five cycles at 149 mV by 50 ns read under 150 mV" -body {
    lassign [dict get [post vpp149] vpp_mv] early final
    list [within $early 149 1e-6] [expr {$early < 150}] [within $final 300 1e-6]
} -result {1 1 1}

test vpp-inside "five cycles at 151 mV by 50 ns read over 150 mV" -body {
    lassign [dict get [post vpp151] vpp_mv] early final
    list [within $early 151 1e-6] [expr {$early >= 150}] [within $final 300 1e-6]
} -result {1 1 1}

test vpp-least-first "the least of five cycles by 50 ns is found first" -body {
    # The cycles just before and just after the window are at 100 mV
    lassign [dict get [post least_first] vpp_mv] early final
    list [within $early 160 1e-6] [within $final 250 1e-6]
} -result {1 1}

test vpp-least-last "the least of five cycles by 50 ns is found last" -body {
    lassign [dict get [post least_last] vpp_mv] early final
    list [within $early 160 1e-6] [within $final 250 1e-6]
} -result {1 1}

test vpp-late "three full cycles by 50 ns read 0 mV" -body {
    lassign [dict get [post late] vpp_mv] early final
    list $early [within $final 200 1e-6]
} -result {0 1}

# Start-up time

test t150-past "a start-up at 50.1 ns reads past 50 ns" -body {
    set time [lindex [dict get [post t150_past] t150_ns] 0]
    list [within $time 50.1 1e-6] [expr {$time > 50}]
} -result {1 1}

test t150-inside "a start-up at 49.9 ns reads inside 50 ns" -body {
    set time [lindex [dict get [post t150_inside] t150_ns] 0]
    list [within $time 49.9 1e-6] [expr {$time <= 50}]
} -result {1 1}

test t150-growth "the start-up is timed from the first cycle over 150 mV" -body {
    # 147 mV from 27.3 ns, then 151 mV from 28.3 ns
    set grown [lindex [dict get [post vpp151] t150_ns] 0]
    set jumped [lindex [dict get [post vpp149] t150_ns] 0]
    list [within $grown 28.3 1e-6] [within $jumped 49.3 1e-6]
} -result {1 1}

test t150-dying "an output that passes 150 mV and dies never starts" -body {
    set figures [post dying]
    list [dict get $figures t150_ns] [string match "*never reached 150 mV*" [dict get $figures output]]
} -result {1000 1}

test t150-dipping "an output that dips under 150 mV is timed from its recovery" -body {
    # Over 150 mV from 6.3 ns, at 100 mV from 20.3 to 30.3 ns
    set time [lindex [dict get [post dipping] t150_ns] 0]
    list [within $time 30.3 1e-6] [expr {$time > 20.3}]
} -result {1 1}

test never-started "an output that never starts reads dead" -body {
    set figures [post flat]
    list [dict get $figures vpp_mv] [dict get $figures t150_ns] \
        [string match "*never reached 150 mV*" [dict get $figures output]]
} -result {{0 0} 1000 1}

test stopped "an output that stops keeps none of its old cycles" -body {
    # Five cycles at 300 mV end at 40.3 ns, and vout is held high after them
    set figures [post stopped]
    list [dict get $figures vpp_mv] [dict get $figures t150_ns]
} -result {{0 0} 1000}

# Base settling

test base-late "a base that settles late is reported" -body {
    # ya ramps by 4 mV/ns to 0.80 V at 30 ns, so its mean over the last
    # nanosecond enters the 10 mV band 2.5 ns early and half a period late
    set figures [post base_late]
    list [within [dict get $figures tbase_ns] 28.0 1e-6] \
        [string match "*ya settles last*" [dict get $figures output]]
} -result {1 1}

test base-ab "the later of ba and bb is reported with bb later" -body {
    set figures [post base_ab]
    list [within [dict get $figures tbase_ns] 28.0 1e-6] \
        [string match "*ba settles within 10 mV of 0.8000 V by 18.500 ns*" [dict get $figures output]] \
        [string match "*bb settles last*" [dict get $figures output]]
} -result {1 1 1}

test base-ba "the later of ba and bb is reported with ba later" -body {
    # The columns are written in the reverse order
    set figures [post base_ba]
    list [within [dict get $figures tbase_ns] 28.0 1e-6] \
        [string match "*bb settles within 10 mV of 0.8000 V by 18.500 ns*" [dict get $figures output]] \
        [string match "*ba settles last*" [dict get $figures output]]
} -result {1 1 1}

test base-dead "the bases of a dead output settle against their last 2 ns" -body {
    within [dict get [post flat] tbase_ns] 3.7 1e-6
} -result 1

test mean-uneven "an uneven step gives the exact mean of a ramp" -body {
    ::gyrosize::waveform::mean {0.0 0.5 3.0 4.0} {0.0 0.125 0.75 1.0} 1.0 3.0
} -result 0.5

test settle-uneven "a coarse and a fine step give the same settling time" -body {
    # A ramp to 1 V at 10 s, whose trailing 1 s mean is 0.9 V at 9.5 s
    set fineTimes {}
    set fineValues {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend fineTimes [expr {$i * 0.1}]
        lappend fineValues [expr {min(1.0, $i * 0.01)}]
    }
    list [format %.6f [::gyrosize::waveform::settled {0.0 0.7 2.3 10.0 20.0} {0.0 0.07 0.23 1.0 1.0} 1.0 0.1 1.0]] \
        [format %.6f [::gyrosize::waveform::settled $fineTimes $fineValues 1.0 0.1 1.0]]
} -result {9.500000 9.500000}

# Broken input

test file-missing "a missing waveform fails" -body {
    post ""
} -returnCodes error -match glob -result {startup: waveform: cannot read */startup.txt}

foreach {name message} {
    garbled {*data line 2 is not 8 numbers: '2.500000e-08  nan  8.0e-01*}
    ragged {*data line 2 is not 8 numbers*}
    nocolumn {*has no column qb}
    twice {*has the column ba 2 times}
    backward {*data line 3 goes back in time}
    single {*holds fewer than two points}
    empty {*has no header line}
    short {*startup: the run ends at 40.000 ns, before 50.000 ns}
} {
    test file-$name "a waveform that is $name fails" -body {
        post $name
    } -returnCodes error -match glob -result $message
}

test environment "a run without SIGNOFF_DIR fails" -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    exec tclsh $post
} -returnCodes error -result {startup: SIGNOFF_DIR is not set}

# Report the totals
file delete -force $folder
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
