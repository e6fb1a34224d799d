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

# Run at most two ngspice jobs at a time, as the machine is shared
set workers 2

# Compare two numbers within a share
proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Read the test sizing and characterise it at three corners, at the core's
# own operating points. The tank benches carry no buffer on T, so neither
# does the design that is held against them.
set sizingFile [file join $root tests cases gyrosize gyro_test.tcl]
set wiringFile [file join $root tests cases gyrosize gyro_test.wiring]
set design [dict replace [::gyrosize::output::read_sizing $sizingFile] buffer_cin 0.0]
set allCorners [::gyrosize::limits::corners [::gyrosize::limits::read_file [file join $root signoff gyro_osc.limits.toml]]]
proc corners_named {names} {
    lmap name $names {lsearch -inline -index 1 $::allCorners $name}
}
set corners [corners_named {tt ss_cold ff_hot}]
set ttCorner [lindex $corners 0]
set fref 2.5e9
puts "tool.test: characterising the test sizing at tt, ss_cold and ff_hot"
lassign [::gyrosize::flow::characterise_design $kit $corners $design $fref $work $workers test] ops data

# Size the reference and take its spreads as the design's
puts "tool.test: sizing the reference at tt, ss_cold, ff_hot, tt_cold and tt_hot"
set reference [::gyrosize::bias::size_reference $kit [corners_named {tt ss_cold ff_hot tt_cold tt_hot}] \
    $design $work $workers]
dict set design spread_flat [dict get $reference spreads]
dict set design spread_ptat [dict get $reference ptat_spreads]

# Run one deck of the test's own in its own folder and return its figures
proc run_deck {name deck names} {
    set runs [::gyrosize::spice::run $::kit [list [list $name [file join $::work own $name] $deck]] 1]
    ::gyrosize::spice::figures [dict get $runs $name] $names $name
}

# Return the collector current and |Y21| of a single npn13G2 with its
# self-heating, at the terminal voltages of the core's operating point, with
# an emitter resistor to T where one is given
proc y21 {corner vb vc ve {resistor {}}} {
    set header [::gyrosize::kit::header $::kit $corner]
    set emitter "ve e 0 dc $ve"
    if {$resistor ne {}} {
        set emitter "ve t 0 dc $ve\nxre e t 0 rppd $resistor m=1 b=0"
    }
    set deck "* single npn13G2 at [dict get $corner name]
$header
vc c 0 dc $vc
$emitter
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
        set op [dict get $ops $name 4]
        set point [lindex [dict get $data $name points] 4]
        set gm [lindex [dict get $point q2 g] 1 0]
        set figures [y21 $corner [dict get $op vb2] [dict get $corner vdd] [dict get $op ve2]]
        puts [format "  %s: tool gm %.4f mS, .ac |Y21| %.4f mS at %.2f uA (tool %.2f uA)" $name [expr {1e3 * $gm}] \
            [expr {1e3 * [dict get $figures y21]}] [expr {1e6 * [dict get $figures ic]}] \
            [expr {1e6 * [dict get $point q2 ic]}]]
        list [near [dict get $figures ic] [dict get $point q2 ic] 0.005] [near $gm [dict get $figures y21] 0.02]
    } -result {1 1}
}

test gm-sensing {the tool's terminal gm of a sensing unit within 2% of |Y21| at tt} -body {
    set op [dict get $ops tt 4]
    set point [lindex [dict get $data tt points] 4]
    set gm [lindex [dict get $point q1 g] 1 0]
    set figures [y21 $ttCorner [dict get $op vb1] [dict get $op vc1] [dict get $op ve1]]
    puts [format "  tt: tool gm %.4f mS, .ac |Y21| %.4f mS at %.2f uA (tool %.2f uA)" [expr {1e3 * $gm}] \
        [expr {1e3 * [dict get $figures y21]}] [expr {1e6 * [dict get $figures ic]}] [expr {1e6 * [dict get $point q1 ic]}]]
    list [near [dict get $figures ic] [dict get $point q1 ic] 0.005] [near $gm [dict get $figures y21] 0.02]
} -result {1 1}

# The follower's gm seen through its emitter resistor, whose far end is held
# at T's operating point
test gm-degenerated {the tool's degenerated gm2 within 2% of |Y21| of the follower on its emitter resistor at tt} -body {
    set op [dict get $ops tt 4]
    set n ::gyrosize::devices::num
    set resistor "w=[$n [dict get $design re_w]]u l=[$n [dict get $design re_l]]u"
    set figures [y21 $ttCorner [dict get $op vb2] [dict get $ttCorner vdd] [dict get $op vt] $resistor]
    set point [::gyrosize::design::predict_point [dict get $data tt] $design 4]
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
    puts [format "  tt: tool gm2 %.4f mS through %.1f Ohm, .ac |Y21| %.4f mS at %.2f uA" \
        [expr {1e3 * [dict get $point gm2]}] [dict get $devices re r] [expr {1e3 * [dict get $figures y21]}] \
        [expr {1e6 * [dict get $figures ic]}]]
    list [near [dict get $point gm2] [dict get $figures y21] 0.02] \
        [near [dict get $point g_follower] [expr {1.0 / (1.0 / [lindex [dict get $devices q2 g] 2 2] + [dict get $devices re r])}] 1e-9]
} -result {1 1}

# Failed and garbled ngspice runs

test run-missing {a run that writes no figures fails} -body {
    run_deck silent "* silent deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end" {gm}
} -returnCodes error -match glob -result "gyrosize: silent failed: missing 1 figures, among them: gm (*run.log)"

test run-garbled {a run that prints a garbled figure fails} -body {
    run_deck garbled "* garbled deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"gm = 3.1E-03 S\"\n.endc\n.end" {gm}
} -returnCodes error -match glob -result "*unparsed figure line 'gm = 3.1E-03 S'*"

