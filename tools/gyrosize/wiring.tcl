# Extracted wiring of the tank

namespace eval ::gyrosize::wiring {
    # Tank nets of each half, in the order of the half circuit's nodes T M B X Y E
    variable halves {a {tp ma ba xa ya ea} b {tn mb bb xb yb eb}}

    # Largest |Y_ij - Y_ji| of a run, as a share of the larger of Y_ii and Y_jj
    variable reciprocity 1e-6

    # Shunt on every node of the deck, in Ohm, which holds floating pieces at DC
    variable shunt 1e12

    # SPICE scale factors
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Return the tank nets of both halves
proc ::gyrosize::wiring::tank_nets {} {
    variable halves
    concat [dict get $halves a] [dict get $halves b]
}

# Return the net of a node: the part of its name before the first "__"
proc ::gyrosize::wiring::net {node} {
    regsub {__.*$} $node ""
}

# Return a plain or SPICE-scaled number, or raise an error
proc ::gyrosize::wiring::number {text} {
    variable scales
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa) * ($scale eq "" ? 1.0 : [dict get $scales $scale])}]
    if {!(abs($value) < 1e300)} {
        error "'$text' is out of range"
    }
    return $value
}

# Read the wiring resistors and capacitors of an extracted netlist, and the
# nodes that its devices touch
proc ::gyrosize::wiring::parse {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "gyrosize: netlist $path cannot be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "gyrosize: netlist $path is empty"
    }

    # Join continuation lines, each statement keeping its first line's number
    set statements {}
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "gyrosize: netlist $path line $count continues no line"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $count $line]
    }

    # Refuse a file without a subcircuit
    if {![llength [lsearch -all -regexp -index 1 $statements {(?i)^\.subckt\M}]]} {
        error "gyrosize: netlist $path holds no .subckt"
    }

    # Sort the statements of the subcircuit
    set cells {}
    set ports {}
    set inside 0
    set elements {}
    set names [dict create]
    set touched [dict create]
    foreach statement $statements {
        lassign $statement count line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        set label [lindex [regexp -all -inline {\S+} $line] 0]
        set where "gyrosize: netlist $path line $count"
        if {$first eq ".subckt"} {
            if {$inside || [llength $words] < 2} {
                error "$where cannot be read: $line"
            }
            lappend cells [lindex $words 1]
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {
                error "$where closes no subcircuit"
            }
            set inside 0
            continue
        }
        if {!$inside} {
            if {$first eq ".end"} {
                break
            }
            error "$where stands outside the subcircuit: $line"
        }
        if {[dict exists $names $first]} {
            error "$where repeats the element name $label"
        }
        dict set names $first 1
        switch -glob -- $first {
            r* - c* {
                if {[llength $words] != 4} {
                    error "$where cannot be read: $line"
                }
                lassign $words name a b text
                if {[catch {number $text} value]} {
                    error "$where: value of $label is not a number: $text"
                }
                if {[string index $name 0] eq "r" ? $value <= 0.0 : $value < 0.0} {
                    error "$where: $label has the value $text"
                }
                lappend elements [list $name $a $b $value]
            }
            x* {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} {
                    error "$where cannot be read: $line"
                }
                foreach node [lrange $nodes 0 end-1] {
                    dict set touched [net $node] 1
                }
            }
            default {
                error "$where cannot be read: $line"
            }
        }
    }
    if {[llength $cells] > 1} {
        error "gyrosize: netlist $path holds [llength $cells] subcircuits ([join $cells {, }]), not one"
    }
    if {$inside} {
        error "gyrosize: netlist $path has no .ends"
    }
    if {![llength $elements]} {
        error "gyrosize: netlist $path holds no wiring resistor or capacitor"
    }
    dict create path $path cell [lindex $cells 0] ports $ports elements $elements \
        device_nets [dict keys $touched]
}

