# Figures printed in a simulator log

namespace eval figures {}

# Collect the figures of the given names from "name = value" lines
# Every name must appear exactly once with a number. Other lines are left
# alone, because the log also holds the simulator's own messages.
proc figures::scan {path names} {
    if {![file readable $path]} {
        error "no log file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set result [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        set count [expr {[llength $values] / 2}]
        if {$count == 0} {
            error "figure $name is missing"
        }
        if {$count > 1} {
            error "figure $name is printed $count times"
        }
        set value [lindex $values 1]
        if {![figures::finite $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Tell whether a value is a finite number
# Tcl takes nan and inf for doubles, and ngspice prints them for a broken
# measure, so they are refused here.
proc figures::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Run ngspice on a deck and collect the named figures from its log
proc figures::simulate {deck log names} {
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck, see $log: $message"
    }
    return [figures::scan $log $names]
}
