package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::cells
package require busladder::study

namespace eval ::cells_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases cells]
    # one folder a run, since other runs of the suite may share the tree
    variable work [file join [temporaryDirectory] cells-[pid]]
    variable saved {}
    variable failed $::tcltest::numTests(Failed)
    file delete -force $work
    file mkdir $work

    # the extraction tests must not see a signoff netlist
    foreach name {SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
}

proc ::cells_test::fill {source target fields} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set map {}
    dict for {key value} $fields {
        lappend map "{$key}" $value
    }
    set handle [open $target w]
    puts -nonewline $handle [string map $map $text]
    close $handle
    return $target
}

# model lines of a deck without transistors
proc ::cells_test::models {vdd} {
    return [dict create text ".temp 25\n.param vdd=$vdd\n" vdd $vdd temp 25 process tt]
}

proc ::cells_test::device_models {corner} {
    return [::busladder::models::deck_lines [::busladder::study::corner $corner] {nfet_01v8 pfet_01v8_hvt}]
}

proc ::cells_test::rc_cells {name gain r_rise r_fall} {
    variable cases
    variable work
    fill [file join $cases rc_cells.spice] [file join $work $name.spice] \
        [list gain $gain r_rise $r_rise r_fall $r_fall]
}

proc ::cells_test::magic_netlist {} {
    variable work
    variable netlist
    if {![info exists netlist]} {
        set netlist [::busladder::cells::netlist_for tt_025C_1v80 \
            {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4} [file join $work magic]]
    }
    return $netlist
}

proc ::cells_test::garble {source name from to} {
    variable work
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "$from is not in [file tail $source]"
    }
    set target [file join $work $name]
    set handle [open $target w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $target
}

# a GDS stream of structures given as name and placed cells
proc ::cells_test::gds {name structures {tail ""}} {
    variable work
    set stream [record 0 2 [binary format S 600]]
    append stream [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append stream [record 2 6 cases] [record 3 5 [binary format Q2 {1e-3 1e-9}]]
    foreach {structure placed} $structures {
        append stream [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]] [record 6 6 $structure]
        foreach cell $placed {
            append stream [record 10 0 ""] [record 18 6 $cell] [record 16 3 [binary format I2 {0 0}]] [record 17 0 ""]
        }
        append stream [record 7 0 ""]
    }
    append stream $tail [record 4 0 ""]
    set path [file join $work $name]
    set handle [open $path wb]
    puts -nonewline $handle $stream
    close $handle
    return $path
}

proc ::cells_test::record {type datatype data} {
    if {[string length $data] % 2} {
        append data \0
    }
    return [binary format Sucucu [expr {[string length $data] + 4}] $type $datatype]$data
}

