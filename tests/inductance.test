package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::inductance

namespace eval ::inductance_test {
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable hand {} small {} large {} distance {} value {} first {}
    variable second {} forward {} backward {} exact {} tall {} square {}
    variable halved 0 saved {} loss {} near {} long {} image {} values {} i {}
}

# log GMD with the loss limit moved and the halvings counted
proc ::inductance_test::counted {first second limit} {
    variable halved
    variable saved
    set halved 0
    set saved $::busladder::inductance::loss_limit
    set ::busladder::inductance::loss_limit $limit
    trace add execution ::busladder::inductance::halve enter ::inductance_test::count
    try {
        set value [::busladder::inductance::log_gmd_bars $first $second]
    } finally {
        trace remove execution ::busladder::inductance::halve enter ::inductance_test::count
        set ::busladder::inductance::loss_limit $saved
    }
    return [list $value $halved]
}

proc ::inductance_test::count {args} {
    variable halved
    incr halved
}

proc ::inductance_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

proc ::inductance_test::absolute {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value against $expected"
}

# mean of ln r over two bars by the midpoint rule, with n points along each side of each bar
proc ::inductance_test::bars_by_midpoints {first second n} {
    lassign $first x1 y1 w1 h1
    lassign $second x2 y2 w2 h2
    set sum 0.0
    for {set i 0} {$i < $n} {incr i} {
        set xa [expr {$x1 - $w1 / 2.0 + ($i + 0.5) * $w1 / $n}]
        for {set j 0} {$j < $n} {incr j} {
            set ya [expr {$y1 - $h1 / 2.0 + ($j + 0.5) * $h1 / $n}]
            for {set k 0} {$k < $n} {incr k} {
                set xb [expr {$x2 - $w2 / 2.0 + ($k + 0.5) * $w2 / $n}]
                for {set l 0} {$l < $n} {incr l} {
                    set yb [expr {$y2 - $h2 / 2.0 + ($l + 0.5) * $h2 / $n}]
                    set sum [expr {$sum + log(hypot($xa - $xb, $ya - $yb))}]
                }
            }
        }
    }
    return [expr {$sum / double($n ** 4)}]
}

namespace eval ::inductance_test {

    # partial inductance of thin filaments

    test inductance-1.1 {Grover's partial mutual of 1 mm filaments 1 um apart} -body {
        # l / d = 1000, asinh(1000) = ln(1000 + sqrt(1000001)) = 7.600903
        # bracket 7.600903 - 1.0000005 + 0.001 = 6.601902, times mu0 l / 2 pi = 2e-10 H
        set hand [expr {2.0e-10 * (log(1000.0 + sqrt(1000001.0)) - sqrt(1.000001) + 0.001)}]
        list [format %.6g $hand] [relative [::busladder::inductance::partial 1e-3 1e-6] $hand 1e-12]
    } -result {1.32038e-09 ok}

    test inductance-1.2 {a zero distance fails} -body {
        ::busladder::inductance::partial 1e-3 0.0
    } -returnCodes error -result {inductance: distance 0.0 and length 1e-3 must be positive}

    test inductance-1.3 {a zero length fails} -body {
        ::busladder::inductance::partial 0.0 1e-6
    } -returnCodes error -result {inductance: distance 1e-6 and length 0.0 must be positive}

    # geometric mean distance of bars

    test inductance-2.1 {self GMD of a square is 0.44705 of its side} -body {
        set small [::busladder::inductance::log_gmd_bars {0 0 1e-6 1e-6} {0 0 1e-6 1e-6}]
        set large [::busladder::inductance::log_gmd_bars {3e-6 7e-6 2e-6 2e-6} {3e-6 7e-6 2e-6 2e-6}]
        list [absolute [expr {exp($small) / 1e-6}] 0.44705 1e-5] [absolute [expr {exp($large) / 2e-6}] 0.44705 1e-5]
    } -result {ok ok}

    # for equal bars w wide and h tall a distance D apart along x, the second moments
    # give ln GMD = ln D + (h^2 - w^2) / (12 D^2) to second order
    test inductance-2.2 {bars 100 sizes apart have the centre distance to second order} -body {
        set distance 100e-6
        set value [::busladder::inductance::log_gmd_bars {0 0 1e-6 0.5e-6} [list $distance 0 1e-6 0.5e-6]]
        set hand [expr {(0.25 - 1.0) / (12.0 * 100.0 ** 2)}]
        absolute [expr {$value - log($distance)}] $hand 1e-6
    } -result ok

