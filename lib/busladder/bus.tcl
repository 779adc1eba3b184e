package provide busladder::bus 0.1
package require busladder::inductance
package require busladder::matrix
package require busladder::knet
package require busladder::ngspice
package require busladder::band
package require busladder::filament
package require busladder::levy

namespace eval ::busladder::bus {
    variable most_conductors 8

    # most cells along one side of a graded mesh
    variable most_cells 10000

    # filament caps of the accepted mesh and of its refinement
    variable cap 800
    variable refined_cap 1600
    variable refinement 1.5

    # conductor cells grow by 1.3 from the faces and stop at twice the first, as on the single wire
    variable conductor_growth 1.3

    # substrate layers start at 1 um under a band of uniform 2 um columns that reaches 4 um past the outer
    # conductors, and grow by 1.6 down and out over a width of 2 mm
    variable substrate_cell 1.0e-6
    variable band_column 2.0e-6
    variable substrate_growth 1.6
    variable band_margin 4.0e-6
    variable substrate_width 2.0e-3

    # ports of 1 kohm keep S away from 1 for the impedances of a metre of bus
    variable port_impedance 1000.0

    # near pairs by three times the largest side, as on the single wire
    variable near 3.0

    # largest change of any entry under refinement and under the doubled width
    variable change_limit 1.0
}

proc ::busladder::bus::fail {message} {
    return -code error -errorcode {BUSLADDER BUS} "bus: $message"
}

proc ::busladder::bus::positive {what value} {
    if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        fail "the $what must be a positive number, not '$value'"
    }
}

# signal and shield pattern
# S is a signal and G a shield tied to the return at both ends.
proc ::busladder::bus::pattern {text} {
    variable most_conductors
    if {$text eq ""} {
        fail "the pattern is empty, and a bus holds 1 to $most_conductors conductors"
    }
    if {![regexp {^[SG]+$} $text]} {
        fail "the pattern '$text' must be a string of S (signal) and G (shield)"
    }
    if {[string length $text] > $most_conductors} {
        fail "the pattern $text has [string length $text] conductors, past the most of $most_conductors"
    }
    if {[string first S $text] < 0} {
        fail "the pattern $text has no signal"
    }
    return [split $text ""]
}

# return under the bus
# both substrate values or neither, and neither means the ideal plane at the substrate surface.
proc ::busladder::bus::return_path {resistivity thickness} {
    if {$resistivity eq "" && $thickness eq ""} {
        return [dict create kind plane]
    }
    if {$resistivity eq "" || $thickness eq ""} {
        fail "a substrate needs both its resistivity and its thickness, and only its [expr {$resistivity eq "" ? "thickness" : "resistivity"}] was given"
    }
    positive "substrate resistivity" $resistivity
    positive "substrate thickness" $thickness
    return [dict create kind substrate resistivity [expr {double($resistivity)}] thickness [expr {double($thickness)}]]
}

# bus of one metal, placed symmetrically about x = 0
# a conductor is {name kind x width thickness height sigma}, its height the bottom over the substrate surface.
proc ::busladder::bus::layout {kinds width spacing thickness height sigma} {
    positive width $width
    positive thickness $thickness
    positive height $height
    positive conductivity $sigma
    if {![string is double -strict $spacing] || !($spacing > 0.0) || $spacing == Inf} {
        fail "the spacing must be a positive number, not '$spacing'"
    }
    foreach kind $kinds {
        if {$kind ni {S G}} {
            fail "a conductor is '$kind', neither S (signal) nor G (shield)"
        }
    }
    set count [llength $kinds]
    set span [expr {$count * $width + ($count - 1) * $spacing}]
    set conductors {}
    set signal 0
    set shield 0
    for {set k 0} {$k < $count} {incr k} {
        set kind [lindex $kinds $k]
        set name [expr {$kind eq "S" ? "s[incr signal]" : "g[incr shield]"}]
        set x [expr {-$span / 2.0 + $width / 2.0 + $k * ($width + $spacing)}]
        lappend conductors [list $name [expr {$kind eq "S" ? "signal" : "shield"}] $x $width $thickness $height $sigma]
    }
    return $conductors
}

