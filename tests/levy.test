package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::matrix
package require busladder::knet
package require busladder::levy
package require busladder::study

namespace eval ::levy_test {
    variable pi [expr {acos(-1.0)}]

    # 1 MHz to 100 GHz at ten points a decade
    variable frequencies {}
    for {set k 0} {$k <= 50} {incr k} {
        lappend frequencies [expr {1e6 * 10.0 ** ($k / 10.0)}]
    }

    # known function: poles near 12, 1.4 and 0.2 GHz, residues in henry
    variable known_r0 1000.0
    variable known_l0 4e-7
    variable known_poles [lmap f {12e9 1.4e9 0.2e9} {expr {-2.0 * $pi * $f}}]
    variable known_residues {2e-8 5e-8 1e-7}

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable rows {} vector {} result {} value {} message {} fit {} expansion {} model {} saved {}
    variable count {} omega {} expected {} text {} denominator {} entry {}
    variable point {} lines {} row {} root {} other {} loop {}
}

proc ::levy_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

proc ::levy_test::all_relative {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values against [llength $expected]"
    }
    lmap value $values other $expected {relative $value $other $tolerance}
}

# z(s) = R0 + s L0 - s^2 sum r_i / (s - p_i) at s = j omega, as {frequency R L}
# at s = j omega each term is omega^2 r (-p - j omega) / (p^2 + omega^2).
proc ::levy_test::known_response {r0 l0 poles residues} {
    variable frequencies
    variable pi
    set points {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        set real $r0
        set imaginary [expr {$omega * $l0}]
        foreach p $poles r $residues {
            set size [expr {$p * $p + $omega * $omega}]
            set real [expr {$real - $omega * $omega * $r * $p / $size}]
            set imaginary [expr {$imaginary - $omega ** 3 * $r / $size}]
        }
        lappend points [list $frequency $real [expr {$imaginary / $omega}]]
    }
    return $points
}

proc ::levy_test::known_fit {poles} {
    variable known_r0
    variable known_l0
    variable known_poles
    variable known_residues
    ::busladder::levy::fit [list [known_response $known_r0 $known_l0 $known_poles $known_residues]] $poles
}

proc ::levy_test::loop {r l mutuals} {
    dict create r $r l $l mutuals $mutuals
}

# two conductors with M_12 = 100 nH/m and the given loops
proc ::levy_test::conductor_pair {loops} {
    dict create resistances {1000.0 1500.0} coupling {{5e-7 1e-7} {1e-7 6e-7}} loops $loops
}

# z11, z22 and z12 of a model fitted on two poles and expanded into loops of 200 nH/m
proc ::levy_test::refit_pair {model} {
    variable frequencies
    set responses [lmap pair {{0 0} {1 1} {0 1}} {::busladder::levy::evaluate $model {*}$pair $frequencies}]
    set expansion [::busladder::levy::expand [::busladder::levy::fit $responses 2]]
    ::busladder::levy::loops $expansion 2 2e-7
}

proc ::levy_test::one_conductor {l0 loops} {
    dict create resistances {1000.0} coupling [list [list $l0]] loops $loops
}

proc ::levy_test::mutuals {model} {
    lmap loop [dict get $model loops] {lmap m [dict get $loop mutuals] {format %.6g $m}}
}

namespace eval ::levy_test {

    # least squares

    # A {1 -2 3} is {0 -2 10 4}
    test levy-1.1 {an exactly solvable overdetermined system gives x back} -body {
        set rows {{2 1 0} {1 3 1} {0 1 4} {1 0 1}}
        all_relative [::busladder::matrix::least_squares $rows {0 -2 10 4}] {1 -2 3} 1e-12
    } -result {ok ok ok}

    # line a + b t through (0, 1), (1, 2), (2, 4): normal equations 3a + 3b = 7, 3a + 5b = 10
    test levy-1.2 {a straight-line fit matches the normal equations by hand} -body {
        set rows {{1 0} {1 1} {1 2}}
        all_relative [::busladder::matrix::least_squares $rows {1 2 4}] [list [expr {5.0 / 6.0}] 1.5] 1e-12
    } -result {ok ok}

