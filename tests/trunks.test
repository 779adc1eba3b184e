package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::trunk
package require busladder::bench

namespace eval ::trunks_test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases trunks]
    variable work [file join [temporaryDirectory] trunks-[pid]]
    variable failed $::tcltest::numTests(Failed)
    variable corners {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95}
    file delete -force $work
    file mkdir $work

    # the decks must not see a signoff netlist or corner
    variable saved {}
    foreach name {SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_HEADER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }

    # made-up metals of a wire 2 um wide, 1 um thick and 5 um over the ground, with C of 100 pF/m
    variable poor {metal case width 2e-6 thickness 1e-6 height 5e-6 sigma 1e4}
    variable good {metal case width 2e-6 thickness 1e-6 height 5e-6 sigma 5e7}
    variable capacitance 1e-10
    variable length 1e-4
    variable models {text "* no transistors" vdd 1.8}
    variable driver sky130_fd_sc_hd__buf_8
    variable receiver sky130_fd_sc_hd__clkbuf_4

    # test bodies run in this namespace
    variable rows {} result {} found {} message {} options {} tau {} hold {} lines {} values {}
}

proc ::trunks_test::close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# the case cells with the driver's resistance filled in
proc ::trunks_test::cells {name resistance} {
    variable cases
    variable work
    set handle [open [file join $cases cells.spice]]
    set text [string map [list {{resistance}} [format %.6g $resistance]] [read $handle]]
    close $handle
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# one trunk of the case cells, 0.1 mm at 100 MHz, in a folder of its own
proc ::trunks_test::trunk {name metal resistance {model wire.spice}} {
    variable work
    variable cases
    variable models
    variable driver
    variable receiver
    variable capacitance
    variable length
    return [::busladder::trunk::run $driver $receiver tt_025C_1v80 $models [cells $name $resistance] $metal \
        $capacitance [file join $cases $model] 1e8 [list $length] [file join $work $name]]
}

# far end of a single pole behind an ideal ramp of duration span, as a fraction of the swing
proc ::trunks_test::pole {t tau span} {
    if {$t <= $span} {
        return [expr {($t - $tau * (1.0 - exp(-$t / $tau))) / $span}]
    }
    return [expr {1.0 - ($tau / $span) * (exp($span / $tau) - 1.0) * exp(-$t / $tau)}]
}

# time at which the single pole reaches a level, by bisection
proc ::trunks_test::crossing {level tau span} {
    set low 0.0
    set high [expr {$span + 50.0 * $tau}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[pole $middle $tau $span] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# time constant whose far end is a given fraction short of its rail after a hold, by bisection
proc ::trunks_test::time_constant {short hold span} {
    set low [expr {$hold / 100.0}]
    set high $hold
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {1.0 - [pole $hold $middle $span] < $short} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# the hold that the trunk of the good metal takes, worked out as the run does
proc ::trunks_test::good_hold {} {
    variable good
    variable capacitance
    variable length
    variable driver
    variable receiver
    set setup [::busladder::drivers::setup $driver tt_025C_1v80]
    set resistance [expr {$length / ([dict get $good sigma] * [dict get $good width] * [dict get $good thickness])}]
    set load [expr {$capacitance * $length + [::busladder::trunk::pin_capacitance $receiver tt_025C_1v80]}]
    return [dict get [::busladder::trunk::hold $setup $load $resistance [expr {$capacitance * $length}]] hold]
}

namespace eval ::trunks_test {

    # error ratio

    # at 100 ps the bound is 5 ps, and at 20 ps 5 percent is 1 ps, so the 2 ps floor holds
    test trunks-1.1 {the ratio is just inside and just past 1 on the 5 percent branch, above and below} -body {
        lmap ladder {104.99e-12 105.01e-12 95.01e-12 94.99e-12} {
            expr {[::busladder::trunk::ratio $ladder 100e-12] <= 1.0}
        }
    } -result {1 0 1 0}

    test trunks-1.2 {the ratio is just inside and just past 1 on the 2 ps branch, above and below} -body {
        lmap ladder {21.99e-12 22.01e-12 18.01e-12 17.99e-12} {
            expr {[::busladder::trunk::ratio $ladder 20e-12] <= 1.0}
        }
    } -result {1 0 1 0}

    test trunks-1.3 {the ratio is the difference over the bound} -body {
        list [close_to [::busladder::trunk::ratio 103e-12 100e-12] 0.6 1e-9] \
            [close_to [::busladder::trunk::ratio 21e-12 20e-12] 0.5 1e-9]
    } -result {1 1}

    test trunks-1.4 {a time that is not a number fails} -body {
        lmap value {abc {} NaN Inf} {
            catch {::busladder::trunk::ratio $value 100e-12}
        }
    } -result {1 1 1 1}

    # worst pick

    test trunks-2.1 {the worst row is found with unequal values in both orders} -body {
        set rows [list [dict create wire a delay_ratio 0.3] [dict create wire b delay_ratio 0.7]]
        list [dict get [::busladder::trunk::worst $rows delay_ratio] wire] \
            [dict get [::busladder::trunk::worst [lreverse $rows] delay_ratio] wire]
    } -result {b b}

    test trunks-2.2 {no rows, or a row without the figure, fails} -body {
        list [catch {::busladder::trunk::worst {} delay_ratio} one] $one \
            [catch {::busladder::trunk::worst [list [dict create delay_ratio 0.3] [dict create slew_ratio 0.2]] delay_ratio} two] $two
    } -result {1 {trunk: no trunk row to take the worst delay_ratio from} 1 {trunk: a trunk row has no number for delay_ratio}}

    # receivers and listed drivers

    test trunks-3.1 {a clkbuf_4 listed at the corner gives way to the inv_6 of its library there only} -body {
        set listed [::busladder::trunk::listed [::busladder::study::pending [file join $cases pending_at_corner]] $corners]
        list [::busladder::trunk::receiver hd ss_n40C_1v44 $listed] [::busladder::trunk::receiver hd tt_025C_1v80 $listed] \
            [::busladder::trunk::receiver hdll ss_n40C_1v44 $listed]
    } -result {sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hdll__clkbuf_4}

    test trunks-3.2 {a clkbuf_4 listed at another corner only stays the receiver} -body {
        set listed [::busladder::trunk::listed [::busladder::study::pending [file join $cases pending_other_corner]] $corners]
        list [::busladder::trunk::receiver hd ss_n40C_1v44 $listed] [::busladder::trunk::receiver hd tt_025C_1v80 $listed]
    } -result {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__inv_6}

    test trunks-3.3 {with both clkbuf_4 listed each library takes its own inv_6} -body {
        set listed [::busladder::trunk::listed [::busladder::study::pending [file join $cases pending_both_clkbuf]] $corners]
        list [::busladder::trunk::receiver hd ss_n40C_1v44 $listed] [::busladder::trunk::receiver hdll ss_n40C_1v44 $listed]
    } -result {sky130_fd_sc_hd__inv_6 sky130_fd_sc_hdll__inv_6}

    test trunks-3.4 {with every receiver of a library listed the pick fails} -body {
        set listed [::busladder::trunk::listed [::busladder::study::pending [file join $cases pending_receivers_listed]] $corners]
        ::busladder::trunk::receiver hd ss_n40C_1v44 $listed
    } -returnCodes error -result {trunk: every receiver of hd (clkbuf_4, inv_6) is listed at ss_n40C_1v44}

    test trunks-3.5 {a garbled list fails, with the corner apart, unknown or the reason missing} -body {
        lmap name {pending_garbled pending_unknown_corner pending_no_reason} {
            catch {::busladder::trunk::listed [::busladder::study::pending [file join $cases $name]] $corners} message
            set message
        }
    } -result [list \
        {trunk: the pending row 'miss:sky130_fd_sc_hd__clkbuf_4' does not name a corner of tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95 as miss:CELL/CORNER} \
        {trunk: the pending row 'miss:sky130_fd_sc_hd__clkbuf_4/ss_n40C_1v60' does not name a corner of tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95 as miss:CELL/CORNER} \
        {trunk: the pending row 'miss:sky130_fd_sc_hd__clkbuf_4/ss_n40C_1v44' gives no reason}]

    test trunks-3.6 {a driver listed at the corner is left out there and runs at another corner, in both orders} -body {
        set listed [::busladder::trunk::listed [::busladder::study::pending [file join $cases pending_at_corner]] $corners]
        set results [list [dict create cell sky130_fd_sc_hd__clkbuf_4 passed 1] [dict create cell sky130_fd_sc_hd__inv_6 passed 1] \
            [dict create cell sky130_fd_sc_hd__buf_8 passed 0]]
        list [::busladder::bench::trunk_drivers [dict create drivers [dict create results $results]] $listed ss_n40C_1v44] \
            [::busladder::bench::trunk_drivers [dict create drivers [dict create results [lreverse $results]]] $listed tt_025C_1v80]
    } -result {{sky130_fd_sc_hd__inv_6 {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__buf_8}} {{sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4} sky130_fd_sc_hd__buf_8}}

    # sections and capacitance of one trunk

    # R 1e4 ohm/m, L 5e-7 H/m, C 1e-10 F/m at 40 GHz: omega L is 1.2566e5 ohm/m, twelve times R, and the
    # low-loss form omega sqrt(L C) (1 + (R / omega L)^2 / 8) gives beta 1778.6 rad/m, a section of 176.6 um
    # at most, and 28.3 of them in 5 mm, so 29 sections of 172.4 um with 17.24 fF each and half at both ends.
    test trunks-4.1 {5 mm takes 29 sections and 0.5 pF in all, half a share at each end} -body {
        set plan [::busladder::trunk::sections 1e4 5e-7 1e-10 40e9 5e-3]
        set lines [::busladder::trunk::wire_lines ladder case_wire [dict get $plan count] 5e-3 1e-10 near far]
        set values [lmap line $lines {expr {[string match c* $line] ? [lindex $line 3] : [continue]}}]
        list [dict get $plan count] [close_to [dict get $plan beta] 1778.6 1e-4] \
            [llength [lsearch -all $lines x*]] [close_to [::tcl::mathop::+ {*}$values] 0.5e-12 1e-9] \
            [close_to [lindex $values 1] [expr {0.5e-12 / 29}] 1e-9] [close_to [lindex $values 0] [expr {0.25e-12 / 29}] 1e-9] \
            [lindex $lines 0] [lindex $lines 28]
    } -result {29 1 29 1 1 1 {xladder_s1 near ladder_n1 0 case_wire length=1.724137931034483e-04} {xladder_s29 ladder_n28 far 0 case_wire length=1.724137931034483e-04}}

    test trunks-4.2 {a wire of no sections or no length fails} -body {
        list [catch {::busladder::trunk::wire_lines ladder case_wire 0 5e-3 1e-10 near far} one] $one \
            [catch {::busladder::trunk::wire_lines ladder case_wire 3 0 1e-10 near far} two] $two
    } -result {1 {trunk: a wire needs a whole number of sections, not '0'} 1 {trunk: length '0' is not a finite positive number}}

    # receiver's input by charge over swing

    test trunks-5.1 {a receiver that is a plain 10 fF capacitor takes 10 fF on both edges} -body {
        set result [::busladder::trunk::receiver_capacitance $receiver tt_025C_1v80 $models [cells charge 1e3] \
            [file join $work charge]]
        list [close_to [dict get $result rise] 10e-15 0.01] [close_to [dict get $result fall] 10e-15 0.01] \
            [expr {[dict get $result liberty] > 0}]
    } -result {1 1 1}

    # RC wire against a closed form

    # the driver copies the ramp, so the far end of one RC section is a single pole of R ell / (sigma w t)
    # = 5 kohm and C ell / 2 + 10 fF = 15 fF, 75 ps, behind the ramp
    test trunks-6.1 {the RC wire's delay and slew behind an ideal ramp match the single pole} -body {
        set result [trunk rc $poor 1e-3]
        set span [dict get $result ramp]
        set tau [expr {5e3 * 15e-15}]
        set delay [expr {[crossing 0.5 $tau $span] - $span / 2.0}]
        set slew [expr {[crossing 0.8 $tau $span] - [crossing 0.2 $tau $span]}]
        set found {}
        foreach row [dict get $result rows] {
            lappend found [dict get $row edge] [dict get $row sections] [close_to [dict get $row rc_delay] $delay 0.005] \
                [close_to [dict get $row rc_slew] $slew 0.005]
        }
        set found
    } -result {rise 1 1 1 fall 1 1 1}

    # settling

    test trunks-7.1 {a far end 1.5 percent short of its rail when the next edge begins fails the run with no number} -body {
        set span [::busladder::drivers::physical_ramp [dict get [::busladder::drivers::setup $driver tt_025C_1v80] library] rise]
        set tau [time_constant 0.015 [good_hold] $span]
        list [catch {trunk unsettled $good [expr {$tau / ($capacitance * $length + 10e-15)}]} message options] \
            [dict get $options -errorcode] [string match "*far end of the ladder wire of 0.1 mm*not within 1 percent of 1.8 V*" $message]
    } -result {1 {BUSLADDER NGSPICE} 1}

    test trunks-7.2 {a far end 0.5 percent short of its rail passes} -body {
        set span [::busladder::drivers::physical_ramp [dict get [::busladder::drivers::setup $driver tt_025C_1v80] library] rise]
        set tau [time_constant 0.005 [good_hold] $span]
        set result [trunk settled $good [expr {$tau / ($capacitance * $length + 10e-15)}]]
        llength [dict get $result rows]
    } -result 2

    # measure

    test trunks-8.1 {a receiver cut off from the driver by an open wire gives no measure and fails the run} -body {
        list [catch {trunk open $good 1e-3 open.spice} message options] [dict get $options -errorcode] \
            [string match "*ladder_rise_delay_0*" $message]
    } -result {1 {BUSLADDER NGSPICE} 1}

    test trunks-8.2 {a wire variant that is not one of the three fails} -body {
        ::busladder::trunk::run $driver $receiver tt_025C_1v80 $models [cells variant 1e3] $good $capacitance \
            [file join $cases wire.spice] 1e8 [list $length] [file join $work variant] {only {ladder lumped}}
    } -returnCodes error -result {trunk: no wire variant 'lumped'}
}

namespace eval ::trunks_test {

    # the band's edge

    test trunks-9.1 {the band's edge drives inv_6 and nand2_4 through their own pins, and a cell outside the twelve fails} -body {
        set found [::busladder::study::edge_pins sky130_fd_sc_hd__inv_6 tt_025C_1v80]
        list [dict get $found input] [dict get $found output] [dict get $found sense] \
            [dict get [::busladder::study::edge_pins sky130_fd_sc_hd__nand2_4 tt_025C_1v80] sides] \
            [catch {::busladder::study::edge_pins sky130_fd_sc_hd__buf_1 tt_025C_1v80} message] $message
    } -result {A Y negative {B 1} 1 {drivers: sky130_fd_sc_hd__buf_1 is not one of the drivers (clkbuf_4, buf_8, inv_6, nand2_4, mux2i_2, einvp_4 of hd and hdll)}}

    test trunks-9.2 {the sample's band is that of the inv_6 pair} -body {
        lmap pair $::busladder::study::drivers {lindex $pair 0}
    } -result {sky130_fd_sc_hd__inv_6 sky130_fd_sc_hdll__inv_6}
}

namespace eval ::trunks_test {

    # a finished run's trunks

    # a run folder of one corner with three trunks of two drivers, as the main job leaves it
    proc run_folder {} {
        variable work
        set root [file join $work run]
        set corner [file join $root tt_025C_1v80]
        file mkdir [file join $corner trunks corner]
        set results [list [dict create cell sky130_fd_sc_hd__inv_6 passed 1] [dict create cell sky130_fd_sc_hd__buf_8 passed 0]]
        set handle [open [file join $corner result.dict] w]
        puts $handle [dict create corner tt_025C_1v80 drivers [dict create results $results]]
        close $handle
        set handle [open [file join $corner trunks corner result.dict] w]
        puts $handle {speed {driver sky130_fd_sc_hd__inv_6}}
        close $handle
        foreach {driver wire} {hd__inv_6 met4_w2 hd__inv_6 met5_w3p2 hdll__inv_6 met4_w2} {
            file mkdir [file join $corner trunks $driver $wire]
            set handle [open [file join $corner trunks $driver $wire result.dict] w]
            puts $handle [dict create driver sky130_fd_sc_$driver wire $wire]
            close $handle
        }
        return $root
    }

    test trunks-10.1 {every trunk of a corner is gathered, with the corner's own task and the drivers left out} -body {
        set result [lindex [::busladder::bench::gathered [run_folder] tt_025C_1v80 {}] 0]
        list [lmap trunk [dict get $result trunks] {list [dict get $trunk driver] [dict get $trunk wire]}] \
            [dict get $result trunk_corner speed driver] [dict get $result trunks_left]
    } -result {{{sky130_fd_sc_hd__inv_6 met4_w2} {sky130_fd_sc_hd__inv_6 met5_w3p2} {sky130_fd_sc_hdll__inv_6 met4_w2}} sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__buf_8}

    test trunks-10.2 {a corner without its own task's result fails} -body {
        set root [run_folder]
        file delete [file join $root tt_025C_1v80 trunks corner result.dict]
        ::busladder::bench::gathered $root tt_025C_1v80 {}
    } -returnCodes error -result {study: result.dict is missing}
}

namespace eval ::trunks_test {

    # transient mesh pick

    test trunks-11.1 {the mesh of fewest branches within 1 percent is taken, and one just past is passed over} -body {
        set accepted [dict create name reference bars [lrepeat 120 b] error 0.0]
        set meshes [dict create mesh36 [dict create bars [lrepeat 36 b] error 0.99] \
            mesh16 [dict create bars [lrepeat 16 b] error 1.01] mesh24 [dict create bars [lrepeat 24 b] error 0.5]]
        list [dict get [::busladder::trunk::coarsest $accepted $meshes] name] \
            [dict get [::busladder::trunk::coarsest $accepted [dict create mesh16 [dict create bars [lrepeat 16 b] error 1.0]]] name]
    } -result {mesh24 mesh16}

    test trunks-11.2 {the pick is the same with the candidates in the other order} -body {
        set accepted [dict create name reference bars [lrepeat 120 b] error 0.0]
        set meshes [dict create mesh24 [dict create bars [lrepeat 24 b] error 0.5] \
            mesh16 [dict create bars [lrepeat 16 b] error 1.01] mesh36 [dict create bars [lrepeat 36 b] error 0.99]]
        dict get [::busladder::trunk::coarsest $accepted $meshes] name
    } -result mesh24

    test trunks-11.3 {with no mesh within the bound the accepted mesh stays, and a mesh without an error fails} -body {
        set accepted [dict create name reference bars [lrepeat 120 b] error 0.0]
        list [dict get [::busladder::trunk::coarsest $accepted [dict create mesh16 [dict create bars [lrepeat 16 b] error 1.2]]] name] \
            [catch {::busladder::trunk::coarsest $accepted [dict create mesh16 [dict create bars [lrepeat 16 b] error NaN]]} message] $message
    } -result {reference 1 {trunk: the mesh mesh16 has no bars or no error}}
}

namespace eval ::trunks_test {

    # bench figures

    # a made-up outcome whose driver's f_top lies below the sample's band, with the worse slew at 5 mm
    proc outcome {} {
        set rows {}
        foreach length {1.5e-3 5e-3} edge {rise fall} delay {0.2 0.4} slew {0.3 0.9} {
            set row [dict create length $length edge $edge sections 12 delay_ratio $delay slew_ratio $slew]
            foreach variant $::busladder::trunk::variants {
                dict set row ${variant}_delay 300e-12
                dict set row ${variant}_slew 150e-12
            }
            lappend rows $row
        }
        set result [dict create wire met4_w2 mesh {branches 16 error 0.81} rows $rows]
        return [dict create listed 0 top 4.2e10 band 4.35e10 receiver sky130_fd_sc_hd__clkbuf_4 \
            receiver_capacitance {rise 2.1e-15 fall 2.0e-15 liberty 2.106e-15} results [list $result]]
    }

    test trunks-12.1 {the trunk bench prints its driver's f_top and the sample's band apart, in GHz} -body {
        set figures [::busladder::bench::trunk_figures [outcome]]
        list [dict get $figures f_top_ghz] [dict get $figures band_ghz] [dict get $figures met4_w2_mesh_branches] \
            [dict get $figures receiver_liberty_ff]
    } -result {42.0 43.5 16 2.106}

    test trunks-12.2 {the trunk bench prints the worst ratios of each wire and of all, and a listed driver alone} -body {
        set figures [::busladder::bench::trunk_figures [outcome]]
        list [dict get $figures delay_ratio] [dict get $figures slew_ratio] [dict get $figures met4_w2_slew_ratio] \
            [format %.1f [dict get $figures met4_w2_5mm_fall_ladder_delay_ps]] [::busladder::bench::trunk_figures {listed 1}]
    } -result {0.4 0.9 0.9 300.0 {listed 1}}
}

foreach {name value} $::trunks_test::saved {
    set ::env($name) $value
}
if {$::tcltest::numTests(Failed) == $::trunks_test::failed} {
    file delete -force $::trunks_test::work
}
namespace delete ::trunks_test
cleanupTests
