# Bias cell: reference, trim legs, replica, supply and settling

namespace eval ::gyrosize::bias {
    # Amplifier, start-up and compensation of the reference, as gyro_bias draws them
    variable amplifier {
        "xma1 vpr ra rt vss sg13_lv_nmos w=2u l=1u ng=1 m=1"
        "xma2 rd rb rt vss sg13_lv_nmos w=2u l=1u ng=1 m=1"
        "xma3 vpr rd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1"
        "xma4 rd rd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1"
        "xma5 rt rn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1"
        "xma6 rn rn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1"
        "xra8 vdd rn vss rhigh w=0.5u l=10u m=1 b=0"
        "xmc1 vdd vpr vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1"
        "xms1 vpr rs vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1"
        "xms2 rs vss vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1"
        "xms3 rs rb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
    }

    # Reference figures read from each operating point
    variable figures {iref i_mr2 i_amp_tail i_amp_bias i_startup i_core i_ptat vbe1 v_rb v_rc r1 r2}

    # A precharged base has settled within 10 mV of its final voltage
    variable floor 0.01

    # Widths and lengths are written on a 10 nm and a 100 nm grid
    variable width_grid 0.01
    variable length_grid 0.1

    # Lengths of R1 that start the secant, in um
    variable starts {20.0 30.0}
}

# Return the finger count of a mirror device: the PMOS model clips a finger
# wider than about 10 um, so no finger is drawn wider than 8 um
proc ::gyrosize::bias::fingers {width} {
    expr {max(1, int(ceil($width / 8.0 - 1e-9)))}
}

# Return a value on a grid
proc ::gyrosize::bias::on_grid {value grid} {
    expr {round($value / $grid) * $grid}
}

# Return the reference core's lines with R1 and R2 of the given lengths
proc ::gyrosize::bias::reference_lines {design r1 r2} {
    variable amplifier
    set n ::gyrosize::devices::num
    set width [dict get $design ref_p_w]
    set unit "w=[$n $width]u l=[$n [dict get $design ref_p_l]]u ng=[fingers $width] m=1"
    set rppd "w=[$n [dict get $design ref_r_w]]u"
    list \
        "xmr1 ra vpr vdd vdd sg13_lv_pmos $unit" \
        "xmr2 rb vpr vdd vdd sg13_lv_pmos $unit" \
        "xqr1 ra ra vss vss npn13G2 Nx=1" \
        "xrr2a ra vss vss rppd $rppd l=[$n $r2]u m=1 b=0" \
        "xrr1 rb rc vss rppd $rppd l=[$n $r1]u m=1 b=0" \
        "xqr2 rc rc vss vss npn13G2 Nx=[dict get $design ref_nx]" \
        "xrr2b rb vss vss rppd $rppd l=[$n $r2]u m=1 b=0" \
        {*}$amplifier
}

# Write the deck of the reference core at one corner
# The currents are read from the devices themselves, so that the core is
# netlisted exactly as drawn; copies of R1 and R2 give the kit's resistance.
proc ::gyrosize::bias::reference_deck {kit corner design r1 r2} {
    set n ::gyrosize::devices::num
    set rppd "w=[$n [dict get $design ref_r_w]]u"
    set lines [list "* gyrosize reference at [dict get $corner name]" \
        [::gyrosize::kit::header $kit $corner] \
        "vdd vdd 0 [$n [dict get $corner vdd]]" "vvss vss 0 0" \
        {*}[reference_lines $design $r1 $r2] \
        "* PTAT source as drawn" \
        "xqpt vpt ra vss vss npn13G2 Nx=1" \
        {*}[::gyrosize::cells::mirror mpt vpt vpt [dict get $design ptat_p_w] $design] \
        "* copies of R1 and R2 for the hand check" \
        "vr1 r1c 0 0.1" "xr1c r1c 0 0 rppd $rppd l=[$n $r1]u m=1 b=0" \
        "vr2 r2c 0 0.1" "xr2c r2c 0 0 rppd $rppd l=[$n $r2]u m=1 b=0" \
        ".control" "set num_threads=1" "op"]
    foreach {figure vector} {
            iref {abs(@n.xmr1.nsg13_lv_pmos[ids])}
            i_mr2 {abs(@n.xmr2.nsg13_lv_pmos[ids])}
            i_amp_tail {abs(@n.xma5.nsg13_lv_nmos[ids])}
            i_amp_bias {abs(@n.xma6.nsg13_lv_nmos[ids])}
            i_startup {abs(@n.xms2.nsg13_lv_pmos[ids])}
            i_core {-i(vdd)}
            i_ptat {abs(@n.xmpt.nsg13_lv_pmos[ids])}
            vbe1 v(ra) v_rb v(rb) v_rc v(rc)
            r1 {0.1 / -i(vr1)} r2 {0.1 / -i(vr2)}} {
        lappend lines "let $figure = $vector" "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Read a reference run; refuse one whose reference did not start
proc ::gyrosize::bias::read_reference {run what} {
    variable figures
    set found [::gyrosize::spice::figures $run $figures $what]
    if {[dict get $found iref] < 1e-6} {
        error [format "gyrosize: %s: the reference did not start, %.3g A in a unit" $what [dict get $found iref]]
    }
    return $found
}

# Run the reference at some corners with R1 and R2 of the given lengths
proc ::gyrosize::bias::run_reference {kit corners design r1 r2 folder workers} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [list [dict get $corner name] [file join $folder [dict get $corner name]] \
            [reference_deck $kit $corner $design $r1 $r2]]
    }
    set runs [::gyrosize::spice::run $kit $jobs $workers]
    set result [dict create]
    foreach job $jobs {
        lassign $job name path
        dict set result $name [read_reference [dict get $runs $name] "reference at $name ($path)"]
    }
    return $result
}