proc ::busladder::bus::section {conductors return} {
    variable most_conductors
    set count [llength $conductors]
    if {$count < 1 || $count > $most_conductors} {
        fail "the bus has $count conductors, where 1 to $most_conductors are served"
    }
    set names {}
    foreach conductor $conductors {
        lassign $conductor name kind x width thickness height sigma
        if {$name in $names} {
            fail "two conductors are named $name"
        }
        lappend names $name
        if {$kind ni {signal shield}} {
            fail "conductor $name is a $kind, not a signal or a shield"
        }
        foreach what {width thickness height sigma} {
            positive "$what of $name" [set $what]
        }
    }
    if {![llength [signals [dict create conductors $conductors]]]} {
        fail "the bus has no signal"
    }
    set sorted [lsort -real -index 2 $conductors]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {[lindex $left 2] + [lindex $left 3] / 2.0 > [lindex $right 2] - [lindex $right 3] / 2.0} {
            fail "conductors [lindex $left 0] and [lindex $right 0] overlap"
        }
    }
    return [dict create conductors $conductors return $return]
}

proc ::busladder::bus::signals {section} {
    set names {}
    foreach conductor [dict get $section conductors] {
        if {[lindex $conductor 1] eq "signal"} {
            lappend names [lindex $conductor 0]
        }
    }
    return $names
}

# geometric sizes over a length, scaled down so that they fill it
proc ::busladder::bus::graded {length first growth} {
    variable most_cells
    positive length $length
    positive "first cell" $first
    if {![string is double -strict $growth] || !($growth >= 1.0) || $growth == Inf} {
        fail "the growth must be at least 1, not '$growth'"
    }
    if {$length / $first > $most_cells} {
        fail "a first cell of [format %.4g $first] m would cut [format %.4g $length] m into more than $most_cells cells"
    }
    set sizes {}
    set sum 0.0
    set size $first
    while {$sum < $length * (1.0 - 1e-12)} {
        lappend sizes $size
        set sum [expr {$sum + $size}]
        set size [expr {$size * $growth}]
    }
    set scale [expr {$length / $sum}]
    return [lmap size $sizes {expr {$size * $scale}}]
}

# conductor cells from both faces, each between s and 2 s
proc ::busladder::bus::faces {length first growth} {
    if {[catch {::busladder::filament::split [expr {$length / 2.0}] $first $growth} half]} {
        fail [regsub {^filament: } $half {}]
    }
    return [concat [lreverse $half] $half]
}

# lowest edge of the conductors above the ground plane
proc ::busladder::bus::lift {section} {
    set return [dict get $section return]
    return [expr {[dict get $return kind] eq "substrate" ? [dict get $return thickness] : 0.0}]
}

# filaments {x y width height sigma owner} of a mesh
# refine divides the first cells and takes the growth to its inverse power, and widen multiplies the
# substrate's width.
proc ::busladder::bus::mesh {section cell {refine 1.0} {widen 1.0}} {
    variable conductor_growth
    variable substrate_cell
    variable substrate_growth
    variable band_margin
    variable band_column
    variable substrate_width
    set lift [lift $section]
    set filaments {}
    set growth [expr {$conductor_growth ** (1.0 / $refine)}]
    set first [expr {$cell / $refine}]
    set left Inf
    set right -Inf
    foreach conductor [dict get $section conductors] {
        lassign $conductor name kind x width thickness height sigma
        set left [expr {min($left, $x - $width / 2.0)}]
        set right [expr {max($right, $x + $width / 2.0)}]
        set columns [faces $width $first $growth]
        set layers [faces $thickness $first $growth]
        set u [expr {$x - $width / 2.0}]
        foreach column $columns {
            set v [expr {$lift + $height}]
            foreach layer $layers {
                lappend filaments [list [expr {$u + $column / 2.0}] [expr {$v + $layer / 2.0}] $column $layer $sigma $name]
                set v [expr {$v + $layer}]
            }
            set u [expr {$u + $column}]
        }
    }

    set return [dict get $section return]
    if {[dict get $return kind] ne "substrate"} {
        return $filaments
    }

    # substrate band, then graded columns out to the width and layers down to the ground plane
    set sigma [expr {1.0 / [dict get $return resistivity]}]
    set growth [expr {$substrate_growth ** (1.0 / $refine)}]
    set first [expr {$substrate_cell / $refine}]
    set half [expr {max(abs($left), abs($right)) + $band_margin}]
    set outer [expr {$substrate_width * $widen / 2.0}]
    if {!($outer > $half)} {
        fail "the substrate width [format %.4g [expr {2.0e6 * $outer}]] um does not reach past the bus"
    }
    set count [expr {int(ceil(2.0 * $half * $refine / $band_column - 1e-9))}]
    set band [lrepeat $count [expr {2.0 * $half / $count}]]
    set side [graded [expr {$outer - $half}] [expr {$first * $growth}] $growth]
    set columns [concat [lreverse $side] $band $side]
    set layers [graded [dict get $return thickness] $first $growth]
    set u [expr {-$outer}]
    foreach column $columns {
        set v $lift
        foreach layer $layers {
            lappend filaments [list [expr {$u + $column / 2.0}] [expr {$v - $layer / 2.0}] $column $layer $sigma substrate]
            set v [expr {$v - $layer}]
        }
        set u [expr {$u + $column}]
    }
    return $filaments
}

