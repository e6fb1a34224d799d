# Waveform measurements

namespace eval ::gyrosize::waveform {
    # Least peak-to-peak of a live cycle, in V
    variable floor 0.01

    # Least number of full cycles in a live window
    variable least_cycles 5

    # Depth below zero that arms the next rising crossing, in V
    variable arm 0.001

    # Mean periods without a rising crossing after which an output has stopped
    variable stall 2
}

# Return the lines of a waveform file
proc ::gyrosize::waveform::read_lines {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    split [string trim $text] \n
}

# Read a time and value pair a line, as ngspice's wrdata writes them
proc ::gyrosize::waveform::read_pairs {path} {
    set lines [read_lines $path]

    # Skip the header of vector names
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

# Read named columns of a wrdata file whose header line names its vectors
# Return a dictionary of the time column and each named column, in V or s.
proc ::gyrosize::waveform::read_columns {path names} {
    set lines [read_lines $path]

    # Find each column by its name in the header
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {![llength $header]} {
        error "waveform: $path has no header line"
    }
    set columns [dict create]
    foreach name [concat time $names] {
        set found [lsearch -exact -all $header [string tolower $name]]
        if {![llength $found]} {
            error "waveform: $path has no column $name"
        }
        if {[llength $found] > 1} {
            error "waveform: $path has the column $name [llength $found] times"
        }
        dict set columns $name [lindex $found 0]
    }

    # Refuse anything but a finite number in every column, in rising time
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\s*$number[string repeat "\\s+$number" [expr {[llength $header] - 1}]]\\s*\$"
    set width [llength $header]
    set table [lrepeat $width {}]
    set row 0
    set last ""
    set timeColumn [dict get $columns time]
    foreach line [lrange $lines 1 end] {
        incr row
        if {![regexp $pattern $line]} {
            error "waveform: $path, data line $row is not $width numbers: '[string trim $line]'"
        }
        set words [regexp -all -inline {\S+} $line]
        set index 0
        foreach word $words {
            set value [expr {double($word)}]
            if {abs($value) > 1e300} {
                error "waveform: $path, data line $row is out of range: '[string trim $line]'"
            }
            lset table $index end+1 $value
            incr index
        }
        set time [lindex $words $timeColumn]
        if {$last ne "" && $time < $last} {
            error "waveform: $path, data line $row goes back in time"
        }
        set last $time
    }
    if {$row < 2} {
        error "waveform: $path holds fewer than two points"
    }

    # Keep the named columns
    set result [dict create]
    dict for {name index} $columns {
        dict set result $name [lindex $table $index]
    }
    return $result
}

# Return the start and end time and the peak-to-peak of each full cycle
proc ::gyrosize::waveform::spans {times values} {
    set starts {}
    set clock {}
    foreach {index time} [rising $times $values] {
        lappend starts $index
        lappend clock $time
    }
    set result {}
    for {set k 1} {$k < [llength $starts]} {incr k} {
        set cycle [lrange $values [lindex $starts [expr {$k - 1}]] [expr {[lindex $starts $k] - 1}]]
        set swing [expr {[tcl::mathfunc::max {*}$cycle] - [tcl::mathfunc::min {*}$cycle]}]
        lappend result [list [lindex $clock [expr {$k - 1}]] [lindex $clock $k] $swing]
    }
    return $result
}

# Measure the last count full cycles that end at or before a time
# The window is dead with fewer than count cycles, and also when the last of
# them ends more than stall mean periods before the time, because an output
# that stopped still holds the cycles it made before. A dead window reads a
# vpp of 0.
proc ::gyrosize::waveform::last_cycles {spans stop count} {
    variable stall
    set ended {}
    foreach span $spans {
        if {[lindex $span 1] <= $stop} {
            lappend ended $span
        }
    }
    set window [lrange $ended end-[expr {$count - 1}] end]
    set result [dict create live 0 vpp 0.0 cycles [llength $window] start 0.0 end 0.0 period 0.0]
    if {![llength $window]} {
        return $result
    }
    set start [lindex $window 0 0]
    set end [lindex $window end 1]
    set period [expr {($end - $start) / [llength $window]}]
    dict set result start $start
    dict set result end $end
    dict set result period $period
    if {[llength $window] < $count || $stop - $end > $stall * $period} {
        return $result
    }
    dict set result live 1
    dict set result vpp [tcl::mathfunc::min {*}[lmap span $window {lindex $span 2}]]
    return $result
}

# Return the running integral of a waveform at each of its points
proc ::gyrosize::waveform::integral {times values} {
    set area 0.0
    set result [list 0.0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set step [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set area [expr {$area + $step * ([lindex $values $i] + [lindex $values $i-1]) / 2.0}]
        lappend result $area
    }
    return $result
}

# Return the integral up to a time inside the segment that starts at point i
proc ::gyrosize::waveform::area_at {times values areas i time} {
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set value $v0
    if {$t1 > $t0} {
        set value [expr {$v0 + ([lindex $values $i+1] - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    expr {[lindex $areas $i] + ($time - $t0) * ($v0 + $value) / 2.0}
}

# Return the index of the segment that holds a time, searching on from a start
proc ::gyrosize::waveform::segment {times start time} {
    set last [expr {[llength $times] - 2}]
    while {$start < $last && [lindex $times $start+1] < $time} {
        incr start
    }
    return $start
}

# Return the time-weighted mean of a waveform between two times
proc ::gyrosize::waveform::mean {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "waveform: no mean from $from to $to s in a waveform from [lindex $times 0] to [lindex $times end] s"
    }
    set areas [integral $times $values]
    set low [area_at $times $values $areas [segment $times 0 $from] $from]
    set high [area_at $times $values $areas [segment $times 0 $to] $to]
    expr {($high - $low) / ($to - $from)}
}

# Return the last time at which the mean over the trailing width was more
# than band away from final, or the start of the waveform if it never was
# The mean is taken at every point and one width after every point, where its
# slope changes, and the crossing into the band is interpolated between them.
proc ::gyrosize::waveform::settled {times values final band width} {
    set first [lindex $times 0]
    set stop [lindex $times end]
    if {$width <= 0 || $first + $width > $stop} {
        error "waveform: a mean over [format %g $width] s does not fit a waveform from $first to $stop s"
    }
    set areas [integral $times $values]

    # List the times where the mean changes slope
    set corners {}
    foreach time $times {
        if {$time >= $first + $width} {
            lappend corners $time
        }
        if {$time + $width <= $stop} {
            lappend corners [expr {$time + $width}]
        }
    }
    set corners [lsort -real -unique $corners]

    # Find the last corner outside the band
    set high 0
    set low 0
    set outside -1
    set deviations {}
    foreach time $corners {
        set high [segment $times $high $time]
        set low [segment $times $low [expr {$time - $width}]]
        set average [expr {([area_at $times $values $areas $high $time]
            - [area_at $times $values $areas $low [expr {$time - $width}]]) / $width}]
        set deviation [expr {$average - $final}]
        if {abs($deviation) > $band} {
            set outside [llength $deviations]
        }
        lappend deviations $deviation
    }
    if {$outside < 0} {
        return $first
    }
    if {$outside == [llength $corners] - 1} {
        return [lindex $corners end]
    }

    # Interpolate the time where the mean enters the band
    set before [lindex $deviations $outside]
    set after [lindex $deviations $outside+1]
    set edge [expr {$before > 0 ? $band : -$band}]
    set t0 [lindex $corners $outside]
    set t1 [lindex $corners $outside+1]
    expr {$t0 + ($t1 - $t0) * ($before - $edge) / ($before - $after)}
}
