# Linearisation study: netlist reading, measurement and linear equivalents

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches study_linear.tcl]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set scratch [makeDirectory study_scratch]
set pi [expr {acos(-1)}]

# Write a file into the scratch folder
proc scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Make a sine whose cycle k has the peak-to-peak amplitude of the command's answer
# Its rising crossings lie 0.1 ns after whole periods, clear of the window's edge.
proc sine {frequency amplitudeOf {stop 60e-9} {step 5e-12}} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {($time - 0.1e-9) * $frequency}]
        lappend times $time
        lappend values [expr {[{*}$amplitudeOf [expr {int(floor($phase))}]] / 2.0 * sin(2 * $::pi * $phase)}]
    }
    return [list $times $values]
}

# Give every cycle one amplitude
proc flat {amplitude cycle} {
    return $amplitude
}

# Give the first and the last cycle of the final window their own amplitudes
# At 1.5 GHz the window from 50 ns holds cycles 75 to 88.
proc ends {first last cycle} {
    if {$cycle == 75} {
        return $first
    }
    if {$cycle == 88} {
        return $last
    }
    return 0.150
}

# Judge a synthetic sine
proc judge {frequency amplitudeOf} {
    lassign [sine $frequency $amplitudeOf] times values
    set settled [::study::settle [::study::cycles $times $values] 60e-9]
    return [list [dict get $settled status] [format %.4f [dict get $settled amplitude]] \
        [format %.3f [expr {[dict get $settled frequency] / 1e9}]] [dict get $settled count]]
}

# Measurement

test settle-sine "a settled sine gives its amplitude and frequency" -body {
    judge 1.5e9 {flat 0.150}
} -result {settled 0.1500 1.500 14}

test settle-least-first "the smallest cycle is found first in the window" -body {
    judge 1.5e9 {ends 0.148 0.150}
} -result {settled 0.1480 1.500 14}

test settle-least-last "the smallest cycle is found last in the window" -body {
    judge 1.5e9 {ends 0.150 0.148}
} -result {settled 0.1480 1.500 14}

test settle-growing "a last cycle 3.1% above the first is still growing, and its amplitude is reported" -body {
    judge 1.5e9 {ends 0.100 0.1031}
} -result {growing 0.1031 1.500 14}

test settle-growing-inside "a last cycle 2.9% above the first is settled" -body {
    judge 1.5e9 {ends 0.100 0.1029}
} -result {settled 0.1000 1.500 14}

test settle-dying "a last cycle 3.1% below the first is dying" -body {
    judge 1.5e9 {ends 0.100 0.0969}
} -result {dying 0.0969 1.500 14}

test settle-dying-inside "a last cycle 2.9% below the first is settled" -body {
    judge 1.5e9 {ends 0.100 0.0971}
} -result {settled 0.0971 1.500 14}

test settle-widened "a slow tank's window is widened to five cycles" -body {
    judge 0.42e9 {flat 0.150}
} -result {settled 0.1500 0.420 5}

test settle-few "a run of four full cycles is dead" -body {
    lindex [judge 0.075e9 {flat 0.150}] 0
} -result dead

test settle-floor-under "cycles of 0.99 mV are dead" -body {
    lindex [judge 1.5e9 {flat 0.99e-3}] 0
} -result dead

test settle-floor-over "cycles of 1.01 mV are alive" -body {
    lindex [judge 1.5e9 {flat 1.01e-3}] 0
} -result settled

test settle-never "a tank that never starts is dead" -body {
    lindex [judge 1.5e9 {flat 0.0}] 0
} -result dead

# Stop a sine at 30 ns
proc stopped {cycle} {
    expr {$cycle < 45 ? 0.150 : 0.0}
}

test settle-stopped "a tank that stops at 30 ns is dead, though its last five cycles are large" -body {
    lindex [judge 1.5e9 stopped] 0
} -result dead

test offset-sine "the offset of a sine is its mean over the final window" -body {
    lassign [sine 1.5e9 {flat 0.150}] times values
    set shifted [lmap value $values {expr {$value - 0.242}}]
    format %.4f [::study::offset $times $shifted 50e-9]
} -result -0.2420

test offset-late "an offset from past the end of the run fails" -body {
    lassign [sine 1.5e9 {flat 0.150}] times values
    ::study::offset $times $values 61e-9
} -returnCodes error -result {study: the waveform ends before 6.1e-08 s}