test run-error {a run whose netlist names an unknown model is tried again with stepping, and fails} -body {
    set status [catch {run_deck broken "* broken deck\nx1 a 0 0 no_such_model\nv1 a 0 1\n.control\nop\necho \"gm = 1\"\n.endc\n.end" {gm}} message]
    set channel [open [file join $work own broken deck.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set control [lsearch -exact $lines .control]
    list $status [string match "gyrosize: broken did not converge, also with gmin and source stepping: *" $message] \
        [llength [split $message \n]] [lindex $lines [expr {$control - 1}]]
} -result [list 1 1 1 [::gyrosize::spice::stepping]]

# Review case: 0.2 mS on each X

test gx-review {0.2 mS on X is reported as no start-up} -body {
    set predictions [::gyrosize::design::predict $data $design $corners {gx 0.2e-3}]
    set problems [::gyrosize::design::broken $predictions $design $corners $reference \
        [dict get $predictions tt 4 f0] 2.5e-3]
    puts "  [llength [lsearch -all $problems {no start-up*}]] points without start-up"
    expr {[lsearch $problems {no start-up*}] >= 0}
} -result 1

# Operating-point budgets at the slow corner, -40 C and code 7

set predictions [::gyrosize::design::predict $data $design $corners]

test dc-budgets {the test sizing keeps the operating-point budgets at ss_cold and code 7} -body {
    lassign [::gyrosize::design::dc_report $predictions $corners] cold vsd vbc kept
    puts [format "  %s, code 7: %.3f V across the load, %.3f V forward on the sensing pair, T at %.3f V" \
        $cold $vsd $vbc [dict get $predictions $cold 7 vt]]
    list $cold $kept
} -result {ss_cold 1}

# The test sizing's emitter resistor drops T under the sinks' headroom at
# the slow cold corner, which the tool must report
test dc-headroom {the tool reports T under 0.20 V at ss_cold and code 7 as a broken sink headroom} -body {
    set problems [::gyrosize::design::broken $predictions $design $corners $reference [dict get $predictions tt 4 f0] 2.5e-3]
    set found [lsearch -inline $problems {sink headroom*}]
    puts "  $found"
    list [expr {[dict get $predictions ss_cold 7 vt] < 0.20}] \
        [expr {$found eq [format "sink headroom at ss_cold, code 7: T %.3f V, less than 0.20 V" [dict get $predictions ss_cold 7 vt]]}] \
        [llength [lsearch -all $problems {sink headroom*}]]
} -result {1 1 1}

test dc-ops {the predictions carry the core's own T and currents at each code} -body {
    set same 1
    foreach name {tt ss_cold ff_hot} {
        foreach code {0 4 7} {
            set point [dict get $predictions $name $code]
            set op [dict get $ops $name $code]
            set same [expr {$same && [dict get $point vt] == [dict get $op vt]
                && [near [dict get $point current] [expr {[dict get $op i_tail] / 2.0}] 1e-9]
                && [dict get $point follower_current] == [dict get $op i_sink]}]
        }
    }
    return $same
} -result 1

# Swapped C1 and C3 against the whole tool

test swapped-caps {swapped C1 and C3 give an identical tank impedance} -body {
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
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

# Netlists of the schematic, written by xschem as the netlist target of the
# makefile writes them, with a sizing file of the test's own
proc netlist {cell {tag test} {sizing {}}} {
    set folder [file join $::work schematic $tag]
    set path [file join $folder $cell.spice]
    if {![file exists $path]} {
        if {[auto_execok xschem] eq ""} {
            error "xschem is not on the path"
        }
        file mkdir $folder [file join $::env(HOME) .xschem]
        set saved [expr {[info exists ::env(GYRO_SIZING)] ? $::env(GYRO_SIZING) : ""}]
        set ::env(GYRO_SIZING) [expr {$sizing eq {} ? $::sizingFile : $sizing}]
        try {
            exec xschem -n -s -q -x --rcfile [file join $::root xschem xschemrc] \
                --tcl {set top_is_subckt 1; set undo_type memory} \
                -o $folder -N $cell.spice [file join $::root xschem $cell.sch] >& [file join $folder $cell.log]
        } finally {
            set ::env(GYRO_SIZING) $saved
        }
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "(?n)^\\.subckt $cell " $text]} {
        error "the schematic netlist has no $cell"
    }
    if {[string match "*IS MISSING*" $text]} {
        error "the schematic netlist of $cell lacks a symbol"
    }
    return $text
}

# Return the lines of a cell's subcircuit in a netlist
proc subcircuit {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            break
        } elseif {$inside} {
            lappend lines $line
        }
    }
    return $lines
}

# Return device lines in one form: lower case, sizes without the unit, no
# m=1 or b=0, chain nodes inside a chain named alike, and without the
# instance name unless kept
proc normal_devices {lines {named 1}} {
    set result {}
    foreach line $lines {
        set device [string tolower $line]
        if {![string match x* $device]} {
            continue
        }
        if {!$named} {
            set device [lrange $device 1 end]
        }
        regsub -all {(w|l)=([0-9.]+)u} $device {\1=\2} device
        regsub -all {(w|l)=([0-9]+)\.0\M} $device {\1=\2} device
        regsub -all { (m=1|b=0)} $device {} device
        regsub -all {\m(rs|rd|ry|rb)?(s|d|k)?[ab][0-9]+\M} $device {inner} device
        lappend result $device
    }
    lsort $result
}

# Return the devices of one list that the other lacks, counting repeats
proc lacking {from other} {
    set count [dict create]
    foreach device $other {
        dict incr count $device
    }
    set result {}
    foreach device $from {
        if {[dict exists $count $device] && [dict get $count $device] > 0} {
            dict incr count $device -1
        } else {
            lappend result $device
        }
    }
    return $result
}

# The cells of the lumped model against the schematic, device by device

foreach {cell command named} {gyro_tank tank 0 gyro_buffer buffer 1 gyro_bias bias 1} {
    test cells-$command "the lumped model's $cell holds the schematic's devices and sizes, both ways" -body {
        set own [normal_devices [::gyrosize::cells::$command $design] $named]
        set drawn [normal_devices [subcircuit [netlist $cell] $cell] $named]
        set onlyOwn [lacking $own $drawn]
        set onlyDrawn [lacking $drawn $own]
        puts "  $cell: [llength $own] devices in the lumped model, [llength $drawn] in the schematic"
        foreach device $onlyOwn {
            puts "    only in the lumped model: $device"
        }
        foreach device $onlyDrawn {
            puts "    only in the schematic: $device"
        }
        list [llength $onlyOwn] [llength $onlyDrawn] [expr {[llength $own] > 10}]
    } -result {0 0 1}
}

