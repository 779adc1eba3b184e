package provide busladder::bench 0.1
package require busladder::study
package require busladder::trunk
package require busladder::loops
package require busladder::wire
package require busladder::drivers
package require busladder::path
package require busladder::bus

namespace eval ::busladder::bench {
    variable tech_metals {met3 met4 met5}

    # wires of the trunk benches, the whole sample in the main job
    variable trunk_wires {
        ci {{met4 2e-6} {met5 3.2e-6}}
    }

    # wire and length of the path benches
    variable path_wire {met5 3.2e-6 5e-3}

    # drivers measured against the kit's tables, both libraries of each
    variable driver_sets {
        ci {clkbuf_4 buf_8 inv_6}
        main {clkbuf_4 buf_8 inv_6 nand2_4 mux2i_2 einvp_4}
    }

    # a plane as thick as the seven-layer example of "Skin-Effect Loss Models for Time- and Frequency-Domain
    # PEEC Solver", Section IV-B, wide enough that its edges move the inductance by about 0.4 percent
    variable slab {
        metal met5
        thickness 30e-6
        aspect 1000.0
        gap 1e-6
        half 2
        count 12
        depths 20.0
    }

    # the Section IV pair of "Characterization and Modeling of Multiple Coupled On-Chip Interconnects on Silicon
    # Substrate", in metres and ohm metres, with the metal's resistivity from Table I's R_1,0 and R_2,0
    variable paper_pair {
        widths {4e-6 1e-6}
        thickness 1e-6
        spacing 2e-6
        oxide 2e-6
        resistivity 2.825e-8
        substrate_thickness 500e-6
        low 1e-4
        high 6e-2
        top 1e10
    }

    # the bus bench's pair over the ideal plane
    variable bus_sample {metal met5 width 3.2e-6 spacing 3.2e-6 pattern SS}

    # sample buses of the main job, a substrate 300 um thick given by its resistivity in ohm metres
    variable bus_samples {
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern SS corners all}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern SS resistivity 1e-4 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern SS resistivity 1e-3 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern SS resistivity 1e-2 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern SS resistivity 1e-1 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern GSG corners all}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern GSG resistivity 1e-1 substrate 300e-6 corners all}
        {metal met4 width 2e-6 spacing 2e-6 pattern SSSS corners all}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern S resistivity 1e-4 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern S resistivity 1e-3 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern S resistivity 1e-2 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern S resistivity 1e-1 substrate 300e-6 corners tt}
        {metal met5 width 3.2e-6 spacing 3.2e-6 pattern S corners tt}
    }
}

proc ::busladder::bench::fail {message} {
    return -code error -errorcode {BUSLADDER BENCH} "bench: $message"
}

proc ::busladder::bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# tech bench
# outside the main job the bench writes its own models, tuned as the ladder and wirefit benches tune them
# but without the refinement, and holds every written file to R_s l / w.
proc ::busladder::bench::tech {corner folder {sample ci} {written ""}} {
    variable tech_metals
    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    set figures {}

    set errors {}
    foreach metal $tech_metals {
        lappend errors [dict get $metals $metal rs_vs_lef_pct]
        dict set figures ${metal}_rs_vs_lef_pct [dict get $metals $metal rs_vs_lef_pct]
        dict set figures ${metal}_thickness_vs_lef_pct [dict get $metals $metal thickness_vs_lef_pct]
    }
    dict set figures rs_vs_lef_pct [::busladder::study::greatest $errors "sheet resistance error"]

    if {$written eq ""} {
        set top [dict get [::busladder::study::top_frequency $corner $header $folder] top]
        dict set figures f_top_ghz [expr {$top / 1e9}]
        set written [write_models $corner $folder $sample $metals $top]
    }
    set rows [written_dc $folder $metals $written]
    set errors {}
    foreach row $rows {
        dict lappend errors [dict get $row kind] [expr {abs([dict get $row error])}]
    }
    dict for {kind found} $errors {
        dict set figures ${kind}_rdc_err_pct [::busladder::study::greatest $found "$kind DC resistance error"]
    }
    dict set figures rdc_err_pct [::busladder::study::greatest [concat {*}[dict values $errors]] \
        "written model DC resistance error"]
    dict set figures written_files [llength $written]

    set wholes [whole_wires $corner $folder $metals $written]
    dict for {key value} [::busladder::wire::worst $wholes] {
        dict set figures wire_${key}_pct $value
    }
    dict set figures wire_files [llength $wholes]
    dict set figures wire_sections [::busladder::study::greatest [lmap row $wholes {dict get $row sections}] \
        "whole-wire sections"]
    return [dict create corner [dict get $corner name] metals $metals figures $figures dc $rows wholes $wholes]
}

# whole wires of the written ladders, written beside them at each length of the written-model solve and
# read back
proc ::busladder::bench::whole_wires {corner folder metals written} {
    set entries {}
    foreach entry $written {
        if {[dict get $entry kind] ne "ladder"} continue
        foreach key {top top_r top_l} {
            if {![dict exists $entry $key]} {
                fail "[file tail [dict get $entry path]] comes without its $key"
            }
        }
        lassign [lmap key {metal width path top top_r top_l} {dict get $entry $key}] metal width path top resistance inductance
        set capacitance [::busladder::trunk::capacitance [dict get $metals $metal] $width]
        foreach length $::busladder::study::written_lengths {
            set names [::busladder::wire::names $metal $width $length]
            set whole [::busladder::wire::write_whole $path $names [file dirname $path] [dict get $corner name] \
                $length $top $resistance $inductance $capacitance]
            lappend entries [dict create name [dict get $entry name] path [dict get $whole path] \
                whole [dict get $names whole] metal $metal width $width length $length]
        }
    }
    return [::busladder::wire::check [file join $folder whole] $entries $metals]
}

# ladders and loop models of the sample, written as the main job writes them
proc ::busladder::bench::write_models {corner folder sample metals top} {
    set written {}
    foreach entry [::busladder::study::sample $sample $metals] {
        lassign $entry metal width
        set wire [::busladder::study::wire $metals $metal $width $top]
        set name [::busladder::study::wire_name $metal $width]
        set result [::busladder::study::wire_model $wire [file join $folder $name] 0]
        set path [::busladder::study::write_model $result $corner $folder]
        if {$path ne ""} {
            lappend written [dict create name $name metal $metal width $width kind ladder path $path \
                top $top top_r [dict get $result top_r] top_l [dict get $result top_l]]
        }
        set fit [::busladder::loops::wire_fit $name [dict get $result reference] [dict get $result sets] \
            [file join $folder $name]]
        set path [::busladder::loops::write_model $fit $corner $top $folder]
        if {$path ne ""} {
            lappend written [dict create name $name metal $metal width $width kind loops path $path]
        }
    }
    return $written
}

# written files at DC against R_s l / w
# written holds {name metal width kind path} for each file. All run in one ngspice run at each length.
proc ::busladder::bench::written_dc {folder metals written} {
    if {![llength $written]} {
        fail "no written model to hold to R_s l / w"
    }
    set solved [::busladder::study::solve_written $folder dc [lmap entry $written {dict get $entry path}] \
        [list $::busladder::wire::dc_frequency]]
    set rows {}
    foreach entry $written {
        set metal [dict get $entry metal]
        if {![dict exists $metals $metal rs]} {
            fail "the metal table has no sheet resistance of $metal"
        }
        foreach length $::busladder::study::written_lengths {
            set key [list [dict get $entry path] $length]
            if {![dict exists $solved $key]} {
                fail "[file tail [dict get $entry path]] was not solved at $length m"
            }
            set ohms [expr {[lindex [dict get $solved $key] 0 1] * $length}]
            set expected [expr {[dict get $metals $metal rs] * $length / [dict get $entry width]}]
            lappend rows [dict merge $entry [dict create length $length ohms $ohms expected $expected \
                error [expr {100.0 * ($ohms - $expected) / $expected}]]]
        }
    }
    return $rows
}

proc ::busladder::bench::tech_figures {outcome} {
    return [dict get $outcome figures]
}

