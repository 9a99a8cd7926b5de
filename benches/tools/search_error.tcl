# Code error of the test-mode search
#
# Usage: tclsh search_error.tcl ?LOG?
# LOG (default $SIGNOFF_DIR/run.log) holds the figures skew_code0_ns to
# skew_code15_ns from the sweep through TRIM and code_found from the search.

source [file join [file dirname [info script]] figures.tcl]

# Return the code of least absolute skew; the lower code wins a tie
proc best_code {skews} {
    set best 0
    set best_skew [expr {abs([lindex $skews 0])}]
    for {set code 1} {$code < [llength $skews]} {incr code} {
        set skew [expr {abs([lindex $skews $code])}]
        if {$skew < $best_skew} {
            set best $code
            set best_skew $skew
        }
    }
    return $best
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "search_error: usage: search_error.tcl ?LOG?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "search_error: no LOG and no SIGNOFF_DIR"
        exit 2
    }

    if {[catch {
        puts "search_error: reading $path"
        set names {}
        for {set code 0} {$code < 16} {incr code} {
            lappend names skew_code${code}_ns
        }
        set values [figures::scan $path [concat $names code_found]]
        set skews {}
        foreach name $names {
            lappend skews [dict get $values $name]
        }
        set found [dict get $values code_found]
        if {[string is double -strict $found] && $found == round($found)} {
            set found [expr {int(round($found))}]
        }
        if {![string is integer -strict $found] || $found < 0 || $found > 15} {
            error "code_found is $found, not a code from 0 to 15"
        }
        set best [best_code $skews]
    } message]} {
        puts stderr "search_error: $message"
        exit 1
    }
    puts "best_code = $best"
    puts "code_error_lsb = [expr {abs($found - $best)}]"
}
