# Complex arithmetic and linear solve

namespace eval ::gyrosize::cx {}

# Add two complex numbers
proc ::gyrosize::cx::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# Subtract b from a
proc ::gyrosize::cx::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# Multiply two complex numbers
proc ::gyrosize::cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Divide a by b
proc ::gyrosize::cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Return the reciprocal
proc ::gyrosize::cx::inv {a} {
    div {1.0 0.0} $a
}

# Solve the complex system y v = rhs by Gaussian elimination with pivoting
# The real and imaginary parts are held apart and the arithmetic written
# out, because the resonance search solves the half tank thousands of times.
proc ::gyrosize::cx::solve {y rhs} {
    set n [llength $rhs]

    # Split every value into its parts
    set ar {}
    set ai {}
    foreach row $y {
        set rowR {}
        set rowI {}
        foreach value $row {
            lappend rowR [lindex $value 0]
            lappend rowI [lindex $value 1]
        }
        lappend ar $rowR
        lappend ai $rowI
    }
    set br {}
    set bi {}
    foreach value $rhs {
        lappend br [lindex $value 0]
        lappend bi [lindex $value 1]
    }

    for {set k 0} {$k < $n} {incr k} {
        # Pick the largest pivot in column k
        set best $k
        set bestSize -1.0
        for {set i $k} {$i < $n} {incr i} {
            set re [lindex $ar $i $k]
            set im [lindex $ai $i $k]
            set size [expr {$re * $re + $im * $im}]
            if {$size > $bestSize} {
                set best $i
                set bestSize $size
            }
        }
        if {$bestSize <= 0.0} {
            error "singular nodal matrix"
        }
        if {$best != $k} {
            foreach name {ar ai br bi} {
                set list [set $name]
                set held [lindex $list $k]
                lset list $k [lindex $list $best]
                lset list $best $held
                set $name $list
            }
        }

        # Eliminate below the pivot
        set pr [lindex $ar $k $k]
        set pi [lindex $ai $k $k]
        set pd [expr {$pr * $pr + $pi * $pi}]
        set pivotR [lindex $ar $k]
        set pivotI [lindex $ai $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set xr [lindex $ar $i $k]
            set xi [lindex $ai $i $k]
            set fr [expr {($xr * $pr + $xi * $pi) / $pd}]
            set fi [expr {($xi * $pr - $xr * $pi) / $pd}]
            if {$fr == 0.0 && $fi == 0.0} {
                continue
            }
            set rowR [lindex $ar $i]
            set rowI [lindex $ai $i]
            for {set j $k} {$j < $n} {incr j} {
                set cr [lindex $pivotR $j]
                set ci [lindex $pivotI $j]
                lset rowR $j [expr {[lindex $rowR $j] - ($fr * $cr - $fi * $ci)}]
                lset rowI $j [expr {[lindex $rowI $j] - ($fr * $ci + $fi * $cr)}]
            }
            lset ar $i $rowR
            lset ai $i $rowI
            set cr [lindex $br $k]
            set ci [lindex $bi $k]
            lset br $i [expr {[lindex $br $i] - ($fr * $cr - $fi * $ci)}]
            lset bi $i [expr {[lindex $bi $i] - ($fr * $ci + $fi * $cr)}]
        }
    }

    # Substitute back
    set vr [lrepeat $n 0.0]
    set vi [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sr [lindex $br $i]
        set si [lindex $bi $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set cr [lindex $ar $i $j]
            set ci [lindex $ai $i $j]
            set xr [lindex $vr $j]
            set xi [lindex $vi $j]
            set sr [expr {$sr - ($cr * $xr - $ci * $xi)}]
            set si [expr {$si - ($cr * $xi + $ci * $xr)}]
        }
        set dr [lindex $ar $i $i]
        set di [lindex $ai $i $i]
        set d [expr {$dr * $dr + $di * $di}]
        lset vr $i [expr {($sr * $dr + $si * $di) / $d}]
        lset vi $i [expr {($si * $dr - $sr * $di) / $d}]
    }
    set v {}
    foreach re $vr im $vi {
        lappend v [list $re $im]
    }
    return $v
}
