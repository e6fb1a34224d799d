# Sizing: characterisation, predictions, budgets and search

namespace eval ::gyrosize::design {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23

    # Parts that the tool does not choose
    variable template {
        q_nx 1 q1_units 2
        cc_side 25.0 cx_side 18.0 c3_side 0
        re_w 2.0 re_l 0.0
        rhigh_w 0.5 rhigh_l 20.0
        rb_segments 1 ry_segments 3 rs_segments 5 rd_segments 12
        load_l 1.5 load_ng 2
        sink_w 40.0 sink_l 1.0 sink_ng 8
        v_tail 0.15 v_tank 0.25
        pre_b_w 4.0 pre_b_l 0.13 pre_y_w 2.0 pre_y_l 0.13
        pre_g_w 2.0 pre_g_l 0.13 pre_c_w 2.0
        ref_p_w 8.0 ref_p_l 0.5 ref_r_w 1.0 ref_nx 8 ref_ratio 9.0
        vbn_divider 4
        fvf_w 30.0 fvf_l 0.5 fvf_sink_w 2.0 fvf_pull_w 4.0 fvf_pull_l 0.25
        buf_cin_side 10.0 buf_pad_side 3.2 buf_nx 1 buf_sink_w 25.0 buf_sink_l 1.0 buf_sink_ng 4
        buf_diode_w 2.5 buf_current 250e-6 buf_segments 2 buf_load 100e-15
        pre_q_w 1.0 pre_q_l 0.13
        por_p_w 8.0 por_c_side 18.5 clamp_c_side 13.7
        buffer_cin 20e-15
        wiring_table {}
        ref_w 1.0 ref_l 8.0 ref_current 20e-6
        ptat_p_w 4.0
        follower_share 0.0 follower_scale 1.0 ptat_share 0.0 degeneration 0.0 rf_fixed 0.0
    }

    # Candidates of the parts that it chooses
    variable choices {
        load_w {30.0 40.0 50.0 60.0}
        chains {{5 12}}
        reference {rf_w 1.0 rf_l 4.0 c1_side 7.0 trim_ratio 2.0}
        tries 2
        rf_w {1.0 2.0}
        rf_l {2.0 3.0 4.0 5.0 6.0 8.0}
        c1_side {5.0 7.0 9.0 11.0 14.0}
        ct_low 2.0
        ct_high 40.0
        ratio {2.25 2.5 2.75 3.0}
        screened 6
        predicted 12
        large_candidates 2
    }

    # Characterised side currents: 30 uA to about 660 uA in steps of 1.2
    variable grid {}
    for {set k 0} {$k < 18} {incr k} {
        lappend grid [expr {30e-6 * 1.2 ** $k}]
    }

    # Budgets
    variable budgets {
        gx_max 0.05e-3
        margin_min 0.3333333333
        margin_corners {tt ss_cold ff_hot}
        margin_floor 0.2
        nominal_code 4
        growth_max 40e-9
        growth_amplitude 0.150
        ratio_min 1.5
        large_ratio_min 1.4
        current_share 0.92
        vce_min 0.20
        vt_min 0.20
        vsd_min 0.30
        vbc_max 0.50
        load_share 0.8
        target_share 0.02
        large_share 0.02
        large_rounds 4
        large_ratio 0.74
        amplitude_min 0.20
        output_min 0.17
        startup_max 40e-9
        startup_level 0.150
        large_codes {0 4 7}
        amplitude_codes {0 4 7}
        settling_max 10e-9
    }

    # Reference currents: the drawn reference as measured, and three models
    variable references {measured flat vbe_r delta_vbe}
    variable codes {0 1 2 3 4 5 6 7}
}

# Print a progress line
proc ::gyrosize::design::progress {text} {
    if {[info exists ::gyrosize::quiet] && $::gyrosize::quiet} {
        return
    }
    puts "gyrosize: $text"
    flush stdout
}

# Return the item whose key is least, the first one on a tie
proc ::gyrosize::design::least {items key} {
    set best {}
    set bestValue {}
    foreach item $items {
        set value [{*}$key $item]
        if {$bestValue eq {} || $value < $bestValue} {
            set best $item
            set bestValue $value
        }
    }
    return $best
}