    test levy-1.3 {columns sixteen decades apart still solve} -body {
        set rows {{1 2e8 3e-8} {3 4e8 1e-8} {5 7e8 2e-8} {2 1e8 5e-8}}
        set vector [lmap row $rows {expr {[lindex $row 0] + 2e-8 * [lindex $row 1] + 3e8 * [lindex $row 2]}}]
        all_relative [::busladder::matrix::least_squares $rows $vector] {1 2e-8 3e8} 1e-12
    } -result {ok ok ok}

    test levy-1.4 {a column twice another fails} -body {
        ::busladder::matrix::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
    } -returnCodes error -result {matrix: least squares: column 1 is a combination of the others}

    test levy-1.5 {a column the sum of two others fails on its pivot} -body {
        ::busladder::matrix::least_squares {{1 1 2} {2 0 2} {3 1 4} {1 5 6}} {1 2 3 4}
    } -returnCodes error -match glob -result {matrix: least squares: the columns are dependent (pivot 2 is *}

    test levy-1.6 {a zero column fails} -body {
        ::busladder::matrix::least_squares {{1 0} {2 0} {3 0}} {1 2 3}
    } -returnCodes error -result {matrix: least squares: column 1 is zero}

    test levy-1.7 {fewer rows than columns fails} -body {
        ::busladder::matrix::least_squares {{1 0 1} {2 0 1}} {1 2}
    } -returnCodes error -result {matrix: least squares needs at least as many rows as columns, not 2 rows of 3}

    test levy-1.8 {a right-hand side of the wrong length fails} -body {
        ::busladder::matrix::least_squares {{1 0} {2 0} {3 1}} {1 2}
    } -returnCodes error -result {matrix: least squares: 2 right-hand values for 3 rows}

    test levy-1.9 {a short row fails} -body {
        ::busladder::matrix::least_squares {{1 0} {2} {3 1}} {1 2 3}
    } -returnCodes error -result {matrix: least squares: a row has 1 entries, not 2}

    test levy-1.10 {a word, NaN or infinity in the matrix or the right-hand side fails} -body {
        set result {}
        foreach entry {x NaN Inf -Inf} {
            catch {::busladder::matrix::least_squares [list {1 0} [list 2 $entry] {3 1}] {1 2 3}} message
            lappend result $message
            catch {::busladder::matrix::least_squares {{1 0} {2 1} {3 1}} [list 1 $entry 3]} message
            lappend result $message
        }
        lsort -unique $result
    } -result {{matrix: least squares: '-Inf' is not a finite number} {matrix: least squares: 'Inf' is not a finite number} {matrix: least squares: 'NaN' is not a finite number} {matrix: least squares: 'x' is not a finite number}}

    # polynomial roots

    # (s + 40)(s + 3)(s - 0.5), lowest power first
    test levy-2.1 {a cubic gives its three real roots by rising real part} -body {
        set result {}
        foreach root [::busladder::levy::roots {-60 98.5 42.5 1}] expected {-40 -3 0.5} {
            lappend result [relative [lindex $root 0] $expected 1e-12] [expr {abs([lindex $root 1]) < 1e-12}]
        }
        set result
    } -result {ok 1 ok 1 ok 1}

    # 2 (s^2 + 2 s + 5)
    test levy-2.2 {a quadratic gives a complex pair} -body {
        set result {}
        foreach root [lsort -real -index 1 [::busladder::levy::roots {10 4 2}]] expected {-2 2} {
            lappend result [relative [lindex $root 0] -1.0 1e-12] [relative [lindex $root 1] $expected 1e-12]
        }
        set result
    } -result {ok ok ok ok}

    test levy-2.3 {a constant has no roots} -body {
        ::busladder::levy::roots {5}
    } -returnCodes error -result {levy: no roots of a polynomial of degree 0 with leading coefficient 5}

    test levy-2.4 {a zero leading coefficient fails} -body {
        ::busladder::levy::roots {1 2 0}
    } -returnCodes error -result {levy: no roots of a polynomial of degree 2 with leading coefficient 0}

    test levy-2.5 {a cubic fails with one step allowed} -setup {
        set saved $::busladder::levy::most_root_steps
        set ::busladder::levy::most_root_steps 1
    } -body {
        ::busladder::levy::roots {-60 98.5 42.5 1}
    } -cleanup {
        set ::busladder::levy::most_root_steps $saved
    } -returnCodes error -result {levy: the roots did not settle in 1 steps}

    # rational fit of the known function

    test levy-3.1 {three poles give the known poles back} -body {
        set expansion [::busladder::levy::expand [known_fit 3]]
        all_relative [dict get $expansion poles] $known_poles 1e-9
    } -result {ok ok ok}

    test levy-3.2 {three poles give R0 and L0 back} -body {
        set expansion [lindex [dict get [::busladder::levy::expand [known_fit 3]] responses] 0]
        list [relative [dict get $expansion r0] $known_r0 1e-9] [relative [dict get $expansion l0] $known_l0 1e-9]
    } -result {ok ok}

    test levy-3.3 {three poles give the residues back} -body {
        set expansion [lindex [dict get [::busladder::levy::expand [known_fit 3]] responses] 0]
        all_relative [dict get $expansion residues] $known_residues 1e-9
    } -result {ok ok ok}

    test levy-3.4 {the fitted response repeats the samples} -body {
        set fit [known_fit 3]
        set expected [known_response $known_r0 $known_l0 $known_poles $known_residues]
        set result {}
        foreach point [::busladder::levy::response $fit 0 $frequencies] other $expected {
            lappend result [relative [lindex $point 1] [lindex $other 1] 1e-9] [relative [lindex $point 2] [lindex $other 2] 1e-9]
        }
        lsort -unique $result
    } -result ok

    # the surplus pole cancels a zero, so the system is singular, and the failure must still be the fit's own
    test levy-3.5 {one pole more than the function has fails as a fit error} -body {
        known_fit 4
    } -returnCodes error -match glob -result {levy: *}

    test levy-3.6 {a point that is not a frequency, R and L fails} -body {
        ::busladder::levy::fit {{{1e8 1.0 1e-7} {1e9 1.0} {1e10 2.0 1e-7} {1e11 3.0 1e-7}}} 1
    } -returnCodes error -result {levy: a point is not {frequency R L}: 1e9 1.0}

    test levy-3.7 {a word, NaN or infinity in a point fails} -body {
        lmap point {{1e9 abc 1e-7} {1e9 NaN 1e-7} {1e9 1.0 Inf}} {
            catch {::busladder::levy::fit [list [list {1e8 1.0 1e-7} $point {1e10 2.0 1e-7} {1e11 3.0 1e-7}]] 1} message
            set message
        }
    } -result {{levy: a point holds 'abc', not a finite number} {levy: a point holds 'NaN', not a finite number} {levy: a point holds 'Inf', not a finite number}}

    test levy-3.8 {a zero or negative frequency fails} -body {
        lmap point {{0 1.0 1e-7} {-1e6 1.0 1e-7}} {
            catch {::busladder::levy::fit [list [list {1e8 1.0 1e-7} $point {1e10 2.0 1e-7} {1e11 3.0 1e-7}]] 1} message
            set message
        }
    } -result {{levy: frequency 0 is not positive} {levy: frequency -1e6 is not positive}}

    test levy-3.9 {a zero pole count fails} -body {
        known_fit 0
    } -returnCodes error -result {levy: the number of poles must be a positive integer, not '0'}

    test levy-3.10 {a fractional pole count fails} -body {
        known_fit 2.5
    } -returnCodes error -result {levy: the number of poles must be a positive integer, not '2.5'}

    # three poles take 2 x 3 + 2 unknowns, and three points give six equations
    test levy-3.11 {too few points for the unknowns fails} -body {
        ::busladder::levy::fit {{{1e8 1.0 1e-7} {1e9 1.0 1e-7} {1e10 2.0 1e-7}}} 3
    } -returnCodes error -result {levy: 6 equations for 8 unknowns}

    test levy-3.12 {no response fails} -body {
        ::busladder::levy::fit {} 1
    } -returnCodes error -result {levy: no response to fit}

    # Sanathanan-Koerner iteration limit

    test levy-4.1 {the known function settles on the second iteration} -body {
        dict get [known_fit 3] iterations
    } -result 2

    test levy-4.2 {one iteration short of that fails} -setup {
        set saved $::busladder::levy::most_iterations
        set count [dict get [known_fit 3] iterations]
        set ::busladder::levy::most_iterations [expr {$count - 1}]
    } -body {
        known_fit 3
    } -cleanup {
        set ::busladder::levy::most_iterations $saved
    } -returnCodes error -match glob -result {levy: the poles did not settle to * in 1 iterations}

    test levy-4.3 {exactly that many iterations pass} -setup {
        set saved $::busladder::levy::most_iterations
        set count [dict get [known_fit 3] iterations]
        set ::busladder::levy::most_iterations $count
    } -body {
        expr {[dict get [known_fit 3] iterations] == $count}
    } -cleanup {
        set ::busladder::levy::most_iterations $saved
    } -result 1

    # partial fractions

    # z = (1 + 3 s + s^2) / (1 + s) = s + 2 - 1 / (s + 1), so R0 = 1, L0 = 2 / omega and r = 1 / omega
    test levy-5.1 {a one-pole fit by hand expands into SI units} -body {
        set denominator {1.0 1.0}
        set expansion [::busladder::levy::expand [dict create poles [::busladder::levy::roots $denominator] \
            numerators {{1.0 3.0 1.0}} denominator $denominator normal 1e9]]
        set omega [expr {2.0 * $pi * 1e9}]
        set value [lindex [dict get $expansion responses] 0]
        list [relative [lindex [dict get $expansion poles] 0] [expr {-$omega}] 1e-12] \
            [relative [dict get $value r0] 1.0 1e-12] [relative [dict get $value l0] [expr {2.0 / $omega}] 1e-12] \
            [relative [lindex [dict get $value residues] 0] [expr {1.0 / $omega}] 1e-12]
    } -result {ok ok ok ok}

    test levy-5.2 {a complex pole pair fails} -body {
        set denominator {1.0 0.0 1.0}
        ::busladder::levy::expand [dict create poles [::busladder::levy::roots $denominator] \
            numerators {{1.0 1.0 1.0 1.0}} denominator $denominator normal 1e9]
    } -returnCodes error -match glob -result {levy: pole 0?1j of the normalised fit is complex, and no loop has it}

    test levy-5.3 {a right-half-plane pole fails} -body {
        set denominator {1.0 -1.0}
        ::busladder::levy::expand [dict create poles [::busladder::levy::roots $denominator] \
            numerators {{1.0 1.0 1.0}} denominator $denominator normal 1e9]
    } -returnCodes error -result {levy: pole 1 of the normalised fit is not in the left half plane}

    # a pole is taken as real while its imaginary part is within 1e-9 of its size
    test levy-5.4 {a pole just inside the real tolerance expands and one just past it fails} -body {
        lmap imaginary {0.9e-9 1.1e-9} {
            list [catch {::busladder::levy::expand [dict create poles [list [list -1.0 $imaginary]] \
                numerators {{1.0 3.0 1.0}} denominator {1.0 1.0} normal 1e9]} result] \
                [string match {*is complex*} $result]
        }
    } -result {{0 0} {1 1}}

    # loops of two conductors

    # loop 1 has the higher resistance, and both loops take L_s = 200 nH/m
    test levy-6.1 {a negative M_2s,1 is recovered with its sign} -body {
        mutuals [refit_pair [conductor_pair [list [loop 8000.0 2e-7 {1.5e-7 -1.2e-7}] [loop 600.0 2e-7 {1e-7 8e-8}]]]]
    } -result {{1.5e-07 -1.2e-07} {1e-07 8e-08}}

    test levy-6.2 {a positive M_2s,1 is recovered with its sign, loops given low R first} -body {
        mutuals [refit_pair [conductor_pair [list [loop 600.0 2e-7 {1e-7 -8e-8}] [loop 8000.0 2e-7 {1.5e-7 1.2e-7}]]]]
    } -result {{1.5e-07 1.2e-07} {1e-07 -8e-08}}

    test levy-6.3 {the conductors and loop resistances are recovered} -body {
        set model [refit_pair [conductor_pair [list [loop 8000.0 2e-7 {1.5e-7 -1.2e-7}] [loop 600.0 2e-7 {1e-7 8e-8}]]]]
        list [all_relative [dict get $model resistances] {1000.0 1500.0} 1e-9] \
            [all_relative [concat {*}[dict get $model coupling]] {5e-7 1e-7 1e-7 6e-7} 1e-9] \
            [all_relative [lmap loop [dict get $model loops] {dict get $loop r}] {8000.0 600.0} 1e-9]
    } -result {{ok ok} {ok ok ok ok} {ok ok}}

    test levy-6.4 {a negative self residue fails} -body {
        ::busladder::levy::loops {poles {-1e9} responses {{r0 1.0 l0 1e-9 residues {-1e-10}}}} 1 1e-7
    } -returnCodes error -result {levy: loop 1 takes a residue of -1e-10 H from conductor 1, so its mutual is not real}

    test levy-6.5 {a response count that does not fit the conductors fails} -body {
        ::busladder::levy::loops {poles {-1e9} responses {{r0 1.0 l0 1e-9 residues {1e-10}}}} 2 1e-7
    } -returnCodes error -result {levy: 1 responses for 2 conductors, not 3}

    test levy-6.6 {a zero or negative loop inductance fails} -body {
        lmap value {0 -1e-7} {
            catch {::busladder::levy::loops {poles {-1e9} responses {{r0 1.0 l0 1e-9 residues {1e-10}}}} 1 $value} message
            set message
        }
    } -result {{levy: the chosen loop inductance '0' is not a positive number} {levy: the chosen loop inductance '-1e-7' is not a positive number}}

    # passivity

    # sum M_i^2 / L_s,i is 1e-14 / 2e-7 + 4e-14 / 4e-7 = 1.5e-7
    test levy-7.1 {L0 just above the sum of M^2 / L_s passes} -body {
        set model [one_conductor [expr {1.5e-7 * (1.0 + 1e-6)}] [list [loop 8000.0 2e-7 {1e-7}] [loop 600.0 4e-7 {2e-7}]]]
        expr {[::busladder::levy::passive $model] > 0.0}
    } -result 1

    test levy-7.2 {L0 just below the sum of M^2 / L_s fails} -body {
        set model [one_conductor [expr {1.5e-7 * (1.0 - 1e-6)}] [list [loop 8000.0 2e-7 {1e-7}] [loop 600.0 4e-7 {2e-7}]]]
        ::busladder::levy::passive $model
    } -returnCodes error -match glob -result {matrix: inductance matrix of the loop model is not positive definite: pivot 2 is -*}

    test levy-7.3 {a negative conductor resistance fails} -body {
        ::busladder::levy::passive [dict create resistances {-1.0} coupling {{5e-7}} loops [list [loop 600.0 4e-7 {2e-7}]]] "test model"
    } -returnCodes error -result {levy: test model: a conductor resistance is '-1.0'}

    test levy-7.4 {a loop with zero or negative R fails} -body {
        lmap value {0.0 -600.0} {
            catch {::busladder::levy::passive [one_conductor 5e-7 [list [loop $value 4e-7 {2e-7}]]]} message
            set message
        }
    } -result {{levy: loop model: a loop has R '0.0' and L '4e-7'} {levy: loop model: a loop has R '-600.0' and L '4e-7'}}

    # (Ls - M^2 / L0) / L0 = (4e-7 - 0.8e-7) / 5e-7
    test levy-7.5 {the pivot ratio of one conductor and one loop, by hand} -body {
        relative [::busladder::levy::passive [one_conductor 5e-7 [list [loop 600.0 4e-7 {2e-7}]]]] 0.64 1e-12
    } -result ok

    # subcircuit

    test levy-8.1 {one conductor and two loops write six elements and two K lines} -body {
        set text [::busladder::levy::subckt wire [one_conductor 5e-7 [list [loop 8000.0 2e-7 {1e-7}] [loop 600.0 4e-7 {2e-7}]]] {in out gnd}]
        lmap line [split [string trim $text] \n] {lrange $line 0 2}
    } -result {{.subckt wire in} {Rc1 in n1} {Rs1 gnd q1} {Rs2 gnd q2} {Lc1 n1 out} {Ls1 q1 gnd} {Ls2 q2 gnd} {Kc1_s1 Lc1 Ls1} {Kc1_s2 Lc1 Ls2} {.ends wire}}

    test levy-8.2 {each K is M / sqrt(L0 Ls)} -body {
        set text [::busladder::levy::subckt wire [one_conductor 5e-7 [list [loop 8000.0 2e-7 {1e-7}] [loop 600.0 4e-7 {2e-7}]]] {in out gnd}]
        set lines [lsearch -all -inline [split $text \n] K*]
        list [relative [lindex $lines 0 end] [expr {1e-7 / sqrt(5e-7 * 2e-7)}] 1e-12] \
            [relative [lindex $lines 1 end] [expr {2e-7 / sqrt(5e-7 * 4e-7)}] 1e-12]
    } -result {ok ok}

    test levy-8.3 {a port list of the wrong length fails} -body {
        ::busladder::levy::subckt wire [one_conductor 5e-7 [list [loop 600.0 4e-7 {2e-7}]]] {in out}
    } -returnCodes error -result {levy: wire: 2 ports for 1 conductors}

    # evaluation by hand

    # z = R0 + j w L0 + w^2 M^2 / (Rs + j w Ls), so R = R0 + w^2 M^2 Rs / (Rs^2 + w^2 Ls^2)
    # and L = L0 - w^2 M^2 Ls / (Rs^2 + w^2 Ls^2)
    test levy-9.1 {self R and L of one conductor and one loop at 2 GHz, by hand} -body {
        set omega [expr {2.0 * $pi * 2e9}]
        set value [expr {$omega ** 2 * 1e-14 / (5000.0 ** 2 + ($omega * 2e-7) ** 2)}]
        set point [lindex [::busladder::levy::evaluate [one_conductor 5e-7 [list [loop 5000.0 2e-7 {1e-7}]]] 0 0 {2e9}] 0]
        list [relative [lindex $point 1] [expr {1000.0 + $value * 5000.0}] 1e-12] \
            [relative [lindex $point 2] [expr {5e-7 - $value * 2e-7}] 1e-12]
    } -result {ok ok}

    # z12 = j w M12 + w^2 M1 M2 / (Rs + j w Ls), so R = w^2 M1 M2 Rs / (Rs^2 + w^2 Ls^2)
    # and L = M12 - w^2 M1 M2 Ls / (Rs^2 + w^2 Ls^2)
    test levy-9.2 {mutual R and L of two conductors and one loop at 2 GHz, by hand} -body {
        set omega [expr {2.0 * $pi * 2e9}]
        set value [expr {$omega ** 2 * 1.5e-7 * -1.2e-7 / (8000.0 ** 2 + ($omega * 2e-7) ** 2)}]
        set point [lindex [::busladder::levy::evaluate [conductor_pair [list [loop 8000.0 2e-7 {1.5e-7 -1.2e-7}]]] 0 1 {2e9}] 0]
        list [relative [lindex $point 1] [expr {$value * 8000.0}] 1e-12] \
            [relative [lindex $point 2] [expr {1e-7 - $value * 2e-7}] 1e-12]
    } -result {ok ok}

    # section length

    test levy-10.1 {the subcircuit line takes the length parameter} -body {
        lindex [split [::busladder::knet::per_length ".subckt wire in out gnd\nRc1 in n1 1.0\n.ends wire\n"] \n] 0
    } -result {.subckt wire in out gnd length=1e-4}

    test levy-10.2 {R and L values scale with the length and K lines do not} -body {
        set lines {
            {* one conductor}
            {.subckt wire in out gnd}
            {Rc1 in n1 1.0e+03}
            {Rs1 gnd q1 8.0e+03}
            {Lc1 n1 out 5.0e-07}
            {Ls1 q1 gnd 2.0e-07}
            {Kc1_s1 Lc1 Ls1 3.1e-01}
            {.ends wire}
        }
        split [::busladder::knet::per_length [join $lines \n]\n] \n
    } -result {{* one conductor} {.subckt wire in out gnd length=1e-4} {Rc1 in n1 {length*1.0e+03}} {Rs1 gnd q1 {length*8.0e+03}} {Lc1 n1 out {length*5.0e-07}} {Ls1 q1 gnd {length*2.0e-07}} {Kc1_s1 Lc1 Ls1 3.1e-01} {.ends wire} {}}

    # smallest value

    test levy-11.1 {the smallest of two values in either order} -body {
        list [::busladder::study::least {2.5 1e-3} pivot] [::busladder::study::least {1e-3 2.5} pivot]
    } -result {1e-3 1e-3}

    test levy-11.2 {the smallest of negative values} -body {
        ::busladder::study::least {-1 -3 2} pivot
    } -result -3

    test levy-11.3 {an empty list fails} -body {
        ::busladder::study::least {} pivot
    } -returnCodes error -result {study: no value of pivot to compare}

    test levy-11.4 {a word among the values fails} -body {
        ::busladder::study::least {1.0 abc} pivot
    } -returnCodes error -result {study: pivot 'abc' is not a number}
}

namespace eval ::levy_test {

