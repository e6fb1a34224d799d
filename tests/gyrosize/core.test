# Sizing tool: core relation, nodal solve, readers and budgets

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tools]
package require gyrosize
set ::gyrosize::quiet 1
set cases [file join $root tests cases gyrosize]
set pi [expr {acos(-1)}]

# Compare two numbers within a share
proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Core relation

# Worked by hand at 2.5 GHz, C1 100 fF, C3 40 fF, R2 1 kOhm, gm 5 mS:
# w = 1.5708e10, w^2 C1 C3 R2 = 2.4674e20 * 4e-27 * 1e3 = 9.8696e-4,
# over gm^2 = 2.5e-5 gives -39.478 Ohm; w (C1 + C3) = 2.1991e-3, over gm^2
# gives +87.965 Ohm.
test core-hand {the core relation against the hand calculation} -body {
    lassign [::gyrosize::tank::core_zin [expr {2 * $pi * 2.5e9}] 100e-15 40e-15 1000.0 5e-3] re im
    list [near $re -39.478 1e-3] [near $im 87.965 1e-3]
} -result {1 1}

test core-sign {the core relation's real part is negative} -body {
    lassign [::gyrosize::tank::core_zin 1e10 50e-15 50e-15 500.0 2e-3] re im
    expr {$re < 0 && $im > 0}
} -result 1

test core-swapped {swapped C1 and C3 give an identical core relation} -body {
    set a [::gyrosize::tank::core_zin 1.3e10 120e-15 35e-15 1100.0 6e-3]
    set b [::gyrosize::tank::core_zin 1.3e10 35e-15 120e-15 1100.0 6e-3]
    expr {$a eq $b}
} -result 1

test core-gm {the core relation refuses a gm that is not positive} -body {
    ::gyrosize::tank::core_zin 1e10 1e-13 1e-13 1e3 0.0
} -returnCodes error -result {core relation needs a positive gm, not 0.0}

# Linear algebra and chains

test solve-hand {a complex 2 by 2 system against its hand solution} -body {
    # (1+j) v1 + 2 v2 = 3+j, v1 - j v2 = 1 - j gives v1 = 1, v2 = 1
    set v [::gyrosize::cx::solve {{{1.0 1.0} {2.0 0.0}} {{1.0 0.0} {0.0 -1.0}}} {{3.0 1.0} {1.0 -1.0}}]
    list [near [lindex $v 0 0] 1.0 1e-12] [expr {abs([lindex $v 0 1]) < 1e-12}] \
        [near [lindex $v 1 0] 1.0 1e-12] [expr {abs([lindex $v 1 1]) < 1e-12}]
} -result {1 1 1 1}

test solve-singular {a singular system is refused} -body {
    ::gyrosize::cx::solve {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}} {{1.0 0.0} {1.0 0.0}}
} -returnCodes error -result {singular nodal matrix}

test ladder-one {one segment is 1/R with C/2 at its near end} -body {
    lassign [::gyrosize::tank::ladder 1 65e3 1e-15 1e10] re im
    list [near $re [expr {1 / 65e3}] 1e-12] [near $im 5e-6 1e-12]
} -result {1 1}

test ladder-dc {five segments at a low frequency are 1/(5 R)} -body {
    lassign [::gyrosize::tank::ladder 5 65e3 1e-15 1.0] re im
    near $re [expr {1 / (5 * 65e3)}] 1e-9
} -result 1

test ladder-distributed {a long chain's real part rises with frequency} -body {
    set low [lindex [::gyrosize::tank::ladder 5 65e3 1e-15 1e6] 0]
    set high [lindex [::gyrosize::tank::ladder 5 65e3 1e-15 [expr {2 * $pi * 2.5e9}]] 0]
    expr {$high > 1.5 * $low}
} -result 1

# Picking the least and the greatest

test least-orders {the least is found in both orders} -body {
    set key {apply {{item} {lindex $item 1}}}
    list [::gyrosize::design::least {{a 3} {b 1} {c 2}} $key] \
        [::gyrosize::design::least {{c 2} {b 1} {a 3}} $key]
} -result {{b 1} {b 1}}

test greatest-orders {the greatest is found in both orders} -body {
    set key {apply {{item} {lindex $item 1}}}
    list [::gyrosize::design::greatest {{a 0.2} {b 0.9} {c 0.5}} $key] \
        [::gyrosize::design::greatest {{c 0.5} {b 0.9} {a 0.2}} $key]
} -result {{b 0.9} {b 0.9}}

test spread-orders {the worst reference spread is found in both orders} -body {
    list [::gyrosize::design::worst_spread {tt 1.0 ff_cold 1.21 ss_hot 0.93}] \
        [::gyrosize::design::worst_spread {ss_hot 0.93 ff_cold 1.21 tt 1.0}]
} -result {{ff_cold 1.21} {ff_cold 1.21}}

test margin-orders {the least margin is found in both orders} -body {
    list [::gyrosize::design::least_margin {tt {0 {margin 0.9} 4 {margin 0.4}} ff_hot {0 {margin 0.7}}}] \
        [::gyrosize::design::least_margin {ff_hot {0 {margin 0.7}} tt {4 {margin 0.4} 0 {margin 0.9}}}]
} -result {0.4 0.4}

test dc-corner-orders {the slow corner at the lowest temperature is found in both orders} -body {
    set hot {name ss_hot process ss temp 125}
    set cold {name ss_cold process ss temp -40}
    set typical {name tt process tt temp -40}
    list [::gyrosize::flow::dc_corner [list $hot $typical $cold]] \
        [::gyrosize::flow::dc_corner [list $cold $typical $hot]]
} -result {ss_cold ss_cold}

test dc-report-edges {the operating-point budget is kept just inside and broken just outside} -body {
    set corners {{name tt process tt temp 27} {name ss_cold process ss temp -40}}
    set inside [dict create tt {7 {vsd 0.2 vbc 0.6}} ss_cold {7 {vsd 0.301 vbc 0.499}}]
    set outside [dict create tt {7 {vsd 0.5 vbc 0.2}} ss_cold {7 {vsd 0.5 vbc 0.501}}]
    set headroom [dict create tt {7 {vsd 0.5 vbc 0.2}} ss_cold {7 {vsd 0.299 vbc 0.3}}]
    list [lindex [::gyrosize::design::dc_report $inside $corners] 3] \
        [lindex [::gyrosize::design::dc_report $outside $corners] 3] \
        [lindex [::gyrosize::design::dc_report $headroom $corners] 3]
} -result {1 0 0}

# Interpolation over the characterised currents

test interpolate-grid {interpolation returns a grid point exactly} -body {
    set currents {1e-4 1.2e-4 1.44e-4 1.728e-4}
    set data {{g 1.0 y {2.0 3.0}} {g 2.0 y {4.0 5.0}} {g 3.0 y {6.0 7.0}} {g 4.0 y {8.0 9.0}}}
    ::gyrosize::design::interpolate $currents $data 1.44e-4
} -result {g 3.0 y {6.0 7.0}}

