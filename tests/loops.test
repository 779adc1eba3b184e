package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::loops
package require busladder::bench
package require busladder::report

namespace eval ::loops_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases loops]
    variable pi [expr {acos(-1.0)}]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable data {} sets {} reference {} fitted {} table {} fit {} values {} folder {} model {} text {}
    variable response {} expected {} result {} options {} path {} handle {} lines {} rows {} row {}
    variable figures {} outcome {} written {} other {} missed {} none {} key {} worst {} name {} value {}
    variable omega {} frequency {} r {} l {} measured_r {} measured_l {} candidate {} order {} score {}
    variable loop {} corner {} saved {}
}

proc ::loops_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# worst Table I error of a refit, within 1 percent
proc ::loops_test::worst_within {fit} {
    if {abs([dict get $fit worst]) <= 1.0} {
        return ok
    }
    return "worst [dict get $fit worst] percent in [dict get $fit worst_name]"
}

# solved responses as ngspice would print them
# R and the reactance omega L are rounded, since those are the printed columns, and L is taken back from
# the rounded reactance.
proc ::loops_test::rounded {data digits} {
    set responses {}
    dict for {name points} [dict get $data responses] {
        dict set responses $name [lmap point $points {
            lassign $point frequency r l
            set omega [expr {2.0 * acos(-1.0) * $frequency}]
            set reactance [format %.*e [expr {$digits - 1}] [expr {$omega * $l}]]
            list $frequency [format %.*e [expr {$digits - 1}] $r] [expr {$reactance / $omega}]
        }]
    }
    dict set data responses $responses
    return $data
}

proc ::loops_test::read_points {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        lappend points $line
    }
    return $points
}

# wire outcome for the figures and the report rows
proc ::loops_test::wire {name accepted loops r_err l_err pivot} {
    dict create name $name accepted $accepted loops $loops r_err $r_err l_err $l_err pivot $pivot \
        tuning_error 0.125 iterations 3 dropped {} failure {}
}

# the solved Table I and the fitted wire are kept for the tests after the one that makes them. They are
# made in a test's setup, so that an ngspice failure shows as a failed test and not as a file that stops.
namespace eval ::loops_test {

    # Table I reader

    test loops-1.1 {the fixture gives every parameter of Table I once} -body {
        set table [::busladder::loops::table_one]
        list [dict size $table] [expr {[lsort [dict keys $table]] eq [lsort $::busladder::loops::names]}]
    } -result {17 1}

    test loops-1.2 {values are in SI per metre, by hand} -body {
        set table [::busladder::loops::table_one]
        list [relative [dict get $table L_1,0] 1.314e-6 1e-12] [relative [dict get $table R_s,1] 73390.0 1e-12] \
            [relative [dict get $table M_1s,1] 4.806e-7 1e-12]
    } -result {ok ok ok}

    test loops-1.3 {a missing file fails} -body {
        ::busladder::loops::table_one [file join $cases no_such_table.txt]
    } -returnCodes error -result {loops: the Table I file no_such_table.txt is missing}

    test loops-1.4 {a line of two fields fails} -body {
        ::busladder::loops::table_one [file join $cases table_two_fields.txt]
    } -returnCodes error -result {loops: table_two_fields.txt line 1 is not a name, a value and a unit: L_1,0 13.14}

    test loops-1.5 {a name outside Table I fails} -body {
        ::busladder::loops::table_one [file join $cases table_unknown_name.txt]
    } -returnCodes error -result {loops: table_unknown_name.txt line 2 names no parameter of Table I: L_3,0}

    test loops-1.6 {a name given twice fails} -body {
        ::busladder::loops::table_one [file join $cases table_given_twice.txt]
    } -returnCodes error -result {loops: table_given_twice.txt gives L_1,0 twice}

    test loops-1.7 {a resistance in nH/cm fails} -body {
        ::busladder::loops::table_one [file join $cases table_wrong_unit.txt]
    } -returnCodes error -result {loops: table_wrong_unit.txt gives R_1,0 in nH/cm}

