package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::band

namespace eval ::band_test {
    variable lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable grid {} middles {} k {} sets {} top {} frequencies {}
    variable point {}
}

proc ::band_test::range {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

# frequencies of two lists that agree within 1e-12, compared as numbers
proc ::band_test::common {first second} {
    set shared {}
    foreach a $first {
        foreach b $second {
            if {abs($a - $b) <= 1e-12 * $b} {
                lappend shared $a
            }
        }
    }
    return $shared
}

# ok, or the first entry that is off the expected list by more than 1e-12
proc ::band_test::compare {values expected} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values against [llength $expected]"
    }
    set i 0
    foreach value $values other $expected {
        if {abs($value - $other) > 1e-12 * $other} {
            return "entry $i is $value against $other"
        }
        incr i
    }
    return ok
}

# a script in a fresh interpreter stopped after a fixed number of commands, so a loop that never ends fails
proc ::band_test::bounded {script} {
    variable lib
    set child [interp create]
    $child eval [list lappend ::auto_path $lib]
    $child eval {package require busladder::band}
    interp limit $child commands -value [expr {[$child eval {info cmdcount}] + 200000}]
    set code [catch {$child eval $script} result]
    interp delete $child
    return -code $code $result
}

namespace eval ::band_test {

    # tuning and held-out sets

    test band-1.1 {the tuning set is the grid of 10 points a decade from 1 MHz to 18 GHz} -body {
        # 10^4.2 MHz = 15.8 GHz is the last grid point below 18 GHz
        set grid [lmap k [range 43] {expr {1e6 * 10.0 ** ($k / 10.0)}}]
        compare [dict get [::busladder::band::sets 18e9] tuning] $grid
    } -result ok

    test band-1.2 {the held-out set is the midpoints below 18 GHz and 18 GHz itself} -body {
        # 10^4.25 MHz = 17.8 GHz is the last midpoint below 18 GHz
        set middles [lmap k [range 43] {expr {1e6 * 10.0 ** (($k + 0.5) / 10.0)}}]
        compare [dict get [::busladder::band::sets 18e9] held] [concat $middles 18e9]
    } -result ok

    test band-1.3 {the two sets are disjoint for 18 GHz} -body {
        set sets [::busladder::band::sets 18e9]
        common [dict get $sets tuning] [dict get $sets held]
    } -result {}

    test band-1.4 {a top on the grid point 10 GHz is held out and not tuned} -body {
        set sets [::busladder::band::sets 1e10]
        list [common [dict get $sets tuning] [dict get $sets held]] [lindex [dict get $sets held] end]
    } -result {{} 1e10}

    test band-1.5 {a top just past 10 GHz keeps 10 GHz as the last tuning point} -body {
        set top [expr {1e10 * (1.0 + 1e-9)}]
        set sets [::busladder::band::sets $top]
        list [llength [dict get $sets tuning]] [format %.6g [lindex [dict get $sets tuning] end]] \
            [format %.6g [lindex [dict get $sets held] end-1]] [expr {[lindex [dict get $sets held] end] == $top}] \
            [common [dict get $sets tuning] [dict get $sets held]]
    } -result {41 1e+10 8.91251e+09 1 {}}

    test band-1.6 {a top just short of 10 GHz stops the tuning set at 7.9 GHz} -body {
        set top [expr {1e10 * (1.0 - 1e-9)}]
        set sets [::busladder::band::sets $top]
        list [llength [dict get $sets tuning]] [format %.6g [lindex [dict get $sets tuning] end]] \
            [format %.6g [lindex [dict get $sets held] end-1]] [expr {[lindex [dict get $sets held] end] == $top}]
    } -result {40 7.94328e+09 8.91251e+09 1}

    test band-1.7 {a top just above 1 MHz tunes at 1 MHz and holds out the top} -body {
        ::busladder::band::sets 1.000001e6
    } -result {tuning 1000000.0 held 1.000001e6}

    test band-1.8 {a top of 1 MHz fails} -body {
        ::busladder::band::sets 1e6
    } -returnCodes error -result {band: top frequency '1e6' must lie above 1e+06 Hz}

    test band-1.9 {a top below 1 MHz fails} -body {
        ::busladder::band::sets 5e5
    } -returnCodes error -result {band: top frequency '5e5' must lie above 1e+06 Hz}

    test band-1.10 {a top that is not a number fails} -body {
        ::busladder::band::sets 18GHz
    } -returnCodes error -result {band: top frequency '18GHz' must lie above 1e+06 Hz}

    test band-1.11 {an infinite top fails} -body {
        bounded {::busladder::band::sets Inf}
    } -returnCodes error -match glob -result {band: *}

    test band-1.12 {errors carry the stage code} -body {
        catch {::busladder::band::sets 1e6} message options
        dict get $options -errorcode
    } -result {BUSLADDER BAND}

    # ngspice sweeps

    test band-2.1 {the sweep ends at the largest grid frequency when it comes first} -body {
        ::busladder::band::plan {1e8 1e6 3e7 1e7}
    } -result {{ac dec 10 1.000000000000000e+06 1.000000000000000e+08} {ac lin 1 3.000000000000000e+07 3.000000000000000e+07}}

    test band-2.2 {the sweep ends at the largest grid frequency when it comes last} -body {
        ::busladder::band::plan {1e6 3e7 1e7 1e8}
    } -result {{ac dec 10 1.000000000000000e+06 1.000000000000000e+08} {ac lin 1 3.000000000000000e+07 3.000000000000000e+07}}

    # the midpoints lie on the sweep of 20 points a decade, so only the top needs a point of its own
    test band-2.3 {the 18 GHz band is one sweep to 17.8 GHz and one point at 18 GHz} -body {
        set frequencies [lmap point [::busladder::band::all [::busladder::band::sets 18e9]] {lindex $point 0}]
        ::busladder::band::plan $frequencies
    } -result {{ac dec 20 1.000000000000000e+06 1.778279410038923e+10} {ac lin 1 1.800000000000000e+10 1.800000000000000e+10}}

    test band-2.4 {every frequency off the grid gets its own point} -body {
        ::busladder::band::plan {2e6 1e6 5e6}
    } -result {{ac dec 10 1.000000000000000e+06 1.000000000000000e+06} {ac lin 1 2.000000000000000e+06 2.000000000000000e+06} {ac lin 1 5.000000000000000e+06 5.000000000000000e+06}}

    test band-2.5 {the held-out set alone is swept over the midpoints only} -body {
        ::busladder::band::plan [dict get [::busladder::band::sets 18e9] held]
    } -result {{ac dec 10 1.122018454301963e+06 1.778279410038923e+10} {ac lin 1 1.800000000000000e+10 1.800000000000000e+10}}

    test band-2.6 {both sets together take the half-step sweep from 1 MHz} -body {
        ::busladder::band::plan {1e6 1.1220184543019633e6 1.2589254117941673e6}
    } -result {{ac dec 20 1.000000000000000e+06 1.258925411794167e+06}}
}

namespace delete ::band_test
cleanupTests