test interpolate-quadratic {a quadratic in ln(I) is interpolated exactly} -body {
    set currents {1e-4 1.2e-4 1.44e-4 1.728e-4}
    set data {}
    foreach current $currents {
        set u [expr {log($current / 1e-4)}]
        lappend data [expr {2.0 + 3.0 * $u + 5.0 * $u * $u}]
    }
    set u [expr {log(1.3e-4 / 1e-4)}]
    near [::gyrosize::design::interpolate $currents $data 1.3e-4] [expr {2.0 + 3.0 * $u + 5.0 * $u * $u}] 1e-9
} -result 1

test interpolate-outside {a current outside the grid is refused} -body {
    ::gyrosize::design::interpolate {1e-4 2e-4 3e-4} {1.0 2.0 3.0} 3.5e-4
} -returnCodes error -result {current 350.0 uA is outside the characterised range}

test mix-mismatch {blending data of different shapes is refused} -body {
    ::gyrosize::design::mix {{g 1.0} {h 1.0}} {0.5 0.5}
} -returnCodes error -result {cannot blend g with h}

# Trim currents and supply

test trim-currents {the trim spans the ratio in seven equal steps} -body {
    set currents [::gyrosize::design::code_currents 250e-6 2.5]
    list [near [lindex $currents 0] 100e-6 1e-12] [near [lindex $currents 7] 250e-6 1e-12] \
        [near [expr {[lindex $currents 4] - [lindex $currents 3]}] [expr {150e-6 / 7}] 1e-9]
} -result {1 1 1}

# Worked by hand at 20 uA a unit, a code-7 side current of 250 uA and a trim
# ratio of 2.5 (100 uA at code 0, 150/7 uA a step): the tank draws 4 x 250 =
# 1000 uA and the buffer 2 x 250 = 500 uA. The trim legs are 8 x 25 / 20 = 10
# um and 8 x 5.357 / 20 = 2.14 um, which carry (10 + 7 x 2.14) x 2.5 = 62.45
# uA at code 7. The buffer diode carries 250 x 2.5 / 25 = 25 uA, so its leg
# is 10 um, and the follower's second sink 2 / 2.5 x 25 = 20 uA; the replica
# is 8 x 40 / 20 = 16 um, 40 uA with the first sink. With the reference's
# 40 uA, the amplifier's 25 + 28 uA and the start-up's 8 uA the code-7 sum is
# 1748.45 uA.
set template $::gyrosize::design::template
set biasReference {current 20e-6 amplifier_tail 25e-6 amplifier_bias 28e-6 startup 8e-6}
test supply-hand {the code-7 supply against the hand sum} -body {
    set hand [dict replace $template side_currents [::gyrosize::design::code_currents 250e-6 2.5]]
    set branches [::gyrosize::bias::branches $hand $biasReference 7]
    list [near [dict get $branches trim] 62.45e-6 1e-9] [near [dict get $branches replica] 40e-6 1e-9] \
        [near [dict get $branches follower] 20e-6 1e-9] [near [dict get $branches diode] 25e-6 1e-9] \
        [near [::gyrosize::bias::supply $hand $biasReference 7] 1748.45e-6 1e-9]
} -result {1 1 1 1 1}

test widths-hand {the bias cell's widths against the hand figures} -body {
    set hand [dict replace $template side_currents [::gyrosize::design::code_currents 250e-6 2.5]]
    set widths [::gyrosize::bias::widths $hand 20e-6]
    dict with widths {}
    list $trim_w0 $trim_w1 $trim_w2 $trim_w4 $vbn_w $vbn_ng $rep_p_w $buf_bias_p_w
} -result {10.0 2.14 4.28 8.56 10.0 2 16.0 10.0}

test widths-unit {the widths follow the measured unit current} -body {
    set hand [dict replace $template side_currents [::gyrosize::design::code_currents 250e-6 2.5]]
    set widths [::gyrosize::bias::widths $hand 19.5e-6]
    list [dict get $widths trim_w0] [dict get $widths rep_p_w] [dict get $widths buf_bias_p_w]
} -result {10.26 16.21 10.26}

test top-current {the largest code-7 current keeps the held supply, and 0.5 uA more does not} -body {
    set top [::gyrosize::bias::top_current $template $biasReference 2.3e-3 1.2]
    set at [dict replace $template side_currents [::gyrosize::design::code_currents $top 2.5]]
    set above [dict replace $template side_currents [::gyrosize::design::code_currents [expr {$top + 0.5e-6}] 2.5]]
    list [expr {[::gyrosize::bias::supply $at $biasReference 7] * 1.2 <= 2.3e-3}] \
        [expr {[::gyrosize::bias::supply $above $biasReference 7] * 1.2 > 2.3e-3}]
} -result {1 1}

test fingers {a mirror device draws no finger wider than 8 um} -body {
    lmap width {0.5 8.0 8.01 10.87 24.4 30.0} {::gyrosize::bias::fingers $width}
} -result {1 1 2 2 4 4}

# cap_cmim from two sides: area 1.5 fF/um2 and perimeter 0.1 fF/um by hand
test cmim-fit {a square plate's capacitance from two characterised sides} -body {
    set data [dict create cmim [list 5.0 [expr {1.5e-15 * 25 + 0.1e-15 * 20}] 20.0 [expr {1.5e-15 * 400 + 0.1e-15 * 80}]]]
    near [::gyrosize::design::cmim $data 10.0] [expr {1.5e-15 * 100 + 0.1e-15 * 40}] 1e-9
} -result 1

test cmim-side {the side of a plate is found back from its capacitance} -body {
    set data [dict create cmim [list 5.0 [expr {1.5e-15 * 25 + 0.1e-15 * 20}] 20.0 [expr {1.5e-15 * 400 + 0.1e-15 * 80}]]]
    near [::gyrosize::design::cmim_side $data [expr {1.5e-15 * 144 + 0.1e-15 * 48}]] 12.0 1e-9
} -result 1

test rppd-line {an rppd between two characterised lengths} -body {
    set data [dict create rppd [dict create 1.0 {2.0 600.0 2e-16 8.0 2100.0 6e-16}]]
    set found [::gyrosize::design::rppd $data 1.0 4.0]
    list [near [dict get $found r] 1100.0 1e-12] [near [dict get $found c] 3.3333e-16 1e-4]
} -result {1 1}

test rppd-width {an rppd width that was not characterised is refused} -body {
    ::gyrosize::design::rppd [dict create rppd [dict create 1.0 {2.0 1 1 8.0 2 2}]] 2.0 4.0
} -returnCodes error -result {rppd width 2.0 um is not characterised}

# Limits file