test cells-ports {the lumped model's cells have the schematic's ports in order} -body {
    lmap {cell command} {gyro_tank tank gyro_buffer buffer gyro_bias bias} {
        expr {[lindex [::gyrosize::cells::$command $design] 0] eq [lsearch -inline -regexp [split [netlist $cell] \n] "^\\.subckt $cell "]}
    }
} -result {1 1 1}

# Second simulations of the schematic at tt and code 4

# Run a bench deck, or a body of the test's own, on the schematic's cells at tt
proc schematic_run {name body names} {
    set deck "* $name on the schematic at tt\n[::gyrosize::kit::header $::kit $::ttCorner]\n.param vdd=1.2\n"
    append deck [netlist gyro_osc] \n [string map [list {$ROOT} $::root] $body]
    run_deck $name $deck $names
}

# Return a bench's deck without its title line, refusing one whose tank
# instance does not have the drawn tank's ports
proc bench_body {name} {
    set channel [open [file join $::root benches $name.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^xdut vdd vss tp tn vbn vbs vbq1 vdd vss vdd vss gyro_tank$} $text]} {
        error "bench $name has no tank instance with the drawn tank's ports"
    }
    join [lrange [split $text \n] 1 end] \n
}

set nominal [dict get $predictions tt 4]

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
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
    set model [::gyrosize::tank::model $design $devices]
    set gx [expr {1e6 * [::gyrosize::tank::x_conductance $model [expr {2 * $pi * 1e3}]]}]
    puts [format "  tool: %.2f uS at 1 kHz; tank_gx: %.2f uS (load %.2f, sense %.2f, bias %.2f)" $gx \
        [dict get $figures gx_us] [dict get $figures gload_us] [dict get $figures gsense_us] [dict get $figures gbias_us]]
    near $gx [dict get $figures gx_us] 0.05
} -result 1

test schematic-x {X, T and the forward bias on the sensing pair within 20 mV of tank_dc} -body {
    set figures [schematic_run schematic_dc [bench_body tank_dc] {vx_a_v vbc_a_v vt_a_v}]
    set vx [expr {1.2 - [dict get $nominal vsd]}]
    puts [format "  tool: X %.3f V, T %.3f V, forward %.3f V; tank_dc: X %.3f V, T %.3f V, forward %.3f V" \
        $vx [dict get $nominal vt] [dict get $nominal vbc] \
        [dict get $figures vx_a_v] [dict get $figures vt_a_v] [dict get $figures vbc_a_v]]
    list [expr {abs($vx - [dict get $figures vx_a_v]) < 0.02}] \
        [expr {abs([dict get $nominal vt] - [dict get $figures vt_a_v]) < 0.02}] \
        [expr {abs([dict get $nominal vbc] - [dict get $figures vbc_a_v]) < 0.02}]
} -result {1 1 1}

# The tank's envelope grows as exp(sigma t) with sigma = -G / (dB/dw) of the
# half tank. A transient from a small kick reads the growth between the peak
# differential amplitudes of two windows, while the tank is still far below
# any compression.
test schematic-growth {the growth rate within 25% of a schematic transient} -body {
    set body [string map [list {ikick 0 tp dc 0 pwl(0 0 0.2n 0 0.3n 10u 0.4n 0)} \
        {ikick 0 tp dc 0 pwl(0 0 0.2n 0 0.3n 10n 0.4n 0)}] [bench_body tank_tran]]
    set body [string map [list {cbufp tp vss {buffer_cin}} {} {cbufn tn vss {buffer_cin}} {}] $body]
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
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
    set found [::gyrosize::tank::resonance [::gyrosize::tank::model $design $devices]]
    set sigma [expr {-[dict get $found g] / [dict get $found slope]}]
    puts [format "  tool: sigma %.3g /s; transient: %.3g /s, %.2f mV peak-to-peak at 2.6 ns" \
        $sigma [dict get $figures sigma] [dict get $figures late_mv]]
    list [near $sigma [dict get $figures sigma] 0.25] [expr {[dict get $figures late_mv] < 20}]
} -result {1 1}

# The switches in the nodal solve

test switch-nodes {each off switch's capacitance lands on its own node} -body {
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
    set omega [expr {2 * $pi * $fref}]
    set bare [::gyrosize::tank::model $design $devices]
    set found {}
    foreach {key node} {c_b B c_y Y c_gc G c_xx X} {
        set more [dict replace $devices switches [dict replace [dict get $devices switches] $key \
            [expr {[dict get $devices switches $key] + 1e-15}]]]
        set model [::gyrosize::tank::model $design $more]
        lappend found [near [expr {[::gyrosize::tank::node_capacitance $model $omega $node]
            - [::gyrosize::tank::node_capacitance $bare $omega $node]}] 1e-15 1e-6]
    }
    return $found
} -result {1 1 1 1}

# The switches' pull on f0 against the schematic without them. The tank's
# f0 falls by several percent with the few fF of the off switches, because
# they load X, Y and G, whose capacitance sets the gyrator's inductance.
test switch-shift {the switches' shift of f0 within 25% of the schematic's} -body {
    set cells [netlist gyro_osc]
    set bare [join [lsearch -all -inline -not -regexp [split $cells \n] {^XS[BYGC][AB] }] \n]
    set found {}
    foreach {tag text} [list with $cells without $bare] {
        set deck "* switch shift $tag\n[::gyrosize::kit::header $kit $ttCorner]\n.param vdd=1.2\n$text\n"
        append deck [string map [list {$ROOT} $root] [bench_body tank_ac]]
        dict set found $tag [dict get [run_deck switch_$tag $deck {fres_ghz gres_ms}] fres_ghz]
    }
    set with [dict get $nominal f0]
    set open [dict get $data tt]
    dict set open switches [dict map {key value} [dict get $open switches] {expr {[string match c_* $key] ? 0.0 : $value}}]
    set without [dict get [::gyrosize::design::predict_point $open $design 4] f0]
    set tool [expr {$without / $with - 1}]
    set bench [expr {[dict get $found without] / [dict get $found with] - 1}]
    puts [format "  without the switches f0 rises by %.2f%% in the tool and %.2f%% in the schematic's tank_ac" \
        [expr {100 * $tool}] [expr {100 * $bench}]]
    near $tool $bench 0.25
} -result 1

