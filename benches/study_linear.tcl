# Linearisation study of gyro_tank

namespace eval ::study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2

    # Netlist of the bias cell, which is simulated from its schematic as
    # sign-off does until it has a layout
    variable biasNetlist [file join $root build netlist gyro_bias.spice]

    # Copies of the tank, each with one element made linear or ideal
    variable copies {
        reference {}
        pair {linear q1}
        follower_a {linear q2a}
        follower_b {linear q2b}
        followers {linear {q2a q2b}}
        bases {hold {ba bb ya yb}}
    }
    variable labels {
        reference "as drawn"
        pair "sensing pair linear"
        follower_a "follower a linear"
        follower_b "follower b linear"
        followers "both followers linear"
        bases "AC-coupled bases ideal"
    }

    # Run and measurement settings
    variable fitHz 2e9
    variable holdHenry 10e-6
    variable holdOhm 3.3e3
    variable stop 60e-9
    variable step 2e-12
    variable window 10e-9
    variable leastCycles 5
    variable floorVolt 1e-3
    variable growth 0.03
    variable cutoff 0.1
    variable headroom 0.1
}

# Load the sizing tool's runner and the bench's measurement
lappend auto_path [file join $::study::root tools]
package require gyrosize

# Read a SPICE file, with continuation lines joined
proc ::study::read_lines {path} {
    if {![file readable $path]} {
        error "study: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return the ports and body lines of the tank's subcircuit
proc ::study::subckt {lines {name gyro_tank}} {
    set body {}
    set ports {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [dict create ports $ports body $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "study: no complete .subckt $name in the netlist"
}

# Write a subcircuit back as lines
proc ::study::cell_lines {name cell} {
    list ".subckt $name [dict get $cell ports]" {*}[dict get $cell body] ".ends $name"
}

# Strip the extractor's suffix from a net name
proc ::study::net_base {net} {
    regsub {__.*$} [string tolower $net] {} base
    return $base
}

# Split an instance line into name, pins, model and parameters
proc ::study::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set model [llength $words]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set model [expr {$index - 1}]
            break
        }
    }
    if {$model == [llength $words]} {
        set model [expr {[llength $words] - 1}]
    }
    return [dict create name [lindex $words 0] pins [lrange $words 1 [expr {$model - 1}]] \
        model [lindex $words $model] parameters [lrange $words [expr {$model + 1}] end]]
}

# Find the sensing units, the followers and the AC-coupled bases
# Each follower's emitter reaches its tank node through an emitter resistor,
# from ea to tp and from eb to tn.
proc ::study::find_devices {body} {
    set units {}
    set followers [dict create]
    set index -1
    foreach line $body {
        incr index
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set device [instance $line]
        if {[string tolower [dict get $device model]] ne "npn13g2"} {
            continue
        }
        if {[llength [dict get $device pins]] != 4} {
            error "study: [dict get $device name] has [llength [dict get $device pins]] pins, not 4"
        }
        lassign [lmap net [dict get $device pins] {net_base $net}] collector base emitter
        dict set device line $index

        # Sort by the nets of the pins
        if {$collector in {xa xb}} {
            set side [string index $collector end]
            if {$base ne "b$side"} {
                error "study: sensing unit [dict get $device name] has its base on $base, not b$side"
            }
            dict set device side $side
            dict set device role q1
            lappend units $device
        } elseif {$emitter in {ea eb}} {
            set side [string index $emitter end]
            if {$collector ne "vdd" || $base ne "y$side"} {
                error "study: follower [dict get $device name] is not on vdd and y$side"
            }
            if {[dict exists $followers $side]} {
                error "study: two followers on $emitter"
            }
            dict set device side $side
            dict set device role q2$side
            dict set followers $side $device
        }
    }

    # Require both halves
    set sides [lmap unit $units {dict get $unit side}]
    foreach side {a b} {
        if {$side ni $sides} {
            error "study: no sensing unit with its collector on x$side"
        }
        if {![dict exists $followers $side]} {
            error "study: no follower with its emitter on e$side"
        }
    }
    set devices [concat $units [list [dict get $followers a] [dict get $followers b]]]

    # Name the base nets at the devices' own pins
    set bases [dict create]
    set nets [dict create]
    foreach device $devices {
        set side [dict get $device side]
        set key [expr {[dict get $device role] eq "q1" ? "b$side" : "y$side"}]
        set net [lindex [dict get $device pins] 1]
        if {[dict exists $bases $key] && [dict get $bases $key] ne $net} {
            error "study: the units of side $side have their bases on [dict get $bases $key] and $net"
        }
        dict set bases $key $net
        if {[dict get $device role] eq "q1"} {
            dict set nets x$side [lindex [dict get $device pins] 0]
            dict set nets tail [lindex [dict get $device pins] 2]
        }
    }
    return [dict create devices $devices bases $bases nets $nets]
}

# Label a device for the report
proc ::study::device_label {device} {
    set role [dict get $device role]
    if {$role eq "q1"} {
        return "Q1[dict get $device side] ([dict get $device name])"
    }
    return "Q2[dict get $device side] ([dict get $device name])"
}

# Write the sign-off header of a corner
proc ::study::header {title corner} {
    variable kit
    if {$corner ne "tt"} {
        error "study: corner $corner is not set up, only tt"
    }
    set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    set lines [list "* $title, $corner, 1.2 V, 27 C"]
    foreach {library section} {
        cornerMOSlv mos_tt  cornerMOShv mos_tt  cornerRES res_typ
        cornerCAP cap_typ   cornerHBT hbt_typ   cornerDIO dio_tt
    } {
        lappend lines ".lib [file join $models $library.lib] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1" ".temp 27" ".param vdd=1.2"
    return $lines
}

# Inline the project's own includes
proc ::study::expand {lines} {
    variable root
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> path]} {
            lappend out "* from $path"
            lappend out {*}[expand [read_lines [file join $root $path]]]
        } else {
            lappend out [string map [list {$ROOT} $root] $line]
        }
    }
    return $out
}

