package provide busladder::path 0.1
package require busladder::trunk
package require busladder::spef

namespace eval ::busladder::path {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable variants {rc ladder}

    # receivers tapped at these shares of the length, so that the section count is a multiple of four
    variable taps {quarter 0.25 far 1.0}
    variable output_load 5e-15
    variable ci_length 5e-3

    # arrival of OpenSTA against ngspice, and the SPEF's tap resistance against the wire model
    variable arrival_pct 10.0
    variable tap_pct 1.0

    # an inductance cost above this goes into the report's map
    variable cost_pct 10.0

    # the delay calculator that OpenSTA takes when none is set, which busladder keeps
    variable default_calculator dmp_ceff_elmore

    # late cell-delay derate in steps of this size
    variable derate_step 0.01

    # the receiver stage's slew, cell and waveform parts must add up to its error within this
    variable split_bound 1e-12

    # a tap waveform's copy leaves out points that move less than this from both neighbours
    variable flat 1e-6
}

proc ::busladder::path::fail {message} {
    return -code error -errorcode {BUSLADDER PATH} "path: $message"
}

# sections of a path's wire, the trunks' count rounded up to a multiple of four
# the trunks' cap of 40 is itself a multiple of four, so a count within it stays within it.
proc ::busladder::path::sections {resistance inductance capacitance frequency length} {
    set plan [::busladder::trunk::sections $resistance $inductance $capacitance $frequency $length]
    dict set plan count [expr {4 * (([dict get $plan count] + 3) / 4)}]
    return $plan
}

# section boundary of each tap
proc ::busladder::path::boundaries {count} {
    variable taps
    set found {}
    dict for {tap share} $taps {
        set k [expr {$share * $count}]
        if {$k != entier($k) || $k < 1} {
            fail "$count sections put the $tap tap at [format %g $k], not on a section boundary"
        }
        dict set found $tap [expr {entier($k)}]
    }
    return $found
}

# state of a timed path, missed where its arrival error exceeds the bound
proc ::busladder::path::verdict {result} {
    variable arrival_pct
    if {![dict exists $result arrival_error] || ![string is double -strict [dict get $result arrival_error]]} {
        fail "the path has no arrival error to judge"
    }
    return [expr {[dict get $result arrival_error] > $arrival_pct ? "missed" : "timed"}]
}

# file name of a path's SPEF among the written models
proc ::busladder::path::spef_name {driver wire length} {
    return [format "path_%s_%s_%smm.spef" [string map {__ _} [regsub {^sky130_fd_sc_} $driver ""]] $wire \
        [string map {. p} [format %g [expr {$length * 1e3}]]]]
}

# a timed path's SPEF copied beside the ladders of its corner
proc ::busladder::path::keep {result folder} {
    set directory [file join $folder models [dict get $result corner]]
    file mkdir $directory
    set path [file join $directory [spef_name [dict get $result driver] [dict get $result wire] [dict get $result length]]]
    file copy -force [dict get $result spef] $path
    return $path
}

# limits

# one pin's limit from its Liberty, in farads or seconds
proc ::busladder::path::pin_limit {library cell pin attribute} {
    set where "Liberty [dict get $library name], $cell pin $pin"
    set found [::busladder::liberty::pin [::busladder::liberty::cell $library $cell] $pin $where]
    if {![dict exists $found attributes $attribute]} {
        fail "$where has no $attribute"
    }
    set unit [dict get $library units [expr {$attribute eq "max_capacitance" ? "capacitance" : "time"}]]
    set value [::busladder::liberty::value [dict get $found attributes $attribute] "$where $attribute"]
    if {!($value > 0)} {
        fail "$where has a $attribute of $value"
    }
    return [expr {$value * $unit}]
}

# what lies past a limit: the load against max_capacitance and each edge's transition against max_transition
proc ::busladder::path::breaches {load max_capacitance transitions max_transition} {
    set checked [list load $load max_capacitance $max_capacitance max_transition $max_transition]
    foreach {edge time} $transitions {
        lappend checked "$edge transition" $time
    }
    foreach {name value} $checked {
        if {![string is double -strict $value] || $value != $value || !($value > 0)} {
            fail "the $name '$value' is not a positive number"
        }
    }
    set found {}
    if {$load > $max_capacitance} {
        lappend found [format "load %.4g fF over max_capacitance %.4g fF" [expr {$load * 1e15}] [expr {$max_capacitance * 1e15}]]
    }
    foreach {edge time} $transitions {
        if {$time > $max_transition} {
            lappend found [format "%s transition %.4g ns over max_transition %.4g ns" $edge [expr {$time * 1e9}] \
                [expr {$max_transition * 1e9}]]
        }
    }
    return $found
}

