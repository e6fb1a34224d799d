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
proc ::gyrosize::cx::solve {y rhs} {
    set n [llength $rhs]
    set a $y
    set b $rhs
    for {set k 0} {$k < $n} {incr k} {
        # Pick the largest pivot in column k
        set best $k
        set bestSize -1.0
        for {set i $k} {$i < $n} {incr i} {
            lassign [lindex $a $i $k] re im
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
            set row [lindex $a $k]
            lset a $k [lindex $a $best]
            lset a $best $row
            set value [lindex $b $k]
            lset b $k [lindex $b $best]
            lset b $best $value
        }

        # Eliminate below the pivot
        set pivot [lindex $a $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [div [lindex $a $i $k] $pivot]
            if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} {
                continue
            }
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [sub [lindex $a $i $j] [mul $factor [lindex $a $k $j]]]
            }
            lset b $i [sub [lindex $b $i] [mul $factor [lindex $b $k]]]
        }
    }

    # Substitute back
    set v [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [sub $sum [mul [lindex $a $i $j] [lindex $v $j]]]
        }
        lset v $i [div $sum [lindex $a $i $i]]
    }
    return $v
}
