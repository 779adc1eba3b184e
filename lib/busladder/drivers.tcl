package provide busladder::drivers 0.1
package require busladder::cells
package require busladder::liberty
package require busladder::models
package require busladder::ngspice

namespace eval ::busladder::drivers {
    variable libraries {hd hdll}

    # side inputs at their non-controlling levels
    variable cells {
        clkbuf_4 {input A output X sides {}}
        buf_8    {input A output X sides {}}
        inv_6    {input A output Y sides {}}
        nand2_4  {input A output Y sides {B 1}}
        mux2i_2  {input A0 output Y sides {S 0 A1 0}}
        einvp_4  {input A output Z sides {TE 1}}
    }

    variable bound_pct 10.0

    # hd and hdll are set side by side on one physical input ramp, held as its 20 to 80 percent time
    # without derate and its load. The point is reported and counted in no median.
    variable physical {100e-12 50e-15}
    variable tables {cell_rise cell_fall rise_transition fall_transition}

    # each edge is held by the rule of the edge bench, at least this long. The time step follows the output
    # transition, since ngspice takes a breakpoint at each corner of the input ramp.
    variable least_hold 100e-12
    variable start 50e-12
    variable steps_per_ramp 20.0
    variable least_step 0.05e-12

    # an exponential input edge is held until it is this fraction of the supply from its rail
    variable exponential_settle 1e-3
}

proc ::busladder::drivers::fail {message} {
    return -code error -errorcode {BUSLADDER DRIVERS} "drivers: $message"
}

proc ::busladder::drivers::name {library base} {
    return sky130_fd_sc_${library}__$base
}

proc ::busladder::drivers::base {cell} {
    variable cells
    if {![regexp {^sky130_fd_sc_(hd|hdll)__(\w+)$} $cell -> library base] || ![dict exists $cells $base]} {
        fail "$cell is not one of the drivers ([join [dict keys $cells] {, }] of hd and hdll)"
    }
    return $base
}

proc ::busladder::drivers::pins {cell} {
    variable cells
    return [dict get $cells [base $cell]]
}

# twin check

# every driver of both libraries at a corner, in Liberty and netlist, with its pins
# a missing one is a row {cell corner reason}.
proc ::busladder::drivers::twins {corner {bases ""}} {
    variable cells
    variable libraries
    if {$bases eq ""} {
        set bases [dict keys $cells]
    }
    set missing {}
    foreach base $bases {
        set pins [dict get $cells $base]
        set wanted [concat [list [dict get $pins input] [dict get $pins output]] [dict keys [dict get $pins sides]]]
        foreach library $libraries {
            set cell [name $library $base]
            set reasons {}
            if {[catch {::busladder::liberty::library [::busladder::liberty::path $cell $corner]} read]} {
                lappend reasons [regsub {^liberty: } $read ""]
            } elseif {[catch {::busladder::liberty::cell $read $cell} group]} {
                lappend reasons [regsub {^liberty: } $group ""]
            } else {
                foreach pin $wanted {
                    if {![llength [::busladder::liberty::subgroups $group pin $pin]]} {
                        lappend reasons "its Liberty has no pin $pin"
                    }
                }
            }
            if {[catch {::busladder::cells::kit_ports $cell} ports]} {
                lappend reasons [regsub {^cells: } $ports ""]
            } else {
                foreach pin $wanted {
                    if {$pin ni $ports} {
                        lappend reasons "its netlist has no port $pin"
                    }
                }
            }
            if {[llength $reasons]} {
                lappend missing [list $cell $corner [join $reasons "; "]]
            }
        }
    }
    return $missing
}

# points of an arc

# three grid positions inside each axis and one point off the grid in both, between the middle two
proc ::busladder::drivers::points {table} {
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    foreach axis [list $slews $loads] {
        if {[llength $axis] < 4} {
            fail "a table with an index of [llength $axis] values has no three inner grid positions"
        }
    }
    set points {}
    foreach i [inner [llength $slews]] {
        foreach j [inner [llength $loads]] {
            lappend points [list [lindex $slews $i] [lindex $loads $j] grid]
        }
    }
    set i [expr {[llength $slews] / 2 - 1}]
    set j [expr {[llength $loads] / 2 - 1}]
    lappend points [list [expr {sqrt([lindex $slews $i] * [lindex $slews $i+1])}] \
        [expr {sqrt([lindex $loads $j] * [lindex $loads $j+1])}] off]
    return $points
}

