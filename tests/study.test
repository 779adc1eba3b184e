package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::study
package require busladder::bench
package require busladder::report

namespace eval ::study_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases study]
    variable reference {{1e6 1.0 2e-7} {2e6 2.0 4e-7}}

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable corner {} configuration {} scores {} first {} second {} outcome {} responses {} texts {}
    variable folder {} result {} text {} path {} metals {} lines {} saved {}
}

# a metal table with the minimum widths of the technology LEF and nothing else
proc ::study_test::minimum_widths {met3 met4 met5} {
    dict create met3 [dict create minwidth $met3] met4 [dict create minwidth $met4] met5 [dict create minwidth $met5]
}

# a wire model whose AC runs return their points from the highest frequency down
# every point is R 1 and L 1e-7, so all errors are zero and only the order of the points is wrong.
proc ::study_test::with_points_reversed {script} {
    rename ::busladder::filament::impedance ::busladder::filament::unchanged_impedance
    proc ::busladder::filament::impedance {folder name subckts frequencies {length ""}} {
        set result {}
        foreach {sub text} $subckts {
            dict set result $sub [lreverse [lmap frequency $frequencies {list $frequency 1.0 1e-7}]]
        }
        return $result
    }
    catch {uplevel 1 $script} result options
    rename ::busladder::filament::impedance {}
    rename ::busladder::filament::unchanged_impedance ::busladder::filament::impedance
    return -options $options $result
}

# the ladder of one wire with the inductance matrix of its m = 2, N = 4 candidate made indefinite
proc ::study_test::with_indefinite_candidate {script} {
    rename ::busladder::inductance::matrix ::busladder::inductance::unchanged_matrix
    proc ::busladder::inductance::matrix {kind shapes {folded 0}} {
        set rows [::busladder::inductance::unchanged_matrix $kind $shapes $folded]
        if {[llength $shapes] == 8} {
            lset rows 3 3 [expr {-[lindex $rows 3 3]}]
        }
        return $rows
    }
    catch {uplevel 1 $script} result options
    rename ::busladder::inductance::matrix {}
    rename ::busladder::inductance::unchanged_matrix ::busladder::inductance::matrix
    return -options $options $result
}

proc ::study_test::worst {model reference frequencies} {
    set errors [::busladder::study::errors $model $reference $frequencies]
    list [format %.6g [dict get $errors r]] [dict get $errors r_at] [format %.6g [dict get $errors l]] [dict get $errors l_at]
}

namespace eval ::study_test {

    # worst errors against the reference

    test study-1.1 {R worst at the first point and L worst at the last} -body {
        # R +3 and -2 percent, L +1 and -4 percent
        worst {{1e6 1.03 2.02e-7} {2e6 1.96 3.84e-7}} $reference {1e6 2e6}
    } -result {3 1e6 -4 2e6}

    test study-1.2 {R worst at the last point and L worst at the first} -body {
        # R +2 and -3 percent, L +4 and -1 percent
        worst {{1e6 1.02 2.08e-7} {2e6 1.94 3.96e-7}} $reference {1e6 2e6}
    } -result {-3 2e6 4 1e6}

    test study-1.3 {only the asked frequencies count} -body {
        worst {{1e6 1.03 2.02e-7} {2e6 1.96 3.84e-7}} $reference {2e6}
    } -result {-2 2e6 -4 2e6}

    test study-1.4 {a frequency missing from the model fails} -body {
        ::busladder::study::errors {{1e6 1.03 2.02e-7}} $reference {1e6 2e6}
    } -returnCodes error -result {study: no result at 2e+06 Hz to compare}

    test study-1.5 {a frequency missing from the reference fails} -body {
        ::busladder::study::errors {{1e6 1.03 2.02e-7} {2e6 1.96 3.84e-7}} {{2e6 2.0 4e-7}} {1e6 2e6}
    } -returnCodes error -result {study: no result at 1e+06 Hz to compare}

    test study-1.6 {an empty frequency list fails} -body {
        ::busladder::study::errors {{1e6 1.03 2.02e-7}} $reference {}
    } -returnCodes error -match glob -result {study: *}

    test study-1.7 {a reference value of zero fails} -body {
        ::busladder::study::errors {{1e6 1.03 2.02e-7}} {{1e6 0.0 2e-7}} {1e6}
    } -returnCodes error -match glob -result {study: *}

