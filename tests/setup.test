package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::setup_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command [file join $root bin busladder]
    variable run setup-test-[pid]

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable hidden {} status {} message {} report {} before {} work_before {}
}

# busladder in a child tclsh, with its exit status and stderr
proc ::setup_test::busladder {script arguments} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments} message options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status $message
}

namespace eval ::setup_test {

    # tcllib missing

    # a child tclsh searches the default auto_path, which holds tcllib on Debian whatever
    # TCLLIBPATH says, so the child is started on a script that keeps only the Tcl library
    set hidden [makeFile [string map [list @command@ [list $command]] {
        set ::auto_path [list [info library]]
        set ::argv0 @command@
        source @command@
    }] hidden.tcl]

    test setup-1.1 {the child cannot find cmdline} -body {
        exec [info nameofexecutable] [makeFile {
            set ::auto_path [list [info library]]
            puts [catch {package require cmdline}]
        } probe.tcl]
    } -cleanup {
        removeFile probe.tcl
    } -result 1

    test setup-1.2 {the main job stops at once and names cmdline and tcllib} -body {
        lassign [busladder $hidden [list run --name $run]] status message
        list $status [string match *cmdline*tcllib* $message] [file exists [file join $root work $run]]
    } -cleanup {
        file delete -force [file join $root work $run]
    } -result {1 1 0}

    removeFile hidden.tcl

    # options

    test setup-2.1 {an unknown option fails with the usage} -body {
        lassign [busladder $command {run --bogus}] status message
        list $status [string match "usage: busladder run *" $message]
    } -result {2 1}

    # exec fails on any output to stderr, so an empty stderr is part of a zero status here
    test setup-2.2 {--help prints the usage on stdout, with every sub-command and --jobs, and exits with 0} -body {
        lassign [busladder $command {--help}] status message
        list $status [string match "usage: busladder run ?--jobs N?*" $message] \
            [lmap word {run bench corner pending-check --jobs --name --sample} {string match "*$word*" $message}]
    } -result {0 1 {1 1 1 1 1 1 1}}

    test setup-2.3 {--help after a sub-command does the same} -body {
        lassign [busladder $command {run --help}] status message
        list $status [string match "usage: busladder run *" $message]
    } -result {0 1}

    # runs that keep their history

    test setup-3.1 {a run named after a committed report is refused with its name, and nothing is written} -setup {
        set report [file join $root reports 20261220]
        set before [lmap path [glob -directory $report *] {list [file tail $path] [file mtime $path] [file size $path]}]
        set work_before [file exists [file join $root work 20261220]]
    } -body {
        lassign [busladder $command {run --name 20261220}] status message
        list $status [string match "busladder: run 20261220 exists (reports/20261220)*" $message] \
            [expr {[lmap path [glob -directory $report *] {list [file tail $path] [file mtime $path] [file size $path]}] eq $before}] \
            [expr {[file exists [file join $root work 20261220]] == $work_before}]
    } -result {1 1 1 1}

    test setup-3.2 {a run name with a path in it is refused} -body {
        lassign [busladder $command {run --name ../elsewhere}] status message
        list $status [string match "busladder: the run name '../elsewhere' must be *" $message]
    } -result {1 1}

    # report of a finished run

    test setup-4.1 {the report of a run without a work folder fails and writes nothing} -body {
        lassign [busladder $command [list report --name $run]] status message
        list $status $message [file exists [file join $root reports $run]]
    } -result [list 1 "busladder: no work folder of a run named '$run'" 0]

    test setup-4.2 {the report of a run whose work folder is not finished fails and writes nothing} -setup {
        file mkdir [file join $root work $run]
    } -body {
        lassign [busladder $command [list report --name $run]] status message
        list $status [string match "busladder: run $run is not finished: *run.dict is missing*" $message] \
            [file exists [file join $root reports $run]]
    } -cleanup {
        file delete -force [file join $root work $run]
    } -result {1 1 0}

    test setup-4.3 {a run whose run.dict is garbled fails and writes nothing} -setup {
        file mkdir [file join $root work $run]
        set handle [open [file join $root work $run run.dict] w]
        puts $handle "command {bin/busladder run} sample"
        close $handle
    } -body {
        lassign [busladder $command [list report --name $run]] status message
        list $status $message [file exists [file join $root reports $run]]
    } -cleanup {
        file delete -force [file join $root work $run]
    } -result [list 1 "busladder: run $run is not finished: run.dict gives no command" 0]

    test setup-4.4 {a report that exists is not written again} -setup {
        file mkdir [file join $root work 20261220]
        set before [lmap path [glob -directory [file join $root reports 20261220] *] {list [file tail $path] [file mtime $path] [file size $path]}]
    } -body {
        lassign [busladder $command {report --name 20261220}] status message
        list $status $message \
            [expr {[lmap path [glob -directory [file join $root reports 20261220] *] {list [file tail $path] [file mtime $path] [file size $path]}] eq $before}]
    } -cleanup {
        if {![llength [glob -nocomplain -directory [file join $root work 20261220] *]]} {
            file delete [file join $root work 20261220]
        }
    } -result {1 {busladder: the report of run 20261220 exists and is not written again} 1}
}

cleanupTests
