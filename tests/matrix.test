package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::matrix
package require busladder::inductance
package require busladder::filament
package require busladder::tech

namespace eval ::matrix_test {
    variable meshes [file join [file dirname [file normalize [info script]]] cases meshes]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable factor {} ratio {} magic {} met5 {} bars {} area {}
    variable bar {} width {} thickness {} height {} mesh {} moved {}
    variable fresh {} value {} other {} rows {}
}

proc ::matrix_test::bars {name} {
    variable meshes
    set handle [open [file join $meshes $name]]
    set text [read $handle]
    close $handle
    set bars {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] != 4 || ![tcl::mathop::& {*}[lmap value $line {string is double -strict $value}]]} {
            error "$name line $number is not a bar: $line"
        }
        lappend bars $line
    }
    return $bars
}

# largest reach of the mesh, as inductance::matrix takes it
proc ::matrix_test::span {bars} {
    set span 0.0
    foreach bar $bars {
        lassign $bar x y width height
        set span [expr {max($span, abs($x) + $width / 2.0, $y + $height / 2.0)}]
    }
    return $span
}

# exact bar self terms on the diagonal and thin-filament mutuals at centre distance off it
proc ::matrix_test::thin_filament_matrix {bars} {
    set span [span $bars]
    set count [llength $bars]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            if {$j < $i} {
                lappend row [lindex $rows $j $i]
            } elseif {$j == $i} {
                lappend row [::busladder::inductance::loop bar [lindex $bars $i] [lindex $bars $i] $span]
            } else {
                lappend row [::busladder::inductance::loop filament [lindex $bars $i] [lindex $bars $j] $span]
            }
        }
        lappend rows $row
    }
    return $rows
}

proc ::matrix_test::rounded {rows} {
    lmap row $rows {lmap value $row {format %.12g $value}}
}

namespace eval ::matrix_test {

    # small matrices by hand

    # L = {{2 0} {1 sqrt 2}}, pivots 4 and 3 - 1 = 2 against the largest diagonal entry 4
    test matrix-1.1 {a 2 x 2 factor and its pivot ratio} -body {
        lassign [::busladder::matrix::cholesky {{4 2} {2 3}}] factor ratio
        list [rounded $factor] $ratio
    } -result {{{2 0} {1 1.41421356237}} 0.5}

    test matrix-1.2 {the smallest pivot ratio when the small pivot comes first} -body {
        lindex [::busladder::matrix::cholesky {{1 0} {0 4}}] 1
    } -result 0.25

    test matrix-1.3 {the smallest pivot ratio when the small pivot comes last} -body {
        lindex [::busladder::matrix::cholesky {{4 0} {0 1}}] 1
    } -result 0.25

    # pivot 1.000001 - 1 over the largest diagonal entry 1.000001
    test matrix-1.4 {a matrix just inside positive definite passes} -body {
        format %.6g [lindex [::busladder::matrix::cholesky {{1 1} {1 1.000001}}] 1]
    } -result 9.99999e-07

    test matrix-1.5 {a singular matrix fails at its second pivot} -body {
        ::busladder::matrix::cholesky {{1 1} {1 1}} "test pair"
    } -returnCodes error -match glob -result {matrix: test pair is not positive definite: pivot 1 is 0*}

    test matrix-1.6 {an indefinite matrix fails naming the pivot} -body {
        ::busladder::matrix::cholesky {{1 2} {2 1}} "test pair"
    } -returnCodes error -match glob -result {matrix: test pair is not positive definite: pivot 1 is -3*}

    test matrix-1.7 {a matrix that is not symmetric fails} -body {
        ::busladder::matrix::cholesky {{2 1} {0 2}} "test pair"
    } -returnCodes error -result {matrix: test pair is not symmetric at (1, 0): 0 against 1}

    test matrix-1.8 {a short row fails} -body {
        ::busladder::matrix::cholesky {{1 2} {2}} "test pair"
    } -returnCodes error -result {matrix: test pair is not square (row 1 has 1 entries, not 2)}

    test matrix-1.9 {a matrix with more columns than rows fails} -body {
        ::busladder::matrix::cholesky {{1 0 0} {0 1 0}} "test pair"
    } -returnCodes error -result {matrix: test pair is not square (row 0 has 3 entries, not 2)}

    test matrix-1.10 {an empty matrix fails} -body {
        ::busladder::matrix::cholesky {} "test pair"
    } -returnCodes error -result {matrix: test pair is empty}

    test matrix-1.11 {a diagonal entry that is not a number fails} -body {
        ::busladder::matrix::cholesky {{1 0} {0 x}} "test pair"
    } -returnCodes error -result {matrix: test pair has a non-numeric entry at (1, 1)}