# worst figure of the sample
proc ::busladder::bench::worst {results key {only accepted}} {
    if {$only ni {accepted all}} {
        fail "worst takes accepted or all, not $only"
    }
    set worst {}
    foreach result $results {
        if {$only eq "accepted" && ![dict get $result accepted]} continue
        set value [expr {abs([dict get $result $key])}]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        fail "no [expr {$only eq "accepted" ? "written model" : "result"}] gives $key"
    }
    return $worst
}

# ladder bench
# a band given as {top F edges {DRIVER EDGE ...}} is taken as it is, and the buf_8 pair's is measured otherwise
proc ::busladder::bench::ladder {corner folder {sample ci} {models ""} {top ""}} {
    if {$models eq ""} {
        set models $folder
    }
    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    set wires [::busladder::study::sample $sample $metals]
    set start [clock milliseconds]
    if {$top eq ""} {
        set top [::busladder::study::top_frequency $corner $header $folder]
    }
    set top_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set pending [::busladder::study::pending]

    set results {}
    foreach entry $wires {
        lassign $entry metal width
        set start [clock milliseconds]
        set wire [::busladder::study::wire $metals $metal $width [dict get $top top]]
        set name [::busladder::study::wire_name $metal $width]
        set result [::busladder::study::wire_model $wire [file join $folder $name]]
        set path [::busladder::study::write_model $result $corner $models]
        dict set result model $path
        if {$path ne ""} {
            set result [dict merge $result [as_written $path [dict get $result reference] \
                [dict get $result sets held] [file join $folder $name]]]
        }
        lappend results [dict merge $result [section_rule $result [dict get $metals $metal]]]
        ::busladder::study::progress ladder $name [dict get $corner name] \
            [expr {$path ne "" ? "written" : "missed"}] [expr {([clock milliseconds] - $start) / 1000.0}]
    }
    return [dict create results $results top $top top_seconds $top_seconds unlisted [unlisted $results $pending]]
}

# held-out errors of a written file, solved as written at each length
# these replace the errors of the tuning run, which placed the same text at one metre.
proc ::busladder::bench::as_written {path reference frequencies folder} {
    set solved [::busladder::study::solve_written $folder written $path $frequencies]
    set errors [::busladder::study::written_errors $solved $path $reference $frequencies]
    return [dict create r_err [dict get $errors r] r_at [dict get $errors r_at] \
        l_err [dict get $errors l] l_at [dict get $errors l_at] \
        written_lengths $::busladder::study::written_lengths]
}

# trunk sections from the reference at f_top
proc ::busladder::bench::section_rule {result metal} {
    set capacitance [::busladder::trunk::capacitance $metal [dict get $result width]]
    set values [list [dict get $result top_r] [dict get $result top_l] $capacitance [dict get $result wire top]]
    set shortest [::busladder::trunk::sections {*}$values [lindex $::busladder::trunk::lengths 0]]
    return [dict create f_top [dict get $result wire top] capacitance $capacitance \
        beta [dict get $shortest beta] section [dict get $shortest section] \
        plan [::busladder::trunk::plan {*}$values $::busladder::trunk::lengths]]
}

# misses without a pending row, the row named miss:WIRE and a suffix for other than ladders
proc ::busladder::bench::unlisted {results pending {suffix ""}} {
    set missing {}
    foreach result $results {
        if {[dict get $result accepted]} continue
        if {![dict exists $pending miss:[dict get $result name]$suffix]} {
            lappend missing [dict get $result name]
        }
    }
    return $missing
}

proc ::busladder::bench::ladder_figures {outcome} {
    set results [dict get $outcome results]
    set figures {}
    dict set figures f_top_ghz [expr {[dict get $outcome top top] / 1e9}]
    foreach result $results {
        set name [dict get $result name]
        foreach key {r_err l_err exp_r_err exp_l_err} {
            dict set figures ${name}_${key}_pct [expr {abs([dict get $result $key])}]
        }
        dict set figures ${name}_mesh_change_pct [dict get $result mesh_change]
        dict set figures ${name}_branches [dict get $result branches]
        dict set figures ${name}_written [dict get $result accepted]
    }
    dict set figures r_err_pct [worst $results r_err]
    dict set figures l_err_pct [worst $results l_err]
    dict set figures mesh_change_pct [worst $results mesh_change all]
    dict set figures exp_r_err_pct [worst $results exp_r_err all]
    dict set figures exp_l_err_pct [worst $results exp_l_err all]
    dict set figures unlisted_misses [llength [dict get $outcome unlisted]]
    return $figures
}

# slab bench
# the top frequency is where the skin depth is a twentieth of the thickness. There the first layer is a
# fortieth of it and the layers grow by about 1.5 toward the middle, which no sky130 wire reaches at f_top.
proc ::busladder::bench::slab {folder} {
    variable slab
    set corner {}
    foreach candidate [::busladder::study::corners] {
        if {[dict get $candidate process] eq "tt"} {
            set corner $candidate
            break
        }
    }
    if {$corner eq ""} {
        fail "slab: the specification names no typical corner for the conductivity"
    }

    # own header, since no signoff corner bears on the slab
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts -nonewline $handle [::busladder::tech::corner_header $corner]
    close $handle
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    set metal [dict get $slab metal]
    set sigma [dict get $metals $metal sigma]

    set thickness [dict get $slab thickness]
    set width [expr {[dict get $slab aspect] * $thickness}]
    set gap [dict get $slab gap]
    set depth [expr {$thickness / [dict get $slab depths]}]
    set top [expr {1.0 / (acos(-1.0) * $::busladder::tech::mu0 * $sigma * $depth * $depth)}]
    set wire [dict create metal $metal width $width thickness $thickness height $gap sigma $sigma top $top]

    set ladder [::busladder::ladder::build slab $wire [dict get $slab half] [dict get $slab count]]

    # written by the ladders' writer and solved from the file, as a sample wire is
    set path [::busladder::study::write_model [dict create accepted 1 name slab candidate slab text [dict get $ladder text] \
        wire $wire] $corner $folder]
    set sets [::busladder::band::sets $top]
    set held [dict get $sets held]
    set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]
    set solved [::busladder::study::solve_written $folder slab $path $frequencies]
    set exact {}
    foreach frequency $held {
        lappend exact [list $frequency {*}[::busladder::inductance::slab $sigma $width $thickness $gap $frequency]]
    }
    set errors [::busladder::study::written_errors $solved $path $exact $held]
    set points {}
    foreach length $::busladder::study::written_lengths {
        lappend points $length [::busladder::study::pointwise [dict get $solved [list $path $length]] $exact $held]
    }

    return [dict create corner [dict get $corner name] sigma $sigma width $width thickness $thickness gap $gap \
        top $top kappa [dict get $ladder kappa] width_kappa [dict get $ladder width_kappa] \
        branches [dict get $ladder branches] pivot [dict get $ladder pivot] model $path \
        r_err [dict get $errors r] r_at [dict get $errors r_at] l_err [dict get $errors l] l_at [dict get $errors l_at] \
        response [dict get $solved [list $path [lindex $::busladder::study::written_lengths 0]]] points $points]
}

proc ::busladder::bench::slab_figures {outcome} {
    return [dict create r_err_pct [expr {abs([dict get $outcome r_err])}] \
        l_err_pct [expr {abs([dict get $outcome l_err])}] \
        f_top_ghz [expr {[dict get $outcome top] / 1e9}] \
        kappa [dict get $outcome kappa] \
        branches [dict get $outcome branches] \
        min_pivot_ratio [dict get $outcome pivot]]
}

# loops bench
proc ::busladder::bench::loops {folder} {
    set data [::busladder::loops::table_data $folder]
    return [dict merge [::busladder::loops::table_fit $data] \
        [dict create table [dict get $data table] synthesised_pivot [dict get $data pivot] \
        indefinite [dict get $data indefinite]]]
}

proc ::busladder::bench::loops_figures {outcome} {
    return [dict create table1_err_pct [expr {abs([dict get $outcome worst])}] \
        min_pivot_ratio [dict get $outcome pivot] \
        indefinite_lines [dict get $outcome indefinite] \
        table1_fit_err_pct [dict get $outcome fit_error] \
        table1_iterations [dict get $outcome iterations]]
}

