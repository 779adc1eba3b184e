package provide busladder::knet 0.1

namespace eval ::busladder::knet {}

proc ::busladder::knet::fail {message} {
    return -code error -errorcode {BUSLADDER KNET} "knet: $message"
}

proc ::busladder::knet::number {value} {
    return [format %.15e $value]
}

# R, L and K subcircuit
# resistors are {name node node ohms}, and inductors {name node node} in the order of the matrix rows.
proc ::busladder::knet::subckt {name ports resistors inductors matrix {comments {}}} {
    set count [llength $inductors]
    if {[llength $matrix] != $count} {
        fail "$name: [llength $matrix] matrix rows for $count inductors"
    }
    set lines {}
    foreach comment $comments {
        lappend lines "* $comment"
    }
    lappend lines ".subckt $name [join $ports]"

    foreach resistor $resistors {
        lassign $resistor element first second value
        if {!($value > 0.0)} {
            fail "$name: resistor $element is $value"
        }
        lappend lines "R$element $first $second [number $value]"
    }

    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $inductors $i] element first second
        set value [lindex $matrix $i $i]
        if {!($value > 0.0)} {
            fail "$name: inductor $element is $value"
        }
        lappend lines "L$element $first $second [number $value]"
    }

    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set mutual [lindex $matrix $i $j]
            if {$mutual == 0.0} continue
            set coupling [expr {$mutual / sqrt([lindex $matrix $i $i] * [lindex $matrix $j $j])}]
            if {abs($coupling) >= 1.0} {
                fail "$name: coupling of [lindex $inductors $i 0] and [lindex $inductors $j 0] is $coupling"
            }
            lappend lines "K[lindex $inductors $i 0]_[lindex $inductors $j 0] L[lindex $inductors $i 0] L[lindex $inductors $j 0] [number $coupling]"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# parallel branches of a folded cross-section
# each bar {x y width height} carries itself and its mirror about x = 0, so its resistor is that of both.
proc ::busladder::knet::branches {name ports bars sigma matrix {comments {}}} {
    if {![string is double -strict $sigma] || !($sigma > 0.0)} {
        fail "$name: conductivity '$sigma' is not positive"
    }
    lassign $ports near far
    set resistors {}
    set inductors {}
    set i 0
    foreach bar $bars {
        lassign $bar x y width height
        lappend resistors [list b$i $near m$i [expr {1.0 / ($sigma * 2.0 * $width * $height)}]]
        lappend inductors [list b$i m$i $far]
        incr i
    }
    return [subckt $name $ports $resistors $inductors $matrix $comments]
}

# values scaled by the section length
# coupling coefficients do not scale.
proc ::busladder::knet::per_length {text} {
    set lines {}
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^\.subckt } $line]} {
            append line " length=1e-4"
        } elseif {[regexp {^([RL]\S+ \S+ \S+) (\S+)$} $line -> head value]} {
            set line "$head {length*$value}"
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}
