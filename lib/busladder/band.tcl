package provide busladder::band 0.1

namespace eval ::busladder::band {
    variable start 1.0e6
    variable per_decade 10
}

# tuning and held-out sets
proc ::busladder::band::sets {top} {
    variable start
    variable per_decade
    if {![string is double -strict $top] || !($top > $start) || $top == Inf} {
        return -code error -errorcode {BUSLADDER BAND} "band: top frequency '$top' must lie above [format %g $start] Hz"
    }
    set tuning {}
    set held {}
    set step [expr {1.0 / $per_decade}]
    for {set k 0} {1} {incr k} {
        set grid [expr {$start * 10.0 ** ($k * $step)}]
        set middle [expr {$start * 10.0 ** (($k + 0.5) * $step)}]
        if {$grid >= $top * (1.0 - 1e-12)} break
        lappend tuning $grid
        if {$middle < $top * (1.0 - 1e-12)} {
            lappend held $middle
        }
    }
    lappend held $top
    return [dict create tuning $tuning held $held]
}

# both sets in ascending order
proc ::busladder::band::all {sets} {
    set points {}
    foreach name {tuning held} {
        foreach frequency [dict get $sets $name] {
            lappend points [list $frequency $name]
        }
    }
    return [lsort -real -index 0 $points]
}

# ngspice sweeps for a frequency list
# the grid and its midpoints share one sweep of twice the density. Where only one of the two is asked, the
# sweep keeps to it, which halves the run of the refined reference.
proc ::busladder::band::plan {frequencies} {
    variable start
    variable per_decade
    set steps {}
    set single {}
    foreach frequency $frequencies {
        set step [expr {2 * $per_decade * log10($frequency / $start)}]
        if {abs($step - round($step)) < 1e-6 && $step > -0.5} {
            lappend steps [expr {round($step)}]
        } else {
            lappend single $frequency
        }
    }
    set sweeps {}
    if {[llength $steps]} {
        set steps [lsort -integer -unique $steps]
        set parities [lsort -unique [lmap step $steps {expr {$step % 2}}]]
        set first [expr {[llength $parities] == 1 ? [lindex $steps 0] : 0}]
        set density [expr {[llength $parities] == 1 ? $per_decade : 2 * $per_decade}]
        lappend sweeps [format "ac dec %d %.15e %.15e" $density \
            [expr {$start * 10.0 ** ($first / (2.0 * $per_decade))}] \
            [expr {$start * 10.0 ** ([lindex $steps end] / (2.0 * $per_decade))}]]
    }
    foreach frequency $single {
        lappend sweeps [format "ac lin 1 %.15e %.15e" $frequency $frequency]
    }
    return $sweeps
}
