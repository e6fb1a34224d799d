# Placement arithmetic tests

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. layout place.tcl]

test centroid-1 {a pair gets ABBA with a dummy at each end} -body {
    place::centroid_order {A B}
} -result {D A B B A D}

test centroid-2 {the dummy name can be chosen} -body {
    place::centroid_order {Q1A Q1B} QD
} -result {QD Q1A Q1B Q1B Q1A QD}

test centroid-3 {four devices mirror about the centre} -body {
    place::centroid_order {A B C D}
} -result {D A B C D D C B A D}

test centroid-4 {an odd list is refused} -body {
    place::centroid_order {A B C}
} -returnCodes error -match glob -result {*even device list*}

test centroid-5 {an empty list is refused} -body {
    place::centroid_order {}
} -returnCodes error -match glob -result {*list is empty*}

test snap-1 {a length snaps to the nearest 5 nm} -body {
    list [place::snap 1.2341] [place::snap 1.2376] [place::snap -0.0024]
} -result {1.2350 1.2400 0.0}

test snap-2 {a length snaps to a coarser grid} -body {
    place::snap 6.33 0.1
} -result 6.3000

test snap-3 {a zero grid is refused} -body {
    place::snap 1.0 0
} -returnCodes error -match glob -result {*grid must be positive*}

test slots-1 {an even row of slots is symmetric} -body {
    place::slots 4 6.3
} -result {-9.4500 -3.1500 3.1500 9.4500}

test slots-2 {an odd row of slots has one at zero} -body {
    place::slots 3 1.0
} -result {-1.0000 0.0 1.0000}

test box-1 {corners are ordered} -body {
    place::box 3 -1 -2 4
} -result {-2.0000 -1.0000 3.0000 4.0000}

test chain-1 {a chain entered at the bottom alternates from the top} -body {
    place::chain_straps 4 bottom
} -result {{0 1 top} {1 2 bottom} {2 3 top}}

test chain-2 {one segment needs no strap} -body {
    place::chain_straps 1 top
} -result {}

test chain-3 {an odd chain leaves on the far side} -body {
    list [place::chain_exit 3 top] [place::chain_exit 12 bottom]
} -result {bottom bottom}

test chain-4 {a bad entry side is refused} -body {
    place::chain_straps 3 left
} -returnCodes error -match glob -result {*top or bottom*}

test mos-1 {a two-finger load has drains outside and the source inside} -body {
    set shape [place::mos_geometry 10 1 2]
    list [dict get $shape strips] [dict get $shape gates] [dict get $shape half_width] \
        [dict get $shape half_height]
} -result {{-1.3800 0.0 1.3800} {-0.6900 0.6900} 1.8900 5.5900}

test mos-2 {a long gate keeps its wide pitch} -body {
    dict get [place::mos_geometry 10 10 2] half_width
} -result 10.8900

test mos-3 {a transistor with no finger is refused} -body {
    place::mos_geometry 1 1 0
} -returnCodes error -match glob -result {*at least one finger*}

test mos-4 {the well of a guarded switch and of the load matches the kit's cells} -body {
    lmap {w l nf} {2 0.13 1 20 1.5 2} {
        set shape [place::mos_geometry $w $l $nf]
        list [dict get $shape well_half_width] [dict get $shape well_half_height]
    }
} -result {{1.2250 2.0500} {2.8500 11.0500}}

test switch-1 {a switch with its top contact alone sits low on its diffusion} -body {
    set shape [place::switch_geometry 1 0.13]
    list [dict get $shape strips] [dict get $shape diff_low] [dict get $shape diff_high] \
        [dict get $shape gate_y] [dict get $shape pad_half] [dict get $shape well_half]
} -result {{-0.2550 0.2550} -0.5950 0.4050 0.6250 0.1000 0.7150}

test switch-2 {a wider and longer switch moves its contact and strips out} -body {
    set shape [place::switch_geometry 2 0.5]
    list [dict get $shape strips] [dict get $shape diff_low] [dict get $shape gate_y] \
        [dict get $shape pad_half] [dict get $shape well_half]
} -result {{-0.4400 0.4400} -1.0950 1.1250 0.1400 0.9000}

test switch-3 {a zero width is refused} -body {
    place::switch_geometry 0 0.13
} -returnCodes error -match glob -result {*positive width and length*}

