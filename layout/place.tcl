# Placement arithmetic for the gyro layouts

namespace eval place {
    variable grid 0.005
}

# Snap a length in um to the manufacturing grid
proc place::snap {value {grid ""}} {
    if {$grid eq ""} {
        set grid $place::grid
    }
    if {$grid <= 0} {
        error "grid must be positive, not $grid"
    }
    set steps [expr {round(double($value) / $grid)}]
    set snapped [expr {$steps * $grid}]
    if {$snapped == 0} {
        return 0.0
    }
    return [format %.4f $snapped]
}

# Order a matched set common-centroid with a dummy at each end
proc place::centroid_order {devices {dummy D}} {
    set count [llength $devices]
    if {$count == 0} {
        error "centroid order needs devices, the list is empty"
    }
    if {$count % 2} {
        error "centroid order needs an even device list, got $count: $devices"
    }
    return [list $dummy {*}$devices {*}[lreverse $devices] $dummy]
}

# Centre positions of count slots at a pitch, symmetric about zero
proc place::slots {count pitch} {
    if {$count < 1} {
        error "slots needs at least one slot, got $count"
    }
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [place::snap [expr {($i - ($count - 1) / 2.0) * $pitch}]]
    }
    return $centres
}

# Order two corners of a box
proc place::box {x1 y1 x2 y2} {
    return [list [place::snap [expr {min($x1, $x2)}]] [place::snap [expr {min($y1, $y2)}]] \
        [place::snap [expr {max($x1, $x2)}]] [place::snap [expr {max($y1, $y2)}]]]
}

# Straps joining a chain of series segments end to end
proc place::chain_straps {count entry} {
    if {$count < 1} {
        error "a chain needs at least one segment, got $count"
    }
    if {$entry ni {top bottom}} {
        error "chain entry must be top or bottom, not $entry"
    }
    set far [expr {$entry eq "top" ? "bottom" : "top"}]
    set straps {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lappend straps [list $i [expr {$i + 1}] $far]
        set far [expr {$far eq "top" ? "bottom" : "top"}]
    }
    return $straps
}

# Side on which a chain of series segments leaves its last segment
proc place::chain_exit {count entry} {
    if {$count % 2} {
        return [expr {$entry eq "top" ? "bottom" : "top"}]
    }
    return $entry
}

