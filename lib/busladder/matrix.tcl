package provide busladder::matrix 0.1

namespace eval ::busladder::matrix {}

proc ::busladder::matrix::fail {message} {
    return -code error -errorcode {BUSLADDER MATRIX} "matrix: $message"
}

# Cholesky factor and smallest pivot ratio
proc ::busladder::matrix::cholesky {rows {what matrix}} {
    lassign [factorise $rows $what] factor smallest failure
    if {$failure ne ""} {
        fail $failure
    }
    return [list $factor $smallest]
}

# smallest pivot ratio, the first one not positive where the factorisation stops
proc ::busladder::matrix::pivot_ratio {rows {what matrix}} {
    return [lindex [factorise $rows $what] 1]
}

# factor, smallest pivot ratio and the reason it stopped, if it did
proc ::busladder::matrix::factorise {rows what} {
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

    # row by row, each entry a dot product of two rows found so far
    set lower {}
    set pivots {}
    set smallest Inf
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $rows $i]
        set entries {}
        for {set j 0} {$j < $i} {incr j} {
            set sum [expr {double([lindex $row $j])}]
            foreach a $entries b [lindex $lower $j] {
                set sum [expr {$sum - $a * $b}]
            }
            lappend entries [expr {$sum / [lindex $pivots $j]}]
        }
        set sum [expr {double([lindex $row $i])}]
        foreach a $entries {
            set sum [expr {$sum - $a * $a}]
        }
        set ratio [expr {$largest > 0.0 ? $sum / $largest : $sum}]
        if {$ratio < $smallest} {
            set smallest $ratio
        }
        if {!($sum > 0.0)} {
            return [list {} $smallest "$what is not positive definite: pivot $i is $sum ([format %.3g $ratio] of the largest diagonal entry)"]
        }
        lappend pivots [expr {sqrt($sum)}]
        lappend lower $entries
    }
    set factor {}
    for {set i 0} {$i < $n} {incr i} {
        lappend factor [concat [lindex $lower $i] [lindex $pivots $i] [lrepeat [expr {$n - $i - 1}] 0.0]]
    }
    return [list $factor $smallest {}]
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

# householder reflection from the offset on
proc ::busladder::matrix::reflect {v length vector offset} {
    set dot 0.0
    foreach vi $v xi [lrange $vector $offset end] {
        set dot [expr {$dot + $vi * $xi}]
    }
    set factor [expr {2.0 * $dot / $length}]
    set i $offset
    foreach vi $v {
        lset vector $i [expr {[lindex $vector $i] - $factor * $vi}]
        incr i
    }
    return $vector
}

# least-squares solution of A x = b by Householder QR
# the columns are scaled to unit length first, as the powers of a normalised frequency span many decades.
proc ::busladder::matrix::least_squares {rows vector} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    if {$n == 0 || $m < $n} {
        fail "least squares needs at least as many rows as columns, not $m rows of $n"
    }
    if {[llength $vector] != $m} {
        fail "least squares: [llength $vector] right-hand values for $m rows"
    }
    set columns [lrepeat $n {}]
    foreach row $rows value $vector {
        if {[llength $row] != $n} {
            fail "least squares: a row has [llength $row] entries, not $n"
        }
        foreach entry [concat $row [list $value]] {
            if {![string is double -strict $entry] || $entry != $entry || abs($entry) == Inf} {
                fail "least squares: '$entry' is not a finite number"
            }
        }
        for {set j 0} {$j < $n} {incr j} {
            lset columns $j end+1 [expr {double([lindex $row $j])}]
        }
    }
    set b [lmap value $vector {expr {double($value)}}]

    # column scaling
    set scales {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach entry [lindex $columns $j] {
            set sum [expr {$sum + $entry * $entry}]
        }
        if {!($sum > 0.0)} {
            fail "least squares: column $j is zero"
        }
        set scale [expr {sqrt($sum)}]
        lappend scales $scale
        lset columns $j [lmap entry [lindex $columns $j] {expr {$entry / $scale}}]
    }

    # reflections
    set diagonal {}
    for {set k 0} {$k < $n} {incr k} {
        set column [lindex $columns $k]
        set sum 0.0
        for {set i $k} {$i < $m} {incr i} {
            set sum [expr {$sum + [lindex $column $i] ** 2}]
        }
        set head [lindex $column $k]
        set alpha [expr {($head >= 0.0 ? -1.0 : 1.0) * sqrt($sum)}]
        set v [lrange $column $k end]
        lset v 0 [expr {$head - $alpha}]
        set length [expr {$sum - $head * $head + ($head - $alpha) ** 2}]
        lappend diagonal $alpha
        if {!($length > 0.0)} {
            fail "least squares: column $k is a combination of the others"
        }
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            lset columns $j [reflect $v $length [lindex $columns $j] $k]
        }
        set b [reflect $v $length $b $k]
    }

    # rank and back substitution
    set largest 0.0
    foreach value $diagonal {
        set largest [expr {max($largest, abs($value))}]
    }
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set pivot [lindex $diagonal $k]
        if {abs($pivot) <= 1e-14 * $n * $largest} {
            fail "least squares: the columns are dependent (pivot $k is [format %.3g [expr {abs($pivot) / $largest}]] of the largest)"
        }
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $x $j]}]
        }
        lset x $k [expr {$sum / $pivot}]
    }
    return [lmap value $x scale $scales {expr {$value / $scale}}]
}
