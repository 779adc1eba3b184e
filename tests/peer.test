package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::peer
package require busladder::filament

namespace eval ::peer_test {
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable frequency {} value {} bars {} ring {} external {} folder {} text {} response {} points {}
}

proc ::peer_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# frequency at which the skin depth is the given depth
proc ::peer_test::frequency_at {sigma depth} {
    variable pi
    variable mu0
    return [expr {1.0 / ($pi * $mu0 * $sigma * $depth * $depth)}]
}

namespace eval ::peer_test {

    # resistance of the exponential model, a wire 4 um wide and 1 um thick at 2.5e7 S/m, DC 10000 ohm/m

    test peer-1.1 {R where the skin depth is half the thickness is the DC resistance, by hand} -body {
        relative [::busladder::peer::resistance 2.5e7 4e-6 1e-6 [frequency_at 2.5e7 0.5e-6]] 10000.0 1e-12
    } -result ok

    # core (4 - 0.999) um by (1 - 0.999) um = 3.001e-15 m2, area 3.996999e-12 m2
    test peer-1.2 {R just past that point has a core, by hand} -body {
        relative [::busladder::peer::resistance 2.5e7 4e-6 1e-6 [frequency_at 2.5e7 0.4995e-6]] 10007.5081 1e-8
    } -result ok

    # core 3.5 um by 0.5 um, area 4 - 1.75 = 2.25 um2
    test peer-1.3 {R where the skin depth is a quarter of the thickness, by hand} -body {
        relative [::busladder::peer::resistance 2.5e7 4e-6 1e-6 [frequency_at 2.5e7 0.25e-6]] 17777.7778 1e-8
    } -result ok

    # L = 5e-7 + (17777.78 - 10000) / (2 pi 1.621139e11) = 5e-7 + 7.63582e-9
    test peer-1.4 {L is the external inductance plus the excess resistance over omega, by hand} -body {
        set frequency [frequency_at 2.5e7 0.25e-6]
        set points [::busladder::peer::response 2.5e7 4e-6 1e-6 5e-7 [list 1e6 $frequency]]
        list [relative [lindex $points 0 1] 10000.0 1e-12] [relative [lindex $points 0 2] 5e-7 1e-12] \
            [relative [lindex $points 1 1] 17777.7778 1e-8] [relative [lindex $points 1 2] 5.07635815e-7 1e-8]
    } -result {ok ok ok ok}

    test peer-1.5 {a garbled, zero or negative input fails} -body {
        set value {}
        foreach arguments {{abc 4e-6 1e-6 1e9} {2.5e7 0 1e-6 1e9} {2.5e7 4e-6 -1e-6 1e9} {2.5e7 4e-6 1e-6 {}}} {
            lappend value [catch {::busladder::peer::resistance {*}$arguments}]
        }
        set value
    } -result {1 1 1 1}

    test peer-1.6 {a response with no frequency fails} -body {
        ::busladder::peer::response 2.5e7 4e-6 1e-6 5e-7 {}
    } -returnCodes error -result {peer: no frequency to evaluate}

    test peer-1.7 {a response with a zero external inductance fails} -body {
        ::busladder::peer::response 2.5e7 4e-6 1e-6 0 {1e9}
    } -returnCodes error -result {peer: the external inductance must be a positive number, not '0'}

    test peer-1.8 {errors carry the stage code} -body {
        catch {::busladder::peer::response 2.5e7 4e-6 1e-6 0 {1e9}} message options
        dict get $options -errorcode
    } -result {BUSLADDER PEER}

    # outer cells

    # three columns and four layers of the right half of a wire 6 um wide and 4 um thick at 2 um
    test peer-2.1 {the ring holds the right column and the top and bottom layers} -body {
        set bars [::busladder::inductance::grid 6e-6 2e-6 {1e-6 1e-6 1e-6} {1e-6 1e-6 1e-6 1e-6}]
        lmap bar [::busladder::peer::ring $bars 6e-6 2e-6 4e-6] {lsearch -exact $bars $bar}
    } -result {0 1 2 3 4 7 8 11}

    test peer-2.2 {a mesh with no cell on a face fails} -body {
        ::busladder::peer::ring {{0 5e-6 1e-6 1e-6}} 6e-6 2e-6 4e-6
    } -returnCodes error -match glob -result {peer: no cell of the mesh lies on a face of the *}

    test peer-2.3 {a garbled width fails} -body {
        ::busladder::peer::ring {{0 5e-6 1e-6 1e-6}} wide 2e-6 4e-6
    } -returnCodes error -result {peer: the width must be a positive number, not 'wide'}

    # external inductance against ngspice

    # the ring branches at a conductivity so high that R is 1e-5 of omega L, all in parallel, so the AC
    # run gives the least-energy share of the current that the Tcl solve gives
    test peer-3.1 {the external inductance matches an ngspice AC run of the ring in parallel} -body {
        set bars [::busladder::filament::mesh 2e-6 1e-6 2e-6 0.25e-6]
        set ring [::busladder::peer::ring $bars 2e-6 2e-6 1e-6]
        set external [::busladder::peer::external $ring]
        set folder [makeDirectory peer_ring]
        set text [::busladder::knet::branches ring {in out} $ring 1e15 [::busladder::inductance::matrix bar $ring 1]]
        set response [::busladder::filament::impedance $folder ring [list ring $text] {1e10}]
        relative [lindex [dict get $response ring] 0 2] $external 1e-6
    } -result ok

    test peer-3.2 {the external inductance lies below the DC inductance of the whole wire} -body {
        set bars [::busladder::filament::mesh 2e-6 1e-6 2e-6 0.25e-6]
        set external [::busladder::peer::external [::busladder::peer::ring $bars 2e-6 2e-6 1e-6]]
        set matrix [::busladder::inductance::matrix bar $bars 1]
        set areas [lmap bar $bars {expr {[lindex $bar 2] * [lindex $bar 3]}}]
        set total [tcl::mathop::+ {*}$areas]
        set value 0.0
        for {set i 0} {$i < [llength $bars]} {incr i} {
            for {set j 0} {$j < [llength $bars]} {incr j} {
                set value [expr {$value + [lindex $areas $i] * [lindex $areas $j] * [lindex $matrix $i $j]}]
            }
        }
        set value [expr {$value / ($total * $total)}]
        expr {$external < $value}
    } -result 1
}

namespace delete ::peer_test
cleanupTests
