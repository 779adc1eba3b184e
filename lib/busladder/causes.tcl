package provide busladder::causes 0.1
package require busladder::cells
package require busladder::drivers
package require busladder::liberty
package require busladder::models

namespace eval ::busladder::causes {
    # a cell-corner whose median or any table's median is above this is probed
    variable aim_pct 5.0

    # a stage step widens one group of transistors by this factor, junctions with it
    variable step 1.25

    # extracted resistance is scaled by this factor, so that what remains is the devices and capacitors
    variable resistance 0.01

    variable supplies {VPWR VGND VPB VNB}

    # a transistor of a high-threshold flavour is tried as its standard twin
    variable flavours {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8}
}

proc ::busladder::causes::fail {message} {
    return -code error -errorcode {BUSLADDER CAUSES} "causes: $message"
}

# what of a driver's result is above the aim, as words
proc ::busladder::causes::above {result} {
    variable aim_pct
    set found {}
    if {[dict get $result median] ne "" && [dict get $result median] > $aim_pct} {
        lappend found [format "median %.2f %%" [dict get $result median]]
    }
    foreach table $::busladder::drivers::tables {
        if {[dict exists $result medians $table] && [dict get $result medians $table] > $aim_pct} {
            lappend found [format "%s %.2f %% (signed %+.2f %%)" $table [dict get $result medians $table] \
                [dict get $result signed $table]]
        }
    }
    return $found
}

# transistors of a subcircuit

# each transistor's name, model, kind (n or p), width and drain, gate and source nets, with its line index
proc ::busladder::causes::transistors {lines} {
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[regexp -nocase {^[xm]} [lindex $words 0]]} {
            set device [::busladder::cells::devices $line]
            if {[llength $device]} {
                lassign [lindex $device 0] name model width length
                set nodes [lrange $words 1 4]
                set kind [expr {[string match -nocase *pfet* $model] ? "p" : "n"}]
                lappend found [dict create index $index name $name model $model kind $kind width $width \
                    drain [::busladder::cells::net_of [lindex $nodes 0]] gate [::busladder::cells::net_of [lindex $nodes 1]] \
                    source [::busladder::cells::net_of [lindex $nodes 2]]]
            }
        }
        incr index
    }
    return $found
}

# groups of transistors that switch, by gate net and kind, each with its count and summed width
# gates on a supply or a side input are static and left out.
proc ::busladder::causes::groups {text pins} {
    variable supplies
    set static [concat $supplies [dict keys [dict get $pins sides]]]
    set groups {}
    foreach device [transistors [::busladder::cells::lines $text]] {
        set gate [dict get $device gate]
        if {$gate in $static} continue
        set key [list $gate [dict get $device kind]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create count 0 width 0.0 output 0 models {}]
        }
        if {[dict get $device model] ni [dict get $groups $key models]} {
            dict set groups $key models [concat [dict get $groups $key models] [list [dict get $device model]]]
        }
        dict with groups $key {
            incr count
            set width [expr {$width + [dict get $device width]}]
        }
        if {[dict get $pins output] in [list [dict get $device drain] [dict get $device source]]} {
            dict set groups $key output 1
        }
    }
    return $groups
}

# a size keyword of a line, or "" where the line has none
proc ::busladder::causes::size_of {line key} {
    if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
        return ""
    }
    return [::busladder::cells::number $value]
}

proc ::busladder::causes::with_size {line key value} {
    return [regsub -nocase "(\\s)$key=\\S+" $line "\\1$key=[format %.6g $value]"]
}

# a size keyword of a line multiplied, where the line has it
proc ::busladder::causes::scale_size {line key factor} {
    set value [size_of $line $key]
    if {$value eq ""} {
        return $line
    }
    return [with_size $line $key [expr {$value * $factor}]]
}

