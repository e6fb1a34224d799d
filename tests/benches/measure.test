# Tank bench measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

# Locate the repository and the kit
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set ::env(ROOT) $root
source [file join $root sizing gyro_osc.tcl]
set kitFolder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

namespace eval bench {}

# Write the sign-off header for tt
proc bench::header {title} {
    set models [file join $::kitFolder models]
    set lines [list "* $title at tt, 1.2 V, 27 C"]
    foreach {library section} {
        cornerMOSlv mos_tt  cornerMOShv mos_tt  cornerRES res_typ
        cornerCAP cap_typ   cornerHBT hbt_typ   cornerDIO dio_tt
    } {
        lappend lines ".lib [file join $models $library.lib] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1" ".temp 27" ".param vdd=1.2"
    return [join $lines \n]
}

# Compose header, cells and bench
proc bench::compose {name cell {bias bias_code.sp}} {
    # Read the bench
    set channel [open [file join $::root benches $name.sp]]
    set text [read $channel]
    close $channel

    # Drop the bench's title line
    set body [join [lrange [split $text \n] 1 end] \n]

    # Put the cell and the repository path in
    set deck [header "$name on $cell"]
    append deck "\n.include [file join $::cases $cell]\n"
    if {$bias ne ""} {
        append deck ".include [file join $::cases $bias]\n"
    }
    append deck [string map [list {$ROOT} $::root] $body]
    return $deck
}

# Run one deck in its own folder, and a post script there if given
proc bench::run {deck {post {}}} {
    # Refuse a machine without ngspice
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }

    # Make the folder with the kit's init file
    set folder [exec mktemp -d]
    set here [pwd]
    try {
        file copy [file join $::kitFolder .spiceinit] $folder
        set channel [open [file join $folder deck.sp] w]
        puts $channel $deck
        close $channel

        # Run ngspice with both streams in one log
        cd $folder
        set code 0
        if {[catch {exec ngspice -b deck.sp >& run.log} message options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] ne "CHILDSTATUS"} {
                error "ngspice did not run: $message"
            }
            set code [lindex $status 2]
        }

        # Read the log
        set channel [open run.log]
        set log [read $channel]
        close $channel

        # Run the post script, as signoff does, from the repository
        if {[llength $post]} {
            cd $::root
            set ::env(SIGNOFF_DIR) $folder
            if {[catch {exec {*}$post 2>@1} output]} {
                regsub {\nchild process exited abnormally$} $output {} output
                error "post script failed: $output"
            }
            append log \n$output
        }
    } finally {
        cd $here
        file delete -force $folder
    }
    return [dict create code $code log $log]
}

# Parse the figures of a log
# Only the benches' echo lines have the form "name = value" with single
# spaces; ngspice pads its own measure lines to 20 columns.
proc bench::figures {log} {
    set figures [dict create]
    set refused {}
    foreach line [split $log \n] {
        # Skip lines of other forms
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }

        # Refuse anything but a plain finite number
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || abs(double($value)) > 1e300} {
            lappend refused "unparsed figure line '$line'"
        } elseif {[dict exists $figures $name]} {
            lappend refused "figure $name printed twice"
        } else {
            dict set figures $name [expr {double($value)}]
        }
    }

    # Report every refused line
    if {[llength $refused]} {
        error [join $refused \n]
    }
    return $figures
}