# Return the item whose key is greatest, the first one on a tie
proc ::gyrosize::design::greatest {items key} {
    set best {}
    set bestValue {}
    foreach item $items {
        set value [{*}$key $item]
        if {$bestValue eq {} || $value > $bestValue} {
            set best $item
            set bestValue $value
        }
    }
    return $best
}

# Blend same-shaped values with weights; words that are not numbers must agree
proc ::gyrosize::design::mix {values weights} {
    set first [lindex $values 0]
    if {[string is double -strict $first]} {
        set sum 0.0
        foreach value $values weight $weights {
            set sum [expr {$sum + $weight * $value}]
        }
        return $sum
    }
    if {[llength $first] == 1} {
        foreach value $values {
            if {$value ne $first} {
                error "cannot blend $first with $value"
            }
        }
        return $first
    }
    set result {}
    for {set i 0} {$i < [llength $first]} {incr i} {
        set column {}
        foreach value $values {
            lappend column [lindex $value $i]
        }
        lappend result [mix $column $weights]
    }
    return $result
}

# Interpolate grid data at a current: three points, quadratic in ln(I)
proc ::gyrosize::design::interpolate {currents data current} {
    set count [llength $currents]
    set low [lindex $currents 0]
    set high [lindex $currents end]
    if {$current < $low * 0.999999 || $current > $high * 1.000001} {
        error "current [format %.1f [expr {$current * 1e6}]] uA is outside the characterised range"
    }
    if {$count < 3} {
        error "interpolation needs three characterised currents"
    }
    set u [expr {log($current)}]
    set nearest 0
    for {set k 1} {$k < $count} {incr k} {
        if {abs(log([lindex $currents $k]) - $u) < abs(log([lindex $currents $nearest]) - $u)} {
            set nearest $k
        }
    }
    set start [expr {min(max($nearest - 1, 0), $count - 3)}]
    set points [list $start [expr {$start + 1}] [expr {$start + 2}]]
    set weights {}
    foreach i $points {
        set weight 1.0
        set ui [expr {log([lindex $currents $i])}]
        foreach j $points {
            if {$j != $i} {
                set uj [expr {log([lindex $currents $j])}]
                set weight [expr {$weight * ($u - $uj) / ($ui - $uj)}]
            }
        }
        lappend weights $weight
    }
    set values {}
    foreach i $points {
        lappend values [lindex $data $i]
    }
    mix $values $weights
}

# Return the side current of each trim code
proc ::gyrosize::design::code_currents {top ratio} {
    variable codes
    set base [expr {$top / $ratio}]
    set step [expr {($top - $base) / 7.0}]
    set currents {}
    foreach code $codes {
        lappend currents [expr {$base + $code * $step}]
    }
    return $currents
}

# Return the follower's current of each trim code from the pair's side
# currents: a scale of the pair's at code 7, and a share more than that at
# code 0, in seven equal steps, as a binary trim gives them
proc ::gyrosize::design::follower_currents {pair share {scale 1.0}} {
    variable codes
    if {$share < 0 || $scale <= 0} {
        error "gyrosize: the follower's share $share or scale $scale is out of range"
    }
    set low [expr {[lindex $pair 0] * $scale * (1.0 + $share)}]
    set step [expr {([lindex $pair 7] * $scale - $low) / 7.0}]
    set currents {}
    foreach code $codes {
        lappend currents [expr {$low + $code * $step}]
    }
    return $currents
}

# Return a design with its pair's side currents and the follower's currents
# that these give
proc ::gyrosize::design::with_currents {design pair} {
    dict set design side_currents $pair
    dict set design follower_currents [follower_currents $pair [dict get $design follower_share] \
        [dict get $design follower_scale]]
    return $design
}

# Return the PTAT part of a line's currents at tt: a share of its code-0 current
proc ::gyrosize::design::ptat_part {currents share} {
    if {$share < 0 || $share >= 1} {
        error "gyrosize: the PTAT share $share is not from 0 up to 1"
    }
    expr {$share * [lindex $currents 0]}
}

