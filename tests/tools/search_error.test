# Tests of the search code error

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root benches tools search_error.tcl]
source $script
set scratch [makeDirectory search_error]

# Write a figure file from a skew list and a found code
proc write_figures {skews found} {
    global scratch
    set path [file join $scratch run.log]
    set channel [open $path w]
    puts $channel "Circuit: search"
    puts $channel "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    set code 0
    foreach skew $skews {
        puts $channel "ho_r[expr {$code + 1}]          =  2.0e-08"
        puts $channel "skew_code${code}_ns   =  $skew"
        incr code
    }
    puts $channel "code_found          =  $found"
    close $channel
    return $path
}

# Skews of a line with an 80 ps step and its zero near a given code
proc ramp {zero {step 0.08}} {
    set skews {}
    for {set code 0} {$code < 16} {incr code} {
        lappend skews [expr {($code - $zero) * $step}]
    }
    return $skews
}

proc error_lsb {skews found} {
    set output [exec tclsh $::script [write_figures $skews $found]]
    regexp -line {^code_error_lsb = (\S+)$} $output - value
    return $value
}

test best-rising {least skew on a rising ramp} -body {
    best_code [ramp 5.2]
} -result 5

test best-falling {least skew on a falling ramp, the other order} -body {
    best_code [lreverse [ramp 5.2]]
} -result 10

test best-sign {a negative skew counts by its size} -body {
    best_code {0.30 -0.05 0.07 0.20 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4}
} -result 1

test best-ends {least skew at either end} -body {
    list [best_code [ramp 0]] [best_code [ramp 15]]
} -result {0 15}

test error-exact {a search on the best code has no error} -body {
    error_lsb [ramp 7.1] 7
} -result 0

test error-below {a search two codes low} -body {
    error_lsb [ramp 7.1] 5
} -result 2

test error-above {a search two codes high} -body {
    error_lsb [ramp 7.1] 9
} -result 2

test missing-code {a sweep with a code missing fails} -body {
    exec tclsh $script [write_figures [lrange [ramp 7] 0 14] 7]
} -returnCodes error -match glob -result {*skew_code15_ns is missing*}

test bad-code {a found code out of range fails} -body {
    exec tclsh $script [write_figures [ramp 7] 16]
} -returnCodes error -match glob -result {*not a code*}

test float-code {a code printed as a float is read as a code} -body {
    error_lsb [ramp 7.1] 9.00000e+00
} -result 2

test twice {a figure printed twice fails} -body {
    set path [write_figures [ramp 7] 7]
    set channel [open $path a]
    puts $channel "skew_code3_ns = 0.1"
    close $channel
    exec tclsh $script $path
} -returnCodes error -match glob -result {*printed 2 times*}

test garbled {a garbled figure file fails} -body {
    exec tclsh $script [file join $root tests cases search_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test nan-skew {a skew of nan fails} -body {
    set skews [ramp 7]
    lset skews 7 nan
    exec tclsh $script [write_figures $skews 7]
} -returnCodes error -match glob -result {*skew_code7_ns is 'nan'*}

test missing-file {a missing figure file fails} -body {
    exec tclsh $script [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no log file*}

cleanupTests
