package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::tech

namespace eval ::tech_test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases tech]
    variable scratch [file join $here work tech]
    variable kit [file join $::env(PDK_ROOT) sky130A]
    variable magic [file join $kit libs.tech magic sky130A.tech]
    variable lef [file join $kit libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    file mkdir $scratch
}

proc ::tech_test::figures {args} {
    lmap value $args {format %.7g $value}
}

proc ::tech_test::case {name} {
    variable cases
    file join $cases {*}[split $name /]
}

# a copy of a case file with one text replaced, written to the scratch folder
proc ::tech_test::variant {name old new target} {
    variable scratch
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "$old is not in $name"
    }
    set path [file join $scratch $target]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return $path
}

proc ::tech_test::write {target text} {
    variable scratch
    set path [file join $scratch $target]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# headers naming case files carry absolute paths, so they are written at run time
proc ::tech_test::short_header {target parameters models} {
    write $target [join [list \
        "* [file rootname $target]" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".include [case $parameters]" \
        ".include [case $models]" \
        ".temp 30"] \n]\n
}

proc ::tech_test::expanded {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $text
}

namespace eval ::tech_test {

    # kit

    test tech-1.1 {the served kit is found under PDK_ROOT} -body {
        ::busladder::tech::kit_root sky130A
    } -result [file join $::env(PDK_ROOT) sky130A]

    test tech-1.2 {an unknown kit fails naming it} -body {
        ::busladder::tech::kit_root nokit
    } -returnCodes error -match glob -result {tech: kit nokit is not served*}

    test tech-1.3 {reader errors carry the stage code} -body {
        catch {::busladder::tech::kit_root nokit} message options
        dict get $options -errorcode
    } -result {BUSLADDER TECH}

    # Magic technology file of the kit

    test tech-2.1 {met5 from the nominal block of the kit} -body {
        set metal [dict get [::busladder::tech::magic_metals $magic] met5]
        figures {*}[dict values $metal]
    } -result {5.3711e-06 1.26e-06 0.029}

    test tech-2.2 {met4 from the nominal block of the kit} -body {
        set metal [dict get [::busladder::tech::magic_metals $magic] met4]
        figures {*}[dict values $metal]
    } -result {4.0211e-06 8.45e-07 0.047}

    test tech-2.3 {met3 from the nominal block of the kit} -body {
        set metal [dict get [::busladder::tech::magic_metals $magic] met3]
        figures {*}[dict values $metal]
    } -result {2.7861e-06 8.45e-07 0.047}

    test tech-2.4 {the high and the low blocks are picked only when asked for} -body {
        lmap style {ngspice() ngspice(hrhc) ngspice(lrlc) ngspice(lrhc) ngspice(hrlc)} {
            figures [dict get [::busladder::tech::magic_metals $magic $style] met5 sheet_resistance]
        }
    } -result {0.029 0.036 0.021 0.021 0.036}

    test tech-2.5 {all five metals are returned with their keys} -body {
        set metals [::busladder::tech::magic_metals $magic]
        list [dict keys $metals] [dict keys [dict get $metals met1]]
    } -result {{met1 met2 met3 met4 met5} {height thickness sheet_resistance}}

    # Magic cases

    test tech-3.1 {equal layers in two styles and in variant blocks are read per style} -body {
        set path [case magic_two_styles.tech]
        lmap style {ngspice() ngspice(hrhc) ngspice(lrlc) rcx() rcx(wide)} {
            figures [dict get [::busladder::tech::magic_metals $path $style] met3 sheet_resistance]
        }
    } -result {0.047 0.056 0.038 0.05 0.045}

    test tech-3.2 {heights follow the selected style} -body {
        set path [case magic_two_styles.tech]
        figures [dict get [::busladder::tech::magic_metals $path ngspice()] met5 height] \
            [dict get [::busladder::tech::magic_metals $path rcx()] met5 thickness]
    } -result {5.3711e-06 1.3e-06}

    test tech-3.3 {a second resist line inside one style fails} -body {
        ::busladder::tech::magic_metals [case magic_duplicate.tech]
    } -returnCodes error -match glob -result {tech: *magic_duplicate.tech line 51: layer allm3 (met3) has a second resist line*}

    test tech-3.4 {a resist value that is not a number fails} -body {
        ::busladder::tech::magic_metals [case magic_garbled.tech]
    } -returnCodes error -match glob -result {tech: *magic_garbled.tech line *: resist value '4y' of allm4 (met4) is not a number}

    test tech-3.5 {a layer without a nominal resist line fails, the corner blocks do not stand in} -body {
        ::busladder::tech::magic_metals [case magic_no_m4.tech]
    } -returnCodes error -match glob -result {tech: *magic_no_m4.tech: layer allm4 (met4) has no resist line in style ngspice()}

    test tech-3.6 {a layer without a height line fails} -body {
        ::busladder::tech::magic_metals [case magic_no_height.tech]
    } -returnCodes error -match glob -result {tech: *magic_no_height.tech: layer allm5 (met5) has no height line*}

    test tech-3.7 {a missing Magic file fails naming it} -body {
        ::busladder::tech::magic_metals [case magic_absent.tech]
    } -returnCodes error -match glob -result {tech: Magic technology file *magic_absent.tech is missing}

    test tech-3.8 {a style that is not in the file fails} -body {
        ::busladder::tech::magic_metals [case magic_two_styles.tech] wide()
    } -returnCodes error -match glob -result {tech: *magic_two_styles.tech: extract style wide is missing}

    test tech-3.9 {a variant that the style does not declare fails} -body {
        ::busladder::tech::magic_metals [case magic_two_styles.tech] rcx(si)
    } -returnCodes error -match glob -result {tech: *magic_two_styles.tech line *: extract style rcx has no variant (si)}

    test tech-3.10 {a style given without its variant fails} -body {
        ::busladder::tech::magic_metals [case magic_two_styles.tech] ngspice
    } -returnCodes error -match glob -result {tech: *: extract style ngspice is not of the form name(variant)}

    test tech-3.11 {a file without an extract section fails} -body {
        ::busladder::tech::magic_metals [case lef_no_met4.tlef]
    } -returnCodes error -match glob -result {tech: *lef_no_met4.tlef has no extract section}

    test tech-3.12 {a zero sheet resistance fails} -body {
        ::busladder::tech::magic_metals [variant magic_two_styles.tech \
            " resist (allm5)/metal5      29" " resist (allm5)/metal5       0" magic_zero_resist.tech]
    } -returnCodes error -match glob -result {tech: *magic_zero_resist.tech line *: resist value of allm5 (met5) is 0, not positive}

    test tech-3.13 {a small positive sheet resistance is read} -body {
        set path [variant magic_two_styles.tech \
            " resist (allm5)/metal5      29" " resist (allm5)/metal5     0.5" magic_small_resist.tech]
        figures [dict get [::busladder::tech::magic_metals $path] met5 sheet_resistance]
    } -result {0.0005}

    test tech-3.14 {a zero thickness fails} -body {
        ::busladder::tech::magic_metals [variant magic_two_styles.tech \
            " height allm4    4.0211 0.845" " height allm4    4.0211 0" magic_zero_thickness.tech]
    } -returnCodes error -match glob -result {tech: *magic_zero_thickness.tech line *: thickness of allm4 (met4) is 0, not positive}

    # SPICE resistor models

    test tech-4.1 {met4 resistor data of the tt header} -body {
        set metal [dict get [::busladder::tech::spice_resistors [case header_tt.spice]] met4]
        list [dict keys $metal] [figures {*}[dict values $metal]]
    } -result {{tc1 tc2 rs_corner rs_nominal tref} {0.003424 -7.739e-07 0.046 0.046 30}}

    test tech-4.2 {met5 resistor data of the tt header} -body {
        set metal [dict get [::busladder::tech::spice_resistors [case header_tt.spice]] met5]
        figures {*}[dict values $metal]
    } -result {0.0035 -7.5e-07 0.0275 0.0275 30}

    test tech-4.3 {a high resistance header is read against the nominal file beside it} -body {
        set metals [::busladder::tech::spice_resistors [case header_res_high.spice]]
        figures {*}[dict values [dict get $metals met5]] {*}[dict values [dict get $metals met3]]
    } -result {0.0035 -7.5e-07 0.032 0.0275 30 0.003424 -7.739e-07 0.053 0.046 30}

    test tech-4.4 {a missing header fails naming it} -body {
        ::busladder::tech::spice_resistors [case header_absent.spice]
    } -returnCodes error -match glob -result {tech: corner header *header_absent.spice is missing}

    test tech-4.5 {a missing include fails naming it} -body {
        ::busladder::tech::spice_resistors [case header_missing_include.spice]
    } -returnCodes error -match glob -result {tech: *header_missing_include.spice line 9: included file */continuous/parameters_cap_absent.spice is missing}

    test tech-4.6 {Monte Carlo switched on fails} -body {
        ::busladder::tech::spice_resistors [case header_mc_on.spice]
    } -returnCodes error -match glob -result {tech: *header_mc_on.spice: MC_PR_SWITCH is 1, and only 0 is read*}

    test tech-4.7 {a header parameter that is not a number fails} -body {
        ::busladder::tech::spice_resistors [case header_garbled.spice]
    } -returnCodes error -match glob -result {tech: *header_garbled.spice line 4: parameter corner_factor is '1x', which is not a number}

    test tech-4.8 {a missing temperature coefficient fails naming the metal} -body {
        ::busladder::tech::spice_resistors [short_header header_no_m4.spice \
            spice_no_m4/parameters_res_nom.spice spice_no_m4/models_resistors.spice]
    } -returnCodes error -match glob -result {tech: *spice_no_m4*models_resistors.spice: tc1sky130_fd_pr__res_generic_m4 for met4 is not defined}

    test tech-4.9 {an unreadable sheet resistance expression fails naming the metal} -body {
        ::busladder::tech::spice_resistors [short_header header_spice_garbled.spice \
            spice_garbled/parameters_res_nom.spice spice_garbled/models_resistors.spice]
    } -returnCodes error -match glob -result {tech: *spice_garbled*parameters_res_nom.spice, sw_sky130_fd_pr__res_generic_m3_rs: '{0.046+corner_factor*0..0}*' does not evaluate*}

    test tech-4.10 {the short case files read when nothing is wrong with them} -body {
        set path [short_header header_sound.spice \
            spice_no_m4/parameters_res_nom.spice spice_garbled/models_resistors.spice]
        figures {*}[dict values [dict get [::busladder::tech::spice_resistors $path] met3]]
    } -result {0.003424 -7.739e-07 0.046 0.046 30}

    test tech-4.11 {an expression naming a parameter the header does not set fails} -body {
        set path [variant header_tt.spice ".param process_mc_factor=1\n" "" header_no_mc_factor.spice]
        ::busladder::tech::spice_resistors $path
    } -returnCodes error -match glob -result {tech: *parameters_res_nom.spice, sw_sky130_fd_pr__res_generic_m1_rs: *uses process_mc_factor, which the corner header does not set}

    # technology LEF

    test tech-5.1 {met5 from the technology LEF} -body {
        set metal [dict get [::busladder::tech::lef_metals $lef] met5]
        list [dict keys $metal] [figures {*}[dict values $metal]]
    } -result {{rpersq thickness cpersq edgecap minwidth} {0.0285 1.2e-06 6.32063e-06 3.8851e-11 1.6e-06}}

    test tech-5.2 {met1 takes its plain width, not a spacing table row} -body {
        figures {*}[dict values [dict get [::busladder::tech::lef_metals $lef] met1]]
    } -result {0.125 3.5e-07 2.57784e-05 4.0567e-11 1.4e-07}

    test tech-5.3 {met3 and met4 from the technology LEF} -body {
        set metals [::busladder::tech::lef_metals $lef]
        figures {*}[dict values [dict get $metals met3]] {*}[dict values [dict get $metals met4]]
    } -result {0.047 8e-07 1.23729e-05 4.0989e-11 3e-07 0.047 8e-07 8.41537e-06 3.6676e-11 3e-07}

    test tech-5.4 {a missing LEF fails naming it} -body {
        ::busladder::tech::lef_metals [case lef_absent.tlef]
    } -returnCodes error -match glob -result {tech: technology LEF *lef_absent.tlef is missing}

    test tech-5.5 {a LEF without met4 fails} -body {
        ::busladder::tech::lef_metals [case lef_no_met4.tlef]
    } -returnCodes error -match glob -result {tech: *lef_no_met4.tlef: layer met4 is missing}

    test tech-5.6 {a LEF value that is not a number fails} -body {
        ::busladder::tech::lef_metals [case lef_garbled.tlef]
    } -returnCodes error -match glob -result {tech: *lef_garbled.tlef: RESISTANCE RPERSQ of layer met4 is '0.O47', which is not a number}

    test tech-5.7 {a LEF layer without edge capacitance fails} -body {
        ::busladder::tech::lef_metals [variant lef_no_met4.tlef \
            "  EDGECAPACITANCE 40.989E-6 ;\n" "" lef_no_edgecap.tlef]
    } -returnCodes error -match glob -result {tech: *lef_no_edgecap.tlef: layer met3 has no EDGECAPACITANCE statement}

    # combined data

    test tech-6.1 {the Magic sheet resistance agrees with the LEF within 3 percent on every metal} -body {
        set metals [::busladder::tech::metals [case header_tt.spice] 25]
        dict map {metal values} $metals {expr {[dict get $values rs_vs_lef_pct] < 3}}
    } -result {met1 1 met2 1 met3 1 met4 1 met5 1}

    test tech-6.2 {met5 against the LEF by hand, 100 |29 - 28.5| / 28.5} -body {
        set metal [dict get [::busladder::tech::metals [case header_tt.spice] 25] met5]
        figures [dict get $metal rs_vs_lef_pct] [dict get $metal thickness_vs_lef_pct]
    } -result {1.754386 5}

    test tech-6.3 {met4 at ss_n40C_1v44 by hand, 0.047 (1 - 70 tc1 + 4900 tc2)} -body {
        set metal [dict get [::busladder::tech::metals [case header_ss.spice] -40] met4]
        figures [dict get $metal rs_ratio] [dict get $metal rs]
    } -result {1 0.03555681}

    test tech-6.4 {met4 at ff_100C_1v95 by hand, 0.047 (1 + 70 tc1 + 4900 tc2)} -body {
        set metal [dict get [::busladder::tech::metals [case header_ff.spice] 100] met4]
        figures [dict get $metal rs_ratio] [dict get $metal rs]
    } -result {1 0.05808673}

    test tech-6.5 {met5 conductivity at tt by hand, 1 / (0.02849196 * 1.26e-6)} -body {
        set metal [dict get [::busladder::tech::metals [case header_tt.spice] 25] met5]
        figures [dict get $metal rs] [dict get $metal sigma]
    } -result {0.02849196 2.785526e+07}

    test tech-6.6 {met5 skin depth at 10 GHz by hand, 1 / sqrt(pi 1e10 4e-7 pi 2.7855258e7)} -body {
        set metal [dict get [::busladder::tech::metals [case header_tt.spice] 25] met5]
        figures [::busladder::tech::skin_depth [dict get $metal sigma] 1e10]
    } -result {9.536007e-07}

    test tech-6.7 {the corner ratio scales the Magic value, 0.029 * 0.032 / 0.0275} -body {
        set metal [dict get [::busladder::tech::metals [case header_res_high.spice] 30] met5]
        figures [dict get $metal rs_ratio] [dict get $metal rs]
    } -result {1.163636 0.03374545}

    test tech-6.8 {every figure is present on met3} -body {
        set metal [dict get [::busladder::tech::metals [case header_tt.spice] 25] met3]
        list [dict keys $metal] [figures {*}[dict values [dict filter $metal key height cpersq edgecap minwidth lef_*]]]
    } -result {{height thickness rs_nominal tc1 tc2 tref rs_ratio rs sigma cpersq edgecap minwidth lef_rpersq lef_thickness rs_vs_lef_pct thickness_vs_lef_pct} {2.7861e-06 1.23729e-05 4.0989e-11 3e-07 0.047 8e-07}}

    test tech-6.9 {the kit nokit fails} -body {
        ::busladder::tech::metals [case header_tt.spice] 25 nokit
    } -returnCodes error -match glob -result {tech: kit nokit is not served*}

    test tech-6.10 {a temperature that is not a number fails} -body {
        ::busladder::tech::metals [case header_tt.spice] 25C
    } -returnCodes error -result {tech: temperature '25C' is not a number}

    test tech-6.11 {skin depth refuses a zero frequency and a negative conductivity} -body {
        list [catch {::busladder::tech::skin_depth 5.8e7 0} first] $first \
            [catch {::busladder::tech::skin_depth -5.8e7 1e9} second] $second
    } -result {1 {tech: skin depth: frequency '0' is not a positive number} 1 {tech: skin depth: conductivity '-5.8e7' is not a positive number}}

    # corner headers for standalone runs

    test tech-7.1 {the ss header has the form signoff writes} -body {
        expr {[::busladder::tech::corner_header {name ss_n40C_1v44 process ss vdd 1.44 temp -40}]
            eq [expanded header_ss.spice]}
    } -result 1

    test tech-7.2 {the ff header has the form signoff writes} -body {
        expr {[::busladder::tech::corner_header {name ff_100C_1v95 process ff vdd 1.95 temp 100}]
            eq [expanded header_ff.spice]}
    } -result 1

    test tech-7.3 {the ss and ff headers name their own process files and no other} -body {
        lmap process {ss ff} {
            set text [::busladder::tech::corner_header [list name x process $process vdd 1.8 temp 25]]
            list [regexp -all "/parameters_fet_$process\\.spice\n" $text] \
                [regexp -all "/corners/$process\\.spice\n" $text] \
                [regexp -all "/corners/$process/specialized_cells\\.spice\n" $text] \
                [regexp -all {_tt\.|/tt\.|/tt/} $text]
        }
    } -result {{1 1 1 0} {1 1 1 0}}

    test tech-7.4 {a written header is read back by the resistor reader} -body {
        set path [write header_written.spice \
            [::busladder::tech::corner_header {name ff_100C_1v95 process ff vdd 1.95 temp 100}]]
        figures {*}[dict values [dict get [::busladder::tech::spice_resistors $path] met5]]
    } -result {0.0035 -7.5e-07 0.0275 0.0275 30}

    test tech-7.5 {a process without kit files fails naming the file} -body {
        ::busladder::tech::corner_header {name xx_025C_1v80 process xx vdd 1.8 temp 25}
    } -returnCodes error -match glob -result {tech: corner header for xx_025C_1v80: */continuous/parameters_fet_xx.spice is missing}

    test tech-7.6 {a corner without a temperature fails} -body {
        ::busladder::tech::corner_header {name tt_025C_1v80 process tt vdd 1.8}
    } -returnCodes error -result {tech: corner header: the corner has no temp}

    test tech-7.7 {a supply that is not a number fails} -body {
        ::busladder::tech::corner_header {name tt_025C_1v80 process tt vdd 1v8 temp 25}
    } -returnCodes error -result {tech: corner header for tt_025C_1v80: vdd '1v8' is not a number}

    test tech-7.8 {the kit nokit fails} -body {
        ::busladder::tech::corner_header {name tt_025C_1v80 process tt vdd 1.8 temp 25} nokit
    } -returnCodes error -match glob -result {tech: kit nokit is not served*}
}

file delete -force $::tech_test::scratch
namespace delete ::tech_test
cleanupTests
