package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::path

namespace eval ::paths_test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases paths]
    variable work [file join [temporaryDirectory] paths-[pid]]
    variable failed $::tcltest::numTests(Failed)
    file delete -force $work
    file mkdir $work
    variable hd sky130_fd_sc_hd__inv_6
    variable receiver sky130_fd_sc_hd__clkbuf_4

    # test bodies run in this namespace
    variable text {} parsed {} found {} rows {} message {} lines {} result {} values {} saved {} bin {}
}

proc ::paths_test::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::paths_test::write {name text} {
    variable work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the hand-written three-section net with one change
proc ::paths_test::variant {name map} {
    variable cases
    set base [slurp [file join $cases three_sections.spef]]
    set text [string map $map $base]
    if {$text eq $base} {
        error "the variant $name changes nothing"
    }
    return [write $name.spef $text]
}

proc ::paths_test::close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# OpenSTA's and ngspice's arrivals by output and edge
proc ::paths_test::arrivals {sta rc {ladder {}}} {
    set timed {}
    set spice {}
    foreach tap {quarter far} {
        foreach edge {rise fall} {
            dict set timed arrival ${tap}_out $edge [dict get $sta $tap $edge]
            dict set spice rc $tap $edge [dict get $rc $tap $edge]
            if {[dict exists $ladder $tap $edge]} {
                dict set spice ladder $tap $edge [dict get $ladder $tap $edge]
            }
        }
    }
    return [list $timed $spice]
}

# SPEF writer

test paths-1.1 {a three-section net is written node by node in the hand-written file's order and units} -body {
    set nodes [::busladder::spef::nodes trunk driver:Y {3 far:A} 3]
    set text [::busladder::spef::write path none trunk \
        [list [list driver:Y O $::paths_test::hd] [list far:A I $::paths_test::receiver]] $nodes 2.5 40e-15]
    expr {$text eq [::paths_test::slurp [file join $::paths_test::cases three_sections.spef]]}
} -result 1

test paths-1.2 {a tap outside the net's boundaries fails} -body {
    ::busladder::spef::nodes trunk driver:Y {4 far:A} 3
} -returnCodes error -result {spef: the tap far:A at boundary '4' is not one of 1 to 3}

test paths-1.3 {a section of no resistance fails} -body {
    ::busladder::spef::write path none trunk {} {driver:Y far:A} 0 40e-15
} -returnCodes error -result {spef: the section resistance '0' is not a finite positive number}

test paths-1.4 {the path's net taps the quarter receiver at a quarter of eight sections and the far one at the end} -body {
    set text [::busladder::path::spef_text path none $::paths_test::hd $::paths_test::receiver 8 1.0 1e-15]
    list [regexp -inline -line {^2 trunk:1 quarter:A 1$} $text] [regexp -inline -line {^8 trunk:7 far:A 1$} $text] \
        [regexp -inline -line {^1 driver:Y trunk:1 1$} $text]
} -result {{{2 trunk:1 quarter:A 1}} {{8 trunk:7 far:A 1}} {{1 driver:Y trunk:1 1}}}

# read-back

test paths-2.1 {the tap resistance of a branched net in kilohms is read back as worked by hand} -body {
    set parsed [::busladder::spef::read [file join $::paths_test::cases tree_kohm.spef]]
    set found [::busladder::spef::tap_resistance $parsed trunk]

    # quarter: 2 + 0.5 ohms; far: 2 + 3 + 5 ohms; total 0.06 pF
    list [::paths_test::close_to [dict get $found quarter:A] 2.5 1e-12] [::paths_test::close_to [dict get $found far:A] 10.0 1e-12] \
        [::paths_test::close_to [dict get $parsed nets trunk total] 6e-14 1e-12]
} -result {1 1 1}

test paths-2.2 {the three-section net reads 7.5 ohms to its far end} -body {
    set found [::busladder::spef::tap_resistance [::busladder::spef::read [file join $::paths_test::cases three_sections.spef]] trunk]
    ::paths_test::close_to [dict get $found far:A] 7.5 1e-12
} -result 1

test paths-2.3 {a resistor line without its value fails} -body {
    ::busladder::spef::read [::paths_test::variant garbled {"2 trunk:1 trunk:2 2.5" "2 trunk:1 trunk:2"}]
} -returnCodes error -result {spef: garbled.spef line 30: '2 trunk:1 trunk:2' is not a resistor of *RES}

test paths-2.4 {resistors that close a loop fail} -body {
    ::busladder::spef::tap_resistance [::busladder::spef::read [::paths_test::variant loop {*END "4 far:A driver:Y 1.0\n*END"}]] trunk
} -returnCodes error -match glob -result {spef: the resistors of the net trunk close a loop at *}

test paths-2.5 {a receiver pin that no resistor reaches fails} -body {
    ::busladder::spef::tap_resistance [::busladder::spef::read [::paths_test::variant open {"3 trunk:2 far:A 2.5\n" ""}]] trunk
} -returnCodes error -result {spef: the pin far:A of the net trunk is not reached from driver:Y}

test paths-2.6 {a total that its capacitors do not add up to fails} -body {
    ::busladder::spef::read [::paths_test::variant total {"*D_NET trunk 120" "*D_NET trunk 240"}]
} -returnCodes error -result {spef: total.spef: the net trunk gives a total of 240.0 against 120 in its capacitors}

test paths-2.7 {a file without a resistance unit fails} -body {
    ::busladder::spef::read [::paths_test::variant unitless {"*R_UNIT 1 OHM\n" ""}]
} -returnCodes error -result {spef: unitless.spef has no *R_UNIT}

test paths-2.8 {a header key that busladder does not write fails} -body {
    ::busladder::spef::read [::paths_test::variant names {"*L_UNIT 1 HENRY\n" "*L_UNIT 1 HENRY\n*NAME_MAP\n"}]
} -returnCodes error -result {spef: names.spef line 15: '*NAME_MAP' is not read here}

test paths-2.9 {a net without *END fails} -body {
    ::busladder::spef::read [::paths_test::variant endless {"*END\n" ""}]
} -returnCodes error -result {spef: endless.spef: the net trunk has no *END}

test paths-2.10 {a coupling capacitor fails} -body {
    ::busladder::spef::read [::paths_test::variant coupled {"4 far:A 20" "4 far:A 20\n5 far:A other:1 3"}]
} -returnCodes error -result {spef: coupled.spef line 27: '5 far:A other:1 3' is not a capacitor to ground}

test paths-2.11 {a missing file fails} -body {
    ::busladder::spef::read [file join $::paths_test::work none.spef]
} -returnCodes error -result {spef: no SPEF file none.spef}

test paths-2.12 {the written net reads back the wire model's resistance, and with its ends exchanged three times it at the quarter tap} -body {
    set path [::paths_test::write written.spef [::busladder::path::spef_text path none $::paths_test::hd $::paths_test::receiver 8 1.25 1e-15]]
    set rows [::busladder::path::tap_errors [::busladder::spef::read $path] $::paths_test::receiver 1000.0 10e-3]
    set clean [lmap row $rows {expr {[dict get $row error] < 1e-9}}]

    # the same net written with its driver and far-end nodes exchanged
    set nodes [::busladder::spef::nodes trunk far:A {2 quarter:A 8 driver:Y} 8]
    set path [::paths_test::write swapped.spef [::busladder::spef::write path none trunk \
        [list [list driver:Y O $::paths_test::hd] [list quarter:A I $::paths_test::receiver] [list far:A I $::paths_test::receiver]] \
        $nodes 1.25 1e-15]]
    set rows [::busladder::path::tap_errors [::busladder::spef::read $path] $::paths_test::receiver 1000.0 10e-3]
    list {*}$clean [lmap row $rows {format "%s %.6g %.6g %.4g" [dict get $row tap] [dict get $row written] [dict get $row model] [dict get $row error]}]
} -result {1 1 {{quarter 7.5 2.5 200} {far 10 10 0}}}

# arrivals

test paths-3.1 {the worst arrival error is found with the worst output first and last} -body {
    set rc {quarter {rise 100e-12 fall 200e-12} far {rise 110e-12 fall 210e-12}}
    set first {quarter {rise 112e-12 fall 201e-12} far {rise 111e-12 fall 211e-12}}
    set last {quarter {rise 101e-12 fall 201e-12} far {rise 111e-12 fall 231e-12}}
    set found {}
    foreach sta [list $first $last] {
        lassign [::paths_test::arrivals $sta $rc] timed spice
        set worst [::busladder::trunk::worst [::busladder::path::compare $timed $spice] arrival_size]
        lappend found [format "%s %s %.4f" [dict get $worst tap] [dict get $worst edge] [dict get $worst arrival_error]]
    }
    set found
} -result {{quarter rise 12.0000} {far fall 10.0000}}

test paths-3.2 {OpenSTA below ngspice gives a negative error, a ladder above the RC wire a positive cost} -body {
    lassign [::paths_test::arrivals {quarter {rise 90e-12 fall 90e-12} far {rise 90e-12 fall 90e-12}} \
        {quarter {rise 100e-12 fall 100e-12} far {rise 100e-12 fall 100e-12}} \
        {quarter {rise 100e-12 fall 100e-12} far {rise 100e-12 fall 125e-12}}] timed spice
    set rows [::busladder::path::compare $timed $spice]
    set worst [::busladder::trunk::worst $rows cost_size]
    list [format %.4f [dict get [lindex $rows 0] arrival_error]] [dict get $worst tap] [dict get $worst edge] [format %.4f [dict get $worst cost]]
} -result {-10.0000 far fall 25.0000}

test paths-3.3 {the larger inductance cost is found in both orders} -body {
    set rc {quarter {rise 100e-12 fall 100e-12} far {rise 100e-12 fall 100e-12}}
    set found {}
    foreach ladder [list {quarter {rise 80e-12 fall 100e-12} far {rise 100e-12 fall 110e-12}} \
            {quarter {rise 90e-12 fall 100e-12} far {rise 100e-12 fall 130e-12}}] {
        lassign [::paths_test::arrivals $rc $rc $ladder] timed spice
        set worst [::busladder::trunk::worst [::busladder::path::compare $timed $spice] cost_size]
        lappend found [format "%s %s %.4f" [dict get $worst tap] [dict get $worst edge] [dict get $worst cost]]
    }
    set found
} -result {{quarter rise -20.0000} {far fall 30.0000}}

test paths-3.4 {an arrival that is not a time fails} -body {
    lassign [::paths_test::arrivals {quarter {rise 90e-12 fall 90e-12} far {rise 90e-12 fall 90e-12}} \
        {quarter {rise 100e-12 fall nan} far {rise 100e-12 fall 100e-12}}] timed spice
    ::busladder::path::compare $timed $spice
} -returnCodes error -result {path: the rc arrival 'nan' of the quarter output's fall is not a positive time}

test paths-3.5 {a path just past the arrival bound misses, one just inside is timed, and one without an error fails} -body {
    list [::busladder::path::verdict {arrival_error 10.001}] [::busladder::path::verdict {arrival_error 9.999}] \
        [catch {::busladder::path::verdict {arrival_error soon}} message] $message
} -result {missed timed 1 {path: the path has no arrival error to judge}}

# stages

# a made-up inverting driver into a buffering receiver: the output falls on the input's rise and rises on its fall
# OpenSTA: driver 300 ps, tap 305 ps, output 600 ps on every output and edge, slews 0.4 ns in the table's units.
# ngspice: driver 290 ps, tap 296 ps, output 640 ps on the rise, 20 ps later at the far tap.
proc ::paths_test::made_up {{driver_edge fall}} {
    set sta {}
    set spice {}
    foreach tap {quarter far} extra {0 20e-12} {
        foreach edge {rise fall} {
            dict set sta arrival ${tap}_out $edge 600e-12
            dict set sta driver ${tap}_out $edge [dict create edge [expr {$edge eq "fall" ? $driver_edge : "rise"}] arrival 300e-12 slew 400e-12]
            dict set sta tap ${tap}_out $edge [dict create edge [expr {$edge eq "fall" ? $driver_edge : "rise"}] arrival 305e-12 slew 400e-12]
            dict set spice rc $tap $edge [expr {640e-12 + $extra}]
            dict set spice ladder $tap $edge [expr {640e-12 + $extra}]
        }
    }
    set stage {}
    foreach input {rise fall} {
        dict set stage near_delay $input 290e-12
        dict set stage near_slew $input 280e-12
        foreach tap {quarter far} extra {0 20e-12} {
            dict set stage ${tap}_delay $input [expr {296e-12 + $extra}]
            dict set stage ${tap}_slew $input 281e-12
        }
    }
    return [list $sta $spice $stage]
}

test paths-8.1 {a made-up path splits by hand into driver, wire and receiver, with OpenSTA's slews at the library's derate} -body {
    lassign [::paths_test::made_up] sta spice stage
    set rows [::busladder::path::stages [::busladder::path::compare $sta $spice] $sta $stage negative negative 0.75]
    set row [lindex $rows 3]
    # far fall: driver 300 - 290 = +10 ps, wire 5 - 26 = -21 ps, receiver 295 - 344 = -49 ps, sum -60 ps = 600 - 660
    # needed derate (660 - 5) / (300 + 295) = 1.10084, slews 0.4 ns x 0.75 = 300 ps against 281 ps
    list [dict get $row tap] [dict get $row edge] \
        {*}[lmap key {driver_error wire_error receiver_error tap_slew_error} {format %.2f [expr {[dict get $row $key] * 1e12}]}] \
        [format %.5f [dict get $row needed_derate]] [format %.2f [expr {[dict get $row tap_slew_sta] * 1e12}]]
} -result {far fall 10.00 -21.00 -49.00 19.00 1.10084 300.00}

test paths-8.2 {the stage errors add up to OpenSTA's arrival less ngspice's on every output and edge} -body {
    lassign [::paths_test::made_up] sta spice stage
    set rows [::busladder::path::stages [::busladder::path::compare $sta $spice] $sta $stage negative negative 1.0]
    lmap row $rows {
        expr {abs([dict get $row driver_error] + [dict get $row wire_error] + [dict get $row receiver_error] - ([dict get $row sta] - [dict get $row rc])) < 1e-18}
    }
} -result {1 1 1 1}

test paths-8.3 {a driver point on the other edge than ngspice's fails, as a swapped sense would} -body {
    lassign [::paths_test::made_up rise] sta spice stage
    ::busladder::path::stages [::busladder::path::compare $sta $spice] $sta $stage negative negative 1.0
} -returnCodes error -result {path: OpenSTA's driver point of quarter_out on its fall is a rise, where ngspice's is a fall}

test paths-8.4 {a missing ngspice stage and an unknown sense fail} -body {
    lassign [::paths_test::made_up] sta spice stage
    dict unset stage far_slew
    list [catch {::busladder::path::stages [::busladder::path::compare $sta $spice] $sta $stage negative negative 1.0} message] $message \
        [catch {::busladder::path::stages {} $sta $stage negative upward 1.0} message] $message
} -result {1 {path: ngspice gave no far_slew on the input's fall} 1 {path: the driver sense 'upward' is neither positive nor negative}}

test paths-8.5 {the largest stage error is found by magnitude in both orders} -body {
    set rows [list {tap quarter edge rise receiver_error -3e-12} {tap far edge fall receiver_error 2e-12}]
    list [dict get [::busladder::path::largest $rows receiver_error] tap] [dict get [::busladder::path::largest [lreverse $rows] receiver_error] tap] \
        [catch {::busladder::path::largest {{tap far}} receiver_error} message] $message
} -result {quarter quarter 1 {path: a path row has no number for receiver_error}}

# the receiver's split

test paths-9.1 {the parts of a receiver stage by hand add up to its error} -body {
    # table at OpenSTA's slew 290 ps, at ngspice's 300 ps, linear ramp 310 ps, tap waveform 330 ps, error -40 ps
    set found [::busladder::path::parts 290e-12 300e-12 310e-12 330e-12 -40e-12]
    list {*}[lmap key {slew cell waveform sum residual} {format %.2f [expr {[dict get $found $key] * 1e12}]}] \
        [format %.2f [expr {[dict get [::busladder::path::parts_hold $found here] error] * 1e12}]]
} -result {-10.00 -10.00 -20.00 -40.00 0.00 -40.00}

test paths-9.2 {parts 1.01 ps from the stage error fail with their figures, and 0.99 ps from it hold} -body {
    set inside [::busladder::path::parts_hold [::busladder::path::parts 290e-12 300e-12 310e-12 330e-12 -40.99e-12] inside]
    list [format %.2f [expr {[dict get $inside residual] * 1e12}]] \
        [catch {::busladder::path::parts_hold [::busladder::path::parts 290e-12 300e-12 310e-12 330e-12 -41.01e-12] "the far output's fall"} message] $message
} -result {0.99 1 {path: the far output's fall: slew -10.00 ps, cell -10.00 ps and waveform -20.00 ps add up to -40.00 ps against a receiver stage error of -41.01 ps, 1.01 ps apart, more than 1 ps}}

test paths-9.3 {a part that is not a number fails} -body {
    ::busladder::path::parts 290e-12 nan 310e-12 330e-12 -40e-12
} -returnCodes error -result {path: the table at ngspice's slew 'nan' is not a number}

test paths-9.4 {a garbled tap waveform file fails, and so do a missing one and one of a single time} -body {
    set garbled [::paths_test::write garbled_taps.txt "0 1.8 1.8\n1e-12 1.8 oops\n"]
    set short [::paths_test::write short_taps.txt "0 1.8 1.8\n"]
    set found {}
    foreach path [list $garbled [file join $::paths_test::work none.txt] $short] {
        catch {::busladder::path::waveform $path} message
        lappend found $message
    }
    set found
} -result {{ngspice: garbled_taps.txt: unreadable number 'oops'} {ngspice: result file none.txt is missing} {path: short_taps.txt holds fewer than two times}}

test paths-9.6 {a point that moves 1.1 uV from a neighbour is kept, and one within 1 uV of both is left out} -body {
    set rows {{0 0.0} {1 0.0} {2 1.0e-6} {3 1.0e-6} {4 2.1e-6} {5 2.1e-6} {6 2.1e-6}}
    ::busladder::path::unflat $rows 1 1e-6
} -result {0 0.0 3 1.0e-6 4 2.1e-6 6 2.1e-6}

test paths-9.5 {a flat run of a waveform is left out and its edge kept with a point on each side} -body {
    set rows {{0 0 1.8} {1 0 1.8} {2 0 1.8} {3 0.9 1.8} {4 1.8 1.8} {5 1.8 1.8} {6 1.8 1.8}}
    list [::busladder::path::unflat $rows 1 1e-6] [::busladder::path::unflat $rows 2 1e-6] \
        [catch {::busladder::path::unflat $rows 1 0} message] $message
} -result {{0 0 2 0 3 0.9 4 1.8 6 1.8} {0 1.8 6 1.8} 1 {path: the flat step '0' is not a positive voltage}}

# late derate

test paths-10.1 {the factor covers the largest needed derate, with the larger ratio first and last} -body {
    set rows [list {tap quarter edge rise needed_derate 1.031} {tap far edge fall needed_derate 1.0641}]
    list [dict get [::busladder::path::derate_pick $rows] factor] [dict get [::busladder::path::derate_pick [lreverse $rows]] factor] \
        [dict get [::busladder::path::derate_pick $rows] row tap]
} -result {1.07 1.07 far}

test paths-10.2 {a factor exactly at a row's ratio is that factor, one just above takes the next step} -body {
    # 107 ps needed of 100 ps of cells, a ratio of exactly 1.07 as far as floating point lets it be
    set exact [expr {107e-12 / 100e-12}]
    list [dict get [::busladder::path::derate_pick [list [list tap far edge fall needed_derate $exact]]] factor] \
        [dict get [::busladder::path::derate_pick {{tap far edge fall needed_derate 1.0700001}}] factor] \
        [dict get [::busladder::path::derate_pick {{tap far edge fall needed_derate 0.9812}}] factor]
} -result {1.07 1.08 0.99}

test paths-10.3 {a derated arrival one step short is listed on its path, one at the factor is not, and a missing one fails} -body {
    # cells 100 ps and wire 5 ps against ngspice's 112 ps: 1.07 gives 112 ps, 1.06 gives 111 ps
    set rows [list {tap far edge fall rc 112e-12}]
    set short [::busladder::path::derate_short $rows {arrival {far_out {fall 111e-12}}} 1e-9]
    set held [::busladder::path::derate_short $rows {arrival {far_out {fall 112e-12}}} 1e-9]
    list [llength $short] [format %.1f [expr {[dict get [lindex $short 0] short] * 1e12}]] [llength $held] \
        [catch {::busladder::path::derate_short $rows {arrival {far_out {rise 112e-12}}} 1e-9} message] $message
} -result {1 1.0 0 1 {path: OpenSTA gave no derated arrival of far_out on its fall}}

test paths-10.5 {a derated arrival 2 fs below ngspice's is short, and one 0.5 fs below lies within OpenSTA's sixth digit} -body {
    set rows [list {tap far edge fall rc 112e-12}]
    list [llength [::busladder::path::derate_short $rows {arrival {far_out {fall 111.998e-12}}} 1e-9]] \
        [llength [::busladder::path::derate_short $rows {arrival {far_out {fall 111.9995e-12}}} 1e-9]]
} -result {1 0}

test paths-10.4 {a derate pick with a row without its ratio fails} -body {
    ::busladder::path::derate_pick {{tap far edge fall needed_derate soon}}
} -returnCodes error -result {trunk: a trunk row has no number for needed_derate}

# OpenSTA logs

# a clean log in ns, every output's points at 100 and 105 ps and its arrival at 150 ps
proc ::paths_test::log {args} {
    set lines [list "annotation read"]
    foreach output {quarter_out far_out} {
        foreach edge {rise fall} {
            lappend lines "point $output $edge driver fall 0.100000 0.200000" "point $output $edge tap fall 0.105000 0.201000" \
                "arrival $output $edge 0.150000"
        }
    }
    return [join [concat $lines $args] \n]
}

test paths-4.1 {a clean OpenSTA log gives every arrival and point in seconds} -body {
    set found [::busladder::path::sta_results [::paths_test::log] {quarter_out far_out} 1e-9]
    set tap [dict get $found tap far_out fall]
    list [dict get $found arrival far_out fall] [dict get $tap edge] [format %.4g [dict get $tap arrival]] [format %.4g [dict get $tap slew]] \
        [dict get $found calculator] [dict get $found derate]
} -result {1.5e-10 fall 1.05e-10 2.01e-10 {} {}}

test paths-4.2 {a warning in the OpenSTA log fails} -body {
    ::busladder::path::sta_results [::paths_test::log "Warning 1647: path.spef line 21, pin far:Q not found."] {quarter_out far_out} 1e-9
} -returnCodes error -result {path: OpenSTA: Warning 1647: path.spef line 21, pin far:Q not found.}

test paths-4.3 {a trunk left without parasitics fails} -body {
    ::busladder::path::sta_results [::paths_test::log "unannotated driver/Y"] {quarter_out far_out} 1e-9
} -returnCodes error -result {path: OpenSTA left the trunk at driver/Y without parasitics}

test paths-4.4 {a missing arrival fails} -body {
    ::busladder::path::sta_results [join [lrange [split [::paths_test::log] \n] 0 end-1] \n] {quarter_out far_out} 1e-9
} -returnCodes error -result {path: OpenSTA gave no arrival of far_out on its fall}

test paths-4.5 {an arrival line that cannot be read fails} -body {
    ::busladder::path::sta_results [::paths_test::log "arrival far_out fall soon"] {quarter_out far_out} 1e-9
} -returnCodes error -result {path: OpenSTA: the line 'arrival far_out fall soon' cannot be read}

test paths-4.6 {a log that stops before the SPEF is read fails} -body {
    ::busladder::path::sta_results "" {quarter_out far_out} 1e-9
} -returnCodes error -result {path: OpenSTA stopped before the SPEF was read}

test paths-4.9 {a missing tap point fails, and so does a point line that cannot be read} -body {
    set lines [split [::paths_test::log] \n]
    set missing [lsearch -all -inline -not -exact $lines "point quarter_out rise tap fall 0.105000 0.201000"]
    list [catch {::busladder::path::sta_results [join $missing \n] {quarter_out far_out} 1e-9} message] $message \
        [catch {::busladder::path::sta_results [::paths_test::log "point far_out fall tap down 0.1 0.2"] {quarter_out far_out} 1e-9} message] $message
} -result {1 {path: OpenSTA gave no tap point of quarter_out on its rise} 1 {path: OpenSTA: the line 'point far_out fall tap down 0.1 0.2' cannot be read}}

test paths-4.10 {a derated log gives its derate, and one without the derate asked for fails, as does another factor} -body {
    set found [::busladder::path::sta_results [::paths_test::log "derate 1.07"] {quarter_out far_out} 1e-9 {derate 1.07}]
    list [dict get $found derate] \
        [catch {::busladder::path::sta_results [::paths_test::log] {quarter_out far_out} 1e-9 {derate 1.07}} message] $message \
        [catch {::busladder::path::sta_results [::paths_test::log "derate 1.06"] {quarter_out far_out} 1e-9 {derate 1.07}} message] $message
} -result {1.07 1 {path: OpenSTA ran with the derate '', not '1.07'} 1 {path: OpenSTA ran with the derate '1.06', not '1.07'}}

test paths-4.11 {a log of another calculator than the one asked for fails, and a calculator nobody asked for fails} -body {
    list [catch {::busladder::path::sta_results [::paths_test::log "calculator arnoldi"] {quarter_out far_out} 1e-9 {calculator prima}} message] $message \
        [catch {::busladder::path::sta_results [::paths_test::log "calculator arnoldi"] {quarter_out far_out} 1e-9} message] $message
} -result {1 {path: OpenSTA ran with the calculator 'arnoldi', not 'prima'} 1 {path: OpenSTA ran with the calculator 'arnoldi', not ''}}

# OpenSTA on the kit's Liberty

proc ::paths_test::timed {folder spef transition args} {
    variable hd
    variable receiver
    file mkdir $folder
    set netlist [file join $folder path.v]
    set handle [open $netlist w]
    puts -nonewline $handle [::busladder::path::verilog path $hd $receiver]
    close $handle
    return [::busladder::path::sta $folder path [dict create driver $hd receiver $receiver unit 1e-9 \
        liberty [::busladder::liberty::path $hd tt_025C_1v80] netlist $netlist spef $spef \
        transition_rise $transition transition_fall $transition load 0.005] {*}$args]
}

test paths-4.7 {OpenSTA's arrival at the driver equals the kit's cell_fall read by hand at a grid point} -body {
    # hd inv_6 at tt, cell_fall at an input transition of 0.122474 ns (fourth index) and a load of
    # 0.0674143 pF (fifth index) reads 0.0923631 ns. The net carries that load less both receivers' fall
    # capacitance of 0.001984 pF, on 4 milliohms.
    set total [expr {67.4143e-15 - 2 * 1.984e-15}]
    set spef [::paths_test::write grid.spef [::busladder::path::spef_text path none $::paths_test::hd $::paths_test::receiver 4 1e-3 \
        [expr {$total / 4}]]]
    set found [::paths_test::timed [file join $::paths_test::work grid] $spef 0.122474]
    list [::paths_test::close_to [dict get $found driver far_out fall arrival] 92.3631e-12 1e-5] \
        [::paths_test::close_to [dict get $found driver quarter_out fall arrival] 92.3631e-12 1e-5]
} -result {1 1}

test paths-4.8 {OpenSTA's warning on a SPEF with a pin that the netlist lacks fails the run} -body {
    set text [::busladder::path::spef_text path none $::paths_test::hd $::paths_test::receiver 4 1.0 10e-15]
    set spef [::paths_test::write broken.spef [string map {far:A far:Q} $text]]
    ::paths_test::timed [file join $::paths_test::work broken] $spef 0.1
} -returnCodes error -match glob -result {path: OpenSTA: Warning *pin far:Q not found.}

# limits

test paths-5.1 {a load just past max_capacitance is a breach, and one just inside is not} -body {
    list [::busladder::path::breaches 100.1e-15 100e-15 {rise 1e-9 fall 1e-9} 1.5e-9] \
        [::busladder::path::breaches 99.9e-15 100e-15 {rise 1e-9 fall 1e-9} 1.5e-9]
} -result {{{load 100.1 fF over max_capacitance 100 fF}} {}}

test paths-5.2 {a transition just past max_transition is a breach on its own edge, in both orders} -body {
    list [::busladder::path::breaches 10e-15 100e-15 {rise 1.501e-9 fall 1.499e-9} 1.5e-9] \
        [::busladder::path::breaches 10e-15 100e-15 {rise 1.499e-9 fall 1.501e-9} 1.5e-9]
} -result {{{rise transition 1.501 ns over max_transition 1.5 ns}} {{fall transition 1.501 ns over max_transition 1.5 ns}}}

test paths-5.3 {a load that is not a number fails} -body {
    ::busladder::path::breaches heavy 100e-15 {rise 1e-9 fall 1e-9} 1.5e-9
} -returnCodes error -result {path: the load 'heavy' is not a positive number}

test paths-5.6 {a limit that is not a number fails} -body {
    set text [::paths_test::slurp [file join $::paths_test::cases limits.lib]]
    set path [::paths_test::write garbled_limits.lib [string map {"max_capacitance : 0.2500000000" "max_capacitance : heavy"} $text]]
    ::busladder::path::pin_limit [::busladder::liberty::library $path] limits__inv_1 Y max_capacitance
} -returnCodes error -match glob -result {liberty: *max_capacitance*}

test paths-5.4 {limits are read from a pin in the library's units, and a pin without them fails} -body {
    set library [::busladder::liberty::library [file join $::paths_test::cases limits.lib]]
    set found [list [::busladder::path::pin_limit $library limits__inv_1 Y max_capacitance] \
        [::busladder::path::pin_limit $library limits__inv_1 A max_transition]]
    foreach {pin attribute} {Y max_capacitance A max_transition} {
        catch {::busladder::path::pin_limit $library limits__bare_1 $pin $attribute} message
        lappend found $message
    }
    set found
} -result {2.5e-13 1.2e-9 {path: Liberty limits.lib, limits__bare_1 pin Y has no max_capacitance} {path: Liberty limits.lib, limits__bare_1 pin A has no max_transition}}

test paths-5.5 {hdll inv_6 on 5 mm of met5 10 um at tt carries about 709 fF against 543 fF and is past max_transition too, hd inv_6 on met5 3.2 um lies within} -body {
    # C per metre of met5 10 um and 3.2 um at tt from the kit's Magic technology file, with two hdll or hd
    # clkbuf_4 inputs of 2.129 or 2.106 fF
    set found {}
    foreach {driver per_metre} [list sky130_fd_sc_hdll__inv_6 1.409083e-10 sky130_fd_sc_hd__inv_6 9.7928016e-11] {
        set setup [::busladder::drivers::setup $driver tt_025C_1v80]
        set receiver [::busladder::drivers::name [::busladder::cells::library $driver] clkbuf_4]
        set limits [::busladder::path::limits $setup $receiver tt_025C_1v80 [expr {$per_metre * 5e-3}]]
        lappend found [format %.1f [expr {[dict get $limits load] * 1e15}]] [format %.1f [expr {[dict get $limits max_capacitance] * 1e15}]] \
            [llength [dict get $limits breaches]]
    }
    set found
} -result {708.8 543.1 2 493.9 782.8 0}

# sections and netlist

test paths-6.1 {the trunks' section count is rounded up to a multiple of four} -body {
    # met5 3.2 um at tt: R and L of the reference at 43.39 GHz
    set counts {}
    foreach length {0.75e-3 5e-3} {
        set trunk [dict get [::busladder::trunk::sections 13053.57 4.8405e-7 9.7928e-11 43.385e9 $length] count]
        lappend counts $trunk [dict get [::busladder::path::sections 13053.57 4.8405e-7 9.7928e-11 43.385e9 $length] count]
    }
    set counts
} -result {5 8 30 32}

test paths-6.2 {a length just inside the cap takes 40 sections, and one past it fails as an over-long section plan} -body {
    set count [dict get [::busladder::path::sections 13053.57 4.8405e-7 9.7928e-11 43.385e9 6.6e-3] count]
    catch {::busladder::path::sections 13053.57 4.8405e-7 9.7928e-11 43.385e9 6.8e-3} message options
    list $count [dict get $options -errorcode] $message
} -result {40 {BUSLADDER SECTIONS} {trunk: length 6.8e-3 m needs 41 sections, more than 40}}

test paths-6.3 {taps fall on section boundaries of a multiple of four, and elsewhere fail} -body {
    list [::busladder::path::boundaries 8] [catch {::busladder::path::boundaries 6} message] $message
} -result {{quarter 2 far 8} 1 {path: 6 sections put the quarter tap at 1.5, not on a section boundary}}

test paths-6.4 {the path netlist ties a driver's side input to its level} -body {
    regexp -inline -line {^  sky130_fd_sc_hd__nand2_4 driver .*$} [::busladder::path::verilog path sky130_fd_sc_hd__nand2_4 $::paths_test::receiver]
} -result {{  sky130_fd_sc_hd__nand2_4 driver (.A(in), .Y(trunk), .B(1'b1));}}

test paths-6.5 {an inverting path measures the output's fall from the input's rise, and its driver's fall on the way} -body {
    set thresholds {input_threshold_pct_rise 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}
    set lines [::busladder::path::control_lines "5 mm" positive negative 1.8 $thresholds rc {1e-12 10e-9 5e-9} \
        {near near_rc quarter rc_n8 far far_rc} taps.txt]
    list {*}[lrange $lines 1 2] {*}[lsearch -all -inline -glob $lines "meas tran stage_near_rise_*"] [lindex $lines end]
} -result {{meas tran rc_quarter_rise trig v(in) val=0.9 rise=1 targ v(quarter_out_rc) val=0.9 rise=1} {meas tran rc_quarter_fall trig v(in) val=0.9 fall=1 td=5.000000e-09 targ v(quarter_out_rc) val=0.9 fall=1 td=5.000000e-09} {meas tran stage_near_rise_delay trig v(in) val=0.9 rise=1 targ v(near_rc) val=0.9 fall=1} {meas tran stage_near_rise_slew trig v(near_rc) val=1.44 fall=1 targ v(near_rc) val=0.36 fall=1} {wrdata taps.txt v(rc_n8) v(far_rc)}}

# bench figures

# a made-up bench outcome whose driver's f_top lies below the sample's band
proc ::paths_test::outcome {} {
    lassign [::paths_test::made_up] sta spice stage
    set rows [::busladder::path::stages [::busladder::path::compare $sta $spice] $sta $stage negative negative 1.0]
    set rows [lmap row $rows {dict merge $row [dict create split [::busladder::path::parts 290e-12 300e-12 310e-12 330e-12 \
        [dict get $row receiver_error]]]}]
    set result [dict create top 4.2e10 receiver sky130_fd_sc_hdll__clkbuf_4 sections 32 limits {load 4.9e-13} rows $rows \
        taps {{tap quarter written 11.13} {tap far written 44.52}} arrival_error 9.09 tap_error 1e-7 cost_size 0.149 \
        driver_error 10e-12 wire_error -21e-12 receiver_error -49e-12 derate {factor 1.11 short {}} \
        calculators {arnoldi {arrival_error -8.5} lumped_cap {warning {Warning 1: made up}}}]
    return [dict create listed 0 band 4.35e10 result $result]
}

test paths-7.1 {the path bench prints its driver's f_top and the sample's band apart, each output's arrivals in ps and a listed driver alone} -body {
    package require busladder::bench
    set figures [::busladder::bench::path_figures [::paths_test::outcome]]
    list [dict get $figures f_top_ghz] [dict get $figures band_ghz] [format %.4f [dict get $figures far_fall_sta_ps]] \
        [format %.4f [dict get $figures far_fall_ladder_ps]] [dict get $figures quarter_tap_ohm] [dict get $figures arrival_error_pct] \
        [format %.4f [dict get $figures load_ff]] [dict get $figures receiver_inv_6] [::busladder::bench::path_figures [dict create listed 1]]
} -result {42.0 43.5 600.0000 660.0000 11.13 9.09 490.0000 0 {listed 1}}

test paths-7.2 {the path bench prints the stages, the receiver's parts, the derate and each calculator that read without a warning} -body {
    set figures [::busladder::bench::path_figures [::paths_test::outcome]]
    list {*}[lmap key {driver_stage_error_ps wire_stage_error_ps receiver_stage_error_ps receiver_slew_part_ps receiver_cell_part_ps
            receiver_waveform_part_ps receiver_split_residual_ps} {format %.2f [dict get $figures $key]}] \
        [dict get $figures late_derate] [dict get $figures derate_short_outputs] [dict get $figures arnoldi_arrival_error_pct] \
        [dict exists $figures lumped_cap_arrival_error_pct] [dict get $figures calculators_warned]
} -result {10.00 -21.00 -49.00 -10.00 -10.00 -20.00 9.00 1.11 0 -8.5 0 1}

# the main job's paths

test paths-12.1 {only the inv_6 pair on 5 mm of met5 3.2 um is a path of the sign-off sample} -body {
    package require busladder::bench
    lmap case {{sky130_fd_sc_hdll__inv_6 met5 3.2e-6 5e-3} {sky130_fd_sc_hd__inv_6 met5 3.2e-6 3e-3} {sky130_fd_sc_hd__buf_8 met5 3.2e-6 5e-3}
            {sky130_fd_sc_hd__inv_6 met4 3.2e-6 5e-3} {sky130_fd_sc_hd__inv_6 met5 2e-6 5e-3}} {
        ::busladder::bench::ci_path {*}$case
    }
} -result {1 0 0 0 0}

test paths-12.2 {a library's derate takes the timed paths of its own drivers, not a failed task nor a path that was not timed} -body {
    set tasks [list [dict create driver sky130_fd_sc_hd__inv_6 failure "" paths [list {length 1 needed_derate 1.02} {length 2 state outside}]] \
        [dict create driver sky130_fd_sc_hdll__inv_6 failure "" paths [list {length 3 needed_derate 1.05}]] \
        [dict create driver sky130_fd_sc_hd__buf_8 failure "no ladder" paths {}] \
        [dict create driver sky130_fd_sc_hd__buf_8 failure "" paths [list {length 4 needed_derate 0.98}]]]
    list [lmap path [::busladder::bench::derate_paths $tasks hd] {dict get $path length}] \
        [lmap path [::busladder::bench::derate_paths $tasks hdll] {dict get $path length}]
} -result {{1 4} 3}

# the receiver deck and OpenSTA's derate on the kit's files

# a tap waveform of two linear ramps sampled off their corners, quarter 300 ps and far 500 ps full swing
proc ::paths_test::ramp_waveform {name vdd} {
    set lines {}
    for {set k 0} {$k <= 5700} {incr k} {
        set time [expr {$k * 0.7e-12}]
        set values [list $time]
        foreach ramp {300e-12 500e-12} {
            set rise [expr {min(1.0, max(0.0, ($time - 200e-12) / $ramp))}]
            set fall [expr {min(1.0, max(0.0, ($time - 2200e-12) / $ramp))}]
            lappend values [expr {$vdd * ($rise - $fall)}]
        }
        lappend lines [join $values " "]
    }
    return [write $name [join $lines \n]\n]
}

test paths-11.1 {the receiver on a PWL copy of a linear ramp gives the delay of a deck driven by that ramp, within 0.5 ps} -body {
    set corner tt_025C_1v80
    set receiver $::paths_test::receiver
    set models [::busladder::models::deck_lines [::busladder::study::corner $corner] {nfet_01v8 pfet_01v8_hvt}]
    set vdd [dict get $models vdd]
    set cells [file join [file dirname $::paths_test::cases] .. fixtures signoff_rc_cells.spice]
    set rows {}
    foreach tap {quarter far} ramp {300e-12 500e-12} {
        foreach edge {rise fall} {
            lappend rows [dict create tap $tap edge $edge tap_slew_sta [expr {0.6 * $ramp}] tap_slew_spice [expr {0.6 * $ramp}] \
                receiver_error 0.0]
        }
    }
    set result [dict create receiver $receiver corner $corner driver made_up wire made_up cells $cells \
        waveform [::paths_test::ramp_waveform ramps.txt $vdd] times {2e-12 4e-9 2e-9} driver_sense positive sense positive rows $rows]
    set split [::busladder::path::receiver_split $result $models [file join $::paths_test::work split]]

    # the same ramps as pulses, in a deck written here
    set ports [dict get [::busladder::cells::subckt $cells $receiver] ports]
    set pins [::busladder::drivers::pins $receiver]
    set lines [list "ramps into $receiver" [dict get $models text] ".include \"$cells\"" "vpwr vpwr 0 $vdd"]
    foreach tap {quarter far} ramp {300e-12 500e-12} {
        lappend lines "v$tap in_$tap 0 pulse(0 $vdd 200p $ramp $ramp [expr {2000e-12 - $ramp}] 8n)" \
            [::busladder::cells::instance x$tap $receiver $ports [::busladder::cells::driver_nets $pins in_$tap out_$tap]] \
            "c$tap out_$tap 0 5f"
    }
    lappend lines .control "tran 2p 4n 0 2p"
    foreach tap {quarter far} {
        lappend lines "meas tran ${tap}_rise trig v(in_$tap) val=[expr {$vdd / 2}] rise=1 targ v(out_$tap) val=[expr {$vdd / 2}] rise=1" \
            "meas tran ${tap}_fall trig v(in_$tap) val=[expr {$vdd / 2}] fall=1 targ v(out_$tap) val=[expr {$vdd / 2}] fall=1"
    }
    lappend lines .endc .end
    set log [::busladder::ngspice::run [file join $::paths_test::work pulses] pulses [join $lines \n]\n]
    set found {}
    foreach row $split {
        set name [dict get $row tap]_[dict get $row edge]
        set pulse [dict get [::busladder::ngspice::measures $log $name] $name]
        foreach kind {wave_delay ramp_delay} {
            if {abs([dict get $row $kind] - $pulse) > 0.5e-12} {
                lappend found [format "%s %s %.3f ps against %.3f ps" $name $kind [expr {[dict get $row $kind] * 1e12}] [expr {$pulse * 1e12}]]
            }
        }
    }
    set found
} -result {}

test paths-11.2 {OpenSTA's late derate of 1.1 scales the driver's delay by 1.1 and leaves the wire's} -body {
    # the grid point of paths-4.7 on 40 ohms, timed with and without the derate
    set total [expr {67.4143e-15 - 2 * 1.984e-15}]
    set spef [::paths_test::write derated.spef [::busladder::path::spef_text path none $::paths_test::hd $::paths_test::receiver 4 10.0 \
        [expr {$total / 4}]]]
    set plain [::paths_test::timed [file join $::paths_test::work plain] $spef 0.122474]
    set derated [::paths_test::timed [file join $::paths_test::work derated] $spef 0.122474 {derate 1.1}]
    set driver [dict get $derated driver far_out fall arrival]
    set wire [expr {[dict get $derated tap far_out fall arrival] - $driver}]
    set plain_wire [expr {[dict get $plain tap far_out fall arrival] - [dict get $plain driver far_out fall arrival]}]
    list [::paths_test::close_to $driver [expr {1.1 * [dict get $plain driver far_out fall arrival]}] 1e-5] \
        [::paths_test::close_to $wire $plain_wire 1e-3] \
        [dict get $derated derate] [expr {$wire > 0}]
} -result {1 1 1.1 1}

test paths-11.3 {OpenSTA lists its default calculator among its delay calculators} -body {
    set folder [file join $::paths_test::work calculators]
    file mkdir $folder
    expr {"dmp_ceff_elmore" in [::busladder::path::calculators $folder]}
} -result 1

test paths-11.4 {the calculators' list fails without OpenSTA on PATH and on a listing that it cannot read} -setup {
    set saved $::env(PATH)
    set bin [file join $::paths_test::work fake_bin]
    file mkdir $bin
} -body {
    set found {}
    set ::env(PATH) [file join $::paths_test::work empty_bin]
    array unset ::auto_execs
    catch {::busladder::path::calculators $::paths_test::work} message
    lappend found $message
    set handle [open [file join $bin sta] w]
    puts $handle "#!/bin/sh\necho no calculators here"
    close $handle
    file attributes [file join $bin sta] -permissions 0755
    set ::env(PATH) $bin
    array unset ::auto_execs
    catch {::busladder::path::calculators $::paths_test::work} message
    lappend found $message
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -result {{path: the sta command of OpenSTA is not on PATH} {path: OpenSTA did not list its delay calculators: no calculators here}}

# the work folder is kept where a test failed, for its files
if {$::tcltest::numTests(Failed) == $::paths_test::failed} {
    file delete -force $::paths_test::work
}
cleanupTests
namespace delete ::paths_test
