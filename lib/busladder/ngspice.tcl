package provide busladder::ngspice 0.1

namespace eval ::busladder::ngspice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # ngspice only warns on these, and the run must not be trusted
    variable fatal {
        {is not positive definite}
        {singular matrix}
        {[Tt]imestep too small}
        {[Cc]ould not find a valid modelname}
        {[Uu]nknown subckt}
        {[Uu]nknown model}
        {no such vector}
        {[Mm]easure.*failed}
        {[Ee]rror}
        {[Nn]o convergence}
        {[Ff]atal}
        {[Uu]ndefined}
        {[Aa]borted}
        {redefinition of \.subckt}
    }
}

proc ::busladder::ngspice::fail {message} {
    return -code error -errorcode {BUSLADDER NGSPICE} "ngspice: $message"
}

# deck template with fields filled
proc ::busladder::ngspice::fill {template values} {
    variable root
    set path [file join $root decks $template]
    if {![file readable $path]} {
        fail "deck template $template is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    dict for {key value} $values {
        set text [string map [list "{$key}" $value] $text]
    }
    if {[regexp {\{([a-z_]+)\}} $text -> left]} {
        fail "deck template $template: field {$left} was not filled"
    }
    return $text
}

proc ::busladder::ngspice::spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set ngbehavior=hsa"
    puts $handle "set numdgt=15"
    close $handle
}

# one batch run in its own folder
# a line that matches a tolerated pattern does not fail the run, and the caller must count it in the log.
proc ::busladder::ngspice::run {folder name deck {tolerated {}}} {
    variable fatal
    if {[auto_execok ngspice] eq ""} {
        fail "the ngspice command is not on PATH"
    }
    file mkdir $folder
    spiceinit $folder
    set deckfile [file join $folder $name.sp]
    set logfile [file join $folder $name.log]
    set handle [open $deckfile w]
    puts -nonewline $handle $deck
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o $name.log $name.sp 2>@1} output]
    cd $here

    if {![file readable $logfile]} {
        fail "$name: no log was written ($output)"
    }
    set handle [open $logfile]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        foreach pattern $fatal {
            if {$pattern in $tolerated} continue
            if {[regexp -- $pattern $line]} {
                fail "$name: [string trim $line] (see $logfile)"
            }
        }
    }
    if {$status} {
        fail "$name: ngspice exited with an error: [lindex [split $output \n] 0]"
    }
    if {![string match "*Simulation executed from .control section*" $log]
        && ![string match "*No. of Data Rows*" $log]} {
        fail "$name: the log shows no finished analysis"
    }
    return $log
}

# log lines that match a pattern
proc ::busladder::ngspice::count {log pattern} {
    return [llength [regexp -all -inline -line -- "^.*$pattern.*\$" $log]]
}

# wrdata rows
proc ::busladder::ngspice::table {path columns} {
    if {![file readable $path]} {
        fail "result file [file tail $path] is missing"
    }
    set handle [open $path]
    set rows {}
    while {[gets $handle line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != $columns} {
            close $handle
            fail "[file tail $path]: a row has [llength $words] columns, not $columns: [string trim $line]"
        }
        foreach word $words {
            if {![number $word]} {
                close $handle
                fail "[file tail $path]: unreadable number '$word'"
            }
        }
        lappend rows $words
    }
    close $handle
    if {![llength $rows]} {
        fail "[file tail $path] holds no rows"
    }
    return $rows
}

# a finite decimal number, as ngspice prints it
# string is double alone takes nan, inf and hexadecimal.
proc ::busladder::ngspice::number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# measures by name
proc ::busladder::ngspice::measures {log names} {
    set found {}
    foreach name $names {
        if {![regexp -line "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" [string tolower $log] -> value]
            || ![string is double -strict $value]} {
            fail "measure $name was not found in the log"
        }
        dict set found $name $value
    }
    return $found
}
