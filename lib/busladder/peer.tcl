package provide busladder::peer 0.1
package require busladder::tech
package require busladder::inductance
package require busladder::matrix

namespace eval ::busladder::peer {}

proc ::busladder::peer::fail {message} {
    return -code error -errorcode {BUSLADDER PEER} "peer: $message"
}

proc ::busladder::peer::positive {what value} {
    if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        fail "the $what must be a positive number, not '$value'"
    }
}

# R per metre of the 1-D exponential model
# the current runs within one skin depth of every face, so the conducting area is the cross-section less its
# core, and the core vanishes once two depths span the width or the thickness.
proc ::busladder::peer::resistance {sigma width thickness frequency} {
    foreach {what value} [list conductivity $sigma width $width thickness $thickness frequency $frequency] {
        positive $what $value
    }
    set delta [::busladder::tech::skin_depth $sigma $frequency]
    set core [expr {max($width - 2.0 * $delta, 0.0) * max($thickness - 2.0 * $delta, 0.0)}]
    return [expr {1.0 / ($sigma * ($width * $thickness - $core))}]
}

# outer cells of a folded mesh
# the cells on the right face, the bottom face and the top face. The left side of the half is the centre line.
proc ::busladder::peer::ring {bars width height thickness} {
    foreach {what value} [list width $width height $height thickness $thickness] {
        positive $what $value
    }
    set tolerance [expr {1e-9 * ($width + $thickness)}]
    set ring {}
    foreach bar $bars {
        lassign $bar x y w h
        if {abs($x + $w / 2.0 - $width / 2.0) < $tolerance
                || abs($y - $h / 2.0 - $height) < $tolerance
                || abs($y + $h / 2.0 - $height - $thickness) < $tolerance} {
            lappend ring $bar
        }
    }
    if {![llength $ring]} {
        fail "no cell of the mesh lies on a face of the [format %.3g $width] m wire"
    }
    return $ring
}

# external inductance per metre
# with every outer cell at one voltage the current takes its least-energy share, which is the wire as a
# perfect conductor to within one cell's depth.
proc ::busladder::peer::external {ring} {
    set matrix [::busladder::inductance::matrix bar $ring 1]
    lassign [::busladder::matrix::cholesky $matrix "loop inductance of the outer cells"] factor
    set shares [::busladder::matrix::solve $factor [lrepeat [llength $ring] 1.0]]
    return [expr {1.0 / [tcl::mathop::+ {*}$shares]}]
}

# R(f) and L(f) of the peer, {frequency R L} a point
# L is the external inductance plus the internal reactance of the excess resistance, R_int / omega.
proc ::busladder::peer::response {sigma width thickness external frequencies} {
    positive "external inductance" $external
    if {![llength $frequencies]} {
        fail "no frequency to evaluate"
    }
    foreach {what value} [list conductivity $sigma width $width thickness $thickness] {
        positive $what $value
    }
    set dc [expr {1.0 / ($sigma * $width * $thickness)}]
    set points {}
    foreach frequency $frequencies {
        set r [resistance $sigma $width $thickness $frequency]
        lappend points [list $frequency $r [expr {$external + ($r - $dc) / (2.0 * acos(-1.0) * $frequency)}]]
    }
    return $points
}
