# Spec files: the user's targets as Tcl set lines

namespace eval henbit::spec {}

# The values of a spec file as a dict. KEYS is a dict of name to {least greatest meaning}: every
# key must be set, to a number within its range, and nothing else may be. The file runs in a safe
# interpreter, so it can set variables and compute but not reach files or commands.
proc henbit::spec::read {path keys} {
    if {![file isfile $path]} {
        henbit::fail "-spec: no file $path"
    }
    if {[catch {
        set handle [open $path]
        set text [::read $handle]
        close $handle
    } message]} {
        henbit::fail "-spec: $path cannot be read: $message"
    }
    set interpreter [interp create -safe]
    set before [$interpreter eval {info globals}]
    if {[catch {$interpreter eval $text} message]} {
        interp delete $interpreter
        henbit::fail "-spec: $path does not run as Tcl: [lindex [split $message \n] 0]"
    }
    set values [dict create]
    foreach name [lsort [$interpreter eval {info globals}]] {
        if {$name in $before} {
            continue
        }
        if {![dict exists $keys $name]} {
            interp delete $interpreter
            henbit::fail "-spec: $path sets '$name', which is no key of this spec (the keys are [join [dict keys $keys] {, }])"
        }
        if {[$interpreter eval [list array exists $name]]} {
            interp delete $interpreter
            henbit::fail "-spec: $path sets $name as an array"
        }
        dict set values $name [$interpreter eval [list set $name]]
    }
    interp delete $interpreter
    dict for {name range} $keys {
        lassign $range least greatest
        if {![dict exists $values $name]} {
            henbit::fail "-spec: $path does not set $name ([lindex $range 2])"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            henbit::fail "-spec: $name is '$value', not a number"
        }
        if {$value < $least || $value > $greatest} {
            henbit::fail "-spec: $name is $value, outside $least to $greatest"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}
