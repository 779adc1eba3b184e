package provide busladder::trunk 0.1
package require busladder::study
package require busladder::drivers
package require busladder::knet

namespace eval ::busladder::trunk {
    variable fraction 20
    variable most_sections 40
    variable lengths {0.75e-3 1.5e-3 3e-3 5e-3}
    variable ci_lengths {1.5e-3 5e-3}
    variable variants {ladder filament rc}
    variable edges {rise fall}

    # error bound of the ladder against the filament wire
    variable bound_pct 5.0
    variable least_bound 2e-12

    # transient filament mesh, from the accepted mesh coarsened by a factor at a time
    variable mesh_pct 1.0
    variable coarsening 1.15

    # the far end must be this fraction of the supply from its rail before the next input edge
    variable settle 0.01
    variable start 50e-12

    # the largest time step is the physical ramp over this count
    variable steps_per_ramp 40.0

    # receivers in order of choice
    variable receivers {clkbuf_4 inv_6}
}

proc ::busladder::trunk::fail {message} {
    return -code error -errorcode {BUSLADDER TRUNK} "trunk: $message"
}

proc ::busladder::trunk::positive {name value} {
    if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        fail "$name '$value' is not a finite positive number"
    }
}

# capacitance per metre
proc ::busladder::trunk::capacitance {metal width} {
    if {[catch {dict size $metal}]} {
        fail "the metal '$metal' is not a dictionary"
    }
    foreach key {cpersq edgecap} {
        if {![dict exists $metal $key]} {
            fail "the metal has no $key"
        }
    }
    positive width $width
    positive "area capacitance" [dict get $metal cpersq]
    positive "edge capacitance" [dict get $metal edgecap]
    return [expr {[dict get $metal cpersq] * $width + 2.0 * [dict get $metal edgecap]}]
}

# phase constant on the wire
# this is the imaginary part of the principal root of (R + jwL) jwC. The real part a of the product is
# negative, so |a + jb| - a is a sum and keeps its digits even where R is far below wL.
proc ::busladder::trunk::beta {resistance inductance capacitance frequency} {
    foreach name {resistance inductance capacitance frequency} {
        positive $name [set $name]
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set a [expr {-$omega * $omega * $inductance * $capacitance}]
    set b [expr {$omega * $resistance * $capacitance}]
    set beta [expr {sqrt((hypot($a, $b) - $a) / 2.0)}]
    if {!($beta > 0.0) || $beta == Inf} {
        fail "phase constant $beta of R $resistance, L $inductance, C $capacitance at $frequency Hz is out of range"
    }
    return $beta
}

# sections of one trunk
# most caps the count, and the whole-wire writer lifts the cap with Inf.
proc ::busladder::trunk::sections {resistance inductance capacitance frequency length {most ""}} {
    variable fraction
    variable most_sections
    if {$most eq ""} {
        set most $most_sections
    }
    set beta [beta $resistance $inductance $capacitance $frequency]
    positive length $length
    set section [expr {2.0 * acos(-1) / ($fraction * $beta)}]
    set ratio [expr {$length / $section}]
    if {$ratio == Inf} {
        fail "length $length m is beyond counting in sections of $section m"
    }

    # the ceiling is taken 1e-9 short, so that a length of a whole number of sections counts that number.
    # The section itself is rounded, and the bare ceiling could add one.
    set count [expr {max(1, entier(ceil($ratio * (1.0 - 1e-9))))}]
    if {$count > $most} {
        return -code error -errorcode {BUSLADDER SECTIONS} \
            "trunk: length $length m needs $count sections, more than $most"
    }
    return [dict create beta $beta section $section count $count]
}

# section counts of trunk lengths
proc ::busladder::trunk::plan {resistance inductance capacitance frequency lengths} {
    if {[catch {llength $lengths} size] || $size == 0} {
        fail "no trunk lengths in '$lengths'"
    }
    set rows {}
    foreach length $lengths {
        try {
            set count [dict get [sections $resistance $inductance $capacitance $frequency $length] count]
        } trap {BUSLADDER SECTIONS} {} {
            set count over
        }
        lappend rows [list $length $count]
    }
    return $rows
}

# error ratio of the ladder against the filament wire
proc ::busladder::trunk::ratio {ladder filament} {
    variable bound_pct
    variable least_bound
    foreach {name value} [list ladder $ladder filament $filament] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail "the $name time '$value' is not a number"
        }
    }
    set bound [expr {max($bound_pct / 100.0 * abs($filament), $least_bound)}]
    return [expr {abs($ladder - $filament) / $bound}]
}

