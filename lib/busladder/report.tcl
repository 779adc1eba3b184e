package provide busladder::report 0.1
package require busladder::bench
package require busladder::causes
package require busladder::trunk
package require busladder::path

namespace eval ::busladder::report {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # histogram span in percent, in bins of 1 percent
    variable span {-30 30}

    # largest summary of a run, in bytes
    variable summary_limit 60000
}

proc ::busladder::report::fail {message} {
    return -code error -errorcode {BUSLADDER REPORT} "report: $message"
}

# a log or report file of lines
proc ::busladder::report::save {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# counts in bins of 1 percent
# a bin holds its lower edge, so a value on an edge counts in the bin above it. Values outside the span
# count as below or above it.
proc ::busladder::report::histogram {values low high} {
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $low >= $high} {
        fail "histogram span $low to $high is not two rising whole percents"
    }
    if {![llength $values]} {
        fail "no value to bin"
    }
    set bins {}
    for {set k $low} {$k < $high} {incr k} {
        dict set bins $k 0
    }
    set below 0
    set above 0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            fail "'$value' is not a number to bin"
        }
        if {$value < $low} {
            incr below
        } elseif {$value >= $high} {
            incr above
        } else {
            dict incr bins [expr {int(floor($value))}]
        }
    }
    return [dict create below $below above $above bins $bins]
}

# histogram table of several series
# rows run from the lowest to the highest bin that holds a value, with the rows below and above the span.
proc ::busladder::report::histogram_lines {series} {
    variable span
    lassign $span low high
    set counts {}
    set first {}
    set last {}
    dict for {label values} $series {
        set counted [histogram $values $low $high]
        dict set counts $label $counted
        dict for {k count} [dict get $counted bins] {
            if {$count && ($first eq "" || $k < $first)} {
                set first $k
            }
            if {$count && ($last eq "" || $k > $last)} {
                set last $k
            }
        }
    }
    set labels [dict keys $series]
    set lines [list "| error (%) | [join $labels { | }] |" "|[string repeat ---| [expr {[llength $labels] + 1}]]"]
    set row "| below $low |"
    foreach label $labels {
        append row " [dict get $counts $label below] |"
    }
    lappend lines $row
    if {$first ne ""} {
        for {set k $first} {$k <= $last} {incr k} {
            set row "| $k to [expr {$k + 1}] |"
            foreach label $labels {
                append row " [dict get $counts $label bins $k] |"
            }
            lappend lines $row
        }
    }
    set row "| $high and above |"
    foreach label $labels {
        append row " [dict get $counts $label above] |"
    }
    lappend lines $row
    return $lines
}

# held-out errors of every wire by metal
# models pairs a result key with its column label. A model with no point in a metal has no column there.
proc ::busladder::report::metal_histograms {wires {models {held_errors ladder exp_held_errors peer}}} {
    set metals {}
    foreach wire $wires {
        set metal [dict get $wire metal]
        foreach {key model} $models {
            if {![dict exists $wire $key]} continue
            foreach point [dict get $wire $key] {
                lassign $point frequency r l
                dict lappend metals $metal [list $model R] $r [list $model L] $l
            }
        }
    }
    set lines {}
    foreach metal [lsort [dict keys $metals]] {
        set found {}
        foreach {label value} [dict get $metals $metal] {
            dict lappend found $label $value
        }
        set series {}
        foreach {key model} $models {
            foreach part {R L} {
                if {[dict exists $found [list $model $part]]} {
                    dict set series [list $model $part] [dict get $found [list $model $part]]
                }
            }
        }
        set first [lindex [dict keys $series] 0]
        lappend lines "#### $metal" "" "[llength [dict get $series $first]] held-out points." "" \
            {*}[histogram_lines $series] ""
    }
    return $lines
}

# benches of one corner
# the tech bench comes last, so that it holds the models that the ladder and wirefit benches wrote.
proc ::busladder::report::corner_study {corner folder sample} {
    variable root
    set start [clock milliseconds]
    set drivers [::busladder::bench::drivers $corner [file join $folder drivers] $sample]
    set drivers_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    drivers_log $drivers [file join $folder drivers drivers.txt]
    if {[dict get $drivers top] eq ""} {
        fail "no driver passed the kit comparison at [dict get $corner name], so the corner has no band"
    }

    # causes of every driver above the aim
    set start [clock milliseconds]
    set causes {}
    foreach result [dict get $drivers results] {
        if {![llength [::busladder::causes::above $result]]} continue
        lappend causes [::busladder::causes::probe $result $corner [dict get $drivers netlist] \
            [file join $folder causes [dict get $result cell]]]
    }
    set causes_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    causes_log $causes [file join $folder causes causes.txt]
    ::busladder::study::progress causes - [dict get $corner name] probed $causes_seconds

    # the band of the corner is the fastest driver that passed
    set band [dict create top [dict get $drivers top] edges [dict get $drivers edges]]
    set start [clock milliseconds]
    set outcome [::busladder::bench::ladder $corner [file join $folder ladder] $sample $root $band]
    set ladder_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    wire_log [dict get $outcome results] [file join $folder ladder ladder.txt]

    set solved {}
    foreach result [dict get $outcome results] {
        dict set solved [dict get $result name] [dict create response [dict get $result reference] sets [dict get $result sets]]
    }
    set start [clock milliseconds]
    set fitted [::busladder::bench::wirefit $corner [file join $folder wirefit] $sample $root $solved [dict get $outcome top top]]
    set wirefit_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    wirefit_log [dict get $fitted results] [file join $folder wirefit wirefit.txt]

    set written {}
    foreach result [dict get $outcome results] fit [dict get $fitted results] {
        foreach kind {ladder loops} entry [list $result $fit] {
            if {[dict get $entry model] ne ""} {
                lappend written [dict create name [dict get $result name] metal [dict get $result metal] \
                    width [dict get $result width] kind $kind path [dict get $entry model] \
                    top [dict get $result wire top] top_r [dict get $result top_r] top_l [dict get $result top_l]]
            }
        }
    }
    set start [clock milliseconds]
    set tech [::busladder::bench::tech $corner [file join $folder tech] $sample $written]
    set tech_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    tech_log $tech [file join $folder tech tech.txt]
    ::busladder::study::progress tech - [dict get $corner name] checked $tech_seconds

    set wires {}
    set loops {}
    foreach result [dict get $outcome results] fit [dict get $fitted results] {
        set wire [dict remove $result text wire reference sets]
        if {[dict exists $fit held_errors]} {
            dict set wire loops_held_errors [dict get $fit held_errors]
        }
        lappend wires $wire
        lappend loops [dict remove $fit model text]
    }
    return [dict create corner [dict get $corner name] drivers $drivers drivers_seconds $drivers_seconds \
        causes $causes causes_seconds $causes_seconds \
        tech $tech tech_seconds $tech_seconds \
        ladder_seconds $ladder_seconds top [dict get $outcome top] top_seconds [dict get $outcome top_seconds] \
        wires $wires unlisted [dict get $outcome unlisted] \
        loops $loops wirefit_seconds $wirefit_seconds loops_unlisted [dict get $fitted unlisted]]
}

# metal table of a corner
proc ::busladder::report::metal_rows {corner metals} {
    set rows {}
    foreach metal $::busladder::bench::tech_metals {
        set data [dict get $metals $metal]
        lappend rows [format "| %s | %s | %.4f | %.4f | %.3f | %.4f | %.3f | %.3f |" $corner $metal \
            [expr {[dict get $data thickness] * 1e6}] [expr {[dict get $data height] * 1e6}] \
            [expr {[dict get $data rs] * 1e3}] [expr {[dict get $data sigma] * 1e-6}] \
            [dict get $data rs_vs_lef_pct] [dict get $data thickness_vs_lef_pct]]
    }
    return $rows
}

proc ::busladder::report::metal_header {} {
    return [list "| corner | metal | thickness (µm) | height (µm) | R_s (mΩ/sq) | σ (MS/m) | R_s,nom against LEF (%) | thickness against LEF (%) |" \
        "|---|---|---|---|---|---|---|---|"]
}

# written files at DC
proc ::busladder::report::dc_lines {rows} {
    set lines [list "| file | length (mm) | R from ngspice (Ω) | R_s ℓ / w (Ω) | error (%) |" "|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %g | %.6g | %.6g | %+.2e |" [file tail [dict get $row path]] \
            [expr {[dict get $row length] * 1e3}] [dict get $row ohms] [dict get $row expected] [dict get $row error]]
    }
    return $lines
}

# whole wires read back
proc ::busladder::report::whole_lines {rows} {
    set lines [list "| file | length (mm) | sections | length error (%) | C (fF) | C error (%) | R from ngspice (Ω) | R error (%) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %g | %d | %+.1e | %.4g | %+.1e | %.6g | %+.1e |" [file tail [dict get $row path]] \
            [expr {[dict get $row length] * 1e3}] [dict get $row sections] [dict get $row length_err] \
            [expr {[dict get $row capacitance] * 1e15}] [dict get $row cap_err] [dict get $row ohms] [dict get $row rdc_err]]
    }
    return $lines
}

# tech bench log
proc ::busladder::report::tech_log {outcome path} {
    set lines [list "Metals at [dict get $outcome corner], as read from the kit and used by every stage." ""]
    lappend lines {*}[metal_header] {*}[metal_rows [dict get $outcome corner] [dict get $outcome metals]]
    lappend lines "" "Written models solved from their files at DC (ngspice AC at 1 Hz) against R_s ℓ / w." "" \
        {*}[dc_lines [dict get $outcome dc]]
    lappend lines "" "Whole wires written from each ladder and read back. The section lengths are summed against ℓ, the capacitors against C ℓ, and the DC resistance from ngspice is held against R_s ℓ / w." "" \
        {*}[whole_lines [dict get $outcome wholes]]
    file mkdir [file dirname $path]
    save $path $lines
}

# drivers of a corner

# f_top of an edge in GHz, or a dash where the edge gave none
proc ::busladder::report::top_text {edge} {
    if {$edge eq ""} {
        return -
    }
    return [format %.2f [expr {[dict get $edge f_top] / 1e9}]]
}

# a number in a format, or a dash for none
proc ::busladder::report::figure {value pattern} {
    if {$value eq ""} {
        return -
    }
    return [format $pattern $value]
}