# Wiring in the nodal solve

test wiring-solve {wiring on T adds its conductance and capacitance to Y(T) exactly} -body {
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
    set omega [expr {2 * $pi * 2.5e9}]
    set bare [::gyrosize::tank::admittance [::gyrosize::tank::model $design $devices] $omega]
    set wired [dict replace $design wiring_half [dict create {T 0} {g 10e-6 c 30e-15}]]
    set with [::gyrosize::tank::admittance [::gyrosize::tank::model $wired $devices] $omega]
    list [near [expr {[lindex $with 0] - [lindex $bare 0]}] 10e-6 1e-6] \
        [near [expr {[lindex $with 1] - [lindex $bare 1]}] [expr {$omega * 30e-15}] 1e-6]
} -result {1 1}

test wiring-x {the conductance on X counts the real part of the wiring on X} -body {
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
    set omega [expr {2 * $pi * 2.5e9}]
    set bare [::gyrosize::tank::x_conductance [::gyrosize::tank::model $design $devices] $omega]
    set wired [dict replace $design wiring_half [dict create {X 0} {g 5e-6 c 20e-15} {X Y} {g 2e-6 c 1e-15} {T 0} {g 9e-6 c 0}]]
    set with [::gyrosize::tank::x_conductance [::gyrosize::tank::model $wired $devices] $omega]
    near [expr {$with - $bare}] 7e-6 1e-6
} -result 1

test wiring-emitter {wiring on E reaches T through the emitter resistor} -body {
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design 4]
    set omega [expr {2 * $pi * 2.5e9}]
    set bare [::gyrosize::tank::admittance [::gyrosize::tank::model $design $devices] $omega]
    set wired [dict replace $design wiring_half [dict create {E 0} {g 0.0 c 10e-15}]]
    set with [::gyrosize::tank::admittance [::gyrosize::tank::model $wired $devices] $omega]
    set tied [dict replace $devices re {r 0.0 c 0.0}]
    set tiedBare [::gyrosize::tank::admittance [::gyrosize::tank::model $design $tied] $omega]
    set tiedWith [::gyrosize::tank::admittance [::gyrosize::tank::model $wired $tied] $omega]
    set added [expr {[lindex $with 1] - [lindex $bare 1]}]
    set tiedAdded [expr {[lindex $tiedWith 1] - [lindex $tiedBare 1]}]
    puts [format "  10 fF on E adds %.2f uS to Im Y(T) through %.0f Ohm and %.2f uS with E tied to T" \
        [expr {1e6 * $added}] [dict get $devices re r] [expr {1e6 * $tiedAdded}]]
    list [expr {$added > 0 && $added < $tiedAdded}] [near $tiedAdded [expr {$omega * 10e-15}] 0.01]
} -result {1 1}

# The reference, the PTAT source and the emitter resistor

test reference-current {the reference carries its 20 uA a unit at tt with R1 and R2 on the grid} -body {
    puts [format "  R1 %.1f um, R2 %.1f um, %.3f uA a unit and %.3f uA of PTAT current after %d runs" \
        [dict get $reference r1_l] [dict get $reference r2_l] [expr {1e6 * [dict get $reference current]}] \
        [expr {1e6 * [dict get $reference ptat]}] [dict get $reference runs]]
    list [near [dict get $reference current] 20e-6 0.005] \
        [near [expr {[dict get $reference r2_l] / [dict get $reference r1_l]}] [dict get $design ref_ratio] 0.005] \
        [near [dict get $reference ptat] [dict get $reference corners tt i_ptat] 1e-12] \
        [dict get $reference ptat_spreads tt]
} -result {1 1 1 1.0}

# The amplifier's offset holds rb a few mV above ra, so the reference runs
# above the hand current VBE1 / R2 + vt ln(8) / R1 (8% at tt in tclsh
# tests/all.tcl gyrosize) and its spread departs from the hand spread. The
# test allows 5% at ff_hot, which sets the supply budget.
test reference-spread-hand {the spread at ff_hot within 5% of the hand spread} -body {
    set ffHot [lsearch -inline -index 1 $corners ff_hot]
    set typical [::gyrosize::bias::hand_current [dict get $reference corners tt] [dict get $ttCorner temp] \
        [dict get $design ref_nx]]
    set hot [::gyrosize::bias::hand_current [dict get $reference corners ff_hot] [dict get $ffHot temp] \
        [dict get $design ref_nx]]
    set hand [expr {$hot / $typical}]
    puts [format "  ff_hot: spread %.4f, by hand %.4f (%.2f and %.2f uA at tt)" [dict get $reference spreads ff_hot] \
        $hand [expr {1e6 * [dict get $reference current]}] [expr {1e6 * $typical}]]
    dict for {name figures} [dict get $reference corners] {
        puts [format "  %s: rb %.2f mV above ra" $name [expr {1e3 * ([dict get $figures v_rb] - [dict get $figures vbe1])}]]
    }
    near [dict get $reference spreads ff_hot] $hand 0.05
} -result 1

# Return the hand currents of the reference at a corner: the PTAT source's
# from the voltage across R1, VBE1 - VBE2 with VBE2 read at rc, and the
# unit's, VBE1 / R2 plus that; top names the node at R1's top, ra (the
# first diode) or rb (where R1 is drawn)
proc hand_reference {name top} {
    set figures [dict get $::reference corners $name]
    set upper [dict get $figures [dict get {ra vbe1 rb v_rb} $top]]
    set ptat [expr {($upper - [dict get $figures v_rc]) / [dict get $figures r1]}]
    list $ptat [expr {[dict get $figures vbe1] / [dict get $figures r2] + $ptat}]
}

