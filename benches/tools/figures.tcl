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
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}
