package provide busladder::cells 0.1
package require busladder::ngspice
package require busladder::liberty

namespace eval ::busladder::cells {
    # load beside the receiver input
    variable extra_load 2e-15

    # edge deck timing, the hold being the least one
    variable start 50e-12
    variable hold 600e-12
    variable step 0.5e-12

    # an output still this fraction of the supply away from its rail when the next edge starts
    # fails the run, since the next edge would then start short of a full swing
    variable settle 0.01

    # pin charge deck timing
    # each half of the sweep is held long enough for a capacitance behind tens of kilohms to charge.
    variable charge_start 50e-12
    variable charge_ramp 100e-12
    variable charge_hold 4e-9
    variable charge_step 1e-12
}

proc ::busladder::cells::fail {message} {
    return -code error -errorcode {BUSLADDER CELLS} "cells: $message"
}

proc ::busladder::cells::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc ::busladder::cells::readable {path what} {
    if {![file readable $path]} {
        fail "$what [file tail $path] is missing ($path)"
    }
    return $path
}

proc ::busladder::cells::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::busladder::cells::library {cell} {
    if {[regexp {^sky130_fd_sc_(hd|hdll)__\w+$} $cell -> library]} {
        return $library
    }
    fail "$cell belongs to neither sky130_fd_sc_hd nor sky130_fd_sc_hdll"
}

# SPICE numbers with scale suffixes
proc ::busladder::cells::number {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set word [string tolower $word]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $word -> mantissa suffix]} {
        fail "unreadable number '$word'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {key factor} $scale {
        if {[string match $key* $suffix]} {
            return [expr {$mantissa * $factor}]
        }
    }
    fail "unreadable number '$word'"
}

# netlist lines with + continuations joined
proc ::busladder::cells::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# subcircuits

proc ::busladder::cells::subckt {path cell} {
    readable $path "netlist"
    set found {}
    set inside 0
    foreach line [lines [slurp $path]] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            if {[llength $found]} {
                fail "$cell is defined twice in netlist [file tail $path]"
            }
            set inside 1
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            set body [list $line]
            continue
        }
        if {$inside} {
            lappend body $line
            if {$keyword eq ".subckt"} {
                fail "$cell in netlist [file tail $path] holds a nested subcircuit"
            }
            if {$keyword eq ".ends"} {
                set inside 0
                set found [dict create text [join $body \n]\n ports $ports]
            }
        }
    }
    if {$inside} {
        fail "$cell in netlist [file tail $path] has no .ends"
    }
    if {![llength $found]} {
        fail "$cell is not in netlist [file tail $path]"
    }
    if {![llength [dict get $found ports]]} {
        fail "$cell in netlist [file tail $path] has no ports"
    }
    return $found
}

# the kit's models set a scale of 1u, so w and l are written in microns and become metres here
proc ::busladder::cells::devices {text} {
    set result {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set name [lindex $words 0]
        if {![regexp -nocase {^[xm]} $name]} continue
        set model ""
        set sizes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set sizes [string tolower $key] $value
            } elseif {![dict size $sizes]} {
                set model $word
            }
        }
        if {![string match -nocase *fet* $model]} continue
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                fail "transistor $name ($model) has no $key"
            }
        }
        lappend result [list $name $model \
            [expr {[number [dict get $sizes w]] * 1e-6}] \
            [expr {[number [dict get $sizes l]] * 1e-6}]]
    }
    return $result
}

# the kit's own port order of a cell
proc ::busladder::cells::kit_ports {cell} {
    set root [kit]
    switch -- [library $cell] {
        hd { set path [file join $root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] }
        hdll { set path [file join $root sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl] }
    }
    readable $path "kit netlist"
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            while {[gets $handle line] >= 0 && [string index $line 0] eq "+"} {
                foreach word [string range $line 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
            }
            close $handle
            return $ports
        }
    }
    close $handle
    fail "$cell is not in kit netlist [file tail $path]"
}

# gds cut

