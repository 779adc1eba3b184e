package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::bench
package require busladder::report

namespace eval ::wire_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable corner {name tt_025C_1v80}
    variable top 1.762e10

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable folder {} metals {} geometry {} largest {} path {} other {} text {} result {} found {} rows {}
    variable names {} whole {} ladder {} before {} copy {} lines {} log {} deck {} request {} values {}
    variable first {} second {} handle {} row {} metres {} value {} metal {} cases {} k {} section {}
    variable held {} solved {} own {} far {} removed {} heard {} estimate {} delay {} capacitance {} rs {}
    variable slow {} fast {} listed {} pending {}
}

proc ::wire_test::metals {} {
    variable here
    ::busladder::tech::metals [file join $here cases tech header_tt.spice] 25
}

# a ladder of met5 3.2 um, m = 2 and N = 4, written by the ladders' writer into folder
proc ::wire_test::ladder {metals folder {top ""}} {
    variable corner
    if {$top eq ""} {
        set top $::wire_test::top
    }
    set wire [::busladder::study::wire $metals met5 3.2e-6 $top]
    set built [::busladder::ladder::build met5_w3p2_m2_n4 $wire 2 4]
    return [::busladder::study::write_model [dict create accepted 1 name met5_w3p2 candidate met5_w3p2_m2_n4 \
        text [dict get $built text] wire $wire] $corner $folder]
}

# whole wire of met5 3.2 um beside its ladder, sections from the given R, L and C at f_top
proc ::wire_test::whole {metals folder length {resistance 9000.0} {inductance 4.5e-7}} {
    variable top
    set path [ladder $metals $folder]
    set capacitance [::busladder::trunk::capacitance [dict get $metals met5] 3.2e-6]
    set names [::busladder::wire::names met5 3.2e-6 $length]
    return [::busladder::wire::write_whole $path $names [file dirname $path] tt_025C_1v80 $length $top \
        $resistance $inductance $capacitance]
}

proc ::wire_test::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc ::wire_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# a copy of the project to run the command in, so that nothing it writes could reach the project
proc ::wire_test::project_copy {name} {
    variable root
    set copy [makeDirectory $name]
    foreach part {bin lib signoff decks} {
        file copy -force [file join $root $part] $copy
    }
    return $copy
}

proc ::wire_test::listing {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        lappend found $path
        if {[file isdirectory $path]} {
            lappend found {*}[listing $path]
        }
    }
    return [lsort $found]
}

