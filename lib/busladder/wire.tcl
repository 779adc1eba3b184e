package provide busladder::wire 0.1
package require busladder::study
package require busladder::trunk
package require busladder::filament
package require busladder::cells

namespace eval ::busladder::wire {
    variable metals {met3 met4 met5}
    variable units {um -6 mm -3}
    variable shortest 1e-6
    variable longest 25e-3

    # the reference is accepted when its refinement moves it by at most this
    variable mesh_change_pct 1.0

    # a whole wire read back must agree with l, C l and R_s l / w within this
    variable readback_pct 0.1

    # DC is taken from an AC run at this frequency
    variable dc_frequency 1.0
}

proc ::busladder::wire::fail {message} {
    return -code error -errorcode {BUSLADDER WIRE} "wire: $message"
}

# width or length in metres from a value with its unit
# a bare number and a SPICE m are refused, since many readers take either for metres.
proc ::busladder::wire::quantity {option value} {
    variable units
    set decimal {(\d+(?:\.\d*)?|\.\d+)}
    if {[regexp "^$decimal\(um|mm\)\$" $value -> digits unit]} {
        set metres [expr {double("${digits}e[dict get $units $unit]")}]
        if {!($metres > 0.0)} {
            fail "--$option $value is not a positive $unit value"
        }
        return $metres
    }
    if {[regexp "^\[-+\]?$decimal\(\[eE\]\[-+\]?\\d+)?\$" $value]} {
        fail "--$option $value has no unit; give um or mm, as in 7.5um or 4.2mm"
    }
    if {[regexp "^$decimal\[mM\]\$" $value]} {
        fail "--$option $value: the unit m is not read, since SPICE takes it for milli and many readers for metres; give um or mm"
    }
    fail "--$option '$value' is not a decimal number followed by um or mm"
}

# file and subcircuit names
# a named driver joins the model's name, so that a model made for its f_top never takes the place of the
# study's.
proc ::busladder::wire::names {metal width length {driver ""}} {
    set model [::busladder::study::wire_name $metal $width]
    if {$driver ne ""} {
        if {![regexp {^sky130_fd_sc_(hd|hdll)__(\w+)$} $driver -> library cell]} {
            fail "$driver is not a cell of sky130_fd_sc_hd or sky130_fd_sc_hdll"
        }
        append model _${library}_$cell
    }
    set whole ${model}_[string map {. p} [format %g [expr {$length * 1e3}]]]mm
    return [dict create model $model whole $whole section ${whole}_section]
}

# the command's arguments, checked before anything runs or is written
proc ::busladder::wire::request {values corners} {
    variable metals
    variable shortest
    variable longest
    foreach option {metal width length} {
        if {![dict exists $values $option] || [dict get $values $option] eq ""} {
            fail "--$option is required"
        }
    }
    set metal [dict get $values metal]
    if {$metal ni $metals} {
        fail "--metal $metal is not one of [join $metals {, }]"
    }
    set width [quantity width [dict get $values width]]
    set length [quantity length [dict get $values length]]
    if {$length < $shortest || $length > $longest} {
        fail "--length [dict get $values length] lies outside 1um to 25mm"
    }

    set known [lmap corner $corners {dict get $corner name}]
    set chosen $corners
    if {[dict exists $values corner] && [dict get $values corner] ne ""} {
        set index [lsearch -exact $known [dict get $values corner]]
        if {$index < 0} {
            fail "--corner [dict get $values corner] is not a corner of the specification ([join $known {, }])"
        }
        set chosen [list [lindex $corners $index]]
    }

    # minimum from the technology LEF, largest from the mesh rule
    set geometry [dict get [::busladder::tech::geometry] $metal]
    set narrowest [dict get $geometry minwidth]
    if {$width < $narrowest * (1.0 - 1e-9)} {
        fail "--width [dict get $values width] is below the minimum width of $metal in the technology LEF, [format %g [expr {$narrowest * 1e6}]]um"
    }
    set largest [::busladder::filament::largest_width [dict get $geometry thickness] [dict get $geometry height] $narrowest]
    if {$width > $largest * (1.0 + 1e-9)} {
        fail "--width [dict get $values width] is above the largest width of $metal, [format %g [expr {$largest * 1e6}]]um, beyond which the reference mesh holds fewer than two layers in each half of the thickness"
    }

    set driver ""
    if {[dict exists $values driver]} {
        set driver [dict get $values driver]
    }
    if {$driver ne ""} {
        check_driver $driver $chosen [::busladder::study::pending]
    }
    return [dict create metal $metal width $width length $length corners $chosen driver $driver \
        minwidth $narrowest largest $largest names [names $metal $width $length $driver]]
}

