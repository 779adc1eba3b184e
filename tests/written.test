package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::bench
package require busladder::report

namespace eval ::written_test {
    variable here [file dirname [file normalize [info script]]]
    variable corner {name tt_025C_1v80}
    variable top 1.762e10

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable folder {} metals {} rs {} written {} rows {} row {} path {} other {} solved {} text {} handle {}
    variable unit {} placed {} found {} key {} result {} lines {} outcome {} first {} second {} data {}
    variable ladder {} length {} reference {}
}

proc ::written_test::relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

proc ::written_test::metals {} {
    variable here
    ::busladder::tech::metals [file join $here cases tech header_tt.spice] 25
}

proc ::written_test::wire {metals metal width} {
    variable top
    ::busladder::study::wire $metals $metal $width $top
}

# a ladder of met5 3.2 um and a loop model whose conductor has the DC resistance R_s / w, both written by
# the models' own writers into folder
proc ::written_test::write_both {metals folder} {
    variable corner
    variable top
    set rs [dict get $metals met5 rs]
    set ladder [::busladder::ladder::build met5_w3p2_m3_n4 [wire $metals met5 3.2e-6] 3 4]
    set ladder_path [::busladder::study::write_model [dict create accepted 1 name met5_w3p2 candidate met5_w3p2_m3_n4 \
        text [dict get $ladder text] wire [dict create top $top]] $corner $folder]
    set model [dict create resistances [list [expr {$rs / 3.2e-6}]] coupling {{4e-7}} \
        loops [list [dict create r 50.0 l 4e-7 mutuals {2e-7}]]]
    set loops_path [::busladder::loops::write_model [dict create accepted 1 name met5_w3p2 model $model loops 1 pivot 0.75] \
        $corner $top $folder]
    return [list \
        [dict create name met5_w3p2 metal met5 width 3.2e-6 kind ladder path $ladder_path] \
        [dict create name met5_w3p2 metal met5 width 3.2e-6 kind loops path $loops_path]]
}