# the driver's load and each receiver's input transition from the kit's tables
# the receivers' input transition is the driver's table transition at its whole load on the physical ramp.
# The wire's own slowing of the edge is not added.
proc ::busladder::path::limits {setup receiver corner wire_capacitance} {
    variable taps
    set library [dict get $setup library]
    set driver [dict get $setup cell]
    set arc [dict get $setup arc]
    set pin_capacitance [::busladder::trunk::pin_capacitance $receiver $corner]
    set load [expr {$wire_capacitance + [dict size $taps] * $pin_capacitance + [dict get $setup own]}]
    set index [::busladder::drivers::physical_index $library]
    set transitions {}
    foreach edge {rise fall} {
        dict set transitions $edge [::busladder::liberty::lookup [dict get $arc ${edge}_transition] $index $load]
    }
    set max_capacitance [pin_limit $library $driver [dict get $setup pins output] max_capacitance]
    set receiver_library [::busladder::liberty::library [::busladder::liberty::path $receiver $corner]]
    set max_transition [pin_limit $receiver_library $receiver [dict get [::busladder::drivers::pins $receiver] input] \
        max_transition]
    return [dict create load $load receiver_pin $pin_capacitance transitions $transitions \
        max_capacitance $max_capacitance max_transition $max_transition \
        breaches [breaches $load $max_capacitance $transitions $max_transition]]
}

# netlist and SPEF

proc ::busladder::path::verilog {design driver receiver} {
    variable taps
    set pins [::busladder::drivers::pins $driver]
    set connections [list ".[dict get $pins input](in)" ".[dict get $pins output](trunk)"]
    dict for {pin level} [dict get $pins sides] {
        lappend connections ".$pin\(1'b$level)"
    }
    set receiver_pins [::busladder::drivers::pins $receiver]
    set outputs [lmap tap [dict keys $taps] {expr {"${tap}_out"}}]
    set lines [list "module $design (in, [join $outputs {, }]);" "  input in;"]
    foreach output $outputs {
        lappend lines "  output $output;"
    }
    lappend lines "  wire trunk;" "  $driver driver ([join $connections {, }]);"
    foreach tap [dict keys $taps] {
        lappend lines "  $receiver $tap (.[dict get $receiver_pins input](trunk), .[dict get $receiver_pins output](${tap}_out));"
    }
    lappend lines endmodule ""
    return [join $lines \n]
}

# the RC part of a path's wire as the net trunk, from the driver's output pin to the receivers' inputs
proc ::busladder::path::spef_text {design date driver receiver count section_resistance section_capacitance} {
    set output [dict get [::busladder::drivers::pins $driver] output]
    set input [dict get [::busladder::drivers::pins $receiver] input]
    set taps {}
    set connections [list [list driver:$output O $driver]]
    dict for {tap k} [boundaries $count] {
        dict set taps $k $tap:$input
        lappend connections [list $tap:$input I $receiver]
    }
    set nodes [::busladder::spef::nodes trunk driver:$output $taps $count]
    return [::busladder::spef::write $design $date trunk $connections $nodes $section_resistance $section_capacitance]
}

# resistance from the driver pin to each tap as written, against the wire model's
proc ::busladder::path::tap_errors {parsed receiver per_metre length} {
    variable taps
    set input [dict get [::busladder::drivers::pins $receiver] input]
    set read [::busladder::spef::tap_resistance $parsed trunk]
    set rows {}
    dict for {tap share} $taps {
        if {![dict exists $read $tap:$input]} {
            fail "the SPEF has no pin $tap:$input"
        }
        set model [expr {$per_metre * $share * $length}]
        set written [dict get $read $tap:$input]
        lappend rows [dict create tap $tap written $written model $model error [expr {100.0 * abs($written - $model) / $model}]]
    }
    return $rows
}

# OpenSTA

# arrivals, and the points at the driver's output and the receiver's input, from an OpenSTA log
# times come in the library's units and leave in seconds. Any warning or error, a path that does not start
# at the input, an unannotated trunk, a derate or calculator other than the one asked for, or a missing line
# fails.
proc ::busladder::path::sta_results {log outputs unit {asked {}}} {
    set found [dict create calculator "" derate ""]
    set read 0
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\s*(warning|error)} $line]} {
            fail "OpenSTA: [string trim $line]"
        }
        switch -- [lindex $words 0] {
            annotation {
                set read 1
            }
            unannotated {
                fail "OpenSTA left the trunk at [lindex $words 1] without parasitics"
            }
            paths - start - end {
                fail "OpenSTA: no single path from the input to [lrange $words 2 end] ([string trim $line])"
            }
            calculator - derate {
                if {[llength $words] != 2} {
                    fail "OpenSTA: the line '[string trim $line]' cannot be read"
                }
                dict set found [lindex $words 0] [lindex $words 1]
            }
            arrival {
                lassign $words kind output edge value
                if {[llength $words] != 4 || $output ni $outputs || $edge ni {rise fall}
                        || ![::busladder::ngspice::number $value]} {
                    fail "OpenSTA: the line '[string trim $line]' cannot be read"
                }
                dict set found arrival $output $edge [expr {$value * $unit}]
            }
            point {
                lassign $words kind output edge role sense time slew
                if {[llength $words] != 7 || $output ni $outputs || $edge ni {rise fall} || $role ni {driver tap}
                        || $sense ni {rise fall} || ![::busladder::ngspice::number $time] || ![::busladder::ngspice::number $slew]} {
                    fail "OpenSTA: the line '[string trim $line]' cannot be read"
                }
                dict set found $role $output $edge [dict create edge $sense arrival [expr {$time * $unit}] \
                    slew [expr {$slew * $unit}]]
            }
        }
    }
    if {!$read} {
        fail "OpenSTA stopped before the SPEF was read"
    }
    foreach key {calculator derate} {
        set wanted [expr {[dict exists $asked $key] ? [dict get $asked $key] : ""}]
        set given [dict get $found $key]
        if {$wanted eq "" ? $given ne "" : ($given eq "" || $given != $wanted)} {
            fail "OpenSTA ran with the $key '$given', not '$wanted'"
        }
    }
    foreach kind {arrival driver tap} {
        foreach output $outputs {
            foreach edge {rise fall} {
                if {![dict exists $found $kind $output $edge]} {
                    fail "OpenSTA gave no [dict get {arrival arrival driver "driver point" tap "tap point"} $kind] of $output on its $edge"
                }
            }
        }
    }
    return $found
}

