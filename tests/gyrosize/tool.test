# Sizing tool against ngspice and the schematic

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tools]
package require gyrosize
set ::gyrosize::quiet 1
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set ::env(ROOT) $root
set kit ihp-sg13g2
set pi [expr {acos(-1)}]
set work [file join [exec mktemp -d] gyrosize]
set decks 0

# Compare two numbers within a share
proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Read the committed sizing and its predictions at three corners
set design [::gyrosize::output::read_sizing [file join $root sizing gyro_osc.tcl]]
set allCorners [::gyrosize::limits::corners [::gyrosize::limits::read_file [file join $root signoff gyro_osc.limits.toml]]]
set corners {}
foreach corner $allCorners {
    if {[dict get $corner name] in {tt ss_cold ff_hot}} {
        lappend corners $corner
    }
}
set fref 2.5e9
puts "tool.test: characterising the committed sizing at tt, ss_cold and ff_hot"
lassign [::gyrosize::flow::characterise_design $kit $corners $design $fref $work 3 test] bias data

# Run one deck of the test's own in its own folder and return its figures
proc run_deck {name deck names} {
    set runs [::gyrosize::spice::run $::kit [list [list $name [file join $::work own $name] $deck]] 1]
    ::gyrosize::spice::figures [dict get $runs $name] $names $name
}

# Return the collector current and |Y21| of a single npn13G2 with its
# self-heating, at the base voltage that the bias pass found
proc y21 {corner vb vc ve} {
    set header [::gyrosize::kit::header $::kit $corner]
    set deck "* single npn13G2 at [dict get $corner name]
$header
vc c 0 dc $vc
ve e 0 dc $ve
vb b 0 dc $vb ac 1
xq c b e 0 npn13G2 Nx=1
.control
set num_threads=1
op
let ic = -i(vc)
echo \"ic = \$&ic\"
ac lin 1 $::fref $::fref
let y21 = mag(-i(vc))
echo \"y21 = \$&y21\"
.endc
.end"
    run_deck y21_[dict get $corner name]_[incr ::decks] $deck {ic y21}
}

# Terminal gm against a single-device .ac

foreach name {tt ss_cold ff_hot} {
    test gm-$name "the tool's terminal gm of the follower within 2% of |Y21| at $name" -body {
        set corner [lsearch -inline -index 1 $corners $name]
        set current [lindex [dict get $design side_currents] 4]
        set point [lindex [dict get $data $name points] 4]
        set follower [lindex [dict get $bias $name followers] 4]
        set gm [lindex [dict get $point q2 g] 1 0]
        set figures [y21 $corner [dict get $follower vb2] [dict get $corner vdd] [dict get $design v_tank]]
        puts [format "  %s: tool gm %.4f mS, .ac |Y21| %.4f mS at %.2f uA" $name [expr {1e3 * $gm}] \
            [expr {1e3 * [dict get $figures y21]}] [expr {1e6 * [dict get $figures ic]}]]
        list [near [dict get $figures ic] $current 0.005] [near $gm [dict get $figures y21] 0.02]
    } -result {1 1}
}

test gm-sensing {the tool's terminal gm of a sensing unit within 2% of |Y21| at tt} -body {
    set corner [lsearch -inline -index 1 $corners tt]
    set current [expr {[lindex [dict get $design side_currents] 4] / [dict get $design q1_units]}]
    set point [lindex [dict get $data tt points] 4]
    set op [lindex [dict get $bias tt loads [list [dict get $design load_w] [dict get $design rs_segments] \
        [dict get $design rd_segments]]] 4]
    set gm [lindex [dict get $point q1 g] 1 0]
    set figures [y21 $corner [dict get $op vb1] [dict get $op vc1] [dict get $design v_tail]]
    puts [format "  tt: tool gm %.4f mS, .ac |Y21| %.4f mS at %.2f uA" [expr {1e3 * $gm}] \
        [expr {1e3 * [dict get $figures y21]}] [expr {1e6 * [dict get $figures ic]}]]
    list [near [dict get $figures ic] $current 0.005] [near $gm [dict get $figures y21] 0.02]
} -result {1 1}

# Failed and garbled ngspice runs

test run-missing {a run that writes no figures fails} -body {
    run_deck silent "* silent deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end" {gm}
} -returnCodes error -match glob -result "silent failed:*missing 1 figures, among them: gm*"

test run-garbled {a run that prints a garbled figure fails} -body {
    run_deck garbled "* garbled deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"gm = 3.1E-03 S\"\n.endc\n.end" {gm}
} -returnCodes error -match glob -result "*unparsed figure line 'gm = 3.1E-03 S'*"

test run-error {a run whose netlist names an unknown model fails} -body {
    run_deck broken "* broken deck\nx1 a 0 0 no_such_model\nv1 a 0 1\n.control\nop\necho \"gm = 1\"\n.endc\n.end" {gm}
} -returnCodes error -match glob -result "broken failed:*"

