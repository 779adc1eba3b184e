# rerun with tclsh after a change to the band
lappend ::auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require busladder::levy
package require busladder::band

set here [file dirname [file normalize [info script]]]

# made-up wire of one conductor and two loops, per metre
# each loop takes a tenth of a microhenry from the conductor at high frequency, one near 100 MHz and one
# near 3 GHz, so that no single loop fits within 1 percent.
set pi [expr {acos(-1.0)}]
set loop_inductance 1e-6
set mutual [expr {sqrt(1e-7 * $loop_inductance)}]
set model [dict create resistances {500.0} coupling {{6e-7}} loops [list \
    [dict create r [expr {2.0 * $pi * 3e9 * $loop_inductance}] l $loop_inductance mutuals [list $mutual]] \
    [dict create r [expr {2.0 * $pi * 1e8 * $loop_inductance}] l $loop_inductance mutuals [list $mutual]]]]

set sets [::busladder::band::sets 1.8e10]
set frequencies [lmap point [::busladder::band::all $sets] {lindex $point 0}]

set handle [open [file join $here two_loops.txt] w]
puts $handle "# written by tests/cases/loops/generate.tcl from a made-up two-loop model of one conductor"
puts $handle "# one point a line, frequency in Hz, R in ohm/m and L in H/m, tuning and held-out sets of f_top 18 GHz"
foreach point [::busladder::levy::evaluate $model 0 0 $frequencies] {
    puts $handle [join [lmap value $point {format %.17g $value}]]
}
close $handle