# wirefit bench
# references already solved by the ladder bench are taken by wire name, and the others are solved here
# on the accepted mesh.
proc ::busladder::bench::wirefit {corner folder {sample ci} {models ""} {solved {}} {top ""}} {
    if {$models eq ""} {
        set models $folder
    }
    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    if {$top eq ""} {
        set top [dict get [::busladder::study::top_frequency $corner $header $folder] top]
    }
    set pending [::busladder::study::pending]

    set results {}
    foreach entry [::busladder::study::sample $sample $metals] {
        lassign $entry metal width
        set wire [::busladder::study::wire $metals $metal $width $top]
        set name [::busladder::study::wire_name $metal $width]
        set start [clock milliseconds]
        if {[dict exists $solved $name]} {
            set reference [dict get $solved $name]
        } else {
            set reference [::busladder::study::reference $wire [file join $folder $name]]
        }
        set result [::busladder::loops::wire_fit $name [dict get $reference response] [dict get $reference sets] \
            [file join $folder $name]]
        dict set result metal $metal
        dict set result width $width
        set path [::busladder::loops::write_model $result $corner $top $models]
        dict set result model $path
        if {$path ne ""} {
            set result [dict merge $result [as_written $path [dict get $reference response] \
                [dict get $reference sets held] [file join $folder $name]]]
        }
        dict set result seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        lappend results $result
        ::busladder::study::progress loops $name [dict get $corner name] \
            [expr {$path ne "" ? "written" : "missed"}] [dict get $result seconds]
    }
    return [dict create results $results top $top unlisted [unlisted $results $pending .loops]]
}

proc ::busladder::bench::wirefit_figures {outcome} {
    set results [dict get $outcome results]
    set figures [dict create f_top_ghz [expr {[dict get $outcome top] / 1e9}]]
    set pivots {}
    foreach result $results {
        set name [dict get $result name]
        dict set figures ${name}_written [dict get $result accepted]
        if {[dict get $result loops] eq ""} continue
        dict set figures ${name}_loops [dict get $result loops]
        dict set figures ${name}_r_err_pct [expr {abs([dict get $result r_err])}]
        dict set figures ${name}_l_err_pct [expr {abs([dict get $result l_err])}]
        dict set figures ${name}_pivot [dict get $result pivot]
        if {[dict get $result accepted]} {
            lappend pivots [dict get $result pivot]
        }
    }
    dict set figures r_err_pct [worst $results r_err]
    dict set figures l_err_pct [worst $results l_err]
    dict set figures min_pivot_ratio [::busladder::study::least $pivots "written loop model pivot"]
    dict set figures unlisted_misses [llength [dict get $outcome unlisted]]
    return $figures
}

# f_top of a user's wire
# the one driver named sets it with the clkbuf_4 of its library as receiver, or else the fastest of the
# twelve drivers that the pending list leaves at the corner, as in the main job.
proc ::busladder::bench::user_top {request corner folder} {
    set header [::busladder::study::header $corner $folder]
    set driver [dict get $request driver]
    if {$driver ne ""} {
        set pairs [list [list $driver [::busladder::drivers::name [::busladder::cells::library $driver] clkbuf_4]]]
    } else {
        set pairs [band_pairs [dict get $corner name] [::busladder::study::pending]]
    }
    return [::busladder::study::top_frequency $corner $header $folder $pairs]
}

# the twelve drivers with the clkbuf_4 of each one's library, less those with a miss or twin row at the corner
proc ::busladder::bench::band_pairs {corner rows} {
    set listed [::busladder::trunk::listed $rows [lmap entry [::busladder::study::corners] {dict get $entry name}]]
    set pairs {}
    foreach base [dict keys $::busladder::drivers::cells] {
        foreach library $::busladder::drivers::libraries {
            set cell [::busladder::drivers::name $library $base]
            if {[::busladder::trunk::is_listed $listed $cell $corner] || [dict exists $rows twin:$cell/$corner]} continue
            lappend pairs [list $cell [::busladder::drivers::name $library clkbuf_4]]
        }
    }
    if {![llength $pairs]} {
        fail "every driver stands in the pending list at $corner, so the corner has no band"
    }
    return $pairs
}

# files of a user's wire that an earlier run wrote for another f_top
proc ::busladder::bench::user_guard {request corner root top} {
    set directory [file join $root models [dict get $corner name]]
    set names [dict get $request names]
    foreach file [list [dict get $names model].sp [dict get $names model].loops.sp [dict get $names whole].sp] {
        ::busladder::study::guard [file join $directory $file] $top
    }
}

# a user's wire at one corner
# a model that misses is not written, and one whose file misses when solved as written is removed again.
proc ::busladder::bench::user_wire {request corner root folder top} {
    set name [dict get $corner name]
    set names [dict get $request names]
    set model [dict get $names model]
    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    set wire [::busladder::study::wire $metals [dict get $request metal] [dict get $request width] $top]
    set row [dict create corner $name f_top $top model $model files {} missed {} sections ""]

    # reference, its refinement and the ladder
    set start [clock milliseconds]
    set result [::busladder::study::wire_model $wire [file join $folder ladder] 1]
    dict set result name $model
    dict set row mesh_change [dict get $result mesh_change]
    foreach key {m n branches reference_branches refined_branches r_err r_at l_err l_at} {
        dict set row $key [dict get $result $key]
    }
    if {[dict get $result mesh_change] > $::busladder::wire::mesh_change_pct} {
        dict lappend row missed [format "the reference moves by %.3g %% on refining its mesh, more than %g %%" \
            [dict get $result mesh_change] $::busladder::wire::mesh_change_pct]
        ::busladder::study::progress reference $model $name missed [seconds $start]
        return $row
    }
    set ladder [::busladder::study::write_model $result $corner $root]
    if {$ladder ne ""} {
        lassign [kept $ladder $result [file join $folder ladder]] ladder errors
        set row [dict merge $row $errors]
    }
    set row [settled $row ladder $model $name $ladder "the ladder [miss_text $row]" $start]

    # loop model
    set start [clock milliseconds]
    set fit [::busladder::loops::wire_fit $model [dict get $result reference] [dict get $result sets] [file join $folder loops]]
    dict set row loops [dict get $fit loops]
    if {[dict get $fit failure] ne ""} {
        set row [settled $row loops $model $name "" "the loop model: [dict get $fit failure]" $start]
    } else {
        set loops [::busladder::loops::write_model $fit $corner $top $root]
        set errors $fit
        if {$loops ne ""} {
            lassign [kept $loops $result [file join $folder loops]] loops errors
        }
        foreach key {r_err r_at l_err l_at} {
            dict set row loops_$key [dict get $errors $key]
        }
        set row [settled $row loops $model $name $loops "the loop model [miss_text $row loops_]" $start]
    }

    # whole wire, from the written ladder
    if {$ladder eq ""} {
        return $row
    }
    set start [clock milliseconds]
    set capacitance [::busladder::trunk::capacitance [dict get $metals [dict get $request metal]] [dict get $request width]]
    set whole [::busladder::wire::write_whole $ladder $names [file dirname $ladder] $name [dict get $request length] \
        $top [dict get $result top_r] [dict get $result top_l] $capacitance]
    dict set row sections [dict get $whole count]
    set check [::busladder::wire::check [file join $folder whole] [list [dict create path [dict get $whole path] \
        whole [dict get $whole whole] metal [dict get $request metal] width [dict get $request width] \
        length [dict get $request length]]] $metals]
    dict set row readback [::busladder::wire::worst $check]
    set path [dict get $whole path]
    if {![::busladder::wire::within $check]} {
        file delete $path
        set path ""
    }
    set row [settled $row whole [dict get $whole whole] $name $path \
        [format "the whole wire, read back with errors of %.3g %% in length, %.3g %% in C and %.3g %% in DC resistance" \
            {*}[dict values [dict get $row readback]]] $start]
    return $row
}

# a written file solved as written, and removed again where it misses
proc ::busladder::bench::kept {path result folder} {
    set errors [as_written $path [dict get $result reference] [dict get $result sets held] $folder]
    if {![::busladder::study::within [dict create r [dict get $errors r_err] l [dict get $errors l_err]]]} {
        file delete $path
        set path ""
    }
    return [list $path $errors]
}

