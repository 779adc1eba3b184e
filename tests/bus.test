package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::bus

namespace eval ::bus_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases bus]

    # mu0 / 2 pi in H/m
    variable scale 2.0e-7

    # bodies run in this namespace, so every name they set is declared here rather than
    # left to resolve to a global of another test file
    variable section {} rows {} hand {} mesh {} dc {} cells {} count {} value {} expected {}
    variable line {} other {} first {} second {} x {} y {} width {} height {} thickness {}
    variable base {} moved {} arguments {} message {} options {} started {} code {} chosen {}
    variable fitting {} refused {} problems {} length {} growth {} sizes {} small {} large {}
    variable conductors {} conductor {} names {} kinds {} centres {} gaps {} left {} right {}
    variable centre {} mirror {}
}

proc ::bus_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# ln GMD of an a by b rectangle, Rosa's closed form
proc ::bus_test::log_gmd_rectangle {a b} {
    set ab [expr {double($a) / $b}]
    set ba [expr {double($b) / $a}]
    return [expr {0.5 * log($a * $a + $b * $b) - $ab * $ab / 12.0 * log(1.0 + $ba * $ba)
        - $ba * $ba / 12.0 * log(1.0 + $ab * $ab) + 2.0 * $ab / 3.0 * atan($ba)
        + 2.0 * $ba / 3.0 * atan($ab) - 25.0 / 12.0}]
}

# the Section IV pair of "Characterization and Modeling of Multiple Coupled On-Chip Interconnects on
# Silicon Substrate", 4 by 1 um and 1 by 1 um, 2 um apart edge to edge, in aluminium
proc ::bus_test::pair {path height} {
    set sigma [expr {1.0 / 2.825e-8}]
    set conductors [list [list s1 signal -1.5e-6 4e-6 1e-6 $height $sigma] \
        [list s2 signal 3.0e-6 1e-6 1e-6 $height $sigma]]
    return [::busladder::bus::section $conductors $path]
}

# loop inductance of each owner's uniform current over its whole area
proc ::bus_test::uniform_inductance {filaments rows owners} {
    foreach owner $owners {
        set total($owner) 0.0
    }
    foreach filament $filaments {
        lassign $filament x y width height sigma owner
        if {[info exists total($owner)]} {
            set total($owner) [expr {$total($owner) + $width * $height}]
        }
    }
    set result {}
    foreach first $owners {
        set line {}
        foreach second $owners {
            set sum 0.0
            foreach filament $filaments row $rows {
                if {[lindex $filament 5] ne $first} continue
                set area [expr {[lindex $filament 2] * [lindex $filament 3]}]
                foreach other $filaments value $row {
                    if {[lindex $other 5] ne $second} continue
                    set sum [expr {$sum + $area * [lindex $other 2] * [lindex $other 3] * $value}]
                }
            }
            lappend line [expr {$sum / ($total($first) * $total($second))}]
        }
        lappend result $line
    }
    return $result
}

proc ::bus_test::cells {name} {
    variable cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    set cells {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] != 4 || ![tcl::mathop::& {*}[lmap value $line {string is double -strict $value}]]} {
            error "$name line $number is not a filament: $line"
        }
        lappend cells $line
    }
    return $cells
}

proc ::bus_test::far {first second} {
    lassign $first x1 y1 w1 h1
    lassign $second x2 y2 w2 h2
    set squared [expr {($x1 - $x2) ** 2 + ($y1 - $y2) ** 2}]
    return [expr {$squared >= ($::busladder::bus::near * max($w1, $h1, $w2, $h2)) ** 2}]
}

# log GMD with the centre distance alone beyond the near limit
proc ::bus_test::bare_log_gmd {first second} {
    if {[far $first $second]} {
        lassign $first x1 y1
        lassign $second x2 y2
        return [expr {0.5 * log(($x1 - $x2) ** 2 + ($y1 - $y2) ** 2)}]
    }
    return [::busladder::inductance::log_gmd_bars [lrange $first 0 3] [lrange $second 0 3]]
}