    test matrix-1.12 {an off-diagonal entry that is not a number fails naming it} -body {
        ::busladder::matrix::cholesky {{1 x} {x 1}} "test pair"
    } -returnCodes error -match glob -result {matrix: test pair has a non-numeric entry at (*}

    test matrix-1.13 {errors carry the stage code} -body {
        catch {::busladder::matrix::cholesky {}} message options
        dict get $options -errorcode
    } -result {BUSLADDER MATRIX}

    # met5 10 um meshes

    test matrix-2.1 {the uniform case is the whole met5 cross-section in 256 equal cells} -body {
        set magic [file join [::busladder::tech::kit_root sky130A] libs.tech magic sky130A.tech]
        set met5 [dict get [::busladder::tech::magic_metals $magic] met5]
        set bars [bars met5_w10_uniform_32x8.txt]
        set area 0.0
        foreach bar $bars {
            set area [expr {$area + [lindex $bar 2] * [lindex $bar 3]}]
        }
        list [llength $bars] [format %.9g [expr {$area / (10e-6 * [dict get $met5 thickness])}]] \
            [format %.9g [expr {[lindex $bars 0 1] - [lindex $bars 0 3] / 2.0 - [dict get $met5 height]}]]
    } -result {256 1 0}

    test matrix-2.2 {the graded case is still the folded reference mesh} -body {
        set magic [file join [::busladder::tech::kit_root sky130A] libs.tech magic sky130A.tech]
        set met5 [dict get [::busladder::tech::magic_metals $magic] met5]
        lassign [list 10e-6 [dict get $met5 thickness] [dict get $met5 height]] width thickness height
        set mesh [::busladder::filament::mesh $width $thickness $height \
            [::busladder::filament::choose $width $thickness $height]]
        set bars [bars met5_w10_graded.txt]
        set moved 0
        foreach bar $bars fresh $mesh {
            foreach value $bar other $fresh {
                if {$value eq "" || $other eq "" || abs($value - $other) > 1e-12 * abs($other)} {
                    incr moved
                }
            }
        }
        list [expr {[llength $bars] - [llength $mesh]}] $moved
    } -result {0 0}

    test matrix-2.3 {thin-filament mutuals on the uniform mesh fail the check} -body {
        ::busladder::matrix::cholesky [thin_filament_matrix [bars met5_w10_uniform_32x8.txt]] "uniform met5 10 um"
    } -returnCodes error -match glob -result {matrix: uniform met5 10 um is not positive definite: pivot *}

    test matrix-2.4 {exact near mutuals on the uniform mesh pass the check} -body {
        set rows [::busladder::inductance::matrix bar [bars met5_w10_uniform_32x8.txt]]
        expr {[lindex [::busladder::matrix::cholesky $rows "uniform met5 10 um"] 1] > 0.0}
    } -result 1

    test matrix-2.5 {the folded graded mesh passes the check} -body {
        set rows [::busladder::filament::folded_inductance [bars met5_w10_graded.txt]]
        expr {[lindex [::busladder::matrix::cholesky $rows "graded met5 10 um"] 1] > 0.0}
    } -result 1

    # solution from the factor

    # A = {{4 2 0} {2 5 1} {0 1 3}} and b = A {1 -2 3} = {0 -5 7}
    test matrix-3.1 {a 3 by 3 system is solved from its Cholesky factor} -body {
        set factor [lindex [::busladder::matrix::cholesky {{4 2 0} {2 5 1} {0 1 3}}] 0]
        lmap value [::busladder::matrix::solve $factor {0 -5 7}] {format %.12f $value}
    } -result {1.000000000000 -2.000000000000 3.000000000000}

    test matrix-3.2 {a vector of another size fails} -body {
        set factor [lindex [::busladder::matrix::cholesky {{4 2} {2 5}}] 0]
        ::busladder::matrix::solve $factor {1 2 3}
    } -returnCodes error -result {matrix: solve needs a factor and a vector of one size, not 2 and 3}

    test matrix-3.3 {a vector entry that is not a number fails} -body {
        set factor [lindex [::busladder::matrix::cholesky {{4 2} {2 5}}] 0]
        ::busladder::matrix::solve $factor {1 x}
    } -returnCodes error -result {matrix: solve: 'x' is not a number}

    test matrix-3.4 {an empty factor fails} -body {
        ::busladder::matrix::solve {} {}
    } -returnCodes error -result {matrix: solve needs a factor and a vector of one size, not 0 and 0}

    # pivot ratio without failing

    test matrix-4.1 {a positive definite matrix gives the same pivot ratio as its factorisation} -body {
        set rows {{4 2} {2 5}}
        list [::busladder::matrix::pivot_ratio $rows] [lindex [::busladder::matrix::cholesky $rows] 1]
    } -result {0.8 0.8}

    # second pivots 4 - 4.1^2 / 4 = -0.2025 and 4 - 3.9^2 / 4 = 0.1975, over the largest diagonal entry 4
    test matrix-4.2 {a matrix just past positive definite gives its first pivot that is not positive} -body {
        list [format %.6g [::busladder::matrix::pivot_ratio {{4 4.1} {4.1 4}}]] \
            [format %.6g [::busladder::matrix::pivot_ratio {{4 3.9} {3.9 4}}]]
    } -result {-0.050625 0.049375}

    test matrix-4.3 {a garbled matrix still fails} -body {
        ::busladder::matrix::pivot_ratio {{4 x} {x 4}} sample
    } -returnCodes error -result {matrix: sample has a non-numeric entry at (0, 1)}
}

namespace delete ::matrix_test
cleanupTests