# the file of a stage or its miss, told as progress
proc ::busladder::bench::settled {row stage wire corner path miss start} {
    if {$path eq ""} {
        dict lappend row missed $miss
        set result missed
    } else {
        dict lappend row files [file tail $path]
        set result written
    }
    ::busladder::study::progress $stage $wire $corner $result [seconds $start]
    return $row
}

proc ::busladder::bench::seconds {start} {
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# worst held-out errors as words
proc ::busladder::bench::miss_text {row {prefix ""}} {
    return [format "misses 5 %%, with R %+.2f %% at %.4g GHz and L %+.2f %% at %.4g GHz held out" \
        [dict get $row ${prefix}r_err] [expr {[dict get $row ${prefix}r_at] / 1e9}] \
        [dict get $row ${prefix}l_err] [expr {[dict get $row ${prefix}l_at] / 1e9}]]
}

# drivers bench
# the twin check covers all twelve drivers at the corner, and the kit comparison the drivers of the sample,
# one ngspice session for the two libraries of each. Every driver's f_top comes from its fastest edge into
# the clkbuf_4 of its library, and the band of the corner from the fastest driver that passed.
proc ::busladder::bench::drivers {corner folder {sample ci}} {
    variable driver_sets
    if {![dict exists $driver_sets $sample]} {
        fail "no driver set for the sample '$sample'"
    }
    set name [dict get $corner name]
    set pending [::busladder::study::pending]
    set start [clock milliseconds]
    set missing [::busladder::drivers::twins $name]
    set absent [lmap row $missing {lindex $row 0}]

    set bases {}
    set cells {}
    foreach base [dict get $driver_sets $sample] {
        set pair {}
        foreach library $::busladder::drivers::libraries {
            set cell [::busladder::drivers::name $library $base]
            if {$cell ni $absent} {
                lappend pair $cell
            }
        }
        if {[llength $pair]} {
            dict set bases $base $pair
            lappend cells {*}$pair
        }
    }
    set receivers {}
    foreach library $::busladder::drivers::libraries {
        set receiver [::busladder::drivers::name $library clkbuf_4]
        if {$receiver ni $absent} {
            dict set receivers $library $receiver
        }
    }
    set wanted [lsort -unique [concat $cells [dict values $receivers]]]
    set netlist [::busladder::cells::netlist_for $name $wanted [file join $folder cells]]
    set devices [::busladder::cells::device_names [lmap cell $wanted {dict get [::busladder::cells::subckt $netlist $cell] text}]]
    set models [::busladder::models::deck_lines $corner $devices]

    set results {}
    dict for {base pair} $bases {
        set begin [clock milliseconds]
        set found [::busladder::drivers::compare $pair $name $models $netlist [file join $folder $base]]
        foreach result $found {
            set cell [dict get $result cell]
            set library [::busladder::cells::library $cell]
            if {![dict exists $receivers $library]} {
                fail "$cell has no clkbuf_4 of its library to drive for its edge"
            }
            set result [driver_edge $result [dict get $receivers $library] $name $models $netlist [file join $folder edge_$cell]]
            dict set result output_stage [::busladder::drivers::output_stage $netlist $cell]
            set off ""
            if {[dict get $result three_state]} {
                set off [::busladder::drivers::off_capacitance $cell $name $models $netlist [file join $folder off_$cell]]
            }
            dict set result off $off
            lappend results $result
            ::busladder::study::progress drivers $cell $name [expr {[dict get $result passed] ? "passed" : "missed"}] \
                [seconds $begin]
        }
    }

    set edges {}
    foreach result $results {
        if {[dict get $result passed]} {
            dict set edges [dict get $result cell] [dict get $result edge]
        }
    }
    set top ""
    if {[dict size $edges]} {
        set top [::busladder::study::greatest [lmap edge [dict values $edges] {dict get $edge f_top}] "driver f_top"]
    }
    return [dict create corner $name sample $sample results $results missing $missing top $top edges $edges \
        unlisted [::busladder::drivers::unlisted $results $pending] \
        unlisted_twins [::busladder::drivers::unlisted_twins $missing $pending] \
        vdd [dict get $models vdd] process [dict get $models process] netlist $netlist seconds [seconds $start]]
}

# f_top edge of a compared driver
# an edge that does not settle or cross makes a miss of the driver, as a table point does.
proc ::busladder::bench::driver_edge {result receiver corner models netlist folder} {
    set cell [dict get $result cell]
    set pins [dict merge [::busladder::drivers::pins $cell] [dict create sense [dict get $result sense]]]
    if {[catch {::busladder::cells::edge $cell $receiver $corner $models $netlist $folder $pins} edge options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ni {{BUSLADDER CELLS} {BUSLADDER NGSPICE}}} {
            return -options $options $edge
        }
        dict lappend result misses "no f_top edge: [regsub {^\w+: } $edge {}]"
        dict set result passed 0
        set edge ""
    }
    dict set result edge $edge
    return $result
}

proc ::busladder::bench::drivers_figures {outcome} {
    set results [dict get $outcome results]
    if {![llength $results]} {
        fail "no driver was measured"
    }
    set figures {}
    dict set figures kit_median_pct [::busladder::drivers::overall $results]
    foreach table $::busladder::drivers::tables {
        dict set figures ${table}_median_pct [::busladder::drivers::overall $results $table]
    }
    foreach result $results {
        set cell [regsub {^sky130_fd_sc_} [dict get $result cell] ""]
        if {[dict get $result median] ne ""} {
            dict set figures ${cell}_median_pct [dict get $result median]
        }
        set worst [::busladder::drivers::worst_table $result]
        if {$worst ne ""} {
            dict set figures ${cell}_worst_table_median_pct [dict get $result medians $worst]
        }
        if {[dict get $result edge] ne ""} {
            dict set figures ${cell}_f_top_ghz [expr {[dict get $result edge f_top] / 1e9}]
        }
        dict set figures ${cell}_passed [dict get $result passed]
        dict for {table median} [dict get $result signed] {
            dict set figures ${cell}_${table}_signed_median_pct $median
        }
        if {[dict exists $result off] && [dict get $result off] ne ""} {
            foreach level {low high} {
                foreach edge {rise fall} {
                    dict set figures ${cell}_off_${level}_${edge}_ff [expr {[dict get $result off $level $edge] * 1e15}]
                }
            }
            dict set figures ${cell}_off_liberty_ff [expr {[dict get $result off liberty] * 1e15}]
        }
    }
    if {[dict get $outcome top] ne ""} {
        dict set figures f_top_ghz [expr {[dict get $outcome top] / 1e9}]
    }
    dict set figures measured_cells [llength $results]
    dict set figures missed_cells [llength [lmap result $results {expr {[dict get $result passed] ? [continue] : 1}}]]
    dict set figures missing_twins [llength [dict get $outcome missing]]
    dict set figures unlisted_twins [llength [dict get $outcome unlisted_twins]]
    dict set figures unlisted_misses [llength [dict get $outcome unlisted]]
    return $figures
}

# listing, receiver, band, netlist and models of one driver's bench at a corner
# the band is the sample's, and f_top the driver's own edge. A listed driver gets no more than its listing.
proc ::busladder::bench::driver_context {corner folder driver} {
    set name [dict get $corner name]
    set corners [lmap entry [::busladder::study::corners] {dict get $entry name}]
    set listed [::busladder::trunk::listed [::busladder::study::pending] $corners]
    set library [::busladder::cells::library $driver]
    ::busladder::drivers::base $driver
    if {[::busladder::trunk::is_listed $listed $driver $name]} {
        return [dict create listed 1]
    }
    set receiver [::busladder::trunk::receiver $library $name $listed]

    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    set pairs $::busladder::study::drivers
    if {$driver ni [lmap pair $pairs {lindex $pair 0}]} {
        lappend pairs [list $driver [::busladder::drivers::name $library clkbuf_4]]
    }
    set band [::busladder::study::top_frequency $corner $header $folder $pairs]

    set cells [lsort -unique [list $driver $receiver]]
    set netlist [::busladder::cells::netlist_for $name $cells [file join $folder cells]]
    set devices [::busladder::cells::device_names [lmap cell $cells {dict get [::busladder::cells::subckt $netlist $cell] text}]]
    return [dict create listed 0 receiver $receiver metals $metals band [dict get $band top] \
        top [dict get $band edges $driver f_top] netlist $netlist models [::busladder::models::deck_lines $corner $devices]]
}

# ladder of a sample wire at a bench's band, written as the ladder bench writes it
proc ::busladder::bench::bench_ladder {corner folder metals metal width band} {
    set wire [::busladder::study::wire $metals $metal $width $band]
    set wire_name [::busladder::study::wire_name $metal $width]
    set model [::busladder::study::wire_model $wire [file join $folder ladder $wire_name] 0]
    set ladder [::busladder::study::write_model $model $corner $folder]
    if {$ladder eq ""} {
        fail "$wire_name: the ladder at $band Hz misses, so no trunk or path runs on it"
    }
    return [list $wire $model $ladder]
}

# trunk bench of one driver
# the bench builds the ladders of its wires at the sample's band as the ladder bench writes them, and drives
# each wire from the driver's output into the receiver of its library. A listed driver is not run.
proc ::busladder::bench::trunks {corner folder driver {sample ci}} {
    variable trunk_wires
    set name [dict get $corner name]
    set start [clock milliseconds]
    set outcome [dict create corner $name driver $driver sample $sample listed 0 results {} receiver ""]
    set context [driver_context $corner $folder $driver]
    if {[dict get $context listed]} {
        dict set outcome listed 1
        dict set outcome seconds [seconds $start]
        return $outcome
    }
    set receiver [dict get $context receiver]
    set models [dict get $context models]
    set netlist [dict get $context netlist]
    set metals [dict get $context metals]
    set top [dict get $context top]
    dict set outcome receiver $receiver
    dict set outcome band [dict get $context band]
    dict set outcome top $top
    dict set outcome receiver_capacitance [::busladder::trunk::receiver_capacitance $receiver $name $models $netlist \
        [file join $folder charge]]

    if {![dict exists $trunk_wires $sample]} {
        fail "no trunk wires for the sample '$sample'"
    }
    set results {}
    foreach entry [dict get $trunk_wires $sample] {
        lassign $entry metal width
        set begin [clock milliseconds]
        set wire_name [::busladder::study::wire_name $metal $width]
        lassign [bench_ladder $corner $folder $metals $metal $width [dict get $context band]] wire model ladder
        set capacitance [::busladder::trunk::capacitance [dict get $metals $metal] $width]
        set result [::busladder::trunk::run $driver $receiver $name $models $netlist $wire $capacitance $ladder $top \
            $::busladder::trunk::ci_lengths [file join $folder $wire_name]]
        if {[llength [dict get $result over]]} {
            fail "$wire_name: [join [lmap entry [dict get $result over] {dict get $entry reason}] {, }]"
        }
        dict set result ladder_seconds [dict get $model ladder_seconds]
        dict set result seconds_total [seconds $begin]
        lappend results $result
        ::busladder::study::progress trunk $wire_name/[regsub {^sky130_fd_sc_} $driver {}] $name measured [seconds $begin]
    }
    dict set outcome results $results
    dict set outcome seconds [seconds $start]
    return $outcome
}

# path bench of one driver, on one wire at one length
# the path must lie within its limits, since a bench that cannot time its path has no figure to give.
proc ::busladder::bench::paths {corner folder driver} {
    variable path_wire
    set name [dict get $corner name]
    set start [clock milliseconds]
    set outcome [dict create corner $name driver $driver listed 0]
    set context [driver_context $corner $folder $driver]
    if {[dict get $context listed]} {
        dict set outcome listed 1
        dict set outcome seconds [seconds $start]
        return $outcome
    }
    lassign $path_wire metal width length
    set metals [dict get $context metals]
    lassign [bench_ladder $corner $folder $metals $metal $width [dict get $context band]] wire model ladder
    set capacitance [::busladder::trunk::capacitance [dict get $metals $metal] $width]
    set result [::busladder::path::run $driver [dict get $context receiver] $name [dict get $context models] \
        [dict get $context netlist] $wire $capacitance $ladder [dict get $model top_r] [dict get $model top_l] \
        [dict get $context top] $length [file join $folder path] [::busladder::path::calculators $folder]]
    if {![dict get $result timed]} {
        fail "the path of $driver on [dict get $result wire] at [format %g [expr {$length * 1e3}]] mm is past its limits: [join [dict get $result limits breaches] {, }]"
    }
    dict set result spef [::busladder::path::keep $result $folder]

    # every output's receiver stage split, and the late derate of this path run again in OpenSTA
    set begin [clock milliseconds]
    dict set result rows [::busladder::path::receiver_split $result [dict get $context models] [file join $folder split]]
    dict set result split_seconds [seconds $begin]
    dict set result derate [::busladder::path::derate_run [list $result] [file join $folder derate]]
    dict set outcome band [dict get $context band]
    dict set outcome result $result
    dict set outcome seconds [seconds $start]
    return $outcome
}

# worst figures of a path bench
proc ::busladder::bench::path_figures {outcome} {
    set figures [dict create listed [dict get $outcome listed]]
    if {[dict get $outcome listed]} {
        return $figures
    }
    set result [dict get $outcome result]
    dict set figures f_top_ghz [expr {[dict get $result top] / 1e9}]
    dict set figures band_ghz [expr {[dict get $outcome band] / 1e9}]
    dict set figures receiver_inv_6 [string match *__inv_6 [dict get $result receiver]]
    dict set figures sections [dict get $result sections]
    dict set figures load_ff [expr {[dict get $result limits load] * 1e15}]
    foreach row [dict get $result rows] {
        set label [dict get $row tap]_[dict get $row edge]
        foreach key {sta rc ladder} {
            dict set figures ${label}_${key}_ps [expr {[dict get $row $key] * 1e12}]
        }
    }
    foreach row [dict get $result taps] {
        dict set figures [dict get $row tap]_tap_ohm [dict get $row written]
    }

    # stages, the receiver's split and the late derate
    foreach part {driver wire receiver} {
        dict set figures ${part}_stage_error_ps [expr {[dict get $result ${part}_error] * 1e12}]
    }
    foreach point {driver tap} {
        dict set figures ${point}_slew_error_ps \
            [expr {[dict get [::busladder::path::largest [dict get $result rows] ${point}_slew_error] ${point}_slew_error] * 1e12}]
    }
    set split [dict get [::busladder::path::largest [dict get $result rows] receiver_error] split]
    foreach part {slew cell waveform} {
        dict set figures receiver_${part}_part_ps [expr {[dict get $split $part] * 1e12}]
    }
    set residuals [lmap row [dict get $result rows] {dict get $row split residual}]
    dict set figures receiver_split_residual_ps [expr {[::tcl::mathfunc::max {*}$residuals] * 1e12}]
    dict set figures late_derate [dict get $result derate factor]
    dict set figures derate_short_outputs [llength [dict get $result derate short]]
    set warned 0
    dict for {calculator entry} [dict get $result calculators] {
        if {[dict exists $entry warning]} {
            incr warned
        } else {
            dict set figures ${calculator}_arrival_error_pct [dict get $entry arrival_error]
        }
    }
    dict set figures calculators_warned $warned
    dict set figures arrival_error_pct [dict get $result arrival_error]
    dict set figures spef_tap_error_pct [dict get $result tap_error]
    dict set figures inductance_cost_pct [dict get $result cost_size]
    return $figures
}

# worst ratios of the trunks of one driver
proc ::busladder::bench::trunk_figures {outcome} {
    set figures [dict create listed [dict get $outcome listed]]
    if {[dict get $outcome listed]} {
        return $figures
    }
    set rows {}
    dict set figures f_top_ghz [expr {[dict get $outcome top] / 1e9}]
    dict set figures band_ghz [expr {[dict get $outcome band] / 1e9}]
    dict set figures receiver_inv_6 [string match *__inv_6 [dict get $outcome receiver]]
    set charge [dict get $outcome receiver_capacitance]
    foreach key {rise fall liberty} {
        dict set figures receiver_${key}_ff [expr {[dict get $charge $key] * 1e15}]
    }
    foreach result [dict get $outcome results] {
        set name [dict get $result wire]
        dict set figures ${name}_mesh_branches [dict get $result mesh branches]
        dict set figures ${name}_mesh_error_pct [dict get $result mesh error]
        foreach row [dict get $result rows] {
            set label [string map {. p} [format %g [expr {[dict get $row length] * 1e3}]]]mm_[dict get $row edge]
            foreach variant $::busladder::trunk::variants {
                foreach quantity {delay slew} {
                    dict set figures ${name}_${label}_${variant}_${quantity}_ps [expr {[dict get $row ${variant}_$quantity] * 1e12}]
                }
            }
            dict set figures ${name}_${label}_sections [dict get $row sections]
            lappend rows $row
        }
        foreach quantity {delay slew} {
            dict set figures ${name}_${quantity}_ratio [dict get [::busladder::trunk::worst [dict get $result rows] ${quantity}_ratio] ${quantity}_ratio]
        }
    }
    foreach quantity {delay slew} {
        dict set figures ${quantity}_ratio [dict get [::busladder::trunk::worst $rows ${quantity}_ratio] ${quantity}_ratio]
    }
    return $figures
}

# drivers of the main job's trunks at a corner
# a driver runs where it passed the kit comparison and has no miss row, and one that is listed stays listed.
proc ::busladder::bench::trunk_drivers {study listed corner} {
    set running {}
    set left {}
    foreach result [dict get $study drivers results] {
        set cell [dict get $result cell]
        if {[::busladder::trunk::is_listed $listed $cell $corner] || ![dict get $result passed]} {
            lappend left $cell
        } else {
            lappend running $cell
        }
    }
    return [list $running $left]
}

# corner data that every trunk task of the main job reads
proc ::busladder::bench::trunk_context {corner study driver folder} {
    set name [dict get $corner name]
    set corners [lmap entry [::busladder::study::corners] {dict get $entry name}]
    set listed [::busladder::trunk::listed [::busladder::study::pending] $corners]
    set receiver [::busladder::trunk::receiver [::busladder::cells::library $driver] $name $listed]
    set netlist [dict get $study drivers netlist]
    set cells [lsort -unique [list $driver $receiver]]
    set devices [::busladder::cells::device_names [lmap cell $cells {dict get [::busladder::cells::subckt $netlist $cell] text}]]
    set models [::busladder::models::deck_lines $corner $devices]
    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    return [dict create receiver $receiver netlist $netlist models $models metals $metals \
        band [dict get $study top top] top [dict get $study drivers edges $driver f_top]]
}

# corner data of a task, with its sample wire at the band and the wire's ladder as the main job wrote it
proc ::busladder::bench::task_context {corner study driver metal width root folder} {
    set context [trunk_context $corner $study $driver $folder]
    set wire_name [::busladder::study::wire_name $metal $width]
    dict set context wire [::busladder::study::wire [dict get $context metals] $metal $width [dict get $context band]]
    dict set context wire_name $wire_name
    dict set context ladder [file join $root models [dict get $corner name] $wire_name.sp]
    return $context
}

# one trunk task of the main job, a driver on one sample wire at every length
# a wire whose ladder was not written, or a run that fails its settling check or a measure, is kept as a
# failure with its message, so that the report lists it and the other trunks go on.
proc ::busladder::bench::trunk_task {corner study driver metal width root folder} {
    set start [clock milliseconds]
    set name [dict get $corner name]
    set context [task_context $corner $study $driver $metal $width $root $folder]
    set metals [dict get $context metals]
    set wire [dict get $context wire]
    set wire_name [dict get $context wire_name]
    set ladder [dict get $context ladder]
    set result [dict create driver $driver receiver [dict get $context receiver] corner $name wire $wire_name \
        metal $metal width $width top [dict get $context top] failure "" rows {} over {}]
    if {![file exists $ladder]} {
        dict set result failure "no ladder of $wire_name was written at $name"
    } elseif {[catch {
        ::busladder::trunk::run $driver [dict get $context receiver] $name [dict get $context models] \
            [dict get $context netlist] $wire [::busladder::trunk::capacitance [dict get $metals $metal] $width] \
            $ladder [dict get $context top] $::busladder::trunk::lengths $folder
    } found options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ni {{BUSLADDER NGSPICE} {BUSLADDER TRUNK}}} {
            return -options $options $found
        }
        dict set result failure [regsub {^\w+: } $found {}]
    } else {
        set result [dict merge $result $found]
    }
    dict set result seconds_total [seconds $start]
    return $result
}

# whether a path is one of the sign-off sample's, the inv_6 pair on its wire and length
proc ::busladder::bench::ci_path {driver metal width length} {
    variable path_wire
    lassign $path_wire ci_metal ci_width ci_length
    return [expr {[::busladder::drivers::base $driver] eq "inv_6" && $metal eq $ci_metal
        && abs($width - $ci_width) <= 1e-9 * $ci_width && abs($length - $ci_length) <= 1e-9 * $ci_length}]
}

# one path task of the main job, a driver on one sample wire at every length
# each length is timed, missed on its arrival, past its limits, over the section cap or failed with its
# message, so that the report lists it and the other paths go on. A missed path has its receiver stage split,
# and fails where the parts do not add up. A path of the sign-off sample is also timed under every delay
# calculator. Only a missed path keeps its tap waveforms.
proc ::busladder::bench::path_task {corner study driver metal width root folder} {
    set start [clock milliseconds]
    set name [dict get $corner name]
    set context [task_context $corner $study $driver $metal $width $root $folder]
    set wire [dict get $context wire]
    set wire_name [dict get $context wire_name]
    set ladder [dict get $context ladder]
    set entries [lmap entry [dict get $study wires] {expr {[dict get $entry name] eq $wire_name ? $entry : [continue]}}]
    if {[llength $entries] != 1} {
        fail "the corner's results hold [llength $entries] wires named $wire_name, not one"
    }
    set entry [lindex $entries 0]
    set task [dict create driver $driver receiver [dict get $context receiver] corner $name wire $wire_name \
        metal $metal width $width top [dict get $context top] failure "" paths {}]
    if {![file exists $ladder]} {
        dict set task failure "no ladder of $wire_name was written at $name"
        dict set task seconds_total [seconds $start]
        return $task
    }
    set paths {}
    foreach length $::busladder::trunk::lengths {
        set label [string map {. p} [format %g [expr {$length * 1e3}]]]mm
        set found [dict create length $length]
        set calculators {}
        if {[ci_path $driver $metal $width $length]} {
            set calculators [::busladder::path::calculators $folder]
        }
        try {
            set result [::busladder::path::run $driver [dict get $context receiver] $name [dict get $context models] \
                [dict get $context netlist] $wire [dict get $entry capacitance] $ladder [dict get $entry top_r] \
                [dict get $entry top_l] [dict get $context top] $length [file join $folder $label] $calculators]
            set found [dict merge $result [dict create state outside]]
            if {[dict get $result timed]} {
                dict set found state [::busladder::path::verdict $result]
            }
            if {[dict get $found state] eq "missed"} {
                set split [::busladder::path::receiver_split $result [dict get $context models] [file join $folder $label split]]
                dict set found rows $split
                foreach row $split {
                    ::busladder::path::parts_hold [dict get $row split] \
                        "the receiver stage of the [dict get $row tap] output's [dict get $row edge]"
                }
            } elseif {[dict exists $found waveform]} {
                file delete [dict get $found waveform]
            }

            # a path that misses its arrival bound keeps its SPEF in the work folder only
            if {[dict get $found state] eq "timed"} {
                dict set found spef [::busladder::path::keep $result $root]
            }
        } trap {BUSLADDER SECTIONS} {message} {
            dict set found state over
            dict set found failure [regsub {^\w+: } $message {}]
        } on error {message options} {
            if {[lindex [dict get $options -errorcode] 0] ne "BUSLADDER"} {
                return -options $options $message
            }
            dict set found state failed
            dict set found failure [regsub {^\w+: } $message {}]
        }
        lappend paths $found
    }
    dict set task paths $paths
    dict set task seconds_total [seconds $start]
    return $task
}

# timed paths of one library in a corner's path tasks, those whose outputs hold a needed derate
proc ::busladder::bench::derate_paths {tasks library} {
    set found {}
    foreach task $tasks {
        if {[dict get $task failure] ne "" || [::busladder::cells::library [dict get $task driver]] ne $library} continue
        foreach path [dict get $task paths] {
            if {[dict exists $path needed_derate]} {
                lappend found $path
            }
        }
    }
    return $found
}

# late derate of one library at a corner of the main job, over every timed path of its drivers
# the paths are read from the corner's path tasks, and OpenSTA runs again in the task's own folder.
proc ::busladder::bench::derate_task {corner library folder} {
    set start [clock milliseconds]
    set tasks [lmap path [lsort [glob -nocomplain -directory [file join $folder paths] -- */*/result.dict]] {
        ::busladder::study::slurp $path
    }]
    set results [derate_paths $tasks $library]
    set found [dict create corner $corner library $library paths 0]
    if {[llength $results]} {
        set found [dict merge $found [::busladder::path::derate_run $results [file join $folder derate $library]]]
    }
    dict set found seconds_total [seconds $start]
    return $found
}

# receivers and the speed benchmark of a corner
# the ladder trunk and the trunk of the reference mesh itself run alone, each in a session of its own, and
# their wall times are compared.
proc ::busladder::bench::trunk_corner {corner study driver metal width length root folder} {
    set start [clock milliseconds]
    set name [dict get $corner name]
    set corners [lmap entry [::busladder::study::corners] {dict get $entry name}]
    set listed [::busladder::trunk::listed [::busladder::study::pending] $corners]
    set netlist [dict get $study drivers netlist]
    set receivers {}
    foreach library $::busladder::drivers::libraries {
        set receiver [::busladder::trunk::receiver $library $name $listed]
        set devices [::busladder::cells::device_names [list [dict get [::busladder::cells::subckt $netlist $receiver] text]]]
        set models [::busladder::models::deck_lines $corner $devices]
        dict set receivers $library [dict merge [dict create cell $receiver] \
            [::busladder::trunk::receiver_capacitance $receiver $name $models $netlist [file join $folder charge]]]
    }

    set context [task_context $corner $study $driver $metal $width $root $folder]
    set metals [dict get $context metals]
    set wire [dict get $context wire]
    set wire_name [dict get $context wire_name]
    set ladder [dict get $context ladder]
    set arguments [list $driver [dict get $context receiver] $name [dict get $context models] [dict get $context netlist] \
        $wire [::busladder::trunk::capacitance [dict get $metals $metal] $width] $ladder [dict get $context top] [list $length]]
    set speed [dict create driver $driver wire $wire_name length $length]
    foreach kind {ladder reference} options {{only ladder} {only filament mesh reference}} {
        set found [::busladder::trunk::run {*}$arguments [file join $folder speed_$kind] $options]
        dict set speed ${kind}_seconds [dict get $found seconds]
        dict set speed ${kind}_branches [expr {$kind eq "ladder" ? [ladder_branches $ladder] : [dict get $found mesh branches]}]
        dict set speed sections [dict get [lindex [dict get $found runs] 0] sections]
        dict set speed ${kind}_delay [lmap row [dict get $found rows] {dict get $row [expr {$kind eq "ladder" ? "ladder" : "filament"}]_delay}]
    }
    return [dict create corner $name receivers $receivers speed $speed seconds [seconds $start]]
}

# branch count of a written ladder, from its resistors
proc ::busladder::bench::ladder_branches {path} {
    return [llength [regexp -all -inline -line {^R\S+ } [::busladder::study::slurp $path]]]
}

# results of a finished run's corners, each with every trunk found in its folder
# the drivers left out of the trunks are worked out again from the corner's results and the listed cells.
proc ::busladder::bench::gathered {work names listed} {
    set results {}
    foreach name $names {
        set result [::busladder::study::slurp [file join $work $name result.dict]]
        set folder [file join $work $name trunks]
        dict set result trunks [lmap path [lsort [glob -nocomplain -directory $folder -- */*/result.dict]] {
            ::busladder::study::slurp $path
        }]
        dict set result trunk_corner [::busladder::study::slurp [file join $folder corner result.dict]]
        dict set result paths [lmap path [lsort [glob -nocomplain -directory [file join $work $name paths] -- */*/result.dict]] {
            ::busladder::study::slurp $path
        }]
        dict set result derate [lmap path [lsort [glob -nocomplain -directory [file join $work $name derate] -- */result.dict]] {
            ::busladder::study::slurp $path
        }]
        dict set result trunks_left [lindex [trunk_drivers $result $listed $name] 1]
        lappend results $result
    }
    return $results
}