# row with the greatest value of a key
proc ::busladder::trunk::worst {rows key} {
    set found {}
    foreach row $rows {
        if {[catch {dict get $row $key} value] || ![string is double -strict $value] || $value != $value} {
            fail "a trunk row has no number for $key"
        }
        if {$found eq "" || $value > [dict get $found $key]} {
            set found $row
        }
    }
    if {$found eq ""} {
        fail "no trunk row to take the worst $key from"
    }
    return $found
}

# listed cells and their corners
# a miss row of a cell must name the cell and a corner of the specification as miss:CELL/CORNER, with its
# reason, and any other form of a cell's row fails, so that a row typed wrong cannot let a cell through.
proc ::busladder::trunk::listed {rows corners} {
    set cells {}
    dict for {key reason} $rows {
        if {![regexp {^miss:(sky130_\w+)(.*)$} $key -> cell rest]} continue
        if {![regexp {^/(\S+)$} $rest -> corner] || $corner ni $corners} {
            fail "the pending row '$key' does not name a corner of [join $corners {, }] as miss:CELL/CORNER"
        }
        if {[string trim $reason] eq ""} {
            fail "the pending row '$key' gives no reason"
        }
        dict lappend cells $cell $corner
    }
    return $cells
}

proc ::busladder::trunk::is_listed {listed cell corner} {
    return [expr {[dict exists $listed $cell] && $corner in [dict get $listed $cell]}]
}

# receiver of a library at a corner, the first of the receivers that is not listed there
proc ::busladder::trunk::receiver {library corner listed} {
    variable receivers
    foreach base $receivers {
        set cell [::busladder::drivers::name $library $base]
        if {![is_listed $listed $cell $corner]} {
            return $cell
        }
    }
    fail "every receiver of $library ([join $receivers {, }]) is listed at $corner"
}

# transient filament mesh
# the accepted mesh is coarsened step by step, and the mesh with the fewest branches whose R and L lie within
# the bound of the accepted mesh's over the driver's band is taken, in one AC run with the accepted mesh.
proc ::busladder::trunk::transient_mesh {wire top folder} {
    variable coarsening
    lassign [list [dict get $wire width] [dict get $wire thickness] [dict get $wire height]] w t h
    set sigma [dict get $wire sigma]
    set accepted [reference_mesh $wire]
    set smallest [dict get $accepted smallest]
    set reference [dict get $accepted bars]

    set subckts [list reference [dict get [::busladder::filament::subckt reference $reference $sigma] text]]
    set meshes {}
    set last [llength $reference]
    set size $smallest
    while {$size < max($w, $t)} {
        set size [expr {$size * $coarsening}]
        set bars [::busladder::filament::mesh $w $t $h $size]
        if {[llength $bars] >= $last} continue
        set last [llength $bars]
        set name mesh$last
        if {[catch {::busladder::filament::subckt $name $bars $sigma} sub options]} {
            if {[lrange [dict get $options -errorcode] 0 1] ne {BUSLADDER MATRIX}} {
                return -options $options $sub
            }
            continue
        }
        lappend subckts $name [dict get $sub text]
        dict set meshes $name [dict create bars $bars smallest $size]
    }

    set sets [::busladder::band::sets $top]
    set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]
    set responses [::busladder::filament::impedance $folder meshes $subckts $frequencies]
    dict for {name mesh} $meshes {
        set found [::busladder::study::errors [dict get $responses $name] [dict get $responses reference] $frequencies]
        dict set meshes $name error [expr {max(abs([dict get $found r]), abs([dict get $found l]))}]
    }
    set chosen [coarsest [dict remove $accepted branches] $meshes]
    set last [lindex [dict get $responses reference] end]
    return [dict merge $chosen [dict create branches [llength [dict get $chosen bars]] \
        reference_branches [llength $reference] top $top top_r [lindex $last 1] top_l [lindex $last 2] \
        candidates [dict size $meshes]]]
}

