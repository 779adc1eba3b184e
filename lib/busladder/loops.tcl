package provide busladder::loops 0.1
package require busladder::matrix
package require busladder::levy
package require busladder::band
package require busladder::ngspice
package require busladder::filament
package require busladder::study

namespace eval ::busladder::loops {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable table_one [file join $root tests fixtures table1.txt]

    # Table I is solved from 1 MHz to 100 GHz
    variable table_top 1.0e11
    variable table_poles 3
    variable units {nH/cm 1e-7 ohm/cm 100.0}
    variable names {
        L_1,0 L_2,0 R_1,0 R_2,0 M_12
        L_s,1 R_s,1 L_s,2 R_s,2 L_s,3 R_s,3
        M_1s,1 M_1s,2 M_1s,3 M_2s,1 M_2s,2 M_2s,3
    }

    variable orders {1 2 3 4}

    # the line that ngspice prints for an indefinite inductance matrix
    variable indefinite {is not positive definite}
}

proc ::busladder::loops::fail {message} {
    return -code error -errorcode {BUSLADDER LOOPS} "loops: $message"
}

# Table I in SI units per metre
proc ::busladder::loops::table_one {{path ""}} {
    variable table_one
    variable units
    variable names
    if {$path eq ""} {
        set path $table_one
    }
    if {![file readable $path]} {
        fail "the Table I file [file tail $path] is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            fail "[file tail $path] line $number is not a name, a value and a unit: $line"
        }
        lassign $words name value unit
        if {$name ni $names} {
            fail "[file tail $path] line $number names no parameter of Table I: $name"
        }
        if {[dict exists $table $name]} {
            fail "[file tail $path] gives $name twice"
        }
        if {![dict exists $units $unit]} {
            fail "[file tail $path] line $number has the unit '$unit', not nH/cm or ohm/cm"
        }
        if {[string index $name 0] eq "R" ? $unit ne "ohm/cm" : $unit ne "nH/cm"} {
            fail "[file tail $path] gives $name in $unit"
        }
        if {![::busladder::ngspice::number $value] || !($value > 0.0)} {
            fail "[file tail $path] gives $name as '$value', not a positive number"
        }
        dict set table $name [expr {$value * [dict get $units $unit]}]
    }
    foreach name $names {
        if {![dict exists $table $name]} {
            fail "[file tail $path] has no $name"
        }
    }
    return $table
}

# loop model of Table I
proc ::busladder::loops::synthesise {table} {
    set loops {}
    foreach i {1 2 3} {
        lappend loops [dict create r [dict get $table R_s,$i] l [dict get $table L_s,$i] \
            mutuals [list [dict get $table M_1s,$i] [dict get $table M_2s,$i]]]
    }
    return [dict create resistances [list [dict get $table R_1,0] [dict get $table R_2,0]] \
        coupling [list [list [dict get $table L_1,0] [dict get $table M_12]] [list [dict get $table M_12] [dict get $table L_2,0]]] \
        loops $loops]
}

# parameters of a two-conductor model by the names of Table I
# loops are numbered by falling resistance, as in the table.
proc ::busladder::loops::parameters {model} {
    set values [dict create L_1,0 [lindex [dict get $model coupling] 0 0] L_2,0 [lindex [dict get $model coupling] 1 1] \
        R_1,0 [lindex [dict get $model resistances] 0] R_2,0 [lindex [dict get $model resistances] 1] \
        M_12 [lindex [dict get $model coupling] 0 1]]
    set i 1
    foreach loop [lsort -decreasing -command ::busladder::levy::compare_loops [dict get $model loops]] {
        dict set values L_s,$i [dict get $loop l]
        dict set values R_s,$i [dict get $loop r]
        dict set values M_1s,$i [lindex [dict get $loop mutuals] 0]
        dict set values M_2s,$i [lindex [dict get $loop mutuals] 1]
        incr i
    }
    return $values
}