# Judge a run and return its figures
proc bench::check {run names} {
    set problems {}

    # Refuse a failed exit, error or measure
    if {[dict get $run code] != 0} {
        lappend problems "ngspice exit code [dict get $run code]"
    }
    foreach line [split [dict get $run log] \n] {
        # ngspice may run an error into a progress line, so match mid-line
        if {[regexp {(Error|ERROR)\M} $line]
                || [regexp {^\s*meas\M.*\mfailed!} $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
    }

    # Parse and require every figure
    if {[catch {figures [dict get $run log]} figures]} {
        lappend problems $figures
    } else {
        foreach name $names {
            if {![dict exists $figures $name]} {
                lappend problems "missing figure $name"
            }
        }
    }

    # Report every problem
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $figures
}

# Measure one bench on one cell, with extra deck lines, a post script and a
# stand-in of the bias cell
proc bench::measure {name cell names {extra {}} {post {}} {bias bias_code.sp}} {
    puts "  ngspice: $name with $cell"
    set deck [compose $name $cell $bias]
    if {$extra ne ""} {
        regsub {\n\.end\s*$} $deck "\n$extra\n.end\n" deck
    }
    set ::lastRun [run $deck $post]
    set figures [check $::lastRun $names]

    # Print the figures
    foreach figure $names {
        puts "    $figure = [dict get $figures $figure]"
    }
    return $figures
}

# Compare a figure within a share
proc expectRelative {figures name expected share} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $share * abs($expected)} {
        return {}
    }
    return [list "$name = $value, expected $expected within [expr {100 * $share}]%"]
}

# Compare a figure within a limit
proc expectAbsolute {figures name expected limit} {
    set value [dict get $figures $name]
    if {abs($value - $expected) < $limit} {
        return {}
    }
    return [list "$name = $value, expected $expected within $limit"]
}

# Figures of each bench
set acFigures {fres_ghz gres_ms gneg_ms}
set dcFigures {vload_a_v vload_b_v vsink_a_v vsink_b_v vtail_dev_v vdev_min_v}
set gxFigures {gload_us gsense_us gbias_us gx_us gx_100m_us gx_rf_us}
set tranFigures {vpp_mv fosc_ghz pred_err_pct}
set pi [expr {acos(-1)}]

# Parser

test parser-plain "plain figure lines parse" -body {
    bench::figures "fres_ghz = 2.5\ngres_ms = -1.5E-3\nvpp_mv = .25\nfres                =  2.5e+09"
} -result {fres_ghz 2.5 gres_ms -0.0015 vpp_mv 0.25}

test parser-empty "an empty figure is refused" -body {
    bench::figures "fres_ghz = \ngres_ms = 1"
} -returnCodes error -result {unparsed figure line 'fres_ghz = '}

test parser-garbled "a garbled figure is refused" -body {
    bench::figures "vpp_mv = 340 mV\nfosc_ghz = 2.2.1\ngx_us = nan\ngload_us = 1e999"
} -returnCodes error -result [join {
    {unparsed figure line 'vpp_mv = 340 mV'}
    {unparsed figure line 'fosc_ghz = 2.2.1'}
    {unparsed figure line 'gx_us = nan'}
    {unparsed figure line 'gload_us = 1e999'}
} \n]

test parser-twice "a figure printed twice is refused" -body {
    bench::figures "vdev_min_v = 0.1\nvdev_min_v = 0.2"
} -returnCodes error -result {figure vdev_min_v printed twice}

test parser-missing "a missing figure fails the run" -body {
    bench::check [dict create code 0 log "gres_ms = 1\n"] {fres_ghz gres_ms}
} -returnCodes error -result {missing figure fres_ghz}

test parser-exit "a failed exit fails the run" -body {
    bench::check [dict create code 1 log "fres_ghz = 2.5\n"] {fres_ghz}
} -returnCodes error -result {ngspice exit code 1}

test parser-error "an ngspice error fails the run" -body {
    bench::check [dict create code 0 log "Reference value :  0.0e+00Error: no such vector\nfres_ghz = 2.5\n"] {fres_ghz}
} -returnCodes error -result {ngspice: Reference value :  0.0e+00Error: no such vector}

# Missing input

test input-cell "a missing cell file fails the run" -body {
    if {[file exists [file join $cases tank_absent.sp]]} {
        error "tank_absent.sp exists"
    }
    bench::measure tank_ac tank_absent.sp $acFigures
} -returnCodes error -match glob -result {ngspice exit code 1*Could not find include file*tank_absent.sp*}

# tank_ac
# Y = G + 1/(j w L) + j w C between tp and tn, so B = 0 at
# f = 1/(2 pi sqrt(L C)) and the conductance there is G.

