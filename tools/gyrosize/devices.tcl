# Device characterisation from ngspice operating points

namespace eval ::gyrosize::devices {
    # The two operating points of a difference lie 1 mV apart
    variable step 1e-3
    variable terminals {b c e}
    variable pi [expr {acos(-1)}]
}

# Format a number for a deck
proc ::gyrosize::devices::num {value} {
    format %.9g $value
}

# Return the deck lines of an rhigh chain from node a to node b
proc ::gyrosize::devices::chain {prefix a b count designDict} {
    array set design $designDict
    set lines {}
    set from $a
    for {set i 1} {$i <= $count} {incr i} {
        set to [expr {$i == $count ? $b : "${prefix}_$i"}]
        lappend lines "x${prefix}_$i $from $to 0 rhigh w=$design(rhigh_w)u l=$design(rhigh_l)u m=1 b=0"
        set from $to
    }
    return $lines
}

# Write the bias deck
# Every base and gate follows one swept source, and each device's bias is read
# where its current crosses the wanted value, so that no servo loop has to be
# solved. The loads and the reference are driven by current sources.
proc ::gyrosize::devices::bias_deck {kit corner designDict loads currents iref {parts {loads followers reference}}} {
    array set design $designDict
    set vdd [dict get $corner vdd]
    set lines [list "* gyrosize bias pass at [dict get $corner name]" \
        [::gyrosize::kit::header $kit $corner] ".option itl1=500 itl2=500 rshunt=1e12" \
        "vdd vdd 0 [num $vdd]" "vsw sw 0 dc [num [expr {0.61 + 0.0019 * (27.0 - [dict get $corner temp])}]]" "vsn sn 0 dc 0.5"]
    set names {}
    set op {}
    set sweep {}
    set gates {}

    # Loads with their servo chains, and a sensing unit on each X. A load that
    # cannot carry its current pulls X below the tail, so the unit's collector
    # is held at least vce_min above the tail; the tool refuses any design
    # that puts X there, where these data do not hold.
    foreach load [expr {"loads" in $parts ? $loads : {}}] {
        lassign $load width sense divider
        foreach current $currents {
            set tag [format "l%d_%d" [lsearch $loads $load] [lsearch $currents $current]]
            set unit [expr {$current / $design(q1_units)}]
            lappend lines "* load $width um, chains $sense and $divider, at [num $current] A" \
                "xmp_$tag x_$tag g_$tag vdd vdd sg13_lv_pmos w=${width}u l=$design(load_l)u ng=$design(load_ng) m=1"
            lappend lines {*}[chain rs_$tag x_$tag g_$tag $sense $designDict]
            lappend lines {*}[chain rd_$tag g_$tag 0 $divider $designDict]
            lappend lines "iload_$tag x_$tag 0 [num $current]" \
                "ec1_$tag cc1_$tag 0 vol='max(v(x_$tag), [num [expr {$design(v_tail) + [dict get $::gyrosize::design::budgets vce_min]}]])'" \
                "vm1_$tag cc1_$tag c1_$tag 0" \
                "ve1_$tag e1_$tag 0 [num $design(v_tail)]" \
                "eb1_$tag bd1_$tag e1_$tag sw 0 1" \
                "vib1_$tag bd1_$tag b1_$tag 0" \
                "xq1_$tag c1_$tag b1_$tag e1_$tag 0 npn13G2 Nx=$design(q_nx)"
            foreach {figure vector} [list vx_$tag v(x_$tag) vg_$tag v(g_$tag) vc1_$tag v(c1_$tag) \
                    gl_$tag @n.xmp_$tag.nsg13_lv_pmos\[gds\]] {
                lappend op "let $figure = $vector" "echo \"$figure = \$&$figure\""
                lappend names $figure
            }
            lappend sweep "meas dc vb1_$tag find v(b1_$tag) when i(vm1_$tag)=[num $unit]" \
                "meas dc dt1_$tag find v(xq1_$tag.t) when i(vm1_$tag)=[num $unit]" \
                "meas dc ib1_$tag find i(vib1_$tag) when i(vm1_$tag)=[num $unit]" \
                "echo \"vb1_$tag = \$&vb1_$tag\"" "echo \"dt1_$tag = \$&dt1_$tag\"" \
                "echo \"ib1_$tag = \$&ib1_$tag\""
            lappend names vb1_$tag dt1_$tag ib1_$tag
        }
    }

    # Followers as gyro_osc biases them: the base from the supply through the
    # bias chain, the emitter current forced through the emitter resistor onto
    # T; each sink is then swept at its drain on that T, or at the sink's
    # headroom budget where T falls under it, because no sizing may use such a
    # point and the sink could not carry its current there
    foreach current [expr {"followers" in $parts ? $currents : {}}] {
        set tag [lsearch $currents $current]
        lappend lines "* follower and sink at [num $current] A"
        lappend lines {*}[chain ry_$tag vdd y2_$tag $design(ry_segments) $designDict]
        lappend lines "xq2_$tag vdd y2_$tag e2_$tag 0 npn13G2 Nx=$design(q_nx)"
        if {$design(re_l) > 0} {
            lappend lines "xre_$tag e2_$tag t2_$tag 0 rppd w=[num $design(re_w)]u l=[num $design(re_l)]u m=1 b=0"
        } else {
            lappend lines "vre_$tag e2_$tag t2_$tag 0"
        }
        lappend lines "it2_$tag t2_$tag 0 [num $current]" \
            "vmn_$tag dn0_$tag dn_$tag 0" \
            "edn_$tag dn0_$tag 0 vol='max(v(t2_$tag), [num [dict get $::gyrosize::design::budgets vt_min]])'" \
            "egn_$tag gn_$tag 0 sn 0 1" \
            "xmn_$tag dn_$tag gn_$tag 0 0 sg13_lv_nmos w=$design(sink_w)u l=$design(sink_l)u ng=$design(sink_ng) m=1"
        foreach {figure vector} [list vb2_$tag v(y2_$tag) ve2_$tag v(e2_$tag) vt2_$tag v(t2_$tag) dt2_$tag v(xq2_$tag.t)] {
            lappend op "let $figure = $vector" "echo \"$figure = \$&$figure\""
            lappend names $figure
        }
        lappend gates "meas dc vgn_$tag find v(gn_$tag) when i(vmn_$tag)=[num $current]" \
            "echo \"vgn_$tag = \$&vgn_$tag\""
        lappend names vgn_$tag
    }

    # Diode-connected unit and resistor of a reference current
    if {"reference" in $parts} {
        lappend lines "* reference diode and resistor" "iref 0 cr [num $iref]" \
            "xqr cr cr 0 0 npn13G2 Nx=$design(q_nx)" \
            "vrref ar 0 0.1" "xrref ar 0 0 rppd w=[num $design(ref_w)]u l=[num $design(ref_l)]u m=1 b=0"
        lappend op "let vbe_ref = v(cr)" {echo "vbe_ref = $&vbe_ref"} \
            "let r_ref = 0.1 / -i(vrref)" {echo "r_ref = $&r_ref"}
        lappend names vbe_ref r_ref
    }

    # Sweep the base-emitter voltage over a range that holds every current at
    # this temperature, and no further, because far above it the devices heat
    # each other's solution into a runaway that ngspice cannot follow
    set top [expr {0.96 + 0.0019 * (27.0 - [dict get $corner temp])}]
    lappend lines ".control" "set num_threads=1" "op" {*}$op
    if {[llength $sweep]} {
        lappend lines "alter vsw dc = [num [expr {$top - 0.35}]]" "dc vsw [num [expr {$top - 0.35}]] [num $top] 0.001" {*}$sweep
    }
    if {[llength $gates]} {
        lappend lines "dc vsn 0 [num $vdd] 0.001" {*}$gates
    }
    lappend lines ".endc" ".end"
    list [join $lines \n] $names
}