# first crossing of a level in one direction after a time, interpolated between samples
proc ::cells_test::crossing {rows level direction after} {
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {[llength $previous] && $time > $after} {
            lassign $previous time0 value0
            if {($direction eq "rise" && $value0 < $level && $value >= $level)
                || ($direction eq "fall" && $value0 > $level && $value <= $level)} {
                return [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous $row
    }
    error "no $direction crossing of $level"
}

proc ::cells_test::close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# fastest edge and top frequency

test cells-1.1 {f_top is the knee frequency of the edge} -body {
    set band [::busladder::cells::fastest 40e-12 50e-12]
    # 0.5 / 40 ps = 12.5 GHz
    ::cells_test::close_to [dict get $band f_top] 12.5e9 1e-12
} -result 1

test cells-1.2 {a faster rise is the edge} -body {
    set band [::busladder::cells::fastest 28e-12 31e-12]
    list [dict get $band edge] [::cells_test::close_to [dict get $band f_top] [expr {0.5 / 28e-12}] 1e-12]
} -result {2.8e-11 1}

test cells-1.3 {a faster fall is the edge} -body {
    set band [::busladder::cells::fastest 31e-12 28e-12]
    list [dict get $band edge] [dict get $band rise] [dict get $band fall]
} -result {2.8e-11 3.1e-11 2.8e-11}

test cells-1.4 {an edge that is not a positive time fails} -body {
    ::busladder::cells::fastest 0 28e-12
} -returnCodes error -match glob -result {*rise edge '0' is not a positive time*}

# input ramp from the Liberty index

test cells-2.1 {the smallest input transition of the arc from A, with each edge's own thresholds} -body {
    set ramp [::busladder::cells::input_ramp [file join $::cells_test::cases derated.lib] sky130_fd_sc_hdll__buf_8]
    # smallest index 0.02 ns, derate 0.75, rise 20 to 80 percent, fall 10 to 90 percent
    list [::cells_test::close_to [dict get $ramp index] 0.02e-9 1e-12] \
        [dict get $ramp derate] \
        [::cells_test::close_to [dict get $ramp rise] 25e-12 1e-12] \
        [::cells_test::close_to [dict get $ramp fall] 18.75e-12 1e-12]
} -result {1 0.75 1 1}

test cells-2.2 {a cell_rise table without index_1 fails} -body {
    ::busladder::cells::input_ramp [file join $::cells_test::cases garbled.lib] sky130_fd_sc_hdll__buf_8
} -returnCodes error -match glob -result {*garbled.lib, sky130_fd_sc_hdll__buf_8 cell_rise has no index_1*}

test cells-2.3 {a Liberty without slew derate fails} -body {
    set path [::cells_test::garble [file join $::cells_test::cases derated.lib] no_derate.lib \
        "slew_derate_from_library : 0.7500000000;" ""]
    ::busladder::cells::input_ramp $path sky130_fd_sc_hdll__buf_8
} -returnCodes error -match glob -result {*no_derate.lib has no slew_derate_from_library*}

test cells-2.4 {a template whose first index is the load fails} -body {
    set path [::cells_test::garble [file join $::cells_test::cases derated.lib] swapped_template.lib \
        {variable_1 : "input_net_transition";} {variable_1 : "total_output_net_capacitance";}]
    ::busladder::cells::input_ramp $path sky130_fd_sc_hdll__buf_8
} -returnCodes error -match glob -result {*template del_1_3_2 has the variables 'total_output_net_capacitance total_output_net_capacitance'*}

test cells-2.5 {a cell missing from the Liberty fails} -body {
    ::busladder::cells::input_ramp [file join $::cells_test::cases derated.lib] sky130_fd_sc_hdll__buf_4
} -returnCodes error -match glob -result {*has no cell sky130_fd_sc_hdll__buf_4*}

test cells-2.6 {the kit's two libraries carry derates 1.0 and 0.75} -body {
    set result {}
    foreach cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hdll__buf_8} {
        set ramp [::busladder::cells::input_ramp [::busladder::liberty::path $cell tt_025C_1v80] $cell]
        lappend result [dict get $ramp derate] \
            [::cells_test::close_to [dict get $ramp rise] [expr {[dict get $ramp index] * [dict get $ramp derate] / 0.6}] 1e-12]
    }
    set result
} -result {1.0 1 0.75 1}

test cells-2.7 {the edge hold of a buffer is the least one, that of a slow gate comes from its tables} -body {
    set buffer [::busladder::cells::input_ramp [::busladder::liberty::path sky130_fd_sc_hd__buf_8 tt_025C_1v80] sky130_fd_sc_hd__buf_8]
    set gate [::busladder::cells::input_ramp [::busladder::liberty::path sky130_fd_sc_hdll__mux2i_2 tt_025C_1v80] \
        sky130_fd_sc_hdll__mux2i_2 {input A0 output Y sides {S 0 A1 0}}]
    list [expr {[::busladder::cells::edge_hold $buffer sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80] == $::busladder::cells::hold}] \
        [expr {[::busladder::cells::edge_hold $gate sky130_fd_sc_hdll__clkbuf_4 tt_025C_1v80] > 2 * $::busladder::cells::hold}]
} -result {1 1}

# netlist reader

test cells-3.1 {subcircuit text and ports, continuation lines joined} -body {
    set found [::busladder::cells::subckt [file join $::cells_test::cases two_cells.spice] sky130_fd_sc_hd__buf_1]
    list [dict get $found ports] [string match ".SUBCKT sky130_fd_sc_hd__buf_1 *.ENDS sky130_fd_sc_hd__buf_1\n" [dict get $found text]]
} -result {{A VGND VNB VPB VPWR X} 1}

test cells-3.2 {a netlist without the cell fails} -body {
    ::busladder::cells::subckt [file join $::cells_test::cases two_cells.spice] sky130_fd_sc_hd__buf_8
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__buf_8 is not in netlist two_cells.spice*}

test cells-3.3 {a missing netlist file fails} -body {
    ::busladder::cells::subckt [file join $::cells_test::work absent.spice] sky130_fd_sc_hd__buf_8
} -returnCodes error -match glob -result {*netlist absent.spice is missing*}

test cells-3.4 {transistor sizes in metres, other devices left out} -body {
    set found [::busladder::cells::subckt [file join $::cells_test::cases two_cells.spice] sky130_fd_sc_hd__buf_1]
    set result {}
    foreach device [::busladder::cells::devices [dict get $found text]] {
        lassign $device name model w l
        lappend result $name $model [format %.3g $w] [format %.3g $l]
    }
    set result
} -result {X0 sky130_fd_pr__nfet_01v8 4.2e-07 1.5e-07 X1 sky130_fd_pr__pfet_01v8_hvt 6.4e-07 1.5e-07 X2 sky130_fd_pr__nfet_01v8 5.2e-07 1.5e-07 X3 sky130_fd_pr__pfet_01v8_hvt 7.9e-07 1.5e-07}

test cells-3.5 {a transistor without a length fails} -body {
    set found [::busladder::cells::subckt [file join $::cells_test::cases no_length.spice] sky130_fd_sc_hd__inv_1]
    ::busladder::cells::devices [dict get $found text]
} -returnCodes error -match glob -result {*transistor X0 (sky130_fd_pr__nfet_01v8) has no l*}

test cells-3.6 {a cell defined twice fails} -body {
    set path [file join $::cells_test::work twice.spice]
    set text [dict get [::busladder::cells::subckt [file join $::cells_test::cases two_cells.spice] sky130_fd_sc_hd__inv_1] text]
    set handle [open $path w]
    puts $handle "* twice\n$text\n$text"
    close $handle
    ::busladder::cells::subckt $path sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1 is defined twice in netlist twice.spice*}

# GDS cut

test cells-3.7 {one structure is cut from a stream} -body {
    set source [::cells_test::gds library.gds {sky130_fd_sc_hdll__leaf_1 {} sky130_fd_sc_hdll__top_1 sky130_fd_sc_hdll__leaf_1}]
    set target [::busladder::cells::gds_cell $source sky130_fd_sc_hdll__leaf_1 [file join $::cells_test::work leaf.gds]]
    set handle [open $target rb]
    set data [read $handle]
    close $handle
    list [string match *sky130_fd_sc_hdll__leaf_1* $data] [string match *top_1* $data] \
        [expr {[string length $data] < [file size $source]}]
} -result {1 0 1}

test cells-3.8 {a structure that places other cells fails} -body {
    set source [::cells_test::gds library.gds {sky130_fd_sc_hdll__leaf_1 {} sky130_fd_sc_hdll__top_1 sky130_fd_sc_hdll__leaf_1}]
    ::busladder::cells::gds_cell $source sky130_fd_sc_hdll__top_1 [file join $::cells_test::work top.gds]
} -returnCodes error -match glob -result {*sky130_fd_sc_hdll__top_1 in layout library.gds places other cells*}

test cells-3.9 {a structure missing from the stream fails} -body {
    set source [::cells_test::gds library.gds {sky130_fd_sc_hdll__leaf_1 {}}]
    ::busladder::cells::gds_cell $source sky130_fd_sc_hdll__buf_8 [file join $::cells_test::work buf.gds]
} -returnCodes error -match glob -result {*sky130_fd_sc_hdll__buf_8 is not in layout library.gds*}

test cells-3.10 {a broken record fails} -body {
    set source [::cells_test::gds broken.gds {sky130_fd_sc_hdll__leaf_1 {}} [binary format Sucu 2 0]]
    ::busladder::cells::gds_cell $source sky130_fd_sc_hdll__leaf_1 [file join $::cells_test::work leaf.gds]
} -returnCodes error -match glob -result {*layout broken.gds has a broken record at byte *}

# Magic extraction

test cells-4.1 {hd buf_8 from its layout has the kit's ports and transistors} -body {
    set path [::busladder::cells::extract sky130_fd_sc_hd__buf_8 [file join $::cells_test::work extract]]
    set found [::busladder::cells::subckt $path sky130_fd_sc_hd__buf_8]
    set kit [::busladder::cells::subckt \
        [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] sky130_fd_sc_hd__buf_8]

    # total width per model against the kit's own netlist
    foreach source {found kit} {
        set width($source) {}
        foreach device [::busladder::cells::devices [dict get [set $source] text]] {
            lassign $device name model w
            if {![dict exists $width($source) $model]} {
                dict set width($source) $model 0.0
            }
            dict set width($source) $model [expr {[dict get $width($source) $model] + $w}]
        }
    }
    set same [expr {[lsort [dict keys $width(found)]] eq [lsort [dict keys $width(kit)]]}]
    dict for {model total} $width(kit) {
        if {$same && ![::cells_test::close_to [dict get $width(found) $model] $total 1e-9]} {
            set same 0
        }
    }
    list [file dirname $path] [dict get $found ports] $same \
        [regexp {\mCx\d+ } [dict get $found text]]
} -cleanup {
    unset -nocomplain width
} -result [list [file join $::cells_test::work extract] {A VGND VNB VPB VPWR X} 1 1]

test cells-4.2 {hdll buf_8 from the GDS takes the CDL's port order} -body {
    set path [::busladder::cells::extract sky130_fd_sc_hdll__buf_8 [file join $::cells_test::work extract]]
    set found [::busladder::cells::subckt $path sky130_fd_sc_hdll__buf_8]
    set models {}
    foreach device [::busladder::cells::devices [dict get $found text]] {
        dict incr models [lindex $device 1]
    }
    list [dict get $found ports] [::busladder::cells::kit_ports sky130_fd_sc_hdll__buf_8] [lsort [dict keys $models]]
} -result {{A VGND VNB VPB VPWR X} {A VGND VNB VPB VPWR X} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}}

