package provide busladder::ladder 0.1
package require busladder::tech
package require busladder::inductance
package require busladder::matrix
package require busladder::knet

namespace eval ::busladder::ladder {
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
            || !($half > 0.0) || !($first > 0.0) || $n < 1 || $half == Inf || $first == Inf} {
        fail "series needs a positive half length ($half), first size ($first) and count ($n)"
    }

    # one size can only be the whole half, whatever d1 asks
    if {$n == 1} {
        return [list [list [expr {double($half)}]] 1.0]
    }
    if {$n * $first >= $half} {
        return [list [lrepeat $n [expr {$half / $n}]] 1.0]
    }

    # the sum is taken term by term, since (kappa^n - 1) / (kappa - 1) cancels as kappa nears 1.
    # with n >= 2 the sum passes d1 kappa, so kappa = half / d1 always brackets the root.
    set low 1.0
    set high [expr {$half / $first}]
    if {$high == Inf} {
        fail "series: the half length $half is too many first sizes ($first)"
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

    # the last size takes the rounding, so the first stays d1 and the half is met exactly
    lset sizes end [expr {$half - [tcl::mathop::+ {*}[lrange $sizes 0 end-1]]}]
    if {!([lindex $sizes end] > 0.0)} {
        fail "series: no $n sizes from $first fill the half length $half"
    }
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

# layers, bottom face to top face
proc ::busladder::ladder::layers {thickness first count} {
    if {![string is integer -strict $count] || $count < 2 || $count % 2} {
        fail "layer count $count is not even and at least 2"
    }
    lassign [series [expr {$thickness / 2.0}] $first [expr {$count / 2}]] half kappa
    return [list [concat $half [lreverse $half]] $kappa]
}

# width cells of the right half, edge inward
proc ::busladder::ladder::cells {width first half} {
    return [series [expr {$width / 2.0}] $first $half]
}

# layered ladder of one section
# every layer of every width cell of the right half is one branch that also carries its mirror cell, and
# the branches couple through the loop inductances of their rectangles over the ground image.
proc ::busladder::ladder::build {name wire half count} {
    foreach key {width thickness height sigma top} {
        if {![dict exists $wire $key]} {
            fail "$name: the wire has no $key"
        }
    }
    set sigma [dict get $wire sigma]
    set first [expr {[::busladder::tech::skin_depth $sigma [dict get $wire top]] / 2.0}]
    lassign [cells [dict get $wire width] $first $half] widths width_kappa
    lassign [layers [dict get $wire thickness] $first $count] thicknesses kappa

    set bars [::busladder::inductance::grid [dict get $wire width] [dict get $wire height] $widths $thicknesses]
    set matrix [::busladder::inductance::matrix bar $bars 1]
    lassign [::busladder::matrix::cholesky $matrix "loop inductance of $name"] factor pivot

    set comments [list "layered skin-effect ladder, m = $half, N = $count, [llength $bars] branches" \
        "kappa [format %.6f $kappa] across the thickness, [format %.6f $width_kappa] across the width" \
        "values per metre, scaled by the length parameter in metres"]
    set text [::busladder::knet::branches $name {in out gnd} $bars $sigma $matrix $comments]
    set text [::busladder::knet::per_length $text]
    return [dict create text $text pivot $pivot kappa $kappa width_kappa $width_kappa first $first \
        cells $widths thicknesses $thicknesses half $half count $count branches [llength $bars]]
}
