package provide busladder::inductance 0.1

namespace eval ::busladder::inductance {
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]

    # length at which a per-unit-length loop value is taken, over the largest cross-section dimension
    variable stretch 1.0e4

    # cell sizes beyond which the rectangle closed form gives way to its far-field expansion
    variable far_limit 30.0

    # largest cancellation of the closed form, as the fourth power of its longest corner span over the
    # product of the four sides, and the most halvings of one pair
    variable loss_limit 1.0e9
    variable most_halvings 100000
    variable halvings 0
}

# Grover partial inductance at a GMD
proc ::busladder::inductance::partial {length distance} {
    variable pi
    variable mu0
    if {$distance <= 0.0 || $length <= 0.0} {
        return -code error -errorcode {BUSLADDER INDUCTANCE} \
            "inductance: distance $distance and length $length must be positive"
    }
    set ratio [expr {$length / $distance}]
    return [expr {$mu0 * $length / (2.0 * $pi)
        * (log($ratio + sqrt(1.0 + $ratio * $ratio)) - sqrt(1.0 + 1.0 / ($ratio * $ratio)) + 1.0 / $ratio)}]
}

# fourth antiderivative of ln r
proc ::busladder::inductance::F {x y} {
    set xx [expr {$x * $x}]
    set yy [expr {$y * $y}]
    if {$xx + $yy == 0.0} {
        return 0.0
    }
    set logr2 [expr {log($xx + $yy)}]
    set value [expr {-($xx * $xx + $yy * $yy) / 48.0 * $logr2 + $xx * $yy / 8.0 * $logr2 - 25.0 * $xx * $yy / 48.0}]
    if {$x != 0.0 && $y != 0.0} {
        set value [expr {$value + $xx * $x * $y / 6.0 * atan($y / $x) + $x * $yy * $y / 6.0 * atan($x / $y)}]
    }
    return $value
}

# corner differences of two spans
proc ::busladder::inductance::span {low1 high1 low2 high2} {
    return [list [list [expr {$high1 - $low2}] 1.0] [list [expr {$low1 - $low2}] -1.0] \
                [list [expr {$high1 - $high2}] -1.0] [list [expr {$low1 - $high2}] 1.0]]
}

# log GMD of two rectangular bars
# the closed form cancels terms of order D^4 ln D, so pairs further apart than the far limit take its
# expansion to second order instead.
proc ::busladder::inductance::log_gmd_bars {first second {nested 0}} {
    variable far_limit
    variable loss_limit
    variable most_halvings
    variable halvings
    if {!$nested} {
        set halvings 0
    }
    lassign $first x1 y1 w1 h1
    lassign $second x2 y2 w2 h2
    if {!($w1 > 0.0) || !($h1 > 0.0) || !($w2 > 0.0) || !($h2 > 0.0)} {
        return -code error -errorcode {BUSLADDER INDUCTANCE} "inductance: a bar needs a positive width and height"
    }
    set dx [expr {$x1 - $x2}]
    set dy [expr {$y1 - $y2}]
    set squared [expr {$dx * $dx + $dy * $dy}]
    if {$squared > ($far_limit * max($w1, $h1, $w2, $h2)) ** 2} {
        set cosine [expr {($dx * $dx - $dy * $dy) / $squared}]
        return [expr {0.5 * log($squared) + ($h1 * $h1 + $h2 * $h2 - $w1 * $w1 - $w2 * $w2) * $cosine / (24.0 * $squared)}]
    }

    # the closed form keeps about 1e-16 times the loss of its value. A bar far longer than the other pair
    # loses more (a 15 mm bar beside a 1 um square reads 2e-4 off), so the longer bar is halved
    # along its longest side until the halves are far or the loss is small.
    set reach [expr {max(abs($dx) + ($w1 + $w2) / 2.0, abs($dy) + ($h1 + $h2) / 2.0)}]
    if {$reach ** 4 > $loss_limit * $w1 * $h1 * $w2 * $h2} {
        if {[incr halvings] > $most_halvings} {
            return -code error -errorcode {BUSLADDER INDUCTANCE} \
                "inductance: bars {$first} and {$second} are still too unequal after $most_halvings halvings"
        }
        set sides [list $w1 $h1 $w2 $h2]
        set longest [lsearch -exact $sides [tcl::mathfunc::max {*}$sides]]
        set halves [halve [expr {$longest < 2 ? $first : $second}] [expr {$longest % 2}]]
        set sum 0.0
        foreach half $halves {
            set sum [expr {$sum + ($longest < 2 ? [log_gmd_bars $half $second 1] : [log_gmd_bars $first $half 1])}]
        }
        return [expr {$sum / 2.0}]
    }

    set xs [span [expr {$x1 - $w1 / 2.0}] [expr {$x1 + $w1 / 2.0}] [expr {$x2 - $w2 / 2.0}] [expr {$x2 + $w2 / 2.0}]]
    set ys [span [expr {$y1 - $h1 / 2.0}] [expr {$y1 + $h1 / 2.0}] [expr {$y2 - $h2 / 2.0}] [expr {$y2 + $h2 / 2.0}]]
    set sum 0.0
    foreach pair $xs {
        lassign $pair u su
        foreach other $ys {
            lassign $other v sv
            set sum [expr {$sum + $su * $sv * [F $u $v]}]
        }
    }
    return [expr {$sum / ($w1 * $h1 * $w2 * $h2)}]
}

