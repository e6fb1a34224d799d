# Large-signal model of the core

namespace eval ::gyrosize::large {
    variable pi [expr {acos(-1)}]

    # Transient of the lumped model from the supply ramp: length, the time by
    # which the start-up is judged, the cycles of a window, the output load,
    # and the noise current across the tank that the start-up bench drives
    variable run {
        stop 70e-9
        check 50e-9
        cycles 5
        load 100e-15
        noise 0.4e-6
        ramp 1e-9
        mean 10e-9
    }
    variable points 60

    # Numerical settings shared with the core's start-up bench
    variable options "option method=gear"
}

# Return the lines of the core's three cells, the tank with its lumped wiring
proc ::gyrosize::large::core_lines {design wiring} {
    concat [::gyrosize::cells::tank $design $wiring] [::gyrosize::cells::buffer $design] \
        [::gyrosize::cells::bias $design]
}

# Return the trim sources of a code, static levels that follow the supply;
# a copy's suffix names its sources and nets apart
proc ::gyrosize::large::trim_lines {code {copy ""}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "gyrosize: trim code $code is not one of 0 to 7"
    }
    set lines {}
    foreach bit {0 1 2} {
        lappend lines "etrim$bit$copy trim$bit$copy 0 vdd 0 [expr {($code >> $bit) & 1}]"
    }
    return $lines
}

# Return the instances of the core as gyro_osc wires them, with its output
# loads; a copy's suffix names its instances and nets apart
proc ::gyrosize::large::instance_lines {{copy ""}} {
    variable run
    set load [::gyrosize::devices::num [dict get $run load]]
    set lines [list \
        "xtank vdd vss tp tn vbn vbs vbq1 vdd por porb clamp gyro_tank" \
        "xbuffer vdd vss tp tn vbnb vdd porb outp outn gyro_buffer" \
        "xbias vdd vss trim0 trim1 trim2 vbn vbs vbq1 vbnb por porb clamp gyro_bias" \
        "coutp outp vss $load" "coutn outn vss $load"]
    set result {}
    foreach line $lines {
        set words [split $line]
        set renamed [list [lindex $words 0]$copy]
        foreach word [lrange $words 1 end] {
            lappend renamed [expr {$word in [list vdd vss gyro_tank gyro_buffer gyro_bias $load] ? $word : "$word$copy"}]
        }
        lappend result [join $renamed]
    }
    return $result
}

# Write the transient deck of one corner and code: the core from the supply
# ramp with its own power-on pulses, the noise current of the start-up bench
# across the tank, and each output into its load
proc ::gyrosize::large::deck {kit corner design code wiring f0} {
    variable run
    variable points
    variable options
    set n ::gyrosize::devices::num
    set step [expr {1.0 / ($points * $f0)}]
    set lines [list "* gyrosize lumped model at [dict get $corner name], code $code" \
        [::gyrosize::kit::header $kit $corner] ".option seed=1" ""]
    lappend lines {*}[core_lines $design $wiring] ""
    lappend lines "* supply ramp, trim, core, loads and noise" \
        "vsup vdd 0 pwl(0 0 [$n [dict get $run ramp]] [$n [dict get $corner vdd]])" "vgnd vss 0 0" \
        {*}[trim_lines $code] {*}[instance_lines] \
        "inoise tp tn dc 0 trrandom(2 10p 0 [$n [dict get $run noise]] 0)" \
        "" ".control" "set num_threads=1" $options \
        "tran [$n $step] [$n [dict get $run stop]] 0 [$n $step]" \
        "let vout = v(outp) - v(outn)" \
        "let vt = v(tp) - v(tn)" \
        "let idd = -i(vsup)" \
        "set wr_singlescale" "set wr_vecnames" "set numdgt = 8" \
        "wrdata core.txt vout vt idd" \
        "echo \"lumped_done = 1\"" ".endc" ".end"
    join $lines \n
}

