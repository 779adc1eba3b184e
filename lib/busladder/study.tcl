package provide busladder::study 0.1
package require busladder::tech
package require busladder::cells
package require busladder::models
package require busladder::band
package require busladder::filament
package require busladder::ladder
package require busladder::peer
package require busladder::drivers

namespace eval ::busladder::study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # fixed sample of sign-off
    variable samples {
        {met4 2e-6}
        {met5 3.2e-6}
        {met5 10e-6}
        {met3 0.3e-6}
    }
    variable main_widths {2e-6 10e-6}

    # drivers of the sample's band, each with the receiver of its edge
    variable drivers {
        {sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4}
        {sky130_fd_sc_hdll__inv_6 sky130_fd_sc_hdll__clkbuf_4}
    }

    variable bound_pct 5.0
    variable tuning_pct 1.0

    # a written model is solved at two lengths, so that neither a value left per metre nor a wrong length
    # factor can pass
    variable written_lengths {1e-3 3.7e-3}

    # command prefix that hears of each finished stage
    variable progress_hook {}
}

proc ::busladder::study::fail {message} {
    return -code error -errorcode {BUSLADDER STUDY} "study: $message"
}

# largest and smallest value
proc ::busladder::study::greatest {values what} {
    return [extreme $values $what 1]
}

proc ::busladder::study::least {values what} {
    return [extreme $values $what -1]
}

proc ::busladder::study::extreme {values what sense} {
    if {![llength $values]} {
        fail "no value of $what to compare"
    }
    set found {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            fail "$what '$value' is not a number"
        }
        if {$found eq "" || $sense * $value > $sense * $found} {
            set found $value
        }
    }
    return $found
}

proc ::busladder::study::slurp {path} {
    if {![file readable $path]} {
        fail "[file tail $path] is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# corners of the locked limits
proc ::busladder::study::corners {} {
    variable root
    set path [file join $root signoff busladder.limits.toml]
    set corners {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            fail "[file tail $path]: unreadable corner line '$line'"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }
    if {![llength $corners]} {
        fail "[file tail $path] names no corner"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "[file tail $path]: a corner has no $key"
            }
        }
    }
    return $corners
}

proc ::busladder::study::corner {name} {
    foreach corner [corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "no corner named $name"
}

# wire name
# ngspice takes a dot in a subcircuit name for a hierarchy separator, so 3.2 um is written 3p2.
proc ::busladder::study::wire_name {metal width} {
    return ${metal}_w[string map {. p} [format %g [expr {$width * 1e6}]]]
}

# corner header, signoff's or our own
proc ::busladder::study::header {corner folder} {
    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne [dict get $corner name]} {
            fail "signoff runs corner $::env(SIGNOFF_CORNER), not [dict get $corner name]"
        }
        return $::env(SIGNOFF_HEADER)
    }
    file mkdir $folder
    set path [file join $folder header.spice]
    set handle [open $path w]
    puts -nonewline $handle [::busladder::tech::corner_header $corner]
    close $handle
    return $path
}

proc ::busladder::study::timed {variable script} {
    upvar 1 $variable times
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    lappend times [expr {([clock milliseconds] - $start) / 1000.0}]
    return $result
}

