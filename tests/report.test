package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::report

namespace eval ::report_test {

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable counted {} lines {} wires {}
}

# nonzero bins of a histogram
proc ::report_test::filled {counted} {
    set filled {}
    dict for {k count} [dict get $counted bins] {
        if {$count} {
            lappend filled $k $count
        }
    }
    return [list [dict get $counted below] $filled [dict get $counted above]]
}

namespace eval ::report_test {

    # bins of 1 percent

    test report-1.1 {a value on a bin edge counts in the bin above it} -body {
        filled [::busladder::report::histogram {0.0 1.0 -1.0 -0.5 0.999 -0.0} -2 2]
    } -result {0 {-1 2 0 3 1 1} 0}

    test report-1.2 {values past either end of the span count below or above it} -body {
        filled [::busladder::report::histogram {-2.0 -2.0001 2.0 1.9999 50 -50} -2 2]
    } -result {2 {-2 1 1 1} 2}

    test report-1.3 {no value at all fails} -body {
        ::busladder::report::histogram {} -2 2
    } -returnCodes error -result {report: no value to bin}

    test report-1.4 {a value that is not a number fails} -body {
        ::busladder::report::histogram {1.0 abc} -2 2
    } -returnCodes error -result {report: 'abc' is not a number to bin}

    test report-1.5 {a NaN fails} -body {
        ::busladder::report::histogram {1.0 NaN} -2 2
    } -returnCodes error -result {report: 'NaN' is not a number to bin}

    test report-1.6 {a falling or fractional span fails} -body {
        list [catch {::busladder::report::histogram {1.0} 2 -2}] [catch {::busladder::report::histogram {1.0} -2 1.5}] \
            [catch {::busladder::report::histogram {1.0} 2 2}]
    } -returnCodes ok -result {1 1 1}

    # histogram tables

    test report-2.1 {the table runs from the lowest to the highest filled bin of any series} -body {
        ::busladder::report::histogram_lines {a {-2.5 0.5} b {1.5 40}}
    } -result {{| error (%) | a | b |} |---|---|---| {| below -30 | 0 | 0 |} {| -3 to -2 | 1 | 0 |} {| -2 to -1 | 0 | 0 |} {| -1 to 0 | 0 | 0 |} {| 0 to 1 | 1 | 0 |} {| 1 to 2 | 0 | 1 |} {| 30 and above | 0 | 1 |}}

    test report-2.2 {a table whose values all lie outside the span keeps the rows below and above} -body {
        ::busladder::report::histogram_lines {a {-40} b {45}}
    } -result {{| error (%) | a | b |} |---|---|---| {| below -30 | 1 | 0 |} {| 30 and above | 0 | 1 |}}

    test report-2.3 {an empty series fails} -body {
        ::busladder::report::histogram_lines {a {1.0} b {}}
    } -returnCodes error -result {report: no value to bin}

    # by metal

    test report-3.1 {every held-out point of every wire of a metal lands in its metal's table} -body {
        set wires [list \
            {metal met5 held_errors {{1e9 0.5 -1.5} {2e9 0.7 -1.2}} exp_held_errors {{1e9 -12.0 -8.0} {2e9 -14.0 -9.0}}} \
            {metal met3 held_errors {{1e9 0.1 0.2}} exp_held_errors {{1e9 -0.1 -5.5}}} \
            {metal met5 held_errors {{1e9 1.5 -0.5}} exp_held_errors {{1e9 -3.0 -9.5}}}]
        set lines [::busladder::report::metal_histograms $wires]
        list [lsearch -all -inline -glob $lines "#### *"] [lsearch -all -inline -glob $lines "*held-out points."] \
            [lsearch -all -inline -glob $lines "| -9 to -8 |*"] [lsearch -all -inline -glob $lines "| -6 to -5 |*"]
    } -result {{{#### met3} {#### met5}} {{1 held-out points.} {3 held-out points.}} {{| -9 to -8 | 0 | 0 | 0 | 1 |}} {{| -6 to -5 | 0 | 0 | 0 | 1 |} {| -6 to -5 | 0 | 0 | 0 | 0 |}}}

    # drivers and their causes

    test report-4.1 {a table's median with its signed median, and a table without points} -body {
        set result {medians {cell_rise 12.93 cell_fall 1.5} signed {cell_rise -12.74 cell_fall 0.2}}
        list [::busladder::report::table_medians $result cell_rise] [::busladder::report::table_medians $result cell_fall] \
            [::busladder::report::table_medians $result rise_transition]
    } -result {{12.93 (-12.74)} {1.50 (+0.20)} -}

    test report-4.2 {a switched-off output's least and greatest capacitance beside the Liberty's, in either order} -body {
        set off {state {TE 0} liberty 4.894e-15 low {rise 9.781e-15 fall 9.008e-15} high {rise 7.825e-15 fall 7.816e-15}}
        set swapped {state {TE 0} liberty 4.894e-15 low {rise 7.825e-15 fall 7.816e-15} high {rise 9.008e-15 fall 9.781e-15}}
        list [::busladder::report::off_text [dict create off $off]] [::busladder::report::off_text [dict create off $swapped]] \
            [::busladder::report::off_text {off {}}]
    } -result {{7.82 to 9.78 / 4.89} {7.82 to 9.78 / 4.89} -}

    test report-4.3 {the causes table starts with the cell as compared and names the nearest} -body {
        set probe [dict create cell sky130_fd_sc_hd__clkbuf_4 corner ss_n40C_1v44 above {{cell_fall 12.74 % (signed +12.74 %)}} \
            median 6.07 signed {cell_rise 2.3 cell_fall 12.74 rise_transition 5.58 fall_transition 10.71} strongest stage_A_p \
            runs [list [dict create name stage_A_p description "PMOS widened" median 2.94 \
                signed {cell_rise 3.22 cell_fall 2.51 rise_transition 5.62 fall_transition 0.41}]]]
        lrange [::busladder::report::causes_lines [list $probe]] 2 end
    } -result {{Above the aim: cell_fall 12.74 % (signed +12.74 %). The nearest to the kit on every table is stage_A_p.} {} {| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |} |---|---|---|---|---|---|---| {| none | 6.07 | +2.30 | +12.74 | +5.58 | +10.71 | the cell as compared |} {| stage_A_p | 2.94 | +3.22 | +2.51 | +5.62 | +0.41 | PMOS widened |} {}}

    test report-4.4 {a candidate with unsettled points says so} -body {
        set probe [dict create cell c corner tt above {} median 6.0 signed {cell_rise 1.0} strongest none \
            runs [list [dict create name slow description "a change" median 7.0 signed {cell_rise 2.0} unsettled 2]]]
        lindex [::busladder::report::causes_lines [list $probe]] end-1
    } -result {| slow | 7.00 | +2.00 | - | - | - | a change, 2 points unsettled and left out |}
}

namespace delete ::report_test
cleanupTests