test switch-4 {a garbled length is refused} -body {
    place::switch_geometry 1 0.13u
} -returnCodes error -match glob -result {*positive width and length*}

test res-1 {a rhigh array of sixteen columns} -body {
    set shape [place::res_geometry 0.5 20 16]
    list [dict get $shape pitch] [lindex [dict get $shape columns] 0] \
        [dict get $shape head_y] [dict get $shape half_width] [dict get $shape half_height]
} -result {0.9800 -7.3500 10.2400 8.1600 10.9900}

test cap-1 {a MIM plate extends beyond the dielectric} -body {
    set shape [place::cap_geometry 25.0]
    list [dict get $shape half_plate] [dict get $shape half_mim] [dict get $shape half_top]
} -result {13.1000 12.5000 12.3000}

test clear-1 {a free range gives its low end} -body {
    place::clear_spot 1 5 {{6 7}}
} -result 1.0000

test clear-2 {a blocked low end moves past the block} -body {
    place::clear_spot 1 5 {{0.5 2}}
} -result 2.0000

test clear-3 {overlapping blocks in any order are all passed} -body {
    place::clear_spot 1 9 {{3 4} {0.5 3.2}}
} -result 4.0000

test clear-4 {the high end itself may be used} -body {
    place::clear_spot 1 4 {{0 4}}
} -result 4.0000

test clear-5 {a range blocked to its end is refused} -body {
    place::clear_spot 1 4 {{0 4.5}}
} -returnCodes error -match glob -result {*every point*}

test clear-6 {an empty range is refused} -body {
    place::clear_spot 5 4 {}
} -returnCodes error -match glob -result {*is empty*}

test cross-1 {the smallest Ct plate keeps the straps one pitch apart} -body {
    place::crossing_heights 2.6
} -result {1.3000 4.5800}

test cross-2 {a 10 um Ct plate keeps the hand-drawn heights} -body {
    place::crossing_heights 5.6
} -result {2.8000 7.2800}

test cross-3 {the largest Ct plate spreads the straps} -body {
    place::crossing_heights 20.6
} -result {10.3000 26.7800}

test cross-4 {the straps stay a full pitch apart when the midpoint rounds} -body {
    lassign [place::crossing_heights 3.275] low high
    format %.3f [expr {$high - $low}]
} -result 3.280

test cross-5 {a plate too short for two straps is refused} -body {
    place::crossing_heights 2.0
} -returnCodes error -match glob -result {*too short*}

test tied-1 {the fewest sink fingers leave the narrowest slot between ties} -body {
    place::tied_slot 2 1
} -result 2.2300

test tied-2 {the most sink fingers leave the widest slot between ties} -body {
    place::tied_slot 8 1
} -result 6.3700

test tied-3 {a sink with no finger is refused} -body {
    place::tied_slot 0 1
} -returnCodes error -match glob -result {*at least one finger*}

test clamp-1 {a value inside the range stays} -body {
    place::clamp 5 1 9
} -result 5.0000

test clamp-2 {values past either end go to that end} -body {
    list [place::clamp 0.5 1 9] [place::clamp 12 1 9]
} -result {1.0000 9.0000}

test clamp-3 {a range of one point gives that point} -body {
    place::clamp 3 2 2
} -result 2.0000

test clamp-4 {a range whose ends cross is refused} -body {
    place::clamp 3 2.1 2
} -returnCodes error -match glob -result {*is empty*}

test turned-1 {a turned cell's top points away from the axis on both sides} -body {
    list [place::turned 1 2 3] [place::turned -1 2 3]
} -result {{3.0000 -2.0000} {-3.0000 -2.0000}}

test turned-2 {a side other than -1 or 1 is refused} -body {
    place::turned 0 2 3
} -returnCodes error -match glob -result {*-1 or 1*}

test zones-1 {zones stack from the start with their spaces} -body {
    place::stack_zones {26.2 12.64} {2.7 0}
} -result {0.0 28.9000 41.5400}

test zones-2 {a zone without its space is refused} -body {
    place::stack_zones {26.2 12.64} {2.7}
} -returnCodes error -match glob -result {*needs a space*}

test zones-3 {a negative height is refused} -body {
    place::stack_zones {26.2 -1} {2.7 0}
} -returnCodes error -match glob -result {*must not be negative*}