# loop inductance matrix as the package builds it, with bare thin-filament far mutuals
proc ::bus_test::bare_inductance {filaments} {
    variable scale
    set span 0.0
    foreach filament $filaments {
        lassign $filament x y width height
        set span [expr {max($span, abs($x) + $width / 2.0, $y + $height / 2.0)}]
    }
    set length [expr {$::busladder::inductance::stretch * $span}]
    set count [llength $filaments]
    set rows [lrepeat $count [lrepeat $count 0.0]]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $filaments $i]
        for {set j $i} {$j < $count} {incr j} {
            set second [lindex $filaments $j]
            set image [lreplace $second 1 1 [expr {-[lindex $second 1]}]]
            set value [expr {$scale * ([::busladder::bus::partial $length [expr {exp([bare_log_gmd $first $second])}]]
                - [::busladder::bus::partial $length [expr {exp([bare_log_gmd $first $image])}]])}]
            lset rows $i $j $value
            lset rows $j $i $value
        }
    }
    return $rows
}

proc ::bus_test::response {frequency resistance inductance} {
    return [list $frequency $resistance $inductance]
}

# met5-like bus over the ideal plane
proc ::bus_test::met5_bus {pattern width} {
    set conductors [::busladder::bus::layout [::busladder::bus::pattern $pattern] $width 1.6e-6 1.26e-6 5.3711e-6 3.4e7]
    return [::busladder::bus::section $conductors [::busladder::bus::return_path "" ""]]
}

# coarsest cell of the 3 percent ladder that still keeps two layers in each half of the thickness
proc ::bus_test::coarsest {section} {
    set cell Inf
    set thinnest Inf
    foreach conductor [dict get $section conductors] {
        lassign $conductor name kind x width thickness height
        set cell [expr {min($cell, [::busladder::filament::accepted $width $thickness $height])}]
        set thinnest [expr {min($thinnest, $thickness)}]
    }
    while {![catch {::busladder::filament::layers $thinnest [expr {$cell / 0.97}]}]} {
        set cell [expr {$cell / 0.97}]
    }
    return $cell
}

# counts of the accepted mesh and of its refinement, all, conductors and substrate
proc ::bus_test::mesh_counts {section cell} {
    set counts {}
    foreach refine [list 1.0 $::busladder::bus::refinement] {
        set found [::busladder::bus::counts [::busladder::bus::mesh $section $cell $refine]]
        lappend counts [dict get $found all] [dict get $found conductors] [dict get $found substrate]
    }
    return $counts
}

proc ::bus_test::refusal_counts {message} {
    set pattern {needs (\d+) \((\d+) in the conductors, (\d+) in the substrate\) filaments in its accepted mesh and (\d+) \((\d+) in the conductors, (\d+) in the substrate\) in its refinement}
    if {![regexp $pattern $message -> a b c d e f]} {
        return "no counts in: $message"
    }
    return [list $a $b $c $d $e $f]
}

namespace eval ::bus_test {

    # low-frequency loop inductance of the Section IV pair

    # 2 um over 500 um of substrate puts the centres 502.5 um over the ground plane
    test bus-1.1 {hand_inductance of the Section IV pair over its substrate against the rectangle GMD and the image} -body {
        set section [pair [::busladder::bus::return_path 1e-4 500e-6] 2e-6]
        set rows [::busladder::bus::hand_inductance $section]
        set hand {}
        foreach {width thickness} {4e-6 1e-6 1e-6 1e-6} {
            lappend hand [expr {$scale * (log(2.0 * 502.5e-6) - [log_gmd_rectangle $width $thickness])}]
        }
        list [relative [lindex $hand 0] [expr {13.60e-9 / 1e-2}] 1e-3] [relative [lindex $hand 1] [expr {15.44e-9 / 1e-2}] 1e-3] \
            [relative [lindex $rows 0 0] [lindex $hand 0] 1e-3] [relative [lindex $rows 1 1] [lindex $hand 1] 1e-3]
    } -result {ok ok ok ok}

    test bus-1.2 {the Section IV pair 502 um over an ideal plane has the hand values of its substrate form} -body {
        set hand [::busladder::bus::hand_inductance [pair [::busladder::bus::return_path 1e-4 500e-6] 2e-6]]
        set rows [::busladder::bus::hand_inductance [pair [::busladder::bus::return_path "" ""] 502e-6]]
        lmap line $rows other $hand {
            lmap value $line expected $other {relative $value $expected 1e-12}
        }
    } -result {{ok ok} {ok ok}}

