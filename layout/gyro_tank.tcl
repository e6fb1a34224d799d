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
    puts stderr "gyro_tank: the load needs an even finger count so that both outer strips are sources"
    exit 1
}
foreach cap {cc c1 cx} {
    if {$gyro(${cap}_side) <= 0} {
        puts stderr "gyro_tank: the sizing gives $cap a side of $gyro(${cap}_side) um; only Ct may be left out"
        exit 1
    }
}

# Refuse a sizing without the emitter resistors or below the kit's least rppd
foreach key {re_w re_l} {
    if {[catch {place::sized [array get gyro] $key 0.5} message]} {
        puts stderr "gyro_tank: $message, so the follower's emitter resistor cannot be drawn"
        exit 1
    }
}

# Below these widths the kit's switch cells leave their strip pads under the
# least Metal1 or Metal2 area
foreach {key least} {pre_b_w 1 pre_y_w 1 pre_g_w 0.5 pre_c_w 0.5} {
    if {$gyro($key) < $least} {
        puts stderr "gyro_tank: the sizing gives $key $gyro($key) um; the switch is drawn from $least um"
        exit 1
    }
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

# Paint a via array of columns by rows cuts centred on a point, with both
# metals 0.05 um beyond it
proc cuts {level x y columns rows} {
    lassign [place::via_span $columns $rows] width height
    set half_x [expr {$width / 2.0}]
    set half_y [expr {$height / 2.0}]
    foreach metal [list $level [expr {$level + 1}]] {
        rect metal$metal [expr {$x - $half_x - 0.05}] [expr {$y - $half_y - 0.05}] \
            [expr {$x + $half_x + 0.05}] [expr {$y + $half_y + 0.05}]
    }
    rect via$level [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Stack via arrays from one metal to another at a point
proc stack_cuts {x y from to {columns 2} {rows 2}} {
    for {set level $from} {$level < $to} {incr level} {
        cuts $level $x $y $columns $rows
    }
}

# Drop from a TopMetal1 pad to a Metal5 island, through a column of TopVia1
# cuts that rises from the point
proc topvia {x y {rows 1}} {
    set top [expr {$y + 0.31 + ($rows - 1) * 0.85}]
    rect metal5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$top + 0.05}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$top + 0.51}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] $top
}