test cells-4.3 {a cell the kit lacks fails} -body {
    ::busladder::cells::extract sky130_fd_sc_hd__buf_9 [file join $::cells_test::work extract]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__buf_9 is not in kit netlist sky130_fd_sc_hd.spice*}

test cells-4.4 {a kit named nokit fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::cells_test::work nokit]
} -body {
    ::busladder::cells::extract sky130_fd_sc_hd__buf_8 [file join $::cells_test::work extract]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*nokit*}

test cells-4.5 {a cell outside both libraries fails} -body {
    ::busladder::cells::extract sky130_fd_sc_hs__buf_8 [file join $::cells_test::work extract]
} -returnCodes error -match glob -result {*sky130_fd_sc_hs__buf_8 belongs to neither*}

test cells-4.6 {standalone netlist holds every cell} -body {
    set path [::cells_test::magic_netlist]
    list [file tail $path] \
        [dict get [::busladder::cells::subckt $path sky130_fd_sc_hd__buf_8] ports] \
        [dict get [::busladder::cells::subckt $path sky130_fd_sc_hd__clkbuf_4] ports]
} -result {cells.spice {A VGND VNB VPB VPWR X} {A VGND VNB VPB VPWR X}}

test cells-4.7 {a signoff netlist without a needed cell fails} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::cells_test::cases two_cells.spice]
} -body {
    ::busladder::cells::netlist_for tt_025C_1v80 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkbuf_4} \
        [file join $::cells_test::work signoff]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__clkbuf_4 is not in netlist two_cells.spice*}