# Return, at -40, 27 and 125 C, whether the PTAT source's current and the
# unit's lie within 3% of the hand currents
proc reference_within {top} {
    set result {}
    foreach name {tt_cold tt tt_hot} {
        set corner [lsearch -inline -index 1 $::allCorners $name]
        set figures [dict get $::reference corners $name]
        lassign [hand_reference $name $top] ptat unit
        set vt [expr {1.380649e-23 * ([dict get $corner temp] + 273.15) / 1.602176634e-19}]
        puts [format "  %s, R1 from %s: PTAT %.3f uA, by hand %.3f uA; unit %.3f uA, by hand %.3f uA; VBE1 - VBE2 %.2f mV, vt ln 8 %.2f mV, rb - ra %.2f mV" \
            $name $top [expr {1e6 * [dict get $figures i_ptat]}] [expr {1e6 * $ptat}] \
            [expr {1e6 * [dict get $figures iref]}] [expr {1e6 * $unit}] \
            [expr {1e3 * ([dict get $figures vbe1] - [dict get $figures v_rc])}] [expr {1e3 * $vt * log(8)}] \
            [expr {1e3 * ([dict get $figures v_rb] - [dict get $figures vbe1])}]]
        lappend result [near [dict get $figures i_ptat] $ptat 0.03] [near [dict get $figures iref] $unit 0.03]
    }
    return $result
}

test reference-hand-diodes {the PTAT and unit currents within 3% of the hand currents from the diodes' VBE at -40, 27 and 125 C} -body {
    reference_within ra
} -result {1 1 1 1 1 1}

# The amplifier holds rb, R1's top, a few mV above ra, so the voltage across
# R1 is read at rb: the PTAT source mirrors the first diode, which carries
# R1's current and the offset over R2
test reference-hand-r1 {the PTAT and unit currents within 3% of the hand currents from the voltage across R1 at -40, 27 and 125 C} -body {
    reference_within rb
} -result {1 1 1 1 1 1}

test reference-ptat-spread {the PTAT current rises with temperature faster than the unit's} -body {
    set spreads [dict get $reference ptat_spreads]
    list [expr {[dict get $spreads tt_cold] < 1.0 && [dict get $spreads tt_hot] > 1.0}] \
        [expr {[dict get $spreads tt_hot] > [dict get $reference spreads tt_hot]}]
} -result {1 1}

test reference-netlist {the reference deck holds gyro_bias's reference core and PTAT source device by device} -body {
    set names {xmr1 xmr2 xqr1 xqr2 xrr1 xrr2a xrr2b xma1 xma2 xma3 xma4 xma5 xma6 xra8 xmc1 xms1 xms2 xms3 xqpt xmpt}
    set drawn {}
    foreach line [subcircuit [netlist gyro_bias] gyro_bias] {
        if {[string tolower [lindex $line 0]] in $names} {
            lappend drawn $line
        }
    }
    set own {}
    set deck [::gyrosize::bias::reference_deck $kit $ttCorner $design [dict get $design ref_r1_l] [dict get $design ref_r2_l]]
    foreach line [split $deck \n] {
        if {[string tolower [lindex $line 0]] in $names} {
            lappend own $line
        }
    }
    puts "  [llength $own] devices in the deck, [llength $drawn] in the schematic"
    list [llength $own] [expr {[normal_devices $own] eq [normal_devices $drawn]}]
} -result {20 1}

test reference-failed {a reference run that ngspice refuses fails in one line} -body {
    set status [catch {::gyrosize::bias::run_reference $kit [list $ttCorner] [dict replace $design ref_p_l 0] 29.0 261.0 \
        [file join $work failed reference] 1} message]
    list $status [string match "gyrosize: reference at tt (*) did not converge, also with gmin and source stepping: *" $message] \
        [llength [split $message \n]]
} -result {1 1 1}

test emitter-size {the emitter resistor's length on the grid gives 150 Ohm at tt within half a grid step} -body {
    set sized [::gyrosize::bias::emitter_size $kit $ttCorner $design 150.0 [file join $work emitter]]
    set length [dict get $sized re_l]
    set n ::gyrosize::devices::num
    set lines [list "* emitter resistor around [$n $length] um" [::gyrosize::kit::header $kit $ttCorner]]
    foreach tag {low high} step {-0.05 0.05} {
        lappend lines "v$tag $tag 0 0.1" \
            "x$tag $tag 0 0 rppd w=[$n [dict get $design re_w]]u l=[$n [expr {$length + $step}]]u m=1 b=0"
    }
    lappend lines ".control" "set num_threads=1" "op" "let r_low = 0.1 / -i(vlow)" {echo "r_low = $&r_low"} \
        "let r_high = 0.1 / -i(vhigh)" {echo "r_high = $&r_high"} ".endc" ".end"
    set figures [run_deck emitter_check [join $lines \n] {r_low r_high}]
    puts [format "  %.1f um: %.1f to %.1f Ohm a grid step around it" $length [dict get $figures r_low] [dict get $figures r_high]]
    expr {[dict get $figures r_low] <= 150.0 && 150.0 <= [dict get $figures r_high]}
} -result 1

test emitter-none {no emitter resistor is drawn for 0 Ohm} -body {
    ::gyrosize::bias::emitter_size $kit $ttCorner $design 0.0 [file join $work emitter]
} -result {re_l 0.0}

test emitter-short {an emitter resistor shorter than 0.5 um is refused} -body {
    ::gyrosize::bias::emitter_size $kit $ttCorner $design 20.0 [file join $work emitter]
} -returnCodes error -result {gyrosize: refused, an emitter resistor of 20 Ohm is shorter than 0.5 um at 2.0 um of rppd}

# The buffer against its schematic

test buffer-netlist {the buffer deck holds one half of gyro_buffer device by device} -body {
    set drawn {}
    foreach line [subcircuit [netlist gyro_buffer] gyro_buffer] {
        if {[regexp {^X(CIP|CPP|RBP[0-9]+|SP|QP|MP) } $line]} {
            lappend drawn $line
        }
    }
    set own [::gyrosize::buffer::half_lines $design]
    puts "  [llength $own] devices in the deck, [llength $drawn] in the schematic"
    expr {[normal_devices $own] eq [normal_devices $drawn]}
} -result 1

set buffer [::gyrosize::buffer::characterise $kit $ttCorner $design $work]