# Take the bench's elements, without its title, control block and end
proc ::study::bench_lines {path} {
    set lines [lrange [read_lines $path] 1 end]
    set out {}
    set control 0
    set tank ""
    foreach line $lines {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        } elseif {!$control && $first ne ".end"} {
            lappend out $line
            if {[regexp -nocase {^x\S*\s.*\mgyro_tank\s*$} $line]} {
                set tank $line
            }
        }
    }
    if {$tank eq ""} {
        error "study: no gyro_tank instance in $path"
    }
    return [dict create lines [expand $out] tank $tank]
}

# Map a net of the tank to its name in the bench
proc ::study::bench_net {net ports tank} {
    set position [lsearch -exact [string tolower $ports] [string tolower $net]]
    set words [regexp -all -inline {\S+} $tank]
    if {$position >= 0} {
        return [lindex $words [expr {$position + 1}]]
    }
    return "[string tolower [lindex $words 0]].$net"
}

# Read "name = value" lines of a run log
proc ::study::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (.*)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || abs(double($value)) > 1e300} {
            error "study: unparsed figure line '$line'"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Return figures that must all be present
proc ::study::require {figures names what} {
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "study: $what printed no [join $missing {, }]"
    }
    return $figures
}

# Write a deck into its own folder beside the kit's init file
proc ::study::prepare {folder deck {cells ""}} {
    variable kit
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel
    if {$cells ne ""} {
        set channel [open [file join $folder cells.spice] w]
        puts $channel [join $cells \n]
        close $channel
    }
}

# Run prepared folders through the sizing tool's runner, at most jobs at a
# time, and return folder -> exit code
# Each run works in the folder's own ngspice subfolder, which the runner
# empties first, so the deck reaches the copied cells by their full path.
proc ::study::run_folders {folders jobs} {
    set runs {}
    foreach folder $folders {
        set channel [open [file join $folder run.sp]]
        set deck [string map [list ".include cells.spice" ".include [file join [file normalize $folder] cells.spice]"] \
            [read $channel]]
        close $channel
        lappend runs [list $folder [outputs $folder] $deck]
        puts "study: queued [file tail [file dirname $folder]]/[file tail $folder]"
    }
    set done [::gyrosize::spice::run $::study::kit $runs $jobs]
    set codes [dict create]
    foreach folder $folders {
        set code [dict get $done $folder code]
        puts "study: finished [file tail [file dirname $folder]]/[file tail $folder], exit $code"
        dict set codes $folder $code
    }
    return $codes
}

# Return the folder in which a prepared folder's run writes its output
proc ::study::outputs {folder} {
    file join $folder ngspice
}

# Read a run's output and messages
proc ::study::log {folder} {
    set text ""
    foreach name {run.log stderr.log} {
        set path [file join [outputs $folder] $name]
        if {[file readable $path]} {
            set channel [open $path]
            append text [read $channel]
            close $channel
        }
    }
    return $text
}

