# tank_tran measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

# Locate the repository, the measurement and the cases
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root tools gyrosize waveform.tcl]
set post [file join $root benches tank_tran.tcl]
set predictions [file join $cases tank_tran_pred.param]
set folder [exec mktemp -d]
set pi [expr {acos(-1)}]

# Write a window of 50 to 60 ns at a 1 ps step from a formula of t
# The file has the form of ngspice's wrdata with vector names.
proc window {name formula} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel " time              vdiff            "
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {50e-9 + $i * 1e-12}]
        puts $channel [format " %.10e %.10e " $t [apply [list t $formula] $t]]
    }
    close $channel
    return $path
}

# Write a window whose full cycles have their own amplitudes
# Cycle k runs from offset + k/f, and the parts before the first and after
# the last listed cycle have the amplitude partial.
proc stepped {name frequency offset amplitudes partial} {
    window $name [string map [list @f $frequency @o $offset @a $amplitudes @p $partial] {
        set phase [expr {@f * ($t - @o)}]
        set k [expr {int(floor($phase))}]
        set amplitude [expr {$k < 0 || $k >= [llength {@a}] ? @p : [lindex {@a} $k]}]
        expr {$amplitude * sin(2 * acos(-1) * $phase)}
    }]
}

# Write a settled sine of peak-to-peak vpp (V) and frequency f (Hz)
proc sine {name vpp frequency} {
    window $name "expr {$vpp / 2.0 * sin(2 * acos(-1) * $frequency * (\$t - 50.1e-9))}"
}

# Measure a file directly
proc measure {path} {
    lassign [::gyrosize::waveform::read_pairs $path] times values
    ::gyrosize::waveform::measure $times $values
}