# top frequency of the first drivers, or of the driver and receiver pairs given
# every edge runs in one ngspice session, and the band ends at the fastest of them.
proc ::busladder::study::top_frequency {corner header folder {pairs ""}} {
    if {$pairs eq ""} {
        set pairs $::busladder::study::drivers
    }
    set cells {}
    foreach pair $pairs {
        foreach cell $pair {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    set name [dict get $corner name]
    set netlist [::busladder::cells::netlist_for $name $cells [file join $folder cells]]
    set devices [::busladder::cells::device_names [lmap cell $cells {dict get [::busladder::cells::subckt $netlist $cell] text}]]
    set models [::busladder::models::deck_lines $corner $devices]
    set items [lmap pair $pairs {
        lassign $pair driver receiver
        list $driver $receiver [edge_pins $driver $name]
    }]
    set begin [clock milliseconds]
    set edges [::busladder::cells::edges $items $name $models $netlist [file join $folder edges] edges_$name]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    lassign [fastest $edges {} $name] driver top
    return [dict create top $top driver $driver edges $edges seconds $seconds]
}

# the driver of the fastest edge that is not listed at the corner, and its f_top
proc ::busladder::study::fastest {edges listed corner} {
    set found {}
    dict for {driver edge} $edges {
        if {[dict exists $listed $driver] && $corner in [dict get $listed $driver]} continue
        if {![dict exists $edge f_top] || ![string is double -strict [dict get $edge f_top]]
                || !([dict get $edge f_top] > 0)} {
            fail "the edge of $driver gives no f_top"
        }
        if {$found eq "" || [dict get $edge f_top] > [lindex $found 1]} {
            set found [list $driver [dict get $edge f_top]]
        }
    }
    if {$found eq ""} {
        fail "no driver that is not listed at $corner has an edge"
    }
    return $found
}

# pins of a driver's edge, one of the twelve drivers through its own pins and side inputs
proc ::busladder::study::edge_pins {driver corner} {
    set pins [::busladder::drivers::pins $driver]
    return [dict merge $pins [dict create sense [dict get [::busladder::drivers::setup $driver $corner] sense]]]
}

# sample wires by name of the sample
# the main job takes each top metal at its minimum width from the technology LEF, at 2 um and at 10 um,
# and met5 at 3.2 um as well.
proc ::busladder::study::sample {which metals} {
    variable samples
    variable main_widths
    switch -- $which {
        ci {
            return $samples
        }
        main {
            set wires {}
            foreach metal {met3 met4 met5} {
                if {![dict exists $metals $metal minwidth]} {
                    fail "the metal table has no minimum width of $metal"
                }
                foreach width [concat [list [dict get $metals $metal minwidth]] $main_widths] {
                    if {[wire_name $metal $width] ni [lmap wire $wires {wire_name {*}$wire}]} {
                        lappend wires [list $metal $width]
                    }
                }
            }
            lappend wires {met5 3.2e-6}
            return $wires
        }
        default {
            fail "no sample named '$which' (ci or main)"
        }
    }
}

proc ::busladder::study::wire {metals metal width top} {
    if {![dict exists $metals $metal]} {
        fail "the metal table has no $metal"
    }
    set data [dict get $metals $metal]
    return [dict create metal $metal width $width thickness [dict get $data thickness] \
        height [dict get $data height] sigma [dict get $data sigma] top $top]
}

# signed errors in percent at each frequency, {frequency R L} a point
proc ::busladder::study::pointwise {model reference frequencies} {
    foreach point $reference {
        lassign $point frequency r l
        set known([format %.9e $frequency]) [list $r $l]
    }
    foreach point $model {
        lassign $point frequency r l
        set modelled([format %.9e $frequency]) [list $r $l]
    }
    if {![llength $frequencies]} {
        fail "no frequency to compare"
    }
    set points {}
    foreach frequency $frequencies {
        set key [format %.9e $frequency]
        if {![info exists known($key)] || ![info exists modelled($key)]} {
            fail "no result at [format %.4g $frequency] Hz to compare"
        }
        lassign $known($key) r0 l0
        lassign $modelled($key) r l
        if {!($r0 > 0.0) || !($l0 > 0.0)} {
            fail "the reference at [format %.4g $frequency] Hz is not positive (R $r0, L $l0)"
        }
        lappend points [list $frequency [expr {100.0 * ($r - $r0) / $r0}] [expr {100.0 * ($l - $l0) / $l0}]]
    }
    return $points
}

# worst signed errors in percent
proc ::busladder::study::errors {model reference frequencies} {
    set worst_r 0.0
    set worst_l 0.0
    set at_r {}
    set at_l {}
    foreach point [pointwise $model $reference $frequencies] {
        lassign $point frequency error_r error_l
        if {$at_r eq "" || abs($error_r) > abs($worst_r)} {
            set worst_r $error_r
            set at_r $frequency
        }
        if {$at_l eq "" || abs($error_l) > abs($worst_l)} {
            set worst_l $error_l
            set at_l $frequency
        }
    }
    return [dict create r $worst_r r_at $at_r l $worst_l l_at $at_l]
}

# acceptance, bound included
proc ::busladder::study::within {errors} {
    variable bound_pct
    return [expr {abs([dict get $errors r]) <= $bound_pct && abs([dict get $errors l]) <= $bound_pct}]
}

# filament reference on the accepted mesh over the whole band
proc ::busladder::study::reference {wire folder} {
    set sets [::busladder::band::sets [dict get $wire top]]
    set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]
    lassign [list [dict get $wire width] [dict get $wire thickness] [dict get $wire height]] w t h
    set smallest [::busladder::filament::accepted $w $t $h]
    set bars [::busladder::filament::mesh $w $t $h $smallest]
    set sub [::busladder::filament::subckt reference $bars [dict get $wire sigma]]
    set response [dict get [::busladder::filament::impedance $folder reference [list reference [dict get $sub text]] $frequencies] reference]
    return [dict create sets $sets smallest $smallest bars $bars response $response]
}

# reference, refinement and tuned ladder
# without the refinement, which only the ladder bench needs, the mesh change is left empty.
proc ::busladder::study::wire_model {wire folder {refine 1}} {
    variable bound_pct
    set name [wire_name [dict get $wire metal] [dict get $wire width]]
    set sets [::busladder::band::sets [dict get $wire top]]
    set frequencies {}
    foreach point [::busladder::band::all $sets] {
        lappend frequencies [lindex $point 0]
    }
    set times {}

    lassign [list [dict get $wire width] [dict get $wire thickness] [dict get $wire height]] w t h
    set accepted_mesh [timed times {reference $wire $folder}]
    set coarse [dict get $accepted_mesh bars]
    set reference [dict get $accepted_mesh response]
    set fine [::busladder::filament::mesh $w $t $h [expr {[dict get $accepted_mesh smallest] / $::busladder::filament::refinement}]]

    set mesh_change {}
    if {$refine} {
        set refined [timed times {
            set sub [::busladder::filament::subckt refined $fine [dict get $wire sigma]]
            dict get [::busladder::filament::impedance $folder refined [list refined [dict get $sub text]] [dict get $sets held]] refined
        }]
        set change [errors $refined $reference [dict get $sets held]]
        set mesh_change [expr {max(abs([dict get $change r]), abs([dict get $change l]))}]
    } else {
        lappend times {}
    }

    # exponential peer
    set external [::busladder::peer::external [::busladder::peer::ring $coarse $w $h $t]]
    set peer [::busladder::peer::response [dict get $wire sigma] $w $t $external [dict get $sets held]]
    set peer_errors [errors $peer $reference [dict get $sets held]]

    set responses [timed times {
        set candidates [candidates $name $wire]
        set built [dict get $candidates built]
        ::busladder::filament::impedance $folder ladders [texts $built] $frequencies 1
    }]

    # nothing is chosen on the held-out set. its errors of every candidate are kept for the report only.
    set scores {}
    set table {}
    dict for {candidate ladder} $built {
        set tuning [errors [dict get $responses $candidate] $reference [dict get $sets tuning]]
        set score [expr {max(abs([dict get $tuning r]), abs([dict get $tuning l]))}]
        dict set scores $candidate [dict create branches [dict get $ladder branches] score $score]
        set held [errors [dict get $responses $candidate] $reference [dict get $sets held]]
        lappend table [list [dict get $ladder half] [dict get $ladder count] $score [dict get $held r] [dict get $held l]]
    }
    set best [choose $scores]
    set best_score [dict get $scores $best score]
    set held [errors [dict get $responses $best] $reference [dict get $sets held]]
    set chosen [dict get $built $best]
    set accepted [within $held]
    set top [lindex $reference end]
    if {abs([lindex $top 0] - [dict get $wire top]) > 1e-6 * [dict get $wire top]} {
        fail "$name: the reference ends at [lindex $top 0] Hz, not at f_top"
    }

    return [dict create name $name metal [dict get $wire metal] width [dict get $wire width] \
        candidate $best wire $wire mesh_change $mesh_change \
        reference_branches [llength $coarse] refined_branches [llength $fine] branches [dict get $chosen branches] \
        tuning_error $best_score r_err [dict get $held r] r_at [dict get $held r_at] \
        l_err [dict get $held l] l_at [dict get $held l_at] accepted $accepted \
        m [dict get $chosen half] n [dict get $chosen count] kappa [dict get $chosen kappa] \
        width_kappa [dict get $chosen width_kappa] \
        pivot [dict get $chosen pivot] text [dict get $chosen text] dropped [dict get $candidates dropped] \
        reference_seconds [lindex $times 0] refined_seconds [lindex $times 1] ladder_seconds [lindex $times 2] \
        held_count [llength [dict get $sets held]] tuning_count [llength [dict get $sets tuning]] \
        candidates $table external $external exp_r_err [dict get $peer_errors r] exp_l_err [dict get $peer_errors l] \
        held_errors [pointwise [dict get $responses $best] $reference [dict get $sets held]] \
        exp_held_errors [pointwise $peer $reference [dict get $sets held]] \
        top_r [lindex $top 1] top_l [lindex $top 2] reference $reference sets $sets]
}

# every candidate of a wire
# a candidate whose inductance matrix fails its Cholesky check is dropped and listed, so that it cannot fail
# the ngspice run that the others share. Any other error stops the wire.
proc ::busladder::study::candidates {name wire} {
    set built {}
    set dropped {}
    foreach half $::busladder::ladder::halves {
        foreach count $::busladder::ladder::layer_counts {
            set candidate ${name}_m${half}_n$count
            if {[catch {::busladder::ladder::build $candidate $wire $half $count} result options]} {
                if {[lrange [dict get $options -errorcode] 0 1] ne {BUSLADDER MATRIX}} {
                    return -options $options $result
                }
                dict set dropped $candidate $result
                continue
            }
            dict set built $candidate $result
        }
    }
    if {![dict size $built]} {
        fail "$name: every ladder candidate fails its Cholesky check"
    }
    return [dict create built $built dropped $dropped]
}

# candidate subcircuits by name
proc ::busladder::study::texts {built} {
    set texts {}
    dict for {candidate ladder} $built {
        lappend texts $candidate [dict get $ladder text]
    }
    return $texts
}

# tuning choice
# the fewest branches whose tuning error is within the bound, the least error among those, and the least
# error overall where none is within the bound. Equal choices keep the first.
proc ::busladder::study::choose {scores} {
    variable tuning_pct
    if {![dict size $scores]} {
        fail "no ladder candidate to choose from"
    }
    set within {}
    dict for {name entry} $scores {
        foreach key {branches score} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                fail "ladder candidate $name has no number for $key"
            }
        }
        if {[dict get $entry score] <= $tuning_pct} {
            dict set within $name $entry
        }
    }
    set pool $scores
    if {[dict size $within]} {
        set pool $within
    }
    set chosen {}
    dict for {name entry} $pool {
        if {$chosen eq ""} {
            set chosen $name
            continue
        }
        set best [dict get $pool $chosen]
        set fewer [expr {[dict get $entry branches] < [dict get $best branches]}]
        set equal [expr {[dict get $entry branches] == [dict get $best branches]}]
        set lower [expr {[dict get $entry score] < [dict get $best score]}]
        if {[dict size $within] ? ($fewer || ($equal && $lower)) : $lower} {
            set chosen $name
        }
    }
    return $chosen
}

