# Tank layout

# Stop at once without the kit's Magic technology
if {![info exists env(PDK_ROOT)]} {
    puts stderr "gyro_tank: PDK_ROOT is not set, so the ihp-sg13g2 Magic technology cannot be found"
    exit 1
}
set techfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
if {![file exists $techfile]} {
    puts stderr "gyro_tank: the kit's Magic technology $techfile is missing"
    exit 1
}
if {[tech name] ne "ihp-sg13g2"} {
    puts stderr "gyro_tank: Magic runs technology [tech name], not ihp-sg13g2; start it with the kit's magicrc"
    exit 1
}

# Read the placement arithmetic and the sizing
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout place.tcl]
set sizing_file [file join $root sizing gyro_osc.tcl]
if {[info exists env(GYRO_SIZING)] && $env(GYRO_SIZING) ne ""} {
    set sizing_file $env(GYRO_SIZING)
}
source $sizing_file
if {$gyro(q_nx) != 1} {
    puts stderr "gyro_tank: only npn13G2 with Nx=1 is drawn, the sizing asks for Nx=$gyro(q_nx)"
    exit 1
}
if {$gyro(load_ng) % 2} {
    puts stderr "gyro_tank: the load needs an even finger count so that both outer strips are drains"
    exit 1
}

# Clear the outputs of an earlier run. A stale .mag would be loaded in place of a
# freshly generated device cell of the same name and silently keep the old shapes.
set magdir [file join $root build mag]
set gdsfile [file join $root build gds gyro_tank.gds]
file mkdir $magdir [file dirname $gdsfile]
foreach stale [list $gdsfile {*}[glob -nocomplain -directory $magdir *.mag]] {
    file delete $stale
}
cd $magdir

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    lassign [place::box $x1 $y1 $x2 $y2] left bottom right top
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a rectangle given by distances from the axis
proc mrect {side layer u1 y1 u2 y2} {
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

# Stack vias from one metal to another at a point
proc stack {x y from to {half 0.15}} {
    set names {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
    for {set level $from} {$level <= $to} {incr level} {
        set pad [expr {($level == $from || $level == $to) ? $half + 0.05 : max($half + 0.05, 0.2)}]
        rect [dict get $names $level] [expr {$x - $pad}] [expr {$y - $pad}] \
            [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Drop from a TopMetal1 pad to a Metal5 island
proc topvia {x y} {
    rect metal5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Place a kit generator cell centred on a point
proc device {kind name x y args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Place a cell of the kit's primitive library centred on a point
proc primitive {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Label a port on metal
proc pin {name layer x y} {
    lassign [place::box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]] \
        left bottom right top
    box ${left}um ${bottom}um ${right}um ${top}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Join a guard ring to a via stack just outside it
proc ring_tap {x y ring_y to} {
    rect metal1 [expr {$x - 0.2}] [expr {min($y, $ring_y) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ring_y) + 0.08}]
    stack $x $y 1 $to
}

puts "gyro_tank: sizing from $sizing_file"

# Read the kit's npn13G2 as it is
gds readonly true
gds read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
cellname create gyro_tank
load gyro_tank -silent
box 0 0 0 0

# Derive device shapes from the sizing
set sink [place::mos_geometry [expr {double($gyro(sink_w)) / $gyro(sink_ng)}] $gyro(sink_l) $gyro(sink_ng)]
set load [place::mos_geometry [expr {double($gyro(load_w)) / $gyro(load_ng)}] $gyro(load_l) $gyro(load_ng)]
set hold [place::mos_geometry [expr {double($gyro(hold_w)) / $gyro(hold_ng)}] $gyro(hold_l) $gyro(hold_ng)]
set chain_count [expr {$gyro(rb_segments) + $gyro(ry_segments) + $gyro(rs_segments) + $gyro(rd_segments)}]
set bias [place::res_geometry $gyro(rhigh_w) $gyro(rhigh_l) $chain_count]
set feedback [place::res_geometry $gyro(rf_w) $gyro(rf_l) 1]
set sink_w [expr {double($gyro(sink_w)) / $gyro(sink_ng)}]
set load_w [expr {double($gyro(load_w)) / $gyro(load_ng)}]
set hold_w [expr {double($gyro(hold_w)) / $gyro(hold_ng)}]
foreach cap {cc c1 cx ct} {
    set plate($cap) [dict get [place::cap_geometry $gyro(${cap}_side)] half_plate]
}

# Fix the npn13G2 cell's own dimensions
set q_pitch 6.3
set q_ring 3.15
set q_ring_top 3.58
set q_ring_bottom -3.13
set q_collector 1.13
set q_base -1.14
set q_order [list Q2A {*}[place::centroid_order {Q1A Q1B} QD] Q2B]
set q_slots [place::slots [llength $q_order] $q_pitch]

# Space guard rings so that a via stack fits between two of them
set gap 0.62

# Stack the device rows up to the loads
set sink_half [dict get $sink half_height]
set y_sink [expr {$sink_half + 0.5}]
set y_vbn [expr {$y_sink + $sink_half + 0.6}]
set y_q [expr {$y_vbn + 0.15 + 5.2}]
set y_bb [expr {$y_q - 4.7}]
set y_ba [expr {$y_q - 4.1}]
set y_xb [expr {$y_q + 4.15}]
set y_xa [expr {$y_q + 4.75}]
set y_pmos [expr {$y_q + 5.9}]
set load_half [dict get $load half_height]
set hold_half [dict get $hold half_height]
set y_load [expr {$y_pmos + $load_half}]
set y_hold [expr {$y_pmos + $hold_half}]
set y_pmos_top [expr {$y_pmos + 2 * max($load_half, $hold_half)}]
set y_ga [expr {$y_pmos_top + 0.5}]
set y_tail_bar [expr {$y_sink + $sink_half + 0.25}]

# Hang the feedback resistors from the top of the sink row. Their tank ends then sit
# at one height for every length, below the tail bar and the follower base riser.
set y_feedback [expr {$y_sink + $sink_half - [dict get $feedback half_height]}]
set feedback_top [expr {$y_feedback + [dict get $feedback head_y]}]
set feedback_foot [expr {$y_feedback - [dict get $feedback head_y]}]

# Spread the device columns from the axis
set u_load [expr {$gap / 2 + [dict get $load half_width]}]
set u_hold [expr {$u_load + [dict get $load half_width] + $gap + [dict get $hold half_width]}]
set sink_half_width [dict get $sink half_width]
set u_sink [expr {0.33 + $sink_half_width}]
set u_tail [expr {$u_sink + 2 * $sink_half_width + $gap}]
set u_follower [lindex $q_slots end]
set u_feedback [expr {max($u_tail + $sink_half_width + $gap, $u_follower + 0.8) + [dict get $feedback half_width]}]
set u_cc [expr {0.3 + $plate(cc)}]
set u_outer [expr {$u_cc + $plate(cc)}]
set u_bias [expr {$u_outer + 0.5 - [dict get $bias half_width]}]
set u_sense [expr {$u_bias - ($chain_count - 1) / 2.0 * [dict get $bias pitch]}]
set u_base [expr {$u_load + [dict get $load half_width] + $gap / 2}]

# Slide the bias arrays inward when the sense drop would land on the base riser
if {abs($u_sense - $u_base) < 0.65} {
    set shift [expr {$u_sense - $u_base + 0.65}]
    set u_bias [expr {$u_bias - $shift}]
    set u_sense [expr {$u_sense - $shift}]
}

# Put C1 in the first row beside the Ct pair, or, where a wide Ct pair leaves an empty
# corner beside Cx, in that corner outside the Cc strap
set channel 2.1
set u_ct [expr {1.1 + $plate(ct)}]
set ct_outer [expr {$u_ct + $plate(ct)}]
set u_strap_riser [expr {max($u_outer + 0.84, $u_feedback + 0.65)}]
set corner_inner [expr {$u_strap_riser + 0.82 + 0.84}]
set row_outer [expr {$ct_outer + 0.6 + 2 * $plate(c1)}]
set corner_outer [expr {max($ct_outer, $corner_inner + 2 * $plate(c1))}]
set c1_corner [expr {$corner_outer + 0.5 < $row_outer}]
if {$c1_corner} {
    set row_one [expr {2 * $plate(ct)}]
    set u_c1 [expr {$corner_inner + $plate(c1)}]
    set row_one_outer $ct_outer
} else {
    set row_one [expr {2 * max($plate(c1), $plate(ct))}]
    set u_c1 [expr {$ct_outer + 0.6 + $plate(c1)}]
    set row_one_outer $row_outer
}
set c1_inner [expr {$u_c1 - $plate(c1)}]
lassign [place::crossing_heights $plate(ct)] y_cross_low y_cross_high

# Move Cx, Cc and the bias arrays as one block. The array bottom stays 4.41 um above
# the Cx plate, so the sense tap drops into the channel over Cx and the Rb and Ry
# ends land on Cc and Cx without crossing the loads. The block rises above a tall
# first row or a tall load.
set array_lift 4.41
set cx_top [expr {max($row_one + $channel + 2 * $plate(cx), $y_pmos_top + 2.2 - $array_lift)}]
set y_cx [expr {$cx_top - $plate(cx)}]
set y_cc [expr {$cx_top + $channel + $plate(cc)}]
set bias_half [dict get $bias half_height]
set bias_head [dict get $bias head_y]
set y_bias [expr {$cx_top + $array_lift + $bias_half}]
set y_vbq1 [expr {$y_bias + $bias_half + 0.6}]
set y_vbq2 [expr {$y_bias + $bias_half + 1.25}]

# Raise a corner C1 to the level of the Cc bottom plate, so that one island above it
# reaches that plate
if {$c1_corner} {
    set y_c1 [expr {$cx_top + $channel + 0.43 - $plate(c1)}]
    if {$y_c1 - $plate(c1) < $row_one + 0.6} {
        error "a C1 of $gyro(c1_side) um does not fit in the corner beside Cx"
    }
} else {
    set y_c1 $plate(c1)
}

# Slide Cx inward until the sense tap lands on its top plate
set cx_left [expr {min($u_outer - 1.6 - 2 * $plate(cx), $u_sense - 1.62)}]
set cx_right [expr {$cx_left + 2 * $plate(cx)}]
set u_cx [expr {$cx_left + $plate(cx)}]
set u_island [expr {min($u_load, $cx_left - 0.6)}]
if {$u_island < 1.64} {
    error "the sense column at $u_sense pulls Cx over the collector island"
}

# Take the follower base up inside Cx and clear of the follower emitter riser
set u_follower_riser [expr {min($u_outer - 2.3, $cx_right - 0.6)}]
if {abs($u_follower_riser - $u_follower) < 0.7} {
    set u_follower_riser [expr {$u_follower - 0.7}]
}
if {$u_follower_riser < $cx_left + 0.6 || $u_follower_riser < $u_base + 1.0} {
    error "no room for the follower base riser under Cx"
}

# Join C1 to the tail: a first-row C1 away from the follower emitter, the feedback
# head and the strap riser, a corner C1 on a riser near its inner edge. A first-row C1
# too short to reach the tail bar and too narrow to clear the feedback head is pushed
# out past it.
if {$c1_corner} {
    set u_c1_contact [expr {$c1_inner + 0.6}]
    set c1_contact_y [expr {$y_c1 - $plate(c1) + 0.6}]
} else {
    set c1_contact_y [expr {min($y_tail_bar, 2 * $plate(c1) - 0.6)}]
    set blocked [list [list [expr {$u_follower - 0.65}] [expr {$u_follower + 0.65}]] \
        [list [expr {$u_strap_riser - 0.65}] [expr {$u_strap_riser + 0.65}]]]
    if {$c1_contact_y < $feedback_top + 0.65} {
        lappend blocked [list [expr {$u_follower - 0.65}] [expr {$u_feedback + 0.65}]]
    }
    if {[catch {place::clear_spot [expr {$c1_inner + 0.6}] [expr {$c1_inner + 2 * $plate(c1) - 0.6}] $blocked} u_c1_contact]} {
        set c1_inner [expr {max($u_strap_riser, $u_feedback) + 0.65 - 0.6}]
        set u_c1 [expr {$c1_inner + $plate(c1)}]
        set row_one_outer [expr {$u_c1 + $plate(c1)}]
        set u_c1_contact [place::clear_spot [expr {$c1_inner + 0.6}] [expr {$c1_inner + 2 * $plate(c1) - 0.6}] $blocked]
        puts "gyro_tank: C1 pushed out to $u_c1 um to reach the tail"
    }
}

# Run the Cc strap just outside Cc and Cx. Over a first row that reaches out under it,
# the strap starts 1.64 um above any C1 tab, on a Metal4 riser clear of the feedback head.
set u_strap [expr {$u_outer + 0.84}]
if {$row_one_outer + 0.84 > $u_strap - 0.82} {
    set u_strap $u_strap_riser
    set strap_landing [expr {$row_one + 3.66}]
} else {
    set strap_landing $feedback_foot
}
set strap_inner [expr {$u_strap - 0.82}]
set strap_outer [expr {$u_strap + 0.82}]

puts [format "gyro_tank: device rows at y %.2f %.2f %.2f %.2f um, capacitor rows at y %.2f %.2f %.2f um" \
    $y_sink $y_q $y_load $y_bias [expr {$row_one / 2}] $y_cx $y_cc]
puts [format "gyro_tank: first capacitor row reaches %.2f um, C1 %s, Cc strap at %.2f um, Cx from %.2f um" \
    $row_one_outer [expr {$c1_corner ? "in the corner" : "in the first row"}] $strap_inner $cx_left]

# Sensing pair and followers
proc draw_npn_row {} {
    global gyro y_q q_ring q_ring_top q_ring_bottom q_collector q_base q_order q_slots
    global y_bb y_ba y_xb y_xa y_pmos
    set slots $q_slots
    set units {}
    foreach name $q_order x $slots {
        if {$name eq "QD"} {
            set name [expr {$x < 0 ? "QDA" : "QDB"}]
        } elseif {[string match Q1* $name]} {
            set name ${name}[expr {[dict exists $units $name] ? 2 : 1}]
            dict set units [string range $name 0 2] 1
        }
        primitive npn13G2 $name $x $y_q
        dict set ::q_x $name $x
    }
    puts "gyro_tank: npn row [dict keys $::q_x]"

    # Tie the shared substrate ring with contacts
    set left [expr {[lindex $slots 0] - $q_ring}]
    set right [expr {[lindex $slots end] + $q_ring}]
    rect metal1 $left [expr {$y_q + $q_ring_top - 0.5}] $right [expr {$y_q + $q_ring_top}]
    rect metal1 $left [expr {$y_q + $q_ring_bottom}] $right [expr {$y_q + $q_ring_bottom + 0.5}]
    rect psc $left [expr {$y_q + $q_ring_top - 0.33}] $right [expr {$y_q + $q_ring_top - 0.17}]
    rect psc $left [expr {$y_q + $q_ring_bottom + 0.17}] $right [expr {$y_q + $q_ring_bottom + 0.33}]
    foreach x $slots {
        foreach edge [list [expr {$x - $q_ring}] [expr {$x + $q_ring - 0.5}]] {
            rect metal1 $edge [expr {$y_q + $q_ring_bottom}] [expr {$edge + 0.5}] [expr {$y_q + $q_ring_top}]
        }
    }

    # Short every terminal of the dummies to the ring
    foreach name {QDA QDB} {
        set x [dict get $::q_x $name]
        rect metal1 [expr {$x - 0.35}] [expr {$y_q + $q_base - 0.12}] [expr {$x + 0.35}] [expr {$y_q + $q_collector + 0.12}]
        rect metal1 [expr {$x - $q_ring}] [expr {$y_q + $q_collector - 0.12}] [expr {$x + $q_ring}] [expr {$y_q + $q_collector + 0.12}]
        rect metal1 [expr {$x - $q_ring}] [expr {$y_q + $q_base - 0.12}] [expr {$x + $q_ring}] [expr {$y_q + $q_base + 0.12}]
    }

    # Join the emitters of the pair on a Metal3 tail bar
    set pair {Q1A1 Q1B1 Q1B2 Q1A2}
    set tail_left [expr {[dict get $::q_x Q1A1] - 0.7}]
    set tail_right [expr {[dict get $::q_x Q1A2] + 0.7}]
    rect metal3 $tail_left [expr {$y_q - 0.4}] $tail_right [expr {$y_q + 0.4}]
    foreach name $pair {
        set x [dict get $::q_x $name]
        rect via2 [expr {$x - 0.6}] [expr {$y_q - 0.3}] [expr {$x + 0.6}] [expr {$y_q + 0.3}]
    }

    # Bring collectors and bases out on Metal2
    foreach name $pair {
        set x [dict get $::q_x $name]
        set top [expr {[string match Q1A* $name] ? $y_xa + 0.15 : $y_xb + 0.15}]
        set bottom [expr {[string match Q1A* $name] ? $y_ba - 0.15 : $y_bb - 0.15}]
        rect via1 [expr {$x - 0.35}] [expr {$y_q + $q_collector - 0.1}] [expr {$x + 0.35}] [expr {$y_q + $q_collector + 0.1}]
        rect metal2 [expr {$x - 0.4}] [expr {$y_q + $q_collector - 0.11}] [expr {$x + 0.4}] $top
        rect via1 [expr {$x - 0.35}] [expr {$y_q + $q_base - 0.1}] [expr {$x + 0.35}] [expr {$y_q + $q_base + 0.1}]
        rect metal2 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] [expr {$y_q + $q_base + 0.11}]
    }

    # Join the inner collectors and bases on Metal2
    set inner_left [expr {[dict get $::q_x Q1B1] - 0.4}]
    set inner_right [expr {[dict get $::q_x Q1B2] + 0.4}]
    rect metal2 $inner_left [expr {$y_xb - 0.15}] $inner_right [expr {$y_xb + 0.15}]
    rect metal2 $inner_left [expr {$y_bb - 0.15}] $inner_right [expr {$y_bb + 0.15}]

    # Join the outer collectors and bases on Metal3
    set outer_left [expr {[dict get $::q_x Q1A1] - 0.4}]
    set outer_right [expr {[dict get $::q_x Q1A2] + 0.4}]
    rect metal3 $outer_left [expr {$y_xa - 0.15}] $outer_right [expr {$y_xa + 0.15}]
    rect metal3 $outer_left [expr {$y_ba - 0.15}] $outer_right [expr {$y_ba + 0.15}]
    foreach name {Q1A1 Q1A2} {
        set x [dict get $::q_x $name]
        rect via2 [expr {$x - 0.3}] [expr {$y_xa - 0.1}] [expr {$x + 0.3}] [expr {$y_xa + 0.1}]
        rect via2 [expr {$x - 0.3}] [expr {$y_ba - 0.1}] [expr {$x + 0.3}] [expr {$y_ba + 0.1}]
    }

    # Bring the followers out: emitter up to Metal4, base and collector on Metal2
    foreach name {Q2A Q2B} {
        set x [dict get $::q_x $name]
        rect via2 [expr {$x - 0.6}] [expr {$y_q - 0.3}] [expr {$x + 0.6}] [expr {$y_q + 0.3}]
        rect metal3 [expr {$x - 0.7}] [expr {$y_q - 0.4}] [expr {$x + 0.7}] [expr {$y_q + 0.4}]
        rect via3 [expr {$x - 0.15}] [expr {$y_q - 0.15}] [expr {$x + 0.15}] [expr {$y_q + 0.15}]
        rect via1 [expr {$x - 0.35}] [expr {$y_q + $q_collector - 0.1}] [expr {$x + 0.35}] [expr {$y_q + $q_collector + 0.1}]
        rect metal2 [expr {$x - 0.4}] [expr {$y_q + $q_collector - 0.11}] [expr {$x + 0.4}] [expr {$y_pmos - 0.35}]
        ring_tap $x [expr {$y_pmos - 0.35}] $y_pmos 2
        rect via1 [expr {$x - 0.35}] [expr {$y_q + $q_base - 0.1}] [expr {$x + 0.35}] [expr {$y_q + $q_base + 0.1}]
        rect metal2 [expr {$x - 0.4}] [expr {$y_ba - 0.2}] [expr {$x + 0.4}] [expr {$y_q + $q_base + 0.11}]
        stack $x $y_ba 2 3
    }
}

# Tail, sinks and feedback resistors
proc draw_nmos_row {} {
    global gyro sink sink_w y_sink y_vbn u_tail u_sink u_feedback feedback gap y_feedback
    set params [list w $sink_w l $gyro(sink_l) nf $gyro(sink_ng) guard 1]
    set strips [dict get $sink strips]
    set gates [dict get $sink gates]
    set half_width [dict get $sink half_width]
    set half_height [dict get $sink half_height]
    set gate_y [dict get $sink gate_y]
    set drain_y [expr {$y_sink + $sink_w / 4.0}]
    set source_y [expr {$y_sink - $sink_w / 4.0}]
    foreach {name side u} [list MT1 -1 $u_tail MT2 1 $u_tail MNA -1 $u_sink MNB 1 $u_sink] {
        set x [expr {$side * $u}]
        device sg13_lv_nmos $name $x $y_sink {*}$params

        # Join the gates on Metal1 and take them up to the bias bus
        set first [expr {$x + [lindex $gates 0] - [dict get $sink gate_half]}]
        set last [expr {$x + [lindex $gates end] + [dict get $sink gate_half]}]
        rect metal1 $first [expr {$y_sink + $gate_y - 0.105}] $last [expr {$y_sink + $gate_y + 0.105}]
        set gate_x [expr {$x + [lindex $gates [expr {[llength $gates] / 2}]]}]
        rect metal2 [expr {$gate_x - 0.15}] [expr {$y_sink + $gate_y}] [expr {$gate_x + 0.15}] [expr {$y_vbn + 0.15}]

        # Strap drains and sources on Metal3
        rect metal3 [expr {$x + [lindex $strips 0] - 0.15}] [expr {$drain_y - 0.15}] \
            [expr {$x + [lindex $strips end] + 0.15}] [expr {$drain_y + 0.15}]
        rect metal3 [expr {$x - $half_width - $gap / 2}] [expr {$source_y - 0.15}] \
            [expr {$x + $half_width + $gap / 2}] [expr {$source_y + 0.15}]
        foreach strip $strips index [lsearch -all $strips *] {
            set y [expr {$index % 2 ? $source_y : $drain_y}]
            rect via2 [expr {$x + $strip - 0.1}] [expr {$y - 0.1}] [expr {$x + $strip + 0.1}] [expr {$y + 0.1}]
        }

        # Tie the sources to the guard ring in both side gaps
        foreach edge [list -1 1] {
            set ring_x [expr {$x + $edge * $half_width}]
            set tap_x [expr {$ring_x + $edge * $gap / 2}]
            set next_x [expr {$ring_x + $edge * $gap}]
            rect metal1 [expr {min($ring_x, $next_x) - 0.08}] [expr {$source_y - 0.2}] \
                [expr {max($ring_x, $next_x) + 0.08}] [expr {$source_y + 0.2}]
            stack $tap_x $source_y 1 3
        }
    }

    # Run the bias bus over the row
    set bus [expr {$u_tail + [lindex $gates [expr {[llength $gates] / 2}]] + 0.15}]
    rect metal2 [expr {-$bus}] [expr {$y_vbn - 0.15}] $bus [expr {$y_vbn + 0.15}]
    pin vbn metal2 0 $y_vbn

    # Join the guard rings of the row on Metal1
    set ring_bottom [expr {$y_sink - $half_height}]
    set row_edge [expr {$u_tail + $half_width}]
    rect metal1 [expr {-$row_edge}] [expr {$ring_bottom - 0.15}] $row_edge [expr {$ring_bottom + 0.08}]
    pin vss metal1 0 [expr {$ring_bottom - 0.05}]

    # Place the feedback resistors beyond the followers. Fill the gap to the tail ring
    # from the source tap up, since a short resistor's ring ends just above that tap.
    set ring_top [expr {$y_sink + $half_height}]
    foreach {name side} {RFA -1 RFB 1} {
        device rppd $name [expr {$side * $u_feedback}] $y_feedback w $gyro(rf_w) l $gyro(rf_l) bar 0 guard 1
        mrect $side metal1 [expr {$row_edge - 0.08}] [expr {$source_y - 0.2}] \
            [expr {$u_feedback - [dict get $feedback half_width] + 0.08}] [expr {$ring_top - 0.2}]
    }
}

# Loads and hold capacitors in one well
proc draw_pmos_row {} {
    global gyro load hold load_w hold_w y_pmos y_load y_hold y_pmos_top y_ga u_load u_hold gap
    foreach {suffix side} {A -1 B 1} {
        set x_load [expr {$side * $u_load}]
        set x_hold [expr {$side * $u_hold}]
        device sg13_lv_pmos MP$suffix $x_load $y_load w $load_w l $gyro(load_l) nf $gyro(load_ng) guard 1
        device sg13_lv_pmos MH$suffix $x_hold $y_hold w $hold_w l $gyro(hold_l) nf $gyro(hold_ng) guard 1

        # Join gates on Metal1 and take them up to the servo bus
        foreach {x y shape w} [list $x_load $y_load $load $load_w $x_hold $y_hold $hold $hold_w] {
            set gates [dict get $shape gates]
            set gate_y [expr {$y + [dict get $shape gate_y]}]
            set first [expr {$x + [lindex $gates 0] - [dict get $shape gate_half]}]
            set last [expr {$x + [lindex $gates end] + [dict get $shape gate_half]}]
            rect metal1 $first [expr {$gate_y - 0.105}] $last [expr {$gate_y + 0.105}]
            set gate_x [expr {$x + [lindex $gates 0]}]
            rect metal2 [expr {$gate_x - 0.15}] $gate_y [expr {$gate_x + 0.15}] [expr {$y_ga + 0.15}]
        }

        # Strap the load drains and source on Metal3
        set strips [dict get $load strips]
        set drain_y [expr {$y_load - $load_w / 4.0}]
        set source_y [expr {$y_load + $load_w / 4.0}]
        rect metal3 [expr {$x_load + [lindex $strips 0] - 0.15}] [expr {$drain_y - 0.15}] \
            [expr {$x_load + [lindex $strips end] + 0.15}] [expr {$drain_y + 0.15}]
        foreach strip $strips index [lsearch -all $strips *] {
            set y [expr {$index % 2 ? $source_y : $drain_y}]
            rect via2 [expr {$x_load + $strip - 0.1}] [expr {$y - 0.1}] [expr {$x_load + $strip + 0.1}] [expr {$y + 0.1}]
        }
        set between [expr {$side * ($u_load + [dict get $load half_width] + $gap / 2)}]
        rect metal3 [expr {$x_load - $side * 0.15}] [expr {$source_y - 0.15}] $between [expr {$source_y + 0.15}]

        # Strap every terminal of the hold device on Metal3
        set strips [dict get $hold strips]
        rect metal3 $between [expr {$y_hold - 0.15}] [expr {$x_hold + [lindex $strips end] * $side + 0.15 * $side}] [expr {$y_hold + 0.15}]
        foreach strip $strips {
            rect via2 [expr {$x_hold + $strip - 0.1}] [expr {$y_hold - 0.1}] [expr {$x_hold + $strip + 0.1}] [expr {$y_hold + 0.1}]
        }

        # Tie both straps to the rings in the gap between the devices
        foreach y [list $source_y $y_hold] {
            rect metal1 [expr {$between - $gap / 2 - 0.08}] [expr {$y - 0.2}] [expr {$between + $gap / 2 + 0.08}] [expr {$y + 0.2}]
            stack $between $y 1 3
        }

        # Run the servo bus along the top of the well
        set bus_end [expr {$side * ($u_hold + [lindex [dict get $hold gates] end])}]
        rect metal2 [expr {$x_load + [lindex [dict get $load gates] 0] * $side}] [expr {$y_ga - 0.15}] $bus_end [expr {$y_ga + 0.15}]
    }

    # Bridge the rings across the axis and draw one well
    set ring_top [expr {$y_pmos + 2 * [dict get $load half_height]}]
    rect metal1 [expr {-$u_load}] [expr {$ring_top - 0.08}] $u_load [expr {$ring_top + 0.08}]
    set outer [expr {$u_hold + [dict get $hold half_width] + 0.31}]
    rect nwell [expr {-$outer}] [expr {$y_pmos - 0.31}] $outer [expr {$y_pmos_top + 0.31}]
    pin vdd metal1 0 $ring_top
}

# Bias and servo resistor arrays
proc draw_bias_arrays {} {
    global gyro chain_count y_bias u_bias

    # Order the columns from the outer edge: Ry, Rb, then Rd and Rs with Rs1 innermost
    set sense_count [expr {$gyro(rs_segments) + $gyro(rd_segments)}]
    set columns [dict create]
    for {set i 0} {$i < $gyro(ry_segments)} {incr i} {
        dict lappend columns RY $i
    }
    for {set i 0} {$i < $gyro(rb_segments)} {incr i} {
        dict lappend columns RB [expr {$gyro(ry_segments) + $i}]
    }
    for {set i 0} {$i < $sense_count} {incr i} {
        dict lappend columns RS [expr {$chain_count - 1 - $i}]
    }
    set entries [dict create RY top RB top RS bottom]
    set ::columns $columns
    set ::entries $entries

    foreach {suffix side} {A -1 B 1} {
        device rhigh RH$suffix [expr {$side * $u_bias}] $y_bias w $gyro(rhigh_w) l $gyro(rhigh_l) \
            nx $chain_count bar 0 guard 1 vias 0

        # Strap each chain end to end on Metal1
        dict for {chain list} $columns {
            foreach strap [place::chain_straps [llength $list] [dict get $entries $chain]] {
                lassign $strap from to end
                lassign [bias_terminal $side [lindex $list $from] $end] x1 y
                lassign [bias_terminal $side [lindex $list $to] $end] x2 y
                rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.145}]
            }
        }
    }
}

# Terminal at the entry or the exit of a chain
proc chain_end {side chain which} {
    set list [dict get $::columns $chain]
    set entry [dict get $::entries $chain]
    if {$which eq "entry"} {
        return [bias_terminal $side [lindex $list 0] $entry]
    }
    return [bias_terminal $side [lindex $list end] [place::chain_exit [llength $list] $entry]]
}

# Column position and terminal height in a bias array
proc bias_terminal {side column end} {
    global bias chain_count y_bias bias_head u_bias
    set x [expr {$side * ($u_bias - [lindex [dict get $bias columns] $column])}]
    set y [expr {$y_bias + ($end eq "top" ? $bias_head : -$bias_head)}]
    return [list $x $y]
}

# Wiring of one half of the tank
proc wire_half {suffix side} {
    global gyro y_q y_ba y_xa y_xb y_bb y_sink y_ga y_bias bias u_load u_hold hold
    global y_cc y_cx plate load load_w y_load sink_w u_feedback
    global q_x u_outer u_bias gap u_sink q_ring_top
    global cx_left cx_right cx_top u_island u_follower_riser u_base row_one c1_inner
    global c1_corner y_c1
    global feedback_top feedback_foot strap_inner strap_outer u_strap strap_landing u_ct
    set half_height [dict get $bias half_height]
    set q2 [dict get $q_x Q2$suffix]
    set x_load [expr {$side * $u_load}]
    set cx_bottom [expr {$y_cx - $plate(cx)}]
    set cc_bottom [expr {$y_cc - $plate(cc)}]

    # Collector node: pair bus up the inner load drain strip
    set x_drain [expr {$side * ($u_load - [lindex [dict get $load strips] end])}]
    if {$suffix eq "A"} {
        rect via3 [expr {$x_drain - 0.15}] [expr {$y_xa - 0.15}] [expr {$x_drain + 0.15}] [expr {$y_xa + 0.15}]
        set riser_bottom [expr {$y_xa - 0.2}]
    } else {
        stack $x_drain $y_xb 2 4
        set riser_bottom [expr {$y_xb - 0.2}]
    }
    set drain_y [expr {$y_load - $load_w / 4.0}]
    set island_y [expr {min(max($drain_y, $cx_bottom + 2.0), $cx_top - 2.0)}]
    rect metal4 [expr {$x_drain - 0.2}] $riser_bottom [expr {$x_drain + 0.2}] [expr {max($drain_y, $island_y) + 0.2}]
    stack $x_drain $drain_y 3 4

    # Collector node: Cx top plate from an island between the halves
    set x_island [expr {$side * $u_island}]
    rect metal4 $x_drain [expr {$island_y - 0.2}] $x_island [expr {$island_y + 0.2}]
    stack $x_island $island_y 4 5
    topvia $x_island $island_y
    set cx_x [expr {$side * ($cx_left + 1.5)}]
    rect metal6 [expr {$x_island - 0.82 * $side}] [expr {$island_y - 0.82}] $cx_x [expr {$island_y + 0.82}]

    # Collector node: servo sense through an island above the Cx top plate
    lassign [chain_end $side RS entry] sense_x sense_y
    set cut_y [expr {$cx_top + 0.62}]
    set sense_u [expr {$sense_x * $side}]
    if {$sense_u - 0.82 < $cx_left + 0.8 || $sense_u + 0.82 > $cx_right - 0.8} {
        error "the sense column at $sense_x is not over the Cx top plate"
    }
    stack $sense_x $sense_y 1 3 0.1
    rect metal3 [expr {$sense_x - 0.2}] [expr {$cut_y - 0.2}] [expr {$sense_x + 0.2}] $sense_y
    stack $sense_x $cut_y 3 5
    rect metal5 [expr {$sense_x - 0.36}] [expr {$cut_y - 0.36}] [expr {$sense_x + 0.36}] [expr {$cut_y + 0.36}]
    rect via5 [expr {$sense_x - 0.31}] [expr {$cut_y - 0.31}] [expr {$sense_x + 0.31}] [expr {$cut_y + 0.31}]
    mrect $side metal6 [expr {$sense_u - 0.82}] [expr {$cx_top - 0.8}] [expr {max($sense_u + 0.82, $cx_left + 2.5)}] [expr {$cut_y + 0.63}]

    # Follower base: Q2 base and the Ry chain end on the Cx bottom plate
    set y_x [expr {$side * $u_follower_riser}]
    rect metal3 $q2 [expr {$y_ba - 0.15}] $y_x [expr {$y_ba + 0.15}]
    stack $y_x $y_ba 3 4
    rect metal4 [expr {$y_x - 0.2}] [expr {$y_ba - 0.2}] [expr {$y_x + 0.2}] [expr {$cx_bottom + 0.8}]
    stack $y_x [expr {$cx_bottom + 0.6}] 4 5
    lassign [chain_end $side RY exit] ry_x ry_y
    set ry_plate [expr {min($ry_y, $cx_top - 0.6)}]
    set ry_landing [expr {$side * min($ry_x * $side, $cx_right - 0.8)}]
    stack $ry_x $ry_y 1 4 0.1
    rect metal4 [expr {$ry_x - 0.2}] [expr {$ry_plate - 0.2}] [expr {$ry_x + 0.2}] [expr {$ry_y + 0.2}]
    rect metal4 $ry_x [expr {$ry_plate - 0.2}] $ry_landing [expr {$ry_plate + 0.2}]
    stack $ry_landing $ry_plate 4 5

    # Pair base: bus, C1 top plate and Rb chain end up to the Cc bottom plate
    set x_base [expr {$side * $u_base}]
    if {$suffix eq "A"} {
        stack $x_base $y_ba 3 4
        set base_bottom [expr {$y_ba - 0.2}]
    } else {
        rect metal2 [dict get $q_x Q1B2] [expr {$y_bb - 0.15}] [expr {$x_base + 0.2}] [expr {$y_bb + 0.15}]
        stack $x_base $y_bb 2 4
        set base_bottom [expr {$y_bb - 0.2}]
    }
    rect metal4 [expr {$x_base - 0.2}] $base_bottom [expr {$x_base + 0.2}] [expr {$cc_bottom + 0.8}]
    stack $x_base [expr {$cc_bottom + 0.6}] 4 5
    lassign [chain_end $side RB exit] rb_x rb_y
    set rb_plate [expr {max($rb_y, $cc_bottom + 0.6)}]
    stack $rb_x $rb_y 1 4 0.1
    rect metal4 [expr {$rb_x - 0.2}] [expr {$rb_y - 0.2}] [expr {$rb_x + 0.2}] [expr {$rb_plate + 0.2}]
    stack $rb_x $rb_plate 4 5

    # C1 top plate through an island in the channel above the first row, then along
    # the channel on Metal5, which no riser crosses, to the base riser. The long run
    # keeps the 0.6 um that wide plates ask for; only the island comes closer. A corner
    # C1 reaches the Cc bottom plate from an island just above it instead.
    set tab_u [expr {$c1_inner + 0.8 + 0.82}]
    set tab_x [expr {$side * $tab_u}]
    set c1_top [expr {$y_c1 + $plate(c1)}]
    if {$c1_corner} {
        set cut_y [expr {$c1_top + 0.57}]
        set run_y $cut_y
        set run_end [expr {$u_outer - 0.5}]
    } else {
        set cut_y [expr {$row_one + 0.57}]
        set run_y [expr {$row_one + 0.96}]
        set run_end [expr {$u_base - 0.36}]
        rect metal4 [expr {$x_base - 0.2}] [expr {$run_y - 0.2}] [expr {$x_base + 0.2}] $base_bottom
        stack $x_base $run_y 4 5
    }
    rect metal6 [expr {$tab_x - 0.82}] [expr {$c1_top - 1.0}] [expr {$tab_x + 0.82}] [expr {$cut_y + 0.63}]
    rect via5 [expr {$tab_x - 0.31}] [expr {$cut_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$cut_y + 0.31}]
    rect metal5 [expr {$tab_x - 0.36}] [expr {$cut_y - 0.36}] [expr {$tab_x + 0.36}] [expr {$run_y + 0.36}]
    mrect $side metal5 $run_end [expr {$run_y - 0.36}] [expr {$tab_u + 0.36}] [expr {$run_y + 0.36}]

    # Servo gate: junction of the sense and divider chains, or the sense chain end
    # when there is no divider, down to the servo bus
    set sense_columns [dict get $::columns RS]
    if {$gyro(rd_segments) > 0} {
        set junction [lindex [place::chain_straps [llength $sense_columns] bottom] [expr {$gyro(rs_segments) - 1}]]
        lassign [bias_terminal $side [lindex $sense_columns [lindex $junction 0]] [lindex $junction 2]] g_x g_y
    } else {
        lassign [chain_end $side RS exit] g_x g_y
    }
    stack $g_x $g_y 1 2 0.1
    rect metal2 [expr {$g_x - 0.2}] [expr {$y_ga - 0.15}] [expr {$g_x + 0.2}] $g_y
    set bus_end [expr {$u_hold + [lindex [dict get $hold gates] end]}]
    if {$g_x * $side + 0.2 > $bus_end} {
        mrect $side metal2 $bus_end [expr {$y_ga - 0.15}] [expr {$g_x * $side + 0.2}] [expr {$y_ga + 0.15}]
    }

    # Divider foot to the ring
    if {$gyro(rd_segments) > 0} {
        lassign [chain_end $side RS exit] d_x d_y
        set ring_y [expr {$y_bias + ($d_y > $y_bias ? $half_height : -$half_height)}]
        rect metal1 [expr {$d_x - 0.23}] [expr {min($d_y, $ring_y) - 0.08}] [expr {$d_x + 0.23}] [expr {max($d_y, $ring_y) + 0.08}]
    }

    # Bias inputs up to the lines above the arrays
    global y_vbq1 y_vbq2
    lassign [chain_end $side RB entry] q1_x q1_y
    stack $q1_x $q1_y 1 2 0.1
    rect metal2 [expr {$q1_x - 0.2}] $q1_y [expr {$q1_x + 0.2}] [expr {$y_vbq1 + 0.15}]
    stack $q1_x $y_vbq1 2 3
    lassign [chain_end $side RY entry] q2_x q2_y
    stack $q2_x $q2_y 1 2 0.1
    rect metal2 [expr {$q2_x - 0.2}] $q2_y [expr {$q2_x + 0.2}] [expr {$y_vbq2 + 0.15}]

    # Tank node: follower emitter, sink drains, feedback resistor. The two tank buses
    # overlap at the axis on their way to the crossed capacitors, so they take two heights.
    set tank [expr {$suffix eq "A" ? "tp" : "tn"}]
    set bus_y [expr {$suffix eq "A" ? 0.8 : 1.6}]
    rect metal4 [expr {$q2 - 0.2}] [expr {$bus_y - 0.2}] [expr {$q2 + 0.2}] [expr {$y_q + 0.2}]
    set x_sink [expr {$side * $u_sink}]
    set sink_drain [expr {$y_sink + $sink_w / 4.0}]
    rect metal4 [expr {$x_sink - 0.2}] [expr {$bus_y - 0.2}] [expr {$x_sink + 0.2}] $sink_drain
    stack $x_sink $sink_drain 3 4
    set f_x [expr {$side * $u_feedback}]
    stack $f_x $feedback_top 2 4
    rect metal4 $f_x [expr {$feedback_top - 0.2}] $q2 [expr {$feedback_top + 0.2}]
    set ct_x [expr {-$side * ($u_ct - $plate(ct) + 1.0)}]
    rect metal4 $q2 [expr {$bus_y - 0.2}] $ct_x [expr {$bus_y + 0.2}]
    stack $ct_x $bus_y 4 5
    pin $tank metal4 $q2 [expr {($bus_y + $y_q) / 2}]

    # Feedback foot over to the strap riser, then up to the Cc top plate
    set strap_x [expr {$side * $u_strap}]
    stack $f_x $feedback_foot 2 4
    rect metal4 $f_x [expr {$feedback_foot - 0.2}] $strap_x [expr {$feedback_foot + 0.2}]
    rect metal4 [expr {$strap_x - 0.2}] [expr {$feedback_foot - 0.2}] [expr {$strap_x + 0.2}] [expr {$strap_landing + 0.2}]
    stack $strap_x $strap_landing 4 5
    topvia $strap_x $strap_landing
    set strap_top [expr {$cc_bottom + 2.64}]
    mrect $side metal6 $strap_inner [expr {$strap_landing - 0.82}] $strap_outer $strap_top
    mrect $side metal6 [expr {$u_outer - 2.0}] [expr {$cc_bottom + 0.8}] $strap_outer $strap_top

    # Join the vss ring of the array to the pair's ring
    set v_x [expr {$side * ($u_outer + 1.0)}]
    set ring_bottom [expr {$y_bias - $half_height}]
    set ring_x [expr {$side * ($u_bias + [dict get $bias half_width] - 0.4)}]
    ring_tap $ring_x [expr {$ring_bottom - 0.35}] $ring_bottom 2
    rect metal2 $ring_x [expr {$ring_bottom - 0.5}] $v_x [expr {$ring_bottom - 0.2}]
    set q_ring_x [expr {$side * ($u_outer - 1.7)}]
    set q_ring_y [expr {$y_q + $q_ring_top - 0.25}]
    rect metal2 [expr {$v_x - 0.15}] [expr {$q_ring_y - 0.15}] [expr {$v_x + 0.15}] [expr {$ring_bottom - 0.2}]
    rect metal2 $q_ring_x [expr {$q_ring_y - 0.15}] $v_x [expr {$q_ring_y + 0.15}]
    stack $q_ring_x $q_ring_y 1 2
}

# Capacitors on the Metal5 plane
proc draw_capacitors {} {
    global gyro plate y_cc y_cx u_cc u_cx u_ct u_c1 y_c1 y_cross_low y_cross_high
    foreach {suffix side} {A -1 B 1} {
        device cap_cmim CC$suffix [expr {$side * $u_cc}] $y_cc w $gyro(cc_side) l $gyro(cc_side)
        device cap_cmim CX$suffix [expr {$side * $u_cx}] $y_cx w $gyro(cx_side) l $gyro(cx_side)
        device cap_cmim C1$suffix [expr {$side * $u_c1}] $y_c1 w $gyro(c1_side) l $gyro(c1_side)
        device cap_cmim CT$suffix [expr {$side * $u_ct}] $plate(ct) w $gyro(ct_side) l $gyro(ct_side)
    }

    # Cross the tank capacitors: each top plate lands on a tab of the other's plate.
    # Each strap spans its whole top plate, so that on a short plate, where it runs past
    # the plate's end, the joint leaves no narrow step of TopMetal1.
    set edge [expr {$u_ct - $plate(ct)}]
    foreach {side strap_y} [list -1 $y_cross_low 1 $y_cross_high] {
        set top_x [expr {$side * ($u_ct + $gyro(ct_side) / 2.0 - 0.2)}]
        set reach [expr {-$side * ($edge - 0.94)}]
        rect metal6 $top_x [expr {$strap_y - 0.82}] $reach [expr {$strap_y + 0.82}]
        set cut_x [expr {$reach + $side * 0.63}]
        rect via5 [expr {$cut_x - 0.31}] [expr {$strap_y - 0.31}] [expr {$cut_x + 0.31}] [expr {$strap_y + 0.31}]
        rect metal5 [expr {$cut_x + $side * 0.36}] [expr {$strap_y - 0.41}] [expr {-$side * $edge}] [expr {$strap_y + 0.41}]
    }
}

# Tail: pair emitters, tail drains and C1 bottom plates, kept on Metal3 below the
# crossed tank capacitors to stay away from their plates
proc join_tail {} {
    global y_sink sink_w y_q u_tail y_tail_bar u_c1_contact c1_contact_y
    set tail_y [expr {$y_sink + $sink_w / 4.0}]
    rect metal4 -0.2 [expr {$y_tail_bar - 0.2}] 0.2 [expr {$y_q + 0.2}]
    rect via3 -0.15 [expr {$y_q - 0.15}] 0.15 [expr {$y_q + 0.15}]
    stack 0 $y_tail_bar 3 4
    set reach [expr {max($u_c1_contact, $u_tail) + 0.15}]
    rect metal3 [expr {-$reach}] [expr {$y_tail_bar - 0.15}] $reach [expr {$y_tail_bar + 0.15}]
    foreach side {-1 1} {
        set x [expr {$side * $u_c1_contact}]
        if {$c1_contact_y > $y_tail_bar} {
            stack $x $y_tail_bar 3 4
            rect metal4 [expr {$x - 0.2}] $y_tail_bar [expr {$x + 0.2}] $c1_contact_y
            stack $x $c1_contact_y 4 5
        } else {
            rect metal3 [expr {$x - 0.2}] $c1_contact_y [expr {$x + 0.2}] $y_tail_bar
            stack $x $c1_contact_y 3 5
        }
        set x [expr {$side * $u_tail}]
        rect metal3 [expr {$x - 0.15}] $tail_y [expr {$x + 0.15}] $y_tail_bar
    }
}

# Bias input lines over the arrays
proc draw_bias_lines {} {
    global y_vbq1 y_vbq2
    set rb_x [lindex [chain_end 1 RB entry] 0]
    set ry_x [lindex [chain_end 1 RY entry] 0]
    rect metal3 [expr {-$rb_x - 0.2}] [expr {$y_vbq1 - 0.15}] [expr {$rb_x + 0.2}] [expr {$y_vbq1 + 0.15}]
    rect metal2 [expr {-$ry_x - 0.2}] [expr {$y_vbq2 - 0.15}] [expr {$ry_x + 0.2}] [expr {$y_vbq2 + 0.15}]
    pin vbq1 metal3 0 $y_vbq1
    pin vbq2 metal2 0 $y_vbq2
}

# Pair ring down to the tail and sink rings
proc tie_rings {} {
    global y_q q_ring_bottom y_sink sink_half u_sink
    set q_bottom [expr {$y_q + $q_ring_bottom}]
    set n_top [expr {$y_sink + $sink_half}]
    foreach {x half} [list 0 0.4 [expr {-$u_sink}] 0.2 $u_sink 0.2] {
        rect metal1 [expr {$x - $half}] [expr {$n_top - 0.08}] [expr {$x + $half}] [expr {$q_bottom + 0.25}]
    }
}

# Whole cell
proc draw_cell {} {
    draw_capacitors
    draw_npn_row
    draw_nmos_row
    draw_pmos_row
    draw_bias_arrays
    wire_half A -1
    wire_half B 1
    join_tail
    draw_bias_lines
    tie_rings
}

# Draw the cell, stopping on any error
if {[catch draw_cell message]} {
    puts stderr "gyro_tank: drawing failed: $message"
    exit 1
}

# Write the views
select top cell
set cells [list gyro_tank {*}[cellname list children gyro_tank]]
writeall force {*}$cells
gds write $gdsfile
puts "gyro_tank: wrote [file join $magdir gyro_tank.mag] and $gdsfile"

# Add the resistor layers that Magic leaves out of the GDS
set fixer [file join $root layout fix_gds.py]
if {[catch {exec klayout -zz -r $fixer -rd gds=$gdsfile} message]} {
    puts stderr "gyro_tank: $fixer failed: $message"
    exit 1
}
puts $message
quit -noprompt