# the paper's pair over its substrate
proc ::busladder::bench::paper_section {resistivity} {
    variable paper_pair
    set widths [dict get $paper_pair widths]
    set spacing [dict get $paper_pair spacing]
    set span [expr {[::tcl::mathop::+ {*}$widths] + $spacing * ([llength $widths] - 1)}]
    set sigma [expr {1.0 / [dict get $paper_pair resistivity]}]
    set conductors {}
    set left [expr {-$span / 2.0}]
    set k 0
    foreach width $widths {
        lappend conductors [list s[incr k] signal [expr {$left + $width / 2.0}] $width [dict get $paper_pair thickness] \
            [dict get $paper_pair oxide] $sigma]
        set left [expr {$left + $width + $spacing}]
    }
    return [::busladder::bus::section $conductors \
        [::busladder::bus::return_path $resistivity [dict get $paper_pair substrate_thickness]]]
}

# one entry of a bus solution, {frequency R L} for row i and column j counted from 1
proc ::busladder::bench::entry {points i j} {
    return [lmap point $points {
        list [lindex $point 0] [lindex $point 1 $i-1 $j-1] [lindex $point 2 $i-1 $j-1]
    }]
}

proc ::busladder::bench::at_frequency {points frequency} {
    foreach point $points {
        if {abs([lindex $point 0] / $frequency - 1.0) < 1e-9} {
            return $point
        }
    }
    fail "no point at [format %.4g $frequency] Hz"
}

