# tank_tran post script

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gyrosize waveform.tcl]

# Stop with a message and a failed exit
proc fail {message} {
    puts stderr "tank_tran: $message"
    exit 1
}

# Return the value of a .param line of a file, or fail
proc param {path name} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        fail "no .param $name in $path"
    }
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $found] || $found <= 0 || $found > 1e300} {
        fail ".param $name in $path is not a positive number: $found"
    }
    return $found
}

# Read the run folder, corner and trim code that signoff sets
# The deck runs at code 4 unless a row sets the code, and so does this
# script. signoff gives the code as a number, such as 0.0.
foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set corner $::env(SIGNOFF_CORNER)
set code 4
if {[info exists ::env(SIGNOFF_CODE)]} {
    set given $::env(SIGNOFF_CODE)
    if {![regexp {^([0-7])(\.0*)?$} $given -> code]} {
        fail "trim code '$given' is not 0 to 7"
    }
}

# Take the prediction from the sizing, or from the file named on the command line
set paramFile [expr {[llength $argv] ? [lindex $argv 0] : [file join $root sizing gyro_osc.param]}]
set predicted [param $paramFile pred_lsf0_${corner}_c$code]

# Measure the window
set wave [file join $::env(SIGNOFF_DIR) vdiff.txt]
if {[catch {::gyrosize::waveform::read_pairs $wave} pairs]} {
    fail $pairs
}
lassign $pairs times values
puts "tank_tran: [llength $times] points from [format %.3f [expr {1e9 * [lindex $times 0]}]] to\
    [format %.3f [expr {1e9 * [lindex $times end]}]] ns at $corner, code $code"
set result [::gyrosize::waveform::measure $times $values]
set cycles [dict get $result cycles]
if {[dict get $result alive]} {
    puts "tank_tran: live, $cycles full cycles"
} else {
    puts "tank_tran: dead, $cycles full cycles, fewer than\
        $::gyrosize::waveform::least_cycles or one under\
        [expr {1e3 * $::gyrosize::waveform::floor}] mV"
}

# Print the figures
set frequency [expr {1e-9 * [dict get $result frequency]}]
set deviation 100.0
if {[dict get $result alive]} {
    set deviation [expr {100.0 * abs($frequency - $predicted) / $predicted}]
}
puts [format "vpp_mv = %.6g" [expr {1e3 * [dict get $result vpp]}]]
puts [format "fosc_ghz = %.6g" $frequency]
puts [format "pred_err_pct = %.6g" $deviation]