    # the closed form sums terms of order D^4 ln D to get a result of order w^4 ln D,
    # so about (D / w)^4 of the double precision is lost
    test inductance-2.3 {bars 1000 sizes apart have the centre distance to second order} -body {
        set distance 1000e-6
        set value [::busladder::inductance::log_gmd_bars {0 0 1e-6 0.5e-6} [list $distance 0 1e-6 0.5e-6]]
        set hand [expr {(0.25 - 1.0) / (12.0 * 1000.0 ** 2)}]
        absolute [expr {$value - log($distance)}] $hand 1e-6
    } -result ok

    test inductance-2.4 {a near pair of bars against a 20-point midpoint rule} -body {
        set first {0 0 1e-6 0.5e-6}
        set second {2e-6 0.3e-6 1e-6 0.5e-6}
        absolute [::busladder::inductance::log_gmd_bars $first $second] [bars_by_midpoints $first $second 20] 1e-4
    } -result ok

    test inductance-2.5 {the near pair is not at its centre distance} -body {
        set value [::busladder::inductance::log_gmd_bars {0 0 1e-6 0.5e-6} {2e-6 0.3e-6 1e-6 0.5e-6}]
        expr {abs($value - log(hypot(2e-6, 0.3e-6))) > 1e-2}
    } -result 1

    test inductance-2.6 {a bar of zero width fails} -body {
        ::busladder::inductance::log_gmd_bars {0 0 0 1e-6} {2e-6 0 1e-6 1e-6}
    } -returnCodes error -result {inductance: a bar needs a positive width and height}

    # loop inductance over the ground plane

    test inductance-4.1 {two thin filaments over their images} -body {
        # heights 2 and 3 um, 1 um apart across, so D = sqrt(1 + 1) um and D' = sqrt(1 + 25) um
        set hand [expr {$mu0 / (2.0 * $pi) * log(sqrt(26.0) / sqrt(2.0))}]
        relative [::busladder::inductance::loop filament {0 2e-6 1e-7 1e-7} {1e-6 3e-6 1e-7 1e-7} 3e-6] $hand 1e-3
    } -result ok

    test inductance-4.2 {the loop mutual is the same in both orders} -body {
        set forward [::busladder::inductance::loop bar {0 2e-6 1e-6 0.5e-6} {1.5e-6 3e-6 1e-6 0.5e-6} 4e-6]
        set backward [::busladder::inductance::loop bar {1.5e-6 3e-6 1e-6 0.5e-6} {0 2e-6 1e-6 0.5e-6} 4e-6]
        relative $forward $backward 1e-12
    } -result ok

    test inductance-4.3 {a square bar 100 um above the plane against ln(2h / GMD)} -body {
        set hand [expr {$mu0 / (2.0 * $pi) * log(2.0 * 100e-6 / (0.44705 * 1e-6))}]
        relative [::busladder::inductance::loop bar {0 100e-6 1e-6 1e-6} {0 100e-6 1e-6 1e-6} 100.5e-6] $hand 1e-4
    } -result ok

    test inductance-4.4 {a conductor below the ground plane fails} -body {
        ::busladder::inductance::loop filament {0 -1e-6 1e-7 1e-7} {1e-6 2e-6 1e-7 1e-7} 3e-6
    } -returnCodes error -match glob -result {inductance: *}

    test inductance-4.5 {an unknown conductor kind fails} -body {
        ::busladder::inductance::loop wire {0 2e-6 1e-6 1e-6} {0 2e-6 1e-6 1e-6} 3e-6
    } -returnCodes error -result {inductance: unknown conductor kind wire}

    test inductance-4.6 {a filament paired with itself fails on its zero distance} -body {
        ::busladder::inductance::loop filament {0 2e-6 1e-6 1e-6} {0 2e-6 1e-6 1e-6} 3e-6
    } -returnCodes error -match glob -result {inductance: distance 0* must be positive}

    test inductance-4.7 {a bar of zero width paired with itself fails} -body {
        ::busladder::inductance::loop bar {0 2e-6 0 1e-6} {0 2e-6 0 1e-6} 3e-6
    } -returnCodes error -result {inductance: a bar needs a positive width and height}

    test inductance-4.8 {a bar of zero width far from its partner fails} -body {
        ::busladder::inductance::loop bar {0 5e-6 0 1e-6} {10e-6 5e-6 1e-6 1e-6} 10e-6
    } -returnCodes error -result {inductance: a bar needs a positive width and height}

    test inductance-4.9 {errors carry the stage code} -body {
        catch {::busladder::inductance::loop wire {0 2e-6 1e-6 1e-6} {0 2e-6 1e-6 1e-6} 3e-6} message options
        dict get $options -errorcode
    } -result {BUSLADDER INDUCTANCE}

