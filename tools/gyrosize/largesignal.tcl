# Large-signal model of the tank

namespace eval ::gyrosize::large {
    variable pi [expr {acos(-1)}]

    # Transient of the lumped model: length, final window, points a cycle of
    # the small-signal f0 and the differential kick that starts it
    variable run {
        stop 30e-9
        window 8e-9
        kick 50e-6
    }
    variable points 60

    # Numerical settings shared with the tank's free-running bench
    variable options "option method=gear rshunt=1e9"
}

# Return the deck lines of an rhigh chain from node a to node b
proc ::gyrosize::large::chain {prefix a b count design} {
    set lines {}
    set from $a
    for {set i 1} {$i <= $count} {incr i} {
        set to [expr {$i == $count ? $b : "${prefix}$i"}]
        lappend lines [format "x%s%d %s %s vss rhigh w=%su l=%su m=1 b=0" $prefix $i $from $to \
            [dict get $design rhigh_w] [dict get $design rhigh_l]]
        set from $to
    }
    return $lines
}

# Return the tank as the schematic draws it, with the sizes of a design
proc ::gyrosize::large::tank_lines {design} {
    set n ::gyrosize::devices::num
    if {[dict get $design c3_side] > 0} {
        error "gyrosize: the lumped model has no capacitor on X, which the schematic does not draw"
    }
    set lines [list ".subckt gyro_tank vdd vss tp tn vbn vbq1 vbq2 por porb clamp"]
    foreach half {a b} t {tp tn} {
        set x x$half
        set b b$half
        set m m$half
        set y y$half
        set g g$half
        for {set k 1} {$k <= [dict get $design q1_units]} {incr k} {
            lappend lines "xq1$half$k $x $b tail vss npn13G2 Nx=[dict get $design q_nx]"
        }
        lappend lines "xq2$half vdd $y $t vss npn13G2 Nx=[dict get $design q_nx]" \
            "xrf$half $t $m vss rppd w=[$n [dict get $design rf_w]]u l=[$n [dict get $design rf_l]]u m=1 b=0"
        foreach {name from to side} [list cc $m $b cc_side c1 $b tail c1_side cx $x $y cx_side] {
            set value [$n [dict get $design $side]]
            lappend lines "x$name$half $from $to cap_cmim w=${value}u l=${value}u m=1"
        }
        lappend lines {*}[chain rb$half vbq1 $b [dict get $design rb_segments] $design]
        lappend lines {*}[chain ry$half vbq2 $y [dict get $design ry_segments] $design]
        lappend lines {*}[chain rs$half $x $g [dict get $design rs_segments] $design]
        lappend lines {*}[chain rd$half $g vss [dict get $design rd_segments] $design]
        lappend lines \
            "xmp$half $x $g vdd vdd sg13_lv_pmos w=[$n [dict get $design load_w]]u l=[$n [dict get $design load_l]]u ng=[dict get $design load_ng] m=1" \
            "xmn$half $t vbn vss vss sg13_lv_nmos w=[$n [dict get $design sink_w]]u l=[$n [dict get $design sink_l]]u ng=[dict get $design sink_ng] m=1"

        # Precharge and clamp switches, off in operation
        foreach {name drain gate source body model width length} [list \
                sb $b porb vbq1 vdd sg13_lv_pmos pre_b_w pre_b_l \
                sy $y porb vbq2 vdd sg13_lv_pmos pre_y_w pre_y_l \
                sg $g por $x vss sg13_lv_nmos pre_g_w pre_g_l \
                sc $g clamp vss vss sg13_lv_nmos pre_c_w pre_g_l] {
            lappend lines "x$name$half $drain $gate $source $body $model w=[$n [dict get $design $width]]u l=[$n [dict get $design $length]]u ng=1 m=1"
        }
    }
    if {[dict get $design ct_side] > 0} {
        set side [$n [dict get $design ct_side]]
        lappend lines "xcta tp tn cap_cmim w=${side}u l=${side}u m=1" \
            "xctb tn tp cap_cmim w=${side}u l=${side}u m=1"
    }
    foreach k {1 2} {
        lappend lines "xmt$k tail vbn vss vss sg13_lv_nmos w=[$n [dict get $design sink_w]]u l=[$n [dict get $design sink_l]]u ng=[dict get $design sink_ng] m=1"
    }
    return $lines
}