proc ::busladder::drivers::inner {count} {
    set last [expr {$count - 1}]
    return [lsort -integer -unique [list [expr {max(1, round($last / 6.0))}] [expr {round($last / 2.0)}] \
        [expr {min($last - 1, round(5 * $last / 6.0))}]]]
}

# the tables of the two output edges, first with the input rising
proc ::busladder::drivers::edge_tables {sense} {
    if {$sense eq "positive"} {
        return {{cell_rise rise_transition rise} {cell_fall fall_transition fall}}
    }
    return {{cell_fall fall_transition fall} {cell_rise rise_transition rise}}
}

# side-input levels in place of a driver's own, the same pins at 0 or 1
proc ::busladder::drivers::with_sides {cell sides} {
    set pins [pins $cell]
    if {$sides eq ""} {
        return $pins
    }
    if {[lsort [dict keys $sides]] ne [lsort [dict keys [dict get $pins sides]]]} {
        fail "$cell takes the side inputs [list [dict keys [dict get $pins sides]]], not [list [dict keys $sides]]"
    }
    dict for {pin level} $sides {
        if {$level ni {0 1}} {
            fail "$cell: side input $pin at '$level', not 0 or 1"
        }
    }
    dict set pins sides $sides
    return $pins
}

# one cell's arc, points and deck values
# a variant may set other side-input levels (sides) or an exponential input (shape). Side levels under which
# no arc's when holds, or at which the output does not follow the input, fail.
proc ::busladder::drivers::setup {cell corner {variant {}}} {
    variable least_hold
    variable steps_per_ramp
    variable least_step
    variable exponential_settle
    set sides [expr {[dict exists $variant sides] ? [dict get $variant sides] : ""}]
    set shape [expr {[dict exists $variant shape] ? [dict get $variant shape] : "linear"}]
    if {$shape ni {linear exponential}} {
        fail "no input shape '$shape'"
    }
    set pins [with_sides $cell $sides]
    set library [::busladder::liberty::library [::busladder::liberty::path $cell $corner]]
    set arc [::busladder::liberty::arc $library $cell [dict get $pins input] [dict get $pins output] [dict get $pins sides]]
    if {![::busladder::liberty::sensitized $arc [dict get $pins sides]]} {
        fail "$cell at $corner: output [dict get $pins output] does not follow [dict get $pins input] with [dict get $pins sides]"
    }
    set derate [dict get $library thresholds slew_derate_from_library]

    # a three-state output's own capacitance is part of its table's load index, and the extracted netlist
    # already holds it
    set own [expr {[dict get $arc three_state] ? [dict get $arc output_capacitance] : 0.0}]

    set rows {}
    set shared [list [physical_index $library] [lindex $::busladder::drivers::physical 1] shared]
    foreach point [concat [points [dict get $arc cell_rise]] [list $shared]] {
        lassign $point slew load kind
        set applied [expr {$load - $own}]
        if {!($applied > 0)} {
            fail "$cell at $corner: the load index [format %.4g $load] F does not exceed the output's own [format %.4g $own] F"
        }
        set table {}
        foreach name $::busladder::drivers::tables {
            dict set table $name [::busladder::liberty::lookup [dict get $arc $name] $slew $load]
        }
        set rise [::busladder::liberty::ramp $library $slew rise]
        set fall [::busladder::liberty::ramp $library $slew fall]
        set hold [::busladder::cells::settle_time $library $table $rise $fall $least_hold]
        set step [expr {max($least_step, min([dict get $table rise_transition], [dict get $table fall_transition]) * $derate / $steps_per_ramp)}]
        set row [dict create slew $slew load $load applied $applied kind $kind table $table \
            ramp_rise $rise ramp_fall $fall hold $hold step $step]

        # an exponential edge crosses the slew thresholds in the table's time, and the hold grows until it
        # is within the settling fraction of its rail
        if {$shape eq "exponential"} {
            set tau_rise [expr {$slew * $derate / [exponential_span $library rise]}]
            set tau_fall [expr {$slew * $derate / [exponential_span $library fall]}]
            dict set row tau_rise $tau_rise
            dict set row tau_fall $tau_fall
            dict set row hold [expr {$hold + max($tau_rise, $tau_fall) * log(1.0 / $exponential_settle)}]
        }
        lappend rows $row
    }
    return [dict create cell $cell pins $pins library $library arc $arc sense [dict get $arc sense] \
        derate $derate own $own points $rows shape $shape]
}