# Return the deck lines and figures of one three-terminal transistor's copies
# Each copy has its own sources, so that its terminal currents can be read.
proc ::gyrosize::devices::npn_copies {tag volts dtemp designDict} {
    variable step
    array set design $designDict
    variable terminals
    set half [expr {$step / 2}]
    set lines {}
    set dc {}
    set ac {}
    set names {}
    set copies [list c {} {} bp b + bm b - cp c + cm c - ep e + em e - ab b ac ac c ac ae e ac]
    foreach {copy terminal sense} $copies {
        foreach t $terminals value $volts {
            set text "dc [num $value]"
            if {$t eq $terminal} {
                switch -- $sense {
                    + { set text "dc [num [expr {$value + $half}]]" }
                    - { set text "dc [num [expr {$value - $half}]]" }
                    ac { append text " ac 1" }
                }
            }
            lappend lines "v${t}_${tag}_$copy ${t}_${tag}_$copy 0 $text"
        }
        lappend lines "x${tag}_$copy c_${tag}_$copy b_${tag}_$copy e_${tag}_$copy 0 npn13G2 Nx=$design(q_nx) selft=0 dtemp=[num $dtemp]"
    }

    # Conductances from the two operating points of each terminal, currents into the device
    foreach column $terminals {
        foreach row $terminals {
            set figure g${row}${column}_$tag
            lappend dc "let $figure = (i(v${row}_${tag}_${column}m) - i(v${row}_${tag}_${column}p)) / [num $step]" \
                "echo \"$figure = \$&$figure\""
            lappend names $figure
        }
    }
    lappend dc "let ic_$tag = -i(vc_${tag}_c)" "echo \"ic_$tag = \$&ic_$tag\""
    lappend names ic_$tag

    # Admittances at the reference frequency from the AC copies
    foreach column $terminals {
        foreach row $terminals {
            set figure y${row}${column}_$tag
            lappend ac "let ${figure}_re = -real(i(v${row}_${tag}_a$column))" \
                "let ${figure}_im = -imag(i(v${row}_${tag}_a$column))" \
                "echo \"${figure}_re = \$&${figure}_re\"" "echo \"${figure}_im = \$&${figure}_im\""
            lappend names ${figure}_re ${figure}_im
        }
    }
    list $lines $dc $ac $names
}

