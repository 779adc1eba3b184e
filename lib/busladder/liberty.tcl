package provide busladder::liberty 0.1

namespace eval ::busladder::liberty {
    variable cache {}
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::busladder::liberty::fail {message} {
    return -code error -errorcode {BUSLADDER LIBERTY} "liberty: $message"
}

# the kit's Liberty of a cell's library at a corner
proc ::busladder::liberty::path {cell corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set root $::env(PDK_ROOT)
    if {![regexp {^sky130_fd_sc_(hd|hdll)__\w+$} $cell -> library]} {
        fail "$cell belongs to neither sky130_fd_sc_hd nor sky130_fd_sc_hdll"
    }
    switch -- $library {
        hd { return [file join $root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib] }
        hdll { return [file join $root sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__$corner.lib.gz] }
    }
}

proc ::busladder::liberty::text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "Liberty [file tail $path] is missing ($path)"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[file extension $path] eq ".gz"} {
        if {[catch {zlib gunzip $data} data]} {
            fail "Liberty [file tail $path] does not unpack: $data"
        }
    }
    return [encoding convertfrom utf-8 $data]
}

# tokens and groups

proc ::busladder::liberty::tokens {text where} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {[regexp -start $position -indices {\S} $text found]} {
        set position [lindex $found 0]
        set char [string index $text $position]
        if {$char eq "\""} {
            set close [string first "\"" $text [expr {$position + 1}]]
            if {$close < 0} {
                fail "$where has a string that is never closed"
            }
            lappend tokens [list s [string range $text [expr {$position + 1}] [expr {$close - 1}]]]
            set position [expr {$close + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list p $char]
            incr position
        } elseif {[regexp -start $position -indices {\A[^\s(){}:;,"]+} $text word]} {
            lappend tokens [list w [string range $text {*}$word]]
            set position [expr {[lindex $word 1] + 1}]
        } else {
            fail "$where has an unreadable character '$char'"
        }
    }
    return $tokens
}

# statements from a token list into a group dict of attributes, complex attributes and subgroups
proc ::busladder::liberty::statements {tokens indexVar where {closing 0}} {
    upvar 1 $indexVar index
    set group [dict create attributes {} complex {} groups {}]
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] kind value
        if {$kind eq "p" && $value eq "\}"} {
            if {!$closing} {
                fail "$where has an unbalanced closing brace"
            }
            incr index
            return $group
        }
        if {$kind eq "p" && $value eq ";"} {
            incr index
            continue
        }
        if {$kind ne "w"} {
            fail "$where has '$value' where a name was expected"
        }
        set name $value
        incr index
        lassign [lindex $tokens $index] kind value
        if {$kind eq "p" && $value eq ":"} {
            incr index
            lassign [lindex $tokens $index] kind value
            if {$kind ni {w s}} {
                fail "$where: attribute $name has no value"
            }
            dict set group attributes $name $value
            incr index
            lassign [lindex $tokens $index] kind value
            if {$kind eq "p" && $value eq ";"} {
                incr index
            }
            continue
        }
        if {!($kind eq "p" && $value eq "(")} {
            fail "$where: $name is followed by '$value'"
        }
        incr index
        set arguments {}
        while {1} {
            if {$index >= $count} {
                fail "$where: the arguments of $name are never closed"
            }
            lassign [lindex $tokens $index] kind value
            incr index
            if {$kind eq "p" && $value eq ")"} break
            if {$kind eq "p" && $value eq ","} continue
            if {$kind eq "p"} {
                fail "$where: the arguments of $name hold '$value'"
            }
            lappend arguments $value
        }
        lassign [lindex $tokens $index] kind value
        if {$kind eq "p" && $value eq "\{"} {
            incr index
            set body [statements $tokens index $where 1]
            dict lappend group groups [dict merge $body [dict create type $name arguments $arguments]]
        } else {
            dict lappend group complex $name $arguments
            if {$kind eq "p" && $value eq ";"} {
                incr index
            }
        }
    }
    if {$closing} {
        fail "$where has a group that is never closed"
    }
    return $group
}

proc ::busladder::liberty::parse {text where} {
    set index 0
    return [statements [tokens $text $where] index $where]
}

# subgroups of a type, and of a name where one is given
proc ::busladder::liberty::subgroups {group type {name ""}} {
    set found {}
    foreach sub [dict get $group groups] {
        if {[dict get $sub type] ne $type} continue
        if {$name ne "" && [lindex [dict get $sub arguments] 0] ne $name} continue
        lappend found $sub
    }
    return $found
}

proc ::busladder::liberty::attribute {group name where} {
    if {![dict exists $group attributes $name]} {
        fail "$where has no $name"
    }
    return [dict get $group attributes $name]
}

proc ::busladder::liberty::value {word where} {
    variable number
    set word [string trim $word]
    if {![regexp $number $word]} {
        fail "$where: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# library header and cells

proc ::busladder::liberty::scale {unit where kind} {
    set units [dict get {time {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} capacitance {f 1 mf 1e-3 uf 1e-6 nf 1e-9 pf 1e-12 ff 1e-15}} $kind]
    if {![regexp {^\s*([0-9.]+)\s*([A-Za-z]+)\s*$} $unit -> count prefix]
        || ![dict exists $units [string tolower $prefix]] || ![string is double -strict $count]} {
        fail "$where has an unreadable $kind unit '$unit'"
    }
    return [expr {$count * [dict get $units [string tolower $prefix]]}]
}

# a library read once a process, keyed by path, size and time of change
proc ::busladder::liberty::library {path} {
    variable cache
    set path [file normalize $path]
    if {![file isfile $path]} {
        fail "Liberty [file tail $path] is missing ($path)"
    }
    set key [list $path [file size $path] [file mtime $path]]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set text [text $path]
    set where "Liberty [file tail $path]"
    if {![regexp -indices {\mlibrary\s*\([^)]*\)\s*\{} $text opening]} {
        fail "$where holds no library group"
    }
    if {![regexp -indices -start [lindex $opening 1] {\mcell\s*\(} $text first]} {
        fail "$where holds no cell"
    }
    set header [parse [string range $text [expr {[lindex $opening 1] + 1}] [expr {[lindex $first 0] - 1}]] $where]

    set units [dict create time [scale [attribute $header time_unit $where] $where time]]
    if {![dict exists $header complex capacitive_load_unit]} {
        fail "$where has no capacitive_load_unit"
    }
    lassign [dict get $header complex capacitive_load_unit] count unit
    dict set units capacitance [expr {[value $count "$where capacitive_load_unit"] * [scale 1$unit $where capacitance]}]

    set thresholds {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                  slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_fall slew_derate_from_library} {
        dict set thresholds $name [value [attribute $header $name $where] "$where $name"]
    }
    if {!([dict get $thresholds slew_derate_from_library] > 0)} {
        fail "$where has a slew derate of [dict get $thresholds slew_derate_from_library]"
    }
    foreach edge {rise fall} {
        set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
        set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
        if {!(0 <= $lower && $lower < $upper && $upper <= 100)} {
            fail "$where: slew thresholds $lower and $upper percent of the $edge are out of order"
        }
    }
    set templates {}
    foreach template [subgroups $header lu_table_template] {
        set variables {}
        foreach key {variable_1 variable_2} {
            if {[dict exists $template attributes $key]} {
                lappend variables [dict get $template attributes $key]
            }
        }
        dict set templates [lindex [dict get $template arguments] 0] $variables
    }

    # cell groups are parsed when asked for, since the libraries hold hundreds
    set cells {}
    foreach {whole name} [regexp -all -indices -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $text] {
        set cell [string range $text {*}$name]
        if {[dict exists $cells $cell]} {
            fail "$where holds cell $cell twice"
        }
        dict set cells $cell [lindex $whole 1]
    }
    set result [dict create path $path name [file tail $path] text $text units $units thresholds $thresholds \
        templates $templates cells $cells]
    dict set cache $key $result
    return $result
}

proc ::busladder::liberty::cell {library name} {
    set where "Liberty [dict get $library name]"
    if {![dict exists $library cells $name]} {
        fail "$where has no cell $name"
    }
    set text [dict get $library text]
    set open [dict get $library cells $name]
    set depth 0
    set position $open
    set end -1
    while {[regexp -indices -start $position {[{}]} $text brace]} {
        set position [lindex $brace 0]
        if {[string index $text $position] eq "\{"} {
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                set end $position
                break
            }
        }
        incr position
    }
    if {$end < 0} {
        fail "$where: cell $name is never closed"
    }
    return [parse [string range $text [expr {$open + 1}] [expr {$end - 1}]] "$where, cell $name"]
}

proc ::busladder::liberty::pin {cell name where} {
    set pins [subgroups $cell pin $name]
    if {[llength $pins] != 1} {
        fail "$where has no single pin $name"
    }
    return [lindex $pins 0]
}

# when expressions

# a Liberty boolean of pins, with ! and a trailing ' for not, & * or a space for and, | + for or
proc ::busladder::liberty::holds {expression state where} {
    set text [string trim $expression]
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&*|+'()]|\S} $text]
    set index 0
    set result [when_or $tokens index $state $where $expression]
    if {$index != [llength $tokens]} {
        fail "$where: unreadable when '$expression'"
    }
    return $result
}

proc ::busladder::liberty::when_or {tokens indexVar state where expression} {
    upvar 1 $indexVar index
    set value [when_and $tokens index $state $where $expression]
    while {[lindex $tokens $index] in {| +}} {
        incr index
        set right [when_and $tokens index $state $where $expression]
        set value [expr {$value || $right}]
    }
    return $value
}

proc ::busladder::liberty::when_and {tokens indexVar state where expression} {
    upvar 1 $indexVar index
    set value [when_not $tokens index $state $where $expression]
    while {1} {
        set token [lindex $tokens $index]
        if {$token in {& *}} {
            incr index
        } elseif {$token eq "" || $token in {| + )}} {
            break
        }
        set right [when_not $tokens index $state $where $expression]
        set value [expr {$value && $right}]
    }
    return $value
}

proc ::busladder::liberty::when_not {tokens indexVar state where expression} {
    upvar 1 $indexVar index
    set token [lindex $tokens $index]
    if {$token eq "!"} {
        incr index
        set value [expr {![when_not $tokens index $state $where $expression]}]
    } elseif {$token eq "("} {
        incr index
        set value [when_or $tokens index $state $where $expression]
        if {[lindex $tokens $index] ne ")"} {
            fail "$where: unbalanced when '$expression'"
        }
        incr index
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        if {![dict exists $state $token]} {
            fail "$where: when '$expression' asks for pin $token, whose level the bench does not set"
        }
        set value [expr {[dict get $state $token] ? 1 : 0}]
        incr index
    } else {
        fail "$where: unreadable when '$expression'"
    }
    while {[lindex $tokens $index] eq "'"} {
        set value [expr {!$value}]
        incr index
    }
    return $value
}

# timing arcs and tables

proc ::busladder::liberty::numbers {words scale where} {
    set values {}
    foreach word [split [join $words ,] ,] {
        if {[string trim $word] eq ""} continue
        lappend values [expr {[value $word $where] * $scale}]
    }
    return $values
}

# a table in seconds, its indexes in seconds and farads
proc ::busladder::liberty::table {library group where} {
    set template [lindex [dict get $group arguments] 0]
    if {![dict exists $library templates $template]} {
        fail "$where uses template $template, which the library does not define"
    }
    set variables [dict get $library templates $template]
    if {$variables ne {input_net_transition total_output_net_capacitance}} {
        fail "$where: template $template has the variables '$variables', not the input transition and the load"
    }
    set time [dict get $library units time]
    set farad [dict get $library units capacitance]
    foreach key {index_1 index_2 values} {
        if {![dict exists $group complex $key]} {
            fail "$where has no $key"
        }
    }
    set slews [numbers [dict get $group complex index_1] $time "$where index_1"]
    set loads [numbers [dict get $group complex index_2] $farad "$where index_2"]
    set rows {}
    foreach row [dict get $group complex values] {
        lappend rows [numbers [list $row] $time "$where values"]
    }
    if {[llength $rows] != [llength $slews]} {
        fail "$where has [llength $rows] rows of values for [llength $slews] input transitions"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            fail "$where has a row of [llength $row] values for [llength $loads] loads"
        }
    }
    foreach axis [list $slews $loads] {
        if {[llength $axis] < 2} {
            fail "$where has an index of fewer than two values"
        }
        for {set k 1} {$k < [llength $axis]} {incr k} {
            if {!([lindex $axis $k] > [lindex $axis $k-1])} {
                fail "$where has an index that does not rise"
            }
        }
    }
    return [dict create slews $slews loads $loads values $rows]
}

# the combinational arc from input to output whose when holds at the side-input levels
proc ::busladder::liberty::arc {library cellname input output state} {
    variable tables
    set where "Liberty [dict get $library name], $cellname"
    set cell [cell $library $cellname]
    set pin [pin $cell $output $where]
    pin $cell $input $where
    set found {}
    foreach timing [subgroups $pin timing] {
        if {![dict exists $timing attributes related_pin] || [dict get $timing attributes related_pin] ne $input} continue
        set type combinational
        if {[dict exists $timing attributes timing_type]} {
            set type [dict get $timing attributes timing_type]
        }
        if {$type ne "combinational"} continue
        if {[dict exists $timing attributes when]
            && ![holds [dict get $timing attributes when] $state "$where arc $input to $output"]} continue
        lappend found $timing
    }
    if {[llength $found] != 1} {
        return -code error -errorcode {BUSLADDER LIBERTY STATE} \
            "liberty: $where has [llength $found] combinational arcs from $input to $output whose when holds at [list $state], not one"
    }
    set timing [lindex $found 0]
    set sense [attribute $timing timing_sense "$where arc $input to $output"]
    if {$sense ni {positive_unate negative_unate}} {
        fail "$where: the arc from $input to $output is $sense, not unate"
    }
    set result [dict create cell $cellname input $input output $output sense [lindex [split $sense _] 0]]
    foreach name $tables {
        set groups [subgroups $timing $name]
        if {[llength $groups] != 1} {
            fail "$where: the arc from $input to $output has no single $name table"
        }
        dict set result $name [table $library [lindex $groups 0] "$where $name"]
    }
    set capacitance 0.0
    if {[dict exists $pin attributes capacitance]} {
        set capacitance [expr {[value [dict get $pin attributes capacitance] "$where pin $output"] * [dict get $library units capacitance]}]
    }
    dict set result output_capacitance $capacitance
    dict set result three_state [dict exists $pin attributes three_state]
    foreach {key name} {function function enable three_state} {
        dict set result $key [expr {[dict exists $pin attributes $name] ? [dict get $pin attributes $name] : ""}]
    }
    return $result
}

# whether the output follows the input at the side-input levels, driven at both input levels
proc ::busladder::liberty::sensitized {arc state} {
    set where "[dict get $arc cell] pin [dict get $arc output]"
    if {[dict get $arc function] eq ""} {
        fail "$where has no function"
    }
    set values {}
    foreach level {0 1} {
        set levels [dict merge $state [dict create [dict get $arc input] $level]]
        if {[dict get $arc enable] ne "" && [holds [dict get $arc enable] $levels "$where three_state"]} {
            return 0
        }
        lappend values [holds [dict get $arc function] $levels "$where function"]
    }
    return [expr {[lindex $values 0] != [lindex $values 1]}]
}

# lookup and medians

# index of the interval used at x, the first or last one outside the grid
proc ::busladder::liberty::interval {axis x} {
    set last [expr {[llength $axis] - 2}]
    for {set k 0} {$k < $last} {incr k} {
        if {$x < [lindex $axis $k+1]} break
    }
    set low [lindex $axis $k]
    set high [lindex $axis $k+1]
    return [list $k [expr {($x - $low) / double($high - $low)}]]
}

# bilinear inside the grid, linear from the nearest interval outside it
proc ::busladder::liberty::lookup {table slew load} {
    foreach {name value} [list "input transition" $slew load $load] {
        if {![string is double -strict $value] || $value != $value} {
            fail "lookup: $name '$value' is not a number"
        }
    }
    lassign [interval [dict get $table slews] $slew] i t
    lassign [interval [dict get $table loads] $load] j u
    set values [dict get $table values]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i $j+1]
    set v10 [lindex $values $i+1 $j]
    set v11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $t) * (1 - $u) * $v00 + (1 - $t) * $u * $v01 + $t * (1 - $u) * $v10 + $t * $u * $v11}]
}

proc ::busladder::liberty::median {values what} {
    if {![llength $values]} {
        fail "no value of $what to take the median of"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            fail "$what '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# full-swing input ramp of a table's input transition, at the library's thresholds and derate
proc ::busladder::liberty::ramp {library slew edge} {
    set thresholds [dict get $library thresholds]
    set span [expr {([dict get $thresholds slew_upper_threshold_pct_$edge] - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
    return [expr {$slew * [dict get $thresholds slew_derate_from_library] / $span}]
}

# a table transition from a measured threshold-to-threshold time
proc ::busladder::liberty::transition {library measured} {
    return [expr {$measured / [dict get $library thresholds slew_derate_from_library]}]
}