# Run a line of a given half width between two points on one axis
proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a kit generator cell centred on a point, turned if asked
proc device {kind name x y {orient 0} args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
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

# Draw a substrate tie strip with its Metal1
proc tie {x y1 y2} {
    rect psd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psc [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# Join a guard ring to a stack of via arrays just outside it
proc ring_tap {x y ring_y to} {
    rect metal1 [expr {$x - 0.36}] [expr {min($y, $ring_y) - 0.36}] [expr {$x + 0.36}] [expr {max($y, $ring_y) + 0.08}]
    stack_cuts $x $y 1 $to
}

# Draw an npn13G2's collector strip up and its base strip down on Metal1 to
# 2 x 2 Via1 cuts just beyond the strip. The cell's strips hold one row of two,
# 4.5 Ohm a terminal. Off the strip, the Metal2 pads stand 0.43 um from the
# emitter pad, since 4 x 2 cuts on the strip, 0.265 um from it, added about
# 0.3 fF between the tail and each collector and base net.
proc strip_cuts {x} {
    global y_q q_collector q_base q_pad
    foreach {strip direction} [list $q_collector 1 $q_base -1] {
        set centre [expr {$y_q + $strip + $direction * $q_pad}]
        rect metal1 [expr {$x - 0.36}] [expr {$y_q + $strip}] [expr {$x + 0.36}] $centre
        cuts 1 $x $centre 2 2
    }
}

puts "gyro_tank: sizing from $sizing_file"

# Read the kit's npn13G2 as it is
gds readonly true
gds read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
cellname create gyro_tank
load gyro_tank -silent
box 0 0 0 0

# Derive device shapes from the sizing
set gap 0.6
set has_ct [expr {$gyro(ct_side) > 0}]
foreach cap {cc c1 cx ct} {
    set plate($cap) [expr {$gyro(${cap}_side) > 0 ? [dict get [place::cap_geometry $gyro(${cap}_side)] half_plate] : 0}]
}
set sink_w [expr {double($gyro(sink_w)) / $gyro(sink_ng)}]
set load_w [expr {double($gyro(load_w)) / $gyro(load_ng)}]
set sink [place::mos_geometry $sink_w $gyro(sink_l) $gyro(sink_ng)]
set load [place::mos_geometry $load_w $gyro(load_l) $gyro(load_ng)]
set feedback [place::res_geometry $gyro(rf_w) $gyro(rf_l) 1]
set emitter [place::res_geometry $gyro(re_w) $gyro(re_l) 1]
set lower_count [expr {$gyro(rb_segments) + $gyro(rd_segments)}]
set lower [place::res_geometry $gyro(rhigh_w) $gyro(rhigh_l) $lower_count]
set follow [place::res_geometry $gyro(rhigh_w) $gyro(rhigh_l) $gyro(ry_segments)]
set sense [place::res_geometry $gyro(rhigh_w) $gyro(rhigh_l) $gyro(rs_segments)]
set pre_b [place::mos_geometry $gyro(pre_b_w) $gyro(pre_b_l) 1]
set pre_y [place::switch_geometry $gyro(pre_y_w) $gyro(pre_y_l)]
set pre_g [place::switch_geometry $gyro(pre_g_w) $gyro(pre_g_l)]
set pre_c [place::switch_geometry $gyro(pre_c_w) $gyro(pre_g_l)]

# Fix the npn13G2 cell's own dimensions
set q_pitch 6.3
set q_ring 3.15
set q_ring_top 3.58
set q_ring_bottom -3.13
set q_collector 1.13
set q_base -1.14
set q_emitter_low -0.785
set q_emitter_high 0.77

# Offset of the Via1 arrays from the collector and base strips
set q_pad 0.43

# Offsets of the 2 x 2 Via2 arrays from the outer collector and base lines. The
# base array sits high, clear of the inner base bus below it.
set xa_via 0.05
set ba_via 0.21
set q_order [list Q2A {*}[place::centroid_order {Q1A Q1B} QD] Q2B]
set q_slots [place::slots [llength $q_order] $q_pitch]
set u_follower [lindex $q_slots end]

# Lay the sinks under the crossed Ct pair at the axis, sharing a substrate tie,
# and each tail device under its C1, tied on its outer side
set n_slot [place::tied_slot $gyro(sink_ng) $gyro(sink_l)]
set u_sink $n_slot
set row_height [expr {$sink_w + 1.45}]
set u_ct [expr {1.1 + $plate(ct)}]
set u_c1 [expr {max($has_ct ? $u_ct + $plate(ct) + $gap + $plate(c1) : 0.3 + $plate(c1), 3 * $n_slot)}]
set u_tail $u_c1
set u_row [expr {$u_tail + $n_slot + 0.3}]
set c1_low [expr {$u_c1 - $plate(c1)}]
set c1_high [expr {$u_c1 + $plate(c1)}]

# Hang Rf beyond C1, far enough that the TopMetal1 drop to its foot clears the C1 top
# plate, and Re above it in the same column, 0.7 um out from the follower's ring so
# that their pSD stand 0.31 um apart. Where the NMOS row is narrower than the npn
# row, this takes Rf out from under the npn row. The tank arm must reach past the
# follower to Re in any case, and sharing the column keeps it to one drop.
set u_rf [expr {max($u_row + $gap + [dict get $feedback half_width], $c1_high + 1.66, \
    $u_follower + $q_ring + 0.7 + [dict get $emitter half_width])}]

# Put the Rb and Rd array under Cc against its outer edge
set u_cc [expr {0.3 + $plate(cc)}]
set u_lower [expr {max(0.3 + [dict get $lower half_height], $u_cc + $plate(cc) - [dict get $lower half_height])}]

# Lay the loads at the axis with Cx, Ry and Rs beside them
set u_load [expr {0.31 + [dict get $load half_width]}]
set load_edge [expr {$u_load + [dict get $load half_width]}]
set u_cx [expr {$load_edge + $gap + $plate(cx)}]
set u_follow [expr {$load_edge + 0.31 + 0.9 + [dict get $follow half_height]}]
set u_sense [expr {max($u_cx, $load_edge + 0.31 + 0.9 + [dict get $sense half_height])}]

# Find the outer track that carries vss, the servo gate and vbq2
set outer 0
foreach edge [list [expr {$u_cc + $plate(cc)}] [expr {$u_lower + [dict get $lower half_height] + 0.65}] \
        [expr {$u_rf + [dict get $feedback half_width]}] [expr {$u_rf + [dict get $emitter half_width]}] \
        [expr {$u_row}] [expr {$u_follower + $q_ring}] \
        [expr {$u_cx + $plate(cx)}] [expr {$u_follow + [dict get $follow half_height] + 0.65}] \
        [expr {$u_sense + [dict get $sense half_height] + 0.65}] [expr {$c1_high}] [expr {$u_ct + $plate(ct)}]] {
    set outer [expr {max($outer, $edge)}]
}
set u_edge [expr {$outer + 0.6}]

# Push Cc out against the outer edge, away from the other half's Cc, as far as the
# tab under the C1 top plate allows. Facing plates 0.6 um apart coupled the two pair
# bases by over 2 fF.
set u_cut [expr {$c1_high - 1.62}]
set u_cc [expr {max($u_cc, min($outer - $plate(cc), $u_cut - 0.51 + $plate(cc)))}]
set u_lower [expr {max(0.3 + [dict get $lower half_height], $u_cc + $plate(cc) - [dict get $lower half_height])}]

# Stack the zones: Cc over the lower array with SB below it, the sinks and tails
# under C1 and Ct, the npn row, then the loads with Cx and the sense array
set zone1 [expr {max(2 * $plate(cc), 2 * [dict get $lower half_width] + 1.8 + 2 * [dict get $pre_b well_half_height])}]
set zone2 [expr {max(2 * $plate(ct), 2 * $plate(c1), $row_height)}]
set load_height [expr {2 * [dict get $load half_height] + 0.62}]

# Stand SG and SC just above the load well
set switch_y [expr {0.31 + [dict get $load half_height] + [dict get $load well_half_height] + 0.33}]
set c_middle [expr {([dict get $pre_c diff_low] + [dict get $pre_c diff_high]) / 2.0}]
set c_floor [expr {$switch_y - [dict get $pre_c diff_low] + $c_middle}]

# Leave SY room between Ry and Rs for its well and 0.24 um to each guard ring, with
# Ry no lower than the vdd strap to the followers along the foot of the zone, and
# Rs no lower than SC's source strip, which its guard ring takes
set sy_room [expr {max($gap, 2 * [dict get $pre_y well_half] + 0.88)}]
set follow_y [expr {0.62 + $gap + [dict get $follow half_width]}]
set sense_y [expr {max(2 * $plate(cx) + 1.0, $follow_y + [dict get $follow half_width] + $sy_room, \
    $c_floor + 0.3 - 2 * [dict get $sense half_width]) + [dict get $sense half_width]}]

# Lift Ry up against SY where Cx or SC holds Rs higher. On the foot of the zone Ry
# ran its vbq2 line 13 um further along the servo gate track, which added 0.26 fF
# on G and 47 extracted resistors.
set follow_y [expr {$sense_y - [dict get $sense half_width] - $sy_room - [dict get $follow half_width]}]

# Raise SC along the servo gate riser where Rs stands higher, and run the clamp line
# over the SG and SC gate pads, clear of the por line
set sc_y [expr {max($c_floor, $sense_y - [dict get $sense half_width] + 0.3) - $c_middle}]
set pad_top [expr {max($switch_y - [dict get $pre_g diff_low] + [dict get $pre_g gate_y] + 0.2, \
    $sc_y + [dict get $pre_c gate_y] + 0.105)}]
set clamp_y [expr {$pad_top + 0.33}]

# Keep the Metal3 from the load drain to SG, which stands over the load, below the
# vbq2 bus, and the clamp line below the servo gate bus
set zone3 [expr {max($load_height + $gyro(pre_g_w) / 2.0 + 0.1, $clamp_y - 0.1, \
    $sense_y + [dict get $sense half_width], $follow_y + [dict get $follow half_width])}]

# Raise the npn row where Rf stands taller than the second zone, so that Rf's ring
# keeps 0.22 um under the row's vss strap
set npn_lift [expr {max(0, 2 * [dict get $feedback half_height] + 0.08 + 0.22 - $zone2 - (5.45 + $q_ring_bottom))}]
set rf_top [expr {2 * [dict get $feedback half_height] - $zone2 - $npn_lift}]

# Hang Re from the emitter's height down the column towards Rf's head, so that the
# tank node meets it on the drop to Rf and gains no wire. Where Rf stands too high,
# Re sits on Rf and the npn zone grows to hold it.
set re_half [dict get $emitter half_height]
set re_low [expr {max(5.45 - [dict get $emitter head_y], $rf_top + $gap + $re_half)}]

# End the row's vss strap on the inner side of Re's ring where the ring reaches
# down to it, or pass it under the ring. The kit draws the ring's Metal1 0.08 um
# beyond the outline, and a ring foot just above the strap is raised clear of it.
set strap_high [expr {5.45 + $q_ring_bottom + 0.5}]
set ring_foot [expr {$re_low - $re_half - 0.08}]
if {$ring_foot > $strap_high && $ring_foot < $strap_high + 0.22} {
    set re_low [expr {$strap_high + 0.22 + 0.08 + $re_half}]
}
set strap_on_ring [expr {$re_low - $re_half - 0.08 <= $strap_high}]
set npn_height [expr {max(5.45 + 5.0, $re_low + $re_half + $gap)}]
lassign [place::stack_zones [list $zone1 $zone2 $npn_height $zone3] [list 2.7 $npn_lift 0 0]] z1 z2 zq z3 top
set y_q [expr {$zq + 5.45}]
set y_re [expr {$zq + $re_low}]
set y_xb [expr {$y_q + 4.15}]
set y_xa [expr {$y_q + 4.75}]
set y_bb [expr {$y_q - 4.7}]
set y_ba [expr {$y_q - 4.1}]
set y_tarm $y_q
set y_cc [expr {$z2 - 2.7 - $plate(cc)}]
set y_lower [expr {$z2 - 2.7 - 0.3 - [dict get $lower half_width]}]
set y_n [expr {$z2 + $sink_w / 2.0 + 0.55}]
set y_ct [expr {$z2 + $plate(ct)}]
set y_c1 [expr {$z2 + $plate(c1)}]
set y_rf [expr {$z2 + [dict get $feedback half_height]}]
set y_load [expr {$z3 + 0.31 + [dict get $load half_height]}]
set y_cx [expr {$z3 + $plate(cx)}]
set y_follow [expr {$z3 + $follow_y}]
set y_sense [expr {$z3 + $sense_y}]
set y_gate [expr {$top + 0.4}]
set y_vbq2 [expr {$top + 1.0}]
set y_vbq1 -0.9

puts [format "gyro_tank: zones from y %.2f %.2f %.2f %.2f to %.2f um, outer track at %.2f um" $z1 $z2 $zq $z3 $top $u_edge]

# Terminal of a resistor array column: upright arrays mirror their columns,
# turned arrays point their top ends away from the axis
proc array_point {array side column end} {
    dict with array {}
    set x_local [expr {[lindex [dict get $shape columns] $column]}]
    set y_local [expr {$end eq "top" ? [dict get $shape head_y] : -[dict get $shape head_y]}]
    if {$turned} {
        lassign [place::turned $side $x_local $y_local] dx dy
    } else {
        set dx [expr {$side * $x_local}]
        set dy $y_local
    }
    return [list [expr {$side * $centre + $dx}] [expr {$y + $dy}]]
}

# Chain array columns end to end on Metal1 and return the chain's two terminals
proc draw_chain {array side columns entry} {
    foreach strap [place::chain_straps [llength $columns] $entry] {
        lassign $strap from to end
        lassign [array_point $array $side [lindex $columns $from] $end] x1 y1
        lassign [array_point $array $side [lindex $columns $to] $end] x2 y2
        if {[dict get $array turned]} {
            rect metal1 [expr {$x1 - 0.145}] [expr {min($y1, $y2) - 0.23}] [expr {$x1 + 0.145}] [expr {max($y1, $y2) + 0.23}]
        } else {
            rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y1 - 0.145}] [expr {max($x1, $x2) + 0.23}] [expr {$y1 + 0.145}]
        }
    }
    set first [array_point $array $side [lindex $columns 0] $entry]
    set last [array_point $array $side [lindex $columns end] [place::chain_exit [llength $columns] $entry]]
    return [list $first $last]
}

# Capacitors
proc draw_capacitors {} {
    global gyro plate has_ct u_cc y_cc u_c1 y_c1 u_ct y_ct u_cx y_cx z2
    foreach {suffix side} {A -1 B 1} {
        device cap_cmim CC$suffix [expr {$side * $u_cc}] $y_cc 0 w $gyro(cc_side) l $gyro(cc_side)
        device cap_cmim C1$suffix [expr {$side * $u_c1}] $y_c1 0 w $gyro(c1_side) l $gyro(c1_side)
        device cap_cmim CX$suffix [expr {$side * $u_cx}] $y_cx 0 w $gyro(cx_side) l $gyro(cx_side)
    }
    if {!$has_ct} {
        puts "gyro_tank: no tank capacitors"
        return
    }

    # Cross the tank capacitors: CTB (bottom plate tp) lies left over the tp sink,
    # CTA right over the tn sink, and each top plate lands on a tab of the other's
    # plate. Each strap spans its whole top plate, so that on a short plate the joint
    # leaves no narrow step of TopMetal1.
    device cap_cmim CTB [expr {-$u_ct}] $y_ct 0 w $gyro(ct_side) l $gyro(ct_side)
    device cap_cmim CTA $u_ct $y_ct 0 w $gyro(ct_side) l $gyro(ct_side)
    lassign [place::crossing_heights $plate(ct)] low high
    set edge [expr {$u_ct - $plate(ct)}]
    foreach {side strap_y} [list -1 [expr {$z2 + $low}] 1 [expr {$z2 + $high}]] {
        set top_x [expr {$side * ($u_ct + $gyro(ct_side) / 2.0 - 0.2)}]
        set reach [expr {-$side * ($edge - 0.94)}]
        rect metal6 $top_x [expr {$strap_y - 0.82}] $reach [expr {$strap_y + 0.82}]
        set cut_x [expr {$reach + $side * 0.63}]
        rect via5 [expr {$cut_x - 0.31}] [expr {$strap_y - 0.31}] [expr {$cut_x + 0.31}] [expr {$strap_y + 0.31}]
        rect metal5 [expr {$cut_x + $side * 0.36}] [expr {$strap_y - 0.41}] [expr {-$side * $edge}] [expr {$strap_y + 0.41}]
    }
}

# Sinks and tail devices between shared ties, sources to a vss bar below, tail gates
# strapped once to a vbn bus above, sink gates joined across the axis on vbs
proc draw_nmos_row {} {
    global gyro sink sink_w y_n n_slot u_row u_edge u_tail
    set params [list w $sink_w l $gyro(sink_l) nf $gyro(sink_ng) guard 0 botc 0 viasrc 100 viadrn 0]
    set strips [dict get $sink strips]
    set gates [dict get $sink gates]
    set gate_y [expr {$y_n + [dict get $sink gate_y]}]
    set bar_low [expr {$y_n - $sink_w / 2.0 - 0.55}]
    set bar_high [expr {$y_n - $sink_w / 2.0 - 0.25}]
    set bus_y [expr {$y_n + $sink_w / 2.0 + 0.75}]
    set pad_width [expr {$gyro(sink_l) - 0.22}]
    foreach {name u} [list MT1 [expr {-$u_tail}] MNA [expr {-$n_slot}] MNB $n_slot MT2 $u_tail] {
        device sg13_lv_nmos $name $u $y_n 0 {*}$params

        # Take the outer and every second strip down to the bar as sources
        foreach strip $strips index [lsearch -all $strips *] {
            if {$index % 2 == 0} {
                rect metal1 [expr {$u + $strip - 0.15}] $bar_low [expr {$u + $strip + 0.15}] \
                    [expr {$y_n - $sink_w / 2.0 + 0.2}]
            }
        }

        # Strap the drains on Metal2 across the device
        set first [expr {$u + [lindex $strips 1] - 0.1}]
        set last [expr {$u + [lindex $strips [expr {[llength $strips] % 2 ? [llength $strips] - 2 : [llength $strips] - 1}]] + 0.1}]
        rect metal2 $first [expr {$y_n - 0.15}] $last [expr {$y_n + 0.15}]

        # Join the gates on Metal1 and take a tail device's up to the bus once, from
        # its outer gate
        rect metal1 [expr {$u + [lindex $gates 0] - [dict get $sink gate_half]}] [expr {$gate_y - 0.105}] \
            [expr {$u + [lindex $gates end] + [dict get $sink gate_half]}] [expr {$gate_y + 0.105}]
        if {[string match MT* $name]} {
            set side [expr {$u < 0 ? -1 : 1}]
            vline metal1 [expr {$u + $side * [lindex $gates end]}] $gate_y $bus_y
        }

        # Join the kit's gate via pads on Metal2, at the height of the vbs link,
        # where a gate under 0.72 um leaves each pad under the least Metal2 area
        if {$pad_width * 0.29 < 0.144} {
            set reach [expr {max(0.24, ([lindex $gates end] - [lindex $gates 0] + $pad_width) / 2.0)}]
            rect metal2 [expr {$u - $reach}] [expr {$gate_y - 0.13}] [expr {$u + $reach}] [expr {$gate_y + 0.17}]
        }
    }

    # Join the sink gates under the bus on Metal2, between the kit's gate vias of
    # their inner gates. The link stands a little high, because with an odd finger
    # count the kit brings a drain's Metal2 up to 0.345 um under the gate line.
    set inner_gate [expr {$n_slot - [lindex $gates end]}]
    rect metal2 [expr {-$inner_gate}] [expr {$gate_y - 0.13}] $inner_gate [expr {$gate_y + 0.17}]
    pin vbs metal2 0 [expr {$gate_y + 0.02}]

    # Share a tie between the sinks and put one outside each tail device
    foreach u [list [expr {-$u_tail - $n_slot}] 0 [expr {$u_tail + $n_slot}]] {
        tie $u $bar_low [expr {$y_n + $sink_w / 2.0}]
    }
    rect metal1 [expr {-$u_edge - 0.15}] $bar_low [expr {$u_edge + 0.15}] $bar_high
    pin vss metal1 0 [expr {($bar_low + $bar_high) / 2}]
    hline metal1 [expr {-$u_row}] $u_row $bus_y
    pin vbn metal1 [expr {-$u_row + 0.3}] $bus_y
}

# Drain of a sink or tail device down into the margin of the plate over it, from
# the drain strip nearest the plate's middle
proc drain_to_plate {u plate_low plate_high} {
    global sink y_n z2
    set strips [dict get $sink strips]
    set middle [expr {($plate_low + $plate_high) / 2}]
    set x ""
    foreach strip $strips index [lsearch -all $strips *] {
        if {$index % 2 && ($x eq "" || abs($u + $strip - $middle) < abs($x - $middle))} {
            set x [expr {$u + $strip}]
        }
    }
    set x_plate [place::clamp $x [expr {$plate_low + 0.6}] [expr {$plate_high - 0.6}]]
    set y_margin [expr {$z2 + 0.3}]
    stack_cuts $x $y_n 2 4
    vline metal4 $x $y_margin $y_n 0.2
    hline metal4 $x $x_plate $y_margin 0.2
    cuts 4 $x_plate $y_margin 3 1
}

# Sensing pair and followers
proc draw_npn_row {} {
    global gyro y_q q_ring q_ring_top q_ring_bottom q_collector q_base q_order q_slots
    global q_emitter_low q_emitter_high q_pad y_bb y_ba y_xb y_xa u_edge
    set units {}
    foreach name $q_order x $q_slots {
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

    # Tie the shared substrate ring at its ends and its middle only, since a tie
    # along the whole ring splits vss into hundreds of extracted pieces
    set left [expr {[lindex $q_slots 0] - $q_ring}]
    set right [expr {[lindex $q_slots end] + $q_ring}]
    set strap_end [expr {$::strap_on_ring ? $::u_rf - [dict get $::emitter half_width] + 0.08 : $u_edge + 0.15}]
    rect metal1 [expr {-$strap_end}] [expr {$y_q + $q_ring_bottom}] $strap_end [expr {$y_q + $q_ring_bottom + 0.5}]
    foreach x [list [expr {$left + 0.5}] 0 [expr {$right - 0.5}]] {
        rect psc [expr {$x - 0.5}] [expr {$y_q + $q_ring_bottom + 0.17}] [expr {$x + 0.5}] [expr {$y_q + $q_ring_bottom + 0.33}]
    }

    # Short every terminal of the dummies down to the ring
    foreach name {QDA QDB} {
        set x [dict get $::q_x $name]
        rect metal1 [expr {$x - 0.35}] [expr {$y_q + $q_ring_bottom}] [expr {$x + 0.35}] [expr {$y_q + $q_collector + 0.12}]
    }

    # Join the pair's emitters on a Metal2 bar under the tail's Metal3 bar, and
    # take each pad up through 4 x 3 Via2 cuts. The bar is 0.8 um tall, because
    # at the emitter pad's full height it added 0.1 to 0.2 fF between the tail
    # and each collector and base net.
    set pair {Q1A1 Q1B1 Q1B2 Q1A2}
    rect metal2 [dict get $::q_x Q1A1] [expr {$y_q - 0.4}] [dict get $::q_x Q1A2] [expr {$y_q + 0.4}]
    foreach name $pair {
        cuts 2 [dict get $::q_x $name] [expr {$y_q + ($q_emitter_low + $q_emitter_high) / 2.0}] 4 3
    }

    # Bring collectors and bases out on Metal2
    foreach name $pair {
        set x [dict get $::q_x $name]
        set top [expr {[string match Q1A* $name] ? $y_xa + $::xa_via + 0.36 : $y_xb + 0.15}]
        set bottom [expr {[string match Q1A* $name] ? $y_ba + $::ba_via - 0.36 : $y_bb - 0.15}]
        strip_cuts $x
        rect metal2 [expr {$x - 0.4}] [expr {$y_q + $q_collector + $q_pad}] [expr {$x + 0.4}] $top
        rect metal2 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] [expr {$y_q + $q_base - $q_pad}]
    }

    # Join the inner collectors and bases on Metal2
    set inner_left [expr {[dict get $::q_x Q1B1] - 0.4}]
    set inner_right [expr {[dict get $::q_x Q1B2] + 0.4}]
    rect metal2 $inner_left [expr {$y_xb - 0.15}] $inner_right [expr {$y_xb + 0.15}]
    rect metal2 $inner_left [expr {$y_bb - 0.15}] $inner_right [expr {$y_bb + 0.15}]

    # Join the outer collectors and bases on Metal3 through 2 x 2 Via2 cuts. The
    # lines keep their width, because widened they saved 1 to 3 Ohm but added
    # 0.2 fF between the two base nets.
    set outer_left [expr {[dict get $::q_x Q1A1] - 0.4}]
    set outer_right [expr {[dict get $::q_x Q1A2] + 0.4}]
    rect metal3 $outer_left [expr {$y_xa - 0.15}] $outer_right [expr {$y_xa + 0.15}]
    rect metal3 $outer_left [expr {$y_ba - 0.15}] $outer_right [expr {$y_ba + 0.15}]
    foreach name {Q1A1 Q1A2} {
        set x [dict get $::q_x $name]
        cuts 2 $x [expr {$y_xa + $::xa_via}] 2 2
        cuts 2 $x [expr {$y_ba + $::ba_via}] 2 2
    }
}

# Loads at the axis in one well, sources to the ring sides, gates joined over the
# top contacts
proc draw_pmos {} {
    global gyro load load_w u_load y_load z3 load_edge
    set ring_y [expr {$z3 + 0.31}]
    set well_load [expr {$load_edge + 0.31}]
    foreach {suffix side} {A -1 B 1} {
        set x_load [expr {$side * $u_load}]
        device sg13_lv_pmos MP$suffix $x_load $y_load 0 w $load_w l $gyro(load_l) nf $gyro(load_ng) \
            guard 1 viasrc 100 viadrn 0

        # Tie the outer load sources to the ring sides, and join any inner ones to
        # them on Metal3 near the top
        set strips [dict get $load strips]
        if {[llength $strips] > 3} {
            set source_y [expr {$y_load + $load_w / 2.0 - 0.6}]
            foreach strip $strips index [lsearch -all $strips *] {
                if {$index % 2 == 0} {
                    stack [expr {$x_load + $strip}] $source_y 1 3
                }
            }
            hline metal3 [expr {$x_load + [lindex $strips 0]}] [expr {$x_load + [lindex $strips end]}] $source_y
        }
        set ring_side [dict get $load half_width]
        rect metal1 [expr {$x_load - $ring_side}] [expr {$y_load - 0.15}] [expr {$x_load + [lindex $strips 0]}] [expr {$y_load + 0.15}]
        rect metal1 [expr {$x_load + [lindex $strips end]}] [expr {$y_load - 0.15}] [expr {$x_load + $ring_side}] [expr {$y_load + 0.15}]

        # Join the gates on Metal1 over the kit's top gate contacts
        set gates [dict get $load gates]
        set gate_y [expr {$y_load + [dict get $load gate_y]}]
        rect metal1 [expr {$x_load + [lindex $gates 0] - [dict get $load gate_half]}] [expr {$gate_y - 0.105}] \
            [expr {$x_load + [lindex $gates end] + [dict get $load gate_half]}] [expr {$gate_y + 0.105}]

        # Run vdd from the bottom of the ring out to the follower collector, on the
        # ring's own width inside the well and wider beyond it
        set u_q2 [expr {abs([dict get $::q_x Q2$suffix])}]
        mrect $side metal1 $u_load [expr {$ring_y - 0.08}] [expr {$well_load + 0.1}] [expr {$ring_y + 0.08}]
        mrect $side metal1 $well_load [expr {$ring_y - 0.22}] [expr {$u_q2 + 0.2}] [expr {$ring_y + 0.08}]
    }

    # Bridge the load rings across the axis and draw one well
    rect metal1 [expr {-$u_load}] [expr {$ring_y - 0.08}] $u_load [expr {$ring_y + 0.08}]
    pin vdd metal1 0 $ring_y
    rect nwell [expr {-$well_load}] $z3 $well_load [expr {$z3 + 2 * [dict get $load half_height] + 0.62}]
}

# Resistor arrays: Rb and Rd under Cc, Ry under Cx, Rs above Cx
proc draw_arrays {} {
    global gyro lower follow sense u_lower y_lower u_follow y_follow u_sense y_sense
    foreach {suffix side} {A -1 B 1} {
        set turn [expr {$side > 0 ? "90" : "90h"}]
        device rhigh RL$suffix [expr {$side * $u_lower}] $y_lower $turn w $gyro(rhigh_w) l $gyro(rhigh_l) \
            nx $::lower_count bar 0 guard 0 vias 0
        device rhigh RY$suffix [expr {$side * $u_follow}] $y_follow $turn w $gyro(rhigh_w) l $gyro(rhigh_l) \
            nx $gyro(ry_segments) bar 0 guard 1 vias 0
        device rhigh RS$suffix [expr {$side * $u_sense}] $y_sense $turn w $gyro(rhigh_w) l $gyro(rhigh_l) \
            nx $gyro(rs_segments) bar 0 guard 1 vias 0

        # Tie the lower array by a strip at its outer end, and join the kit's guard
        # rings of the other two to the vss track. Of the ties tried, these keep each
        # array's bodies on one extracted node with the fewest pieces around them.
        set x [expr {$side * ($u_lower + [dict get $lower half_height] + 0.35)}]
        tie $x [expr {$y_lower - [dict get $lower half_width] + 0.3}] [expr {$y_lower + [dict get $lower half_width] - 0.3}]
        mrect $side metal1 [expr {$u_lower + [dict get $lower half_height] + 0.35}] [expr {$y_lower - 0.15}] $::u_edge [expr {$y_lower + 0.15}]
        foreach {shape u y} [list $follow $u_follow $y_follow $sense $u_sense $y_sense] {
            mrect $side metal1 [expr {$u + [dict get $shape half_height] - 0.1}] [expr {$y - 0.15}] $::u_edge [expr {$y + 0.15}]
        }
    }
}

# Array descriptions for terminal look-ups
set lower_array [dict create shape $lower centre $u_lower y $y_lower turned 1]
set follow_array [dict create shape $follow centre $u_follow y $y_follow turned 1]
set sense_array [dict create shape $sense centre $u_sense y $y_sense turned 1]

# Rows of the lower array from the top: Rd1 on top, Rb at the bottom
proc lower_columns {side} {
    global gyro lower_count
    set columns [turned_columns $lower_count]
    return [list [lrange $columns 0 [expr {$gyro(rd_segments) - 1}]] [lrange $columns $gyro(rd_segments) end]]
}

# Columns of a turned array from the top row down
proc turned_columns {count} {
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        lappend columns $i
    }
    return $columns
}

