package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::report

namespace eval ::report_test {

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable counted {} lines {} wires {} results {} saved {} folder {} written {} names {} entry {} hd {} hdll {}
    variable corners {} rows {} message {} buses {} timed {} times {} details {} at {}
    variable cases [file join [file dirname [file normalize [info script]]] cases report]
}

# a driver's result with its point on the physical ramp, values in ps
proc ::report_test::pair_result {cell derate shared {top 1.5e10} {median 3.2}} {
    set simulated {}
    dict for {table value} $shared {
        dict set simulated $table [expr {$value * 1e-12}]
    }
    set grid [dict create kind grid simulated {cell_rise 1e-9 cell_fall 1e-9 rise_transition 1e-9 fall_transition 1e-9}]
    return [dict create cell $cell derate $derate median $median edge [expr {$top eq "" ? "" : [dict create f_top $top]}] \
        points [list $grid [dict create kind shared simulated $simulated] $grid]]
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

    # hd against hdll

    test report-5.1 {each library's 20 to 80 percent times, with hdll's table value in brackets} -body {
        set results [list \
            [::report_test::pair_result sky130_fd_sc_hdll__buf_8 0.75 \
                {cell_rise 80.0 rise_transition 172.7 cell_fall 95.0 fall_transition 140.0} 1.2e10 4.1] \
            [::report_test::pair_result sky130_fd_sc_hd__buf_8 1.0 \
                {cell_rise 60.0 rise_transition 90.0 cell_fall 70.0 fall_transition 110.0}]]
        ::busladder::report::pair_rows tt_025C_1v80 $results
    } -result {{| tt_025C_1v80 | buf_8 | 60.0 | 90.0 | 70.0 | 110.0 | 15.00 | 3.20 | 80.0 | 129.5 (172.7) | 95.0 | 105.0 (140.0) | 12.00 | 4.10 |}}

    test report-5.2 {a missing twin, an edge that did not settle and a driver without f_top are dashes} -body {
        set results [list [::report_test::pair_result sky130_fd_sc_hdll__inv_6 0.75 {cell_rise 50.0 rise_transition 120.0} "" ""]]
        ::busladder::report::pair_rows ss_n40C_1v44 $results
    } -result {{| ss_n40C_1v44 | inv_6 | - | - | - | - | - | - | 50.0 | 90.0 (120.0) | - | - | - | - |}}

    test report-5.3 {the header states the physical ramp and load as the drivers hold them} -setup {
        set saved $::busladder::drivers::physical
    } -body {
        set lines [list [lindex [::busladder::report::pair_header] 0]]
        set ::busladder::drivers::physical {75e-12 20e-15}
        lappend lines [lindex [::busladder::report::pair_header] 0]
        lmap line $lines {regexp -inline {a full swing of [^,]*, into [^.]*} $line}
    } -cleanup {
        set ::busladder::drivers::physical $saved
    } -result {{{a full swing of 166.7 ps (100 ps from 20 to 80 percent), into 50 fF}} {{a full swing of 125.0 ps (75 ps from 20 to 80 percent), into 20 fF}}}

    # trunks

    # hdll's 97.1 ps from 20 to 80 percent over its derate of 0.75 is 129.5 ps in its table
    test report-6.1 {the trunk table sets hd against hdll per edge, with hdll's table slew and the worse ratio} -body {
        set rows [list [dict create length 5e-3 edge rise sections 30 ladder_delay 715.6e-12 ladder_slew 935.6e-12 \
                rc_delay 715.7e-12 delay_ratio 0.2 slew_ratio 0.1] \
            [dict create length 5e-3 edge fall sections 30 ladder_delay 330.3e-12 ladder_slew 394.3e-12 \
                rc_delay 330.4e-12 delay_ratio 0.05 slew_ratio 0.3]]
        set other [list [dict create length 5e-3 edge fall sections 29 ladder_delay 341.0e-12 ladder_slew 97.1e-12 \
                rc_delay 341.1e-12 delay_ratio 0.01 slew_ratio 0.02] \
            [dict create length 5e-3 edge rise sections 29 ladder_delay 720.0e-12 ladder_slew 950.0e-12 \
                rc_delay 720.2e-12 delay_ratio 0.4 slew_ratio 0.03]]
        set trunks [list \
            [dict create driver sky130_fd_sc_hdll__inv_6 receiver sky130_fd_sc_hdll__clkbuf_4 wire met5_w3p2 derate 0.75 rows $other] \
            [dict create driver sky130_fd_sc_hd__inv_6 receiver sky130_fd_sc_hd__inv_6 wire met5_w3p2 derate 1.0 rows $rows]]
        ::busladder::report::trunk_pair_rows $trunks
    } -result {{| inv_6 | met5_w3p2 | 5 | inv_6 | 30 | 715.6 / 330.3 | 935.6 / 394.3 | 715.7 / 330.4 | 0.3000 | clkbuf_4 | 29 | 720.0 / 341.0 | 950.0 / 97.1 | 1266.7 / 129.5 | 720.2 / 341.1 | 0.4000 |}}

    test report-6.2 {a driver of one library alone leaves dashes for the other} -body {
        set rows [list [dict create length 1.5e-3 edge rise sections 9 ladder_delay 1e-10 ladder_slew 2e-10 \
            rc_delay 1e-10 delay_ratio 0.0 slew_ratio 0.0]]
        ::busladder::report::trunk_pair_rows [list [dict create driver sky130_fd_sc_hd__buf_8 \
            receiver sky130_fd_sc_hd__clkbuf_4 wire met4_w2 derate 1.0 rows $rows]]
    } -result {{| buf_8 | met4_w2 | 1.5 | clkbuf_4 | 9 | - | - | - | 0.0000 | - | - | - | - | - | - | - |}}

    # paths

    test report-7.1 {the cost map lists the output above 10 percent and names the largest cost, in both orders} -body {
        set found {}
        foreach costs {{3.0 -12.0} {-12.0 3.0}} {
            set tasks {}
            foreach cost $costs wire {met5_w3p2 met3_w0p3} {
                set row [dict create tap far edge rise sta 1e-10 rc 1e-10 ladder [expr {1e-10 * (1 + $cost / 100.0)}] \
                    arrival_error 0.0 arrival_size 0.0 cost $cost cost_size [expr {abs($cost)}]]
                lappend tasks [dict create driver sky130_fd_sc_hd__inv_6 wire $wire failure "" paths [list \
                    [dict create length 5e-3 state timed rows [list $row] arrival_error 0.0 tap_error 0.0 cost_size [expr {abs($cost)}]]]]
            }
            lassign [::busladder::report::cost_map [list [dict create corner tt_025C_1v80 paths $tasks]]] rows largest
            lappend found [llength $rows] [dict get $largest wire] [dict get $largest cost]
        }
        set found
    } -result {1 met3_w0p3 -12.0 1 met5_w3p2 -12.0}

    test report-7.2 {no cost above 10 percent is stated plainly with the largest, and a path past its limits is listed with its load} -body {
        set row [dict create tap quarter edge fall sta 1e-10 rc 1e-10 ladder 1.02e-10 arrival_error 1.0 arrival_size 1.0 cost 2.0 cost_size 2.0]
        set limits [dict create load 709e-15 breaches {{load 709 fF over max_capacitance 543.1 fF}}]
        set tasks [list [dict create driver sky130_fd_sc_hdll__inv_6 wire met5_w10 failure "" paths [list \
            [dict create length 1.5e-3 state timed rows [list $row] arrival_error 1.0 tap_error 1e-7 cost_size 2.0] \
            [dict create length 5e-3 state outside limits $limits]]]]
        set lines [::busladder::report::path_section [list [dict create corner tt_025C_1v80 paths $tasks]]]
        list [lsearch -inline -glob $lines "The inductance cost exceeds*"] [lsearch -inline -glob $lines "| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met5_w10 | 5 |*"] \
            [lsearch -inline -glob $lines "| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 1 | 0 | 1 |*"] \
            [lsearch -inline -glob $lines "Every timed path lies within the bound."]
    } -result {{The inductance cost exceeds 10 percent on no timed path of any driver, metal, length or corner. The largest is +2.000 percent (sky130_fd_sc_hdll__inv_6, met5_w10, 1.5 mm, quarter output, fall edge, at tt_025C_1v80).} {| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met5_w10 | 5 | 709.0 | load 709 fF over max_capacitance 543.1 fF |} {| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 1 | 0 | 1 | 1.00 (met5_w10, 1.5 mm) | 1.0e-07 (met5_w10, 1.5 mm) | 2.000 (met5_w10, 1.5 mm) | none |} {Every timed path lies within the bound.}}

    test report-7.3 {a path just past the arrival bound is listed as missed with its worst output, one just inside stays timed} -body {
        set tasks {}
        foreach error {9.99 10.01} wire {met5_w3p2 met4_w0p3} {
            set rows [list [dict create tap quarter edge rise sta 0.9e-10 rc 1e-10 ladder 1e-10 arrival_error -1.0 arrival_size 1.0 cost 0.0 cost_size 0.0 \
                    driver_error -1e-12 wire_error 0.0 receiver_error -9e-12] \
                [dict create tap far edge fall sta 1e-10 rc [expr {1e-10 / (1 - $error / 100.0)}] ladder 1e-10 arrival_error -$error \
                    arrival_size $error cost 0.0 cost_size 0.0 driver_error -1.0e-12 wire_error -0.1e-12 receiver_error -10.0e-12]]
            lappend tasks [dict create driver sky130_fd_sc_hd__inv_6 wire $wire failure "" paths [list \
                [dict create length 0.75e-3 state timed rows $rows arrival_error $error tap_error 0.0 cost_size 0.0]]]
        }
        set entries [::busladder::report::path_entries $tasks]
        list [lmap entry $entries {dict get $entry state}] [::busladder::report::missed_lines tt_025C_1v80 $entries]
    } -result {{timed missed} {{| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 0.75 | far fall | 100.0 | 111.1 | -10.01 | receiver stage -10.0 ps of -11.1 ps |}}}

    test report-7.4 {a missed path's worst output is found with it first and last} -body {
        set found {}
        foreach order {{0 1} {1 0}} {
            set rows [list [dict create tap quarter edge rise sta 1e-10 rc 1.05e-10 arrival_error -4.76 arrival_size 4.76 \
                    driver_error -5e-12 wire_error 0.0 receiver_error 0.0] \
                [dict create tap far edge fall sta 1e-10 rc 1.2e-10 arrival_error -16.67 arrival_size 16.67 \
                    driver_error -1e-12 wire_error -1e-12 receiver_error -18e-12 split {slew -1e-12 cell -8e-12 waveform -9e-12}]]
            set rows [list [lindex $rows [lindex $order 0]] [lindex $rows [lindex $order 1]]]
            set entry [dict create driver sky130_fd_sc_hd__inv_6 wire met4_w0p3 length 3e-3 state missed rows $rows]
            lappend found {*}[::busladder::report::missed_lines ss_n40C_1v44 [list $entry]]
        }
        set found
    } -result {{| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 3 | far fall | 100.0 | 120.0 | -16.67 | receiver stage -18.0 ps of -20.0 ps, receiver parts slew -1.0, cell -8.0 and waveform -9.0 ps |} {| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 3 | far fall | 100.0 | 120.0 | -16.67 | receiver stage -18.0 ps of -20.0 ps, receiver parts slew -1.0, cell -8.0 and waveform -9.0 ps |}}

    test report-7.5 {the stage that carries an output is its largest error in magnitude, with the driver's and the wire's first} -body {
        set found {}
        foreach errors {{-30e-12 20e-12 -5e-12} {1e-12 -25e-12 3e-12} {2e-12 1e-12 40e-12}} {
            lassign $errors driver wire receiver
            lappend found [::busladder::report::carried [dict create sta 1e-10 rc 1e-10 driver_error $driver wire_error $wire receiver_error $receiver]]
        }
        set found
    } -result {{driver stage -30.0 ps of +0.0 ps} {wire stage -25.0 ps of +0.0 ps} {receiver stage +40.0 ps of +0.0 ps}}

    # stages, derate and calculators

    test report-8.1 {the stage table gives each stage's error largest in magnitude, in both orders} -body {
        set rows [list [dict create tap far edge fall driver_error 5e-12 wire_error -1e-12 receiver_error -40e-12 driver_slew_error 2e-12 tap_slew_error 3e-12] \
            [dict create tap far edge rise driver_error -13e-12 wire_error 0.5e-12 receiver_error 10e-12 driver_slew_error -4e-12 tap_slew_error -1e-12]]
        set found {}
        foreach order [list $rows [lreverse $rows]] {
            set entries [list [dict create driver sky130_fd_sc_hd__inv_6 state timed needed_derate 1.02 arrival_error 3.5 rows [lrange $order 0 0]] \
                [dict create driver sky130_fd_sc_hd__inv_6 state missed needed_derate 1.12 arrival_error 11.0 rows [lrange $order 1 1]] \
                [dict create driver sky130_fd_sc_hd__inv_6 state outside]]
            lappend found {*}[::busladder::report::stage_lines tt_025C_1v80 $entries]
        }
        set found
    } -result {{| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 2 | 11.00 | -13.0 | -1.0 | -40.0 | -4.0 | +3.0 |} {| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 2 | 11.00 | -13.0 | -1.0 | -40.0 | -4.0 | +3.0 |}}

    test report-8.2 {the derate table names the output that sets the factor, outputs left short and a library with no timed path} -body {
        set row [dict create driver sky130_fd_sc_hd__inv_6 wire met3_w0p3 length 0.75e-3 tap quarter edge fall needed_derate 1.1234]
        ::busladder::report::derate_lines ss_n40C_1v44 [list [dict create library hd paths 38 outputs 152 factor 1.13 row $row short {}] \
            [dict create library hdll paths 36 outputs 144 factor 1.12 row $row short {a b}] [dict create library hdll paths 0]]
    } -result {{| ss_n40C_1v44 | hd | 1.13 | sky130_fd_sc_hd__inv_6, met3_w0p3, 0.75 mm, quarter fall, ratio 1.1234 | 38 | 152 | every one |} {| ss_n40C_1v44 | hdll | 1.12 | sky130_fd_sc_hd__inv_6, met3_w0p3, 0.75 mm, quarter fall, ratio 1.1234 | 36 | 144 | 2 short |} {| ss_n40C_1v44 | hdll | - | no timed path | 0 | 0 | - |}}

    test report-8.3 {the calculator table puts the default first, and marks a calculator that warned or did not run} -body {
        set entry [dict create driver sky130_fd_sc_hd__inv_6 wire met5_w3p2 length 5e-3 state timed arrival_error 5.98 \
            calculators {prima {arrival_error -5.98} arnoldi {warning {Warning 1: made up}} dmp_ceff_elmore {arrival_error -5.98}}]
        set names [::busladder::report::calculator_names [list [dict create paths [list [dict create driver sky130_fd_sc_hd__inv_6 wire met5_w3p2 failure "" paths [list $entry]]]]]]
        list $names [::busladder::report::calculator_lines tt_025C_1v80 [list $entry [dict create driver x state outside]] [concat $names unit]]
    } -result {{dmp_ceff_elmore arnoldi prima} {{| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met5_w3p2, 5 mm | -5.98 | warned | -5.98 | not run |}}}

    # hd against hdll

    # a trunk of one driver with its worse delay at each length in ps, rise 10 ps below fall
    proc twin {driver receiver delays} {
        set rows {}
        foreach length {1.5e-3 5e-3} delay $delays {
            foreach edge {rise fall} shift {10e-12 0} {
                lappend rows [dict create length $length edge $edge sections 10 ladder_delay [expr {$delay * 1e-12 - $shift}] \
                    ladder_slew 100e-12 rc_delay 0 delay_ratio 0 slew_ratio 0]
            }
        }
        return [dict create driver $driver receiver $receiver wire met5_w3p2 rows $rows]
    }

    test report-9.1 {a pair's row is at the length where the twins differ most, and names the twin faster at every length, in both orders} -body {
        set hd [twin sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 {100 400}]
        set hdll [twin sky130_fd_sc_hdll__buf_8 sky130_fd_sc_hdll__clkbuf_4 {120 420}]
        list {*}[::busladder::report::decision_rows tt_025C_1v80 [list $hd $hdll]] {*}[::busladder::report::decision_rows tt_025C_1v80 [list $hdll $hd]]
    } -result {{| tt_025C_1v80 | buf_8 | met5_w3p2 | clkbuf_4 | hd | 1.5 | 90.0 / 100.0 | 110.0 / 120.0 | 100.0 / 100.0 | 100.0 / 100.0 | +20.00 |} {| tt_025C_1v80 | buf_8 | met5_w3p2 | clkbuf_4 | hd | 1.5 | 90.0 / 100.0 | 110.0 / 120.0 | 100.0 / 100.0 | 100.0 / 100.0 | +20.00 |}}

    test report-9.2 {twins that trade places name neither, and a driver whose twin did not run says so} -body {
        set hd [twin sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__inv_6 {100 400}]
        set hdll [twin sky130_fd_sc_hdll__inv_6 sky130_fd_sc_hdll__clkbuf_4 {95 480}]
        list {*}[::busladder::report::decision_rows ss_n40C_1v44 [list $hd $hdll]] \
            {*}[::busladder::report::decision_rows ss_n40C_1v44 [list [twin sky130_fd_sc_hdll__nand2_4 sky130_fd_sc_hdll__inv_6 {100 400}]]]
    } -result {{| ss_n40C_1v44 | inv_6 | met5_w3p2 | clkbuf_4 / inv_6 | neither at every length | 5 | 390.0 / 400.0 | 470.0 / 480.0 | 100.0 / 100.0 | 100.0 / 100.0 | +20.00 |} {| ss_n40C_1v44 | nand2_4 | met5_w3p2 | inv_6 | only hdll ran | - | - | - | - | - | - |}}

    # the whole summary

    # a made-up corner of the main job with a missed driver, a missed path and its derate
    proc corner {} {
        set drivers [list [dict create cell sky130_fd_sc_hd__clkbuf_4 passed 0 median 5.97 medians {cell_fall 13.0 cell_rise 1.5} \
            misses {{cell_fall median 13.00 %}}]]
        set wires [list [dict create name met5_w3p2 accepted 1 r_err -1.07 l_err 0.2]]
        set loops [list [dict create name met5_w3p2 accepted 1]]
        set row [dict create tap quarter edge fall sta 600e-12 rc 690e-12 ladder 690e-12 arrival_error -13.04 arrival_size 13.04 \
            cost 0.0 cost_size 0.0 driver_error 5e-12 wire_error -1e-12 receiver_error -94e-12 driver_slew_error 1e-12 \
            tap_slew_error 2e-12 needed_derate 1.16 split {slew -2e-12 cell -30e-12 waveform -62e-12}]
        set path [dict create length 0.75e-3 state missed rows [list $row] arrival_error 13.04 tap_error 1e-7 cost 0.0 \
            cost_size 0.0 needed_derate 1.16 calculators {dmp_ceff_elmore {arrival_error -13.04}}]
        set outside [dict create length 5e-3 state outside limits {load 709e-15 breaches {{load 709 fF over max_capacitance 543.1 fF}}}]
        set tasks [list [dict create driver sky130_fd_sc_hd__inv_6 wire met5_w3p2 failure "" seconds_total 12.0 paths [list $path $outside $outside]]]
        set derate [list [dict create library hd paths 1 outputs 1 factor 1.16 row [dict merge $row {driver sky130_fd_sc_hd__inv_6 wire met5_w3p2 length 0.75e-3}] \
            short {} seconds_total 1.5]]
        set trunks [list [twin sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4 {100 400}] [twin sky130_fd_sc_hdll__inv_6 sky130_fd_sc_hdll__clkbuf_4 {120 420}]]
        set trunks [lmap trunk $trunks {dict merge $trunk {failure "" over {} seconds_total 20.0}}]
        lappend trunks [dict create driver sky130_fd_sc_hd__inv_6 receiver sky130_fd_sc_hd__clkbuf_4 wire met3_w0p3 rows {} \
            failure "no ladder" over {{length 5e-3}} seconds_total 0.0]
        return [dict create corner tt_025C_1v80 drivers [dict create results $drivers] wires $wires loops $loops trunks $trunks \
            trunk_corner {seconds 5.0} paths $tasks derate $derate tech_seconds 1.0 ladder_seconds 2.0 drivers_seconds 3.0 \
            causes_seconds 4.0 wirefit_seconds 5.0]
    }

    test report-10.2 {a summary of a made-up corner gives the twins, the missed driver and path with its stage and parts, the derate and the times} -body {
        set lines [::busladder::report::summary_lines [list [corner]] {seconds 1.0} {seconds 2.0} made_up "Produced here" 100.0]
        list [lsearch -inline -glob $lines "| tt_025C_1v80 | inv_6 | met5_w3p2 |*"] [lsearch -inline -glob $lines "| tt_025C_1v80 | inv_6 | met3_w0p3 |*"] \
            [lsearch -inline -glob $lines "| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 |*"] \
            [lsearch -inline -glob $lines "| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 1 |*"] [lsearch -inline -glob $lines "| tt_025C_1v80 | hd |*"] \
            [lsearch -inline -glob $lines "| tt_025C_1v80 | 1 | 2 |*"] [lsearch -inline -glob $lines "| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 2 paths*"] \
            [lindex $lines end]
    } -result {{| tt_025C_1v80 | inv_6 | met5_w3p2 | clkbuf_4 | hd | 1.5 | 90.0 / 100.0 | 110.0 / 120.0 | 100.0 / 100.0 | 100.0 / 100.0 | +20.00 |} {| tt_025C_1v80 | inv_6 | met3_w0p3 | clkbuf_4 | no length that both ran | - | - | - | - | - | - |} {| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 5.97 | cell_fall | cell_fall median 13.00 % |} {| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 1 | met5_w3p2 0.75 mm, quarter fall | -13.04 | receiver stage -94.0 ps of -90.0 ps, receiver parts slew -2.0, cell -30.0 and waveform -62.0 ps |} {| tt_025C_1v80 | hd | 1.16 | sky130_fd_sc_hd__inv_6, met5_w3p2, 0.75 mm, quarter fall, ratio 1.1600 | 1 | 1 | every one |} {| tt_025C_1v80 | 1 | 2 | 3 | 4 | 5 | 40 | 5 | 12 | 2 | - | 74 |} {| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 2 paths outside the limits, 1 trunk failed, 1 trunk over 40 sections |} {The slab and loops benches took 3.0 s, every bench and task 76 s single-thread, and the run 100 s of wall time.}}

    test report-10.3 {the work folder's tables of the same corner hold the per-path row with its stage and parts} -body {
        set lines [::busladder::report::path_section [list [corner]]]
        lsearch -inline -glob $lines "| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met5_w3p2 | 0.75 | quarter fall |*"
    } -result {| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met5_w3p2 | 0.75 | quarter fall | 600.0 | 690.0 | -13.04 | receiver stage -94.0 ps of -90.0 ps, receiver parts slew -2.0, cell -30.0 and waveform -62.0 ps |}

    # the summary's size

    test report-10.1 {a summary just past its limit fails and is left in the work folder, one at the limit is written} -setup {
        set saved $::busladder::report::summary_limit
        set folder [file join [temporaryDirectory] report-[pid]]
        file delete -force $folder
    } -body {
        set ::busladder::report::summary_limit 100
        set lines [list [string repeat a 49] [string repeat b 49]]
        ::busladder::report::place_summary $lines [file join $folder reports] [file join $folder details] made_up
        set written [file size [file join $folder reports summary.md]]
        lappend lines b
        list $written [catch {::busladder::report::place_summary $lines [file join $folder reports2] [file join $folder details] made_up} message] \
            $message [file exists [file join $folder reports2]] [file size [file join $folder details summary.md]]
    } -cleanup {
        set ::busladder::report::summary_limit $saved
        file delete -force $folder
    } -result {100 1 {report: the summary of run made_up takes 102 bytes, more than 100, and was left in work/made_up/report/summary.md} 0 102}

    # sample buses

    # the sample buses of tests/cases/report in the order of the main job's plan
    variable planned {met5_w3p2_s3p2_SS_plane met5_w3p2_s3p2_SS_sub300um_0p01ohmcm met5_w3p2_s3p2_GSG_plane
        met5_w3p2_s3p2_GSG_sub300um_10ohmcm met5_w3p2_s3p2_S_sub300um_0p01ohmcm met5_w3p2_s3p2_S_plane}

    proc write_text {path text} {
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts $handle $text
        close $handle
    }

    # a made-up run's work folder whose run.dict plans these buses at tt_025C_1v80
    # each bus is copied from tests/cases/report without its comment lines, save those left out.
    proc bus_run {folder buses {left_out {}}} {
        variable cases
        file delete -force $folder
        write_text [file join $folder run.dict] [dict create command "bin/busladder run" sample main wall 100.0 \
            buses [dict create tt_025C_1v80 $buses]]
        foreach name $buses {
            if {$name in $left_out} continue
            set handle [open [file join $cases $name.txt]]
            set lines [lsearch -all -inline -not -glob [split [read $handle] \n] "#*"]
            close $handle
            write_text [file join $folder tt_025C_1v80 buses $name result.dict] [join $lines \n]
        }
    }

    proc bus_corners {folder} {
        return [::busladder::report::bus_results [list [dict create corner tt_025C_1v80]] $folder made_up]
    }

    test report-11.1 {the bus table gives every planned bus with its return, counts, changes, hand error and time} -setup {
        set folder [file join [temporaryDirectory] report-buses-[pid]]
        bus_run $folder $planned
    } -body {
        set lines [::busladder::report::bus_summary_lines [bus_corners $folder] made_up]
        lsearch -all -inline -glob $lines "| tt_025C_1v80 | met5_w3p2_s3p2_* | * | 15.00 | *"
    } -cleanup {
        file delete -force $folder
    } -result {{| tt_025C_1v80 | met5_w3p2_s3p2_SS_plane | ideal plane | 15.00 | 384 / 864 / - | 0.214 | - | yes | +0.012 (L12) | 413 |} {| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p01ohmcm | 300 µm of 0.01 Ω cm | 15.00 | 762 / 1582 / 932 | 0.587 | 0.031 | yes | +0.047 (L11) | 1392 |} {| tt_025C_1v80 | met5_w3p2_s3p2_GSG_plane | ideal plane | 15.00 | 576 / 1296 / - | 1.420 | - | no | +0.021 (L11) | 301 |} {| tt_025C_1v80 | met5_w3p2_s3p2_GSG_sub300um_10ohmcm | 300 µm of 10 Ω cm | 15.00 | - | - | - | failed | - | 2 |} {| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | 300 µm of 0.01 Ω cm | 15.00 | 590 / 1210 / 760 | 0.402 | 0.027 | yes | +0.051 (L11) | 688 |} {| tt_025C_1v80 | met5_w3p2_s3p2_S_plane | ideal plane | 15.00 | 192 / 432 / - | 0.188 | - | yes | -0.009 (L11) | 98 |}}

    # the pair's L11 at 1 GHz is 0.52 nH/mm over 0.01 ohm cm and 0.40 nH/mm over the plane, a ratio of 1.3000,
    # and its R11 at 1 GHz 9.30 against 8.95 ohm/mm, a ratio of 1.0391
    test report-11.2 {the substrate table sets the pair and the single wire beside their twins over the plane, as ratios} -setup {
        set folder [file join [temporaryDirectory] report-buses-[pid]]
        bus_run $folder $planned
    } -body {
        set lines [::busladder::report::bus_summary_lines [bus_corners $folder] made_up]
        set found [lsearch -all -inline -glob $lines "| tt_025C_1v80 | met5_w3p2_s3p2_* | ?11 (*"]
        lappend found [lindex $lines end]
    } -cleanup {
        file delete -force $folder
    } -result {{| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p01ohmcm | R11 (Ω/mm) | 9.3 | 8.95 | 1.0391 | 11.2 | 9.4 | 1.1915 | 12 | 9.8 | 1.2245 |} {| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p01ohmcm | L11 (nH/mm) | 0.52 | 0.4 | 1.3000 | 0.44 | 0.395 | 1.1139 | 0.43 | 0.394 | 1.0914 |} {| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | R11 (Ω/mm) | 9.28 | 8.94 | 1.0380 | 11.05 | 9.35 | 1.1818 | 11.8 | 9.7 | 1.2165 |} {| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | L11 (nH/mm) | 0.546 | 0.42 | 1.3000 | 0.46 | 0.415 | 1.1084 | 0.45 | 0.414 | 1.0870 |} {L11 over each substrate is at least L11 over the ideal plane at every frequency of the table, so there the ideal plane is the least inductive return.}}

    test report-11.3 {a plane twin above its substrate bus in L11 turns the statement, and a missing twin leaves dashes} -setup {
        set folder [file join [temporaryDirectory] report-buses-[pid]]
        bus_run $folder $planned
    } -body {
        set corners [bus_corners $folder]
        set buses [lmap bus [dict get [lindex $corners 0] buses] {
            if {[dict get $bus name] eq "met5_w3p2_s3p2_S_plane"} continue
            if {[dict get $bus name] eq "met5_w3p2_s3p2_SS_plane"} {
                dict set bus reference points [lmap point [dict get $bus reference points] {
                    lset point 2 0 0 [expr {[lindex $point 2 0 0] * 1.2}]
                }]
            }
            set bus
        }]
        set lines [::busladder::report::bus_summary_lines [list [dict create corner tt_025C_1v80 buses $buses]] made_up]
        list [lsearch -inline -glob $lines "| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | L11 *"] [lindex $lines end]
    } -cleanup {
        file delete -force $folder
    } -result {{| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | L11 (nH/mm) | 0.546 | - | - | 0.46 | - | - | 0.45 | - | - |} {L11 over the ideal plane exceeds L11 over the substrate in 2 of the 3 comparisons of the table, most for met5_w3p2_s3p2_SS_sub300um_0p01ohmcm at 15 GHz with a ratio of 0.9095, so the table does not show the ideal plane as the least inductive return.}}

    test report-11.4 {a failed bus is listed with its message and a bus not accepted with its change} -setup {
        set folder [file join [temporaryDirectory] report-buses-[pid]]
        bus_run $folder $planned
    } -body {
        set lines [::busladder::report::bus_summary_lines [bus_corners $folder] made_up]
        set found [lsearch -all -inline -glob $lines "| tt_025C_1v80 | met5_w3p2_s3p2_GSG_* | *"]
        lappend found [lsearch -inline -glob [::busladder::report::bus_detail_lines [bus_corners $folder]] "Failed after*"]
    } -cleanup {
        file delete -force $folder
    } -result {{| tt_025C_1v80 | met5_w3p2_s3p2_GSG_plane | ideal plane | 15.00 | 576 / 1296 / - | 1.420 | - | no | +0.021 (L11) | 301 |} {| tt_025C_1v80 | met5_w3p2_s3p2_GSG_sub300um_10ohmcm | 300 µm of 10 Ω cm | 15.00 | - | - | - | failed | - | 2 |} {| tt_025C_1v80 | met5_w3p2_s3p2_GSG_plane | not accepted, the refinement by 1.5 moved R11 by 1.420 percent at 15 GHz |} {| tt_025C_1v80 | met5_w3p2_s3p2_GSG_sub300um_10ohmcm | failed after 2 s: bus: the bus needs 1702 (702 in the conductors, 1000 in the substrate) filaments in its accepted mesh and 3420 (1580 in the conductors, 1840 in the substrate) in its refinement, 2210 at twice the substrate width, past the caps of 800 and 1600, even at the coarsest cell that keeps two layers in each half of the thickness |} {Failed after 2.4 s: bus: the bus needs 1702 (702 in the conductors, 1000 in the substrate) filaments in its accepted mesh and 3420 (1580 in the conductors, 1840 in the substrate) in its refinement, 2210 at twice the substrate width, past the caps of 800 and 1600, even at the coarsest cell that keeps two layers in each half of the thickness}}

    test report-11.5 {a planned bus whose result.dict is missing or unreadable fails the writer with the file's name} -setup {
        set folder [file join [temporaryDirectory] report-buses-[pid]]
    } -body {
        bus_run $folder $planned met5_w3p2_s3p2_S_plane
        set found [list [catch {::busladder::report::write [list [corner]] {seconds 1.0} {seconds 2.0} [file join $folder reports] made_up \
            main 100.0 $folder "bin/busladder run"} message] $message [file exists [file join $folder reports]] [file exists [file join $folder report]]]
        bus_run $folder $planned
        write_text [file join $folder tt_025C_1v80 buses met5_w3p2_s3p2_SS_plane result.dict] "name met5_w3p2_s3p2_SS_plane corner"
        lappend found [catch {bus_corners $folder} message] $message
    } -cleanup {
        file delete -force $folder
    } -result {1 {report: the bus result work/made_up/tt_025C_1v80/buses/met5_w3p2_s3p2_S_plane/result.dict is missing} 0 0 1 {report: the bus result work/made_up/tt_025C_1v80/buses/met5_w3p2_s3p2_SS_plane/result.dict is unreadable, since it gives no name}}

    test report-11.6 {a run whose run.dict plans no bus says in one sentence that it solved none, and its times show no buses} -setup {
        set folder [file join [temporaryDirectory] report-buses-[pid]]
        file delete -force $folder
        write_text [file join $folder run.dict] {command {bin/busladder run} sample main wall 100.0}
    } -body {
        set corners [::busladder::report::bus_results [list [corner]] $folder made_up]
        set lines [::busladder::report::summary_lines $corners {seconds 1.0} {seconds 2.0} made_up "Produced here" 100.0]
        set at [lsearch -exact $lines "## Buses"]
        list [lrange $lines $at [expr {$at + 3}]] [lsearch -inline -glob $lines "| tt_025C_1v80 | 1 | 2 |*"] \
            [lsearch -inline -glob [::busladder::report::bus_detail_lines $corners] "The run*"]
    } -cleanup {
        file delete -force $folder
    } -result {{{## Buses} {} {Run made_up solved no buses, since its run.dict plans no bus task.} {}} {| tt_025C_1v80 | 1 | 2 | 3 | 4 | 5 | 40 | 5 | 12 | 2 | - | 74 |} {The run solved no buses.}}

    test report-11.7 {the bus tasks' times join both run-time tables and the details hold each bus's Z table} -setup {
        set folder [file join [temporaryDirectory] report-buses-[pid]]
        bus_run $folder $planned
    } -body {
        set buses [dict get [lindex [bus_corners $folder] 0] buses]
        set corners [list [dict merge [corner] [dict create buses $buses]]]
        set lines [::busladder::report::summary_lines $corners {seconds 1.0} {seconds 2.0} made_up "Produced here" 100.0]
        set found [list [lsearch -inline -glob $lines "| tt_025C_1v80 | 1 | 2 |*"] [lindex $lines end]]
        set timed [dict create corner tt_025C_1v80 drivers_seconds 3.0 causes_seconds 4.0 tech_seconds 1.0 ladder_seconds 2.0 \
            wirefit_seconds 5.0 wires {} buses $buses]
        set times [::busladder::report::time_lines [list $timed] {seconds 1.0} {seconds 2.0} 100.0]
        lappend found {*}[lsearch -all -inline -glob $times "| tt_025C_1v80 | bus *"] [lindex $times end-1]
        set details [::busladder::report::bus_detail_lines $corners]
        set at [lsearch -exact $details "### met5_w3p2_s3p2_SS_plane at tt_025C_1v80"]
        lappend found {*}[lrange $details [expr {$at + 8}] [expr {$at + 10}]]
    } -cleanup {
        file delete -force $folder
    } -result {{| tt_025C_1v80 | 1 | 2 | 3 | 4 | 5 | 40 | 5 | 12 | 2 | 2895 | 2968 |} {The slab and loops benches took 3.0 s, every bench and task 2971 s single-thread, and the run 100 s of wall time.} {| tt_025C_1v80 | bus met5_w3p2_s3p2_SS_plane | 412.6 |} {| tt_025C_1v80 | bus met5_w3p2_s3p2_SS_sub300um_0p01ohmcm | 1391.8 |} {| tt_025C_1v80 | bus met5_w3p2_s3p2_GSG_plane | 301.4 |} {| tt_025C_1v80 | bus met5_w3p2_s3p2_GSG_sub300um_10ohmcm | 2.4 |} {| tt_025C_1v80 | bus met5_w3p2_s3p2_S_sub300um_0p01ohmcm | 688.0 |} {| tt_025C_1v80 | bus met5_w3p2_s3p2_S_plane | 98.4 |} {| all | benches, total | 2912.6 |} {| frequency (Hz) | R11 (ohm/mm) | R12 (ohm/mm) | R22 (ohm/mm) | L11 (nH/mm) | L12 (nH/mm) | L22 (nH/mm) |} |---|---|---|---|---|---|---| {| 1.0000e+06 | 8.906 | 0 | 8.906 | 0.41 | 0.125 | 0.41 |}}
}

namespace delete ::report_test
cleanupTests
