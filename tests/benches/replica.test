# Bench replica against the sizing

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

# Read the sizing and the bench bias
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing gyro_osc.tcl]
set channel [open [file join $root benches tank_bias.inc]]
set bias [read $channel]
close $channel

# Return the words of the element named name, or fail
proc element {text name} {
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq $name} {
            return $line
        }
    }
    error "no element $name in the bench bias"
}

# Return the value of key=value in an element
proc value {line key} {
    foreach word $line {
        if {[regexp "^$key=(.+)\$" $word -> found]} {
            return $found
        }
    }
    error "no $key in: $line"
}

# Strip the unit suffix from a SPICE number
proc number {text} {
    if {![regexp {^([0-9.eE+-]+)(u?)$} $text -> digits unit]} {
        error "not a number in um or uA: $text"
    }
    return [expr {$digits + 0.0}]
}

test tail_replica {the vbn replica is one tail device} -body {
    set line [element $bias xmbias]
    list [number [value $line w]] [number [value $line l]] [value $line ng]
} -result [list [expr {$gyro(sink_w) + 0.0}] [expr {$gyro(sink_l) + 0.0}] $gyro(sink_ng)]

test tail_current {the vbn replica carries half the tail current} -body {
    number [lindex [element $bias irefn] 3]
} -result [expr {$gyro(i_tail) / 2.0}]

test sensing_unit {the vbq1 replica carries one sensing unit's current} -body {
    number [lindex [element $bias irep1] 3]
} -result [expr {$gyro(i_tail) / 4.0}]

test follower_current {the vbq2 replica carries one follower's current} -body {
    number [lindex [element $bias irep2] 3]
} -result [expr {$gyro(i_follower) + 0.0}]

test base_chain {the vbq2 replica has the follower's base chain} -body {
    set count 0
    foreach line [split $bias \n] {
        if {[string match xryrep* [lindex $line 0]]} {
            incr count
            if {[number [value $line l]] != $gyro(rhigh_l) || [number [value $line w]] != $gyro(rhigh_w)} {
                error "segment differs from the sizing: $line"
            }
        }
    }
    set count
} -result $gyro(ry_segments)

test targets {the replicas aim at the sizing's tail and tank voltages} -body {
    list [regexp "\\($gyro(v_tail) - v\\(erep1\\)\\)" [element $bias eq1]] \
        [regexp "\\($gyro(v_tank) - v\\(erep2\\)\\)" [element $bias eq2]] \
        [regexp "v\\(dtail\\) - $gyro(v_tail)\\)" [element $bias evbn]]
} -result {1 1 1}

test missing_element {a missing element is an error} -body {
    element $bias xnothing
} -returnCodes error -result {no element xnothing in the bench bias}

test garbled_number {a number in another unit is an error} -body {
    number 90m
} -returnCodes error -result {not a number in um or uA: 90m}

# Report the totals
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
