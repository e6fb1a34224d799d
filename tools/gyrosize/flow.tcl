# Sizing flow: passes, load choice and search

namespace eval ::gyrosize::flow {
    variable pi [expr {acos(-1)}]

    # Count of the small-signal passes, which tells each pass's data apart
    variable serial 0

    # A study carries the closest candidate through to its figures where a
    # sizing would be refused, and lists what it breaks
    variable study 0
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
                ve2 [dict get $common ve2_$k] dt2 [dict get $common dt2_$k] vgn [dict get $common vgn_$k] \
                vdn [dict get $common vt2_$k]]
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
# code-7 current at tt and code 4 and at every corner at codes 0 and 7, or
# -Inf where it cannot reach the target or does not resonate
proc ::gyrosize::flow::reference_score {characterised design corners top target} {
    set choices $::gyrosize::design::choices
    set reference [dict merge $design [dict get $choices reference]]
    set reference [::gyrosize::design::with_currents $reference [::gyrosize::design::code_currents $top [dict get $reference trim_ratio]]]
    set tuned [tune $characterised $reference $target]
    if {$tuned eq {}} {
        return -Inf
    }
    set least inf
    foreach point [concat [list [list tt 4]] [concat {*}[lmap corner $corners {list [list [dict get $corner name] 0] [list [dict get $corner name] 7]}]]] {
        lassign $point name code
        set found [::gyrosize::design::predict_point [dict get $characterised $name] $tuned $code]
        set least [expr {min($least, [dict get $found margin])}]
    }
    return $least
}

# Return the small-signal pass's set of one corner from the bias pass: a point
# at each characterised current, with the switches at the middle one
proc ::gyrosize::flow::grid_set {data design load} {
    set points {}
    foreach current [dict get $data currents] loadOp [dict get $data loads $load] \
            follower [dict get $data followers] {
        set k [llength $points]
        lappend points [dict create index $k \
            q1 [dict create volts [list [dict get $loadOp vb1] [dict get $loadOp vc1] [dict get $design v_tail]] \
                dtemp [dict get $loadOp dt1] current [expr {$current / [dict get $design q1_units]}]] \
            q2 [dict create volts [list [dict get $follower vb2] [dict get $follower vc2] [dict get $follower ve2]] \
                dtemp [dict get $follower dt2] current $current] \
            load [dict create width [lindex $load 0] volts [list [dict get $loadOp vx] [dict get $loadOp vg]]] \
            sink [dict create volts [list [expr {max([dict get $follower vdn], [dict get $::gyrosize::design::budgets vt_min])}] \
                [dict get $follower vgn]]] \
            op [dict create vx [dict get $loadOp vx] vb1 [dict get $loadOp vb1] vg [dict get $loadOp vg] \
                vtail [dict get $design v_tail] vt [dict get $follower vdn]]]
    }
    set middle [expr {[llength $points] / 2}]
    set point [lindex $points $middle]
    set switch [dict create vb1 [lindex [dict get $point q1 volts] 0] \
        ib1 [dict get [lindex [dict get $data loads $load] $middle] ib1] \
        vx [lindex [dict get $point load volts] 0] vg [lindex [dict get $point load volts] 1] \
        vy [lindex [dict get $point q2 volts] 0]]
    dict create currents [dict get $data currents] points $points switch $switch \
        vbe_ref [dict get $data vbe_ref] r_ref [dict get $data r_ref]
}