test ac-negative "resonance and conductance of a negative tank" -body {
    set figures [bench::measure tank_ac tank_ac_negative.sp $acFigures]
    set frequency [expr {1 / (2 * $pi * sqrt(2e-9 * 2e-12)) / 1e9}]
    concat \
        [expectRelative $figures fres_ghz $frequency 0.01] \
        [expectRelative $figures gres_ms -1.5 0.01] \
        [expectRelative $figures gneg_ms 1.5 0.01]
} -result {}

test ac-lossy "resonance and conductance of a lossy tank" -body {
    set figures [bench::measure tank_ac tank_ac_lossy.sp $acFigures]
    set frequency [expr {1 / (2 * $pi * sqrt(1.6e-9 * 1e-12)) / 1e9}]
    concat \
        [expectRelative $figures fres_ghz $frequency 0.01] \
        [expectRelative $figures gres_ms 0.8 0.01] \
        [expectRelative $figures gneg_ms -0.8 0.01]
} -result {}

test ac-below "a resonance below the sweep fails the run" -body {
    bench::measure tank_ac tank_ac_below_band.sp $acFigures
} -returnCodes error -match glob -result {*meas ac fres*failed!*unparsed figure line 'fres_ghz = '*}

test ac-above "a resonance above the sweep fails the run" -body {
    bench::measure tank_ac tank_ac_above_band.sp $acFigures
} -returnCodes error -match glob -result {*meas ac fres*failed!*unparsed figure line 'fres_ghz = '*}

# tank_dc
# vload = vdd - v(x), vsink = v(t), vtail_dev = v(tail), with vdd = 1.2 V,
# and vdev_min_v is the least of the five.

# Check the five device voltages and the least
proc expectDevices {figures loadA loadB sinkA sinkB tail} {
    set least [tcl::mathfunc::min $loadA $loadB $sinkA $sinkB $tail]
    concat \
        [expectAbsolute $figures vload_a_v $loadA 0.001] \
        [expectAbsolute $figures vload_b_v $loadB 0.001] \
        [expectAbsolute $figures vsink_a_v $sinkA 0.001] \
        [expectAbsolute $figures vsink_b_v $sinkB 0.001] \
        [expectAbsolute $figures vtail_dev_v $tail 0.001] \
        [expectAbsolute $figures vdev_min_v $least 0.001]
}

test dc-load-a "load A below load B" -body {
    set figures [bench::measure tank_dc tank_dc_load_a_low.sp $dcFigures]
    expectDevices $figures [expr {1.2 - 1.02}] [expr {1.2 - 0.95}] 0.30 0.32 0.22
} -result {}

test dc-load-b "load B below load A" -body {
    set figures [bench::measure tank_dc tank_dc_load_b_low.sp $dcFigures]
    expectDevices $figures [expr {1.2 - 0.94}] [expr {1.2 - 1.03}] 0.30 0.32 0.22
} -result {}

test dc-sink "a sink below the tail" -body {
    set figures [bench::measure tank_dc tank_dc_sink_low.sp $dcFigures]
    expectDevices $figures [expr {1.2 - 0.90}] [expr {1.2 - 0.90}] 0.14 0.26 0.19
} -result {}

test dc-tail "the tail below a sink" -body {
    set figures [bench::measure tank_dc tank_dc_tail_low.sp $dcFigures]
    expectDevices $figures [expr {1.2 - 0.90}] [expr {1.2 - 0.90}] 0.24 0.16 0.12
} -result {}

test dc-under "least of 0.099 V reads under 0.10 V" -body {
    set figures [bench::measure tank_dc tank_dc_edge_under.sp $dcFigures]
    set problems [expectDevices $figures [expr {1.2 - 0.95}] [expr {1.2 - 0.93}] 0.28 0.099 0.15]
    if {[dict get $figures vdev_min_v] >= 0.10} {
        lappend problems "vdev_min_v not under 0.10 V"
    }
    set problems
} -result {}

