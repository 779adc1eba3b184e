package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::filament
package require busladder::tech

namespace eval ::filament_test {
    variable lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable half {} smallest {}
}

proc ::filament_test::metal {name} {
    variable metals
    if {![info exists metals]} {
        set magic [file join [::busladder::tech::kit_root sky130A] libs.tech magic sky130A.tech]
        set metals [::busladder::tech::magic_metals $magic]
    }
    return [dict get $metals $name]
}

# problems of a split: a sum off the half, or a cell outside [smallest, 2 smallest] once the common scale is taken out
proc ::filament_test::split_problems {half smallest} {
    set sizes [::busladder::filament::split $half $smallest]
    set problems {}
    set sum [tcl::mathop::+ {*}$sizes]
    if {abs($sum - $half) > 1e-12 * $half} {
        lappend problems "sum $sum"
    }
    set scale [expr {[lindex $sizes 0] / $smallest}]
    foreach size $sizes {
        set unscaled [expr {$size / $scale}]
        if {$unscaled < $smallest * (1.0 - 1e-9) || $unscaled > 2.0 * $smallest * (1.0 + 1e-9)} {
            lappend problems "cell $size"
        }
    }
    return $problems
}

# problems of the chosen mesh and its refinement for one wire: caps, aspect, and the tiling of the right half
proc ::filament_test::mesh_problems {name width} {
    set data [metal $name]
    set thickness [dict get $data thickness]
    set height [dict get $data height]
    set smallest [::busladder::filament::choose $width $thickness $height]
    set problems {}
    foreach label {reference refined} divisor {1.0 1.5} cap {128 288} {
        set bars [::busladder::filament::mesh $width $thickness $height [expr {$smallest / $divisor}]]
        if {[llength $bars] > $cap} {
            lappend problems "$label has [llength $bars] branches"
        }
        set area 0.0
        foreach bar $bars {
            lassign $bar x y w h
            if {max($w / $h, $h / $w) > 2.0 * (1.0 + 1e-9)} {
                lappend problems "$label cell $w x $h"
            }
            if {$x - $w / 2.0 < -1e-15 || $x + $w / 2.0 > $width / 2.0 * (1.0 + 1e-9)
                    || $y - $h / 2.0 < $height * (1.0 - 1e-9) || $y + $h / 2.0 > ($height + $thickness) * (1.0 + 1e-9)} {
                lappend problems "$label cell at $x $y outside the half"
            }
            set area [expr {$area + $w * $h}]
        }
        if {abs($area / ($width / 2.0 * $thickness) - 1.0) > 1e-9} {
            lappend problems "$label covers [expr {$area / ($width / 2.0 * $thickness)}] of the half"
        }
    }
    return $problems
}

# a script in a fresh interpreter stopped after a fixed number of commands, so a loop that never ends fails
proc ::filament_test::bounded {script} {
    variable lib
    set child [interp create]
    $child eval [list lappend ::auto_path $lib]
    $child eval {package require busladder::filament}
    interp limit $child commands -value [expr {[$child eval {info cmdcount}] + 200000}]
    set code [catch {$child eval $script} result]
    interp delete $child
    return -code $code $result
}

namespace eval ::filament_test {

    # graded split of a half length

    test filament-1.1 {splits that end on a scaled cell} -body {
        lmap {half smallest} {10 1 1 0.35 0.63 0.18 5 0.18 0.4225 0.084} {
            split_problems $half $smallest
        }
    } -result {{} {} {} {} {}}

    test filament-1.2 {a remainder well over half the next cell is kept as its own cell} -body {
        # 0.3 + 0.39 leave 0.31 against a next cell of 0.507
        list [::busladder::filament::split 1 0.3] [split_problems 1 0.3]
    } -result {{0.3 0.39 0.31000000000000005} {}}

    test filament-1.3 {a remainder between half the next cell and the smallest size stays in range} -body {
        # 1 leaves 0.8 against a next cell of 1.3, above half of it but below the smallest size
        split_problems 1.8 1
    } -result {}

    test filament-1.4 {a remainder after three cells stays in range} -body {
        # 1 + 1.3 leave 0.9 against a next cell of 1.69
        split_problems 3.2 1
    } -result {}

    test filament-1.5 {a zero smallest size fails} -body {
        bounded {::busladder::filament::split 1e-6 0}
    } -returnCodes error -match glob -result {filament: *}

    test filament-1.6 {a zero half fails} -body {
        bounded {::busladder::filament::split 0 1e-7}
    } -returnCodes error -match glob -result {filament: *}

    test filament-1.7 {a negative half fails} -body {
        bounded {::busladder::filament::split -1e-6 1e-7}
    } -returnCodes error -match glob -result {filament: *}

    # chosen meshes of the sample wires

    test filament-2.1 {met5 10 um mesh keeps its caps and aspect and tiles the half} -body {
        mesh_problems met5 10e-6
    } -result {}

    test filament-2.2 {met5 3.2 um mesh keeps its caps and aspect and tiles the half} -body {
        mesh_problems met5 3.2e-6
    } -result {}

    test filament-2.3 {met4 2 um mesh keeps its caps and aspect and tiles the half} -body {
        mesh_problems met4 2e-6
    } -result {}

    test filament-2.4 {met3 0.3 um mesh keeps its caps and aspect and tiles the half} -body {
        mesh_problems met3 0.3e-6
    } -result {}

    test filament-2.5 {a wire of zero width has no mesh} -body {
        ::busladder::filament::choose 0 1e-6 5e-6
    } -returnCodes error -match glob -result {filament: no mesh of at most 128 branches *}

    test filament-2.6 {a zero smallest cell fails} -body {
        bounded {::busladder::filament::mesh 10e-6 1e-6 5e-6 0}
    } -returnCodes error -match glob -result {filament: *}
}

namespace delete ::filament_test
cleanupTests
