package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require busladder::jobs

namespace eval ::jobs_test {

    # test bodies run in this namespace, and a name not declared here would resolve to a global
    # of the same name left by another test file
    variable root {} heard {} tasks {} first {} second {} result {} lines {}
}

# a project root with the given runs already made
proc ::jobs_test::root_with {name reports works} {
    set root [makeDirectory $name]
    foreach run $reports {
        file mkdir [file join $root reports $run]
    }
    foreach run $works {
        file mkdir [file join $root work $run]
    }
    return $root
}

# a worker that waits, tells one finished stage and exits with a status
proc ::jobs_test::worker {wire wait {status 0}} {
    list [info nameofexecutable] [makeFile [string map [list @wire@ $wire @wait@ $wait @status@ $status] {
        after @wait@
        puts "progress ladder @wire@ tt_025C_1v80 written 0.5"
        puts "a line that is not progress"
        flush stdout
        exit @status@
    }] worker_$wire.tcl]
}

proc ::jobs_test::hear {line} {
    variable heard
    lappend heard $line
}

# progress of a job loop, with the count started at total
proc ::jobs_test::progress {tasks jobs total} {
    variable heard {}
    ::busladder::jobs::start_count $total ::jobs_test::hear
    ::busladder::jobs::run $tasks $jobs
    return $heard
}

namespace eval ::jobs_test {

    # run names

    test jobs-1.1 {with no earlier run the date itself is the name} -setup {
        set root [root_with jobs_none {} {}]
    } -body {
        ::busladder::jobs::run_name $root 20261220
    } -cleanup {
        removeDirectory jobs_none
    } -result 20261220

    test jobs-1.2 {with one earlier run the name takes the letter b} -setup {
        set root [root_with jobs_one 20261220 {}]
    } -body {
        ::busladder::jobs::run_name $root 20261220
    } -cleanup {
        removeDirectory jobs_one
    } -result 20261220b

    test jobs-1.3 {with two earlier runs the name takes the next free letter} -setup {
        set root [root_with jobs_two {20261220 20261220b} {}]
    } -body {
        ::busladder::jobs::run_name $root 20261220
    } -cleanup {
        removeDirectory jobs_two
    } -result 20261220c

    test jobs-1.4 {a work folder alone takes the name too, and another day does not} -setup {
        set root [root_with jobs_work 20261219 20261220]
    } -body {
        ::busladder::jobs::run_name $root 20261220
    } -cleanup {
        removeDirectory jobs_work
    } -result 20261220b

    test jobs-1.5 {a date whose every letter is taken fails} -setup {
        set root [root_with jobs_full [concat 20261220 [lmap letter $::busladder::jobs::letters {string cat 20261220 $letter}]] {}]
    } -body {
        ::busladder::jobs::run_name $root 20261220
    } -cleanup {
        removeDirectory jobs_full
    } -returnCodes error -result {jobs: every run name of 20261220, from 20261220 to 20261220z, is taken}

    test jobs-1.6 {a garbled date fails} -body {
        ::busladder::jobs::run_name [temporaryDirectory] 2026-12-20
    } -returnCodes error -result {jobs: the date '2026-12-20' is not eight digits}

    test jobs-2.1 {a name given for an existing report is refused with its folder} -setup {
        set root [root_with jobs_given 20261220 {}]
    } -body {
        ::busladder::jobs::check_name $root 20261220
    } -cleanup {
        removeDirectory jobs_given
    } -returnCodes error -result {jobs: run 20261220 exists (reports/20261220); a run never writes over an earlier one, so give another --name}

    test jobs-2.2 {a name given for an existing work folder is refused} -setup {
        set root [root_with jobs_given {} trial]
    } -body {
        ::busladder::jobs::check_name $root trial
    } -cleanup {
        removeDirectory jobs_given
    } -returnCodes error -result {jobs: run trial exists (work/trial); a run never writes over an earlier one, so give another --name}

    test jobs-2.3 {a free name passes, and a name with a path in it fails} -setup {
        set root [root_with jobs_given 20261220 {}]
    } -body {
        list [::busladder::jobs::check_name $root 20261220b] [catch {::busladder::jobs::check_name $root ../20261220} message] $message
    } -cleanup {
        removeDirectory jobs_given
    } -result {20261220b 1 {jobs: the run name '../20261220' must be letters, digits, '_', '.' and '-'}}

    test jobs-2.4 {a name is claimed once, and a run that finds it claimed takes the next letter} -setup {
        set root [root_with jobs_claim {} {}]
    } -body {
        list [::busladder::jobs::claim $root 20261220] [::busladder::jobs::claim $root 20261220] \
            [::busladder::jobs::run_name $root 20261220] [::busladder::jobs::run_name $root 20261220] \
            [file exists [file join $root work 20261220b .claimed]]
    } -cleanup {
        removeDirectory jobs_claim
    } -result {1 0 20261220b 20261220c 1}

    test jobs-2.5 {a free name that is given is claimed, so a second run cannot take it} -setup {
        set root [root_with jobs_claim {} {}]
    } -body {
        list [::busladder::jobs::check_name $root trial] [file exists [file join $root work trial .claimed]] \
            [catch {::busladder::jobs::check_name $root trial}]
    } -cleanup {
        removeDirectory jobs_claim
    } -result {trial 1 1}

    # progress of the job loop

    test jobs-3.1 {the second worker finishes first and is counted first} -body {
        progress [list [list slow [worker slow 1500]] [list quick [worker quick 0]]] 2 5
    } -cleanup {
        removeFile worker_slow.tcl
        removeFile worker_quick.tcl
    } -result {{busladder: ladder quick at tt_025C_1v80 written in 0.5 s (1 of 5)} {busladder: ladder slow at tt_025C_1v80 written in 0.5 s (2 of 5)}}

    test jobs-3.2 {the first worker finishes first and is counted first} -body {
        progress [list [list quick [worker quick 0]] [list slow [worker slow 1500]]] 2 5
    } -cleanup {
        removeFile worker_slow.tcl
        removeFile worker_quick.tcl
    } -result {{busladder: ladder quick at tt_025C_1v80 written in 0.5 s (1 of 5)} {busladder: ladder slow at tt_025C_1v80 written in 0.5 s (2 of 5)}}

    test jobs-3.3 {the count goes on from the stages counted before the loop} -body {
        set heard {}
        ::busladder::jobs::start_count 3 ::jobs_test::hear
        ::busladder::jobs::count slab - - solved 1.94
        ::busladder::jobs::run [list [list one [worker one 0]]] 1
        set heard
    } -cleanup {
        removeFile worker_one.tcl
    } -result {{busladder: slab solved in 1.9 s (1 of 3)} {busladder: ladder one at tt_025C_1v80 written in 0.5 s (2 of 3)}}

    test jobs-3.4 {a failed worker fails the loop with its label and its output} -body {
        set heard {}
        ::busladder::jobs::start_count 2 ::jobs_test::hear
        catch {::busladder::jobs::run [list [list broken [worker broken 0 3]]] 1} result
        list [string match "jobs: broken failed: a line that is not progress\n*" $result] $heard
    } -cleanup {
        removeFile worker_broken.tcl
    } -result {1 {{busladder: ladder broken at tt_025C_1v80 written in 0.5 s (1 of 2)}}}

    test jobs-3.5 {a garbled worker count fails} -body {
        ::busladder::jobs::run {} two
    } -returnCodes error -result {jobs: the worker count 'two' is not a positive whole number}
}

namespace delete ::jobs_test
cleanupTests