test dc-over "least of 0.101 V reads over 0.10 V" -body {
    set figures [bench::measure tank_dc tank_dc_edge_over.sp $dcFigures]
    set problems [expectDevices $figures [expr {1.2 - 1.099}] [expr {1.2 - 0.95}] 0.28 0.26 0.15]
    if {[dict get $figures vdev_min_v] <= 0.10} {
        lappend problems "vdev_min_v not over 0.10 V"
    }
    set problems
} -result {}

# tank_gx
# The cell holds a kit sg13_lv_pmos named xmpa, so the bench's probe of its
# gds runs too. With its gate and source held, the real part of the node
# admittance is gds + 1/R, and the bench adds gbias, so
# gx_100m_us - gbias_us - 1e6/R must give back gload_us. At 2.5 GHz the
# device's capacitances add no real part of note, so the same holds. The
# segment resistance is the kit's, so gsense and gbias are checked as
# 1/(rs_segments r) and 1/(ry_segments r) of the sizing against each other.

test gx-load "conductance on xa from the operating point and AC" -body {
    set figures [bench::measure tank_gx tank_gx_load.sp $gxFigures]
    set load [dict get $figures gload_us]
    set bias [dict get $figures gbias_us]
    set sense [dict get $figures gsense_us]
    set resistor [expr {1e6 / 100e3}]

    # Require a conducting load
    set problems {}
    if {$load <= 0} {
        lappend problems "gload_us = $load, expected above 0"
    }

    # Take the load back out of AC
    dict set figures load_100m_us [expr {[dict get $figures gx_100m_us] - $bias - $resistor}]
    dict set figures load_rf_us [expr {[dict get $figures gx_rf_us] - $bias - $resistor}]

    # Compare the terms built from the segment
    dict set figures sense_ratio [expr {$::gyro(rs_segments) * $sense / ($::gyro(ry_segments) * $bias)}]
    concat $problems \
        [expectRelative $figures load_100m_us $load 0.01] \
        [expectRelative $figures load_rf_us $load 0.01] \
        [expectRelative $figures sense_ratio 1 0.001] \
        [expectRelative $figures gx_us [expr {$load + $sense + $bias}] 0.001]
} -result {}

test gx-renamed "a cell without xmpa fails the run" -body {
    bench::measure tank_gx tank_gx_renamed.sp $gxFigures
} -returnCodes error -match glob -result {*no such device*unparsed figure line 'gload_us = '*}

# Bench bias
# The stand-in of gyro_bias in bias_code.sp reads its trim inputs back as a
# code and puts 0.1 V a step on vbn and vbs, with offsets of 10 and 20 mV.
# The stand-in tank in tank_dc_wiring.sp shows vbn and vbs on tp and tn,
# vbq1 on the tail, vbq2 on xa, porb on xb, por on ba and clamp on bb.
# signoff sets the code with a .param line after the deck's own, as here.

set wiringFigures {vt_a_v vt_b_v vtail_v vx_a_v vx_b_v vbase_a_v vbase_b_v}

# Run tank_dc on the wiring stand-in at a trim code
proc wiringRun {code} {
    bench::measure tank_dc tank_dc_wiring.sp $::wiringFigures ".param bias_code = $code"
}

test bias-code "the trim bits follow the code from 0 to 7, so 1 and 4, 3 and 6 differ" -body {
    set problems {}
    foreach code {0 1 2 3 4 5 6 7} {
        set figures [wiringRun $code]
        lappend problems {*}[expectAbsolute $figures vt_a_v [expr {0.1 * $code + 0.01}] 1e-6] \
            {*}[expectAbsolute $figures vt_b_v [expr {0.1 * $code + 0.02}] 1e-6]
    }
    set problems
} -result {}