test settle-bench "the bench's measurement agrees with the study's cycles on the final window" -body {
    lassign [sine 1.5e9 {ends 0.148 0.150}] times values
    set bench [::study::bench_measure $times $values]
    list [format %.4f [dict get $bench vpp]] [format %.3f [expr {[dict get $bench frequency] / 1e9}]] \
        [dict get $bench alive]
} -result {0.1480 1.500 1}

# Waveform files

test wave-read "a wrdata file is read by column" -body {
    set wave [::study::read_wave [scratch good.txt " time v(tp)-v(tn) v(tp)\n 0 0.1 0.2\n 1e-12 -0.1 0.3\n"]]
    list [dict get $wave time] [dict get $wave v(tp)]
} -result {{0 1e-12} {0.2 0.3}}

test wave-missing "a missing waveform file fails" -body {
    ::study::read_wave [file join $scratch none.txt]
} -returnCodes error -match glob -result {study: no waveform file *}

test wave-garbled "a garbled value fails" -body {
    ::study::read_wave [scratch garbled.txt " time v(tp)-v(tn)\n 0 0.1\n 1e-12 nan(x)\n"]
} -returnCodes error -match glob -result {*line 3 has 'nan(x)'}

test wave-short "a short row fails" -body {
    ::study::read_wave [scratch short.txt " time v(tp)-v(tn)\n 0 0.1\n 1e-12\n"]
} -returnCodes error -match glob -result {*line 3 has 1 values, not 2}

test wave-header "a file without the header line fails" -body {
    ::study::read_wave [scratch header.txt " 0 0.1\n 1e-12 0.2\n"]
} -returnCodes error -match glob -result {*no header line*}

test wave-empty "a file with a header and no rows fails" -body {
    ::study::read_wave [scratch empty.txt " time v(tp)-v(tn)\n"]
} -returnCodes error -match glob -result {*holds no waveform}

# Figures and failures

test figures-garbled "a garbled figure fails" -body {
    ::study::figures "fres_ghz = 2.5\ngres_ms = -4.2x\n"
} -returnCodes error -result {study: unparsed figure line 'gres_ms = -4.2x'}

test figures-missing "a missing figure fails" -body {
    ::study::require [::study::figures "fres_ghz = 2.5\n"] {fres_ghz tran_done} "the run"
} -returnCodes error -result {study: the run printed no tran_done}

test failure-step "a collapsed time step is a failure" -body {
    ::study::failure "doing tran\nERROR: Timestep too small; time = 1e-09\n"
} -result {ERROR: Timestep too small; time = 1e-09}

test failure-none "a clean log is no failure" -body {
    ::study::failure "No. of Data Rows : 30017\ntran_done = 1\n"
} -result {}

test row-failed "a failed copy keeps its row" -body {
    ::study::row "follower a linear" [dict create failed "ngspice exit 1"]
} -result {| follower a linear | failed | | | | | | ngspice exit 1 |}

# Arguments

test usage-copy "an unknown copy is refused" -body {
    ::study::main {schematic --only reference,nothing}
} -returnCodes error -match glob -result {usage: *}

test usage-stop "a run of 19 ns is refused" -body {
    ::study::main {schematic --stop 19}
} -returnCodes error -match glob -result {usage: *}

test usage-netlist "a missing netlist is refused with the command that builds it" -body {
    ::study::main [list schematic [file join $scratch none.spice]]
} -returnCodes error -match glob -result {study: no netlist *make netlist layout*}

test usage-bias "a missing netlist of the bias cell is refused with the command that builds it" -body {
    set kept $::study::biasNetlist
    set ::study::biasNetlist [file join $scratch none_bias.spice]
    try {
        ::study::main [list schematic [scratch tank_only.spice ".subckt gyro_tank vdd vss\n.ends\n"]]
    } finally {
        set ::study::biasNetlist $kept
    }
} -returnCodes error -match glob -result {study: no netlist *none_bias.spice; build it with `make netlist`}

# Netlists

set schematicTank {.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp
XQ1A1 xa ba tail vss npn13G2 Nx=1
XQ1A2 xa ba tail vss
+ npn13G2 Nx=1
XQ1B1 xb bb tail vss npn13G2 Nx=1
XQ2A vdd ya ea vss npn13G2 Nx=1
XQ2B vdd yb eb vss npn13G2 Nx=1
XREA ea tp vss rppd w=1u l=2u m=1 b=0
XREB eb tn vss rppd w=1u l=2u m=1 b=0
XCXA xa ya cap_cmim w=18u l=18u m=1
.ends
}