# one OpenSTA run of a path in its folder, with the delay calculator or the late derate asked for
# each run writes a script and a log of its own name.
proc ::busladder::path::sta {folder design values {asked {}}} {
    variable root
    variable taps
    if {[auto_execok sta] eq ""} {
        fail "the sta command of OpenSTA is not on PATH"
    }
    set name sta
    foreach key {calculator derate} {
        if {[dict exists $asked $key] && [dict get $asked $key] ne ""} {
            append name _$key
            if {$key eq "calculator"} {
                append name _[dict get $asked $key]
            }
        }
    }
    set outputs [lmap tap [dict keys $taps] {expr {"${tap}_out"}}]
    set input [dict get [::busladder::drivers::pins [dict get $values receiver]] input]
    set lines {}
    foreach key {liberty netlist spef transition_rise transition_fall load} {
        lappend lines [list set $key [dict get $values $key]]
    }
    foreach key {calculator derate} {
        lappend lines [list set $key [expr {[dict exists $asked $key] ? [dict get $asked $key] : ""}]]
    }
    lappend lines [list set design $design] [list set outputs $outputs] \
        [list set receiver_pins [lmap tap [dict keys $taps] {expr {"$tap/$input"}}]] \
        [list set driver_pin driver/[dict get [::busladder::drivers::pins [dict get $values driver]] output]] \
        [list source [file join $root sta path.tcl]]
    set handle [open [file join $folder $name.tcl] w]
    puts $handle [join $lines \n]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec sta -no_init -no_splash -exit $name.tcl > $name.log 2>@1} message]
    cd $here
    set log [::busladder::study::slurp [file join $folder $name.log]]
    if {$status} {
        fail "OpenSTA exited with an error: [string trim [lindex [split [string trim $log] \n] end]]"
    }
    return [sta_results $log $outputs [dict get $values unit] $asked]
}

# delay calculators of OpenSTA, as its own list names them
proc ::busladder::path::calculators {folder} {
    if {[auto_execok sta] eq ""} {
        fail "the sta command of OpenSTA is not on PATH"
    }
    set script [file join $folder calculators.tcl]
    set handle [open $script w]
    puts $handle {puts "calculators [sta::delay_calc_names]"}
    close $handle
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} log]
    if {$status || ![regexp -line {^calculators (.+)$} $log -> names] || [llength $names] < 1} {
        fail "OpenSTA did not list its delay calculators: [string trim $log]"
    }
    return $names
}

# ngspice

proc ::busladder::path::out_edge {sense edge} {
    return [expr {$sense eq "positive" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
}

# one node's 50 percent arrival from the input and its slew on one edge, as ngspice measures
proc ::busladder::path::stage_measures {name node input edge vdd thresholds delay} {
    set middle [format %.6g [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]]
    set out [format %.6g [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}]]
    set low [format %.6g [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]]
    set high [format %.6g [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]]
    lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] first second
    return [list "meas tran ${name}_delay trig v(in) val=$middle $input=1$delay targ $node val=$out $edge=1$delay" \
        "meas tran ${name}_slew trig $node val=$first $edge=1$delay targ $node val=$second $edge=1$delay"]
}

# measures and settling checks of a path, both input edges on every output of both wires
# the RC wire, which OpenSTA is held to, is also measured at the driver's output and at each tap, and its tap
# waveforms are written for the receiver's split. An output off its rail where the input's fall begins or at
# the end prints an error line, which fails the run.
proc ::busladder::path::control_lines {label sense driver_sense vdd thresholds variants times stage_nodes waveform} {
    variable taps
    lassign $times step stop second
    set settle $::busladder::trunk::settle
    set lines [list [format "tran %.6e %.6e 0 %.6e" $step [expr {$stop + $step}] $step]]
    set middle [format %.6g [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]]
    set after [format %.6e $second]
    foreach variant $variants {
        foreach tap [dict keys $taps] {
            set node v(${tap}_out_$variant)
            foreach input {rise fall} delay {"" " td=$after"} {
                set edge [out_edge $sense $input]
                set out [format %.6g [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}]]
                set delay [subst $delay]
                lappend lines "meas tran ${variant}_${tap}_$edge trig v(in) val=$middle $input=1$delay targ $node val=$out $edge=1$delay"
            }
            set rail [expr {$sense eq "positive" ? [list $vdd 0] : [list 0 $vdd]}]
            foreach check {first last} at [list $second $stop] level $rail {
                set name ${variant}_${tap}_$check
                lappend lines [format "meas tran %s find %s at=%.6e" $name $node $at] \
                    [format "if abs(%s - %.6g) > %.6g" $name $level [expr {$settle * $vdd}]] \
                    [format "echo path error: the %s output of the %s wire of %s is at \$&%s V, not within %g percent of %g V at %.4g ns" \
                        $tap $variant $label $name [expr {100 * $settle}] $level [expr {$at * 1e9}]] \
                    end
            }
        }
    }

    # stages of the RC wire
    foreach input {rise fall} delay [list "" " td=$after"] {
        set edge [out_edge $driver_sense $input]
        dict for {point node} $stage_nodes {
            lappend lines {*}[stage_measures stage_${point}_$input v($node) $input $edge $vdd $thresholds $delay]
        }
    }
    lappend lines "set wr_singlescale" \
        "wrdata $waveform [join [lmap tap [dict keys $taps] {expr {"v([dict get $stage_nodes $tap])"}}]]"
    return $lines
}

