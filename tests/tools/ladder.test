# Tests of the pulse ladder deck writer

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root benches tools ladder.tcl]
set scratch [makeDirectory ladder]

# Write a deck of the given widths and return its text
proc deck {args} {
    global script scratch
    set path [file join $scratch deck.sp]
    file delete $path
    exec tclsh $script $path {*}$args
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the PWL points of one source, a pulse an element
proc points {text name} {
    if {![regexp -line "^$name \\S+ 0 pwl\\(0 0\n((?:\\+ .*\n)+)" $text -> body]} {
        error "no source $name"
    }
    set result {}
    foreach line [split [string trim $body] \n] {
        lappend result [string trimright [string range $line 2 end] )]
    }
    return $result
}

# Evaluate the param measures of a deck from the given start values
proc evaluate {text start} {
    array set values $start
    foreach {- name expression} [regexp -all -inline -line {^\.meas tran (\w+) param='(.*)'$} $text] {
        regsub -all {\m[a-z_][a-z_0-9]*\M} $expression {$values(&)} script
        set values($name) [expr $script]
    }
    return [array get values]
}

# Return the deck's shortest pulse passed for the given start values
proc shortest {text start} {
    format %g [dict get [evaluate $text $start] min_pulse_ns]
}

# Outputs that reach the driver supply for each flag set, and end low
proc passed {flags} {
    set start {vdrv 3.3}
    set index 0
    foreach flag $flags {
        incr index
        set peak [expr {$flag ? 3.3 : 0.0}]
        lappend start ho_max$index $peak lo_max$index $peak ho_end$index 0 lo_end$index 0
    }
    return $start
}

test widths {HIN gets each width, 12 ns apart, from 10 ns} -body {
    points [deck 2 1 0.5] vhin
} -result {{10n 0 10.1n {vdd} 12n {vdd} 12.1n 0} {22n 0 22.1n {vdd} 23n {vdd} 23.1n 0} {34n 0 34.1n {vdd} 34.5n {vdd} 34.6n 0}}

test offset {LIN gets the same widths 6 ns after HIN} -body {
    points [deck 2 1 0.5] vlin
} -result {{16n 0 16.1n {vdd} 18n {vdd} 18.1n 0} {28n 0 28.1n {vdd} 29n {vdd} 29.1n 0} {40n 0 40.1n {vdd} 40.5n {vdd} 40.6n 0}}

test end {the run ends one offset after the last slot} -body {
    regexp -inline -line {^\.tran .*$} [deck 2 1 0.5]
} -result {{.tran 100p 52n}}

test windows {each pulse is read over its own slot} -body {
    set text [deck 2 1 0.5]
    list [regexp -inline -line {^\.meas tran ho_max2 .*$} $text] \
        [regexp -inline -line {^\.meas tran lo_end3 .*$} $text]
} -result {{{.meas tran ho_max2 max v(ho) from=22n to=34n}} {{.meas tran lo_end3 find v(lo) at=51.9n}}}

test all-passed {every pulse passed gives the shortest width} -body {
    shortest [deck 2 1 0.5] [passed {1 1 1}]
} -result 0.5

test last-missed {a missed last pulse gives the one before} -body {
    shortest [deck 2 1 0.5] [passed {1 1 0}]
} -result 1

test gap {a pass after a missed pulse does not count} -body {
    shortest [deck 2 1 0.5] [passed {1 0 1}]
} -result 2

test first-missed {a missed first pulse gives 99} -body {
    shortest [deck 2 1 0.5] [passed {0 1 1}]
} -result 99

test unequal-steps {steps of 0.75 and 0.25 ns are taken in order} -body {
    list [shortest [deck 2 1.25 1] [passed {1 1 0}]] \
        [shortest [deck 2 1.75 1] [passed {1 1 0}]]
} -result {1.25 1.75}

test single {one width gives that width} -body {
    shortest [deck 3] [passed {1}]
} -result 3

test low-peak {an output under 90 % of the driver supply misses} -body {
    set values [passed {1 1 1}]
    lappend values lo_max3 2.9
    shortest [deck 2 1 0.5] $values
} -result 1

test late-fall {an output still high at the end of its slot misses} -body {
    set values [passed {1 1 1}]
    lappend values ho_end2 1.7
    shortest [deck 2 1 0.5] $values
} -result 2

test stuck {each output left high counts once} -body {
    set values [passed {1 1 1}]
    lappend values ho_end2 3.3 lo_end3 2.0 lo_end1 1.0
    dict get [evaluate [deck 2 1 0.5] $values] stuck_outputs
} -result 2

test default {the default ladder is the committed deck} -body {
    set text [deck]
    set channel [open [file join $root benches minpulse.sp]]
    set committed [read $channel]
    close $channel
    expr {$text eq $committed}
} -result 1

test rising {a rising list is refused} -body {
    exec tclsh $script [file join $scratch rising.sp] 1 2
} -returnCodes error -match glob -result {*falling*}

test repeated {a repeated width is refused} -body {
    exec tclsh $script [file join $scratch repeated.sp] 1 1
} -returnCodes error -match glob -result {*falling*}

test too-long {a width over the LIN offset is refused} -body {
    exec tclsh $script [file join $scratch long.sp] 7 1
} -returnCodes error -match glob -result {*under 6 ns*}

test garbled {a garbled width is refused} -body {
    exec tclsh $script [file join $scratch garbled.sp] 1.2 1,0
} -returnCodes error -match glob -result {*falling*}

test not-a-number {NaN is refused} -body {
    exec tclsh $script [file join $scratch nan.sp] 2 NaN
} -returnCodes error -match glob -result {*falling*}

test no-output {widths without the output deck are refused} -setup {
    set previous [pwd]
    cd $scratch
} -body {
    exec tclsh $script 1.2 1.0
} -cleanup {
    cd $previous
} -returnCodes error -match glob -result {*output deck*}

test no-arguments {no arguments print the usage} -body {
    exec tclsh $script
} -returnCodes error -match glob -result {usage:*}

test nothing-written {a refused list writes no deck} -body {
    catch {exec tclsh $script [file join $scratch refused.sp] 1 2}
    file exists [file join $scratch refused.sp]
} -result 0

cleanupTests