# Return the next length of R1 by a secant on 1/I, which is nearly a
# straight line in the length; history holds {length current} pairs
proc ::gyrosize::bias::secant_step {history target} {
    lassign [lindex $history end-1] l0 i0
    lassign [lindex $history end] l1 i1
    set y0 [expr {1.0 / $i0}]
    set y1 [expr {1.0 / $i1}]
    if {$y1 == $y0} {
        error "gyrosize: the reference current does not follow the length of R1"
    }
    set next [expr {$l1 + (1.0 / $target - $y1) * ($l1 - $l0) / ($y1 - $y0)}]
    expr {min(max($next, 0.5 * $l1), 2.0 * $l1)}
}

# Size R1 and R2 so that a unit carries the reference current at tt, then
# run the reference at every corner; return its lengths and its figures
proc ::gyrosize::bias::size_reference {kit corners design workdir workers} {
    variable starts
    variable length_grid
    set target [dict get $design ref_current]
    set ratio [dict get $design ref_ratio]
    set tt [::gyrosize::flow::corner_named $corners tt]

    # Find the length of R1 at tt
    set history {}
    set runs 0
    set length [lindex $starts 0]
    while 1 {
        incr runs
        set found [run_reference $kit [list $tt] $design $length [expr {$ratio * $length}] \
            [file join $workdir reference step$runs] 1]
        lappend history [list $length [dict get $found tt iref]]
        if {[llength $history] >= 2 && abs([dict get $found tt iref] - $target) <= 1e-4 * $target} {
            break
        }
        if {$runs >= 12} {
            error [format "gyrosize: the reference did not reach %.2f uA at tt in %d runs" [expr {1e6 * $target}] $runs]
        }
        set length [expr {[llength $history] < 2 ? [lindex $starts 1] : [secant_step $history $target]}]
    }

    # Put both lengths on the grid and run every corner
    set r1 [on_grid $length $length_grid]
    set r2 [on_grid [expr {$ratio * $length}] $length_grid]
    set found [run_reference $kit $corners $design $r1 $r2 [file join $workdir reference corners] $workers]
    set current [dict get $found tt iref]
    set ptat [dict get $found tt i_ptat]
    set spreads [dict create]
    set ptatSpreads [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set spreads $name [expr {[dict get $found $name iref] / $current}]
        dict set ptatSpreads $name [expr {[dict get $found $name i_ptat] / $ptat}]
    }
    dict create r1_l $r1 r2_l $r2 current $current ptat $ptat runs $runs corners $found spreads $spreads \
        ptat_spreads $ptatSpreads \
        amplifier_tail [dict get $found tt i_amp_tail] amplifier_bias [dict get $found tt i_amp_bias] \
        startup [dict get $found tt i_startup]
}