test limits-corners {the locked limits file gives its nine corners} -body {
    set corners [::gyrosize::limits::corners [::gyrosize::limits::read_file [file join $root signoff gyro_osc.limits.toml]]]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    list [llength $corners] [lindex $names 0] [dict get [lindex $corners 1] hbt]
} -result {9 tt wcs}

test limits-rows {the f0 and supply rows are read} -body {
    set limits [::gyrosize::limits::read_file [file join $root signoff gyro_osc.limits.toml]]
    list [dict get [::gyrosize::limits::row $limits f0] min] [dict get [::gyrosize::limits::row $limits f0] max] \
        [dict get [::gyrosize::limits::row $limits supply_current] max]
} -result {2.0 3.0 2.5}

test limits-missing {a missing limits file is refused} -body {
    ::gyrosize::limits::read_file [file join $cases no_such.toml]
} -returnCodes error -match glob -result {limits file * cannot be read}

test limits-garbled {a garbled line is refused with its number} -body {
    ::gyrosize::limits::read_file [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml line 4: cannot read 'temp: 27'}

test limits-twice {a key given twice is refused} -body {
    ::gyrosize::limits::read_file [file join $cases twice.toml]
} -returnCodes error -match glob -result {*line 5: key vdd given twice}

test limits-corner-part {an unknown corner part is refused} -body {
    ::gyrosize::kit::check_corner {name odd process tt vdd 1.2 temp 27 res typ cap high hbt typ}
} -returnCodes error -result {corner odd: cap high is not one of typ bcs wcs}

test limits-no-row {a missing row is refused} -body {
    ::gyrosize::limits::row [dict create top {} tables {}] f0
} -returnCodes error -result {the limits file has no row f0}

# Kit

test kit-nokit {the made-up kit nokit is refused with a clear message} -body {
    ::gyrosize::kit::check nokit
} -returnCodes error -result {gyrosize: kit nokit is not known; the only kit known is ihp-sg13g2}

test kit-known {the installed kit is accepted} -body {
    ::gyrosize::kit::check ihp-sg13g2
} -result ihp-sg13g2

# Figures of an ngspice run

test figures-plain {plain figure lines parse} -body {
    ::gyrosize::spice::figures {code 0 log "gm_1 = 3.1E-03\nr_p0 = 1100" messages ""} {gm_1 r_p0}
} -result {gm_1 0.0031 r_p0 1100.0}

test figures-missing {a run without its figures fails} -body {
    ::gyrosize::spice::figures {code 0 log "" messages ""} {gm_1}
} -returnCodes error -result "run failed:\n  missing 1 figures, among them: gm_1"

test figures-garbled {a garbled figure fails} -body {
    ::gyrosize::spice::figures {code 0 log "gm_1 = 3.1E-03 S" messages ""} {gm_1}
} -returnCodes error -match glob -result "*unparsed figure line 'gm_1 = 3.1E-03 S'*"

test figures-nan {a figure of nan fails} -body {
    ::gyrosize::spice::figures {code 0 log "gm_1 = nan" messages ""} {gm_1}
} -returnCodes error -match glob -result "*unparsed figure line 'gm_1 = nan'*"

test figures-twice {a figure printed twice fails} -body {
    ::gyrosize::spice::figures {code 0 log "gm_1 = 1\ngm_1 = 2" messages ""} {gm_1}
} -returnCodes error -match glob -result "*figure gm_1 printed twice*"

test figures-error {an ngspice error fails even with every figure} -body {
    ::gyrosize::spice::figures {code 0 log "gm_1 = 1" messages "Error: Transient op failed, timestep too small"} {gm_1}
} -returnCodes error -match glob -result "*ngspice: Error: Transient op failed*"

test figures-exit {a failed exit fails even with every figure} -body {
    ::gyrosize::spice::figures {code 1 log "gm_1 = 1" messages ""} {gm_1}
} -returnCodes error -match glob -result "*ngspice exit code 1*"

# Target and budget against the specification

set limits [::gyrosize::limits::read_file [file join $root signoff gyro_osc.limits.toml]]

test request-edges {a target and a budget on the specification's edges are accepted} -body {
    ::gyrosize::flow::check_request $limits 2.0e9 2.5e-3
    ::gyrosize::flow::check_request $limits 3.0e9 1.0e-3
} -result {}

test request-low {a target just below the f0 row is refused} -body {
    ::gyrosize::flow::check_request $limits 1.99e9 2.5e-3
} -returnCodes error -match glob -result {gyrosize: refused, target 1.99 GHz is outside the specification's f0 row*}

test request-high {a target just above the f0 row is refused} -body {
    ::gyrosize::flow::check_request $limits 3.01e9 2.5e-3
} -returnCodes error -match glob -result {gyrosize: refused, target 3.01 GHz is outside*}

test request-budget {a budget just past the supply row is refused} -body {
    ::gyrosize::flow::check_request $limits 2.5e9 2.51e-3
} -returnCodes error -match glob -result {gyrosize: refused, power budget 2.51 mA is outside the specification's supply_current row*}

test request-zero {a budget of zero is refused} -body {
    ::gyrosize::flow::check_request $limits 2.5e9 0.0
} -returnCodes error -match glob -result {gyrosize: refused, power budget 0 mA*}

# Budgets on synthetic predictions

set corners {
    {name tt process tt temp 27}
    {name ss_cold process ss temp -40}
    {name ff_hot process ff temp 125}
}
set design [dict replace $template side_currents [::gyrosize::design::code_currents 200e-6 2.5]]
set reference [dict replace $biasReference spreads {tt 1.0 ss_cold 1.1 ff_hot 1.2}]

# Return predictions that meet every budget, with one value changed
proc predictions {{cornerName {}} {code {}} {key {}} {value {}}} {
    set result [dict create]
    foreach name {tt ss_cold ff_hot} {
        foreach c {0 1 2 3 4 5 6 7} {
            set f0 [expr {(2.0 + $c * 0.15) * 1e9}]
            dict set result $name $c [dict create f0 $f0 g_net -2e-3 margin 0.5 g_x 30e-6 \
                growth 5e-9 vsd 0.5 vbc 0.3 vce 0.4]
        }
    }
    dict set result tt 4 f0 2.5e9
    if {$cornerName ne {}} {
        dict set result $cornerName $code $key $value
    }
    return $result
}

test budget-pass {predictions inside every budget break none} -body {
    ::gyrosize::design::broken [predictions] $design $corners $reference 2.5e9 2.5e-3
} -result {}

test budget-gx {0.0501 mS on X is refused} -body {
    ::gyrosize::design::broken [predictions ff_hot 0 g_x 50.1e-6] $design $corners $reference 2.5e9 2.5e-3
} -result {{conductance on X at ff_hot, code 0: 0.0501 mS, more than 0.0500 mS}}

test budget-gx-inside {0.0499 mS on X is accepted} -body {
    ::gyrosize::design::broken [predictions ff_hot 0 g_x 49.9e-6] $design $corners $reference 2.5e9 2.5e-3
} -result {}

test budget-margin {a margin of 0.333 at ss_cold and code 4 is refused} -body {
    ::gyrosize::design::broken [predictions ss_cold 4 margin 0.333] $design $corners $reference 2.5e9 2.5e-3
} -result {{start-up margin at ss_cold, code 4: 0.333 of the follower conductance, less than 0.333}}

test budget-margin-inside {a margin of 0.334 at ss_cold and code 4 is accepted} -body {
    ::gyrosize::design::broken [predictions ss_cold 4 margin 0.334] $design $corners $reference 2.5e9 2.5e-3
} -result {}

test budget-saturation-edge {X 0.199 V above the tail at ff_hot is refused} -body {
    ::gyrosize::design::broken [predictions ff_hot 7 vce 0.199] $design $corners $reference 2.5e9 2.5e-3
} -result {{sensing pair out of range at ff_hot, code 7: X 0.199 V above the tail, less than 0.20 V}}

test budget-saturation-inside {X 0.201 V above the tail is accepted} -body {
    ::gyrosize::design::broken [predictions ff_hot 7 vce 0.201] $design $corners $reference 2.5e9 2.5e-3
} -result {}

test budget-startup {a net conductance of zero is no start-up} -body {
    ::gyrosize::design::broken [predictions tt 0 g_net 0.0] $design $corners $reference 2.5e9 2.5e-3
} -result {{no start-up at tt, code 0: net conductance +0.000 mS}}

test budget-growth {growth of 40.1 ns at the slow corner is refused} -body {
    ::gyrosize::design::broken [predictions ss_cold 0 growth 40.1e-9] $design $corners $reference 2.5e9 2.5e-3
} -result {{growth time at ss_cold, code 0: 40.1 ns to 150 mV, more than 40 ns}}

test budget-growth-fast {slow growth at a fast corner is not judged} -body {
    ::gyrosize::design::broken [predictions ff_hot 0 growth 41e-9] $design $corners $reference 2.5e9 2.5e-3
} -result {}

test budget-ratio {a frequency ratio of 1.499 is refused} -body {
    ::gyrosize::design::broken [predictions tt 7 f0 [expr {1.499 * 2.0e9}]] $design $corners $reference 2.5e9 2.5e-3
} -result {{frequency ratio at tt: 1.499 from code 0 to code 7, less than 1.50}}

test budget-ratio-inside {a frequency ratio of 1.501 is accepted} -body {
    ::gyrosize::design::broken [predictions tt 7 f0 [expr {1.501 * 2.0e9}]] $design $corners $reference 2.5e9 2.5e-3
} -result {}

# Return a design whose code-7 supply at tt is the given current, found by
# bisection on the code-7 side current
proc top_for {supply} {
    set low 0.0
    set high 1e-3
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set trial [dict replace $::template side_currents [::gyrosize::design::code_currents $middle 2.5]]
        if {[::gyrosize::bias::supply $trial $::biasReference 7] > $supply} {
            set high $middle
        } else {
            set low $middle
        }
    }
    dict replace $::template side_currents [::gyrosize::design::code_currents $low 2.5]
}

test budget-current-251 {a corner-scaled code-7 current of 2.51 mA is refused} -body {
    set scaled [top_for [expr {2.51e-3 / 1.2}]]
    ::gyrosize::design::broken [predictions] $scaled $corners \
        [dict replace $biasReference spreads {tt 1.0 ss_cold 1.05 ff_hot 1.2}] 2.5e9 2.5e-3
} -result {{code-7 current times the reference spread at ff_hot: 2.510 mA, more than 2.300 mA}}

test budget-current-just {a corner-scaled code-7 current of 2.301 mA is refused} -body {
    set scaled [top_for [expr {2.301e-3 / 1.2}]]
    ::gyrosize::design::broken [predictions] $scaled $corners $reference 2.5e9 2.5e-3
} -result {{code-7 current times the reference spread at ff_hot: 2.301 mA, more than 2.300 mA}}

test budget-current-inside {a corner-scaled code-7 current of 2.299 mA is accepted} -body {
    set scaled [top_for [expr {2.299e-3 / 1.2}]]
    ::gyrosize::design::broken [predictions] $scaled $corners $reference 2.5e9 2.5e-3
} -result {}

test budget-current-order {the spread of each corner is used, whatever the order} -body {
    set scaled [top_for [expr {2.31e-3 / 1.2}]]
    list [llength [::gyrosize::design::broken [predictions] $scaled $corners \
            [dict replace $biasReference spreads {tt 1.0 ss_cold 1.1 ff_hot 1.2}] 2.5e9 2.5e-3]] \
        [llength [::gyrosize::design::broken [predictions] $scaled $corners \
            [dict replace $biasReference spreads {ff_hot 1.2 ss_cold 1.1 tt 1.0}] 2.5e9 2.5e-3]]
} -result {1 1}

# Bias settling on synthetic figures

# Return settling figures of each base at ss_cold and ss_hot, one time changed
proc settled {{cornerName {}} {base {}} {time {}}} {
    set result [dict create]
    foreach name {ss_cold ss_hot} {
        foreach b {b y q} {
            dict set result $name $b [dict create r 1e3 c 1e-12 v 1.0 t 5e-9]
        }
    }
    if {$cornerName ne {}} {
        dict set result $cornerName $base t $time
    }
    return $result
}

test settling-past {B settling in 10.01 ns at ss_cold is refused} -body {
    ::gyrosize::design::broken [predictions] $design $corners $reference 2.5e9 2.5e-3 [settled ss_cold b 10.01e-9]
} -result {{bias settling at ss_cold, B: 10.01 ns to 10 mV, more than 10 ns}}

test settling-inside {B settling in 9.99 ns at ss_cold is accepted} -body {
    ::gyrosize::design::broken [predictions] $design $corners $reference 2.5e9 2.5e-3 [settled ss_cold b 9.99e-9]
} -result {}

test settling-buffer {the buffer's base settling in 10.01 ns at ss_hot is refused} -body {
    ::gyrosize::bias::settling_broken [settled ss_hot q 10.01e-9]
} -result {{bias settling at ss_hot, the buffer's base: 10.01 ns to 10 mV, more than 10 ns}}

test settling-y {Y settling in 10.01 ns is refused and 9.99 ns accepted} -body {
    list [::gyrosize::bias::settling_broken [settled ss_cold y 10.01e-9]] \
        [::gyrosize::bias::settling_broken [settled ss_cold y 9.99e-9]]
} -result {{{bias settling at ss_cold, Y: 10.01 ns to 10 mV, more than 10 ns}} {}}

test settling-slowest-orders {the slowest settling is found in both orders} -body {
    set one [settled ss_hot y 8e-9]
    dict set one ss_cold q t 6e-9
    set two [dict create ss_hot [dict get $one ss_hot] ss_cold [dict get $one ss_cold]]
    list [::gyrosize::bias::slowest $one] [::gyrosize::bias::slowest $two]
} -result {{ss_hot y 8e-9} {ss_hot y 8e-9}}

test settling-none {no slow corner to judge is refused} -body {
    ::gyrosize::bias::slowest {}
} -returnCodes error -result {gyrosize: no slow corner to judge the bias settling at}

# Worked by hand with Rb in place of the switch: one rhigh segment of 54 kOhm,
# Cc 1.0 pF and C1 85 fF, and vbq1 at 0.95 V give 54e3 x 1.085e-12 = 58.59 ns
# times ln(0.95 / 0.01) = 4.5539, so 266.8 ns. Y with 1 kOhm on Cx of 0.5 pF
# to 1.2 V gives 0.5 ns x ln(120) = 2.394 ns, and the buffer's base with 2 kOhm
# on 0.16 pF 0.32 ns x 4.7875 = 1.532 ns.
test settling-hand {the settling of each base against the hand figures} -body {
    set data [dict create switches {r_b 54e3 r_y 1e3 r_q 2e3 vbq1 0.95} \
        cmim_exact {25.0 1.0e-12 7.0 85e-15 18.0 0.5e-12 10.0 0.16e-12}]
    set sized [dict create cc_side 25.0 c1_side 7.0 cx_side 18.0 buf_cin_side 10.0 wiring_table {}]
    set found [::gyrosize::bias::settling [dict create ss_cold $data tt $data] $sized \
        {{name tt process tt vdd 1.2} {name ss_cold process ss vdd 1.2}}]
    list [dict keys $found] [near [dict get $found ss_cold b t] 266.8e-9 2e-4] \
        [near [dict get $found ss_cold y t] 2.394e-9 2e-4] [near [dict get $found ss_cold q t] 1.532e-9 2e-4]
} -result {ss_cold 1 1 1}

test settling-wiring {wiring on the most loaded base is added to its capacitance} -body {
    # 12 fF on ba to ground and 3 fF from ba to xa, 9 fF on bb: ba's 15 fF counts
    set table {frequency 2.5e9 entries {{ba 0 1e-6 12e-15} {xa ba 0.5e-6 3e-15} {bb 0 1e-6 9e-15}}}
    set reversed {frequency 2.5e9 entries {{bb 0 1e-6 9e-15} {xa ba 0.5e-6 3e-15} {ba 0 1e-6 12e-15}}}
    list [near [::gyrosize::bias::wiring_capacitance $table {ba bb}] 15e-15 1e-12] \
        [near [::gyrosize::bias::wiring_capacitance $reversed {bb ba}] 15e-15 1e-12] \
        [::gyrosize::bias::wiring_capacitance {} {ba bb}]
} -result {1 1 0.0}

test settling-floor {a base whose final voltage is within 10 mV of zero has settled} -body {
    ::gyrosize::bias::settling_time 1e3 1e-12 0.005
} -result 0.0

test settling-refused {a resistance that is not positive is refused} -body {
    ::gyrosize::bias::settling_time 0.0 1e-12 1.0
} -returnCodes error -result {gyrosize: settling needs a positive resistance and capacitance, not 0.0 and 1e-12}

# The reference

# The secant on 1/I against the length of R1: for I = 0.9 / (2e3 + 250 l), 1/I
# is a straight line, so one step from 100 and 150 um lands on 20 uA at
# l = (45e3 - 2e3) / 250 = 172 um
test reference-secant {the secant reaches a straight 1/I in one step} -body {
    set history {}
    foreach length {100.0 150.0} {
        lappend history [list $length [expr {0.9 / (2e3 + 250.0 * $length)}]]
    }
    near [::gyrosize::bias::secant_step $history 20e-6] 172.0 1e-9
} -result 1

test reference-secant-clamp {a secant step is held within half and twice the last length} -body {
    list [::gyrosize::bias::secant_step {{20.0 30e-6} {30.0 29.9e-6}} 20e-6] \
        [::gyrosize::bias::secant_step {{20.0 30e-6} {30.0 20.1e-6}} 60e-6]
} -result {60.0 15.0}

test reference-secant-flat {a current that does not follow the length is refused} -body {
    ::gyrosize::bias::secant_step {{20.0 20e-6} {30.0 20e-6}} 20e-6
} -returnCodes error -result {gyrosize: the reference current does not follow the length of R1}

# VBE1 0.72 V over R2 60 kOhm is 12 uA, and vt ln 8 at 27 C, 53.77 mV over
# R1 6.75 kOhm, 7.966 uA
test reference-hand {the hand reference current} -body {
    near [::gyrosize::bias::hand_current {vbe1 0.72 r1 6750.0 r2 60e3} 27 8] 19.966e-6 2e-4
} -result 1

set referenceLog "iref = 2e-05\ni_mr2 = 2e-05\ni_amp_tail = 2.5e-05\ni_amp_bias = 2.8e-05\ni_startup = 8e-06
i_core = 0.0001\nvbe1 = 0.72\nv_rb = 0.73\nv_rc = 0.67\nr1 = 7000\nr2 = 63000"

test reference-read {a full reference run is read} -body {
    near [dict get [::gyrosize::bias::read_reference [dict create code 0 log $referenceLog messages ""] ref] iref] 2e-5 1e-12
} -result 1

test reference-missing {a reference run without its current fails} -body {
    ::gyrosize::bias::read_reference [dict create code 0 log [string map {"iref = 2e-05\n" ""} $referenceLog] messages ""] ref
} -returnCodes error -result "ref failed:\n  missing 1 figures, among them: iref"

test reference-garbled {a garbled reference figure fails} -body {
    ::gyrosize::bias::read_reference [dict create code 0 log [string map {"vbe1 = 0.72" "vbe1 = 0.72 V"} $referenceLog] messages ""] ref
} -returnCodes error -match glob -result "*unparsed figure line 'vbe1 = 0.72 V'*"

test reference-dead {a reference left in its zero-current state fails} -body {
    ::gyrosize::bias::read_reference [dict create code 0 log [string map {"iref = 2e-05" "iref = 1e-11"} $referenceLog] messages ""] ref
} -returnCodes error -result {gyrosize: ref: the reference did not start, 1e-11 A in a unit}

test spreads-measured {the measured kind takes the reference's own spread} -body {
    set bias {tt {r_ref 1e4 vbe_ref 0.75} ff_hot {r_ref 0.9e4 vbe_ref 0.6}}
    set cornerList {{name tt temp 27} {name ff_hot temp 125}}
    list [::gyrosize::design::spreads measured $bias $cornerList {tt 1.0 ff_hot 1.176}] \
        [format %.4f [dict get [::gyrosize::design::spreads flat $bias $cornerList {}] ff_hot]]
} -result {{tt 1.0 ff_hot 1.176} 1.1111}

test spreads-unknown {an unknown reference kind is refused} -body {
    ::gyrosize::design::spreads bandgap {} {} {}
} -returnCodes error -result {gyrosize: reference bandgap is not one of measured, flat, vbe_r, delta_vbe}

# The replica: VBE 0.75 V at 20 uA and a target of 0.95 V need 10 kOhm; with
# 2 kOhm at 10 um and 10 kOhm at 50 um (200 Ohm/um) that is 50 um
test replica-hand {the replica's resistor length against the hand figure} -body {
    set found [::gyrosize::bias::replica_length {vbe 0.75 r0 2000.0 r1 10000.0} {10.0 50.0} 20e-6 0.95]
    list [dict get $found length] [near [dict get $found resistance] 10e3 1e-9] [near [dict get $found per_length] 200.0 1e-9]
} -result {50.0 1 1}

test replica-low {a target below the replica's VBE is refused} -body {
    ::gyrosize::bias::replica_length {vbe 0.75 r0 2000.0 r1 10000.0} {10.0 50.0} 20e-6 0.74
} -returnCodes error -result {gyrosize: the vbq1 target 0.740 V leaves no room for the replica's resistor over VBE 0.750 V}

# The buffer's input between characterised frequencies

test buffer-input {the input capacitance is linear between two rows} -body {
    set table {{2.5e9 4.0e-15 1e-6} {2.75e9 5.0e-15 -1e-6} {3.0e9 6.0e-15 -3e-6}}
    lassign [::gyrosize::buffer::input_at $table 2.6e9] cin gin
    list [near $cin 4.4e-15 1e-9] [near $gin 0.2e-6 1e-6]
} -result {1 1}

test buffer-outside {a frequency outside the characterised rows is refused} -body {
    ::gyrosize::buffer::input_at {{1e9 4e-15 0.0} {6e9 5e-15 0.0}} 6.5e9
} -returnCodes error -result {gyrosize: 6.500 GHz is outside the buffer's characterised 1.00 to 6.00 GHz}

# Missing and garbled runs of the buffer and the switches

set tt {name tt process tt vdd 1.2 temp 27 res typ cap typ hbt typ}

# Return a run log that prints every figure of a deck as 1e-15, less one
# figure or with one garbled
proc fake_log {names {drop {}} {garble {}}} {
    set lines {}
    foreach name $names {
        if {$name eq $drop} {
            continue
        }
        lappend lines [expr {$name eq $garble ? "$name = 1e-15 F" : "$name = 1e-15"}]
    }
    join $lines \n
}

test buffer-read {a full buffer run is read into its table} -body {
    lassign [::gyrosize::buffer::deck ihp-sg13g2 $tt $template] deck names
    set found [::gyrosize::buffer::read_run [dict create code 0 log [fake_log $names] messages ""] $names buffer]
    list [llength [dict get $found table]] [lindex [dict get $found table] 0]
} -result {21 {1000000000.0 1e-15 1e-15}}

test buffer-missing {a buffer run without one of its frequencies fails} -body {
    lassign [::gyrosize::buffer::deck ihp-sg13g2 $tt $template] deck names
    ::gyrosize::buffer::read_run [dict create code 0 log [fake_log $names cin_7] messages ""] $names buffer
} -returnCodes error -result "buffer failed:\n  missing 1 figures, among them: cin_7"

test buffer-garbled {a garbled buffer figure fails} -body {
    lassign [::gyrosize::buffer::deck ihp-sg13g2 $tt $template] deck names
    ::gyrosize::buffer::read_run [dict create code 0 log [fake_log $names {} gin_3] messages ""] $names buffer
} -returnCodes error -match glob -result "*unparsed figure line 'gin_3 = 1e-15 F'*"

set switchVolts {vb1 0.95 ib1 0.15e-6 vx 0.56 vg 0.4 vy 1.1}

test switches-missing {a switch run without the on-resistance of pre_b fails} -body {
    lassign [::gyrosize::devices::switch_deck ihp-sg13g2 $tt $template $switchVolts 2.75e9] deck names
    ::gyrosize::spice::figures [dict create code 0 log [fake_log $names r_b] messages ""] $names switches
} -returnCodes error -result "switches failed:\n  missing 1 figures, among them: r_b"

test switches-garbled {a garbled switch capacitance fails} -body {
    lassign [::gyrosize::devices::switch_deck ihp-sg13g2 $tt $template $switchVolts 2.75e9] deck names
    ::gyrosize::spice::figures [dict create code 0 log [fake_log $names {} c_gc] messages ""] $names switches
} -returnCodes error -match glob -result "*unparsed figure line 'c_gc = 1e-15 F'*"

test replica-garbled {a garbled replica figure fails} -body {
    lassign [::gyrosize::bias::replica_deck ihp-sg13g2 $tt $template 20e-6 {10.0 50.0}] deck names
    ::gyrosize::spice::figures [dict create code 0 log [fake_log $names {} vbe] messages ""] $names replica
} -returnCodes error -match glob -result "*unparsed figure line 'vbe = 1e-15 F'*"

test replica-missing {a replica run without its second length fails} -body {
    lassign [::gyrosize::bias::replica_deck ihp-sg13g2 $tt $template 20e-6 {10.0 50.0}] deck names
    ::gyrosize::spice::figures [dict create code 0 log [fake_log $names r1] messages ""] $names replica
} -returnCodes error -result "replica failed:\n  missing 1 figures, among them: r1"

test buffer-edges {the buffer's top frequency is read and one just past it refused} -body {
    set table {{1e9 4e-15 0.0} {6e9 5e-15 0.0}}
    list [lindex [::gyrosize::buffer::input_at $table 6.0e9] 0] [catch {::gyrosize::buffer::input_at $table 6.001e9}]
} -result {5e-15 1}

test reference-start-edges {a unit current of 1.01 uA is read and 0.99 uA refused} -body {
    set low [string map {"iref = 2e-05" "iref = 0.99e-6"} $referenceLog]
    set high [string map {"iref = 2e-05" "iref = 1.01e-6"} $referenceLog]
    list [catch {::gyrosize::bias::read_reference [dict create code 0 log $low messages ""] ref}] \
        [catch {::gyrosize::bias::read_reference [dict create code 0 log $high messages ""] ref}]
} -result {1 0}

# A chain as a two-port

test ladder-two-port {the two-port's Y11 is the grounded chain's input and its DC transfer 1/(n R)} -body {
    set omega [expr {2 * $pi * 2.5e9}]
    lassign [::gyrosize::tank::ladder_two_port 5 65e3 1e-15 $omega] y11 y12 y22
    set grounded [::gyrosize::tank::ladder 5 65e3 1e-15 $omega]
    lassign [::gyrosize::tank::ladder_two_port 5 65e3 1e-15 1.0] dc11 dc12 dc22
    list [near [lindex $y11 0] [lindex $grounded 0] 1e-9] [near [lindex $y11 1] [lindex $grounded 1] 1e-9] \
        [near [lindex $y22 0] [lindex $y11 0] 1e-9] [near [lindex $dc12 0] [expr {-1.0 / (5 * 65e3)}] 1e-9]
} -result {1 1 1 1}

# Report the totals
# Large-signal budgets on synthetic lumped-model predictions

# Return lumped-model predictions that meet every budget, with one value changed
proc large {{cornerName {}} {code {}} {key {}} {value {}}} {
    set result [dict create]
    foreach name {tt ss_cold ff_hot} {
        foreach c {0 1 2 3 4 5 6 7} {
            dict set result $name $c [dict create vpp 0.30 frequency [expr {(1.6 + $c * 0.15) * 1e9}] alive 1]
        }
    }
    dict set result tt 4 frequency 2.5e9
    if {$cornerName ne {}} {
        dict set result $cornerName $code $key $value
    }
    return $result
}

test large-pass {lumped predictions inside every budget break none} -body {
    ::gyrosize::flow::large_broken [large] $corners 2.5e9
} -result {}

test large-target {a large-signal f0 2.1% from the target is refused} -body {
    ::gyrosize::flow::large_broken [large tt 4 frequency 2.5525e9] $corners 2.5e9
} -result {{large-signal frequency: 2.553 GHz at tt, code 4, against 2.500 GHz}}

test large-target-inside {a large-signal f0 1.9% from the target is accepted} -body {
    ::gyrosize::flow::large_broken [large tt 4 frequency 2.4525e9] $corners 2.5e9
} -result {}

test large-amplitude {199.9 mV at ff_hot and code 0 is reported} -body {
    list [::gyrosize::flow::large_short [large ff_hot 0 vpp 0.1999] $corners] \
        [::gyrosize::flow::large_broken [large ff_hot 0 vpp 0.1999] $corners 2.5e9]
} -result {{{settled amplitude at ff_hot, code 0: 200 mV, less than 200 mV}} {}}

test large-amplitude-inside {200.1 mV at ff_hot and code 0 is not reported} -body {
    ::gyrosize::flow::large_short [large ff_hot 0 vpp 0.2001] $corners
} -result {}

test large-amplitude-code {a small amplitude at a code that is not held is not reported} -body {
    ::gyrosize::flow::large_short [large ss_cold 2 vpp 0.05] $corners
} -result {}

test large-dead-held {a lumped model that does not oscillate at tt and code 0 is refused} -body {
    ::gyrosize::flow::large_broken [large tt 0 alive 0] $corners 2.5e9
} -result {{no large-signal oscillation at tt, code 0}}

test large-dead {a lumped model that does not oscillate at code 7 is refused} -body {
    ::gyrosize::flow::large_broken [large ss_cold 7 alive 0] $corners 2.5e9
} -result {{no large-signal oscillation at ss_cold, code 7}}

test large-ratio {a large-signal ratio of 1.399 from code 0 to code 7 is refused} -body {
    ::gyrosize::flow::large_broken [large ff_hot 7 frequency [expr {1.399 * 1.6e9}]] $corners 2.5e9
} -result {{large-signal frequency ratio at ff_hot: 1.399 from code 0 to code 7, less than 1.40}}

test large-ratio-inside {a large-signal ratio of 1.401 is accepted} -body {
    ::gyrosize::flow::large_broken [large ff_hot 7 frequency [expr {1.401 * 1.6e9}]] $corners 2.5e9
} -result {}

test least-amplitude-orders {the least held amplitude is found in both orders} -body {
    set low [large ss_cold 0 vpp 0.21]
    set high [large ff_hot 4 vpp 0.25]
    dict set low ss_cold 1 vpp 0.01
    set reversed [dict create]
    foreach name {ff_hot ss_cold tt} {
        dict set reversed $name [dict get $low $name]
    }
    list [::gyrosize::flow::least_amplitude $low] [::gyrosize::flow::least_amplitude $reversed] \
        [::gyrosize::flow::least_amplitude $high]
} -result {0.21 0.21 0.25}

test least-swing-orders {the least swing rank is found in both orders} -body {
    set one [dict create tt [dict create 0 {swing 0.3} 4 {swing 0.2} 7 {swing 0.1}] ff_hot [dict create 0 {swing 0.25}]]
    set two [dict create ff_hot [dict create 0 {swing 0.25}] tt [dict create 7 {swing 0.1} 4 {swing 0.2} 0 {swing 0.3}]]
    list [::gyrosize::design::least_swing $one] [::gyrosize::design::least_swing $two]
} -result {0.2 0.2}

test least-ratio-orders {the least large-signal ratio is found in both orders, and a dead code counts as 0} -body {
    set one [large ff_hot 7 frequency 2.5e9]
    set two [dict create]
    foreach name {ff_hot ss_cold tt} {
        dict set two $name [dict get $one $name]
    }
    list [format %.4f [::gyrosize::flow::least_ratio $one]] [format %.4f [::gyrosize::flow::least_ratio $two]] \
        [::gyrosize::flow::least_ratio [large ss_cold 0 alive 0]]
} -result {1.5625 1.5625 0.0}

test large-pick-orders {the candidate with the greatest least amplitude is picked in both orders} -body {
    set scored {{0.18 1.6 a} {0.21 1.5 b} {0.15 1.7 c}}
    list [::gyrosize::flow::large_pick $scored] [::gyrosize::flow::large_pick [lreverse $scored]]
} -result {b b}

test large-pick-ratio {a candidate under the ratio budget is passed over however large its amplitude} -body {
    ::gyrosize::flow::large_pick {{0.30 1.399 a} {0.20 1.401 b}}
} -result b

test large-pick-none {no candidate that keeps the ratio is refused} -body {
    ::gyrosize::flow::large_pick {{0.30 1.399 a}}
} -returnCodes error -result {gyrosize: refused, no tuned candidate keeps a large-signal frequency ratio of 1.40 from code 0 to code 7}

test large-pick-dead {a best candidate that does not oscillate everywhere is refused} -body {
    ::gyrosize::flow::large_pick {{0.0 1.5 a} {0.005 1.5 b}}
} -returnCodes error -result {gyrosize: refused, no tuned candidate oscillates at every corner at codes 0 and 4}

# The pair's describing function. For I = I0 tanh(z sin t) the fundamental
# is I0 (z - z^3/4 + z^5/12 - ...), so over its small-signal value I0 z it
# keeps 1 - z^2/4 + z^4/12: at z = 0.2 that is 0.99 + 0.000133 = 0.990133.
set vt 0.025852
test pair-series {the pair's describing function against its series at z = 0.2} -body {
    near [::gyrosize::large::pair_share [expr {0.2 * 2 * $vt}] $vt] 0.990133 2e-5
} -result 1

test pair-large {a pair driven far past its range keeps about 4/pi over z of its gm} -body {
    # A square wave of I0 has a fundamental of 4 I0 / pi
    set z 40.0
    near [::gyrosize::large::pair_share [expr {$z * 2 * $vt}] $vt] [expr {4.0 / acos(-1) / $z}] 0.01
} -result 1

test pair-inverse {the amplitude for a share gives that share back} -body {
    set a [::gyrosize::large::pair_amplitude 0.7 $vt]
    near [::gyrosize::large::pair_share $a $vt] 0.7 1e-6
} -result 1

test pair-refused {a share of one or more is refused} -body {
    ::gyrosize::large::pair_amplitude 1.0 $vt
} -returnCodes error -result {gyrosize: the pair keeps a share between 0 and 1 of its gm, not 1.0}

test pair-vpp-hand {the pair's settled amplitude by hand at a margin of 0.25 and x = 1} -body {
    # The pair keeps 0.8 of its gm; the bases see the tank's swing over sqrt(2)
    set a [::gyrosize::large::pair_amplitude 0.8 [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]]
    near [::gyrosize::large::pair_vpp 0.25 1.0 27] [expr {2.0 * sqrt(2.0) * $a}] 1e-9
} -result 1

# The lumped wiring

test wiring-lines-hand {a wiring entry becomes a series R and C of the same admittance at the table's frequency} -body {
    # G = 4.21 uS, C = 17.34 fF at 2.5 GHz: B = wC = 272.376 uS, and the series
    # branch R = G / (G^2 + B^2), C' = (G^2 + B^2) / (w B) gives G + jB back
    set table [dict create frequency 2.5e9 entries {{ba 0 4.21e-6 17.34e-15}}]
    lassign [::gyrosize::large::wiring_lines $table] resistor capacitor
    set omega [expr {2 * $pi * 2.5e9}]
    set y [::gyrosize::cx::inv [list [lindex $resistor 3] [expr {-1.0 / ($omega * [lindex $capacitor 3])}]]]
    list [lrange $resistor 0 2] [lrange $capacitor 0 2] [near [lindex $y 0] 4.21e-6 1e-6] \
        [near [lindex $y 1] [expr {$omega * 17.34e-15}] 1e-6]
} -result {{rw1 ba wn1} {cw1 wn1 vss} 1 1}

test wiring-lines-dc {the lumped wiring has no path to ground at DC} -body {
    set table [dict create frequency 2.5e9 entries {{xa 0 5e-6 10e-15} {xa ya 1e-6 2e-15} {tp 0 0.0 20e-15} {ma 0 -1e-7 -1e-16}}]
    set lines [::gyrosize::large::wiring_lines $table]
    set touching {}
    foreach line $lines {
        if {[string match r* $line] && [lindex $line 1] in {xa ya tp ma}} {
            lappend touching [lindex $line 2]
        }
    }
    list [llength $lines] [lsort -unique [lmap line $lines {string index $line 0}]] $touching
} -result {5 {c r} {wn1 wn2}}

# Settling of the closed sizing

# Return a pass that moves f0 by the listed shares, one a pass
proc mover {shares number wiring} {
    set share [lindex $shares [expr {$number - 1}]]
    dict create sized 2.5e9 own [expr {2.5e9 * (1 + $share)}] wiring w$number
}

test settle-second {a sizing that moves 5% and then 1% settles in two passes} -body {
    set found [::gyrosize::flow::settle 4 0.02 [list mover {0.05 -0.01}] start]
    list [dict get $found passes] [dict get $found wiring_used]
} -result {2 w1}

test settle-first {a sizing whose own wiring moves it 1.99% settles at once} -body {
    set found [::gyrosize::flow::settle 4 0.02 [list mover {-0.0199}] start]
    list [dict get $found passes] [dict get $found wiring_used]
} -result {1 start}

test settle-never {a sizing that moves 2.01% at every pass fails after four passes} -body {
    ::gyrosize::flow::settle 4 0.02 [list mover {0.0201 -0.0201 0.0201 -0.0201 0.0}] start
} -returnCodes error -result {gyrosize: the sizing did not settle in 4 passes; f0 moved by 2.01%, 2.01%, 2.01%, 2.01%}

test settle-garbled {a pass that gives no f0 fails} -body {
    ::gyrosize::flow::settle 4 0.02 [list apply {{number wiring} {dict create sized 2.5e9 own {} wiring x}}] start
} -returnCodes error -result {gyrosize: pass 1 gave no small-signal f0 (2.5e9 and )}

test settle-count {a pass count of zero is refused} -body {
    ::gyrosize::flow::settle 0 0.02 [list mover {0.0}] start
} -returnCodes error -result {gyrosize: the pass count 0 is not a positive count}

# Kept tank of a sizing file
set tankScratch [makeDirectory tank_scratch]
proc tank_file {name text} {
    set path [file join $::tankScratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
set tankText {array set gyro {
    q_nx 1 rf_w 2 rf_l 8 cc_side 25 c1_side 7 cx_side 18 ct_side 7.2
    rhigh_w 0.5 rhigh_l 20 rb_segments 1 ry_segments 3 rs_segments 5 rd_segments 12
    load_w 40 load_l 1.5 load_ng 2 sink_w 40 sink_l 1 sink_ng 8 trim_ratio 2.5
    v_tail 0.15 v_tank 0.25 i_follower_code0 100 i_follower_step 20
}}

test tank-kept {a kept tank brings its sizes and the side current of every code} -body {
    set tank [::gyrosize::output::read_tank [tank_file kept.tcl $tankText]]
    list [dict get $tank ct_side] [dict get $tank load_w] \
        [lmap current [dict get $tank side_currents] {format %.1f [expr {1e6 * $current}]}]
} -result {7.2 40 {100.0 120.0 140.0 160.0 180.0 200.0 220.0 240.0}}

test tank-missing {a kept tank without one of its sizes is refused} -body {
    ::gyrosize::output::read_tank [tank_file missing.tcl [string map {"ct_side 7.2" ""} $tankText]]
} -returnCodes error -match glob -result {*has no ct_side*}

test tank-garbled {a kept tank with a size that is not a number is refused} -body {
    ::gyrosize::output::read_tank [tank_file garbled.tcl [string map {"ct_side 7.2" "ct_side seven"} $tankText]]
} -returnCodes error -match glob -result {*ct_side as 'seven', not a number*}

test tank-unreadable {a kept tank that cannot be read is refused} -body {
    ::gyrosize::output::read_tank [file join $tankScratch absent.tcl]
} -returnCodes error -match glob -result {*cannot be read*}

test tank-close {the tool refuses to close a kept tank through the layout} -body {
    set status [catch {exec tclsh [file join $root tools gyrosize.tcl] --tank [file join $root sizing gyro_osc.tcl] --close 2 2>@1} message]
    list $status [string match "*--tank keeps the tank*" $message]
} -result {1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
