package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::ladder
package require busladder::tech

namespace eval ::ladder_test {
    variable here [file dirname [file normalize [info script]]]
    variable lib [file join [file dirname $here] lib]
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]
    variable pi [expr {acos(-1.0)}]
    variable top 18e9

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable first {} sizes {} kappa {} wire {} child {} code {} result {} length {} ohms {}
    variable metal {} depth {} layer {} text {} built {} failures {} half {} count {} widths {}
}

proc ::ladder_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# a wire of the kit's nominal metal, with its conductivity from the sheet resistance
proc ::ladder_test::wire {metal width} {
    variable metals
    variable top
    if {![info exists metals]} {
        set magic [file join [::busladder::tech::kit_root sky130A] libs.tech magic sky130A.tech]
        set metals [::busladder::tech::magic_metals $magic]
    }
    set data [dict get $metals $metal]
    set sigma [expr {1.0 / ([dict get $data sheet_resistance] * [dict get $data thickness])}]
    return [dict create width $width thickness [dict get $data thickness] height [dict get $data height] \
        sigma $sigma top $top]
}

proc ::ladder_test::sheet_resistance {wire} {
    expr {1.0 / ([dict get $wire sigma] * [dict get $wire thickness])}
}

# value per metre of one element of a ladder text
proc ::ladder_test::element {text name} {
    if {![regexp -line "^$name \\S+ \\S+ \\{length\\*(\\S+)\\}\$" $text -> value]} {
        error "no element $name in the ladder"
    }
    return $value
}

# resistance of one section at the subcircuit's own length, every branch in parallel at DC
proc ::ladder_test::section_resistance {text} {
    if {![regexp -line {^\.subckt \S+ .* length=(\S+)$} $text -> length]} {
        error "the ladder has no length parameter"
    }
    set conductance 0.0
    foreach line [split $text \n] {
        if {[regexp {^R\S+ \S+ \S+ \{length\*(\S+)\}$} $line -> value]} {
            set conductance [expr {$conductance + 1.0 / ($length * $value)}]
        }
    }
    if {$conductance == 0.0} {
        error "the ladder has no resistor"
    }
    return [list $length [expr {1.0 / $conductance}]]
}

# worst relative DC error over every candidate of the tuning grid
proc ::ladder_test::worst_dc_error {wire} {
    set worst 0.0
    foreach half $::busladder::ladder::halves {
        foreach count $::busladder::ladder::layer_counts {
            set built [::busladder::ladder::build candidate $wire $half $count]
            lassign [section_resistance [dict get $built text]] length ohms
            set expected [expr {[sheet_resistance $wire] * $length / [dict get $wire width]}]
            set worst [expr {max($worst, abs($ohms / $expected - 1.0))}]
        }
    }
    return $worst
}

# problems of one series: its sum, its first size and its order
proc ::ladder_test::series_problems {half first n} {
    lassign [::busladder::ladder::series $half $first $n] sizes kappa
    set problems {}
    if {[llength $sizes] != $n} {
        lappend problems "$n sizes asked, [llength $sizes] given"
    }
    if {abs([tcl::mathop::+ {*}$sizes] - $half) > 1e-12 * $half} {
        lappend problems "sum [tcl::mathop::+ {*}$sizes] for $half"
    }
    if {$n > 1 && $n * $first < $half && abs([lindex $sizes 0] - $first) > 1e-12 * $first} {
        lappend problems "first size [lindex $sizes 0] for $first"
    }
    foreach size $sizes {
        if {!($size > 0.0)} {
            lappend problems "size $size"
        }
    }
    return $problems
}

namespace eval ::ladder_test {

    # geometric series

    test ladder-1.1 {n d1 equal to the half gives equal sizes} -body {
        ::busladder::ladder::series 0.75 0.25 3
    } -result {{0.25 0.25 0.25} 1.0}

    # d1 (3 + 3 (kappa - 1)) = 0.75 to first order, so kappa - 1 = 1e-6 / (1 - 1e-6)
    test ladder-1.2 {n d1 just below the half gives kappa just above 1} -body {
        lassign [::busladder::ladder::series 0.75 [expr {0.25 * (1.0 - 1e-6)}] 3] sizes kappa
        list [relative [expr {$kappa - 1.0}] [expr {1e-6 / (1.0 - 1e-6)}] 1e-3] \
            [relative [tcl::mathop::+ {*}$sizes] 0.75 1e-15] \
            [expr {[lindex $sizes 0] < [lindex $sizes 1] && [lindex $sizes 1] < [lindex $sizes 2]}]
    } -result {ok ok 1}