# Find a node's root among the nodes joined through wiring resistors
proc ::gyrosize::wiring::root {parentName node} {
    upvar 1 $parentName parent
    while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Return the subcircuit lines of the wiring, with the tank nets as its ports
# Nets that a port or a device touches are held at ground by their main node.
# A net that only wiring touches is left floating, as in the extracted netlist.
proc ::gyrosize::wiring::subcircuit {netlist nets} {
    set path [dict get $netlist path]
    set elements [dict get $netlist elements]

    # Join the nodes through the resistors
    set parent [dict create]
    set present [dict create]
    foreach element $elements {
        lassign $element name a b
        dict set present $a 1
        dict set present $b 1
        if {[string index $name 0] ne "r"} {
            continue
        }
        set rootA [root parent $a]
        set rootB [root parent $b]
        if {$rootA ne $rootB} {
            dict set parent $rootA $rootB
        }
    }

    # Check the requested nets and the pieces of every net
    set missing {}
    foreach name $nets {
        if {![dict exists $present $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "gyrosize: netlist $path has no wiring on [join $missing {, }]"
    }
    set loose {}
    foreach node [dict keys $present] {
        set main [net $node]
        if {$node ne $main && [root parent $node] ne [root parent $main]} {
            lappend loose $node
        }
    }
    if {[llength $loose]} {
        set shown [join [lrange [lsort $loose] 0 4] {, }]
        if {[llength $loose] > 5} {
            append shown " and [expr {[llength $loose] - 5}] more"
        }
        error "gyrosize: netlist $path has pieces that no wiring resistor joins to their net: $shown"
    }

    # Ground the main nodes of the other nets
    set held [dict create 0 1]
    foreach name [concat [dict get $netlist ports] [dict get $netlist device_nets]] {
        if {$name ni $nets} {
            dict set held $name 1
        }
    }
    set lines [list ".subckt wiring [join $nets]"]
    foreach element $elements {
        lassign $element name a b value
        set ends {}
        foreach node [list $a $b] {
            lappend ends [expr {[dict exists $held $node] ? "0" : $node}]
        }
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        lappend lines "$name [join $ends] [format %.12g $value]"
    }
    lappend lines ".ends wiring"
    return $lines
}

# Return the .ac deck that drives each tank net in turn
proc ::gyrosize::wiring::deck {netlist nets frequency} {
    variable shunt
    set lines [list "* wiring of [dict get $netlist cell] between [join $nets {, }] at [format %.6g [expr {$frequency / 1e9}]] GHz" \
        "* from [dict get $netlist path]" \
        ".option rshunt=[format %g $shunt]" ""]
    lappend lines {*}[subcircuit $netlist $nets] ""
    set count [llength $nets]

    # Drive one net with 1 V and hold the others at 0 V, one copy each
    set measures {}
    for {set drive 0} {$drive < $count} {incr drive} {
        set ports {}
        for {set k 0} {$k < $count} {incr k} {
            lappend ports d${drive}_$k
        }
        lappend lines "* drive [lindex $nets $drive]" "xdrive$drive [join $ports] wiring"
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "vdrive${drive}_$k d${drive}_$k 0 dc 0 ac [expr {$k == $drive ? 1 : 0}]"
            lappend measures "let y${k}_${drive}_re = real(-i(vdrive${drive}_$k))" \
                "let y${k}_${drive}_im = imag(-i(vdrive${drive}_$k))"
        }
    }
    set frequencyText [format %.15g $frequency]
    lappend lines "" ".control" "set num_threads=1" "set numdgt=12" \
        "ac lin 1 $frequencyText $frequencyText" {*}$measures
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            lappend lines "print y${i}_${j}_re" "print y${i}_${j}_im"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Read the admittance matrix from a run, refusing a failed or garbled one
proc ::gyrosize::wiring::matrix {run count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            lappend names y${i}_${j}_re y${i}_${j}_im
        }
    }
    set figures [::gyrosize::spice::figures $run $names "wiring run"]
    set y {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            lappend row [list [dict get $figures y${i}_${j}_re] [dict get $figures y${i}_${j}_im]]
        }
        lappend y $row
    }
    return $y
}

# Return the matrix made symmetric, refusing one that is not reciprocal
proc ::gyrosize::wiring::symmetric {y} {
    variable reciprocity
    set count [llength $y]
    foreach row $y {
        if {[llength $row] != $count} {
            error "gyrosize: the wiring matrix is not square"
        }
    }
    set size {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $y $i $i] re im
        lappend size [expr {hypot($re, $im)}]
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $y $i $j] reIJ imIJ
            lassign [lindex $y $j $i] reJI imJI
            set limit [expr {$reciprocity * max([lindex $size $i], [lindex $size $j])}]
            if {hypot($reIJ - $reJI, $imIJ - $imJI) > $limit} {
                error "gyrosize: the wiring matrix is not reciprocal between rows $i and $j\
                    ([format %.6g $reIJ]+[format %.6g $imIJ]j against [format %.6g $reJI]+[format %.6g $imJI]j S)"
            }
            set mean [list [expr {($reIJ + $reJI) / 2.0}] [expr {($imIJ + $imJI) / 2.0}]]
            lset y $i $j $mean
            lset y $j $i $mean
        }
    }
    return $y
}