# Measure a lumped run as the start-up bench measures the core: the least
# output swing of the last cycles by the check time and at the end, the time
# from which every output cycle holds the start-up level, the least swing
# and the frequency of the last cycles at T, and the mean supply current of
# the last stretch
proc ::gyrosize::large::measure {path} {
    variable run
    set level [dict get $::gyrosize::design::budgets startup_level]
    set count [dict get $run cycles]
    set columns [::gyrosize::waveform::read_columns $path {vout vt idd}]
    set times [dict get $columns time]
    set stop [lindex $times end]
    if {$stop < [dict get $run check]} {
        error "gyrosize: $path ends at [format %.3f [expr {1e9 * $stop}]] ns, before the check time"
    }
    set output [::gyrosize::waveform::spans $times [dict get $columns vout]]
    set early [::gyrosize::waveform::last_cycles $output [dict get $run check] $count]
    set late [::gyrosize::waveform::last_cycles $output $stop $count]
    set tank [::gyrosize::waveform::last_cycles [::gyrosize::waveform::spans $times [dict get $columns vt]] $stop $count]

    # Walk back from the last output cycle while every cycle holds the level
    set start inf
    if {[dict get $late live]} {
        for {set k [expr {[llength $output] - 1}]} {$k >= 0 && [lindex $output $k 2] >= $level} {incr k -1} {
            set start [lindex $output $k 0]
        }
    }
    set alive [expr {[dict get $tank live] && [dict get $tank vpp] >= $::gyrosize::waveform::floor}]
    set frequency [expr {$alive ? 1.0 / [dict get $tank period] : 0.0}]
    set idd [::gyrosize::waveform::mean $times [dict get $columns idd] [expr {$stop - [dict get $run mean]}] $stop]
    dict create alive $alive frequency $frequency vpp [dict get $tank vpp] \
        out_early [dict get $early vpp] out [dict get $late vpp] t150 $start idd $idd
}

# Return the lumped wiring of a table as deck lines inside the tank
# Each entry's admittance G + jwC at the table's frequency becomes a resistor
# in series with a capacitor, which gives the same admittance there and no
# conductance at DC, because the wiring's real part comes from its resistance
# in series with its capacitance and must not load the bias. An entry without
# a positive capacitance is left out.
proc ::gyrosize::large::wiring_lines {table {merged {}}} {
    set omega [expr {2.0 * acos(-1) * [dict get $table frequency]}]
    set lines {}
    set k 0
    foreach entry [dict get $table entries] {
        lassign $entry net other g c
        if {[dict exists $merged $net]} {
            set net [dict get $merged $net]
        }
        if {[dict exists $merged $other]} {
            set other [dict get $merged $other]
        }
        incr k
        if {$c <= 0} {
            continue
        }
        set to [expr {$other eq "0" ? "vss" : $other}]
        set b [expr {$omega * $c}]
        set g [expr {max($g, 0.0)}]
        set magnitude [expr {$g * $g + $b * $b}]
        set r [expr {$g / $magnitude}]
        set cs [expr {$magnitude / ($omega * $b)}]
        if {$r > 0} {
            lappend lines "rw$k $net wn$k [::gyrosize::devices::num $r]" \
                "cw$k wn$k $to [::gyrosize::devices::num $cs]"
        } else {
            lappend lines "cw$k $net $to [::gyrosize::devices::num $cs]"
        }
    }
    return $lines
}

# Run the lumped model at a list of points and return the measurement of each
# Each point is {key corner design code wiring f0}; f0 sets the largest step.
# A run that fails twice, the second time with gmin and source stepping,
# stops the tool with a line that names it.
proc ::gyrosize::large::run_points {kit points workdir workers} {
    set jobs {}
    set names [dict create]
    foreach point $points {
        lassign $point key corner design code wiring f0
        if {![string is double -strict $f0] || $f0 <= 0} {
            set f0 5e9
        }
        lappend jobs [list $key [file join $workdir {*}[split $key /]] \
            [deck $kit $corner $design $code $wiring $f0]]
        dict set names $key "the lumped model at [dict get $corner name], code $code"
    }
    set runs [::gyrosize::spice::run $kit $jobs $workers]
    set result [dict create]
    foreach job $jobs {
        lassign $job key folder
        ::gyrosize::spice::figures [dict get $runs $key] {lumped_done} [dict get $names $key]
        if {[catch {measure [file join $folder core.txt]} found]} {
            error "gyrosize: [dict get $names $key] gave no waveform to measure ($folder): [lindex [split $found \n] 0]"
        }
        dict set result $key $found
    }
    return $result
}

