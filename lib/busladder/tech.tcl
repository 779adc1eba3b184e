package provide busladder::tech 0.1

namespace eval ::busladder::tech {
    variable metals {met1 met2 met3 met4 met5}
    variable kits {sky130A}
    variable micron 1e-6
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::busladder::tech::fail {message} {
    return -code error -errorcode {BUSLADDER TECH} "tech: $message"
}

proc ::busladder::tech::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::busladder::tech::is_number {value} {
    variable number
    return [regexp $number $value]
}

proc ::busladder::tech::kit_root {kit} {
    variable kits
    if {$kit ni $kits} {
        fail "kit $kit is not served, only [join $kits {, }] is"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        fail "kit $kit is missing, $root is not a folder"
    }
    return $root
}

# Magic technology file

proc ::busladder::tech::magic_lines {text} {
    set lines {}
    set pending ""
    set first 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$pending eq ""} {
            set first $number
        }
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1] " "
            continue
        }
        append pending $line
        set trimmed [string trim $pending]
        set pending ""
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        lappend lines $first $trimmed
    }
    return $lines
}

proc ::busladder::tech::magic_types {field} {
    regsub {/[^/]*$} $field "" field
    return [split [string map {( "" ) ""} $field] ,]
}

proc ::busladder::tech::magic_metals {path {style ngspice()}} {
    variable metals
    variable micron
    set text [slurp $path "Magic technology file"]
    if {![regexp {^([A-Za-z0-9_]+)(\([A-Za-z0-9_]*\))$} $style -> wanted variant]} {
        fail "$path: extract style $style is not of the form name(variant)"
    }

    # extract section of the selected style and variant
    set inside 0
    set seen 0
    set closed 0
    set current ""
    set declared {}
    set active *
    set found 0
    set heights {}
    set resists {}
    foreach {number line} [magic_lines $text] {
        if {!$inside} {
            if {$line eq "extract"} {
                if {$seen} {
                    fail "$path line $number: a second extract section"
                }
                set inside 1
                set seen 1
            }
            continue
        }
        if {$line eq "end"} {
            set inside 0
            set closed 1
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            style {
                set current [lindex $words 1]
                set declared {()}
                if {[lindex $words 2] eq "variants"} {
                    set declared [split [lindex $words 3] ,]
                }
                set active *
                if {$current eq $wanted} {
                    if {$variant ni $declared} {
                        fail "$path line $number: extract style $wanted has no variant $variant"
                    }
                    set found 1
                }
            }
            variants {
                set active [lindex $words 1]
                if {$active ne "*"} {
                    set active [split $active ,]
                }
            }
            height -
            resist {
                if {$current ne $wanted || ($active ne "*" && $variant ni $active)} {
                    continue
                }
                set keyword [lindex $words 0]
                foreach metal $metals {
                    set layer all[string map {met m} $metal]
                    if {$layer ni [magic_types [lindex $words 1]]} {
                        continue
                    }
                    if {[dict exists [set ${keyword}s] $metal]} {
                        set earlier [dict get [set ${keyword}s] $metal line]
                        fail "$path line $number: layer $layer ($metal) has a second $keyword line in style $style, the first is on line $earlier"
                    }
                    dict set ${keyword}s $metal [dict create line $number words $words]
                }
            }
        }
    }
    if {!$seen} {
        fail "$path has no extract section"
    }
    if {!$closed} {
        fail "$path: the extract section has no end line"
    }
    if {!$found} {
        fail "$path: extract style $wanted is missing"
    }

    # values per metal
    set result {}
    foreach metal $metals {
        set layer all[string map {met m} $metal]
        foreach keyword {height resist} {
            if {![dict exists [set ${keyword}s] $metal]} {
                fail "$path: layer $layer ($metal) has no $keyword line in style $style"
            }
        }

        set words [dict get $heights $metal words]
        set number [dict get $heights $metal line]
        if {[llength $words] != 4} {
            fail "$path line $number: height line of $layer ($metal) is not 'height types bottom thickness'"
        }
        lassign [lrange $words 2 3] bottom thick
        if {![is_number $bottom] || ![is_number $thick]} {
            fail "$path line $number: height line of $layer ($metal) holds '$bottom $thick', which is not a pair of numbers"
        }
        if {$thick <= 0} {
            fail "$path line $number: thickness of $layer ($metal) is $thick, not positive"
        }

        set words [dict get $resists $metal words]
        set number [dict get $resists $metal line]
        if {[llength $words] ni {3 4}} {
            fail "$path line $number: resist line of $layer ($metal) is not 'resist types/plane value'"
        }
        set milliohms_per_square [lindex $words 2]
        if {![is_number $milliohms_per_square]} {
            fail "$path line $number: resist value '$milliohms_per_square' of $layer ($metal) is not a number"
        }
        if {$milliohms_per_square <= 0} {
            fail "$path line $number: resist value of $layer ($metal) is $milliohms_per_square, not positive"
        }
        set ohms_per_square [expr {$milliohms_per_square * 1e-3}]

        dict set result $metal [dict create \
            height [expr {$bottom * $micron}] \
            thickness [expr {$thick * $micron}] \
            sheet_resistance $ohms_per_square]
    }
    return $result
}