# Distance from the axis of the TopMetal1 strap from the Cx top plate up to the
# sense chain's inner end at sx
proc sense_strap {sx} {
    global u_cx plate
    return [expr {max(abs($sx), $u_cx - $plate(cx) + 1.62)}]
}

# Wiring of one half
proc wire_half {suffix side} {
    global gyro plate has_ct y_q y_ba y_bb y_xa y_xb y_tarm q_x q_base q_collector
    global xa_via ba_via q_pad
    global u_sink u_tail u_ct u_c1 c1_low c1_high z2 y_n u_rf y_rf feedback u_cc y_cc
    global lower_array follow_array sense_array lower follow sense u_edge y_gate y_vbq2 y_vbq1 u_cut
    global load load_w u_load y_load u_cx y_cx z3 load_edge y_lower u_lower
    set tank [expr {$suffix eq "A" ? "tp" : "tn"}]
    set cc_top [expr {$y_cc + $plate(cc)}]
    set c1_top [expr {$z2 + 2 * $plate(c1)}]

    # Tail: drains into the C1 bottom plate, emitter bar out and down to the plate
    drain_to_plate [expr {$side * $u_tail}] [expr {$side > 0 ? $c1_low : -$c1_high}] [expr {$side > 0 ? $c1_high : -$c1_low}]
    set q2 [dict get $q_x Q2$suffix]
    set u_q2 [expr {abs($q2)}]
    set u_drop [expr {$c1_low + 0.7}]
    if {abs($u_drop - $u_q2) < 1.2} {
        set u_drop [expr {$u_q2 + 1.2 < $c1_high - 0.7 ? $u_q2 + 1.2 : $u_q2 - 1.2}]
    }
    set u_pair [expr {[dict get $q_x Q1A2] + 0.7}]
    if {$u_drop + 0.2 < $u_q2 - 1.1} {
        set bar_y $y_q
        mrect $side metal3 0 [expr {$y_q - 0.4}] [expr {max($u_drop, $u_pair) + 0.2}] [expr {$y_q + 0.4}]
    } else {
        # Run out above the emitters, past the follower, to a C1 far out
        set bar_y [expr {$y_q + 2.2}]
        mrect $side metal3 0 [expr {$y_q - 0.4}] $u_pair [expr {$y_q + 0.4}]
        mrect $side metal3 [expr {$u_pair - 0.4}] [expr {$y_q - 0.4}] $u_pair [expr {$bar_y + 0.2}]
        mrect $side metal3 [expr {$u_pair - 0.4}] [expr {$bar_y - 0.2}] [expr {$u_drop + 0.2}] [expr {$bar_y + 0.2}]
    }
    stack_cuts [expr {$side * $u_drop}] $bar_y 3 4
    vline metal4 [expr {$side * $u_drop}] [expr {$c1_top - 0.3}] $bar_y 0.2

    # Keep the Via4 cuts in the plate's margin, outside the MIM, in one row
    cuts 4 [expr {$side * $u_drop}] [expr {$c1_top - 0.3}] 3 1

    # Tank node: sink drains into the Ct bottom plate, or straight up without Ct
    set x_sink [expr {$side * $u_sink}]
    if {$has_ct} {
        set plate_low [expr {$u_ct - $plate(ct)}]
        set plate_high [expr {$u_ct + $plate(ct)}]
        drain_to_plate $x_sink [expr {$side > 0 ? $plate_low : -$plate_high}] [expr {$side > 0 ? $plate_high : -$plate_low}]
        set u_arm [expr {$plate_high - 0.4}]
        set arm_bottom [expr {$z2 + 2 * $plate(ct) - 0.6}]
    } else {
        set u_arm $u_sink
        stack $x_sink $y_n 2 5
        set arm_bottom $y_n
    }

    # Tank node: arm on Metal5 up past the pair, out over the follower to Rf, and down
    # past the foot of Re to the head of Rf
    set rf_head [dict get $feedback head_y]
    set re_head [dict get $::emitter head_y]
    set x_rf [expr {$side * $u_rf}]
    set re_foot [expr {$::y_re - $re_head}]
    mrect $side metal5 [expr {$u_arm - 0.4}] $arm_bottom [expr {$u_arm + 0.4}] [expr {$y_tarm + 0.4}]
    mrect $side metal5 [expr {min($u_arm, $u_q2) - 0.4}] [expr {$y_tarm - 0.4}] [expr {max($u_rf, $u_q2) + 0.4}] [expr {$y_tarm + 0.4}]
    mrect $side metal5 [expr {$u_rf - 0.4}] [expr {$y_rf + $rf_head}] [expr {$u_rf + 0.4}] \
        [expr {max($y_tarm + 0.4, $re_foot + 0.25)}]
    stack $x_rf [expr {$y_rf + $rf_head}] 2 5
    stack $x_rf $re_foot 2 5
    pin $tank metal5 [expr {$side * ($u_arm + 0.9)}] $y_tarm

    # Follower emitter: out on Metal2 under the arm to the head of Re, and up the
    # column where Re sits on Rf. Metal2 meets the kit's Via1 on the head with no
    # Via2, which at the two ends of a Metal3 run made up 12 of the emitter's
    # 18 Ohm.
    set re_top [expr {$::y_re + $re_head}]
    set head_half [expr {$gyro(re_w) / 2.0}]
    mrect $side metal2 $u_q2 [expr {$y_q - 0.4}] [expr {$u_rf + $head_half}] [expr {$y_q + 0.4}]
    if {$re_top > $y_q} {
        set rise_half [expr {max($head_half, 0.4)}]
        mrect $side metal2 [expr {$u_rf - $rise_half}] $y_q [expr {$u_rf + $rise_half}] [expr {$re_top + 0.2}]
    }

    # Follower emitter: a second row of Via1 cuts under the kit's own on the head
    # of Re, on Metal1 drawn down over the end of the body. The rows stand 0.24 um
    # apart, clear of the 0.22 um that cuts must keep. An Re too short to keep
    # the row's Metal2 0.21 um from the pad on its foot keeps the kit's row alone.
    set head_metal [expr {$gyro(re_w) - 0.04}]
    set row_y [expr {$re_top - 0.44}]
    if {$row_y - 0.155 >= $re_foot + 0.2 + 0.21} {
        cuts 1 $x_rf $row_y [place::cuts_across $head_metal] 1
        rect metal1 [expr {$x_rf - $head_metal / 2.0}] [expr {$row_y - 0.155}] [expr {$x_rf + $head_metal / 2.0}] $re_top
    } else {
        puts "gyro_tank: Re of [format %g $gyro(re_l)] um is too short for a second row of Via1 cuts on its head"
    }

    # Rf foot: TopMetal1 from the Cc top plate up to a cut over the foot
    set foot_y [expr {$y_rf - $rf_head}]
    stack $x_rf $foot_y 2 5
    topvia $x_rf $foot_y
    set tm_top [expr {$cc_top - 0.8}]
    mrect $side metal6 [expr {$u_cc + $plate(cc) - 3.5}] [expr {$tm_top - 1.64}] [expr {$u_rf + 0.82}] $tm_top
    mrect $side metal6 [expr {$u_rf - 0.82}] [expr {$tm_top - 1.64}] [expr {$u_rf + 0.82}] [expr {$foot_y + 0.82}]

    # Widen the drop back over the edge of the Cc MIM where Re's column puts it
    # just outside, closer than the 0.6 um that TopMetal1 must keep from MIM
    set mim_edge [expr {$u_cc + $gyro(cc_side) / 2.0}]
    if {$u_rf - 0.82 > $mim_edge - 0.1 && $u_rf - 0.82 < $mim_edge + 0.6} {
        mrect $side metal6 [expr {$mim_edge - 0.1}] [expr {$tm_top - 1.64}] [expr {$u_rf - 0.82}] $cc_top
    }

    # Pair base: bus out to a cut over C1, then TopMetal1 down onto the C1 top plate
    if {$suffix eq "A"} {
        set b_y [expr {$y_ba + 0.15}]
        mrect $side metal3 [dict get $q_x Q1A2] [expr {$y_ba - 0.15}] [expr {$u_cut + 0.2}] [expr {$y_ba + 0.15}]
        stack_cuts [expr {$side * $u_cut}] $b_y 3 5
    } else {
        set b_y [expr {$y_bb - 0.15}]
        mrect $side metal2 [dict get $q_x Q1B2] [expr {$y_bb - 0.15}] [expr {$u_cut + 0.2}] [expr {$y_bb + 0.15}]
        stack_cuts [expr {$side * $u_cut}] $b_y 2 5
    }
    topvia [expr {$side * $u_cut}] $b_y 2
    mrect $side metal6 [expr {$u_cut - 0.82}] [expr {$c1_top - 1.6}] [expr {$u_cut + 0.82}] $b_y

    # Pair base: C1 top plate down to a tab of the Cc bottom plate
    set pad_y [expr {$cc_top + 1.66}]
    mrect $side metal5 [expr {$u_cut - 0.41}] [expr {$cc_top - 0.5}] [expr {$u_cut + 0.41}] [expr {$pad_y + 0.41}]
    rect via5 [expr {$side * $u_cut - 0.31}] [expr {$pad_y - 0.31}] [expr {$side * $u_cut + 0.31}] [expr {$pad_y + 0.31}]
    mrect $side metal6 [expr {$u_cut - 0.82}] [expr {$pad_y - 0.82}] [expr {$u_cut + 0.82}] [expr {$z2 + 1.6}]

    # Pair base: Rb up into the Cc bottom plate, vbq1 down to its bus
    lassign [lower_columns $side] rd_columns rb_columns
    lassign [draw_chain $lower_array $side $rb_columns bottom] rb_in rb_out
    lassign $rb_out bx by
    stack $bx $by 1 5 0.1
    lassign $rb_in qx qy
    stack $qx $qy 1 2 0.1
    vline metal2 $qx [expr {$y_vbq1 - 0.15}] $qy
    set ::rb_foot($side) $qx

    # Servo gate: Rd from the outer end of its top row out to the gate track, its
    # foot out to the vss track
    lassign [draw_chain $lower_array $side $rd_columns top] rd_in rd_out
    lassign $rd_in gx gy
    set ring_top [expr {$y_lower + [dict get $lower half_width]}]
    stack $gx $gy 1 2 0.1
    vline metal2 $gx $gy [expr {$ring_top + 0.55}]
    mrect $side metal2 [expr {abs($gx) - 0.15}] [expr {$ring_top + 0.25}] [expr {$u_edge + 0.15}] [expr {$ring_top + 0.55}]
    lassign $rd_out fx fy
    mrect $side metal1 [expr {abs($fx)}] [expr {$fy - 0.145}] [expr {$u_edge + 0.15}] [expr {$fy + 0.145}]

    # Follower base: Q2 base out beside the cell on the side towards the axis,
    # clear of the emitter's run to Re, and up into the Cx bottom plate
    strip_cuts $q2
    set x_base [expr {$q2 - $side * 1.75}]
    set base_y [expr {$y_q + $q_base - $q_pad}]
    rect metal2 [expr {min($q2, $x_base) - 0.15}] [expr {$base_y - 0.15}] [expr {max($q2, $x_base) + 0.15}] [expr {$base_y + 0.15}]
    set land_y [expr {$z3 + 0.1}]
    vline metal2 $x_base $base_y $land_y
    set u_land [place::clamp [expr {abs($x_base)}] [expr {$u_cx - $plate(cx) + 0.6}] [expr {$u_cx + $plate(cx) - 0.6}]]
    if {abs($u_land - abs($x_base)) < 0.01} {
        stack_cuts $x_base $land_y 2 5
    } else {
        stack_cuts $x_base $land_y 2 4
        mrect $side metal4 $u_land [expr {$land_y - 0.36}] [expr {abs($x_base)}] [expr {$land_y + 0.36}]
        stack_cuts [expr {$side * $u_land}] $land_y 4 5
    }

    # Follower base: Ry from vbq2 at its outer end to the inner end under Cx
    lassign [draw_chain $follow_array $side [turned_columns $gyro(ry_segments)] top] ry_in ry_out
    lassign $ry_out yx yy
    set y_land [expr {min($yy, $y_cx + $plate(cx) - 0.3)}]
    stack $yx $yy 1 4 0.1
    vline metal4 $yx $y_land $yy 0.2
    stack $yx $y_land 4 5
    lassign $ry_in vx vy
    stack $vx $vy 1 3 0.1
    mrect $side metal3 [expr {abs($vx)}] [expr {$vy - 0.15}] [expr {$u_edge + 0.15}] [expr {$vy + 0.15}]
    vline metal3 [expr {$side * $u_edge}] $vy $y_vbq2

    # Follower collector up to the vdd strap
    set ring_y [expr {$z3 + 0.31}]
    rect metal2 [expr {$q2 - 0.4}] [expr {$y_q + $q_collector + $q_pad}] [expr {$q2 + 0.4}] [expr {$ring_y - 0.09}]
    ring_tap $q2 [expr {$ring_y - 0.45}] $ring_y 2

    # Collector node: bus up into the load drain strips
    set strips [dict get $load strips]
    set x_load [expr {$side * $u_load}]
    set strip_bottom [expr {$y_load - $load_w / 2.0 + 0.6}]
    set tap_y [expr {$y_load - $load_w / 2.0 + 0.715}]
    set drains {}
    foreach strip $strips index [lsearch -all $strips *] {
        if {$index % 2} {
            lappend drains [expr {$x_load + $strip}]
        }
    }

    # Widen each drain's Metal2 strip at its foot to 2 x 3 Via2 cuts, keeping
    # 0.225 um from the kit's gate pads below. The inner collectors rise on
    # Metal4 from below their bus, so that the Metal3 pad there keeps 0.45 um
    # from the outer collector line.
    if {$suffix eq "A"} {
        foreach x $drains {
            cuts 2 $x $tap_y 2 3
            vline metal3 $x [expr {$y_xa - 0.15}] $tap_y
        }
        hline metal3 [expr {[lindex $drains 0] - 0.15}] [expr {[lindex $drains end] + 0.15}] $strip_bottom
    } else {
        foreach x $drains {
            set pad_y [expr {$y_xb - 0.36}]
            stack_cuts $x $pad_y 2 4
            vline metal4 $x $pad_y $tap_y
            stack_cuts $x $tap_y 2 4 2 3

            # Fill the notch that a pad leaves within 0.21 um of a collector strip
            # of its own half, and refuse one as close to a strip of the other
            foreach name {Q1B1 Q1B2 Q1A1 Q1A2} {
                set strip [dict get $q_x $name]
                set space [expr {abs($strip - $x) - 0.76}]
                if {$space >= 0.21} {
                    continue
                }
                if {[string match Q1A* $name]} {
                    error "the Metal2 pad of the drain at x [format %.2f $x] um stands [format %.2f $space] um from the collector strip of $name"
                }
                if {$space > 0} {
                    rect metal2 [expr {min($x, $strip)}] [expr {$pad_y - 0.36}] [expr {max($x, $strip)}] [expr {$pad_y + 0.36}]
                }
            }
        }

        # Run the collector bus of the b units out to the nearest drain where the
        # load stands beyond it, short of the collector strip of Q1A2
        set nearest [lindex [lsort -real $drains] 0]
        set inner [dict get $q_x Q1B2]
        if {$nearest - 0.36 > $inner + 0.4} {
            if {$nearest > [dict get $q_x Q1A2]} {
                error "the drain of MPB at x [format %.2f $nearest] um lies beyond the collector strip of Q1A2"
            }
            rect metal2 $inner [expr {$y_xb - 0.15}] $nearest [expr {$y_xb + 0.15}]
        }
        hline metal4 [expr {[lindex $drains 0] - 0.15}] [expr {[lindex $drains end] + 0.15}] $strip_bottom
    }

    # Collector node: TopMetal1 from the outer drain strip onto the Cx top plate
    set x_drain [expr {$side > 0 ? [lindex [lsort -real $drains] end] : [lindex [lsort -real $drains] 0]}]
    set top_low [expr {$u_cx - $plate(cx) + 0.8}]
    set top_high [expr {$u_cx + $plate(cx) - 0.8}]
    set x_y [place::clamp $y_cx [expr {max($strip_bottom + 0.5, $y_cx - $plate(cx) + 1.62)}] \
        [expr {min($y_load + $load_w / 2.0 - 0.5, $y_cx + $plate(cx) - 1.62)}]]
    stack $x_drain $x_y 2 5
    topvia $x_drain $x_y
    mrect $side metal6 [expr {abs($x_drain)}] [expr {$x_y - 0.82}] [expr {$top_low + 1.0}] [expr {$x_y + 0.82}]

    # Collector node: TopMetal1 up from the Cx top plate to the sense chain's inner end
    lassign [draw_chain $sense_array $side [lreverse [turned_columns $gyro(rs_segments)]] bottom] rs_in rs_out
    lassign $rs_in sx sy
    stack $sx $sy 1 5 0.1
    topvia $sx $sy
    set u_strap [sense_strap $sx]
    mrect $side metal6 [expr {$u_strap - 0.82}] [expr {$y_cx + $plate(cx) - 1.8}] [expr {$u_strap + 0.82}] [expr {$sy + 0.82}]
    mrect $side metal6 [expr {abs($sx) - 0.82}] [expr {$sy - 0.82}] [expr {$u_strap + 0.82}] [expr {$sy + 0.82}]

    # Servo gate: sense chain end and load gate up to the gate bus
    lassign $rs_out ex ey
    stack $ex $ey 1 2 0.1
    vline metal2 $ex $ey $y_gate
    set load_gate [expr {$x_load + $side * [lindex [dict get $load gates] end]}]
    set load_gate_y [expr {$y_load + [dict get $load gate_y]}]
    vline metal2 $load_gate $load_gate_y $y_gate
    mrect $side metal2 [expr {abs($load_gate) - 0.15}] [expr {$y_gate - 0.15}] [expr {$u_edge + 0.15}] [expr {$y_gate + 0.15}]
    vline metal2 [expr {$side * $u_edge}] [expr {$ring_top + 0.25}] $y_gate
}

