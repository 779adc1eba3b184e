package require json

read_liberty $liberty
read_verilog $netlist
link_design $design
read_spef $spef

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

# arrival at each output on each edge, at the driver's output on the way, and the slew at its receiver's input
foreach output $outputs receiver_pin $receiver_pins {
    foreach edge {rise fall} {
        sta::redirect_string_begin
        report_checks -unconstrained -path_delay max -${edge}_to [get_ports $output] -format json
        set text [sta::redirect_string_end]
        set checks [dict get [json::json2dict $text] checks]
        if {[llength $checks] != 1} {
            puts "paths [llength $checks] $output $edge"
            continue
        }
        set points [dict get [lindex $checks 0] source_path]
        if {[dict get [lindex $points 0] pin] ne "in"} {
            puts "start [dict get [lindex $points 0] pin] $output $edge"
        }
        foreach point $points {
            if {[dict get $point pin] eq $driver_pin} {
                puts "drive $output $edge [dict get $point arrival]"
            }
            if {[dict get $point pin] eq $receiver_pin} {
                puts "slew $output $edge [dict get $point slew]"
            }
        }
        puts "arrival $output $edge [dict get [lindex $points end] arrival]"
    }
}