# Return the pair's side current and the follower's current of a code at a
# corner: the flat part scaled by the reference's spread and the PTAT part by
# the PTAT current's
proc ::gyrosize::design::currents_at {design name code} {
    foreach key {spread_flat spread_ptat} {
        if {![dict exists $design $key $name]} {
            error "gyrosize: the design has no $key at $name"
        }
    }
    set flat [dict get $design spread_flat $name]
    set ptat [dict get $design spread_ptat $name]
    set share [dict get $design ptat_share]
    set result {}
    foreach key {side_currents follower_currents} {
        set currents [dict get $design $key]
        set part [ptat_part $currents $share]
        lappend result [expr {([lindex $currents $code] - $part) * $flat + $part * $ptat}]
    }
    return $result
}

# Return the spread of a reference current at each corner, against tt: the
# drawn reference as measured, or a model from the bias pass's rppd and diode
proc ::gyrosize::design::spreads {reference bias corners measured} {
    variable references
    if {$reference ni $references} {
        error "gyrosize: reference $reference is not one of [join $references {, }]"
    }
    set typical [dict get $bias tt]
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set data [dict get $bias $name]
        set resistance [expr {[dict get $typical r_ref] / [dict get $data r_ref]}]
        switch -- $reference {
            measured { set spread [dict get $measured $name] }
            flat { set spread $resistance }
            vbe_r { set spread [expr {$resistance * [dict get $data vbe_ref] / [dict get $typical vbe_ref]}] }
            delta_vbe {
                set spread [expr {$resistance * ([dict get $corner temp] + 273.15)
                    / ([dict get $typical temp] + 273.15)}]
            }
        }
        dict set result $name $spread
    }
    return $result
}

# Return the corner with the greatest spread and that spread
proc ::gyrosize::design::worst_spread {spreads} {
    set pairs {}
    dict for {name value} $spreads {
        lappend pairs [list $name $value]
    }
    if {![llength $pairs]} {
        error "gyrosize: no reference spread to judge"
    }
    greatest $pairs {apply {{pair} {lindex $pair 1}}}
}

# Return the capacitance of a square cap_cmim plate from the two characterised sides
proc ::gyrosize::design::cmim {data side} {
    if {$side <= 0} {
        return 0.0
    }
    if {[dict exists $data cmim_exact $side]} {
        return [dict get $data cmim_exact $side]
    }
    lassign [cmim_fit $data] area perimeter
    expr {$area * $side * $side + 4.0 * $side * $perimeter}
}

# Return the area and perimeter capacitance of cap_cmim, C = area s^2 + perimeter 4 s,
# from the two characterised sides
proc ::gyrosize::design::cmim_fit {data} {
    lassign [dict get $data cmim] s1 c1 s2 c2
    set perimeter [expr {($c1 / ($s1 * $s1) - $c2 / ($s2 * $s2)) / (4.0 / $s1 - 4.0 / $s2)}]
    set area [expr {($c1 - 4.0 * $s1 * $perimeter) / ($s1 * $s1)}]
    list $area $perimeter
}

# Return the side of a square cap_cmim plate of capacitance c
proc ::gyrosize::design::cmim_side {data c} {
    lassign [cmim_fit $data] area perimeter
    expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter * $perimeter + 4.0 * $area * $c)) / (2.0 * $area)}
}

# Return the resistance and end capacitance of an rppd from the two characterised lengths
proc ::gyrosize::design::rppd {data width length} {
    if {[dict exists $data rf_exact $width $length]} {
        return [dict get $data rf_exact $width $length]
    }
    if {![dict exists $data rppd $width]} {
        error "rppd width $width um is not characterised"
    }
    lassign [dict get $data rppd $width] l1 r1 c1 l2 r2 c2
    set share [expr {($length - $l1) / ($l2 - $l1)}]
    dict create r [expr {$r1 + $share * ($r2 - $r1)}] c [expr {$c1 + $share * ($c2 - $c1)}]
}