# Return the lumped wiring of a table as deck lines inside the tank
# Each entry's admittance G + jwC at the table's frequency becomes a resistor
# in series with a capacitor, which gives the same admittance there and no
# conductance at DC, because the wiring's real part comes from its resistance
# in series with its capacitance and must not load the bias. An entry without
# a positive capacitance is left out.
proc ::gyrosize::large::wiring_lines {table} {
    set omega [expr {2.0 * acos(-1) * [dict get $table frequency]}]
    set lines {}
    set k 0
    foreach entry [dict get $table entries] {
        lassign $entry net other g c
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

# Write the deck of one corner and code
# The replica bias is the bench's: ideal amplifiers set vbn, vbq1 and vbq2 so
# that the tail sits at v_tail and each tank node at v_tank. Each amplifier
# drives its bias through a filter of 1 ms, which holds the bias through the
# transient; without it the servo of vbq2, a gain of 1000 around the replica's
# rhigh chain, broke into oscillation between the rails.
proc ::gyrosize::large::deck {kit corner design code wiring f0} {
    variable run
    variable points
    variable options
    set n ::gyrosize::devices::num
    set side [lindex [dict get $design side_currents] $code]
    set step [expr {1.0 / ($points * $f0)}]
    set stop [dict get $run stop]
    set start [expr {$stop - [dict get $run window]}]
    set sink "w=[$n [dict get $design sink_w]]u l=[$n [dict get $design sink_l]]u ng=[dict get $design sink_ng] m=1"
    set rhigh "w=[dict get $design rhigh_w]u l=[dict get $design rhigh_l]u m=1 b=0"
    set lines [list "* gyrosize large-signal model at [dict get $corner name], code $code" \
        [::gyrosize::kit::header $kit $corner] ""]
    lappend lines {*}[tank_lines $design]
    if {$wiring ne {}} {
        lappend lines "* extracted wiring" {*}[wiring_lines $wiring]
    }
    lappend lines ".ends" ""
    set replica [list "* replica bias"]
    lappend replica "irefn vdd dtail [$n $side]" \
        "xmbias dtail vbn 0 0 sg13_lv_nmos $sink" \
        "evbn vbnx 0 vol='min(max(0.5 + 100*(v(dtail) - [$n [dict get $design v_tail]]), 0), 1.2)'"
    lappend replica {*}[chain rbrep vbq1 brep [dict get $design rb_segments] $design]
    lappend replica "xq1rep vdd brep erep1 0 npn13G2 Nx=[dict get $design q_nx]" \
        "irep1 erep1 0 [$n [expr {$side / [dict get $design q1_units]}]]" \
        "eq1 vbq1x 0 vol='min(max(1.2 + 1000*([$n [dict get $design v_tail]] - v(erep1)), 0), 1.2)'"
    lappend replica {*}[chain ryrep vbq2 yrep [dict get $design ry_segments] $design]
    lappend replica "xq2rep vdd yrep erep2 0 npn13G2 Nx=[dict get $design q_nx]" \
        "irep2 erep2 0 [$n $side]" \
        "eq2 vbq2x 0 vol='min(max(1.2 + 1000*([$n [dict get $design v_tank]] - v(erep2)), 0), 1.2)'"
    foreach node {vbn vbq1 vbq2} {
        lappend replica "r$node ${node}x $node 1k" "c$node $node 0 1u"
    }
    foreach line $replica {
        lappend lines [string map {" vss rhigh" " 0 rhigh"} $line]
    }
    set kick [$n [dict get $run kick]]
    lappend lines "" "* supply, tank with its switches off, buffer load and a differential kick" \
        "vsup vdd 0 [$n [dict get $corner vdd]]" "vgnd vss 0 0" \
        "xdut vdd vss tp tn vbn vbq1 vbq2 vss vdd vss gyro_tank" \
        "cbufp tp 0 [$n [dict get $design buffer_cin]]" \
        "cbufn tn 0 [$n [dict get $design buffer_cin]]" \
        "ikick tn tp dc 0 pwl(0 0 0.2n 0 0.25n $kick 0.35n $kick 0.4n 0)" \
        "" ".control" "set num_threads=1" $options \
        "tran [$n [expr {$step / 4}]] [$n $stop] [$n $start] [$n $step]" \
        "let vdiff = v(tp) - v(tn)" \
        "wrdata final.txt vdiff" \
        "echo \"lumped_done = 1\"" ".endc" ".end"
    join $lines \n
}

# Run the lumped model at a list of points and return the measurement of each
# Each point is {key corner design code wiring f0}; f0 sets the largest step.
proc ::gyrosize::large::run_points {kit points workdir workers} {
    set jobs {}
    foreach point $points {
        lassign $point key corner design code wiring f0
        if {![string is double -strict $f0] || $f0 <= 0} {
            set f0 5e9
        }
        lappend jobs [list $key [file join $workdir {*}[split $key /]] \
            [deck $kit $corner $design $code $wiring $f0]]
    }
    set runs [::gyrosize::spice::run $kit $jobs $workers]
    set result [dict create]
    foreach job $jobs {
        lassign $job key folder
        ::gyrosize::spice::figures [dict get $runs $key] {lumped_done} "large-signal run $key ($folder)"
        lassign [::gyrosize::waveform::read_pairs [file join $folder final.txt]] times values
        dict set result $key [::gyrosize::waveform::measure $times $values]
    }
    return $result
}

# Run the lumped model of one design at every corner and code and return its
# amplitude and frequency by corner and code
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
# follower's sink allows, I_sink / (w C_T), and the pair's describing function
# at the amplitude that reaches its bases through the Rf-C1 divider
proc ::gyrosize::large::hand {data design code settled} {
    set current [lindex [dict get $design side_currents] $code]
    set devices [::gyrosize::design::devices_at $data $design $current]
    set model [::gyrosize::tank::model $design $devices]
    set omega [expr {2.0 * acos(-1) * [dict get $settled frequency]}]
    set ct [::gyrosize::tank::node_capacitance $model $omega T]
    set side [expr {[dict get $settled vpp] / 4.0}]
    set hand [::gyrosize::design::hand_check $devices $design $omega]
    set x [expr {$omega * [dict get $hand c1] * [dict get $devices rf r]}]
    set base [expr {2.0 * $side / sqrt(1.0 + $x * $x)}]
    set vt [expr {1.380649e-23 * ([dict get $data temp] + 273.15) / 1.602176634e-19}]
    dict create ct $ct sink [expr {$current / ($omega * $ct)}] side $side \
        base $base pair [pair_share $base $vt]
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