# the mesh of fewest branches within the bound, the accepted mesh where none is
# each candidate is {bars ... error PERCENT} by name, and of two with as many branches the first is kept.
proc ::busladder::trunk::coarsest {accepted meshes} {
    variable mesh_pct
    set chosen $accepted
    dict for {name mesh} $meshes {
        if {![dict exists $mesh bars] || ![dict exists $mesh error] || ![string is double -strict [dict get $mesh error]]
                || [dict get $mesh error] != [dict get $mesh error]} {
            fail "the mesh $name has no bars or no error"
        }
        set error [dict get $mesh error]
        if {$error <= $mesh_pct && [llength [dict get $mesh bars]] < [llength [dict get $chosen bars]]} {
            set chosen [dict merge $mesh [dict create name $name]]
        }
    }
    return $chosen
}

# the accepted mesh of the reference
proc ::busladder::trunk::reference_mesh {wire} {
    lassign [list [dict get $wire width] [dict get $wire thickness] [dict get $wire height]] w t h
    set smallest [::busladder::filament::accepted $w $t $h]
    set bars [::busladder::filament::mesh $w $t $h $smallest]
    return [dict create name reference bars $bars smallest $smallest error 0.0 branches [llength $bars]]
}

# section subcircuits of the filament and RC wires, per metre and scaled by the length parameter
proc ::busladder::trunk::filament_section {name bars sigma} {
    set matrix [::busladder::filament::folded_inductance $bars]
    ::busladder::matrix::cholesky $matrix "loop inductance of $name"
    set text [::busladder::knet::branches $name {in out gnd} $bars $sigma $matrix \
        [list "transient filament mesh, [llength $bars] branches" "values per metre, scaled by the length parameter in metres"]]
    return [::busladder::knet::per_length $text]
}

proc ::busladder::trunk::rc_section {name width thickness sigma} {
    foreach {what value} [list width $width thickness $thickness conductivity $sigma] {
        positive $what $value
    }
    set resistance [expr {1.0 / ($sigma * $width * $thickness)}]
    return [join [list "* DC resistance only, per metre and scaled by the length parameter in metres" \
        ".subckt $name in out gnd length=1e-4" \
        "R1 in out {length*[::busladder::knet::number $resistance]}" \
        ".ends $name"] \n]\n
}

# one wire variant between two nodes, in sections with half of each section's C at each end
proc ::busladder::trunk::wire_lines {label section count length capacitance near far} {
    positive length $length
    positive capacitance $capacitance
    if {![string is integer -strict $count] || $count < 1} {
        fail "a wire needs a whole number of sections, not '$count'"
    }
    set piece [expr {$length / $count}]
    set share [expr {$capacitance * $piece}]
    set nodes [list $near]
    for {set k 1} {$k < $count} {incr k} {
        lappend nodes ${label}_n$k
    }
    lappend nodes $far
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "x${label}_s$k [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k] 0 $section length=[::busladder::knet::number $piece]"
    }
    for {set k 0} {$k <= $count} {incr k} {
        set value [expr {$k == 0 || $k == $count ? $share / 2.0 : $share}]
        lappend lines "c${label}_$k [lindex $nodes $k] 0 [::busladder::knet::number $value]"
    }
    return $lines
}