test cells-4.8 {a signoff netlist with every cell is used as it is} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::cells_test::cases two_cells.spice]
} -body {
    ::busladder::cells::netlist_for tt_025C_1v80 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} \
        [file join $::cells_test::work signoff]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
} -result [file join $::cells_test::cases two_cells.spice]

test cells-4.9 {a missing signoff netlist fails} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::cells_test::work absent.spice]
} -body {
    ::busladder::cells::netlist_for tt_025C_1v80 {sky130_fd_sc_hd__buf_8} [file join $::cells_test::work signoff]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {*netlist absent.spice is missing*}

test cells-4.10 {a signoff netlist of another corner fails} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $::cells_test::cases two_cells.spice]
    set ::env(SIGNOFF_CORNER) ff_100C_1v95
} -body {
    ::busladder::cells::netlist_for tt_025C_1v80 {sky130_fd_sc_hd__inv_1} [file join $::cells_test::work signoff]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_CORNER)
} -returnCodes error -match glob -result {*corner tt_025C_1v80 was asked for under signoff corner ff_100C_1v95*}

# edge bench on ideal RC stages

# with a 1 fF stage capacitance, 90 kohm gives 90 ps, whose 10 to 90 percent time is 90 ps * ln 9
# as the 16.7 ps input ramp ends before the 10 percent crossing
test cells-5.1 {rising and falling edges of an RC stage by hand} -body {
    set result [::busladder::cells::edge sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 \
        [::cells_test::models 1.8] [::cells_test::rc_cells rc_rise_fast 1 90e3 120e3] \
        [file join $::cells_test::work rc_rise_fast]]
    list [::cells_test::close_to [dict get $result rise] [expr {90e-12 * log(9)}] 0.002] \
        [::cells_test::close_to [dict get $result fall] [expr {120e-12 * log(9)}] 0.002] \
        [expr {[dict get $result edge] == [dict get $result rise]}] \
        [::cells_test::close_to [dict get $result f_top] [expr {0.5 / (90e-12 * log(9))}] 0.002] \
        [::cells_test::close_to [dict get $result input_ramp] [expr {0.01e-9 / 0.6}] 1e-9]
} -result {1 1 1 1 1}

