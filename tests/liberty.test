package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::liberty

namespace eval ::liberty_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases liberty]
    variable work [file join [temporaryDirectory] liberty-[pid]]
    file delete -force $work
    file mkdir $work

    # a table whose four corners and every inner value differ
    variable table {
        slews {1.0 2.0 4.0}
        loads {10.0 20.0 40.0}
        values {{1.0 3.0 7.0} {2.0 5.0 11.0} {4.0 9.0 19.0}}
    }
}

proc ::liberty_test::close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# a copy of the case library with one text replaced, under a name of its own
proc ::liberty_test::garble {name from to} {
    variable cases
    variable work
    set handle [open [file join $cases case.lib]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "garble: '$from' is not in the case library"
    }
    set path [file join $work $name.lib]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

proc ::liberty_test::case {} {
    variable cases
    return [::busladder::liberty::library [file join $cases case.lib]]
}

# lookup

test liberty-1.1 {a grid point is the table value} -body {
    ::busladder::liberty::lookup $::liberty_test::table 2.0 20.0
} -result 5.0

test liberty-1.2 {off the grid in both axes, bilinear by hand} -body {
    # between 1 and 2 at a quarter, between 10 and 20 at three quarters
    set expected [expr {0.75 * 0.25 * 1.0 + 0.75 * 0.75 * 3.0 + 0.25 * 0.25 * 2.0 + 0.25 * 0.75 * 5.0}]
    list [::busladder::liberty::lookup $::liberty_test::table 1.25 17.5] $expected
} -result {2.9375 2.9375}

test liberty-1.3 {off the grid in the last interval of both axes} -body {
    # 3 is half way from 2 to 4, 30 half way from 20 to 40
    ::busladder::liberty::lookup $::liberty_test::table 3.0 30.0
} -result 11.0

test liberty-1.4 {beyond the last index, linear from the last interval} -body {
    # slew 6 lies one interval past 4 and load 40 is on the grid: 11 + 2 * (19 - 11)
    ::busladder::liberty::lookup $::liberty_test::table 6.0 40.0
} -result 27.0

test liberty-1.5 {below the first index, linear from the first interval} -body {
    # load 5 is half an interval below 10 at slew 1: 1 - 0.5 * (3 - 1)
    ::busladder::liberty::lookup $::liberty_test::table 1.0 5.0
} -result 0.0

test liberty-1.6 {outside both ends of both axes at once} -body {
    # slew 0.5 lies half a first interval below 1, load 80 two last intervals past 40
    set high_first [expr {7.0 + 2.0 * (7.0 - 3.0)}]
    set high_second [expr {11.0 + 2.0 * (11.0 - 5.0)}]
    set expected [expr {$high_first - 0.5 * ($high_second - $high_first)}]
    list [::busladder::liberty::lookup $::liberty_test::table 0.5 80.0] $expected
} -result {11.0 11.0}

test liberty-1.7 {a lookup at no number fails} -body {
    ::busladder::liberty::lookup $::liberty_test::table nan 10.0
} -returnCodes error -match glob -result {*input transition 'nan' is not a number*}

# medians and picks

test liberty-2.1 {median of an odd count} -body {
    ::busladder::liberty::median {5.0 1.0 9.0} error
} -result 5.0

test liberty-2.2 {median of an even count is the mean of the middle two} -body {
    ::busladder::liberty::median {4.0 1.0 9.0 2.0} error
} -result 3.0

test liberty-2.3 {median of nothing fails} -body {
    ::busladder::liberty::median {} error
} -returnCodes error -match glob -result {*no value of error*}

test liberty-2.4 {median of a value that is no number fails} -body {
    ::busladder::liberty::median {1.0 x} error
} -returnCodes error -match glob -result {*error 'x' is not a number*}

# derate and thresholds

test liberty-3.1 {hdll derate by hand: a 0.1224740 ns table slew is a 153.09 ps ramp} -body {
    set library [::liberty_test::case]
    format %.2f [expr {[::busladder::liberty::ramp $library 0.1224740e-9 rise] * 1e12}]
} -result 153.09

test liberty-3.2 {a measured 20 to 80 percent time of 30 ps is a table transition of 40 ps at derate 0.75} -body {
    format %.3f [expr {[::busladder::liberty::transition [::liberty_test::case] 30e-12] * 1e12}]
} -result 40.000

test liberty-3.3 {the kit's hd and hdll libraries carry derates 1.0 and 0.75} -body {
    list [dict get [::busladder::liberty::library [::busladder::liberty::path sky130_fd_sc_hd__buf_8 tt_025C_1v80]] thresholds slew_derate_from_library] \
        [dict get [::busladder::liberty::library [::busladder::liberty::path sky130_fd_sc_hdll__buf_8 tt_025C_1v80]] thresholds slew_derate_from_library]
} -result {1.0 0.75}

test liberty-3.4 {units: tables in seconds, loads in farads} -body {
    set arc [::busladder::liberty::arc [::liberty_test::case] case__buf_1 A X {}]
    lmap value [list [lindex [dict get $arc cell_rise slews] 1] [lindex [dict get $arc cell_rise loads] 1] \
        [lindex [dict get $arc cell_rise values] 1 1]] {format %.6g $value}
} -result {1e-10 1e-14 8e-11}

# arcs

test liberty-4.1 {a positive arc with no when, its four tables} -body {
    set arc [::busladder::liberty::arc [::liberty_test::case] case__buf_1 A X {}]
    list [dict get $arc sense] [dict get $arc three_state] [dict get $arc output_capacitance] \
        [format %.6g [lindex [dict get $arc fall_transition values] 2 2]]
} -result {positive 0 0.0 5.5e-10}

test liberty-4.2 {the three-state arc whose when holds, with the output's own capacitance} -body {
    set arc [::busladder::liberty::arc [::liberty_test::case] case__einvp_1 A Z {TE 1}]
    list [dict get $arc sense] [dict get $arc three_state] [format %.3g [dict get $arc output_capacitance]]
} -result {negative 1 1e-15}

test liberty-4.3 {a side state that the when does not allow leaves no arc and fails} -body {
    ::busladder::liberty::arc [::liberty_test::case] case__einvp_1 A Z {TE 0}
} -returnCodes error -match glob -result {*0 combinational arcs from A to Z whose when holds*}

test liberty-4.8 {a state that leaves no arc fails with an error code of its own} -body {
    catch {::busladder::liberty::arc [::liberty_test::case] case__einvp_1 A Z {TE 0}} message options
    dict get $options -errorcode
} -result {BUSLADDER LIBERTY STATE}

test liberty-4.9 {the function and three-state condition of an output travel with its arc} -body {
    set arc [::busladder::liberty::arc [::liberty_test::case] case__einvp_1 A Z {TE 1}]
    list [dict get $arc function] [dict get $arc enable]
} -result {(!A) (!TE)}

test liberty-4.10 {an enabled output follows its input, a switched-off one does not} -body {
    set arc [::busladder::liberty::arc [::liberty_test::case] case__einvp_1 A Z {TE 1}]
    list [::busladder::liberty::sensitized $arc {TE 1}] [::busladder::liberty::sensitized $arc {TE 0}]
} -result {1 0}

test liberty-4.11 {a mux follows its selected input only, at either level of the other} -body {
    set arc [dict create cell case output Y input A0 function "(!A0&!S) | (!A1&S)" enable ""]
    lmap state {{S 0 A1 0} {S 0 A1 1} {S 1 A1 0} {S 1 A1 1}} {::busladder::liberty::sensitized $arc $state}
} -result {1 1 0 0}

test liberty-4.12 {an output without a function, or with a pin the state does not set, fails} -body {
    list [catch {::busladder::liberty::sensitized [dict create cell case output Y input A function "" enable ""] {}} one] $one \
        [catch {::busladder::liberty::sensitized [dict create cell case output Y input A function "(A&B)" enable ""] {}} two] $two
} -result {1 {liberty: case pin Y has no function} 1 {liberty: case pin Y function: when '(A&B)' asks for pin B, whose level the bench does not set}}

test liberty-4.7 {two arcs whose when both hold fail} -body {
    set path [::liberty_test::garble two_arcs {when : "TE";} {when : "TE | A";}]
    set text [read [set handle [open $path]]]
    close $handle
    set arc [string range $text [string first "            timing () \{\n                related_pin : \"A\";\n                timing_sense : \"negative_unate\"" $text] end]
    set arc [string range $arc 0 [string first "            timing () \{\n                related_pin : \"TE\"" $arc]-1]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $arc "$arc$arc"] $text]
    close $handle
    ::busladder::liberty::arc [::busladder::liberty::library $path] case__einvp_1 A Z {TE 1 A 0}
} -returnCodes error -match glob -result {*has 2 combinational arcs from A to Z whose when holds*}