    # switch from exact to centre distance at three cell sizes

    test inductance-5.1 {flat bars 2.99 sizes apart take the exact form} -body {
        set first {0 0 1e-6 0.5e-6}
        set second {2.99e-6 0 1e-6 0.5e-6}
        set exact [expr {exp([::busladder::inductance::log_gmd_bars $first $second])}]
        set value [::busladder::inductance::gmd bar $first $second]
        list [relative $value $exact 1e-12] [expr {abs($value / 2.99e-6 - 1.0) > 1e-3}]
    } -result {ok 1}

    test inductance-5.2 {flat bars 3.01 sizes apart take the centre distance} -body {
        relative [::busladder::inductance::gmd bar {0 0 1e-6 0.5e-6} {3.01e-6 0 1e-6 0.5e-6}] 3.01e-6 1e-12
    } -result ok

    # the cell size is the largest side of either bar, here the height of the tall one
    test inductance-5.3 {unequal bars 2.99 sizes apart take the exact form in both orders} -body {
        set tall {0 0 0.5e-6 1e-6}
        set square {2.99e-6 0 0.5e-6 0.5e-6}
        set exact [expr {exp([::busladder::inductance::log_gmd_bars $tall $square])}]
        list [relative [::busladder::inductance::gmd bar $tall $square] $exact 1e-12] \
            [relative [::busladder::inductance::gmd bar $square $tall] $exact 1e-12]
    } -result {ok ok}

    test inductance-5.4 {unequal bars 3.01 sizes apart take the centre distance in both orders} -body {
        set tall {0 0 0.5e-6 1e-6}
        set square {3.01e-6 0 0.5e-6 0.5e-6}
        list [relative [::busladder::inductance::gmd bar $tall $square] 3.01e-6 1e-12] \
            [relative [::busladder::inductance::gmd bar $square $tall] 3.01e-6 1e-12]
    } -result {ok ok}

    # long bars beside short ones

    # the reference values are the same closed form evaluated in 60-digit arithmetic
    test inductance-6.1 {a 1 um square beside a 15 mm bar matches the closed form in high precision} -body {
        set near {0 1e-6 1e-6 1e-6}
        set long {7.5005e-3 1e-6 15e-3 1e-6}
        set image {7.5005e-3 -1e-6 15e-3 1e-6}
        list [absolute [::busladder::inductance::log_gmd_bars $near $long] -5.19932280785112 1e-8] \
            [absolute [::busladder::inductance::log_gmd_bars $long $near] -5.19932280785112 1e-8] \
            [absolute [::busladder::inductance::log_gmd_bars $near $image] -5.19919824195876 1e-8]
    } -result {ok ok ok}

    test inductance-6.2 {without halving the closed form reads that pair more than 1e-4 off} -body {
        set near {0 1e-6 1e-6 1e-6}
        set long {7.5005e-3 1e-6 15e-3 1e-6}
        set values [counted $near $long Inf]
        list [expr {abs([lindex $values 0] - -5.19932280785112) > 1e-4}] [lindex $values 1]
    } -result {1 0}

    test inductance-6.3 {a pair just inside the loss limit is not halved} -body {
        set first {0 0 1e-6 1e-6}
        set second {5e-6 0 4e-6 0.5e-6}
        set loss [expr {(5e-6 + 2.5e-6) ** 4 / (1e-6 * 1e-6 * 4e-6 * 0.5e-6)}]
        lindex [counted $first $second [expr {$loss * 1.001}]] 1
    } -result 0

    test inductance-6.4 {a pair just past the loss limit is halved along the longest side, in both orders} -body {
        set first {0 0 1e-6 1e-6}
        set second {5e-6 0 4e-6 0.5e-6}
        set loss [expr {(5e-6 + 2.5e-6) ** 4 / (1e-6 * 1e-6 * 4e-6 * 0.5e-6)}]
        set exact [::busladder::inductance::log_gmd_bars $first $second]
        set forward [counted $first $second [expr {$loss * 0.999}]]
        set backward [counted $second $first [expr {$loss * 0.999}]]
        list [expr {[lindex $forward 1] > 0}] [absolute [lindex $forward 0] $exact 1e-9] \
            [expr {[lindex $backward 1] > 0}] [absolute [lindex $backward 0] $exact 1e-9]
    } -result {1 ok 1 ok}

