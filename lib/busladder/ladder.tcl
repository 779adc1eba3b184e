package provide busladder::ladder 0.1
package require busladder::tech
package require busladder::inductance
package require busladder::matrix
package require busladder::knet

namespace eval ::busladder::ladder {
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]
    variable halves {2 3 4 5 6}
    variable layer_counts {4 6 8 10 12}
}

proc ::busladder::ladder::fail {message} {
    return -code error -errorcode {BUSLADDER LADDER} "ladder: $message"
}

# finite geometric series
# this is eq. 29 of "Skin-Effect Loss Models for Time- and Frequency-Domain PEEC Solver", Section IV-B, giving
# n sizes from the surface inward, the first d1, that sum to the half length.
proc ::busladder::ladder::series {half first n} {
    if {![string is double -strict $half] || ![string is double -strict $first] || ![string is integer -strict $n]
            || !($half > 0.0) || !($first > 0.0) || $n < 1 || $half == Inf} {
        fail "series needs a positive half length ($half), first size ($first) and count ($n)"
    }
    if {$n * $first >= $half} {
        return [list [lrepeat $n [expr {$half / $n}]] 1.0]
    }

    # the sum is taken term by term, since (kappa^n - 1) / (kappa - 1) cancels as kappa nears 1
    set low 1.0
    set high 2.0
    while {[sum $first $high $n] < $half} {
        set high [expr {$high * 2.0}]
    }
    for {set i 0} {$i < 200 && $high - $low > 1e-16 * $high} {incr i} {
        set kappa [expr {($low + $high) / 2.0}]
        if {[sum $first $kappa $n] < $half} {
            set low $kappa
        } else {
            set high $kappa
        }
    }
    set kappa [expr {($low + $high) / 2.0}]
    set sizes {}
    set size $first
    for {set k 0} {$k < $n} {incr k} {
        lappend sizes $size
        set size [expr {$size * $kappa}]
    }

    # the last layer takes the rounding, so the first stays d1 and the half is met exactly
    lset sizes end [expr {$half - [tcl::mathop::+ {*}[lrange $sizes 0 end-1]]}]
    return [list $sizes $kappa]
}

proc ::busladder::ladder::sum {first kappa n} {
    set total 0.0
    set size $first
    for {set k 0} {$k < $n} {incr k} {
        set total [expr {$total + $size}]
        set size [expr {$size * $kappa}]
    }
    return $total
}

# layers, top face to bottom face
proc ::busladder::ladder::layers {thickness first count} {
    if {$count % 2} {
        fail "layer count $count is odd"
    }
    lassign [series [expr {$thickness / 2.0}] $first [expr {$count / 2}]] half kappa
    return [list [concat $half [lreverse $half]] $kappa]
}

# top and bottom sheets, {x y width}
proc ::busladder::ladder::sheets {wire cells} {
    set x [expr {[dict get $wire width] / 2.0}]
    set top [expr {[dict get $wire height] + [dict get $wire thickness]}]
    set bottom [dict get $wire height]
    set strips {}
    foreach cell $cells {
        set centre [expr {$x - $cell / 2.0}]
        lappend strips [list $centre $top $cell] [list $centre $bottom $cell]
        set x [expr {$x - $cell}]
    }
    return $strips
}

# thin-conductor ladder of one section
proc ::busladder::ladder::build {name wire half count} {
    variable mu0
    foreach key {width thickness height sigma top} {
        if {![dict exists $wire $key]} {
            fail "$name: the wire has no $key"
        }
    }
    set sigma [dict get $wire sigma]
    set first [expr {[::busladder::tech::skin_depth $sigma [dict get $wire top]] / 2.0}]
    lassign [series [expr {[dict get $wire width] / 2.0}] $first $half] cells width_kappa
    lassign [layers [dict get $wire thickness] $first $count] thicknesses kappa

    set strips [sheets $wire $cells]
    set sheet_matrix [::busladder::inductance::matrix strip $strips 1]
    lassign [::busladder::matrix::cholesky $sheet_matrix "sheet inductance of $name"] factor pivot

    # sheets first, then the uncoupled z-direction ladder of each folded cell
    set inductors {}
    set diagonal {}
    set resistors {}
    set j 0
    foreach cell $cells {
        lappend inductors [list t$j in n${j}_0] [list b$j in n${j}_[expr {$count - 1}]]
        incr j
    }
    set j 0
    foreach cell $cells {
        for {set k 0} {$k < $count} {incr k} {
            set thickness [lindex $thicknesses $k]
            lappend resistors [list ${j}_$k n${j}_$k out [expr {1.0 / ($sigma * 2.0 * $cell * $thickness)}]]
            if {$k + 1 < $count} {
                set next [lindex $thicknesses [expr {$k + 1}]]
                lappend inductors [list c${j}_$k n${j}_$k n${j}_[expr {$k + 1}]]
                lappend diagonal [expr {$mu0 * ($thickness + $next) / (2.0 * 2.0 * $cell)}]
            }
        }
        incr j
    }

    set sheets [llength $strips]
    set size [llength $inductors]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        if {$i < $sheets} {
            set row [lreplace $row 0 [expr {$sheets - 1}] {*}[lindex $sheet_matrix $i]]
        } else {
            lset row $i [lindex $diagonal [expr {$i - $sheets}]]
        }
        lappend matrix $row
    }

    set comments [list "thin-conductor skin-effect ladder, m = $half, N = $count, kappa = [format %.6f $kappa]" \
        "values per metre, scaled by the length parameter in metres"]
    set text [::busladder::knet::subckt $name {in out gnd} $resistors $inductors $matrix $comments]
    set text [scale_by_length $text]
    return [dict create text $text pivot $pivot kappa $kappa width_kappa $width_kappa \
        first $first cells $cells thicknesses $thicknesses half $half count $count]
}

# values scaled by the section length
# coupling coefficients do not scale.
proc ::busladder::ladder::scale_by_length {text} {
    set lines {}
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^\.subckt } $line]} {
            append line " length=1e-4"
        } elseif {[regexp {^([RL]\S+ \S+ \S+) (\S+)$} $line -> head value]} {
            set line "$head {length*$value}"
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# DC resistance of a written ladder
# every resistor meets in and out through inductors only, so at DC they are all in parallel.
proc ::busladder::ladder::dc_resistance {text} {
    set conductance 0.0
    foreach line [split $text \n] {
        if {[regexp {^R\S+ \S+ \S+ \{length\*(\S+)\}$} $line -> value]} {
            set conductance [expr {$conductance + 1.0 / $value}]
        }
    }
    if {$conductance == 0.0} {
        fail "the ladder has no resistor"
    }
    return [expr {1.0 / $conductance}]
}