    test bus-1.3 {uniform current on the 0.25 um mesh of the Section IV pair 502 um over an ideal plane matches hand_inductance} -body {
        set section [pair [::busladder::bus::return_path "" ""] 502e-6]
        set mesh [::busladder::bus::mesh $section 0.25e-6]
        set dc [uniform_inductance $mesh [::busladder::bus::inductance $mesh] {s1 s2}]
        set hand [::busladder::bus::hand_inductance $section]
        list [relative [lindex $dc 0 0] [lindex $hand 0 0] 1e-3] [relative [lindex $dc 1 1] [lindex $hand 1 1] 1e-3] \
            [relative [lindex $dc 0 1] [lindex $hand 0 1] 1e-3]
    } -result {ok ok ok}

    # far mutuals of flat substrate cells

    test bus-2.1 {the flat cells keep within aspect 100 and take the far rule on some pairs} -body {
        set cells [cells flat_cells.txt]
        set value 0.0
        set count 0
        foreach first $cells {
            lassign $first x y width height
            set value [expr {max($value, $width / $height, $height / $width)}]
            foreach second $cells {
                incr count [far $first $second]
            }
        }
        list [llength $cells] [expr {$value <= 100.0 * (1.0 + 1e-9)}] [expr {$count > 0}] \
            [expr {$count < [llength $cells] ** 2}]
    } -result {21 1 1 1}

    test bus-2.2 {bare thin-filament far mutuals leave the flat cells indefinite} -body {
        expr {[::busladder::matrix::pivot_ratio [bare_inductance [cells flat_cells.txt]]] < 0.0}
    } -result 1

    test bus-2.3 {the second-moment far term keeps the flat cells positive definite} -body {
        expr {[::busladder::matrix::pivot_ratio [::busladder::bus::inductance [cells flat_cells.txt]]] > 0.0}
    } -result 1

    # change between two solutions

    test bus-3.1 {a self entry 0.99 percent off is within the limit} -body {
        set base [list [response 1e9 {{2.0}} {{1e-6}}]]
        set other [list [response 1e9 {{2.0198}} {{1e-6}}]]
        set moved [::busladder::bus::change $base $other {1e9}]
        list [format %.4f [dict get $moved change]] [dict get $moved at] [::busladder::bus::within [dict get $moved change]]
    } -result {0.9900 {R 1 1 1e9} 1}

    test bus-3.2 {a self entry 1.01 percent off is past the limit} -body {
        set base [list [response 1e9 {{2.0}} {{1e-6}}]]
        set other [list [response 1e9 {{2.0}} {{1.0101e-6}}]]
        set moved [::busladder::bus::change $base $other {1e9}]
        list [format %.4f [dict get $moved change]] [dict get $moved at] [::busladder::bus::within [dict get $moved change]]
    } -result {1.0100 {L 1 1 1e9} 0}

    # R12 moves by 0.03 against sqrt(R11 R22) = 2, so 1.5 percent, where R11 alone would make it 3 and
    # R22 alone 0.75
    test bus-3.3 {a mutual change against the geometric mean of its self entries wins when it comes first} -body {
        set base [list [response 1e9 {{1.0 0.5} {0.5 4.0}} {{2e-6 1e-6} {1e-6 8e-6}}]]
        set other [list [response 1e9 {{1.0 0.53} {0.53 4.0}} {{2.024e-6 1e-6} {1e-6 8e-6}}]]
        set moved [::busladder::bus::change $base $other {1e9}]
        list [format %.4f [dict get $moved change]] [dict get $moved at]
    } -result {1.5000 {R 1 2 1e9}}

    test bus-3.4 {a self change wins over a smaller mutual change that comes first} -body {
        set base [list [response 1e9 {{1.0 0.5} {0.5 4.0}} {{2e-6 1e-6} {1e-6 8e-6}}]]
        set other [list [response 1e9 {{1.0 0.524} {0.524 4.0}} {{2.03e-6 1e-6} {1e-6 8e-6}}]]
        set moved [::busladder::bus::change $base $other {1e9}]
        list [format %.4f [dict get $moved change]] [dict get $moved at]
    } -result {1.5000 {L 1 1 1e9}}

    test bus-3.5 {a frequency that the other solution lacks fails} -body {
        set base [list [response 1e6 {{1.0}} {{1e-6}}] [response 1e9 {{2.0}} {{0.9e-6}}]]
        set other [list [response 1e6 {{1.0}} {{1e-6}}]]
        ::busladder::bus::change $base $other {1e6 1e9}
    } -returnCodes error -match glob -result {bus: the solution to compare holds no point at 1e9 Hz}

