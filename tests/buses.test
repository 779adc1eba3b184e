package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::bench

namespace eval ::buses_test {
    variable model {} points {} hand {} held {} outcome {} figures {} reference {}
}

# made-up bus solution from a two-conductor loop model
# every R entry is scaled by its own factor and every L entry by its own factor times a fall that grows
# with frequency, so that the errors against the model are known by hand.
proc ::buses_test::scaled {model frequencies r_scale l_scale {fall 0.0}} {
    set points {}
    foreach frequency $frequencies {
        set resistance {}
        set inductance {}
        foreach i {0 1} {
            set r_row {}
            set l_row {}
            foreach j {0 1} {
                lassign [lindex [::busladder::levy::evaluate $model $i $j [list $frequency]] 0] f r l
                set bend [expr {1.0 + $fall * log10($frequency / 1e6)}]
                lappend r_row [expr {$r * [lindex $r_scale $i $j]}]
                lappend l_row [expr {$l * [lindex $l_scale $i $j] * $bend}]
            }
            lappend resistance $r_row
            lappend inductance $l_row
        }
        lappend points [list $frequency $resistance $inductance]
    }
    return $points
}

proc ::buses_test::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value against $expected"
}

namespace eval ::buses_test {
    set model [::busladder::loops::synthesise [::busladder::loops::table_one]]
    set held {3.1622776601683795e+06 1e8 1e10}
    set hand [list [list 1.36e-6 1.066e-6] [list 1.066e-6 1.544e-6]]

    # R11 3 percent high and R22 2 percent low at every frequency
    test buses-1.1 {R errors against Table I's model, one entry high and one low} -body {
        set points [scaled $model [concat 1e6 $held] {{1.03 1.0} {1.0 0.98}} {{1.0 1.0} {1.0 1.0}}]
        set errors [::busladder::bench::table_errors $points $model $hand $held]
        list [near [lindex [dict get $errors r11] 0] 3.0 1e-9] [near [lindex [dict get $errors r22] 0] -2.0 1e-9] \
            [near [lindex [dict get $errors l_fall] 0] 0.0 1e-9]
    } -result {ok ok ok}

    # L scaled alike at every frequency leaves the fall unchanged, and a fall of 1 percent a decade reads
    # (1 + 0.04) / 1 - 1 at 10 GHz
    test buses-1.2 {the inductance fall ignores a constant scale and reads a fall that grows with frequency} -body {
        set constant [scaled $model [concat 1e6 $held] {{1.0 1.0} {1.0 1.0}} {{1.05 1.05} {1.05 0.97}}]
        set growing [scaled $model [concat 1e6 $held] {{1.0 1.0} {1.0 1.0}} {{1.0 1.0} {1.0 1.0}} 0.01]
        list [near [lindex [dict get [::busladder::bench::table_errors $constant $model $hand $held] l_fall] 0] 0.0 1e-9] \
            [near [lindex [dict get [::busladder::bench::table_errors $growing $model $hand $held] l_fall] 0] 4.0 1e-9]
    } -result {ok ok}

    test buses-1.3 {a frequency missing from the solution fails} -body {
        set points [scaled $model [concat 1e6 [lrange $held 0 1]] {{1.0 1.0} {1.0 1.0}} {{1.0 1.0} {1.0 1.0}}]
        ::busladder::bench::table_errors $points $model $hand $held
    } -returnCodes error -match glob -result {*no point at 1e+10 Hz*}

    test buses-2.1 {the signed worst keeps its sign and the larger magnitude in both orders} -body {
        list [::busladder::bench::worst_signed {{2.0 a} {-3.0 b}}] [::busladder::bench::worst_signed {{-3.0 b} {2.0 a}}] \
            [::busladder::bench::worst_signed {{0.5 c}}]
    } -result {{-3.0 b} {-3.0 b} {0.5 c}}

    test buses-2.2 {no error to take the worst of fails} -body {
        ::busladder::bench::worst_signed {}
    } -returnCodes error -match glob -result {*no error*}

    # a mutual 0.02 nH/m off against sqrt(1.36 * 1.544) uH/m reads 0.001380 percent
    test buses-3.1 {the hand error of a mutual is relative to the geometric mean of its self values} -body {
        set low [list 1e6 {{1 0} {0 1}} [list [list 1.36e-6 1.06602e-6] [list 1.06602e-6 1.544e-6]]]
        set error [::busladder::bench::hand_error [list $low] $hand]
        list [near [lindex $error 0] [expr {100.0 * 0.00002e-6 / sqrt(1.36e-6 * 1.544e-6)}] 1e-9] [lindex $error 1]
    } -result {ok L12}