# filament counts of a mesh, by owner
proc ::busladder::bus::counts {filaments} {
    set conductors 0
    set substrate 0
    foreach filament $filaments {
        if {[lindex $filament 5] eq "substrate"} {
            incr substrate
        } else {
            incr conductors
        }
    }
    return [dict create conductors $conductors substrate $substrate all [expr {$conductors + $substrate}]]
}

# within the caps
proc ::busladder::bus::fits {accepted refined} {
    variable cap
    variable refined_cap
    return [expr {$accepted <= $cap && $refined <= $refined_cap}]
}

proc ::busladder::bus::count_text {counts} {
    return "[dict get $counts all] ([dict get $counts conductors] in the conductors, [dict get $counts substrate] in the substrate)"
}

# conductor cell of the accepted mesh
# the single-wire reference's cell of the narrowest conductor, coarsened by 3 percent steps until the
# accepted mesh, its refinement and the doubled width fit the caps. A cell that leaves fewer than two
# layers in each half of the thickness ends the search and the bus is refused with its counts.
proc ::busladder::bus::cell {section} {
    variable cap
    variable refined_cap
    variable refinement
    set cell Inf
    set thinnest Inf
    foreach conductor [dict get $section conductors] {
        lassign $conductor name kind x width thickness height sigma
        if {[catch {::busladder::filament::accepted $width $thickness $height} smallest]} {
            fail "conductor $name: [regsub {^filament: } $smallest {}]"
        }
        set cell [expr {min($cell, $smallest)}]
        set thinnest [expr {min($thinnest, $thickness)}]
    }
    set substrate [expr {[dict get $section return kind] eq "substrate"}]
    while {1} {
        set accepted [counts [mesh $section $cell]]
        set refined [counts [mesh $section $cell $refinement]]
        set widened [expr {$substrate ? [dict get [counts [mesh $section $cell 1.0 2.0]] all] : 0}]
        if {[fits [dict get $accepted all] [dict get $refined all]] && $widened <= $refined_cap} {
            return [dict create cell $cell accepted $accepted refined $refined widened $widened]
        }
        set coarser [expr {$cell / 0.97}]
        if {[catch {::busladder::filament::layers $thinnest $coarser}]} {
            fail "the bus needs [count_text $accepted] filaments in its accepted mesh and [count_text $refined] in its refinement[expr {$substrate ? ", $widened at twice the substrate width" : ""}], past the caps of $cap and $refined_cap, even at the coarsest cell that keeps two layers in each half of the thickness"
        }
        set cell $coarser
    }
}