test buffer-schematic {the buffer's input capacitance within 5% of a .ac of gyro_buffer at 2.5 GHz} -body {
    set n ::gyrosize::devices::num
    set deck "* gyro_buffer input at tt
[::gyrosize::kit::header $kit $ttCorner]
[netlist gyro_buffer]
vdd vdd 0 1.2
vvss vss 0 0
vin inp 0 dc [$n [dict get $design v_tank]] ac 1
vinn inn 0 dc [$n [dict get $design v_tank]]
idiode vdd vbnb [$n [::gyrosize::bias::diode_current $design]]
xmd vbnb vbnb vss vss sg13_lv_nmos w=[$n [dict get $design buf_diode_w]]u l=[$n [dict get $design buf_sink_l]]u ng=1 m=1
cloadp outp vss [$n [dict get $design buf_load]]
cloadn outn vss [$n [dict get $design buf_load]]
xbuffer vdd vss inp inn vbnb vdd vdd outp outn gyro_buffer
.control
set num_threads=1
ac lin 1 2.5e9 2.5e9
let cin = -imag(i(vin)) / (2 * pi * 2.5e9)
echo \"cin = \$&cin\"
.endc
.end"
    set figures [run_deck buffer_schematic $deck {cin}]
    set tool [lindex [::gyrosize::buffer::input_at [dict get $buffer table] 2.5e9] 0]
    puts [format "  tool %.3f fF, gyro_buffer %.3f fF at 2.5 GHz" [expr {1e15 * $tool}] [expr {1e15 * [dict get $figures cin]}]]
    near $tool [dict get $figures cin] 0.05
} -result 1

test buffer-failed {a buffer run that ngspice refuses fails in one line} -body {
    set status [catch {::gyrosize::buffer::characterise $kit $ttCorner [dict replace $design pre_q_l 0] [file join $work failed]} message]
    list $status [string match "gyrosize: buffer half at tt (*) did not converge, also with gmin and source stepping: *" $message] \
        [llength [split $message \n]]
} -result {1 1 1}

# The bias cell as the tool sizes it from the core's operating point at tt,
# drawn by the schematic with that sizing and run as core_dc runs the core
puts "tool.test: sizing the bias cell from the core at tt"
set candidate [dict merge $design [dict create ref_r1_l [dict get $reference r1_l] ref_r2_l [dict get $reference r2_l]]]
lassign [::gyrosize::flow::prepare $kit $ttCorner $candidate $reference [file join $work cell]] sized history
foreach line $history {
    puts "  $line"
}
puts [format "  pair legs %.2f and %.2f um, follower legs %.2f and %.2f um, replica %.2f um over %.1f um of rppd" \
    [dict get $sized trim_w0] [dict get $sized trim_w1] [dict get $sized fol_w0] [dict get $sized fol_w1] \
    [dict get $sized rep_p_w] [dict get $sized re1_l]]
set sizedFile [file join $work cell sized.tcl]
::gyrosize::output::write_sizing $sizedFile gyro_osc "tool.test" $sized

# Return the figures of the drawn core at a trim code, as core_dc runs it
proc core_deck {code} {
    set channel [open [file join $::root benches core_dc.sp]]
    set text [read $channel]
    close $channel
    set body [join [lrange [split $text \n] 1 end] \n]
    if {![regsub -line {^\.param code = 4$} $body ".param code = $code" body]} {
        error "core_dc sets no trim code"
    }
    set deck "* core_dc at code $code on the drawn cells at tt\n[::gyrosize::kit::header $::kit $::ttCorner]\n.param vdd=1.2\n"
    append deck [netlist gyro_osc sized $::sizedFile] \n [string range $body 0 [expr {[string first .control $body] - 1}]]
    append deck ".control\nset num_threads=1\nop\n"
    foreach {figure vector} {
            i_tail {abs(@n.xdut.xtank.xmt1.nsg13_lv_nmos[ids]) + abs(@n.xdut.xtank.xmt2.nsg13_lv_nmos[ids])}
            i_sink {abs(@n.xdut.xtank.xmna.nsg13_lv_nmos[ids])}
            i_sink_b {abs(@n.xdut.xtank.xmnb.nsg13_lv_nmos[ids])}
            i_vbn {abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids])}
            i_vbs {abs(@n.xdut.xbias.xmns.nsg13_lv_nmos[ids])}
            i_buffer {abs(@n.xdut.xbuffer.xmp.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbuffer.xmn.nsg13_lv_nmos[ids])}
            i_diode {abs(@n.xdut.xbias.xmb2.nsg13_lv_nmos[ids])}
            i_replica {abs(@n.xdut.xbias.xmq1.nsg13_lv_pmos[ids]) - abs(@n.xdut.xbias.xmq3.nsg13_lv_nmos[ids])}
            iref {abs(@n.xdut.xbias.xmr1.nsg13_lv_pmos[ids])}
            idd -i(vsup) vtail v(xdut.xtank.tail) vbq1 v(xdut.vbq1) vt v(xdut.tp)
            por v(xdut.por) porb v(xdut.porb) clamp v(xdut.clamp)} {
        append deck "let $figure = $vector\necho \"$figure = \$&$figure\"\n"
    }
    append deck ".endc\n.end"
}
set coreFigures {i_tail i_sink i_sink_b i_vbn i_vbs i_buffer i_diode i_replica iref idd vtail vbq1 vt por porb clamp}
set jobs {}
foreach code {0 4 7} {
    lappend jobs [list c$code [file join $work core c$code] [core_deck $code]]
}
set runs [::gyrosize::spice::run $kit $jobs $workers]
set core [dict create]
foreach code {0 4 7} {
    dict set core $code [::gyrosize::spice::figures [dict get $runs c$code] $coreFigures "core_dc at code $code"]
}
foreach code {0 4 7} {
    set figures [dict get $core $code]
    puts [format "  code %d: side %.2f uA (design %.2f), follower %.2f uA (design %.2f), vbn diode %.2f uA, buffer diode %.2f uA, replica %.2f uA, tail %.4f V, vbq1 %.4f V" \
        $code [expr {0.5e6 * [dict get $figures i_tail]}] [expr {1e6 * [lindex [dict get $sized side_currents] $code]}] \
        [expr {1e6 * [dict get $figures i_sink]}] [expr {1e6 * [lindex [dict get $sized follower_currents] $code]}] \
        [expr {1e6 * [dict get $figures i_vbn]}] [expr {1e6 * [dict get $figures i_diode]}] \
        [expr {1e6 * [dict get $figures i_replica]}] [dict get $figures vtail] [dict get $figures vbq1]]
}

