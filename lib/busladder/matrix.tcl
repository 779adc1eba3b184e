package provide busladder::matrix 0.1

namespace eval ::busladder::matrix {}

proc ::busladder::matrix::fail {message} {
    return -code error -errorcode {BUSLADDER MATRIX} "matrix: $message"
}

# Cholesky factor and smallest pivot ratio
proc ::busladder::matrix::cholesky {rows {what matrix}} {
    set n [llength $rows]
    if {$n == 0} {
        fail "$what is empty"
    }
    set largest 0.0
    for {set i 0} {$i < $n} {incr i} {
        if {[llength [lindex $rows $i]] != $n} {
            fail "$what is not square (row $i has [llength [lindex $rows $i]] entries, not $n)"
        }
        for {set j 0} {$j < $n} {incr j} {
            if {![string is double -strict [lindex $rows $i $j]]} {
                fail "$what has a non-numeric entry at ($i, $j)"
            }
        }
        for {set j 0} {$j < $i} {incr j} {
            set a [lindex $rows $i $j]
            set b [lindex $rows $j $i]
            if {abs($a - $b) > 1e-12 * (abs($a) + abs($b))} {
                fail "$what is not symmetric at ($i, $j): $a against $b"
            }
        }
        set diagonal [lindex $rows $i $i]
        set largest [expr {max($largest, abs($diagonal))}]
    }

    set factor [lrepeat $n [lrepeat $n 0.0]]
    set smallest Inf
    for {set j 0} {$j < $n} {incr j} {
        set sum [expr {double([lindex $rows $j $j])}]
        for {set k 0} {$k < $j} {incr k} {
            set sum [expr {$sum - [lindex $factor $j $k] ** 2}]
        }
        set ratio [expr {$largest > 0.0 ? $sum / $largest : $sum}]
        if {$ratio < $smallest} {
            set smallest $ratio
        }
        if {!($sum > 0.0)} {
            fail "$what is not positive definite: pivot $j is $sum ([format %.3g $ratio] of the largest diagonal entry)"
        }
        set pivot [expr {sqrt($sum)}]
        lset factor $j $j $pivot
        for {set i [expr {$j + 1}]} {$i < $n} {incr i} {
            set sum [expr {double([lindex $rows $i $j])}]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $factor $i $k] * [lindex $factor $j $k]}]
            }
            lset factor $i $j [expr {$sum / $pivot}]
        }
    }
    return [list $factor $smallest]
}

# solution of A x = b from the Cholesky factor of A
proc ::busladder::matrix::solve {factor vector} {
    set n [llength $factor]
    if {$n == 0 || [llength $vector] != $n} {
        fail "solve needs a factor and a vector of one size, not [llength $factor] and [llength $vector]"
    }
    foreach value $vector {
        if {![string is double -strict $value]} {
            fail "solve: '$value' is not a number"
        }
    }

    # forward, then back substitution
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set sum [expr {double([lindex $vector $i])}]
        for {set k 0} {$k < $i} {incr k} {
            set sum [expr {$sum - [lindex $factor $i $k] * [lindex $y $k]}]
        }
        lappend y [expr {$sum / [lindex $factor $i $i]}]
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $factor $k $i] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $factor $i $i]}]
    }
    return $x
}
