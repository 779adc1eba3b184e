package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::causes
package require busladder::study

namespace eval ::causes_test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
    variable work [file join [temporaryDirectory] causes-[pid]]
    variable failed $::tcltest::numTests(Failed)
    file delete -force $work
    file mkdir $work

    variable saved {}
    foreach name {SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_HEADER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }

    variable text [dict get [::busladder::cells::subckt [file join $cases causes two_stage.spice] sky130_fd_sc_hd__clkbuf_4] text]
    variable pins {input A output X sides {}}
}

# lines of a subcircuit text that start with a name
proc ::causes_test::line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc ::causes_test::size {line key} {
    if {![regexp "\\s$key=(\\S+)" $line -> value]} {
        return ""
    }
    return $value
}

# a driver's result with each table's signed and absolute medians given
proc ::causes_test::result {signed {magnitudes ""}} {
    if {$magnitudes eq ""} {
        set magnitudes [dict map {table value} $signed {expr {abs($value)}}]
    }
    set median [::busladder::liberty::median [dict values $magnitudes] median]
    return [dict create cell sky130_fd_sc_hd__clkbuf_4 median $median medians $magnitudes signed $signed]
}

# aim

test causes-1.1 {a table just past the aim is listed with its signed median, one at the aim is not} -body {
    ::busladder::causes::above [::causes_test::result {cell_rise 5.0 cell_fall -5.01 rise_transition 1.0 fall_transition 0.5}]
} -result {{cell_fall 5.01 % (signed -5.01 %)}}

test causes-1.2 {a cell median just past the aim is listed} -body {
    set result [::causes_test::result {cell_rise 5.2 cell_fall -5.2 rise_transition 4.0 fall_transition 0.5}]
    dict set result median 5.01
    dict set result medians {cell_rise 4.9 cell_fall 4.9 rise_transition 4.0 fall_transition 0.5}
    ::busladder::causes::above $result
} -result {{median 5.01 %}}

test causes-1.3 {a table whose magnitudes are above the aim while its signs cancel is listed} -body {
    ::busladder::causes::above [::causes_test::result {cell_rise 0.2 cell_fall 1.0 rise_transition 1.0 fall_transition 0.5} \
        {cell_rise 6.55 cell_fall 1.0 rise_transition 1.0 fall_transition 0.5}]
} -result {{cell_rise 6.55 % (signed +0.20 %)}}

# groups and changes of a netlist

test causes-2.1 {groups by gate net and kind, with counts, widths and the output flag} -body {
    set groups [::busladder::causes::groups $::causes_test::text $::causes_test::pins]
    lmap key [lsort [dict keys $groups]] {
        list $key [dict get $groups $key count] [format %.3g [expr {[dict get $groups $key width] * 1e6}]] \
            [dict get $groups $key output]
    }
} -result {{{A n} 1 0.42 0} {{A p} 1 1 0} {{mid n} 4 1.68 1} {{mid p} 2 2 1}}

test causes-2.2 {a side input's gates are static and left out} -body {
    dict keys [::busladder::causes::groups $::causes_test::text {input A output X sides {mid 0}}]
} -result {{A p} {A n}}

test causes-2.3 {a stage step widens its group's transistors and their junctions, and no other line} -body {
    set stepped [::busladder::causes::stepped $::causes_test::text mid n 1.25]
    set x2 [::causes_test::line $stepped X2]
    set x4 [::causes_test::line $stepped X4]
    list [::causes_test::size $x2 w] [::causes_test::size $x2 ad] [::causes_test::size $x2 ps] [::causes_test::size $x4 as] \
        [expr {[::causes_test::line $stepped X0] eq [::causes_test::line $::causes_test::text X0]}] \
        [expr {[::causes_test::line $stepped X6] eq [::causes_test::line $::causes_test::text X6]}] \
        [expr {[::causes_test::line $stepped R1] eq [::causes_test::line $::causes_test::text R1]}]
} -result {0.525 0.0735 0.875 0.15225 1 1 1}

