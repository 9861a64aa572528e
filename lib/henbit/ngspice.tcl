# ngspice runs: one run folder and one ngspice process a worker

namespace eval henbit::ngspice {
    variable running 0
    variable queue {}
    variable failure ""
    variable channels {}
}

proc henbit::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# The run folder of a job under build/runs, named for the job and this process. start makes it.
proc henbit::ngspice::folder {name} {
    return [file join $::henbit::root build runs ${name}_[pid]]
}

# Runs each job, a dict of folder, deck (its text) and done (a command that gets the folder, the
# log and the run's seconds), with at most WORKERS ngspice processes at once. A run whose done
# command succeeds has its folder deleted. The first failure keeps its folder, names it in the
# error, and stops the rest, whose folders are deleted.
proc henbit::ngspice::run_all {jobs workers} {
    variable running
    variable queue
    variable failure
    variable channels
    set ::env(SPICE_USERINIT_DIR) [henbit::kit::path libs.tech ngspice]
    set ::env(PDK_ROOT) [henbit::kit::root]
    set ::env(PDK) $::henbit::kit::name
    set queue $jobs
    set failure ""
    set channels {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$failure eq "" && $running < $workers && [llength $queue] > 0} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {$running > 0} {
            vwait ::henbit::ngspice::running
        }
        if {$failure ne ""} {
            set queue {}
            foreach channel $channels {
                catch {exec kill {*}[pid $channel]}
            }
        }
    }
    if {$failure ne ""} {
        henbit::fail $failure
    }
}

proc henbit::ngspice::start {job} {
    variable running
    variable channels
    variable failure
    set folder [dict get $job folder]
    set here [pwd]
    set code [catch {
        file delete -force $folder
        file mkdir $folder
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle [dict get $job deck]
        close $handle
        cd $folder
        open [list |ngspice -b deck.sp 2>@1] r
    } channel]
    cd $here
    if {$code} {
        set failure "ngspice does not start in $folder: $channel"
        return
    }
    fconfigure $channel -blocking 0
    variable logs
    set logs($channel) ""
    dict set job started [clock milliseconds]
    fileevent $channel readable [list henbit::ngspice::collect $channel $job]
    lappend channels $channel
    incr running
}

# The output of each run so far, by channel: the callback's own copy of the job would lose every
# piece but the last
proc henbit::ngspice::collect {channel job} {
    variable running
    variable failure
    variable channels
    variable logs
    append logs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set channels [lsearch -all -inline -not -exact $channels $channel]
    set folder [dict get $job folder]
    set log $logs($channel)
    unset logs($channel)
    set handle [open [file join $folder ngspice.log] w]
    puts -nonewline $handle $log
    close $handle
    if {$failure ne ""} {
        # Stopped by another job's failure
        file delete -force $folder
    } elseif {$status || [regexp -line {^\s*(Error|ERROR)\M.*$} $log line]} {
        if {![info exists line]} {
            set line "exit status [lindex $::errorCode 2]"
        }
        set failure "ngspice failed in $folder: [string trim $line]"
    } elseif {[catch {{*}[dict get $job done] $folder $log \
            [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]} message options]} {
        if {[dict get $options -errorcode] ne {HENBIT FAIL}} {
            set message "internal error: $message"
        }
        if {[string first $folder $message] < 0} {
            append message " (run folder $folder)"
        }
        set failure $message
    } else {
        file delete -force $folder
    }
    incr running -1
}
