package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::models
package require busladder::study

namespace eval ::models_test {
    variable work [file join [temporaryDirectory] models-[pid]]
    variable failed $::tcltest::numTests(Failed)
    file delete -force $work
    file mkdir $work

    variable saved {}
    foreach name {SIGNOFF_HEADER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    variable typical {name tt_025C_1v80 process tt temp 25 vdd 1.8}
    variable devices {nfet_01v8 pfet_01v8_hvt}
}

proc ::models_test::signoff {process temp vdd body} {
    set ::env(SIGNOFF_HEADER) header.spice
    foreach {name value} [list SIGNOFF_PROCESS $process SIGNOFF_TEMP $temp SIGNOFF_VDD $vdd] {
        if {$value eq "unset"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {uplevel 1 $body} result]
    foreach name {SIGNOFF_HEADER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        unset -nocomplain ::env($name)
    }
    return -code $status $result
}

proc ::models_test::edge {name models} {
    variable work
    set netlist [::busladder::cells::netlist_for tt_025C_1v80 {sky130_fd_sc_hdll__buf_8 sky130_fd_sc_hdll__clkbuf_4} \
        [file join $work cells]]
    return [::busladder::cells::edge sky130_fd_sc_hdll__buf_8 sky130_fd_sc_hdll__clkbuf_4 tt_025C_1v80 $models $netlist \
        [file join $work $name]]
}

# model lines

test models-1.1 {the typical section's files of the two devices, with the scale and their parameters} -body {
    set text [dict get [::busladder::models::deck_lines $::models_test::typical $::models_test::devices] text]
    set includes [lmap {whole path} [regexp -all -inline -line {^\.include "([^"]+)"$} $text] {file tail $path}]
    list $includes [regexp -line {^\.option scale=1.0u$} $text] [regexp -line {^\.temp 25$} $text] \
        [regexp -line {^\.param vdd=1.8$} $text] [string match *combined* $text]
} -result {{lod.spice sky130_fd_pr__nfet_01v8__tt.pm3.spice sky130_fd_pr__nfet_01v8__mismatch.corner.spice sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice} 1 1 1 0}

test models-1.2 {each process takes its own corner files} -body {
    set text [dict get [::busladder::models::deck_lines {name ss_n40C_1v44 process ss temp -40 vdd 1.44} nfet_01v8] text]
    list [regexp -all {__ss\.pm3\.spice} $text] [regexp -all {__tt\.} $text] [regexp -line {^\.temp -40$} $text]
} -result {1 0 1}

test models-1.3 {the process nokit has no section and fails} -body {
    ::busladder::models::deck_lines {name x process nokit temp 25 vdd 1.8} $::models_test::devices
} -returnCodes error -match glob -result {*has no section for process nokit*}

test models-1.4 {a device with no model file in the section fails} -body {
    ::busladder::models::deck_lines $::models_test::typical {nfet_01v8 nfet_99v9}
} -returnCodes error -match glob -result {*section tt has no model file of nfet_99v9*}

test models-1.5 {no device fails} -body {
    ::busladder::models::deck_lines $::models_test::typical {}
} -returnCodes error -match glob -result {*no device to take models for*}

test models-1.6 {a supply that is no number fails} -body {
    ::busladder::models::deck_lines {name tt process tt temp 25 vdd 1.8x} $::models_test::devices
} -returnCodes error -match glob -result {*vdd '1.8x', which is not a number*}

test models-1.7 {a missing kit fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::models_test::work nokit]
} -body {
    ::busladder::models::deck_lines $::models_test::typical $::models_test::devices
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*model library * is missing*}

# a library of the kit's layout whose section and corner file are written here
proc ::models_test::small_library {section corner} {
    variable work
    set root [file join $work small_kit]
    file delete -force $root
    set folder [file join $root sky130A libs.tech ngspice]
    file mkdir [file join $folder corners] [file join $folder parameters]
    foreach {name text} [list sky130.lib.spice $section corners/tt.spice $corner all.spice ".option scale=1.0u\n" \
            corners/sky130_fd_pr__nfet_01v8__tt.pm3.spice "* model\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $root
}

test models-1.8 {a section without .endl fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [::models_test::small_library ".lib tt\n.include \"corners/tt.spice\"\n" ""]
} -body {
    ::busladder::models::deck_lines $::models_test::typical nfet_01v8
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*section tt of sky130.lib.spice has no .endl*}

test models-1.9 {a MOSFET file that does not include the shared file fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [::models_test::small_library ".lib tt\n.include \"corners/tt.spice\"\n.endl tt\n" \
        ".include \"sky130_fd_pr__nfet_01v8__tt.pm3.spice\"\n"]
} -body {
    ::busladder::models::deck_lines $::models_test::typical nfet_01v8
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*tt.spice includes all.spice 0 times, not once*}

test models-1.10 {the small library gives its device file and the shared scale} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [::models_test::small_library ".lib tt\n.param mc_mm_switch=0\n.include \"corners/tt.spice\"\n.endl tt\n" \
        ".include \"sky130_fd_pr__nfet_01v8__tt.pm3.spice\"\n.include \"../all.spice\"\n"]
} -body {
    set text [dict get [::busladder::models::deck_lines $::models_test::typical nfet_01v8] text]
    list [regexp -all -line {^\.param mc_mm_switch=0$} $text] [regexp -all -line {^\.option scale=1.0u$} $text] \
        [regexp -all {nfet_01v8__tt.pm3.spice} $text]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1 1}

# under signoff

test models-2.1 {under signoff the process, temperature and supply are signoff's own} -body {
    ::models_test::signoff ff 100 1.95 {
        set models [::busladder::models::deck_lines $::models_test::typical nfet_01v8]
    }
    list [dict get $models process] [dict get $models vdd] [regexp -line {^\.temp 100$} [dict get $models text]]
} -result {ff 1.95 1}

test models-2.2 {an unset SIGNOFF_PROCESS fails} -body {
    ::models_test::signoff unset 25 1.8 {
        ::busladder::models::deck_lines $::models_test::typical nfet_01v8
    }
} -returnCodes error -match glob -result {*SIGNOFF_PROCESS is not set under signoff*}

test models-2.3 {a SIGNOFF_PROCESS of nokit fails} -body {
    ::models_test::signoff nokit 25 1.8 {
        ::busladder::models::deck_lines $::models_test::typical nfet_01v8
    }
} -returnCodes error -match glob -result {*no section for process nokit*}

test models-2.4 {an empty SIGNOFF_TEMP fails} -body {
    ::models_test::signoff tt "" 1.8 {
        ::busladder::models::deck_lines $::models_test::typical nfet_01v8
    }
} -returnCodes error -match glob -result {*SIGNOFF_TEMP is not set under signoff*}

# the metal data stay on the corner header, whatever the transistor lines are

test models-3.1 {R_s is unchanged when the transistor model line changes} -body {
    set header [::busladder::study::header [::busladder::study::corner tt_025C_1v80] [file join $::models_test::work header]]
    set before [dict get [::busladder::tech::metals $header 25] met5 rs]
    ::models_test::signoff ss -40 1.44 {
        set after [dict get [::busladder::tech::metals $header 25] met5 rs]
    }
    expr {$before == $after}
} -result 1

# against the whole section

# the whole section loads in about half a minute, so one edge is held to it
test models-4.1 {an edge with the device files within 0.1 percent of the whole section} -body {
    set part [::models_test::edge part [::busladder::models::deck_lines $::models_test::typical $::models_test::devices]]
    set whole [::models_test::edge whole [::busladder::models::deck_lines $::models_test::typical $::models_test::devices 1]]
    set deck [file join $::models_test::work part edge_tt_025C_1v80_sky130_fd_sc_hdll__buf_8.sp]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    puts [format "    hdll buf_8 tt: device files %.3f ps, whole section %.3f ps" \
        [expr {[dict get $part rise] * 1e12}] [expr {[dict get $whole rise] * 1e12}]]
    list [expr {abs([dict get $part rise] / [dict get $whole rise] - 1) < 1e-3}] \
        [expr {abs([dict get $part fall] / [dict get $whole fall] - 1) < 1e-3}] \
        [string match *combined* $text]
} -result {1 1 0}

# ngspice reads the run folder's .spiceinit before the deck, and without hsa the kit's models give
# another edge
test models-4.2 {the hdll edge changes when the run folder's .spiceinit lacks hsa} -body {
    set folder [file join $::models_test::work part]
    set deck edge_tt_025C_1v80_sky130_fd_sc_hdll__buf_8
    set handle [open [file join $folder .spiceinit]]
    set settings [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle [string map [list "set ngbehavior=hsa\n" ""] $settings]
    close $handle
    set here [pwd]
    cd $folder
    catch {exec ngspice -b -o without.log $deck.sp 2>@1}
    cd $here
    set handle [open [file join $folder without.log]]
    set without [dict get [::busladder::ngspice::measures [read $handle] rise_edge_0] rise_edge_0]
    close $handle
    set handle [open [file join $folder $deck.log]]
    set with [dict get [::busladder::ngspice::measures [read $handle] rise_edge_0] rise_edge_0]
    close $handle
    puts [format "    hdll buf_8 tt rise: %.3f ps with hsa, %.3f ps without" [expr {$with * 1e12}] [expr {$without * 1e12}]]
    list [regexp -line {^set ngbehavior=hsa$} $settings] [expr {abs($without / $with - 1) > 0.05}]
} -result {1 1}

namespace eval ::models_test {
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$::tcltest::numTests(Failed) == $failed} {
        file delete -force $work
    }
}
namespace delete ::models_test

cleanupTests