# Return the devices of the half tank at one corner and code: the sensing
# units and the load at the pair's side current, the follower and the sink at
# the follower's, each interpolated in the characterised data or, where the
# data were taken at the design's own operating points, that code's point
proc ::gyrosize::design::devices_at {data design code} {
    variable cache
    if {[dict exists $data by_code]} {
        set pairPoint [lindex [dict get $data points] $code]
        set followerPoint $pairPoint
        set currents [list [dict get $pairPoint pair_current] [dict get $pairPoint follower_current]]
    } else {
        set currents [currents_at $design [dict get $data name] $code]
        set points {}
        foreach current $currents {
            set key [list [dict get $data name] [dict get $data pass] [dict get $data serial] $current]
            if {![info exists cache($key)]} {
                set cache($key) [interpolate [dict get $data currents] [dict get $data points] $current]
            }
            lappend points $cache($key)
        }
        lassign $points pairPoint followerPoint
    }
    set result [dict create omega_ref [dict get $data omega] currents $currents]
    foreach role {q1 load} {
        dict set result $role [dict get $pairPoint $role]
    }
    foreach role {q2 sink} {
        dict set result $role [dict get $followerPoint $role]
    }
    dict set result op [dict merge [dict get $pairPoint op] [dict create vt [dict get $followerPoint op vt]]]
    dict set result rf [rppd $data [dict get $design rf_w] [dict get $design rf_l]]
    if {[dict get $design re_l] > 0} {
        dict set result re [rppd $data [dict get $design re_w] [dict get $design re_l]]
    } else {
        dict set result re [dict create r 0.0 c 0.0]
    }
    foreach cap {cc c1 cx ct c3} {
        dict set result $cap [cmim $data [dict get $design ${cap}_side]]
    }
    dict set result segment [dict get $data segment]
    dict set result switches [dict get $data switches]
    return $result
}

# Return a transconductance degenerated by a resistance in its emitter
proc ::gyrosize::design::degenerated {gm resistance} {
    expr {$gm / (1.0 + $gm * $resistance)}
}

# Return the hand check of the core relation at a corner
proc ::gyrosize::design::hand_check {devices design omega} {
    # C1 is the MIM and the sensing pair's base-emitter capacitance, in series with Cc
    set units [dict get $design q1_units]
    set omegaRef [dict get $devices omega_ref]
    set q1 [dict get $devices q1]
    set cbe [expr {-$units * [lindex [dict get $q1 y] 0 2 1] / $omegaRef}]
    set c1 [expr {[dict get $devices c1] + $cbe}]
    set c1 [expr {$c1 * [dict get $devices cc] / ($c1 + [dict get $devices cc])}]

    # C3 is every capacitance on X to AC ground
    set load [dict get $devices load]
    set c3 [expr {([lindex [dict get $load y] 1] + $units * [lindex [dict get $q1 y] 1 1 1]) / $omegaRef
        + [dict get $devices c3] + [dict get $devices switches c_xx]}]

    # gm is the geometric mean of the sensing pair and the follower, whose
    # emitter resistor degenerates it
    set gm1 [expr {$units * [lindex [dict get $q1 g] 1 0]}]
    set gm2 [degenerated [lindex [dict get [dict get $devices q2] g] 1 0] [dict get $devices re r]]
    set gm [expr {sqrt($gm1 * $gm2)}]
    set zin [::gyrosize::tank::core_zin $omega $c1 $c3 [dict get $devices rf r] $gm]
    dict create c1 $c1 c3 $c3 gm $gm re [lindex $zin 0] im [lindex $zin 1]
}