test bias-ties "vbq1 comes from the bias cell, vbq2 is vdd and the power-on switches are open" -body {
    set figures [wiringRun 4]
    concat \
        [expectAbsolute $figures vtail_v 0.93 1e-6] \
        [expectAbsolute $figures vx_a_v 1.2 1e-6] \
        [expectAbsolute $figures vx_b_v 1.2 1e-6] \
        [expectAbsolute $figures vbase_a_v 0 1e-6] \
        [expectAbsolute $figures vbase_b_v 0 1e-6]
} -result {}

# Run tank_dc at a code that must be refused, and return whether the run
# failed, and whether its log names the check of the code
proc refusedRun {code} {
    set failed [catch {wiringRun $code} message]
    puts "    [lindex [split $message \n] 0]"
    list $failed [regexp {rbias_code_not_0_to_7 .*\minf\M} [dict get $::lastRun log]]
}

test bias-code-over "a code of 8 fails the run at the check of the code" -body {
    refusedRun 8
} -result {1 1}

test bias-code-under "a code of -1 fails the run at the check of the code" -body {
    refusedRun -1
} -result {1 1}

test bias-code-fraction "a code of 3.5 fails the run at the check of the code" -body {
    refusedRun 3.5
} -result {1 1}

test bias-code-garbled "a code that is no number fails the run" -body {
    lindex [refusedRun four] 0
} -result 1

test bias-cell-missing "a bench without a gyro_bias cell fails the run" -body {
    bench::measure tank_dc tank_dc_wiring.sp $wiringFigures {} {} {}
} -returnCodes error -match glob -result {*ngspice exit code 1*gyro_bias*}

# tank_tran
# v(tp) - v(tn) = 2 A sin(2 pi f t) after 45 ns with A = 85 mV and
# f = 2.2 GHz, so vpp = 4 A and the frequency is f. The post script reads the
# last 10 ns that the deck writes. The hand predictions of
# tank_tran_pred.param are 2.0 GHz at code 4 and 2.2 GHz at code 0, so
# pred_err_pct is 10 and 0.

# Return the largest transient step of a trim code in the sizing
proc tranStep {code} {
    set channel [open [file join $::root sizing gyro_osc.param]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param tran_step_c$code = (\\S+)\$" $text -> step]} {
        error "no .param tran_step_c$code in the sizing"
    }
    return $step
}

# Run tank_tran and its post script on a cell at a trim code
proc tranRun {cell code} {
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_CODE) $code
    set post [list tclsh [file join $::root benches tank_tran.tcl] [file join $::cases tank_tran_pred.param]]
    set figures [bench::measure tank_tran $cell $::tranFigures ".param code=$code" $post]

    # Count the points that the post script read
    set points 0
    regexp {tank_tran: (\d+) points from} [dict get $::lastRun log] -> points
    puts "    points = $points"
    dict set figures points $points
    return $figures
}

test tran-sine "amplitude, frequency and prediction error over the last 10 ns" -body {
    set figures [tranRun tank_tran_sine.sp 4.0]
    concat \
        [expectRelative $figures vpp_mv [expr {4 * 85}] 0.01] \
        [expectRelative $figures fosc_ghz 2.2 0.01] \
        [expectRelative $figures pred_err_pct 10 0.01]
} -result {}

test tran-step "the largest step and the prediction follow the trim code" -body {
    set steps {}
    set problems {}
    foreach code {0.0 4.0} {
        set figures [tranRun tank_tran_sine.sp $code]
        set expected [expr {round(10e-9 / [tranStep [expr {int($code)}]]) + 1}]
        if {abs([dict get $figures points] - $expected) > 1} {
            lappend problems "code $code: [dict get $figures points] points, expected $expected"
        }
        if {$code == 0} {
            lappend problems {*}[expectAbsolute $figures pred_err_pct 0 0.5]
        }
    }
    set problems
} -result {}

test tran-dead "a tank that never starts reads dead" -body {
    set figures [tranRun tank_tran_dead.sp 4.0]
    list [dict get $figures vpp_mv] [dict get $figures fosc_ghz] [dict get $figures pred_err_pct]
} -result {0.0 0.0 100.0}

# Report the count
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
