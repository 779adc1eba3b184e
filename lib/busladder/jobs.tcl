package provide busladder::jobs 0.1

namespace eval ::busladder::jobs {
    variable letters {b c d e f g h i j k l m n o p q r s t u v w x y z}

    # progress count and the command prefix that prints a line
    variable done 0
    variable total 0
    variable printer {puts stderr}

    variable finished {}
    variable outputs
}

proc ::busladder::jobs::fail {message} {
    return -code error -errorcode {BUSLADDER JOBS} "jobs: $message"
}

# run names
# a run is taken when its report or its work folder exists, so no run writes over an earlier one.
proc ::busladder::jobs::taken {root run} {
    return [expr {[file exists [file join $root reports $run]] || [file exists [file join $root work $run]]}]
}

# a name is claimed by a marker file in its work folder
# two runs started together may both find a name free, and only one of them can create the marker.
proc ::busladder::jobs::claim {root run} {
    set folder [file join $root work $run]
    file mkdir $folder
    if {[catch {close [open [file join $folder .claimed] {WRONLY CREAT EXCL}]}]} {
        return 0
    }
    return 1
}

proc ::busladder::jobs::run_name {root date} {
    variable letters
    if {![regexp {^[0-9]{8}$} $date]} {
        fail "the date '$date' is not eight digits"
    }
    foreach run [concat [list $date] [lmap letter $letters {string cat $date $letter}]] {
        if {![taken $root $run] && [claim $root $run]} {
            return $run
        }
    }
    fail "every run name of $date, from $date to ${date}z, is taken"
}

proc ::busladder::jobs::check_name {root run} {
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $run]} {
        fail "the run name '$run' must be letters, digits, '_', '.' and '-'"
    }
    foreach folder {reports work} {
        if {[file exists [file join $root $folder $run]]} {
            fail "run $run exists ([file join $folder $run]); a run never writes over an earlier one, so give another --name"
        }
    }
    if {![claim $root $run]} {
        fail "run $run was claimed by a run started at the same time; give another --name"
    }
    return $run
}

# progress lines
proc ::busladder::jobs::start_count {count {command {puts stderr}}} {
    variable done 0
    variable total $count
    variable printer $command
}

proc ::busladder::jobs::extend {count} {
    variable total
    incr total $count
}

proc ::busladder::jobs::count {stage wire corner result seconds} {
    variable done
    variable total
    variable printer
    incr done
    set what $stage
    if {$wire ne "-"} {
        append what " " $wire
    }
    if {$corner ne "-"} {
        append what " at " $corner
    }
    {*}$printer [format "busladder: %s %s in %.1f s (%d of %d)" $what $result $seconds $done $total]
}

# workers side by side
# each task is {label command}. A worker's line "progress STAGE WIRE CORNER RESULT SECONDS" is counted as
# it comes, and its other output is kept for the message of a failed worker. The first failure stops the
# others and fails the loop.
proc ::busladder::jobs::run {tasks jobs} {
    variable finished
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "the worker count '$jobs' is not a positive whole number"
    }
    set finished {}
    set waiting $tasks
    set running {}
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            lassign [lindex $waiting 0] label command
            set waiting [lrange $waiting 1 end]
            set pipe [open |[concat $command [list 2>@1]]]
            fconfigure $pipe -blocking 0 -buffering line
            dict set running $pipe $label
            set ::busladder::jobs::outputs($pipe) ""
            fileevent $pipe readable [list ::busladder::jobs::readable $pipe]
        }
        vwait ::busladder::jobs::finished
        foreach entry $finished {
            lassign $entry pipe status
            set output $::busladder::jobs::outputs($pipe)
            set label [dict get $running $pipe]
            unset ::busladder::jobs::outputs($pipe)
            dict unset running $pipe
            if {$status ne ""} {
                stop [dict keys $running]
                fail "$label failed: [string trimright $output]\n$status"
            }
        }
        set finished {}
    }
}

proc ::busladder::jobs::readable {pipe} {
    variable finished
    upvar #0 ::busladder::jobs::outputs($pipe) output
    while {[gets $pipe line] >= 0} {
        if {[regexp {^progress (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> stage wire corner result seconds]} {
            count $stage $wire $corner $result $seconds
        } else {
            append output $line \n
        }
    }
    if {![eof $pipe]} return
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} {
        set status $message
    }
    lappend finished [list $pipe $status]
}

proc ::busladder::jobs::stop {pipes} {
    foreach pipe $pipes {
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
    }
}
