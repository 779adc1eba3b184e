foreach name {tech models liberty inductance matrix ngspice knet cells drivers causes band filament ladder peer levy study loops report bench trunk spef path jobs wire bus} {
    package ifneeded busladder::$name 0.1 [list source [file join $dir $name.tcl]]
}