# a driver that the user may name
# it must be one of the twelve, present at each chosen corner by the twin check, and without a miss or twin
# row of its own there in the pending list, whose rows are given by key and reason.
proc ::busladder::wire::check_driver {driver corners rows} {
    if {[catch {::busladder::drivers::base $driver} base]} {
        fail "--driver $driver is not one of the twelve drivers, [join [dict keys $::busladder::drivers::cells] {, }] of sky130_fd_sc_hd and sky130_fd_sc_hdll"
    }
    set listed [::busladder::trunk::listed $rows [lmap corner [::busladder::study::corners] {dict get $corner name}]]
    foreach corner [lmap corner $corners {dict get $corner name}] {
        foreach kind {miss twin} {
            set key $kind:$driver/$corner
            if {[dict exists $rows $key]} {
                fail "--driver $driver stands in signoff/pending at $corner as $key: [string trim [dict get $rows $key]]"
            }
        }
        if {[::busladder::trunk::is_listed $listed $driver $corner]} {
            fail "--driver $driver stands in signoff/pending at $corner"
        }
        foreach row [::busladder::drivers::twins $corner [list $base]] {
            lassign $row cell at reason
            if {$cell eq $driver} {
                fail "--driver $driver is missing at $corner by the twin check, and would stand in signoff/pending as twin:$driver/$corner: $reason"
            }
        }
    }
}

# whole wire of one length
# the written ladder becomes the section subcircuit under a name of its own, since ngspice keeps the first
# of two subcircuits of one name and only warns. Each section carries its share of C, half at each end.
proc ::busladder::wire::write_whole {ladder names directory corner length top resistance inductance capacitance} {
    set plan [::busladder::trunk::sections $resistance $inductance $capacitance $top $length Inf]
    set count [dict get $plan count]
    set piece [expr {$length / $count}]
    set share [expr {$capacitance * $piece}]

    set text [::busladder::study::slurp $ladder]
    set found [regexp -all -inline -line {^\.subckt (\S+)} $text]
    if {[llength $found] != 2} {
        fail "[file tail $ladder] holds [expr {[llength $found] / 2}] subcircuits, not one"
    }
    set model [lindex $found 1]
    set whole [dict get $names whole]
    set section [dict get $names section]
    if {[regsub -all -line "^(\\.subckt|\\.ends) $model\\y" $text "\\1 $section" text] != 2} {
        fail "[file tail $ladder] has no .ends $model"
    }

    set path [file join $directory $whole.sp]
    ::busladder::study::guard $path $top
    set lines [list "* $whole at $corner, [::busladder::study::top_text $top]" \
        [format "* %g mm in %d sections of the ladder %s, with C = %.6g F/m, half of each section's share at each end" \
            [expr {$length * 1e3}] $count $model $capacitance] \
        [string trimright $text] ".subckt $whole in out gnd"]
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "X$k [node [expr {$k - 1}] $count] [node $k $count] gnd $section length=[::busladder::knet::number $piece]"
    }
    for {set k 0} {$k <= $count} {incr k} {
        set value [expr {$k == 0 || $k == $count ? $share / 2.0 : $share}]
        lappend lines "C$k [node $k $count] gnd [::busladder::knet::number $value]"
    }
    lappend lines ".ends $whole"

    file mkdir $directory
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [dict create path $path whole $whole count $count piece $piece share $share \
        beta [dict get $plan beta] section [dict get $plan section]]
}

proc ::busladder::wire::node {k count} {
    if {$k == 0} {
        return in
    }
    if {$k == $count} {
        return out
    }
    return n$k
}