# f_top in a written model's header
proc ::busladder::study::made_for {path} {
    set handle [open $path]
    set head [read $handle 2000]
    close $handle
    if {![regexp -line {^\*.*\mf_top (\S+) Hz} $head -> top] || ![::busladder::ngspice::number $top]} {
        fail "$path gives no f_top in its header"
    }
    return $top
}

# a model is never replaced by one made for another f_top
# the two are compared to the digits that the header gives, so that a rewrite at the same f_top matches
# whatever precision an earlier writer printed.
proc ::busladder::study::guard {path top} {
    if {![file exists $path]} {
        return
    }
    if {[catch {made_for $path} found]} {
        fail "[regsub {^study: } $found {}], so it is not replaced"
    }
    regexp {^[-+]?([0-9.]*)} $found -> mantissa
    set digits [string length [string trimleft [string map {. {}} $mantissa] 0]]
    if {double([format %.${digits}g $top]) != double([format %.${digits}g $found])} {
        fail "$path was made for f_top [format %.6g $found] Hz and is not replaced by a model for [format %.6g $top] Hz"
    }
}

proc ::busladder::study::top_text {top} {
    return "f_top [format %.6g $top] Hz"
}

# accepted ladders only
proc ::busladder::study::write_model {result corner folder} {
    if {![dict get $result accepted]} {
        return ""
    }
    set directory [file join $folder models [dict get $corner name]]
    set path [file join $directory [dict get $result name].sp]
    guard $path [dict get $result wire top]
    file mkdir $directory

    # the subcircuit takes the wire's name, as the candidate's own name only served the tuning deck
    set text [dict get $result text]
    set candidate [dict get $result candidate]
    if {[regsub -all -line "^(\\.subckt|\\.ends) $candidate\\y" $text "\\1 [dict get $result name]" text] != 2} {
        fail "[dict get $result name]: the chosen ladder has no subcircuit $candidate"
    }
    set handle [open $path w]
    puts $handle "* [dict get $result name] at [dict get $corner name], [top_text [dict get $result wire top]]"
    puts -nonewline $handle $text
    close $handle
    return $path
}

