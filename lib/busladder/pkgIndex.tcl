foreach name {tech inductance matrix ngspice knet cells band filament ladder peer levy study loops report bench trunk jobs wire} {
    package ifneeded busladder::$name 0.1 [list source [file join $dir $name.tcl]]
}