# Return the deck lines and figures of one MOS drain's copies, and with
# gate set, of its gate too, so that the drain and the gate form a two-port
proc ::gyrosize::devices::mos_copies {tag model source body volts sizes {gate 0}} {
    variable step
    set half [expr {$step / 2}]
    lassign $volts vd vg
    set copies [list c "dc [num $vd]" "dc [num $vg]" p "dc [num [expr {$vd + $half}]]" "dc [num $vg]" \
        m "dc [num [expr {$vd - $half}]]" "dc [num $vg]" a "dc [num $vd] ac 1" "dc [num $vg]"]
    if {$gate} {
        lappend copies gp "dc [num $vd]" "dc [num [expr {$vg + $half}]]" \
            gm "dc [num $vd]" "dc [num [expr {$vg - $half}]]" ag "dc [num $vd]" "dc [num $vg] ac 1"
    }
    set lines {}
    foreach {copy drainText gateText} $copies {
        lappend lines "vd_${tag}_$copy d_${tag}_$copy 0 $drainText" \
            "vg_${tag}_$copy g_${tag}_$copy 0 $gateText" \
            "x${tag}_$copy d_${tag}_$copy g_${tag}_$copy $source $body $model $sizes m=1"
    }
    set dc [list "let gd_$tag = (i(vd_${tag}_m) - i(vd_${tag}_p)) / [num $step]" \
        "echo \"gd_$tag = \$&gd_$tag\"" \
        "let id_$tag = -i(vd_${tag}_c)" "echo \"id_$tag = \$&id_$tag\""]
    set ac {}
    set names [list gd_$tag id_$tag]
    set admittances [list yd vd a]
    if {$gate} {
        lappend dc "let gdg_$tag = (i(vd_${tag}_gm) - i(vd_${tag}_gp)) / [num $step]" \
            "echo \"gdg_$tag = \$&gdg_$tag\""
        lappend names gdg_$tag
        lappend admittances ydg vd ag ygd vg a ygg vg ag
    }
    foreach {figure source copy} $admittances {
        set vector "i(${source}_${tag}_$copy)"
        lappend ac "let ${figure}_${tag}_re = -real($vector)" "let ${figure}_${tag}_im = -imag($vector)" \
            "echo \"${figure}_${tag}_re = \$&${figure}_${tag}_re\"" \
            "echo \"${figure}_${tag}_im = \$&${figure}_${tag}_im\""
        lappend names ${figure}_${tag}_re ${figure}_${tag}_im
    }
    list $lines $dc $ac $names
}