# the subcircuit with one group's transistors widened, their junction areas and perimeters with them
proc ::busladder::causes::stepped {text gate kind factor} {
    set lines [::busladder::cells::lines $text]
    set count 0
    foreach device [transistors $lines] {
        if {[dict get $device gate] ne $gate || [dict get $device kind] ne $kind} continue
        set line [lindex $lines [dict get $device index]]
        foreach key {w ad as pd ps} {
            set line [scale_size $line $key $factor]
        }
        lset lines [dict get $device index] $line
        incr count
    }
    if {!$count} {
        fail "no [string toupper $kind]MOS has its gate on $gate"
    }
    return "[join $lines \n]\n"
}

# the subcircuit with one group's fingers taken in pairs of equal width, each pair made one transistor of
# twice the width at the nodes of the first
# the total width stays, and the model takes the bin of the wider transistor.
proc ::busladder::causes::merged {text gate kind} {
    set lines [::busladder::cells::lines $text]
    set by {}
    foreach device [transistors $lines] {
        if {[dict get $device gate] ne $gate || [dict get $device kind] ne $kind} continue
        dict lappend by [format %.6g [dict get $device width]] $device
    }
    set dropped {}
    set pairs 0
    dict for {width devices} $by {
        for {set k 0} {$k + 1 < [llength $devices]} {incr k 2} {
            set first [lindex $devices $k]
            set second [lindex $devices $k+1]
            set line [lindex $lines [dict get $first index]]
            set other [lindex $lines [dict get $second index]]
            set line [scale_size $line w 2.0]
            foreach key {ad as pd ps} {
                set mine [size_of $line $key]
                set theirs [size_of $other $key]
                if {$mine ne "" && $theirs ne ""} {
                    set line [with_size $line $key [expr {$mine + $theirs}]]
                }
            }
            lset lines [dict get $first index] $line
            lappend dropped [dict get $second index]
            incr pairs
        }
    }
    if {!$pairs} {
        fail "no two [string toupper $kind]MOS of one width have their gate on $gate"
    }
    foreach index [lsort -integer -decreasing $dropped] {
        set lines [lreplace $lines $index $index]
    }
    return "[join $lines \n]\n"
}

# the subcircuit with one group's transistors of one model given another
proc ::busladder::causes::flavoured {text gate kind from to} {
    set lines [::busladder::cells::lines $text]
    set count 0
    foreach device [transistors $lines] {
        if {[dict get $device gate] ne $gate || [dict get $device kind] ne $kind || [dict get $device model] ne $from} continue
        set words [regexp -all -inline {\S+} [lindex $lines [dict get $device index]]]
        lset lines [dict get $device index] [join [lreplace $words 5 5 $to] " "]
        incr count
    }
    if {!$count} {
        fail "no $from has its gate on $gate"
    }
    return "[join $lines \n]\n"
}

# the subcircuit with every resistor scaled
proc ::busladder::causes::resisted {text factor} {
    set lines [::busladder::cells::lines $text]
    set count 0
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[string toupper [string index [lindex $words 0] 0]] eq "R"} {
            if {[llength $words] < 4} {
                fail "unreadable resistor line '$line'"
            }
            set value [format %.6g [expr {[::busladder::cells::number [lindex $words 3]] * $factor}]]
            lset lines $index [join [lreplace $words 3 3 $value] " "]
            incr count
        }
        incr index
    }
    if {!$count} {
        fail "the subcircuit holds no resistor"
    }
    return "[join $lines \n]\n"
}

# the subcircuit without its capacitors
proc ::busladder::causes::uncapacitated {text} {
    set kept {}
    set count 0
    foreach line [::busladder::cells::lines $text] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[string toupper [string index [lindex $words 0] 0]] eq "C"} {
            incr count
            continue
        }
        lappend kept $line
    }
    if {!$count} {
        fail "the subcircuit holds no capacitor"
    }
    return "[join $kept \n]\n"
}

# candidates of a driver