# Return the reference current by hand, I = VBE1 / R2 + vt ln(ref_nx) / R1,
# from a corner's figures
proc ::gyrosize::bias::hand_current {figures temp nx} {
    set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    expr {[dict get $figures vbe1] / [dict get $figures r2] + $vt * log($nx) / [dict get $figures r1]}
}

# Write the deck of the vbq1 replica's diode and resistor at tt
proc ::gyrosize::bias::replica_deck {kit corner design current lengths} {
    set n ::gyrosize::devices::num
    set lines [list "* gyrosize vbq1 replica at [dict get $corner name]" \
        [::gyrosize::kit::header $kit $corner] "vvss vss 0 0" \
        "iq 0 qd [$n $current]" "xqd qd qd 0 vss npn13G2 Nx=1"]
    set names {vbe}
    set k 0
    foreach length $lengths {
        lappend lines "vr$k r$k 0 0.1" \
            "xr$k r$k 0 0 rppd w=[$n [dict get $design ref_r_w]]u l=[$n $length]u m=1 b=0"
        lappend names r$k
        incr k
    }
    lappend lines ".control" "set num_threads=1" "op" "let vbe = v(qd)" {echo "vbe = $&vbe"}
    for {set k 0} {$k < [llength $lengths]} {incr k} {
        lappend lines "let r$k = 0.1 / -i(vr$k)" "echo \"r$k = \$&r$k\""
    }
    lappend lines ".endc" ".end"
    list [join $lines \n] $names
}

# Return the length of the replica's resistor that puts the replica node at
# the target: R_e = (V_target - VBE) / I_ref, with R(l) a straight line
# through two characterised lengths
proc ::gyrosize::bias::replica_length {figures lengths current target} {
    variable length_grid
    lassign $lengths l0 l1
    set r0 [dict get $figures r0]
    set r1 [dict get $figures r1]
    set resistance [expr {($target - [dict get $figures vbe]) / $current}]
    set perLength [expr {($r1 - $r0) / ($l1 - $l0)}]
    set length [expr {$l0 + ($resistance - $r0) / $perLength}]
    if {$resistance <= 0 || $length < 0.5} {
        error [format "gyrosize: the vbq1 target %.3f V leaves no room for the replica's resistor over VBE %.3f V" \
            $target [dict get $figures vbe]]
    }
    dict create length [on_grid $length $length_grid] resistance $resistance vbe [dict get $figures vbe] \
        per_length $perLength
}

# Size the vbq1 replica's resistor at tt by one run
proc ::gyrosize::bias::replica {kit corner design current target workdir} {
    set lengths {10.0 50.0}
    lassign [replica_deck $kit $corner $design $current $lengths] deck names
    set folder [file join $workdir replica]
    set runs [::gyrosize::spice::run $kit [list [list replica $folder $deck]] 1]
    set figures [::gyrosize::spice::figures [dict get $runs replica] $names "vbq1 replica ($folder)"]
    replica_length $figures $lengths $current $target
}

# Return the bias cell's widths for a design, the reference current of a
# unit and the PTAT source's current, each leg by its width ratio: the pair's
# legs into the vbn diode, a quarter of one tail device's share, and the
# follower's into the vbs diode, a quarter of one sink; the PTAT legs carry
# each line's PTAT part
proc ::gyrosize::bias::widths {design current ptat} {
    variable width_grid
    set unit [dict get $design ref_p_w]
    set divider [dict get $design vbn_divider]
    set share [dict get $design ptat_share]
    set diode [diode_current $design]
    set follower [expr {[dict get $design fvf_sink_w] / [dict get $design buf_diode_w] * $diode}]
    set result [dict create \
        vbn_w [expr {[dict get $design sink_w] / $divider}] \
        vbn_ng [expr {max(1, [dict get $design sink_ng] / $divider)}] \
        vbs_w [expr {[dict get $design sink_w] / $divider}] \
        vbs_ng [expr {max(1, [dict get $design sink_ng] / $divider)}] \
        rep_p_w [on_grid [expr {$unit * ($current + $follower) / $current}] $width_grid] \
        buf_bias_p_w [on_grid [expr {$unit * $diode / $current}] $width_grid]]
    foreach {prefix key ptatKey} {trim_w side_currents ptat_n_w fol_w follower_currents ptat_s_w} {
        set currents [dict get $design $key]
        set part [::gyrosize::design::ptat_part $currents $share]
        set step [expr {([lindex $currents 7] - [lindex $currents 0]) / 7.0}]
        set w1 [on_grid [expr {$unit * $step / $divider / $current}] $width_grid]
        dict set result ${prefix}0 [on_grid [expr {$unit * ([lindex $currents 0] - $part) / $divider / $current}] $width_grid]
        dict set result ${prefix}1 $w1
        dict set result ${prefix}2 [expr {2 * $w1}]
        dict set result ${prefix}4 [expr {4 * $w1}]
        dict set result $ptatKey [on_grid [expr {[dict get $design ptat_p_w] * $part / $divider / $ptat}] $width_grid]
    }
    return $result
}