# Find the devices of a netlist text
proc found {text} {
    set tank [::study::subckt [::study::read_lines [scratch tank.spice $text]]]
    set found [::study::find_devices [dict get $tank body]]
    list [lmap device [dict get $found devices] {list [dict get $device name] [dict get $device role]}] \
        [dict get $found bases] [dict get $found nets]
}

test netlist-schematic "the schematic's devices are found, with a continued line" -body {
    found $schematicTank
} -result {{{XQ1A1 q1} {XQ1A2 q1} {XQ1B1 q1} {XQ2A q2a} {XQ2B q2b}} {ba ba bb bb ya ya yb yb} {xa xa tail tail xb xb}}

test netlist-extracted "renumbered devices on suffixed nets are found by their pins" -body {
    found {.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp
X92 xa__a_1 ba tail vss npn13g2 nx=1
X98 xb bb__w_2 tail__emitter1 vss npn13g2 nx=1
X96 vss vss vss vss npn13g2 nx=1
XQ2B vdd yb eb__label5 vss npn13g2 nx=1
X7 vdd ya ea vss npn13g2 nx=1
.ends gyro_tank
}
} -result {{{X92 q1} {X98 q1} {X7 q2a} {XQ2B q2b}} {ba ba bb bb__w_2 ya ya yb yb} {xa xa__a_1 tail tail__emitter1 xb xb}}

test netlist-no-follower "a half without its follower fails" -body {
    found [string map {"XQ2B vdd yb eb vss npn13G2 Nx=1\n" ""} $schematicTank]
} -returnCodes error -result {study: no follower with its emitter on eb}

test netlist-no-resistor "a follower whose emitter is on its tank node is not taken" -body {
    found [string map {"XQ2A vdd ya ea" "XQ2A vdd ya tp"} $schematicTank]
} -returnCodes error -result {study: no follower with its emitter on ea}

test netlist-no-unit "a half without a sensing unit fails" -body {
    found [string map {"XQ1B1 xb bb tail vss npn13G2 Nx=1\n" ""} $schematicTank]
} -returnCodes error -result {study: no sensing unit with its collector on xb}

test netlist-crossed-base "a sensing unit with its base on the other half fails" -body {
    found [string map {"XQ1B1 xb bb" "XQ1B1 xb ba"} $schematicTank]
} -returnCodes error -result {study: sensing unit XQ1B1 has its base on ba, not bb}

test netlist-two-followers "two followers on one tank node fail" -body {
    found [string map {"XQ2B vdd yb eb" "XQ2B vdd ya ea"} $schematicTank]
} -returnCodes error -result {study: two followers on ea}

test netlist-no-bias "a netlist without the bias cell fails" -body {
    ::study::subckt [::study::read_lines [scratch bias.spice ".subckt gyro_buffer vdd vss\n.ends\n"]] gyro_bias
} -returnCodes error -result {study: no complete .subckt gyro_bias in the netlist}

test cell-lines "a subcircuit is written back with its ports and body" -body {
    ::study::cell_lines gyro_bias [::study::subckt [::study::read_lines \
        [scratch bias.spice ".subckt gyro_bias vdd vss vbn\nXMN1 vbn vbn vss vss sg13_lv_nmos w=10u\n+ l=1u\n.ends\n"]] gyro_bias]
} -result {{.subckt gyro_bias vdd vss vbn} {XMN1 vbn vbn vss vss sg13_lv_nmos w=10u  l=1u} {.ends gyro_bias}}

test netlist-no-subckt "a netlist without the tank fails" -body {
    found [string map {.ends "* end"} $schematicTank]
} -returnCodes error -result {study: no complete .subckt gyro_tank in the netlist}

test netlist-missing "a missing netlist fails" -body {
    ::study::read_lines [file join $scratch none.spice]
} -returnCodes error -match glob -result {study: cannot read *}

# Linear equivalents