    test inductance-6.5 {halves split the width or the height and keep the area} -body {
        list [::busladder::inductance::halve {1.0 2.0 4.0 2.0} 0] [::busladder::inductance::halve {1.0 2.0 4.0 2.0} 1]
    } -result {{{0.0 2.0 2.0 2.0} {2.0 2.0 2.0 2.0}} {{1.0 1.5 4.0 1.0} {1.0 2.5 4.0 1.0}}}

    # a bar paired with itself never comes apart, so with the limit out of reach the halvings run out
    test inductance-6.6 {a pair still past the loss limit after the most halvings fails} -setup {
        set saved $::busladder::inductance::most_halvings
        set ::busladder::inductance::most_halvings 200
    } -cleanup {
        set ::busladder::inductance::most_halvings $saved
    } -body {
        counted {0 0 4e-6 1e-6} {0 0 4e-6 1e-6} 1e-300
    } -returnCodes error -match glob -result {inductance: bars * are still too unequal after 200 halvings}

    # a budget of exactly one pair's halvings serves three pairs in a row only if it starts again each time
    test inductance-6.7 {the count of halvings starts again for every pair} -setup {
        set saved $::busladder::inductance::most_halvings
    } -cleanup {
        set ::busladder::inductance::most_halvings $saved
    } -body {
        set first {0 0 1e-6 1e-6}
        set second {5e-6 0 4e-6 0.5e-6}
        set loss [expr {(5e-6 + 2.5e-6) ** 4 / (1e-6 * 1e-6 * 4e-6 * 0.5e-6)}]
        set ::busladder::inductance::most_halvings [lindex [counted $first $second [expr {$loss * 0.999}]] 1]
        set values {}
        for {set i 0} {$i < 3} {incr i} {
            lappend values [lindex [counted $first $second [expr {$loss * 0.999}]] 1]
        }
        list [expr {[lindex $values 0] > 0}] [llength [lsort -unique $values]]
    } -result {1 1}

    # exact one-sided slab

    # delta = t: sinh 2 = 3.626860, sin 2 = 0.909297, cosh 2 = 3.762196, cos 2 = -0.416147, so
    # Re k coth(kt) = (3.626860 + 0.909297) / 4.178343 / t = 1.085636 / t and Im = 0.650393 / t.
    # R = 1.085636 / (1e-6 * 2.5e7 * 1e-3) = 43.4254 ohm/m and
    # L = mu0 1e-6 / 1e-3 + 0.650393 / (0.025 * 2 pi * 1.013212e10) = 1.256637e-9 + 4.08654e-10 H/m.
    test inductance-7.1 {slab impedance where the skin depth equals the thickness, by hand} -body {
        set frequency [expr {1.0 / ($pi * $mu0 * 2.5e7 * 1e-12)}]
        lassign [::busladder::inductance::slab 2.5e7 1e-3 1e-6 1e-6 $frequency] value other
        list [relative $value 43.4254 1e-5] [relative $other 1.665291e-9 1e-5]
    } -result {ok ok}

    test inductance-7.2 {slab impedance at a low frequency is the DC resistance and the inductance of a uniform current} -body {
        lassign [::busladder::inductance::slab 2.5e7 1e-3 1e-6 1e-6 1e3] value other
        list [relative $value 40.0 1e-9] [relative $other [expr {$mu0 * (1e-6 + 1e-6 / 3.0) / 1e-3}] 1e-6]
    } -result {ok ok}

    test inductance-7.3 {slab impedance fails on a garbled, zero or negative input} -body {
        set values {}
        foreach arguments {{abc 1e-3 1e-6 1e-6 1e9} {2.5e7 0 1e-6 1e-6 1e9} {2.5e7 1e-3 -1e-6 1e-6 1e9}
                {2.5e7 1e-3 1e-6 {} 1e9} {2.5e7 1e-3 1e-6 1e-6 Inf}} {
            lappend values [catch {::busladder::inductance::slab {*}$arguments}]
        }
        set values
    } -result {1 1 1 1 1}

    # the skin depth at 1 GHz and 2.5e7 S/m is 3.1831 um, so these plates are just under and just over 300 depths
    test inductance-7.4 {slab impedance just past 300 skin depths fails} -body {
        set frequency 1e9
        set value [expr {300.0 / sqrt($pi * $frequency * $mu0 * 2.5e7)}]
        list [llength [::busladder::inductance::slab 2.5e7 1e-3 [expr {$value * 0.9999}] 1e-6 $frequency]] \
            [catch {::busladder::inductance::slab 2.5e7 1e-3 [expr {$value * 1.0001}] 1e-6 $frequency} other] $other
    } -match glob -result {2 1 {inductance: slab thickness is 300 skin depths, past the range of the closed form}}
}

namespace delete ::inductance_test
cleanupTests