# Return the current of the buffer's bias diode
proc ::gyrosize::bias::diode_current {design} {
    expr {[dict get $design buf_current] * [dict get $design buf_diode_w] / [dict get $design buf_sink_w]}
}

# Return every supply branch at a trim code and a corner: the tank's and the
# trim diodes' from the corner's currents, the reference's as run at the
# corner, and every other branch of the bias cell and the buffer from its
# value at tt times the reference's spread there
proc ::gyrosize::bias::branches {design reference code {name tt}} {
    set spread [dict get $reference spreads $name]
    set ptat [expr {[dict get $reference ptat] * [dict get $reference ptat_spreads $name]}]
    lassign [::gyrosize::design::currents_at $design $name $code] pair follower
    set divider [dict get $design vbn_divider]
    set diode [diode_current $design]
    set fvf [expr {[dict get $design fvf_sink_w] / [dict get $design buf_diode_w] * $diode}]
    set current [dict get $reference current]
    dict create \
        tank [expr {2.0 * $pair + 2.0 * $follower}] \
        buffer [expr {2.0 * [dict get $design buf_current] * $spread}] \
        reference [expr {2.0 * [dict get $reference corners $name iref]}] \
        amplifier [expr {([dict get $reference amplifier_tail] + [dict get $reference amplifier_bias]) * $spread}] \
        start-up [expr {[dict get $reference startup] * $spread}] \
        ptat $ptat \
        trim [expr {$pair / $divider}] \
        follower_trim [expr {$follower / $divider}] \
        replica [expr {($current + $fvf) * $spread}] \
        follower [expr {$fvf * $spread}] \
        diode [expr {$diode * $spread}]
}

# Return the supply current at a trim code and a corner
proc ::gyrosize::bias::supply {design reference code {name tt}} {
    set total 0.0
    dict for {branch value} [branches $design $reference $code $name] {
        set total [expr {$total + $value}]
    }
    return $total
}

# Return the largest code-7 side current of the pair whose supply keeps a held
# current at every corner, for a trim ratio
# The supply is a straight line in that current at each corner, so two points
# give it.
proc ::gyrosize::bias::top_current {design reference held ratio corners} {
    set most inf
    foreach corner $corners {
        set name [dict get $corner name]
        set values {}
        foreach top {0.0 1e-4} {
            set trial [::gyrosize::design::with_currents $design [::gyrosize::design::code_currents $top $ratio]]
            lappend values [supply $trial $reference 7 $name]
        }
        lassign $values fixed at
        set slope [expr {($at - $fixed) / 1e-4}]
        set most [expr {min($most, ($held * (1 - 1e-4) - $fixed) / $slope)}]
    }
    expr {floor(1e7 * $most) / 1e7}
}

# Return the time for a precharged base to settle within 10 mV of its final voltage
proc ::gyrosize::bias::settling_time {resistance capacitance final} {
    variable floor
    if {$resistance <= 0 || $capacitance <= 0} {
        error "gyrosize: settling needs a positive resistance and capacitance, not $resistance and $capacitance"
    }
    if {$final <= $floor} {
        return 0.0
    }
    expr {$resistance * $capacitance * log($final / $floor)}
}

# Return the wiring capacitance of the most loaded of some nets
proc ::gyrosize::bias::wiring_capacitance {table nets} {
    if {$table eq {}} {
        return 0.0
    }
    set most 0.0
    foreach net $nets {
        set sum 0.0
        foreach entry [dict get $table entries] {
            lassign $entry first second g c
            if {$first eq $net || $second eq $net} {
                set sum [expr {$sum + max($c, 0.0)}]
            }
        }
        set most [expr {max($most, $sum)}]
    }
    return $most
}