    test buses-3.2 {the larger self error is taken in both orders} -body {
        set first [list 1e6 {{1 0} {0 1}} [list [list 1.3610e-6 1.066e-6] [list 1.066e-6 1.5432e-6]]]
        set second [list 1e6 {{1 0} {0 1}} [list [list 1.3605e-6 1.066e-6] [list 1.066e-6 1.5460e-6]]]
        list [lindex [::busladder::bench::hand_error [list $first] $hand] 1] \
            [lindex [::busladder::bench::hand_error [list $second] $hand] 1]
    } -result {L11 L22}

    # Section IV places the 4 um conductor 1.5 um left of the centre line and the 1 um one 3 um right,
    # 2 um apart at the edges
    test buses-4.1 {the paper's pair lies symmetric about the centre line, 2 um apart} -body {
        set section [::busladder::bench::paper_section 1e-4]
        lassign [dict get $section conductors] first second
        list [near [lindex $first 2] -1.5e-6 1e-15] [near [lindex $second 2] 3e-6 1e-15] \
            [near [expr {([lindex $second 2] - [lindex $second 3] / 2.0) - ([lindex $first 2] + [lindex $first 3] / 2.0)}] 2e-6 1e-15] \
            [dict get $section return]
    } -result {ok ok ok {kind substrate resistivity 0.0001 thickness 0.0005}}

    set reference [dict create counts {conductors 272 substrate 455 all 727} refined_counts {all 1554} widened_counts {all 779} \
        mesh_change 0.4 width_change 0.2 pivot 0.001 seconds 100.0 \
        points [list [list 1e6 {{7063 1} {1 28250}} {{1.36e-6 1.066e-6} {1.066e-6 1.544e-6}}] \
            [list 1e10 {{16700 9000} {9000 38000}} {{0.83e-6 0.54e-6} {0.54e-6 1.0e-6}}]]]
    set outcome [dict create low $reference high [dict create pivot 0.002 seconds 20.0] top 1e10 \
        r11 {-3.5 1e10} r22 {2.5 1e10} l_fall {-1.1 x} l_hand {0.02 L11} high_fall -0.4]

    test buses-5.1 {the substrate figures carry magnitudes and the R and L in their units} -body {
        set figures [::busladder::bench::substrate_figures $outcome]
        list [dict get $figures r11_err_pct] [dict get $figures r22_err_pct] [dict get $figures l_fall_err_pct] \
            [dict get $figures l_hand_err_pct] [dict get $figures l11_fall_6ohm_pct] [dict get $figures min_pivot_ratio] \
            [near [dict get $figures r11_top_ohm_per_cm] 167.0 1e-9] [near [dict get $figures l11_low_nh_per_cm] 13.6 1e-9] \
            [dict get $figures seconds]
    } -result {3.5 2.5 1.1 0.02 0.4 0.001 ok ok 120.0}

    test buses-5.2 {the bus figures give the entries per millimetre at 1 MHz and f_top} -body {
        set bus [dict create top {top 1e10} reference [dict merge $reference [dict create hand {-0.03 L22} \
            points [concat [lrange [dict get $reference points] 0 0] [list [list 1e9 {{1 0} {0 1}} {{1 0} {0 1}}]] \
                [lrange [dict get $reference points] 1 1]]]]]
        set figures [::busladder::bench::bus_figures $bus]
        list [dict get $figures f_top_ghz] [dict get $figures l_hand_err_pct] [near [dict get $figures r11_top_ohm_per_mm] 16.7 1e-9] \
            [near [dict get $figures l12_low_nh_per_mm] 1.066 1e-9] [near [dict get $figures r22_low_ohm_per_mm] 28.25 1e-9]
    } -result {10.0 0.03 ok ok ok}

    test buses-6.1 {every sample bus has a name of its own, and the pair over the plane runs at every corner} -body {
        set names {}
        foreach sample $::busladder::bench::bus_samples {
            lappend names [::busladder::bench::bus_name $sample]
        }
        list [llength $names] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names 1] \
            [llength [::busladder::bench::bus_samples_at {name ss process ss}]]
    } -result {13 13 met5_w3p2_s3p2_SS_plane met5_w3p2_s3p2_SS_sub300um_0p01ohmcm 4}

    test buses-6.2 {a bus task for a sample that the corner does not run fails} -body {
        ::busladder::bench::bus_task {name ss_n40C_1v44 process ss} {top {top 1e10}} met5_w3p2_s3p2_SS_sub300um_0p01ohmcm [makeDirectory task]
    } -returnCodes error -match glob -result {*no sample bus met5_w3p2_s3p2_SS_sub300um_0p01ohmcm at ss_n40C_1v44*}
}

cleanupTests