    test ladder-1.3 {n d1 1e-9 below the half keeps the first size d1} -body {
        set first [expr {0.25 * (1.0 - 1e-9)}]
        lassign [::busladder::ladder::series 0.75 $first 3] sizes kappa
        list [relative [lindex $sizes 0] $first 1e-12] [relative [tcl::mathop::+ {*}$sizes] 0.75 1e-15]
    } -result {ok ok}

    test ladder-1.4 {d1 = 0.1 in three sizes over 0.7 doubles each size} -body {
        # 0.1 (1 + 2 + 4) = 0.7
        lassign [::busladder::ladder::series 0.7 0.1 3] sizes kappa
        list [lmap size $sizes {format %.12g $size}] [format %.12g $kappa]
    } -result {{0.1 0.2 0.4} 2}

    test ladder-1.5 {one size below the half is the whole half} -body {
        ::busladder::ladder::series 0.7 0.1 1
    } -result {0.7 1.0}

    test ladder-1.6 {one size above the half is the whole half} -body {
        ::busladder::ladder::series 0.7 0.9 1
    } -result {0.7 1.0}

    test ladder-1.7 {two sizes from d1 = 0.1 over 0.7 grow by 6} -body {
        lassign [::busladder::ladder::series 0.7 0.1 2] sizes kappa
        list [lmap size $sizes {format %.12g $size}] [format %.12g $kappa]
    } -result {{0.1 0.6} 6}

    test ladder-1.8 {counts 1 to 12 over first sizes from 1e-9 to 10 of the half all sum to it} -body {
        set failures {}
        foreach n {1 2 3 4 5 6 12} {
            foreach first {1e-9 1e-4 0.01 0.0833333 0.1 0.25 0.5 1.0 10.0} {
                foreach problem [series_problems 1.0 $first $n] {
                    lappend failures "n $n, d1 $first: $problem"
                }
            }
        }
        set failures
    } -result {}

    test ladder-1.9 {a zero half fails} -body {
        ::busladder::ladder::series 0 0.1 3
    } -returnCodes error -result {ladder: series needs a positive half length (0), first size (0.1) and count (3)}

    test ladder-1.10 {a negative first size fails} -body {
        ::busladder::ladder::series 0.7 -0.1 3
    } -returnCodes error -result {ladder: series needs a positive half length (0.7), first size (-0.1) and count (3)}

    test ladder-1.11 {a negative half fails} -body {
        ::busladder::ladder::series -0.7 0.1 3
    } -returnCodes error -result {ladder: series needs a positive half length (-0.7), first size (0.1) and count (3)}

    test ladder-1.12 {a zero or negative count fails} -body {
        list [catch {::busladder::ladder::series 0.7 0.1 0} first] $first [catch {::busladder::ladder::series 0.7 0.1 -2}]
    } -result {1 {ladder: series needs a positive half length (0.7), first size (0.1) and count (0)} 1}

    test ladder-1.13 {a fractional count fails} -body {
        ::busladder::ladder::series 0.7 0.1 2.5
    } -returnCodes error -match glob -result {ladder: series needs *}

    test ladder-1.14 {a garbled half or first size fails} -body {
        list [catch {::busladder::ladder::series 0.7um 0.1 3} first] $first \
            [catch {::busladder::ladder::series 0.7 {} 3}] [catch {::busladder::ladder::series 0.7 NaN 3}]
    } -result {1 {ladder: series needs a positive half length (0.7um), first size (0.1) and count (3)} 1 1}

    test ladder-1.15 {a half of 1e300 first sizes fails with a message} -body {
        ::busladder::ladder::series 1e300 1e-300 3
    } -returnCodes error -result {ladder: series: the half length 1e300 is too many first sizes (1e-300)}

    # layers across the thickness

    test ladder-2.1 {graded layers mirror about the middle} -body {
        lassign [::busladder::ladder::layers 1.4 0.1 6] sizes kappa
        list [lmap size $sizes {format %.12g $size}] [format %.12g $kappa]
    } -result {{0.1 0.2 0.4 0.4 0.2 0.1} 2}

    test ladder-2.2 {equal layers when the first size fills the half} -body {
        ::busladder::ladder::layers 1.5 0.25 6
    } -result {{0.25 0.25 0.25 0.25 0.25 0.25} 1.0}

    test ladder-2.3 {an odd layer count fails} -body {
        ::busladder::ladder::layers 1.4 0.1 5
    } -returnCodes error -result {ladder: layer count 5 is not even and at least 2}

    test ladder-2.4 {a garbled layer count fails} -body {
        ::busladder::ladder::layers 1.4 0.1 four
    } -returnCodes error -result {ladder: layer count four is not even and at least 2}

    # layered ladder