# log GMD of two bars with the second-moment term beyond the near limit
proc ::busladder::bus::log_gmd {first second} {
    variable near
    lassign $first x1 y1 w1 h1
    lassign $second x2 y2 w2 h2
    set dx [expr {$x1 - $x2}]
    set dy [expr {$y1 - $y2}]
    set squared [expr {$dx * $dx + $dy * $dy}]
    set size [expr {max($w1, $h1, $w2, $h2)}]
    if {$squared < ($near * $size) ** 2} {
        return [::busladder::inductance::log_gmd_bars [lrange $first 0 3] [lrange $second 0 3]]
    }
    return [expr {0.5 * log($squared) + ($h1 * $h1 + $h2 * $h2 - $w1 * $w1 - $w2 * $w2) * ($dx * $dx - $dy * $dy)
        / (24.0 * $squared * $squared)}]
}

# loop inductance matrix per metre over the ground plane at y = 0
# both partial inductances are taken at 10^4 times the largest dimension, by eq. 4 of the coupled-interconnect
# paper, and the infinite-length logarithms of the two cancel in the difference.
proc ::busladder::bus::inductance {filaments} {
    set span 0.0
    foreach filament $filaments {
        lassign $filament x y width height
        if {$y - $height / 2.0 < -1e-9 * $height} {
            fail "a filament at {[lrange $filament 0 3]} does not lie above the ground plane"
        }
        set span [expr {max($span, abs($x) + $width / 2.0, $y + $height / 2.0)}]
    }
    set length [expr {$::busladder::inductance::stretch * $span}]
    set scale [expr {$::busladder::inductance::mu0 / (2.0 * $::busladder::inductance::pi)}]
    set count [llength $filaments]
    set upper {}
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $filaments $i]
        set row {}
        foreach second [lrange $filaments $i end] {
            set image [lreplace $second 1 1 [expr {-[lindex $second 1]}]]
            lappend row [expr {$scale * ([partial $length [expr {exp([log_gmd $first $second])}]]
                - [partial $length [expr {exp([log_gmd $first $image])}]])}]
        }
        lappend upper $row
    }
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set k 0} {$k < $i} {incr k} {
            lappend row [lindex $upper $k [expr {$i - $k}]]
        }
        lappend rows [concat $row [lindex $upper $i]]
    }
    return $rows
}

# partial inductance of a long pair over mu0 / 2 pi and the length
proc ::busladder::bus::partial {length distance} {
    set ratio [expr {$length / $distance}]
    return [expr {log($ratio + sqrt(1.0 + $ratio * $ratio)) - sqrt(1.0 + 1.0 / ($ratio * $ratio)) + 1.0 / $ratio}]
}

# subcircuit of one metre
# each signal's filaments run from its port to gnd, and shield and substrate filaments from gnd to gnd, so
# they carry induced current only.
proc ::busladder::bus::subckt {name section filaments} {
    variable last_shapes
    variable last_matrix
    variable last_pivot

    # the last matrix serves a mesh of the same shapes, such as the same bus at another substrate resistivity
    set shapes [lmap filament $filaments {lrange $filament 0 3}]
    if {[info exists last_shapes] && $shapes eq $last_shapes} {
        set matrix $last_matrix
        set pivot $last_pivot
    } else {
        set matrix [inductance $filaments]
        lassign [::busladder::matrix::cholesky $matrix "loop inductance of $name"] factor pivot
        set last_shapes $shapes
        set last_matrix $matrix
        set last_pivot $pivot
    }
    set kinds {}
    foreach conductor [dict get $section conductors] {
        dict set kinds [lindex $conductor 0] [lindex $conductor 1]
    }
    set ports [concat [signals $section] gnd]
    set resistors {}
    set inductors {}
    set i 0
    foreach filament $filaments {
        lassign $filament x y width height sigma owner
        set near [expr {$owner ne "substrate" && [dict get $kinds $owner] eq "signal" ? $owner : "gnd"}]
        lappend resistors [list f$i $near m$i [expr {1.0 / ($sigma * $width * $height)}]]
        lappend inductors [list f$i m$i gnd]
        incr i
    }
    set text [::busladder::knet::subckt $name $ports $resistors $inductors $matrix]
    return [dict create text $text pivot $pivot ports $ports]
}

