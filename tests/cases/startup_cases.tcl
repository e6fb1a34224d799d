# Start-up bench cases

# This script generated the waveform files startup_*.txt beside it that it
# names below. Run it with tclsh from anywhere to write them again.
set folder [file dirname [file normalize [info script]]]

# Sample a 1 GHz output at its quarter periods
set period 1e-9
set step [expr {$period / 4}]

# Settle the bases by 4 ns, from 50 mV off their final values
set early {ba {0.75 0.80 4e-9} bb {0.85 0.80 4e-9} ya {0.87 0.82 4e-9}
    yb {0.77 0.82 4e-9} qa {0.65 0.70 4e-9} qb {0.75 0.70 4e-9}}

# Return vout at sample j of a case
# Samples 4c to 4c+3 are the rising zero, peak, falling zero and trough of
# cycle c, so each cycle's peak-to-peak is exactly its amplitude.
proc output {case j} {
    set time [expr {[dict get $case phase] + $j * $::step}]
    if {[dict exists $case latch] && $time > [dict get $case latch]} {
        return [dict get $case held]
    }
    set cycle [expr {$j / 4}]
    set amplitude [apply [list k [dict get $case amplitude]] $cycle]
    lindex [list 0.0 [expr {$amplitude / 2}] 0.0 [expr {-$amplitude / 2}]] [expr {$j & 3}]
}

# Return a unit triangle in step with the output at sample j
proc triangle {j} {
    lindex {0.0 1.0 0.0 -1.0} [expr {$j & 3}]
}

# Return a base at a time: a ramp to its final value and a ripple
proc base {case name time ripple} {
    lassign [dict get $case bases $name] start final settle
    set share [expr {min(1.0, $time / $settle)}]
    expr {$start + ($final - $start) * $share + [dict get $case ripple] * $ripple}
}

# Write a case as ngspice's wrdata does, with a header of vector names
proc write_case {name case} {
    set case [dict merge [dict create phase 0.3e-9 stop 60e-9 ripple 0.04 bases $::early \
        columns {time vout ba bb ya yb qa qb}] $case]
    set phase [dict get $case phase]
    set stop [dict get $case stop]

    # List the sample times with the ends of the run
    set first [expr {int(ceil(-$phase / $::step - 1e-9))}]
    set last [expr {int(floor(($stop - $phase) / $::step + 1e-9))}]
    set points {}
    if {$phase + $first * $::step > 1e-15} {
        lappend points [list 0.0 [expr {-$phase / $::step}]]
    }
    for {set j $first} {$j <= $last} {incr j} {
        lappend points [list [expr {$phase + $j * $::step}] $j]
    }
    if {$stop - ($phase + $last * $::step) > 1e-15} {
        lappend points [list $stop [expr {($stop - $phase) / $::step}]]
    }

    # Interpolate the output and the ripple between samples
    set path [file join $::folder startup_$name.txt]
    set channel [open $path w]
    puts $channel " [join [dict get $case columns] {  }]"
    foreach point $points {
        lassign $point time position
        set j [expr {int(floor($position))}]
        set share [expr {$position - $j}]
        set vout [expr {(1 - $share) * [output $case $j] + $share * [output $case [expr {$j + 1}]]}]
        set ripple [expr {(1 - $share) * [triangle $j] + $share * [triangle [expr {$j + 1}]]}]
        set row {}
        foreach column [dict get $case columns] {
            switch -- $column {
                time { lappend row [format %.6e $time] }
                vout { lappend row [format %.6e $vout] }
                default { lappend row [format %.6e [base $case $column $time $ripple]] }
            }
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    puts "startup_cases: [llength $points] points in [file tail $path]"
}

# Grow by 5 mV a cycle to 149 or 151 mV, and swing 300 mV after 50 ns
write_case vpp149 {amplitude {expr {$k < 49 ? min(0.149, 0.012 + 0.005 * $k) : 0.3}}}
write_case vpp151 {amplitude {expr {$k < 49 ? min(0.151, 0.012 + 0.005 * $k) : 0.3}}}

# Grow by 2.5 mV a cycle to 132.5 mV, then swing 200 mV from 50.1 or 49.9 ns
write_case t150_past {phase 0.1e-9 amplitude {expr {$k < 50 ? 0.01 + 0.0025 * $k : 0.2}}}
write_case t150_inside {phase 0.9e-9 amplitude {expr {$k < 49 ? 0.01 + 0.0025 * $k : 0.2}}}

# Pass 150 mV at 6.3 ns and fall under it for good from 19.3 ns
write_case dying {amplitude {expr {$k < 9 ? 0.03 + 0.02 * $k : ($k < 16 ? 0.2 : 0.2 * pow(0.92, $k - 15))}}}

# Pass 150 mV at 6.3 ns, fall to 100 mV from 20.3 ns and recover at 30.3 ns
write_case dipping {amplitude {expr {$k < 9 ? 0.03 + 0.02 * $k : ($k >= 20 && $k < 30 ? 0.1 : 0.2)}}}

# Swing 300 mV and latch high after the crossing at 40.3 ns
write_case stopped {amplitude {expr {$k < 9 ? 0.03 + 0.02 * $k : 0.3}} latch 40.4e-9 held 0.25}

# Stay within the arming depth, so no crossing counts
write_case flat {amplitude {expr {0.001}} ripple 0.0}

# Start at 45.3 ns, so only three full cycles end by 50 ns
write_case late {amplitude {expr {$k < 45 ? 0.0015 : 0.2}}}

# Put the least cycle by 50 ns first or last of five, between cycles at 100 mV
write_case least_first {amplitude {expr {$k < 9 ? 0.03 + 0.02 * $k : ($k == 43 || $k == 49 ? 0.1 : ($k == 44 ? 0.16 : 0.25))}}}
write_case least_last {amplitude {expr {$k < 9 ? 0.03 + 0.02 * $k : ($k == 43 || $k == 49 ? 0.1 : ($k == 48 ? 0.16 : 0.25))}}}

# Settle one base by 30 ns, then two bases by 20 and 30 ns in both orders
set grown {expr {$k < 9 ? 0.03 + 0.02 * $k : 0.25}}
write_case base_late [dict create phase 0.5e-9 amplitude $grown \
    bases [dict merge $early {ya {0.92 0.80 30e-9}}]]
write_case base_ab [dict create phase 0.5e-9 amplitude $grown \
    bases [dict merge $early {ba {0.70 0.80 20e-9} bb {0.92 0.80 30e-9}}]]
write_case base_ba [dict create phase 0.5e-9 amplitude $grown \
    bases [dict merge $early {ba {0.68 0.80 30e-9} bb {0.90 0.80 20e-9}}] \
    columns {time qb qa yb ya bb ba vout}]