    test bus-3.6 {a frequency that the base solution lacks fails} -body {
        set base [list [response 1e6 {{1.0}} {{1e-6}}]]
        set other [list [response 1e6 {{1.0}} {{1e-6}}] [response 1e9 {{2.0}} {{0.9e-6}}]]
        ::busladder::bus::change $base $other {1e6 1e9}
    } -returnCodes error -match glob -result {bus: *}

    test bus-3.7 {a width change just past 1 percent is refused with the refinement inside} -body {
        list [::busladder::bus::within 0.5 1.01] [::busladder::bus::within 0.5 0.99] [::busladder::bus::within 0.5]
    } -result {0 1 1}

    test bus-3.8 {within fails without the refinement's change} -body {
        ::busladder::bus::within "" 0.5
    } -returnCodes error -result {bus: the refinement of the reference did not run}

    test bus-3.9 {within fails on a garbled or negative change} -body {
        lmap arguments {abc {0.5 abc} -0.5 {0.5 Inf}} {
            list [catch {::busladder::bus::within {*}$arguments} message] $message
        }
    } -result {{1 {bus: the refinement change 'abc' is not a percentage}} {1 {bus: the width change 'abc' is not a percentage}} {1 {bus: the refinement change '-0.5' is not a percentage}} {1 {bus: the width change 'Inf' is not a percentage}}}

    test bus-3.10 {within fails on a garbled width change after the refinement missed} -body {
        ::busladder::bus::within 5 abc
    } -returnCodes error -result {bus: the width change 'abc' is not a percentage}

    # NaN passes string is double, and every comparison with it is false
    test bus-3.11 {within fails on a change that is not a number} -body {
        ::busladder::bus::within NaN
    } -returnCodes error -result {bus: the refinement change 'NaN' is not a percentage}

    # refusals before any run

    test bus-4.1 {a substrate with its resistivity alone fails} -body {
        ::busladder::bus::return_path 1e-4 ""
    } -returnCodes error -match glob -result {bus: a substrate needs both its resistivity and its thickness*}

    test bus-4.2 {a substrate with its thickness alone fails} -body {
        ::busladder::bus::return_path "" 500e-6
    } -returnCodes error -match glob -result {bus: a substrate needs both its resistivity and its thickness*}

    test bus-4.3 {a substrate with one value is not told it has neither} -body {
        catch {::busladder::bus::return_path 1e-4 ""} message
        string match *neither* $message
    } -result 0

    test bus-4.4 {a zero substrate resistivity fails} -body {
        ::busladder::bus::return_path 0 500e-6
    } -returnCodes error -result {bus: the substrate resistivity must be a positive number, not '0'}

    test bus-4.5 {a negative substrate resistivity fails} -body {
        ::busladder::bus::return_path -1 500e-6
    } -returnCodes error -result {bus: the substrate resistivity must be a positive number, not '-1'}

    test bus-4.6 {a zero substrate thickness fails} -body {
        ::busladder::bus::return_path 1e-4 0
    } -returnCodes error -result {bus: the substrate thickness must be a positive number, not '0'}

    test bus-4.7 {an empty pattern fails} -body {
        ::busladder::bus::pattern ""
    } -returnCodes error -match glob -result {bus: the pattern is empty, and a bus holds 1 to 8 conductors}

    test bus-4.8 {a pattern of nine conductors fails} -body {
        ::busladder::bus::pattern SSSSSSSSS
    } -returnCodes error -match glob -result {bus: the pattern SSSSSSSSS has 9 conductors, past the most of 8}

    test bus-4.9 {a pattern of shields alone fails} -body {
        ::busladder::bus::pattern GGG
    } -returnCodes error -match glob -result {bus: the pattern GGG has no signal}

    test bus-4.10 {a pattern with a letter other than S and G fails} -body {
        ::busladder::bus::pattern SXS
    } -returnCodes error -match glob -result {bus: the pattern 'SXS' must be a string of S (signal) and G (shield)}

    test bus-4.11 {errors carry the stage code} -body {
        catch {::busladder::bus::pattern GGG} message options
        dict get $options -errorcode
    } -result {BUSLADDER BUS}

    # filament caps

    test bus-5.1 {counts at both caps fit and one past either does not} -body {
        list [::busladder::bus::fits 800 1600] [::busladder::bus::fits 801 1600] [::busladder::bus::fits 800 1601]
    } -result {1 0 0}