test size-cell-pair {the drawn tail carries the pair's side currents at codes 0 and 7 within 1%} -body {
    lmap code {0 7} {
        near [expr {[dict get $core $code i_tail] / 2.0}] [lindex [dict get $sized side_currents] $code] 0.01
    }
} -result {1 1}

test size-cell-follower {each drawn sink carries the follower's currents at codes 0 and 7 within 1%} -body {
    concat {*}[lmap code {0 7} {
        list [near [dict get $core $code i_sink] [lindex [dict get $sized follower_currents] $code] 0.01] \
            [near [dict get $core $code i_sink_b] [lindex [dict get $sized follower_currents] $code] 0.01]
    }]
} -result {1 1 1 1}

test bias-unit {gyro_bias's unit current within 0.5% of the tool's reference} -body {
    near [dict get $core 7 iref] [dict get $reference current] 0.005
} -result 1

test bias-supply {the drawn core's supply at code 7 within 3% of the tool's branches at tt} -body {
    set tool [::gyrosize::bias::supply $sized $reference 7 tt]
    set branches [::gyrosize::bias::branches $sized $reference 7 tt]
    puts [format "  core %.3f mA, tool %.3f mA" [expr {1e3 * [dict get $core 7 idd]}] [expr {1e3 * $tool}]]
    puts [format "  buffer sinks %.1f uA (tool %.1f), vbn diode %.1f uA (tool %.1f), vbs diode %.1f uA (tool %.1f)" \
        [expr {1e6 * [dict get $core 7 i_buffer]}] [expr {1e6 * [dict get $branches buffer]}] \
        [expr {1e6 * [dict get $core 7 i_vbn]}] [expr {1e6 * [dict get $branches trim]}] \
        [expr {1e6 * [dict get $core 7 i_vbs]}] [expr {1e6 * [dict get $branches follower_trim]}]]
    near [dict get $core 7 idd] $tool 0.03
} -result 1

test bias-vbn {the vbn diode's current within 3% of a quarter of the code-7 side current} -body {
    set wanted [expr {[lindex [dict get $sized side_currents] 7] / [dict get $sized vbn_divider]}]
    puts [format "  vbn diode %.2f uA, a quarter of the side current %.2f uA" [expr {1e6 * [dict get $core 7 i_vbn]}] \
        [expr {1e6 * $wanted}]]
    near [dict get $core 7 i_vbn] $wanted 0.03
} -result 1

test bias-diode {the buffer's bias diode current within 3% of the tool's} -body {
    near [dict get $core 4 i_diode] [::gyrosize::bias::diode_current $sized] 0.03
} -result 1

# The replica's resistor is sized so that the tail sits at v_tail at code 4
test bias-vbq1 {vbq1 puts the drawn tail within 5 mV of v_tail at code 4, and the replica carries a unit's current within 3%} -body {
    list [expr {abs([dict get $core 4 vtail] - [dict get $sized v_tail]) < 0.005}] \
        [near [dict get $core 4 i_replica] [dict get $reference current] 0.03]
} -result {1 1}

test bias-por {por and clamp low and porb high once the delays have run} -body {
    lmap code {0 4 7} {
        set figures [dict get $core $code]
        expr {[dict get $figures por] < 0.1 && [dict get $figures porb] > 1.1 && [dict get $figures clamp] < 0.1}
    }
} -result {1 1 1}

# The settling formula takes the switch's resistance at the end of the
# charge, its least, while a PMOS precharge starts in saturation, so a
# transient of the switch charging Cc + C1 takes longer.
test settling-transient {B's settling at ss_cold against a transient of pre_b charging Cc + C1} -body {
    set corner [lsearch -inline -index 1 $corners ss_cold]
    set settling [::gyrosize::bias::settling $data $design $corners]
    set figures [dict get $settling ss_cold b]
    set n ::gyrosize::devices::num
    set final [dict get $figures v]
    set deck "* precharge of B at ss_cold
[::gyrosize::kit::header $kit $corner]
vdd vdd 0 [$n [dict get $corner vdd]]
vq vbq1 0 [$n $final]
xsb b 0 vbq1 vdd sg13_lv_pmos w=[$n [dict get $design pre_b_w]]u l=[$n [dict get $design pre_b_l]]u ng=1 m=1
xcc b 0 cap_cmim w=[$n [dict get $design cc_side]]u l=[$n [dict get $design cc_side]]u m=1
xc1 b 0 cap_cmim w=[$n [dict get $design c1_side]]u l=[$n [dict get $design c1_side]]u m=1
.ic v(b)=0
.control
set num_threads=1
tran 1p 30n uic
meas tran settled when v(b)=[$n [expr {$final - 0.01}]] rise=1
echo \"settled = \$&settled\"
.endc
.end"
    set transient [dict get [run_deck settling_transient $deck {settled}] settled]
    set ratio [expr {$transient / [dict get $figures t]}]
    puts [format "  formula %.2f ns (%.0f Ohm, %.0f fF), transient %.2f ns, ratio %.2f" \
        [expr {1e9 * [dict get $figures t]}] [dict get $figures r] [expr {1e15 * [dict get $figures c]}] \
        [expr {1e9 * $transient}] $ratio]
    expr {$ratio >= 1.0 && $ratio <= 1.6}
} -result 1

# The lumped model

test lumped-failed {a lumped run that fails also with stepping stops with one line that names its corner and code} -body {
    # Nx=x is no number, so ngspice refuses the deck on both tries
    set status [catch {::gyrosize::large::run_points $kit [list [list failed $ttCorner [dict replace $design q_nx x] 4 {} 2.5e9]] \
        [file join $work lumped] 1} message]
    set channel [open [file join $work lumped failed deck.sp]]
    set deck [read $channel]
    close $channel
    puts "  $message"
    list $status [llength [split $message \n]] \
        [string match "gyrosize: the lumped model at tt, code 4 did not converge, also with gmin and source stepping: *" $message] \
        [string match "* ([file join $work lumped failed run.log])" $message] \
        [string match "*[::gyrosize::spice::stepping]\n.control*" $deck]
} -result {1 1 1 1 1}