test causes-2.4 {a stage step on a net with no such transistor fails} -body {
    ::busladder::causes::stepped $::causes_test::text X p 1.25
} -returnCodes error -result {causes: no PMOS has its gate on X}

test causes-2.5 {fingers joined in pairs keep the total width and sum the junctions} -body {
    set merged [::busladder::causes::merged $::causes_test::text mid n]
    set kept [lmap device [::busladder::causes::transistors [::busladder::cells::lines $merged]] {
        expr {[dict get $device gate] eq "mid" && [dict get $device kind] eq "n" ? [dict get $device name] : [continue]}
    }]
    set x2 [::causes_test::line $merged X2]
    set x4 [::causes_test::line $merged X4]
    list $kept [::causes_test::size $x2 w] [::causes_test::size $x2 ad] [::causes_test::size $x4 as] [::causes_test::size $x4 ps] \
        [llength [::busladder::causes::transistors [::busladder::cells::lines $merged]]]
} -result {{X2 X4} 0.84 0.1176 0.1806 2.12 6}

test causes-2.6 {a single transistor has no pair and fails} -body {
    ::busladder::causes::merged $::causes_test::text A p
} -returnCodes error -result {causes: no two PMOS of one width have their gate on A}

test causes-2.7 {fingers of unequal width are not joined} -body {
    set text [string map {{X3 X__t2 mid__t3 VGND__t3 VNB__t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42}
        {X3 X__t2 mid__t3 VGND__t3 VNB__t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.65}} $::causes_test::text]
    set merged [::busladder::causes::merged $text mid n]
    lmap name {X2 X3 X4 X5} {::causes_test::size [::causes_test::line $merged $name] w}
} -result {0.84 0.65 {} 0.42}

test causes-2.8 {the standard flavour replaces the high-threshold model of one group only} -body {
    set text [::busladder::causes::flavoured $::causes_test::text A p sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8]
    list [lindex [::causes_test::line $text X0] 5] [lindex [::causes_test::line $text X6] 5] [::causes_test::size [::causes_test::line $text X0] ps]
} -result {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt 2.53}

test causes-2.9 {a flavour that the group does not hold fails} -body {
    ::busladder::causes::flavoured $::causes_test::text A n sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8
} -returnCodes error -result {causes: no sky130_fd_pr__pfet_01v8_hvt has its gate on A}

test causes-2.10 {resistors scaled, a value with a suffix among them} -body {
    set text [::busladder::causes::resisted $::causes_test::text 0.01]
    lmap name {R0 R1 R10} {lindex [::causes_test::line $text $name] 3}
} -result {3.04067 10 0.027}

test causes-2.11 {a subcircuit without a resistor, or with a garbled one, fails} -body {
    set bare [::busladder::causes::uncapacitated [regsub -all -line {^R.*$} $::causes_test::text ""]]
    list [catch {::busladder::causes::resisted $bare 0.01} one] $one \
        [catch {::busladder::causes::resisted [string map {{R1 mid__n0 mid__t2 1k} {R1 mid__n0 mid__t2 1q}} $::causes_test::text] 0.01} two] $two
} -result {1 {causes: the subcircuit holds no resistor} 1 {cells: unreadable number '1q'}}

test causes-2.12 {capacitors removed, and a subcircuit without one fails} -body {
    set text [::busladder::causes::uncapacitated $::causes_test::text]
    list [regexp -line {^C} $text] [llength [::busladder::causes::transistors [::busladder::cells::lines $text]]] \
        [catch {::busladder::causes::uncapacitated $text} message] $message
} -result {0 8 1 {causes: the subcircuit holds no capacitor}}

# candidates

test causes-3.1 {the candidates of a two-stage buffer} -body {
    lmap candidate [::busladder::causes::candidates sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 $::causes_test::text] {
        dict get $candidate name
    }
} -result {stage_A_p flavour_A_p stage_A_n stage_mid_n bin_mid_n stage_mid_p flavour_mid_p bin_mid_p ramp_exponential resistance capacitance}