# Worked by hand from the admittances at the fit frequency:
# gmu = 1e-7, Cbc = 2 fF, gpi = 5e-6 - 1e-7, Cbe = 6 - 2 fF,
# gm = 3e-3 + 1e-7, go = 6e-7 - 1e-7, Ccs = 3.5 - 2 fF.
test hybrid-hand "the hybrid-pi against the hand values" -body {
    set model [::study::hybrid_pi {ic -1e-4 ib -1e-7 g11 5e-6 c11 6e-15 g12 -1e-7 c12 -2e-15
        g21 3e-3 c21 -2e-15 g22 6e-7 c22 3.5e-15}]
    dict map {key value} $model {format %.5g $value}
} -result {ic 0.0001 ib 1e-07 gm 0.0030001 gpi 4.9e-06 go 5e-07 gmu 1e-07 cbe 4e-15 cbc 2e-15 ccs 1.5e-15}

test hybrid-missing "a fit without one admittance fails" -body {
    ::study::hybrid_pi {ic -1e-4 ib -1e-7 g11 5e-6 c11 6e-15 g12 -1e-7 c12 -2e-15 g21 3e-3 c21 -2e-15 g22 6e-7}
} -returnCodes error -result {study: the fit printed no c22}

test copy-hold "the bases copy holds four nets and keeps every device" -body {
    set tank [::study::subckt [::study::read_lines [scratch tank.spice $schematicTank]]]
    set found [::study::find_devices [dict get $tank body]]
    set operating {base_ba 0.93 base_bb 0.93 base_ya 1.05 base_yb 1.05}
    set cells [::study::copy_cells $tank $found {hold {ba bb ya yb}} $operating {}]
    list [llength [lsearch -all -regexp $cells {^lstudy_hold_\S+ study_damp_\S+ (ba|bb|ya|yb) 1e-05$}]] \
        [llength [lsearch -all -regexp $cells {^vstudy_c_}]] [llength [lsearch -all $cells {* npn13G2 *}]]
} -result {4 5 5}

# Compare a device with its equivalent, biased alike, in one deck
# The real device's collector current rectifies under a 60 mV peak at the
# base, and the equivalent's must not.
test linear-device "the equivalent matches the device at small signal and stays linear" -body {
    set device [::study::instance "XQ1A1 xa ba tail vss npn13G2 Nx=1"]
    set voltages {0.58 0.933 0.145 0}
    set folder [file join $scratch fit]
    ::study::prepare $folder [::study::fit_deck $device $voltages tt]
    set codes [::study::run_folders [list $folder] 1]
    set model [::study::hybrid_pi [::study::figures [::study::log $folder]]]
    set deck [::study::header "device against its equivalent" tt]
    lappend deck "vdrive drive 0 dc 0 ac 1 sin(0 0.06 1.5g)" \
        "vcr cr 0 dc 0.58" "vbr br drive_r dc 0.933" "er drive_r 0 drive 0 1" "ver er 0 dc 0.145" \
        "xreal cr br er 0 npn13G2 Nx=1" \
        "vcl cl 0 dc 0.58" "vbl bl drive_l dc 0.933" "el drive_l 0 drive 0 1" "vel el 0 dc 0.145" \
        {*}[::study::linear_lines [dict create name xlinear] {cl bl el 0} $voltages $model] \
        ".control" "set num_threads=1" "op" {echo "dc_real = $&i(vcr)"} {echo "dc_linear = $&i(vcl)"} \
        "ac lin 1 2g 2g" "let ac_real = mag(i(vcr))" "let ac_linear = mag(i(vcl))" \
        {echo "ac_real = $&ac_real"} {echo "ac_linear = $&ac_linear"} \
        "tran 1p 4n 0 1p" "meas tran mean_real avg i(vcr) from=2n to=4n" "meas tran mean_linear avg i(vcl) from=2n to=4n" \
        {echo "shift_real = $&mean_real"} {echo "shift_linear = $&mean_linear"} ".endc" ".end"
    set folder [file join $scratch compare]
    ::study::prepare $folder $deck
    set codes [::study::run_folders [list $folder] 1]
    set figures [::study::require [::study::figures [::study::log $folder]] \
        {dc_real dc_linear ac_real ac_linear shift_real shift_linear} "the comparison"]
    dict with figures {
        list [expr {abs($dc_linear / $dc_real - 1) < 1e-3}] [expr {abs($ac_linear / $ac_real - 1) < 0.01}] \
            [expr {abs($shift_real / $dc_real - 1) > 0.05}] [expr {abs($shift_linear / $dc_linear - 1) < 0.005}]
    }
} -result {1 1 1 1}

# Report the totals
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