    test study-1.8 {pointwise errors keep every asked frequency in the asked order, signed} -body {
        lmap point [::busladder::study::pointwise {{1e6 1.03 2.02e-7} {2e6 1.96 3.84e-7}} $reference {2e6 1e6}] {
            lmap value $point {format %.6g $value}
        }
    } -result {{2e+06 -2 -4} {1e+06 3 1}}

    test study-1.9 {pointwise errors fail on a missing point} -body {
        ::busladder::study::pointwise {{1e6 1.03 2.02e-7}} $reference {1e6 2e6}
    } -returnCodes error -result {study: no result at 2e+06 Hz to compare}

    # corners of the locked limits file

    test study-2.1 {the limits file gives three corners in order} -body {
        lmap corner [::busladder::study::corners] {
            dict values [dict filter $corner key name process vdd temp]
        }
    } -result {{tt_025C_1v80 tt 1.8 25} {ss_n40C_1v44 ss 1.44 -40} {ff_100C_1v95 ff 1.95 100}}

    test study-2.2 {a corner is found by name} -body {
        dict get [::busladder::study::corner ff_100C_1v95] temp
    } -result 100

    test study-2.3 {an unknown corner fails} -body {
        ::busladder::study::corner xx_025C_1v80
    } -returnCodes error -result {study: no corner named xx_025C_1v80}

    # spec rows and the pending list

    test study-3.1 {a stretch row does not gate} -body {
        ::busladder::study::gating_rows [list [file join $cases busladder.toml]]
    } -result ladder_resistance

    test study-3.2 {a spec row without a name fails} -body {
        ::busladder::study::gating_rows [list [file join $cases no_name.toml]]
    } -returnCodes error -result {study: no_name.toml: a spec row has no name}

    test study-3.3 {a missing configuration fails} -body {
        ::busladder::study::gating_rows [list [file join $cases absent.toml]]
    } -returnCodes error -result {study: absent.toml is missing}

    test study-3.4 {pending keys that hold a gating row open are found} -body {
        set configuration [file join $cases busladder.toml]
        ::busladder::study::accuracy_pending [file join $cases pending] $configuration \
            [::busladder::study::gating_rows [list $configuration]]
    } -result {busladder:spec:ladder_resistance busladder:spec:* busladder:*}

    # worst over written ladders

    test study-4.1 {worst accepted error when it comes first} -body {
        ::busladder::bench::worst {{accepted 1 r_err -4.0} {accepted 1 r_err 2.0} {accepted 0 r_err 9.0}} r_err
    } -result 4.0

    test study-4.2 {worst accepted error when it comes last} -body {
        ::busladder::bench::worst {{accepted 0 r_err 9.0} {accepted 1 r_err 2.0} {accepted 1 r_err -4.0}} r_err
    } -result 4.0

    test study-4.3 {worst over all results takes the missed one too} -body {
        list [::busladder::bench::worst {{accepted 1 r_err -4.0} {accepted 0 r_err 9.0}} r_err all] \
            [::busladder::bench::worst {{accepted 0 r_err 9.0} {accepted 1 r_err -4.0}} r_err all]
    } -result {9.0 9.0}

    test study-4.4 {no accepted result fails} -body {
        ::busladder::bench::worst {{accepted 0 r_err 9.0}} r_err
    } -returnCodes error -result {bench: no written model gives r_err}

    test study-4.5 {a missed wire without a miss row of its own is unlisted} -body {
        ::busladder::bench::unlisted {{name met5_w10 accepted 1} {name met3_w0p3 accepted 0} {name met4_w2 accepted 0}} \
            {miss:met3_w0p3 {listed with its error} todo:met4_w2 {not a miss row}}
    } -result met4_w2

    test study-4.6 {the ladder figures count each unlisted miss} -body {
        set results {
            {name met5_w10 accepted 1 r_err -4.7 l_err -2.0 mesh_change 0.2 branches 12 exp_r_err -27.2 exp_l_err -10.3}
            {name met3_w0p3 accepted 0 r_err 0.6 l_err 19.2 mesh_change 0.002 branches 8 exp_r_err -0.1 exp_l_err -12.0}
        }
        set listed [::busladder::bench::ladder_figures [dict create results $results top {top 1.76e10} unlisted {}]]
        set unlisted [::busladder::bench::ladder_figures [dict create results $results top {top 1.76e10} unlisted met3_w0p3]]
        list [dict get $listed unlisted_misses] [dict get $unlisted unlisted_misses] [dict get $listed r_err_pct] \
            [dict get $listed l_err_pct] [dict get $listed mesh_change_pct] [dict get $listed met3_w0p3_branches]
    } -result {0 1 4.7 2.0 0.2 8}