# Write the small-signal deck: fixed terminal voltages, no self-heating, the
# bias pass's temperature rise as dtemp
proc ::gyrosize::devices::signal_deck {kit corner designDict points passives fref} {
    array set design $designDict
    set vdd [dict get $corner vdd]
    set lines [list "* gyrosize small-signal pass at [dict get $corner name]" \
        [::gyrosize::kit::header $kit $corner] \
        ".option reltol=1e-6 abstol=1e-12 vntol=1e-7" "vdd vdd 0 [num $vdd]"]
    set dc {}
    set ac {}
    set names {}

    # Devices at each bias point
    foreach point $points {
        set k [dict get $point index]
        foreach {role} {q1 q2} {
            lassign [npn_copies ${role}_$k [dict get $point $role volts] [dict get $point $role dtemp] $designDict] \
                deviceLines deviceDc deviceAc deviceNames
            lappend lines "* $role at point $k" {*}$deviceLines
            lappend dc {*}$deviceDc
            lappend ac {*}$deviceAc
            lappend names {*}$deviceNames
        }
        set loadSizes "w=[dict get $point load width]u l=$design(load_l)u ng=$design(load_ng)"
        set sinkSizes "w=$design(sink_w)u l=$design(sink_l)u ng=$design(sink_ng)"
        foreach {role model source body sizes gate} [list load sg13_lv_pmos vdd vdd $loadSizes 1 \
                sink sg13_lv_nmos 0 0 $sinkSizes 0] {
            lassign [mos_copies ${role}_$k $model $source $body [dict get $point $role volts] $sizes $gate] \
                deviceLines deviceDc deviceAc deviceNames
            lappend lines "* $role at point $k" {*}$deviceLines
            lappend dc {*}$deviceDc
            lappend ac {*}$deviceAc
            lappend names {*}$deviceNames
        }
    }

    # Passives: each with its far end and body grounded
    set index 0
    foreach passive $passives {
        lassign $passive kind width length
        set tag p$index
        switch -- $kind {
            rppd - rhigh {
                lappend lines "vp_$tag a_$tag 0 dc 0.1 ac 1" \
                    "x$tag a_$tag 0 0 $kind w=[num $width]u l=[num $length]u m=1 b=0"
                lappend dc "let r_$tag = 0.1 / -i(vp_$tag)" "echo \"r_$tag = \$&r_$tag\""
                lappend names r_$tag
            }
            cmim {
                lappend lines "vp_$tag a_$tag 0 dc 0 ac 1" \
                    "x$tag a_$tag 0 cap_cmim w=[num $width]u l=[num $length]u m=1"
            }
            default {
                error "no passive kind $kind"
            }
        }
        lappend ac "let c_$tag = -imag(i(vp_$tag)) / (2 * pi * [num $fref])" "echo \"c_$tag = \$&c_$tag\""
        lappend names c_$tag
        incr index
    }

    lappend lines ".control" "set num_threads=1" "op" {*}$dc \
        "ac lin 1 [num $fref] [num $fref]" {*}$ac ".endc" ".end"
    list [join $lines \n] $names
}

# Read one transistor's data: DC conductances and admittances at the reference
proc ::gyrosize::devices::npn_data {figures tag omega} {
    variable terminals
    set g {}
    set y {}
    foreach row $terminals {
        set gRow {}
        set yRow {}
        foreach column $terminals {
            lappend gRow [dict get $figures g${row}${column}_$tag]
            lappend yRow [list [dict get $figures y${row}${column}_${tag}_re] \
                [dict get $figures y${row}${column}_${tag}_im]]
        }
        lappend g $gRow
        lappend y $yRow
    }
    dict create g $g y $y omega $omega ic [dict get $figures ic_$tag]
}

# Read one MOS drain's data, and its two-port with the gate where the run has it
proc ::gyrosize::devices::mos_data {figures tag omega} {
    set y [list [dict get $figures yd_${tag}_re] [dict get $figures yd_${tag}_im]]
    set result [dict create g [dict get $figures gd_$tag] y $y omega $omega id [dict get $figures id_$tag]]
    if {[dict exists $figures gdg_$tag]} {
        set pair {}
        foreach figure {ydg ygd ygg} {
            lappend pair [list [dict get $figures ${figure}_${tag}_re] [dict get $figures ${figure}_${tag}_im]]
        }
        lassign $pair ydg ygd ygg
        dict set result two_port [dict create \
            g [list [list [dict get $figures gd_$tag] [dict get $figures gdg_$tag]] {0.0 0.0}] \
            y [list [list $y $ydg] [list $ygd $ygg]] omega $omega]
    }
    return $result
}

