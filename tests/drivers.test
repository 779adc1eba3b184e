package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::drivers

namespace eval ::drivers_test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
    variable work [file join [temporaryDirectory] drivers-[pid]]
    variable failed $::tcltest::numTests(Failed)
    variable kit $::env(PDK_ROOT)
    file delete -force $work
    file mkdir $work

    # the comparison tests must not see a signoff netlist or corner
    variable saved {}
    foreach name {SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_HEADER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
}

proc ::drivers_test::close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# one point's results, errors by table
proc ::drivers_test::point {errors {kind grid} {unsettled {}}} {
    return [dict create slew 1e-10 load 1e-14 kind $kind errors $errors unsettled $unsettled]
}

proc ::drivers_test::even {value} {
    return [point [dict create cell_rise $value cell_fall $value rise_transition $value fall_transition $value]]
}

# a kit of the twelve drivers with pins only, one Liberty cell and one netlist port left out
proc ::drivers_test::small_kit {corner} {
    variable work
    set root [file join $work kit]
    file delete -force $root
    set leave_cell sky130_fd_sc_hdll__mux2i_2
    set leave_port {sky130_fd_sc_hd__nand2_4 B}
    foreach library {hd hdll} {
        set liberty "library (\"case\") \{\n"
        set netlist ""
        dict for {base pins} $::busladder::drivers::cells {
            set cell sky130_fd_sc_${library}__$base
            set ports [concat [list [dict get $pins input]] [dict keys [dict get $pins sides]] {VGND VNB VPB VPWR} [list [dict get $pins output]]]
            if {$cell ne $leave_cell} {
                append liberty "  cell (\"$cell\") \{\n"
                foreach port $ports {
                    append liberty "    pin (\"$port\") \{ direction : \"input\"; \}\n"
                }
                append liberty "  \}\n"
            }
            if {$cell eq [lindex $leave_port 0]} {
                set ports [lsearch -all -inline -not -exact $ports [lindex $leave_port 1]]
            }
            append netlist ".subckt $cell $ports\n.ends\n"
        }
        append liberty "\}\n"
        set header "  time_unit : \"1ns\";\n  capacitive_load_unit(1, \"pf\");\n"
        foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} {
            append header "  $name : [expr {[string match *lower* $name] ? 20 : 50}];\n"
        }
        append header "  slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n  slew_derate_from_library : 1;\n"
        set liberty [string map [list "library (\"case\") \{\n" "library (\"case\") \{\n$header"] $liberty]
        switch -- $library {
            hd {
                set lib [file join $root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
                set net [file join $root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
                set data $liberty
            }
            hdll {
                set lib [file join $root sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__$corner.lib.gz]
                set net [file join $root sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl]
                set data [zlib gzip $liberty]
            }
        }
        foreach {path text} [list $lib $data $net $netlist] {
            file mkdir [file dirname $path]
            set handle [open $path wb]
            puts -nonewline $handle $text
            close $handle
        }
    }
    return $root
}

# first-order response to a ramp, V at each time from the ramp's start
proc ::drivers_test::ramp_response {t ramp tau} {
    if {$t <= $ramp} {
        return [expr {($t - $tau * (1.0 - exp(-$t / $tau))) / $ramp}]
    }
    set end [expr {($ramp - $tau * (1.0 - exp(-$ramp / $tau))) / $ramp}]
    return [expr {1.0 - (1.0 - $end) * exp(-($t - $ramp) / $tau)}]
}

proc ::drivers_test::ramp_crossing {level ramp tau} {
    set low 0.0
    set high [expr {$ramp + 50 * $tau}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[ramp_response $middle $ramp $tau] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# points of a table

test drivers-1.1 {three inner grid positions of a seven-point index} -body {
    ::busladder::drivers::inner 7
} -result {1 3 5}

test drivers-1.2 {the 3 x 3 grid and one point between the middle two in both axes} -body {
    set table [dict create slews {1 2 4 8 16 32 64} loads {10 20 40 80 160 320 640}]
    set points [::busladder::drivers::points $table]
    list [llength $points] [lrange [lindex $points 0] 0 1] [lrange [lindex $points 8] 0 1] \
        [format %.4g [lindex $points 9 0]] [format %.4g [lindex $points 9 1]] [lindex $points 9 2]
} -result {10 {2 20} {32 320} 5.657 56.57 off}

test drivers-1.3 {an index of three values has no three inner positions and fails} -body {
    ::busladder::drivers::points [dict create slews {1 2 4} loads {10 20 40 80}]
} -returnCodes error -match glob -result {*index of 3 values has no three inner grid positions*}

test drivers-1.4 {a buffer's first edge is the rise, an inverter's the fall} -body {
    list [lindex [::busladder::drivers::edge_tables positive] 0 0] [lindex [::busladder::drivers::edge_tables negative] 0 0]
} -result {cell_rise cell_fall}

# crossings

test drivers-2.1 {a crossing between samples by linear interpolation, in both directions} -body {
    set rows {{0 0} {1 1} {2 2} {3 1} {4 0}}
    list [::busladder::drivers::crossing $rows 1 0.5 rise 0] [::busladder::drivers::crossing $rows 1 1.5 fall 0] \
        [::busladder::drivers::crossing $rows 1 0.5 rise 2.5]
} -result {0.5 2.5 {}}

test drivers-2.2 {a value between samples, and none after the last} -body {
    set rows {{0 0} {1 1} {3 2}}
    list [::busladder::drivers::at $rows 1 2.0] [::busladder::drivers::at $rows 1 4.0]
} -result {1.5 {}}

# both edges of a buffer with a linear output, its final values set at each check
proc ::drivers_test::waveform {first last} {
    # input rises from 0 to 10 and falls from 100 to 110, the output follows and ends at the given levels
    return [list {0 0 0} {10 1.8 0} {20 1.8 0.9} {40 1.8 1.8} {100 1.8 $first} {110 0 $first} {120 0 0.9} {140 0 0} {200 0 $last}]
}

proc ::drivers_test::measure_case {first last} {
    set thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
        output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0}
    set rows [subst [waveform $first $last]]
    set setup [dict create sense positive library [dict create thresholds $thresholds]]
    return [::busladder::drivers::measure $rows 1 2 $setup {hold 100} 1.8 0]
}

test drivers-2.3 {an output 0.9 percent short of its rail at each check has settled} -body {
    set found [::drivers_test::measure_case [expr {1.8 * 0.991}] [expr {1.8 * 0.009}]]
    list [dict get $found unsettled] [lsort [dict keys [dict get $found values]]]
} -result {{} {cell_fall cell_rise fall_transition rise_transition}}

test drivers-2.4 {an output 1.1 percent short of its rail has not settled, on either edge} -body {
    set rising [::drivers_test::measure_case [expr {1.8 * 0.989}] 0.0]
    set falling [::drivers_test::measure_case 1.8 [expr {1.8 * 0.011}]]
    list [string match "rise output at 1.78* V, not within 1 % of its rail*" [lindex [dict get $rising unsettled] 0]] \
        [dict keys [dict get $rising values]] \
        [string match "fall output at 0.019* V*" [lindex [dict get $falling unsettled] 0]] \
        [dict keys [dict get $falling values]]
} -result {1 {cell_fall fall_transition} 1 {cell_rise rise_transition}}

test drivers-2.6 {an output that never reaches its upper threshold leaves both edges unsettled} -body {
    # the output stops at 1.3 V, short of 80 percent, so neither edge crosses it
    set thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
        output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0}
    set rows {{0 0 0} {10 1.8 0} {20 1.8 0.9} {40 1.8 1.3} {100 1.8 1.3} {110 0 1.3} {120 0 0.9} {140 0 0} {200 0 0}}
    set found [::busladder::drivers::measure $rows 1 2 [dict create sense positive library [dict create thresholds $thresholds]] \
        {hold 100} 1.8 0]
    list [llength [dict get $found unsettled]] [string match "rise output does not cross its thresholds*" \
        [lindex [dict get $found unsettled] 0]] [dict get $found values]
} -result {2 1 {}}

test drivers-2.7 {a waveform that ends before the last check fails} -body {
    set thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
        output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0}
    set rows {{0 0 0} {10 1.8 0} {20 1.8 0.9} {40 1.8 1.8} {100 1.8 1.8} {110 0 1.8} {120 0 0.9} {140 0 0}}
    ::busladder::drivers::measure $rows 1 2 [dict create sense positive library [dict create thresholds $thresholds]] \
        {hold 100} 1.8 0
} -returnCodes error -match glob -result {*the run ends before the output is checked*}

