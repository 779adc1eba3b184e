package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::trunk

namespace eval ::trunk_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases sections]
    variable names {resistance inductance cpersq edgecap width frequency}

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable case {} wire {} omega {} lossless {} section {} length {} too_long {} result {}
    variable value {} position {} name {} arguments {} message {} options {}
}

proc ::trunk_test::parse_case {text source} {
    variable names
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} words] || $words != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$source line $number: '$line' is not a name and a number"
        }
        lassign $line name value
        if {$name ni $names} {
            error "$source line $number: unknown name $name"
        }
        if {[dict exists $values $name]} {
            error "$source line $number: second line for $name"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source has no $name"
        }
    }
    return $values
}

proc ::trunk_test::read_case {path} {
    if {![file isfile $path]} {
        error "case file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_case $text $path]
}

# R, L, C and f of the case wire
proc ::trunk_test::constants {case} {
    set capacitance [::busladder::trunk::capacitance $case [dict get $case width]]
    return [list [dict get $case resistance] [dict get $case inductance] $capacitance [dict get $case frequency]]
}

# ok, or how far the value is off the expected one
proc ::trunk_test::near {value expected tolerance} {
    if {![string is double -strict $value] || !(abs($value - $expected) <= $tolerance * abs($expected))} {
        return "$value against $expected"
    }
    return ok
}

# error code of a script, or ok where it returns
proc ::trunk_test::outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [dict get $options -errorcode]
    }
    return ok
}

namespace eval ::trunk_test {
    # met4 at 0.3 um at ff_100C_1v95
    # hand calculation, C = cpersq w + 2 edgecap, omega = 2 pi f, a = -omega^2 L C, b = omega R C,
    # beta = sqrt((|a + jb| - a) / 2), section = 2 pi / (20 beta), count = ceil(length / section)

    # the case is read by the first test, so that an unreadable file fails it and leaves every test
    # after it without a wire
    test trunk-1.1 {the case file of met4 at 0.3 um reads} -body {
        set case [read_case [file join $cases met4_w0p3_ff.txt]]
        set wire [constants $case]
        dict keys $case
    } -result {resistance inductance cpersq edgecap width frequency}

    test trunk-1.2 {the capacitance of met4 at 0.3 um is 75.88 pF/m} -body {
        near [lindex $wire 2] 7.5876611e-11 1e-12
    } -result ok

    test trunk-1.3 {the resistance exceeds the reactance at 18.38 GHz} -body {
        set omega [expr {2.0 * acos(-1) * [dict get $case frequency]}]
        list [near [expr {$omega * [dict get $case inductance]}] 81898.7 1e-6] \
            [expr {[dict get $case resistance] > $omega * [dict get $case inductance]}]
    } -result {ok 1}

    test trunk-1.4 {the phase constant is 1131.47 rad/m, 1.336 times the lossless one} -body {
        set omega [expr {2.0 * acos(-1) * [dict get $case frequency]}]
        set result [::busladder::trunk::beta {*}$wire]
        list [near $result 1131.47 1e-5] \
            [format %.4g [expr {$result / ($omega * sqrt([lindex $wire 1] * [lindex $wire 2]))}]]
    } -result {ok 1.336}

    test trunk-1.5 {the longest section is 0.277656 mm} -body {
        near [dict get [::busladder::trunk::sections {*}$wire 1e-3] section] 0.277656e-3 1e-5
    } -result ok

    test trunk-1.6 {trunks of 0.75, 1.5, 3 and 5 mm take 3, 6, 11 and 19 sections} -body {
        lmap length {0.75e-3 1.5e-3 3e-3 5e-3} {
            dict get [::busladder::trunk::sections {*}$wire $length] count
        }
    } -result {3 6 11 19}

    test trunk-1.7 {the plan of the four trunks gives the same counts} -body {
        ::busladder::trunk::plan {*}$wire {0.75e-3 1.5e-3 3e-3 5e-3}
    } -result {{0.75e-3 3} {1.5e-3 6} {3e-3 11} {5e-3 19}}

    test trunk-1.8 {a trunk shorter than one section takes one} -body {
        dict get [::busladder::trunk::sections {*}$wire 1e-9] count
    } -result 1

    # the limit of 40 sections

    test trunk-2.1 {a trunk just past 40 sections fails with the sections code} -body {
        set section [dict get [::busladder::trunk::sections {*}$wire 1e-3] section]
        set too_long [expr {40 * $section * (1.0 + 1e-6)}]
        catch {::busladder::trunk::sections {*}$wire $too_long} message options
        list [dict get $options -code] [dict get $options -errorcode] \
            [string equal $message "trunk: length $too_long m needs 41 sections, more than 40"]
    } -result {1 {BUSLADDER SECTIONS} 1}

