# Half-tank model: core relation and nodal solve

namespace eval ::gyrosize::tank {
    # Nodes of the differential half circuit; the tail and the supplies are
    # AC ground. E is the follower's emitter, which its emitter resistor joins
    # to T.
    variable nodes {T M B X Y E G}
    variable pi [expr {acos(-1)}]
}

# Return the core relation Zin = (-w^2 C1 C3 R2 + jw (C1 + C3)) / gm^2
proc ::gyrosize::tank::core_zin {omega c1 c3 r2 gm} {
    if {$gm <= 0.0} {
        error "core relation needs a positive gm, not $gm"
    }
    set scale [expr {1.0 / ($gm * $gm)}]
    set product [expr {$c1 * $c3}]
    set sum [expr {$c1 + $c3}]
    list [expr {-$omega * $omega * $product * $r2 * $scale}] [expr {$omega * $sum * $scale}]
}

# Return an n by n matrix of zeros
proc ::gyrosize::tank::zeros {n} {
    lrepeat $n [lrepeat $n 0.0]
}

# Add value at row i, column j, skipping ground (-1)
proc ::gyrosize::tank::stamp {matrixName i j value} {
    upvar 1 $matrixName matrix
    if {$i < 0 || $j < 0} {
        return
    }
    lset matrix $i $j [expr {[lindex $matrix $i $j] + $value}]
}

# Stamp a two-terminal admittance between nodes a and b
proc ::gyrosize::tank::branch {matrixName a b value} {
    upvar 1 $matrixName matrix
    stamp matrix $a $a $value
    stamp matrix $b $b $value
    stamp matrix $a $b [expr {-$value}]
    stamp matrix $b $a [expr {-$value}]
}

# Return a node's index
proc ::gyrosize::tank::index {name} {
    variable nodes
    set i [lsearch -exact $nodes $name]
    if {$i < 0} {
        error "no tank node $name"
    }
    return $i
}

# Return the input admittance of an rhigh chain whose far end is AC ground
# The resonance scan evaluates the chains on the same frequencies for every
# candidate of a corner, so results are kept, up to a bound on memory.
proc ::gyrosize::tank::ladder {count r c omega} {
    cached ladders [list $count $r $c $omega] [list ::gyrosize::tank::ladder_input $count $r $c $omega]
}

# Return a result kept in a namespace array under a key, or compute and keep it
proc ::gyrosize::tank::cached {table key command} {
    upvar #0 ::gyrosize::tank::$table store
    if {[info exists store($key)]} {
        return $store($key)
    }
    if {[array exists store] && [array size store] > 20000} {
        array unset store
    }
    set store($key) [{*}$command]
}

# Return the input admittance of an rhigh chain, computed
proc ::gyrosize::tank::ladder_input {count r c omega} {
    # Each segment is the kit's pi: r in series, c/2 at each end
    set half [list 0.0 [expr {$omega * $c / 2.0}]]
    set y [list [expr {1.0 / $r}] 0.0]
    set y [::gyrosize::cx::add $y $half]
    for {set k 1} {$k < $count} {incr k} {
        set node [::gyrosize::cx::add $y $half]
        set series [::gyrosize::cx::inv [::gyrosize::cx::add [list $r 0.0] [::gyrosize::cx::inv $node]]]
        set y [::gyrosize::cx::add $series $half]
    }
    return $y
}

# Return the two-port admittances {y11 y12 y22} of an rhigh chain from
# the ABCD product of its segments, each the kit's pi
proc ::gyrosize::tank::ladder_two_port {count r c omega} {
    cached ports [list $count $r $c $omega] [list ::gyrosize::tank::two_port_input $count $r $c $omega]
}