# written model files solved as written
# each file is included as it stands and placed at every length, and its R and L per metre come back under
# {path length}.
proc ::busladder::study::solve_written {folder name paths frequencies {lengths ""}} {
    variable written_lengths
    if {$lengths eq ""} {
        set lengths $written_lengths
    }
    if {![llength $paths]} {
        fail "$name: no written model to solve"
    }
    set sources {}
    set instances {}
    set seen {}
    foreach path $paths {
        set text [slurp $path]
        set found [regexp -all -inline -line {^\.subckt (\S+)} $text]
        if {[llength $found] != 2} {
            fail "[file tail $path] holds [expr {[llength $found] / 2}] subcircuits, not one"
        }
        set sub [lindex $found 1]

        # ngspice keeps the first of two subcircuits of one name and only warns
        if {[dict exists $seen $sub]} {
            fail "[file tail $path] and [file tail [dict get $seen $sub]] both define $sub"
        }
        dict set seen $sub $path
        set count [llength [::busladder::filament::ports $text $sub]]
        lappend sources ".include \"[file normalize $path]\""
        foreach length $lengths {
            lappend instances [list [list $path $length] $sub $count $length]
        }
    }
    return [::busladder::filament::solve $folder $name $sources $instances $frequencies]
}

# worst signed errors of a written model over its lengths
proc ::busladder::study::written_errors {solved path reference frequencies} {
    set worst {}
    dict for {key points} $solved {
        lassign $key where length
        if {$where ne $path} continue
        set found [errors $points $reference $frequencies]
        foreach part {r l} {
            if {![dict exists $worst $part] || abs([dict get $found $part]) > abs([dict get $worst $part])} {
                dict set worst $part [dict get $found $part]
                dict set worst ${part}_at [dict get $found ${part}_at]
                dict set worst ${part}_length $length
            }
        }
    }
    if {![dict size $worst]} {
        fail "[file tail $path] was not solved"
    }
    return $worst
}

