# Bench bias against the bias cell and the top cell

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

# Read the bench bias, the sign-off configuration and the sizing
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing gyro_osc.tcl]

# Return the text of a file of the repository, or fail
proc readText {path} {
    set full [file join $::root $path]
    if {![file readable $full]} {
        error "cannot read $path"
    }
    set channel [open $full]
    set text [read $channel]
    close $channel
    return $text
}

set bias [readText benches/tank_bias.inc]
set configuration [readText signoff/gyro_osc.toml]
set paramText [readText sizing/gyro_osc.param]
set tankBenches {study_shunt tank_ac tank_dc tank_gx tank_tran}

# Return the value of a .param line, or fail
proc param {text name} {
    foreach line [split $text \n] {
        if {[regexp "^\\.param $name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no .param $name"
}

# Return the port list of a cell in the sign-off configuration, or fail
proc cellPorts {text name} {
    foreach block [lrange [regsplit {\n\[\[} $text] 1 end] {
        if {[regexp {^cell\]\]\n} $block]
                && [regexp -line "^name = \"$name\"\$" $block]
                && [regexp -line {^ports = "([^"]*)"$} $block -> ports]} {
            return $ports
        }
    }
    error "no ports of cell $name in the sign-off configuration"
}

# Split a text at a pattern
proc regsplit {pattern text} {
    set parts {}
    set start 0
    foreach match [regexp -all -indices -inline $pattern $text] {
        lappend parts [string range $text $start [expr {[lindex $match 0] - 1}]]
        set start [expr {[lindex $match 1] + 1}]
    }
    lappend parts [string range $text $start end]
    return $parts
}

# Return the nets of the one instance of a cell in a deck, by port, or fail
proc connections {text cell ports} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $cell} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of $cell, not one"
    }
    set nets [lrange [lindex $found 0] 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        error "$cell instance has [llength $nets] nets for [llength $ports] ports"
    }
    set out [dict create]
    foreach port $ports net $nets {
        dict set out $port $net
    }
    return $out
}

# Return the names of the elements of a deck that touch a net
proc touching {text net} {
    set names {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {[*.+]*} [lindex $words 0]]} {
            continue
        }
        if {$net in [lrange $words 1 end]} {
            lappend names [string tolower [lindex $words 0]]
        }
    }
    return $names
}

set biasPorts [cellPorts $configuration gyro_bias]
set tankPorts [cellPorts $configuration gyro_tank]

# Bias cell

test bias-instance "the bench bias feeds gyro_bias the trim levels and takes vbn, vbs and vbq1 from it" -body {
    set nets [connections $bias gyro_bias $biasPorts]
    lmap port {vdd vss trim0 trim1 trim2 vbn vbs vbq1} {dict get $nets $port}
} -result {vdd vss trim0 trim1 trim2 vbn vbs vbq1}

test bias-pulses "the bias cell's own power-on pulses reach nothing else" -body {
    set nets [connections $bias gyro_bias $biasPorts]
    lmap port {vbnb por porb clamp} {llength [touching $bias [dict get $nets $port]]}
} -result {1 1 1 1}

test bias-trim-sources "each trim input is driven from vdd at its bit's level" -body {
    lmap bit {0 1 2} {
        lsearch -inline -regexp [split $bias \n] "^etrim$bit trim$bit 0 vdd 0 \\{trim${bit}_level\\}\$"
    }
} -result {{etrim0 trim0 0 vdd 0 {trim0_level}} {etrim1 trim1 0 vdd 0 {trim1_level}} {etrim2 trim2 0 vdd 0 {trim2_level}}}

test bias-no-replica "only the bias cell drives vbn, vbs and vbq1" -body {
    lmap net {vbn vbs vbq1 vbq2} {touching $bias $net}
} -result {xbias xbias xbias {}}

# Tank in each bench

test tank-benches "every bench that includes the bench bias is one of the tank's" -body {
    set including {}
    foreach path [lsort [glob -directory [file join $root benches] *.sp]] {
        if {[regexp {(?n)^\.include \$ROOT/benches/tank_bias\.inc$} [readText benches/[file tail $path]]]} {
            lappend including [file rootname [file tail $path]]
        }
    }
    set including
} -result $tankBenches

test tank-ties "each bench ties vbq2 to vdd as gyro_osc does and holds the power-on switches open" -body {
    set out {}
    foreach name $tankBenches {
        set nets [connections [readText benches/$name.sp] gyro_tank $tankPorts]
        lappend out $name [lmap port $tankPorts {dict get $nets $port}]
    }
    set out
} -result [concat {*}[lmap name $tankBenches {
    list $name {vdd vss tp tn vbn vbs vbq1 vdd vss vdd vss}
}]]

test trim-benches "each bench sets the trim code before it includes the bias" -body {
    set codes {}
    foreach name $tankBenches {
        set code none
        regexp {(?n)^\.param bias_code = (\S+)\n\.include \$ROOT/benches/tank_bias\.inc$} \
            [readText benches/$name.sp] -> code
        lappend codes $name $code
    }
    set codes
} -result {study_shunt 4 tank_ac 4 tank_dc 4 tank_gx 4 tank_tran {{code}}}

# Bench parameters

test param-include "the benches that read the sizing's bench parameters include them" -body {
    lmap name {tank_gx tank_tran} {
        regexp {(?n)^\.include \$ROOT/sizing/gyro_osc\.param$} [readText benches/$name.sp]
    }
} -result {1 1}

test param-segments "the bench parameters carry the sizing's rhigh segment and chain counts" -body {
    lmap name {rhigh_w rhigh_l rs_segments ry_segments} {
        expr {abs([param $paramText $name] - $gyro($name)) <= 1e-5 * abs($gyro($name))}
    }
} -result {1 1 1 1}

# Helpers

test missing-param "a missing parameter is an error" -body {
    param $paramText no_such
} -returnCodes error -result {no .param no_such}

test missing-cell "a cell missing from the configuration is an error" -body {
    cellPorts $configuration gyro_nothing
} -returnCodes error -result {no ports of cell gyro_nothing in the sign-off configuration}

test missing-ports "a cell without a port list is an error" -body {
    cellPorts "\[\[cell\]\]\nname = \"gyro_bias\"\nlayout = \"\"\n" gyro_bias
} -returnCodes error -result {no ports of cell gyro_bias in the sign-off configuration}

test missing-instance "a deck without the cell is an error" -body {
    connections "vsup vdd 0 1.2\n" gyro_bias $biasPorts
} -returnCodes error -result {0 instances of gyro_bias, not one}

test twice-instance "a deck with the cell twice is an error" -body {
    set line "xbias [lrange $biasPorts 0 end] gyro_bias"
    connections "$line\n$line\n" gyro_bias $biasPorts
} -returnCodes error -result {2 instances of gyro_bias, not one}

test short-instance "an instance with a net too few is an error" -body {
    connections "xbias [lrange $biasPorts 0 end-1] gyro_bias\n" gyro_bias $biasPorts
} -returnCodes error -result {gyro_bias instance has 11 nets for 12 ports}

test missing-file "a missing file is an error" -body {
    readText benches/none.sp
} -returnCodes error -result {cannot read benches/none.sp}

# Report the totals
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