# Return the two-port admittances of an rhigh chain, computed
proc ::gyrosize::tank::two_port_input {count r c omega} {
    set shunt [list 0.0 [expr {$omega * $c / 2.0}]]
    set product {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    set segment [list {1.0 0.0} [list $r 0.0] {0.0 0.0} {1.0 0.0}]
    set segment [abcd [list {1.0 0.0} {0.0 0.0} $shunt {1.0 0.0}] $segment]
    set segment [abcd $segment [list {1.0 0.0} {0.0 0.0} $shunt {1.0 0.0}]]
    for {set k 0} {$k < $count} {incr k} {
        set product [abcd $product $segment]
    }
    lassign $product a b cc d
    set y12 [::gyrosize::cx::sub {0.0 0.0} [::gyrosize::cx::inv $b]]
    list [::gyrosize::cx::div $d $b] $y12 [::gyrosize::cx::div $a $b]
}

# Return the product of two ABCD matrices, each {A B C D}
proc ::gyrosize::tank::abcd {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    set mul ::gyrosize::cx::mul
    set add ::gyrosize::cx::add
    list [$add [$mul $a1 $a2] [$mul $b1 $c2]] [$add [$mul $a1 $b2] [$mul $b1 $d2]] \
        [$add [$mul $c1 $a2] [$mul $d1 $c2]] [$add [$mul $c1 $b2] [$mul $d1 $d2]]
}

# Build the half-tank model of a design from its device data at one corner and code
# The model holds real matrices g, d, b and c, so that
# Y(w) = g + s^2 d + j (s b + w c) with s = w / w_ref, and the chains by node.
proc ::gyrosize::tank::model {design devices {extra {}}} {
    variable nodes
    set n [llength $nodes]
    set g [zeros $n]
    set d [zeros $n]
    set b [zeros $n]
    set c [zeros $n]
    set omegaRef [dict get $devices omega_ref]
    set T [index T]
    set M [index M]
    set B [index B]
    set X [index X]
    set Y [index Y]
    set E [index E]
    set G [index G]

    # Feedback resistor Rf from T to M
    set rf [dict get $devices rf]
    branch g $T $M [expr {1.0 / [dict get $rf r]}]
    stamp c $T $T [dict get $rf c]
    stamp c $M $M [dict get $rf c]

    # Emitter resistor from E to T; without one, a conductance of 1 S ties them
    set re [dict get $devices re]
    if {[dict get $re r] > 0} {
        branch g $E $T [expr {1.0 / [dict get $re r]}]
        stamp c $E $E [dict get $re c]
        stamp c $T $T [dict get $re c]
    } else {
        branch g $E $T 1.0
    }

    # Capacitors Cc, C1, Cx, the tank capacitors and an optional C3
    branch c $M $B [dict get $devices cc]
    stamp c $B $B [dict get $devices c1]
    branch c $X $Y [dict get $devices cx]
    stamp c $T $T [expr {4.0 * [dict get $devices ct]}]
    stamp c $X $X [dict get $devices c3]
    stamp c $T $T [dict get $design buffer_cin]

    # Transistors: two sensing units and the follower, and the load's drain
    # and gate, each a full admittance matrix
    set units [dict get $design q1_units]
    set load [dict get $devices load]
    set ports [list \
        [list [dict get $devices q1] [list $B $X -1] $units] \
        [list [dict get $devices q2] [list $Y -1 $E] 1] \
        [list [dict get $load two_port] [list $X $G] 1]]
    foreach port $ports {
        lassign $port device portNodes scale
        set omegaDevice [dict get $device omega]
        set size [llength $portNodes]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set gij [lindex [dict get $device g] $i $j]
                lassign [lindex [dict get $device y] $i $j] re im
                set row [lindex $portNodes $i]
                set col [lindex $portNodes $j]
                stamp g $row $col [expr {$scale * $gij}]
                stamp d $row $col [expr {$scale * ($re - $gij) * ($omegaRef / $omegaDevice) ** 2}]
                stamp b $row $col [expr {$scale * $im * $omegaRef / $omegaDevice}]
            }
        }
    }
    set omegaLoad [dict get $load omega]
    set loadExcess [expr {([lindex [dict get $load y] 0] - [dict get $load g]) * ($omegaRef / $omegaLoad) ** 2}]

    # The sink's drain on T
    set sink [dict get $devices sink]
    set omegaSink [dict get $sink omega]
    lassign [dict get $sink y] re im
    stamp g $T $T [dict get $sink g]
    stamp d $T $T [expr {($re - [dict get $sink g]) * ($omegaRef / $omegaSink) ** 2}]
    stamp b $T $T [expr {$im * $omegaRef / $omegaSink}]

    # Off precharge switches on B, Y, X and G
    set switches [dict get $devices switches]
    stamp c $B $B [dict get $switches c_b]
    stamp c $Y $Y [dict get $switches c_y]
    stamp c $G $G [expr {[dict get $switches c_gg] + [dict get $switches c_gc]}]
    stamp c $G $X [dict get $switches c_gx]
    stamp c $X $G [dict get $switches c_xg]
    stamp c $X $X [dict get $switches c_xx]

    # Extra conductance on X, for the review's cases
    if {[dict exists $extra gx]} {
        stamp g $X $X [dict get $extra gx]
    }

    # Extracted wiring, folded into the half circuit
    set wiringGx 0.0
    if {[dict exists $design wiring_half]} {
        dict for {pair value} [dict get $design wiring_half] {
            lassign $pair first second
            set i [index $first]
            set wg [dict get $value g]
            set wc [dict get $value c]
            if {$second eq "0"} {
                stamp g $i $i $wg
                stamp c $i $i $wc
            } else {
                set j [index $second]
                branch g $i $j $wg
                branch c $i $j $wc
            }
            if {$i == $X} {
                set wiringGx [expr {$wiringGx + $wg}]
            }
        }
    }

    # Resistor chains, each from a node to another or to AC ground (-1): Rb
    # on B, the sense chain from X to G, the divider from G and the bias chain on Y
    set segment [dict get $devices segment]
    set chains [list \
        [list $B -1 [dict get $design rb_segments]] \
        [list $X $G [dict get $design rs_segments]] \
        [list $G -1 [dict get $design rd_segments]] \
        [list $Y -1 [dict get $design ry_segments]]]

    dict create g $g d $d b $b c $c omega_ref $omegaRef chains $chains \
        segment_r [dict get $segment r] segment_c [dict get $segment c] \
        load_g [dict get $load g] load_d $loadExcess wiring_gx $wiringGx
}

