package provide busladder::trunk 0.1

namespace eval ::busladder::trunk {
    variable fraction 20
    variable most_sections 40
    variable lengths {0.75e-3 1.5e-3 3e-3 5e-3}
}

proc ::busladder::trunk::fail {message} {
    return -code error -errorcode {BUSLADDER TRUNK} "trunk: $message"
}

proc ::busladder::trunk::positive {name value} {
    if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        fail "$name '$value' is not a finite positive number"
    }
}

# capacitance per metre
proc ::busladder::trunk::capacitance {metal width} {
    if {[catch {dict size $metal}]} {
        fail "the metal '$metal' is not a dictionary"
    }
    foreach key {cpersq edgecap} {
        if {![dict exists $metal $key]} {
            fail "the metal has no $key"
        }
    }
    positive width $width
    positive "area capacitance" [dict get $metal cpersq]
    positive "edge capacitance" [dict get $metal edgecap]
    return [expr {[dict get $metal cpersq] * $width + 2.0 * [dict get $metal edgecap]}]
}

# phase constant on the wire
# this is the imaginary part of the principal root of (R + jwL) jwC. The real part a of the product is
# negative, so |a + jb| - a is a sum and keeps its digits even where R is far below wL.
proc ::busladder::trunk::beta {resistance inductance capacitance frequency} {
    foreach name {resistance inductance capacitance frequency} {
        positive $name [set $name]
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set a [expr {-$omega * $omega * $inductance * $capacitance}]
    set b [expr {$omega * $resistance * $capacitance}]
    set beta [expr {sqrt((hypot($a, $b) - $a) / 2.0)}]
    if {!($beta > 0.0) || $beta == Inf} {
        fail "phase constant $beta of R $resistance, L $inductance, C $capacitance at $frequency Hz is out of range"
    }
    return $beta
}

# sections of one trunk
# most caps the count, and the whole-wire writer lifts the cap with Inf.
proc ::busladder::trunk::sections {resistance inductance capacitance frequency length {most ""}} {
    variable fraction
    variable most_sections
    if {$most eq ""} {
        set most $most_sections
    }
    set beta [beta $resistance $inductance $capacitance $frequency]
    positive length $length
    set section [expr {2.0 * acos(-1) / ($fraction * $beta)}]
    set ratio [expr {$length / $section}]
    if {$ratio == Inf} {
        fail "length $length m is beyond counting in sections of $section m"
    }

    # the ceiling is taken 1e-9 short, so that a length of a whole number of sections counts that number.
    # The section itself is rounded, and the bare ceiling could add one.
    set count [expr {max(1, entier(ceil($ratio * (1.0 - 1e-9))))}]
    if {$count > $most} {
        return -code error -errorcode {BUSLADDER SECTIONS} \
            "trunk: length $length m needs $count sections, more than $most"
    }
    return [dict create beta $beta section $section count $count]
}

# section counts of trunk lengths
proc ::busladder::trunk::plan {resistance inductance capacitance frequency lengths} {
    if {[catch {llength $lengths} size] || $size == 0} {
        fail "no trunk lengths in '$lengths'"
    }
    set rows {}
    foreach length $lengths {
        try {
            set count [dict get [sections $resistance $inductance $capacitance $frequency $length] count]
        } trap {BUSLADDER SECTIONS} {} {
            set count over
        }
        lappend rows [list $length $count]
    }
    return $rows
}
