package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::study
package require busladder::bench

namespace eval ::study_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases study]
    variable reference {{1e6 1.0 2e-7} {2e6 2.0 4e-7}}

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable corner {} configuration {}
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
    } -returnCodes error -result {bench: no written ladder gives r_err}

    test study-4.5 {a missed wire without a miss row of its own is unlisted} -body {
        ::busladder::bench::unlisted {{name met5_w10 accepted 1} {name met3_w0p3 accepted 0} {name met4_w2 accepted 0}} \
            {miss:met3_w0p3 {listed with its error} todo:met4_w2 {not a miss row}}
    } -result met4_w2

    test study-4.6 {the ladder figures count each unlisted miss} -body {
        set results {
            {name met5_w10 accepted 1 r_err -4.7 l_err -2.0 mesh_change 0.2}
            {name met3_w0p3 accepted 0 r_err 0.6 l_err 19.2 mesh_change 0.002}
        }
        set listed [::busladder::bench::ladder_figures [dict create results $results top {top 1.76e10} unlisted {}]]
        set unlisted [::busladder::bench::ladder_figures [dict create results $results top {top 1.76e10} unlisted met3_w0p3]]
        list [dict get $listed unlisted_misses] [dict get $unlisted unlisted_misses] [dict get $listed r_err_pct] \
            [dict get $listed l_err_pct] [dict get $listed mesh_change_pct]
    } -result {0 1 4.7 2.0 0.2}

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

    # largest and least picks

    test study-6.1 {the largest value, first and last} -body {
        list [::busladder::study::greatest {18.38 17.62} f_top] [::busladder::study::greatest {17.62 18.38} f_top]
    } -result {18.38 18.38}

    test study-6.2 {no value, or one that is not a number, fails} -body {
        list [catch {::busladder::study::greatest {} f_top} first] $first \
            [catch {::busladder::study::greatest {1.2 nan?} f_top} second] $second
    } -result {1 {study: no value of f_top to compare} 1 {study: f_top 'nan?' is not a number}}

    test study-6.3 {the least score, first and last} -body {
        list [::busladder::study::least {m3_n4 4.1 m6_n12 6.3} candidate] [::busladder::study::least {m6_n12 6.3 m3_n4 4.1} candidate]
    } -result {m3_n4 m3_n4}

    test study-6.4 {equal scores keep the first} -body {
        ::busladder::study::least {m2_n4 1.5 m3_n4 1.5} candidate
    } -result m2_n4

    test study-6.5 {no candidate, or a score that is not a number, fails} -body {
        list [catch {::busladder::study::least {} candidate} first] $first \
            [catch {::busladder::study::least {m2_n4 x} candidate} second] $second
    } -result {1 {study: no candidate to choose from} 1 {study: candidate m2_n4 has the score 'x'}}

    test study-5.4 {a result without its errors fails} -body {
        ::busladder::study::within {r 1.0}
    } -returnCodes error -match glob -result {*key "l" not known*}
}

namespace delete ::study_test
cleanupTests