    # the peer is judged on every wire, written or not
    test study-4.7 {the peer figures take the worst of every wire, R from the first and L from the second} -body {
        set results {
            {name met5_w10 accepted 1 r_err -4.7 l_err -2.0 mesh_change 0.2 branches 12 exp_r_err -27.2 exp_l_err -10.3}
            {name met3_w0p3 accepted 0 r_err 0.6 l_err 19.2 mesh_change 0.002 branches 8 exp_r_err -0.1 exp_l_err -12.0}
        }
        set listed [::busladder::bench::ladder_figures [dict create results $results top {top 1.76e10} unlisted {}]]
        list [dict get $listed exp_r_err_pct] [dict get $listed exp_l_err_pct] [dict get $listed met5_w10_exp_r_err_pct] \
            [dict get $listed met3_w0p3_exp_l_err_pct]
    } -result {27.2 12.0 27.2 12.0}

    # acceptance against the 5 percent bound

    test study-5.1 {errors on the bound and just inside it are accepted} -body {
        list [::busladder::study::within {r -5.0 l 5.0}] [::busladder::study::within {r 4.99 l -4.99}]
    } -result {1 1}

    test study-5.2 {an R error just past the bound misses, either sign} -body {
        list [::busladder::study::within {r 5.01 l 0.1}] [::busladder::study::within {r -5.01 l 0.1}]
    } -result {0 0}

    test study-5.3 {an L error just past the bound misses, either sign} -body {
        list [::busladder::study::within {r 0.1 l 5.01}] [::busladder::study::within {r 0.1 l -5.01}]
    } -result {0 0}

    # largest pick

    test study-6.1 {the largest value, first and last} -body {
        list [::busladder::study::greatest {18.38 17.62} f_top] [::busladder::study::greatest {17.62 18.38} f_top]
    } -result {18.38 18.38}

    test study-6.2 {no value, or one that is not a number, fails} -body {
        list [catch {::busladder::study::greatest {} f_top} first] $first \
            [catch {::busladder::study::greatest {1.2 nan?} f_top} second] $second
    } -result {1 {study: no value of f_top to compare} 1 {study: f_top 'nan?' is not a number}}

    test study-5.4 {a result without its errors fails} -body {
        ::busladder::study::within {r 1.0}
    } -returnCodes error -match glob -result {*key "l" not known*}
}

namespace eval ::study_test {

    # tuning choice

    test study-7.1 {fewer branches just past 1 percent lose to more branches at it, in both orders} -body {
        list [::busladder::study::choose {m2_n4 {branches 8 score 1.0001} m3_n4 {branches 12 score 1.0}}] \
            [::busladder::study::choose {m3_n4 {branches 12 score 1.0} m2_n4 {branches 8 score 1.0001}}]
    } -result {m3_n4 m3_n4}

    test study-7.2 {the fewest branches within 1 percent win over a smaller error, in both orders} -body {
        list [::busladder::study::choose {m2_n4 {branches 8 score 0.9} m6_n12 {branches 72 score 0.1}}] \
            [::busladder::study::choose {m6_n12 {branches 72 score 0.1} m2_n4 {branches 8 score 0.9}}]
    } -result {m2_n4 m2_n4}

    test study-7.3 {equal branch counts within 1 percent take the smaller error, in both orders} -body {
        list [::busladder::study::choose {m2_n6 {branches 12 score 0.7} m3_n4 {branches 12 score 0.4}}] \
            [::busladder::study::choose {m3_n4 {branches 12 score 0.4} m2_n6 {branches 12 score 0.7}}]
    } -result {m3_n4 m3_n4}

    test study-7.4 {no candidate within 1 percent takes the smallest error whatever its branches, in both orders} -body {
        list [::busladder::study::choose {m2_n4 {branches 8 score 3.2} m6_n12 {branches 72 score 1.5}}] \
            [::busladder::study::choose {m6_n12 {branches 72 score 1.5} m2_n4 {branches 8 score 3.2}}]
    } -result {m6_n12 m6_n12}

    test study-7.5 {equal choices keep the first} -body {
        ::busladder::study::choose {m2_n6 {branches 12 score 0.5} m3_n4 {branches 12 score 0.5}}
    } -result m2_n6

    test study-7.6 {no candidate, a garbled score or a missing branch count fails} -body {
        list [catch {::busladder::study::choose {}} first] $first \
            [catch {::busladder::study::choose {m2_n4 {branches 8 score x}}} second] $second \
            [catch {::busladder::study::choose {m2_n4 {score 0.5}}}]
    } -result {1 {study: no ladder candidate to choose from} 1 {study: ladder candidate m2_n4 has no number for score} 1}

