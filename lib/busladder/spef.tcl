package provide busladder::spef 0.1

namespace eval ::busladder::spef {
    variable units {
        T_UNIT {PS 1e-12 NS 1e-9 US 1e-6}
        C_UNIT {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6}
        R_UNIT {OHM 1.0 KOHM 1e3}
        L_UNIT {HENRY 1.0 MH 1e-3 UH 1e-6}
    }
    variable header_keys {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *DIVIDER *DELIMITER
        *BUS_DELIMITER *T_UNIT *C_UNIT *R_UNIT *L_UNIT}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::busladder::spef::fail {message} {
    return -code error -errorcode {BUSLADDER SPEF} "spef: $message"
}

proc ::busladder::spef::value {word where} {
    variable number
    if {![regexp $number $word]} {
        fail "$where: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# nodes of a net in sections, from the driver pin at 0 to the last section's end
# taps maps a section boundary to the pin there, and every other boundary is an internal node of the net.
proc ::busladder::spef::nodes {net driver taps count} {
    if {![string is integer -strict $count] || $count < 1} {
        fail "a net needs a whole number of sections, not '$count'"
    }
    dict for {k pin} $taps {
        if {![string is integer -strict $k] || $k < 1 || $k > $count} {
            fail "the tap $pin at boundary '$k' is not one of 1 to $count"
        }
    }
    set nodes [list $driver]
    for {set k 1} {$k <= $count} {incr k} {
        lappend nodes [expr {[dict exists $taps $k] ? [dict get $taps $k] : "$net:$k"}]
    }
    return $nodes
}

# one net of equal sections in SPEF
# each section carries resistance in ohms and capacitance in farads, with half of each section's C at its
# ends. connections are {pin direction cell} in the order of *CONN.
proc ::busladder::spef::write {design date net connections nodes resistance capacitance} {
    foreach {name value} [list resistance $resistance capacitance $capacitance] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            fail "the section $name '$value' is not a finite positive number"
        }
    }
    set count [expr {[llength $nodes] - 1}]
    if {$count < 1} {
        fail "the net $net has [llength $nodes] nodes, too few for a section"
    }
    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" "*DATE \"$date\"" {*VENDOR "busladder"} \
        {*PROGRAM "busladder"} {*VERSION "0.1"} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} ""]

    set share [expr {$capacitance * 1e15}]
    lappend lines [format "*D_NET %s %.9g" $net [expr {$share * $count}]] "" *CONN
    foreach connection $connections {
        lassign $connection pin direction cell
        if {$direction ni {I O}} {
            fail "the pin $pin has direction '$direction', not I or O"
        }
        if {$pin ni $nodes} {
            fail "the pin $pin is on no node of the net $net"
        }
        lappend lines "*I $pin $direction *D $cell"
    }

    lappend lines "" *CAP
    for {set k 0} {$k <= $count} {incr k} {
        set value [expr {$k == 0 || $k == $count ? $share / 2.0 : $share}]
        lappend lines [format "%d %s %.9g" [expr {$k + 1}] [lindex $nodes $k] $value]
    }
    lappend lines "" *RES
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines [format "%d %s %s %.9g" $k [lindex $nodes $k-1] [lindex $nodes $k] $resistance]
    }
    lappend lines *END ""
    return [join $lines \n]
}