# the physical ramp

# table index of the physical ramp in a library's own units
proc ::busladder::drivers::physical_index {library} {
    variable physical
    set where [expr {[dict exists $library name] ? [dict get $library name] : "a library"}]
    if {![dict exists $library thresholds slew_derate_from_library]} {
        fail "$where has no slew derate to set the physical ramp by"
    }
    set derate [dict get $library thresholds slew_derate_from_library]
    if {![string is double -strict $derate] || !($derate > 0)} {
        fail "$where has a slew derate of '$derate', not a positive number to set the physical ramp by"
    }
    return [expr {[lindex $physical 0] / $derate}]
}

# full-swing input ramp of the physical ramp on one edge
proc ::busladder::drivers::physical_ramp {library edge} {
    if {$edge ni {rise fall}} {
        fail "no edge '$edge', only rise or fall"
    }
    return [::busladder::liberty::ramp $library [physical_index $library] $edge]
}

# time constants of an exponential edge between the slew thresholds, rising from 0 or falling from 1
proc ::busladder::drivers::exponential_span {library edge} {
    set lower [expr {[dict get $library thresholds slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $library thresholds slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "rise"} {
        return [expr {log((1.0 - $lower) / (1.0 - $upper))}]
    }
    return [expr {log($upper / $lower)}]
}

# crossings of a sampled waveform

# first time after a given time at which a column crosses a level in a direction
proc ::busladder::drivers::crossing {rows column level direction after} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time > $after} {
            lassign $previous t0 v0
            set crossed [expr {$direction eq "rise" ? ($v0 < $level && $value >= $level) : ($v0 > $level && $value <= $level)}]
            if {$crossed} {
                return [expr {$t0 + ($level - $v0) * ($time - $t0) / double($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    return ""
}

# value of a column at a time, between samples
proc ::busladder::drivers::at {rows column time} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            if {$previous eq "" || $t == $time} {
                return [lindex $row $column]
            }
            lassign $previous t0 v0
            set v [lindex $row $column]
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / double($t - $t0)}]
        }
        set previous [list $t [lindex $row $column]]
    }
    return ""
}

# delays and transitions of both edges of one cell at one point
# an edge that never crosses, or an output not within the settling fraction of its rail when the next edge
# starts or at the end, leaves the point unsettled with the value that was found.
proc ::busladder::drivers::measure {rows input output setup point vdd start} {
    set settle $::busladder::cells::settle
    set library [dict get $setup library]
    set thresholds [dict get $library thresholds]
    set hold [dict get $point hold]
    set values {}
    set unsettled {}
    set edges [edge_tables [dict get $setup sense]]
    set input_edges {rise fall}
    foreach edge $edges input_edge $input_edges begin [list $start [expr {$start + $hold}]] {
        lassign $edge delay_name transition_name output_edge
        set middle_in [expr {[dict get $thresholds input_threshold_pct_$input_edge] / 100.0 * $vdd}]
        set middle_out [expr {[dict get $thresholds output_threshold_pct_$output_edge] / 100.0 * $vdd}]
        set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$output_edge] / 100.0 * $vdd}]
        set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$output_edge] / 100.0 * $vdd}]
        set t_in [crossing $rows $input $middle_in $input_edge $begin]
        set t_out [crossing $rows $output $middle_out $output_edge $begin]
        if {$output_edge eq "rise"} {
            set t_first [crossing $rows $output $lower rise $begin]
            set t_second [crossing $rows $output $upper rise $begin]
        } else {
            set t_first [crossing $rows $output $upper fall $begin]
            set t_second [crossing $rows $output $lower fall $begin]
        }
        set end [expr {$begin + $hold}]
        set final [at $rows $output $end]
        set rail [expr {$output_edge eq "rise" ? $vdd : 0.0}]
        if {$final eq ""} {
            fail "the run ends before the output is checked [format %.4g [expr {$end * 1e12}]] ps in"
        }
        if {$t_in eq "" || $t_out eq "" || $t_first eq "" || $t_second eq ""} {
            lappend unsettled [format "%s output does not cross its thresholds within %.4g ps" $output_edge [expr {$hold * 1e12}]]
            continue
        }
        if {abs($final - $rail) > $settle * $vdd} {
            lappend unsettled [format "%s output at %.4g V, not within %g %% of its rail, %.4g ps after the input edge" \
                $output_edge $final [expr {100 * $settle}] [expr {$hold * 1e12}]]
            continue
        }
        dict set values $delay_name [expr {$t_out - $t_in}]
        dict set values $transition_name [::busladder::liberty::transition $library [expr {$t_second - $t_first}]]
    }
    return [dict create values $values unsettled $unsettled]
}