    test loops-1.8 {a value that is not a number fails} -body {
        ::busladder::loops::table_one [file join $cases table_not_a_number.txt]
    } -returnCodes error -result {loops: table_not_a_number.txt gives L_1,0 as '13.l4', not a positive number}

    test loops-1.9 {a zero value fails} -body {
        ::busladder::loops::table_one [file join $cases table_zero.txt]
    } -returnCodes error -result {loops: table_zero.txt gives R_1,0 as '0', not a positive number}

    test loops-1.10 {a negative value fails} -body {
        ::busladder::loops::table_one [file join $cases table_negative.txt]
    } -returnCodes error -result {loops: table_negative.txt gives M_12 as '-10.92', not a positive number}

    test loops-1.11 {a missing parameter fails} -body {
        ::busladder::loops::table_one [file join $cases table_missing_parameter.txt]
    } -returnCodes error -result {loops: table_missing_parameter.txt has no M_2s,2}

    test loops-1.12 {errors carry the stage code} -body {
        catch {::busladder::loops::table_one [file join $cases table_zero.txt]} result options
        dict get $options -errorcode
    } -result {BUSLADDER LOOPS}

    test loops-1.13 {the synthesised model gives the table back by name} -body {
        set table [::busladder::loops::table_one]
        set values [::busladder::loops::parameters [::busladder::loops::synthesise $table]]
        set result {}
        dict for {name value} $table {
            if {[dict get $values $name] != $value} {
                lappend result $name
            }
        }
        list [dict size $values] $result
    } -result {17 {}}

    test loops-1.14 {a value with an open brace or in hexadecimal fails} -body {
        lmap value [list "\{13.14" 0x10] {
            set path [makeFile "L_1,0 $value nH/cm" table_odd.txt]
            list [catch {::busladder::loops::table_one $path} result] \
                [expr {$result eq "loops: table_odd.txt gives L_1,0 as '$value', not a positive number"}]
        }
    } -cleanup {
        removeFile table_odd.txt
    } -result {{1 1} {1 1}}

    # Table I recovery

    test loops-2.1 {the ngspice solution of Table I refits within 1 percent with a positive definite matrix} -setup {
        set data [::busladder::loops::table_data [makeDirectory loops_table]]
    } -body {
        set fit [::busladder::loops::table_fit $data]
        list [worst_within $fit] [expr {[dict get $fit pivot] > 1e-9}] [dict size [dict get $fit errors]]
    } -result {ok 1 14}

    test loops-2.2 {the solution printed to 9 digits refits within 1 percent} -body {
        worst_within [::busladder::loops::table_fit [rounded $data 9]]
    } -result ok

    # at 7 digits the worst error is about 3e-4 percent, in M_2s,3
    test loops-2.3 {the solution printed to 7 digits refits within 1 percent} -body {
        worst_within [::busladder::loops::table_fit [rounded $data 7]]
    } -result ok

    test loops-2.4 {a table whose loops differ in L_s fails} -body {
        set table [dict get $data table]
        dict set table L_s,2 2e-6
        ::busladder::loops::table_fit [dict replace $data table $table]
    } -returnCodes error -result {loops: the loops of Table I differ in L_s, and one chosen L_s serves them all}

    test loops-2.5 {the worst parameter is the largest error of either sign, in both orders} -body {
        list [::busladder::loops::worst {R_s,1 0.5 M_12 -0.75}] [::busladder::loops::worst {M_12 -0.75 R_s,1 0.5}] \
            [::busladder::loops::worst {R_s,1 0.75 M_12 -0.5}] [::busladder::loops::worst {M_12 -0.5 R_s,1 0.75}]
    } -result {{M_12 -0.75} {M_12 -0.75} {R_s,1 0.75} {R_s,1 0.75}}

    test loops-2.6 {no error or a garbled error fails} -body {
        list [catch {::busladder::loops::worst {}} result] $result \
            [catch {::busladder::loops::worst {M_12 NaN}} result] $result
    } -result {1 {loops: no parameter error to compare} 1 {loops: the error of M_12 is 'NaN', not a number}}