proc ::written_test::write_text {folder name text} {
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

namespace eval ::written_test {
    set metals [metals]
    set rs [dict get $metals met5 rs]

    # DC resistance of the written files

    # 1 mm over 3.2 um is 312.5 squares
    test written-1.1 {a written ladder and loop model solved from their files at 1 mm give R_s times 312.5} -setup {
        set folder [makeDirectory written_dc]
    } -body {
        set rows [::busladder::bench::written_dc $folder $metals [write_both $metals $folder]]
        set found {}
        foreach row $rows {
            if {[dict get $row length] == 1e-3} {
                lappend found [dict get $row kind] [relative [dict get $row ohms] [expr {$rs * 312.5}] 1e-9]
            }
        }
        set found
    } -cleanup {
        removeDirectory written_dc
    } -result {ladder ok loops ok}

    # 3.7 mm over 3.2 um is 1156.25 squares
    test written-1.2 {the same files at 3.7 mm give R_s times 1156.25} -setup {
        set folder [makeDirectory written_dc]
    } -body {
        set rows [::busladder::bench::written_dc $folder $metals [write_both $metals $folder]]
        set found {}
        foreach row $rows {
            if {[dict get $row length] == 3.7e-3} {
                lappend found [dict get $row kind] [relative [dict get $row ohms] [expr {$rs * 1156.25}] 1e-9]
            }
        }
        set found
    } -cleanup {
        removeDirectory written_dc
    } -result {ladder ok loops ok}

    test written-1.3 {every row holds the hand value and an error below 1e-6 percent} -setup {
        set folder [makeDirectory written_dc]
    } -body {
        set rows [::busladder::bench::written_dc $folder $metals [write_both $metals $folder]]
        lmap row $rows {
            list [file tail [dict get $row path]] [dict get $row length] \
                [relative [dict get $row expected] [expr {$rs * [dict get $row length] / 3.2e-6}] 1e-12] \
                [expr {abs([dict get $row error]) < 1e-6}]
        }
    } -cleanup {
        removeDirectory written_dc
    } -result {{met5_w3p2.sp 1e-3 ok 1} {met5_w3p2.sp 3.7e-3 ok 1} {met5_w3p2.loops.sp 1e-3 ok 1} {met5_w3p2.loops.sp 3.7e-3 ok 1}}

    test written-1.4 {no written file, or a metal without its sheet resistance, fails} -setup {
        set folder [makeDirectory written_dc]
    } -body {
        set written [write_both $metals $folder]
        list [catch {::busladder::bench::written_dc $folder $metals {}} first] $first \
            [catch {::busladder::bench::written_dc $folder [dict remove $metals met5] $written} second] $second
    } -cleanup {
        removeDirectory written_dc
    } -result {1 {bench: no written model to hold to R_s l / w} 1 {bench: the metal table has no sheet resistance of met5}}

    # per metre at both lengths

    test written-2.1 {the written ladder at 1 mm and 3.7 mm gives the per-metre R and L of its text at one metre} -setup {
        set folder [makeDirectory written_ac]
    } -body {
        lassign [write_both $metals $folder] ladder
        set path [dict get $ladder path]
        set text [dict get [::busladder::ladder::build met5_w3p2_m3_n4 [wire $metals met5 3.2e-6] 3 4] text]
        set unit [lindex [dict get [::busladder::filament::impedance $folder unit [list met5_w3p2_m3_n4 $text] {1e9} 1] met5_w3p2_m3_n4] 0]
        set solved [::busladder::study::solve_written $folder placed [list $path] {1e9}]
        set found {}
        foreach length {1e-3 3.7e-3} {
            lassign [lindex [dict get $solved [list $path $length]] 0] frequency r l
            lappend found [relative $r [lindex $unit 1] 1e-9] [relative $l [lindex $unit 2] 1e-9]
        }
        set found
    } -cleanup {
        removeDirectory written_ac
    } -result {ok ok ok ok}

    # garbled and missing input

    # ngspice itself reads 1e-3x and 1mm as 1e-3 without a word
    test written-3.1 {a garbled length in a written file's instance fails the solve} -setup {
        set folder [makeDirectory written_garbled]
    } -body {
        lassign [write_both $metals $folder] ladder
        set path [dict get $ladder path]
        lmap length {1e-3x 1mm 0 -1e-3 abc} {
            catch {::busladder::study::solve_written $folder garbled [list $path] {1e6} [list $length]} result
            string match "filament: garbled: the length '$length' of * is not a positive number of metres" $result
        }
    } -cleanup {
        removeDirectory written_garbled
    } -result {1 1 1 1 1}

    test written-3.2 {a missing file fails} -body {
        ::busladder::study::solve_written [temporaryDirectory] missing [list [file join [temporaryDirectory] absent.sp]] {1e6}
    } -returnCodes error -result {study: absent.sp is missing}

    test written-3.3 {a file with no subcircuit or with two fails} -setup {
        set folder [makeDirectory written_subckts]
    } -body {
        set path [write_text $folder none.sp "* nothing\n"]
        set other [write_text $folder two.sp ".subckt a in out gnd\nR1 in out 1\n.ends a\n.subckt b in out gnd\nR1 in out 1\n.ends b\n"]
        list [catch {::busladder::study::solve_written $folder none [list $path] {1e6}} first] $first \
            [catch {::busladder::study::solve_written $folder two [list $other] {1e6}} second] $second
    } -cleanup {
        removeDirectory written_subckts
    } -result {1 {study: none.sp holds 0 subcircuits, not one} 1 {study: two.sp holds 2 subcircuits, not one}}

    test written-3.4 {two files that define one subcircuit fail, since ngspice would keep the first} -setup {
        set folder [makeDirectory written_twice]
    } -body {
        set path [write_text $folder first.sp ".subckt a in out gnd length=1e-4\nR1 in out {length*1}\n.ends a\n"]
        set other [write_text $folder second.sp ".subckt a in out gnd length=1e-4\nR1 in out {length*2}\n.ends a\n"]
        ::busladder::study::solve_written $folder twice [list $path $other] {1e6}
    } -cleanup {
        removeDirectory written_twice
    } -returnCodes error -result {study: second.sp and first.sp both define a}

    test written-3.5 {no file at all fails} -body {
        ::busladder::study::solve_written [temporaryDirectory] empty {} {1e6}
    } -returnCodes error -result {study: empty: no written model to solve}

    # worst over the lengths

    # R is worst at 3.7 mm and L at 1 mm
    test written-4.1 {the worst R and L over the lengths, each length first} -body {
        set reference {{1e6 1.0 1e-7} {2e6 1.0 1e-7}}
        set first {{p 1e-3} {{1e6 1.01 1.04e-7} {2e6 1.0 1e-7}} {p 3.7e-3} {{1e6 1.0 1e-7} {2e6 0.97 1.01e-7}}}
        set second {{p 3.7e-3} {{1e6 1.0 1e-7} {2e6 0.97 1.01e-7}} {p 1e-3} {{1e6 1.01 1.04e-7} {2e6 1.0 1e-7}}}
        lmap solved [list $first $second] {
            set result [::busladder::study::written_errors $solved p $reference {1e6 2e6}]
            list [format %.6g [dict get $result r]] [dict get $result r_length] [format %.6g [dict get $result l]] [dict get $result l_length]
        }
    } -result {{-3 3.7e-3 4 1e-3} {-3 3.7e-3 4 1e-3}}

    test written-4.2 {a file that was not solved fails} -body {
        ::busladder::study::written_errors {{p 1e-3} {{1e6 1.0 1e-7}}} q {{1e6 1.0 1e-7}} {1e6}
    } -returnCodes error -result {study: q was not solved}

    # tech bench log

    test written-5.1 {the tech log gives each metal's thickness, height, R_s and conductivity} -setup {
        set folder [makeDirectory written_log]
    } -body {
        set outcome [dict create corner tt_025C_1v80 metals $metals dc {} wholes {}]
        ::busladder::report::tech_log $outcome [file join $folder tech.txt]
        set handle [open [file join $folder tech.txt]]
        set lines [split [read $handle] \n]
        close $handle
        set row [lsearch -inline -glob $lines "| tt_025C_1v80 | met5 |*"]
        set data [dict get $metals met5]
        list [lindex [split $row |] 3] [lindex [split $row |] 4] \
            [relative [string trim [lindex [split $row |] 5]] [expr {[dict get $data rs] * 1e3}] 1e-4] \
            [relative [string trim [lindex [split $row |] 6]] [expr {1e-6 / ([dict get $data rs] * [dict get $data thickness])}] 1e-4]
    } -cleanup {
        removeDirectory written_log
    } -result {{ 1.2600 } { 5.3711 } ok ok}
}

namespace delete ::written_test
cleanupTests