# Predict one corner and code
proc ::gyrosize::design::predict_point {data design code {extra {}}} {
    variable pi
    variable boltzmann
    variable budgets
    set devices [devices_at $data $design $code]
    set model [::gyrosize::tank::model $design $devices $extra]
    lassign [dict get $devices currents] pairCurrent followerCurrent
    set result [dict create current $pairCurrent follower_current $followerCurrent]
    set op [dict get $devices op]
    dict set result vsd [expr {[dict get $data vdd] - [dict get $op vx]}]
    dict set result vbc [expr {[dict get $op vb1] - [dict get $op vx]}]
    dict set result vce [expr {[dict get $op vx] - [dict get $op vtail]}]
    dict set result vt [dict get $op vt]
    dict set result gm1 [expr {[dict get $design q1_units] * [lindex [dict get $devices q1 g] 1 0]}]
    dict set result gm2 [degenerated [lindex [dict get $devices q2 g] 1 0] [dict get $devices re r]]

    # The follower's conductance at T with its base held, through its emitter resistor
    set follower [expr {1.0 / (1.0 / [lindex [dict get $devices q2 g] 2 2] + [dict get $devices re r])}]
    dict set result g_follower $follower

    if {[catch {::gyrosize::tank::resonance $model} found]} {
        dict set result f0 0.0
        dict set result g_net inf
        dict set result margin -inf
        dict set result g_x inf
        dict set result growth inf
        dict set result rezin inf
        dict set result problem $found
        return $result
    }
    set f0 [dict get $found f0]
    set omega [expr {2 * $pi * $f0}]
    set gnet [dict get $found g]
    set slope [dict get $found slope]
    dict set result f0 $f0
    dict set result g_net $gnet
    dict set result rezin [expr {1.0 / $gnet}]
    dict set result margin [expr {-$gnet / $follower}]
    set gx [::gyrosize::tank::x_conductance $model $omega]
    if {[dict exists $extra gx]} {
        set gx [expr {$gx + [dict get $extra gx]}]
    }
    dict set result g_x $gx

    # Growth from the tank's kT/C to the amplitude budget
    set sigma [expr {-$gnet / $slope}]
    set kelvin [expr {[dict get $data temp] + 273.15}]
    set seed [expr {sqrt($boltzmann * $kelvin / ($slope / 4.0))}]
    if {$sigma > 0} {
        dict set result growth [expr {log([dict get $budgets growth_amplitude] / $seed) / $sigma}]
    } else {
        dict set result growth inf
    }

    # Hand check of the core relation at the same frequency; a tank that
    # starts must agree with it in sign
    set hand [hand_check $devices $design $omega]
    dict set result hand $hand

    # Rank of the settled amplitude before the lumped model is run: the lesser
    # of the pair's limit and the follower's sink limit. In the lumped model the
    # sink let each side swing 1.1 to 1.5 times I / (w C_T) at the large-signal
    # f0, about 0.77 of the small-signal one, so the rank takes 1.75 times the
    # sink limit at the small-signal f0.
    set x [expr {$omega * [dict get $hand c1] * [dict get $devices rf r]}]
    dict set result x $x
    set pair [::gyrosize::large::pair_vpp [expr {-$gnet / $follower}] $x [dict get $data temp]]
    set ct [::gyrosize::tank::node_capacitance $model $omega T]
    dict set result c_t $ct
    set sink [expr {4.0 * 1.75 * $followerCurrent / ($omega * $ct)}]
    dict set result swing [expr {min($pair, $sink)}]
    if {$gnet < 0 && [dict get $hand re] >= 0} {
        error "gyrosize: the nodal solve gives a negative real part and the core relation does not"
    }
    return $result
}

# Predict every corner and code of a design
proc ::gyrosize::design::predict {characterised design corners {extra {}}} {
    variable codes
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set data [dict get $characterised $name]
        foreach code $codes {
            dict set result $name $code [predict_point $data $design $code $extra]
        }
    }
    return $result
}