# Return the small-signal pass's set of one corner from the core's operating
# point at every code: each code a point of its own, at the terminal
# voltages, temperature rises and currents of the core, with the switches at
# code 4
proc ::gyrosize::flow::core_set {ops corner design} {
    set points {}
    set vdd [dict get $corner vdd]
    set units [dict get $design q1_units]
    foreach code $::gyrosize::design::codes {
        set op [dict get $ops $code]
        set pair [expr {[dict get $op i_tail] / 2.0}]
        lappend points [dict create index $code \
            q1 [dict create volts [list [dict get $op vb1] [dict get $op vc1] [dict get $op ve1]] \
                dtemp [dict get $op dt1] current [expr {$pair / $units}]] \
            q2 [dict create volts [list [dict get $op vb2] $vdd [dict get $op ve2]] \
                dtemp [dict get $op dt2] current [dict get $op i_sink]] \
            load [dict create width [dict get $design load_w] volts [list [dict get $op vc1] [dict get $op vg]]] \
            sink [dict create volts [list [dict get $op vt] [dict get $op vbs]]] \
            op [dict create vx [dict get $op vc1] vb1 [dict get $op vb1] vg [dict get $op vg] \
                vtail [dict get $op ve1] vt [dict get $op vt]] \
            pair_current $pair follower_current [dict get $op i_sink]]
    }
    set op [dict get $ops 4]
    set switch [dict create vb1 [dict get $op vb1] \
        ib1 [expr {([dict get $op vbq1] - [dict get $op vb1]) / ([dict get $design rb_segments] * [dict get $op r_rb]) / $units}] \
        vx [dict get $op vc1] vg [dict get $op vg] vy [dict get $op vb2]]
    dict create currents {} points $points switch $switch by_code 1
}

