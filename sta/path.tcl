read_liberty $liberty
read_verilog $netlist
link_design $design
read_spef $spef

# delay calculator and late derate, where the caller names them
if {$calculator ne ""} {
    set_delay_calculator $calculator
    puts "calculator $calculator"
}
if {$derate ne ""} {
    set_timing_derate -late -cell_delay $derate
    puts "derate $derate"
}

# the physical ramp and the output loads, in the library's units
set_input_transition -rise $transition_rise [get_ports in]
set_input_transition -fall $transition_fall [get_ports in]
set_load $load [get_ports $outputs]

# trunk net annotated from the SPEF
# the report is taken with sta's own redirect, since with_output_to_variable runs its body where the
# loop's variables cannot be seen and hides any error in it
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
foreach line [split $text \n] {
    if {[string trim $line] eq "$driver_pin"} {
        puts "unannotated $driver_pin"
    }
}
puts "annotation read"

# arrival and slew at the driver's output and at the receiver's input on the way to each output
# the text report is read, since its JSON form prints four digits whatever -digits asks for. A row gives
# the slew, the delay, the time, the edge and the pin, in the library's units.
foreach output $outputs receiver_pin $receiver_pins {
    foreach edge {rise fall} {
        sta::redirect_string_begin
        report_checks -unconstrained -path_delay max -${edge}_to [get_ports $output] -fields {slew input_pins} -digits 6
        set text [sta::redirect_string_end]
        set starts [regexp -all -line {^Startpoint:} $text]
        if {$starts != 1} {
            puts "paths $starts $output $edge"
            continue
        }
        set pins {}
        foreach line [split $text \n] {
            if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+([v^])\s+(\S+)\s+\(} $line -> slew delay time sense pin]} continue
            set sense [expr {$sense eq "^" ? "rise" : "fall"}]
            lappend pins $pin
            if {$pin eq $driver_pin} {
                puts "point $output $edge driver $sense $time $slew"
            }
            if {$pin eq $receiver_pin} {
                puts "point $output $edge tap $sense $time $slew"
            }
        }
        if {[lindex $pins 0] ne "in"} {
            puts "start [lindex $pins 0] $output $edge"
        }
        if {[lindex $pins end] ne $output} {
            puts "end [lindex $pins end] $output $edge"
            continue
        }
        puts "arrival $output $edge $time"
    }
}