# edge spacing of a path: the trunk's, and the receiver's settling at its output load after it
proc ::busladder::path::hold {setup receiver corner load wire_resistance wire_capacitance} {
    variable output_load
    set timing [::busladder::trunk::hold $setup $load $wire_resistance $wire_capacitance]
    set transition [expr {max([dict get $timing values rise_transition], [dict get $timing values fall_transition])}]
    set stage [::busladder::drivers::setup $receiver $corner]
    set library [dict get $stage library]
    set values {}
    foreach table $::busladder::drivers::tables {
        dict set values $table [::busladder::liberty::lookup [dict get $stage arc $table] $transition \
            [expr {$output_load + [dict get $stage own]}]]
    }
    set ramp [::busladder::liberty::ramp $library $transition rise]
    return [expr {[dict get $timing hold] + [::busladder::cells::settle_time $library $values $ramp $ramp 0.0]}]
}

# OpenSTA's arrival against ngspice's with the RC wire, and the cost of inductance, on each output and edge
proc ::busladder::path::compare {sta spice} {
    variable taps
    set rows {}
    foreach tap [dict keys $taps] {
        foreach edge {rise fall} {
            set timed [dict get $sta arrival ${tap}_out $edge]
            set rc [dict get $spice rc $tap $edge]
            set row [dict create tap $tap edge $edge sta $timed rc $rc]
            foreach {name value} [list sta $timed rc $rc] {
                if {![string is double -strict $value] || !($value > 0)} {
                    fail "the $name arrival '$value' of the $tap output's $edge is not a positive time"
                }
            }
            dict set row arrival_error [expr {100.0 * ($timed - $rc) / $rc}]
            dict set row arrival_size [expr {abs([dict get $row arrival_error])}]
            if {[dict exists $spice ladder $tap $edge]} {
                set ladder [dict get $spice ladder $tap $edge]
                dict set row ladder $ladder
                dict set row cost [expr {100.0 * ($ladder - $rc) / $rc}]
                dict set row cost_size [expr {abs([dict get $row cost])}]
            }
            lappend rows $row
        }
    }
    return $rows
}

# stages

# the other edge of an arc of a sense, which also gives the input edge of an output edge
proc ::busladder::path::input_edge {sense edge} {
    return [out_edge $sense $edge]
}

# each row split into the driver, the wire to its tap and the receiver, OpenSTA's against ngspice's RC wire
# OpenSTA's slews are table values and leave as 20 to 80 percent times, as ngspice's are. The needed derate
# is the late cell-delay factor at which OpenSTA's arrival equals ngspice's, since a derate scales the
# delays of both cells and leaves the wire's.
proc ::busladder::path::stages {rows sta spice sense driver_sense slew_derate} {
    foreach {name value} [list sense $sense "driver sense" $driver_sense] {
        if {$value ni {positive negative}} {
            fail "the $name '$value' is neither positive nor negative"
        }
    }
    if {![string is double -strict $slew_derate] || !($slew_derate > 0)} {
        fail "the slew derate '$slew_derate' is not a positive number"
    }
    set found {}
    foreach row $rows {
        set tap [dict get $row tap]
        set edge [dict get $row edge]
        set input [input_edge $sense $edge]
        set driver_edge [out_edge $driver_sense $input]
        set values {}
        foreach role {driver tap} {
            if {![dict exists $sta $role ${tap}_out $edge]} {
                fail "OpenSTA gave no $role point of ${tap}_out on its $edge"
            }
            set point [dict get $sta $role ${tap}_out $edge]
            if {[dict get $point edge] ne $driver_edge} {
                fail "OpenSTA's $role point of ${tap}_out on its $edge is a [dict get $point edge], where ngspice's is a $driver_edge"
            }
            dict set values ${role}_arrival_sta [dict get $point arrival]
            dict set values ${role}_slew_sta [expr {[dict get $point slew] * $slew_derate}]
        }
        foreach {key measure} [list driver_arrival_spice near_delay driver_slew_spice near_slew \
                tap_arrival_spice ${tap}_delay tap_slew_spice ${tap}_slew] {
            if {![dict exists $spice $measure $input]} {
                fail "ngspice gave no $measure on the input's $input"
            }
            dict set values $key [dict get $spice $measure $input]
        }
        dict for {key value} $values {
            if {![string is double -strict $value] || $value != $value} {
                fail "the $key '$value' of the $tap output's $edge is not a number"
            }
        }
        dict with values {
            set stage [dict create \
                driver_sta $driver_arrival_sta driver_spice $driver_arrival_spice \
                wire_sta [expr {$tap_arrival_sta - $driver_arrival_sta}] wire_spice [expr {$tap_arrival_spice - $driver_arrival_spice}] \
                receiver_sta [expr {[dict get $row sta] - $tap_arrival_sta}] receiver_spice [expr {[dict get $row rc] - $tap_arrival_spice}] \
                driver_slew_sta $driver_slew_sta driver_slew_spice $driver_slew_spice \
                tap_slew_sta $tap_slew_sta tap_slew_spice $tap_slew_spice]
        }
        foreach part {driver wire receiver} {
            dict set stage ${part}_error [expr {[dict get $stage ${part}_sta] - [dict get $stage ${part}_spice]}]
        }
        foreach point {driver tap} {
            dict set stage ${point}_slew_error [expr {[dict get $stage ${point}_slew_sta] - [dict get $stage ${point}_slew_spice]}]
        }
        set cells [expr {[dict get $stage driver_sta] + [dict get $stage receiver_sta]}]
        if {!($cells > 0)} {
            fail "OpenSTA's cell delays of the $tap output's $edge add up to [format %.4g $cells] s, not a positive time"
        }
        dict set stage needed_derate [expr {([dict get $row rc] - [dict get $stage wire_sta]) / $cells}]
        lappend found [dict merge $row $stage]
    }
    return $found
}

