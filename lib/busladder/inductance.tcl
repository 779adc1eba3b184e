package provide busladder::inductance 0.1

namespace eval ::busladder::inductance {
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]

    # length at which a per-unit-length loop value is taken, over the largest cross-section dimension
    variable stretch 1.0e4

    # cell sizes beyond which the rectangle closed form gives way to its far-field expansion
    variable far_limit 30.0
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
proc ::busladder::inductance::log_gmd_bars {first second} {
    variable far_limit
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