# Run the lumped model of one design at every corner and at some codes and
# return its figures by corner and code
proc ::gyrosize::large::predict {kit corners design codes wiring predictions workdir workers} {
    set points {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach code $codes {
            lappend points [list $name/c$code $corner $design $code $wiring \
                [dict get $predictions $name $code f0]]
        }
    }
    set measured [run_points $kit $points $workdir $workers]
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach code $codes {
            dict set result $name $code [dict get $measured $name/c$code]
        }
    }
    return $result
}

# Write the operating-point deck of the core at one corner and some codes:
# a copy of the core for each code, each with its own trim, on one DC supply
proc ::gyrosize::large::op_deck {kit corner design codes} {
    set n ::gyrosize::devices::num
    set lines [list "* gyrosize operating point of the core at [dict get $corner name]" \
        [::gyrosize::kit::header $kit $corner] ""]
    lappend lines {*}[core_lines $design {}] ""
    lappend lines "vsup vdd 0 [$n [dict get $corner vdd]]" "vgnd vss 0 0" \
        "* a copy of one Rb segment, for the base current" \
        "vrb rbc 0 0.1" "xrbc rbc 0 0 rhigh w=[dict get $design rhigh_w]u l=[dict get $design rhigh_l]u m=1 b=0"
    set figures {}
    set names {}
    foreach code $codes {
        lappend lines {*}[trim_lines $code _$code] {*}[instance_lines _$code]
        set tank "xtank_$code"
        set emitter [expr {[dict get $design re_l] > 0 ? "$tank.ea" : "tp_$code"}]
        foreach {figure vector} [list \
                vb1 v($tank.ba) vc1 v($tank.xa) ve1 v($tank.tail) dt1 v($tank.xq1a1.t) \
                vb2 v($tank.ya) ve2 v($emitter) dt2 v($tank.xq2a.t) vt v(tp_$code) vg v($tank.ga) \
                vbn v(vbn_$code) vbs v(vbs_$code) vbq1 v(vbq1_$code) \
                i_tail "abs(@n.$tank.xmt1.nsg13_lv_nmos\[ids\]) + abs(@n.$tank.xmt2.nsg13_lv_nmos\[ids\])" \
                i_sink "abs(@n.$tank.xmna.nsg13_lv_nmos\[ids\])" \
                i_load "abs(@n.$tank.xmpa.nsg13_lv_pmos\[ids\])" \
                i_replica "abs(@n.xbias_$code.xmq1.nsg13_lv_pmos\[ids\]) - abs(@n.xbias_$code.xmq3.nsg13_lv_nmos\[ids\])" \
                i_diode "abs(@n.xbias_$code.xmb1.nsg13_lv_pmos\[ids\])"] {
            lappend figures "let ${figure}_$code = $vector" "echo \"${figure}_$code = \$&${figure}_$code\""
            lappend names ${figure}_$code
        }
    }
    lappend lines "" ".control" "set num_threads=1" "op" {*}$figures \
        "let r_rb = 0.1 / -i(vrb)" {echo "r_rb = $&r_rb"} ".endc" ".end"
    lappend names r_rb
    list [join $lines \n] $names
}