# Run the lumped model at a point with its deck read from a case file
proc lumped_case {name} {
    set channel [open [file join $::root tests cases gyrosize $name.sp]]
    set text [read $channel]
    close $channel
    rename ::gyrosize::large::deck ::gyrosize::large::deck__kept
    proc ::gyrosize::large::deck {kit corner design code wiring f0} [list return $text]
    try {
        ::gyrosize::large::run_points $::kit [list [list $name $::ttCorner $::design 4 {} 2.5e9]] \
            [file join $::work lumped] 1
    } finally {
        rename ::gyrosize::large::deck {}
        rename ::gyrosize::large::deck__kept ::gyrosize::large::deck
    }
}

test lumped-singular {a lumped deck that cannot converge stops with one line that names the run and its log} -body {
    set status [catch {lumped_case lumped_singular} message]
    puts "  $message"
    set channel [open [file join $work lumped lumped_singular deck.sp]]
    set deck [read $channel]
    close $channel
    list $status [expr {$message eq "gyrosize: the lumped model at tt, code 4 did not converge, also with gmin and source stepping: ngspice exit code 1 ([file join $work lumped lumped_singular run.log])"}] \
        [string match "*[::gyrosize::spice::stepping]\n.control*" $deck]
} -result {1 1 1}

# The lumped transient at tt and codes 0 and 4, with the test wiring and the
# buffer's input at 2.5 GHz on T in the nodal solve, against its closed-form
# hand checks
set lumpedDesign [dict replace $design buffer_cin [lindex [::gyrosize::buffer::input_at [dict get $buffer table] 2.5e9] 0]]
set table [::gyrosize::wiring::read $wiringFile]
dict set lumpedDesign wiring_table $table
dict set lumpedDesign wiring_half [::gyrosize::wiring::half $table]
set lumpedPredictions [dict create]
foreach code {0 4} {
    dict set lumpedPredictions tt $code [::gyrosize::design::predict_point [dict get $data tt] $lumpedDesign $code]
}
puts "tool.test: the lumped model at tt, codes 0 and 4"
set settled [::gyrosize::large::predict $kit [list $ttCorner] $lumpedDesign {0 4} $table $lumpedPredictions \
    [file join $work lumped] $workers]
set hands [dict create]
foreach code {0 4} {
    dict set hands $code [::gyrosize::large::hand [dict get $data tt] $lumpedDesign $code [dict get $settled tt $code]]
}

# The follower's sink limit I / (w C_T) is a slew bound that the lumped model
# passed by 1.1 to 1.5 times in the designs tried; the pair's describing
# function at the settled amplitude must keep at least the share of gm,
# 1 / (1 + margin), at which the pair alone would settle.
test lumped-hand {the lumped model's settled amplitude against the sink limit and the pair's describing function} -body {
    set result {}
    foreach code {0 4} {
        set point [dict get $lumpedPredictions tt $code]
        set run [dict get $settled tt $code]
        set hand [dict get $hands $code]
        set need [expr {1.0 / (1.0 + [dict get $point margin])}]
        puts [format "  code %d: %.0f mV at %.3f GHz: %.1f mV a side against a sink limit of %.1f mV (C_T %.0f fF); the pair keeps %.3f of its gm, and %.3f would settle it" \
            $code [expr {1e3 * [dict get $run vpp]}] [expr {1e-9 * [dict get $run frequency]}] \
            [expr {1e3 * [dict get $hand side]}] [expr {1e3 * [dict get $hand sink]}] [expr {1e15 * [dict get $hand ct]}] \
            [dict get $hand pair] $need]
        set ratio [expr {[dict get $hand side] / [dict get $hand sink]}]
        lappend result [dict get $run alive] [expr {$ratio >= 1.0 && $ratio <= 1.7}] [expr {[dict get $hand pair] >= $need - 0.05}]
    }
    return $result
} -result {1 1 1 1 1 1}

# The relation A M = (I_s / gm2) x, with the nodal solve's x, M and gm2. In
# tclsh tests/all.tcl gyrosize the lumped model settled 1.38 and 1.34 times
# the relation's amplitude a side at tt, codes 0 and 4 (52.9 and 76.7 mV
# against 38.4 and 57.1 mV), because each follower cuts off for part of the
# cycle and its sink then slews T further than the small-signal relation
# allows. The band of 1.0 to 2.0 holds that excess and refuses a model or a
# relation off by a factor of 2 either way, which would read about 0.7 or 2.7.
test lumped-relation {the settled amplitude a side within 1.0 to 2.0 times (I_s / gm2) x / M at tt, codes 0 and 4} -body {
    set result {}
    foreach code {0 4} {
        set run [dict get $settled tt $code]
        set hand [dict get $hands $code]
        set side [expr {[dict get $run vpp] / 4.0}]
        set ratio [expr {$side / [dict get $hand relation]}]
        puts [format "  code %d: %.1f mV a side, relation %.1f mV (I_s / gm2 %.1f mV, x %.3f, M %.3f), ratio %.3f" \
            $code [expr {1e3 * $side}] [expr {1e3 * [dict get $hand relation]}] \
            [expr {1e3 * [dict get $hand follower_ratio]}] [dict get $hand x] [dict get $hand ratio] $ratio]
        lappend result [expr {$ratio >= 1.0 && $ratio <= 2.0}]
    }
    return $result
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

test cli-reference {the command refuses an unknown reference kind before any run} -body {
    set status [catch {exec tclsh [file join $root tools gyrosize.tcl] --reference bandgap --work $work/cli 2>@1} output]
    list $status [string match "*reference bandgap is not one of measured, flat, vbe_r, delta_vbe*" $output] \
        [file exists $work/cli]
} -result {1 1 0}

test cli-lever {the command refuses a lever past its bound before any run} -body {
    set status [catch {exec tclsh [file join $root tools gyrosize.tcl] --ptat 0.95 --work $work/cli 2>@1} output]
    list $status [string match "*--ptat 0.95 is not a number from 0.0 to 0.9*" $output] [file exists $work/cli]
} -result {1 1 0}

file delete -force [file dirname $work]

# Report the totals
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