# progress of a stage, heard by the run's job loop
proc ::busladder::study::progress {stage wire corner result seconds} {
    variable progress_hook
    if {[llength $progress_hook]} {
        {*}$progress_hook $stage $wire $corner $result $seconds
    }
}

# pending rows by key
proc ::busladder::study::pending {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff pending]
    }
    set rows {}
    if {![file exists $path]} {
        return $rows
    }
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        dict set rows $key $reason
    }
    return $rows
}

# gating spec rows
proc ::busladder::study::gating_rows {paths} {
    set rows {}
    foreach path $paths {
        set inside 0
        set current {}
        foreach line [concat [split [slurp $path] \n] {{[end]}}] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$inside} {
                    if {![dict exists $current name]} {
                        fail "[file tail $path]: a spec row has no name"
                    }
                    if {![dict exists $current stretch] || [dict get $current stretch] ne "true"} {
                        lappend rows [dict get $current name]
                    }
                }
                set inside [expr {$line eq {[[spec]]}}]
                set current {}
                continue
            }
            if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
                dict set current $key $value
            }
        }
    }
    return $rows
}

# accuracy rows held open
proc ::busladder::study::accuracy_pending {pending_path configuration gating} {
    set name [file rootname [file tail $configuration]]
    set found {}
    foreach line [split [slurp $pending_path] \n] {
        if {![regexp {^\s*(\S+)} $line -> key] || [string match #* $key]} continue
        foreach row $gating {
            # a key covers the row itself, or the whole check or configuration it names
            if {[string match -nocase $key $name:spec:$row] || [string match -nocase $key:* $name:spec:$row]} {
                lappend found $key
                break
            }
        }
    }
    return $found
}