# the row whose value of a key is largest in magnitude
proc ::busladder::path::largest {rows key} {
    set found {}
    foreach row $rows {
        if {[catch {dict get $row $key} value] || ![string is double -strict $value] || $value != $value} {
            fail "a path row has no number for $key"
        }
        if {$found eq "" || abs($value) > abs([dict get $found $key])} {
            set found $row
        }
    }
    if {$found eq ""} {
        fail "no path row to take the largest $key from"
    }
    return $found
}

# late derate

# the smallest factor in steps that covers every row, and the row that sets it
# a factor is taken to a millionth of a step before it is rounded up, so that a row exactly on a step is
# covered by that step and not by the next.
proc ::busladder::path::derate_pick {rows} {
    variable derate_step
    set worst [::busladder::trunk::worst $rows needed_derate]
    set needed [dict get $worst needed_derate]
    set steps [expr {ceil(round($needed / $derate_step * 1e6) / 1e6)}]
    set factor [format %.2f [expr {$steps * $derate_step}]]
    return [dict create factor $factor row $worst]
}

# rows whose derated arrival from OpenSTA is still below ngspice's
# OpenSTA prints six digits, so an arrival within a unit of the last of them counts as equal.
proc ::busladder::path::derate_short {rows derated unit} {
    set short {}
    foreach row $rows {
        set output [dict get $row tap]_out
        set edge [dict get $row edge]
        if {![dict exists $derated arrival $output $edge]} {
            fail "OpenSTA gave no derated arrival of $output on its $edge"
        }
        set arrival [dict get $derated arrival $output $edge]
        if {$arrival < [dict get $row rc] - 1e-6 * $unit} {
            lappend short [dict merge $row [dict create derated $arrival short [expr {[dict get $row rc] - $arrival}]]]
        }
    }
    return $short
}

# the factor of a set of timed paths, each run again in OpenSTA with it, and the outputs still short
# each path's run goes into a folder of its own under the given one, and reads the netlist and SPEF that its
# first OpenSTA run read.
proc ::busladder::path::derate_run {results folder} {
    set started [clock milliseconds]
    set rows {}
    foreach result $results {
        foreach row [dict get $result rows] {
            lappend rows [dict merge $row [dict create driver [dict get $result driver] wire [dict get $result wire] \
                length [dict get $result length]]]
        }
    }
    set pick [derate_pick $rows]
    set factor [dict get $pick factor]
    set short {}
    foreach result $results {
        set values [dict get $result sta_values]
        set place [file join $folder [file rootname [spef_name [dict get $result driver] [dict get $result wire] [dict get $result length]]]]
        file mkdir $place
        set derated [sta $place path $values [dict create derate $factor]]
        foreach row [derate_short [dict get $result rows] $derated [dict get $values unit]] {
            lappend short [dict merge $row [dict create driver [dict get $result driver] wire [dict get $result wire] \
                length [dict get $result length]]]
        }
    }
    return [dict create factor $factor row [dict get $pick row] paths [llength $results] outputs [llength $rows] \
        short $short seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# the receiver stage's split

# slew, cell and waveform parts of a receiver stage's error, and how far their sum lies from it
proc ::busladder::path::parts {table_sta table_spice ramp wave error} {
    foreach {name value} [list "table at OpenSTA's slew" $table_sta "table at ngspice's slew" $table_spice \
            "linear-ramp delay" $ramp "tap-waveform delay" $wave "stage error" $error] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail "the $name '$value' is not a number"
        }
    }
    set found [dict create slew [expr {$table_sta - $table_spice}] cell [expr {$table_spice - $ramp}] \
        waveform [expr {$ramp - $wave}] error $error]
    dict set found sum [expr {[dict get $found slew] + [dict get $found cell] + [dict get $found waveform]}]
    dict set found residual [expr {abs([dict get $found sum] - $error)}]
    return $found
}

proc ::busladder::path::parts_text {found} {
    return [format "slew %+.2f ps, cell %+.2f ps and waveform %+.2f ps add up to %+.2f ps against a receiver stage error of %+.2f ps" \
        {*}[lmap key {slew cell waveform sum error} {expr {[dict get $found $key] * 1e12}}]]
}