    # AC result file of the coupled deck

    test loops-3.1 {the columns of a result file are z11, z21, z12 and z22 in turn} -body {
        set omega [expr {2.0 * $pi * 1e6}]
        set result [::busladder::loops::coupled_table [file join $cases ac_no_middle.txt] {1e6}]
        lmap name {z11 z21 z12 z22} {
            lassign [lindex [dict get $result $name] 0] frequency r l
            list $r [format %.6e [expr {$l * $omega}]]
        }
    } -result {{7.063000000000000e+03 8.256000e+00} {0.000000000000000e+00 6.861238e+00} {0.000000000000000e+00 6.861238e+00} {2.825000000000000e+04 9.160884e+00}}

    test loops-3.2 {a missing result file fails} -body {
        ::busladder::loops::coupled_table [file join $cases no_such_run.txt] {1e6}
    } -returnCodes error -result {ngspice: result file no_such_run.txt is missing}

    test loops-3.3 {a row of eight columns fails} -body {
        ::busladder::loops::coupled_table [file join $cases ac_wrong_columns.txt] {1e6}
    } -returnCodes error -match glob -result {ngspice: ac_wrong_columns.txt: a row has 8 columns, not 9: *}

    test loops-3.4 {a garbled number fails} -body {
        ::busladder::loops::coupled_table [file join $cases ac_not_a_number.txt] {1e6}
    } -returnCodes error -result {ngspice: ac_not_a_number.txt: unreadable number '9.16o884177875400e+00'}

    # glibc prints a NaN as nan, which Tcl reads as a double
    test loops-3.5 {a nan in the result file fails} -body {
        ::busladder::loops::coupled_table [file join $cases ac_nan.txt] {1e6}
    } -returnCodes error -match glob -result {ngspice: ac_nan.txt: *}

    test loops-3.6 {an empty result file fails} -body {
        ::busladder::loops::coupled_table [file join $cases ac_empty.txt] {1e6}
    } -returnCodes error -result {ngspice: ac_empty.txt holds no rows}

    test loops-3.7 {a result file lacking an asked frequency fails} -body {
        ::busladder::loops::coupled_table [file join $cases ac_no_middle.txt] {1e6 1.25e6 1.584893192461114e6}
    } -returnCodes error -result {loops: ac_no_middle.txt holds no result at 1.25e6 Hz}

    test loops-3.8 {an infinite or hexadecimal number fails} -body {
        lmap word {inf -Inf 0x10} {
            set path [makeFile "1e6 $word 1 0 1 0 1 1 1" ac_odd.txt]
            catch {::busladder::loops::coupled_table $path {1e6}} result
            set result
        }
    } -cleanup {
        removeFile ac_odd.txt
    } -result {{ngspice: ac_odd.txt: unreadable number 'inf'} {ngspice: ac_odd.txt: unreadable number '-Inf'} {ngspice: ac_odd.txt: unreadable number '0x10'}}

    test loops-3.9 {a row holding a brace or a quote fails as a garbled row} -body {
        lmap word [list "\{1" "\"1"] {
            set path [makeFile "1e6 $word 1 0 1 0 1 1 1" ac_odd.txt]
            list [catch {::busladder::loops::coupled_table $path {1e6}} result] \
                [expr {$result eq "ngspice: ac_odd.txt: unreadable number '$word'"}]
        }
    } -cleanup {
        removeFile ac_odd.txt
    } -result {{1 1} {1 1}}

    # loop netlists against ngspice

