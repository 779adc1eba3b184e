package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::filament
package require busladder::knet

set work [file join [temporaryDirectory] reference-[pid]]
file mkdir $work

# met5 3.2 um at its Magic height, nominal met5 conductivity at 25 C, on a coarse mesh
set width 3.2e-6
set thickness 1.26e-6
set height 5.3711e-6
set sigma [expr {1.0 / (0.028492 * $thickness)}]
set half [::busladder::filament::mesh $width $thickness $height 0.3e-6]

proc unfolded {name bars sigma} {
    set whole $bars
    foreach bar $bars {
        lappend whole [lreplace $bar 0 0 [expr {-[lindex $bar 0]}]]
    }
    set resistors {}
    set inductors {}
    set i 0
    foreach bar $whole {
        lassign $bar x y w h
        lappend resistors [list b$i in m$i [expr {1.0 / ($sigma * $w * $h)}]]
        lappend inductors [list b$i m$i out]
        incr i
    }
    return [::busladder::knet::subckt $name {in out} $resistors $inductors [::busladder::inductance::matrix bar $whole]]
}

test reference-1.1 {the folded mesh gives the impedance of the whole cross-section} -body {
    set folded [dict get [::busladder::filament::subckt folded $half $sigma] text]
    set whole [unfolded whole $half $sigma]
    set result [::busladder::filament::impedance $work fold [list folded $folded whole $whole] {1e6 1e10}]
    set worst 0.0
    foreach a [dict get $result folded] b [dict get $result whole] {
        lassign $a frequency r1 l1
        lassign $b frequency r2 l2
        set worst [expr {max($worst, abs($r1 / $r2 - 1.0), abs($l1 / $l2 - 1.0))}]
    }
    expr {$worst < 1e-9 ? "agree" : "differ by $worst"}
} -result agree

test reference-1.2 {the DC resistance of the reference is R_s / w by hand} -body {
    set folded [dict get [::busladder::filament::subckt folded $half $sigma] text]
    set result [::busladder::filament::impedance $work dc [list folded $folded] {1e6}]
    # 0.028492 ohm per square over 3.2 um is 8903.75 ohm per metre
    format %.2f [lindex [dict get $result folded] 0 1]
} -result 8903.75

test reference-1.3 {the skin effect raises R and lowers L toward f_top} -body {
    set folded [dict get [::busladder::filament::subckt folded $half $sigma] text]
    set points [dict get [::busladder::filament::impedance $work trend [list folded $folded] {1e6 1.8e10}] folded]
    lassign [lindex $points 0] f0 r0 l0
    lassign [lindex $points 1] f1 r1 l1
    list [expr {$r1 > 1.05 * $r0}] [expr {$l1 < $l0}]
} -result {1 1}

file delete -force $work
cleanupTests