# Return every budget that a prediction breaks, each naming its budget;
# reference holds the unit current, the bias cell's own currents and the
# spread of each corner, and settling the precharge of each slow corner
proc ::gyrosize::design::broken {predictions design corners reference target budget {settling {}}} {
    variable budgets
    variable codes
    set problems {}
    set cornerNames {}
    foreach corner $corners {
        lappend cornerNames [dict get $corner name]
    }
    foreach name [dict get $budgets margin_corners] {
        if {$name ni $cornerNames} {
            lappend problems "start-up margin: corner $name is not in the limits file"
        }
    }
    set cold [::gyrosize::flow::dc_corner $corners]

    foreach corner $corners {
        set name [dict get $corner name]
        foreach code $codes {
            set point [dict get $predictions $name $code]
            set where "at $name, code $code"
            if {[dict exists $point problem]} {
                lappend problems "no start-up $where: [dict get $point problem]"
                continue
            }
            set least [expr {$name in [dict get $budgets margin_corners] && $code == [dict get $budgets nominal_code]
                ? [dict get $budgets margin_min] : [dict get $budgets margin_floor]}]
            if {[dict get $point g_net] >= 0} {
                lappend problems [format "no start-up %s: net conductance %+.3f mS" $where \
                    [expr {1e3 * [dict get $point g_net]}]]
            } elseif {[dict get $point margin] < $least} {
                lappend problems [format "start-up margin %s: %.3f of the follower conductance, less than %.3f" \
                    $where [dict get $point margin] $least]
            }
            if {$name eq $cold && $code == 7 && [dict get $point vt] < [dict get $budgets vt_min]} {
                lappend problems [format "sink headroom %s: T %.3f V, less than %.2f V" \
                    $where [dict get $point vt] [dict get $budgets vt_min]]
            }
            if {[dict get $point vce] < [dict get $budgets vce_min]} {
                lappend problems [format "sensing pair out of range %s: X %.3f V above the tail, less than %.2f V" \
                    $where [dict get $point vce] [dict get $budgets vce_min]]
            }
            if {[dict get $point g_x] > [dict get $budgets gx_max]} {
                lappend problems [format "conductance on X %s: %.4f mS, more than %.4f mS" $where \
                    [expr {1e3 * [dict get $point g_x]}] [expr {1e3 * [dict get $budgets gx_max]}]]
            }
            if {[dict get $corner process] eq "ss" && [dict get $point growth] > [dict get $budgets growth_max]} {
                lappend problems [format "growth time %s: %.1f ns to %.0f mV, more than %.0f ns" $where \
                    [expr {1e9 * [dict get $point growth]}] [expr {1e3 * [dict get $budgets growth_amplitude]}] \
                    [expr {1e9 * [dict get $budgets growth_max]}]]
            }
        }

        # Frequency ratio of the trim
        set low [dict get $predictions $name 0 f0]
        set high [dict get $predictions $name 7 f0]
        if {$low > 0 && $high > 0} {
            set ratio [expr {$high / $low}]
            if {$ratio < [dict get $budgets ratio_min]} {
                lappend problems [format "frequency ratio at %s: %.3f from code 0 to code 7, less than %.2f" \
                    $name $ratio [dict get $budgets ratio_min]]
            }
        }

        # Code-7 supply current, each branch with its own spread
        set current [::gyrosize::bias::supply $design $reference 7 $name]
        set held [expr {[dict get $budgets current_share] * $budget}]
        if {$current > $held * (1 + 1e-9)} {
            lappend problems [format "code-7 current with each branch's spread at %s: %.3f mA, more than %.3f mA" \
                $name [expr {1e3 * $current}] [expr {1e3 * $held}]]
        }
    }
    lappend problems {*}[::gyrosize::bias::settling_broken $settling]
    return $problems
}

# Return the operating point at the slow cold corner and code 7, where the
# architecture sets its budgets, and whether it keeps them
proc ::gyrosize::design::dc_report {predictions corners} {
    variable budgets
    set cold [::gyrosize::flow::dc_corner $corners]
    set point [dict get $predictions $cold 7]
    set kept [expr {[dict get $point vsd] >= [dict get $budgets vsd_min]
        && [dict get $point vbc] <= [dict get $budgets vbc_max]}]
    list $cold [dict get $point vsd] [dict get $point vbc] $kept
}

# Return the least amplitude rank of a design at the codes whose amplitude is held
proc ::gyrosize::design::least_swing {predictions} {
    variable budgets
    set least inf
    dict for {name codes} $predictions {
        dict for {code point} $codes {
            if {$code in [dict get $budgets amplitude_codes] && [dict exists $point swing]} {
                set least [expr {min($least, [dict get $point swing])}]
            }
        }
    }
    return $least
}

# Return the least margin of a design over every corner and code
proc ::gyrosize::design::least_margin {predictions} {
    set least inf
    dict for {name codes} $predictions {
        dict for {code point} $codes {
            set least [expr {min($least, [dict get $point margin])}]
        }
    }
    return $least
}