test drivers-2.8 {the hold by hand, and the least hold where the rule asks less} -body {
    set library [::busladder::liberty::library [file join $::drivers_test::cases liberty case.lib]]
    set values {cell_rise 30e-12 cell_fall 40e-12 rise_transition 12e-12 fall_transition 9e-12}
    # 50 ps ramp, twice 40 ps, and four ramps of 12 ps at derate 0.75 over 0.6, 15 ps each
    list [format %.6g [expr {[::busladder::cells::settle_time $library $values 50e-12 45e-12 0] * 1e12}]] \
        [format %.6g [expr {[::busladder::cells::settle_time $library $values 50e-12 45e-12 1e-9] * 1e12}]]
} -result {190 1000}

test drivers-2.5 {the delay and transition of the linear waveform by hand} -body {
    set values [dict get [::drivers_test::measure_case 1.8 0.0] values]
    # the input crosses 0.9 V at 5 and 105, the output at 20 and 120, and it passes 0.36 and 1.44 V at
    # 14 and 32 rising and at 114 and 132 falling
    list [format %.6g [dict get $values cell_rise]] [format %.6g [dict get $values rise_transition]] \
        [format %.6g [dict get $values cell_fall]] [format %.6g [dict get $values fall_transition]]
} -result {15 18 15 18}