    test bus-5.2 {eight met5-like conductors 38 um wide are refused with their counts within a few seconds} -body {
        set section [met5_bus SSSSSSSS 38e-6]
        set started [clock milliseconds]
        set code [catch {::busladder::bus::cell $section} message]
        set value [expr {[clock milliseconds] - $started}]
        set count [refusal_counts $message]
        list $code [expr {$count eq [mesh_counts $section [coarsest $section]]}] \
            [expr {[lindex $count 0] > 800 || [lindex $count 3] > 1600}] [string match {*past the caps of 800 and 1600*} $message] \
            [expr {$value < 5000}]
    } -result {1 1 1 1 1}

    test bus-5.3 {two met5-like conductors 3.2 um wide are accepted within a few seconds} -body {
        set section [met5_bus SS 3.2e-6]
        set started [clock milliseconds]
        set chosen [::busladder::bus::cell $section]
        set value [expr {[clock milliseconds] - $started}]
        set count [mesh_counts $section [dict get $chosen cell]]
        list [dict get $chosen accepted all] [dict get $chosen refined all] [dict get $chosen widened] \
            [expr {[lindex $count 0] == [dict get $chosen accepted all] && [lindex $count 3] == [dict get $chosen refined all]}] \
            [expr {$value < 5000}]
    } -result {480 1088 0 1 1}

    test bus-5.4 {20 um met5-like buses fit up to five conductors and are refused at six, with the counts of their meshes} -body {
        set fitting {}
        set refused {}
        for {set count 1} {$count <= 8} {incr count} {
            set section [met5_bus [string repeat S $count] 20e-6]
            if {[catch {::busladder::bus::cell $section} chosen]} {
                set refused [list $count [refusal_counts $chosen] [mesh_counts $section [coarsest $section]]]
                break
            }
            set fitting [list $count $chosen [mesh_counts $section [dict get $chosen cell]]]
        }
        lassign $fitting count chosen mesh
        set problems {}
        if {[dict get $chosen accepted all] != [lindex $mesh 0] || [dict get $chosen accepted conductors] != [lindex $mesh 1]
                || [dict get $chosen refined all] != [lindex $mesh 3] || [dict get $chosen refined conductors] != [lindex $mesh 4]} {
            lappend problems "accepted $chosen against the mesh's $mesh"
        }
        if {![::busladder::bus::fits [lindex $mesh 0] [lindex $mesh 3]]} {
            lappend problems "accepted $mesh past the caps"
        }
        lassign $refused other value mesh
        if {$value ne $mesh} {
            lappend problems "refused $value against the mesh's $mesh"
        }
        if {[::busladder::bus::fits [lindex $mesh 0] [lindex $mesh 3]]} {
            lappend problems "refused $mesh within the caps"
        }
        list $count $other $problems
    } -result {5 6 {}}

    # graded sizes

    test bus-6.1 {graded sizes fill the length and grow by the factor from no more than the first} -body {
        set problems {}
        foreach {length first growth} {10e-6 0.3e-6 1.6 500e-6 1e-6 1.6 1e-3 2e-6 1.3 20e-6 1e-6 1.0 1e-6 2e-6 1.6} {
            set sizes [::busladder::bus::graded $length $first $growth]
            if {abs([tcl::mathop::+ {*}$sizes] / $length - 1.0) > 1e-12} {
                lappend problems "$length sums to [tcl::mathop::+ {*}$sizes]"
            }
            if {[lindex $sizes 0] > $first * (1.0 + 1e-12)} {
                lappend problems "$length starts at [lindex $sizes 0]"
            }
            foreach small [lrange $sizes 0 end-1] large [lrange $sizes 1 end] {
                if {abs($large / $small / $growth - 1.0) > 1e-9} {
                    lappend problems "$length grows by [expr {$large / $small}]"
                }
            }
        }
        set problems
    } -result {}

    test bus-6.2 {a growth below 1 fails} -body {
        ::busladder::bus::graded 10e-6 1e-6 0.9
    } -returnCodes error -result {bus: the growth must be at least 1, not '0.9'}

    test bus-6.3 {a length of 0 fails} -body {
        ::busladder::bus::graded 0 1e-6 1.6
    } -returnCodes error -result {bus: the length must be a positive number, not '0'}