# worst of signed errors, {value where}, the first kept on a tie
proc ::busladder::bench::worst_signed {errors} {
    if {![llength $errors]} {
        fail "no error to take the worst of"
    }
    set worst [lindex $errors 0]
    foreach error [lrange $errors 1 end] {
        if {abs([lindex $error 0]) > abs([lindex $worst 0])} {
            set worst $error
        }
    }
    return $worst
}

# the paper's pair against Table I's model, and its low-frequency inductance by hand
# resistance is held entry by entry and inductance by its fall from 1 MHz, since the table's L_1,0 and
# L_2,0 lie below the hand values of the stated cross-section.
proc ::busladder::bench::table_errors {points model hand frequencies} {
    set start $::busladder::band::start
    set resistance {}
    foreach k {1 2} {
        set ours [entry $points $k $k]
        set theirs [::busladder::levy::evaluate $model [expr {$k - 1}] [expr {$k - 1}] $frequencies]
        set errors {}
        foreach frequency $frequencies {
            set r [lindex [at_frequency $ours $frequency] 1]
            set r0 [lindex [at_frequency $theirs $frequency] 1]
            lappend errors [list [expr {100.0 * ($r - $r0) / $r0}] $frequency]
        }
        dict set resistance $k [worst_signed $errors]
    }

    set fall {}
    foreach {i j} {1 1 2 2 1 2} {
        set ours [entry $points $i $j]
        set theirs [::busladder::levy::evaluate $model [expr {$i - 1}] [expr {$j - 1}] [concat $start $frequencies]]
        set l_start [lindex [at_frequency $ours $start] 2]
        set model_start [lindex [at_frequency $theirs $start] 2]
        foreach frequency $frequencies {
            set ratio [expr {[lindex [at_frequency $ours $frequency] 2] / $l_start}]
            set model_ratio [expr {[lindex [at_frequency $theirs $frequency] 2] / $model_start}]
            lappend fall [list [expr {100.0 * ($ratio / $model_ratio - 1.0)}] "L$i$j at [format %.4g $frequency] Hz"]
        }
    }
    return [dict create r11 [dict get $resistance 1] r22 [dict get $resistance 2] l_fall [worst_signed $fall] \
        l_hand [hand_error $points $hand]]
}