test causes-3.2 {a mux takes its free side input at the other level, and never one that deselects its input} -body {
    set text [string map {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__mux2i_2} $::causes_test::text]
    set found {}
    foreach candidate [::busladder::causes::candidates sky130_fd_sc_hd__mux2i_2 tt_025C_1v80 $text] {
        if {[string match side_* [dict get $candidate name]]} {
            lappend found [dict get $candidate name] [dict get $candidate variant]
        }
    }
    set found
} -result {side_S0_A11 {sides {S 0 A1 1}}}

test causes-3.3 {a garbled resistor stops the candidates instead of leaving the candidate out} -body {
    ::busladder::causes::candidates sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 \
        [string map {{R1 mid__n0 mid__t2 1k} {R1 mid__n0 mid__t2 1q}} $::causes_test::text]
} -returnCodes error -result {cells: unreadable number '1q'}

test causes-3.4 {a netlist without resistors or capacitors has no candidate for them} -body {
    set bare [regsub -all -line {^[RC].*$} $::causes_test::text ""]
    lrange [lmap candidate [::busladder::causes::candidates sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 $bare] {
        dict get $candidate name
    }] end-1 end
} -result {bin_mid_p ramp_exponential}

# nearest to the kit

test causes-4.1 {the run with the least largest signed median, in both orders} -body {
    set result [::causes_test::result {cell_rise 2.0 cell_fall 12.0 rise_transition 5.0 fall_transition 10.0}]
    set first [dict create name first signed {cell_rise 3.0 cell_fall 2.5 rise_transition 5.6 fall_transition 0.4}]
    set second [dict create name second signed {cell_rise -7.6 cell_fall 0.5 rise_transition -2.0 fall_transition -4.8}]
    list [::busladder::causes::strongest $result [list $first $second]] [::busladder::causes::strongest $result [list $second $first]]
} -result {first first}

test causes-4.2 {no candidate better than the cell as compared gives none} -body {
    set result [::causes_test::result {cell_rise -5.1 cell_fall -1.7 rise_transition 2.6 fall_transition -0.5}]
    ::busladder::causes::strongest $result [list [dict create name side signed {cell_rise 7.6 cell_fall -8.4 rise_transition 8.7 fall_transition 2.8}]]
} -result none

test causes-4.3 {a run without all four tables is passed over} -body {
    set result [::causes_test::result {cell_rise 2.0 cell_fall 12.0 rise_transition 5.0 fall_transition 10.0}]
    ::busladder::causes::strongest $result [list [dict create name short signed {cell_rise 0.1 cell_fall 0.1 rise_transition 0.1}] \
        [dict create name whole signed {cell_rise 1.0 cell_fall 1.0 rise_transition 1.0 fall_transition 1.0}]]
} -result whole

# the probe on the kit's models

test causes-5.1 {every candidate of the two-stage buffer runs on the kit's models with all four tables} -body {
    set corner [::busladder::study::corner tt_025C_1v80]
    set netlist [file join $::causes_test::cases causes two_stage.spice]
    set models [::busladder::models::deck_lines $corner [::busladder::cells::device_names [list $::causes_test::text]]]
    set result [lindex [::busladder::drivers::compare sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 $models $netlist \
        [file join $::causes_test::work two_stage]] 0]
    set probe [::busladder::causes::probe $result $corner $netlist [file join $::causes_test::work two_stage_probe]]
    list [lmap run [dict get $probe runs] {dict get $run name}] \
        [lsort -unique [lmap run [dict get $probe runs] {dict size [dict get $run signed]}]] \
        [expr {[dict get $probe strongest] in [concat none [lmap run [dict get $probe runs] {dict get $run name}]]}]
} -result {{stage_A_p flavour_A_p stage_A_n stage_mid_n bin_mid_n stage_mid_p flavour_mid_p bin_mid_p ramp_exponential resistance capacitance} 4 1}

namespace eval ::causes_test {
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$::tcltest::numTests(Failed) == $failed} {
        file delete -force $work
    }
}
namespace delete ::causes_test

cleanupTests