# SPICE corner header and resistor models

proc ::busladder::tech::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string trimright [string range $line 0 $cut-1]]
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# every right-hand side given to name by a .param line
proc ::busladder::tech::spice_definitions {text name} {
    set values {}
    foreach line [spice_lines $text] {
        if {![regexp -nocase {^\.param\s} $line]} {
            continue
        }
        set start 0
        while {[regexp -nocase -indices -start $start "(?:\\s)${name}\\s*=(?!=)\\s*" $line match]} {
            set rest [string range $line [expr {[lindex $match 1] + 1}] end]
            if {[regexp -indices {\s+[A-Za-z_][A-Za-z0-9_]*\s*=(?!=)} $rest next]} {
                set rest [string range $rest 0 [expr {[lindex $next 0] - 1}]]
            }
            lappend values [string trim $rest]
            set start [expr {[lindex $match 1] + 1}]
        }
    }
    return $values
}

proc ::busladder::tech::spice_value {path text name metal} {
    set values [spice_definitions $text $name]
    if {[llength $values] == 0} {
        fail "$path: $name for $metal is not defined"
    }
    if {[llength $values] > 1} {
        fail "$path: $name for $metal is defined [llength $values] times"
    }
    return [lindex $values 0]
}

# each GAUSS draw is read as 0, which holds only because the header was checked for MC_PR_SWITCH = 0,
# and every number is made a double so that 1/2 gives 0.5 and not 0
proc ::busladder::tech::spice_evaluate {expression params where} {
    set text [string map {\{ " " \} " " ' " " \" " "} $expression]
    regsub -all -nocase {\ma?gauss\s*\([^()]*\)} $text " 0 " text
    set formula ""
    while {[set text [string trimleft $text]] ne ""} {
        if {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?} $text token]} {
            if {[regexp {^[A-Za-z_]} [string range $text [string length $token] end]]} {
                fail "$where: '$expression' holds a number with a scale suffix, which is not read"
            }
            append formula "double($token)"
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $text token]} {
            set key [string tolower $token]
            if {![dict exists $params $key]} {
                fail "$where: '$expression' uses $token, which the corner header does not set"
            }
            append formula "double([dict get $params $key])"
        } elseif {[regexp {^[-+*/()]} $text token]} {
            append formula $token
        } else {
            fail "$where: '$expression' is not a readable expression"
        }
        set text [string range $text [string length $token] end]
    }
    if {[catch {expr $formula} value]} {
        fail "$where: '$expression' does not evaluate ($value)"
    }
    return $value
}