test cells-5.2 {a faster falling stage gives the falling edge} -body {
    set result [::busladder::cells::edge sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 \
        [::cells_test::models 1.8] [::cells_test::rc_cells rc_fall_fast 1 120e3 90e3] \
        [file join $::cells_test::work rc_fall_fast]]
    list [::cells_test::close_to [dict get $result rise] [expr {120e-12 * log(9)}] 0.002] \
        [expr {[dict get $result edge] == [dict get $result fall]}] \
        [::cells_test::close_to [dict get $result edge] [expr {90e-12 * log(9)}] 0.002]
} -result {1 1 1}

# each output edge has one hold time to settle, so a time constant of hold / 4.4 leaves about
# 1.2 percent of the swing, just past the 1 percent limit, where hold / 5 (cells-5.1) leaves 0.7
test cells-5.3 {a falling output that has not settled fails} -body {
    set ohms [expr {$::busladder::cells::hold / 4.4 / 1e-15}]
    ::busladder::cells::edge sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 \
        [::cells_test::models 1.8] [::cells_test::rc_cells rc_slow 1 90e3 $ohms] \
        [file join $::cells_test::work rc_slow]
} -returnCodes error -match glob -result {*output fell only to * V by the end of the run*}

test cells-5.4 {a rising output that has not settled fails} -body {
    set ohms [expr {$::busladder::cells::hold / 4.4 / 1e-15}]
    ::busladder::cells::edge sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 \
        [::cells_test::models 1.8] [::cells_test::rc_cells rc_slow_rise 1 $ohms 90e3] \
        [file join $::cells_test::work rc_slow_rise]
} -returnCodes error -match glob -result {*output reached only * V of 1.8 V before the falling input*}