    # candidates dropped by their Cholesky check

    test study-8.1 {an indefinite candidate is dropped and listed, and the others still run} -setup {
        set saved [list $::busladder::ladder::halves $::busladder::ladder::layer_counts]
        set ::busladder::ladder::halves {2 3}
        set ::busladder::ladder::layer_counts {4}
        set folder [makeDirectory study_dropped]
    } -body {
        set wire {metal met4 width 2e-6 thickness 0.845e-6 height 2.7861e-6 sigma 2.5e7 top 1.8e10}
        set outcome [with_indefinite_candidate {::busladder::study::candidates met4_w2 $wire}]
        set texts [::busladder::study::texts [dict get $outcome built]]
        set responses [::busladder::filament::impedance $folder ladders $texts {1e6 1e9} 1]
        list [dict keys [dict get $outcome built]] [dict keys [dict get $outcome dropped]] \
            [string match "matrix: loop inductance of met4_w2_m2_n4 is not positive definite*" \
                [dict get $outcome dropped met4_w2_m2_n4]] \
            [dict keys $responses] [llength [dict get $responses met4_w2_m3_n4]]
    } -cleanup {
        lassign $saved ::busladder::ladder::halves ::busladder::ladder::layer_counts
        removeDirectory study_dropped
    } -result {met4_w2_m3_n4 met4_w2_m2_n4 1 met4_w2_m3_n4 2}

    test study-8.2 {an error other than the Cholesky check stops the wire} -body {
        ::busladder::study::candidates met4_w2 {metal met4 width 2e-6 thickness 0.845e-6 height 2.7861e-6 top 1.8e10}
    } -returnCodes error -result {ladder: met4_w2_m2_n4: the wire has no sigma}

    test study-8.3 {the dropped candidates are listed in the log and the report} -body {
        ::busladder::report::dropped_lines {
            {name met5_w10 dropped {}}
            {name met3_w0p3 dropped {met3_w0p3_m6_n12 {matrix: not positive definite: pivot 7 is -1e-12}}}
        }
    } -result {{Ladder candidates dropped by their Cholesky check:} {} {- met3_w0p3_m6_n12: matrix: not positive definite: pivot 7 is -1e-12}}

    test study-8.4 {a run without a dropped candidate says so} -body {
        ::busladder::report::dropped_lines {{name met5_w10 dropped {}}}
    } -result {{No ladder candidate failed its Cholesky check.}}

    # samples

    test study-9.1 {the sign-off sample is the fixed four wires} -body {
        lmap wire [::busladder::study::sample ci {}] {::busladder::study::wire_name {*}$wire}
    } -result {met4_w2 met5_w3p2 met5_w10 met3_w0p3}

    test study-9.2 {the main sample takes each metal at its minimum width, 2 um and 10 um, and met5 at 3.2 um} -body {
        lmap wire [::busladder::study::sample main [minimum_widths 0.3e-6 0.3e-6 1.6e-6]] {::busladder::study::wire_name {*}$wire}
    } -result {met3_w0p3 met3_w2 met3_w10 met4_w0p3 met4_w2 met4_w10 met5_w1p6 met5_w2 met5_w10 met5_w3p2}

    test study-9.3 {a minimum width of 2 um is not run twice} -body {
        lmap wire [::busladder::study::sample main [minimum_widths 0.3e-6 2e-6 1.6e-6]] {::busladder::study::wire_name {*}$wire}
    } -result {met3_w0p3 met3_w2 met3_w10 met4_w2 met4_w10 met5_w1p6 met5_w2 met5_w10 met5_w3p2}

    test study-9.4 {a metal table without a minimum width or an unknown sample fails} -body {
        list [catch {::busladder::study::sample main [dict remove [minimum_widths 0.3e-6 0.3e-6 1.6e-6] met4]} first] $first \
            [catch {::busladder::study::sample full {}} second] $second
    } -result {1 {study: the metal table has no minimum width of met4} 1 {study: no sample named 'full' (ci or main)}}

    # written models