proc ::busladder::tech::include_path {header number path} {
    set path [string trim $path "\"'"]
    if {[string match {$PDK_ROOT/*} $path]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "$header line $number: $path needs PDK_ROOT, which is not set"
        }
        set path $::env(PDK_ROOT)[string range $path 9 end]
    }
    if {[file pathtype $path] ne "absolute"} {
        fail "$header line $number: included file $path is neither absolute nor under \$PDK_ROOT"
    }
    if {![file isfile $path]} {
        fail "$header line $number: included file $path is missing"
    }
    return $path
}

proc ::busladder::tech::spice_resistors {header} {
    variable metals
    set text [slurp $header "corner header"]

    # header parameters and includes
    set params {}
    set includes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            if {![is_number $value]} {
                fail "$header line $number: parameter $name is '$value', which is not a number"
            }
            dict set params [string tolower $name] $value
        } elseif {[regexp -nocase {^\.include\s+(\S+)$} $line -> path]} {
            lappend includes [include_path $header $number $path]
        } elseif {![regexp -nocase {^\.(option|temp)\s} $line]} {
            fail "$header line $number: unparsed line '$line'"
        }
    }
    if {![dict exists $params mc_pr_switch]} {
        fail "$header: MC_PR_SWITCH is not set"
    }
    if {[dict get $params mc_pr_switch] != 0} {
        fail "$header: MC_PR_SWITCH is [dict get $params mc_pr_switch], and only 0 is read since the metal resistance would be a random draw"
    }

    # resistor model and corner parameter files
    set models {}
    set corners {}
    foreach path $includes {
        if {[file tail $path] eq "models_resistors.spice"} {
            lappend models $path
        } elseif {[regexp {^parameters_res_[a-z]+\.spice$} [file tail $path]]} {
            lappend corners $path
        }
    }
    foreach {what list} [list models_resistors.spice $models parameters_res_*.spice $corners] {
        if {[llength $list] != 1} {
            fail "$header: [llength $list] includes of $what, not one"
        }
    }
    set models [lindex $models 0]
    set corner [lindex $corners 0]
    set nominal [file join [file dirname $corner] parameters_res_nom.spice]
    set model_text [slurp $models "resistor model file"]
    set corner_text [slurp $corner "resistor parameter file"]
    set nominal_text [slurp $nominal "nominal resistor parameter file"]

    set result {}
    foreach metal $metals {
        set device sky130_fd_pr__res_generic_[string map {met m} $metal]
        set values {}
        foreach key {tc1 tc2} {
            set expression [spice_value $models $model_text $key$device $metal]
            dict set values $key [spice_evaluate $expression $params "$models, $key$device"]
        }
        foreach {key path body} [list rs_corner $corner $corner_text rs_nominal $nominal $nominal_text] {
            set expression [spice_value $path $body sw_${device}_rs $metal]
            set value [spice_evaluate $expression $params "$path, sw_${device}_rs"]
            if {$value <= 0} {
                fail "$path: sw_${device}_rs for $metal evaluates to $value, not positive"
            }
            dict set values $key $value
        }

        set lines [lsearch -all -inline -regexp -nocase [spice_lines $model_text] "^\\.model\\s+$device\\s"]
        if {[llength $lines] != 1} {
            fail "$models: [llength $lines] .model lines for $device ($metal), not one"
        }
        if {![regexp -nocase {\stref\s*=\s*(\S+)} [lindex $lines 0] -> tref] || ![is_number $tref]} {
            fail "$models: the .model line of $device ($metal) has no numeric tref"
        }
        dict set values tref $tref
        dict set result $metal $values
    }
    return $result
}

# technology LEF

proc ::busladder::tech::lef_metals {path} {
    variable metals
    variable micron
    set text [slurp $path "technology LEF"]
    regsub -all -line {#.*$} $text "" text

    set bodies {}
    set layer ""
    foreach line [split $text \n] {
        if {$layer eq ""} {
            if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> name] && $name in $metals} {
                if {[dict exists $bodies $name]} {
                    fail "$path: layer $name is defined twice"
                }
                set layer $name
                set body ""
            }
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $layer} {
            dict set bodies $layer $body
            set layer ""
        } else {
            append body $line "\n"
        }
    }
    if {$layer ne ""} {
        fail "$path: layer $layer has no END line"
    }

    # plain statements only, so the rows of a spacing table are not taken for WIDTH
    set patterns {
        rpersq    {RESISTANCE RPERSQ}
        thickness {THICKNESS}
        cpersq    {CAPACITANCE CPERSQDIST}
        edgecap   {EDGECAPACITANCE}
        minwidth  {WIDTH}
    }
    set result {}
    foreach metal $metals {
        if {![dict exists $bodies $metal]} {
            fail "$path: layer $metal is missing"
        }
        set raw {}
        foreach statement [split [dict get $bodies $metal] ";"] {
            set words [regexp -all -inline {\S+} $statement]
            dict for {key keywords} $patterns {
                if {[llength $words] == [llength $keywords] + 1
                        && [lrange $words 0 end-1] eq $keywords} {
                    if {[dict exists $raw $key]} {
                        fail "$path: layer $metal has a second $keywords statement"
                    }
                    set value [lindex $words end]
                    if {![is_number $value]} {
                        fail "$path: $keywords of layer $metal is '$value', which is not a number"
                    }
                    if {$value <= 0} {
                        fail "$path: $keywords of layer $metal is $value, not positive"
                    }
                    dict set raw $key $value
                }
            }
        }
        dict for {key keywords} $patterns {
            if {![dict exists $raw $key]} {
                fail "$path: layer $metal has no $keywords statement"
            }
        }

        # ohm, micron, pF/um^2 and pF/um
        set picofarad 1e-12
        dict set result $metal [dict create \
            rpersq [dict get $raw rpersq] \
            thickness [expr {[dict get $raw thickness] * $micron}] \
            cpersq [expr {[dict get $raw cpersq] * $picofarad / ($micron * $micron)}] \
            edgecap [expr {[dict get $raw edgecap] * $picofarad / $micron}] \
            minwidth [expr {[dict get $raw minwidth] * $micron}]]
    }
    return $result
}

# combined metal data

proc ::busladder::tech::metals {header temperature {kit sky130A}} {
    variable metals
    if {![is_number $temperature]} {
        fail "temperature '$temperature' is not a number"
    }
    set root [kit_root $kit]
    set magic [magic_metals [file join $root libs.tech magic $kit.tech] ngspice()]
    set spice [spice_resistors $header]
    set lef [lef_metals [file join $root libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]]

    set result {}
    foreach metal $metals {
        set thickness [dict get $magic $metal thickness]
        set rs_nominal [dict get $magic $metal sheet_resistance]
        foreach key {tc1 tc2 tref} {
            set $key [dict get $spice $metal $key]
        }
        set rs_ratio [expr {[dict get $spice $metal rs_corner] / [dict get $spice $metal rs_nominal]}]
        set delta [expr {$temperature - $tref}]
        set rs [expr {$rs_nominal * $rs_ratio * (1.0 + $tc1 * $delta + $tc2 * $delta * $delta)}]
        if {$rs <= 0} {
            fail "$header: sheet resistance of $metal at $temperature C is $rs, not positive"
        }
        set lef_rpersq [dict get $lef $metal rpersq]
        set lef_thickness [dict get $lef $metal thickness]

        dict set result $metal [dict create \
            height [dict get $magic $metal height] \
            thickness $thickness \
            rs_nominal $rs_nominal \
            tc1 $tc1 \
            tc2 $tc2 \
            tref $tref \
            rs_ratio $rs_ratio \
            rs $rs \
            sigma [expr {1.0 / ($rs * $thickness)}] \
            cpersq [dict get $lef $metal cpersq] \
            edgecap [dict get $lef $metal edgecap] \
            minwidth [dict get $lef $metal minwidth] \
            lef_rpersq $lef_rpersq \
            lef_thickness $lef_thickness \
            rs_vs_lef_pct [expr {100.0 * abs($rs_nominal - $lef_rpersq) / $lef_rpersq}] \
            thickness_vs_lef_pct [expr {100.0 * abs($thickness - $lef_thickness) / $lef_thickness}]]
    }
    return $result
}

# cross-section data that no corner changes
# a wire's width is checked with these before any corner header is written.
proc ::busladder::tech::geometry {{kit sky130A}} {
    variable metals
    set root [kit_root $kit]
    set magic [magic_metals [file join $root libs.tech magic $kit.tech] ngspice()]
    set lef [lef_metals [file join $root libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]]
    set result {}
    foreach metal $metals {
        dict set result $metal [dict create thickness [dict get $magic $metal thickness] \
            height [dict get $magic $metal height] minwidth [dict get $lef $metal minwidth]]
    }
    return $result
}

proc ::busladder::tech::skin_depth {sigma frequency} {
    variable mu0
    foreach {name value} [list conductivity $sigma frequency $frequency] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "skin depth: $name '$value' is not a positive number"
        }
    }
    return [expr {1.0 / sqrt(acos(-1) * $frequency * $mu0 * $sigma)}]
}

# corner header for standalone runs

proc ::busladder::tech::corner_header {corner {kit sky130A}} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            fail "corner header: the corner has no $key"
        }
    }
    set name [dict get $corner name]
    set process [dict get $corner process]
    foreach key {vdd temp} {
        if {![is_number [dict get $corner $key]]} {
            fail "corner header for $name: $key '[dict get $corner $key]' is not a number"
        }
    }
    if {![regexp {^[a-z]+$} $process]} {
        fail "corner header for $name: process '$process' is not a process name"
    }

    set combined [file join [kit_root $kit] libs.tech combined]
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_nom.spice \
        continuous/parameters_cap_nom.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/res_typical__cap_typical.spice \
        rescap/res_typical__cap_typical__lin.spice]

    set lines [list "* $name"]
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    foreach file $files {
        set path [file join $combined {*}[split $file /]]
        if {![file isfile $path]} {
            fail "corner header for $name: $path is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return "[join $lines \n]\n"
}