    # at a growth of 1 the count of cells is the length over the first cell, held to 10000
    test bus-6.4 {a first cell that would cut the length into just more than the most cells fails, and one just inside does not} -body {
        list [llength [::busladder::bus::graded 1.0 1e-4 1.0]] \
            [catch {::busladder::bus::graded 1.0 0.99999e-4 1.0} message] $message
    } -match glob -result {10000 1 {bus: a first cell of * m would cut 1 m into more than 10000 cells}}

    test bus-6.5 {a growth that is not a number fails} -body {
        ::busladder::bus::graded 1e-3 1e-6 NaN
    } -returnCodes error -result {bus: the growth must be at least 1, not 'NaN'}

    # layout and section

    test bus-7.1 {layout centres the bus on x = 0 at the given spacing and names signals and shields apart} -body {
        set conductors [::busladder::bus::layout {G S S G S} 2e-6 1.5e-6 1.26e-6 5.3711e-6 3.4e7]
        set names [lmap conductor $conductors {lindex $conductor 0}]
        set kinds [lmap conductor $conductors {lindex $conductor 1}]
        set centres [lmap conductor $conductors {lindex $conductor 2}]
        set gaps [lmap left [lrange $conductors 0 end-1] right [lrange $conductors 1 end] {
            format %.6f [expr {1e6 * ([lindex $right 2] - [lindex $right 3] / 2.0 - [lindex $left 2] - [lindex $left 3] / 2.0)}]
        }]
        set value [lmap centre $centres mirror [lreverse $centres] {expr {abs($centre + $mirror) < 1e-18}}]
        list $names $kinds $gaps $value [format %.6f [expr {1e6 * [lindex $centres 2]}]]
    } -result {{g1 s1 s2 g2 s3} {shield signal signal shield signal} {1.500000 1.500000 1.500000 1.500000} {1 1 1 1 1} 0.000000}

    test bus-7.2 {section refuses overlapping conductors} -body {
        ::busladder::bus::section {{s1 signal 0 2e-6 1e-6 2e-6 3.4e7} {s2 signal 1.5e-6 2e-6 1e-6 2e-6 3.4e7}} \
            [::busladder::bus::return_path "" ""]
    } -returnCodes error -result {bus: conductors s1 and s2 overlap}

    test bus-7.3 {section refuses a bus with no signal} -body {
        ::busladder::bus::section [::busladder::bus::layout {G G} 2e-6 1.5e-6 1e-6 2e-6 3.4e7] \
            [::busladder::bus::return_path "" ""]
    } -returnCodes error -result {bus: the bus has no signal}

    test bus-7.4 {layout refuses a kind that is neither S nor G} -body {
        ::busladder::bus::layout {S X S} 2e-6 1.5e-6 1e-6 2e-6 3.4e7
    } -returnCodes error -match glob -result {bus: *}

    test bus-7.5 {section refuses nine conductors} -body {
        ::busladder::bus::section [::busladder::bus::layout [lrepeat 9 S] 2e-6 1.5e-6 1e-6 2e-6 3.4e7] \
            [::busladder::bus::return_path "" ""]
    } -returnCodes error -match glob -result {bus: *9*}
}

# S-parameters and sweeps

namespace eval ::bus_test {
    variable values {} impedance {} sweeps {} point {} mesh {}

    # one port of 1 kohm: Z = 3 + 4j kohm gives S = (Z - z0) / (Z + z0) = (2 + 4j) / (4 + 4j) = 0.75 + 0.25j
    test bus-8.1 {one port's impedance from S by hand} -body {
        set impedance [::busladder::bus::impedance_of {0.75 0.25} 1]
        list [relative [lindex $impedance 0 0 0] 3000.0 1e-12] [relative [lindex $impedance 0 0 1] 4000.0 1e-12]
    } -result {ok ok}

    # two ports of 1 kohm on Z = [[2 1] [1 3]] kohm, real: S = (Z - I)(Z + I)^-1 in kohm, with
    # Z + I = [[3 1] [1 4]], its inverse [[4 -1] [-1 3]] / 11, and Z - I = [[1 1] [1 2]]
    test bus-8.2 {two ports' impedance from S by hand, the rows in order} -body {
        set values [list [expr {3.0 / 11}] 0.0 [expr {2.0 / 11}] 0.0 [expr {2.0 / 11}] 0.0 [expr {5.0 / 11}] 0.0]
        set impedance [::busladder::bus::impedance_of $values 2]
        lmap row $impedance {lmap value $row {format %.9f [expr {[lindex $value 0] / 1000.0}]}}
    } -result {{2.000000000 1.000000000} {1.000000000 3.000000000}}

