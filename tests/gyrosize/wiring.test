# Sizing tool: reader of the extracted wiring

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
set kit ihp-sg13g2
set cases [file join $root tests cases gyrosize]
set work [file join [exec mktemp -d] wiring]
set pi [expr {acos(-1)}]

# Compare two numbers within a share
proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Return the entry of a table between two nets, in uS and fF
proc entry {table name other} {
    foreach item [dict get $table entries] {
        lassign $item first second g c
        if {($first eq $name && $second eq $other) || ($first eq $other && $second eq $name)} {
            return [list [expr {$g * 1e6}] [expr {$c * 1e15}]]
        }
    }
    error "no entry $name $other"
}

# Return a table over the twelve tank nets with the given entries added, g
# in uS and c in fF
proc tank_table {added} {
    set entries {}
    foreach name [::gyrosize::wiring::tank_nets] {
        lappend entries [list $name 0 0.0 0.0]
    }
    foreach item $added {
        lassign $item name other g c
        lappend entries [list $name $other [expr {$g * 1e-6}] [expr {$c * 1e-15}]]
    }
    dict create frequency 2.5e9 entries $entries
}

# Return a half-circuit entry in uS and fF, rounded to 1e-9
proc folded {half key} {
    set item [dict get $half $key]
    list [expr {round([dict get $item g] * 1e15) / 1e9}] [expr {round([dict get $item c] * 1e24) / 1e9}]
}

# Netlists that cannot be read

