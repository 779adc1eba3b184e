package provide busladder::report 0.1
package require busladder::bench

namespace eval ::busladder::report {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# benches of one corner
proc ::busladder::report::corner_study {corner folder sample} {
    variable root
    set start [clock milliseconds]
    set tech [::busladder::bench::tech $corner [file join $folder tech] $sample]
    set tech_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    set outcome [::busladder::bench::ladder $corner [file join $folder ladder] $sample $root]
    set ladder_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    wire_log [dict get $outcome results] [file join $folder ladder ladder.txt]

    set wires {}
    foreach result [dict get $outcome results] {
        lappend wires [dict remove $result text wire]
    }
    return [dict create corner [dict get $corner name] tech $tech tech_seconds $tech_seconds \
        ladder_seconds $ladder_seconds top [dict get $outcome top] top_seconds [dict get $outcome top_seconds] \
        wires $wires unlisted [dict get $outcome unlisted]]
}

proc ::busladder::report::percent {value} {
    return [format %+.2f $value]
}

proc ::busladder::report::wire_rows {results} {
    set rows {}
    foreach result $results {
        lappend rows [format "| %s | %s | %s | %.2f | %d | %d | %d | %.4f | %.4f | %d / %d | %.3f | %s |" \
            [dict get $result name] [percent [dict get $result r_err]] [percent [dict get $result l_err]] \
            [dict get $result tuning_error] \
            [dict get $result m] [dict get $result n] [dict get $result branches] \
            [dict get $result width_kappa] [dict get $result kappa] \
            [dict get $result reference_branches] [dict get $result refined_branches] [dict get $result mesh_change] \
            [expr {[dict get $result accepted] ? "written" : "missed"}]]
    }
    return $rows
}

proc ::busladder::report::wire_header {} {
    return [list "| wire | R error (%) | L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
}

# ladder bench log
proc ::busladder::report::wire_log {results path} {
    set lines [wire_header]
    lappend lines {*}[wire_rows $results]
    lappend lines "" {*}[dropped_lines $results]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# candidates dropped by their Cholesky check
proc ::busladder::report::dropped_lines {results} {
    set lines {}
    foreach result $results {
        dict for {candidate message} [dict get $result dropped] {
            lappend lines "- $candidate: $message"
        }
    }
    if {![llength $lines]} {
        return [list "No ladder candidate failed its Cholesky check."]
    }
    return [concat [list "Ladder candidates dropped by their Cholesky check:" ""] $lines]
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

proc ::busladder::report::write {corners folder run sample wall} {
    file mkdir $folder
    set lines [list "# busladder run $run" ""]
    lappend lines "Produced by `bin/busladder run --name $run --sample $sample`, on the $sample sample at every corner of the specification. Errors are the worst over the held-out frequencies, signed (model above reference is positive). A wire whose ladder misses 5 percent is not written." ""

    lappend lines "## Top frequency" "" "| corner | driver | rise 10-90 (ps) | fall 10-90 (ps) | f_top (GHz) |" "|---|---|---|---|---|"
    foreach corner $corners {
        dict for {driver edge} [dict get $corner top edges] {
            lappend lines [format "| %s | %s | %.2f | %.2f | %.2f |" [dict get $corner corner] $driver \
                [expr {[dict get $edge rise] * 1e12}] [expr {[dict get $edge fall] * 1e12}] [expr {[dict get $edge f_top] / 1e9}]]
        }
    }

    lappend lines "" "## Technology" "" "| corner | R_s against LEF, worst of met3 to met5 (%) | ladder DC resistance, worst candidate (%) |" "|---|---|---|"
    foreach corner $corners {
        lappend lines [format "| %s | %.3f | %.2e |" [dict get $corner corner] [dict get $corner tech rs_vs_lef_pct] [dict get $corner tech rdc_err_pct]]
    }

    lappend lines "" "## Ladders" "" "The branch count of a ladder is m · N, one branch for each layer of each width cell of the folded half. The tuning error is the chosen candidate's worst R or L error over the tuning set, which picks the fewest branches within 1 percent." ""
    foreach corner $corners {
        lappend lines "### [dict get $corner corner]" "" {*}[wire_header] {*}[wire_rows [dict get $corner wires]] ""
        lappend lines {*}[dropped_lines [dict get $corner wires]] ""
    }

    lappend lines "## Ladder candidates" "" "Held-out R and L errors in percent of every candidate, for the record only, since tuning sees the tuning set alone." ""
    foreach corner $corners {
        foreach wire [dict get $corner wires] {
            lappend lines "### [dict get $wire name] at [dict get $corner corner]" "" \
                "| N | m = 2 | m = 3 | m = 4 | m = 5 | m = 6 |" "|---|---|---|---|---|---|"
            foreach row [candidate_rows [dict get $wire candidates]] {
                lappend lines $row
            }
            lappend lines ""
        }
    }

    lappend lines {*}[time_lines $corners $wall]

    set handle [open [file join $folder summary.md] w]
    puts $handle [join $lines \n]
    close $handle

    set rows [list "corner,figure,value"]
    foreach corner $corners {
        set name [dict get $corner corner]
        foreach key {rs_vs_lef_pct rdc_err_pct} {
            lappend rows "$name,tech.$key,[dict get $corner tech $key]"
        }
        foreach wire [dict get $corner wires] {
            foreach key {r_err l_err tuning_error mesh_change m n branches kappa width_kappa accepted} {
                lappend rows "$name,[dict get $wire name].$key,[dict get $wire $key]"
            }
        }
    }
    set handle [open [file join $folder figures.csv] w]
    puts $handle [join $rows \n]
    close $handle
    return $folder
}

# run times
# the benches of a corner run one after the other, and corners run side by side, so the bench total is
# the single-thread time and the wall time is what the run took.
proc ::busladder::report::time_lines {corners wall} {
    set lines [list "## Run times" "" "Seconds of each stage and bench, single-thread." "" "| corner | stage or bench | seconds |" "|---|---|---|"]
    set total 0.0
    foreach corner $corners {
        set name [dict get $corner corner]
        lappend lines [format "| %s | tech bench | %.1f |" $name [dict get $corner tech_seconds]]
        lappend lines [format "| %s | ladder bench | %.1f |" $name [dict get $corner ladder_seconds]]
        lappend lines [format "| %s | ladder bench, driver edges | %.1f |" $name [dict get $corner top_seconds]]
        foreach wire [dict get $corner wires] {
            foreach stage {reference refined ladder} label {reference refinement "candidate tuning"} {
                lappend lines [format "| %s | ladder bench, %s %s | %.1f |" $name [dict get $wire name] $label [dict get $wire ${stage}_seconds]]
            }
        }
        set total [expr {$total + [dict get $corner tech_seconds] + [dict get $corner ladder_seconds]}]
    }
    lappend lines [format "| all | benches, total | %.1f |" $total]
    lappend lines [format "| all | run, wall time | %.1f |" $wall]
    return $lines
}
