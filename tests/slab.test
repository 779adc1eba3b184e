package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::bench

namespace eval ::slab_test {
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable outcome {} first {} figures {}
}

proc ::slab_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

namespace eval ::slab_test {
    set outcome [::busladder::bench::slab [makeDirectory slab]]

    # six layers a half from d1 = 0.75 um fill 15 um when (kappa^6 - 1) / (kappa - 1) = 20, so kappa is about 1.484
    test slab-1.1 {the slab is built with m = 2 and N = 12 and its layers are graded} -body {
        set first [dict get $outcome kappa]
        list [dict get $outcome branches] [relative [expr {($first ** 6 - 1.0) / ($first - 1.0)}] 20.0 1e-9] \
            [expr {abs($first - 1.484) < 1e-3}] \
            [relative [dict get $outcome width] 30e-3 1e-12] [relative [dict get $outcome thickness] 30e-6 1e-12]
    } -result {24 ok 1 ok ok}

    # at 1 MHz the skin depth of met5 is about 95 um, three times the thickness, so the current is nearly
    # uniform. R = 1 / (sigma w t), and L = mu0 (h + t / 3) / w = mu0 11 um / 30 mm = 4.6077e-10 H/m
    # less about 0.4 percent for the edges. The response is that of the written file at 1 mm, per metre.
    test slab-1.2 {the written ladder at 1 mm and 1 MHz gives the DC resistance and the uniform-current inductance, by hand} -body {
        set first [lindex [dict get $outcome response] 0]
        set sigma [dict get $outcome sigma]
        list [relative [lindex $first 0] 1e6 1e-9] [relative [lindex $first 1] [expr {1.0 / ($sigma * 30e-3 * 30e-6)}] 1e-3] \
            [relative [lindex $first 2] 4.6077e-10 1e-2]
    } -result {ok ok ok}

    test slab-1.3 {the top frequency puts the skin depth at a twentieth of the thickness} -body {
        relative [::busladder::tech::skin_depth [dict get $outcome sigma] [dict get $outcome top]] 1.5e-6 1e-9
    } -result ok

    test slab-1.4 {the figures are the sizes of the worst signed errors} -body {
        set figures [::busladder::bench::slab_figures [dict merge $outcome {r_err -2.5 l_err 1.5}]]
        list [dict get $figures r_err_pct] [dict get $figures l_err_pct]
    } -result {2.5 1.5}

    test slab-1.5 {the figures keep each error in its own row with the signs swapped} -body {
        set figures [::busladder::bench::slab_figures [dict merge $outcome {r_err 1.5 l_err -2.5}]]
        list [dict get $figures r_err_pct] [dict get $figures l_err_pct]
    } -result {1.5 2.5}
}

namespace delete ::slab_test
cleanupTests