    test trunk-2.2 {a trunk of exactly 40 sections takes 40} -body {
        set section [dict get [::busladder::trunk::sections {*}$wire 1e-3] section]
        dict get [::busladder::trunk::sections {*}$wire [expr {40 * $section}]] count
    } -result 40

    test trunk-2.3 {the plan lists a trunk past 40 sections as over} -body {
        set section [dict get [::busladder::trunk::sections {*}$wire 1e-3] section]
        set too_long [expr {40 * $section * (1.0 + 1e-6)}]
        set result [::busladder::trunk::plan {*}$wire [list 5e-3 $too_long]]
        list [lindex $result 0] [expr {[lindex $result 1 0] == $too_long}] [lindex $result 1 1]
    } -result {{5e-3 19} 1 over}

    test trunk-2.4 {a whole number of sections off by rounding is not rounded up} -body {
        set section [dict get [::busladder::trunk::sections {*}$wire 1e-3] section]
        lmap length [list [expr {3 * $section * (1.0 + 5e-10)}] [expr {3 * $section * (1.0 - 1e-12)}] \
                [expr {3 * $section * (1.0 + 1e-8)}]] {
            dict get [::busladder::trunk::sections {*}$wire $length] count
        }
    } -result {3 3 4}

    test trunk-2.5 {the plan passes on errors other than the sections limit} -body {
        ::busladder::trunk::plan {*}$wire {1e-3 -1e-3}
    } -returnCodes error -result {trunk: length '-1e-3' is not a finite positive number}

    test trunk-2.6 {the limits are 20 sections a wavelength and 40 sections a trunk} -body {
        list $::busladder::trunk::fraction $::busladder::trunk::most_sections
    } -result {20 40}

    # lossless wire

    # the lossless phase constant is worked out here as omega sqrt(L C), apart from the closed form
    test trunk-3.1 {with R near zero the phase constant is omega sqrt(L C)} -body {
        set omega [expr {2.0 * acos(-1) * [dict get $case frequency]}]
        set lossless [expr {$omega * sqrt([lindex $wire 1] * [lindex $wire 2])}]
        near [::busladder::trunk::beta 1e-9 {*}[lrange $wire 1 end]] $lossless 1e-9
    } -result ok

    # missing or garbled input

    foreach {position name} {0 resistance 1 inductance 2 capacitance 3 frequency 4 length} {
        test trunk-4.[expr {$position + 1}] "a $name that is not a finite positive number fails" -body {
            lmap value {abc 0 -1 Inf NaN} {
                set arguments [concat $wire 1e-3]
                lset arguments $position $value
                outcome {::busladder::trunk::sections {*}$arguments}
            }
        } -result [lrepeat 5 {BUSLADDER TRUNK}]
    }

    test trunk-4.6 {the phase constant checks its inputs too} -body {
        ::busladder::trunk::beta [lindex $wire 0] [lindex $wire 1] 0 [lindex $wire 3]
    } -returnCodes error -result {trunk: capacitance '0' is not a finite positive number}

    test trunk-4.7 {a metal without edgecap fails} -body {
        ::busladder::trunk::capacitance [dict create cpersq 8.41537e-6] 3e-7
    } -returnCodes error -result {trunk: the metal has no edgecap}

    test trunk-4.8 {a width that is not a positive number fails} -body {
        lmap value {0.3um 0 -3e-7} {
            outcome {::busladder::trunk::capacitance $case $value}
        }
    } -result [lrepeat 3 {BUSLADDER TRUNK}]

    test trunk-4.9 {a metal that is not a dictionary fails} -body {
        ::busladder::trunk::capacitance {cpersq 8.41537e-6 edgecap} 3e-7
    } -returnCodes error -result {trunk: the metal 'cpersq 8.41537e-6 edgecap' is not a dictionary}

    test trunk-4.10 {a plan without lengths fails} -body {
        ::busladder::trunk::plan {*}$wire {}
    } -returnCodes error -result {trunk: no trunk lengths in ''}

    test trunk-4.11 {a missing case file fails} -body {
        read_case [file join $cases nokit_w0p3_ff.txt]
    } -returnCodes error -match glob -result {case file * is missing}

    test trunk-4.12 {a garbled case line fails} -body {
        parse_case "resistance 1.937e5\ninductance 7.09e-7 H/m\n" garbled
    } -returnCodes error -result {garbled line 2: 'inductance 7.09e-7 H/m' is not a name and a number}

    test trunk-4.13 {a case without a frequency fails} -body {
        parse_case "resistance 1.937e5\ninductance 7.09e-7\ncpersq 8.4e-6\nedgecap 3.7e-11\nwidth 3e-7\n" short
    } -returnCodes error -result {short has no frequency}
}

namespace delete ::trunk_test
cleanupTests