# errors and medians

test drivers-3.1 {a slow and a fast value against the table} -body {
    lmap value [list [::busladder::drivers::error_pct 110e-12 100e-12] [::busladder::drivers::error_pct 90e-12 100e-12]] {format %.6f $value}
} -result {10.000000 -10.000000}

test drivers-3.2 {a negative table delay is compared against its magnitude} -body {
    format %.6f [::busladder::drivers::error_pct -9e-12 -10e-12]
} -result 10.000000

test drivers-3.3 {a zero table value cannot be compared and fails} -body {
    ::busladder::drivers::error_pct 1e-12 0.0
} -returnCodes error -match glob -result {*cannot be compared*}

test drivers-3.4 {a median at the bound passes} -body {
    dict get [::busladder::drivers::judge cell tt [list [::drivers_test::even 10.0]] 0] passed
} -result 1

test drivers-3.5 {a median just past the bound misses} -body {
    set result [::busladder::drivers::judge cell tt [list [::drivers_test::even 10.01]] 0]
    list [dict get $result passed] [lindex [dict get $result misses] 0]
} -result {0 {median 10.01 %}}

test drivers-3.6 {one table just past the bound misses while the cell's median passes} -body {
    set points {}
    foreach value {1 2 3} {
        lappend points [::drivers_test::point [dict create cell_rise $value cell_fall 10.01 rise_transition $value fall_transition $value]]
    }
    set result [::busladder::drivers::judge cell tt $points 0]
    list [format %.2f [dict get $result median]] [dict get $result passed] [dict get $result misses]
} -result {2.50 0 {{cell_fall median 10.01 %}}}

test drivers-3.7 {an unsettled point misses the cell and is listed with its value} -body {
    set points [list [::drivers_test::even 1.0] [::drivers_test::point {} grid {{fall output at 0.5 V}}]]
    set result [::busladder::drivers::judge cell tt $points 0]
    list [dict get $result passed] [string match "not settled: fall output at 0.5 V at 100 ps and 10 fF" [lindex [dict get $result misses] end]]
} -result {0 1}

test drivers-3.8 {the point on the physical ramp counts in no median} -body {
    set points [list [::drivers_test::even 1.0] [::drivers_test::even 3.0] [::drivers_test::point \
        [dict create cell_rise 50 cell_fall 50 rise_transition 50 fall_transition 50] shared]]
    list [dict get [::busladder::drivers::judge cell tt $points 0] median] \
        [::busladder::drivers::overall [list [::busladder::drivers::judge cell tt $points 0]]]
} -result {2.0 2.0}

test drivers-3.9 {the worst table by median, with unequal values in both orders} -body {
    list [::busladder::drivers::worst_table {medians {cell_rise 2.0 cell_fall 7.0}}] \
        [::busladder::drivers::worst_table {medians {cell_rise 7.0 cell_fall 2.0}}]
} -result {cell_fall cell_rise}

test drivers-3.12 {the signed median of each table, with unequal values in both orders and an even count} -body {
    set points {}
    foreach value {3.0 -1.0 7.0 -5.0} {
        lappend points [::drivers_test::point [dict create cell_rise $value cell_fall [expr {-$value}] rise_transition 1.0 fall_transition 2.0]]
    }
    set forward [::busladder::drivers::judge cell tt $points 0]
    set backward [::busladder::drivers::judge cell tt [lreverse $points] 0]
    list [dict get $forward signed cell_rise] [dict get $backward signed cell_rise] [dict get $forward signed cell_fall] \
        [dict get $backward signed cell_fall] [dict get $forward medians cell_rise]
} -result {1.0 1.0 -1.0 -1.0 4.0}

test drivers-3.10 {the overall median of one table over several cells} -body {
    set first [::busladder::drivers::judge a tt [list [::drivers_test::point {rise_transition 4.0 cell_rise 1.0}]] 0]
    set second [::busladder::drivers::judge b tt [list [::drivers_test::point {rise_transition -8.0 cell_rise 1.0}]] 0]
    ::busladder::drivers::overall [list $first $second] rise_transition
} -result 6.0

