# startup post script

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gyrosize waveform.tcl]

# Start-up level (V), check time (s), cycles a window and settling band (V)
set level 0.150
set check_time 50e-9
set window_cycles 5
set band 0.010

# Final window and mean width of a dead output, in s
set dead_tail 2e-9
set dead_period 1e-9

# Start-up time of an output that never reaches the level, in ns
set never 1000

# Base columns
set bases {ba bb ya yb qa qb}

# Stop with a message and a failed exit
proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

# Format a time in ns and a voltage in mV
proc ns {time} {
    format %.3f [expr {1e9 * $time}]
}
proc mv {volts} {
    format %.1f [expr {1e3 * $volts}]
}

# Format a limit in mV
proc limit {volts} {
    format %g [expr {1e3 * $volts}]
}

# Read the run folder, corner and trim code that signoff sets
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set where ""
if {[info exists ::env(SIGNOFF_CORNER)]} {
    append where " at $::env(SIGNOFF_CORNER)"
}
if {[info exists ::env(SIGNOFF_CODE)]} {
    append where ", code $::env(SIGNOFF_CODE)"
}

# Read the waveforms
set wave [file join $::env(SIGNOFF_DIR) startup.txt]
if {[catch {::gyrosize::waveform::read_columns $wave [concat vout $bases]} columns]} {
    fail $columns
}
set times [dict get $columns time]
set vout [dict get $columns vout]
set first [lindex $times 0]
set stop [lindex $times end]
puts "startup: [llength $times] points from [ns $first] to [ns $stop] ns$where"
if {$stop < $check_time} {
    fail "the run ends at [ns $stop] ns, before [ns $check_time] ns"
}

# Split the output into full cycles
set spans [::gyrosize::waveform::spans $times $vout]
if {[llength $spans]} {
    puts "startup: [llength $spans] full cycles of vout from [ns [lindex $spans 0 0]] to [ns [lindex $spans end 1]] ns"
} else {
    puts "startup: no full cycle of vout"
}

# Measure the last cycles by the check time and at the end of the run
set windows {}
foreach {label end} [list "by [ns $check_time] ns" $check_time "at the end" $stop] {
    set result [::gyrosize::waveform::last_cycles $spans $end $window_cycles]
    lappend windows $result
    set count [dict get $result cycles]
    if {[dict get $result live]} {
        puts "startup: $label, $count cycles from [ns [dict get $result start]] to\
            [ns [dict get $result end]] ns at [format %.4f [expr {1e-9 / [dict get $result period]}]] GHz,\
            least [mv [dict get $result vpp]] mV"
    } elseif {$count < $window_cycles} {
        puts "startup: $label, dead with $count full cycles, fewer than $window_cycles"
    } else {
        puts "startup: $label, dead, as vout stopped after its rising crossing at [ns [dict get $result end]] ns"
    }
    puts [format "vpp_mv = %.6g" [expr {1e3 * [dict get $result vpp]}]]
}
set final [lindex $windows end]

# Find the first cycle from which every full cycle is at the level
# Walk back from the last cycle, because a start-up that passes the level and
# falls under it again must be timed from after the fall.
set start ""
if {[dict get $final live]} {
    for {set k [expr {[llength $spans] - 1}]} {$k >= 0 && [lindex $spans $k 2] >= $level} {incr k -1} {
        set start [lindex $spans $k 0]
    }
}
if {$start ne ""} {
    puts "startup: every full cycle from [ns $start] ns on is at [limit $level] mV or more"
    puts [format "t150_ns = %.6g" [expr {1e9 * $start}]]
} else {
    if {![dict get $final live]} {
        puts "startup: never reached [limit $level] mV, the output is dead at the end"
    } else {
        puts "startup: never reached [limit $level] mV to the end, the last full cycle is at\
            [mv [lindex $spans end 2]] mV"
    }
    puts [format "t150_ns = %.6g" $never]
}

# Take the final value of each base and the width of its mean
if {[dict get $final live]} {
    set from [dict get $final start]
    set to [dict get $final end]
    set width [dict get $final period]
} else {
    set from [expr {$stop - $dead_tail}]
    set to $stop
    set width $dead_period
}

# Find the last time each base was outside the band
set latest ""
foreach base $bases {
    set values [dict get $columns $base]
    set target [::gyrosize::waveform::mean $times $values $from $to]
    set settled [::gyrosize::waveform::settled $times $values $target $band $width]
    if {$settled < $stop} {
        puts "startup: $base settles within [limit $band] mV of [format %.4f $target] V by [ns $settled] ns"
    } else {
        puts "startup: $base is still more than [limit $band] mV from [format %.4f $target] V at the end"
    }
    if {$latest eq "" || $settled > $latest} {
        set latest $settled
        set slowest $base
    }
}
puts "startup: $slowest settles last"
puts [format "tbase_ns = %.6g" [expr {1e9 * $latest}]]