# parts that add up to the stage error within the bound, or a failure that gives them
proc ::busladder::path::parts_hold {found where} {
    variable split_bound
    if {[dict get $found residual] > $split_bound} {
        fail [format "%s: %s, %.2f ps apart, more than %g ps" $where [parts_text $found] \
            [expr {[dict get $found residual] * 1e12}] [expr {$split_bound * 1e12}]]
    }
    return $found
}

# the RC wire's tap waveforms that a path run wrote, a time column and one column for each tap
proc ::busladder::path::waveform {path} {
    variable taps
    set rows [::busladder::ngspice::table $path [expr {1 + [dict size $taps]}]]
    set kept {}
    set last ""
    foreach row $rows {
        if {$last ne "" && [lindex $row 0] <= $last} continue
        lappend kept $row
        set last [lindex $row 0]
    }
    if {[llength $kept] < 2} {
        fail "[file tail $path] holds fewer than two times"
    }
    return $kept
}

# time and value of a waveform's column, without the points inside a run that moves less than a step
# a rail that has settled holds thousands of steps that ngspice would take as breakpoints. Every point where
# the waveform moves by more than the step, and its neighbours, are kept, so an edge and its tail are whole.
proc ::busladder::path::unflat {rows column step} {
    if {![string is double -strict $step] || !($step > 0)} {
        fail "the flat step '$step' is not a positive voltage"
    }
    set last [expr {[llength $rows] - 1}]
    set points {}
    for {set k 0} {$k <= $last} {incr k} {
        set value [lindex $rows $k $column]
        if {$k > 0 && $k < $last && abs($value - [lindex $rows $k-1 $column]) <= $step
                && abs([lindex $rows $k+1 $column] - $value) <= $step} continue
        lappend points [lindex $rows $k 0] $value
    }
    return $points
}