test drivers-3.11 {a missed cell without its row is unlisted, one with it is not} -body {
    set missed [::busladder::drivers::judge sky130_fd_sc_hd__buf_8 ss [list [::drivers_test::even 12.0]] 0]
    list [::busladder::drivers::unlisted [list $missed] {}] \
        [::busladder::drivers::unlisted [list $missed] {miss:sky130_fd_sc_hd__buf_8/ss {median 12 %}}]
} -result {miss:sky130_fd_sc_hd__buf_8/ss {}}

# the physical ramp

proc ::drivers_test::kit_library {cell} {
    return [::busladder::liberty::library [::busladder::liberty::path $cell tt_025C_1v80]]
}

test drivers-10.1 {100 ps from 20 to 80 percent is a full swing of 166.67 ps on both edges of hd and hdll} -body {
    set found {}
    foreach cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hdll__buf_8} {
        set library [::drivers_test::kit_library $cell]
        foreach edge {rise fall} {
            lappend found [format %.2f [expr {[::busladder::drivers::physical_ramp $library $edge] * 1e12}]]
        }
    }
    # 100 ps over the 60 percent between the thresholds
    list $found [format %.2f [expr {100.0 / 0.6}]]
} -result {{166.67 166.67 166.67 166.67} 166.67}

test drivers-10.2 {the index of the physical ramp is 100 ps in hd and 133.33 ps in hdll} -body {
    lmap cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hdll__buf_8} {
        format %.2f [expr {[::busladder::drivers::physical_index [::drivers_test::kit_library $cell]] * 1e12}]
    }
} -result {100.00 133.33}

test drivers-10.3 {a 75 ps time from 20 to 80 percent is a table value of 75 ps in hd and 100 ps in hdll} -body {
    lmap cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hdll__buf_8} {
        format %.3f [expr {[::busladder::liberty::transition [::drivers_test::kit_library $cell] 75e-12] * 1e12}]
    }
} -result {75.000 100.000}

# the case library falls from 90 to 10 percent, so its fall ramp covers 80 percent of the swing in 100 ps
test drivers-10.4 {each edge of the physical ramp follows its own slew thresholds} -body {
    set library [::busladder::liberty::library [file join $::drivers_test::cases cells derated.lib]]
    list [format %.2f [expr {[::busladder::drivers::physical_index $library] * 1e12}]] \
        [format %.2f [expr {[::busladder::drivers::physical_ramp $library rise] * 1e12}]] \
        [format %.2f [expr {[::busladder::drivers::physical_ramp $library fall] * 1e12}]]
} -result {133.33 166.67 125.00}

test drivers-10.5 {a library without a derate, or with a zero or negative one, fails} -body {
    set library [::busladder::liberty::library [file join $::drivers_test::cases cells derated.lib]]
    set missing $library
    dict unset missing thresholds slew_derate_from_library
    set found [list [catch {::busladder::drivers::physical_index $missing} message] $message]
    foreach derate {0.0 -0.75} {
        dict set library thresholds slew_derate_from_library $derate
        lappend found [catch {::busladder::drivers::physical_index $library} message] $message
    }
    lappend found [catch {::busladder::drivers::physical_ramp $missing rise} message] $message
} -result {1 {drivers: derated.lib has no slew derate to set the physical ramp by} 1 {drivers: derated.lib has a slew derate of '0.0', not a positive number to set the physical ramp by} 1 {drivers: derated.lib has a slew derate of '-0.75', not a positive number to set the physical ramp by} 1 {drivers: derated.lib has no slew derate to set the physical ramp by}}

test drivers-10.6 {an edge other than rise or fall fails} -body {
    ::busladder::drivers::physical_ramp [::drivers_test::kit_library sky130_fd_sc_hd__buf_8] up
} -returnCodes error -result {drivers: no edge 'up', only rise or fall}

test drivers-10.7 {the shared point of each library sits at its index of the physical ramp, one full ramp for both} -body {
    lmap cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hdll__buf_8} {
        set point [lindex [dict get [::busladder::drivers::setup $cell tt_025C_1v80] points] end]
        list [dict get $point kind] [format %.2f [expr {[dict get $point slew] * 1e12}]] \
            [format %.4g [expr {[dict get $point load] * 1e15}]] [format %.2f [expr {[dict get $point ramp_rise] * 1e12}]] \
            [format %.2f [expr {[dict get $point ramp_fall] * 1e12}]]
    }
} -result {{shared 100.00 50 166.67 166.67} {shared 133.33 50 166.67 166.67}}

# twin check

test drivers-4.1 {the kit has all twelve drivers with their pins at every corner} -body {
    lmap corner {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} {llength [::busladder::drivers::twins $corner]}
} -result {0 0 0}