test range-cap {plates at each end of the sizing ranges of C1, Ct, Cx and Cc} -body {
    lmap side {5 14 4 40 8 25 15 30} {dict get [place::cap_geometry $side] half_plate}
} -result {3.1000 7.6000 2.6000 20.6000 4.6000 13.1000 8.1000 15.6000}

test range-load {loads at each end of the load range, two and four fingers} -body {
    lmap {w nf} {10 2 20 4} {
        set shape [place::mos_geometry $w 1.5 $nf]
        list [dict get $shape half_width] [dict get $shape half_height]
    }
} -result {{2.3900 5.5900} {4.2700 10.5900}}

test range-sink {sinks at each end of the finger range} -body {
    lmap {w nf} {1.25 8 20 2} {
        set shape [place::mos_geometry $w 1 $nf]
        list [llength [dict get $shape strips]] [dict get $shape half_height]
    }
} -result {{9 1.2150} {3 10.5900}}

test range-rf {Rf at each end of its width and length ranges} -body {
    lmap {w l} {1 2 2 8} {
        set shape [place::res_geometry $w $l 1]
        list [dict get $shape half_width] [dict get $shape head_y]
    }
} -result {{1.0600 1.2400} {1.5600 4.2400}}

test range-re {Re at each end of its width and length ranges} -body {
    lmap {w l} {0.5 1 2 12} {
        set shape [place::res_geometry $w $l 1]
        list [dict get $shape half_width] [dict get $shape half_height] [dict get $shape head_y]
    }
} -result {{0.8100 1.4900 0.7400} {1.5600 6.9900 6.2400}}

test sized-1 {a length at the least is taken} -body {
    place::sized {re_w 0.5 re_l 2} re_w 0.5
} -result 0.5

test sized-2 {a length just under the least is refused} -body {
    place::sized {re_w 0.495} re_w 0.5
} -returnCodes error -result {the sizing gives re_w 0.495 um, under the least 0.5 um}

test sized-3 {a missing key is refused} -body {
    place::sized {rf_w 2} re_w 0.5
} -returnCodes error -result {the sizing gives no re_w}

test sized-4 {a garbled value is refused} -body {
    place::sized {re_l 2um} re_l 0.5
} -returnCodes error -result {the sizing gives re_l as '2um', not a number}

test sized-5 {a value that is no number at all is refused} -body {
    place::sized {re_l NaN} re_l 0.5
} -returnCodes error -match glob -result {the sizing gives re_l *}

test via-span-1 {two by two cuts take 0.62 um each way} -body {
    place::via_span 2 2
} -result {0.6200 0.6200}

test via-span-2 {a row of four stays at the narrow space} -body {
    place::via_span 4 2
} -result {1.4400 0.6200}

test via-span-3 {four by four cuts take the wide space} -body {
    place::via_span 4 4
} -result {1.6500 1.6500}

test via-span-4 {three by four cuts keep the narrow space} -body {
    place::via_span 3 4
} -result {1.0300 1.4400}

test via-span-5 {no cut is refused} -body {
    place::via_span 0 2
} -returnCodes error -result {a via array needs a whole number of cuts from 1 each way, got '0'}

test via-span-6 {a garbled count is refused} -body {
    place::via_span 2 two
} -returnCodes error -result {a via array needs a whole number of cuts from 1 each way, got 'two'}

test cuts-across-1 {a metal just wide enough for two cuts takes two} -body {
    list [place::cuts_across 0.72] [place::cuts_across 0.715]
} -result {2 1}

test cuts-across-2 {a metal just wide enough for three cuts takes three} -body {
    list [place::cuts_across 1.13] [place::cuts_across 1.125]
} -result {3 2}

test cuts-across-3 {a metal too narrow for one cut takes none} -body {
    list [place::cuts_across 0.31] [place::cuts_across 0.305]
} -result {1 0}

test cuts-across-4 {a garbled width is refused} -body {
    place::cuts_across wide
} -returnCodes error -result {a metal width must be a length from 0, got 'wide'}

test cuts-across-5 {a negative width is refused} -body {
    place::cuts_across -0.5
} -returnCodes error -result {a metal width must be a length from 0, got '-0.5'}

cleanupTests
