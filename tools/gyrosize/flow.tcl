# Sizing flow: passes, load choice and search

namespace eval ::gyrosize::flow {
    variable pi [expr {acos(-1)}]
}

# Run the bias pass at every corner and return its figures by corner
# Each load is a run of its own, so that a load that cannot carry the largest
# current spoils only its own points.
proc ::gyrosize::flow::bias_pass {kit corners design loads currents workdir workers pass} {
    set jobs {}
    set expected [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set runs [list followers [list $loads {followers reference}]]
        foreach load $loads {
            lappend runs load[lsearch $loads $load] [list [list $load] {loads}]
        }
        foreach {part setting} $runs {
            lassign $setting runLoads parts
            lassign [::gyrosize::devices::bias_deck $kit $corner $design $runLoads $currents \
                [dict get $design ref_current] $parts] deck names
            lappend jobs [list $name/$part [file join $workdir $pass bias $name $part] $deck]
            dict set expected $name/$part $names
        }
    }
    set runs [::gyrosize::spice::run $kit $jobs $workers]

    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict create]
        foreach job $jobs {
            lassign $job key folder
            if {[string match $name/* $key]} {
                set part [lindex [split $key /] 1]
                dict set figures $part [::gyrosize::spice::figures [dict get $runs $key] \
                    [dict get $expected $key] "bias pass at $name ($folder)"]
            }
        }
        set common [dict get $figures followers]
        set data [dict create name $name vdd [dict get $corner vdd] temp [dict get $corner temp] \
            currents $currents vbe_ref [dict get $common vbe_ref] r_ref [dict get $common r_ref]]
        foreach load $loads {
            set found [dict get $figures load[lsearch $loads $load]]
            set points {}
            foreach current $currents {
                set tag l0_[lsearch $currents $current]
                lappend points [dict create vx [dict get $found vx_$tag] vg [dict get $found vg_$tag] \
                    vb1 [dict get $found vb1_$tag] vc1 [dict get $found vc1_$tag] dt1 [dict get $found dt1_$tag] \
                    ib1 [dict get $found ib1_$tag] gl [dict get $found gl_$tag]]
            }
            dict set data loads $load $points
        }
        set points {}
        foreach current $currents {
            set k [lsearch $currents $current]
            lappend points [dict create vb2 [dict get $common vb2_$k] vc2 [dict get $corner vdd] \
                dt2 [dict get $common dt2_$k] vgn [dict get $common vgn_$k] vdn [dict get $design v_tank]]
        }
        dict set data followers $points
        dict set result $name $data
    }
    return $result
}

# Return the slow corner at the lowest temperature, where the DC budgets hold
proc ::gyrosize::flow::dc_corner {corners} {
    set slow {}
    foreach corner $corners {
        if {[dict get $corner process] eq "ss"} {
            lappend slow $corner
        }
    }
    if {![llength $slow]} {
        error "gyrosize: the limits file has no slow corner for the DC budgets"
    }
    dict get [::gyrosize::design::least $slow {apply {{corner} {dict get $corner temp}}}] name
}

# Return a load's figures at a code-7 current: the least X over every
# corner, and the load's greatest output conductance at codes 0 and 7 over
# every corner at the smallest trim ratio
proc ::gyrosize::flow::load_figures {bias load top corners} {
    set lowest inf
    foreach corner $corners {
        set data [dict get $bias [dict get $corner name]]
        set op [::gyrosize::design::interpolate [dict get $data currents] [dict get $data loads $load] $top]
        set lowest [expr {min($lowest, [dict get $op vx])}]
    }
    set most 0.0
    set ratio [lindex [dict get $::gyrosize::design::choices ratio] 0]
    foreach corner $corners {
        set data [dict get $bias [dict get $corner name]]
        foreach current [list [expr {$top / $ratio}] $top] {
            set op [::gyrosize::design::interpolate [dict get $data currents] [dict get $data loads $load] $current]
            set most [expr {max($most, [dict get $op gl])}]
        }
    }
    list $lowest $most
}

# Return each code-7 current to try, largest first, with the loads that keep X
# above the sensing pair's range at every corner and whose own output
# conductance leaves room on X for the chains
proc ::gyrosize::flow::dc_candidates {bias loads top corners} {
    set budgets $::gyrosize::design::budgets
    set tops {}
    set lowest [expr {[lindex $::gyrosize::design::grid 0] * [lindex [dict get $::gyrosize::design::choices ratio] end]}]
    for {set current $top} {$current >= $lowest} {set current [expr {$current * 0.96}]} {
        lappend tops [expr {floor(1e7 * $current) / 1e7}]
    }
    set result {}
    foreach current $tops {
        set fitting {}
        foreach load $loads {
            lassign [load_figures $bias $load $current $corners] leastX most
            if {$most <= [dict get $budgets load_share] * [dict get $budgets gx_max]
                    && $leastX >= [dict get $::gyrosize::design::template v_tail] + [dict get $budgets vce_min]} {
                lappend fitting $load
            }
        }
        if {[llength $fitting]} {
            lappend result $current $fitting
        }
    }
    if {![llength $result]} {
        error "gyrosize: refused, no load keeps X in the sensing pair's range with room on X for the chains"
    }
    return $result
}

# Return the least margin of the reference candidate with a load at a
# code-7 current, or -Inf where it cannot reach the target
proc ::gyrosize::flow::reference_score {characterised design corners top target} {
    set choices $::gyrosize::design::choices
    set reference [dict merge $design [dict get $choices reference]]
    dict set reference side_currents [::gyrosize::design::code_currents $top [dict get $reference trim_ratio]]
    set tuned [tune $characterised $reference $target]
    if {$tuned eq {}} {
        return -Inf
    }
    screen $characterised $tuned $corners
}

# Return the points of the small-signal pass from the bias pass of one corner
proc ::gyrosize::flow::signal_points {data design load} {
    set points {}
    foreach current [dict get $data currents] loadOp [dict get $data loads $load] \
            follower [dict get $data followers] {
        set k [llength $points]
        lappend points [dict create index $k \
            q1 [dict create volts [list [dict get $loadOp vb1] [dict get $loadOp vc1] [dict get $design v_tail]] \
                dtemp [dict get $loadOp dt1]] \
            q2 [dict create volts [list [dict get $follower vb2] [dict get $follower vc2] [dict get $design v_tank]] \
                dtemp [dict get $follower dt2]] \
            load [dict create width [lindex $load 0] volts [list [dict get $loadOp vx] [dict get $loadOp vg]]] \
            sink [dict create volts [list [dict get $follower vdn] [dict get $follower vgn]]]]
    }
    return $points
}

# Run the small-signal pass and return the characterised data by corner
proc ::gyrosize::flow::signal_pass {kit corners design bias load passives fref workdir workers pass} {
    variable pi
    set omega [expr {2 * $pi * $fref}]
    set jobs {}
    set expected [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set points [signal_points [dict get $bias $name] $design $load]
        lassign [::gyrosize::devices::signal_deck $kit $corner $design $points $passives $fref] deck names
        lappend jobs [list $name [file join $workdir $pass signal $name] $deck]
        dict set expected $name $names

        # Switches at the bias of the middle current, code 4 in a final pass
        set middle [expr {[llength $points] / 2}]
        set point [lindex $points $middle]
        set volts [dict create vb1 [lindex [dict get $point q1 volts] 0] \
            ib1 [dict get [lindex [dict get $bias $name loads $load] $middle] ib1] \
            vx [lindex [dict get $point load volts] 0] vg [lindex [dict get $point load volts] 1] \
            vy [lindex [dict get $point q2 volts] 0]]
        lassign [::gyrosize::devices::switch_deck $kit $corner $design $volts $fref] deck names
        lappend jobs [list $name/switches [file join $workdir $pass switches $name] $deck]
        dict set expected $name/switches $names
    }
    set runs [::gyrosize::spice::run $kit $jobs $workers]

    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [::gyrosize::spice::figures [dict get $runs $name] [dict get $expected $name] \
            "small-signal pass at $name ([dict get $runs $name folder])"]
        set biasData [dict get $bias $name]
        set data [dict create name $name pass $pass vdd [dict get $corner vdd] temp [dict get $corner temp] \
            omega $omega currents [dict get $biasData currents] \
            vbe_ref [dict get $biasData vbe_ref] r_ref [dict get $biasData r_ref]]
        dict set data switches [::gyrosize::spice::figures [dict get $runs $name/switches] \
            [dict get $expected $name/switches] "switches at $name ([dict get $runs $name/switches folder])"]

        # Devices at each current, each checked against the current it was biased at
        set points {}
        foreach current [dict get $biasData currents] loadOp [dict get $biasData loads $load] {
            set k [llength $points]
            set q1 [::gyrosize::devices::npn_data $figures q1_$k $omega]
            set q2 [::gyrosize::devices::npn_data $figures q2_$k $omega]
            set unit [expr {$current / [dict get $design q1_units]}]
            foreach {role device wanted} [list q1 $q1 $unit q2 $q2 $current] {
                if {abs([dict get $device ic] - $wanted) > 0.01 * $wanted} {
                    error [format "gyrosize: at %s the %s copy carries %.2f uA, not the %.2f uA of the bias pass" \
                        $name $role [expr {1e6 * [dict get $device ic]}] [expr {1e6 * $wanted}]]
                }
            }
            lappend points [dict create q1 $q1 q2 $q2 \
                load [::gyrosize::devices::mos_data $figures load_$k $omega] \
                sink [::gyrosize::devices::mos_data $figures sink_$k $omega] \
                op [dict create vx [dict get $loadOp vx] vb1 [dict get $loadOp vb1] vg [dict get $loadOp vg]]]
        }
        dict set data points $points

        # Passives
        set rppdPoints [dict create]
        set index 0
        foreach passive $passives {
            lassign $passive kind width length
            set c [dict get $figures c_p$index]
            switch -- $kind {
                rppd {
                    set r [dict get $figures r_p$index]
                    dict set data rf_exact $width $length [dict create r $r c $c]
                    dict lappend rppdPoints $width [list $length $r $c]
                }
                rhigh {
                    dict set data segment [dict create r [dict get $figures r_p$index] c $c]
                }
                cmim {
                    dict set data cmim_exact $width $c
                    dict lappend data cmim_points [list $width $c]
                }
            }
            incr index
        }

        # Straight lines through the first two lengths and sides
        dict for {width found} $rppdPoints {
            lassign [lindex $found 0] l1 r1 c1
            lassign [lindex $found 1] l2 r2 c2
            if {[llength $found] >= 2} {
                dict set data rppd $width [list $l1 $r1 $c1 $l2 $r2 $c2]
            }
        }
        set found [dict get $data cmim_points]
        dict set data cmim [concat [lindex $found 0] [lindex $found 1]]
        dict set result $name $data
    }
    return $result
}

# Return the rppd, rhigh and cap_cmim devices that a pass characterises
proc ::gyrosize::flow::passives {design widths lengths sides} {
    set list {}
    foreach width $widths {
        foreach length $lengths {
            lappend list [list rppd $width $length]
        }
    }
    lappend list [list rhigh [dict get $design rhigh_w] [dict get $design rhigh_l]]
    foreach side $sides {
        lappend list [list cmim $side $side]
    }
    return $list
}

# Return f0 at tt and code 4
proc ::gyrosize::flow::nominal_f0 {characterised design} {
    set data [dict get $characterised tt]
    set current [lindex [dict get $design side_currents] 4]
    set devices [::gyrosize::design::devices_at $data $design $current]
    set model [::gyrosize::tank::model $design $devices]
    dict get [::gyrosize::tank::resonance $model] f0
}

# Set the tank capacitors' side so that f0 at tt and code 4 meets the target
# 1/f0^2 is close to a straight line in the tank capacitance, so a secant on
# that line, kept inside the bracket, converges in a few steps.
proc ::gyrosize::flow::tune {characterised design target} {
    set choices $::gyrosize::design::choices
    set data [dict get $characterised tt]
    set low [dict get $choices ct_low]
    set high [dict get $choices ct_high]
    dict set design ct_side $low
    if {[catch {nominal_f0 $characterised $design} fLow] || $fLow < $target} {
        return {}
    }
    dict set design ct_side $high
    if {[catch {nominal_f0 $characterised $design} fHigh] || $fHigh > $target} {
        return {}
    }
    set want [expr {1.0 / ($target * $target)}]
    for {set k 0} {$k < 30} {incr k} {
        # Secant on 1/f0^2 against capacitance between the bracket's ends
        set cLow [::gyrosize::design::cmim $data $low]
        set cHigh [::gyrosize::design::cmim $data $high]
        set yLow [expr {1.0 / ($fLow * $fLow)}]
        set yHigh [expr {1.0 / ($fHigh * $fHigh)}]
        set side [expr {0.5 * ($low + $high)}]
        if {$yHigh > $yLow} {
            set c [expr {$cLow + ($want - $yLow) * ($cHigh - $cLow) / ($yHigh - $yLow)}]
            if {$c > $cLow && $c < $cHigh} {
                set side [::gyrosize::design::cmim_side $data $c]
            }
        }
        if {$side <= $low || $side >= $high} {
            set side [expr {0.5 * ($low + $high)}]
        }
        dict set design ct_side $side
        if {[catch {nominal_f0 $characterised $design} f]} {
            return {}
        }
        if {abs($f - $target) < 1e-4 * $target || ($high - $low) < 0.002} {
            break
        }
        if {$f > $target} {
            set low $side
            set fLow $f
        } else {
            set high $side
            set fHigh $f
        }
    }

    # Keep the side on a 10 nm grid
    dict set design ct_side [expr {round($side * 100) / 100.0}]
    return $design
}

# Return a candidate's screening score: its least swing rank at tt and code 4
# and at every corner at code 0, or -Inf where one of them does not start
proc ::gyrosize::flow::screen {characterised design corners} {
    set currents [dict get $design side_currents]
    set points [list [list tt [lindex $currents 4]]]
    foreach corner $corners {
        lappend points [list [dict get $corner name] [lindex $currents 0]]
    }
    set least inf
    foreach point $points {
        lassign $point name current
        set found [::gyrosize::design::predict_point [dict get $characterised $name] $design $current]
        if {![dict exists $found swing] || [dict get $found margin] <= 0} {
            return -Inf
        }
        set least [expr {min($least, [dict get $found swing])}]
    }
    return $least
}

# Search the trim ratios, smallest first. At each, tune every candidate to the
# small-signal target, keep those that break no small-signal budget by their
# least swing rank, and let choose pick one of them; return the first choice.
proc ::gyrosize::flow::search {characterised design corners reference target budget top choose} {
    set choices $::gyrosize::design::choices
    set closest {}
    set closestProblems {}
    set refusals {}
    foreach ratio [dict get $choices ratio] {
        dict set design trim_ratio $ratio
        dict set design side_currents [::gyrosize::design::code_currents $top $ratio]
        ::gyrosize::design::progress [format "search: trim ratio %.2f, code-4 side current %.1f uA" \
            $ratio [expr {1e6 * [lindex [dict get $design side_currents] 4]}]]

        # Tune each candidate to the target and screen it
        set tuned {}
        foreach width [dict get $choices rf_w] {
            foreach length [dict get $choices rf_l] {
                foreach side [dict get $choices c1_side] {
                    set candidate [dict merge $design [dict create rf_w $width rf_l $length c1_side $side]]
                    set candidate [tune $characterised $candidate $target]
                    if {$candidate eq {}} {
                        continue
                    }
                    set score [screen $characterised $candidate $corners]
                    if {$score > -Inf} {
                        lappend tuned [list $score $candidate]
                    }
                }
            }
        }
        if {![llength $tuned]} {
            ::gyrosize::design::progress "search: no candidate reaches the target and starts at this ratio"
            continue
        }
        set tuned [lsort -real -decreasing -index 0 $tuned]

        # Predict the candidates at every corner and code in the order of
        # their rank, until enough keep every small-signal budget
        set feasible {}
        foreach item [lrange $tuned 0 [expr {[dict get $choices predicted] - 1}]] {
            if {[llength $feasible] >= [dict get $choices screened]} {
                break
            }
            set candidate [lindex $item 1]
            set predictions [::gyrosize::design::predict $characterised $candidate $corners]
            set problems [::gyrosize::design::broken $predictions $candidate $corners $reference $target $budget \
                [::gyrosize::bias::settling $characterised $candidate $corners]]
            if {![llength $problems]} {
                lappend feasible [list [::gyrosize::design::least_swing $predictions] $candidate]
            } elseif {$closest eq {} || [llength $problems] < [llength $closestProblems]} {
                set closest $candidate
                set closestProblems $problems
            }
        }
        if {![llength $feasible]} {
            continue
        }
        set kept {}
        foreach item [lsort -real -decreasing -index 0 $feasible] {
            ::gyrosize::design::progress [format "search: kept Rf %.1f x %.1f um, C1 %.1f um, CT %.2f um, least swing rank %.3f" \
                [dict get [lindex $item 1] rf_w] [dict get [lindex $item 1] rf_l] \
                [dict get [lindex $item 1] c1_side] [dict get [lindex $item 1] ct_side] [lindex $item 0]]
            lappend kept [lindex $item 1]
        }
        set kept [lrange $kept 0 [expr {[dict get $choices large_candidates] - 1}]]
        if {[catch {{*}$choose $kept} chosen]} {
            if {![string match "gyrosize: refused*" $chosen]} {
                return -code error -errorinfo $::errorInfo $chosen
            }
            ::gyrosize::design::progress "search: [string map {"gyrosize: " ""} [lindex [split $chosen \n] 0]]"
            lappend refusals $chosen
            continue
        }
        return $chosen
    }
    if {[llength $refusals]} {
        error [lindex $refusals end]
    }
    set shown [lrange $closestProblems 0 7]
    if {$closest eq {}} {
        error "gyrosize: no candidate reaches [format %.3f [expr {$target / 1e9}]] GHz at tt and code 4"
    }
    error "gyrosize: refused, no sizing meets every budget; the closest breaks:\n  [join $shown "\n  "]"
}

# Size a tank for a target frequency and a power budget
proc ::gyrosize::flow::size {options} {
    set design $::gyrosize::design::template
    set choices $::gyrosize::design::choices
    set kit [::gyrosize::kit::check [dict get $options kit]]
    set workdir [dict get $options work]
    set workers [dict get $options jobs]

    # Read the specification and hold the target and the budget to it
    set limits [::gyrosize::limits::read_file [dict get $options limits]]
    set corners [::gyrosize::limits::corners $limits]
    foreach corner $corners {
        ::gyrosize::kit::check_corner $corner
    }
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    if {"tt" ni $names} {
        error "gyrosize: the limits file has no corner tt"
    }
    set target [expr {[dict get $options target] * 1e9}]
    set budget [expr {[dict get $options budget] * 1e-3}]
    check_request $limits $target $budget
    if {[dict get $options reference] ni $::gyrosize::design::references} {
        error "gyrosize: reference [dict get $options reference] is not one of [join $::gyrosize::design::references {, }]"
    }
    ::gyrosize::design::progress [format "target %.3f GHz, budget %.3f mA, kit %s, %d corners" \
        [expr {$target / 1e9}] [expr {$budget * 1e3}] $kit [llength $corners]]

    # Read the extracted wiring that the sizing adds to its tank
    if {[dict exists $options wiring] && [dict get $options wiring] ne ""} {
        set table [::gyrosize::wiring::read [dict get $options wiring]]
        dict set design wiring_table $table
        dict set design wiring_half [::gyrosize::wiring::half $table]
        ::gyrosize::design::progress "wiring: [dict get $options wiring]"
    } else {
        ::gyrosize::design::progress "wiring: none, the tank is sized as drawn in the schematic"
    }

    # Aim the small-signal search above the target by the usual fall of f0
    # at full swing; the lumped model sets the final tank capacitance
    set targetSmall [expr {$target / [dict get $::gyrosize::design::budgets large_ratio]}]

    # Size the reference and run it at every corner
    set reference [::gyrosize::bias::size_reference $kit $corners $design $workdir $workers]
    dict set design ref_r1_l [dict get $reference r1_l]
    dict set design ref_r2_l [dict get $reference r2_l]
    ::gyrosize::design::progress [format "reference: R1 %.1f um, R2 %.1f um, %.3f uA a unit at tt after %d runs" \
        [dict get $reference r1_l] [dict get $reference r2_l] [expr {1e6 * [dict get $reference current]}] \
        [dict get $reference runs]]
    foreach corner $corners {
        set name [dict get $corner name]
        ::gyrosize::design::progress [format "reference at %s: %.3f uA, spread %.3f" $name \
            [expr {1e6 * [dict get $reference corners $name iref]}] [dict get $reference spreads $name]]
    }

    # Characterise the buffer's input at tt
    set tt [corner_named $corners tt]
    set buffer [::gyrosize::buffer::characterise $kit $tt $design $workdir]
    lassign [::gyrosize::buffer::input_at [dict get $buffer table] $targetSmall] cin gin
    dict set design buffer_cin $cin
    ::gyrosize::design::progress [format "buffer: input %.2f fF and %+.2f uS at %.3f GHz, tt, the small-signal target" \
        [expr {1e15 * $cin}] [expr {1e6 * $gin}] [expr {$targetSmall / 1e9}]]

    # Keep a given tank and size only the bias cell and the buffer for it
    set kept [expr {[dict exists $options tank] && [dict get $options tank] ne ""}]
    if {$kept} {
        set chosen [dict merge $design [::gyrosize::output::read_tank [dict get $options tank]]]
        set fref $targetSmall
        set kind [dict get $options reference]
        set measured [dict get $reference spreads]
        ::gyrosize::design::progress "tank: kept from [dict get $options tank]"
    }

    # Bias every device at every characterised current
    if {!$kept} {
        set loads {}
        foreach width [dict get $choices load_w] {
            foreach chain [dict get $choices chains] {
                lappend loads [list $width {*}$chain]
            }
        }
        set grid $::gyrosize::design::grid
        ::gyrosize::design::progress "bias pass: [llength $grid] currents, [llength $loads] loads, [llength $corners] corners"
        set bias [bias_pass $kit $corners $design $loads $grid $workdir $workers search]

        # Set the code-7 current from the budget and the reference's spread
        set measured [dict get $reference spreads]
        set kinds [dict create]
        foreach kind $::gyrosize::design::references {
            dict set kinds $kind [::gyrosize::design::spreads $kind $bias $corners $measured]
            lassign [::gyrosize::design::worst_spread [dict get $kinds $kind]] worstName worst
            ::gyrosize::design::progress [format "reference spread, %s: up to %.3f at %s" $kind $worst $worstName]
        }
        set kind [dict get $options reference]
        dict set reference spreads [dict get $kinds $kind]
        set spread [lindex [::gyrosize::design::worst_spread [dict get $reference spreads]] 1]
        set held [expr {[dict get $::gyrosize::design::budgets current_share] * $budget}]
        set top [::gyrosize::bias::top_current $design $reference $held $spread]
        ::gyrosize::design::progress [format "reference %s: spread up to %.3f, code-7 side current at most %.1f uA" \
            $kind $spread [expr {$top * 1e6}]]
        set lowest [expr {$top / [lindex [dict get $choices ratio] end]}]
        if {$lowest < [lindex $grid 0]} {
            error [format "gyrosize: refused, the budget of %.3f mA leaves %.1f uA a side at code 7, too little to size" \
                [expr {$budget * 1e3}] [expr {$top * 1e6}]]
        }
        if {$top > [lindex $grid end]} {
            set top [lindex $grid end]
        }

        # Try the largest code-7 currents first and, at each, the loads in the
        # order of their margin with a reference candidate
        set fref $targetSmall
        set failures {}
        set chosen {}
        set tries 0
        set signals [dict create]
        foreach {current fitting} [dc_candidates $bias $loads $top $corners] {
            set scored {}
            foreach load $fitting {
                lassign $load width sense divider
                set trial [dict merge $design [dict create load_w $width rs_segments $sense rd_segments $divider]]
                if {![dict exists $signals $load]} {
                    ::gyrosize::design::progress [format "small-signal pass: load %.0f um, chains of %d and %d segments" \
                        $width $sense $divider]
                    set passiveList [passives $trial [dict get $choices rf_w] {2.0 8.0} {5.0 20.0}]
                    dict set signals $load [signal_pass $kit $corners $trial $bias $load $passiveList $fref \
                        $workdir $workers search]
                }
                set score [reference_score [dict get $signals $load] $trial $corners $current $targetSmall]
                lappend scored [list $score $load $trial]
            }
            foreach item [lsort -real -decreasing -index 0 $scored] {
                lassign $item score load trial
                if {$tries >= [dict get $choices tries] || $score == -Inf} {
                    break
                }
                incr tries
                ::gyrosize::design::progress [format "search: load %.0f um, chains of %d and %d, code-7 side current %.1f uA, reference margin %.3f" \
                    {*}$load [expr {1e6 * $current}] $score]
                set choose [list large_choose $kit [dict get $signals $load] $corners $reference $target $budget \
                    [file join $workdir large] $workers]
                if {[catch {search [dict get $signals $load] $trial $corners $reference $targetSmall $budget $current $choose} found]} {
                    if {![string match "gyrosize: *" $found]} {
                        return -code error -errorinfo $::errorInfo $found
                    }
                    foreach line [lrange [split $found \n] 0 3] {
                        ::gyrosize::design::progress "search: [string trim [string map {"gyrosize: " ""} $line]]"
                    }
                    lappend failures $found
                    continue
                }
                set chosen $found
                break
            }
            if {$chosen ne {} || $tries >= [dict get $choices tries]} {
                break
            }
        }
        if {$chosen eq {}} {
            if {![llength $failures]} {
                error "gyrosize: refused, no load and current reach the target"
            }
            error [lindex $failures 0]
        }

    }

    # Characterise the chosen design at its own currents and sizes
    ::gyrosize::design::progress "final pass: the chosen sizes at their own currents"
    lassign [characterise_design $kit $corners $chosen $fref $workdir $workers final] finalBias final
    set finalKinds [dict create]
    foreach other $::gyrosize::design::references {
        dict set finalKinds $other [::gyrosize::design::spreads $other $finalBias $corners $measured]
    }
    dict set reference spreads [dict get $finalKinds $kind]

    # Load each tank node with the buffer's input at the predicted f0
    set f0 [nominal_f0 $final $chosen]
    lassign [::gyrosize::buffer::input_at [dict get $buffer table] $f0] cin gin
    dict set chosen buffer_cin $cin
    ::gyrosize::design::progress [format "buffer: input %.2f fF and %+.2f uS at %.3f GHz, the predicted f0 at tt and code 4" \
        [expr {1e15 * $cin}] [expr {1e6 * $gin}] [expr {$f0 / 1e9}]]

    # Size the bias cell's mirrors and the vbq1 replica for the chosen tank
    set chosen [dict merge $chosen [::gyrosize::bias::widths $chosen [dict get $reference current]]]
    set vbq1 [dict get $final tt switches vbq1]
    set replica [::gyrosize::bias::replica $kit $tt $chosen [dict get $reference current] $vbq1 $workdir]
    dict set chosen re1_l [dict get $replica length]
    ::gyrosize::design::progress [format "bias cell: trim legs %.2f and %.2f um, replica %.2f um over %.1f um of rppd for vbq1 %.3f V, buffer bias %.2f um" \
        [dict get $chosen trim_w0] [dict get $chosen trim_w1] [dict get $chosen rep_p_w] \
        [dict get $chosen re1_l] $vbq1 [dict get $chosen buf_bias_p_w]]

    # Predict and hold every budget on the final data
    ::gyrosize::design::progress "predictions: [llength $corners] corners, 8 codes"
    set predictions [::gyrosize::design::predict $final $chosen $corners]
    set settling [::gyrosize::bias::settling $final $chosen $corners]
    set problems [::gyrosize::design::broken $predictions $chosen $corners $reference $target $budget $settling]
    dict for {name bases} $settling {
        set parts {}
        dict for {base figures} $bases {
            lappend parts [format "%s %.2f ns (%.0f Ohm, %.0f fF, %.3f V)" [::gyrosize::bias::base_name $base] \
                [expr {1e9 * [dict get $figures t]}] [dict get $figures r] [expr {1e15 * [dict get $figures c]}] \
                [dict get $figures v]]
        }
        ::gyrosize::design::progress "bias settling at $name: [join $parts {, }]"
    }
    set branches [::gyrosize::bias::branches $chosen $reference 7]
    set parts {}
    dict for {branch value} $branches {
        lappend parts [format "%s %.1f" $branch [expr {1e6 * $value}]]
    }
    set supply [::gyrosize::bias::supply $chosen $reference 7]
    lassign [::gyrosize::design::worst_spread [dict get $reference spreads]] worstName worst
    ::gyrosize::design::progress [format "code-7 supply at tt: %.3f mA (%s uA), %.3f mA with the spread at %s" \
        [expr {1e3 * $supply}] [join $parts {, }] [expr {1e3 * $supply * $worst}] $worstName]

    # Settled amplitude and large-signal f0 from the lumped model
    ::gyrosize::design::progress "large signal: [llength $corners] corners, 8 codes"
    set large [::gyrosize::large::predict $kit $corners $chosen $::gyrosize::design::codes \
        [dict get $chosen wiring_table] $predictions [file join $workdir final large] $workers]
    lappend problems {*}[large_broken $large $corners $target]
    if {[llength $problems]} {
        error "gyrosize: refused, the chosen sizing breaks:\n  [join $problems "\n  "]"
    }
    foreach line [large_short $large $corners] {
        ::gyrosize::design::progress "reported, not held: $line"
    }
    dict create design $chosen predictions $predictions large $large spreads [dict get $reference spreads] \
        corners $corners target $target budget $budget characterised $final reference $reference \
        kinds $finalKinds buffer $buffer buffer_frequency $f0 settling $settling replica $replica vbq1 $vbq1
}

# Characterise a design at its own currents and sizes; return bias and data
proc ::gyrosize::flow::characterise_design {kit corners design fref workdir workers pass} {
    set load [list [dict get $design load_w] [dict get $design rs_segments] [dict get $design rd_segments]]
    set currents [dict get $design side_currents]
    set bias [bias_pass $kit $corners $design [list $load] $currents $workdir $workers $pass]
    set sides {5.0 20.0}
    foreach cap {c1 ct cc cx c3 buf_cin} {
        if {[dict get $design ${cap}_side] > 0} {
            lappend sides [dict get $design ${cap}_side]
        }
    }
    set lengths [lsort -unique -real [list 2.0 8.0 [dict get $design rf_l]]]
    set passiveList [passives $design [list [dict get $design rf_w]] $lengths [lsort -unique -real $sides]]
    set data [signal_pass $kit $corners $design $bias $load $passiveList $fref $workdir $workers $pass]
    list $bias $data
}

# Refuse a target or a budget outside the specification
proc ::gyrosize::flow::check_request {limits target budget} {
    set row [::gyrosize::limits::row $limits f0]
    set low [expr {[dict get $row min] * 1e9}]
    set high [expr {[dict get $row max] * 1e9}]
    if {![string is double -strict $target] || $target < $low * (1 - 1e-12) || $target > $high * (1 + 1e-12)} {
        error [format "gyrosize: refused, target %.6g GHz is outside the specification's f0 row, %.3g to %.3g GHz" \
            [expr {$target / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    set row [::gyrosize::limits::row $limits supply_current]
    set most [expr {[dict get $row max] * 1e-3}]
    if {![string is double -strict $budget] || $budget <= 0 || $budget > $most * (1 + 1e-12)} {
        error [format "gyrosize: refused, power budget %.6g mA is outside the specification's supply_current row, at most %.3g mA" \
            [expr {$budget * 1e3}] [expr {$most * 1e3}]]
    }
}

# Return the corner of a name
proc ::gyrosize::flow::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "gyrosize: the limits file has no corner $name"
}

# Tune each candidate's tank capacitance until the lumped model's f0 at tt and
# code 4 meets the target; return the candidates that reach it
# The first step retunes the small-signal f0 by the ratio of the large-signal
# f0 to it; later steps take a secant on 1/f0^2 against the tank capacitance.
proc ::gyrosize::flow::large_tune {kit characterised candidates corners target workdir workers} {
    set budgets $::gyrosize::design::budgets
    set choices $::gyrosize::design::choices
    set data [dict get $characterised tt]
    set tt [corner_named $corners tt]
    set code [dict get $budgets nominal_code]
    set open {}
    set index 0
    foreach candidate $candidates {
        lappend open [list $index $candidate {}]
        incr index
    }
    set reached {}
    for {set round 1} {$round <= [dict get $budgets large_rounds] && [llength $open]} {incr round} {
        set points {}
        foreach item $open {
            lassign $item index candidate
            lappend points [list tune/r$round/k$index $tt $candidate $code [dict get $candidate wiring_table] \
                [nominal_f0 $characterised $candidate]]
        }
        set measured [::gyrosize::large::run_points $kit $points $workdir $workers]
        set next {}
        foreach item $open {
            lassign $item index candidate history
            set found [dict get $measured tune/r$round/k$index]
            if {![dict get $found alive]} {
                ::gyrosize::design::progress [format "large signal: candidate %d does not oscillate at tt, code %d, CT %.2f um" \
                    $index $code [dict get $candidate ct_side]]
                continue
            }
            set fLarge [dict get $found frequency]
            set f0 [nominal_f0 $characterised $candidate]
            set side [dict get $candidate ct_side]
            lappend history [list [::gyrosize::design::cmim $data $side] $fLarge]
            ::gyrosize::design::progress [format "large signal: candidate %d, round %d: %.3f GHz against %.3f GHz small-signal, %.0f mV, CT %.2f um" \
                $index $round [expr {$fLarge / 1e9}] [expr {$f0 / 1e9}] [expr {1e3 * [dict get $found vpp]}] $side]
            if {abs($fLarge - $target) <= [dict get $budgets large_share] * $target} {
                lappend reached $candidate
                continue
            }
            if {[llength $history] == 1} {
                set retuned [tune $characterised $candidate [expr {$target * $f0 / $fLarge}]]
            } else {
                lassign [lindex $history end-1] cOld fOld
                lassign [lindex $history end] cNew fNew
                set yOld [expr {1.0 / ($fOld * $fOld)}]
                set yNew [expr {1.0 / ($fNew * $fNew)}]
                set want [expr {1.0 / ($target * $target)}]
                set retuned {}
                if {$yNew != $yOld} {
                    set c [expr {$cNew + ($want - $yNew) * ($cNew - $cOld) / ($yNew - $yOld)}]
                    set low [::gyrosize::design::cmim $data [dict get $choices ct_low]]
                    set high [::gyrosize::design::cmim $data [dict get $choices ct_high]]
                    if {$c >= $low && $c <= $high} {
                        set retuned [dict replace $candidate ct_side \
                            [expr {round(100 * [::gyrosize::design::cmim_side $data $c]) / 100.0}]]
                    }
                }
            }
            if {$retuned eq {}} {
                ::gyrosize::design::progress [format "large signal: candidate %d cannot be tuned to the target" $index]
                continue
            }
            lappend next [list $index $retuned $history]
        }
        set open $next
    }
    return $reached
}

# Return the least amplitude of a large-signal prediction at the held codes
proc ::gyrosize::flow::least_amplitude {large} {
    set least inf
    dict for {name codes} $large {
        dict for {code point} $codes {
            if {$code in [dict get $::gyrosize::design::budgets amplitude_codes]} {
                set least [expr {min($least, [dict get $point vpp])}]
            }
        }
    }
    return $least
}

# Return every large-signal budget that a prediction breaks
proc ::gyrosize::flow::large_broken {large corners target} {
    set budgets $::gyrosize::design::budgets
    set problems {}
    set code [dict get $budgets nominal_code]
    set point [dict get $large tt $code]
    if {![dict get $point alive]} {
        lappend problems "no large-signal oscillation at tt, code $code"
    } elseif {abs([dict get $point frequency] - $target) > [dict get $budgets large_share] * $target} {
        lappend problems [format "large-signal frequency: %.3f GHz at tt, code %d, against %.3f GHz" \
            [expr {[dict get $point frequency] / 1e9}] $code [expr {$target / 1e9}]]
    }
    foreach corner $corners {
        set name [dict get $corner name]
        set low [dict get $large $name 0]
        set high [dict get $large $name 7]
        if {![dict get $low alive] || ![dict get $high alive]} {
            lappend problems "no large-signal oscillation at $name, code [expr {[dict get $low alive] ? 7 : 0}]"
        } elseif {[dict get $high frequency] < [dict get $budgets large_ratio_min] * [dict get $low frequency]} {
            lappend problems [format "large-signal frequency ratio at %s: %.3f from code 0 to code 7, less than %.2f" \
                $name [expr {[dict get $high frequency] / [dict get $low frequency]}] [dict get $budgets large_ratio_min]]
        }
        dict for {code point} [dict get $large $name] {
            if {$code ni [dict get $budgets amplitude_codes]} {
                continue
            }
            if {![dict get $point alive]} {
                lappend problems "no large-signal oscillation at $name, code $code"
            }
        }
    }
    return [lsort -unique $problems]
}

# Return the points at the held codes whose settled amplitude falls short of
# the architecture's figure; the tool reports them and ranks designs by them
proc ::gyrosize::flow::large_short {large corners} {
    set budgets $::gyrosize::design::budgets
    set short {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach code [dict get $budgets amplitude_codes] {
            set point [dict get $large $name $code]
            if {[dict get $point vpp] < [dict get $budgets amplitude_min]} {
                lappend short [format "settled amplitude at %s, code %d: %.0f mV, less than %.0f mV" \
                    $name $code [expr {1e3 * [dict get $point vpp]}] [expr {1e3 * [dict get $budgets amplitude_min]}]]
            }
        }
    }
    return $short
}

# Choose among small-signal candidates by the lumped model: tune each to the
# target, then keep the one with the greatest least amplitude at codes 0 and 4
proc ::gyrosize::flow::large_choose {kit characterised corners reference target budget workdir workers candidates} {
    set budgets $::gyrosize::design::budgets
    set tuned [large_tune $kit $characterised $candidates $corners $target $workdir $workers]
    set scored {}
    set closest {}
    set index 0
    set points {}
    set kept {}
    foreach candidate $tuned {
        set predictions [::gyrosize::design::predict $characterised $candidate $corners]
        set problems [::gyrosize::design::broken $predictions $candidate $corners $reference $target $budget \
            [::gyrosize::bias::settling $characterised $candidate $corners]]
        if {[llength $problems]} {
            ::gyrosize::design::progress "large signal: a tuned candidate breaks [lindex $problems 0]"
            if {$closest eq {}} {
                set closest $problems
            }
            continue
        }
        foreach corner $corners {
            set name [dict get $corner name]
            foreach code [lsort -unique -integer [concat [dict get $budgets amplitude_codes] 0 7]] {
                lappend points [list amplitude/k$index/$name/c$code $corner $candidate $code \
                    [dict get $candidate wiring_table] [dict get $predictions $name $code f0]]
            }
        }
        lappend kept $index $candidate
        incr index
    }
    if {![llength $kept]} {
        if {$closest eq {}} {
            error "gyrosize: refused, no candidate oscillates at the target in the lumped model"
        }
        error "gyrosize: refused, no tuned candidate meets every budget; the first breaks:\n  [join $closest "\n  "]"
    }
    set measured [::gyrosize::large::run_points $kit $points $workdir $workers]
    set scored {}
    foreach {index candidate} $kept {
        set large [dict create]
        foreach corner $corners {
            set name [dict get $corner name]
            foreach code [lsort -unique -integer [concat [dict get $budgets amplitude_codes] 0 7]] {
                dict set large $name $code [dict get $measured amplitude/k$index/$name/c$code]
            }
        }
        set least [least_amplitude $large]
        set ratio [least_ratio $large]
        ::gyrosize::design::progress [format "large signal: candidate with Rf %.1f x %.1f um, C1 %.1f um, CT %.2f um: least amplitude %.0f mV, least ratio %.3f" \
            [dict get $candidate rf_w] [dict get $candidate rf_l] [dict get $candidate c1_side] \
            [dict get $candidate ct_side] [expr {1e3 * $least}] $ratio]
        lappend scored [list $least $ratio $candidate]
    }
    large_pick $scored
}

# Return the least large-signal frequency ratio from code 0 to code 7, or 0
# where either code does not oscillate
proc ::gyrosize::flow::least_ratio {large} {
    set least inf
    dict for {name codes} $large {
        set low [dict get $codes 0]
        set high [dict get $codes 7]
        set ratio [expr {[dict get $low alive] && [dict get $high alive]
            ? [dict get $high frequency] / [dict get $low frequency] : 0.0}]
        set least [expr {min($least, $ratio)}]
    }
    return $least
}

# Pick, of candidates scored {least_amplitude least_ratio candidate}, the one
# with the greatest least amplitude among those that keep the ratio budget
proc ::gyrosize::flow::large_pick {scored} {
    set budgets $::gyrosize::design::budgets
    set kept {}
    foreach item $scored {
        if {[lindex $item 1] >= [dict get $budgets large_ratio_min]} {
            lappend kept $item
        }
    }
    if {![llength $kept]} {
        error [format "gyrosize: refused, no tuned candidate keeps a large-signal frequency ratio of %.2f from code 0 to code 7" \
            [dict get $budgets large_ratio_min]]
    }
    set best [::gyrosize::design::greatest $kept {apply {{item} {lindex $item 0}}}]
    if {[lindex $best 0] <= 0.01} {
        error [format "gyrosize: refused, no tuned candidate oscillates at every corner at codes %s" \
            [join [dict get $budgets amplitude_codes] " and "]]
    }
    lindex $best 2
}

# Repeat passes until the small-signal f0 of a pass's sizing, predicted with the
# wiring of its own layout, lies within a share of the f0 it was sized for
# Each pass is called as {*}$pass NUMBER WIRING and returns a dict with sized
# (f0 with the wiring it was sized with), own (f0 with its own wiring) and
# wiring (its own wiring, for the next pass).
proc ::gyrosize::flow::settle {passes share pass wiring} {
    if {![string is integer -strict $passes] || $passes < 1} {
        error "gyrosize: the pass count $passes is not a positive count"
    }
    set moves {}
    for {set number 1} {$number <= $passes} {incr number} {
        set found [{*}$pass $number $wiring]
        set sized [dict get $found sized]
        set own [dict get $found own]
        if {![string is double -strict $sized] || ![string is double -strict $own] || $sized <= 0 || $own <= 0} {
            error "gyrosize: pass $number gave no small-signal f0 ($sized and $own)"
        }
        set move [expr {abs($own - $sized) / $sized}]
        lappend moves [format %.2f%% [expr {100 * $move}]]
        ::gyrosize::design::progress [format "pass %d: f0 %.3f GHz as sized, %.3f GHz with its own wiring, moved %.2f%%" \
            $number [expr {$sized / 1e9}] [expr {$own / 1e9}] [expr {100 * $move}]]
        if {$move < $share} {
            return [dict merge $found [dict create passes $number wiring_used $wiring]]
        }
        set wiring [dict get $found wiring]
    }
    error "gyrosize: the sizing did not settle in $passes passes; f0 moved by [join $moves {, }]"
}