# sweeps of the band's grid, of its midpoints and of points off both
# the band's own plan runs the grid and its midpoints as one sweep of twice the density whenever both
# occur, so a held-out set that ends on a grid point, or 1 MHz beside it, would double the solves.
proc ::busladder::bus::sweeps {frequencies} {
    set start $::busladder::band::start
    set per_decade $::busladder::band::per_decade
    set classes [dict create grid {} middle {} off {}]
    foreach frequency $frequencies {
        set step [expr {2 * $per_decade * log10($frequency / $start)}]
        if {abs($step - round($step)) < 1e-6 && $step > -0.5} {
            dict lappend classes [expr {round($step) % 2 ? "middle" : "grid"}] $frequency
        } else {
            dict lappend classes off $frequency
        }
    }
    set sweeps {}
    dict for {class part} $classes {
        set part [lsort -real -unique $part]
        set count [llength $part]
        if {!$count} continue
        set span [expr {$per_decade * log10([lindex $part end] / [lindex $part 0])}]
        if {$class ne "off" && abs($span - ($count - 1)) < 1e-6} {
            lappend sweeps {*}[::busladder::band::plan $part]
            continue
        }
        foreach frequency $part {
            lappend sweeps [format "ac lin 1 %.15e %.15e" $frequency $frequency]
        }
    }
    return $sweeps
}

# Z(f) of the signals per metre
# ngspice's S-parameter analysis, the AC solve with a port on each signal, factors the matrix once a
# frequency for every port, where an AC sweep for each driven signal would factor it once a signal.
# Z = z0 (I - S)^-1 (I + S) follows in Tcl. A point is {frequency R L} with R and L the rows of the
# signals' matrices.
proc ::busladder::bus::solve {folder name section filaments frequencies} {
    variable port_impedance
    set built [subckt $name $section $filaments]
    set signals [signals $section]
    set count [llength $signals]
    set lines [list "$name impedance matrix per unit length" [string trimright [dict get $built text]]]

    # ngspice's S-parameter analysis needs two ports at least, so a lone signal is driven by 1 A in an AC
    # sweep and Z is its voltage
    set nodes {}
    set vectors {}
    if {$count == 1} {
        lappend lines "I1 0 p1 dc 0 ac 1"
        lappend nodes p1
        lappend vectors v(p1)
        set analysis ac
    } else {
        for {set k 1} {$k <= $count} {incr k} {
            lappend lines "V$k p$k 0 dc 0 ac 1 portnum $k z0 $port_impedance"
            lappend nodes p$k
        }
        for {set i 1} {$i <= $count} {incr i} {
            for {set j 1} {$j <= $count} {incr j} {
                lappend vectors S_${i}_$j
            }
        }
        set analysis sp
    }
    lappend lines "X1 [join $nodes] 0 $name" ".options klu" ".control" "set numdgt=15" "set appendwrite" "set wr_singlescale"
    foreach sweep [sweeps $frequencies] {
        lappend lines [regsub {^ac } $sweep "$analysis "] "wrdata $name.txt [join $vectors]"
    }
    lappend lines ".endc" ".end"
    file delete [file join $folder $name.txt]
    set started [clock milliseconds]
    ::busladder::ngspice::run $folder $name [join $lines \n]\n

    set path [file join $folder $name.txt]
    if {![file readable $path]} {
        fail "$name: ngspice wrote no result file"
    }
    foreach row [::busladder::ngspice::table $path [expr {1 + 2 * $count * $count}]] {
        set ran([format %.9e [lindex $row 0]]) $row
    }
    set points {}
    foreach frequency $frequencies {
        set key [format %.9e $frequency]
        if {![info exists ran($key)]} {
            fail "$name: ngspice gave no result at $frequency Hz"
        }
        set omega [expr {2.0 * acos(-1.0) * $frequency}]
        if {$count == 1} {
            set impedance [list [list [lrange $ran($key) 1 2]]]
        } else {
            set impedance [impedance_of [lrange $ran($key) 1 end] $count]
        }
        set resistance {}
        set inductance {}
        foreach row $impedance {
            lappend resistance [lmap value $row {lindex $value 0}]
            lappend inductance [lmap value $row {expr {[lindex $value 1] / $omega}}]
        }
        lappend points [list $frequency $resistance $inductance]
    }
    return [dict create points $points signals $signals pivot [dict get $built pivot] \
        counts [counts $filaments] seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# impedance matrix from S-parameters
# values holds S row by row, each entry a real and an imaginary part. (I - S) X = (I + S) is solved by
# Gauss elimination with partial pivoting, and each entry comes back as {real imaginary} in ohms.
proc ::busladder::bus::impedance_of {values count} {
    variable port_impedance
    if {[llength $values] != 2 * $count * $count} {
        fail "[llength $values] S-parameter values for $count ports"
    }
    set left {}
    set right {}
    for {set i 0} {$i < $count} {incr i} {
        set left_row {}
        set right_row {}
        for {set j 0} {$j < $count} {incr j} {
            set re [lindex $values [expr {2 * ($i * $count + $j)}]]
            set im [lindex $values [expr {2 * ($i * $count + $j) + 1}]]
            set unit [expr {$i == $j ? 1.0 : 0.0}]
            lappend left_row [list [expr {$unit - $re}] [expr {-$im}]]
            lappend right_row [list [expr {$unit + $re}] $im]
        }
        lappend left $left_row
        lappend right $right_row
    }

    # forward elimination
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {[::busladder::levy::magnitude [lindex $left $i $k]] > [::busladder::levy::magnitude [lindex $left $pivot $k]]} {
                set pivot $i
            }
        }
        if {!([::busladder::levy::magnitude [lindex $left $pivot $k]] > 0.0)} {
            fail "I - S is singular"
        }
        if {$pivot != $k} {
            foreach name {left right} {
                set row [lindex [set $name] $k]
                lset $name $k [lindex [set $name] $pivot]
                lset $name $pivot $row
            }
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [::busladder::levy::over [lindex $left $i $k] [lindex $left $k $k]]
            for {set j 0} {$j < $count} {incr j} {
                lset left $i $j [subtract [lindex $left $i $j] [::busladder::levy::times $factor [lindex $left $k $j]]]
                lset right $i $j [subtract [lindex $right $i $j] [::busladder::levy::times $factor [lindex $right $k $j]]]
            }
        }
    }

    # back substitution
    set solution [lrepeat $count [lrepeat $count {0.0 0.0}]]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        for {set j 0} {$j < $count} {incr j} {
            set sum [lindex $right $i $j]
            for {set m [expr {$i + 1}]} {$m < $count} {incr m} {
                set sum [subtract $sum [::busladder::levy::times [lindex $left $i $m] [lindex $solution $m $j]]]
            }
            lset solution $i $j [::busladder::levy::over $sum [lindex $left $i $i]]
        }
    }
    return [lmap row $solution {lmap value $row {list [expr {$port_impedance * [lindex $value 0]}] [expr {$port_impedance * [lindex $value 1]}]}}]
}