# Run the small-signal pass on a set of points at each corner and return the
# characterised data by corner; each copy must carry the current of its point
# within 2%, the base current that a collector copy leaves out
proc ::gyrosize::flow::signal_pass {kit corners design sets passives fref workdir workers pass} {
    variable pi
    variable serial
    incr serial
    set omega [expr {2 * $pi * $fref}]
    set jobs {}
    set expected [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set set [dict get $sets $name]
        lassign [::gyrosize::devices::signal_deck $kit $corner $design [dict get $set points] $passives $fref] deck names
        lappend jobs [list $name [file join $workdir $pass signal $name] $deck]
        dict set expected $name $names
        lassign [::gyrosize::devices::switch_deck $kit $corner $design [dict get $set switch] $fref] deck names
        lappend jobs [list $name/switches [file join $workdir $pass switches $name] $deck]
        dict set expected $name/switches $names
    }
    set runs [::gyrosize::spice::run $kit $jobs $workers]

    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set set [dict get $sets $name]
        set figures [::gyrosize::spice::figures [dict get $runs $name] [dict get $expected $name] \
            "the small-signal pass at $name"]
        set data [dict create name $name pass $pass serial $serial vdd [dict get $corner vdd] \
            temp [dict get $corner temp] omega $omega currents [dict get $set currents]]
        foreach key {vbe_ref r_ref by_code} {
            if {[dict exists $set $key]} {
                dict set data $key [dict get $set $key]
            }
        }
        dict set data switches [::gyrosize::spice::figures [dict get $runs $name/switches] \
            [dict get $expected $name/switches] "the switches at $name"]

        # Devices at each point, each checked against the current it was biased at
        set points {}
        foreach point [dict get $set points] {
            set k [dict get $point index]
            set q1 [::gyrosize::devices::npn_data $figures q1_$k $omega]
            set q2 [::gyrosize::devices::npn_data $figures q2_$k $omega]
            foreach {role device} [list q1 $q1 q2 $q2] {
                set wanted [dict get $point $role current]
                if {abs([dict get $device ic] - $wanted) > 0.02 * $wanted} {
                    error [format "gyrosize: at %s the %s copy carries %.2f uA, not the %.2f uA of its operating point" \
                        $name $role [expr {1e6 * [dict get $device ic]}] [expr {1e6 * $wanted}]]
                }
            }
            set entry [dict create q1 $q1 q2 $q2 \
                load [::gyrosize::devices::mos_data $figures load_$k $omega] \
                sink [::gyrosize::devices::mos_data $figures sink_$k $omega] \
                op [dict get $point op]]
            foreach key {pair_current follower_current} {
                if {[dict exists $point $key]} {
                    dict set entry $key [dict get $point $key]
                }
            }
            lappend points $entry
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
    set devices [::gyrosize::design::devices_at $data $design 4]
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
# and at every corner at codes 0 and 7, or -Inf where one of them falls under
# the start-up margin's floor
proc ::gyrosize::flow::screen {characterised design corners} {
    set floor [dict get $::gyrosize::design::budgets margin_floor]
    set points [list [list tt 4]]
    foreach corner $corners {
        lappend points [list [dict get $corner name] 0] [list [dict get $corner name] 7]
    }
    set least inf
    foreach point $points {
        lassign $point name code
        set found [::gyrosize::design::predict_point [dict get $characterised $name] $design $code]
        if {![dict exists $found swing] || [dict get $found margin] < $floor} {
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
        set design [::gyrosize::design::with_currents $design [::gyrosize::design::code_currents $top $ratio]]
        ::gyrosize::design::progress [format "search: trim ratio %.2f, code-4 side current %.1f uA" \
            $ratio [expr {1e6 * [lindex [dict get $design side_currents] 4]}]]

        # Tune each candidate to the target and screen it
        set tuned {}
        set lengths [expr {[dict get $design rf_fixed] > 0 ? [dict get $design rf_fixed] : [dict get $choices rf_l]}]
        foreach width [dict get $choices rf_w] {
            foreach length $lengths {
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
    variable study
    if {$study} {
        ::gyrosize::design::progress "study: no candidate keeps every small-signal budget; the closest breaks:"
        foreach line $shown {
            ::gyrosize::design::progress "study:   $line"
        }
        return [{*}$choose [list $closest]]
    }
    error "gyrosize: refused, no sizing meets every budget; the closest breaks:\n  [join $shown "\n  "]"
}

# Size a tank for a target frequency and a power budget
proc ::gyrosize::flow::size {options} {
    set design $::gyrosize::design::template
    set choices $::gyrosize::design::choices
    set budgets $::gyrosize::design::budgets
    set kit [::gyrosize::kit::check [dict get $options kit]]
    set workdir [dict get $options work]
    set workers [dict get $options jobs]

    # Read the specification and hold the target and the budget to it
    # The limits reader's messages lack the tool's prefix, which the command
    # line needs to print them as a refusal and not as an internal error.
    if {[catch {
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
        set tuning [tuning_corners $limits $names]
        set target [expr {[dict get $options target] * 1e9}]
        set budget [expr {[dict get $options budget] * 1e-3}]
        check_request $limits $target $budget
    } message]} {
        error [expr {[string match "gyrosize: *" $message] ? $message : "gyrosize: $message"}]
    }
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

    # Keep a given tank and size only the bias cell and the buffer for it
    set kept [expr {[dict exists $options tank] && [dict get $options tank] ne ""}]
    if {$kept} {
        set design [dict merge $design [::gyrosize::output::read_tank [dict get $options tank]]]
        ::gyrosize::design::progress "tank: kept from [dict get $options tank]"
    } else {
        set design [dict merge $design [levers $options]]
    }
    ::gyrosize::design::progress [format "levers: follower scale %.2f and share %.2f, PTAT share %.2f, emitter resistor %.0f Ohm, load length %.2f um, buffer padding %.1f um" \
        [dict get $design follower_scale] [dict get $design follower_share] [dict get $design ptat_share] [dict get $design degeneration] \
        [dict get $design load_l] [dict get $design buf_pad_side]]

    # Aim the small-signal search above the target by the usual fall of f0
    # at full swing; the lumped model sets the final tank capacitance
    set targetSmall [expr {$target / [dict get $budgets large_ratio]}]

    # Size the reference and run it at every corner
    set reference [::gyrosize::bias::size_reference $kit $corners $design $workdir $workers]
    dict set design ref_r1_l [dict get $reference r1_l]
    dict set design ref_r2_l [dict get $reference r2_l]
    ::gyrosize::design::progress [format "reference: R1 %.1f um, R2 %.1f um, %.3f uA a unit and %.3f uA of PTAT current at tt after %d runs" \
        [dict get $reference r1_l] [dict get $reference r2_l] [expr {1e6 * [dict get $reference current]}] \
        [expr {1e6 * [dict get $reference ptat]}] [dict get $reference runs]]
    foreach corner $corners {
        set name [dict get $corner name]
        ::gyrosize::design::progress [format "reference at %s: %.3f uA, spread %.3f, PTAT spread %.3f" $name \
            [expr {1e6 * [dict get $reference corners $name iref]}] [dict get $reference spreads $name] \
            [dict get $reference ptat_spreads $name]]
    }

    # Size the emitter resistor at tt
    set tt [corner_named $corners tt]
    if {!$kept} {
        set design [dict merge $design [::gyrosize::bias::emitter_size $kit $tt $design [dict get $design degeneration] $workdir]]
    }

    # Characterise the buffer's input at tt
    set buffer [::gyrosize::buffer::characterise $kit $tt $design $workdir]
    lassign [::gyrosize::buffer::input_at [dict get $buffer table] $targetSmall] cin gin
    dict set design buffer_cin $cin
    ::gyrosize::design::progress [format "buffer: input %.2f fF and %+.2f uS at %.3f GHz, tt, the small-signal target" \
        [expr {1e15 * $cin}] [expr {1e6 * $gin}] [expr {$targetSmall / 1e9}]]

    # Spreads of the flat and the PTAT parts of every current
    set kind [dict get $options reference]
    set measured [dict get $reference spreads]
    dict set design spread_ptat [dict get $reference ptat_spreads]

    if {$kept} {
        dict set design spread_flat $measured
        set chosen $design
        set fref $targetSmall
        set f0 $targetSmall
    } else {
        # Bias every device at every characterised current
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
        set kinds [dict create]
        foreach other $::gyrosize::design::references {
            dict set kinds $other [::gyrosize::design::spreads $other $bias $corners $measured]
            lassign [::gyrosize::design::worst_spread [dict get $kinds $other]] worstName worst
            ::gyrosize::design::progress [format "reference spread, %s: up to %.3f at %s" $other $worst $worstName]
        }
        dict set reference spreads [dict get $kinds $kind]
        dict set design spread_flat [dict get $kinds $kind]
        set held [expr {[dict get $budgets current_share] * $budget}]
        set ratio [lindex [dict get $choices ratio] 0]
        set top [::gyrosize::bias::top_current $design $reference $held $ratio $corners]
        ::gyrosize::design::progress [format "reference %s: code-7 side current at most %.1f uA" $kind [expr {$top * 1e6}]]
        set lowest [expr {$top / [lindex [dict get $choices ratio] end]}]
        if {$lowest < [lindex $grid 0]} {
            error [format "gyrosize: refused, the budget of %.3f mA leaves %.1f uA a side at code 7, too little to size" \
                [expr {$budget * 1e3}] [expr {$top * 1e6}]]
        }

        # Keep the follower's largest current at the hottest corner inside the grid
        set most 1.0
        foreach corner $corners {
            set name [dict get $corner name]
            set most [expr {max($most, [dict get $design spread_flat $name], [dict get $design spread_ptat $name])}]
        }
        set ceiling [expr {[lindex $grid end] / $most / max(1.0, [dict get $design follower_scale] * (1.0 + [dict get $design follower_share]))}]
        if {$top > $ceiling} {
            set top $ceiling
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
                    set widths [lsort -unique -real [concat [dict get $choices rf_w] [dict get $design re_w]]]
                    set lengths {2.0 8.0}
                    if {[dict get $design re_l] > 0} {
                        lappend lengths [dict get $design re_l]
                    }
                    set passiveList [passives $trial $widths $lengths {5.0 20.0}]
                    set sets [dict create]
                    foreach corner $corners {
                        set name [dict get $corner name]
                        dict set sets $name [grid_set [dict get $bias $name] $trial $load]
                    }
                    dict set signals $load [signal_pass $kit $corners $trial $sets $passiveList $fref \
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
                set choose [list large_choose $kit [dict get $signals $load] $corners $tuning $reference $target \
                    $budget [file join $workdir large] $workers]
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
                set f0 [nominal_f0 [dict get $signals $load] $chosen]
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

    # Load each tank node with the buffer's input at the predicted f0
    lassign [::gyrosize::buffer::input_at [dict get $buffer table] [clip_frequency $buffer $f0]] cin gin
    dict set chosen buffer_cin $cin

    # Size the bias cell, characterise the core and hold every budget
    # A kept tank is not chosen here, so its broken budgets are reported
    # like a study's and do not refuse it
    variable study
    set asked $study
    if {$kept} {
        set study 1
    }
    set final [finish $kit $corners $chosen $reference $target $budget $tuning $fref $workdir $workers \
        [dict get $options all-codes]]
    set study $asked
    dict set final buffer $buffer
    return $final
}

# Return the lever settings of the options
proc ::gyrosize::flow::levers {options} {
    set result [dict create]
    foreach {key option low high} {
            follower_share follower 0.0 1.0
            follower_scale follower-scale 0.3 2.0
            rf_fixed rf-length 0.0 20.0
            ptat_share ptat 0.0 0.9
            degeneration degeneration 0.0 1000.0
            load_l load-length 0.5 4.0
            buf_pad_side buffer-pad 0.0 10.0} {
        set value [dict get $options $option]
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            error "gyrosize: --$option $value is not a number from $low to $high"
        }
        dict set result $key $value
    }
    return $result
}

# Return the corners of the tuning row, which the settled ratio is held at
proc ::gyrosize::flow::tuning_corners {limits names} {
    set row [::gyrosize::limits::row $limits tuning_ratio]
    if {![dict exists $row corners]} {
        return $names
    }
    foreach name [dict get $row corners] {
        if {$name ni $names} {
            error "gyrosize: the tuning row names corner $name, which the limits file does not define"
        }
    }
    dict get $row corners
}

# Return a frequency kept inside the buffer's characterised range
proc ::gyrosize::flow::clip_frequency {buffer frequency} {
    set table [dict get $buffer table]
    expr {min(max($frequency, [lindex $table 0 0]), [lindex $table end 0])}
}

# Size the bias cell for a chosen tank, characterise the core at its own
# operating points, predict it and run its lumped model, and refuse a sizing
# that breaks a budget
proc ::gyrosize::flow::finish {kit corners chosen reference target budget tuning fref workdir workers allCodes} {
    set budgets $::gyrosize::design::budgets
    set tt [corner_named $corners tt]

    # Size the bias cell by its ratios and correct it from the core
    lassign [prepare $kit $tt $chosen $reference [file join $workdir cell final]] chosen history
    foreach line $history {
        ::gyrosize::design::progress "bias cell: $line"
    }
    ::gyrosize::design::progress [format "bias cell: pair legs %.2f and %.2f um, follower legs %.2f and %.2f um, PTAT legs %.2f and %.2f um, replica %.2f um over %.1f um of rppd, buffer bias %.2f um" \
        [dict get $chosen trim_w0] [dict get $chosen trim_w1] [dict get $chosen fol_w0] [dict get $chosen fol_w1] \
        [dict get $chosen ptat_n_w] [dict get $chosen ptat_s_w] [dict get $chosen rep_p_w] \
        [dict get $chosen re1_l] [dict get $chosen buf_bias_p_w]]

    # Characterise the core at its own operating points
    ::gyrosize::design::progress "final pass: the core's operating point at every corner and code"
    lassign [characterise_design $kit $corners $chosen $fref $workdir $workers final] ops final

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

    # Settled amplitude, start-up, frequency and supply from the lumped model
    set codes [expr {$allCodes ? $::gyrosize::design::codes : [dict get $budgets large_codes]}]
    ::gyrosize::design::progress "large signal: [llength $corners] corners, codes [join $codes {, }]"
    set large [::gyrosize::large::predict $kit $corners $chosen $codes \
        [dict get $chosen wiring_table] $predictions [file join $workdir final large] $workers]
    lappend problems {*}[large_broken $large $corners $tuning $target $budget]
    report $predictions $large $corners
    variable study
    if {[llength $problems] && $study} {
        foreach line $problems {
            ::gyrosize::design::progress "study: breaks $line"
        }
    } elseif {[llength $problems]} {
        error "gyrosize: refused, the chosen sizing breaks:\n  [join $problems "\n  "]"
    }
    dict create design $chosen predictions $predictions large $large spreads [dict get $reference spreads] \
        corners $corners target $target budget $budget characterised $final reference $reference broken $problems \
        buffer_frequency [nominal_f0 $final $chosen] settling $settling ops $ops \
        vbq1 [dict get $ops tt 4 vbq1] large_codes $codes
}

# Print the figures that the lever studies tabulate: the least settled
# amplitude at T and at the output, the least margin, the least settled
# ratio, the latest start-up and the greatest code-7 supply
proc ::gyrosize::flow::report {predictions large corners} {
    set summary [summary $predictions $large]
    set t150 [dict get $summary t150 value]
    ::gyrosize::design::progress [format "summary: least amplitude at T %.1f mV (%s), least output %.1f mV (%s), least margin %.3f (%s), least settled ratio %.3f (%s), latest start-up %s (%s), greatest code-7 supply %.3f mA (%s)" \
        [expr {1e3 * [dict get $summary vpp value]}] [dict get $summary vpp where] \
        [expr {1e3 * [dict get $summary out value]}] [dict get $summary out where] \
        [dict get $summary margin value] [dict get $summary margin where] \
        [dict get $summary ratio value] [dict get $summary ratio where] \
        [expr {$t150 < 1 ? [format "%.1f ns" [expr {1e9 * $t150}]] : "never"}] [dict get $summary t150 where] \
        [expr {1e3 * [dict get $summary idd value]}] [dict get $summary idd where]]
}

# Return the study's figures of a prediction, each with where it falls
proc ::gyrosize::flow::summary {predictions large} {
    set items [dict create vpp {} out {} margin {} ratio {} t150 {} idd {}]
    dict for {name codes} $predictions {
        dict for {code point} $codes {
            dict lappend items margin [list [dict get $point margin] "$name, code $code"]
        }
    }
    dict for {name codes} $large {
        dict for {code point} $codes {
            foreach figure {vpp out t150} {
                dict lappend items $figure [list [dict get $point $figure] "$name, code $code"]
            }
            if {$code == 7} {
                dict lappend items idd [list [dict get $point idd] "$name, code 7"]
            }
        }
        if {[dict exists $codes 0] && [dict exists $codes 7]} {
            set low [dict get $codes 0 frequency]
            dict lappend items ratio [list [expr {$low > 0 ? [dict get $codes 7 frequency] / $low : 0.0}] $name]
        }
    }
    set result [dict create]
    dict for {figure list} $items {
        set pick [expr {$figure in {t150 idd} ? "greatest" : "least"}]
        set item [::gyrosize::design::$pick $list {apply {{item} {lindex $item 0}}}]
        if {$item eq {}} {
            set item [list 0.0 none]
        }
        dict set result $figure [dict create value [lindex $item 0] where [lindex $item 1]]
    }
    return $result
}

# Characterise a design at the core's own operating points at every corner
# and code; return the operating points and the data by corner
proc ::gyrosize::flow::characterise_design {kit corners design fref workdir workers pass} {
    set ops [::gyrosize::large::operating_points $kit $corners $design $::gyrosize::design::codes \
        [file join $workdir $pass op] $workers]
    set sets [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set sets $name [core_set [dict get $ops $name] $corner $design]
    }
    set sides {5.0 20.0}
    foreach cap {c1 ct cc cx c3 buf_cin} {
        if {[dict get $design ${cap}_side] > 0} {
            lappend sides [dict get $design ${cap}_side]
        }
    }
    set widths [lsort -unique -real [list [dict get $design rf_w] [dict get $design re_w]]]
    set lengths [list 2.0 8.0 [dict get $design rf_l]]
    if {[dict get $design re_l] > 0} {
        lappend lengths [dict get $design re_l]
    }
    set passiveList [passives $design $widths [lsort -unique -real $lengths] [lsort -unique -real $sides]]
    set data [signal_pass $kit $corners $design $sets $passiveList $fref $workdir $workers $pass]
    list $ops $data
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

# Return the least amplitude at T of a large-signal prediction at the held codes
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

# Return every large-signal budget that a prediction breaks: the settled
# frequency at tt and code 4, and at every corner at the held codes the
# oscillation, the settled amplitude at T and at the output, and the start-up
# time; the settled ratio at the tuning corners and the oscillating core's
# code-7 supply where the prediction holds those codes
proc ::gyrosize::flow::large_broken {large corners tuning target budget} {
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
    set held [expr {[dict get $budgets current_share] * $budget}]
    foreach corner $corners {
        set name [dict get $corner name]
        dict for {code point} [dict get $large $name] {
            if {$code in [dict get $budgets amplitude_codes]} {
                set where "at $name, code $code"
                if {![dict get $point alive]} {
                    lappend problems "no large-signal oscillation $where"
                    continue
                }
                foreach {figure least label} [list vpp [dict get $budgets amplitude_min] "settled amplitude at T" \
                        out [dict get $budgets output_min] "settled amplitude at the output"] {
                    if {[dict get $point $figure] < $least} {
                        lappend problems [format "%s %s: %.1f mV, less than %.0f mV" $label $where \
                            [expr {1e3 * [dict get $point $figure]}] [expr {1e3 * $least}]]
                    }
                }
                if {[dict get $point t150] > [dict get $budgets startup_max]} {
                    lappend problems [format "start-up time %s: %s, more than %.0f ns" $where \
                        [expr {[dict get $point t150] < 1 ? [format "%.1f ns" [expr {1e9 * [dict get $point t150]}]] : "never"}] \
                        [expr {1e9 * [dict get $budgets startup_max]}]]
                }
            }
            if {$code == 7 && [dict get $point idd] > $held * (1 + 1e-9)} {
                lappend problems [format "supply of the oscillating core at %s, code 7: %.3f mA, more than %.3f mA" \
                    $name [expr {1e3 * [dict get $point idd]}] [expr {1e3 * $held}]]
            }
        }
        if {$name in $tuning && [dict exists $large $name 0] && [dict exists $large $name 7]} {
            set low [dict get $large $name 0]
            set high [dict get $large $name 7]
            if {[dict get $low alive] && [dict get $high alive]
                    && [dict get $high frequency] < [dict get $budgets large_ratio_min] * [dict get $low frequency]} {
                lappend problems [format "settled frequency ratio at %s: %.3f from code 0 to code 7, less than %.2f" \
                    $name [expr {[dict get $high frequency] / [dict get $low frequency]}] [dict get $budgets large_ratio_min]]
            }
        }
    }
    return $problems
}

# Return a candidate with its bias cell sized for it, as the core draws it
proc ::gyrosize::flow::prepare {kit corner candidate reference workdir} {
    set current [dict get $reference current]
    set candidate [dict merge $candidate [::gyrosize::bias::widths $candidate $current [dict get $reference ptat]]]
    set start [::gyrosize::bias::replica $kit $corner $candidate $current \
        [expr {[dict get $candidate v_tail] + 0.8}] $workdir]
    dict set candidate re1_l [dict get $start length]
    ::gyrosize::bias::size_cell $kit $corner $candidate $reference [dict get $start per_length] $workdir
}

# Choose among small-signal candidates by the lumped model: size each one's
# bias cell, tune it to the target, run it at every corner at the held codes,
# and keep the one with the greatest least output among those that break no
# budget; with none, refuse with the figures and the budgets of the candidate
# that breaks the fewest
proc ::gyrosize::flow::large_choose {kit characterised corners tuning reference target budget workdir workers candidates} {
    set budgets $::gyrosize::design::budgets
    set tt [corner_named $corners tt]
    set prepared {}
    set index 0
    foreach candidate $candidates {
        lassign [prepare $kit $tt $candidate $reference [file join $workdir cell k$index]] candidate history
        lappend prepared $candidate
        incr index
    }
    set tuned [large_tune $kit $characterised $prepared $corners $target $workdir $workers]
    set closest {}
    set points {}
    set kept {}
    set smallProblems [dict create]
    set index 0
    foreach candidate $tuned {
        set predictions [::gyrosize::design::predict $characterised $candidate $corners]
        set problems [::gyrosize::design::broken $predictions $candidate $corners $reference $target $budget \
            [::gyrosize::bias::settling $characterised $candidate $corners]]
        variable study
        if {[llength $problems]} {
            ::gyrosize::design::progress "large signal: a tuned candidate breaks [lindex $problems 0]"
            if {$closest eq {}} {
                set closest $problems
            }
            if {!$study} {
                continue
            }
        }
        foreach corner $corners {
            set name [dict get $corner name]
            foreach code [dict get $budgets large_codes] {
                lappend points [list amplitude/k$index/$name/c$code $corner $candidate $code \
                    [dict get $candidate wiring_table] [dict get $predictions $name $code f0]]
            }
        }
        lappend kept $index $candidate $predictions
        dict set smallProblems $index $problems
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
    foreach {index candidate predictions} $kept {
        set large [dict create]
        foreach corner $corners {
            set name [dict get $corner name]
            foreach code [dict get $budgets large_codes] {
                dict set large $name $code [dict get $measured amplitude/k$index/$name/c$code]
            }
        }
        set problems [concat [dict get $smallProblems $index] [large_broken $large $corners $tuning $target $budget]]
        set least [least_output $large]
        ::gyrosize::design::progress [format "large signal: candidate with Rf %.1f x %.1f um, C1 %.1f um, CT %.2f um: least output %.0f mV, %d budgets broken" \
            [dict get $candidate rf_w] [dict get $candidate rf_l] [dict get $candidate c1_side] \
            [dict get $candidate ct_side] [expr {1e3 * $least}] [llength $problems]]
        lappend scored [list [llength $problems] $least $candidate $problems $predictions $large]
    }
    large_pick $scored $corners
}

# Return the least settled output of a large-signal prediction at the held codes
proc ::gyrosize::flow::least_output {large} {
    set least inf
    dict for {name codes} $large {
        dict for {code point} $codes {
            if {$code in [dict get $::gyrosize::design::budgets amplitude_codes]} {
                set least [expr {min($least, [dict get $point out])}]
            }
        }
    }
    return $least
}

# Pick, of candidates scored {broken least_output candidate problems
# predictions large}, the one with the greatest least output among those that
# break no budget; with none, refuse with the one that breaks the fewest
proc ::gyrosize::flow::large_pick {scored corners} {
    set kept {}
    foreach item $scored {
        if {[lindex $item 0] == 0} {
            lappend kept $item
        }
    }
    if {[llength $kept]} {
        return [lindex [::gyrosize::design::greatest $kept {apply {{item} {lindex $item 1}}}] 2]
    }
    set fewest [::gyrosize::design::least $scored {apply {{item} {expr {[lindex $item 0] - 1e-6 * [lindex $item 1]}}}}]
    lassign $fewest count least candidate problems predictions large
    report $predictions $large $corners
    variable study
    if {$study} {
        return $candidate
    }
    error "gyrosize: refused, no tuned candidate meets every budget; the closest breaks:\n  [join [lrange $problems 0 7] "\n  "]"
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