# edge spacing of a trunk from its driver's kit tables at the trunk's whole capacitance
# the far end lags the lumped load of the tables by the wire's own diffusion, so four times the wire's RC
# is added to the settling time of the drivers bench.
proc ::busladder::trunk::hold {setup load wire_resistance wire_capacitance} {
    set arc [dict get $setup arc]
    set library [dict get $setup library]
    set index [::busladder::drivers::physical_index $library]
    set values {}
    foreach table $::busladder::drivers::tables {
        dict set values $table [::busladder::liberty::lookup [dict get $arc $table] $index \
            [expr {$load + [dict get $setup own]}]]
    }
    set ramp [::busladder::drivers::physical_ramp $library rise]
    set settle [::busladder::cells::settle_time $library $values $ramp \
        [::busladder::drivers::physical_ramp $library fall] $::busladder::drivers::least_hold]
    return [dict create hold [expr {$settle + 4.0 * $wire_resistance * $wire_capacitance}] values $values ramp $ramp]
}

# input capacitance of a receiver by charge over swing, beside its Liberty's
proc ::busladder::trunk::receiver_capacitance {receiver corner models netlist folder} {
    set pins [::busladder::drivers::pins $receiver]
    set nets [::busladder::cells::driver_nets $pins in free]
    dict unset nets [dict get $pins input]
    set charge [::busladder::cells::charge $receiver [dict get $pins input] $nets $corner $models $netlist $folder \
        charge_$receiver]
    return [dict merge $charge [dict create liberty [pin_capacitance $receiver $corner]]]
}

proc ::busladder::trunk::pin_capacitance {cell corner} {
    set library [::busladder::liberty::library [::busladder::liberty::path $cell $corner]]
    set input [dict get [::busladder::drivers::pins $cell] input]
    set pin [::busladder::liberty::pin [::busladder::liberty::cell $library $cell] $input "receiver $cell"]
    if {![dict exists $pin attributes capacitance]} {
        fail "receiver $cell has no input capacitance in its Liberty"
    }
    return [expr {[::busladder::liberty::value [dict get $pin attributes capacitance] "receiver $cell"] \
        * [dict get $library units capacitance]}]
}

# the one subcircuit of a written model file
proc ::busladder::trunk::model_name {path} {
    set found [regexp -all -inline -line {^\.subckt (\S+)} [::busladder::study::slurp $path]]
    if {[llength $found] != 2} {
        fail "[file tail $path] holds [expr {[llength $found] / 2}] subcircuits, not one"
    }
    return [lindex $found 1]
}

# far-end edges of the input's rise and fall
proc ::busladder::trunk::far_edges {sense} {
    return [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
}

# measures and settling checks of one length
# the far end is checked where the input's fall begins and at the end of the run, and a far end off its rail
# prints an error line, which fails the run and gives no number.
proc ::busladder::trunk::control_lines {deck k label sense vdd thresholds variants times} {
    variable settle
    lassign $times step stop second

    # one step past the last check, so that it falls inside the run
    set lines [list "source $deck" [format "tran %.6e %.6e 0 %.6e" $step [expr {$stop + $step}] $step]]
    set middle [format %.6g [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]]
    set after [format %.6e $second]
    foreach variant $variants {
        set far v(far_$variant)
        foreach edge [far_edges $sense] input {rise fall} delay {"" " td=$after"} {
            set low [format %.6g [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]]
            set high [format %.6g [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]]
            set out [format %.6g [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}]]
            set delay [subst $delay]
            lappend lines "meas tran ${variant}_${edge}_delay_$k trig v(in) val=$middle $input=1$delay targ $far val=$out $edge=1$delay"
            if {$edge eq "rise"} {
                lappend lines "meas tran ${variant}_${edge}_slew_$k trig $far val=$low rise=1$delay targ $far val=$high rise=1$delay"
            } else {
                lappend lines "meas tran ${variant}_${edge}_slew_$k trig $far val=$high fall=1$delay targ $far val=$low fall=1$delay"
            }
        }
        lassign [far_edges $sense] first
        foreach check {first last} at [list $second $stop] rail [expr {$first eq "rise" ? [list $vdd 0] : [list 0 $vdd]}] {
            set name ${variant}_${check}_$k
            lappend lines [format "meas tran %s find %s at=%.6e" $name $far $at] \
                [format "if abs(%s - %.6g) > %.6g" $name $rail [expr {$settle * $vdd}]] \
                [format "echo trunk error: the far end of the %s wire of %s is at \$&%s V, not within %g percent of %g V at %.4g ns" \
                    $variant $label $name [expr {100 * $settle}] $rail [expr {$at * 1e9}]] \
                end
        }
    }
    lappend lines "destroy all" remcirc
    return $lines
}