    test study-10.1 {a written ladder takes the wire's name} -setup {
        set folder [makeDirectory study_models]
    } -body {
        set text ".subckt met5_w10_m3_n4 in out gnd length=1e-4\nRb0 in m0 {length*1}\n.ends met5_w10_m3_n4\n"
        set result [dict create accepted 1 name met5_w10 candidate met5_w10_m3_n4 text $text wire {top 1.762e10}]
        set path [::busladder::study::write_model $result {name tt_025C_1v80} $folder]
        set handle [open $path]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        list [file tail $path] [lindex $lines 1] [lindex $lines end]
    } -cleanup {
        removeDirectory study_models
    } -result {met5_w10.sp {.subckt met5_w10 in out gnd length=1e-4} {.ends met5_w10}}

    test study-10.2 {a ladder text without its candidate's subcircuit fails} -setup {
        set folder [makeDirectory study_models]
    } -body {
        set result [dict create accepted 1 name met5_w10 candidate met5_w10_m3_n4 wire {top 1.762e10} \
            text ".subckt met5_w10_m2_n4 in out gnd\n.ends met5_w10_m2_n4\n"]
        ::busladder::study::write_model $result {name tt_025C_1v80} $folder
    } -cleanup {
        removeDirectory study_models
    } -returnCodes error -result {study: met5_w10: the chosen ladder has no subcircuit met5_w10_m3_n4}

    test study-10.3 {a missed ladder is not written} -body {
        ::busladder::study::write_model {accepted 0 name met3_w0p3} {name tt_025C_1v80} [temporaryDirectory]
    } -result {}

    # run times

    test study-11.1 {the bench total adds the slab and loops benches and the drivers, causes, tech, ladder and wirefit benches of every corner} -body {
        set lines [::busladder::report::time_lines {
            {corner tt drivers_seconds 40.0 causes_seconds 12.0 tech_seconds 10.5 ladder_seconds 200.0 top_seconds 3.0 wirefit_seconds 2.5 wires {}}
            {corner ss drivers_seconds 60.0 causes_seconds 30.5 tech_seconds 9.5 ladder_seconds 180.25 top_seconds 4.0 wirefit_seconds 1.5 wires {}}
        } {seconds 5.0} {seconds 0.75} 215.0]
        concat [lsearch -all -inline -glob $lines "| none |*"] [lsearch -all -inline -glob $lines "| ss | d*"] [lrange $lines end-1 end]
    } -result {{| none | slab bench | 5.0 |} {| none | loops bench | 0.8 |} {| ss | drivers bench, kit tables and edges | 60.0 |} {| ss | driver causes | 30.5 |} {| all | benches, total | 552.5 |} {| all | run, wall time | 215.0 |}}

    test study-12.1 {a wire model fails when the reference does not end at f_top} -setup {
        set saved [list $::busladder::ladder::halves $::busladder::ladder::layer_counts]
        set ::busladder::ladder::halves {2}
        set ::busladder::ladder::layer_counts {4}
    } -body {
        set wire {metal met4 width 2e-6 thickness 0.845e-6 height 2.7861e-6 sigma 2.5e7 top 1.8e10}
        with_points_reversed {::busladder::study::wire_model $wire [makeDirectory study_reversed]}
    } -cleanup {
        lassign $saved ::busladder::ladder::halves ::busladder::ladder::layer_counts
    } -returnCodes error -result {study: met4_w2: the reference ends at 1000000.0 Hz, not at f_top}

    # trunk sections of a bench result

    # the met4 0.3 um case at ff_100C_1v95 of the trunk tests, whose hand calculation gives a section of
    # 0.277656 mm and 3, 6, 11 and 19 sections
    test study-13.1 {the section rule of a bench result takes R, L and f_top from the result} -body {
        set result {width 3e-7 top_r 1.937005516230131e+05 top_l 7.09172309571224e-7 wire {top 18.38e9}}
        set outcome [::busladder::bench::section_rule $result {cpersq 8.41537e-6 edgecap 3.6676e-11}]
        list [format %.6g [expr {[dict get $outcome section] * 1e3}]] [lmap entry [dict get $outcome plan] {lindex $entry 1}]
    } -result {0.277656 {3 6 11 19}}

    test study-13.2 {the section table marks a trunk past 40 sections} -body {
        set result {name met4_w0p3 f_top 18.38e9 top_r 1.937005516230131e+05 top_l 7.09172309571224e-7
            capacitance 7.5876611e-11 beta 1131.47 section 2.77656e-4 plan {{0.00075 3} {0.0015 6} {0.003 11} {0.005 over}}}
        lindex [::busladder::report::section_lines [list $result]] 2
    } -result {| met4_w0p3 | 193.70 | 81.90 | 75.88 | 1.1315 | 277.7 | 3 | 6 | 11 | over 40, not run |}
}

namespace delete ::study_test
cleanupTests
