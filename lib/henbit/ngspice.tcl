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

# A fresh run folder under build/runs, named for its job and this process.
proc henbit::ngspice::folder {name} {
    set folder [file join $::henbit::root build runs ${name}_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs each job, a dict of folder, deck (its text) and done (a command that gets the folder, the
# log and the run's seconds), with at most WORKERS ngspice processes at once. The first failure
# stops the rest and fails the command.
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
    set folder [dict get $job folder]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [dict get $job deck]
    close $handle
    set here [pwd]
    cd $folder
    set code [catch {open [list |ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$code} {
        henbit::fail "ngspice does not start: $channel"
    }
    fconfigure $channel -blocking 0
    dict set job log ""
    dict set job started [clock milliseconds]
    fileevent $channel readable [list henbit::ngspice::collect $channel $job]
    lappend channels $channel
    incr running
}

proc henbit::ngspice::collect {channel job} {
    variable running
    variable failure
    variable channels
    dict append job log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set channels [lsearch -all -inline -not -exact $channels $channel]
    set folder [dict get $job folder]
    set log [dict get $job log]
    set handle [open [file join $folder ngspice.log] w]
    puts -nonewline $handle $log
    close $handle
    if {$failure eq ""} {
        if {$status || [regexp -line {^\s*(Error|ERROR)\M.*$} $log line]} {
            if {![info exists line]} {
                set line "exit status [lindex $::errorCode 2]"
            }
            set failure "ngspice failed in $folder: [string trim $line]"
        } elseif {[catch {{*}[dict get $job done] $folder $log \
                [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]} message options]} {
            if {[dict get $options -errorcode] ne {HENBIT FAIL}} {
                set failure "internal error on $folder: $message"
            } else {
                set failure $message
            }
        }
    }
    incr running -1
}
