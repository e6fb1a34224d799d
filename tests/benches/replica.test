# Bench replica against the sizing

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

# Read the sizing, its bench parameters and the bench bias
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing gyro_osc.tcl]
set channel [open [file join $root benches tank_bias.inc]]
set bias [read $channel]
close $channel
set channel [open [file join $root sizing gyro_osc.param]]
set paramText [read $channel]
close $channel

# Return the value of a .param line, or fail
proc param {text name} {
    foreach line [split $text \n] {
        if {[regexp "^\\.param $name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no .param $name"
}

# Return the value of a .param line of the bench bias, or fail
proc benchParam {text name} {
    foreach line [split $text \n] {
        if {[regexp "^\\.param $name = (.+)\$" $line -> value]} {
            return $value
        }
    }
    error "no .param $name in the bench bias"
}

# Return the words of the element named name, or fail
proc element {text name} {
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq $name} {
            return $line
        }
    }
    error "no element $name in the bench bias"
}

# Compare two numbers within the files' rounding to six digits
proc same {a b} {
    expr {abs($a - $b) <= 1e-5 * max(abs($a), abs($b))}
}

test param-include {the bench bias reads the sizing's bench parameters} -body {
    regexp {(?n)^\.include \$ROOT/sizing/gyro_osc\.param$} $bias
} -result 1

test param-currents {the bench parameters carry the sizing's code-4 currents} -body {
    list [same [param $paramText i_tail] [expr {1e-6 * $gyro(i_tail)}]] \
        [same [param $paramText i_follower] [expr {1e-6 * $gyro(i_follower)}]] \
        [same [param $paramText i_tail] [expr {2 * [param $paramText i_follower]}]]
} -result {1 1 1}

test param-sizes {the bench parameters carry the sizing's device sizes} -body {
    list [same [param $paramText sink_w] $gyro(sink_w)] [same [param $paramText sink_l] $gyro(sink_l)] \
        [same [param $paramText sink_ng] $gyro(sink_ng)] [same [param $paramText rhigh_w] $gyro(rhigh_w)] \
        [same [param $paramText rhigh_l] $gyro(rhigh_l)] [same [param $paramText v_tail] $gyro(v_tail)] \
        [same [param $paramText v_tank] $gyro(v_tank)]
} -result {1 1 1 1 1 1 1}

test trim-currents {the bench bias sets its currents from the trim code bias_code} -body {
    list [benchParam $bias side_current] [benchParam $bias tail_current]
} -result {{{i_follower_code0 + bias_code*i_follower_step}} {{2*side_current}}}

test trim-code4 {the side current at code 4 is the sizing's follower current} -body {
    set side [expr {[param $paramText i_follower_code0] + 4 * [param $paramText i_follower_step]}]
    list [same $side [param $paramText i_follower]] [same [expr {2 * $side}] [param $paramText i_tail]]
} -result {1 1}

test trim-benches {each bench sets the trim code before it includes the bias} -body {
    set codes {}
    foreach name {tank_ac tank_dc tank_gx study_shunt tank_tran} {
        set channel [open [file join $root benches $name.sp]]
        set text [read $channel]
        close $channel
        set code none
        regexp {(?n)^\.param bias_code = (\S+)\n\.include \$ROOT/benches/tank_bias\.inc$} $text -> code
        lappend codes $name $code
    }
    set codes
} -result {tank_ac 4 tank_dc 4 tank_gx 4 study_shunt 4 tank_tran {{code}}}

test tail-replica {the vbn replica is one tail device at half the tail current} -body {
    list [lindex [element $bias irefn] 3] [lrange [element $bias xmbias] 6 8]
} -result {tail_current/2 {w={sink_w*1e-6} l={sink_l*1e-6} ng={sink_ng}}}

test sensing-unit {the vbq1 replica carries one sensing unit's current} -body {
    lindex [element $bias irep1] 3
} -result {tail_current/4}

test follower-current {the vbq2 replica carries one follower's current} -body {
    lindex [element $bias irep2] 3
} -result {side_current}

test base-chain {the vbq2 replica has the follower's base chain} -body {
    set count 0
    foreach line [split $bias \n] {
        if {[string match xryrep* [lindex $line 0]]} {
            incr count
        }
    }
    set count
} -result $gyro(ry_segments)

test targets {the replicas aim at the tail and tank voltages} -body {
    list [regexp {\(v_tail - v\(erep1\)\)} [element $bias eq1]] \
        [regexp {\(v_tank - v\(erep2\)\)} [element $bias eq2]] \
        [regexp {v\(dtail\) - v_tail\)} [element $bias evbn]]
} -result {1 1 1}

test missing-element {a missing element is an error} -body {
    element $bias xnothing
} -returnCodes error -result {no element xnothing in the bench bias}

test missing-param {a missing parameter is an error} -body {
    param $paramText no_such
} -returnCodes error -result {no .param no_such}

test missing-bench-param {a missing bench bias parameter is an error} -body {
    benchParam $bias no_such
} -returnCodes error -result {no .param no_such in the bench bias}

# Report the totals
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