# Supplies: the vss track on each side with the rings of Rf and Re, and the vbq1
# and vbq2 buses
proc wire_supplies {} {
    global u_edge lower follow sense feedback u_lower y_lower u_follow y_follow u_sense y_sense
    global u_rf y_rf y_re emitter y_vbq1 y_vbq2 y_n sink_w top
    foreach side {-1 1} {
        set bottom [expr {$y_lower - [dict get $lower half_width]}]
        vline metal1 [expr {$side * $u_edge}] [expr {$bottom - 0.15}] [expr {$y_sense + 0.15}]
        mrect $side metal1 [expr {$u_rf + [dict get $feedback half_width] - 0.1}] [expr {$y_rf - 0.15}] $u_edge [expr {$y_rf + 0.15}]
        mrect $side metal1 [expr {$u_rf + [dict get $emitter half_width] - 0.1}] [expr {$y_re - 0.15}] $u_edge [expr {$y_re + 0.15}]
    }
    hline metal2 [expr {-$::rb_foot(1) - 0.15}] [expr {$::rb_foot(1) + 0.15}] $y_vbq1
    pin vbq1 metal2 0 $y_vbq1
    hline metal3 [expr {-$u_edge - 0.15}] [expr {$u_edge + 0.15}] $y_vbq2
    pin vbq2 metal3 0 $y_vbq2
}