# Return the complex nodal matrix at omega
proc ::gyrosize::tank::matrix {model omega} {
    set s [expr {$omega / [dict get $model omega_ref]}]
    set s2 [expr {$s * $s}]
    set y {}
    foreach gRow [dict get $model g] dRow [dict get $model d] \
            bRow [dict get $model b] cRow [dict get $model c] {
        set row {}
        foreach gv $gRow dv $dRow bv $bRow cv $cRow {
            lappend row [list [expr {$gv + $s2 * $dv}] [expr {$s * $bv + $omega * $cv}]]
        }
        lappend y $row
    }
    foreach chain [dict get $model chains] {
        lassign $chain node other count
        if {$count <= 0} {
            continue
        }
        if {$other < 0} {
            set yin [ladder $count [dict get $model segment_r] [dict get $model segment_c] $omega]
            lset y $node $node [::gyrosize::cx::add [lindex $y $node $node] $yin]
            continue
        }
        lassign [ladder_two_port $count [dict get $model segment_r] [dict get $model segment_c] $omega] y11 y12 y22
        lset y $node $node [::gyrosize::cx::add [lindex $y $node $node] $y11]
        lset y $other $other [::gyrosize::cx::add [lindex $y $other $other] $y22]
        lset y $node $other [::gyrosize::cx::add [lindex $y $node $other] $y12]
        lset y $other $node [::gyrosize::cx::add [lindex $y $other $node] $y12]
    }
    return $y
}