    test ladder-3.1 {a ladder is built with only its own package loaded} -body {
        set wire [wire met4 2e-6]
        set child [interp create]
        $child eval [list lappend ::auto_path $lib]
        set code [catch {
            $child eval {package require busladder::ladder}
            $child eval [list ::busladder::ladder::build alone $wire 2 4]
        } result]
        interp delete $child
        list $code [expr {$code ? $result : [dict exists $result text]}]
    } -result {0 1}

    test ladder-3.2 {DC resistance of every met5 10 um candidate against R_s l / w} -body {
        expr {[worst_dc_error [wire met5 10e-6]] < 1e-12}
    } -result 1

    test ladder-3.3 {DC resistance of every met3 0.3 um candidate against R_s l / w} -body {
        expr {[worst_dc_error [wire met3 0.3e-6]] < 1e-12}
    } -result 1

    test ladder-3.4 {every layer of every width cell is one branch, m N in all} -body {
        set failures {}
        foreach half $::busladder::ladder::halves {
            foreach count $::busladder::ladder::layer_counts {
                set built [::busladder::ladder::build candidate [wire met5 3.2e-6] $half $count]
                set text [dict get $built text]
                set resistors [regexp -all -line {^R\S+ in m\d+ } $text]
                set inductors [regexp -all -line {^L\S+ m\d+ out } $text]
                if {$resistors != $half * $count || $inductors != $half * $count || [dict get $built branches] != $half * $count} {
                    lappend failures "m $half N $count: $resistors resistors, $inductors inductors"
                }
            }
        }
        set failures
    } -result {}

    test ladder-3.5 {the cells and layers tile the half width and the thickness} -body {
        set wire [wire met5 10e-6]
        set built [::busladder::ladder::build met5_w10 $wire 6 12]
        list [relative [tcl::mathop::+ {*}[dict get $built cells]] 5e-6 1e-12] \
            [relative [tcl::mathop::+ {*}[dict get $built thicknesses]] [dict get $wire thickness] 1e-12] \
            [expr {[dict get $built width_kappa] > 1.0}]
    } -result {ok ok 1}

    # met5 at ss_n40C_1v44 from the corner's own resistor models. At 8 GHz delta / 2 is about 0.52 um,
    # so two layers of it more than fill the 0.63 um half thickness and the four layers are equal.
    test ladder-3.6 {edge branch resistance of met5 10 um at ss_n40C_1v44 against a hand calculation} -body {
        set metal [dict get [::busladder::tech::metals [file join $here cases tech header_ss.spice] -40] met5]
        set rho [expr {[dict get $metal rs] * [dict get $metal thickness]}]
        set depth [expr {sqrt($rho / ($pi * 8e9 * $mu0))}]
        set layer [expr {[dict get $metal thickness] / 4.0}]
        set wire [dict create width 10e-6 thickness [dict get $metal thickness] height [dict get $metal height] \
            sigma [dict get $metal sigma] top 8e9]
        set text [dict get [::busladder::ladder::build met5_w10 $wire 3 4] text]

        # the folded edge branch carries the left and the right edge cell side by side
        relative [element $text Rb0] [expr {$rho / (2.0 * ($depth / 2.0) * $layer)}] 1e-9
    } -result ok

    test ladder-3.7 {every value is per metre and scales with the length parameter} -body {
        set text [dict get [::busladder::ladder::build met4_w2 [wire met4 2e-6] 2 4] text]
        list [regexp -line {^\.subckt met4_w2 in out gnd length=1e-4$} $text] \
            [regexp -all -line {^[RL]\S+ \S+ \S+ \{length\*\S+\}$} $text]
    } -result {1 16}

    test ladder-3.8 {a wire without a conductivity fails} -body {
        ::busladder::ladder::build met5_w10 [dict remove [wire met5 10e-6] sigma] 4 8
    } -returnCodes error -result {ladder: met5_w10: the wire has no sigma}

    test ladder-3.10 {branches with a zero or garbled conductivity fail} -body {
        list [catch {::busladder::knet::branches bad {in out} {{1e-6 5e-6 1e-6 1e-6}} 0 {{1e-12}}} first] $first \
            [catch {::busladder::knet::branches bad {in out} {{1e-6 5e-6 1e-6 1e-6}} 3e7S {{1e-12}}}]
    } -result {1 {knet: bad: conductivity '0' is not positive} 1}

    test ladder-3.9 {a wire with a garbled top frequency fails} -body {
        ::busladder::ladder::build met5_w10 [dict replace [wire met5 10e-6] top 18GHz] 4 8
    } -returnCodes error -match glob -result {tech: skin depth: frequency '18GHz' *}
}

namespace delete ::ladder_test
cleanupTests