proc ::busladder::bus::subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# worst change of any entry between two solutions, in percent
# a self entry changes relative to itself and a mutual relative to the geometric mean of its two self
# entries, all taken from the base solution.
proc ::busladder::bus::change {base other frequencies} {
    foreach point $other {
        set found([format %.9e [lindex $point 0]]) $point
    }
    foreach point $base {
        set own([format %.9e [lindex $point 0]]) $point
    }
    if {![llength $frequencies]} {
        fail "no frequency to compare"
    }
    set worst -1.0
    set at {}
    foreach frequency $frequencies {
        set key [format %.9e $frequency]
        if {![info exists own($key)]} {
            fail "the base solution holds no point at $frequency Hz"
        }
        if {![info exists found($key)]} {
            fail "the solution to compare holds no point at $frequency Hz"
        }
        lassign $own($key) frequency resistance inductance
        set count [llength $resistance]
        foreach quantity {R L} base_rows [list $resistance $inductance] other_rows [lrange $found($key) 1 2] {
            if {[llength $other_rows] != $count} {
                fail "the solutions to compare have [llength $other_rows] and $count signals"
            }
            for {set i 0} {$i < $count} {incr i} {
                for {set j $i} {$j < $count} {incr j} {
                    set scale [expr {sqrt(abs([lindex $base_rows $i $i] * [lindex $base_rows $j $j]))}]
                    if {!($scale > 0.0)} {
                        fail "$quantity[expr {$i + 1}][expr {$i + 1}] or $quantity[expr {$j + 1}][expr {$j + 1}] is not positive at $frequency Hz"
                    }
                    set value [expr {100.0 * abs([lindex $other_rows $i $j] - [lindex $base_rows $i $j]) / $scale}]
                    if {$value > $worst} {
                        set worst $value
                        set at [list $quantity [expr {$i + 1}] [expr {$j + 1}] $frequency]
                    }
                }
            }
        }
    }
    return [dict create change $worst at $at]
}