test cells-5.5 {an output that never reaches 90 percent fails its measure} -body {
    ::busladder::cells::edge sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 \
        [::cells_test::models 1.8] [::cells_test::rc_cells rc_short 0.85 90e3 120e3] \
        [file join $::cells_test::work rc_short]
} -returnCodes error -match glob -result {ngspice: *rise_edge*}

# edge bench on the extracted hd buf_8

test cells-6.1 {hd buf_8 at tt: ngspice's measures against crossings of the waveform} -body {
    set result [::busladder::cells::edge sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 \
        [::cells_test::device_models tt_025C_1v80] [::cells_test::magic_netlist] \
        [file join $::cells_test::work hd_buf_8_tt]]
    set rows [::busladder::ngspice::table [dict get $result wave] 2]
    set low [expr {0.1 * 1.8}]
    set high [expr {0.9 * 1.8}]
    set start [::cells_test::crossing $rows $low rise 0]
    set rise [expr {[::cells_test::crossing $rows $high rise $start] - $start}]
    set start [::cells_test::crossing $rows $high fall 0]
    set fall [expr {[::cells_test::crossing $rows $low fall $start] - $start}]
    puts [format "    hd buf_8 tt from Magic: rise %.2f ps, fall %.2f ps, edge %.2f ps, f_top %.2f GHz" \
        [expr {[dict get $result rise] * 1e12}] [expr {[dict get $result fall] * 1e12}] \
        [expr {[dict get $result edge] * 1e12}] [expr {[dict get $result f_top] * 1e-9}]]
    list [::cells_test::close_to [dict get $result rise] $rise 0.01] \
        [::cells_test::close_to [dict get $result fall] $fall 0.01] \
        [::cells_test::close_to [dict get $result f_top] [expr {0.5 / min($rise, $fall)}] 0.01]
} -result {1 1 1}


# the resistor network carrying the capacitors of the extraction with capacitance only

test cells-7.1 {the extracted network holds resistors and exactly the capacitance of the C-only extraction} -body {
    set folder [file join $::cells_test::work extract]
    set path [::busladder::cells::extract sky130_fd_sc_hd__buf_8 $folder]
    set text [dict get [::busladder::cells::subckt $path sky130_fd_sc_hd__buf_8] text]
    set only [dict get [::busladder::cells::subckt [file join $folder sky130_fd_sc_hd__buf_8.c sky130_fd_sc_hd__buf_8.spice] \
        sky130_fd_sc_hd__buf_8] text]
    list [expr {[regexp -all -line {^R\S* } $text] > 50}] \
        [::cells_test::close_to [::busladder::cells::capacitance $text] [::busladder::cells::capacitance $only] 1e-9] \
        [regexp {\.[tn][0-9]} $text]
} -result {1 1 0}

test cells-7.2 {a capacitor on a net that the resistor network lacks fails} -body {
    set rc [file join $::cells_test::work ghost_rc.spice]
    set c [file join $::cells_test::work ghost_c.spice]
    set handle [open $rc w]
    puts $handle ".subckt cell A Y\nX0 Y.t0 A.t0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 A A.t0 10\nR1 Y Y.t0 10\n.ends"
    close $handle
    set handle [open $c w]
    puts $handle ".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A ghost 1f\n.ends"
    close $handle
    ::busladder::cells::combine cell $rc $c {A Y}
} -returnCodes error -match glob -result {*capacitor C0 reaches net ghost, which the resistor network does not hold*}