# magic reads every structure of a stream, so the library is cut down to the one cell first
proc ::busladder::cells::gds_cell {source cell target} {
    readable $source "layout"
    set handle [open $source rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set position 0
    set head ""
    set body ""
    set current ""
    set begin -1
    while {$position < $size} {
        if {[binary scan $data @${position}Sucu length type] != 2 || $length < 4} {
            fail "layout [file tail $source] has a broken record at byte $position"
        }
        set last [expr {$position + $length - 1}]
        switch -- $type {
            4 break
            5 {
                if {$begin < 0} {
                    set head [string range $data 0 [expr {$position - 1}]]
                }
                set begin $position
            }
            6 {
                binary scan $data @[expr {$position + 4}]a[expr {$length - 4}] name
                set current [string trimright $name \0]
            }
            7 {
                if {$current eq $cell} {
                    set body [string range $data $begin $last]
                }
                set current ""
            }
            18 {
                if {$current eq $cell} {
                    fail "$cell in layout [file tail $source] places other cells, which are not read"
                }
            }
        }
        set position [expr {$last + 1}]
    }
    if {$body eq ""} {
        fail "$cell is not in layout [file tail $source]"
    }

    set handle [open $target wb]
    puts -nonewline $handle $head$body[binary format Sucu 4 4]
    close $handle
    return $target
}

# Magic extraction

proc ::busladder::cells::magic_script {path read cell folder output resistance} {
    set handle [open $path w]
    puts $handle "crashbackups stop"
    puts $handle "if {\[catch {"
    puts $handle "drc off"
    puts $handle $read
    puts $handle "load $cell"
    puts $handle "select top cell"
    puts $handle "expand"
    puts $handle "extract path [list $folder]"
    puts $handle "extract do local"
    puts $handle "ext2spice lvs"
    puts $handle "ext2spice hierarchy off"
    puts $handle "ext2spice subcircuit top on"
    puts $handle "ext2spice cthresh 0"
    if {$resistance} {
        puts $handle "port makeall"
        puts $handle "extract all"
        puts $handle "extresist threshold 0"
        puts $handle "extresist tolerance 1e-6"
        puts $handle "extresist all"
        puts $handle "ext2spice extresist on"
    } else {
        puts $handle "extract no resistance"
        puts $handle "extract do aliases"
        puts $handle "extract all"
    }
    puts $handle "ext2spice -p [list $folder] -o [list $output]"
    puts $handle "} message\]} {puts \"extraction failed: \$message\"}"
    puts $handle "quit -noprompt"
    close $handle
}

proc ::busladder::cells::magic_run {cell folder script output} {
    set root [kit]
    set rc [readable [file join $root sky130A libs.tech magic sky130A.magicrc] "Magic startup file"]
    set log [file rootname $script].log
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script >& $log < /dev/null} message]
    cd $here
    if {$status} {
        fail "Magic failed on $cell: [lindex [split $message \n] 0] (see $log)"
    }
    set text [slurp [readable $log "Magic log"]]
    if {[regexp -line {^extraction failed: (.*)$} $text -> reason]} {
        fail "Magic failed on $cell: $reason (see $log)"
    }
    readable $output "extracted netlist of $cell,"
    return $output
}