# section lengths and capacitors of a whole wire, as written
proc ::busladder::wire::read_whole {path whole} {
    set text [::busladder::study::slurp $path]
    set inside 0
    set ended 0
    set lengths {}
    set capacitors {}
    set sections {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set where "[file tail $path] line $number"
        if {!$inside} {
            if {[regexp "^\\.subckt ${whole}(\\s.*)?\$" $line -> ports]} {
                if {[string trim $ports] ne "in out gnd"} {
                    fail "$where: $whole has the ports '[string trim $ports]', not in out gnd"
                }
                set inside 1
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {$line eq ".ends $whole"} {
            set ended 1
            break
        }
        if {[regexp {^X\S+ \S+ \S+ gnd (\S+) length=(\S+)$} $line -> section value]} {
            if {![::busladder::ngspice::number $value] || !($value > 0.0)} {
                fail "$where: section length '$value' is not a positive number"
            }
            lappend lengths [expr {double($value)}]
            dict set sections $section 1
        } elseif {[regexp {^C\S+ \S+ gnd (\S+)$} $line -> value]} {
            if {![::busladder::ngspice::number $value] || !($value > 0.0)} {
                fail "$where: capacitor '$value' is not a positive number"
            }
            lappend capacitors [expr {double($value)}]
        } else {
            fail "$where: unread line '$line'"
        }
    }
    if {!$inside} {
        fail "[file tail $path] holds no subcircuit $whole"
    }
    if {!$ended} {
        fail "[file tail $path]: $whole has no .ends"
    }
    if {![llength $lengths] || ![llength $capacitors]} {
        fail "[file tail $path]: $whole holds [llength $lengths] sections and [llength $capacitors] capacitors"
    }
    if {[dict size $sections] != 1} {
        fail "[file tail $path]: $whole places [dict size $sections] kinds of section, not one"
    }
    set section [lindex [dict keys $sections] 0]
    if {![regexp -line "^\\.subckt $section\\s" $text]} {
        fail "[file tail $path] places $section, which it does not define"
    }
    return [dict create lengths $lengths capacitors $capacitors section $section]
}

# whole wires read back against l, C l and R_s l / w
# an entry is {path whole metal width length}. Every file is solved at DC in one ngspice run.
proc ::busladder::wire::check {folder entries metals} {
    if {![llength $entries]} {
        fail "no whole wire to read back"
    }
    set sources {}
    set instances {}
    foreach entry $entries {
        lappend sources ".include \"[file normalize [dict get $entry path]]\""
        lappend instances [list [dict get $entry path] [dict get $entry whole] 3 ""]
    }
    variable dc_frequency
    set solved [::busladder::filament::solve $folder whole $sources $instances [list $dc_frequency]]

    set rows {}
    foreach entry $entries {
        lassign [lmap key {path whole metal width length} {dict get $entry $key}] path whole metal width length
        set found [read_whole $path $whole]
        set total [tcl::mathop::+ {*}[dict get $found lengths]]
        set charge [tcl::mathop::+ {*}[dict get $found capacitors]]
        set per_metre [::busladder::trunk::capacitance [dict get $metals $metal] $width]
        set ohms [lindex [dict get $solved $path] 0 1]
        set expected [expr {[dict get $metals $metal rs] * $length / $width}]
        lappend rows [dict merge $entry [dict create sections [llength [dict get $found lengths]] \
            total $total length_err [expr {100.0 * ($total - $length) / $length}] \
            capacitance $charge expected_capacitance [expr {$per_metre * $length}] \
            cap_err [expr {100.0 * ($charge - $per_metre * $length) / ($per_metre * $length)}] \
            ohms $ohms expected $expected rdc_err [expr {100.0 * ($ohms - $expected) / $expected}]]]
    }
    return $rows
}

# worst read-back errors
proc ::busladder::wire::worst {rows} {
    set figures {}
    foreach key {length_err cap_err rdc_err} {
        dict set figures $key [::busladder::study::greatest [lmap row $rows {expr {abs([dict get $row $key])}}] \
            "whole-wire $key"]
    }
    return $figures
}

# read-back within its bound
proc ::busladder::wire::within {rows} {
    variable readback_pct
    dict for {key value} [worst $rows] {
        if {$value > $readback_pct} {
            return 0
        }
    }
    return 1
}
