package provide busladder::filament 0.1
package require busladder::inductance
package require busladder::matrix
package require busladder::knet
package require busladder::ngspice
package require busladder::band

namespace eval ::busladder::filament {
    variable grading 1.3
    variable aspect 2.0
    variable branches 128
    variable refined_branches 288
    variable refinement 1.5
}

proc ::busladder::filament::fail {message} {
    return -code error -errorcode {BUSLADDER FILAMENT} "filament: $message"
}

# graded cell sizes over a half length
# a remainder smaller than the first cell joins the last cell, or the two are split evenly where together they
# would pass twice the first size, so every cell stays between s and 2 s.
proc ::busladder::filament::split {half smallest {growth ""}} {
    variable grading
    if {$growth eq ""} {
        set growth $grading
    }
    foreach {name value} [list half $half "smallest cell" $smallest] {
        if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
            fail "the $name must be a positive length, not '$value'"
        }
    }
    set sizes {}
    set sum 0.0
    set size $smallest
    while {$sum + $size <= $half * (1.0 + 1e-12)} {
        lappend sizes $size
        set sum [expr {$sum + $size}]
        set size [expr {min($size * $growth, 2.0 * $smallest)}]
    }
    set rest [expr {$half - $sum}]
    if {![llength $sizes]} {
        return [list $half]
    }
    if {$rest >= $smallest} {
        lappend sizes $rest
    } elseif {$rest > 0.0} {
        set joined [expr {[lindex $sizes end] + $rest}]
        if {$joined <= 2.0 * $smallest} {
            lset sizes end $joined
        } else {
            set sizes [lreplace $sizes end end [expr {$joined / 2.0}] [expr {$joined / 2.0}]]
        }
    }
    return $sizes
}

# right half of the cross-section, {x y width height} a filament
proc ::busladder::filament::mesh {width thickness height smallest} {
    set columns [split [expr {$width / 2.0}] $smallest]
    set layers [split [expr {$thickness / 2.0}] $smallest]
    set layers [concat $layers [lreverse $layers]]
    return [::busladder::inductance::grid $width $height $columns $layers]
}

proc ::busladder::filament::worst_aspect {bars} {
    set worst 0.0
    foreach bar $bars {
        lassign $bar x y w h
        set worst [expr {max($worst, $w / $h, $h / $w)}]
    }
    return $worst
}

# finest mesh within the caps
proc ::busladder::filament::choose {width thickness height} {
    variable aspect
    variable branches
    variable refined_branches
    variable refinement
    set smallest [expr {min($width, $thickness) / 2.0}]
    set chosen {}
    while {$smallest > 1e-9} {
        set coarse [mesh $width $thickness $height $smallest]
        set fine [mesh $width $thickness $height [expr {$smallest / $refinement}]]
        if {[llength $coarse] > $branches || [llength $fine] > $refined_branches} break
        if {[worst_aspect $coarse] <= $aspect && [worst_aspect $fine] <= $aspect} {
            set chosen $smallest
        }
        set smallest [expr {$smallest * 0.97}]
    }
    if {$chosen eq ""} {
        fail "no mesh of at most $branches branches keeps every cell within aspect $aspect for width [format %.3g $width] m"
    }
    return $chosen
}

# layer counts of a mesh and its refinement
# at least two layers in each half of the thickness, and more in the refinement. A one-layer mesh of a very
# wide wire passes its own refinement check while it reads R several percent low.
proc ::busladder::filament::layers {thickness smallest} {
    variable refinement
    set coarse [llength [split [expr {$thickness / 2.0}] $smallest]]
    set fine [llength [split [expr {$thickness / 2.0}] [expr {$smallest / $refinement}]]]
    if {$coarse < 2 || $fine <= $coarse} {
        fail "a mesh of [format %.4g [expr {$smallest * 1e6}]] um cells holds $coarse layers in each half of the thickness and its refinement $fine, where at least 2 and then more are needed"
    }
    return [list $coarse $fine]
}

# accepted mesh
proc ::busladder::filament::accepted {width thickness height} {
    set smallest [choose $width $thickness $height]
    if {[catch {layers $thickness $smallest} message]} {
        fail "width [format %.6g [expr {$width * 1e6}]] um: [regsub {^filament: } $message {}]"
    }
    return $smallest
}