test netlist-missing {a missing netlist is refused} -body {
    ::gyrosize::wiring::parse [file join $cases wiring_absent.spice]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_absent.spice cannot be read"

test netlist-empty {an empty netlist is refused} -body {
    ::gyrosize::wiring::parse [file join $cases wiring_empty.spice]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_empty.spice is empty"

test netlist-nosubckt {a netlist with no subcircuit is refused} -body {
    ::gyrosize::wiring::parse [file join $cases wiring_nosubckt.spice]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_nosubckt.spice holds no .subckt"

test netlist-nowiring {a netlist of devices only is refused} -body {
    ::gyrosize::wiring::parse [file join $cases wiring_nowiring.spice]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_nowiring.spice holds no wiring resistor or capacitor"

test netlist-garbled {a resistor with no value is refused} -body {
    ::gyrosize::wiring::parse [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_garbled.spice line 4 cannot be read: Rw1 tn tn__p1"

test netlist-value {a capacitor whose value is no number is refused} -body {
    ::gyrosize::wiring::parse [file join $cases wiring_value.spice]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_value.spice line 4: value of Cw0 is not a number: 2.0xf"

test netlist-zero-ohm {a resistor of 0 Ohm is refused} -body {
    ::gyrosize::wiring::parse [file join $cases wiring_open.spice]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_open.spice line 3: Rw0 has the value 0"

test netlist-loose {a piece that no resistor joins to its net is refused} -body {
    set netlist [::gyrosize::wiring::parse [file join $cases wiring_loose.spice]]
    ::gyrosize::wiring::deck $netlist {tp tn} 1e9
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_loose.spice has pieces that no wiring resistor joins to their net: tp__p2"

test netlist-absent-net {a requested net that the wiring lacks is refused} -body {
    ::gyrosize::wiring::measure $kit [file join $cases wiring_small.spice] {tp tn xb} 1e9 [file join $work absent]
} -returnCodes error -match glob -result "gyrosize: netlist */wiring_small.spice has no wiring on xb"

test netlist-frequency {a frequency of 0 Hz is refused} -body {
    ::gyrosize::wiring::measure $kit [file join $cases wiring_small.spice] {tp tn} 0 [file join $work zero]
} -returnCodes error -result "gyrosize: wiring frequency 0 is not a positive number"

test netlist-parse {the small case keeps its 15 wiring elements and its device nets} -body {
    set netlist [::gyrosize::wiring::parse [file join $cases wiring_small.spice]]
    list [llength [dict get $netlist elements]] [lsort [dict get $netlist device_nets]] \
        [lindex [dict get $netlist elements] 5]
} -result {15 {ga tn tp vbn vbq2 vdd vss xa yb} {cw2 tp xa 2e-15}}

# Failed and garbled runs

test run-failed {a run with a non-zero exit code is refused in one line} -body {
    ::gyrosize::wiring::matrix [dict create code 1 log "" messages ""] 1
} -returnCodes error -result "gyrosize: wiring run failed: ngspice exit code 1"

test run-garbled {a run that prints a garbled figure is refused} -body {
    ::gyrosize::wiring::matrix [dict create code 0 log "y0_0_re = 1.0e-3 S\ny0_0_im = 2.0e-3" messages ""] 1
} -returnCodes error -match glob -result "*unparsed figure line 'y0_0_re = 1.0e-3 S'*"

test run-missing {a run that lacks a figure is refused} -body {
    ::gyrosize::wiring::matrix [dict create code 0 log "y0_0_re = 1.0e-3\ny0_0_im = 2.0e-3\ny0_1_re = 0.0" messages ""] 2
} -returnCodes error -match glob -result "*missing 5 figures, among them: y0_1_im y1_0_re y1_0_im y1_1_re y1_1_im*"

test run-error {a run that reports an error is refused} -body {
    ::gyrosize::wiring::matrix [dict create code 0 log "y0_0_re = 1.0e-3\ny0_0_im = 2.0e-3" \
        messages "Error: no such vector vdrive0_0#branch"] 1
} -returnCodes error -match glob -result "*ngspice: Error: no such vector*"

# Reciprocity, just inside and just past the limit of 1e-6 of the diagonal

test reciprocal-inside {a mismatch of 0.99e-6 of the diagonal is averaged} -body {
    # |Y00| = sqrt(5) mS, so the limit is 2.236e-9 S
    set y {{{1e-3 2e-3} {-1e-4 -1e-3}} {{-1e-4 -1.0000022137e-3} {5e-4 1e-3}}}
    set mean [::gyrosize::wiring::symmetric $y]
    list [near [lindex $mean 0 1 1] -1.00000110685e-3 1e-12] [expr {[lindex $mean 0 1] eq [lindex $mean 1 0]}]
} -result {1 1}

test reciprocal-past {a mismatch of 1.01e-6 of the diagonal is refused} -body {
    # |Y00| = sqrt(5) mS, so the limit is 2.236e-9 S
    set y {{{1e-3 2e-3} {-1e-4 -1e-3}} {{-1e-4 -1.0000022585e-3} {5e-4 1e-3}}}
    ::gyrosize::wiring::symmetric $y
} -returnCodes error -match glob -result "gyrosize: the wiring matrix is not reciprocal between rows 0 and 1*"

# Hand case in ngspice
# The run is at w = 1e10 rad/s, so wC is 1e-4 S for 10 fF. A resistor R in
# series with C gives wC (wRC + j) / (1 + (wRC)^2), g = w^2 C^2 R / (1 + (wRC)^2)
# and c = C / (1 + (wRC)^2). The nets ga (a device touches it), vdd and vss
# are ground; net_7_5_42_9 floats.
#   tp to 0: 1k and 100 fF, wRC = 1, g = 1e-3 * 1 / 2 = 500 uS, c = 50 fF;
#            4 fF and 4 fF in series through the floating net add 2 fF: 52 fF
#   tn to 0: 500 Ohm and 50 fF to vdd, wRC = 0.25, 1 + 0.0625 = 1.0625,
#            g = 5e-4 * 0.25 / 1.0625 = 117.647059 uS, c = 50 / 1.0625 = 47.0588235 fF
#   xa to 0: 100 Ohm and 30 fF to a vss piece, wRC = 0.03, 1 + 0.0009 = 1.0009,
#            g = 3e-4 * 0.03 / 1.0009 = 8.99190728 uS, c = 30 / 1.0009 = 29.9730243 fF
#   yb to 0: 3k, 25 fF and 1k to ga, wRC = 1e10 * 4e3 * 25e-15 = 1,
#            g = 2.5e-4 / 2 = 125 uS, c = 12.5 fF
#   xa to yb: 2k and 10 fF, wRC = 0.2, 1 + 0.04 = 1.04,
#            g = 1e-4 * 0.2 / 1.04 = 19.2307692 uS, c = 10 / 1.04 = 9.61538462 fF
#   tp to tn: 20 fF; tp to xa: 2 fF; no other pair is joined.
puts "wiring.test: the hand case in ngspice"
if {[catch {::gyrosize::wiring::measure $kit [file join $cases wiring_small.spice] {tp tn xa yb} \
        [expr {1e10 / (2 * $pi)}] [file join $work small]} small]} {
    puts "wiring.test: the hand case failed: $small"
    set small {}
}
set hand {
    {tp 0} {500.0 52.0} {tn 0} {117.647059 47.0588235} {xa 0} {8.99190728 29.9730243}
    {yb 0} {125.0 12.5} {xa yb} {19.2307692 9.61538462} {tp tn} {0.0 20.0} {tp xa} {0.0 2.0}
    {tp yb} {0.0 0.0} {tn xa} {0.0 0.0} {tn yb} {0.0 0.0}
}

# A zero g or c is held within 1 pS or 1e-6 fF; the deck's 1e12 Ohm shunts
# add about 1 pS on a node
foreach {pair expected} $hand {
    test "hand-[join $pair -]" "the entry $pair of the hand case within 1e-6" -body {
        lassign [entry $small {*}$pair] g c
        lassign $expected gExpected cExpected
        list [expr {$gExpected == 0.0 ? abs($g) < 1e-6 : [near $g $gExpected 1e-6]}] \
            [expr {$cExpected == 0.0 ? abs($c) < 1e-6 : [near $c $cExpected 1e-6]}]
    } -result {1 1}
}

test hand-count {the hand case holds four nets to ground and six pairs} -body {
    llength [dict get $small entries]
} -result 10

test hand-deck {the deck grounds ga and lets net_7_5_42_9 float} -body {
    set netlist [::gyrosize::wiring::parse [file join $cases wiring_small.spice]]
    set deck [::gyrosize::wiring::deck $netlist {tp tn xa yb} 1e9]
    list [regexp -line {^rw5 0 ga__p1 1000$} $deck] [regexp -line {^cw4 net_7_5_42_9 0 4e-15$} $deck] \
        [regexp -line {^cw3 tp net_7_5_42_9 4e-15$} $deck] [regexp -line {^\.option rshunt=1e\+12$} $deck] \
        [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1}

# Fold into the half circuit

test tank-nets {each half's nets follow the half circuit's nodes, with the follower's emitter} -body {
    list [::gyrosize::wiring::tank_nets] [lrange $::gyrosize::tank::nodes 0 5]
} -result {{tp ma ba xa ya ea tn mb bb xb yb eb} {T M B X Y E}}

test fold-nodes {the fold reads each of the six nodes to ground and each pair of them} -body {
    set half [::gyrosize::wiring::half [tank_table {}]]
    list [dict size $half] [lrange [dict keys $half] 0 5] [lindex [dict keys $half] end]
} -result {21 {{T 0} {M 0} {B 0} {X 0} {Y 0} {E 0}} {Y E}}

test fold-emitter {a capacitor C from ea to tp is C/2 between E and T, and unequal emitters are averaged} -body {
    set half [::gyrosize::wiring::half [tank_table {{ea tp 0.0 4.0} {ea 0 1.0 3.0} {eb 0 3.0 5.0}}]]
    set mirrored [::gyrosize::wiring::half [tank_table {{tn eb 0.0 4.0} {eb 0 1.0 3.0} {ea 0 3.0 5.0}}]]
    list [folded $half {E 0}] [folded $half {T E}] [folded $half {T 0}] [folded $mirrored {E 0}] [folded $mirrored {T E}]
} -result {{2.0 4.0} {0.0 2.0} {0.0 0.0} {2.0 4.0} {0.0 2.0}}

test fold-test-case {the test wiring folds its emitter entries onto E} -body {
    set half [::gyrosize::wiring::half [::gyrosize::wiring::read [file join $cases gyro_test.wiring]]]
    list [folded $half {E 0}] [folded $half {T E}] [folded $half {Y E}]
} -result {{0.42 3.1} {0.02 0.85} {0.01 0.21}}

test fold-tank-cap {a capacitor C between tp and tn is 2C from T to ground} -body {
    set half [::gyrosize::wiring::half [tank_table {{tp tn 0.0 100.0}}]]
    list [folded $half {T 0}] [folded $half {T M}] [folded $half {M 0}]
} -result {{0.0 200.0} {0.0 0.0} {0.0 0.0}}

test fold-cross {a capacitor C between xa and yb is C from X and Y to ground and -C/2 between them} -body {
    set half [::gyrosize::wiring::half [tank_table {{xa yb 2.0 10.0}}]]
    list [folded $half {X 0}] [folded $half {Y 0}] [folded $half {X Y}]
} -result {{2.0 10.0} {2.0 10.0} {-1.0 -5.0}}

test fold-inside {a capacitor C between xa and ya is C/2 between X and Y} -body {
    set half [::gyrosize::wiring::half [tank_table {{xa ya 0.0 4.0}}]]
    list [folded $half {X 0}] [folded $half {Y 0}] [folded $half {X Y}]
} -result {{0.0 0.0} {0.0 0.0} {0.0 2.0}}

test fold-unequal {unequal halves are averaged, in both orders} -body {
    set first [::gyrosize::wiring::half [tank_table {{tp 0 2.0 10.0} {tn 0 6.0 30.0} {xa ya 0.0 4.0} {xb yb 0.0 8.0}}]]
    set second [::gyrosize::wiring::half [tank_table {{tn 0 2.0 10.0} {tp 0 6.0 30.0} {yb xb 0.0 4.0} {ya xa 0.0 8.0}}]]
    list [folded $first {T 0}] [folded $second {T 0}] [folded $first {X Y}] [folded $second {X Y}]
} -result {{4.0 20.0} {4.0 20.0} {0.0 6.0} {0.0 6.0}}

test fold-unequal-cross {unequal crossing capacitors are averaged, in both orders} -body {
    set first [::gyrosize::wiring::half [tank_table {{ma bb 0.0 2.0} {mb ba 0.0 6.0}}]]
    set second [::gyrosize::wiring::half [tank_table {{mb ba 0.0 2.0} {ma bb 0.0 6.0}}]]
    list [folded $first {M 0}] [folded $first {B 0}] [folded $first {M B}] [folded $second {M B}]
} -result {{0.0 8.0} {0.0 8.0} {0.0 -4.0} {0.0 -4.0}}

test fold-other-net {an entry to a net outside the tank is an entry to ground} -body {
    set half [::gyrosize::wiring::half [tank_table {{tp tail 3.0 5.0} {tail tn 3.0 5.0} {tail ga 1.0 1.0}}]]
    folded $half {T 0}
} -result {3.0 5.0}

test fold-missing {a table without a ground entry for yb is refused} -body {
    set table [tank_table {}]
    dict set table entries [lsearch -all -inline -not -index 0 [dict get $table entries] yb]
    ::gyrosize::wiring::half $table
} -returnCodes error -result {gyrosize: the wiring table has no entry to ground for yb}

test fold-missing-emitter {a table without the emitter nets is refused, naming both} -body {
    set table [tank_table {}]
    dict set table entries [lsearch -all -inline -not -regexp [dict get $table entries] {^e[ab] }]
    ::gyrosize::wiring::half $table
} -returnCodes error -result {gyrosize: the wiring table has no entry to ground for ea, eb}

# Table file

test table-round-trip {a written table reads back within 1e-6} -body {
    set table [tank_table {{tp tn 0.125 8.01541} {xa yb -0.0794775 1.2429e-3}}]
    set entries [dict get $table entries]
    lset entries 0 2 1.0379e-6
    lset entries 0 3 18.8339e-15
    dict set table entries $entries
    dict set table frequency 1.74e9
    set path [file join $work tables gyro_osc.wiring]
    ::gyrosize::wiring::write $path $table {{tclsh tools/gyrosize.tcl --name gyro_osc} {netlist build/extracted/gyro_tank.spice}}
    set back [::gyrosize::wiring::read $path]
    set same [expr {[dict get $back frequency] == 1.74e9 && [llength [dict get $back entries]] == [llength $entries]}]
    foreach item $entries other [dict get $back entries] {
        foreach k {2 3} {
            if {[lrange $item 0 1] ne [lrange $other 0 1] || ![near [lindex $other $k] [lindex $item $k] 1e-6]} {
                set same 0
            }
        }
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    list $same [lindex $lines 0] [string match "*do not edit*" [lindex $lines 2]] [lindex $lines 3] [lindex $lines 4]
} -result {1 {# gyro_osc wiring} 1 {#   tclsh tools/gyrosize.tcl --name gyro_osc} {#   netlist build/extracted/gyro_tank.spice}}

test table-no-command {a table is not written without its command} -body {
    ::gyrosize::wiring::write [file join $work tables bare.wiring] [tank_table {}] {}
} -returnCodes error -result {gyrosize: the wiring table needs the command that made it}

test table-missing {a missing table is refused} -body {
    ::gyrosize::wiring::read [file join $cases wiring_absent.wiring]
} -returnCodes error -match glob -result "gyrosize: wiring table */wiring_absent.wiring cannot be read"

test table-garbled {a table line with three fields is refused} -body {
    ::gyrosize::wiring::read [file join $cases wiring_garbled.wiring]
} -returnCodes error -match glob -result "gyrosize: wiring table */wiring_garbled.wiring line 4 cannot be read: tp tn 0.2"

test table-number {a table value that is no number is refused} -body {
    ::gyrosize::wiring::read [file join $cases wiring_number.wiring]
} -returnCodes error -match glob -result "gyrosize: wiring table */wiring_number.wiring line 3: 28.5fF is not a number"

test table-frequency {a table without a frequency is refused} -body {
    ::gyrosize::wiring::read [file join $cases wiring_nofrequency.wiring]
} -returnCodes error -match glob -result "gyrosize: wiring table */wiring_nofrequency.wiring gives no frequency"

file delete -force [file dirname $work]

# Report the totals
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
