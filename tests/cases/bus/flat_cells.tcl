# rerun with tclsh after a change to the sizes or the pitch below
set here [file dirname [file normalize [info script]]]

# columns of seven flat layers at the surface of a slab 500 um thick, all at aspect 100
# A narrow layer is 100 um wide and a wide one 3 percent wider, so two narrow layers of neighbouring
# columns are just past three of their widths apart and take the far rule, while every pair that holds
# a wide layer stays within three of its widths and takes the exact form. Opposite currents in alternate
# layers store so little energy that the bare far mutuals of the narrow layers, short by the
# second-moment term, take it below zero.
set surface 500e-6
set narrow 100e-6
set wide 103e-6
set aspect 100.0
set pitch 303e-6
set columns 3
set layers 7

set cells {}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($column - ($columns - 1) / 2.0) * $pitch}]
    set top $surface
    for {set layer 0} {$layer < $layers} {incr layer} {
        set width [expr {$layer % 2 ? $wide : $narrow}]
        set height [expr {$width / $aspect}]
        lappend cells [list $x [expr {$top - $height / 2.0}] $width $height]
        set top [expr {$top - $height}]
    }
}

set handle [open [file join $here flat_cells.txt] w]
puts $handle "# written by tests/cases/bus/flat_cells.tcl, regenerated with it rather than edited"
puts $handle "# three columns of seven flat substrate layers, narrow and wide in turn, over the ground plane at y = 0"
puts $handle "# one filament a line, x y width height in metres, x and y at its centre"
foreach cell $cells {
    puts $handle [join [lmap value $cell {format %.15g $value}]]
}
close $handle