# largest width whose accepted mesh keeps the layer rule
# the search runs in whole nanometres upward from a width that must pass, so the limit is itself a width
# that passes and one nanometre more fails.
proc ::busladder::filament::largest_width {thickness height narrowest} {
    set nanometre 1e-9
    set low [expr {entier(ceil($narrowest / $nanometre - 1e-6))}]
    if {![passes [expr {$low * $nanometre}] $thickness $height]} {
        fail "width [format %.6g [expr {$narrowest * 1e6}]] um already fails the mesh rule"
    }
    set high [expr {2 * $low}]
    while {[passes [expr {$high * $nanometre}] $thickness $height]} {
        set low $high
        set high [expr {2 * $high}]
        if {$high * $nanometre > 1e-2} {
            fail "no width up to a centimetre fails the mesh rule"
        }
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[passes [expr {$middle * $nanometre}] $thickness $height]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$low * $nanometre}]
}

proc ::busladder::filament::passes {width thickness height} {
    return [expr {![catch {accepted $width $thickness $height}]}]
}

# folded loop inductance matrix
proc ::busladder::filament::folded_inductance {bars} {
    return [::busladder::inductance::matrix bar $bars 1]
}

# reference subcircuit of one metre
proc ::busladder::filament::subckt {name bars sigma} {
    set matrix [folded_inductance $bars]
    lassign [::busladder::matrix::cholesky $matrix "loop inductance of $name"] factor pivot
    set text [::busladder::knet::branches $name {in out} $bars $sigma $matrix]
    return [dict create text $text pivot $pivot branches [llength $bars]]
}

# ports of a subcircuit, without its parameters
proc ::busladder::filament::ports {text sub} {
    if {![regexp -line "^\\.subckt $sub ((?:\\S+ ?)*?)(?: \\S+=\\S+)*\$" $text -> ports]} {
        fail "no subcircuit $sub"
    }
    return $ports
}

# R(f) and L(f) per metre in one AC run
# subckts pairs each subcircuit's name with its text. With a length in metres, every subcircuit is placed
# at that length and its impedance divided by it.
proc ::busladder::filament::impedance {folder name subckts frequencies {length ""}} {
    set sources {}
    set instances {}
    foreach {sub text} $subckts {
        if {[catch {ports $text $sub} ports]} {
            fail "$name: no subcircuit $sub"
        }
        lappend sources [string trimright $text]
        lappend instances [list $sub $sub [llength $ports] $length]
    }
    return [solve $folder $name $sources $instances $frequencies]
}

# AC run of placed subcircuits
# an instance is {label subckt ports length}. Its first port is driven by 1 A and every other port is tied
# to the reference node, and where it has a length its R and L come back per metre. ngspice reads
# "1e-3x" or "1mm" as 1e-3 without a word, so a length must be a plain decimal number.
proc ::busladder::filament::solve {folder name sources instances frequencies} {
    set lines [list "$name impedance per unit length" {*}$sources]
    set vectors {}
    set i 0
    foreach instance $instances {
        lassign $instance label sub count length
        set parameter ""
        if {$length ne ""} {
            if {![::busladder::ngspice::number $length] || !($length > 0.0)} {
                fail "$name: the length '$length' of $label is not a positive number of metres"
            }
            set parameter " length=$length"
        }
        lappend lines "I$i 0 p$i dc 0 ac 1" "X$i p$i [lrepeat [expr {$count - 1}] 0] $sub$parameter"
        lappend vectors "v(p$i)"
        incr i
    }
    lappend lines ".option noopac" ".control" "set numdgt=15" "set appendwrite" "set wr_singlescale"
    foreach sweep [::busladder::band::plan $frequencies] {
        lappend lines $sweep "wrdata $name.txt [join $vectors]"
    }
    lappend lines ".endc" ".end"
    file delete [file join $folder $name.txt]
    ::busladder::ngspice::run $folder $name [join $lines \n]\n

    set rows {}
    foreach row [::busladder::ngspice::table [file join $folder $name.txt] [expr {1 + 2 * [llength $vectors]}]] {
        set ran([format %.9e [lindex $row 0]]) $row
    }
    foreach frequency $frequencies {
        set key [format %.9e $frequency]
        if {![info exists ran($key)]} {
            fail "$name: ngspice gave no result at $frequency Hz"
        }
        lappend rows $ran($key)
    }
    set result {}
    set i 0
    foreach instance $instances {
        lassign $instance label sub count length
        set scale [expr {$length eq "" ? 1.0 : double($length)}]
        set points {}
        foreach row $rows {
            set frequency [lindex $row 0]
            set real [lindex $row [expr {1 + 2 * $i}]]
            set imaginary [lindex $row [expr {2 + 2 * $i}]]
            lappend points [list $frequency [expr {$real / $scale}] [expr {$imaginary / (2.0 * acos(-1.0) * $frequency * $scale)}]]
        }
        dict set result $label $points
        incr i
    }
    return $result
}