test drivers-4.2 {a cell missing from one Liberty and a port missing from one netlist are listed} -setup {
    set ::env(PDK_ROOT) [::drivers_test::small_kit tt_025C_1v80]
} -body {
    set missing [::busladder::drivers::twins tt_025C_1v80]
    list [lmap row $missing {lindex $row 0}] [string match "*no port B*" [lindex $missing 0 2]] \
        [string match "*no cell sky130_fd_sc_hdll__mux2i_2*" [lindex $missing 1 2]] \
        [::busladder::drivers::unlisted_twins $missing {twin:sky130_fd_sc_hd__nand2_4/tt_025C_1v80 reason}]
} -cleanup {
    set ::env(PDK_ROOT) $::drivers_test::kit
} -result {{sky130_fd_sc_hd__nand2_4 sky130_fd_sc_hdll__mux2i_2} 1 1 twin:sky130_fd_sc_hdll__mux2i_2/tt_025C_1v80}

test drivers-4.3 {a corner the kit does not ship lists every twin} -body {
    llength [::busladder::drivers::twins nokit_corner {buf_8}]
} -result 2

test drivers-4.4 {a cell that is not a driver fails} -body {
    ::busladder::drivers::pins sky130_fd_sc_hd__dfxtp_1
} -returnCodes error -match glob -result {*is not one of the drivers*}

# netlists