# a voltage source of piecewise-linear points, four to a line
proc ::busladder::path::pwl_source {name node points} {
    set words [lmap {time value} $points {format "%.9e %.6g" $time $value}]
    set lines [list "v$name $node 0 pwl("]
    for {set k 0} {$k < [llength $words]} {incr k 4} {
        lappend lines "+ [join [lrange $words $k [expr {$k + 3}]] { }]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# a linear ramp of a tap's slew through each of the tap waveform's crossings of the receiver's threshold
proc ::busladder::path::ramp_points {rows column library vdd edges second slews} {
    set threshold [expr {[dict get $library thresholds input_threshold_pct_rise] / 100.0}]
    set level [expr {$vdd * $threshold}]
    set start [lindex $rows 0 $column]
    set points [list 0.0 $start]
    foreach edge $edges after [list 0.0 $second] slew $slews {
        set crossed [::busladder::drivers::crossing $rows $column $level $edge $after]
        if {$crossed eq ""} {
            fail "the tap waveform never crosses [format %.4g $level] V on its $edge after [format %.4g $after] s"
        }
        set ramp [::busladder::liberty::ramp $library [::busladder::liberty::transition $library $slew] $edge]
        lassign [expr {$edge eq "rise" ? [list 0.0 $vdd] : [list $vdd 0.0]}] from to
        lappend points [expr {$crossed - $threshold * $ramp}] $from [expr {$crossed + (1.0 - $threshold) * $ramp}] $to
    }
    return $points
}

# the receiver alone on each tap's own waveform and on a linear ramp of its slew, and the parts of each row
# one deck holds a receiver on each source of each tap with the path's output load, and its delays are
# measured from the source's threshold as the path's are.
proc ::busladder::path::receiver_split {result models folder} {
    variable taps
    variable output_load
    variable flat
    file mkdir $folder
    set folder [file normalize $folder]
    set receiver [dict get $result receiver]
    set corner [dict get $result corner]
    set vdd [dict get $models vdd]
    set stage [::busladder::drivers::setup $receiver $corner]
    set library [dict get $stage library]
    set thresholds [dict get $library thresholds]
    set rows [waveform [dict get $result waveform]]
    lassign [dict get $result times] step stop second
    set driver_sense [dict get $result driver_sense]
    set receiver_sense [dict get $stage sense]
    set tap_edges [lmap input {rise fall} {out_edge $driver_sense $input}]
    set ports [dict get [::busladder::cells::subckt [dict get $result cells] $receiver] ports]
    set pins [::busladder::drivers::pins $receiver]
    set middle [format %.6g [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]]
    set after [format %.6e $second]

    set tap_slews {}
    foreach row [dict get $result rows] {
        dict set tap_slews [dict get $row tap] [input_edge [dict get $result sense] [dict get $row edge]] [dict get $row tap_slew_spice]
    }

    set lines {}
    set control [list [format "tran %.6e %.6e 0 %.6e" $step [expr {$stop + $step}] $step]]
    set column 0
    foreach tap [dict keys $taps] {
        incr column
        set slews [lmap input {rise fall} {dict get $tap_slews $tap $input}]
        set sources [dict create wave [unflat $rows $column $flat] \
            ramp [ramp_points $rows $column $library $vdd $tap_edges $second $slews]]
        dict for {kind points} $sources {
            set name ${kind}_$tap
            lappend lines [pwl_source $name $name $points] \
                [::busladder::cells::instance x$name $receiver $ports [::busladder::cells::driver_nets $pins $name out_$name]] \
                [format "c%s out_%s 0 %s" $name $name [::busladder::knet::number $output_load]]
            foreach input {rise fall} tap_edge $tap_edges delay [list "" " td=$after"] {
                set edge [out_edge $receiver_sense $tap_edge]
                set out [format %.6g [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}]]
                lappend control "meas tran ${name}_$input trig v($name) val=$middle $tap_edge=1$delay targ v(out_$name) val=$out $edge=1$delay"
            }
        }
    }
    set deck [::busladder::ngspice::fill receiver.sp [dict create receiver $receiver corner $corner \
        path "[dict get $result driver] on [dict get $result wire]" models [dict get $models text] \
        cells [dict get $result cells] vdd $vdd receivers [join $lines \n] control [join $control \n]]]
    set log [::busladder::ngspice::run $folder receiver_[regsub {^sky130_fd_sc_} $receiver ""] $deck]

    set found {}
    foreach row [dict get $result rows] {
        set tap [dict get $row tap]
        set edge [dict get $row edge]
        set input [input_edge [dict get $result sense] $edge]
        set delays {}
        foreach kind {wave ramp} {
            dict set delays $kind [dict get [::busladder::ngspice::measures $log ${kind}_${tap}_$input] ${kind}_${tap}_$input]
        }
        set table [dict get $stage arc cell_$edge]
        set load [expr {$output_load + [dict get $stage own]}]
        set table_sta [::busladder::liberty::lookup $table [::busladder::liberty::transition $library [dict get $row tap_slew_sta]] $load]
        set table_spice [::busladder::liberty::lookup $table [::busladder::liberty::transition $library [dict get $row tap_slew_spice]] $load]
        set split [parts $table_sta $table_spice [dict get $delays ramp] [dict get $delays wave] [dict get $row receiver_error]]
        lappend found [dict merge $row [dict create split $split table_sta $table_sta table_spice $table_spice \
            ramp_delay [dict get $delays ramp] wave_delay [dict get $delays wave]]]
    }
    return $found
}

# one path of a driver on a wire at one length
# a path past its limits is not timed and comes back with its breaches. The SPEF is written and read back,
# OpenSTA times it under its default delay calculator and under each one named, and ngspice runs the RC wire
# and then the ladder wire in one session. Each output is split into its stages.
proc ::busladder::path::run {driver receiver corner models netlist wire capacitance ladder top_r top_l top length folder {calculators {}}} {
    variable output_load
    variable variants
    variable taps
    file mkdir $folder
    set folder [file normalize $folder]
    set started [clock milliseconds]
    set name [::busladder::study::wire_name [dict get $wire metal] [dict get $wire width]]
    set label [format "%g mm" [expr {$length * 1e3}]]
    set setup [::busladder::drivers::setup $driver $corner]
    set library [dict get $setup library]
    set sense [dict get $setup sense]
    set driver_sense $sense
    if {[dict get [::busladder::drivers::setup $receiver $corner] sense] ne "positive"} {
        set sense [expr {$sense eq "positive" ? "negative" : "positive"}]
    }
    set result [dict create driver $driver receiver $receiver corner $corner wire $name metal [dict get $wire metal] \
        width [dict get $wire width] length $length top $top sense $sense driver_sense $driver_sense]

    # limits
    set whole [expr {$capacitance * $length}]
    set limits [limits $setup $receiver $corner $whole]
    dict set result limits $limits
    if {[llength [dict get $limits breaches]]} {
        dict set result timed 0
        return $result
    }
    dict set result timed 1

    # sections and the SPEF read back
    set plan [sections $top_r $top_l $capacitance $top $length]
    set count [dict get $plan count]
    set per_metre [expr {1.0 / ([dict get $wire sigma] * [dict get $wire width] * [dict get $wire thickness])}]
    set piece [expr {$length / $count}]
    set design path
    set spef [file join $folder $design.spef]
    set handle [open $spef w]
    puts -nonewline $handle [spef_text $design [clock format [clock seconds] -format {%a %b %d %H:%M:%S %Y} -gmt 1] \
        $driver $receiver $count [expr {$per_metre * $piece}] [expr {$capacitance * $piece}]]
    close $handle
    set tap_rows [tap_errors [::busladder::spef::read $spef] $receiver $per_metre $length]
    dict set result spef $spef
    dict set result sections $count
    dict set result taps $tap_rows
    dict set result tap_error [dict get [::busladder::trunk::worst $tap_rows error] error]

    # OpenSTA
    set netlist_path [file join $folder $design.v]
    set handle [open $netlist_path w]
    puts -nonewline $handle [verilog $design $driver $receiver]
    close $handle
    set time_unit [dict get $library units time]
    set begin [clock milliseconds]
    set values [dict create driver $driver receiver $receiver unit $time_unit \
        liberty [dict get $library path] netlist $netlist_path spef $spef load [expr {$output_load / [dict get $library units capacitance]}] \
        transition_rise [expr {[::busladder::drivers::physical_index $library] / $time_unit}] \
        transition_fall [expr {[::busladder::drivers::physical_index $library] / $time_unit}]]
    set timed [sta $folder $design $values]
    dict set result sta_seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    dict set result sta $timed
    dict set result sta_values $values
    set by_calculator {}
    foreach calculator $calculators {
        if {[catch {sta $folder $design $values [dict create calculator $calculator]} found options]} {
            if {[dict get $options -errorcode] ne {BUSLADDER PATH} || ![string match -nocase "path: OpenSTA: warning*" $found]} {
                return -options $options $found
            }
            dict set by_calculator $calculator [dict create warning [regsub {^path: OpenSTA: } $found {}]]
        } else {
            dict set by_calculator $calculator [dict create arrival [dict get $found arrival]]
        }
    }

    # ngspice, the RC wire and the ladder wire
    set vdd [dict get $models vdd]
    set sections_path [file join $folder $name.rc.sp]
    set handle [open $sections_path w]
    puts -nonewline $handle [::busladder::trunk::rc_section ${name}_rc [dict get $wire width] [dict get $wire thickness] \
        [dict get $wire sigma]]
    close $handle
    set found [::busladder::cells::copy $netlist [list $driver $receiver] [file join $folder cells.sp]]
    set spacing [hold $setup $receiver $corner [dict get $limits load] [expr {$per_metre * $length}] $whole]
    set start $::busladder::trunk::start
    set ramp [::busladder::drivers::physical_ramp $library rise]
    set fall_ramp [::busladder::drivers::physical_ramp $library fall]
    set step [expr {$ramp / $::busladder::trunk::steps_per_ramp}]
    set stop [expr {$start + 2.0 * $spacing}]
    set pulse [list 0 [format %.6g $vdd] [format %.6e $start] [format %.6e $ramp] [format %.6e $fall_ramp] \
        [format %.6e [expr {$spacing - $ramp}]] [format %.6e [expr {4.0 * $spacing}]]]
    set model [::busladder::trunk::model_name $ladder]
    set boundaries [boundaries $count]
    set receiver_pins [::busladder::drivers::pins $receiver]
    set blocks {}
    foreach variant $variants {
        set section [dict get [list ladder $model rc ${name}_rc] $variant]
        set lines [list [::busladder::cells::instance x${variant}_driver $driver [dict get $found $driver ports] \
            [::busladder::cells::driver_nets [dict get $setup pins] in near_$variant]]]
        lappend lines {*}[::busladder::trunk::wire_lines $variant $section $count $length $capacitance near_$variant \
            far_$variant]
        dict for {tap k} $boundaries {
            set node [expr {$k == $count ? "far_$variant" : "${variant}_n$k"}]
            lappend lines [::busladder::cells::instance x${variant}_$tap $receiver [dict get $found $receiver ports] \
                [::busladder::cells::driver_nets $receiver_pins $node ${tap}_out_$variant]] \
                [format "c%s_%s %s_out_%s 0 %s" $tap $variant $tap $variant [::busladder::knet::number $output_load]]
        }
        dict set blocks $variant [join $lines \n]
    }
    set quarter [dict get $boundaries quarter]
    set stage_nodes [dict create near near_rc quarter rc_n$quarter far far_rc]
    set times [list $step $stop [expr {$start + $spacing}]]
    set control [control_lines $label $sense $driver_sense $vdd [dict get $library thresholds] $variants \
        $times $stage_nodes taps.txt]
    set deck [::busladder::ngspice::fill path.sp [dict merge [list driver $driver receiver $receiver wire $name \
        length $label corner $corner models [dict get $models text] cells [file join $folder cells.sp] \
        ladder_model [file normalize $ladder] sections $sections_path vdd $vdd pulse [join $pulse { }] \
        control [join $control \n]] $blocks]]
    set session path_${corner}_[regsub {^sky130_fd_sc_} $driver ""]_${name}_[string map {. p} [format %g [expr {$length * 1e3}]]]mm
    set begin [clock milliseconds]
    set log [::busladder::ngspice::run $folder $session $deck]
    dict set result spice_seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set spice {}
    foreach variant $variants {
        foreach tap [dict keys $taps] {
            foreach edge {rise fall} {
                dict set spice $variant $tap $edge [dict get [::busladder::ngspice::measures $log ${variant}_${tap}_$edge] \
                    ${variant}_${tap}_$edge]
            }
        }
    }
    set stage_spice {}
    foreach point [dict keys $stage_nodes] {
        foreach input {rise fall} {
            foreach quantity {delay slew} {
                set measure stage_${point}_${input}_$quantity
                dict set stage_spice ${point}_$quantity $input [dict get [::busladder::ngspice::measures $log $measure] $measure]
            }
        }
    }
    dict set result spice $spice
    dict set result stage_spice $stage_spice
    dict set result times $times
    dict set result cells [file join $folder cells.sp]
    dict set result waveform [file join $folder taps.txt]
    set rows [stages [compare $timed $spice] $timed $stage_spice $sense $driver_sense \
        [dict get $library thresholds slew_derate_from_library]]
    dict set result rows $rows
    foreach part {driver wire receiver} {
        dict set result ${part}_error [dict get [largest $rows ${part}_error] ${part}_error]
    }
    dict set result needed_derate [dict get [::busladder::trunk::worst $rows needed_derate] needed_derate]
    set judged {}
    dict for {calculator entry} $by_calculator {
        if {[dict exists $entry arrival]} {
            set found [compare [dict create arrival [dict get $entry arrival]] $spice]
            dict set entry arrival_error [dict get [largest $found arrival_error] arrival_error]
        }
        dict set judged $calculator $entry
    }
    dict set result calculators $judged
    dict set result arrival_error [dict get [::busladder::trunk::worst $rows arrival_size] arrival_size]
    set costly [::busladder::trunk::worst $rows cost_size]
    dict set result cost [dict get $costly cost]
    dict set result cost_size [dict get $costly cost_size]
    dict set result hold $spacing
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}