# the net of a piece of an extracted net
# Magic writes a piece as X.t12 and the netlists written from it as X__t12, and no net name of the kit's
# cells holds a dot or a double underscore.
proc ::busladder::cells::net_of {node} {
    regsub {(__|\.).*$} $node "" net
    return [string trimright $net #]
}

# the resistor network of one extraction carrying the capacitors of the other
# each capacitor between two nets is shared equally among as many pairs of their inner nodes as the
# smaller net has, so that no piece of a net holds all of its capacitance. A net without inner nodes
# takes its device terminals.
proc ::busladder::cells::combine {cell rc_path c_path ports} {
    set resistive [subckt $rc_path $cell]
    set capacitive [subckt $c_path $cell]
    set kept {}
    set pieces {}
    foreach line [lines [dict get $resistive text]] {
        set line [string trimright [lindex [split $line \$] 0]]
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [string index [lindex $words 0] 0]]
        if {$first eq "C"} continue
        if {$first in {X M R}} {
            set count [expr {$first eq "R" ? 2 : 4}]
            foreach node [lrange $words 1 $count] {
                dict set pieces [net_of $node] $node 1
            }
        }
        lappend kept $line
    }
    set terminals {}
    dict for {net nodes} $pieces {
        set chosen [lsearch -all -inline -regexp [dict keys $nodes] {\.n[0-9]+$}]
        if {![llength $chosen]} {
            set chosen [dict keys $nodes]
        }
        dict set terminals $net [lsort -dictionary $chosen]
    }

    set added {}
    set total 0.0
    set index 0
    foreach line [lines [dict get $capacitive text]] {
        set line [string trimright [lindex [split $line \$] 0]]
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "C"} continue
        if {[llength $words] != 4} {
            fail "$cell: unreadable capacitor line '$line' in [file tail $c_path]"
        }
        lassign $words name a b value
        set farads [number $value]
        set total [expr {$total + $farads}]
        set ends {}
        foreach node [list $a $b] {
            set net [net_of $node]
            if {[dict exists $terminals $net]} {
                lappend ends [dict get $terminals $net]
            } elseif {$net eq "0" || $net in $ports} {
                lappend ends [list $net]
            } else {
                fail "$cell: capacitor $name reaches net $node, which the resistor network does not hold"
            }
        }
        lassign $ends first second
        set shares [expr {min([llength $first], [llength $second])}]
        for {set k 0} {$k < $shares} {incr k} {
            set left [lindex $first [expr {$k * [llength $first] / $shares}]]
            set right [lindex $second [expr {$k * [llength $second] / $shares}]]
            lappend added [format "Cx%d %s %s %.6e" $index $left $right [expr {$farads / $shares}]]
            incr index
        }
    }
    if {!($total > 0)} {
        fail "$cell: the extraction with capacitance only holds no capacitor"
    }
    set last [lsearch -regexp $kept {^\s*\.[Ee][Nn][Dd][Ss]}]
    if {$last < 0} {
        fail "$cell: the resistor network in [file tail $rc_path] has no .ends"
    }
    set text "[join [concat [lrange $kept 0 $last-1] $added [list [lindex $kept $last]]] \n]\n"

    # ngspice reads a dot in a node name as a hierarchy separator
    set text [regsub -all {([A-Za-z0-9_#]+)\.([tn][0-9]+)} $text {\1__\2}]
    return [dict create text $text capacitance $total]
}

# total of a subcircuit's capacitors
proc ::busladder::cells::capacitance {text} {
    set total 0.0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[string toupper [string index [lindex $words 0] 0]] eq "C" && [llength $words] >= 4} {
            set total [expr {$total + [number [lindex $words 3]]}]
        }
    }
    return $total
}

proc ::busladder::cells::extract {cell folder} {
    set root [kit]
    if {[auto_execok magic] eq ""} {
        fail "the magic command is not on PATH"
    }
    set library [library $cell]
    set ports [kit_ports $cell]
    file mkdir $folder
    set folder [file normalize $folder]

    switch -- $library {
        hd {
            set layout [readable [file join $root sky130A libs.ref sky130_fd_sc_hd mag $cell.mag] "layout"]
            set read [list load $layout]
        }
        hdll {
            set source [file join $root sky130_fd_sc_hdll gds sky130_fd_sc_hdll.gds]
            set layout [gds_cell $source $cell [file join $folder $cell.gds]]
            set read "gds readonly true\ngds read [list $layout]"
        }
    }

    # readspice sets the port order of the cell, which a GDS stream does not carry
    set order [file join $folder $cell.ports.spice]
    set handle [open $order w]
    puts $handle ".subckt $cell $ports\n.ends"
    close $handle
    append read "\nreadspice [list $order]"

    # one extraction with capacitance only, and one resistor network at threshold 0 in a folder of its own
    set results {}
    foreach {kind resistance} {c 0 rc 1} {
        set place [file join $folder $cell.$kind]
        file delete -force $place
        file mkdir $place
        set output [file join $place $cell.spice]
        set script [file join $place $cell.magic.tcl]
        magic_script $script $read $cell $place $output $resistance
        dict set results $kind [magic_run $cell $place $script $output]
    }
    foreach kind {c rc} {
        set netlist [subckt [dict get $results $kind] $cell]
        if {[dict get $netlist ports] ne $ports} {
            fail "$cell extracted with ports [dict get $netlist ports], not the kit's $ports"
        }
        if {[regexp -nocase -line {^\s*\.option.*scale} [slurp [dict get $results $kind]]]} {
            fail "$cell was extracted with a scale option, which the kit's models do not expect"
        }
        if {![llength [devices [dict get $netlist text]]]} {
            fail "$cell extracted with no transistor (see [file dirname [dict get $results $kind]])"
        }
    }

    set combined [combine $cell [dict get $results rc] [dict get $results c] $ports]
    set output [file join $folder $cell.spice]
    set handle [open $output w]
    puts -nonewline $handle [dict get $combined text]
    close $handle

    # the written subcircuit is read back, so that a capacitor outside it cannot go unseen
    set carried [capacitance [dict get [subckt $output $cell] text]]
    if {abs($carried - [dict get $combined capacitance]) > 1e-6 * [dict get $combined capacitance]} {
        fail "$cell: the written netlist carries [format %.4g $carried] F of the extraction's [format %.4g [dict get $combined capacitance]] F"
    }
    return $output
}

proc ::busladder::cells::netlist_for {corner cells folder} {
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""
            && $::env(SIGNOFF_CORNER) ne $corner} {
            fail "corner $corner was asked for under signoff corner $::env(SIGNOFF_CORNER)"
        }
        set path $::env(SIGNOFF_NETLIST)
        foreach cell $cells {
            subckt $path $cell
        }
        return $path
    }

    # the extraction does not depend on the corner, so a folder shared by corners extracts once
    file mkdir $folder
    set text "* cells extracted by Magic as a resistor network carrying the capacitors of the extraction with capacitance only, used at $corner\n"
    foreach cell $cells {
        set extracted [file join $folder $cell.spice]
        if {![file exists $extracted]} {
            set extracted [extract $cell $folder]
        }
        append text \n [dict get [subckt $extracted $cell] text]
    }
    set path [file join $folder cells.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Liberty

# smallest input transition of a driver's arc, its derate, and the full rising and falling input ramps
proc ::busladder::cells::input_ramp {path cell {pins ""}} {
    if {$pins eq ""} {
        set pins [buffer_pins]
    }
    set library [::busladder::liberty::library $path]
    set arc [::busladder::liberty::arc $library $cell [dict get $pins input] [dict get $pins output] [dict get $pins sides]]
    set smallest [lindex [dict get $arc cell_rise slews] 0]
    return [dict create index $smallest derate [dict get $library thresholds slew_derate_from_library] \
        rise [::busladder::liberty::ramp $library $smallest rise] fall [::busladder::liberty::ramp $library $smallest fall] \
        library $library arc $arc]
}

# time an edge is held, from a driver's table values at a point and its input ramps
# the input ramp, twice the delay and four full-swing output ramps leave a first-order output well within
# the settling fraction.
proc ::busladder::cells::settle_time {library values rise fall least} {
    set delay [expr {max([dict get $values cell_rise], [dict get $values cell_fall])}]
    set swing [::busladder::liberty::ramp $library \
        [expr {max([dict get $values rise_transition], [dict get $values fall_transition])}] rise]
    return [expr {max($least, max($rise, $fall) + 2 * $delay + 4 * $swing)}]
}

# the hold of each edge from the driver's tables at the edge's load, the fixed hold at least
proc ::busladder::cells::edge_hold {ramps receiver corner} {
    variable extra_load
    variable hold
    set library [::busladder::liberty::library [::busladder::liberty::path $receiver $corner]]
    set pin [::busladder::liberty::pin [::busladder::liberty::cell $library $receiver] A "receiver $receiver"]
    if {![dict exists $pin attributes capacitance]} {
        fail "receiver $receiver has no input capacitance in its Liberty"
    }
    set load [expr {$extra_load + [::busladder::liberty::value [dict get $pin attributes capacitance] "receiver $receiver"] \
        * [dict get $library units capacitance]}]
    set arc [dict get $ramps arc]
    set values {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        dict set values $table [::busladder::liberty::lookup [dict get $arc $table] [dict get $ramps index] $load]
    }
    return [settle_time [dict get $ramps library] $values [dict get $ramps rise] [dict get $ramps fall] $hold]
}

# edges and top frequency

proc ::busladder::cells::fastest {rise fall} {
    foreach {name value} [list rise $rise fall $fall] {
        if {!([string is double -strict $value] && $value > 0)} {
            fail "$name edge '$value' is not a positive time"
        }
    }
    set rise [expr {double($rise)}]
    set fall [expr {double($fall)}]
    set edge [expr {min($rise, $fall)}]
    return [dict create rise $rise fall $fall edge $edge f_top [expr {0.5 / $edge}]]
}

proc ::busladder::cells::instance {name cell ports nets} {
    set line $name
    foreach port $ports {
        if {![dict exists $nets $port]} {
            fail "$cell has port $port, which the edge bench does not drive"
        }
        append line " " [dict get $nets $port]
    }
    return "$line $cell"
}

# device names of a subcircuit's transistors, such as nfet_01v8
proc ::busladder::cells::device_names {texts} {
    set names {}
    foreach text $texts {
        foreach device [devices $text] {
            set name [regsub {^sky130_fd_pr__} [lindex $device 1] ""]
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return [lsort $names]
}

# a subcircuit with every transistor's w and l written afresh as plain microns
proc ::busladder::cells::sized {text} {
    set result {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set device [expr {[regexp -nocase {^[xm]} [lindex $words 0]] ? [devices $line] : ""}]
        if {![llength $device]} {
            lappend result $line
            continue
        }
        lassign [lindex $device 0] name model width length
        set width [expr {$width * 1e6}]
        set length [expr {$length * 1e6}]
        set line [regsub -nocase {(\s)w=\S+} $line [format {\1w=%.6g} $width]]
        set line [regsub -nocase {(\s)l=\S+} $line [format {\1l=%.6g} $length]]
        lappend result $line
    }
    return "[join $result \n]\n"
}

# subcircuits of the cells, written into the run folder for the deck to include
proc ::busladder::cells::copy {netlist cells path} {
    set text ""
    set found {}
    foreach cell $cells {
        if {[dict exists $found $cell]} continue
        set sub [subckt $netlist $cell]
        dict set found $cell $sub
        append text [sized [dict get $sub text]]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $found
}

# pins of a buffer, the default of the edge bench
proc ::busladder::cells::buffer_pins {} {
    return {input A output X sense positive sides {}}
}

# nets of a driver: supplies, its input and output, and each side input tied to its level
proc ::busladder::cells::driver_nets {pins input output} {
    set nets [dict create VPWR vpwr VPB vpwr VGND 0 VNB 0 [dict get $pins input] $input [dict get $pins output] $output]
    dict for {pin level} [dict get $pins sides] {
        dict set nets $pin [expr {$level ? "vpwr" : "0"}]
    }
    return $nets
}

proc ::busladder::cells::edge {driver receiver corner models netlist folder {pins ""}} {
    set edges [edges [list [list $driver $receiver $pins]] $corner $models $netlist $folder edge_${corner}_$driver]
    return [dict get $edges $driver]
}

# edges of several drivers in one ngspice session
# each item is {driver receiver pins}, and each driver's circuit is a deck of its own that the session loads,
# runs and removes in turn. A measure that finds no crossing fails the whole session.
proc ::busladder::cells::edges {items corner models netlist folder name} {
    variable extra_load
    variable start
    variable step
    set wanted {}
    foreach item $items {
        lassign $item driver receiver
        if {$driver in [lmap entry $wanted {lindex $entry 0}]} {
            fail "$driver comes twice among the edges of one session"
        }
        lappend wanted [list $driver $receiver]
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set vdd [dict get $models vdd]

    # the subcircuits are copied into the run folder and included from there
    set cells [file join $folder $name.cells.sp]
    set found [copy $netlist [concat {*}$wanted] $cells]

    set control {}
    set plans {}
    set k 0
    foreach item $items {
        lassign $item driver receiver pins
        if {$pins eq ""} {
            set pins [buffer_pins]
        }
        set ramps [input_ramp [::busladder::liberty::path $driver $corner] $driver $pins]
        set hold [edge_hold $ramps $receiver $corner]
        set lines {}
        foreach {cell nets} [list \
                $driver [driver_nets $pins in out] \
                $receiver [driver_nets [buffer_pins] out far]] {
            lappend lines [instance x[llength $lines] $cell [dict get $found $cell ports] $nets]
        }
        set stop [expr {$start + 2 * $hold}]
        set wave edge_${corner}_$driver.wave
        set deck ${name}_$k.sp
        set handle [open [file join $folder $deck] w]
        puts -nonewline $handle [::busladder::ngspice::fill driver_edge.sp [list \
            driver $driver receiver $receiver corner $corner \
            models [dict get $models text] cells $cells \
            vdd $vdd load $extra_load \
            start $start ramp_rise [dict get $ramps rise] ramp_fall [dict get $ramps fall] \
            width [expr {$hold - [dict get $ramps rise]}] period [expr {4 * $hold}] \
            driver_line [lindex $lines 0] receiver_line [lindex $lines 1]]]
        close $handle
        set low [expr {0.1 * $vdd}]
        set high [expr {0.9 * $vdd}]
        lappend control "source $deck" "tran $step $stop 0 $step" \
            "meas tran rise_edge_$k trig v(out) val=$low rise=1 targ v(out) val=$high rise=1" \
            "meas tran fall_edge_$k trig v(out) val=$high fall=1 targ v(out) val=$low fall=1" \
            "meas tran settled_first_$k find v(out) at=[expr {$start + $hold}]" \
            "meas tran settled_last_$k find v(out) at=[expr {$stop - $step}]" \
            "wrdata $wave v(out)" "destroy all" remcirc
        lappend plans [list $k $driver $pins $ramps $hold [file join $folder $wave]]
        incr k
    }
    set log [::busladder::ngspice::run $folder $name [::busladder::ngspice::fill edge_session.sp \
        [list corner $corner control [join $control \n]]]]

    set results {}
    foreach plan $plans {
        lassign $plan k driver pins ramps hold wave
        set measured [::busladder::ngspice::measures $log [list rise_edge_$k fall_edge_$k settled_first_$k settled_last_$k]]
        settled $driver $corner [dict get $pins sense] $vdd [dict get $measured settled_first_$k] [dict get $measured settled_last_$k]
        set result [fastest [dict get $measured rise_edge_$k] [dict get $measured fall_edge_$k]]
        dict set result input_ramp [dict get $ramps rise]
        dict set result input_ramp_fall [dict get $ramps fall]
        dict set result hold $hold
        dict set result wave $wave
        dict set results $driver $result
    }
    return $results
}

# an output within the settling fraction of its rail before the falling input and at the end
# an inverting driver starts high and ends high.
proc ::busladder::cells::settled {driver corner sense vdd first last} {
    variable settle
    if {$sense eq "positive"} {
        if {$first < (1 - $settle) * $vdd} {
            fail "$driver at $corner: the output reached only $first V of $vdd V before the falling input"
        }
        if {$last > $settle * $vdd} {
            fail "$driver at $corner: the output fell only to $last V by the end of the run"
        }
    } else {
        if {$first > $settle * $vdd} {
            fail "$driver at $corner: the output fell only to $first V before the falling input"
        }
        if {$last < (1 - $settle) * $vdd} {
            fail "$driver at $corner: the output reached only $last V of $vdd V by the end of the run"
        }
    }
}

# capacitance of a pin by charge over swing
# a source sweeps the pin from 0 to the supply and back, and the charge that it gives in each half, taken
# over the supply, is the capacitance of that edge. nets ties every other port of the cell.
proc ::busladder::cells::charge {cell pin nets corner models netlist folder name} {
    variable charge_start
    variable charge_ramp
    variable charge_hold
    variable charge_step
    file mkdir $folder
    set folder [file normalize $folder]
    set vdd [dict get $models vdd]
    set cells [file join $folder $name.cells.sp]
    set found [copy $netlist [list $cell] $cells]
    set ports [dict get $found $cell ports]
    if {$pin ni $ports} {
        fail "$cell has no port $pin to sweep"
    }
    dict set nets $pin swept
    set rise_end [expr {$charge_start + $charge_ramp}]
    set fall_start [expr {$charge_start + $charge_hold}]
    set fall_end [expr {$fall_start + $charge_ramp}]
    set stop [expr {$fall_start + $charge_hold}]
    set deck [::busladder::ngspice::fill pin_charge.sp [list cell $cell pin $pin corner $corner \
        models [dict get $models text] netlist $cells vdd $vdd \
        start $charge_start rise_end $rise_end fall_start $fall_start fall_end $fall_end \
        instance [instance x0 $cell $ports $nets] step $charge_step stop $stop]]
    set log [::busladder::ngspice::run $folder $name $deck]
    set found [::busladder::ngspice::measures $log {charge_rise charge_fall}]

    # the source's current runs into its positive node, so it gives a negative charge on the rise
    set rise [expr {-[dict get $found charge_rise] / $vdd}]
    set fall [expr {[dict get $found charge_fall] / $vdd}]
    foreach edge {rise fall} value [list $rise $fall] {
        if {!($value > 0)} {
            fail "$cell pin $pin at $corner takes a charge of [format %.4g [expr {$value * $vdd}]] C on its $edge"
        }
    }
    return [dict create rise $rise fall $fall]
}
