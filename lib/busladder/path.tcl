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

# arrivals and receiver slews from an OpenSTA log
# any warning or error, a path that does not start at the input, an unannotated trunk or a missing line fails.
proc ::busladder::path::sta_results {log outputs} {
    set found {}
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
            paths - start {
                fail "OpenSTA: no single path from the input to [lrange $words 2 end] ([string trim $line])"
            }
            arrival - drive - slew {
                lassign $words kind output edge value
                if {[llength $words] != 4 || $output ni $outputs || $edge ni {rise fall}
                        || ![::busladder::ngspice::number $value]} {
                    fail "OpenSTA: the line '[string trim $line]' cannot be read"
                }
                dict set found $kind $output $edge [expr {double($value)}]
            }
        }
    }
    if {!$read} {
        fail "OpenSTA stopped before the SPEF was read"
    }
    foreach kind {arrival drive slew} {
        foreach output $outputs {
            foreach edge {rise fall} {
                if {![dict exists $found $kind $output $edge]} {
                    fail "OpenSTA gave no $kind of $output on its $edge"
                }
            }
        }
    }
    return $found
}

proc ::busladder::path::sta {folder design values} {
    variable root
    variable taps
    if {[auto_execok sta] eq ""} {
        fail "the sta command of OpenSTA is not on PATH"
    }
    set outputs [lmap tap [dict keys $taps] {expr {"${tap}_out"}}]
    set input [dict get [::busladder::drivers::pins [dict get $values receiver]] input]
    set lines {}
    foreach key {liberty netlist spef transition_rise transition_fall load} {
        lappend lines [list set $key [dict get $values $key]]
    }
    lappend lines [list set design $design] [list set outputs $outputs] \
        [list set receiver_pins [lmap tap [dict keys $taps] {expr {"$tap/$input"}}]] \
        [list set driver_pin driver/[dict get [::busladder::drivers::pins [dict get $values driver]] output]] \
        [list source [file join $root sta path.tcl]]
    set handle [open [file join $folder sta.tcl] w]
    puts $handle [join $lines \n]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec sta -no_init -no_splash -exit sta.tcl > sta.log 2>@1} message]
    cd $here
    set log [::busladder::study::slurp [file join $folder sta.log]]
    if {$status} {
        fail "OpenSTA exited with an error: [string trim [lindex [split [string trim $log] \n] end]]"
    }
    return [sta_results $log $outputs]
}

# ngspice

proc ::busladder::path::out_edge {sense edge} {
    return [expr {$sense eq "positive" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
}

# measures and settling checks of a path, both input edges on every output of both wires
# an output off its rail where the input's fall begins or at the end prints an error line, which fails the run.
proc ::busladder::path::control_lines {label sense vdd thresholds variants times} {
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

# one path of a driver on a wire at one length
# a path past its limits is not timed and comes back with its breaches. The SPEF is written and read back,
# OpenSTA times it, and ngspice runs the RC wire and then the ladder wire in one session.
proc ::busladder::path::run {driver receiver corner models netlist wire capacitance ladder top_r top_l top length folder} {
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
    if {[dict get [::busladder::drivers::setup $receiver $corner] sense] ne "positive"} {
        set sense [expr {$sense eq "positive" ? "negative" : "positive"}]
    }
    set result [dict create driver $driver receiver $receiver corner $corner wire $name metal [dict get $wire metal] \
        width [dict get $wire width] length $length top $top sense $sense]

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
    set timed [sta $folder $design [dict create driver $driver receiver $receiver \
        liberty [dict get $library path] netlist $netlist_path spef $spef load [expr {$output_load / [dict get $library units capacitance]}] \
        transition_rise [expr {[::busladder::drivers::physical_index $library] / $time_unit}] \
        transition_fall [expr {[::busladder::drivers::physical_index $library] / $time_unit}]]]
    dict set result sta_seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    dict set result sta $timed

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
    set control [control_lines $label $sense $vdd [dict get $library thresholds] $variants \
        [list $step $stop [expr {$start + $spacing}]]]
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
    dict set result spice $spice
    set rows [compare $timed $spice]
    dict set result rows $rows
    dict set result arrival_error [dict get [::busladder::trunk::worst $rows arrival_size] arrival_size]
    set costly [::busladder::trunk::worst $rows cost_size]
    dict set result cost [dict get $costly cost]
    dict set result cost_size [dict get $costly cost_size]
    dict set result hold $spacing
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}
