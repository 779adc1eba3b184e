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
    variable text {} parsed {} found {} rows {} message {} lines {} result {} values {}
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

# OpenSTA logs

proc ::paths_test::log {args} {
    set lines [list "annotation read"]
    foreach output {quarter_out far_out} {
        foreach edge {rise fall} {
            foreach kind {drive slew arrival} {
                lappend lines "$kind $output $edge 1.5e-10"
            }
        }
    }
    return [join [concat $lines $args] \n]
}

test paths-4.1 {a clean OpenSTA log gives every arrival} -body {
    dict get [::busladder::path::sta_results [::paths_test::log] {quarter_out far_out}] arrival far_out fall
} -result 1.5e-10

test paths-4.2 {a warning in the OpenSTA log fails} -body {
    ::busladder::path::sta_results [::paths_test::log "Warning 1647: path.spef line 21, pin far:Q not found."] {quarter_out far_out}
} -returnCodes error -result {path: OpenSTA: Warning 1647: path.spef line 21, pin far:Q not found.}

test paths-4.3 {a trunk left without parasitics fails} -body {
    ::busladder::path::sta_results [::paths_test::log "unannotated driver/Y"] {quarter_out far_out}
} -returnCodes error -result {path: OpenSTA left the trunk at driver/Y without parasitics}

test paths-4.4 {a missing arrival fails} -body {
    ::busladder::path::sta_results [join [lrange [split [::paths_test::log] \n] 0 end-1] \n] {quarter_out far_out}
} -returnCodes error -result {path: OpenSTA gave no arrival of far_out on its fall}

test paths-4.5 {an arrival line that cannot be read fails} -body {
    ::busladder::path::sta_results [::paths_test::log "arrival far_out fall soon"] {quarter_out far_out}
} -returnCodes error -result {path: OpenSTA: the line 'arrival far_out fall soon' cannot be read}

test paths-4.6 {a log that stops before the SPEF is read fails} -body {
    ::busladder::path::sta_results "" {quarter_out far_out}
} -returnCodes error -result {path: OpenSTA stopped before the SPEF was read}

# OpenSTA on the kit's Liberty

proc ::paths_test::timed {folder spef transition} {
    variable hd
    variable receiver
    file mkdir $folder
    set netlist [file join $folder path.v]
    set handle [open $netlist w]
    puts -nonewline $handle [::busladder::path::verilog path $hd $receiver]
    close $handle
    return [::busladder::path::sta $folder path [dict create driver $hd receiver $receiver \
        liberty [::busladder::liberty::path $hd tt_025C_1v80] netlist $netlist spef $spef \
        transition_rise $transition transition_fall $transition load 0.005]]
}

test paths-4.7 {OpenSTA's arrival at the driver equals the kit's cell_fall read by hand at a grid point} -body {
    # hd inv_6 at tt, cell_fall at an input transition of 0.122474 ns (fourth index) and a load of
    # 0.0674143 pF (fifth index) reads 0.0923631 ns. The net carries that load less both receivers' fall
    # capacitance of 0.001984 pF, on 4 milliohms.
    set total [expr {67.4143e-15 - 2 * 1.984e-15}]
    set spef [::paths_test::write grid.spef [::busladder::path::spef_text path none $::paths_test::hd $::paths_test::receiver 4 1e-3 \
        [expr {$total / 4}]]]
    set found [::paths_test::timed [file join $::paths_test::work grid] $spef 0.122474]
    list [::paths_test::close_to [dict get $found drive far_out fall] 92.3631e-12 2e-3] \
        [::paths_test::close_to [dict get $found drive quarter_out fall] 92.3631e-12 2e-3]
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

test paths-6.5 {an inverting path measures the output's fall from the input's rise} -body {
    set lines [::busladder::path::control_lines "5 mm" negative 1.8 {input_threshold_pct_rise 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50} \
        rc {1e-12 10e-9 5e-9}]
    lrange $lines 1 2
} -result {{meas tran rc_quarter_fall trig v(in) val=0.9 rise=1 targ v(quarter_out_rc) val=0.9 fall=1} {meas tran rc_quarter_rise trig v(in) val=0.9 fall=1 td=5.000000e-09 targ v(quarter_out_rc) val=0.9 rise=1 td=5.000000e-09}}

# bench figures

test paths-7.1 {the path bench prints the worst figures, each output's arrivals in ps and a listed driver alone} -body {
    package require busladder::bench
    set rows [list [dict create tap quarter edge rise sta 1.095e-9 rc 1.10422e-9 ladder 1.10423e-9] \
        [dict create tap far edge fall sta 6.521e-10 rc 6.89914e-10 ladder 6.88889e-10]]
    set result [dict create top 4.2e10 receiver sky130_fd_sc_hdll__clkbuf_4 sections 32 limits {load 4.9e-13} rows $rows \
        taps {{tap quarter written 11.13} {tap far written 44.52}} arrival_error 5.48 tap_error 1e-7 cost_size 0.149]
    set figures [::busladder::bench::path_figures [dict create listed 0 result $result]]
    list [format %.4f [dict get $figures far_fall_sta_ps]] [format %.4f [dict get $figures far_fall_ladder_ps]] \
        [dict get $figures quarter_tap_ohm] [dict get $figures arrival_error_pct] [format %.4f [dict get $figures load_ff]] \
        [dict get $figures receiver_inv_6] \
        [::busladder::bench::path_figures [dict create listed 1]]
} -result {652.1000 688.8890 11.13 5.48 490.0000 0 {listed 1}}

# the work folder is kept where a test failed, for its files
if {$::tcltest::numTests(Failed) == $::paths_test::failed} {
    file delete -force $::paths_test::work
}
cleanupTests
namespace delete ::paths_test