# signed error in percent of the table's magnitude
# a slow input into a light load gives a negative delay, which the kit's fast tables hold.
proc ::busladder::drivers::error_pct {simulated table} {
    if {![string is double -strict $table] || $table == 0.0 || $table != $table} {
        fail "a table value of '$table' s cannot be compared"
    }
    return [expr {100.0 * ($simulated - $table) / abs($table)}]
}

# kit comparison of the cells of one ngspice session, all points stepped through with alter
proc ::busladder::drivers::compare {cells corner models netlist folder {variant {}}} {
    variable start
    file mkdir $folder
    set folder [file normalize $folder]
    set vdd [dict get $models vdd]
    set name tables_${corner}_[join [lmap cell $cells {regsub {^sky130_fd_sc_} $cell ""}] _]

    set setups {}
    foreach cell $cells {
        lappend setups [setup $cell $corner $variant]
    }
    set counts [lsort -unique [lmap setup $setups {llength [dict get $setup points]}]]
    if {[llength $counts] != 1} {
        fail "the cells of one session must have as many points each"
    }

    # instances, with the first point's values until the steps alter them
    set found [::busladder::cells::copy $netlist $cells [file join $folder $name.cells.sp]]
    set instances {}
    set index 0
    foreach setup $setups {
        set cell [dict get $setup cell]
        set first [lindex [dict get $setup points] 0]
        set pins [dict get $setup pins]
        lassign [source [dict get $setup shape] $vdd $start $first] kind values
        lappend instances "vin$index in$index 0 $kind\([join $values { }]\)"
        lappend instances [::busladder::cells::instance x$index $cell [dict get $found $cell ports] \
            [::busladder::cells::driver_nets $pins in$index out$index]]
        lappend instances [format "cload%d out%d 0 %.6e" $index $index [dict get $first applied]]
        incr index
    }

    set steps {}
    set count [lindex $counts 0]
    set vectors {}
    for {set index 0} {$index < [llength $setups]} {incr index} {
        lappend vectors v(in$index) v(out$index)
    }
    for {set k 0} {$k < $count} {incr k} {
        set stop 0.0
        set step Inf
        set index 0
        foreach setup $setups {
            set point [lindex [dict get $setup points] $k]
            lassign [source [dict get $setup shape] $vdd $start $point] kind values
            lappend steps "alter @vin$index\[$kind\] = \[ [join $values { }] \]"
            lappend steps [format "alter cload%d = %.6e" $index [dict get $point applied]]
            set stop [expr {max($stop, $start + 2 * [dict get $point hold])}]
            set step [expr {min($step, [dict get $point step])}]
            incr index
        }

        # one step past the last settling check, so that it falls inside the run
        lappend steps [format "tran %.6e %.6e 0 %.6e" $step [expr {$stop + $step}] $step]
        lappend steps "wrdata $name.p$k.wave [join $vectors { }]"
    }

    set deck [::busladder::ngspice::fill driver_tables.sp [list cells [join $cells {, }] corner $corner \
        models [dict get $models text] netlist [file join $folder $name.cells.sp] vdd $vdd \
        instances [join $instances \n] steps [join $steps \n]]]
    ::busladder::ngspice::run $folder $name $deck

    set results {}
    set index 0
    foreach setup $setups {
        set points {}
        for {set k 0} {$k < $count} {incr k} {
            set point [lindex [dict get $setup points] $k]
            set rows [::busladder::ngspice::table [file join $folder $name.p$k.wave] [expr {1 + [llength $vectors]}]]
            set measured [measure $rows [expr {1 + 2 * $index}] [expr {2 + 2 * $index}] $setup $point $vdd $start]
            set errors {}
            dict for {table value} [dict get $measured values] {
                dict set errors $table [error_pct $value [dict get $point table $table]]
            }
            lappend points [dict merge $point [dict create simulated [dict get $measured values] errors $errors \
                unsettled [dict get $measured unsettled]]]
        }
        lappend results [dict merge [judge [dict get $setup cell] $corner $points [dict get $setup own]] \
            [dict create sense [dict get $setup sense] derate [dict get $setup derate] \
                three_state [dict get $setup arc three_state]]]
        incr index
    }
    return $results
}

