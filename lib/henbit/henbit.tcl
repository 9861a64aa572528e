# henbit: entry point, sub-commands and the one-line error

package require Tcl 8.6

namespace eval henbit {
    variable root ""
    variable commands {gmid size trim bench layout signoff}
    variable built {gmid size trim}
}

# Bad input: one line on stderr and exit status 2, raised from anywhere below main.
proc henbit::fail {message} {
    return -code error -errorcode {HENBIT FAIL} $message
}

proc henbit::usage {} {
    return "usage: henbit COMMAND ARGS, COMMAND one of: [join $::henbit::commands {, }]"
}

# henbit --help: the commands, built or not
proc henbit::help {} {
    variable commands
    variable built
    set lines [list [usage]]
    foreach command $commands {
        lappend lines [format "  %-10s %s" $command [expr {$command in $built ? "henbit $command --help lists its options" : "not built yet"}]]
    }
    return [join $lines \n]
}

proc henbit::main {root argv} {
    variable commands
    variable built
    set henbit::root $root
    set command [lindex $argv 0]
    if {$command in {-help --help}} {
        puts [help]
        return 0
    }
    set code [catch {
        if {$command eq "" || $command ni $commands} {
            fail [usage]
        }
        if {$command ni $built} {
            fail "'henbit $command' is not built yet"
        }
        $command [rejoin [lrange $argv 1 end]]
    } message options]
    if {$code == 0} {
        return 0
    }
    if {[dict get $options -errorcode] eq {HENBIT FAIL}} {
        puts stderr "henbit $command: $message"
        return 2
    }
    puts stderr "henbit $command: internal error: $message"
    puts stderr [dict get $options -errorinfo]
    return 1
}

# The words as typed in a shell, where a Tcl list such as {0.45 0.6} reaches us split at its
# spaces: the pieces of one braced list are joined again and its braces taken off.
proc henbit::rejoin {words} {
    set joined {}
    set piece ""
    set open 0
    foreach word $words {
        if {$open} {
            append piece " " $word
        } else {
            set piece $word
        }
        set open [expr {![info complete $piece]}]
        if {$open} {
            continue
        }
        if {[string index $piece 0] eq "\{" && [string is list $piece] && [llength $piece] == 1} {
            set piece [lindex $piece 0]
        }
        lappend joined $piece
    }
    if {$open} {
        fail "unbalanced braces in '$piece'"
    }
    return $joined
}

# A number, or fail naming the option.
proc henbit::number {option text} {
    if {![string is double -strict $text]} {
        fail "$option: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# A Tcl list of numbers, or fail naming the option.
proc henbit::numbers {option text} {
    if {![string is list $text] || [llength $text] == 0} {
        fail "$option: '$text' is not a list of numbers"
    }
    set values {}
    foreach word $text {
        if {![string is double -strict $word]} {
            fail "$option: '$text' is not a list of numbers"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}