test cells-7.5 {an extraction with capacitance only that holds no capacitor fails} -body {
    set rc [file join $::cells_test::work bare_rc.spice]
    set c [file join $::cells_test::work bare_c.spice]
    set handle [open $rc w]
    puts $handle ".subckt cell A Y\nX0 Y.t0 A.t0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 A A.t0 10\nR1 Y Y.t0 10\n.ends"
    close $handle
    set handle [open $c w]
    puts $handle ".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"
    close $handle
    ::busladder::cells::combine cell $rc $c {A Y}
} -returnCodes error -match glob -result {*the extraction with capacitance only holds no capacitor*}

test cells-7.6 {a net's pieces as Magic writes them and as the written netlists name them} -body {
    lmap node {X.t12 X__t12 X a_27_47# a_27_47.n3 a_27_47__a_27_47t11} {::busladder::cells::net_of $node}
} -result {X X X a_27_47 a_27_47 a_27_47}

test cells-7.3 {a coupling capacitor is shared among the inner nodes of both nets} -body {
    set rc [file join $::cells_test::work share_rc.spice]
    set c [file join $::cells_test::work share_c.spice]
    set handle [open $rc w]
    puts $handle ".subckt cell A Y\nX0 Y.t0 A.t0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 A A.n0 10\nR1 A.n0 A.n1 10\nR2 A.n1 A.t0 10\nR3 Y Y.n0 10\nR4 Y.n0 Y.n1 10\nR5 Y.n1 Y.t0 10\nC9 A Y 5f\n.ends"
    close $handle
    set handle [open $c w]
    puts $handle ".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A Y 2f\n.ends"
    close $handle
    set combined [::busladder::cells::combine cell $rc $c {A Y}]
    list [regexp -all -inline -line {^C.*$} [dict get $combined text]] [dict get $combined capacitance]
} -result {{{Cx0 A__n0 Y__n0 1.000000e-15} {Cx1 A__n1 Y__n1 1.000000e-15}} 2e-15}

# signoff's netlist is the same extraction, and the two must give the same edge on both buf_8 cells
test cells-7.4 {the standalone and signoff netlists within 2 percent on hd and hdll buf_8 at tt and ss} -body {
    set signoff [file join [file dirname $::cells_test::cases] .. fixtures signoff_rc_cells.spice]
    set wrong {}
    foreach corner {tt_025C_1v80 ss_n40C_1v44} {
        set models [::cells_test::device_models $corner]
        foreach library {hd hdll} {
            set driver sky130_fd_sc_${library}__buf_8
            set receiver sky130_fd_sc_${library}__clkbuf_4
            set own [::busladder::cells::netlist_for $corner [list $driver $receiver] [file join $::cells_test::work own_$library]]
            set a [::busladder::cells::edge $driver $receiver $corner $models $own [file join $::cells_test::work own_${corner}_$library]]
            set b [::busladder::cells::edge $driver $receiver $corner $models $signoff [file join $::cells_test::work signoff_${corner}_$library]]
            foreach edge {rise fall} {
                set difference [expr {100.0 * ([dict get $a $edge] - [dict get $b $edge]) / [dict get $b $edge]}]
                puts [format "    %s %s %s: standalone %.2f ps, signoff %.2f ps, %+.2f %%" $corner $library $edge \
                    [expr {[dict get $a $edge] * 1e12}] [expr {[dict get $b $edge] * 1e12}] $difference]
                if {abs($difference) > 2.0} {
                    lappend wrong "$corner $library $edge [format %+.2f $difference] %"
                }
            }
        }
    }
    set wrong
} -result {}

namespace eval ::cells_test {
    dict for {name value} $saved {
        set ::env($name) $value
    }

    # the run folder is kept only for a failed test
    if {$::tcltest::numTests(Failed) == $failed} {
        file delete -force $work
    }
}
namespace delete ::cells_test

cleanupTests
