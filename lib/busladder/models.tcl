package provide busladder::models 0.1

namespace eval ::busladder::models {
    variable library {sky130A libs.tech ngspice sky130.lib.spice}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::busladder::models::fail {message} {
    return -code error -errorcode {BUSLADDER MODELS} "models: $message"
}

proc ::busladder::models::library_path {} {
    variable library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's ngspice model library cannot be found"
    }
    set path [file join $::env(PDK_ROOT) {*}$library]
    if {![file isfile $path]} {
        fail "the kit's ngspice model library $path is missing"
    }
    return $path
}

proc ::busladder::models::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# statements with + continuations joined, comment lines dropped
proc ::busladder::models::statements {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+" && [llength $result]} {
            lset result end "[lindex $result end]\n$line"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc ::busladder::models::included {statement folder} {
    if {![regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)["']?\s*$} $statement -> path]} {
        return ""
    }
    return [file normalize [file join $folder $path]]
}

# a corner's process section of the library
proc ::busladder::models::section {process} {
    set path [library_path]
    if {![regexp {^[a-z_]+$} $process]} {
        fail "process '$process' is not a section name"
    }
    set inside 0
    set found 0
    set lines {}
    foreach statement [statements [slurp $path "model library"]] {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".lib" && [lindex $words 1] eq $process} {
            if {$found} {
                fail "[file tail $path] holds section $process twice"
            }
            set inside 1
            set found 1
            continue
        }
        if {$inside && $keyword eq ".endl"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $statement
        }
    }
    if {!$found} {
        fail "[file tail $path] has no section for process $process"
    }
    if {$inside} {
        fail "section $process of [file tail $path] has no .endl"
    }
    return [dict create path $path lines $lines]
}

# model lines for the given devices, such as nfet_01v8
# the section's MOSFET file is followed one level. Of its includes only the files named after a device are
# kept, and of the shared file that sets the scale only its options, parameters and parameter files. Every
# path is the kit's own, never retyped.
proc ::busladder::models::device_lines {process devices} {
    if {![llength $devices]} {
        fail "no device to take models for"
    }
    set section [section $process]
    set folder [file dirname [dict get $section path]]
    set lines {}
    set mosfets {}
    foreach statement [dict get $section lines] {
        set path [included $statement $folder]
        if {$path eq ""} {
            if {[regexp -nocase {^\s*\.param\s} $statement]} {
                lappend lines $statement
            }
            continue
        }
        if {[file tail $path] eq "$process.spice"} {
            lappend mosfets $path
        }
    }
    if {[llength $mosfets] != 1} {
        fail "section $process includes [llength $mosfets] MOSFET files named $process.spice, not one"
    }
    set mosfets [lindex $mosfets 0]

    set found {}
    set shared 0
    set device_lines {}
    foreach statement [statements [slurp $mosfets "MOSFET corner file"]] {
        set path [included $statement [file dirname $mosfets]]
        if {$path eq ""} continue
        set tail [file tail $path]
        if {$tail eq "all.spice"} {
            incr shared
            lappend lines {*}[shared_lines $path]
            continue
        }
        foreach device $devices {
            if {[string match "sky130_fd_pr__${device}__*" $tail]} {
                if {![file isfile $path]} {
                    fail "[file tail $mosfets] includes $path, which is missing"
                }
                lappend device_lines ".include \"$path\""
                dict lappend found $device $tail
            }
        }
    }
    if {$shared != 1} {
        fail "[file tail $mosfets] includes all.spice $shared times, not once"
    }
    foreach device $devices {
        if {![dict exists $found $device]} {
            fail "section $process has no model file of $device"
        }
    }
    return [concat $lines $device_lines]
}

proc ::busladder::models::shared_lines {path} {
    set lines {}
    foreach statement [statements [slurp $path "shared model file"]] {
        set include [included $statement [file dirname $path]]
        if {$include ne ""} {
            if {[file tail [file dirname $include]] eq "parameters"} {
                if {![file isfile $include]} {
                    fail "[file tail $path] includes $include, which is missing"
                }
                lappend lines ".include \"$include\""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.(option|param)\s} $statement]} {
            lappend lines $statement
        }
    }
    return $lines
}

# process, temperature and supply of a corner
# under signoff they are signoff's own, in place of the model lines of its corner header.
proc ::busladder::models::conditions {corner} {
    variable number
    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        set values {}
        foreach {key name} {process SIGNOFF_PROCESS temp SIGNOFF_TEMP vdd SIGNOFF_VDD} {
            if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
                fail "$name is not set under signoff"
            }
            dict set values $key [string trim $::env($name)]
        }
        set where "signoff's corner"
    } else {
        set values {}
        foreach key {process temp vdd} {
            if {![dict exists $corner $key]} {
                fail "corner [dict get $corner name] has no $key"
            }
            dict set values $key [dict get $corner $key]
        }
        set where "corner [dict get $corner name]"
    }
    foreach key {temp vdd} {
        if {![regexp $number [dict get $values $key]]} {
            fail "$where has $key '[dict get $values $key]', which is not a number"
        }
    }
    if {!([dict get $values vdd] > 0)} {
        fail "$where has a supply of [dict get $values vdd] V"
    }
    return $values
}

# model, temperature and supply lines of a transistor deck
# whole takes the entire section with .lib, which loads in about half a minute and only serves tests.
proc ::busladder::models::deck_lines {corner devices {whole 0}} {
    set values [conditions $corner]
    set process [dict get $values process]
    if {$whole} {
        section $process
        set lines [list ".lib \"[library_path]\" $process"]
    } else {
        set lines [device_lines $process $devices]
    }
    lappend lines ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]"
    return [dict create text "[join $lines \n]\n" vdd [expr {double([dict get $values vdd])}] \
        temp [dict get $values temp] process $process]
}