# Precharge and clamp switches: SB under Cc beside the Rb foot, SY between Ry and
# Rs with its well joined to the loads' well, SG and SC over the load; vdd and porb
# run to them on two Metal4 spines beside the axis
proc draw_switches {} {
    global gyro load load_w u_load y_load lower y_lower follow y_follow sense y_sense
    global u_cc y_cc plate load_edge y_vbq2 sense_array z3 pre_b pre_y pre_g pre_c y_cx u_sense sc_y c_middle clamp_y
    set u_spine 0.5

    # Place SB below the lower array and under the Cc bottom plate, inside the Rb
    # foot where the plate reaches that far in, else outside it. Its strip toward
    # the foot is the source.
    set b_strip [lindex [dict get $pre_b strips] end]
    set rb_foot $::rb_foot(1)
    set plate_edge [expr {$u_cc - $plate(cc) + 0.35 + $b_strip}]
    set u_sb [expr {$rb_foot - 0.25 - [dict get $pre_b well_half_width]}]
    set inside [expr {$u_sb >= $plate_edge}]
    if {!$inside} {
        set u_sb [expr {max($rb_foot + 0.25 + [dict get $pre_b well_half_width], $plate_edge)}]
    }
    set u_source [expr {$inside ? $u_sb + $b_strip : $u_sb - $b_strip}]
    set u_bdrain [expr {$inside ? $u_sb - $b_strip : $u_sb + $b_strip}]
    set y_sb [expr {$y_lower - [dict get $lower half_width] - 1.0 - [dict get $pre_b well_half_height]}]
    set b_gate_y [expr {$y_sb + [dict get $pre_b gate_y]}]
    set cc_bottom [expr {$y_cc - $plate(cc)}]

    # Place SY in the gap between Ry and Rs, its gate contact toward the axis. The
    # gate's via stack stands off the contact, since its pads would crowd the
    # strips.
    set u_gap [expr {$load_edge + 0.31}]
    set u_y_via [expr {$u_gap + 0.51}]
    set u_y_gate [expr {$u_y_via + 0.35}]
    set u_sy [expr {$u_y_gate + [dict get $pre_y gate_y]}]
    set y_sy [expr {(($y_follow + [dict get $follow half_width]) + ($y_sense - [dict get $sense half_width])) / 2.0}]
    set u_inner [expr {$u_sy - [dict get $pre_y diff_high]}]
    set u_outer [expr {$u_sy - [dict get $pre_y diff_low]}]
    set y_strip [lindex [dict get $pre_y strips] end]
    set u_ya [expr {$u_inner + 0.285}]
    set u_vbq2 [expr {$u_outer + 0.15}]
    set cx_top [expr {$y_cx + $plate(cx)}]

    # Place SG over the load's innermost drain, clear of the load well
    set pitch_g [expr {$gyro(pre_g_l) + 0.38}]
    if {$pitch_g + 0.1 > $gyro(load_l) + 0.14} {
        puts stderr "gyro_tank: SG of length $gyro(pre_g_l) um is too long to land on the gate contact of the load"
        exit 1
    }
    set u_drain ""
    foreach strip [dict get $load strips] index [lsearch -all [dict get $load strips] *] {
        set u [expr {abs(-$u_load + $strip)}]
        if {$index % 2 && ($u_drain eq "" || $u < $u_drain)} {
            set u_drain $u
        }
    }
    set u_sg [expr {$u_drain - $pitch_g / 2.0}]
    set well_top [expr {$y_load + [dict get $load well_half_height]}]
    set y_sg [expr {$well_top + 0.33 - [dict get $pre_g diff_low]}]
    set g_gate_y [expr {$y_sg + [dict get $pre_g gate_y]}]

    # Place SC beside SG with its drain strip under the riser from the load gate to
    # the servo gate bus, so that G gains no wire, and strap its source out to the
    # inner side of the Rs guard ring
    set u_riser [expr {$u_load + [lindex [dict get $load gates] end]}]
    set c_strip [lindex [dict get $pre_c strips] end]
    set u_sc [expr {$u_riser + $c_strip}]
    set y_sc [expr {$z3 + $sc_y}]
    set c_strip_y [expr {$y_sc + $c_middle}]
    set c_gate_y [expr {$y_sc + [dict get $pre_c gate_y]}]
    set u_ring [expr {$u_sense - [dict get $sense half_height]}]
    set y_clamp [expr {$z3 + $clamp_y}]

    # Take por to the SG gates on Metal2 through the kit's gate via, which left
    # 0.07 fF less between the collector node and the servo gate than Metal1 did.
    # Below 1 um of width that via crowds the strips, so por stays on Metal1.
    set por_layer [expr {$gyro(pre_g_w) >= 1 ? "metal2" : "metal1"}]
    set strip_y [expr {$y_sg + ([dict get $pre_g diff_low] + [dict get $pre_g diff_high]) / 2.0}]

    # Tap the load drain near its top on Metal3, or below the Metal3 strap that
    # joins the sources of a load of four or more fingers and rise on Metal4
    if {[llength [dict get $load strips]] > 3} {
        set rise metal4
        set tap_y [expr {$y_load + $load_w / 2.0 - 1.16}]
        if {$y_sy + 0.1 > $tap_y - 0.15 && $y_sy - 0.1 < $strip_y + 0.15} {
            puts stderr "gyro_tank: the porb line to SY crosses the Metal4 rise from the load drain to SG"
            exit 1
        }
    } else {
        set rise metal3
        set tap_y [expr {$y_load + [dict get $load strip_end] - 0.25}]
    }
    set rise_level [string index $rise end]

    lassign [array_point $sense_array 1 [lindex [lreverse [turned_columns $gyro(rs_segments)]] 0] bottom] sx
    set u_rise [expr {max($u_vbq2, [sense_strap $sx] + 0.82 + 0.5)}]

    foreach {suffix side} {A -1 B 1} {
        # Base switch: drain up into the Cc bottom plate, strapped up to it on Metal5
        # where the plate stops short, source across to the Rb foot
        device sg13_lv_pmos SB$suffix [expr {$side * $u_sb}] $y_sb 0 \
            w $gyro(pre_b_w) l $gyro(pre_b_l) nf 1 guard 1
        stack [expr {$side * $u_bdrain}] $y_sb 2 5 0.1
        if {$cc_bottom > $y_sb - 0.15} {
            mrect $side metal5 [expr {$u_bdrain - 0.15}] $y_sb [expr {$u_bdrain + 0.15}] [expr {$cc_bottom + 0.3}]
        }
        set toward [expr {$inside ? 1 : -1}]
        mrect $side metal2 [expr {$u_source - $toward * 0.1}] [expr {$y_sb - 0.15}] [expr {$rb_foot + $toward * 0.15}] [expr {$y_sb + 0.15}]

        # Lengthen the unused bottom gate pad to the least Metal2 area. Without
        # this contact the kit's guard ring leaves the gate short of pSD.
        set pad_top [expr {2 * $y_sb - $b_gate_y + 0.145}]
        mrect $side metal2 [expr {$u_sb - 0.1}] [expr {$pad_top - 0.75}] [expr {$u_sb + 0.1}] $pad_top

        # Follower switch: drain up into the Cx bottom plate, strapped down to it on
        # Metal5 where the plate stops short, source out past the diffusion's end
        # and up to vbq2
        set turn [expr {$side > 0 ? "90h" : "90"}]
        device sg13_lv_pmos SY$suffix [expr {$side * $u_sy}] $y_sy $turn \
            w $gyro(pre_y_w) l $gyro(pre_y_l) nf 1 guard 0 botc 0
        stack [expr {$side * $u_ya}] [expr {$y_sy + $y_strip}] 2 5 0.1
        if {$cx_top < $y_sy + $y_strip + 0.15} {
            mrect $side metal5 [expr {$u_ya - 0.15}] [expr {$cx_top - 0.3}] [expr {$u_ya + 0.15}] [expr {$y_sy + $y_strip}]
        }
        mrect $side metal2 [expr {$u_outer - 0.3}] [expr {$y_sy - $y_strip - 0.1}] $u_vbq2 [expr {$y_sy - $y_strip + 0.1}]
        stack [expr {$side * $u_vbq2}] [expr {$y_sy - $y_strip}] 2 3 0.1
        mrect $side metal3 $u_vbq2 [expr {$y_sy - $y_strip - 0.15}] [expr {$u_rise + 0.1}] [expr {$y_sy - $y_strip + 0.15}]
        vline metal3 [expr {$side * $u_rise}] [expr {$y_sy - $y_strip}] $y_vbq2 0.1

        # Join the SY well to the loads' well, reaching down to a load that stops short
        mrect $side nwell [expr {$u_gap - 0.3}] [expr {$y_sy - [dict get $pre_y well_half]}] \
            [expr {$u_outer + 0.31}] [expr {$y_sy + [dict get $pre_y well_half]}]
        if {$well_top < $y_sy + [dict get $pre_y well_half]} {
            mrect $side nwell [expr {$u_gap - 0.5}] [expr {$well_top - 0.3}] [expr {$u_gap + 0.2}] $y_sy
        }

        # Take the SY gate up to the porb line
        stack [expr {$side * $u_y_via}] $y_sy 2 4 0.1
        set stub [expr {max(0.15, [dict get $pre_y pad_half])}]
        mrect $side metal2 $u_y_via [expr {$y_sy - $stub}] $u_y_gate [expr {$y_sy + $stub}]

        # Servo switch: source down to the load drain, drain down to the load's gate
        # contact on Metal2
        device sg13_lv_nmos SG$suffix [expr {$side * $u_sg}] $y_sg 0 \
            w $gyro(pre_g_w) l $gyro(pre_g_l) nf 1 guard 0 botc 0 viagate [expr {$por_layer eq "metal2" ? 100 : 0}]
        set x_drain [expr {$side * $u_drain}]
        stack $x_drain $tap_y 2 $rise_level 0.1
        stack $x_drain $strip_y 2 $rise_level 0.1
        vline $rise $x_drain $tap_y $strip_y 0.1
        if {$gyro(pre_g_w) < 1} {
            # Lengthen the short source strip of a narrow switch to the least Metal2 area
            vline metal2 $x_drain [expr {$strip_y - 0.5}] $strip_y 0.1
        }
        vline metal2 [expr {$side * ($u_drain - $pitch_g)}] [expr {$y_load + [dict get $load gate_y]}] $strip_y 0.1

        # Clamp switch: drain via under the riser, source out to the Rs guard ring on
        # Metal1, gate up to the clamp line. The A cell is mirrored so that on both
        # sides the strip without a via faces out.
        set turn [expr {$side > 0 ? "0" : "h"}]
        device sg13_lv_nmos SC$suffix [expr {$side * $u_sc}] $y_sc $turn \
            w $gyro(pre_c_w) l $gyro(pre_g_l) nf 1 guard 0 botc 0 viasrc 0 viagate 0
        mrect $side metal1 [expr {$u_sc + $c_strip}] [expr {$c_strip_y - 0.15}] [expr {$u_ring + 0.05}] [expr {$c_strip_y + 0.15}]
        mrect $side metal1 [expr {$u_sc - 0.15}] $c_gate_y [expr {$u_sc + 0.15}] [expr {$y_clamp + 0.15}]
    }

    # Tie the SB wells to the vdd spine
    set ring_u [expr {$u_sb - [dict get $pre_b half_width]}]
    hline metal1 [expr {-$ring_u}] $ring_u $y_sb
    stack [expr {-$u_spine}] $y_sb 1 4 0.1
    set y_vdd [expr {$z3 + 0.36}]
    stack [expr {-$u_spine}] $y_vdd 1 4 0.1
    vline metal4 [expr {-$u_spine}] $y_sb $y_vdd 0.1

    # Run the porb strap along the upper half of the SB gate pads, since on a long
    # gate the drain strip reaches up close to the pad's middle. An SB outside the
    # Rb foot takes the strap over the foot on Metal3.
    if {$inside} {
        set porb_y [expr {$b_gate_y + 0.1}]
        set porb_layer metal2
        set pad_half [dict get [place::switch_geometry $gyro(pre_b_w) $gyro(pre_b_l)] pad_half]
        hline metal2 [expr {-$u_sb - $pad_half}] [expr {$u_sb + $pad_half}] $porb_y 0.1
    } else {
        set porb_y [expr {$b_gate_y + 0.3}]
        set porb_layer metal3
        foreach side {-1 1} {
            mrect $side metal2 [expr {$u_sb - 0.15}] $b_gate_y [expr {$u_sb + 0.15}] [expr {$porb_y + 0.15}]
            stack [expr {$side * $u_sb}] $porb_y 2 3 0.1
        }
        hline metal3 [expr {-$u_sb}] $u_sb $porb_y 0.1
    }
    stack $u_spine $porb_y [string index $porb_layer end] 4 0.1
    vline metal4 $u_spine $porb_y $y_sy 0.1
    hline metal4 [expr {-$u_y_via}] $u_y_via $y_sy 0.1
    pin porb $porb_layer 0 $porb_y

    # Join the SG gates with the por line along the upper half of their gate pads,
    # as the porb strap of SB does
    set por_y [expr {$g_gate_y + 0.1}]
    set por_end [expr {$u_sg + [dict get $pre_g pad_half]}]
    hline $por_layer [expr {-$por_end}] $por_end $por_y 0.1
    pin por $por_layer 0 $por_y

    # Join the SC gates with the clamp line over the por line
    hline metal1 [expr {-$u_sc - 0.15}] [expr {$u_sc + 0.15}] $y_clamp
    pin clamp metal1 0 $y_clamp
}

# Whole cell
proc draw_cell {} {
    draw_capacitors
    draw_nmos_row
    draw_npn_row
    draw_pmos
    draw_arrays
    foreach {suffix side} {A -1 B 1} {
        device rppd RF$suffix [expr {$side * $::u_rf}] $::y_rf 0 w $::gyro(rf_w) l $::gyro(rf_l) bar 0 guard 1
        device rppd RE$suffix [expr {$side * $::u_rf}] $::y_re 0 w $::gyro(re_w) l $::gyro(re_l) bar 0 guard 1
        wire_half $suffix $side
    }
    wire_supplies
    draw_switches
}

# Draw the cell, stopping on any error
if {[catch draw_cell message]} {
    puts stderr "gyro_tank: drawing failed: $message"
    puts stderr $::errorInfo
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
