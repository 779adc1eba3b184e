package provide busladder::ladder 0.1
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

# finite geometric series of eq. 29 of the PEEC paper: n sizes from the surface inward, the first d1, summing to half
proc ::busladder::ladder::series {half first n} {
    if {!($half > 0.0) || !($first > 0.0) || $n < 1} {
        fail "series needs a positive half length ($half), first size ($first) and count ($n)"
    }
    if {$n * $first >= $half} {
        return [list [lrepeat $n [expr {$half / $n}]] 1.0]
    }
    set low 1.0
    set high 2.0
    while {$first * ($high ** $n - 1.0) / ($high - 1.0) < $half} {
        set high [expr {$high * 2.0}]
    }
    for {set i 0} {$i < 200} {incr i} {
        set kappa [expr {($low + $high) / 2.0}]
        if {$first * ($kappa ** $n - 1.0) / ($kappa - 1.0) < $half} {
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
    set scale [expr {$half / [tcl::mathop::+ {*}$sizes]}]
    set scaled {}
    foreach size $sizes {
        lappend scaled [expr {$size * $scale}]
    }
    return [list $scaled $kappa]
}

# layer thicknesses from the top face to the bottom face
proc ::busladder::ladder::layers {thickness first count} {
    if {$count % 2} {
        fail "layer count $count is odd"
    }
    lassign [series [expr {$thickness / 2.0}] $first [expr {$count / 2}]] half kappa
    return [list [concat $half [lreverse $half]] $kappa]
}

# sheets of the folded half: top and bottom strips of each width cell, {x y width}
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

proc ::busladder::ladder::folded_sheet_matrix {strips} {
    set span 0.0
    foreach strip $strips {
        lassign $strip x y w
        set span [expr {max($span, abs($x) + $w / 2.0, $y)}]
    }
    set count [llength $strips]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            if {$j < $i} {
                lappend row [lindex $rows $j $i]
                continue
            }
            set other [lindex $strips $j]
            set mirror [lreplace $other 0 0 [expr {-[lindex $other 0]}]]
            set direct [::busladder::inductance::loop strip [lindex $strips $i] $other $span]
            set mirrored [::busladder::inductance::loop strip [lindex $strips $i] $mirror $span]
            lappend row [expr {($direct + $mirrored) / 2.0}]
        }
        lappend rows $row
    }
    return $rows
}

# thin-conductor ladder of one section, values per metre times the length parameter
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
    set sheet_matrix [folded_sheet_matrix $strips]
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

# R and L values become {length*value}; coupling coefficients do not scale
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

# DC resistance of a written ladder from its own resistors, all of which meet in and out through inductors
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
