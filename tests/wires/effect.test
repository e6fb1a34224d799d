# Terminal wire effect: estimate reading, pairing, netlist copy and comparison

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout hbt_wires_effect.tcl]

set estimateText {hbt_wires: reading build/gds/gyro_tank.gds
Q1A1 C 25.622 Ohm: Via1 x2, Metal2 4.53 sq, to device contact at (-2.700, 58.820)
Q1A1 B 33.195 Ohm: Via1 x2, to Q1A2 B
Q1A1 E 6.693 Ohm: Via2 x3, to Q1B1 E
Q1A2 C 27.206 Ohm: Via1 x2, to device contact at (-2.700, 58.820)
Q1A2 B 0.000 Ohm: no wire, to Q1A1 B
Q1A2 E 6.693 Ohm: Via2 x3, to Q1B2 E
QDA C 7.435 Ohm: Metal1 67.59 sq, to QDB B
QDA B 7.361 Ohm: Metal1 66.91 sq, to QDB B
QDA E 7.397 Ohm: Metal1 67.25 sq, to QDB B
}

set schematicBody {
    {XQ1A1 xa ba tail vss npn13G2 Nx=1}
    {XQ1A2 xa ba tail vss npn13G2 Nx=1}
    {XRB vbq1 ba vss rhigh w=0.5e-6 l=20e-6}
}

set extractedBody {
    {X5 xa__a_1t0 ga vdd vdd sg13_lv_pmos w=20u l=1.5u}
    {X96 xa ba tail vss npn13g2 nx=1}
    {X97 xa ba tail vss npn13g2 nx=1}
    {X98 vss vss vss vss npn13g2 nx=1}
}

# Estimate lines

test estimate-read "each device gets its three terminals" -body {
    set estimate [::hbtwires::read_estimate $estimateText]
    list [dict keys $estimate] [dict get $estimate Q1A1] [dict get $estimate Q1A2 B]
} -result {{Q1A1 Q1A2 QDA} {C 25.622 B 33.195 E 6.693} 0.000}

test estimate-garbled "a line that is no estimate fails" -body {
    ::hbtwires::read_estimate "Q1A1 C fast Ohm: no wire, to port vdd\n"
} -returnCodes error -match glob -result {*Q1A1 C has no usable resistance: fast*}

test estimate-unread "a line of another form fails" -body {
    ::hbtwires::read_estimate "Traceback (most recent call last):\n"
} -returnCodes error -match glob -result {*unread estimate line*}

test estimate-short "a device without its emitter fails" -body {
    ::hbtwires::read_estimate "Q2A C 1.0 Ohm: no wire, to port vdd\nQ2A B 2.0 Ohm: no wire, to port vbq2\n"
} -returnCodes error -match glob -result {*gives no E for Q2A*}

test estimate-empty "an estimate without a terminal fails" -body {
    ::hbtwires::read_estimate "hbt_wires: reading nothing\n"
} -returnCodes error -match glob -result {*holds no terminal*}

# Transistors and pairing

test transistors "only npn13G2 instances are taken, with their pins" -body {
    lmap device [::hbtwires::transistors $extractedBody] {list [dict get $device name] [dict get $device pins]}
} -result {{X96 {xa ba tail vss}} {X97 {xa ba tail vss}} {X98 {vss vss vss vss}}}

test transistors-pins "an npn13G2 with three pins fails" -body {
    ::hbtwires::transistors {{X1 xa ba tail npn13g2 nx=1}}
} -returnCodes error -match glob -result {*X1 has 3 pins, not 4*}

test pair-parallel "two devices on the same nets get two instances, the dummy is left out" -body {
    set pairs [::hbtwires::pair [::hbtwires::read_estimate $estimateText] \
        [::hbtwires::transistors $schematicBody] [::hbtwires::transistors $extractedBody]]
    dict map {device match} $pairs {dict get $match name}
} -result {Q1A1 X96 Q1A2 X97}

test pair-missing "a device with no extracted instance left fails" -body {
    ::hbtwires::pair [::hbtwires::read_estimate $estimateText] [::hbtwires::transistors $schematicBody] \
        [::hbtwires::transistors [lrange $extractedBody 0 1]]
} -returnCodes error -match glob -result {*no extracted npn13G2 left on xa, ba, tail for Q1A2*}

# Netlist copy

test wired "each wire goes in series with its pin, and a zero wire is left out" -body {
    set estimate [::hbtwires::read_estimate $estimateText]
    set tank [dict create ports {vdd vss} body $extractedBody]
    set pairs [::hbtwires::pair $estimate [::hbtwires::transistors $schematicBody] [::hbtwires::transistors $extractedBody]]
    lrange [::hbtwires::wired $tank $estimate $pairs] 2 end
} -result {{X96 hbtw_q1a1_c hbtw_q1a1_b hbtw_q1a1_e vss npn13g2 nx=1} {X97 hbtw_q1a2_c ba hbtw_q1a2_e vss npn13g2 nx=1} {X98 vss vss vss vss npn13g2 nx=1} {* wires at the npn13G2 terminals} {rhbtw_q1a1_c xa hbtw_q1a1_c 25.622} {rhbtw_q1a1_b ba hbtw_q1a1_b 33.195} {rhbtw_q1a1_e tail hbtw_q1a1_e 6.693} {rhbtw_q1a2_c xa hbtw_q1a2_c 27.206} {rhbtw_q1a2_e tail hbtw_q1a2_e 6.693} {.ends gyro_tank}}