# z11, z21, z12 and z22 of a two-conductor subcircuit in one AC run
# the run goes on where ngspice finds the inductance matrix indefinite, and the count of those lines comes
# back with the responses, so that the bench reports a non-passive netlist as a figure.
proc ::busladder::loops::coupled_impedance {folder name text frequencies} {
    variable indefinite
    set analyses {}
    foreach sweep [::busladder::band::plan $frequencies] {
        lappend analyses $sweep "wrdata $name.txt v(a1) v(a2) v(b1) v(b2)"
    }
    set deck [::busladder::ngspice::fill coupled_impedance.sp [dict create name $name \
        subckt [string trimright $text] analyses [join $analyses \n]]]
    file mkdir $folder
    file delete [file join $folder $name.txt]
    set log [::busladder::ngspice::run $folder $name $deck [list $indefinite]]
    return [dict create responses [coupled_table [file join $folder $name.txt] $frequencies] \
        indefinite [::busladder::ngspice::count $log $indefinite]]
}

# AC result file of the coupled deck
proc ::busladder::loops::coupled_table {path frequencies} {
    foreach row [::busladder::ngspice::table $path 9] {
        set ran([format %.9e [lindex $row 0]]) $row
    }
    set result [dict create z11 {} z21 {} z12 {} z22 {}]
    foreach frequency $frequencies {
        set key [format %.9e $frequency]
        if {![info exists ran($key)]} {
            fail "[file tail $path] holds no result at $frequency Hz"
        }
        set omega [expr {2.0 * acos(-1.0) * $frequency}]
        foreach name {z11 z21 z12 z22} column {1 3 5 7} {
            set real [lindex $ran($key) $column]
            set imaginary [lindex $ran($key) [expr {$column + 1}]]
            dict lappend result $name [list $frequency $real [expr {$imaginary / $omega}]]
        }
    }
    return $result
}

# Table I synthesised and solved
proc ::busladder::loops::table_data {folder {path ""}} {
    variable table_top
    set table [table_one $path]
    set model [synthesise $table]
    set pivot [::busladder::levy::passive $model "Table I model"]
    set text [::busladder::levy::subckt table_one $model {in1 in2 out1 out2 gnd} \
        [list "loops of Table I, values per metre"]]
    set sets [::busladder::band::sets $table_top]
    set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]
    set solved [coupled_impedance $folder table_one $text $frequencies]
    return [dict create table $table pivot $pivot sets $sets responses [dict get $solved responses] \
        indefinite [dict get $solved indefinite]]
}

# points of a response at the given frequencies
proc ::busladder::loops::subset {response frequencies} {
    foreach point $response {
        set found([format %.9e [lindex $point 0]]) $point
    }
    set points {}
    foreach frequency $frequencies {
        set key [format %.9e $frequency]
        if {![info exists found($key)]} {
            fail "no point at $frequency Hz"
        }
        lappend points $found($key)
    }
    return $points
}

# Table I refitted and compared
# the self impedances and the mutual share one set of poles, and the loops keep the table's L_s.
proc ::busladder::loops::table_fit {data} {
    variable table_poles
    set table [dict get $data table]
    foreach i {2 3} {
        if {[dict get $table L_s,$i] != [dict get $table L_s,1]} {
            fail "the loops of Table I differ in L_s, and one chosen L_s serves them all"
        }
    }
    set tuning [dict get $data sets tuning]
    set responses {}
    foreach name {z11 z22 z12} {
        lappend responses [subset [dict get $data responses $name] $tuning]
    }
    set fit [::busladder::levy::fit $responses $table_poles]
    set model [::busladder::levy::loops [::busladder::levy::expand $fit] 2 [dict get $table L_s,1]]
    set pivot [::busladder::matrix::pivot_ratio [::busladder::levy::inductances $model] "refitted Table I inductance matrix"]

    set recovered [parameters $model]
    set errors {}
    foreach name [dict keys $table] {
        if {[string match L_s,* $name]} continue
        dict set errors $name [expr {100.0 * ([dict get $recovered $name] - [dict get $table $name]) / [dict get $table $name]}]
    }
    lassign [worst $errors] worst_name worst

    # the recovered model against the solved self impedances on the held-out set
    set held [dict get $data sets held]
    set fit_error 0.0
    foreach name {z11 z22} a {0 1} {
        set errors_z [::busladder::study::errors [::busladder::levy::evaluate $model $a $a $held] \
            [subset [dict get $data responses $name] $held] $held]
        set fit_error [expr {max($fit_error, abs([dict get $errors_z r]), abs([dict get $errors_z l]))}]
    }
    return [dict create model $model recovered $recovered errors $errors worst $worst worst_name $worst_name \
        pivot $pivot iterations [dict get $fit iterations] fit_error $fit_error mismatch [dict get $model mismatch]]
}