# low-frequency loop inductance of the signals by hand
# the whole conductor is one bar with its exact GMD, and the ground plane enters by its image.
proc ::busladder::bus::hand_inductance {section} {
    set lift [lift $section]
    set bars {}
    foreach conductor [dict get $section conductors] {
        lassign $conductor name kind x width thickness height
        if {$kind eq "signal"} {
            lappend bars [list $x [expr {$lift + $height + $thickness / 2.0}] $width $thickness]
        }
    }
    set scale [expr {$::busladder::inductance::mu0 / (2.0 * $::busladder::inductance::pi)}]
    set rows {}
    foreach first $bars {
        set row {}
        foreach second $bars {
            set image [lreplace $second 1 1 [expr {-[lindex $second 1]}]]
            lappend row [expr {$scale * ([::busladder::inductance::log_gmd_bars $first $image]
                - [::busladder::inductance::log_gmd_bars $first $second])}]
        }
        lappend rows $row
    }
    return $rows
}

# accepted when every check that ran moved every entry by less than the limit
# a check that did not run is given as an empty string, and the refinement must have run.
proc ::busladder::bus::within {mesh_change {width_change ""}} {
    variable change_limit
    if {$mesh_change eq ""} {
        fail "the refinement of the reference did not run"
    }
    set changes [list refinement $mesh_change width $width_change]
    foreach {what value} $changes {
        if {$value eq ""} continue
        if {![string is double -strict $value] || $value != $value || $value < 0.0 || $value == Inf} {
            fail "the $what change '$value' is not a percentage"
        }
    }
    foreach {what value} $changes {
        if {$value ne "" && !($value < $change_limit)} {
            return 0
        }
    }
    return 1
}

# reference of a bus, with its mesh checks
# the accepted mesh is solved at every frequency asked, its refinement and the doubled substrate width
# at the held-out set only. checks names the checks to run, refine and widen, of which widen applies
# over a substrate alone.
proc ::busladder::bus::reference {folder name section frequencies held {checks {refine widen}}} {
    variable refinement
    set started [clock milliseconds]
    set chosen [cell $section]
    set substrate [expr {[dict get $section return kind] eq "substrate"}]
    set all [lsort -real -unique [concat $frequencies $held]]
    set accepted [solve $folder $name $section [mesh $section [dict get $chosen cell]] $all]
    set result [dict create name $name signals [dict get $accepted signals] cell [dict get $chosen cell] \
        counts [dict get $accepted counts] pivot [dict get $accepted pivot] points [dict get $accepted points] \
        held $held mesh_change "" mesh_at {} width_change "" width_at {} refined_counts {} widened_counts {} \
        solve_seconds [list accepted [dict get $accepted seconds]]]
    if {"refine" in $checks} {
        set refined [solve $folder ${name}_refined $section [mesh $section [dict get $chosen cell] $refinement] $held]
        set moved [change [dict get $accepted points] [dict get $refined points] $held]
        dict set result mesh_change [dict get $moved change]
        dict set result mesh_at [dict get $moved at]
        dict set result refined_counts [dict get $refined counts]
        dict lappend result solve_seconds refined [dict get $refined seconds]
    }
    if {"widen" in $checks && $substrate} {
        set widened [solve $folder ${name}_widened $section [mesh $section [dict get $chosen cell] 1.0 2.0] $held]
        set moved [change [dict get $accepted points] [dict get $widened points] $held]
        dict set result width_change [dict get $moved change]
        dict set result width_at [dict get $moved at]
        dict set result widened_counts [dict get $widened counts]
        dict lappend result solve_seconds widened [dict get $widened seconds]
    }
    dict set result accepted [expr {"refine" in $checks ? [within [dict get $result mesh_change] [dict get $result width_change]] : ""}]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}