# Return the admittance of the half tank at T
proc ::gyrosize::tank::admittance {model omega} {
    variable nodes
    set rhs [lrepeat [llength $nodes] {0.0 0.0}]
    lset rhs [index T] {1.0 0.0}
    set v [::gyrosize::cx::solve [matrix $model $omega] $rhs]
    ::gyrosize::cx::inv [lindex $v [index T]]
}

# Return the capacitance of a node to AC ground with every other node held
proc ::gyrosize::tank::node_capacitance {model omega name} {
    set i [index $name]
    expr {[lindex [matrix $model $omega] $i $i 1] / $omega}
}

# Return the budgeted conductance on X: the load, the servo's sense chain with
# its far end held, the follower's bias chain seen through Cx and the real
# part of the wiring on X
proc ::gyrosize::tank::x_conductance {model omega} {
    set X [index X]
    set Y [index Y]
    set total [expr {[dict get $model load_g] + [dict get $model wiring_gx]}]
    set s [expr {$omega / [dict get $model omega_ref]}]
    set total [expr {$total + $s * $s * [dict get $model load_d]}]
    foreach chain [dict get $model chains] {
        lassign $chain node other count
        if {($node == $X || $node == $Y) && $count > 0} {
            set total [expr {$total + [lindex [ladder $count [dict get $model segment_r] \
                [dict get $model segment_c] $omega] 0]}]
        }
    }
    return $total
}

# Find the small-signal resonance: the first rise of Im Y(T) through zero above fmin
proc ::gyrosize::tank::resonance {model {fmin 0.5e9} {fmax 20e9}} {
    variable pi
    set step 1.15
    set f $fmin
    set previous [lindex [admittance $model [expr {2 * $pi * $f}]] 1]
    set found 0
    while {$f < $fmax} {
        set next [expr {$f * $step}]
        set value [lindex [admittance $model [expr {2 * $pi * $next}]] 1]
        if {$previous < 0.0 && $value >= 0.0} {
            set found 1
            break
        }
        set f $next
        set previous $value
    }
    if {!$found} {
        error "no resonance between [format %.2f [expr {$fmin / 1e9}]] and [format %.1f [expr {$fmax / 1e9}]] GHz"
    }

    # Refine the bracket by regula falsi, halving a stale end's value
    set low $f
    set high $next
    set valueLow $previous
    set valueHigh $value
    set side 0
    for {set k 0} {$k < 60 && ($high - $low) > 1e-7 * $low} {incr k} {
        set middle [expr {($low * $valueHigh - $high * $valueLow) / ($valueHigh - $valueLow)}]
        if {$middle <= $low || $middle >= $high} {
            set middle [expr {0.5 * ($low + $high)}]
        }
        set value [lindex [admittance $model [expr {2 * $pi * $middle}]] 1]
        if {$value < 0.0} {
            set low $middle
            set valueLow $value
            if {$side == -1} {
                set valueHigh [expr {$valueHigh / 2}]
            }
            set side -1
        } else {
            set high $middle
            set valueHigh $value
            if {$side == 1} {
                set valueLow [expr {$valueLow / 2}]
            }
            set side 1
        }
        if {$value == 0.0} {
            set low $middle
            set high $middle
        }
    }
    set f0 [expr {0.5 * ($low + $high)}]
    set omega [expr {2 * $pi * $f0}]
    set y [admittance $model $omega]

    # Slope of the susceptance for the growth rate
    set delta [expr {1e-3 * $omega}]
    set above [lindex [admittance $model [expr {$omega + $delta}]] 1]
    set below [lindex [admittance $model [expr {$omega - $delta}]] 1]
    set slope [expr {($above - $below) / (2 * $delta)}]
    dict create f0 $f0 g [lindex $y 0] slope $slope
}
