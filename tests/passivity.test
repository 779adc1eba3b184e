package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::tech
package require busladder::ladder
package require busladder::filament

# heights and thicknesses of the kit's Magic technology file, nominal met3 and met5 sheet resistance at 25 C
set wires {
    met3_w0p3  {width 0.3e-6 thickness 0.845e-6 height 2.7861e-6 rs 0.0461945}
    met5_w1p6  {width 1.6e-6 thickness 1.26e-6 height 5.3711e-6 rs 0.028492}
    met5_w10   {width 10e-6 thickness 1.26e-6 height 5.3711e-6 rs 0.028492}
}

proc wire_of {data top} {
    dict set data sigma [expr {1.0 / ([dict get $data rs] * [dict get $data thickness])}]
    dict set data top $top
    return $data
}

proc count_halving {args} {
    incr ::halved
}

# the trace also shows that no pair of these candidates comes near the loss limit of the closed form
test passivity-1.1 {every candidate's loop inductance matrix on met3 0.3 um, met5 1.6 um and met5 10 um passes the Cholesky check unhalved} -setup {
    set ::halved 0
    trace add execution ::busladder::inductance::halve enter count_halving
} -cleanup {
    trace remove execution ::busladder::inductance::halve enter count_halving
} -body {
    set failures {}
    foreach {name data} $wires {
        foreach top {8e9 18e9} {
            set wire [wire_of $data $top]
            foreach half $::busladder::ladder::halves {
                foreach count $::busladder::ladder::layer_counts {
                    if {[catch {::busladder::ladder::build ${name}_m${half}_n$count $wire $half $count} built]} {
                        lappend failures "$name m $half N $count: $built"
                    } elseif {!([dict get $built pivot] > 0.0)} {
                        lappend failures "$name m $half N $count: pivot [dict get $built pivot]"
                    }
                }
            }
        }
    }
    list $failures $::halved
} -result {{} 0}

test passivity-1.2 {no coupling coefficient of a written ladder reaches 1} -body {
    set worst 0.0
    foreach {name data} $wires {
        set built [::busladder::ladder::build $name [wire_of $data 18e9] 6 12]
        foreach line [split [dict get $built text] \n] {
            if {[regexp {^K\S+ \S+ \S+ (\S+)$} $line -> coupling]} {
                set worst [expr {max($worst, abs($coupling))}]
            }
        }
    }
    expr {$worst > 0.0 && $worst < 1.0}
} -result 1

test passivity-1.3 {every resistor and inductor of a written ladder is positive} -body {
    set bad {}
    foreach {name data} $wires {
        set built [::busladder::ladder::build $name [wire_of $data 18e9] 2 4]
        foreach line [split [dict get $built text] \n] {
            if {[regexp {^([RL]\S+) \S+ \S+ \{length\*(\S+)\}$} $line -> element value] && !($value > 0.0)} {
                lappend bad $name:$element
            }
        }
    }
    set bad
} -result {}

test passivity-2.1 {a reference mesh whose inductance matrix is singular stops before any netlist is written} -body {
    set bar {1e-6 5e-6 0.5e-6 0.5e-6}
    ::busladder::filament::subckt twin [list $bar $bar] 3e7
} -returnCodes error -match glob -result {matrix: loop inductance of twin is not positive definite*}

cleanupTests