# Geometry of a kit MOS generator cell with gate contacts on both ends. The
# well keys give the n-well of the cell drawn with its guard ring.
proc place::mos_geometry {w l nf} {
    if {$nf < 1} {
        error "a transistor needs at least one finger, got $nf"
    }
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [place::snap [expr {($k - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [place::snap [expr {($i - ($nf - 1) / 2.0) * $pitch}]]
    }
    return [dict create \
        pitch [place::snap $pitch] \
        strips $strips \
        gates $gates \
        strip_end [place::snap [expr {$w / 2.0 - 0.07}]] \
        gate_y [place::snap [expr {$w / 2.0 + 0.22}]] \
        gate_half [place::snap [expr {($l - 0.12) / 2.0}]] \
        half_width [place::snap [expr {$nf * $pitch / 2.0 + 0.51}]] \
        half_height [place::snap [expr {$w / 2.0 + 0.59}]] \
        well_half_width [place::snap [expr {$nf * $pitch / 2.0 + 0.97}]] \
        well_half_height [place::snap [expr {$w / 2.0 + 1.05}]]]
}

# Geometry of a one-finger kit MOS cell with its top gate contact alone. The
# kit centres such a cell on its outline, so the diffusion sits 0.095 um low.
proc place::switch_geometry {w l} {
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        error "a switch needs a positive width and length, got $w and $l"
    }
    set pitch [expr {$l + 0.38}]
    return [dict create \
        strips [list [place::snap [expr {-$pitch / 2.0}]] [place::snap [expr {$pitch / 2.0}]]] \
        diff_low [place::snap [expr {-$w / 2.0 - 0.095}]] \
        diff_high [place::snap [expr {$w / 2.0 - 0.095}]] \
        gate_y [place::snap [expr {$w / 2.0 + 0.125}]] \
        pad_half [place::snap [expr {max(0.1, ($l - 0.12) / 2.0 - 0.05)}]] \
        well_half [place::snap [expr {$pitch / 2.0 + 0.46}]]]
}

# Geometry of a kit poly resistor array generator cell
proc place::res_geometry {w l nx} {
    if {$nx < 1} {
        error "a resistor array needs at least one column, got $nx"
    }
    set pitch [expr {$w + 0.48}]
    return [dict create \
        pitch [place::snap $pitch] \
        columns [place::slots $nx $pitch] \
        head_y [place::snap [expr {$l / 2.0 + 0.24}]] \
        half_width [place::snap [expr {$nx * $pitch / 2.0 + 0.32}]] \
        half_height [place::snap [expr {$l / 2.0 + 0.99}]]]
}

# Geometry of a kit MIM capacitor generator cell
proc place::cap_geometry {side} {
    return [dict create \
        half_plate [place::snap [expr {$side / 2.0 + 0.6}]] \
        half_mim [place::snap [expr {$side / 2.0}]] \
        half_top [place::snap [expr {$side / 2.0 - 0.2}]]]
}

# Lowest point of a range that lies in none of the blocked intervals
proc place::clear_spot {low high blocked} {
    if {$low > $high} {
        error "no room: the range $low to $high is empty"
    }
    set spot $low
    set moved 1
    while {$moved} {
        set moved 0
        foreach interval $blocked {
            lassign $interval from to
            if {$spot > $from && $spot < $to} {
                set spot $to
                set moved 1
            }
        }
    }
    if {$spot > $high} {
        error "no room: every point from $low to $high is blocked by $blocked"
    }
    return [place::snap $spot]
}

# Heights of the two TopMetal1 straps that cross a pair of MIM capacitors. The
# straps keep 1.64 um of width and 1.64 um of space, and each lands on a Metal5
# tab of 0.82 um that must stay inside the other plate.
proc place::crossing_heights {half_plate} {
    set low [place::snap [expr {max(0.82, 0.5 * $half_plate)}]]
    set high [place::snap [expr {max($low + 3.28, 1.3 * $half_plate)}]]
    if {$high + 0.41 > 2 * $half_plate - 0.2} {
        error "a plate of [expr {2 * $half_plate}] um is too short for two crossing straps"
    }
    return [list $low $high]
}

# Half the pitch of a transistor between two shared substrate ties: the
# diffusion, 0.4 um to the tie, and half the 0.6 um tie
proc place::tied_slot {nf l} {
    if {$nf < 1} {
        error "a transistor needs at least one finger, got $nf"
    }
    return [place::snap [expr {$nf * ($l + 0.38) / 2.0 + 0.15 + 0.7}]]
}

# Limit a value to a range
proc place::clamp {value low high} {
    if {$low > $high} {
        error "no room: the range $low to $high is empty"
    }
    return [place::snap [expr {min(max($value, $low), $high)}]]
}

# Point of a cell turned a quarter outward: clockwise on the right side,
# mirrored on the left, so that a cell's top points away from the axis
proc place::turned {side x y} {
    if {$side ni {-1 1}} {
        error "side must be -1 or 1, not $side"
    }
    return [list [place::snap [expr {$side * $y}]] [place::snap [expr {-$x}]]]
}

# Positions of a stack of zones from the bottom, each with its height and the
# space above it; the last entry is the top of the stack
proc place::stack_zones {heights spaces {start 0}} {
    if {[llength $heights] != [llength $spaces]} {
        error "stack_zones needs a space for each of the [llength $heights] zones"
    }
    set bottoms {}
    set y $start
    foreach height $heights space $spaces {
        if {$height < 0 || $space < 0} {
            error "zone heights and spaces must not be negative, got $height and $space"
        }
        lappend bottoms [place::snap $y]
        set y [expr {$y + $height + $space}]
    }
    lappend bottoms [place::snap $y]
    return $bottoms
}

# Length of a sizing key in um, refused when missing, not a number or under the
# least length the kit draws
proc place::sized {sizing key least} {
    if {![dict exists $sizing $key]} {
        error "the sizing gives no $key"
    }
    set value [dict get $sizing $key]
    if {![string is double -strict $value]} {
        error "the sizing gives $key as '$value', not a number"
    }
    if {!($value >= $least)} {
        error "the sizing gives $key $value um, under the least $least um"
    }
    return $value
}

# Side lengths of a Magic via area of Via1 to Via4 that the kit writes as
# exactly columns by rows cuts: 0.19 um cuts 0.22 um apart, or 0.29 um apart
# where the area reaches 1.42 um both ways, inside a 0.005 um border. The area
# is drawn 0.01 um long, since one exactly at the limit can lose a cut.
proc place::via_span {columns rows} {
    foreach count [list $columns $rows] {
        if {![string is integer -strict $count] || $count < 1} {
            error "a via array needs a whole number of cuts from 1 each way, got '$count'"
        }
    }
    set space [expr {$columns >= 4 && $rows >= 4 ? 0.29 : 0.22}]
    set spans {}
    foreach count [list $columns $rows] {
        lappend spans [place::snap [expr {$count * (0.19 + $space) - $space + 0.02}]]
    }
    return $spans
}

# Most cuts in a row of Via1 to Via4 on a metal of a given width, which keeps
# the 0.05 um end cap beyond the via area on both ends
proc place::cuts_across {width} {
    if {![string is double -strict $width] || !($width >= 0)} {
        error "a metal width must be a length from 0, got '$width'"
    }
    set count [expr {int(floor(($width - 0.12 + 0.22) / 0.41 + 1e-9))}]
    return [expr {max($count, 0)}]
}
