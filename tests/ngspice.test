package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::ngspice
package require busladder::filament

set work [file join [temporaryDirectory] ngspice-[pid]]
file mkdir $work

proc deck_of {lines} {
    return [join $lines \n]\n
}

test ngspice-1.1 {an inductive system that is not positive definite fails the run} -body {
    ::busladder::ngspice::run $work indefinite [deck_of {
        "indefinite coupling"
        "I1 0 a dc 0 ac 1"
        "R1 a b 1"
        "L1 b 0 1n"
        "L2 b 0 1n"
        "L3 b 0 1n"
        "K12 L1 L2 0.99"
        "K13 L1 L3 0.99"
        "K23 L2 L3 -0.99"
        ".option noopac"
        ".control"
        "ac lin 1 1e9 1e9"
        ".endc"
        ".end"
    }]
} -returnCodes error -match glob -result {*is not positive definite*}

test ngspice-1.2 {an unknown subcircuit fails the run} -body {
    ::busladder::ngspice::run $work unknown [deck_of {
        "unknown subcircuit"
        "I1 0 a dc 0 ac 1"
        "X1 a 0 nothing_here"
        ".control"
        "ac lin 1 1e9 1e9"
        ".endc"
        ".end"
    }]
} -returnCodes error -match glob -result {ngspice: unknown:*}

test ngspice-1.3 {a tolerated line lets the run finish, and the caller counts it} -body {
    set log [::busladder::ngspice::run $work tolerated [deck_of {
        "indefinite coupling"
        "I1 0 a dc 0 ac 1"
        "R1 a b 1"
        "L1 b 0 1n"
        "L2 b 0 1n"
        "L3 b 0 1n"
        "K12 L1 L2 0.99"
        "K13 L1 L3 0.99"
        "K23 L2 L3 -0.99"
        ".option noopac"
        ".control"
        "ac lin 1 1e9 1e9"
        ".endc"
        ".end"
    }] {{is not positive definite}}]
    list [expr {[::busladder::ngspice::count $log {is not positive definite}] > 0}] \
        [::busladder::ngspice::count $log {no such line in any log}]
} -result {1 0}

test ngspice-1.4 {a tolerated line does not excuse another fatal line} -body {
    ::busladder::ngspice::run $work tolerated_unknown [deck_of {
        "unknown subcircuit"
        "I1 0 a dc 0 ac 1"
        "X1 a 0 nothing_here"
        ".control"
        "ac lin 1 1e9 1e9"
        ".endc"
        ".end"
    }] {{is not positive definite}}
} -returnCodes error -match glob -result {*nothing_here*}

test ngspice-2.1 {R(f) and L(f) of a series RL branch against a hand calculation} -body {
    set text ".subckt branch in out\nR1 in m 2.5\nL1 m out 3n\n.ends branch\n"
    set points [dict get [::busladder::filament::impedance $work rl [list branch $text] {1e6 3.1622776601683795e9}] branch]
    lassign [lindex $points 1] frequency resistance inductance
    # R = 2.5 ohm and L = Im Z / omega = 3 nH at any frequency
    list [format %.6g $frequency] [format %.9g $resistance] [format %.9g $inductance]
} -result {3.16228e+09 2.5 3e-09}

test ngspice-2.2 {a frequency off the sweep grid is run as a point of its own} -body {
    set text ".subckt branch in out\nR1 in m 1\nL1 m out 1n\n.ends branch\n"
    set points [dict get [::busladder::filament::impedance $work off [list branch $text] {1e6 1.7e10}] branch]
    format %.6g [lindex $points end 0]
} -result 1.7e+10

test ngspice-3.1 {a template field left unfilled fails} -body {
    ::busladder::ngspice::fill driver_edge.sp {}
} -returnCodes error -match glob -result {*was not filled*}

test ngspice-3.2 {a missing template fails} -body {
    ::busladder::ngspice::fill no_such_deck.sp {}
} -returnCodes error -match glob -result {*no_such_deck.sp is missing*}

test ngspice-4.1 {a wrdata row with a garbled number fails} -setup {
    set path [file join $work garbled.txt]
    set handle [open $path w]
    puts $handle " 1.0e6  2.5 0.1"
    puts $handle " 2.0e6  2.5x 0.1"
    close $handle
} -body {
    ::busladder::ngspice::table $path 3
} -returnCodes error -match glob -result {*unreadable number '2.5x'*}

test ngspice-4.2 {a wrdata row with too few columns fails} -setup {
    set path [file join $work short.txt]
    set handle [open $path w]
    puts $handle " 1.0e6  2.5"
    close $handle
} -body {
    ::busladder::ngspice::table $path 3
} -returnCodes error -match glob -result {*has 2 columns, not 3*}

test ngspice-4.3 {a missing result file fails} -body {
    ::busladder::ngspice::table [file join $work none.txt] 3
} -returnCodes error -match glob -result {*none.txt is missing*}

test ngspice-4.4 {an empty result file fails} -setup {
    set path [file join $work empty.txt]
    close [open $path w]
} -body {
    ::busladder::ngspice::table $path 3
} -returnCodes error -match glob -result {*holds no rows*}

test ngspice-5.1 {a measure missing from the log fails} -body {
    ::busladder::ngspice::measures "rise = 1.2e-11\n" {rise fall}
} -returnCodes error -match glob -result {*measure fall was not found*}

test ngspice-5.2 {a measure that failed in ngspice does not read as a number} -body {
    ::busladder::ngspice::measures "rise = failed\n" {rise}
} -returnCodes error -match glob -result {*measure rise was not found*}

test ngspice-5.3 {measures are read by name} -body {
    ::busladder::ngspice::measures "fall = 3e-11\nrise = 1.2e-11\n" {rise fall}
} -result {rise 1.2e-11 fall 3e-11}

file delete -force $work
cleanupTests
