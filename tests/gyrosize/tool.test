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
    set reference {current 20e-6 amplifier_tail 25e-6 amplifier_bias 28e-6 startup 8e-6
        spreads {tt 1.0 ss_cold 1.0 ff_hot 1.0}}
    set problems [::gyrosize::design::broken $predictions $design $corners $reference \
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

# Return the schematic netlist of a cell, with the committed sizing or with
# the sizing file of a tag
proc netlist {cell {tag committed} {sizing {}}} {
    set folder [file join $::work schematic $tag]
    set path [file join $folder $cell.spice]
    if {![file exists $path]} {
        if {[auto_execok xschem] eq ""} {
            error "xschem is not on the path"
        }
        file mkdir $folder [file join $::env(HOME) .xschem]
        set saved [expr {[info exists ::env(GYRO_SIZING)] ? $::env(GYRO_SIZING) : ""}]
        set ::env(GYRO_SIZING) [expr {$sizing eq {} ? [file join $::root sizing gyro_osc.tcl] : $sizing}]
        try {
            exec xschem -n -s -q -x --rcfile [file join $::root xschem xschemrc] \
                --tcl {set top_is_subckt 1; set undo_type memory} \
                -o $folder -N $cell.spice [file join $::root xschem $cell.sch] >& [file join $folder xschem.log]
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
    return $text
}

# Return the schematic netlist of the tank with the committed sizing
proc schematic {} {
    netlist gyro_tank
}

# Return device lines in one form: lower case, sizes without the unit, no
# m=1 or b=0, and without the instance name unless kept
proc normal_devices {lines {named 1}} {
    set result {}
    foreach line $lines {
        set device [string tolower $line]
        if {!$named} {
            set device [lrange $device 1 end]
        }
        regsub -all {(w|l)=([0-9.]+)u} $device {\1=\2} device
        regsub -all {(w|l)=([0-9]+)\.0\M} $device {\1=\2} device
        regsub -all { (m=1|b=0)} $device {} device
        lappend result $device
    }
    lsort $result
}

# Run a bench deck, or a body of the test's own, on the schematic at tt
proc schematic_run {name body names} {
    set corner [lsearch -inline -index 1 $::corners tt]
    set deck "* $name on the schematic at tt\n[::gyrosize::kit::header $::kit $corner]\n.param vdd=1.2\n[schematic]\n"
    append deck [string map [list {$ROOT} $::root] $body]
    run_deck $name $deck $names
}

# Return a bench's deck without its title line, with the tank instance
# given the switch ports of the drawn tank (por and clamp low, porb high)
proc bench_body {name} {
    set channel [open [file join $::root benches $name.sp]]
    set text [read $channel]
    close $channel
    set instance "xdut vdd vss tp tn vbn vbq1 vbq2 vss vdd vss gyro_tank"
    regsub -line {^xdut vdd vss tp tn vbn vbq1 vbq2 vss vdd gyro_tank$} $text $instance text
    if {![regexp -line "^$instance\$" $text]} {
        error "bench $name has no tank instance with the ports [lrange $instance 1 end-1]"
    }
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

# The switches in the nodal solve

test switch-nodes {each off switch's capacitance lands on its own node} -body {
    set devices [::gyrosize::design::devices_at [dict get $data tt] $design [lindex [dict get $design side_currents] 4]]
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
    set cell [schematic]
    set bare [join [lsearch -all -inline -not -regexp [split $cell \n] {^XS[BYGC][AB] }] \n]
    set corner [lsearch -inline -index 1 $corners tt]
    set found {}
    foreach {tag text} [list with $cell without $bare] {
        set deck "* switch shift $tag\n[::gyrosize::kit::header $kit $corner]\n.param vdd=1.2\n$text\n"
        append deck [string map [list {$ROOT} $root] [bench_body tank_ac]]
        dict set found $tag [dict get [run_deck switch_$tag $deck {fres_ghz gres_ms}] fres_ghz]
    }
    set current [lindex [dict get $design side_currents] 4]
    set with [dict get [::gyrosize::design::predict_point [dict get $data tt] $design $current] f0]
    set open [dict get $data tt]
    dict set open pass open
    dict set open switches [dict map {key value} [dict get $open switches] {expr {[string match c_* $key] ? 0.0 : $value}}]
    set without [dict get [::gyrosize::design::predict_point $open $design $current] f0]
    set tool [expr {$without / $with - 1}]
    set bench [expr {[dict get $found without] / [dict get $found with] - 1}]
    puts [format "  without the switches f0 rises by %.2f%% in the tool and %.2f%% in the schematic's tank_ac" \
        [expr {100 * $tool}] [expr {100 * $bench}]]
    near $tool $bench 0.25
} -result 1

# The bias cell and the buffer against their schematics

set ttCorner [lsearch -inline -index 1 $corners tt]
set ffHot [lsearch -inline -index 1 $corners ff_hot]
puts "tool.test: sizing the reference at tt and ff_hot"
set reference [::gyrosize::bias::size_reference $kit [list $ttCorner $ffHot] $design $work 2]

test reference-current {the reference carries its 20 uA a unit at tt with R1 and R2 on the grid} -body {
    puts [format "  R1 %.1f um, R2 %.1f um, %.3f uA after %d runs" [dict get $reference r1_l] \
        [dict get $reference r2_l] [expr {1e6 * [dict get $reference current]}] [dict get $reference runs]]
    list [near [dict get $reference current] 20e-6 0.005] \
        [near [expr {[dict get $reference r2_l] / [dict get $reference r1_l]}] [dict get $design ref_ratio] 0.005]
} -result {1 1}

# The amplifier's offset puts rb 7 to 18 mV above ra over the corners, so the
# reference runs about 10% above the hand current VBE1 / R2 + vt ln(8) / R1
# and its spread departs from the hand spread by up to 5%; ff_hot sets the
# supply budget.
test reference-spread-hand {the spread at ff_hot within 5% of the hand spread} -body {
    set typical [::gyrosize::bias::hand_current [dict get $reference corners tt] [dict get $ttCorner temp] \
        [dict get $design ref_nx]]
    set hot [::gyrosize::bias::hand_current [dict get $reference corners ff_hot] [dict get $ffHot temp] \
        [dict get $design ref_nx]]
    set hand [expr {$hot / $typical}]
    puts [format "  ff_hot: spread %.4f, by hand %.4f (%.2f and %.2f uA at tt)" [dict get $reference spreads ff_hot] \
        $hand [expr {1e6 * [dict get $reference current]}] [expr {1e6 * $typical}]]
    near [dict get $reference spreads ff_hot] $hand 0.05
} -result 1

test reference-netlist {the reference deck holds gyro_bias's reference core device by device} -body {
    set names {xmr1 xmr2 xqr1 xqr2 xrr1 xrr2a xrr2b xma1 xma2 xma3 xma4 xma5 xma6 xra8 xmc1 xms1 xms2 xms3}
    set drawn {}
    foreach line [split [netlist gyro_bias] \n] {
        if {[string tolower [lindex $line 0]] in $names} {
            lappend drawn $line
        }
    }
    set own [::gyrosize::bias::reference_lines $design [dict get $design ref_r1_l] [dict get $design ref_r2_l]]
    puts "  [llength $own] devices in the deck, [llength $drawn] in the schematic"
    expr {[normal_devices $own] eq [normal_devices $drawn]}
} -result 1

test buffer-netlist {the buffer deck holds one half of gyro_buffer device by device} -body {
    set drawn {}
    foreach line [split [netlist gyro_buffer] \n] {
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

test buffer-failed {a buffer run that ngspice refuses fails} -body {
    ::gyrosize::buffer::characterise $kit $ttCorner [dict replace $design pre_q_l 0] [file join $work failed]
} -returnCodes error -match glob -result {buffer half at tt*failed*}

test reference-failed {a reference run that ngspice refuses fails} -body {
    ::gyrosize::bias::run_reference $kit [list $ttCorner] [dict replace $design ref_p_l 0] 29.0 261.0 \
        [file join $work failed reference] 1
} -returnCodes error -match glob -result {reference at tt*failed*}

# The bias cell drawn with the tool's sizes for the committed tank, at tt and
# code 7: its reference, trim legs, replica and buffer bias against the tool
puts "tool.test: gyro_bias with the tool's sizes at tt and code 7"
set current [dict get $reference current]
set sized [dict merge $design [::gyrosize::bias::widths $design $current] \
    [dict create ref_r1_l [dict get $reference r1_l] ref_r2_l [dict get $reference r2_l]]]
set vbq1 [dict get $data tt switches vbq1]
set replica [::gyrosize::bias::replica $kit $ttCorner $sized $current $vbq1 [file join $work bias]]
dict set sized re1_l [dict get $replica length]
set sizing [file join $work bias sized.tcl]
::gyrosize::output::write_sizing $sizing gyro_osc "tool.test" $sized
set branches [::gyrosize::bias::branches $sized $reference 7]
set cellCurrent 0.0
foreach branch {reference amplifier start-up trim replica follower diode} {
    set cellCurrent [expr {$cellCurrent + [dict get $branches $branch]}]
}
set deck "* gyro_bias at tt, code 7
[::gyrosize::kit::header $kit $ttCorner]
[netlist gyro_bias sized $sizing]
vdd vdd 0 1.2
vvss vss 0 0
xbias vdd vss vdd vdd vdd vbn vbq1 vbnb por porb clamp gyro_bias
.control
set num_threads=1
op
"
set cellFigures {iref ivbn idiode icell vbq1 por porb clamp}
foreach {figure vector} {iref {abs(@n.xbias.xmr1.nsg13_lv_pmos[ids])} ivbn {abs(@n.xbias.xmn1.nsg13_lv_nmos[ids])}
        idiode {abs(@n.xbias.xmb2.nsg13_lv_nmos[ids])} icell -i(vdd) vbq1 v(vbq1) por v(por) porb v(porb)
        clamp v(clamp)} {
    append deck "let $figure = $vector\necho \"$figure = \$&$figure\"\n"
}
append deck ".endc\n.end"
set cell [run_deck bias_schematic $deck $cellFigures]
set vbnWanted [expr {[lindex [dict get $design side_currents] 7] / [dict get $design vbn_divider]}]
puts [format "  unit %.3f uA (tool %.3f), vbn diode %.2f uA (tool %.2f), buffer diode %.2f uA (tool %.2f)" \
    [expr {1e6 * [dict get $cell iref]}] [expr {1e6 * $current}] [expr {1e6 * [dict get $cell ivbn]}] \
    [expr {1e6 * $vbnWanted}] [expr {1e6 * [dict get $cell idiode]}] [expr {1e6 * [dict get $branches diode]}]]
puts [format "  cell %.2f uA (tool %.2f), vbq1 %.4f V (target %.4f, replica resistor %.1f um)" \
    [expr {1e6 * [dict get $cell icell]}] [expr {1e6 * $cellCurrent}] [dict get $cell vbq1] $vbq1 \
    [dict get $replica length]]

test bias-unit {gyro_bias's unit current within 0.5% of the tool's reference} -body {
    near [dict get $cell iref] $current 0.005
} -result 1

test bias-supply {gyro_bias's supply current within 3% of the tool's branches at code 7} -body {
    near [dict get $cell icell] $cellCurrent 0.03
} -result 1

test bias-vbn {the vbn diode's current within 3% of a quarter of the code-7 side current} -body {
    near [dict get $cell ivbn] $vbnWanted 0.03
} -result 1

test bias-diode {the buffer's bias diode current within 3% of the tool's} -body {
    near [dict get $cell idiode] [dict get $branches diode] 0.03
} -result 1

test bias-vbq1 {vbq1 within 10 mV of the pair's base voltage plus the drop on Rb} -body {
    expr {abs([dict get $cell vbq1] - $vbq1) < 0.01}
} -result 1

test bias-por {por and clamp low and porb high once the delays have run} -body {
    expr {[dict get $cell por] < 0.1 && [dict get $cell porb] > 1.1 && [dict get $cell clamp] < 0.1}
} -result 1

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