# pulse values of a point, one rise and one fall, each held
proc ::busladder::drivers::pulse {vdd start point} {
    set hold [dict get $point hold]
    set rise [dict get $point ramp_rise]
    return [list 0 [format %.6g $vdd] [format %.6e $start] [format %.6e $rise] [format %.6e [dict get $point ramp_fall]] \
        [format %.6e [expr {$hold - $rise}]] [format %.6e [expr {4 * $hold}]]]
}

# source of a point, its kind and values
# the exponential edges are placed so that they cross half the supply where the linear ramp does.
proc ::busladder::drivers::source {shape vdd start point} {
    switch -- $shape {
        linear {
            return [list pulse [pulse $vdd $start $point]]
        }
        exponential {
            set rise_at [expr {$start + [dict get $point ramp_rise] / 2.0 - [dict get $point tau_rise] * log(2.0)}]
            set fall_at [expr {$start + [dict get $point hold] + [dict get $point ramp_fall] / 2.0
                - [dict get $point tau_fall] * log(2.0)}]
            return [list exp [list 0 [format %.6g $vdd] [format %.6e $rise_at] [format %.6e [dict get $point tau_rise]] \
                [format %.6e $fall_at] [format %.6e [dict get $point tau_fall]]]]
        }
        default {
            fail "no input shape '$shape'"
        }
    }
}

# medians of a cell and of each of its tables, and its miss
proc ::busladder::drivers::judge {cell corner points own} {
    variable bound_pct
    variable tables
    set all {}
    set medians {}
    set signed {}
    set unsettled {}
    foreach table $tables {
        set values {}
        foreach point $points {
            if {[dict get $point kind] eq "shared"} continue
            if {[dict exists $point errors $table]} {
                lappend values [dict get $point errors $table]
            }
        }
        set magnitudes [lmap value $values {expr {abs($value)}}]
        lappend all {*}$magnitudes
        if {[llength $magnitudes]} {
            dict set medians $table [::busladder::liberty::median $magnitudes "$cell $table error"]
            dict set signed $table [::busladder::liberty::median $values "$cell $table error"]
        }
    }
    foreach point $points {
        foreach text [dict get $point unsettled] {
            lappend unsettled [format "%s at %.4g ps and %.4g fF" $text [expr {[dict get $point slew] * 1e12}] \
                [expr {[dict get $point load] * 1e15}]]
        }
    }
    set misses {}
    if {[llength $all]} {
        set median [::busladder::liberty::median $all "$cell error"]
        if {$median > $bound_pct} {
            lappend misses [format "median %.2f %%" $median]
        }
    } else {
        set median ""
    }
    foreach table $tables {
        if {![dict exists $medians $table]} {
            lappend misses "no settled point of $table"
        } elseif {[dict get $medians $table] > $bound_pct} {
            lappend misses [format "%s median %.2f %%" $table [dict get $medians $table]]
        }
    }
    if {[llength $unsettled]} {
        lappend misses "not settled: [join $unsettled {; }]"
    }
    return [dict create cell $cell corner $corner points $points median $median medians $medians signed $signed \
        unsettled $unsettled misses $misses passed [expr {![llength $misses]}] own_capacitance $own]
}

# the worst table of a cell, by its median
proc ::busladder::drivers::worst_table {result} {
    set worst ""
    dict for {table median} [dict get $result medians] {
        if {$worst eq "" || $median > [dict get $result medians $worst]} {
            set worst $table
        }
    }
    return $worst
}

# median error over every delay and transition of a set of results, or of one table
proc ::busladder::drivers::overall {results {only ""}} {
    set values {}
    foreach result $results {
        foreach point [dict get $result points] {
            if {[dict get $point kind] eq "shared"} continue
            dict for {table error} [dict get $point errors] {
                if {$only eq "" || $table eq $only} {
                    lappend values [expr {abs($error)}]
                }
            }
        }
    }
    return [::busladder::liberty::median $values "driver error[expr {$only eq "" ? "" : " of $only"}]"]
}

# a miss row for each failed cell, keyed miss:CELL/CORNER
proc ::busladder::drivers::unlisted {results pending} {
    set missing {}
    foreach result $results {
        if {[dict get $result passed]} continue
        set key miss:[dict get $result cell]/[dict get $result corner]
        if {![dict exists $pending $key]} {
            lappend missing $key
        }
    }
    return $missing
}

