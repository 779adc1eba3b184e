package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::ladder
package require busladder::tech

namespace eval ::ladder_test {
    variable lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    variable mu0 [expr {4.0e-7 * acos(-1.0)}]
    variable pi [expr {acos(-1.0)}]
    variable top 18e9

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable first {} sizes {} kappa {} size {} wire {} child {}
    variable code {} result {} length {} ohms {} depth {} cell {}
    variable layer {} unfolded {} text {}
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

# resistance of one section at the subcircuit's own length, all resistors in parallel at DC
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
    return [list $length [expr {1.0 / $conductance}]]
}

# worst relative DC error over every candidate of the tuning grid
proc ::ladder_test::worst_dc_error {wire} {
    set expected [expr {[sheet_resistance $wire] / [dict get $wire width]}]
    set worst 0.0
    foreach half $::busladder::ladder::halves {
        foreach count $::busladder::ladder::layer_counts {
            set built [::busladder::ladder::build candidate $wire $half $count]
            set ohms [::busladder::ladder::dc_resistance [dict get $built text]]
            set worst [expr {max($worst, abs($ohms / $expected - 1.0))}]
        }
    }
    return $worst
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

    test ladder-1.5 {a zero half fails} -body {
        ::busladder::ladder::series 0 0.1 3
    } -returnCodes error -result {ladder: series needs a positive half length (0), first size (0.1) and count (3)}

    test ladder-1.6 {a negative first size fails} -body {
        ::busladder::ladder::series 0.7 -0.1 3
    } -returnCodes error -result {ladder: series needs a positive half length (0.7), first size (-0.1) and count (3)}

    test ladder-1.7 {a zero count fails} -body {
        ::busladder::ladder::series 0.7 0.1 0
    } -returnCodes error -result {ladder: series needs a positive half length (0.7), first size (0.1) and count (0)}

    test ladder-1.8 {a fractional count fails} -body {
        ::busladder::ladder::series 0.7 0.1 2.5
    } -returnCodes error -match glob -result {ladder: *}

    test ladder-1.9 {a half that is not a number fails} -body {
        ::busladder::ladder::series 0.7um 0.1 3
    } -returnCodes error -match glob -result {ladder: *}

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
    } -returnCodes error -result {ladder: layer count 5 is odd}

    # thin-conductor ladder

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

    test ladder-3.2 {DC resistance of every met5 10 um candidate against R_s / w} -body {
        expr {[worst_dc_error [wire met5 10e-6]] < 1e-12}
    } -result 1

    test ladder-3.3 {DC resistance of every met4 2 um candidate against R_s / w} -body {
        expr {[worst_dc_error [wire met4 2e-6]] < 1e-12}
    } -result 1

    test ladder-3.4 {met5 10 um section from its own resistor lines against R_s l / w} -body {
        set wire [wire met5 10e-6]
        lassign [section_resistance [dict get [::busladder::ladder::build met5_w10 $wire 4 8] text]] length ohms
        list $length [relative $ohms [expr {[sheet_resistance $wire] * $length / 10e-6}] 1e-12]
    } -result {1e-4 ok}

    test ladder-3.5 {met4 2 um section from its own resistor lines against R_s l / w} -body {
        set wire [wire met4 2e-6]
        lassign [section_resistance [dict get [::busladder::ladder::build met4_w2 $wire 2 6] text]] length ohms
        list $length [relative $ohms [expr {[sheet_resistance $wire] * $length / 2e-6}] 1e-12]
    } -result {1e-4 ok}

    # four layers of delta / 2, about 0.36 um each, more than fill the 0.63 um half thickness of met5,
    # so the eight layers are equal, and the edge cell is delta / 2 wide
    test ladder-3.6 {folded chain inductance of the edge cell is half that of one cell} -body {
        set wire [wire met5 10e-6]
        set depth [expr {1.0 / sqrt($pi * $top * $mu0 * [dict get $wire sigma])}]
        set cell [expr {$depth / 2.0}]
        set layer [expr {[dict get $wire thickness] / 8.0}]
        set unfolded [expr {$mu0 * ($layer + $layer) / (2.0 * $cell)}]
        set text [dict get [::busladder::ladder::build met5_w10 $wire 4 8] text]
        relative [element $text Lc0_0] [expr {$unfolded / 2.0}] 1e-9
    } -result ok

    test ladder-3.7 {folded layer resistance of the edge cell carries both mirror cells} -body {
        set wire [wire met5 10e-6]
        set depth [expr {1.0 / sqrt($pi * $top * $mu0 * [dict get $wire sigma])}]
        set cell [expr {$depth / 2.0}]
        set layer [expr {[dict get $wire thickness] / 8.0}]
        set text [dict get [::busladder::ladder::build met5_w10 $wire 4 8] text]
        relative [element $text R0_0] [expr {1.0 / ([dict get $wire sigma] * 2.0 * $cell * $layer)}] 1e-9
    } -result ok

    test ladder-3.8 {a wire without a conductivity fails} -body {
        ::busladder::ladder::build met5_w10 [dict remove [wire met5 10e-6] sigma] 4 8
    } -returnCodes error -result {ladder: met5_w10: the wire has no sigma}

    test ladder-3.9 {a ladder without resistors fails} -body {
        ::busladder::ladder::dc_resistance ".subckt empty in out gnd length=1e-4\n.ends empty\n"
    } -returnCodes error -result {ladder: the ladder has no resistor}
}

namespace delete ::ladder_test
cleanupTests