# Return the table of a matrix: each net to ground (row sum) and each pair
# (minus the off-diagonal term), g in S and c in F
proc ::gyrosize::wiring::table {nets y frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set y [symmetric $y]
    set count [llength $nets]
    if {[llength $y] != $count} {
        error "gyrosize: the wiring matrix has [llength $y] rows for $count nets"
    }
    set entries {}
    for {set i 0} {$i < $count} {incr i} {
        set re 0.0
        set im 0.0
        foreach term [lindex $y $i] {
            set re [expr {$re + [lindex $term 0]}]
            set im [expr {$im + [lindex $term 1]}]
        }
        lappend entries [list [lindex $nets $i] 0 $re [expr {$im / $omega}]]
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $y $i $j] re im
            lappend entries [list [lindex $nets $i] [lindex $nets $j] [expr {-$re}] [expr {-$im / $omega}]]
        }
    }
    dict create frequency $frequency nets $nets y $y entries $entries
}

# Measure the wiring between the tank nets of an extracted netlist at one
# frequency, in one ngspice run in folder
proc ::gyrosize::wiring::measure {kit path nets frequency folder} {
    if {[catch {number $frequency} value] || $value <= 0.0} {
        error "gyrosize: wiring frequency $frequency is not a positive number"
    }
    if {![llength $nets] || [llength [lsort -unique $nets]] != [llength $nets]} {
        error "gyrosize: wiring nets '$nets' are empty or repeat a net"
    }
    set nets [string tolower $nets]
    foreach name $nets {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "gyrosize: wiring net '$name' is not a net name"
        }
    }
    set netlist [parse $path]
    set text [deck $netlist $nets $value]
    ::gyrosize::design::progress "wiring of $path at [format %.4g [expr {$value / 1e9}]] GHz,\
        [llength [dict get $netlist elements]] elements, [llength $nets] nets"
    set runs [::gyrosize::spice::run $kit [list [list wiring $folder $text]] 1]
    table $nets [matrix [dict get $runs wiring] [llength $nets]] $value
}

# Write the wiring table sizing/NAME.wiring
proc ::gyrosize::wiring::write {path table headerLines} {
    set frequency [dict get $table frequency]
    if {![string is double -strict $frequency] || $frequency <= 0.0} {
        error "gyrosize: wiring frequency $frequency is not a positive number"
    }
    set command [split [join $headerLines \n] \n]
    if {![llength $command]} {
        error "gyrosize: the wiring table needs the command that made it"
    }
    set lines [list "# [file rootname [file tail $path]] wiring" "#" \
        "# Generated by the sizing tool with the command below; do not edit, run it again."]
    foreach line $command {
        lappend lines "#   $line"
    }
    lappend lines "# Admittance of the extracted wiring at the frequency below (Hz), from each" \
        "# tank net to ground (0) and between tank nets: conductance in uS and" \
        "# capacitance in fF. Every other net that a port or a device touches is held" \
        "# at ground." \
        "" "frequency [format %.9g $frequency]" "" "# net other G_uS C_fF"
    foreach entry [dict get $table entries] {
        if {[llength $entry] != 4} {
            error "gyrosize: wiring entry '$entry' is not NET OTHER G C"
        }
        lassign $entry name other g c
        lappend lines [format "%-5s %-5s %12s %12s" $name $other \
            [format %.6g [expr {$g * 1e6}]] [format %.6g [expr {$c * 1e15}]]]
    }
    ::gyrosize::output::write_file $path [join $lines \n]
}