# Tell whether a log reports a failed analysis
proc ::study::failure {log} {
    foreach line [split $log \n] {
        if {[regexp {Timestep too small|Transient op failed|simulation\(s\) aborted|could not be simulated|doAnalyses: } $line]
                || [regexp {^\s*Error\M} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Compose the operating-point deck of the tank as drawn
proc ::study::op_deck {title bench nodes corner} {
    set deck [header $title $corner]
    lappend deck ".include cells.spice" {*}[dict get $bench lines]
    lappend deck ".control" "set num_threads=1" "op"
    foreach {key node} $nodes {
        lappend deck "echo \"$key = \$&v($node)\""
    }
    lappend deck ".endc" ".end"
    return $deck
}

# Compose the deck that fits one device's small-signal equivalent
proc ::study::fit_deck {device voltages corner} {
    variable fitHz
    set deck [header "fit of [dict get $device name], npn13G2 alone at its operating point" $corner]
    foreach pin {c b e s} voltage $voltages {
        lappend deck "v$pin $pin 0 dc $voltage ac 0"
    }
    lappend deck "xdevice c b e s [dict get $device model] [dict get $device parameters]"
    lappend deck ".control" "set num_threads=1" "op"
    lappend deck {echo "ic = $&i(vc)"} {echo "ib = $&i(vb)"}
    foreach {driven row} {b 1 c 2} {
        set other [expr {$driven eq "b" ? "c" : "b"}]
        lappend deck "alter v$driven acmag=1" "alter v$other acmag=0" "ac lin 1 $fitHz $fitHz"
        lappend deck "let w = 2*pi*frequency"
        lappend deck "let g1 = real(-i(vb))" "let c1 = imag(-i(vb))/w"
        lappend deck "let g2 = real(-i(vc))" "let c2 = imag(-i(vc))/w"
        lappend deck "echo \"g1$row = \$&g1\"" "echo \"c1$row = \$&c1\""
        lappend deck "echo \"g2$row = \$&g2\"" "echo \"c2$row = \$&c2\""
    }
    lappend deck ".endc" ".end"
    return $deck
}

# Turn the fitted admittances into a hybrid-pi
# With the emitter common and the substrate held, Y11 = gpi + gmu + jw(Cbe + Cbc),
# Y12 = -gmu - jwCbc, Y21 = gm - gmu - jwCbc and Y22 = go + gmu + jw(Cbc + Ccs).
proc ::study::hybrid_pi {figures} {
    require $figures {ic ib g11 c11 g12 c12 g21 c21 g22 c22} "the fit"
    dict with figures {
        set gmu [expr {-$g12}]
        set cbc [expr {-$c12}]
        return [dict create ic [expr {-$ic}] ib [expr {-$ib}] \
            gm [expr {$g21 + $gmu}] gpi [expr {$g11 - $gmu}] go [expr {$g22 - $gmu}] gmu $gmu \
            cbe [expr {$c11 - $cbc}] cbc $cbc ccs [expr {$c22 - $cbc}]]
    }
}

# Write a device's small-signal equivalent at its operating point
# The linear branches act on the deviation from the operating point, so the
# fixed sources alone carry the DC currents.
proc ::study::linear_lines {device pins voltages model} {
    lassign $pins c b e s
    lassign $voltages vc vb ve
    set name [string tolower [dict get $device name]]
    set vbe [format %.6g [expr {$vb - $ve}]]
    set vce [format %.6g [expr {$vc - $ve}]]
    set vbc [format %.6g [expr {$vb - $vc}]]
    set printed [dict map {key value} $model {format %.6g $value}]
    return [list \
        "* $name as its small-signal equivalent at the operating point" \
        "istudy_c_$name $c $e dc [dict get $printed ic]" \
        "istudy_b_$name $b $e dc [dict get $printed ib]" \
        "bstudy_gm_$name $c $e i = [dict get $printed gm]*(v($b,$e) - $vbe)" \
        "bstudy_go_$name $c $e i = [dict get $printed go]*(v($c,$e) - $vce)" \
        "bstudy_pi_$name $b $e i = [dict get $printed gpi]*(v($b,$e) - $vbe)" \
        "bstudy_mu_$name $b $c i = [dict get $printed gmu]*(v($b,$c) - $vbc)" \
        "cstudy_be_$name $b $e [dict get $printed cbe]" \
        "cstudy_bc_$name $b $c [dict get $printed cbc]" \
        "cstudy_cs_$name $c $s [dict get $printed ccs]"]
}

# Write one copy of the subcircuit
# Every copy carries a zero-volt probe in each transistor's collector, so the
# copies differ only in the element under study.
proc ::study::copy_cells {tank found copy operating models} {
    variable holdHenry
    variable holdOhm
    lassign $copy kind what
    set body [dict get $tank body]
    set replaced [dict create]
    foreach device [dict get $found devices] {
        set name [string tolower [dict get $device name]]
        lassign [dict get $device pins] c b e s
        set probe "study_c_$name"
        set lines [list "vstudy_c_$name $c $probe 0"]
        if {$kind eq "linear" && [dict get $device role] in $what} {
            lappend lines {*}[linear_lines $device [list $probe $b $e $s] \
                [dict get $operating $name] [dict get $models $name]]
        } else {
            set words [regexp -all -inline {\S+} [lindex $body [dict get $device line]]]
            lappend lines [join [lreplace $words 1 1 $probe]]
        }
        dict set replaced [dict get $device line] $lines
    }

    # Rebuild the body, then add the holds
    set out [list ".subckt gyro_tank [dict get $tank ports]"]
    set index -1
    foreach line $body {
        incr index
        if {[dict exists $replaced $index]} {
            lappend out {*}[dict get $replaced $index]
        } else {
            lappend out $line
        }
    }
    # Damp each hold with a series resistor near its characteristic impedance.
    # Undamped, the inductor rang with the base node near 50 MHz and the copy
    # squegged, its bursts collapsing and restarting.
    if {$kind eq "hold"} {
        foreach key $what {
            set net [dict get $found bases $key]
            set volt [format %.6g [dict get $operating base_$key]]
            lappend out "* hold $key at its operating point"
            lappend out "vstudy_hold_$key study_hold_$key 0 dc $volt"
            lappend out "rstudy_hold_$key study_hold_$key study_damp_$key [format %g $holdOhm]"
            lappend out "lstudy_hold_$key study_damp_$key $net [format %g $holdHenry]"
        }
    }
    lappend out ".ends gyro_tank"
    return $out
}

# Compose the free-running deck of one copy
proc ::study::run_deck {title bench found corner shunt} {
    variable stop
    variable step
    set deck [header $title $corner]
    if {$shunt} {
        lappend deck ".option rshunt=1e9"
    }
    lappend deck ".include cells.spice" {*}[dict get $bench lines]
    lappend deck "* differential test current, no DC" "itestp 0 tp dc 0 ac 1" "itestn tn 0 dc 0 ac 1"
    lappend deck ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"

    # Gear integration, as in the bench
    lappend deck "option method=gear"

    # Small-signal resonance of the copy, as in tank_ac
    lappend deck "ac dec 200 500meg 20g" "let ydiff = 1/(v(tp) - v(tn))" \
        "let gdiff = real(ydiff)" "let bdiff = imag(ydiff)" \
        "meas ac fres when bdiff=0 rise=1" "meas ac gres find gdiff at=fres" \
        "let fres_ghz = fres/1e9" "let gres_ms = gres*1e3" \
        {echo "fres_ghz = $&fres_ghz"} {echo "gres_ms = $&gres_ms"}

    # Free-running transient from the bench's kick
    lappend deck "tran [format %g $step] [format %g $stop] 0 [format %g $step]"
    set vectors {"v(tp)-v(tn)"}
    foreach {key net} [dict get $found bases] {
        lappend vectors "v([bench_net $net {} [dict get $bench tank]])"
    }
    foreach device [dict get $found devices] {
        set name [string tolower [dict get $device name]]
        lappend vectors "i(v.xdut.vstudy_c_$name)"
    }
    foreach {key net} [dict get $found nets] {
        lappend vectors "v([bench_net $net {} [dict get $bench tank]])"
    }
    lappend vectors "v(tp)" "v(tn)"
    lappend deck "wrdata wave.txt [join $vectors]" {echo "tran_done = 1"}
    lappend deck ".endc" ".end"
    return $deck
}

# Read a wrdata file with one time column and a header line
proc ::study::read_wave {path} {
    if {![file readable $path]} {
        error "study: no waveform file $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        error "study: $path has no header line of time and vectors"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $channel
            error "study: $path line $row has [llength $values] values, not [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "study: $path line $row has '$value'"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        error "study: $path holds no waveform"
    }
    set wave [dict create]
    foreach name $names column $columns {
        dict set wave $name $column
    }
    return $wave
}

# Split a waveform into full cycles between rising zero crossings
proc ::study::cycles {times values} {
    set crossings {}
    set previous [lindex $values 0]
    set last [lindex $times 0]
    set index 0
    foreach time $times value $values {
        if {$index > 0 && $previous < 0 && $value >= 0} {
            lappend crossings [list [expr {$last + ($time - $last) * (-$previous) / ($value - $previous)}] $index]
        }
        set previous $value
        set last $time
        incr index
    }
    set out {}
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        lassign $start startTime first
        lassign $end endTime after
        set span [lrange $values $first [expr {$after - 1}]]
        set high [tcl::mathfunc::max 0.0 {*}$span]
        set low [tcl::mathfunc::min 0.0 {*}$span]
        lappend out [list $startTime $endTime [expr {$high - $low}] $first $after]
    }
    return $out
}

# Judge the final window: amplitude, frequency and status
proc ::study::settle {cycles stop} {
    variable window
    variable leastCycles
    variable floorVolt
    variable growth

    # Take the cycles of the final window, widened to the least count
    set final {}
    foreach cycle $cycles {
        if {[lindex $cycle 0] >= $stop - $window} {
            lappend final $cycle
        }
    }
    if {[llength $final] < $leastCycles} {
        set final [lrange $cycles end-[expr {$leastCycles - 1}] end]
    }
    # Refuse cycles that stopped well before the end of the run
    set amplitudes [lmap cycle $final {lindex $cycle 2}]
    set ended 1
    if {[llength $final]} {
        set period [expr {([lindex $final end 1] - [lindex $final 0 0]) / [llength $final]}]
        set ended [expr {$stop - [lindex $final end 1] > 2 * $period}]
    }
    if {[llength $final] < $leastCycles || $ended || [tcl::mathfunc::min {*}$amplitudes] < $floorVolt} {
        return [dict create status dead amplitude 0.0 frequency 0.0 count [llength $final] first 0 after 0]
    }

    # Compare the last cycle with the first
    set first [lindex $amplitudes 0]
    set last [lindex $amplitudes end]
    set status settled
    set amplitude [tcl::mathfunc::min {*}$amplitudes]
    if {$last > (1 + $growth) * $first} {
        set status growing
        set amplitude $last
    } elseif {$last < (1 - $growth) * $first} {
        set status dying
    }
    set span [expr {[lindex $final end 1] - [lindex $final 0 0]}]
    return [dict create status $status amplitude $amplitude \
        frequency [expr {[llength $final] / $span}] count [llength $final] \
        first [lindex $final 0 3] after [lindex $final end 4]]
}

# Measure the final window as the bench does
proc ::study::bench_measure {times values} {
    variable stop
    variable window
    set first 0
    foreach time $times {
        if {$time >= $stop - $window} {
            break
        }
        incr first
    }
    set result [::gyrosize::waveform::measure [lrange $times $first end] [lrange $values $first end]]
    require $result {vpp frequency alive} "the bench's measurement"
    return $result
}

# Return the time-weighted mean of a waveform from a given time on
proc ::study::offset {times values from} {
    set area 0.0
    set span 0.0
    set lastTime ""
    foreach time $times value $values {
        if {$time >= $from && $lastTime ne ""} {
            set area [expr {$area + ($time - $lastTime) * ($value + $lastValue) / 2}]
            set span [expr {$span + $time - $lastTime}]
        }
        set lastTime $time
        set lastValue $value
    }
    if {$span <= 0} {
        error "study: the waveform ends before [format %g $from] s"
    }
    return [expr {$area / $span}]
}

# Average a column over a range of samples
proc ::study::mean {values first after} {
    set span [lrange $values $first [expr {$after - 1}]]
    return [expr {[tcl::mathop::+ {*}$span] / [llength $span]}]
}

# Name the devices past their range in the final window
# A linear device has no range, so only the devices left as drawn can limit.
proc ::study::limits {wave found bench settled linear} {
    variable cutoff
    variable headroom
    set first [dict get $settled first]
    set last [expr {[dict get $settled after] - 1}]
    set out {}
    set worst ""
    set least 1e9
    foreach device [dict get $found devices] {
        if {[dict get $device role] in $linear} {
            continue
        }
        set name [string tolower [dict get $device name]]
        set column [dict get $wave "i(v.xdut.vstudy_c_$name)"]
        set low [tcl::mathfunc::min {*}[lrange $column $first $last]]
        set share [expr {$low / [lindex $column 0]}]
        if {$share < $least} {
            set least $share
            set worst [device_label $device]
        }
    }
    if {$least < $cutoff} {
        lappend out [format "%s cut off (%.0f%% of its current)" $worst [expr {100 * $least}]]
    }

    # Sinks hang on the tank nodes, the tail on the pair's emitters
    set tail [bench_net [dict get $found nets tail] {} [dict get $bench tank]]
    foreach node [list tp tn $tail] device {"sink on tp" "sink on tn" "tail"} {
        set low [tcl::mathfunc::min {*}[lrange [dict get $wave "v($node)"] $first $last]]
        if {$low < $headroom} {
            lappend out [format "%s at %.0f mV" $device [expr {1e3 * $low}]]
        }
    }

    # Loads hang from vdd on X
    foreach side {a b} {
        set node [bench_net [dict get $found nets x$side] {} [dict get $bench tank]]
        set high [tcl::mathfunc::max {*}[lrange [dict get $wave "v($node)"] $first $last]]
        if {1.2 - $high < $headroom} {
            lappend out [format "load on x%s at %.0f mV" $side [expr {1e3 * (1.2 - $high)}]]
        }
    }
    if {![llength $out]} {
        return [list [format "none (least current %.0f%%, %s)" [expr {100 * $least}] $worst]]
    }
    return $out
}

# Measure one finished copy
proc ::study::measure {folder found bench operating linear code} {
    variable stop
    variable window
    set log [log $folder]
    set problem [failure $log]
    if {$code != 0 && $problem eq ""} {
        set problem "ngspice exit $code"
    }
    if {$problem ne ""} {
        return [dict create failed $problem]
    }
    set figures [figures $log]
    require $figures tran_done "the run in $folder"
    set wave [read_wave [file join [outputs $folder] wave.txt]]
    set times [dict get $wave time]

    # Count cycles about the final window's own mean, because a copy with one
    # follower linear holds its halves at different DC levels
    set offset [offset $times [dict get $wave "v(tp)-v(tn)"] [expr {$stop - $window}]]
    set values [lmap value [dict get $wave "v(tp)-v(tn)"] {expr {$value - $offset}}]
    set settled [settle [cycles $times $values] $stop]
    dict set settled offset $offset

    # Take a settled or dying copy's figures from the bench's measurement
    set benchFigures [bench_measure $times $values]
    if {[dict get $settled status] in {settled dying}} {
        if {![dict get $benchFigures alive]} {
            dict set settled status dead
        }
        dict set settled amplitude [dict get $benchFigures vpp]
        dict set settled frequency [dict get $benchFigures frequency]
        dict set settled measured bench
    }
    set result [dict merge $settled [dict create failed "" \
        fres [expr {[dict exists $figures fres_ghz] ? [dict get $figures fres_ghz] : ""}] \
        gres [expr {[dict exists $figures gres_ms] ? [dict get $figures gres_ms] : ""}]]]
    if {[dict get $settled status] eq "dead"} {
        return $result
    }

    # Shift of the bases over the final window
    set first [dict get $settled first]
    set after [dict get $settled after]
    foreach {key net} [dict get $found bases] {
        set column [dict get $wave "v([bench_net $net {} [dict get $bench tank]])"]
        dict set result shift_$key [expr {[mean $column $first $after] - [dict get $operating base_$key]}]
    }
    dict set result limit [limits $wave $found $bench $settled $linear]
    return $result
}

# Format a table row
proc ::study::row {label result} {
    if {[dict get $result failed] ne ""} {
        return "| $label | failed | | | | | | [dict get $result failed] |"
    }
    set fres [dict get $result fres]
    set gres [dict get $result gres]
    set fresText none
    set gresText ""
    set drop ""
    if {$fres ne ""} {
        set fresText [format %.2f $fres]
    }
    if {$gres ne ""} {
        set gresText [format %.2f $gres]
    }
    if {[dict get $result status] eq "dead"} {
        return "| $label | 0 | | $fresText | $gresText | | | dead |"
    }
    set frequency [expr {[dict get $result frequency] / 1e9}]
    if {$fres ne ""} {
        set drop [format %.0f [expr {100 * (1 - $frequency / $fres)}]]
    }
    set shiftB [expr {500 * ([dict get $result shift_ba] + [dict get $result shift_bb])}]
    set shiftY [expr {500 * ([dict get $result shift_ya] + [dict get $result shift_yb])}]
    set status [dict get $result status]
    if {$status eq "growing"} {
        set status "still growing at the end of the run"
    }
    if {abs([dict get $result offset]) > 0.01} {
        append status [format ", offset %+.0f mV" [expr {1e3 * [dict get $result offset]}]]
    }
    if {[dict exists $result shunt]} {
        append status ", run with rshunt"
    }
    return [format "| %s | %.0f | %.3f | %s | %s | %s | %+.0f / %+.0f | %s; %s |" $label \
        [expr {1e3 * [dict get $result amplitude]}] $frequency $fresText $gresText $drop \
        $shiftB $shiftY $status [join [dict get $result limit] ", "]]
}

# Run the study on one netlist
proc ::study::main {arguments} {
    variable root
    variable biasNetlist
    variable copies
    variable labels
    variable kit
    variable stop

    # Read the arguments
    set jobs 2
    set corner tt
    set stopNs 60
    set remeasure 0
    set only [dict keys $copies]
    set positional {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --jobs { set arguments [lassign $arguments jobs] }
            --corner { set arguments [lassign $arguments corner] }
            --stop { set arguments [lassign $arguments stopNs] }
            --only { set arguments [lassign $arguments only]; set only [split $only ,] }
            --remeasure { set remeasure 1 }
            default { lappend positional $word }
        }
    }
    lassign $positional which netlist
    if {$which eq ""} {
        set which extracted
    }
    if {$which ni {extracted schematic} || [llength $positional] > 2
            || ![string is integer -strict $jobs] || $jobs < 1
            || ![string is integer -strict $stopNs] || $stopNs < 20
            || ![llength $only] || [llength [lmap copy $only {expr {[dict exists $copies $copy] ? [continue] : $copy}}]]} {
        error "usage: tclsh benches/study_linear.tcl ?extracted|schematic? ?NETLIST? ?--jobs N? ?--stop NS? ?--only COPY,COPY? ?--remeasure?\ncopies: [join [dict keys $copies] {, }]"
    }
    set chosen [dict filter $copies script {copy change} {expr {$copy in $only}}]
    set stop [expr {$stopNs * 1e-9}]
    if {$netlist eq ""} {
        set netlist [file join $root build [expr {$which eq "extracted" ? "extracted" : "netlist"}] gyro_tank.spice]
    }
    set netlist [file normalize $netlist]
    if {![file readable $netlist]} {
        error "study: no netlist $netlist; build it with `make netlist layout && signoff extract signoff/gyro_osc.toml gyro_tank`"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) $kit
    set measuredBy "the study's own cycles"
    set base [file join $root build study_linear $which]
    if {$stopNs != 60} {
        set base [file join $root build study_linear ${which}_${stopNs}ns]
    }
    puts "study: $which netlist $netlist, $corner, $stopNs ns, $jobs runs at a time"

    # Read the bias cell
    if {![file readable $biasNetlist]} {
        error "study: no netlist $biasNetlist; build it with `make netlist`"
    }
    set biasLines [cell_lines gyro_bias [subckt [read_lines $biasNetlist] gyro_bias]]

    # Find the devices and the bench
    set tank [subckt [read_lines $netlist]]
    set found [find_devices [dict get $tank body]]
    set bench [bench_lines [file join $root benches tank_tran.sp]]
    set bench [dict set bench lines [linsert [dict get $bench lines] 0 ".param code = 4" ".param bias_code = 4"]]
    foreach device [dict get $found devices] {
        puts "study: [device_label $device] on [join [dict get $device pins]]"
    }

    # Read the operating point of the tank as drawn
    set nodes {}
    foreach device [dict get $found devices] {
        set name [string tolower [dict get $device name]]
        foreach pin {c b e s} net [dict get $device pins] {
            lappend nodes ${name}_$pin [bench_net $net [dict get $tank ports] [dict get $bench tank]]
        }
    }
    foreach {key net} [dict get $found bases] {
        lappend nodes base_$key [bench_net $net [dict get $tank ports] [dict get $bench tank]]
    }
    set folder [file join $base op]
    prepare $folder [op_deck "study_linear: operating point of the tank as drawn" $bench $nodes $corner] \
        [concat [cell_lines gyro_tank $tank] $biasLines]
    set codes [run_folders [list $folder] 1]
    set log [log $folder]
    if {[dict get $codes $folder] != 0 || [failure $log] ne ""} {
        error "study: the operating point failed, see [outputs $folder]/run.log"
    }
    set operating [require [figures $log] [dict keys $nodes] "the operating point"]

    # Measure the runs already made, or fit and run afresh
    if {$remeasure} {
        set codes [dict create]
        set again {}
        foreach {copy change} $chosen {
            set folder [file join $base $copy]
            dict set codes $folder 0
            if {[file readable [file join $folder run.sp]]
                    && [lsearch [read_lines [file join $folder run.sp]] ".option rshunt=1e9"] >= 0} {
                lappend again $folder
            }
        }
    } else {
        lassign [fit_and_run $base $found $tank $biasLines $bench $operating $chosen $which $corner $jobs] codes again
    }

    # Measure and print the table
    set rows {}
    foreach {copy change} $chosen {
        set folder [file join $base $copy]
        set linear [expr {[lindex $change 0] eq "linear" ? [lindex $change 1] : {}}]
        if {[catch {measure $folder $found $bench $operating $linear [dict get $codes $folder]} result]} {
            set result [dict create failed $result]
        }
        if {$folder in $again} {
            dict set result shunt 1
        }
        if {[dict exists $result measured]} {
            set measuredBy "the bench's measurement (tools/gyrosize/waveform.tcl)"
        }
        lappend rows [row [dict get $labels $copy] $result]
        dict set results $copy $result
    }
    set table [list "| Copy | Amplitude (mV pp) | Frequency (GHz) | fres (GHz) | gres (mS) | Drop (%) | Shift of B / Y (mV) | Status and limit |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows]
    puts "study: $which netlist, $corner, trim code 4, $stopNs ns, amplitude and frequency by $measuredBy"
    puts [join $table \n]
    set channel [open [file join $base table.md] w]
    puts $channel [join $table \n]
    close $channel

    # Fail when a copy failed, after the table is out
    set failed [lmap {copy result} $results {
        expr {[dict get $result failed] ne "" ? $copy : [continue]}
    }]
    if {[llength $failed]} {
        puts "study: failed copies: $failed"
        return 1
    }
    return 0
}

# Fit the equivalents, run every copy and return the exit codes and the reruns
proc ::study::fit_and_run {base found tank biasLines bench operating chosen which corner jobs} {
    variable labels

    # Fit each transistor's small-signal equivalent alone at its operating point
    set folders {}
    foreach device [dict get $found devices] {
        set name [string tolower [dict get $device name]]
        set voltages [lmap pin {c b e s} {dict get $operating ${name}_$pin}]
        dict set operating $name $voltages
        set folder [file join $base fit $name]
        prepare $folder [fit_deck $device $voltages $corner]
        lappend folders $folder
    }
    set codes [run_folders $folders $jobs]
    set models [dict create]
    foreach device [dict get $found devices] {
        set name [string tolower [dict get $device name]]
        set folder [file join $base fit $name]
        set log [log $folder]
        if {[dict get $codes $folder] != 0 || [failure $log] ne ""} {
            error "study: the fit of $name failed, see [outputs $folder]/run.log"
        }
        set model [hybrid_pi [figures $log]]
        dict set models $name $model
        puts [format "study: %s Ic %.1f uA, gm %.2f mS, r_pi %.1f kOhm, go %.2f uS, Cbe %.2f fF, Cbc %.2f fF, Ccs %.2f fF" \
            [device_label $device] [expr {1e6 * [dict get $model ic]}] [expr {1e3 * [dict get $model gm]}] \
            [expr {1e-3 / [dict get $model gpi]}] [expr {1e6 * [dict get $model go]}] \
            [expr {1e15 * [dict get $model cbe]}] [expr {1e15 * [dict get $model cbc]}] \
            [expr {1e15 * [dict get $model ccs]}]]
    }

    # Run every copy free-running
    set folders {}
    foreach {copy change} $chosen {
        set folder [file join $base $copy]
        prepare $folder [run_deck "study_linear: [dict get $labels $copy] on the $which netlist" $bench $found $corner 0] \
            [concat [copy_cells $tank $found $change $operating $models] $biasLines]
        lappend folders $folder
    }
    set codes [run_folders $folders $jobs]

    # Run again with rshunt where the time step collapsed
    set again {}
    foreach {copy change} $chosen {
        set folder [file join $base $copy]
        if {[string match "*Timestep too small*" [log $folder]]} {
            set cells [read_lines [file join $folder cells.spice]]
            prepare $folder [run_deck "study_linear: [dict get $labels $copy] on the $which netlist, rshunt" $bench $found $corner 1] $cells
            lappend again $folder
        }
    }
    if {[llength $again]} {
        set codes [dict merge $codes [run_folders $again $jobs]]
    }
    return [list $codes $again]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::study::main $::argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