# nets of a SPEF file, with resistances in ohms and capacitances in farads
# only what the writer writes is read: the header keys, and nets of pins, grounded capacitors and resistors.
# Anything else fails, so that no line goes unread.
proc ::busladder::spef::parse {text where} {
    variable units
    variable header_keys
    set header {}
    set nets {}
    set net ""
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {//.*$} $line ""]]
        if {$line eq ""} continue
        set at "$where line $number"
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]

        if {$net eq ""} {
            if {$key eq "*D_NET"} {
                if {[llength $words] != 3} {
                    fail "$at: *D_NET needs a name and a total capacitance"
                }
                set net [lindex $words 1]
                if {[dict exists $nets $net]} {
                    fail "$at: the net $net comes twice"
                }
                dict set nets $net [dict create total [value [lindex $words 2] $at]]
                set connections {}
                set caps {}
                set resistors {}
                set section ""
                continue
            }
            if {$key ni $header_keys} {
                fail "$at: '$key' is not read here"
            }
            if {[dict exists $header $key]} {
                fail "$at: $key comes twice"
            }
            dict set header $key [lrange $words 1 end]
            continue
        }

        switch -- $key {
            *CONN - *CAP - *RES {
                set section $key
            }
            *END {
                dict set nets $net connections $connections
                dict set nets $net caps $caps
                dict set nets $net resistors $resistors
                set net ""
            }
            *I - *P {
                if {$section ne "*CONN" || [llength $words] < 3 || [lindex $words 2] ni {I O B}} {
                    fail "$at: '$line' is not a connection"
                }
                dict set connections [lindex $words 1] [lindex $words 2]
            }
            default {
                if {![string is integer -strict $key]} {
                    fail "$at: '$line' cannot be read"
                }
                if {$section eq "*CAP" && [llength $words] == 3} {
                    lappend caps [list [lindex $words 1] [value [lindex $words 2] $at]]
                } elseif {$section eq "*CAP"} {
                    fail "$at: '$line' is not a capacitor to ground"
                } elseif {$section eq "*RES" && [llength $words] == 4} {
                    lappend resistors [list [lindex $words 1] [lindex $words 2] [value [lindex $words 3] $at]]
                } else {
                    fail "$at: '$line' is not a resistor of *RES"
                }
            }
        }
    }
    if {$net ne ""} {
        fail "$where: the net $net has no *END"
    }
    if {![dict size $nets]} {
        fail "$where holds no net"
    }

    # units
    set scales {}
    foreach key {C_UNIT R_UNIT} {
        if {![dict exists $header *$key] || [llength [dict get $header *$key]] != 2} {
            fail "$where has no *$key"
        }
        lassign [dict get $header *$key] count unit
        set table [dict get $units $key]
        if {![dict exists $table [string toupper $unit]]} {
            fail "$where: *$key has the unknown unit '$unit'"
        }
        dict set scales $key [expr {[value $count "$where *$key"] * [dict get $table [string toupper $unit]]}]
    }
    if {![dict exists $header *SPEF]} {
        fail "$where has no *SPEF line"
    }
    if {[dict exists $header *DELIMITER] && [dict get $header *DELIMITER] ne ":"} {
        fail "$where: the delimiter [dict get $header *DELIMITER] is not read here"
    }

    # values in ohms and farads, and each net's total against its capacitors
    set c_scale [dict get $scales C_UNIT]
    set r_scale [dict get $scales R_UNIT]
    dict for {name body} $nets {
        set sum 0.0
        set caps {}
        foreach cap [dict get $body caps] {
            lassign $cap node value
            lappend caps [list $node [expr {$value * $c_scale}]]
            set sum [expr {$sum + $value}]
        }
        set total [dict get $body total]
        if {abs($sum - $total) > 1e-6 * max(abs($total), 1e-30)} {
            fail "$where: the net $name gives a total of $total against [format %.9g $sum] in its capacitors"
        }
        dict set nets $name caps $caps
        dict set nets $name total [expr {$total * $c_scale}]
        dict set nets $name resistors [lmap resistor [dict get $body resistors] {
            lassign $resistor a b value
            list $a $b [expr {$value * $r_scale}]
        }]
    }
    return [dict create header $header nets $nets]
}

proc ::busladder::spef::read {path} {
    if {![file isfile $path]} {
        fail "no SPEF file [file tail $path]"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return [parse $text [file tail $path]]
}

# resistance from the net's one driver pin to each other pin, along its resistor tree
# a node reached twice is a loop, and a pin that is never reached is an open, both of which fail.
proc ::busladder::spef::tap_resistance {parsed net} {
    if {![dict exists $parsed nets $net]} {
        fail "no net $net in the SPEF"
    }
    set body [dict get $parsed nets $net]
    set drivers [lmap {pin direction} [dict get $body connections] {expr {$direction eq "O" ? $pin : [continue]}}]
    if {[llength $drivers] != 1} {
        fail "the net $net has [llength $drivers] driver pins, not one"
    }
    set driver [lindex $drivers 0]
    set pins [dict keys [dict get $body connections]]
    set links {}
    foreach resistor [dict get $body resistors] {
        lassign $resistor a b value
        foreach node [list $a $b] {
            if {$node ni $pins && ![string match $net:* $node]} {
                fail "the resistor between $a and $b of the net $net ends on '$node', neither a pin nor a node of the net"
            }
        }
        if {!($value >= 0)} {
            fail "the resistor between $a and $b of the net $net is $value ohms"
        }
        dict lappend links $a [list $b $value]
        dict lappend links $b [list $a $value]
    }

    set reached [dict create $driver 0.0]
    set queue [list [list $driver ""]]
    while {[llength $queue]} {
        set queue [lassign $queue entry]
        lassign $entry node from
        if {![dict exists $links $node]} continue
        set skipped 0
        foreach link [dict get $links $node] {
            lassign $link next value
            if {$next eq $from && !$skipped} {
                set skipped 1
                continue
            }
            if {[dict exists $reached $next]} {
                fail "the resistors of the net $net close a loop at $next"
            }
            dict set reached $next [expr {[dict get $reached $node] + $value}]
            lappend queue [list $next $node]
        }
    }
    set result {}
    foreach pin $pins {
        if {$pin eq $driver} continue
        if {![dict exists $reached $pin]} {
            fail "the pin $pin of the net $net is not reached from $driver"
        }
        dict set result $pin [dict get $reached $pin]
    }
    return $result
}