# Review case: 0.2 mS on each X

test gx-review {0.2 mS on X is reported as no start-up} -body {
    set predictions [::gyrosize::design::predict $data $design $corners {gx 0.2e-3}]
    set problems [::gyrosize::design::broken $predictions $design $corners {tt 1.0 ss_cold 1.0 ff_hot 1.0} \
        [dict get $predictions tt 4 f0] 2.5e-3]
    puts "  [llength [lsearch -all $problems {no start-up*}]] points without start-up"
    expr {[lsearch $problems {no start-up*}] >= 0}
} -result 1

# Operating-point budgets at the slow corner, -40 C and code 7

test dc-budgets {the committed sizing keeps the operating-point budgets at ss_cold and code 7} -body {
    set predictions [::gyrosize::design::predict $data $design $corners]
    lassign [::gyrosize::design::dc_report $predictions $corners] cold vsd vbc kept
    puts [format "  %s, code 7: %.3f V across the load, %.3f V forward on the sensing pair" $cold $vsd $vbc]
    list $cold $kept
} -result {ss_cold 1}

# Swapped C1 and C3 against the whole tool

test swapped-caps {swapped C1 and C3 give an identical tank impedance} -body {
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design [lindex [dict get $design side_currents] 4]]
    set omega [expr {2 * $pi * $fref}]
    set c1 [dict get $devices c1]
    set c3 40e-15
    dict set devices c3 $c3
    set straight [::gyrosize::tank::admittance [::gyrosize::tank::model $design $devices] $omega]
    dict set devices c1 $c3
    dict set devices c3 $c1
    set swapped [::gyrosize::tank::admittance [::gyrosize::tank::model $design $devices] $omega]
    puts [format "  Y(T) %.4f%+.4fj mS straight, %.4f%+.4fj mS swapped" \
        [expr {1e3 * [lindex $straight 0]}] [expr {1e3 * [lindex $straight 1]}] \
        [expr {1e3 * [lindex $swapped 0]}] [expr {1e3 * [lindex $swapped 1]}]]
    expr {$straight eq $swapped}
} -result 1

# Second simulations of the schematic at tt and code 4

# Return the schematic netlist of the tank with the committed sizing
proc schematic {} {
    set folder [file join $::work schematic]
    set path [file join $folder gyro_tank.spice]
    if {![file exists $path]} {
        if {[auto_execok xschem] eq ""} {
            error "xschem is not on the path"
        }
        file mkdir $folder [file join $::env(HOME) .xschem]
        exec xschem -n -s -q -x --rcfile [file join $::root xschem xschemrc] \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $folder -N gyro_tank.spice [file join $::root xschem gyro_tank.sch] >& [file join $folder xschem.log]
    }
    set channel [open $path]
    set cell [read $channel]
    close $channel
    if {![regexp {(?n)^\.subckt gyro_tank } $cell]} {
        error "the schematic netlist has no gyro_tank"
    }
    return $cell
}

# Run a bench deck, or a body of the test's own, on the schematic at tt
proc schematic_run {name body names} {
    set corner [lsearch -inline -index 1 $::corners tt]
    set deck "* $name on the schematic at tt\n[::gyrosize::kit::header $::kit $corner]\n.param vdd=1.2\n[schematic]\n"
    append deck [string map [list {$ROOT} $::root] $body]
    run_deck $name $deck $names
}

# Return a bench's deck without its title line
proc bench_body {name} {
    set channel [open [file join $::root benches $name.sp]]
    set text [read $channel]
    close $channel
    join [lrange [split $text \n] 1 end] \n
}

set nominal [::gyrosize::design::predict_point [dict get $data tt] $design [lindex [dict get $design side_currents] 4]]

test schematic-ac {f0 and Re Zin within 10% of a schematic .ac at tt and code 4} -body {
    # The bench's differential impedance is twice the half tank's
    set figures [schematic_run schematic_ac [bench_body tank_ac] {fres_ghz gres_ms}]
    set f0 [dict get $nominal f0]
    set rezin [dict get $nominal rezin]
    set benchRezin [expr {1e3 / [dict get $figures gres_ms]}]
    puts [format "  tool: %.3f GHz, Re Zin %.1f Ohm differential; schematic .ac: %.3f GHz, %.1f Ohm" \
        [expr {$f0 / 1e9}] [expr {2 * $rezin}] [dict get $figures fres_ghz] $benchRezin]
    list [near [expr {$f0 / 1e9}] [dict get $figures fres_ghz] 0.10] [near [expr {2 * $rezin}] $benchRezin 0.10]
} -result {1 1}