test wired-emitters "a choice of terminals leaves the others alone" -body {
    set estimate [::hbtwires::read_estimate $estimateText]
    set tank [dict create ports {vdd vss} body $extractedBody]
    set pairs [::hbtwires::pair $estimate [::hbtwires::transistors $schematicBody] [::hbtwires::transistors $extractedBody]]
    lsearch -all -inline [::hbtwires::wired $tank $estimate $pairs E] rhbtw*
} -result {{rhbtw_q1a1_e tail hbtw_q1a1_e 6.693} {rhbtw_q1a2_e tail hbtw_q1a2_e 6.693}}

test chosen "naming devices keeps only those" -body {
    dict keys [::hbtwires::chosen {Q1A1 x Q1A2 y Q2A z} Q2A,Q1A1]
} -result {Q2A Q1A1}

test chosen-unknown "naming a device that is not paired fails" -body {
    ::hbtwires::chosen {Q1A1 x Q1A2 y} Q2C
} -returnCodes error -match glob -result {*device Q2C is not among the paired devices: Q1A1, Q1A2*}

test replace "the bench's tank is replaced and the rest kept" -body {
    ::hbtwires::replace_tank {{* cells} {.subckt gyro_tank a b} {X1 a b r} {.ends gyro_tank} {.subckt other c}} \
        {{.subckt gyro_tank a b} {X2 a b r} {.ends gyro_tank}}
} -result {{* cells} {.subckt gyro_tank a b} {X2 a b r} {.ends gyro_tank} {.subckt other c}}

test replace-missing "cells without the tank fail" -body {
    ::hbtwires::replace_tank {{* cells} {.subckt other c} {.ends other}} {{.subckt gyro_tank a b} {.ends gyro_tank}}
} -returnCodes error -match glob -result {*hold no complete gyro_tank*}

test subckt-missing "a netlist without the tank fails" -body {
    ::hbtwires::subckt {{.subckt gyro_tank a b} {X1 a b r}} gyro_tank
} -returnCodes error -match glob -result {*no complete .subckt gyro_tank*}

test lines-missing "a missing netlist fails" -body {
    ::hbtwires::read_lines [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*cannot read*none.spice*}

# Comparison against the 1% limit

test change-over "a rise of 1.01% is past the limit" -body {
    ::hbtwires::past [::hbtwires::change 2.0 2.0202]
} -result 1

test change-under "a rise of 0.99% is within it" -body {
    ::hbtwires::past [::hbtwires::change 2.0 2.0198]
} -result 0

test change-negative "a fall of 1.01% from a negative figure is past it" -body {
    list [format %.2f [::hbtwires::change -1.0 -0.9899]] [::hbtwires::past [::hbtwires::change -1.0 -0.9899]] \
        [::hbtwires::past [::hbtwires::change -1.0 -0.9901]]
} -result {1.01 1 0}

test change-zero "a figure of zero without the wires fails" -body {
    ::hbtwires::change 0 1.0
} -returnCodes error -match glob -result {*no relative change*}

test largest-first "the largest change is found first in the list" -body {
    dict get [::hbtwires::largest {{figure a change -2.5} {figure b change 2.4} {figure c change 0.1}}] figure
} -result a

test largest-last "the largest change is found last in the list" -body {
    dict get [::hbtwires::largest {{figure c change 0.1} {figure b change 2.4} {figure a change -2.5}}] figure
} -result a

test largest-empty "no rows fail" -body {
    ::hbtwires::largest {}
} -returnCodes error -match glob -result {*no figure to compare*}

# Exit of signoff sim

test missed-row "a missed row alone leaves the decks usable" -body {
    ::hbtwires::only_missed "tank_tran tt code=4.0: vpp_mv=290.37\nrow tank_frequency, missed on the schematic: 1.45 GHz\nchild process exited abnormally"
} -result 1

test missed-error "a missed row beside an error fails" -body {
    ::hbtwires::only_missed "row tank_frequency, missed on the schematic: 1.45 GHz\nngspice error: no such model"
} -result 0

test missed-none "a non-zero exit with every row met fails" -body {
    ::hbtwires::only_missed "row tank_amplitude, met on the schematic: 290 mV\nchild process exited abnormally"
} -result 0

test missed-empty "a non-zero exit with no output fails" -body {
    ::hbtwires::only_missed ""
} -result 0

# Options

test option-unknown "an unknown option fails" -body {
    ::hbtwires::main {--fast}
} -returnCodes error -match glob -result {*unknown option or missing value: --fast*}

test option-jobs "more than 2 runs at a time are refused" -body {
    ::hbtwires::main {--jobs 3}
} -returnCodes error -match glob -result {*--jobs must be 1 or 2, not 3*}

test option-terminals "a terminal letter other than C, B and E is refused" -body {
    ::hbtwires::main {--terminals CX}
} -returnCodes error -match glob -result {*--terminals takes letters of C, B and E, not CX*}

cleanupTests
