# Parallel runs of the record tools, and the state of the tree that a record names

namespace eval runs {
    variable queue {}
    variable running 0
    variable finished 0
    variable total 0
    variable limit 1
    variable finish {}
    variable output
    variable results
    variable idle 0
}

# Runs the command of each job in the job's folder, at most limit at once,
# with the job's environment (name -> value, if any) set for it. When a job
# ends, finish is called with the job, what the command printed, whether it
# exited non-zero, and how many jobs of the total have ended. What finish
# returns is kept under the job's key, and run_all returns the dict of them.
proc runs::run_all {jobs limit finish} {
    variable queue $jobs
    variable running 0
    variable finished 0
    variable total [llength $jobs]
    variable results [dict create]
    variable idle 0
    set runs::limit $limit
    set runs::finish $finish
    if {$total == 0} {
        return $results
    }
    while {$running < $limit && [llength $queue]} {
        start_next
    }
    vwait runs::idle
    return $results
}

proc runs::start_next {} {
    variable queue
    variable running
    variable output
    set queue [lassign $queue job]
    if {[dict exists $job environment]} {
        dict for {name value} [dict get $job environment] {
            set ::env($name) $value
        }
    }
    set saved [pwd]
    cd [dict get $job folder]
    set channel [open |[list {*}[dict get $job command] 2>@1] r]
    cd $saved
    fconfigure $channel -blocking 0
    set output($channel) ""
    incr running
    fileevent $channel readable [list runs::collect $channel $job]
}

proc runs::collect {channel job} {
    variable output
    variable running
    variable finished
    variable total
    variable results
    variable queue
    variable idle
    variable finish
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set text $output($channel)
    unset output($channel)
    incr running -1
    incr finished
    dict set results [dict get $job key] [{*}$finish $job $text $failed $finished $total]

    if {[llength $queue]} {
        start_next
    } elseif {$running == 0} {
        set idle 1
    }
}

# Commit and uncommitted folders of the tree below root, among paths, with the
# time. Taken before the runs start, because the checkout can move during them.
proc runs::tree_state {root paths} {
    set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M %Z"]
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        set commit "no commit yet"
    } else {
        set commit "commit $commit"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=all \
            -- {*}$paths} changes] && $changes ne ""} {
        set folders {}
        foreach line [split $changes \n] {
            lappend folders [lindex [file split [string range $line 3 end]] 0]
        }
        append commit " with uncommitted changes in [join [lsort -unique $folders] {, }]"
    }
    return "$stamp, $commit"
}