# Write the deck of the tank's precharge switches and the buffer's at one
# corner: the capacitance of each off switch at the tank's bias and the
# on-resistance of each precharging switch near the end of its charge
# vbq1 is the base voltage plus the drop of the pair's base current on Rb.
# Each copy's far terminals are ideal sources, so that no copy loads vbq1.
proc ::gyrosize::devices::switch_deck {kit corner designDict volts fref} {
    array set design $designDict
    set vdd [dict get $corner vdd]
    set drop 0.005
    set pmos(b) "w=[num $design(pre_b_w)]u l=[num $design(pre_b_l)]u ng=1 m=1"
    set pmos(y) "w=[num $design(pre_y_w)]u l=[num $design(pre_y_l)]u ng=1 m=1"
    set pmos(q) "w=[num $design(pre_q_w)]u l=[num $design(pre_q_l)]u ng=1 m=1"
    set nmos(g) "w=[num $design(pre_g_w)]u l=[num $design(pre_g_l)]u ng=1 m=1"
    set nmos(c) "w=[num $design(pre_c_w)]u l=[num $design(pre_g_l)]u ng=1 m=1"
    set base [expr {$design(q1_units) * [dict get $volts ib1]}]
    set lines [list "* gyrosize precharge switches at [dict get $corner name]" \
        [::gyrosize::kit::header $kit $corner] \
        "vdd vdd 0 [num $vdd]" \
        "* vbq1 from the base through Rb" \
        "vbase bq 0 [num [dict get $volts vb1]]" "ibase 0 vbq1 [num $base]"]
    lappend lines {*}[chain rbq vbq1 bq $design(rb_segments) $designDict]

    # Off switches on B, Y and G, with their far terminals at AC ground
    lappend lines "* off switches" \
        "vsb_d sbd 0 dc [num [dict get $volts vb1]] ac 1" "esb_s sbs 0 vbq1 0 1" \
        "xsb_off sbd vdd sbs vdd sg13_lv_pmos $pmos(b)" \
        "vsy_d syd 0 dc [num [dict get $volts vy]] ac 1" \
        "xsy_off syd vdd vdd vdd sg13_lv_pmos $pmos(y)"
    foreach copy {d s} {
        set onG "dc [num [dict get $volts vg]]"
        set onX "dc [num [dict get $volts vx]]"
        if {$copy eq "d"} {
            append onG " ac 1"
        } else {
            append onX " ac 1"
        }
        lappend lines "vsg_${copy}g sg${copy}g 0 $onG" "vsg_${copy}x sg${copy}x 0 $onX" \
            "xsg_$copy sg${copy}g 0 sg${copy}x 0 sg13_lv_nmos $nmos(g)"
    }
    lappend lines "vsc_d scd 0 dc [num [dict get $volts vg]] ac 1" \
        "xsc_off scd 0 0 0 sg13_lv_nmos $nmos(c)"

    # Precharging switches, gate low, drain a few mV short of the source
    lappend lines "* on switches" \
        "erb_s rbs 0 vbq1 0 1" "erb_d rbd 0 vol='v(vbq1) - [num $drop]'" \
        "xrb rbm 0 rbs vdd sg13_lv_pmos $pmos(b)" "vmrb rbm rbd 0" \
        "vry_d ryd 0 [num [expr {$vdd - $drop}]]" \
        "xry rym 0 vdd vdd sg13_lv_pmos $pmos(y)" "vmry rym ryd 0" \
        "vrq_d rqd 0 [num [expr {$vdd - $drop}]]" \
        "xrq rqm 0 vdd vdd sg13_lv_pmos $pmos(q)" "vmrq rqm rqd 0"

    set names {}
    lappend lines ".control" "set num_threads=1" "op" "let vbq1 = v(vbq1)" {echo "vbq1 = $&vbq1"}
    lappend names vbq1
    foreach name {b y q} {
        lappend lines "let r_$name = [num $drop] / i(vmr$name)" "echo \"r_$name = \$&r_$name\""
        lappend names r_$name
    }
    lappend lines "ac lin 1 [num $fref] [num $fref]"
    foreach {figure vector} {c_b vsb_d c_y vsy_d c_gg vsg_dg c_xg vsg_dx c_gx vsg_sg c_xx vsg_sx c_gc vsc_d} {
        lappend lines "let $figure = -imag(i($vector)) / (2 * pi * [num $fref])" "echo \"$figure = \$&$figure\""
        lappend names $figure
    }
    lappend lines ".endc" ".end"
    list [join $lines \n] $names
}