# Read a wiring table back, g in S and c in F
proc ::gyrosize::wiring::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "gyrosize: wiring table $path cannot be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set frequency {}
    set entries {}
    set pairs [dict create]
    set count 0
    foreach line [split $text \n] {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "gyrosize: wiring table $path line $count"
        if {[lindex $words 0] eq "frequency" && [llength $words] == 2} {
            if {$frequency ne ""} {
                error "$where gives the frequency again"
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [lindex $words 1]]
                    || !([lindex $words 1] > 0.0 && [lindex $words 1] < 1e300)} {
                error "$where: frequency [lindex $words 1] is not a positive number"
            }
            set frequency [expr {double([lindex $words 1])}]
            continue
        }
        if {[llength $words] != 4
                || ![regexp {^[a-z][a-z0-9_]*$} [lindex $words 0]]
                || ![regexp {^([a-z][a-z0-9_]*|0)$} [lindex $words 1]]} {
            error "$where cannot be read: $line"
        }
        lassign $words name other g c
        foreach value [list $g $c] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                    || !(abs($value) < 1e300)} {
                error "$where: $value is not a number"
            }
        }
        set key [lsort [list $name $other]]
        if {$name eq $other || [dict exists $pairs $key]} {
            error "$where repeats the entry $name $other"
        }
        dict set pairs $key 1
        lappend entries [list $name $other [expr {double($g) * 1e-6}] [expr {double($c) * 1e-15}]]
    }
    if {$frequency eq ""} {
        error "gyrosize: wiring table $path gives no frequency"
    }
    if {![llength $entries]} {
        error "gyrosize: wiring table $path holds no entry"
    }
    dict create frequency $frequency entries $entries
}

# Fold a table into the half circuit, keyed "NODE 0" and "NODE OTHER", g in S
# and c in F
proc ::gyrosize::wiring::half {table} {
    variable halves
    set nodes [lrange $::gyrosize::tank::nodes 0 [expr {[llength [dict get $halves a]] - 1}]]
    set tank [tank_nets]
    set count [llength $tank]

    # Stamp g and c over the ten tank nets; any other net is AC ground
    set g [lrepeat $count [lrepeat $count 0.0]]
    set c $g
    set grounded [dict create]
    foreach entry [dict get $table entries] {
        lassign $entry name other conductance capacitance
        set i [lsearch -exact $tank $name]
        set j [lsearch -exact $tank $other]
        if {$other eq "0" && $i >= 0} {
            dict set grounded $name 1
        }
        foreach {matrixName value} [list g $conductance c $capacitance] {
            ::gyrosize::tank::branch $matrixName $i $j $value
        }
    }
    set missing {}
    foreach name $tank {
        if {![dict exists $grounded $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "gyrosize: the wiring table has no entry to ground for [join $missing {, }]"
    }

    # Differential mode puts -v on the mirror net, so each half sees Y_aa - Y_ab;
    # the two halves' matrices are averaged, which also makes the result symmetric
    set a [lmap name [dict get $halves a] {lsearch -exact $tank $name}]
    set b [lmap name [dict get $halves b] {lsearch -exact $tank $name}]
    set size [llength $nodes]
    foreach matrixName {g c} {
        set full [set $matrixName]
        set folded {}
        for {set k 0} {$k < $size} {incr k} {
            set row {}
            for {set l 0} {$l < $size} {incr l} {
                set ak [lindex $a $k]
                set al [lindex $a $l]
                set bk [lindex $b $k]
                set bl [lindex $b $l]
                lappend row [expr {([lindex $full $ak $al] - [lindex $full $ak $bl]
                    + [lindex $full $bk $bl] - [lindex $full $bk $al]) / 2.0}]
            }
            lappend folded $row
        }
        set fold($matrixName) $folded
    }

    # Read each node to ground and each pair of nodes
    set result [dict create]
    for {set k 0} {$k < $size} {incr k} {
        set entry [dict create]
        foreach matrixName {g c} {
            dict set entry $matrixName [tcl::mathop::+ {*}[lindex $fold($matrixName) $k]]
        }
        dict set result "[lindex $nodes $k] 0" $entry
    }
    for {set k 0} {$k < $size} {incr k} {
        for {set l [expr {$k + 1}]} {$l < $size} {incr l} {
            set entry [dict create]
            foreach matrixName {g c} {
                dict set entry $matrixName [expr {-[lindex $fold($matrixName) $k $l]}]
            }
            dict set result "[lindex $nodes $k] [lindex $nodes $l]" $entry
        }
    }
    return $result
}
