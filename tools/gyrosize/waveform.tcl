# Waveform measurements

namespace eval ::gyrosize::waveform {
    # Least peak-to-peak of a live cycle, in V
    variable floor 0.01

    # Least number of full cycles in a live window
    variable least_cycles 5

    # Depth below zero that arms the next rising crossing, in V
    variable arm 0.001
}

# Read a time and value pair a line, as ngspice's wrdata writes them
proc ::gyrosize::waveform::read_pairs {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Skip the header of vector names
    set lines [split [string trim $text] \n]
    if {[regexp {^\s*time\s+\S+\s*$} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }

    # Refuse anything but two finite numbers on a line, in rising time
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set times {}
    set values {}
    set row 0
    foreach line $lines {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![regexp "^$number\$" [lindex $words 0]]
                || ![regexp "^$number\$" [lindex $words 1]]} {
            error "waveform: $path, data line $row is not a time and a value: '[string trim $line]'"
        }
        lassign $words time value
        if {abs(double($time)) > 1e300 || abs(double($value)) > 1e300} {
            error "waveform: $path, data line $row is out of range: '[string trim $line]'"
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "waveform: $path, data line $row goes back in time"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 2} {
        error "waveform: $path holds fewer than two points"
    }
    return [list $times $values]
}

# Return the index and time of each rising zero crossing
# A crossing counts only once the waveform has been below -arm since the last
# one, so that numerical ripple at zero is not taken for a cycle.
proc ::gyrosize::waveform::rising {times values} {
    variable arm
    set crossings {}
    set armed 0
    set count [llength $values]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {$before < -$arm} {
            set armed 1
        }
        if {$armed && $before < 0 && $after >= 0} {
            # Interpolate the time of the crossing
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend crossings $i [expr {$t0 + ($t1 - $t0) * (-$before) / ($after - $before)}]
            set armed 0
        }
    }
    return $crossings
}

# Return the peak-to-peak of each full cycle between successive rising crossings
proc ::gyrosize::waveform::cycles {times values} {
    set starts {}
    foreach {index time} [rising $times $values] {
        lappend starts $index
    }
    set swings {}
    for {set k 1} {$k < [llength $starts]} {incr k} {
        set cycle [lrange $values [lindex $starts [expr {$k - 1}]] [expr {[lindex $starts $k] - 1}]]
        lappend swings [expr {[tcl::mathfunc::max {*}$cycle] - [tcl::mathfunc::min {*}$cycle]}]
    }
    return $swings
}

# Measure the least cycle peak-to-peak (V) and the frequency (Hz) of a window
# A window is live with at least least_cycles full cycles, each of floor or
# more. A dead window reports a frequency of 0, and a vpp of 0 when it holds
# fewer full cycles than least_cycles.
proc ::gyrosize::waveform::measure {times values} {
    variable floor
    variable least_cycles
    set swings [cycles $times $values]
    set count [llength $swings]
    set vpp [expr {$count >= $least_cycles ? [tcl::mathfunc::min {*}$swings] : 0.0}]
    set alive [expr {$count >= $least_cycles && $vpp >= $floor}]

    # Average the period over the full cycles
    set frequency 0.0
    if {$alive} {
        set crossings [rising $times $values]
        set span [expr {[lindex $crossings end] - [lindex $crossings 1]}]
        set frequency [expr {$count / $span}]
    }
    return [dict create vpp $vpp frequency $frequency alive $alive cycles $count]
}