# exit status, first line of the message, and whether the copy is unchanged
proc ::wire_test::command {copy arguments} {
    set before [listing $copy]
    set status [catch {exec [info nameofexecutable] [file join $copy bin busladder] wire {*}$arguments 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code [lindex [split $output \n] 0] [expr {[listing $copy] eq $before}]]
}

namespace eval ::wire_test {
    set metals [metals]
    set rs [dict get $metals met5 rs]

    # unit parser

    test wire-1.1 {widths and lengths with um and mm} -body {
        lmap {value metres} {7.5um 7.5e-6 4.2mm 4.2e-3 .5mm 5e-4 1um 1e-6 25mm 25e-3} {
            expr {[::busladder::wire::quantity width $value] == $metres}
        }
    } -result {1 1 1 1 1}

    test wire-1.2 {a SPICE m is refused, since many readers take it for metres} -body {
        ::busladder::wire::quantity length 4.2m
    } -returnCodes error -result {wire: --length 4.2m: the unit m is not read, since SPICE takes it for milli and many readers for metres; give um or mm}

    test wire-1.3 {a bare number is refused} -body {
        lmap value {4.2e-3 4.2 0.0042} {
            catch {::busladder::wire::quantity length $value} result
            set result
        }
    } -result {{wire: --length 4.2e-3 has no unit; give um or mm, as in 7.5um or 4.2mm} {wire: --length 4.2 has no unit; give um or mm, as in 7.5um or 4.2mm} {wire: --length 0.0042 has no unit; give um or mm, as in 7.5um or 4.2mm}}

    test wire-1.4 {garbled values and other units are refused} -body {
        lmap value {7,5um {4.2 mm} 4.2MM 4.2km 1e3um -5um um {} 0um} {
            catch {::busladder::wire::quantity width $value} result
            regexp {^wire: --width .* (is not a decimal number followed by um or mm|is not a positive um value)$} $result
        }
    } -result {1 1 1 1 1 1 1 1 1}

    # names

    test wire-2.1 {model, whole-wire and section names, with and without a driver} -body {
        list [::busladder::wire::names met5 7.5e-6 4.2e-3] \
            [::busladder::wire::names met5 3.2e-6 1e-3 sky130_fd_sc_hdll__buf_8]
    } -result {{model met5_w7p5 whole met5_w7p5_4p2mm section met5_w7p5_4p2mm_section} {model met5_w3p2_hdll_buf_8 whole met5_w3p2_hdll_buf_8_1mm section met5_w3p2_hdll_buf_8_1mm_section}}

    # mesh rule

    # half of 1 um: cells from 0.25 um give two layers and three refined, from 0.26 um one
    test wire-3.1 {two layers a half and three refined pass, one layer a half fails} -body {
        list [::busladder::filament::layers 1e-6 0.25e-6] \
            [catch {::busladder::filament::layers 1e-6 0.26e-6} first] $first \
            [catch {::busladder::filament::layers 1e-6 0.6e-6} second] $second
    } -result {{2 3} 1 {filament: a mesh of 0.26 um cells holds 1 layers in each half of the thickness and its refinement 2, where at least 2 and then more are needed} 1 {filament: a mesh of 0.6 um cells holds 1 layers in each half of the thickness and its refinement 1, where at least 2 and then more are needed}}

    test wire-3.2 {the accepted mesh of met5 10 um passes and that of met5 100 um fails} -body {
        set geometry [dict get $metals met5]
        lassign [lmap key {thickness height} {dict get $geometry $key}] thickness height
        list [::busladder::filament::passes 10e-6 $thickness $height] \
            [catch {::busladder::filament::accepted 100e-6 $thickness $height} result] \
            [string match {filament: width 100 um: a mesh of * um cells holds 1 layers*} $result]
    } -result {1 1 1}

    test wire-3.3 {the largest width passes and one nanometre more fails, near the review's estimates} -body {
        lmap metal {met3 met5} {
            set geometry [dict get $metals $metal]
            set largest [::busladder::filament::largest_width [dict get $geometry thickness] [dict get $geometry height] \
                [dict get $geometry minwidth]]
            list $metal [format %.3f [expr {$largest * 1e6}]] \
                [::busladder::filament::passes $largest [dict get $geometry thickness] [dict get $geometry height]] \
                [::busladder::filament::passes [expr {$largest + 1e-9}] [dict get $geometry thickness] [dict get $geometry height]]
        }
    } -result {{met3 25.997 1 0} {met5 38.765 1 0}}

    test wire-3.4 {a narrowest width that already fails has no largest width} -body {
        set geometry [dict get $metals met5]
        ::busladder::filament::largest_width [dict get $geometry thickness] [dict get $geometry height] 100e-6
    } -returnCodes error -result {filament: width 100 um already fails the mesh rule}

    # arguments

    test wire-4.1 {widths at the minimum and at the largest and lengths at both ends are taken} -body {
        set corners [::busladder::study::corners]
        lmap values {
            {metal met5 width 1.6um length 25mm}
            {metal met5 width 38.765um length 1um corner ss_n40C_1v44}
            {metal met3 width 0.3um length 4.2mm}
        } {
            set request [::busladder::wire::request $values $corners]
            list [format %g [dict get $request width]] [format %g [dict get $request length]] \
                [llength [dict get $request corners]] [dict get $request names model]
        }
    } -result {{1.6e-06 0.025 3 met5_w1p6} {3.8765e-05 1e-06 1 met5_w38p765} {3e-07 0.0042 3 met3_w0p3}}

    # the driver check, on a pending list of one miss row and one twin row
    variable pending [dict create \
        miss:sky130_fd_sc_hd__clkbuf_4/ss_n40C_1v44 "cell_fall median 13.00 % against the 10 % bound" \
        twin:sky130_fd_sc_hdll__einvp_4/ff_100C_1v95 "missing from the netlist"]

    proc check {driver names} {
        variable pending
        set corners [lmap name $names {::busladder::study::corner $name}]
        if {[catch {::busladder::wire::check_driver $driver $corners $pending} message]} {
            return $message
        }
        return taken
    }

    test wire-4.2 {inv_6 and einvp_4 are taken at every corner} -body {
        list [check sky130_fd_sc_hd__inv_6 {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95}] \
            [check sky130_fd_sc_hdll__einvp_4 {tt_025C_1v80 ss_n40C_1v44}]
    } -result {taken taken}

    test wire-4.4 {a cell with a miss row at a chosen corner fails with the row, and at another corner only it is taken} -body {
        list [check sky130_fd_sc_hd__clkbuf_4 {tt_025C_1v80 ss_n40C_1v44}] [check sky130_fd_sc_hd__clkbuf_4 {tt_025C_1v80}]
    } -result {{wire: --driver sky130_fd_sc_hd__clkbuf_4 stands in signoff/pending at ss_n40C_1v44 as miss:sky130_fd_sc_hd__clkbuf_4/ss_n40C_1v44: cell_fall median 13.00 % against the 10 % bound} taken}

    test wire-4.5 {a cell with a twin row at a chosen corner fails with the row} -body {
        check sky130_fd_sc_hdll__einvp_4 {ff_100C_1v95}
    } -result {wire: --driver sky130_fd_sc_hdll__einvp_4 stands in signoff/pending at ff_100C_1v95 as twin:sky130_fd_sc_hdll__einvp_4/ff_100C_1v95: missing from the netlist}

    test wire-4.6 {a cell outside the twelve and a made-up cell fail} -body {
        list [check sky130_fd_sc_hd__buf_1 {tt_025C_1v80}] [check sky130_fd_sc_hd__nokit_1 {tt_025C_1v80}]
    } -result {{wire: --driver sky130_fd_sc_hd__buf_1 is not one of the twelve drivers, clkbuf_4, buf_8, inv_6, nand2_4, mux2i_2, einvp_4 of sky130_fd_sc_hd and sky130_fd_sc_hdll} {wire: --driver sky130_fd_sc_hd__nokit_1 is not one of the twelve drivers, clkbuf_4, buf_8, inv_6, nand2_4, mux2i_2, einvp_4 of sky130_fd_sc_hd and sky130_fd_sc_hdll}}

    test wire-4.7 {the command's own pending list refuses hd clkbuf_4 at every corner, for its row at ss_n40C_1v44} -body {
        ::busladder::wire::request {metal met5 width 3.2um length 1mm driver sky130_fd_sc_hd__clkbuf_4} [::busladder::study::corners]
    } -returnCodes error -match glob -result {wire: --driver sky130_fd_sc_hd__clkbuf_4 stands in signoff/pending at ss_n40C_1v44 as miss:sky130_fd_sc_hd__clkbuf_4/ss_n40C_1v44: cell_fall median 13.00 %*}

    # the default band

    test wire-4.8 {the fastest edge sets the band with the faster driver first and last, and a listed one is passed over} -body {
        set slow [dict create f_top 1.2e10]
        set fast [dict create f_top 4.3e10]
        set listed [dict create sky130_fd_sc_hd__inv_6 {tt_025C_1v80}]
        list [::busladder::study::fastest [dict create sky130_fd_sc_hd__inv_6 $fast sky130_fd_sc_hd__buf_8 $slow] {} tt_025C_1v80] \
            [::busladder::study::fastest [dict create sky130_fd_sc_hd__buf_8 $slow sky130_fd_sc_hd__inv_6 $fast] {} tt_025C_1v80] \
            [::busladder::study::fastest [dict create sky130_fd_sc_hd__inv_6 $fast sky130_fd_sc_hd__buf_8 $slow] $listed tt_025C_1v80] \
            [::busladder::study::fastest [dict create sky130_fd_sc_hd__inv_6 $fast sky130_fd_sc_hd__buf_8 $slow] $listed ff_100C_1v95]
    } -result {{sky130_fd_sc_hd__inv_6 4.3e10} {sky130_fd_sc_hd__inv_6 4.3e10} {sky130_fd_sc_hd__buf_8 1.2e10} {sky130_fd_sc_hd__inv_6 4.3e10}}

    test wire-4.9 {an edge without f_top fails the pick} -body {
        ::busladder::study::fastest [dict create sky130_fd_sc_hd__inv_6 {rise 1e-11}] {} tt_025C_1v80
    } -returnCodes error -result {study: the edge of sky130_fd_sc_hd__inv_6 gives no f_top}

    test wire-4.10 {the default band runs the twelve drivers less those with a miss or twin row at the corner, each into its library's clkbuf_4} -body {
        list [llength [::busladder::bench::band_pairs tt_025C_1v80 $pending]] \
            [lsearch -inline -index 0 [::busladder::bench::band_pairs ss_n40C_1v44 $pending] sky130_fd_sc_hd__clkbuf_4] \
            [lsearch -inline -index 0 [::busladder::bench::band_pairs ff_100C_1v95 $pending] sky130_fd_sc_hdll__einvp_4] \
            [lsearch -inline -index 0 [::busladder::bench::band_pairs ff_100C_1v95 $pending] sky130_fd_sc_hdll__nand2_4]
    } -result {12 {} {} {sky130_fd_sc_hdll__nand2_4 sky130_fd_sc_hdll__clkbuf_4}}

    test wire-4.11 {inv_6's edge in the band's session of several drivers equals the drivers bench's edge within 0.1 percent} -setup {
        set folder [makeDirectory wire_edges]
    } -body {
        set corner [::busladder::study::corner tt_025C_1v80]
        set header [::busladder::study::header $corner $folder]
        set pairs {{sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4} {sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4}}
        set band [::busladder::study::top_frequency $corner $header [file join $folder band] $pairs]

        # the drivers bench's own edge, alone in its session
        set cells {sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4}
        set netlist [::busladder::cells::netlist_for tt_025C_1v80 $cells [file join $folder cells]]
        set devices [::busladder::cells::device_names [lmap cell $cells {dict get [::busladder::cells::subckt $netlist $cell] text}]]
        set models [::busladder::models::deck_lines $corner $devices]
        set result [::busladder::bench::driver_edge [dict create cell sky130_fd_sc_hd__inv_6 sense negative misses {} passed 1] \
            sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80 $models $netlist [file join $folder alone]]
        set alone [dict get $result edge]
        set shared [dict get $band edges sky130_fd_sc_hd__inv_6]
        list [dict get $band driver] [dict size [dict get $band edges]] \
            [relative [dict get $shared rise] [dict get $alone rise] 1e-3] [relative [dict get $shared fall] [dict get $alone fall] 1e-3]
    } -cleanup {
        removeDirectory wire_edges
    } -result {sky130_fd_sc_hd__inv_6 2 ok ok}

    test wire-4.12 {a driver named twice among the edges of one session fails before any run} -body {
        ::busladder::cells::edges {{sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4 {}} {sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__clkbuf_4 {}}} \
            tt_025C_1v80 {vdd 1.8 text ""} none [file join [temporaryDirectory] wire_twice] twice
    } -returnCodes error -result {cells: sky130_fd_sc_hd__inv_6 comes twice among the edges of one session}

    test wire-4.3 {a named driver with no row in the pending list is taken at every corner, and names the model} -body {
        set request [::busladder::wire::request {metal met5 width 3.2um length 1mm driver sky130_fd_sc_hdll__inv_6} \
            [::busladder::study::corners]]
        list [dict get $request driver] [dict get $request names model]
    } -result {sky130_fd_sc_hdll__inv_6 met5_w3p2_hdll_inv_6}

    # bad input on the command line fails before any run and writes nothing

    set copy [project_copy wire_command]

    test wire-5.1 {an unknown metal} -body {
        command $copy {--metal met9 --width 3.2um --length 1mm}
    } -result {1 {busladder: --metal met9 is not one of met3, met4, met5} 1}

    test wire-5.2 {an unknown corner} -body {
        command $copy {--metal met5 --width 3.2um --length 1mm --corner tt_150C_1v80}
    } -result {1 {busladder: --corner tt_150C_1v80 is not a corner of the specification (tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95)} 1}

    test wire-5.3 {a driver that is not in the kit} -body {
        command $copy {--metal met5 --width 3.2um --length 1mm --driver sky130_fd_sc_hd__bogus_8}
    } -result {1 {busladder: --driver sky130_fd_sc_hd__bogus_8 is not one of the twelve drivers, clkbuf_4, buf_8, inv_6, nand2_4, mux2i_2, einvp_4 of sky130_fd_sc_hd and sky130_fd_sc_hdll} 1}

    test wire-5.4 {a driver of another kit} -body {
        command $copy {--metal met5 --width 3.2um --length 1mm --driver nokit__buf_8}
    } -result {1 {busladder: --driver nokit__buf_8 is not one of the twelve drivers, clkbuf_4, buf_8, inv_6, nand2_4, mux2i_2, einvp_4 of sky130_fd_sc_hd and sky130_fd_sc_hdll} 1}

    test wire-5.5 {a width just under the minimum} -body {
        command $copy {--metal met5 --width 1.595um --length 1mm}
    } -result {1 {busladder: --width 1.595um is below the minimum width of met5 in the technology LEF, 1.6um} 1}

    test wire-5.6 {a width just over the largest} -body {
        command $copy {--metal met5 --width 38.766um --length 1mm}
    } -result {1 {busladder: --width 38.766um is above the largest width of met5, 38.765um, beyond which the reference mesh holds fewer than two layers in each half of the thickness} 1}

    test wire-5.7 {a length just past 25 mm} -body {
        command $copy {--metal met5 --width 3.2um --length 25.001mm}
    } -result {1 {busladder: --length 25.001mm lies outside 1um to 25mm} 1}

    test wire-5.8 {a length just under 1 um} -body {
        command $copy {--metal met5 --width 3.2um --length 0.999um}
    } -result {1 {busladder: --length 0.999um lies outside 1um to 25mm} 1}

    test wire-5.9 {a value without a unit} -body {
        command $copy {--metal met5 --width 3.2um --length 4.2e-3}
    } -result {1 {busladder: --length 4.2e-3 has no unit; give um or mm, as in 7.5um or 4.2mm} 1}

    test wire-5.10 {a unit that cannot be read} -body {
        list [command $copy {--metal met5 --width 3.2um --length 2m}] [command $copy {--metal met5 --width 7,5um --length 1mm}]
    } -result {{1 {busladder: --length 2m: the unit m is not read, since SPICE takes it for milli and many readers for metres; give um or mm} 1} {1 {busladder: --width '7,5um' is not a decimal number followed by um or mm} 1}}

    test wire-5.11 {a missing length} -body {
        command $copy {--metal met5 --width 3.2um}
    } -result {1 {busladder: --length is required} 1}

    test wire-5.12 {the narrowest width of the command's own example is refused} -body {
        command $copy {--metal met5 --width 0.2um --length 4.2mm --corner tt_025C_1v80}
    } -result {1 {busladder: --width 0.2um is below the minimum width of met5 in the technology LEF, 1.6um} 1}

    removeDirectory wire_command

    # models of another f_top

    test wire-6.1 {a ladder file is not replaced by one made for another f_top, and is left as it was} -setup {
        set folder [makeDirectory wire_guard]
    } -body {
        set path [ladder $metals $folder]
        set text [::busladder::study::slurp $path]
        set first [catch {ladder $metals $folder 1.626e10} result]
        list $first [string match "study: $path was made for f_top 1.762e+10 Hz and is not replaced by a model for 1.626e+10 Hz" $result] \
            [expr {[::busladder::study::slurp $path] eq $text}]
    } -cleanup {
        removeDirectory wire_guard
    } -result {1 1 1}

    test wire-6.2 {the same f_top replaces the file, and the other order of f_top is refused too} -setup {
        set folder [makeDirectory wire_guard]
    } -body {
        set path [ladder $metals $folder 1.626e10]
        list [file tail [ladder $metals $folder 1.626e10]] [catch {ladder $metals $folder} result] \
            [string match "*was made for f_top 1.626e+10 Hz and is not replaced by a model for 1.762e+10 Hz" $result]
    } -cleanup {
        removeDirectory wire_guard
    } -result {met5_w3p2.sp 1 1}

    test wire-6.3 {a file whose header gives no f_top is not replaced} -setup {
        set folder [makeDirectory wire_guard]
    } -body {
        set path [write_text [file join $folder models tt_025C_1v80 met5_w3p2.sp] "* hand-made\n.subckt met5_w3p2 in out gnd\n.ends met5_w3p2\n"]
        catch {ladder $metals $folder} result
        string match "study: $path gives no f_top in its header, so it is not replaced" $result
    } -cleanup {
        removeDirectory wire_guard
    } -result 1

    test wire-6.4 {a named driver keeps a sample model, and without it the user's f_top is refused} -setup {
        set folder [makeDirectory wire_guard]
    } -body {
        set path [ladder $metals $folder]
        set corners [list [::busladder::study::corner tt_025C_1v80]]
        set first [::busladder::wire::request {metal met5 width 3.2um length 1mm driver sky130_fd_sc_hdll__buf_8} $corners]
        set second [::busladder::wire::request {metal met5 width 3.2um length 1mm} $corners]
        list [catch {::busladder::bench::user_guard $first [lindex $corners 0] $folder 1.626e10}] \
            [catch {::busladder::bench::user_guard $second [lindex $corners 0] $folder 1.626e10} result] \
            [string match "study: $path was made for f_top 1.762e+10 Hz*" $result]
    } -cleanup {
        removeDirectory wire_guard
    } -result {0 1 1}

    test wire-6.5 {the whole-wire writer refuses a file of another f_top too} -setup {
        set folder [makeDirectory wire_guard]
    } -body {
        set whole [whole $metals $folder 1e-3]
        set path [dict get $whole path]
        set capacitance [::busladder::trunk::capacitance [dict get $metals met5] 3.2e-6]
        catch {::busladder::wire::write_whole [file join [file dirname $path] met5_w3p2.sp] \
            [::busladder::wire::names met5 3.2e-6 1e-3] [file dirname $path] tt_025C_1v80 1e-3 1.626e10 9000.0 4.5e-7 \
            $capacitance} result
        string match "study: $path was made for f_top 1.762e+10 Hz*" $result
    } -cleanup {
        removeDirectory wire_guard
    } -result 1

    test wire-6.6 {a header of four digits, as an earlier writer printed it, is compared to four digits} -setup {
        set folder [makeDirectory wire_guard]
    } -body {
        set path [write_text [file join $folder models tt_025C_1v80 met5_w3p2.sp] "* met5_w3p2 at tt_025C_1v80, f_top 1.762e+10 Hz\n"]
        list [file tail [ladder $metals $folder 1.76178e10]] [catch {
            write_text $path "* met5_w3p2 at tt_025C_1v80, f_top 1.762e+10 Hz\n"
            ladder $metals $folder 1.7626e10
        }]
    } -cleanup {
        removeDirectory wire_guard
    } -result {met5_w3p2.sp 1}

    # sections and their capacitance by hand

    # beta at 17.62 GHz of R 9000 ohm/m, L 0.45 uH/m and C 100 pF/m is 745.66 rad/m from the polar form of
    # sqrt(-w^2 L C + j w R C), so a section is at most 2 pi / (20 beta) = 0.42132 mm and 3.7 mm takes 8.78,
    # that is 9 sections
    test wire-7.1 {section count and one section's capacitance against a hand calculation} -setup {
        set folder [makeDirectory wire_sections]
    } -body {
        set path [ladder $metals $folder]
        set whole [::busladder::wire::write_whole $path [::busladder::wire::names met5 3.2e-6 3.7e-3] [file dirname $path] \
            tt_025C_1v80 3.7e-3 1.762e10 9000.0 4.5e-7 1e-10]
        set text [::busladder::study::slurp [dict get $whole path]]
        regexp -line {^C1 n1 gnd (\S+)$} $text -> first
        regexp -line {^C0 in gnd (\S+)$} $text -> second
        list [dict get $whole count] [relative [dict get $whole beta] 745.66 1e-5] \
            [relative $first [expr {1e-10 * 3.7e-3 / 9}] 1e-12] [relative $second [expr {1e-10 * 3.7e-3 / 18}] 1e-12] \
            [llength [regexp -all -line -inline {^X\d+ } $text]] [llength [regexp -all -line -inline {^C\d+ } $text]]
    } -cleanup {
        removeDirectory wire_sections
    } -result {9 ok ok ok 9 10}

    test wire-7.2 {the whole wire lifts the trunk benches' cap of 40 sections} -setup {
        set folder [makeDirectory wire_sections]
    } -body {
        set path [ladder $metals $folder]
        set whole [::busladder::wire::write_whole $path [::busladder::wire::names met5 3.2e-6 25e-3] [file dirname $path] \
            tt_025C_1v80 25e-3 1.762e10 9000.0 4.5e-7 1e-10]
        list [dict get $whole count] \
            [catch {::busladder::trunk::sections 9000.0 4.5e-7 1e-10 1.762e10 25e-3}]
    } -cleanup {
        removeDirectory wire_sections
    } -result {60 1}

    # whole wire against R_s l / w and the LEF formula

    # met5 in the technology LEF: CPERSQDIST 6.32063e-6 pF/um^2 and EDGECAPACITANCE 38.851e-6 pF/um, so
    # 3.2 um gives 97.928 aF/um. 3.7 mm over 3.2 um is 1156.25 squares, 32.95 ohm at the LEF's 0.0285 ohm/sq.
    test wire-8.1 {DC resistance and total capacitance of a whole wire of 3.7 mm by hand} -setup {
        set folder [makeDirectory wire_whole]
    } -body {
        set whole [whole $metals $folder 3.7e-3]
        set rows [::busladder::wire::check [file join $folder run] [list [dict create path [dict get $whole path] \
            whole met5_w3p2_3p7mm metal met5 width 3.2e-6 length 3.7e-3]] $metals]
        set row [lindex $rows 0]
        list [dict get $row sections] [relative [dict get $row ohms] [expr {$rs * 1156.25}] 1e-6] \
            [relative [dict get $row ohms] 32.95 5e-3] \
            [relative [dict get $row capacitance] [expr {(6.32063e-6 * 3.2 + 2 * 38.851e-6) * 1e-12 * 3700}] 1e-9] \
            [relative [dict get $row total] 3.7e-3 1e-12] [::busladder::wire::within $rows]
    } -cleanup {
        removeDirectory wire_whole
    } -result {9 ok ok ok ok 1}

    test wire-8.2 {a ladder file and two whole wires cut from it solve side by side in one run} -setup {
        set folder [makeDirectory wire_whole]
    } -body {
        set first [whole $metals $folder 1e-3]
        set second [whole $metals $folder 3.7e-3]
        set rows [::busladder::wire::check [file join $folder run] [list \
            [dict create path [dict get $first path] whole met5_w3p2_1mm metal met5 width 3.2e-6 length 1e-3] \
            [dict create path [dict get $second path] whole met5_w3p2_3p7mm metal met5 width 3.2e-6 length 3.7e-3]] $metals]
        lmap row $rows {
            list [dict get $row sections] [relative [dict get $row ohms] [dict get $row expected] 1e-6]
        }
    } -cleanup {
        removeDirectory wire_whole
    } -result {{3 ok} {9 ok}}

    # read-back limits and worst picks

    test wire-9.1 {read-back errors at the bound pass and just past it fail} -body {
        list [::busladder::wire::within {{length_err 0.1 cap_err -0.1 rdc_err 0.1}}] \
            [::busladder::wire::within {{length_err 0.1 cap_err 0 rdc_err 0.10001}}] \
            [::busladder::wire::within {{length_err 0 cap_err -0.10001 rdc_err 0}}] \
            [::busladder::wire::within {{length_err 0.10001 cap_err 0 rdc_err 0}}]
    } -result {1 0 0 0}

    test wire-9.2 {the worst read-back error over rows, in both orders} -body {
        set first {{length_err 0.01 cap_err -0.03 rdc_err 2.0} {length_err -0.05 cap_err 0.02 rdc_err 0.5}}
        list [::busladder::wire::worst $first] [::busladder::wire::worst [lreverse $first]]
    } -result {{length_err 0.05 cap_err 0.03 rdc_err 2.0} {length_err 0.05 cap_err 0.03 rdc_err 2.0}}

    test wire-9.3 {no rows to read back fail} -body {
        list [catch {::busladder::wire::worst {}} first] $first \
            [catch {::busladder::wire::check [temporaryDirectory] {} $metals} second] $second
    } -result {1 {study: no value of whole-wire length_err to compare} 1 {wire: no whole wire to read back}}

    # garbled and missing whole wires

    test wire-10.1 {an unread line, a missing .ends, other ports and an undefined section fail} -setup {
        set folder [makeDirectory wire_garbled]
    } -body {
        set section ".subckt w_section in out gnd length=1e-4\nR1 in out {length*1}\n.ends w_section\n"
        set cases [list \
            "$section.subckt w in out gnd\nX1 in out gnd w_section length=1e-3\nC0 in gnd 1e-15\nC1 out gnd 1e-15\nR9 in out 1\n.ends w\n" \
            "$section.subckt w in out gnd\nX1 in out gnd w_section length=1e-3\nC0 in gnd 1e-15\n" \
            "$section.subckt w in out\nX1 in out gnd w_section length=1e-3\nC0 in gnd 1e-15\n.ends w\n" \
            ".subckt w in out gnd\nX1 in out gnd w_other length=1e-3\nC0 in gnd 1e-15\n.ends w\n" \
            "$section.subckt w in out gnd\nX1 in out gnd w_section length=1mm\nC0 in gnd 1e-15\n.ends w\n" \
            "$section"]
        set k 0
        lmap text $cases {
            set path [write_text [file join $folder case[incr k].sp] $text]
            catch {::busladder::wire::read_whole $path w} result
            regsub {^wire: case\d\.sp} $result {}
        }
    } -cleanup {
        removeDirectory wire_garbled
    } -result {{ line 8: unread line 'R9 in out 1'} {: w has no .ends} { line 4: w has the ports 'in out', not in out gnd} { places w_other, which it does not define} { line 5: section length '1mm' is not a positive number} { holds no subcircuit w}}

    test wire-10.2 {a missing whole-wire file fails} -body {
        ::busladder::wire::read_whole [file join [temporaryDirectory] absent.sp] w
    } -returnCodes error -result {study: absent.sp is missing}

    test wire-10.3 {ngspice's warning on a second subcircuit of one name fails the run} -setup {
        set folder [makeDirectory wire_twice]
    } -body {
        catch {::busladder::ngspice::run $folder twice "twice\n.subckt a in out\nr1 in out 1\n.ends a\n.subckt a in out\nr1 in out 2\n.ends a\nx1 1 0 a\ni1 0 1 dc 1\n.control\nop\n.endc\n.end\n"} result
        string match {ngspice: twice: Warning: redefinition of .subckt a, ignored*} $result
    } -cleanup {
        removeDirectory wire_twice
    } -result 1

    # files kept or removed by the command

    test wire-12.1 {a written file whose solve misses its reference by 10 percent is removed, and one that meets it is kept} -setup {
        set folder [makeDirectory wire_kept]
    } -body {
        set path [ladder $metals $folder]
        set held {1e8 1e10}
        set solved [::busladder::study::solve_written [file join $folder run] own [list $path] $held {1e-3}]
        set own [dict get $solved [list $path 1e-3]]
        set far [lmap point $own {lassign $point f r l; list $f [expr {$r * 1.1}] $l}]
        set first [::busladder::bench::kept $path [dict create reference $far sets [dict create held $held]] [file join $folder run]]
        set removed [file exists $path]
        set path [ladder $metals $folder]
        set second [::busladder::bench::kept $path [dict create reference $own sets [dict create held $held]] [file join $folder run]]
        list [lindex $first 0] $removed [format %.2f [dict get [lindex $first 1] r_err]] \
            [expr {[lindex $second 0] eq $path}] [file exists $path]
    } -cleanup {
        removeDirectory wire_kept
    } -result {{} 0 -9.09 1 1}

    test wire-12.2 {a stage's file or its miss goes into the row and is told as progress} -body {
        set heard {}
        set ::busladder::study::progress_hook [list apply {{args} {lappend ::wire_test::heard [lrange $args 0 3]}}]
        set row [dict create files {} missed {}]
        set row [::busladder::bench::settled $row ladder met5_w7p5 tt_025C_1v80 /a/met5_w7p5.sp "unused" [clock milliseconds]]
        set row [::busladder::bench::settled $row loops met5_w7p5 tt_025C_1v80 "" "the loop model misses" [clock milliseconds]]
        set ::busladder::study::progress_hook {}
        list $row $heard
    } -result {{files met5_w7p5.sp missed {{the loop model misses}}} {{ladder met5_w7p5 tt_025C_1v80 written} {loops met5_w7p5 tt_025C_1v80 missed}}}

    test wire-12.3 {a miss is told with its worst errors and where they fall} -body {
        ::busladder::bench::miss_text {loops_r_err -6.123 loops_r_at 1.762e10 loops_l_err 0.5 loops_l_at 1e9} loops_
    } -result {misses 5 %, with R -6.12 % at 17.62 GHz and L +0.50 % at 1 GHz held out}

    # example deck

    # Elmore: 1 kohm into 97.9 fF of wire and 10 fF gives 107.9 ps, and the wire's 8.9 ohm into half its own
    # C and the load 0.5 ps, so the 50 percent delay is about 0.693 times 108.4 ps
    test wire-11.1 {the example deck runs on a written whole wire, with a positive, finite delay near Elmore's} -setup {
        set folder [makeDirectory wire_example]
    } -body {
        set whole [whole $metals $folder 1e-3]
        set deck [::busladder::study::slurp [file join $root decks wire_example.sp]]
        set deck [string map [list models/tt_025C_1v80/met5_w7p5_4p2mm.sp [dict get $whole path] \
            met5_w7p5_4p2mm [dict get $whole whole]] $deck]
        set log [::busladder::ngspice::run [file join $folder run] example $deck]
        set delay [dict get [::busladder::ngspice::measures $log delay] delay]
        set capacitance [::busladder::trunk::capacitance [dict get $metals met5] 3.2e-6]
        set estimate [expr {0.693 * (1e3 * ($capacitance * 1e-3 + 10e-15) + $rs * 312.5 * ($capacitance * 0.5e-3 + 10e-15))}]
        list [expr {$delay > 0 && $delay < Inf}] [relative $delay $estimate 0.1]
    } -cleanup {
        removeDirectory wire_example
    } -result {1 ok}
}

cleanupTests
namespace delete ::wire_test