test drivers-5.1 {transistor sizes are written afresh in microns} -body {
    set text [dict get [::busladder::cells::subckt [file join $::drivers_test::cases cells two_cells.spice] sky130_fd_sc_hd__buf_1] text]
    set sized [::busladder::cells::sized $text]
    list [regexp -all {w=0.42 l=0.15} $sized] [regexp -all {w=0.79 l=0.15} $sized] [regexp -all {R0 X a_27_47# 1k} $sized]
} -result {1 1 1}

test drivers-5.2 {the output stage of a cell sums the widths on its output net} -body {
    set netlist [file join $::drivers_test::work inv_6.spice]
    set handle [open [file join $::drivers_test::cases cells two_cells.spice]]
    set text [string map {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_6} [read $handle]]
    close $handle
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    set stage [::busladder::drivers::output_stage $netlist sky130_fd_sc_hd__inv_6]
    lmap key {n p} {format %.3g [expr {[dict get $stage $key] * 1e6}]}
} -result {0.65 1}

# the comparison on an ideal RC stage

# the hd buf_8 of this netlist is a first-order stage of 90 ps rising and 120 ps falling, behind an
# ideal buffer, so its delays and 20 to 80 percent times follow from the ramp response by hand. The time
# step follows the real cell's table transitions, so only points whose step resolves 90 ps are held.
test drivers-6.1 {delays and transitions of an RC stage against the ramp response by hand} -body {
    set netlist [file join $::drivers_test::work rc_stage.spice]
    set handle [open [file join $::drivers_test::cases cells rc_cells.spice]]
    set text [string map [list "{gain}" 1 "{r_rise}" 90e3 "{r_fall}" 120e3] [read $handle]]
    close $handle
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    set models [dict create text ".temp 25\n.param vdd=1.8\n" vdd 1.8 temp 25 process tt]
    set result [lindex [::busladder::drivers::compare sky130_fd_sc_hd__buf_8 tt_025C_1v80 $models $netlist \
        [file join $::drivers_test::work rc_stage]] 0]
    set checked 0
    set wrong {}
    foreach point [dict get $result points] {
        set values [dict get $point simulated]
        if {![dict exists $values cell_rise] || ![dict exists $values cell_fall]} continue
        if {[dict get $point step] > 4.5e-12} continue
        foreach edge {rise fall} tau {90e-12 120e-12} {
            set ramp [dict get $point ramp_$edge]
            set delay [expr {[::drivers_test::ramp_crossing 0.5 $ramp $tau] - $ramp / 2}]
            set transition [expr {[::drivers_test::ramp_crossing 0.8 $ramp $tau] - [::drivers_test::ramp_crossing 0.2 $ramp $tau]}]
            foreach {name expected} [list cell_$edge $delay ${edge}_transition $transition] {
                if {![::drivers_test::close_to [dict get $values $name] $expected 0.005]} {
                    lappend wrong [format "%s at %.4g ps: %.4g ps against %.4g ps" $name [expr {[dict get $point slew] * 1e12}] \
                        [expr {[dict get $values $name] * 1e12}] [expr {$expected * 1e12}]]
                }
            }
        }
        incr checked
    }
    list [expr {$checked > 1}] $wrong
} -result {1 {}}

# the hold comes from the real buf_8's tables, shorter than this slow stage needs at its lightest loads
test drivers-6.2 {points where the RC stage has not settled make it a listed miss} -body {
    set result [lindex [::busladder::drivers::compare sky130_fd_sc_hd__buf_8 tt_025C_1v80 \
        [dict create text ".temp 25\n.param vdd=1.8\n" vdd 1.8 temp 25 process tt] \
        [file join $::drivers_test::work rc_stage.spice] [file join $::drivers_test::work rc_stage_again]] 0]
    list [dict get $result passed] [expr {[llength [dict get $result unsettled]] > 0}] \
        [string match "not settled: *" [lindex [dict get $result misses] end]]
} -result {0 1 1}

# the exponential input of the cause probes on the same stage
# an edge 1 - exp(-t / a) into a first-order stage of time constant b gives
# 1 - (a exp(-t / a) - b exp(-t / b)) / (a - b), and the input crosses half the supply at a ln 2.
proc ::drivers_test::exponential_response {t a b} {
    return [expr {1.0 - ($a * exp(-$t / $a) - $b * exp(-$t / $b)) / ($a - $b)}]
}

proc ::drivers_test::exponential_crossing {level a b} {
    set low 0.0
    set high [expr {50 * ($a + $b)}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[exponential_response $middle $a $b] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

test drivers-6.3 {delays and transitions of the RC stage behind exponential input edges, by hand} -body {
    set models [dict create text ".temp 25\n.param vdd=1.8\n" vdd 1.8 temp 25 process tt]
    set result [lindex [::busladder::drivers::compare sky130_fd_sc_hd__buf_8 tt_025C_1v80 $models \
        [file join $::drivers_test::work rc_stage.spice] [file join $::drivers_test::work rc_exponential] {shape exponential}] 0]
    set checked 0
    set wrong {}
    foreach point [dict get $result points] {
        set values [dict get $point simulated]
        if {![dict exists $values cell_rise] || ![dict exists $values cell_fall]} continue
        if {[dict get $point step] > 4.5e-12} continue
        foreach edge {rise fall} tau {90e-12 120e-12} {
            set a [dict get $point tau_$edge]
            set delay [expr {[::drivers_test::exponential_crossing 0.5 $a $tau] - $a * log(2.0)}]
            set transition [expr {[::drivers_test::exponential_crossing 0.8 $a $tau] - [::drivers_test::exponential_crossing 0.2 $a $tau]}]
            foreach {name expected} [list cell_$edge $delay ${edge}_transition $transition] {
                if {![::drivers_test::close_to [dict get $values $name] $expected 0.005]} {
                    lappend wrong [format "%s at %.4g ps: %.4g ps against %.4g ps" $name [expr {[dict get $point slew] * 1e12}] \
                        [expr {[dict get $values $name] * 1e12}] [expr {$expected * 1e12}]]
                }
            }
        }
        incr checked
    }
    list [expr {$checked > 1}] $wrong
} -result {1 {}}

test drivers-6.4 {an exponential edge crosses 20 and 80 percent the table's transition apart} -body {
    set setup [::busladder::drivers::setup sky130_fd_sc_hdll__buf_8 tt_025C_1v80 {shape exponential}]
    set point [lindex [dict get $setup points] 0]
    list [format %.6g [expr {[dict get $point tau_rise] * log(4.0) / ([dict get $point slew] * 0.75)}]] \
        [format %.6g [expr {[dict get $point tau_fall] * log(4.0) / ([dict get $point slew] * 0.75)}]]
} -result {1 1}

test drivers-6.5 {an input shape that is not known fails} -body {
    ::busladder::drivers::setup sky130_fd_sc_hd__buf_8 tt_025C_1v80 {shape square}
} -returnCodes error -result {drivers: no input shape 'square'}

# side states and a switched-off output on a case kit

# a kit whose hd Liberty holds the case cells of the state tests
proc ::drivers_test::state_kit {} {
    variable work
    variable cases
    set root [file join $work state_kit]
    set path [file join $root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    file mkdir [file dirname $path]
    file copy -force [file join $cases drivers states.lib] $path
    return $root
}

test drivers-8.1 {the free side input of a mux is its one other state, and a state against the when is not} -setup {
    set ::env(PDK_ROOT) [::drivers_test::state_kit]
} -body {
    list [::busladder::drivers::side_states sky130_fd_sc_hd__mux2i_2 tt_025C_1v80] \
        [::busladder::drivers::side_states sky130_fd_sc_hd__einvp_4 tt_025C_1v80]
} -cleanup {
    set ::env(PDK_ROOT) $::drivers_test::kit
} -result {{{S 0 A1 1}} {}}

test drivers-8.2 {a side state that the when does not allow fails} -setup {
    set ::env(PDK_ROOT) [::drivers_test::state_kit]
} -body {
    list [catch {::busladder::drivers::setup sky130_fd_sc_hd__einvp_4 tt_025C_1v80 {sides {TE 0}}} one] $one \
        [catch {::busladder::drivers::setup sky130_fd_sc_hd__mux2i_2 tt_025C_1v80 {sides {S 1 A1 0}}} two] \
        [string match "*0 combinational arcs from A0 to Y*" $two]
} -cleanup {
    set ::env(PDK_ROOT) $::drivers_test::kit
} -match glob -result {1 {liberty: *has 0 combinational arcs from A to Z whose when holds at {TE 0}, not one} 1 1}

test drivers-8.3 {a side state that the when allows sets the cell's levels} -setup {
    set ::env(PDK_ROOT) [::drivers_test::state_kit]
} -body {
    set setup [::busladder::drivers::setup sky130_fd_sc_hd__mux2i_2 tt_025C_1v80 {sides {S 0 A1 1}}]
    list [dict get $setup pins sides] [dict get [::busladder::cells::driver_nets [dict get $setup pins] in out] A1]
} -cleanup {
    set ::env(PDK_ROOT) $::drivers_test::kit
} -result {{S 0 A1 1} vpwr}

test drivers-8.4 {side inputs other than the driver's own, and a level that is not 0 or 1, fail} -body {
    list [catch {::busladder::drivers::with_sides sky130_fd_sc_hd__mux2i_2 {S 0}} one] $one \
        [catch {::busladder::drivers::with_sides sky130_fd_sc_hd__mux2i_2 {S 0 A1 2}} two] $two
} -result {1 {drivers: sky130_fd_sc_hd__mux2i_2 takes the side inputs {S A1}, not S} 1 {drivers: sky130_fd_sc_hd__mux2i_2: side input A1 at '2', not 0 or 1}}

test drivers-8.5 {the state that switches a three-state output off, and an output that is not three-state} -setup {
    set ::env(PDK_ROOT) [::drivers_test::state_kit]
} -body {
    set library [::busladder::liberty::library [::busladder::liberty::path sky130_fd_sc_hd__einvp_4 tt_025C_1v80]]
    set inverter [::busladder::liberty::arc $library sky130_fd_sc_hd__einvp_4 A Z {TE 1}]
    set mux [::busladder::liberty::arc $library sky130_fd_sc_hd__mux2i_2 A0 Y {S 0 A1 0}]
    list [::busladder::drivers::off_state $inverter {TE 1}] \
        [catch {::busladder::drivers::off_state $mux {S 0 A1 0}} message] $message
} -cleanup {
    set ::env(PDK_ROOT) $::drivers_test::kit
} -result {{TE 0} 1 {drivers: sky130_fd_sc_hd__mux2i_2 pin Y is not a three-state output}}

test drivers-8.7 {the off state with the fewest side inputs changed, in both orders of the side inputs} -body {
    set arc [dict create cell case output Z input A enable "(!TE) | (!E2 & !E3)"]
    list [::busladder::drivers::off_state $arc {TE 1 E2 1 E3 1}] [::busladder::drivers::off_state $arc {E2 1 E3 1 TE 1}]
} -result {{TE 0 E2 1 E3 1} {E2 1 E3 1 TE 0}}

test drivers-8.6 {an enable that never switches the output off fails} -body {
    set arc [dict create cell case output Z input A enable "(!TE&A)"]
    ::busladder::drivers::off_state $arc {TE 1}
} -returnCodes error -result {drivers: case pin Z is never switched off by TE}

# charge over swing

proc ::drivers_test::charge_models {} {
    return [dict create text ".temp 25\n.param vdd=1.8\n" vdd 1.8 temp 25 process tt]
}

test drivers-9.1 {a plain capacitor and one behind 20 kOhm, 10 fF by hand within 1 percent on both edges} -body {
    set netlist [file join $::drivers_test::cases cells charge_cells.spice]
    set found {}
    foreach cell {case_plain case_behind} {
        set charge [::busladder::cells::charge $cell A {VGND 0 VNB 0 VPB vpwr VPWR vpwr X 0} tt \
            [::drivers_test::charge_models] $netlist [file join $::drivers_test::work charge] $cell]
        lappend found [::drivers_test::close_to [dict get $charge rise] 10e-15 0.01] \
            [::drivers_test::close_to [dict get $charge fall] 10e-15 0.01]
    }
    set found
} -result {1 1 1 1}

test drivers-9.2 {a pin that the cell does not have, and a cell missing from the netlist, fail} -body {
    set netlist [file join $::drivers_test::cases cells charge_cells.spice]
    list [catch {::busladder::cells::charge case_plain Q {VGND 0 VNB 0 VPB vpwr VPWR vpwr X 0 A 0} tt \
            [::drivers_test::charge_models] $netlist [file join $::drivers_test::work charge] missing_pin} one] $one \
        [catch {::busladder::cells::charge case_none A {} tt \
            [::drivers_test::charge_models] $netlist [file join $::drivers_test::work charge] missing_cell} two] $two
} -result {1 {cells: case_plain has no port Q to sweep} 1 {cells: case_none is not in netlist charge_cells.spice}}

test drivers-9.3 {a pin that holds only a resistance to ground gives back less charge than it took, and fails} -body {
    set netlist [file join $::drivers_test::cases cells charge_cells.spice]
    ::busladder::cells::charge case_behind X {VGND 0 VNB 0 VPB vpwr VPWR vpwr A 0} tt \
        [::drivers_test::charge_models] $netlist [file join $::drivers_test::work charge] open_pin
} -returnCodes error -match glob -result {cells: case_behind pin X at tt takes a charge of -* C on its fall}

test drivers-9.4 {the off capacitance of the case inverter is its 6 fF at both input levels, beside the Liberty's} -setup {
    set ::env(PDK_ROOT) [::drivers_test::state_kit]
} -body {
    set off [::busladder::drivers::off_capacitance sky130_fd_sc_hd__einvp_4 tt_025C_1v80 [::drivers_test::charge_models] \
        [file join $::drivers_test::cases drivers off_cell.spice] [file join $::drivers_test::work off]]
    set found [list [dict get $off state] [format %.3g [expr {[dict get $off liberty] * 1e15}]]]
    foreach level {low high} {
        foreach edge {rise fall} {
            lappend found [::drivers_test::close_to [dict get $off $level $edge] 6e-15 0.01]
        }
    }
    set found
} -cleanup {
    set ::env(PDK_ROOT) $::drivers_test::kit
} -result {{TE 0} 4.9 1 1 1 1}

# the f_top edge of the bench

test drivers-7.1 {a driver whose f_top edge never crosses its thresholds is a listed miss and the bench goes on} -body {
    package require busladder::bench
    set netlist [file join $::drivers_test::work slow_stage.spice]
    set handle [open [file join $::drivers_test::cases cells rc_cells.spice]]
    set text [string map [list "{gain}" 1 "{r_rise}" 90e3 "{r_fall}" 1e6] [read $handle]]
    close $handle
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    set models [dict create text ".temp 25\n.param vdd=1.8\n" vdd 1.8 temp 25 process tt]
    set result [dict create cell sky130_fd_sc_hd__buf_8 sense positive passed 1 misses {}]
    set result [::busladder::bench::driver_edge $result sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 $models $netlist \
        [file join $::drivers_test::work slow_edge]]
    list [dict get $result passed] [dict get $result edge] [lindex [dict get $result misses] 0]
} -match glob -result {0 {} {no f_top edge: *fall_edge*out of interval*}}

test drivers-7.2 {a driver whose f_top edge settles keeps its result and gains its edge} -body {
    set netlist [file join $::drivers_test::work fast_stage.spice]
    set handle [open [file join $::drivers_test::cases cells rc_cells.spice]]
    set text [string map [list "{gain}" 1 "{r_rise}" 90e3 "{r_fall}" 120e3] [read $handle]]
    close $handle
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    set models [dict create text ".temp 25\n.param vdd=1.8\n" vdd 1.8 temp 25 process tt]
    set result [dict create cell sky130_fd_sc_hd__buf_8 sense positive passed 1 misses {}]
    set result [::busladder::bench::driver_edge $result sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 $models $netlist \
        [file join $::drivers_test::work fast_edge]]
    list [dict get $result passed] [format %.3g [expr {[dict get $result edge rise] * 1e12}]]
} -result {1 198}

test drivers-7.3 {the bench's figures over a passed driver and one that missed without an edge} -body {
    package require busladder::bench
    set passed [dict merge [::busladder::drivers::judge sky130_fd_sc_hd__buf_8 tt [list [::drivers_test::even 2.0]] 0] \
        [dict create edge {f_top 1.5e10}]]
    set missed [dict merge [::busladder::drivers::judge sky130_fd_sc_hdll__buf_8 tt [list [::drivers_test::even 12.0]] 0] \
        [dict create edge {}]]
    set figures [::busladder::bench::drivers_figures [dict create results [list $passed $missed] top 1.5e10 \
        missing {} unlisted {miss:sky130_fd_sc_hdll__buf_8/tt} unlisted_twins {}]]
    lmap key {kit_median_pct rise_transition_median_pct f_top_ghz hd__buf_8_f_top_ghz missed_cells unlisted_misses} {
        format %.6g [dict get $figures $key]
    }
} -result {7 7 15 15 1 1}

test drivers-7.4 {figures of no measured driver fail} -body {
    ::busladder::bench::drivers_figures {results {} top {} missing {} unlisted {} unlisted_twins {}}
} -returnCodes error -match glob -result {*no driver was measured*}

namespace eval ::drivers_test {
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$::tcltest::numTests(Failed) == $failed} {
        file delete -force $work
    }
}
namespace delete ::drivers_test

cleanupTests