test liberty-4.4 {a when that asks for a pin the bench does not set fails} -body {
    ::busladder::liberty::arc [::liberty_test::case] case__einvp_1 A Z {}
} -returnCodes error -match glob -result {*asks for pin TE, whose level the bench does not set*}

test liberty-4.5 {a missing cell fails} -body {
    ::busladder::liberty::arc [::liberty_test::case] case__buf_4 A X {}
} -returnCodes error -match glob -result {*has no cell case__buf_4*}

test liberty-4.6 {a missing pin fails} -body {
    ::busladder::liberty::arc [::liberty_test::case] case__buf_1 A Y {}
} -returnCodes error -match glob -result {*has no single pin Y*}

# when expressions

test liberty-5.1 {not, and, or, a trailing quote and parentheses} -body {
    set state {A 1 B 0 S 1}
    lmap expression {"A&!B" "(A*B)+S" "!(A|B)" "B'" "A B" "(!A&!S) | (A&S)"} {
        ::busladder::liberty::holds $expression $state test
    }
} -result {1 1 0 1 0 1}

test liberty-5.2 {an unbalanced when fails} -body {
    ::busladder::liberty::holds "(A&B" {A 1 B 1} test
} -returnCodes error -match glob -result {*unbalanced when*}

# garbled and missing files