# Run the core's operating point at every corner and some codes and return,
# by corner, each code's terminal voltages, temperature rises and currents
proc ::gyrosize::large::operating_points {kit corners design codes workdir workers} {
    set jobs {}
    set expected [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        lassign [op_deck $kit $corner $design $codes] deck names
        lappend jobs [list $name [file join $workdir $name] $deck]
        dict set expected $name $names
    }
    set runs [::gyrosize::spice::run $kit $jobs $workers]
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [::gyrosize::spice::figures [dict get $runs $name] [dict get $expected $name] \
            "the core's operating point at $name"]
        foreach code $codes {
            set point [dict create]
            foreach figure {vb1 vc1 ve1 dt1 vb2 ve2 dt2 vt vg vbn vbs vbq1 i_tail i_sink i_load i_replica i_diode} {
                dict set point $figure [dict get $figures ${figure}_$code]
            }
            dict set point r_rb [dict get $figures r_rb]
            dict set result $name $code $point
        }
    }
    return $result
}

# Return the pair's describing function at a differential input amplitude:
# the fundamental of its output current over the amplitude, as a share of its
# small-signal gm, for the ideal pair I = I0 tanh(v / 2 vt)
proc ::gyrosize::large::pair_share {amplitude vt} {
    if {$amplitude <= 0 || $vt <= 0} {
        error "gyrosize: the pair's describing function needs a positive amplitude and vt"
    }
    set count 720
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2.0 * acos(-1) * ($k + 0.5) / $count}]
        set sum [expr {$sum + tanh($amplitude * sin($angle) / (2.0 * $vt)) * sin($angle)}]
    }
    expr {(2.0 / $count) * $sum * 2.0 * $vt / $amplitude}
}

# Return the hand checks of a settled point: the amplitude a side that the
# follower's sink allows, I_sink / (w C_T), the pair's describing function at
# the amplitude that reaches its bases through the Rf-C1 divider, and the
# relation A M = (I_s / gm2) x with the nodal solve's own x, M and gm2
proc ::gyrosize::large::hand {data design code settled} {
    set devices [::gyrosize::design::devices_at $data $design $code]
    set current [lindex [dict get $devices currents] 1]
    set model [::gyrosize::tank::model $design $devices]
    set omega [expr {2.0 * acos(-1) * [dict get $settled frequency]}]
    set ct [::gyrosize::tank::node_capacitance $model $omega T]
    set side [expr {[dict get $settled vpp] / 4.0}]
    set hand [::gyrosize::design::hand_check $devices $design $omega]
    set x [expr {$omega * [dict get $hand c1] * [dict get $devices rf r]}]
    set base [expr {2.0 * $side / sqrt(1.0 + $x * $x)}]
    set vt [expr {1.380649e-23 * ([dict get $data temp] + 273.15) / 1.602176634e-19}]
    set point [::gyrosize::design::predict_point $data $design $code]
    set gm2 [dict get $point gm2]
    set ratio [expr {1.0 + [dict get $point margin]}]
    dict create ct $ct sink [expr {$current / ($omega * $ct)}] side $side \
        base $base pair [pair_share $base $vt] \
        x [dict get $point x] ratio $ratio follower_ratio [expr {$current / $gm2}] \
        relation [expr {$current / $gm2 * [dict get $point x] / $ratio}]
}

# Return the differential amplitude at which the pair keeps a share of its gm
proc ::gyrosize::large::pair_amplitude {share vt} {
    if {$share <= 0 || $share >= 1} {
        error "gyrosize: the pair keeps a share between 0 and 1 of its gm, not $share"
    }
    set low 0.0
    set high [expr {40.0 * $vt}]
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[pair_share $middle $vt] > $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Return the settled peak-to-peak differential amplitude at T that the pair's
# describing function gives: the pair keeps 1 / (1 + margin) of its gm, and its
# bases see the tank's swing through the Rf-C1 divider
proc ::gyrosize::large::pair_vpp {margin x temp} {
    if {$margin <= 0} {
        return 0.0
    }
    set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    expr {2.0 * sqrt(1.0 + $x * $x) * [pair_amplitude [expr {1.0 / (1.0 + $margin)}] $vt]}
}