    # garbled inputs

    test levy-12.1 {a word for a conductor resistance fails the passivity check} -body {
        ::busladder::levy::passive [dict create resistances {abc} coupling {{5e-7}} loops {}] "test model"
    } -returnCodes error -result {levy: test model: a conductor resistance is 'abc'}

    test levy-12.2 {a word for the loop inductance fails} -body {
        ::busladder::levy::loops {poles {-1e9} responses {{r0 1.0 l0 1e-9 residues {1e-10}}}} 1 abc
    } -returnCodes error -result {levy: the chosen loop inductance 'abc' is not a positive number}

    test levy-12.3 {a word among the polynomial coefficients fails} -body {
        ::busladder::levy::roots {a 1}
    } -returnCodes error -result {levy: the polynomial holds 'a', not a finite number}

    test levy-12.4 {NaN among the values fails in either order} -body {
        lmap values {{NaN 1.0} {1.0 NaN}} {
            list [catch {::busladder::study::least $values pivot}] [catch {::busladder::study::greatest $values error}]
        }
    } -result {{1 1} {1 1}}

    # three conductors

    test levy-13.1 {three conductors get every mutual, each loop sign and no mismatch} -body {
        set model [dict create resistances {1000.0 1500.0 1200.0} \
            coupling {{5e-7 1e-7 5e-8} {1e-7 6e-7 2e-7} {5e-8 2e-7 5.5e-7}} \
            loops [list [loop 8000.0 2e-7 {1.5e-7 -1.2e-7 9e-8}] [loop 600.0 2e-7 {1e-7 8e-8 -7e-8}]]]
        set pairs {{0 0} {1 1} {2 2} {0 1} {0 2} {1 2}}
        set responses [lmap pair $pairs {::busladder::levy::evaluate $model {*}$pair $frequencies}]
        set result [::busladder::levy::loops [::busladder::levy::expand [::busladder::levy::fit $responses 2]] 3 2e-7]
        list [all_relative [concat {*}[dict get $result coupling]] [concat {*}[dict get $model coupling]] 1e-8] \
            [mutuals $result] [expr {[dict get $result mismatch] < 1e-8}]
    } -result {{ok ok ok ok ok ok ok ok ok} {{1.5e-07 -1.2e-07 9e-08} {1e-07 8e-08 -7e-08}} 1}

    test levy-13.2 {a mutual residue that disagrees with the selfs shows as mismatch} -body {
        set expansion {poles {-1e9} responses {
            {r0 1.0 l0 5e-7 residues {1e-7}} {r0 2.0 l0 6e-7 residues {1e-7}} {r0 0.0 l0 1e-7 residues {5e-8}}}}
        format %.6g [dict get [::busladder::levy::loops $expansion 2 2e-7] mismatch]
    } -result 0.5
}

namespace delete ::levy_test
cleanupTests