test schematic-gx {the conductance on X at a low frequency within 5% of tank_gx's operating-point sum} -body {
    set figures [schematic_run schematic_gx [bench_body tank_gx] {gload_us gsense_us gbias_us gx_us}]
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design [lindex [dict get $design side_currents] 4]]
    set model [::gyrosize::tank::model $design $devices]
    set gx [expr {1e6 * [::gyrosize::tank::x_conductance $model [expr {2 * $pi * 1e3}]]}]
    puts [format "  tool: %.2f uS at 1 kHz; tank_gx: %.2f uS (load %.2f, sense %.2f, bias %.2f)" $gx \
        [dict get $figures gx_us] [dict get $figures gload_us] [dict get $figures gsense_us] [dict get $figures gbias_us]]
    near $gx [dict get $figures gx_us] 0.05
} -result 1

test schematic-x {X and the forward bias on the sensing pair within 20 mV of tank_dc} -body {
    set figures [schematic_run schematic_dc [bench_body tank_dc] {vx_a_v vbc_a_v}]
    set vx [expr {1.2 - [dict get $nominal vsd]}]
    puts [format "  tool: X %.3f V, forward %.3f V; tank_dc: X %.3f V, forward %.3f V" $vx [dict get $nominal vbc] \
        [dict get $figures vx_a_v] [dict get $figures vbc_a_v]]
    list [expr {abs($vx - [dict get $figures vx_a_v]) < 0.02}] \
        [expr {abs([dict get $nominal vbc] - [dict get $figures vbc_a_v]) < 0.02}]
} -result {1 1}

# The tank's envelope grows as exp(sigma t) with sigma = -G / (dB/dw) of the
# half tank. A transient from a small kick reads the growth between the peak
# differential amplitudes of two windows, while the tank is still far below
# any compression.
test schematic-growth {the growth rate within 25% of a schematic transient} -body {
    set body [string map [list {ikick 0 tp dc 0 pwl(0 0 0.2n 0 0.3n 10u 0.4n 0)} \
        {ikick 0 tp dc 0 pwl(0 0 0.2n 0 0.3n 10n 0.4n 0)}] [bench_body tank_tran]]
    set start [string first ".control" $body]
    set body "[string range $body 0 [expr {$start - 1}]].control
set num_threads=1
option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
tran 1p 2.6n 0 1p
let vdiff = v(tp) - v(tn)
meas tran early pp vdiff from=1n to=1.6n
meas tran late pp vdiff from=2n to=2.6n
let sigma = ln(late / early) / 1n
echo \"sigma = \$&sigma\"
let late_mv = late * 1e3
echo \"late_mv = \$&late_mv\"
.endc
.end"
    set figures [schematic_run schematic_growth $body {sigma late_mv}]
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design [lindex [dict get $design side_currents] 4]]
    set found [::gyrosize::tank::resonance [::gyrosize::tank::model $design $devices]]
    set sigma [expr {-[dict get $found g] / [dict get $found slope]}]
    puts [format "  tool: sigma %.3g /s; transient: %.3g /s, %.2f mV peak-to-peak at 2.6 ns" \
        $sigma [dict get $figures sigma] [dict get $figures late_mv]]
    list [near $sigma [dict get $figures sigma] 0.25] [expr {[dict get $figures late_mv] < 20}]
} -result {1 1}

# Command line

test cli-nokit {the command refuses the made-up kit nokit} -body {
    set status [catch {exec tclsh [file join $root tools gyrosize.tcl] --kit nokit --work $work/cli 2>@1} output]
    list $status [string trim [string map {"child process exited abnormally" ""} $output]]
} -result {1 {gyrosize: kit nokit is not known; the only kit known is ihp-sg13g2}}

test cli-help {the command prints its options for --help} -body {
    set output [exec tclsh [file join $root tools gyrosize.tcl] --help]
    list [string match "*--target*" [string map {" -target" " --target"} $output]] [string match "*power budget*" $output]
} -result {1 1}

test cli-target {the command refuses a target past the f0 row before any run} -body {
    set status [catch {exec tclsh [file join $root tools gyrosize.tcl] --target 3.01 --work $work/cli 2>@1} output]
    list $status [string match "*refused, target 3.01 GHz*" $output] [file exists $work/cli]
} -result {1 1 0}

file delete -force [file dirname $work]

# Report the totals
# Wiring in the nodal solve

test wiring-solve {wiring on T adds its conductance and capacitance to Y(T) exactly} -body {
    set current [lindex [dict get $design side_currents] 4]
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design $current]
    set omega [expr {2 * $pi * 2.5e9}]
    set bare [::gyrosize::tank::admittance [::gyrosize::tank::model $design $devices] $omega]
    set wired [dict replace $design wiring_half [dict create {T 0} {g 10e-6 c 30e-15}]]
    set with [::gyrosize::tank::admittance [::gyrosize::tank::model $wired $devices] $omega]
    list [near [expr {[lindex $with 0] - [lindex $bare 0]}] 10e-6 1e-6] \
        [near [expr {[lindex $with 1] - [lindex $bare 1]}] [expr {$omega * 30e-15}] 1e-6]
} -result {1 1}