    # unequal selfs, so a swapped drive or swapped columns would show
    test loops-4.1 {the coupled deck gives R + j w L of each conductor and j w M12 between them, by hand} -setup {
        set folder [makeDirectory loops_pair]
    } -body {
        set model [dict create resistances {100.0 300.0} coupling {{1e-6 4e-7} {4e-7 2e-6}} loops {}]
        set text [::busladder::levy::subckt pair $model {in1 in2 out1 out2 gnd}]
        set result [::busladder::loops::coupled_impedance $folder pair $text {1e9}]
        set omega [expr {2.0 * $pi * 1e9}]
        set values {}
        foreach name {z11 z21 z12 z22} r {100.0 0.0 0.0 300.0} l {1e-6 4e-7 4e-7 2e-6} {
            lassign [lindex [dict get $result responses $name] 0] frequency measured_r measured_l
            lappend values [expr {abs($measured_r - $r) <= 1e-9 * hypot($r, $omega * $l)}] [relative $measured_l $l 1e-9]
        }
        lappend values [dict get $result indefinite]
    } -cleanup {
        removeDirectory loops_pair
    } -result {1 ok 1 ok 1 ok 1 ok 0}

    # a negated coupling leaves the Table I matrix indefinite, and ngspice says so but solves it
    test loops-4.3 {Table I with its first coupling negated is solved, flagged and refitted with M_12 turned round} -setup {
        set folder [makeDirectory loops_indefinite]
    } -body {
        set table [::busladder::loops::table_one]
        set text [::busladder::levy::subckt table_one [::busladder::loops::synthesise $table] {in1 in2 out1 out2 gnd}]
        if {![regsub -line {^(Kc1_c2 Lc1 Lc2 )} $text {\1-} text]} {
            error "no coupling Kc1_c2 in the Table I netlist"
        }
        set sets [::busladder::band::sets 1e11]
        set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]
        set result [::busladder::loops::coupled_impedance $folder table_one $text $frequencies]
        set fit [::busladder::loops::table_fit [dict create table $table sets $sets responses [dict get $result responses]]]
        list [expr {[dict get $result indefinite] > 0}] [dict get $fit worst_name] [format %.4g [dict get $fit worst]] \
            [expr {[dict get $fit pivot] < 0.0}]
    } -cleanup {
        removeDirectory loops_indefinite
    } -result {1 M_12 -200 1}

    # the loop's corner r / l is 5e9 rad/s, near 800 MHz
    test loops-4.2 {the netlist of a one-loop model solves to its own evaluation} -setup {
        set folder [makeDirectory loops_single]
    } -body {
        set model [dict create resistances {1000.0} coupling {{1e-6}} loops {{r 5000.0 l 1e-6 mutuals {5e-7}}}]
        set text [::busladder::levy::subckt single $model {in out gnd}]
        set response [lindex [dict get [::busladder::filament::impedance $folder single [list single $text] {1e9}] single] 0]
        set expected [lindex [::busladder::levy::evaluate $model 0 0 {1e9}] 0]
        list [relative [lindex $response 1] [lindex $expected 1] 1e-9] [relative [lindex $response 2] [lindex $expected 2] 1e-9] \
            [expr {[lindex $expected 1] > 1100.0}]
    } -cleanup {
        removeDirectory loops_single
    } -result {ok ok 1}

    # loop model of one wire

    test loops-5.1 {the made-up two-loop wire is fitted with two loops and accepted} -setup {
        set sets [::busladder::band::sets 1.8e10]
        set reference [read_points [file join $cases two_loops.txt]]
        set fitted [::busladder::loops::wire_fit wire $reference $sets [makeDirectory loops_wire]]
    } -body {
        list [dict get $fitted loops] [dict get $fitted accepted] [dict get $fitted failure]
    } -result {2 1 {}}

    test loops-5.2 {one loop misses 1 percent on the tuning set and two loops meet it} -body {
        lmap candidate [lrange [dict get $fitted candidates] 0 1] {
            lassign $candidate order score
            list $order [expr {$score > 1.0}]
        }
    } -result {{1 1} {2 0}}

    test loops-5.3 {the written netlist of two loops misses the held-out reference by almost nothing} -body {
        list [expr {abs([dict get $fitted r_err]) < 1e-6}] [expr {abs([dict get $fitted l_err]) < 1e-6}] \
            [expr {[llength [dict get $fitted held_errors]] == [llength [dict get $sets held]]}]
    } -result {1 1 1}

    test loops-5.4 {the two loops sit at the made-up corners of 100 MHz and 3 GHz} -body {
        lmap loop [dict get $fitted model loops] corner {3e9 1e8} {
            relative [expr {[dict get $loop r] / [dict get $loop l]}] [expr {2.0 * $pi * $corner}] 1e-6
        }
    } -result {ok ok}

    test loops-5.5 {a reference lacking a tuning frequency fails} -setup {
        set folder [makeDirectory loops_short]
    } -body {
        ::busladder::loops::wire_fit wire [lrange $reference 1 end] $sets $folder
    } -cleanup {
        removeDirectory loops_short
    } -returnCodes error -result {loops: no point at 1000000.0 Hz}

    test loops-5.6 {a wire whose every loop count fails is not written and says why} -setup {
        set saved [list $::busladder::loops::orders $::busladder::levy::most_iterations]
        set ::busladder::loops::orders {1 2}
        set ::busladder::levy::most_iterations 1
        set folder [makeDirectory loops_unsettled]
    } -body {
        set result [::busladder::loops::wire_fit wire $reference $sets $folder]
        list [dict get $result accepted] [dict get $result loops] [dict get $result failure] [dict keys [dict get $result dropped]] \
            [::busladder::loops::write_model $result {name tt_025C_1v80} 1.8e10 $folder]
    } -cleanup {
        lassign $saved ::busladder::loops::orders ::busladder::levy::most_iterations
        removeDirectory loops_unsettled
    } -result {0 {} {no loop count gives a settled, passive fit} {1 2} {}}

    # written loop models

    test loops-6.1 {an accepted model is written per length beside the ladder} -setup {
        set folder [makeDirectory loops_models]
    } -body {
        set path [::busladder::loops::write_model $fitted {name tt_025C_1v80} 1.8e10 $folder]
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set expected [format %.15e [lindex [dict get $fitted model resistances] 0]]
        list [lrange [file split $path] end-2 end] [lsearch -inline -glob $lines .subckt*] \
            [string map [list $expected R] [lsearch -inline -glob $lines Rc1*]] \
            [expr {[lsearch -exact $lines ".ends wire_loops"] > 0}]
    } -cleanup {
        removeDirectory loops_models
    } -result {{models tt_025C_1v80 wire.loops.sp} {.subckt wire_loops in out gnd length=1e-4} {Rc1 in n1 {length*R}} 1}

    test loops-6.2 {the loop inductances are scaled by length too} -setup {
        set folder [makeDirectory loops_models]
    } -body {
        set path [::busladder::loops::write_model $fitted {name tt_025C_1v80} 1.8e10 $folder]
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        llength [lsearch -all -regexp $lines {^L\S+ \S+ \S+ \{length\*\S+\}$}]
    } -cleanup {
        removeDirectory loops_models
    } -result 3

    test loops-6.3 {a missed model writes nothing} -setup {
        set folder [makeDirectory loops_models]
    } -body {
        list [::busladder::loops::write_model [dict replace $fitted accepted 0] {name tt_025C_1v80} 1.8e10 $folder] \
            [file exists [file join $folder models]]
    } -cleanup {
        removeDirectory loops_models
    } -result {{} 0}

    # bench figures

    # the missed wire has the larger errors and the smaller pivot, and must not count
    test loops-7.1 {worst errors and least pivot are over written models only} -body {
        set written [wire first 1 2 -2.0 1.0 0.3]
        set other [wire second 1 3 1.5 -3.0 0.2]
        set missed [wire third 0 4 9.0 -9.0 0.01]
        set figures [::busladder::bench::wirefit_figures [dict create top 1.8e10 unlisted {} \
            results [list $written $other $missed]]]
        lmap key {f_top_ghz r_err_pct l_err_pct min_pivot_ratio unlisted_misses third_r_err_pct} {
            dict get $figures $key
        }
    } -result {18.0 2.0 3.0 0.2 0 9.0}

    test loops-7.2 {the same figures with the written models in the other order} -body {
        set written [wire first 1 2 -2.0 1.0 0.3]
        set other [wire second 1 3 1.5 -3.0 0.2]
        set missed [wire third 0 4 9.0 -9.0 0.01]
        set figures [::busladder::bench::wirefit_figures [dict create top 1.8e10 unlisted {} \
            results [list $missed $other $written]]]
        lmap key {r_err_pct l_err_pct min_pivot_ratio} {
            dict get $figures $key
        }
    } -result {2.0 3.0 0.2}

    test loops-7.3 {a wire with no loop model gives only its written figure} -body {
        set none [dict create name bare accepted 0 loops {} dropped {} failure {no loop count gives a passive fit}]
        set figures [::busladder::bench::wirefit_figures [dict create top 1.8e10 unlisted bare \
            results [list [wire first 1 2 -2.0 1.0 0.3] $none]]]
        list [dict filter $figures key bare_*] [dict get $figures unlisted_misses]
    } -result {{bare_written 0} 1}

    test loops-7.4 {an outcome with no written model fails} -body {
        set none [dict create name bare accepted 0 loops {} dropped {} failure {no loop count gives a passive fit}]
        ::busladder::bench::wirefit_figures [dict create top 1.8e10 unlisted {} \
            results [list [wire third 0 4 9.0 -9.0 0.01] $none]]
    } -returnCodes error -result {bench: no written model gives r_err}

    test loops-7.5 {the Table I figure is the size of the worst signed error} -body {
        lmap worst {-0.25 0.125} {
            dict get [::busladder::bench::loops_figures [dict create worst $worst pivot 0.3 fit_error 1e-6 iterations 3 indefinite 0]] \
                table1_err_pct
        }
    } -result {0.25 0.125}

    test loops-7.6 {a loop model not written needs a miss row of its own, not the ladder's} -body {
        set results {{name met5_w10 accepted 1} {name met3_w0p3 accepted 0} {name met4_w2 accepted 0}}
        ::busladder::bench::unlisted $results {miss:met3_w0p3.loops {listed} miss:met4_w2 {the ladder's row}} .loops
    } -result met4_w2

    # report

    test loops-8.1 {wire rows are written, missed or none, one row a wire} -body {
        set none [dict create name bare accepted 0 loops {} dropped {} failure {no loop count gives a passive fit}]
        ::busladder::report::wirefit_rows [list [wire first 1 2 -2.0 1.0 0.3] [wire third 0 4 9.0 -9.0 0.01] $none]
    } -result {{| first | 2 | -2.00 | +1.00 | 0.125 | 3 | 0.3000 | written |} {| third | 4 | +9.00 | -9.00 | 0.125 | 3 | 0.0100 | missed |} {| bare | none | | | | | | no loop count gives a passive fit |}}

    test loops-8.2 {dropped loop counts are listed by wire} -body {
        list [::busladder::report::wirefit_dropped [list [wire first 1 2 -2.0 1.0 0.3]]] \
            [::busladder::report::wirefit_dropped [list [dict replace [wire first 1 2 -2.0 1.0 0.3] dropped {4 {levy: no fit}}]]]
    } -result {{{Every loop count of every wire gave a passive fit.}} {{Loop counts dropped:} {} {- first, 4 loops: levy: no fit}}}

    test loops-8.3 {the Table I section has one row a parameter, and the loop inductances are chosen} -setup {
        set folder [makeDirectory loops_bench]
    } -body {
        set outcome [::busladder::bench::loops $folder]
        set lines [::busladder::report::loops_lines $outcome]
        set rows [lrange $lines [expr {[lsearch -exact $lines |---|---|---|---|] + 1}] end]
        list [llength $rows] [lmap row [lsearch -all -inline -glob $rows {* | chosen |}] {string trim [lindex [split $row |] 1]}] \
            [lsearch -inline -glob $rows {| R_s,1 | *}]
    } -cleanup {
        removeDirectory loops_bench
    } -match glob -result {17 {L_s,1 L_s,2 L_s,3} {| R_s,1 | 73390 | 73390 | *e-1* |}}
}

removeDirectory loops_table
removeDirectory loops_wire
namespace delete ::loops_test
cleanupTests
