# Netlists of the cells as drawn

namespace eval ::gyrosize::cells {}

# Return the deck lines of an rhigh chain from node a to node b
proc ::gyrosize::cells::chain {prefix a b count design} {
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

# Return the finger count of a mirror device: no finger is wider than 8 um
proc ::gyrosize::cells::fingers {width} {
    expr {max(1, int(ceil($width / 8.0 - 1e-9)))}
}

# Return a PMOS mirror device of the reference unit's length, as a list of
# one line, or of none for a leg of no width, which a lever study may ask for
proc ::gyrosize::cells::mirror {name drain gate width design} {
    set n ::gyrosize::devices::num
    if {$width <= 0} {
        return {}
    }
    list [format "x%s %s %s vdd vdd sg13_lv_pmos w=%su l=%su ng=%d m=1" $name $drain $gate [$n $width] \
        [$n [dict get $design ref_p_l]] [fingers $width]]
}

# Return the tank as gyro_tank draws it, with the sizes of a design; a design
# without an emitter resistor ties each follower's emitter to its tank node
proc ::gyrosize::cells::tank {design {wiring {}}} {
    set n ::gyrosize::devices::num
    set lines [list ".subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp"]
    foreach half {a b} t {tp tn} {
        set x x$half
        set b b$half
        set m m$half
        set y y$half
        set g g$half
        set e [expr {[dict get $design re_l] > 0 ? "e$half" : $t}]
        for {set k 1} {$k <= [dict get $design q1_units]} {incr k} {
            lappend lines "xq1$half$k $x $b tail vss npn13G2 Nx=[dict get $design q_nx]"
        }
        lappend lines "xq2$half vdd $y $e vss npn13G2 Nx=[dict get $design q_nx]" \
            "xrf$half $t $m vss rppd w=[$n [dict get $design rf_w]]u l=[$n [dict get $design rf_l]]u m=1 b=0"
        if {[dict get $design re_l] > 0} {
            lappend lines "xre$half $e $t vss rppd w=[$n [dict get $design re_w]]u l=[$n [dict get $design re_l]]u m=1 b=0"
        }
        foreach {name from to side} [list cc $m $b cc_side c1 $b tail c1_side cx $x $y cx_side] {
            set value [$n [dict get $design $side]]
            lappend lines "x$name$half $from $to cap_cmim w=${value}u l=${value}u m=1"
        }
        if {[dict get $design c3_side] > 0} {
            set value [$n [dict get $design c3_side]]
            lappend lines "xc3$half $x vss cap_cmim w=${value}u l=${value}u m=1"
        }
        lappend lines {*}[chain rb$half vbq1 $b [dict get $design rb_segments] $design]
        lappend lines {*}[chain ry$half vbq2 $y [dict get $design ry_segments] $design]
        lappend lines {*}[chain rs$half $x $g [dict get $design rs_segments] $design]
        lappend lines {*}[chain rd$half $g vss [dict get $design rd_segments] $design]
        lappend lines \
            "xmp$half $x $g vdd vdd sg13_lv_pmos w=[$n [dict get $design load_w]]u l=[$n [dict get $design load_l]]u ng=[dict get $design load_ng] m=1" \
            "xmn$half $t vbs vss vss sg13_lv_nmos w=[$n [dict get $design sink_w]]u l=[$n [dict get $design sink_l]]u ng=[dict get $design sink_ng] m=1"

        # Precharge and clamp switches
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
    if {$wiring ne {}} {
        set merged [expr {[dict get $design re_l] > 0 ? {} : {ea tp eb tn}}]
        lappend lines "* extracted wiring" {*}[::gyrosize::large::wiring_lines $wiring $merged]
    }
    lappend lines ".ends"
    return $lines
}

# Return one half of the buffer as gyro_buffer draws it: side p or n
proc ::gyrosize::cells::buffer_half {design side} {
    set n ::gyrosize::devices::num
    set input [dict get {p inp n inn} $side]
    set base q$side
    set output out$side
    set capacitor [$n [dict get $design buf_cin_side]]
    set rhigh "w=[$n [dict get $design rhigh_w]]u l=[$n [dict get $design rhigh_l]]u m=1 b=0"
    set lines [list "xci$side $input $base cap_cmim w=${capacitor}u l=${capacitor}u m=1"]
    if {[dict get $design buf_pad_side] > 0} {
        set pad [$n [dict get $design buf_pad_side]]
        lappend lines "xcp$side $input vss cap_cmim w=${pad}u l=${pad}u m=1"
    }
    set count [dict get $design buf_segments]
    set from vbq3
    for {set k 1} {$k <= $count} {incr k} {
        set to [expr {$k == $count ? $base : "r$side[expr {$k == 1 ? {} : $k}]"}]
        lappend lines "xrb$side$k $from $to vss rhigh $rhigh"
        set from $to
    }
    lappend lines \
        "xs$side $base porb vbq3 vdd sg13_lv_pmos w=[$n [dict get $design pre_q_w]]u l=[$n [dict get $design pre_q_l]]u ng=1 m=1" \
        "xq$side vdd $base $output vss npn13G2 Nx=[dict get $design buf_nx]" \
        "xm$side $output vbnb vss vss sg13_lv_nmos w=[$n [dict get $design buf_sink_w]]u l=[$n [dict get $design buf_sink_l]]u ng=[dict get $design buf_sink_ng] m=1"
}

# Return the buffer as gyro_buffer draws it
proc ::gyrosize::cells::buffer {design} {
    concat [list ".subckt gyro_buffer vdd vss inp inn vbnb vbq3 porb outp outn"] \
        [buffer_half $design p] [buffer_half $design n] [list ".ends"]
}

# Return the bias cell as gyro_bias draws it
proc ::gyrosize::cells::bias {design} {
    set n ::gyrosize::devices::num
    set lines [list ".subckt gyro_bias vdd vss trim0 trim1 trim2 vbn vbs vbq1 vbnb por porb clamp"]
    lappend lines {*}[::gyrosize::bias::reference_lines $design [dict get $design ref_r1_l] [dict get $design ref_r2_l]]

    # Trim inverters
    foreach k {0 1 2} {
        lappend lines "xmi${k}p tb$k trim$k vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1" \
            "xmi${k}n tb$k trim$k vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"
    }

    # Pair and follower trim legs, each into its diode
    foreach {line leg switch key diode width fingersKey} {
            vbn k t trim_w vbn vbn_w vbn_ng
            vbs f tf fol_w vbs vbs_w vbs_ng} {
        lappend lines {*}[mirror m${leg}0 $line vpr [dict get $design ${key}0] $design]
        foreach step {1 2 4} bit {0 1 2} {
            lappend lines {*}[mirror m$leg$step $leg$step vpr [dict get $design $key$step] $design] \
                "xm$switch$step $line tb$bit $leg$step vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1"
        }
        lappend lines "xmn[expr {$line eq "vbn" ? 1 : "s"}] $line $line vss vss sg13_lv_nmos w=[$n [dict get $design $width]]u l=[$n [dict get $design sink_l]]u ng=[dict get $design $fingersKey] m=1"
    }

    # PTAT source and its legs
    lappend lines "xqpt vpt ra vss vss npn13G2 Nx=1" \
        {*}[mirror mpt vpt vpt [dict get $design ptat_p_w] $design] \
        {*}[mirror mkp vbn vpt [dict get $design ptat_n_w] $design] \
        {*}[mirror msp vbs vpt [dict get $design ptat_s_w] $design]

    # vbq1 replica and its flipped voltage follower
    set fvf "w=[$n [dict get $design fvf_w]]u l=[$n [dict get $design fvf_l]]u ng=[fingers [dict get $design fvf_w]] m=1"
    set fvfSink "w=[$n [dict get $design fvf_sink_w]]u l=[$n [dict get $design buf_sink_l]]u ng=1 m=1"
    lappend lines {*}[mirror mq1 vr vpr [dict get $design rep_p_w] $design] \
        "xqq1 vr vr e1 vss npn13G2 Nx=1" \
        "xre1 e1 vss vss rppd w=[$n [dict get $design ref_r_w]]u l=[$n [dict get $design re1_l]]u m=1 b=0" \
        "xmq2 vf vf vr vr sg13_lv_pmos $fvf" \
        "xmq3 vf vbnb vss vss sg13_lv_nmos $fvfSink" \
        "xmq4 fd vf vbq1 vbq1 sg13_lv_pmos $fvf" \
        "xmq5 fd vbnb vss vss sg13_lv_nmos $fvfSink" \
        "xmq6 vbq1 fd vdd vdd sg13_lv_pmos w=[$n [dict get $design fvf_pull_w]]u l=[$n [dict get $design fvf_pull_l]]u ng=1 m=1"

    # Buffer bias diode
    lappend lines {*}[mirror mb1 vbnb vpr [dict get $design buf_bias_p_w] $design] \
        "xmb2 vbnb vbnb vss vss sg13_lv_nmos w=[$n [dict get $design buf_diode_w]]u l=[$n [dict get $design buf_sink_l]]u ng=1 m=1"

    # Power-on pulses: a mirrored current into a capacitor, squared by inverters
    foreach {prefix ramp side first second output} {
            mp pd por_c_side pn porb por
            mg pc clamp_c_side cn cb clamp} {
        set plate [$n [dict get $design $side]]
        lappend lines {*}[mirror ${prefix}1 $ramp vpr [dict get $design por_p_w] $design] \
            "xc[string index $prefix 1] $ramp vss cap_cmim w=${plate}u l=${plate}u m=1"
        foreach {index input out} [list 3 $ramp $first 5 $first $second 7 $second $output] {
            lappend lines "x$prefix$index $out $input vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1" \
                "x$prefix[expr {$index + 1}] $out $input vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"
        }
    }
    lappend lines ".ends"
    return $lines
}