# trunks of one driver on one wire, every length in one ngspice session
# a length that needs more sections than the cap is listed and not run. Of the options, a list under
# only lists the variants that run, and mesh reference puts the accepted mesh in place of the transient one.
proc ::busladder::trunk::run {driver receiver corner models netlist wire capacitance ladder top lengths folder {options {}}} {
    variable start
    variable steps_per_ramp
    file mkdir $folder
    set folder [file normalize $folder]
    set vdd [dict get $models vdd]
    set name [::busladder::study::wire_name [dict get $wire metal] [dict get $wire width]]
    set setup [::busladder::drivers::setup $driver $corner]
    set library [dict get $setup library]
    set thresholds [dict get $library thresholds]
    set sense [dict get $setup sense]
    set variants [expr {[dict exists $options only] ? [dict get $options only] : $::busladder::trunk::variants}]
    foreach variant $variants {
        if {$variant ni $::busladder::trunk::variants} {
            fail "no wire variant '$variant'"
        }
    }
    set started [clock milliseconds]

    # wire sections
    set mesh [transient_mesh $wire $top [file join $folder mesh]]
    if {[dict exists $options mesh] && [dict get $options mesh] eq "reference"} {
        set mesh [dict merge $mesh [reference_mesh $wire]]
    }
    set mesh_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set model [model_name $ladder]
    set sections [file join $folder $name.sections.sp]
    set handle [open $sections w]
    puts $handle "* sections of $name for the trunks of $driver"
    if {"filament" in $variants} {
        puts -nonewline $handle [filament_section ${name}_filament [dict get $mesh bars] [dict get $wire sigma]]
    }
    if {"rc" in $variants} {
        puts -nonewline $handle [rc_section ${name}_rc [dict get $wire width] [dict get $wire thickness] [dict get $wire sigma]]
    }
    close $handle
    set found [::busladder::cells::copy $netlist [list $driver $receiver] [file join $folder cells.sp]]
    set load [pin_capacitance $receiver $corner]
    set resistance [expr {1.0 / ([dict get $wire sigma] * [dict get $wire width] * [dict get $wire thickness])}]

    set ramp [::busladder::drivers::physical_ramp $library rise]
    set fall_ramp [::busladder::drivers::physical_ramp $library fall]
    set step [expr {$ramp / $steps_per_ramp}]
    set control {}
    set runs {}
    set over {}
    set k 0
    foreach length $lengths {
        set label [format "%g mm" [expr {$length * 1e3}]]
        try {
            set plan [sections [dict get $mesh top_r] [dict get $mesh top_l] $capacitance $top $length]
        } trap {BUSLADDER SECTIONS} {message} {
            lappend over [dict create length $length reason [regsub {^trunk: } $message {}]]
            continue
        }
        set count [dict get $plan count]
        set timing [hold $setup [expr {$capacitance * $length + $load}] [expr {$resistance * $length}] \
            [expr {$capacitance * $length}]]
        set spacing [dict get $timing hold]
        set stop [expr {$start + 2.0 * $spacing}]
        set pulse [list 0 [format %.6g $vdd] [format %.6e $start] [format %.6e $ramp] [format %.6e $fall_ramp] \
            [format %.6e [expr {$spacing - $ramp}]] [format %.6e [expr {4.0 * $spacing}]]]

        set blocks {ladder "" filament "" rc ""}
        foreach variant $variants {
            set section [dict get [list ladder $model filament ${name}_filament rc ${name}_rc] $variant]
            set lines [list [::busladder::cells::instance x${variant}_driver $driver [dict get $found $driver ports] \
                [::busladder::cells::driver_nets [dict get $setup pins] in near_$variant]]]
            lappend lines {*}[wire_lines $variant $section $count $length $capacitance near_$variant far_$variant]
            lappend lines [::busladder::cells::instance x${variant}_receiver $receiver [dict get $found $receiver ports] \
                [::busladder::cells::driver_nets [::busladder::drivers::pins $receiver] far_$variant out_$variant]]
            dict set blocks $variant [join $lines \n]
        }
        set deck [file join $folder [format "trunk_%s.sp" [string map {. p} [format %g [expr {$length * 1e3}]]]]]
        set text [::busladder::ngspice::fill trunk.sp [dict merge [list driver $driver receiver $receiver wire $name \
            length $label corner $corner models [dict get $models text] cells [file join $folder cells.sp] \
            ladder_model [file normalize $ladder] sections $sections vdd $vdd pulse [join $pulse { }]] $blocks]]
        set handle [open $deck w]
        puts -nonewline $handle $text
        close $handle
        lappend control {*}[control_lines [file tail $deck] $k $label $sense $vdd $thresholds $variants \
            [list $step $stop [expr {$start + $spacing}]]]
        lappend runs [dict create k $k length $length sections $count section [dict get $plan section] \
            beta [dict get $plan beta] hold $spacing stop $stop load [expr {$capacitance * $length + $load}]]
        incr k
    }

    set seconds ""
    set rows {}
    if {[llength $runs]} {
        set session trunks_${corner}_[regsub {^sky130_fd_sc_} $driver ""]_$name
        set begin [clock milliseconds]
        set log [::busladder::ngspice::run $folder $session [::busladder::ngspice::fill trunk_session.sp \
            [list driver $driver receiver $receiver wire $name corner $corner lengths [join $control \n]]]]
        set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
        set rows [rows $log $runs $sense $variants]
    }
    return [dict create driver $driver receiver $receiver corner $corner wire $name metal [dict get $wire metal] \
        width [dict get $wire width] top $top sense $sense derate [dict get $library thresholds slew_derate_from_library] \
        mesh [dict remove $mesh bars] mesh_seconds $mesh_seconds seconds $seconds runs $runs over $over rows $rows \
        ramp $ramp receiver_load $load variants $variants]
}

# rows of one length and far-end edge, with the error ratios of the ladder
proc ::busladder::trunk::rows {log runs sense variants} {
    set rows {}
    foreach run $runs {
        set k [dict get $run k]
        foreach edge [far_edges $sense] {
            set row [dict create length [dict get $run length] edge $edge sections [dict get $run sections]]
            foreach variant $variants {
                set found [::busladder::ngspice::measures $log [list ${variant}_${edge}_delay_$k ${variant}_${edge}_slew_$k]]
                dict set row ${variant}_delay [dict get $found ${variant}_${edge}_delay_$k]
                dict set row ${variant}_slew [dict get $found ${variant}_${edge}_slew_$k]
            }
            if {"ladder" in $variants && "filament" in $variants} {
                foreach quantity {delay slew} {
                    dict set row ${quantity}_ratio [ratio [dict get $row ladder_$quantity] [dict get $row filament_$quantity]]
                }
            }
            lappend rows $row
        }
    }
    return $rows
}