proc ::busladder::report::driver_header {} {
    return [list "| cell | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | worst table | output stage n / p (um) | output off / Liberty (fF) | f_top (GHz) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
}

# a table's median of magnitudes with its signed median
proc ::busladder::report::table_medians {result table} {
    if {![dict exists $result medians $table]} {
        return -
    }
    return [format "%.2f (%+.2f)" [dict get $result medians $table] [dict get $result signed $table]]
}

# charge capacitances of a switched-off output in fF, input low on the rise and fall, then input high
proc ::busladder::report::off_values {off} {
    set values {}
    foreach level {low high} {
        foreach edge {rise fall} {
            lappend values [expr {[dict get $off $level $edge] * 1e15}]
        }
    }
    return $values
}

# the least and greatest charge capacitance of a switched-off output, beside the Liberty's
proc ::busladder::report::off_text {result} {
    if {![dict exists $result off] || [dict get $result off] eq ""} {
        return -
    }
    set values [off_values [dict get $result off]]
    return [format "%.2f to %.2f / %.2f" [::tcl::mathfunc::min {*}$values] [::tcl::mathfunc::max {*}$values] \
        [expr {[dict get $result off liberty] * 1e15}]]
}

proc ::busladder::report::driver_rows {results} {
    set rows {}
    foreach result $results {
        set cells [list [dict get $result cell] [figure [dict get $result median] %.2f]]
        foreach table $::busladder::drivers::tables {
            lappend cells [table_medians $result $table]
        }
        set worst [::busladder::drivers::worst_table $result]
        lappend cells [expr {$worst eq "" ? "-" : $worst}]
        lappend cells [format "%.2f / %.2f" [expr {[dict get $result output_stage n] * 1e6}] [expr {[dict get $result output_stage p] * 1e6}]]
        lappend cells [off_text $result]
        lappend cells [top_text [dict get $result edge]]
        lappend cells [expr {[dict get $result passed] ? "passed" : "missed: [join [dict get $result misses] {, }]"}]
        lappend rows "| [join $cells { | }] |"
    }
    return $rows
}

# hd against hdll on the physical ramp
proc ::busladder::report::pair_rows {corner results} {
    set by {}
    foreach result $results {
        dict set by [dict get $result cell] $result
    }
    set rows {}
    foreach base [lsort -unique [lmap result $results {regsub {^sky130_fd_sc_\w+?__} [dict get $result cell] ""}]] {
        set cells [list $corner $base]
        foreach library $::busladder::drivers::libraries {
            set cell [::busladder::drivers::name $library $base]
            if {![dict exists $by $cell]} {
                lappend cells - - - - - -
                continue
            }
            set result [dict get $by $cell]
            set derate [dict get $result derate]
            set values {}
            foreach point [dict get $result points] {
                if {[dict get $point kind] eq "shared"} {
                    set values [dict get $point simulated]
                }
            }
            foreach edge {rise fall} {
                if {[dict exists $values cell_$edge]} {
                    lappend cells [format %.1f [expr {[dict get $values cell_$edge] * 1e12}]]
                } else {
                    lappend cells -
                }

                # a measured transition is held in its library's table units
                if {[dict exists $values ${edge}_transition]} {
                    set table [dict get $values ${edge}_transition]
                    set text [format %.1f [expr {$table * $derate * 1e12}]]
                    if {$library eq "hdll"} {
                        append text [format " (%.1f)" [expr {$table * 1e12}]]
                    }
                    lappend cells $text
                } else {
                    lappend cells -
                }
            }
            lappend cells [top_text [dict get $result edge]] [figure [dict get $result median] %.2f]
        }
        lappend rows "| [join $cells { | }] |"
    }
    return $rows
}

proc ::busladder::report::pair_header {} {
    lassign $::busladder::drivers::physical time load

    # slew thresholds of both libraries
    set lower 20
    set upper 80
    set full [expr {$time * 100.0 / ($upper - $lower)}]
    set ramp [format "a full swing of %.1f ps (%g ps from %g to %g percent), into %g fF" \
        [expr {$full * 1e12}] [expr {$time * 1e12}] $lower $upper [expr {$load * 1e15}]]
    set transitions [format "the output's %g to %g percent time without derate" $lower $upper]
    return [list "hd and hdll are driven by one physical input ramp, $ramp. Delays in ps are at 50 percent. Transitions in ps are $transitions, and hdll's table value stands beside each of its own in brackets." "" \
        "| corner | cell | hd delay rise | hd transition rise | hd delay fall | hd transition fall | hd f_top (GHz) | hd median (%) | hdll delay rise | hdll transition rise | hdll delay fall | hdll transition fall | hdll f_top (GHz) | hdll median (%) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
}

# capacitance of each switched-off output by charge over swing
proc ::busladder::report::off_lines {results} {
    set rows {}
    foreach result $results {
        if {![dict exists $result off] || [dict get $result off] eq ""} continue
        set off [dict get $result off]
        set cells [list [dict get $result cell] [join [lmap {pin level} [dict get $off state] {string cat "$pin " $level}] {, }]]
        foreach value [off_values $off] {
            lappend cells [format %.3f $value]
        }
        lappend cells [format %.3f [expr {[dict get $off liberty] * 1e15}]]
        lappend rows "| [join $cells { | }] |"
    }
    if {![llength $rows]} {
        return {}
    }
    set sweep [format "a %g ps ramp held %g ns" [expr {$::busladder::cells::charge_ramp * 1e12}] \
        [expr {$::busladder::cells::charge_hold * 1e9}]]
    return [list "Three-state outputs switched off, their capacitance in fF by charge over swing of $sweep, with the input low and high, beside the Liberty's pin capacitance." "" \
        "| cell | side inputs | input low, rise | input low, fall | input high, rise | input high, fall | Liberty |" \
        "|---|---|---|---|---|---|---|" {*}$rows ""]
}

proc ::busladder::report::drivers_log {outcome path} {
    set corner [dict get $outcome corner]
    set lines [list "Drivers at $corner, process [dict get $outcome process] at [dict get $outcome vdd] V, against the kit's tables. Each median is of the absolute errors over the 3 x 3 grid and the point off the grid, and each table's signed median stands beside it in brackets." ""]
    lappend lines {*}[driver_header] {*}[driver_rows [dict get $outcome results]] "" {*}[off_lines [dict get $outcome results]] \
        {*}[pair_header] {*}[pair_rows $corner [dict get $outcome results]] ""
    lappend lines {*}[listing [lmap row [dict get $outcome missing] {join $row " at "}] "Every twin is present in Liberty and netlist." "Missing twins:"] ""
    foreach result [dict get $outcome results] {
        lappend lines "[dict get $result cell], signed errors (%)" "" \
            "| input transition (ps) | load (fF) | kind | cell_rise | cell_fall | rise_transition | fall_transition |" "|---|---|---|---|---|---|---|"
        foreach point [dict get $result points] {
            set cells [list [format %.2f [expr {[dict get $point slew] * 1e12}]] [format %.3f [expr {[dict get $point load] * 1e15}]] [dict get $point kind]]
            foreach table $::busladder::drivers::tables {
                if {[dict exists $point errors $table]} {
                    lappend cells [format %+.2f [dict get $point errors $table]]
                } else {
                    lappend cells unsettled
                }
            }
            lappend lines "| [join $cells { | }] |"
        }
        lappend lines ""
    }
    file mkdir [file dirname $path]
    save $path $lines
}

# candidate causes of each probed driver, with the signed median of every table
proc ::busladder::report::causes_lines {probes} {
    set lines {}
    foreach probe $probes {
        lappend lines "#### [dict get $probe cell] at [dict get $probe corner]" "" \
            "Above the aim: [join [dict get $probe above] {, }]. The nearest to the kit on every table is [dict get $probe strongest]." "" \
            "| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |" \
            "|---|---|---|---|---|---|---|"
        set rows [concat [list [dict create name none median [dict get $probe median] signed [dict get $probe signed] \
            description "the cell as compared"]] [dict get $probe runs]]
        foreach run $rows {
            set cells [list [dict get $run name] [figure [dict get $run median] %.2f]]
            foreach table $::busladder::drivers::tables {
                if {[dict exists $run signed $table]} {
                    lappend cells [format %+.2f [dict get $run signed $table]]
                } else {
                    lappend cells -
                }
            }
            set description [dict get $run description]
            if {[dict exists $run unsettled] && [dict get $run unsettled]} {
                append description ", [dict get $run unsettled] points unsettled and left out"
            }
            lappend cells $description
            lappend lines "| [join $cells { | }] |"
        }
        lappend lines ""
    }
    return $lines
}

proc ::busladder::report::causes_log {probes path} {
    set lines [list "Drivers whose median or any table's median is above [format %g $::busladder::causes::aim_pct] percent, each candidate run on its own against the kit's tables. Each table column is the signed median of that table." ""]
    if {![llength $probes]} {
        lappend lines "No driver is above the aim at this corner."
    }
    lappend lines {*}[causes_lines $probes]
    file mkdir [file dirname $path]
    save $path $lines
}

proc ::busladder::report::percent {value} {
    return [format %+.2f $value]
}

proc ::busladder::report::wire_rows {results} {
    set rows {}
    foreach result $results {
        lappend rows [format "| %s | %s | %s | %s | %s | %.2f | %d | %d | %d | %.4f | %.4f | %d / %d | %.3f | %s |" \
            [dict get $result name] [percent [dict get $result r_err]] [percent [dict get $result l_err]] \
            [percent [dict get $result exp_r_err]] [percent [dict get $result exp_l_err]] \
            [dict get $result tuning_error] \
            [dict get $result m] [dict get $result n] [dict get $result branches] \
            [dict get $result width_kappa] [dict get $result kappa] \
            [dict get $result reference_branches] [dict get $result refined_branches] [dict get $result mesh_change] \
            [expr {[dict get $result accepted] ? "written" : "missed"}]]
    }
    return $rows
}

proc ::busladder::report::wire_header {} {
    return [list "| wire | R error (%) | L error (%) | peer R error (%) | peer L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
}

# trunk sections of each wire
proc ::busladder::report::section_lines {results} {
    set header "| wire | R at f_top (Ω/mm) | ωL at f_top (Ω/mm) | C (fF/mm) | β (rad/mm) | longest section (µm) |"
    set rule "|---|---|---|---|---|---|"
    foreach length $::busladder::trunk::lengths {
        append header " [format %g [expr {$length * 1e3}]] mm |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach result $results {
        set omega [expr {2.0 * acos(-1.0) * [dict get $result f_top]}]
        set row [format "| %s | %.2f | %.2f | %.2f | %.4f | %.1f |" [dict get $result name] \
            [expr {[dict get $result top_r] * 1e-3}] [expr {$omega * [dict get $result top_l] * 1e-3}] \
            [expr {[dict get $result capacitance] * 1e12}] [expr {[dict get $result beta] * 1e-3}] \
            [expr {[dict get $result section] * 1e6}]]
        foreach entry [dict get $result plan] {
            lassign $entry length count
            append row [expr {$count eq "over" ? " over 40, not run |" : " $count |"}]
        }
        lappend lines $row
    }
    return $lines
}

# ladder bench log
proc ::busladder::report::wire_log {results path} {
    set lines [wire_header]
    lappend lines {*}[wire_rows $results]
    lappend lines "" {*}[dropped_lines $results]
    lappend lines "" "Trunk sections from the reference's R and L and the LEF capacitance at f_top." "" {*}[section_lines $results]
    lappend lines "" "Held-out errors by metal, ladder and exponential peer, in bins of 1 percent." "" {*}[metal_histograms $results]
    save $path $lines
}

# candidates dropped by their Cholesky check
proc ::busladder::report::dropped_lines {results} {
    set lines {}
    foreach result $results {
        dict for {candidate message} [dict get $result dropped] {
            lappend lines "- $candidate: $message"
        }
    }
    return [listing $lines "No ladder candidate failed its Cholesky check." "Ladder candidates dropped by their Cholesky check:"]
}

# a list under its heading, or one line where it is empty
proc ::busladder::report::listing {items empty heading} {
    if {![llength $items]} {
        return [list $empty]
    }
    return [concat [list $heading ""] $items]
}

proc ::busladder::report::candidate_rows {candidates} {
    foreach candidate $candidates {
        lassign $candidate half count score r l
        set cell($half,$count) [format "%+.2f / %+.2f" $r $l]
    }
    set rows {}
    foreach count $::busladder::ladder::layer_counts {
        set row "| $count |"
        foreach half $::busladder::ladder::halves {
            append row [expr {[info exists cell($half,$count)] ? " $cell($half,$count) |" : " dropped |"}]
        }
        lappend rows $row
    }
    return $rows
}

# loop models of the wires
proc ::busladder::report::wirefit_header {} {
    return [list "| wire | loops | R error (%) | L error (%) | tuning error (%) | iterations | smallest pivot | model |" \
        "|---|---|---|---|---|---|---|---|"]
}

proc ::busladder::report::wirefit_rows {results} {
    set rows {}
    foreach result $results {
        if {[dict get $result loops] eq ""} {
            lappend rows "| [dict get $result name] | none | | | | | | [dict get $result failure] |"
            continue
        }
        lappend rows [format "| %s | %d | %s | %s | %.3f | %d | %.4f | %s |" [dict get $result name] \
            [dict get $result loops] [percent [dict get $result r_err]] [percent [dict get $result l_err]] \
            [dict get $result tuning_error] [dict get $result iterations] [dict get $result pivot] \
            [expr {[dict get $result accepted] ? "written" : "missed"}]]
    }
    return $rows
}

# loop counts that gave no passive fit
proc ::busladder::report::wirefit_dropped {results} {
    set lines {}
    foreach result $results {
        dict for {order message} [dict get $result dropped] {
            lappend lines "- [dict get $result name], $order loops: $message"
        }
    }
    return [listing $lines "Every loop count of every wire gave a passive fit." "Loop counts dropped:"]
}

proc ::busladder::report::wirefit_log {results path} {
    set lines [wirefit_header]
    lappend lines {*}[wirefit_rows $results]
    lappend lines "" {*}[wirefit_dropped $results]
    lappend lines "" "Held-out errors of the loop models by metal, in bins of 1 percent." "" \
        {*}[metal_histograms $results {held_errors loops}]
    save $path $lines
}

# Table I recovery
proc ::busladder::report::loops_lines {outcome} {
    set lines [list [format "The loops of Table I were written by the K writer, solved by ngspice AC from 1 MHz to 100 GHz and refitted with common poles in %d Sanathanan-Koerner iterations. The worst parameter error is %s percent (%s). The refitted model's smallest Cholesky pivot is %.4f of its largest diagonal entry (%.4f for the table itself), and its worst held-out error of the self impedances is %.2e percent. The mutual impedance's residues differ from the products of the loop mutuals taken from the self impedances by at most %.2e of their size. The ngspice log holds %d lines that find the written inductance matrix not positive definite." \
        [dict get $outcome iterations] [format %+.2e [dict get $outcome worst]] [dict get $outcome worst_name] \
        [dict get $outcome pivot] [dict get $outcome synthesised_pivot] [dict get $outcome fit_error] \
        [dict get $outcome mismatch] [dict get $outcome indefinite]] \
        "" "| parameter | Table I (SI per metre) | recovered | error (%) |" "|---|---|---|---|"]
    dict for {name value} [dict get $outcome table] {
        set error chosen
        if {[dict exists $outcome errors $name]} {
            set error [format %+.2e [dict get $outcome errors $name]]
        }
        lappend lines [format "| %s | %.6g | %.6g | %s |" $name $value [dict get $outcome recovered $name] $error]
    }
    return $lines
}

proc ::busladder::report::loops_log {outcome path} {
    set handle [open $path w]
    puts $handle [join [loops_lines $outcome] \n]
    close $handle
}

# slab bench log
proc ::busladder::report::slab_log {outcome path} {
    set lines [slab_lines $outcome]
    lappend lines "" "Held-out errors of the written slab ladder, solved from its file at each length." ""
    set header "| frequency (Hz) |"
    set rule "|---|"
    set rows {}
    set frequencies {}
    foreach {length points} [dict get $outcome points] {
        append header " R error at [format %g [expr {$length * 1e3}]] mm (%) | L error at [format %g [expr {$length * 1e3}]] mm (%) |"
        append rule "---|---|"
        set i 0
        foreach point $points {
            lassign $point frequency r l
            dict append rows $i " [percent $r] | [percent $l] |"
            dict set frequencies $i $frequency
            incr i
        }
    }
    lappend lines $header $rule
    dict for {i row} $rows {
        lappend lines [format "| %.4e |%s" [dict get $frequencies $i] $row]
    }
    save $path $lines
}

proc ::busladder::report::slab_lines {outcome} {
    return [list \
        [format "The layered form of a plane %.0f um thick, %.0f mm wide and %.0f um over the ground plane, at the conductivity of met5 at %s (%.4g S/m), has %d branches with the layers growing by %.4f toward the middle. It is written by the ladders' writer and solved from its file at 1 mm and 3.7 mm. Against the exact one-sided slab up to %.4g GHz, where the skin depth is a twentieth of the thickness, its worst held-out errors are R %s percent at %.4g Hz and L %s percent at %.4g Hz." \
            [expr {[dict get $outcome thickness] * 1e6}] [expr {[dict get $outcome width] * 1e3}] \
            [expr {[dict get $outcome gap] * 1e6}] [dict get $outcome corner] [dict get $outcome sigma] \
            [dict get $outcome branches] [dict get $outcome kappa] [expr {[dict get $outcome top] / 1e9}] \
            [percent [dict get $outcome r_err]] [dict get $outcome r_at] \
            [percent [dict get $outcome l_err]] [dict get $outcome l_at]]]
}

# Z entries of a bus reference at each frequency, per millimetre
proc ::busladder::report::bus_table {reference} {
    set signals [dict get $reference signals]
    set count [llength $signals]
    set header "| frequency (Hz) |"
    set rule "|---|"
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j $i} {$j < $count} {incr j} {
            lappend pairs $i $j
            append header " R[expr {$i + 1}][expr {$j + 1}] (ohm/mm) |"
            append rule "---|"
        }
    }
    foreach {i j} $pairs {
        append header " L[expr {$i + 1}][expr {$j + 1}] (nH/mm) |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach point [dict get $reference points] {
        lassign $point frequency resistance inductance
        set row [format "| %.4e |" $frequency]
        foreach {i j} $pairs {
            append row [format " %.6g |" [expr {[lindex $resistance $i $j] / 1e3}]]
        }
        foreach {i j} $pairs {
            append row [format " %.6g |" [expr {[lindex $inductance $i $j] * 1e6}]]
        }
        lappend lines $row
    }
    return $lines
}

proc ::busladder::report::bus_checks {reference} {
    set text [format "The accepted mesh holds %d filaments (%d in the conductors, %d in the substrate) with conductor cells from %.4g um, and the smallest pivot of its inductance matrix is %.3g of the largest diagonal entry." \
        [dict get $reference counts all] [dict get $reference counts conductors] [dict get $reference counts substrate] \
        [expr {[dict get $reference cell] * 1e6}] [dict get $reference pivot]]
    if {[dict get $reference mesh_change] ne ""} {
        lassign [dict get $reference mesh_at] quantity i j frequency
        append text [format " Refined by 1.5 (%d filaments), it moves every entry by at most %.3f percent (%s%d%d at %.4g Hz)." \
            [dict get $reference refined_counts all] [dict get $reference mesh_change] $quantity $i $j $frequency]
    }
    if {[dict get $reference width_change] ne ""} {
        lassign [dict get $reference width_at] quantity i j frequency
        append text [format " At twice the substrate width (%d filaments) the largest move is %.3f percent (%s%d%d at %.4g Hz)." \
            [dict get $reference widened_counts all] [dict get $reference width_change] $quantity $i $j $frequency]
    }
    if {[dict get $reference accepted] ne ""} {
        append text [expr {[dict get $reference accepted] ? " The reference is accepted." : " The reference is not accepted, since a check moved an entry by 1 percent or more."}]
    }
    return $text
}

proc ::busladder::report::substrate_log {outcome path} {
    set low [dict get $outcome low]
    set lines [list "The Section IV pair of \"Characterization and Modeling of Multiple Coupled On-Chip Interconnects on Silicon Substrate\" over 500 um of 0.01 ohm cm, solved by ngspice's S-parameter analysis on its filament mesh." ""]
    lappend lines [bus_checks $low] ""
    foreach {label key} {R11 r11 R22 r22} {
        lassign [dict get $outcome $key] value frequency
        lappend lines [format "%s against Table I's model, worst held-out error %s percent at %.4g Hz." $label [percent $value] $frequency]
    }
    lassign [dict get $outcome l_fall] value where
    lappend lines [format "L(f) / L(1 MHz) against Table I's model, worst held-out error %s percent (%s)." [percent $value] $where]
    lassign [dict get $outcome l_hand] value where
    lappend lines [format "Inductance at 1 MHz against the hand values of the stated cross-section, worst error %+.4f percent (%s)." $value $where]
    lappend lines [format "At 6 ohm cm L11 at %.4g Hz lies %s percent from its value at 1 MHz." [dict get $outcome top] [percent [dict get $outcome high_fall]]]
    lappend lines "" {*}[bus_table $low]
    save $path $lines
}

proc ::busladder::report::bus_log {outcome path} {
    set reference [dict get $outcome reference]
    set lines [list [format "The sample pair over the ideal plane, solved by ngspice's S-parameter analysis on its filament mesh up to %.4g GHz." \
        [expr {[dict get $outcome top top] / 1e9}]] ""]
    lappend lines [bus_checks $reference]
    lassign [dict get $reference hand] value where
    lappend lines [format "Inductance at 1 MHz against the hand values, worst error %+.4f percent (%s)." $value $where]
    lappend lines "" {*}[bus_table $reference]
    save $path $lines
}

# the first key that a value lacks, or nothing where it holds them all
proc ::busladder::report::lacking {value keys} {
    foreach key $keys {
        if {[catch {dict exists $value $key} found] || !$found} {
            return $key
        }
    }
    return ""
}

# one bus's result.dict, holding what the report shows of it
proc ::busladder::report::bus_result {work run corner name} {
    set shown [file join work $run $corner buses $name result.dict]
    set path [file join $work $corner buses $name result.dict]
    if {![file readable $path]} {
        fail "the bus result $shown is missing"
    }
    set result [::busladder::study::slurp $path]
    set missing [lacking $result {name corner sample top failure seconds}]
    if {$missing eq "" && [dict get $result failure] eq ""} {
        set missing [lacking $result reference]
        if {$missing eq ""} {
            set missing [lacking [dict get $result reference] {signals cell counts refined_counts widened_counts pivot points
                mesh_change mesh_at width_change width_at accepted hand}]
        }
    }
    if {$missing ne ""} {
        fail "the bus result $shown is unreadable, since it gives no $missing"
    }
    if {[dict get $result name] ne $name || [dict get $result corner] ne $corner} {
        fail "the bus result $shown holds [dict get $result name] at [dict get $result corner]"
    }
    return $result
}

# the buses that run.dict plans for each corner, with their results
# a run made before the buses plans none, and its corners are left without a bus list.
proc ::busladder::report::bus_results {corners work run} {
    set path [file join $work run.dict]
    if {![file readable $path]} {
        fail "[file join work $run run.dict] is missing, so the planned buses are unknown"
    }
    set made [::busladder::study::slurp $path]
    if {[lacking $made buses] ne ""} {
        return $corners
    }
    set planned [dict get $made buses]
    return [lmap corner $corners {
        set name [dict get $corner corner]
        set names [expr {[lacking $planned [list $name]] eq "" ? [dict get $planned $name] : {}}]
        dict set corner buses [lmap bus $names {bus_result $work $run $name $bus}]
        set corner
    }]
}

proc ::busladder::report::corner_buses {corner} {
    return [expr {[dict exists $corner buses] ? [dict get $corner buses] : {}}]
}

# return under a sample bus
proc ::busladder::report::return_text {sample} {
    if {![dict exists $sample resistivity]} {
        return "ideal plane"
    }
    return [format "%g µm of %g Ω cm" [expr {[dict get $sample substrate] * 1e6}] [expr {[dict get $sample resistivity] * 100.0}]]
}

# a message as one table cell, without the machine's paths
proc ::busladder::report::message_text {message} {
    variable root
    set text [regsub -all {\s+} [string trim [string map [list $root/ ""] $message]] " "]
    return [string map {| \\|} $text]
}

# largest move of a mesh check, with the entry and frequency where it lies
proc ::busladder::report::moved_text {what change at} {
    lassign $at quantity i j frequency
    return [format "%s moved %s%d%d by %.3f percent at %.4g GHz" $what $quantity $i $j $change [expr {$frequency / 1e9}]]
}

proc ::busladder::report::bus_header {} {
    return [list "| corner | bus | return | f_top (GHz) | filaments, accepted / refined / widened | mesh change (%) | width change (%) | accepted | L at 1 MHz against hand (%) | solve time (s) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
}

proc ::busladder::report::bus_rows {corners} {
    set rows {}
    foreach corner $corners {
        foreach result [corner_buses $corner] {
            set cells [list [dict get $corner corner] [dict get $result name] [return_text [dict get $result sample]] \
                [format %.2f [expr {[dict get $result top] / 1e9}]]]
            if {[dict get $result failure] ne ""} {
                lappend cells - - - failed -
            } else {
                set reference [dict get $result reference]
                set widened [expr {[llength [dict get $reference widened_counts]] ? [dict get $reference widened_counts all] : "-"}]
                set accepted [dict get $reference accepted]
                lassign [dict get $reference hand] error entry
                lappend cells "[dict get $reference counts all] / [dict get $reference refined_counts all] / $widened" \
                    [figure [dict get $reference mesh_change] %.3f] [figure [dict get $reference width_change] %.3f] \
                    [expr {$accepted eq "" ? "-" : ($accepted ? "yes" : "no")}] [format "%+.3f (%s)" $error $entry]
            }
            lappend cells [format %.0f [dict get $result seconds]]
            lappend rows "| [join $cells { | }] |"
        }
    }
    return $rows
}

# failed buses with their messages and buses not accepted with their changes
proc ::busladder::report::bus_trouble_rows {corners} {
    set rows {}
    foreach corner $corners {
        foreach result [corner_buses $corner] {
            if {[dict get $result failure] ne ""} {
                set text [format "failed after %.0f s: %s" [dict get $result seconds] [message_text [dict get $result failure]]]
            } elseif {[dict get $result reference accepted] eq "0"} {
                set reference [dict get $result reference]
                set moves [list [moved_text "the refinement by 1.5" [dict get $reference mesh_change] [dict get $reference mesh_at]]]
                if {[dict get $reference width_change] ne ""} {
                    lappend moves [moved_text "the doubled substrate width" [dict get $reference width_change] [dict get $reference width_at]]
                }
                set text "not accepted, [join $moves {, and }]"
            } else {
                continue
            }
            lappend rows "| [dict get $corner corner] | [dict get $result name] | $text |"
        }
    }
    return $rows
}

# entry 1,1 of a solved bus at a frequency, or nothing where its band holds no such point
proc ::busladder::report::first_entry {result quantity frequency} {
    if {$result eq "" || [dict get $result failure] ne ""} {
        return ""
    }
    foreach point [dict get $result reference points] {
        if {abs([lindex $point 0] / $frequency - 1.0) < 1e-9} {
            return [lindex $point [expr {$quantity eq "R" ? 1 : 2}] 0 0]
        }
    }
    return ""
}

# R11 and L11 of the met5 pair and single wire over each substrate beside the same bus over the plane
# the rows come with the plane buses they name and every L11 ratio in them, {ratio bus frequency}, for the
# text around the table.
proc ::busladder::report::plane_rows {corners} {
    set rows {}
    set planes {}
    set ratios {}
    foreach corner $corners {
        set found {}
        foreach result [corner_buses $corner] {
            dict set found [dict get $result name] $result
        }
        foreach pattern {SS S} {
            set chosen {}
            foreach result [corner_buses $corner] {
                set sample [dict get $result sample]
                if {[dict get $sample metal] eq "met5" && [dict get $sample pattern] eq $pattern && [dict exists $sample resistivity]} {
                    lappend chosen [list [dict get $sample resistivity] $result]
                }
            }
            foreach entry [lsort -real -index 0 $chosen] {
                set result [lindex $entry 1]
                set plane_name [::busladder::bench::bus_name [dict remove [dict get $result sample] resistivity substrate]]
                set plane [expr {[dict exists $found $plane_name] ? [dict get $found $plane_name] : ""}]
                if {$plane_name ni $planes} {
                    lappend planes $plane_name
                }
                foreach quantity {R L} label {"R11 (Ω/mm)" "L11 (nH/mm)"} scale {1e-3 1e6} {
                    set cells [list [dict get $corner corner] [dict get $result name] $label]
                    foreach frequency [list 1e9 1e10 [dict get $result top]] {
                        set value [first_entry $result $quantity $frequency]
                        set base [first_entry $plane $quantity $frequency]
                        foreach number [list $value $base] {
                            lappend cells [figure [expr {$number eq "" ? "" : $number * $scale}] %.4g]
                        }
                        if {$value eq "" || $base eq ""} {
                            lappend cells -
                            continue
                        }
                        lappend cells [format %.4f [expr {$value / $base}]]
                        if {$quantity eq "L"} {
                            lappend ratios [list [expr {$value / $base}] [dict get $result name] $frequency]
                        }
                    }
                    lappend rows "| [join $cells { | }] |"
                }
            }
        }
    }
    return [list $rows $planes $ratios]
}

# what the L11 ratios of the table show of the ideal plane
proc ::busladder::report::plane_text {ratios} {
    if {![llength $ratios]} {
        return "No bus of the table was solved together with its twin over the ideal plane, so the table compares no returns."
    }
    set below [lmap ratio $ratios {expr {[lindex $ratio 0] < 1.0 ? $ratio : [continue]}}]
    if {![llength $below]} {
        return "L11 over each substrate is at least L11 over the ideal plane at every frequency of the table, so there the ideal plane is the least inductive return."
    }
    lassign [lindex [lsort -real -index 0 $below] 0] ratio name frequency
    return [format "L11 over the ideal plane exceeds L11 over the substrate in %d of the %d comparisons of the table, most for %s at %.4g GHz with a ratio of %.4f, so the table does not show the ideal plane as the least inductive return." \
        [llength $below] [llength $ratios] $name [expr {$frequency / 1e9}] $ratio]
}

proc ::busladder::report::bus_summary_lines {corners run} {
    set lines [list "## Buses" ""]
    if {![llength [concat {*}[lmap corner $corners {corner_buses $corner}]]]} {
        lappend lines "Run $run solved no buses, since its run.dict plans no bus task."
        return $lines
    }
    lappend lines "Each sample bus is solved at its corner's band on its filament mesh by ngspice's S-parameter analysis, or by an AC sweep where it has one signal, over the ideal plane at the substrate surface or over a substrate of the given thickness and resistivity. The filament counts are those of the accepted mesh, of its refinement by 1.5 and of the mesh at twice the substrate width. A change is the largest move of any R or L entry at a held-out frequency under that check, a mutual relative to the geometric mean of its self entries, and a bus is accepted when every change is under 1 percent. The hand column is the worst error of the inductance at 1 MHz against the bar GMDs and the image, signed, with its entry. The Z tables of every bus are in `work/$run/report/details.md`." "" \
        {*}[bus_header] {*}[bus_rows $corners] ""
    lappend lines {*}[table_or [bus_trouble_rows $corners] {"| corner | bus | failed or not accepted |" "|---|---|---|"} \
        "Every sample bus was solved and accepted at every corner."] ""

    lassign [plane_rows $corners] rows planes ratios
    lappend lines "### Substrate against the ideal plane" ""
    if {![llength $rows]} {
        lappend lines "The run planned no met5 pair or single wire over a substrate."
        return $lines
    }
    lappend lines "R11 and L11 of the met5 pair and of the single met5 wire over each substrate, each beside the same bus over the ideal plane at the same corner ([join $planes { and }]) and as the ratio of the two, substrate over plane." "" \
        "| corner | bus | entry | 1 GHz | plane | ratio | 10 GHz | plane | ratio | f_top | plane | ratio |" "|---|---|---|---|---|---|---|---|---|---|---|---|" \
        {*}$rows "" [plane_text $ratios]
    return $lines
}

proc ::busladder::report::bus_detail_lines {corners} {
    set lines [list "## Buses" ""]
    set results [concat {*}[lmap corner $corners {corner_buses $corner}]]
    if {![llength $results]} {
        return [concat $lines [list "The run solved no buses." ""]]
    }
    lappend lines "The Z entries of each sample bus per millimetre at every frequency of its corner's band." ""
    foreach result $results {
        set sample [dict get $result sample]
        lappend lines "### [dict get $result name] at [dict get $result corner]" "" \
            [format "%s, solved up to f_top %.4g GHz." [expr {[dict exists $sample resistivity] ? "Over a substrate of [return_text $sample]" : "Over the ideal plane"}] \
            [expr {[dict get $result top] / 1e9}]] ""
        if {[dict get $result failure] ne ""} {
            lappend lines [format "Failed after %.1f s: %s" [dict get $result seconds] [message_text [dict get $result failure]]] ""
            continue
        }
        set reference [dict get $result reference]
        lassign [dict get $reference hand] error entry
        lappend lines [bus_checks $reference] "" \
            [format "Inductance at 1 MHz against the hand values, worst error %+.3f percent (%s)." $error $entry] "" \
            {*}[bus_table $reference] ""
    }
    return $lines
}

# every table of a run, per length and per path among them, for the work folder
proc ::busladder::report::details_lines {corners slab loops run made wall} {
    set candidates [file join work $run candidates.md]
    set lines [list "# busladder run $run, every table" ""]
    lappend lines "$made. Errors are the worst over the held-out frequencies, signed (model above reference is positive). A written model's errors are those of its file, solved as written at 1 mm and at 3.7 mm. A wire whose ladder misses 5 percent is not written." ""

    lappend lines "## Drivers" "" "Every driver is simulated from the kit's layout extracted as a resistor network carrying the capacitors of the extraction with capacitance only, on the kit's ngspice models of the corner's process, and compared with the kit's tables at a 3 x 3 grid inside each table and one point off the grid. The medians are of the absolute errors in percent, and each table's signed median stands beside it in brackets, positive where ngspice is slower than the table. A driver whose median, or the median of any one of its four tables, misses 10 percent, or whose output does not settle, is left out of the corner's band. The output stage gives the summed widths of the NMOS and PMOS on the output net. A three-state output is also switched off and its capacitance measured by charge over swing, with the input low and high, the least and greatest of those four values standing beside the Liberty's pin capacitance." ""
    foreach corner $corners {
        set drivers [dict get $corner drivers]
        lappend lines "### [dict get $corner corner]" "" [format "Median over every delay and transition of the drivers %.2f percent, of the rise transitions %.2f percent." \
            [::busladder::drivers::overall [dict get $drivers results]] [::busladder::drivers::overall [dict get $drivers results] rise_transition]] "" \
            {*}[driver_header] {*}[driver_rows [dict get $drivers results]] "" {*}[off_lines [dict get $drivers results]] \
            {*}[listing [lmap row [dict get $drivers missing] {join $row " at "}] "Every twin is present in Liberty and netlist at this corner." "Missing twins:"] ""
    }
    lappend lines "### hd against hdll" "" {*}[pair_header]
    foreach corner $corners {
        lappend lines {*}[pair_rows [dict get $corner corner] [dict get $corner drivers results]]
    }
    lappend lines ""

    lappend lines "### Causes" "" [format "Every driver whose median or any table's median is above %g percent at a corner is run again once for each candidate cause, one change at a time, against the same points of the kit's tables. Each table column is the signed median of that table, positive where ngspice is slower than the table. The nearest to the kit is the run whose largest signed table median, in magnitude, is least, and it is none where no candidate improves on the cell as compared. A stage step widens one group of transistors, those with their gate on one net, by %g, with their junctions. A bin candidate joins that group's fingers in pairs of equal width, so that the total width stays and the model takes the bin of the wider transistor. A flavour candidate gives a high-threshold group the standard-threshold model." \
        $::busladder::causes::aim_pct $::busladder::causes::step] ""
    set probed 0
    foreach corner $corners {
        lappend lines {*}[causes_lines [dict get $corner causes]]
        incr probed [llength [dict get $corner causes]]
    }
    if {!$probed} {
        lappend lines "No driver is above the aim at any corner." ""
    }

    lappend lines "## Top frequency" "" "The band of each corner ends at the fastest f_top of the drivers that passed, each measured from 10 to 90 percent of its fastest output edge into the clkbuf_4 of its library and 2 fF." "" "| corner | driver | rise 10-90 (ps) | fall 10-90 (ps) | f_top (GHz) |" "|---|---|---|---|---|"
    foreach corner $corners {
        dict for {driver edge} [dict get $corner top edges] {
            lappend lines [format "| %s | %s | %.2f | %.2f | %.2f |" [dict get $corner corner] $driver \
                [expr {[dict get $edge rise] * 1e12}] [expr {[dict get $edge fall] * 1e12}] [expr {[dict get $edge f_top] / 1e9}]]
        }
    }

    lappend lines "" "## Technology" "" "The metal data that every stage of the run used. R_s is the sheet resistance at the corner's temperature, and σ = 1 / (R_s t). The two LEF columns compare the nominal sheet resistance and the thickness of Magic's technology file with the technology LEF." "" {*}[metal_header]
    foreach corner $corners {
        lappend lines {*}[metal_rows [dict get $corner corner] [dict get $corner tech metals]]
    }
    lappend lines "" "Every written ladder and loop model was solved from its file in `models/<corner>/` at DC (ngspice AC at 1 Hz), at 1 mm and at 3.7 mm, against R_s ℓ / w." "" \
        "| corner | files | ladder, worst DC error (%) | loop model, worst DC error (%) |" "|---|---|---|---|"
    foreach corner $corners {
        set figures [dict get $corner tech figures]
        set worst {}
        foreach kind {ladder loops} {
            if {[dict exists $figures ${kind}_rdc_err_pct]} {
                lappend worst [format %.2e [dict get $figures ${kind}_rdc_err_pct]]
            } else {
                lappend worst "none written"
            }
        }
        lappend lines [format "| %s | %d | %s | %s |" [dict get $corner corner] [dict get $figures written_files] {*}$worst]
    }
    lappend lines "" "Each written ladder was also written as a whole wire of 1 mm and of 3.7 mm, in sections by the β(f_top) rule, and read back. The columns give the worst errors over those files." "" \
        "| corner | whole wires | most sections | section lengths against ℓ (%) | capacitors against C ℓ (%) | DC resistance against R_s ℓ / w (%) |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        set figures [dict get $corner tech figures]
        lappend lines [format "| %s | %d | %d | %.1e | %.1e | %.1e |" [dict get $corner corner] [dict get $figures wire_files] \
            [dict get $figures wire_sections] [dict get $figures wire_length_err_pct] [dict get $figures wire_cap_err_pct] \
            [dict get $figures wire_rdc_err_pct]]
    }

    lappend lines "" "## Ladders" "" "The branch count of a ladder is m · N, one branch for each layer of each width cell of the folded half. The tuning error is the chosen candidate's worst R or L error over the tuning set, which picks the fewest branches within 1 percent. The peer columns give the worst held-out errors of the 1-D exponential peer against the same reference." ""
    foreach corner $corners {
        lappend lines "### [dict get $corner corner]" "" {*}[wire_header] {*}[wire_rows [dict get $corner wires]] ""
    }

    lappend lines "## Loop models" "" "Each wire's loop model is fitted to its filament reference on the tuning set, with the fewest loops whose tuning error is within 1 percent. A model that is not passive is not written." ""
    foreach corner $corners {
        lappend lines "### [dict get $corner corner]" "" {*}[wirefit_header] {*}[wirefit_rows [dict get $corner loops]] ""
    }

    set dropped 0
    set orders 0
    foreach corner $corners {
        foreach wire [dict get $corner wires] {
            incr dropped [dict size [dict get $wire dropped]]
        }
        foreach fit [dict get $corner loops] {
            incr orders [dict size [dict get $fit dropped]]
        }
    }
    lappend lines "## Candidates" "" [format "%d ladder candidates failed their Cholesky check and %d loop counts gave no settled, passive fit. Both lists, and the held-out errors of every ladder candidate, are in `%s`, which stays in the work folder." $dropped $orders $candidates] ""

    lappend lines "## Error histograms" "" "The R and L errors of the chosen ladder, of the exponential peer and of the loop model at every held-out frequency of every wire of a metal, over all corners, in bins of 1 percent, from the runs that chose them (one metre for the ladder, the per-metre netlist for the loop model). A bin holds its lower edge. The peer is reported beside the ladder and is never gated." ""
    set wires {}
    foreach corner $corners {
        lappend wires {*}[dict get $corner wires]
    }
    lappend lines {*}[metal_histograms $wires {held_errors ladder exp_held_errors peer loops_held_errors loops}]

    lappend lines "## Table I" "" {*}[loops_lines $loops] ""

    lappend lines "## Slab" "" {*}[slab_lines $slab] ""

    lappend lines "## Trunk sections" "" "A trunk is cut into sections no longer than 2π / (20 β), with β = Im sqrt((R + jωL) · jωC) from the reference's R and L at f_top and C = CPERSQDIST · w + 2 · EDGECAPACITANCE. The counts are for the trunk lengths of the specification. A trunk that needs more than 40 sections is listed and not run." ""
    foreach corner $corners {
        lappend lines "### [dict get $corner corner]" "" {*}[section_lines [dict get $corner wires]] ""
    }

    lappend lines {*}[trunk_section $corners]

    if {[dict exists [lindex $corners 0] paths]} {
        lappend lines {*}[path_section $corners]
    }

    lappend lines {*}[bus_detail_lines $corners]

    lappend lines {*}[time_lines $corners $slab $loops $wall]

    return $lines
}

# the run's summary in its report folder, and every table and figure in its work folder
# the summary is held to its limit after the work folder's files are written, and one past it is left in the
# work folder beside them, so that nothing is lost.
proc ::busladder::report::write {corners slab loops folder run sample wall work command {origin ""}} {
    set made "Produced by `$command` as run $run"
    if {$origin ne ""} {
        set made "Written by `$command` from the work files of run $run, which `$origin` made"
    }
    append made ", on the $sample sample at every corner of the specification"
    set corners [bus_results $corners $work $run]
    set details [file join $work report]
    file mkdir $details
    save [file join $details details.md] [details_lines $corners $slab $loops $run $made $wall]
    candidates_file $corners [file join $work candidates.md] $run
    figures_file $corners $loops [file join $details figures.csv]

    place_summary [summary_lines $corners $slab $loops $run $made $wall] $folder $details $run
    return $folder
}

# a summary into the report folder, or into the work folder's report where it is past the limit, which fails
proc ::busladder::report::place_summary {lines folder details run} {
    variable summary_limit
    set size [string length [encoding convertto utf-8 "[join $lines \n]\n"]]
    if {$size > $summary_limit} {
        file mkdir $details
        save [file join $details summary.md] $lines
        fail "the summary of run $run takes $size bytes, more than $summary_limit, and was left in [file join work $run report summary.md]"
    }
    file mkdir $folder
    save [file join $folder summary.md] $lines
}

# every figure of a run as comma-separated rows
proc ::busladder::report::figures_file {corners loops path} {
    set rows [list "corner,figure,value"]
    lappend rows "none,loops.table1_err_pct,[expr {abs([dict get $loops worst])}]" "none,loops.min_pivot_ratio,[dict get $loops pivot]"
    foreach corner $corners {
        set name [dict get $corner corner]
        dict for {key value} [::busladder::bench::drivers_figures [dict get $corner drivers]] {
            lappend rows "$name,drivers.$key,$value"
        }
        foreach probe [dict get $corner causes] {
            set cell [regsub {^sky130_fd_sc_} [dict get $probe cell] ""]
            foreach run [dict get $probe runs] {
                dict for {table median} [dict get $run signed] {
                    lappend rows "$name,causes.$cell.[dict get $run name].${table}_signed_median_pct,$median"
                }
            }
        }
        foreach key {rs_vs_lef_pct rdc_err_pct wire_length_err_pct wire_cap_err_pct wire_rdc_err_pct} {
            lappend rows "$name,tech.$key,[dict get $corner tech figures $key]"
        }
        foreach metal $::busladder::bench::tech_metals {
            foreach key {thickness height rs sigma} {
                lappend rows "$name,$metal.$key,[dict get $corner tech metals $metal $key]"
            }
        }
        foreach wire [dict get $corner wires] {
            foreach key {r_err l_err exp_r_err exp_l_err external tuning_error mesh_change m n branches kappa width_kappa accepted} {
                lappend rows "$name,[dict get $wire name].$key,[dict get $wire $key]"
            }
        }
        if {[dict exists $corner trunks]} {
            foreach trunk [dict get $corner trunks] {
                if {![llength [dict get $trunk rows]]} continue
                set prefix trunk.[regsub {^sky130_fd_sc_} [dict get $trunk driver] ""].[dict get $trunk wire]
                set found [lmap row [dict get $trunk rows] {dict merge $row [dict create rc_ratio [rc_ratio $row]]}]
                foreach key {delay_ratio slew_ratio rc_ratio} {
                    lappend rows "$name,$prefix.$key,[dict get [::busladder::trunk::worst $found $key] $key]"
                }
            }
        }
        if {[dict exists $corner paths]} {
            foreach entry [path_entries [dict get $corner paths]] {
                if {[dict get $entry state] ni {timed missed}} continue
                set prefix path.[regsub {^sky130_fd_sc_} [dict get $entry driver] ""].[dict get $entry wire].[string map {. p} [millimetres [dict get $entry length]]]mm
                foreach key {arrival_error tap_error cost} {
                    lappend rows "$name,$prefix.${key}_pct,[dict get $entry $key]"
                }
                if {[dict exists $entry needed_derate]} {
                    foreach key {driver_error wire_error receiver_error} {
                        lappend rows "$name,$prefix.${key}_ps,[expr {[dict get $entry $key] * 1e12}]"
                    }
                    lappend rows "$name,$prefix.needed_derate,[dict get $entry needed_derate]"
                }
            }
        }
        if {[dict exists $corner derate]} {
            foreach derate [dict get $corner derate] {
                if {[dict get $derate paths]} {
                    lappend rows "$name,derate.[dict get $derate library].factor,[dict get $derate factor]" \
                        "$name,derate.[dict get $derate library].short_outputs,[llength [dict get $derate short]]"
                }
            }
        }
        foreach bus [corner_buses $corner] {
            if {[dict get $bus failure] ne ""} continue
            set reference [dict get $bus reference]
            foreach key {mesh_change width_change accepted pivot} {
                if {[dict get $reference $key] ne ""} {
                    lappend rows "$name,bus.[dict get $bus name].$key,[dict get $reference $key]"
                }
            }
            lappend rows "$name,bus.[dict get $bus name].l_hand_err,[lindex [dict get $reference hand] 0]"
        }
        foreach fit [dict get $corner loops] {
            foreach key {loops r_err l_err tuning_error pivot accepted} {
                if {[dict exists $fit $key]} {
                    lappend rows "$name,[dict get $fit name].loops_$key,[dict get $fit $key]"
                }
            }
        }
    }
    save $path $rows
}

# candidate tables and dropped lists of a run
proc ::busladder::report::candidates_file {corners path run} {
    set lines [list "# Candidates of run $run" "" "Held-out R and L errors in percent of every ladder candidate, for the record only, since tuning sees the tuning set alone." ""]
    foreach corner $corners {
        lappend lines "## [dict get $corner corner]" "" {*}[dropped_lines [dict get $corner wires]] "" \
            {*}[wirefit_dropped [dict get $corner loops]] ""
        foreach wire [dict get $corner wires] {
            lappend lines "### [dict get $wire name]" "" \
                "| N | m = 2 | m = 3 | m = 4 | m = 5 | m = 6 |" "|---|---|---|---|---|---|" \
                {*}[candidate_rows [dict get $wire candidates]] ""
        }
    }
    file mkdir [file dirname $path]
    save $path $lines
}

# run times
# the benches of a corner run one after the other, and corners run side by side, so the bench total is
# the single-thread time and the wall time is what the run took.
proc ::busladder::report::time_lines {corners slab loops wall} {
    set lines [list "## Run times" "" "Seconds of each stage and bench, single-thread." "" "| corner | stage or bench | seconds |" "|---|---|---|"]
    lappend lines [format "| none | slab bench | %.1f |" [dict get $slab seconds]]
    lappend lines [format "| none | loops bench | %.1f |" [dict get $loops seconds]]
    set total [expr {[dict get $slab seconds] + [dict get $loops seconds]}]
    foreach corner $corners {
        set name [dict get $corner corner]
        lappend lines [format "| %s | tech bench | %.1f |" $name [dict get $corner tech_seconds]]
        lappend lines [format "| %s | ladder bench | %.1f |" $name [dict get $corner ladder_seconds]]
        lappend lines [format "| %s | drivers bench, kit tables and edges | %.1f |" $name [dict get $corner drivers_seconds]]
        lappend lines [format "| %s | driver causes | %.1f |" $name [dict get $corner causes_seconds]]
        foreach wire [dict get $corner wires] {
            foreach stage {reference refined ladder} label {reference refinement "candidate tuning"} {
                lappend lines [format "| %s | ladder bench, %s %s | %.1f |" $name [dict get $wire name] $label [dict get $wire ${stage}_seconds]]
            }
        }
        lappend lines [format "| %s | wirefit bench | %.1f |" $name [dict get $corner wirefit_seconds]]
        set total [expr {$total + [dict get $corner drivers_seconds] + [dict get $corner causes_seconds] + [dict get $corner tech_seconds] \
            + [dict get $corner ladder_seconds] + [dict get $corner wirefit_seconds]}]
        if {[dict exists $corner trunks]} {
            set trunk_seconds 0.0
            foreach trunk [dict get $corner trunks] {
                set trunk_seconds [expr {$trunk_seconds + [dict get $trunk seconds_total]}]
            }
            lappend lines [format "| %s | trunks, %d of a driver on a wire | %.1f |" $name [llength [dict get $corner trunks]] $trunk_seconds]
            lappend lines [format "| %s | receivers and the speed benchmark | %.1f |" $name [dict get $corner trunk_corner seconds]]
            set total [expr {$total + $trunk_seconds + [dict get $corner trunk_corner seconds]}]
        }
        if {[dict exists $corner paths]} {
            set path_seconds 0.0
            foreach task [dict get $corner paths] {
                set path_seconds [expr {$path_seconds + [dict get $task seconds_total]}]
            }
            lappend lines [format "| %s | paths, %d tasks of a driver on a wire | %.1f |" $name [llength [dict get $corner paths]] $path_seconds]
            set total [expr {$total + $path_seconds}]
        }
        if {[dict exists $corner derate]} {
            foreach derate [dict get $corner derate] {
                lappend lines [format "| %s | late derate of %s, %d paths timed again | %.1f |" $name [dict get $derate library] \
                    [dict get $derate paths] [dict get $derate seconds_total]]
                set total [expr {$total + [dict get $derate seconds_total]}]
            }
        }
        foreach bus [corner_buses $corner] {
            lappend lines [format "| %s | bus %s | %.1f |" $name [dict get $bus name] [dict get $bus seconds]]
            set total [expr {$total + [dict get $bus seconds]}]
        }
    }
    lappend lines [format "| all | benches, total | %.1f |" $total]
    lappend lines [format "| all | run, wall time | %.1f |" $wall]
    return $lines
}

# table of a user's wire
proc ::busladder::report::user_lines {request rows} {
    set lines [list [format "%s, %g um wide and %g mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5." \
        [dict get $request metal] [expr {[dict get $request width] * 1e6}] [expr {[dict get $request length] * 1e3}]] "" \
        "| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set cells [list [dict get $row corner] [format %.2f [expr {[dict get $row f_top] / 1e9}]] [dict get $row band_driver] \
            [dict get $row reference_branches] [format %.3f [dict get $row mesh_change]] \
            [dict get $row m] [dict get $row n] [dict get $row branches] \
            [expr {[dict get $row sections] eq "" ? "-" : [dict get $row sections]}] \
            [format %+.2f [dict get $row r_err]] [format %+.2f [dict get $row l_err]]]
        if {[dict exists $row loops_r_err]} {
            lappend cells [dict get $row loops] [format %+.2f [dict get $row loops_r_err]] [format %+.2f [dict get $row loops_l_err]]
        } else {
            lappend cells - - -
        }
        lappend cells [expr {[llength [dict get $row files]] ? [join [dict get $row files] ", "] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# trunks

# length in mm as words
proc ::busladder::report::millimetres {length} {
    return [format %g [expr {$length * 1e3}]]
}

proc ::busladder::report::picoseconds {value} {
    return [format %.1f [expr {$value * 1e12}]]
}

proc ::busladder::report::trunk_header {} {
    return [list "| wire | length (mm) | edge | sections | ladder delay | ladder slew | filament delay | filament slew | RC delay | RC slew | delay ratio | slew ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
}

proc ::busladder::report::trunk_rows {results} {
    set rows {}
    foreach result $results {
        foreach row [dict get $result rows] {
            set cells [list [dict get $result wire] [millimetres [dict get $row length]] [dict get $row edge] [dict get $row sections]]
            foreach variant $::busladder::trunk::variants {
                foreach quantity {delay slew} {
                    lappend cells [picoseconds [dict get $row ${variant}_$quantity]]
                }
            }
            lappend cells [format %.4f [dict get $row delay_ratio]] [format %.4f [dict get $row slew_ratio]]
            lappend rows "| [join $cells { | }] |"
        }
    }
    return $rows
}

# capacitance of a receiver's input by charge over swing, beside its Liberty's
proc ::busladder::report::receiver_text {charge} {
    return [format "%.2f fF on the rise and %.2f fF on the fall by charge over swing, %.2f fF in its Liberty" \
        [expr {[dict get $charge rise] * 1e15}] [expr {[dict get $charge fall] * 1e15}] [expr {[dict get $charge liberty] * 1e15}]]
}

# transient meshes of a driver's trunks
proc ::busladder::report::mesh_lines {results} {
    set lines [list "| wire | f_top (GHz) | reference branches | transient branches | transient error (%) | filament trunk seconds |" "|---|---|---|---|---|---|"]
    foreach result $results {
        if {![dict exists $result mesh]} continue
        lappend lines [format "| %s | %.2f | %d | %d | %.3f | %s |" [dict get $result wire] [expr {[dict get $result top] / 1e9}] \
            [dict get $result mesh reference_branches] [dict get $result mesh branches] [dict get $result mesh error] \
            [figure [dict get $result seconds] %.1f]]
    }
    return $lines
}

proc ::busladder::report::trunk_log {outcome path} {
    set driver [dict get $outcome driver]
    set lines [list "Trunks of $driver at [dict get $outcome corner]." ""]
    if {[dict get $outcome listed]} {
        lappend lines "$driver has a miss row at this corner in the pending list and was not run."
    } else {
        lappend lines [format "The band of the sample ends at %.2f GHz and the driver's own f_top is %.2f GHz. The receiver is %s, whose input takes %s." \
            [expr {[dict get $outcome band] / 1e9}] [expr {[dict get $outcome top] / 1e9}] [dict get $outcome receiver] \
            [receiver_text [dict get $outcome receiver_capacitance]]] "" \
            "The input is the physical ramp of [picoseconds [dict get [lindex [dict get $outcome results] 0] ramp]] ps. Delays in ps run from the driver's input at 50 percent to the receiver's input at 50 percent, and slews in ps are the receiver input's 20 to 80 percent time without derate. The edge is that of the receiver's input. Each ratio is |ladder - filament| / max(5 % of filament, 2 ps)." "" \
            {*}[trunk_header] {*}[trunk_rows [dict get $outcome results]] "" {*}[mesh_lines [dict get $outcome results]]
    }
    save $path $lines
}

# trunks of the main job

# the ladder's worse ratio of a row
proc ::busladder::report::row_ratio {row} {
    return [expr {max([dict get $row delay_ratio], [dict get $row slew_ratio])}]
}

# the RC wire's worse ratio of a row, held to the filament wire as the ladder is
proc ::busladder::report::rc_ratio {row} {
    return [expr {max([::busladder::trunk::ratio [dict get $row rc_delay] [dict get $row filament_delay]], \
        [::busladder::trunk::ratio [dict get $row rc_slew] [dict get $row filament_slew]])}]
}

# rows of a corner's trunks by driver, wire and length
proc ::busladder::report::trunk_index {trunks} {
    set index {}
    foreach trunk $trunks {
        foreach row [dict get $trunk rows] {
            dict set index [dict get $trunk driver] [dict get $trunk wire] [dict get $row length] [dict get $row edge] $row
        }
    }
    return $index
}

# a quantity of both far-end edges, rise then fall
proc ::busladder::report::edge_pair {rows key {scale 1.0}} {
    set values {}
    foreach edge {rise fall} {
        if {![dict exists $rows $edge]} {
            return -
        }
        lappend values [format %.1f [expr {[dict get $rows $edge $key] * 1e12 * $scale}]]
    }
    return [join $values " / "]
}

proc ::busladder::report::trunk_pair_header {} {
    return [list "| driver | wire | length (mm) | hd receiver | hd sections | hd delay | hd slew | hd RC delay | hd ratio | hdll receiver | hdll sections | hdll delay | hdll slew | hdll table slew | hdll RC delay | hdll ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
}

# hd against hdll on the ladder, one row for each base cell, wire and length
proc ::busladder::report::trunk_pair_rows {trunks} {
    set index [trunk_index $trunks]
    set facts {}
    set order {}
    foreach trunk $trunks {
        set driver [dict get $trunk driver]
        dict set facts $driver receiver [regsub {^sky130_fd_sc_\w+?__} [dict get $trunk receiver] ""]
        if {[dict exists $trunk derate]} {
            dict set facts $driver derate [dict get $trunk derate]
        }
        set key [list [regsub {^sky130_fd_sc_\w+?__} $driver ""] [dict get $trunk wire]]
        if {$key ni $order} {
            lappend order $key
        }
    }
    set rows {}
    foreach key $order {
        lassign $key base wire
        set lengths {}
        foreach library $::busladder::drivers::libraries {
            set cell [::busladder::drivers::name $library $base]
            if {[dict exists $index $cell $wire]} {
                lappend lengths {*}[dict keys [dict get $index $cell $wire]]
            }
        }
        foreach length [lsort -real -unique $lengths] {
            set cells [list $base $wire [millimetres $length]]
            foreach library $::busladder::drivers::libraries {
                set cell [::busladder::drivers::name $library $base]
                if {![dict exists $index $cell $wire $length]} {
                    lappend cells {*}[lrepeat [expr {$library eq "hdll" ? 7 : 6}] -]
                    continue
                }
                set edges [dict get $index $cell $wire $length]
                lappend cells [dict get $facts $cell receiver] [dict get [lindex [dict values $edges] 0] sections] \
                    [edge_pair $edges ladder_delay] [edge_pair $edges ladder_slew]
                if {$library eq "hdll"} {
                    lappend cells [edge_pair $edges ladder_slew [expr {1.0 / [dict get $facts $cell derate]}]]
                }
                lappend cells [edge_pair $edges rc_delay] \
                    [format %.4f [::tcl::mathfunc::max {*}[lmap row [dict values $edges] {row_ratio $row}]]]
            }
            lappend rows "| [join $cells { | }] |"
        }
    }
    return $rows
}

# worst ratios of each driver at a corner, and the trunks that did not run
proc ::busladder::report::trunk_worst_lines {corner trunks left} {
    set lines {}
    set drivers [lsort -unique [lmap trunk $trunks {dict get $trunk driver}]]
    foreach driver $drivers {
        set rows {}
        set failed {}
        set over {}
        foreach trunk $trunks {
            if {[dict get $trunk driver] ne $driver} continue
            if {[dict get $trunk failure] ne ""} {
                lappend failed "[dict get $trunk wire]: [dict get $trunk failure]"
                continue
            }
            foreach row [dict get $trunk rows] {
                lappend rows [dict merge $row [dict create wire [dict get $trunk wire] rc_ratio [rc_ratio $row]]]
            }
            foreach entry [dict get $trunk over] {
                lappend over "[dict get $trunk wire] [millimetres [dict get $entry length]] mm"
            }
        }
        set cells [list $corner $driver [llength $rows]]
        foreach key {delay_ratio slew_ratio rc_ratio} {
            if {[llength $rows]} {
                set worst [::busladder::trunk::worst $rows $key]
                lappend cells [format "%.4f (%s, %s mm, %s)" [dict get $worst $key] [dict get $worst wire] \
                    [millimetres [dict get $worst length]] [dict get $worst edge]]
            } else {
                lappend cells -
            }
        }
        lappend cells [expr {[llength $over] ? [join $over ", "] : "none"}] [expr {[llength $failed] ? [join $failed "; "] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    foreach driver $left {
        lappend lines "| $corner | $driver | 0 | not run, listed or missed at this corner | - | - | - | - |"
    }
    return $lines
}

proc ::busladder::report::receiver_lines {corner trunk_corner} {
    set lines {}
    dict for {library entry} [dict get $trunk_corner receivers] {
        lappend lines [format "| %s | %s | %.3f | %.3f | %.3f |" $corner [dict get $entry cell] \
            [expr {[dict get $entry rise] * 1e15}] [expr {[dict get $entry fall] * 1e15}] [expr {[dict get $entry liberty] * 1e15}]]
    }
    return $lines
}

proc ::busladder::report::speed_line {corner trunk_corner} {
    set speed [dict get $trunk_corner speed]
    return [format "| %s | %s | %s | %s | %d | %d | %d | %.1f | %.1f | %.1f |" $corner [dict get $speed driver] [dict get $speed wire] \
        [millimetres [dict get $speed length]] [dict get $speed sections] [dict get $speed ladder_branches] \
        [dict get $speed reference_branches] [dict get $speed ladder_seconds] [dict get $speed reference_seconds] \
        [expr {[dict get $speed reference_seconds] / [dict get $speed ladder_seconds]}]]
}

# transient meshes of a corner, the range of branches over the drivers of each wire
proc ::busladder::report::mesh_summary {corner trunks} {
    set found {}
    foreach trunk $trunks {
        if {![dict exists $trunk mesh]} continue
        dict lappend found [dict get $trunk wire] [list [dict get $trunk mesh branches] [dict get $trunk mesh error] \
            [dict get $trunk mesh reference_branches] [dict get $trunk top]]
    }
    set lines {}
    foreach wire [lsort [dict keys $found]] {
        set entries [dict get $found $wire]
        set branches [lmap entry $entries {lindex $entry 0}]
        set tops [lmap entry $entries {lindex $entry 3}]
        lappend lines [format "| %s | %s | %d | %.2f to %.2f | %d to %d | %.3f |" $corner $wire [lindex $entries 0 2] \
            [expr {[::tcl::mathfunc::min {*}$tops] / 1e9}] [expr {[::tcl::mathfunc::max {*}$tops] / 1e9}] \
            [::tcl::mathfunc::min {*}$branches] [::tcl::mathfunc::max {*}$branches] \
            [::tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 1}]]]
    }
    return $lines
}

proc ::busladder::report::trunk_section {corners} {
    set lines [list "## Trunks" "" "Each trunk is driven at its near end by a driver that passed the kit comparison at the corner and has no miss row, and it ends at the input of a receiver, both extracted with R and C and on the kit's models as in the drivers bench. Both libraries take one physical input ramp of [format %.1f [expr {[lindex $::busladder::drivers::physical 0] / 0.6 * 1e12}]] ps, [format %g [expr {[lindex $::busladder::drivers::physical 0] * 1e12}]] ps from 20 to 80 percent. The wire is cut into sections by the β rule at the driver's own f_top, and the ladder as written in `models/<corner>/`, the transient filament mesh and the RC wire of DC resistance alone run in one deck, every length in one ngspice session. Delays run from the driver's input at 50 percent to the receiver's input at 50 percent, and slews are the receiver input's 20 to 80 percent time without derate, in ps. Each cell gives the rise and then the fall of the receiver's input. hdll's table slew is its slew divided by its derate. The ratio is the larger of the delay and slew ratios, |ladder - filament| / max(5 % of filament, 2 ps), over both edges." ""]
    lappend lines "### Receivers" "" "The receiver is the clkbuf_4 of the driver's library where that cell has no miss row at the corner, and the inv_6 of the library elsewhere. Its input capacitance is taken by charge over swing, a [format %g [expr {$::busladder::cells::charge_ramp * 1e12}]] ps ramp held [format %g [expr {$::busladder::cells::charge_hold * 1e9}]] ns, beside its Liberty's pin capacitance." "" \
        "| corner | receiver | rise (fF) | fall (fF) | Liberty (fF) |" "|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines {*}[receiver_lines [dict get $corner corner] [dict get $corner trunk_corner]]
    }
    lappend lines "" "### Worst ratios" "" "The last ratio column holds the RC wire to the filament wire by the same bound, the larger of its delay and slew ratios. It shows how much of the trunks' agreement the wire's inductance decides." "" \
        "| corner | driver | rows | worst delay ratio | worst slew ratio | RC wire, worst ratio | over 40 sections, not run | failed |" "|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines {*}[trunk_worst_lines [dict get $corner corner] [dict get $corner trunks] [dict get $corner trunks_left]]
    }
    lappend lines "" "### Transient meshes" "" "The transient mesh of each trunk is the coarsest folded mesh whose R and L lie within 1 percent of the accepted reference mesh up to its driver's f_top. Each row gives the range over the drivers of a wire." "" \
        "| corner | wire | reference branches | f_top (GHz) | transient branches | worst mesh error (%) |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines {*}[mesh_summary [dict get $corner corner] [dict get $corner trunks]]
    }
    lappend lines "" "### Speed" "" "Wall time of the ladder trunk against the trunk of the reference mesh itself, each alone in an ngspice session with both edges, driven by the fastest driver of the corner. This is a benchmark of one run, not a timed test." "" \
        "| corner | driver | wire | length (mm) | sections | ladder branches | reference branches | ladder (s) | reference (s) | reference over ladder |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines [speed_line [dict get $corner corner] [dict get $corner trunk_corner]]
    }
    foreach corner $corners {
        lappend lines "" "### hd against hdll at [dict get $corner corner]" "" {*}[trunk_pair_header] {*}[trunk_pair_rows [dict get $corner trunks]]
    }
    lappend lines ""
    return $lines
}

# paths

proc ::busladder::report::path_header {} {
    return [list "| output | edge | OpenSTA | ngspice RC | error (%) | ngspice ladder | inductance cost (%) |" \
        "|---|---|---|---|---|---|---|"]
}

proc ::busladder::report::path_rows {result} {
    return [lmap row [dict get $result rows] {
        format "| %s | %s | %s | %s | %+.2f | %s | %+.3f |" [dict get $row tap] [dict get $row edge] \
            [picoseconds [dict get $row sta]] [picoseconds [dict get $row rc]] [dict get $row arrival_error] \
            [picoseconds [dict get $row ladder]] [dict get $row cost]
    }]
}

proc ::busladder::report::tap_lines {result} {
    set lines [list "| tap | written (ohm) | wire model (ohm) | error (%) |" "|---|---|---|---|"]
    foreach row [dict get $result taps] {
        lappend lines [format "| %s | %.6g | %.6g | %.2g |" [dict get $row tap] [dict get $row written] \
            [dict get $row model] [dict get $row error]]
    }
    return $lines
}

# the load and transitions of a path against its limits
proc ::busladder::report::limit_text {limits} {
    return [format "The load on the driver is %.1f fF against a max_capacitance of %.1f fF, and the receivers' input transition from the driver's tables is %.3f ns rising and %.3f ns falling against a max_transition of %.3f ns." \
        [expr {[dict get $limits load] * 1e15}] [expr {[dict get $limits max_capacitance] * 1e15}] \
        [expr {[dict get $limits transitions rise] * 1e9}] [expr {[dict get $limits transitions fall] * 1e9}] \
        [expr {[dict get $limits max_transition] * 1e9}]]
}

proc ::busladder::report::path_log {outcome path} {
    set driver [dict get $outcome driver]
    set lines [list "Path of $driver at [dict get $outcome corner]." ""]
    if {[dict get $outcome listed]} {
        lappend lines "$driver has a miss row at this corner in the pending list and was not run."
    } else {
        set result [dict get $outcome result]
        lappend lines [format "%s drives %s mm of %s in %d sections into %s at a quarter of the length and at the far end, with %g fF on each output. The band of the sample ends at %.2f GHz, and the driver's own f_top is %.2f GHz." \
            $driver [millimetres [dict get $result length]] [dict get $result wire] [dict get $result sections] \
            [dict get $result receiver] [expr {$::busladder::path::output_load * 1e15}] \
            [expr {[dict get $outcome band] / 1e9}] [expr {[dict get $result top] / 1e9}]] "" \
            [limit_text [dict get $result limits]] "" \
            "Arrivals in ps run from the input at 50 percent to each receiver's output at 50 percent, on the physical ramp. The edge is that of the output. The error is that of OpenSTA on the SPEF against ngspice with the RC wire, and the inductance cost is the change from the RC wire to the ladder wire." "" \
            {*}[path_header] {*}[path_rows $result] "" \
            "The resistance from the driver pin to each tap, as the SPEF was written and read back, against the wire model:" "" \
            {*}[tap_lines $result] "" \
            "Each output split at the driver's output pin and the receiver's input pin, OpenSTA against ngspice with the RC wire, in ps, and each receiver stage's parts from the receiver run alone. Slews are 20 to 80 percent times without derate." "" \
            {*}[stage_rows_lines [dict get $result rows]] "" \
            [format "The late cell-delay derate of this path is %s, set by the %s output's %s at a ratio of %.4f, and OpenSTA timed again with it leaves %d outputs short." \
                [dict get $result derate factor] [dict get $result derate row tap] [dict get $result derate row edge] \
                [dict get $result derate row needed_derate] [llength [dict get $result derate short]]] "" \
            [calculator_text [dict get $result calculators]] "" \
            [format "OpenSTA took %.1f s, the ngspice session of both wires %.1f s and the receiver's split %.1f s." [dict get $result sta_seconds] \
                [dict get $result spice_seconds] [dict get $result split_seconds]]
    }
    save $path $lines
}

# each output's stages, slews and receiver parts
proc ::busladder::report::stage_rows_lines {rows} {
    set lines [list "| output | edge | driver OpenSTA | driver ngspice | wire OpenSTA | wire ngspice | receiver OpenSTA | receiver ngspice | tap slew OpenSTA | tap slew ngspice | slew part | cell part | waveform part | parts less stage error |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set cells [list [dict get $row tap] [dict get $row edge]]
        foreach key {driver_sta driver_spice wire_sta wire_spice receiver_sta receiver_spice tap_slew_sta tap_slew_spice} {
            lappend cells [format %.2f [expr {[dict get $row $key] * 1e12}]]
        }
        if {[dict exists $row split]} {
            set split [dict get $row split]
            foreach key {slew cell waveform} {
                lappend cells [format %+.2f [expr {[dict get $split $key] * 1e12}]]
            }
            lappend cells [format %+.3f [expr {([dict get $split sum] - [dict get $split error]) * 1e12}]]
        } else {
            lappend cells - - - -
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# the arrival error of a path under each delay calculator, in a sentence
proc ::busladder::report::calculator_text {calculators} {
    set words {}
    dict for {name entry} $calculators {
        if {[dict exists $entry warning]} {
            lappend words "$name warned ([dict get $entry warning])"
        } else {
            lappend words [format "%s %+.2f percent" $name [dict get $entry arrival_error]]
        }
    }
    if {![llength $words]} {
        return "No other delay calculator was run."
    }
    return "Under each delay calculator the arrival error reads [join $words {, }]."
}

# paths of the main job

# every path of a corner's tasks, each with its task's driver and wire
proc ::busladder::report::path_entries {tasks} {
    set entries {}
    foreach task $tasks {
        if {[dict get $task failure] ne ""} {
            lappend entries [dict create driver [dict get $task driver] wire [dict get $task wire] length "" \
                state failed failure [dict get $task failure]]
            continue
        }
        foreach path [dict get $task paths] {
            set entry [dict merge $path [dict create driver [dict get $task driver] wire [dict get $task wire]]]

            # a timed path is judged again here, since a run may have kept it before paths were judged
            if {[dict get $entry state] eq "timed"} {
                dict set entry state [::busladder::path::verdict $entry]
            }
            lappend entries $entry
        }
    }
    return $entries
}

# worst figures of each driver at a corner
proc ::busladder::report::path_worst_lines {corner entries} {
    set lines {}
    foreach driver [lsort -unique [lmap entry $entries {dict get $entry driver}]] {
        set timed {}
        set counts {timed 0 missed 0 outside 0 over 0 failed 0}
        set failed {}
        foreach entry $entries {
            if {[dict get $entry driver] ne $driver} continue
            dict incr counts [dict get $entry state]
            switch -- [dict get $entry state] {
                timed - missed {
                    lappend timed $entry
                }
                failed - over {
                    set length [expr {[dict get $entry length] eq "" ? "" : " [millimetres [dict get $entry length]] mm"}]
                    lappend failed "[dict get $entry wire]$length: [dict get $entry failure]"
                }
            }
        }
        set cells [list $corner $driver [expr {[dict get $counts timed] + [dict get $counts missed]}] [dict get $counts missed] \
            [dict get $counts outside]]
        foreach {key format} {arrival_error %.2f tap_error %.1e cost_size %.3f} {
            if {[llength $timed]} {
                set worst [::busladder::trunk::worst $timed $key]
                lappend cells [format "$format (%s, %s mm)" [dict get $worst $key] [dict get $worst wire] \
                    [millimetres [dict get $worst length]]]
            } else {
                lappend cells -
            }
        }
        lappend cells [expr {[llength $failed] ? [join $failed "; "] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc ::busladder::report::missed_lines {corner entries} {
    set lines {}
    foreach entry $entries {
        if {[dict get $entry state] ne "missed"} continue
        set worst [::busladder::trunk::worst [dict get $entry rows] arrival_size]
        lappend lines [format "| %s | %s | %s | %s | %s %s | %s | %s | %+.2f | %s |" $corner [dict get $entry driver] [dict get $entry wire] \
            [millimetres [dict get $entry length]] [dict get $worst tap] [dict get $worst edge] [picoseconds [dict get $worst sta]] \
            [picoseconds [dict get $worst rc]] [dict get $worst arrival_error] [carried $worst]]
    }
    return $lines
}

# rows of one kind over every corner's paths under their header, or a sentence where there are none
proc ::busladder::report::path_table {corners kind header empty} {
    set rows {}
    foreach corner $corners {
        lappend rows {*}[${kind}_lines [dict get $corner corner] [path_entries [dict get $corner paths]]]
    }
    if {![llength $rows]} {
        return [list $empty]
    }
    return [concat $header $rows]
}

proc ::busladder::report::outside_lines {corner entries} {
    set lines {}
    foreach entry $entries {
        if {[dict get $entry state] ne "outside"} continue
        lappend lines [format "| %s | %s | %s | %s | %.1f | %s |" $corner [dict get $entry driver] [dict get $entry wire] \
            [millimetres [dict get $entry length]] [expr {[dict get $entry limits load] * 1e15}] \
            [join [dict get $entry limits breaches] ", "]]
    }
    return $lines
}

# rows of the inductance cost map, and the largest cost of all
proc ::busladder::report::cost_map {corners} {
    set rows {}
    set largest ""
    foreach corner $corners {
        foreach entry [path_entries [dict get $corner paths]] {
            if {[dict get $entry state] ni {timed missed}} continue
            foreach row [dict get $entry rows] {
                set found [dict merge $row [dict create corner [dict get $corner corner] driver [dict get $entry driver] \
                    wire [dict get $entry wire] length [dict get $entry length]]]
                if {$largest eq "" || [dict get $row cost_size] > [dict get $largest cost_size]} {
                    set largest $found
                }
                if {[dict get $row cost_size] > $::busladder::path::cost_pct} {
                    lappend rows $found
                }
            }
        }
    }
    return [list $rows $largest]
}

proc ::busladder::report::cost_text {row} {
    return [format "%+.3f percent (%s, %s, %s mm, %s output, %s edge, at %s)" [dict get $row cost] [dict get $row driver] \
        [dict get $row wire] [millimetres [dict get $row length]] [dict get $row tap] [dict get $row edge] [dict get $row corner]]
}

# the inductance cost map's sentence and rows
proc ::busladder::report::cost_lines {corners} {
    lassign [cost_map $corners] rows largest
    if {$largest eq ""} {
        return [list "No path was timed, so no inductance cost was found."]
    }
    if {![llength $rows]} {
        return [list [format "The inductance cost exceeds %g percent on no timed path of any driver, metal, length or corner. The largest is %s." \
            $::busladder::path::cost_pct [cost_text $largest]]]
    }
    set lines [list [format "The inductance cost exceeds %g percent on these outputs. The largest is %s." \
        $::busladder::path::cost_pct [cost_text $largest]] "" \
        "| corner | driver | wire | length (mm) | output | edge | RC arrival (ps) | ladder arrival (ps) | cost (%) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %+.2f |" [dict get $row corner] [dict get $row driver] \
            [dict get $row wire] [millimetres [dict get $row length]] [dict get $row tap] [dict get $row edge] \
            [picoseconds [dict get $row rc]] [picoseconds [dict get $row ladder]] [dict get $row cost]]
    }
    return $lines
}

# stages, late derate and delay calculators of the timed paths, as the summary and the work folder both give them
proc ::busladder::report::stage_section {corners} {
    set lines [list "### Stages" "" [format "Each output of a timed path is split at the driver's output pin and at its receiver's input pin, where OpenSTA reports its arrival and slew per pin to six digits and ngspice measures the RC wire's nodes. The driver stage runs from the input to the driver's output, the wire stage on to the tap, and the receiver stage on to the output. Each column gives the error of OpenSTA against ngspice largest in magnitude over the driver's timed outputs, signed, negative where OpenSTA is early. Slews are 20 to 80 percent times without derate. On a path past the arrival bound the receiver stage is split once more with the receiver alone, on a linear ramp of ngspice's tap slew and on a copy of the tap's own waveform: the slew part is the receiver's table at OpenSTA's tap slew less the table at ngspice's, the cell part the table less the linear-ramp run, and the waveform part the linear-ramp run less the tap-waveform run. The parts must add up to the stage error within %g ps." \
        [expr {$::busladder::path::split_bound * 1e12}]] "" {*}[stage_header]]
    foreach corner $corners {
        lappend lines {*}[stage_lines [dict get $corner corner] [path_entries [dict get $corner paths]]]
    }
    lappend lines "" "### Late derate" "" [format "The smallest late cell-delay derate, in steps of %g, with which OpenSTA's arrival is at least ngspice's on every timed output and edge of the library's drivers at the corner. It is the margin that a user of the kit's Liberty needs on such trunks. The ratio of an output is ngspice's arrival less OpenSTA's wire delay over OpenSTA's cell delays, since the derate scales the delays of both cells and leaves the wire's. OpenSTA timed every path again with the factor, and the last column gives the outputs that it covered." \
        $::busladder::path::derate_step] "" \
        "| corner | library | factor | set by | paths | outputs | covered |" "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        if {[dict exists $corner derate]} {
            lappend lines {*}[derate_lines [dict get $corner corner] [dict get $corner derate]]
        }
    }
    set names [calculator_names $corners]
    lappend lines "" "### Delay calculators" "" [format "The paths of the sign-off sample timed under every delay calculator that OpenSTA lists, each the worst arrival error in percent over both outputs and edges. %s is OpenSTA's default and busladder's. A calculator whose run warned is marked so and not compared." \
        $::busladder::path::default_calculator] "" \
        "| corner | driver | path | [join $names { | }] |" "|[string repeat ---| [expr {3 + [llength $names]}]]"
    foreach corner $corners {
        lappend lines {*}[calculator_lines [dict get $corner corner] [path_entries [dict get $corner paths]] $names]
    }
    return $lines
}

proc ::busladder::report::path_section {corners} {
    set lines [list "## Timed paths" "" [format "A path runs from an input port through a driver that passed the kit comparison at the corner, along the trunk to two receivers tapped at a quarter of the length and at the far end, and on to output ports loaded with %g fF. The receivers follow the trunks' rule. The RC part of the wire is written as SPEF with the trunks' sections, rounded up to a multiple of four so that the quarter tap falls on a section boundary, and OpenSTA times the path from the kit's Liberty of the corner with the physical ramp as its input transition. ngspice runs the same path with the extracted cells, once with the RC wire netlisted from the wire model and once with the ladder wire as written, in one session. The arrival error is OpenSTA's against ngspice's with the RC wire, the SPEF tap error is the resistance from the driver pin to each tap as written and read back against the wire model, and the inductance cost is the change in arrival from the RC wire to the ladder wire, each the worst over both outputs and both edges." \
        [expr {$::busladder::path::output_load * 1e15}]] ""]
    lappend lines "| corner | driver | timed | past the arrival bound | outside the limits | worst arrival error (%) | worst SPEF tap error (%) | largest inductance cost (%) | not run or failed |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines {*}[path_worst_lines [dict get $corner corner] [path_entries [dict get $corner paths]]]
    }
    lappend lines "" {*}[stage_section $corners]
    lappend lines "" "### Inductance cost map" "" {*}[cost_lines $corners]

    lappend lines "" "### Paths past the arrival bound" "" [format "A timed path whose arrival error exceeds %g percent on any output or edge misses, and its SPEF stays in the work folder. Each row gives the output and edge of its worst error, the stage whose error is largest and the parts of its receiver stage." $::busladder::path::arrival_pct] ""
    lappend lines {*}[path_table $corners missed \
        {"| corner | driver | wire | length (mm) | worst output | OpenSTA (ps) | ngspice RC (ps) | error (%) | stage and parts |" "|---|---|---|---|---|---|---|---|---|"} \
        "Every timed path lies within the bound."]

    lappend lines "" "### Paths outside the limits" "" "A path whose driver's load exceeds its output pin's max_capacitance, or whose receivers' input transition from the driver's tables exceeds their input pin's max_transition, is not timed, since OpenSTA would extrapolate the kit's tables at a point that no bench compared." ""
    lappend lines {*}[path_table $corners outside \
        {"| corner | driver | wire | length (mm) | load (fF) | past the limits |" "|---|---|---|---|---|---|"} \
        "Every path lies within its limits."]
    lappend lines ""
    return $lines
}

# stages of the timed paths

# worst error of each stage of a driver's timed paths at a corner, signed, in ps
proc ::busladder::report::stage_lines {corner entries} {
    set lines {}
    foreach driver [lsort -unique [lmap entry $entries {dict get $entry driver}]] {
        set rows {}
        set worst ""
        foreach entry $entries {
            if {[dict get $entry driver] ne $driver || ![dict exists $entry needed_derate]} continue
            lappend rows {*}[dict get $entry rows]
            if {$worst eq "" || [dict get $entry arrival_error] > [dict get $worst arrival_error]} {
                set worst $entry
            }
        }
        if {![llength $rows]} continue
        set cells [list $corner $driver [llength $rows] [format %.2f [dict get $worst arrival_error]]]
        foreach key {driver_error wire_error receiver_error driver_slew_error tap_slew_error} {
            lappend cells [format %+.1f [expr {[dict get [::busladder::path::largest $rows $key] $key] * 1e12}]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc ::busladder::report::stage_header {} {
    return [list "| corner | driver | outputs | worst arrival error (%) | driver stage (ps) | wire stage (ps) | receiver stage (ps) | driver slew (ps) | tap slew (ps) |" \
        "|---|---|---|---|---|---|---|---|---|"]
}

# the stage and parts of a missed path's worst output
# the stage is the one whose error is largest, and the parts split the receiver stage where the path has them.
proc ::busladder::report::carried {row} {
    set stage [lindex [lsort -real -decreasing -stride 2 -index 1 [concat {*}[lmap part {driver wire receiver} {
        list $part [expr {abs([dict get $row ${part}_error])}]
    }]]] 0]
    set text [format "%s stage %+.1f ps of %+.1f ps" $stage [expr {[dict get $row ${stage}_error] * 1e12}] \
        [expr {([dict get $row sta] - [dict get $row rc]) * 1e12}]]
    if {[dict exists $row split]} {
        append text [format ", receiver parts slew %+.1f, cell %+.1f and waveform %+.1f ps" \
            {*}[lmap part {slew cell waveform} {expr {[dict get $row split $part] * 1e12}}]]
    }
    return $text
}

# missed paths of each driver at a corner, their count and the worst with its stage and parts
proc ::busladder::report::missed_summary_lines {corner entries} {
    set lines {}
    foreach driver [lsort -unique [lmap entry $entries {dict get $entry driver}]] {
        set missed [lmap entry $entries {
            expr {[dict get $entry driver] eq $driver && [dict get $entry state] eq "missed" ? $entry : [continue]}
        }]
        if {![llength $missed]} continue
        set entry [::busladder::trunk::worst $missed arrival_error]
        set row [::busladder::trunk::worst [dict get $entry rows] arrival_size]
        lappend lines [format "| %s | %s | %d | %s %s mm, %s %s | %+.2f | %s |" $corner $driver [llength $missed] \
            [dict get $entry wire] [millimetres [dict get $entry length]] [dict get $row tap] [dict get $row edge] \
            [dict get $row arrival_error] [carried $row]]
    }
    return $lines
}

# late derate

proc ::busladder::report::derate_lines {corner derates} {
    set lines {}
    foreach derate $derates {
        if {![dict get $derate paths]} {
            lappend lines "| $corner | [dict get $derate library] | - | no timed path | 0 | 0 | - |"
            continue
        }
        set row [dict get $derate row]
        set short [dict get $derate short]
        lappend lines [format "| %s | %s | %s | %s, %s, %s mm, %s %s, ratio %.4f | %d | %d | %s |" $corner [dict get $derate library] \
            [dict get $derate factor] [dict get $row driver] [dict get $row wire] [millimetres [dict get $row length]] \
            [dict get $row tap] [dict get $row edge] [dict get $row needed_derate] [dict get $derate paths] \
            [dict get $derate outputs] [expr {[llength $short] ? "[llength $short] short" : "every one"}]]
    }
    return $lines
}

# delay calculators

# worst arrival error of a sign-off path under each calculator, the default first
proc ::busladder::report::calculator_lines {corner entries names} {
    set lines {}
    foreach entry $entries {
        if {![dict exists $entry calculators] || ![dict size [dict get $entry calculators]]} continue
        set cells [list $corner [dict get $entry driver] "[dict get $entry wire], [millimetres [dict get $entry length]] mm"]
        foreach name $names {
            if {![dict exists $entry calculators $name]} {
                lappend cells "not run"
            } elseif {[dict exists $entry calculators $name warning]} {
                lappend cells "warned"
            } else {
                lappend cells [format %+.2f [dict get $entry calculators $name arrival_error]]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# calculator names of a run's sign-off paths, the default first
proc ::busladder::report::calculator_names {corners} {
    set names {}
    foreach corner $corners {
        foreach entry [path_entries [dict get $corner paths]] {
            if {[dict exists $entry calculators]} {
                lappend names {*}[dict keys [dict get $entry calculators]]
            }
        }
    }
    set names [lsort -unique $names]
    set default $::busladder::path::default_calculator
    return [concat [list $default] [lsearch -all -inline -not -exact $names $default]]
}

# hd against hdll

# the worse edge's far-end delay of a trunk at each length, with its rows by edge
proc ::busladder::report::twin_lengths {index cell wire} {
    set found {}
    if {![dict exists $index $cell $wire]} {
        return $found
    }
    dict for {length edges} [dict get $index $cell $wire] {
        if {[dict size $edges] != 2} continue
        dict set found $length [::tcl::mathfunc::max {*}[lmap row [dict values $edges] {dict get $row ladder_delay}]]
    }
    return $found
}

# one row per driver pair, wire and corner, at the length where the twins' worse delays differ most
# the difference is hdll's worse delay less hd's, over hd's, and the faster twin is named where it is faster
# at every length both ran.
proc ::busladder::report::decision_rows {corner trunks} {
    set index [trunk_index $trunks]
    set receivers {}
    set keys {}
    foreach trunk $trunks {
        dict set receivers [dict get $trunk driver] [regsub {^sky130_fd_sc_\w+?__} [dict get $trunk receiver] ""]
        set key [list [regsub {^sky130_fd_sc_\w+?__} [dict get $trunk driver] ""] [dict get $trunk wire]]
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    set rows {}
    foreach key [lsort $keys] {
        lassign $key base wire
        set hd [::busladder::drivers::name hd $base]
        set hdll [::busladder::drivers::name hdll $base]
        set hd_delays [twin_lengths $index $hd $wire]
        set hdll_delays [twin_lengths $index $hdll $wire]
        set shared {}
        foreach length [dict keys $hd_delays] {
            if {[dict exists $hdll_delays $length]} {
                lappend shared $length
            }
        }
        set receiver [lsort -unique [lmap cell [list $hd $hdll] {expr {[dict exists $receivers $cell] ? [dict get $receivers $cell] : [continue]}}]]
        if {![llength $shared]} {
            set ran [lmap {library delays} [list hd $hd_delays hdll $hdll_delays] {expr {[dict size $delays] ? $library : [continue]}}]
            set text [expr {[llength $ran] == 1 ? "only $ran ran" : "no length that both ran"}]
            lappend rows "| $corner | $base | $wire | [join $receiver { / }] | $text | - | - | - | - | - | - |"
            continue
        }
        set largest ""
        set faster {}
        foreach length [lsort -real $shared] {
            set difference [expr {100.0 * ([dict get $hdll_delays $length] - [dict get $hd_delays $length]) / [dict get $hd_delays $length]}]
            lappend faster [expr {$difference > 0 ? "hd" : "hdll"}]
            if {$largest eq "" || abs($difference) > abs([lindex $largest 1])} {
                set largest [list $length $difference]
            }
        }
        lassign $largest length difference
        set faster [lsort -unique $faster]
        set cells [list $corner $base $wire [join $receiver { / }] [expr {[llength $faster] == 1 ? $faster : "neither at every length"}] \
            [millimetres $length]]
        foreach cell [list $hd $hdll] {
            lappend cells [edge_pair [dict get $index $cell $wire $length] ladder_delay]
        }
        foreach cell [list $hd $hdll] {
            lappend cells [edge_pair [dict get $index $cell $wire $length] ladder_slew]
        }
        lappend cells [format %+.2f $difference]
        lappend rows "| [join $cells { | }] |"
    }
    return $rows
}

proc ::busladder::report::decision_header {} {
    return [list "| corner | driver | wire | receiver | faster | length (mm) | hd delay | hdll delay | hd slew | hdll slew | hdll against hd (%) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
}

# the summary

# drivers left out at a corner, with the figure that missed
proc ::busladder::report::driver_miss_lines {corner results} {
    set lines {}
    foreach result $results {
        if {[dict get $result passed]} continue
        set worst [::busladder::drivers::worst_table $result]
        lappend lines [format "| %s | %s | %s | %s | %s |" $corner [dict get $result cell] [figure [dict get $result median] %.2f] \
            [expr {$worst eq "" ? "-" : $worst}] [join [dict get $result misses] {, }]]
    }
    return $lines
}

# sample wires whose ladder or loop model was not written at a corner
proc ::busladder::report::wire_miss_lines {corner wires fits} {
    set lines {}
    foreach wire $wires {
        if {![dict get $wire accepted]} {
            lappend lines [format "| %s | %s | ladder | R %+.2f, L %+.2f |" $corner [dict get $wire name] [dict get $wire r_err] [dict get $wire l_err]]
        }
    }
    foreach fit $fits {
        if {![dict get $fit accepted]} {
            set figures [expr {[dict exists $fit r_err] ? [format "R %+.2f, L %+.2f" [dict get $fit r_err] [dict get $fit l_err]] : "no passive fit"}]
            lappend lines [format "| %s | %s | loop model | %s |" $corner [dict get $fit name] $figures]
        }
    }
    return $lines
}

# trunks over the section cap or failed, and paths outside their limits or failed, counted by driver
proc ::busladder::report::left_lines {corner trunks entries} {
    set counts {}
    foreach trunk $trunks {
        set driver [dict get $trunk driver]
        if {[dict get $trunk failure] ne ""} {
            lappend counts [list $driver trunk failed]
        }
        foreach entry [dict get $trunk over] {
            lappend counts [list $driver trunk "over 40 sections"]
        }
    }
    foreach entry $entries {
        set what [dict get {timed "" missed "" outside "outside the limits" over "over 40 sections" failed failed} [dict get $entry state]]
        if {$what ne ""} {
            lappend counts [list [dict get $entry driver] path $what]
        }
    }
    set lines {}
    foreach driver [lsort -unique [lmap entry $counts {lindex $entry 0}]] {
        set mine [lmap entry $counts {expr {[lindex $entry 0] eq $driver ? [lrange $entry 1 2] : [continue]}}]
        set words {}
        foreach kind [lsort -unique $mine] {
            lassign $kind noun what
            set count [llength [lsearch -all -exact $mine $kind]]
            lappend words "$count [expr {$count == 1 ? $noun : "${noun}s"}] $what"
        }
        lappend lines "| $corner | $driver | [join $words {, }] |"
    }
    return $lines
}

# a table under its header, or a sentence where it has no rows
proc ::busladder::report::table_or {rows header empty} {
    if {![llength $rows]} {
        return [list $empty]
    }
    return [concat $header $rows]
}

# seconds of each corner's benches and tasks, a row a corner
proc ::busladder::report::time_summary_lines {corners slab loops wall} {
    set lines [list "| corner | tech | ladder | drivers | causes | wirefit | trunks | receivers and speed | paths | derate | buses | all |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set total [expr {[dict get $slab seconds] + [dict get $loops seconds]}]
    foreach corner $corners {
        set cells [list [dict get $corner corner]]
        foreach key {tech_seconds ladder_seconds drivers_seconds causes_seconds wirefit_seconds} {
            lappend cells [dict get $corner $key]
        }
        lappend cells [::tcl::mathop::+ 0.0 {*}[lmap trunk [dict get $corner trunks] {dict get $trunk seconds_total}]] \
            [dict get $corner trunk_corner seconds] \
            [::tcl::mathop::+ 0.0 {*}[lmap task [dict get $corner paths] {dict get $task seconds_total}]] \
            [::tcl::mathop::+ 0.0 {*}[lmap derate [expr {[dict exists $corner derate] ? [dict get $corner derate] : {}}] {dict get $derate seconds_total}]] \
            [expr {[dict exists $corner buses] ? [::tcl::mathop::+ 0.0 {*}[lmap bus [dict get $corner buses] {dict get $bus seconds}]] : "-"}]
        set sum [::tcl::mathop::+ {*}[lmap cell [lrange $cells 1 end] {expr {$cell eq "-" ? [continue] : $cell}}]]
        set total [expr {$total + $sum}]
        lappend lines "| [join [lmap cell [concat $cells [list $sum]] {expr {[string is double -strict $cell] ? [format %.0f $cell] : $cell}}] { | }] |"
    }
    lappend lines "" [format "The slab and loops benches took %.1f s, every bench and task %.0f s single-thread, and the run %.0f s of wall time." \
        [expr {[dict get $slab seconds] + [dict get $loops seconds]}] $total $wall]
    return $lines
}

proc ::busladder::report::summary_lines {corners slab loops run made wall} {
    set ramp [lindex $::busladder::drivers::physical 0]
    set lines [list "# busladder run $run" "" "$made. This summary gives the choice between the twins, what missed, the timed paths' stages and late derate, the inductance cost map, the sample buses and the run times. Every other table, those of each length and of each path among them, is in `work/$run/report/details.md` with every figure in `work/$run/report/figures.csv`, and neither is committed." ""]

    lappend lines "## hd against hdll" "" [format "Each row sets a driver against its twin on one sample wire at one corner, both on the ladder wire as written and driven by one physical ramp of %.1f ps (%g ps from 20 to 80 percent) into the receiver of its own library. The length is the trunk length where the twins' worse far-end delays differ most, and the delays and slews there are the rise and the fall at the receiver's input in ps, 20 to 80 percent without derate. The last column is hdll's worse delay less hd's, over hd's. The faster twin is named where it is faster at every length that both ran." \
        [expr {$ramp / 0.6 * 1e12}] [expr {$ramp * 1e12}]] "" {*}[decision_header]
    foreach corner $corners {
        if {[dict exists $corner trunks]} {
            lappend lines {*}[decision_rows [dict get $corner corner] [dict get $corner trunks]]
        }
    }

    lappend lines "" "## Misses" "" "### Drivers" ""
    set rows {}
    foreach corner $corners {
        lappend rows {*}[driver_miss_lines [dict get $corner corner] [dict get $corner drivers results]]
    }
    lappend lines {*}[table_or $rows {"| corner | cell | median (%) | worst table | missed |" "|---|---|---|---|---|"} \
        "Every driver passed the kit comparison at every corner."] "" "A driver that missed is left out of the band, the trunks and the paths at that corner." ""
    lappend lines "### Wires" ""
    set rows {}
    foreach corner $corners {
        lappend rows {*}[wire_miss_lines [dict get $corner corner] [dict get $corner wires] [dict get $corner loops]]
    }
    lappend lines {*}[table_or $rows {"| corner | wire | model | worst held-out error (%) |" "|---|---|---|---|"} \
        "Every ladder and loop model of the sample was written at every corner."] ""
    if {[dict exists [lindex $corners 0] paths]} {
        lappend lines "### Timed paths past the arrival bound" "" [format "A timed path whose arrival error exceeds %g percent on any output or edge misses, and its SPEF stays in the work folder. Each row gives a driver's count of missed paths and the worst of them, with the stage that carries it and the parts of its receiver stage." \
            $::busladder::path::arrival_pct] ""
        set rows {}
        foreach corner $corners {
            lappend rows {*}[missed_summary_lines [dict get $corner corner] [path_entries [dict get $corner paths]]]
        }
        lappend lines {*}[table_or $rows {"| corner | driver | missed | worst path | error (%) | stage and parts |" "|---|---|---|---|---|---|"} \
            "Every timed path lies within the bound."] ""
        lappend lines "### Trunks and paths not run" "" "A trunk that needs more than 40 sections is not run, and neither is a path outside its limits, where OpenSTA would extrapolate the kit's tables. The work folder lists each with its section count or its load." ""
        set rows {}
        foreach corner $corners {
            lappend rows {*}[left_lines [dict get $corner corner] [dict get $corner trunks] [path_entries [dict get $corner paths]]]
        }
        lappend lines {*}[table_or $rows {"| corner | driver | not run or failed |" "|---|---|---|"} "Every trunk and path was run."] ""
        lappend lines "## Timed paths" "" {*}[stage_section $corners] "" "### Inductance cost map" "" {*}[cost_lines $corners] ""
    }
    lappend lines {*}[bus_summary_lines $corners $run] ""
    lappend lines "## Run times" "" "Seconds of each corner's benches and tasks, single-thread, with every stage and wire in the work folder." "" \
        {*}[time_summary_lines $corners $slab $loops $wall]
    return $lines
}