# inductance at 1 MHz against the hand values, a mutual relative to the geometric mean of its self values
proc ::busladder::bench::hand_error {points hand} {
    set low [at_frequency $points $::busladder::band::start]
    set count [llength $hand]
    set errors {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j $i} {$j < $count} {incr j} {
            set scale [expr {sqrt([lindex $hand $i $i] * [lindex $hand $j $j])}]
            lappend errors [list [expr {100.0 * ([lindex $low 2 $i $j] - [lindex $hand $i $j]) / $scale}] "L[expr {$i + 1}][expr {$j + 1}]"]
        }
    }
    return [worst_signed $errors]
}

# substrate bench
proc ::busladder::bench::substrate {folder} {
    variable paper_pair
    set start $::busladder::band::start
    set top [dict get $paper_pair top]
    set held [dict get [::busladder::band::sets $top] held]
    set model [::busladder::loops::synthesise [::busladder::loops::table_one]]

    set section [paper_section [dict get $paper_pair low]]
    set low [::busladder::bus::reference [file join $folder low] pair_low $section [list $start] $held]
    set errors [table_errors [dict get $low points] $model [::busladder::bus::hand_inductance $section] $held]

    # the pair at 6 ohm cm, whose substrate skin effect the paper finds negligible
    set high [::busladder::bus::reference [file join $folder high] pair_high [paper_section [dict get $paper_pair high]] \
        [list $start] [list $top] {}]
    set l_start [lindex [at_frequency [dict get $high points] $start] 2 0 0]
    set l_top [lindex [at_frequency [dict get $high points] $top] 2 0 0]

    return [dict merge $errors [dict create low $low high $high top $top \
        high_fall [expr {100.0 * ($l_top / $l_start - 1.0)}]]]
}