test wiring-x {the conductance on X counts the real part of the wiring on X} -body {
    set current [lindex [dict get $design side_currents] 4]
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design $current]
    set omega [expr {2 * $pi * 2.5e9}]
    set bare [::gyrosize::tank::x_conductance [::gyrosize::tank::model $design $devices] $omega]
    set wired [dict replace $design wiring_half [dict create {X 0} {g 5e-6 c 20e-15} {X Y} {g 2e-6 c 1e-15} {T 0} {g 9e-6 c 0}]]
    set with [::gyrosize::tank::x_conductance [::gyrosize::tank::model $wired $devices] $omega]
    near [expr {$with - $bare}] 7e-6 1e-6
} -result 1

# The lumped model

test lumped-netlist {the lumped model's tank holds the schematic's devices and sizes} -body {
    # Compare each device's kind, nodes and sizes, one line a device
    set own {}
    foreach line [::gyrosize::large::tank_lines $design] {
        if {[string match x* $line]} {
            lappend own [lrange [string tolower $line] 1 end]
        }
    }
    set drawn {}
    foreach line [split [schematic] \n] {
        if {[string match X* $line]} {
            lappend drawn [lrange [string tolower $line] 1 end]
        }
    }
    set normal {}
    foreach list [list $own $drawn] {
        set lines {}
        foreach device $list {
            regsub -all {(w|l)=([0-9.]+)u} $device {\1=\2} device
            regsub -all { (m=1|b=0)} $device {} device
            regsub -all {\m(sa|sb|da|db|ka|kb)[0-9]+\M} $device {inner} device
            regsub -all {\m(rs|rd|ry|rb)(a|b)[0-9]+\M} $device {inner} device
            lappend lines $device
        }
        lappend normal [lsort $lines]
    }
    puts "  [llength [lindex $normal 0]] devices in the lumped model, [llength [lindex $normal 1]] in the schematic"
    expr {[lindex $normal 0] eq [lindex $normal 1]}
} -result 1

test lumped-failed {a lumped run that ngspice refuses fails} -body {
    set broken [dict replace $design q_nx 0]
    set corner [lsearch -inline -index 1 $corners tt]
    ::gyrosize::large::run_points $kit [list [list failed $corner $broken 4 {} 2.5e9]] [file join $work lumped] 1
} -returnCodes error -match glob -result {large-signal run failed*}

# The lumped transient against its closed-form hand checks at tt and code 4.
# The follower's sink limit I / (w C_T) is a slew bound that the lumped model
# passed by 1.1 to 1.5 times in the designs tried; the pair's describing
# function at the settled amplitude must keep at least the share of gm,
# 1 / (1 + margin), at which the pair alone would settle.
set wiringFile [file join $root sizing gyro_osc.wiring]
set lumpedDesign $design
if {[file exists $wiringFile]} {
    set table [::gyrosize::wiring::read $wiringFile]
    dict set lumpedDesign wiring_table $table
    dict set lumpedDesign wiring_half [::gyrosize::wiring::half $table]
}
test lumped-hand {the lumped model's settled amplitude against the sink limit and the pair's describing function} -body {
    set corner [lsearch -inline -index 1 $corners tt]
    set point [::gyrosize::design::predict_point [dict get $data tt] $lumpedDesign [lindex [dict get $lumpedDesign side_currents] 4]]
    set settled [dict get [::gyrosize::large::run_points $kit \
        [list [list hand $corner $lumpedDesign 4 [dict get $lumpedDesign wiring_table] [dict get $point f0]]] \
        [file join $work lumped] 1] hand]
    set hand [::gyrosize::large::hand [dict get $data tt] $lumpedDesign 4 $settled]
    set need [expr {1.0 / (1.0 + [dict get $point margin])}]
    puts [format "  %.0f mV at %.3f GHz: %.1f mV a side against a sink limit of %.1f mV (C_T %.0f fF); the pair keeps %.3f of its gm, and %.3f would settle it" \
        [expr {1e3 * [dict get $settled vpp]}] [expr {1e-9 * [dict get $settled frequency]}] \
        [expr {1e3 * [dict get $hand side]}] [expr {1e3 * [dict get $hand sink]}] [expr {1e15 * [dict get $hand ct]}] \
        [dict get $hand pair] $need]
    set ratio [expr {[dict get $hand side] / [dict get $hand sink]}]
    list [expr {$ratio >= 1.0 && $ratio <= 1.7}] [expr {[dict get $hand pair] >= $need - 0.05}]
} -result {1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
