# Terminal wire estimate: square counts, vias, ends and refusals

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root layout hbt_wires.py]
set maker [file join $here make_case.py]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set scratch [makeDirectory wires_scratch]

# Write a file into the scratch folder
proc scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write an ITF with round figures, leaving out the conductors named
proc itf {name {without {}}} {
    set lines {}
    foreach {conductor ohms} {TopMetal2 0.01 TopMetal1 0.02 Metal5 0.05 Metal4 0.05 Metal3 0.05 Metal2 0.05 Metal1 0.1} {
        if {$conductor ni $without} {
            lappend lines "CONDUCTOR $conductor {THICKNESS=0.5 RPSQ=$ohms }"
        }
    }
    foreach {via low high ohms} {TopVia2 TopMetal1 TopMetal2 1 TopVia1 Metal5 TopMetal1 2 Via4 Metal4 Metal5 10
            Via3 Metal3 Metal4 10 Via2 Metal2 Metal3 10 Via1 Metal1 Metal2 10} {
        lappend lines "VIA $via { FROM=$low TO=$high AREA=0.0361 RPV=$ohms }"
    }
    scratch $name "[join $lines \n]\n"
}
set roundItf [itf round.itf]

# Draw a synthetic case
proc make {case args} {
    set path [file join $::scratch [join [list $case {*}$args] _].gds]
    exec $::python $::maker $case $path {*}$args
    return $path
}

# Run the estimate and return its exit status and output
proc estimate {gds args} {
    set status [catch {exec $::python $::script $gds {*}$args 2>@1} output]
    return [list $status $output]
}

# Return the resistance and the end of one terminal's line
proc terminal {output device terminal} {
    if {![regexp -line "^$device $terminal (\\S+) Ohm: .*, to (.*)\$" $output -> ohms end]} {
        return "no line for $device $terminal"
    }
    return [list $ohms $end]
}

# Square counts

test straight "10 um of Metal1 0.2 um wide is 50 squares" -body {
    lassign [estimate [make basic] --itf $roundItf] status output
    list $status [terminal $output Q1 C]
} -result {0 {5.000 {device contact at (10.500, 1.100)}}}

test vias "Metal1 3.6 squares, two Via1 cuts in parallel and Metal2 40 squares to a port" -body {
    lassign [estimate [make basic] --itf $roundItf] status output
    list $status [terminal $output Q1 B]
} -result [list 0 [list [format %.3f [expr {0.1 * 1.8 / 0.5 + 10 / 2.0 + 0.05 * 20 / 0.5}]] {port pb on Metal2}]]

test bend "a bend counts its corner square by half" -body {
    lassign [estimate [make bent] --itf $roundItf] status output
    list $status [terminal $output Q1 C]
} -result [list 0 [list [format %.3f [expr {0.1 * (4.6 / 0.2 + 0.1 / 4.7 + 4.8 / 0.2)}]] {device contact at (5.100, 6.000)}]]

test array-joined "two cuts 0.59 um apart are one array" -body {
    lassign [estimate [make basic --gap 0.59] --itf $roundItf] status output
    list $status [regexp -line {^Q1 B .*Via1 x2,} $output]
} -result {0 1}

test array-apart "two cuts 0.61 um apart are two arrays, and the path takes one" -body {
    lassign [estimate [make basic --gap 0.61] --itf $roundItf] status output
    list $status [regexp -line {^Q1 B .*Via1 x1,} $output]
} -result {0 1}

test kit-figures "the kit's ITF gives 110 mOhm on Metal1 and 9 Ohm a Via1 cut" -body {
    lassign [estimate [make basic]] status output
    list $status [string match "*Metal1 110 mOhm*" $output] [string match "*Via1 9 Ohm*" $output] \
        [string match "*TopVia1 2.2 Ohm*" $output] [lindex [terminal $output Q1 C] 0]
} -result {0 1 1 1 5.500}

# Least path, in both orders

test nearer-left "the left contact 4 um away beats the right one 4.05 um away" -body {
    lassign [estimate [make basic --left 4.0 --right 4.05] --itf $roundItf] status output
    list $status [terminal $output Q1 E]
} -result {0 {2.000 {device contact at (-4.500, 0.000)}}}

test nearer-right "the right contact 4 um away beats the left one 4.05 um away" -body {
    lassign [estimate [make basic --left 4.05 --right 4.0] --itf $roundItf] status output
    list $status [terminal $output Q1 E]
} -result {0 {2.000 {device contact at (4.500, 0.000)}}}

# Other transistors on the net

test pair-stop "another transistor's terminal ends the path" -body {
    lassign [estimate [make pair] --itf $roundItf] status output
    list $status [terminal $output Q1 E] [terminal $output Q2 E]
} -result {0 {1.000 {Q2 E}} {1.000 {Q1 E}}}

test pair-past "with --past-hbt the path runs through it to the contact" -body {
    lassign [estimate [make pair] --itf $roundItf --past-hbt] status output
    list $status [terminal $output Q1 E] [terminal $output Q2 E]
} -result {0 {3.250 {device contact at (-8.000, 0.000)}} {2.250 {device contact at (-8.000, 0.000)}}}

# Refusals

test missing-gds "a missing GDS fails" -body {
    estimate [file join $scratch none.gds] --itf $roundItf
} -match glob -result {1 *no GDS at*none.gds*}

test garbled-gds "a file that is no GDS fails" -body {
    estimate [scratch garbled.gds "this is not a layout\n"] --itf $roundItf
} -match glob -result {1 *does not begin with a GDS header*}

test truncated-gds "a GDS cut short fails" -body {
    set channel [open [make basic] rb]
    set head [read $channel 120]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel $head
    close $channel
    estimate $path --itf $roundItf
} -match glob -result {1 *cannot read*truncated.gds*}

test no-npn "a layout without the transistor cell fails" -body {
    estimate [make nonpn] --itf $roundItf
} -match glob -result {1 *has no npn13G2 cell*}

test no-label "a transistor cell without a base label fails" -body {
    estimate [make nolabel] --itf $roundItf
} -match glob -result {1 *cell npn13G2 has no label B*}

test dangling "a terminal whose wire reaches nothing fails" -body {
    estimate [make dangling] --itf $roundItf
} -match glob -result {1 *cannot trace Q1 E: its wire reaches no device or port*}

test wrong-kit "a kit that is not installed fails" -body {
    estimate [make basic] --kit nokit
} -match glob -result {1 *no kit nokit under*}

test missing-itf "a missing ITF fails" -body {
    estimate [make basic] --itf [file join $scratch none.itf]
} -match glob -result {1 *no ITF at*}

test short-itf "an ITF without a Metal3 sheet resistance fails" -body {
    estimate [make basic] --itf [itf short.itf Metal3]
} -match glob -result {1 *no sheet resistance (RPSQ) for Metal3*}

test garbled-itf "an ITF with a sheet resistance that is no number fails" -body {
    set channel [open $roundItf]
    set text [string map {RPSQ=0.05 RPSQ=fast} [read $channel]]
    close $channel
    estimate [make basic] --itf [scratch garbled.itf $text]
} -match glob -result {1 *RPSQ of Metal5*is not a number: fast*}

cleanupTests