proc ::busladder::bench::substrate_figures {outcome} {
    set low [dict get $outcome low]
    set top [dict get $outcome top]
    set at_top [at_frequency [dict get $low points] $top]
    set at_start [at_frequency [dict get $low points] $::busladder::band::start]
    return [dict create \
        r11_err_pct [expr {abs([lindex [dict get $outcome r11] 0])}] \
        r22_err_pct [expr {abs([lindex [dict get $outcome r22] 0])}] \
        l_fall_err_pct [expr {abs([lindex [dict get $outcome l_fall] 0])}] \
        l_hand_err_pct [expr {abs([lindex [dict get $outcome l_hand] 0])}] \
        l11_fall_6ohm_pct [expr {abs([dict get $outcome high_fall])}] \
        mesh_change_pct [dict get $low mesh_change] \
        width_change_pct [dict get $low width_change] \
        min_pivot_ratio [expr {min([dict get $low pivot], [dict get $outcome high pivot])}] \
        filaments [dict get $low counts all] \
        substrate_filaments [dict get $low counts substrate] \
        refined_filaments [dict get $low refined_counts all] \
        widened_filaments [dict get $low widened_counts all] \
        r11_top_ohm_per_cm [expr {[lindex $at_top 1 0 0] / 100.0}] \
        r22_top_ohm_per_cm [expr {[lindex $at_top 1 1 1] / 100.0}] \
        l11_low_nh_per_cm [expr {[lindex $at_start 2 0 0] * 1e7}] \
        l22_low_nh_per_cm [expr {[lindex $at_start 2 1 1] * 1e7}] \
        seconds [expr {[dict get $low seconds] + [dict get $outcome high seconds]}]]
}

# the sample pair over the ideal plane
proc ::busladder::bench::bus_section {metals sample} {
    set metal [dict get $sample metal]
    if {![dict exists $metals $metal]} {
        fail "the metal table has no $metal"
    }
    set data [dict get $metals $metal]
    set kinds [::busladder::bus::pattern [dict get $sample pattern]]
    set conductors [::busladder::bus::layout $kinds [dict get $sample width] [dict get $sample spacing] \
        [dict get $data thickness] [dict get $data height] [dict get $data sigma]]
    set resistivity [expr {[dict exists $sample resistivity] ? [dict get $sample resistivity] : ""}]
    set thickness [expr {[dict exists $sample substrate] ? [dict get $sample substrate] : ""}]
    return [::busladder::bus::section $conductors [::busladder::bus::return_path $resistivity $thickness]]
}

# bus bench
proc ::busladder::bench::bus {corner folder} {
    variable bus_sample
    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    set top [::busladder::study::top_frequency $corner $header $folder]
    set sets [::busladder::band::sets [dict get $top top]]
    set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]
    set section [bus_section $metals $bus_sample]
    set reference [::busladder::bus::reference [file join $folder bus] pair $section $frequencies [dict get $sets held]]
    dict set reference hand [hand_error [dict get $reference points] [::busladder::bus::hand_inductance $section]]
    return [dict create reference $reference top $top]
}

proc ::busladder::bench::bus_figures {outcome} {
    set reference [dict get $outcome reference]
    set top [dict get $outcome top top]
    set figures [dict create f_top_ghz [expr {$top / 1e9}] \
        mesh_change_pct [dict get $reference mesh_change] \
        l_hand_err_pct [expr {abs([lindex [dict get $reference hand] 0])}] \
        min_pivot_ratio [dict get $reference pivot] \
        filaments [dict get $reference counts all] \
        refined_filaments [dict get $reference refined_counts all]]
    foreach {label frequency} [list low $::busladder::band::start 1ghz 1e9 top $top] {
        set point [at_frequency [dict get $reference points] $frequency]
        foreach {i j} {1 1 1 2 2 2} {
            dict set figures r${i}${j}_${label}_ohm_per_mm [expr {[lindex $point 1 $i-1 $j-1] / 1e3}]
            dict set figures l${i}${j}_${label}_nh_per_mm [expr {[lindex $point 2 $i-1 $j-1] * 1e6}]
        }
    }
    dict set figures seconds [dict get $reference seconds]
    return $figures
}

# name of a sample bus
# ngspice takes a dot in a subcircuit name for a hierarchy separator, so 0.01 ohm cm is written 0p01.
proc ::busladder::bench::bus_name {sample} {
    set name [::busladder::study::wire_name [dict get $sample metal] [dict get $sample width]]
    append name _s[string map {. p} [format %g [expr {[dict get $sample spacing] * 1e6}]]]_[dict get $sample pattern]
    if {[dict exists $sample resistivity]} {
        append name _sub[format %g [expr {[dict get $sample substrate] * 1e6}]]um_[string map {. p} [format %g [expr {[dict get $sample resistivity] * 100.0}]]]ohmcm
    } else {
        append name _plane
    }
    return $name
}

# sample buses at a corner, the typical corner by its process
proc ::busladder::bench::bus_samples_at {corner} {
    variable bus_samples
    set chosen {}
    foreach sample $bus_samples {
        set where [dict get $sample corners]
        if {$where eq "all" || $where eq [dict get $corner process]} {
            lappend chosen $sample
        }
    }
    return $chosen
}

# one sample bus of the main job at a corner's band
# a bus whose solve fails is kept as a failure with its message, so that the report lists it.
proc ::busladder::bench::bus_task {corner study name folder} {
    set start [clock milliseconds]
    set sample {}
    foreach candidate [bus_samples_at $corner] {
        if {[bus_name $candidate] eq $name} {
            set sample $candidate
        }
    }
    if {$sample eq ""} {
        fail "no sample bus $name at [dict get $corner name]"
    }
    set header [::busladder::study::header $corner $folder]
    set metals [::busladder::tech::metals $header [dict get $corner temp]]
    set top [dict get $study top top]
    set sets [::busladder::band::sets $top]
    set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]
    set result [dict create name $name corner [dict get $corner name] sample $sample top $top failure ""]
    if {[catch {
        set section [bus_section $metals $sample]
        set reference [::busladder::bus::reference $folder bus $section $frequencies [dict get $sets held]]
        dict set reference hand [hand_error [dict get $reference points] [::busladder::bus::hand_inductance $section]]
        dict set result reference $reference
    } message]} {
        dict set result failure $message
    }
    dict set result seconds [seconds $start]
    return $result
}