# name and signed value of the largest error, the first of equal sizes
proc ::busladder::loops::worst {errors} {
    if {![dict size $errors]} {
        fail "no parameter error to compare"
    }
    set worst_name {}
    dict for {name error} $errors {
        if {![string is double -strict $error] || $error != $error} {
            fail "the error of $name is '$error', not a number"
        }
        if {$worst_name eq "" || abs($error) > abs($worst)} {
            set worst $error
            set worst_name $name
        }
    }
    return [list $worst_name $worst]
}

# loop model of one wire against its reference
# each loop count is fitted on the tuning set alone. The fewest loops within the tuning bound are chosen,
# as for the ladder, and a count whose fit fails or is not passive is dropped and listed.
proc ::busladder::loops::wire_fit {name reference sets folder} {
    variable orders
    set tuning [subset $reference [dict get $sets tuning]]
    set held [dict get $sets held]
    set scores {}
    set fits {}
    set dropped {}
    set table {}
    foreach order $orders {
        if {[catch {
            set fit [::busladder::levy::fit [list $tuning] $order]
            set expansion [::busladder::levy::expand $fit]
            set l0 [dict get [lindex [dict get $expansion responses] 0] l0]
            set model [::busladder::levy::loops $expansion 1 $l0]
            set pivot [::busladder::levy::passive $model "$order-loop model of $name"]
        } message options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "BUSLADDER"} {
                return -options $options $message
            }
            dict set dropped $order $message
            lappend table [list $order {} {} $message]
            continue
        }
        set errors [::busladder::study::errors [::busladder::levy::evaluate $model 0 0 [dict get $sets tuning]] \
            $tuning [dict get $sets tuning]]
        set score [expr {max(abs([dict get $errors r]), abs([dict get $errors l]))}]
        dict set scores $order [dict create branches $order score $score]
        dict set fits $order [dict create model $model pivot $pivot iterations [dict get $fit iterations]]
        lappend table [list $order $score [dict get $fit iterations] {}]
    }
    if {![dict size $scores]} {
        return [dict create name $name accepted 0 loops {} dropped $dropped candidates $table \
            failure "no loop count gives a settled, passive fit"]
    }
    set order [::busladder::study::choose $scores]
    set chosen [dict get $fits $order]
    set model [dict get $chosen model]

    # the written netlist itself is solved on the held-out set
    set text [::busladder::levy::subckt ${name}_loops $model {in out gnd}]
    set response [dict get [::busladder::filament::impedance $folder loops [list ${name}_loops $text] $held] ${name}_loops]
    set errors [::busladder::study::errors $response $reference $held]
    return [dict create name $name loops $order model $model pivot [dict get $chosen pivot] \
        iterations [dict get $chosen iterations] tuning_error [dict get $scores $order score] \
        r_err [dict get $errors r] r_at [dict get $errors r_at] l_err [dict get $errors l] l_at [dict get $errors l_at] \
        held_errors [::busladder::study::pointwise $response $reference $held] \
        accepted [::busladder::study::within $errors] text $text dropped $dropped candidates $table failure {}]
}

# accepted loop models only, beside the ladder
proc ::busladder::loops::write_model {result corner top folder} {
    if {![dict get $result accepted]} {
        return ""
    }
    set directory [file join $folder models [dict get $corner name]]
    set name [dict get $result name]
    set path [file join $directory $name.loops.sp]
    ::busladder::study::guard $path $top
    file mkdir $directory
    set model [dict get $result model]
    set comments [list "$name at [dict get $corner name], [::busladder::study::top_text $top]" \
        "[dict get $result loops] current loops fitted to the filament reference, smallest Cholesky pivot [format %.4g [dict get $result pivot]]" \
        "values per metre, scaled by the length parameter in metres"]
    set text [::busladder::levy::subckt ${name}_loops $model {in out gnd} $comments]
    set handle [open $path w]
    puts -nonewline $handle [::busladder::knet::per_length $text]
    close $handle
    return $path
}