# Run the post script on a window, as signoff does after a run
proc post {wave {corner tt} {code 4.0} {params {}}} {
    set run [file join $::folder run_[incr ::runs]]
    file mkdir $run
    if {$wave ne ""} {
        file copy $wave [file join $run vdiff.txt]
    }
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_CODE) $code
    if {$params eq ""} {
        set params $::predictions
    }
    set status [catch {exec tclsh $::post $params 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts "  post: [join [split $output \n] {; }]"
    if {$status} {
        error $output
    }

    # Read the figures
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Compare a figure within a share
proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Amplitude

test amplitude-above "a settled sine of 201 mV reads above 200 mV" -body {
    set figures [post [sine above 0.201 2.5e9]]
    set vpp [dict get $figures vpp_mv]
    list [within $vpp 201 1e-3] [expr {$vpp >= 200}]
} -result {1 1}

test amplitude-below "a settled sine of 199 mV reads below 200 mV" -body {
    set figures [post [sine below 0.199 2.5e9]]
    set vpp [dict get $figures vpp_mv]
    list [within $vpp 199 1e-3] [expr {$vpp < 200}]
} -result {1 1}

test amplitude-first "the smallest cycle first is found" -body {
    # 24 full cycles at 2.5 GHz from 50.1 ns, the first at 110 mV
    set amplitudes [lrepeat 24 0.15]
    lset amplitudes 0 0.055
    lset amplitudes 10 0.07
    set figures [post [stepped first 2.5e9 50.1e-9 $amplitudes 0.03]]
    within [dict get $figures vpp_mv] 110 1e-3
} -result 1

test amplitude-last "the smallest cycle last is found" -body {
    set amplitudes [lrepeat 24 0.15]
    lset amplitudes 23 0.055
    lset amplitudes 10 0.07
    set figures [post [stepped last 2.5e9 50.1e-9 $amplitudes 0.03]]
    within [dict get $figures vpp_mv] 110 1e-3
} -result 1

test amplitude-partial "parts of a cycle at the window's ends are left out" -body {
    set figures [post [stepped partial 2.5e9 50.1e-9 [lrepeat 24 0.12] 0.02]]
    within [dict get $figures vpp_mv] 240 1e-3
} -result 1

# Frequency

foreach {name frequency side} {
    inside-low 2.205e9 above  past-low 2.195e9 below
    inside-high 2.795e9 below past-high 2.805e9 above
} {
    set limit [expr {$frequency < 2.5e9 ? 2.2 : 2.8}]
    test frequency-$name "a sine at [expr {$frequency / 1e9}] GHz reads $side $limit GHz" -body {
        set figures [post [sine $name 0.3 $frequency]]
        set fosc [dict get $figures fosc_ghz]
        list [within $fosc [expr {$frequency / 1e9}] 1e-4] \
            [expr {$side eq "above" ? $fosc > $limit : $fosc < $limit}]
    } -result {1 1}
}

# Prediction

test prediction-hand "2.25 GHz against a prediction of 2.5 GHz is 10% off" -body {
    # tank_tran_pred.param holds pred_lsf0_ss_hot_c0 = 2.5
    set figures [post [sine predicted 0.3 2.25e9] ss_hot 0.0]
    within [dict get $figures pred_err_pct] 10.0 1e-3
} -result 1

test prediction-above "2.75 GHz against 2.5 GHz is 10% off too" -body {
    set figures [post [sine predicted_high 0.3 2.75e9] ss_hot 0]
    within [dict get $figures pred_err_pct] 10.0 1e-3
} -result 1

test prediction-missing "a corner and code without a prediction fail" -body {
    post [sine unpredicted 0.3 2.5e9] ff_hot 7.0
} -returnCodes error -match glob -result {tank_tran: no .param pred_lsf0_ff_hot_c7 in *tank_tran_pred.param}

test prediction-garbled "a prediction that is not a positive number fails" -body {
    post [sine badly_predicted 0.3 2.5e9] tt 7.0
} -returnCodes error -match glob -result {tank_tran: .param pred_lsf0_tt_c7 in *tank_tran_pred.param is not a positive number: 2.5GHz}

test prediction-file "a missing prediction file fails" -body {
    post [sine nofile 0.3 2.5e9] tt 4.0 [file join $cases tank_tran_absent.param]
} -returnCodes error -match glob -result {tank_tran: cannot read *tank_tran_absent.param}

test code-range "a trim code outside 0 to 7 fails" -body {
    post [sine code 0.3 2.5e9] tt 8.0
} -returnCodes error -result {tank_tran: trim code '8.0' is not 0 to 7}

# Dead tanks

test dying "an oscillation that dies below the floor is dead" -body {
    # 150 mV peak a side falling by e every 2 ns
    set figures [post [window dying {expr {0.15 * exp(-($t - 50e-9) / 2e-9) * sin(2 * acos(-1) * 2.5e9 * ($t - 50.1e-9))}}]]
    list [expr {[dict get $figures vpp_mv] < 10}] [dict get $figures fosc_ghz] [dict get $figures pred_err_pct]
} -result {1 0 100}

test decaying "an oscillation that decays above the floor reads its last cycle" -body {
    # The last full cycle runs from 59.3 to 59.7 ns
    set formula {expr {0.15 * exp(-($t - 50e-9) / 20e-9) * sin(2 * acos(-1) * 2.5e9 * ($t - 50.1e-9))}}
    set figures [post [window decaying $formula]]
    set high -1
    set low 1
    for {set t 59.3e-9} {$t < 59.7e-9} {set t [expr {$t + 1e-14}]} {
        set v [apply [list t $formula] $t]
        set high [expr {max($high, $v)}]
        set low [expr {min($low, $v)}]
    }
    list [within [dict get $figures vpp_mv] [expr {1e3 * ($high - $low)}] 1e-3] \
        [within [dict get $figures fosc_ghz] 2.5 1e-4]
} -result {1 1}

test never-started "a tank that never starts is dead" -body {
    set figures [post [window flat {expr {1e-6 * sin(2 * acos(-1) * 2.5e9 * $t)}}]]
    list [dict get $figures vpp_mv] [dict get $figures fosc_ghz] [dict get $figures pred_err_pct]
} -result {0 0 100}

# Limits of a live window

test cycles-five "five full cycles are live" -body {
    # 0.55 GHz rises through zero at 50.1 ns and five periods later at 59.19 ns
    dict get [measure [sine five 0.1 0.55e9]] alive
} -result 1

test cycles-four "four full cycles are dead" -body {
    # 0.45 GHz rises through zero at 50.1 ns and four periods later at 58.99 ns
    set result [measure [sine four 0.1 0.45e9]]
    list [dict get $result alive] [dict get $result cycles] [dict get $result vpp] [dict get $result frequency]
} -result {0 4 0.0 0.0}

test floor-above "every cycle at 10.2 mV is live" -body {
    set result [measure [sine floor_above 0.0102 2.5e9]]
    list [dict get $result alive] [within [dict get $result frequency] 2.5e9 1e-4]
} -result {1 1}

test floor-below "one cycle at 9.8 mV is dead" -body {
    set amplitudes [lrepeat 24 0.1]
    lset amplitudes 12 0.0049
    set result [measure [stepped floor_below 2.5e9 50.1e-9 $amplitudes 0.1]]
    list [dict get $result alive] [within [dict get $result vpp] 0.0098 1e-3] [dict get $result frequency]
} -result {0 1 0.0}

# Broken input

test file-missing "a missing waveform fails" -body {
    post ""
} -returnCodes error -match glob -result {tank_tran: waveform: cannot read */vdiff.txt}

test file-garbled "a garbled waveform fails" -body {
    post [file join $cases tank_tran_garbled.txt]
} -returnCodes error -match glob -result {tank_tran: waveform: *data line 3 is not a time and a value: '5.0020000000e-08 nan'}

foreach {name text message} {
    empty "" {*holds fewer than two points}
    columns " time vdiff\n 5.0e-08 1.0e-02 2.0e-02\n" {*data line 1 is not a time and a value*}
    words " time vdiff\n 5.0e-08 1.0e-02\n 5.1e-08 ten mV\n" {*data line 2 is not a time and a value*}
    backward " time vdiff\n 5.1e-08 1.0e-02\n 5.0e-08 2.0e-02\n" {*data line 2 goes back in time}
    range " time vdiff\n 5.0e-08 1.0e-02\n 5.1e-08 1e999\n" {*data line 2 is out of range*}
} {
    test file-$name "a waveform that is $name fails" -body {
        set path [file join $folder $name.txt]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        post $path
    } -returnCodes error -match glob -result $message
}

test environment "a run without SIGNOFF_DIR fails" -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    exec tclsh $post $predictions
} -returnCodes error -result {tank_tran: SIGNOFF_DIR is not set}

# Report the totals
file delete -force $folder
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