# Return the settling of each precharged base at every slow corner:
# B from vbq1 through pre_b, Y from vdd through pre_y and the buffer's base
# from vdd through pre_q
proc ::gyrosize::bias::settling {characterised design corners} {
    set table [dict get $design wiring_table]
    set result [dict create]
    foreach corner $corners {
        if {[dict get $corner process] ne "ss"} {
            continue
        }
        set name [dict get $corner name]
        set data [dict get $characterised $name]
        set switches [dict get $data switches]
        set vdd [dict get $corner vdd]
        set bases [list \
            b [dict get $switches r_b] [expr {[::gyrosize::design::cmim $data [dict get $design cc_side]]
                + [::gyrosize::design::cmim $data [dict get $design c1_side]]
                + [wiring_capacitance $table {ba bb}]}] [dict get $switches vbq1] \
            y [dict get $switches r_y] [expr {[::gyrosize::design::cmim $data [dict get $design cx_side]]
                + [wiring_capacitance $table {ya yb}]}] $vdd \
            q [dict get $switches r_q] [::gyrosize::design::cmim $data [dict get $design buf_cin_side]] $vdd]
        foreach {base r c v} $bases {
            dict set result $name $base [dict create r $r c $c v $v t [settling_time $r $c $v]]
        }
    }
    return $result
}