test liberty-6.1 {a missing Liberty fails} -body {
    ::busladder::liberty::library [file join $::liberty_test::work absent.lib]
} -returnCodes error -match glob -result {*Liberty absent.lib is missing*}

test liberty-6.2 {a Liberty without slew derate fails} -body {
    ::busladder::liberty::library [::liberty_test::garble no_derate "slew_derate_from_library : 0.7500000000;" ""]
} -returnCodes error -match glob -result {*has no slew_derate_from_library*}

test liberty-6.3 {an unreadable time unit fails} -body {
    ::busladder::liberty::library [::liberty_test::garble bad_unit {time_unit : "1ns";} {time_unit : "1parsec";}]
} -returnCodes error -match glob -result {*unreadable time unit '1parsec'*}

test liberty-6.11 {slew thresholds out of order fail} -body {
    ::busladder::liberty::library [::liberty_test::garble swapped_thresholds "slew_lower_threshold_pct_rise : 20.000000000;" "slew_lower_threshold_pct_rise : 90.000000000;"]
} -returnCodes error -match glob -result {*slew thresholds 90.0 and 80.0 percent of the rise are out of order*}

test liberty-6.4 {a cell that is never closed fails} -body {
    set library [::busladder::liberty::library [::liberty_test::garble open_cell "\n    \}\n\}\n" "\n"]]
    ::busladder::liberty::cell $library case__einvp_1
} -returnCodes error -match glob -result {*case__einvp_1 is never closed*}

test liberty-6.5 {a value that is no number fails} -body {
    set library [::busladder::liberty::library [::liberty_test::garble bad_value "0.2000000000, 0.2600000000, 0.6000000000" "0.2000000000, O.26, 0.6000000000"]]
    ::busladder::liberty::arc $library case__buf_1 A X {}
} -returnCodes error -match glob -result {*'O.26' is not a number*}

test liberty-6.6 {a row of values shorter than the load index fails} -body {
    set library [::busladder::liberty::library [::liberty_test::garble short_row "\"0.2000000000, 0.2600000000, 0.6000000000\");\n                \}\n                cell_fall" "\"0.2000000000, 0.2600000000\");\n                \}\n                cell_fall"]]
    ::busladder::liberty::arc $library case__buf_1 A X {}
} -returnCodes error -match glob -result {*a row of 2 values for 3 loads*}

test liberty-6.7 {an index that does not rise fails} -body {
    set library [::busladder::liberty::library [::liberty_test::garble falling_index "index_2(\"0.0010000000, 0.0100000000, 0.1000000000\");\n                    values(\"0.0200000000" "index_2(\"0.0010000000, 0.1000000000, 0.0100000000\");\n                    values(\"0.0200000000"]]
    ::busladder::liberty::arc $library case__buf_1 A X {}
} -returnCodes error -match glob -result {*an index that does not rise*}

test liberty-6.8 {a string that is never closed fails} -body {
    ::busladder::liberty::library [::liberty_test::garble open_string {function : "(A)";} {function : "(A);}]
    ::busladder::liberty::cell [::busladder::liberty::library [file join $::liberty_test::work open_string.lib]] case__buf_1
} -returnCodes error -match glob -result {*never closed*}

test liberty-6.9 {a gzip file that does not unpack fails} -body {
    set path [file join $::liberty_test::work broken.lib.gz]
    set handle [open $path wb]
    puts -nonewline $handle "not a gzip stream"
    close $handle
    ::busladder::liberty::library $path
} -returnCodes error -match glob -result {*broken.lib.gz does not unpack*}

test liberty-6.10 {a gzip file is read like a plain one} -body {
    set handle [open [file join $::liberty_test::cases case.lib] rb]
    set text [read $handle]
    close $handle
    set path [file join $::liberty_test::work packed.lib.gz]
    set handle [open $path wb]
    puts -nonewline $handle [zlib gzip $text]
    close $handle
    set arc [::busladder::liberty::arc [::busladder::liberty::library $path] case__buf_1 A X {}]
    lindex [dict get $arc cell_fall values] 0 0
} -result 3e-11

namespace eval ::liberty_test {
    file delete -force $work
}
namespace delete ::liberty_test

cleanupTests