# two halves of a bar across one side, 0 its width and 1 its height
proc ::busladder::inductance::halve {bar side} {
    lassign $bar x y width height
    if {$side} {
        set quarter [expr {$height / 4.0}]
        return [list [list $x [expr {$y - $quarter}] $width [expr {$height / 2.0}]] \
                    [list $x [expr {$y + $quarter}] $width [expr {$height / 2.0}]]]
    }
    set quarter [expr {$width / 4.0}]
    return [list [list [expr {$x - $quarter}] $y [expr {$width / 2.0}] $height] \
                [list [expr {$x + $quarter}] $y [expr {$width / 2.0}] $height]]
}

proc ::busladder::inductance::centre_distance {first second} {
    lassign $first x1 y1
    lassign $second x2 y2
    return [expr {hypot($x1 - $x2, $y1 - $y2)}]
}

# right half of a cross-section as bars {x y width height}
# columns run from the right edge inward and layers from the bottom face up.
proc ::busladder::inductance::grid {width height columns layers} {
    set bars {}
    set x [expr {$width / 2.0}]
    foreach column $columns {
        set y $height
        foreach layer $layers {
            lappend bars [list [expr {$x - $column / 2.0}] [expr {$y + $layer / 2.0}] $column $layer]
            set y [expr {$y + $layer}]
        }
        set x [expr {$x - $column}]
    }
    return $bars
}

proc ::busladder::inductance::image {shape} {
    lset shape 1 [expr {-[lindex $shape 1]}]
    return $shape
}

# GMD of a pair
# bars nearer than three cell sizes take the exact form, since thin-filament mutuals there exceed the self terms.
proc ::busladder::inductance::gmd {kind first second} {
    set distance [centre_distance $first $second]
    switch -- $kind {
        bar {
            foreach shape [list $first $second] {
                if {!([lindex $shape 2] > 0.0) || !([lindex $shape 3] > 0.0)} {
                    return -code error -errorcode {BUSLADDER INDUCTANCE} "inductance: a bar needs a positive width and height"
                }
            }
            set size [tcl::mathfunc::max {*}[lrange $first 2 3] {*}[lrange $second 2 3]]
            if {$distance < 3.0 * $size} {
                return [expr {exp([log_gmd_bars $first $second])}]
            }
            return $distance
        }
        filament {
            return $distance
        }
        default {
            return -code error -errorcode {BUSLADDER INDUCTANCE} "inductance: unknown conductor kind $kind"
        }
    }
}

# loop inductance per unit length of two conductors over a ground plane at y = 0, by eq. 4 of "Characterization and
# Modeling of Multiple Coupled On-Chip Interconnects on Silicon Substrate", Section II
proc ::busladder::inductance::loop {kind first second span} {
    variable stretch
    foreach shape [list $first $second] {
        set bottom [expr {$kind eq "bar" ? [lindex $shape 1] - [lindex $shape 3] / 2.0 : [lindex $shape 1]}]
        if {!($bottom > 0.0)} {
            return -code error -errorcode {BUSLADDER INDUCTANCE} "inductance: a conductor at {$shape} does not lie above the ground plane"
        }
    }
    set length [expr {$stretch * $span}]
    set direct [partial $length [gmd $kind $first $second]]
    set mirrored [partial $length [gmd $kind $first [image $second]]]
    return [expr {($direct - $mirrored) / $length}]
}

# loop inductance matrix per metre
# folded, each conductor also carries the current of its mirror image about x = 0, and an entry is the mean
# of its direct and mirrored loop values.
proc ::busladder::inductance::matrix {kind shapes {folded 0}} {
    set span 0.0
    foreach shape $shapes {
        lassign $shape x y width height
        set span [tcl::mathfunc::max $span [expr {abs($x) + $width / 2.0}] [expr {$y + $height / 2.0}]]
    }
    set count [llength $shapes]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            if {$j < $i} {
                lappend row [lindex $rows $j $i]
                continue
            }
            set other [lindex $shapes $j]
            set value [loop $kind [lindex $shapes $i] $other $span]
            if {$folded} {
                set mirror [lreplace $other 0 0 [expr {-[lindex $other 0]}]]
                set value [expr {($value + [loop $kind [lindex $shapes $i] $mirror $span]) / 2.0}]
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

# exact one-sided slab, R and L per metre
# a plane of width w and thickness t at a gap h over the ground plane carries its current on the face toward
# the ground, Z = j omega mu0 h / w + (k / (sigma w)) coth(k t) with k = (1 + j) / delta. The edges are left out.
proc ::busladder::inductance::slab {sigma width thickness gap frequency} {
    variable pi
    variable mu0
    foreach {what value} [list conductivity $sigma width $width thickness $thickness gap $gap frequency $frequency] {
        if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
            return -code error -errorcode {BUSLADDER INDUCTANCE} "inductance: slab $what '$value' is not a positive number"
        }
    }
    set depth [expr {1.0 / sqrt($pi * $frequency * $mu0 * $sigma)}]
    set a [expr {$thickness / $depth}]
    if {$a > 300.0} {
        return -code error -errorcode {BUSLADDER INDUCTANCE} \
            "inductance: slab thickness is [format %.3g $a] skin depths, past the range of the closed form"
    }

    # coth((1 + j) a) = (sinh 2a - j sin 2a) / (cosh 2a - cos 2a)
    set denominator [expr {cosh(2.0 * $a) - cos(2.0 * $a)}]
    set real [expr {sinh(2.0 * $a) / $denominator}]
    set imaginary [expr {-sin(2.0 * $a) / $denominator}]
    set scale [expr {1.0 / ($depth * $sigma * $width)}]
    set omega [expr {2.0 * $pi * $frequency}]
    return [list [expr {$scale * ($real - $imaginary)}] \
                [expr {$mu0 * $gap / $width + $scale * ($real + $imaginary) / $omega}]]
}