proc ::busladder::drivers::unlisted_twins {missing pending} {
    set found {}
    foreach row $missing {
        lassign $row cell corner
        if {![dict exists $pending twin:$cell/$corner]} {
            lappend found twin:$cell/$corner
        }
    }
    return $found
}

# output stage of a cell, the transistors that drive its output net
proc ::busladder::drivers::output_stage {netlist cell} {
    set sub [::busladder::cells::subckt $netlist $cell]
    set output [dict get [pins $cell] output]
    set stage {}
    foreach line [::busladder::cells::lines [dict get $sub text]] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {![regexp -nocase {^[xm]} [lindex $words 0]]} continue
        set device [lindex [::busladder::cells::devices $line] 0]
        if {$device eq ""} continue
        set ends [lmap node [list [lindex $words 1] [lindex $words 3]] {::busladder::cells::net_of $node}]
        if {$output ni $ends} continue
        set kind [expr {[string match *pfet* [lindex $device 1]] ? "p" : "n"}]
        dict set stage $kind [expr {([dict exists $stage $kind] ? [dict get $stage $kind] : 0.0) + [lindex $device 2]}]
    }
    foreach kind {n p} {
        if {![dict exists $stage $kind]} {
            fail "$cell has no [string toupper $kind]MOS on its output $output"
        }
    }
    return $stage
}

# side states

# every level of the side inputs other than the driver's own under which an arc's when holds and the output
# follows the input
proc ::busladder::drivers::side_states {cell corner} {
    set pins [pins $cell]
    set own [dict get $pins sides]
    set library [::busladder::liberty::library [::busladder::liberty::path $cell $corner]]
    set states {}
    foreach state [levels [dict keys $own]] {
        if {$state eq $own} continue
        if {[catch {::busladder::liberty::arc $library $cell [dict get $pins input] [dict get $pins output] $state} arc options]} {
            if {[dict get $options -errorcode] eq {BUSLADDER LIBERTY STATE}} continue
            return -options $options $arc
        }
        if {[::busladder::liberty::sensitized $arc $state]} {
            lappend states $state
        }
    }
    return $states
}

# every assignment of 0 and 1 to some pins, in their order
proc ::busladder::drivers::levels {names} {
    set states [list {}]
    foreach name $names {
        set grown {}
        foreach state $states {
            foreach level {0 1} {
                lappend grown [dict merge $state [dict create $name $level]]
            }
        }
        set states $grown
    }
    return $states
}

# off capacitance of a three-state output

# the side levels nearest the driver's own that switch its output off at both input levels
proc ::busladder::drivers::off_state {arc sides} {
    set where "[dict get $arc cell] pin [dict get $arc output]"
    if {[dict get $arc enable] eq ""} {
        fail "$where is not a three-state output"
    }
    set best ""
    foreach state [levels [dict keys $sides]] {
        set off 1
        foreach level {0 1} {
            set levels [dict merge $state [dict create [dict get $arc input] $level]]
            if {![::busladder::liberty::holds [dict get $arc enable] $levels "$where three_state"]} {
                set off 0
            }
        }
        if {!$off} continue
        set flips [llength [lmap pin [dict keys $sides] {expr {[dict get $state $pin] == [dict get $sides $pin] ? [continue] : 1}}]]
        if {$best eq "" || $flips < $best_flips} {
            set best $state
            set best_flips $flips
        }
    }
    if {$best eq ""} {
        fail "$where is never switched off by [list [dict keys $sides]]"
    }
    return $best
}

# the output's capacitance switched off, by charge over swing, with the input low and high, beside the
# Liberty's pin capacitance
proc ::busladder::drivers::off_capacitance {cell corner models netlist folder} {
    set pins [pins $cell]
    set library [::busladder::liberty::library [::busladder::liberty::path $cell $corner]]
    set arc [::busladder::liberty::arc $library $cell [dict get $pins input] [dict get $pins output] [dict get $pins sides]]
    set off [off_state $arc [dict get $pins sides]]
    set result [dict create state $off liberty [dict get $arc output_capacitance]]
    foreach level {0 1} key {low high} {
        set nets [::busladder::cells::driver_nets [dict merge $pins [dict create sides $off]] \
            [expr {$level ? "vpwr" : "0"}] swept]
        dict set result $key [::busladder::cells::charge $cell [dict get $pins output] $nets $corner $models $netlist \
            $folder off_${corner}_[regsub {^sky130_fd_sc_} $cell ""]_$key]
    }
    return $result
}