# Return the name of a precharged base for messages
proc ::gyrosize::bias::base_name {base} {
    dict get {b B y Y q {the buffer's base}} $base
}

# Return every settling that breaks the budget
proc ::gyrosize::bias::settling_broken {settling} {
    set most [dict get $::gyrosize::design::budgets settling_max]
    set problems {}
    dict for {name bases} $settling {
        dict for {base figures} $bases {
            if {[dict get $figures t] > $most} {
                lappend problems [format "bias settling at %s, %s: %.2f ns to 10 mV, more than %.0f ns" \
                    $name [base_name $base] [expr {1e9 * [dict get $figures t]}] [expr {1e9 * $most}]]
            }
        }
    }
    return $problems
}

# Return the slowest settling: corner, base and time
proc ::gyrosize::bias::slowest {settling} {
    set items {}
    dict for {name bases} $settling {
        dict for {base figures} $bases {
            lappend items [list $name $base [dict get $figures t]]
        }
    }
    if {![llength $items]} {
        error "gyrosize: no slow corner to judge the bias settling at"
    }
    ::gyrosize::design::greatest $items {apply {{item} {lindex $item 2}}}
}

# Return the widths of a line's legs that give a code-0 and a code-7 diode
# current, with its PTAT part kept
proc ::gyrosize::bias::leg_widths {prefix low high part unit current} {
    variable width_grid
    set w1 [on_grid [expr {$unit * ($high - $low) / 7.0 / $current}] $width_grid]
    dict create ${prefix}0 [on_grid [expr {$unit * ($low - $part) / $current}] $width_grid] \
        ${prefix}1 $w1 ${prefix}2 [expr {2 * $w1}] ${prefix}4 [expr {4 * $w1}]
}

# Size the bias cell for a design by its ratios, then correct the legs, the
# replica and the buffer's diode from the drawn core's operating point at tt,
# so that the tail and the sinks carry the design's currents at codes 0 and 7,
# the replica's diode the reference current, the buffer's diode its own
# current, and the tail sits at v_tail at code 4
# A mirror leg whose drain sits far from the unit's carries more than its
# width ratio gives, and the tail carries less than the mirror's ratio near
# the edge of saturation, so the ratios alone miss by several percent.
proc ::gyrosize::bias::size_cell {kit corner design reference perLength workdir {rounds 8}} {
    variable width_grid
    variable length_grid
    set current [dict get $reference current]
    set ptat [dict get $reference ptat]
    set unit [dict get $design ref_p_w]
    set divider [dict get $design vbn_divider]
    set design [dict merge $design [widths $design $current $ptat]]
    set diode [diode_current $design]
    set fvf [expr {[dict get $design fvf_sink_w] / [dict get $design buf_diode_w] * $diode}]
    set share [dict get $design ptat_share]
    set codes {0 4 7}
    set history {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set found [::gyrosize::large::operating_points $kit [list $corner] $design $codes \
            [file join $workdir bias round$round] 1]
        set points [dict get $found [dict get $corner name]]

        # Scale each line's diode currents by the gain that the core shows
        foreach {prefix key measure count} {trim_w side_currents i_tail 2.0 fol_w follower_currents i_sink 1.0} {
            set wanted [dict get $design $key]
            set part [::gyrosize::design::ptat_part $wanted $share]
            set diodes {}
            foreach code {0 7} {
                set legs [expr {[dict get $design ${prefix}0] + $code * [dict get $design ${prefix}1]}]
                set flat [expr {$legs * $current / $unit}]
                set designed [expr {$flat + $part / $divider}]
                set gain [expr {[dict get $points $code $measure] / $count / $designed}]
                lappend diodes [expr {[lindex $wanted $code] / $gain}]
            }
            lassign $diodes low high
            set design [dict merge $design [leg_widths $prefix $low $high [expr {$part / $divider}] $unit $current]]
        }

        # Replica, buffer diode and the tail's voltage
        set point [dict get $points 4]
        set replica [dict get $point i_replica]
        dict set design rep_p_w [on_grid [expr {[dict get $design rep_p_w] * ($current + $fvf) / ($replica + $fvf)}] $width_grid]
        dict set design buf_bias_p_w [on_grid [expr {[dict get $design buf_bias_p_w] * $diode / [dict get $point i_diode]}] $width_grid]
        set miss [expr {[dict get $design v_tail] - [dict get $point ve1]}]
        lappend history [format "round %d: tail %.4f V, side %.2f and %.2f uA, follower %.2f and %.2f uA" $round \
            [dict get $point ve1] [expr {0.5e6 * [dict get $points 0 i_tail]}] [expr {0.5e6 * [dict get $points 7 i_tail]}] \
            [expr {1e6 * [dict get $points 0 i_sink]}] [expr {1e6 * [dict get $points 7 i_sink]}]]
        set close 1
        foreach code {0 7} {
            foreach {measure count key} {i_tail 2.0 side_currents i_sink 1.0 follower_currents} {
                set wanted [lindex [dict get $design $key] $code]
                if {abs([dict get $points $code $measure] / $count - $wanted) > 0.005 * $wanted} {
                    set close 0
                }
            }
        }
        if {$close && abs($miss) < 0.002} {
            break
        }
        dict set design re1_l [on_grid [expr {[dict get $design re1_l] + 0.7 * $miss / ($current * $perLength)}] $length_grid]
    }
    list $design $history
}

# Return the emitter resistor's width and length for a resistance at tt: the
# narrowest rppd of the widths below at which a straight line through two
# lengths gives at least the shortest drawn length
proc ::gyrosize::bias::emitter_size {kit corner design resistance workdir} {
    variable length_grid
    if {$resistance <= 0} {
        return [dict create re_l 0.0]
    }
    set n ::gyrosize::devices::num
    set widths [lsort -unique -real [list [dict get $design re_w] 4.0 6.0 8.0 10.0]]
    set lengths {1.0 10.0}
    set lines [list "* gyrosize emitter resistor at [dict get $corner name]" [::gyrosize::kit::header $kit $corner]]
    set names {}
    set k 0
    foreach width $widths {
        foreach length $lengths {
            lappend lines "vr$k r$k 0 0.1" "xr$k r$k 0 0 rppd w=[$n $width]u l=[$n $length]u m=1 b=0"
            lappend names r$k
            incr k
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set k 0} {$k < [llength $names]} {incr k} {
        lappend lines "let r$k = 0.1 / -i(vr$k)" "echo \"r$k = \$&r$k\""
    }
    lappend lines ".endc" ".end"
    set folder [file join $workdir emitter]
    set runs [::gyrosize::spice::run $kit [list [list emitter $folder [join $lines \n]]] 1]
    set figures [::gyrosize::spice::figures [dict get $runs emitter] $names "the emitter resistor at [dict get $corner name]"]
    lassign $lengths l0 l1
    set k 0
    foreach width $widths {
        set r0 [dict get $figures r$k]
        set r1 [dict get $figures r[expr {$k + 1}]]
        incr k 2
        set length [on_grid [expr {$l0 + ($resistance - $r0) * ($l1 - $l0) / ($r1 - $r0)}] $length_grid]
        if {$length >= 0.5} {
            return [dict create re_w $width re_l $length]
        }
    }
    error [format "gyrosize: refused, an emitter resistor of %.0f Ohm is shorter than 0.5 um even at %.1f um of rppd" \
        $resistance [lindex $widths end]]
}