# each candidate is a name, a description, its netlist text and a variant of the comparison
proc ::busladder::causes::candidates {cell corner text} {
    variable step
    variable resistance
    variable flavours
    set pins [::busladder::drivers::pins $cell]
    set found {}
    dict for {key group} [groups $text $pins] {
        lassign $key gate kind
        set size [format "%d of %.2f um" [dict get $group count] [expr {[dict get $group width] * 1e6}]]
        lappend found [dict create name stage_${gate}_$kind \
            description "[string toupper $kind]MOS with the gate on $gate ($size) widened by $step" \
            text [stepped $text $gate $kind $step] variant {}]
        foreach {from to} $flavours {
            if {$from in [dict get $group models]} {
                lappend found [dict create name flavour_${gate}_$kind \
                    description "[string toupper $kind]MOS with the gate on $gate ($size) as [regsub {^sky130_fd_pr__} $to {}]" \
                    text [flavoured $text $gate $kind $from $to] variant {}]
            }
        }
        if {[dict get $group output]} {
            set wider [applicable merged $text $gate $kind]
            if {$wider ne ""} {
                lappend found [dict create name bin_${gate}_$kind \
                    description "[string toupper $kind]MOS with the gate on $gate ($size) in fingers of twice the width" \
                    text $wider variant {}]
            }
        }
    }
    foreach state [::busladder::drivers::side_states $cell $corner] {
        lappend found [dict create name side_[join [lmap {pin level} $state {string cat $pin $level}] _] \
            description "side inputs at [join [lmap {pin level} $state {string cat "$pin " $level}] {, }]" \
            text $text variant [dict create sides $state]]
    }
    lappend found [dict create name ramp_exponential \
        description "exponential input edges with the table's 20 to 80 percent time" \
        text $text variant {shape exponential}]
    foreach {name description changed} [list \
            resistance "extracted resistance scaled by $resistance" [applicable resisted $text $resistance] \
            capacitance "extracted capacitors removed" [applicable uncapacitated $text]] {
        if {$changed ne ""} {
            lappend found [dict create name $name description $description text $changed variant {}]
        }
    }
    return $found
}

# a changed netlist, or "" where the change finds nothing to act on
proc ::busladder::causes::applicable {change args} {
    if {[catch {$change {*}$args} text options]} {
        if {[dict get $options -errorcode] ne {BUSLADDER CAUSES}} {
            return -options $options $text
        }
        return ""
    }
    return $text
}

# each candidate compared with the kit's tables on its own, one ngspice session a candidate
# each candidate's deck reads the model files of its own devices.
proc ::busladder::causes::probe {result corner netlist folder} {
    set cell [dict get $result cell]
    set name [dict get $corner name]
    file mkdir $folder
    set folder [file normalize $folder]
    set text [dict get [::busladder::cells::subckt $netlist $cell] text]
    set runs {}
    foreach candidate [candidates $cell $name $text] {
        set label [dict get $candidate name]
        set path [file join $folder $label.spice]
        set handle [open $path w]
        puts -nonewline $handle [dict get $candidate text]
        close $handle
        set models [::busladder::models::deck_lines $corner [::busladder::cells::device_names [list [dict get $candidate text]]]]
        set found [lindex [::busladder::drivers::compare [list $cell] $name $models $path [file join $folder $label] \
            [dict get $candidate variant]] 0]
        lappend runs [dict create name $label description [dict get $candidate description] \
            median [dict get $found median] medians [dict get $found medians] signed [dict get $found signed] \
            unsettled [llength [dict get $found unsettled]]]
    }
    return [dict create cell $cell corner $name above [above $result] \
        median [dict get $result median] medians [dict get $result medians] signed [dict get $result signed] runs $runs \
        strongest [strongest $result $runs]]
}

# the candidate whose largest signed table median, in magnitude, is least
# a candidate that only moves the worst table toward the kit by moving another away is not taken.
proc ::busladder::causes::strongest {result runs} {
    set best ""
    foreach run [concat [list [dict create name none signed [dict get $result signed]]] $runs] {
        if {[dict size [dict get $run signed]] != [llength $::busladder::drivers::tables]} continue
        set value [::tcl::mathfunc::max {*}[lmap {table median} [dict get $run signed] {expr {abs($median)}}]]
        if {$best eq "" || $value < $best_value} {
            set best [dict get $run name]
            set best_value $value
        }
    }
    if {$best eq ""} {
        fail "[dict get $result cell] has no run with all four tables"
    }
    return $best
}