    test bus-8.3 {S-parameters short of their ports fail} -body {
        ::busladder::bus::impedance_of {0.1 0.0 0.2 0.0} 2
    } -returnCodes error -result {bus: 4 S-parameter values for 2 ports}

    test bus-8.4 {S of the identity is singular} -body {
        ::busladder::bus::impedance_of {1.0 0.0} 1
    } -returnCodes error -result {bus: I - S is singular}

    # 1 MHz and 10 GHz are grid points apart, and a grid point beside a midpoint would pull in the
    # grid at twice the density
    test bus-8.5 {sweeps keep grid points, midpoints and points off the grid apart} -body {
        set sweeps [::busladder::bus::sweeps {1e6 1e10 1.1220184543019633e6 1.4125375446227544e6 4.3e10}]
        lmap sweep $sweeps {lrange $sweep 0 2}
    } -result {{ac lin 1} {ac lin 1} {ac dec 10} {ac lin 1}}

    test bus-8.6 {a run of grid points is one sweep} -body {
        ::busladder::bus::sweeps {1e6 1.2589254117941673e6 1.5848931924611136e6}
    } -result {{ac dec 10 1.000000000000000e+06 1.584893192461114e+06}}
}

# ngspice on small meshes

namespace eval ::bus_test {
    variable folder {} solved {} deck {} log {} rows {} driven {}

    proc small_bus {pattern} {
        return [::busladder::bus::section [::busladder::bus::layout [::busladder::bus::pattern $pattern] 3.2e-6 3.2e-6 \
            1.26e-6 5.3711e-6 3.4e7] [::busladder::bus::return_path "" ""]]
    }

    # a lone signal takes the AC sweep, whose R at 1 MHz is the DC value 1 / (sigma w t) and whose L is the
    # hand value of the bar over its image
    test bus-9.1 {a lone signal's Z at 1 MHz gives its DC resistance and its hand inductance} -body {
        set section [small_bus S]
        set folder [makeDirectory bus-9.1]
        set solved [::busladder::bus::solve $folder bus $section [::busladder::bus::mesh $section 0.4e-6] {1e6 1e9}]
        set point [lindex [dict get $solved points] 0]
        list [relative [lindex $point 1 0 0] [expr {1.0 / (3.4e7 * 3.2e-6 * 1.26e-6)}] 1e-4] \
            [relative [lindex $point 2 0 0] [lindex [::busladder::bus::hand_inductance $section] 0 0] 1e-3]
    } -result {ok ok}

    # the pair's Z from its S-parameters against a second simulation, an AC sweep with signal 1 driven by 1 A
    # and signal 2 open, whose port voltages are Z11 and Z21
    test bus-9.2 {the pair's Z from S-parameters agrees with an AC sweep of one driven signal} -body {
        set section [small_bus SS]
        set folder [makeDirectory bus-9.2]
        set mesh [::busladder::bus::mesh $section 0.4e-6]
        set solved [::busladder::bus::solve $folder pair $section $mesh {1e9}]
        set deck [list "pair driven at signal 1" [string trimright [dict get [::busladder::bus::subckt pair $section $mesh] text]] \
            "I1 0 p1 dc 0 ac 1" "X1 p1 p2 0 pair" ".options klu" ".control" "set numdgt=15" "set wr_singlescale" \
            "ac lin 1 1e9 1e9" "wrdata driven.txt v(p1) v(p2)" ".endc" ".end"]
        ::busladder::ngspice::run $folder driven [join $deck \n]\n
        set driven [lindex [::busladder::ngspice::table [file join $folder driven.txt] 5] 0]
        set omega [expr {2.0 * acos(-1.0) * 1e9}]
        set point [lindex [dict get $solved points] 0]
        list [relative [lindex $point 1 0 0] [lindex $driven 1] 1e-6] [relative [lindex $point 2 0 0] [expr {[lindex $driven 2] / $omega}] 1e-6] \
            [relative [lindex $point 1 1 0] [lindex $driven 3] 1e-6] [relative [lindex $point 2 1 0] [expr {[lindex $driven 4] / $omega}] 1e-6]
    } -result {ok ok ok ok}
}

namespace delete ::bus_test
cleanupTests
