# Tests of the core pulse measures

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set bench [file join $root benches corepulse.sp]
set scratch [makeDirectory corepulse]

# Return the measures of a deck, probing nodes hcore and lcore directly
proc measures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^\.meas .*$} $text]
    if {[llength $lines] == 0} {
        error "corepulse: no measures in $path"
    }
    return [string map {v(xdut.hcore) v(hcore) v(xdut.lcore) v(lcore)} [join $lines \n]]
}

# Return PWL points of full pulses, one start and width (ns) a pulse
proc pulses {list {peak 1.8}} {
    set points {0 0}
    foreach {start width} $list {
        lappend points ${start}n 0 [expr {$start + 0.1}]n $peak \
            [expr {$start + $width}]n $peak [expr {$start + $width + 0.1}]n 0
    }
    return $points
}

# Pulses at the core, each 2 ns after its input, every width as given
proc train {first widths} {
    set list {}
    set index 0
    foreach width $widths {
        if {$width ne "-"} {
            lappend list [expr {$first + 2 + 5 * $index}] $width
        }
        incr index
    }
    return $list
}

# Run the measures on known core waveforms and return the three figures
proc figures {high low {vdd 1.8} {extra {}}} {
    global bench scratch
    set path [file join $scratch known.sp]
    set channel [open $path w]
    puts $channel "Known core pulses"
    puts $channel ".param vdd=$vdd vdrv=3.3"
    puts $channel "vhcore hcore 0 pwl([join $high])"
    puts $channel "vlcore lcore 0 pwl([join $low])"
    puts $channel "rhcore hcore 0 1k"
    puts $channel "rlcore lcore 0 1k"
    puts $channel $extra
    puts $channel ".tran 10p 68.5n"
    puts $channel [measures $bench]
    puts $channel ".control\nrun\nquit\n.endc\n.end"
    close $channel
    set output [exec ngspice -b $path 2>@1]
    set result {}
    foreach name {hcore_pulse_ns lcore_pulse_ns core_pulse_ns} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
            error "corepulse: $name not printed"
        }
        lappend result [format %.3f $value]
    }
    return $result
}

set full {2 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6}

test low-side-shorter {the shorter low-side pulse is taken} -body {
    figures [pulses [train 10 [lreplace $full 4 4 1.2]]] \
        [pulses [train 12.5 [lreplace $full 7 7 0.7]]]
} -result {1.200 0.700 0.700}

test high-side-shorter {the shorter high-side pulse is taken} -body {
    figures [pulses [train 10 [lreplace $full 9 9 0.5]]] \
        [pulses [train 12.5 [lreplace $full 3 3 1.1]]]
} -result {0.500 1.100 0.500}

test swallowed {pulses that never reach the core are left out} -body {
    figures [pulses [train 10 {2 1.6 1.6 1.6 1.6 - - - - - -}]] \
        [pulses [train 12.5 {2 1.6 1.6 - - - - - - - -}]]
} -result {1.600 1.600 1.600}

test runt {a runt under half VDD is no pulse} -body {
    set high [concat [train 10 {2 1.6 1.6 1.6 1.6}]]
    figures [concat [pulses $high] 37.1n 0 37.2n 0.8 37.4n 0.8 37.5n 0] \
        [pulses [train 12.5 $full]]
} -result {1.600 1.600 1.600}

test stuck {a core input still high at a window's end gives 0} -body {
    figures [concat [pulses [train 10 {2 1.6 1.6 1.6 1.6 1.6}]] 42n 0 42.1n 1.8] \
        [pulses [train 12.5 $full]]
} -result {0.000 1.600 0.000}

test first-missing {a first pulse that does not reach the core gives 0} -body {
    figures [pulses [train 10 $full]] [pulses [train 12.5 [lreplace $full 0 0 -]]]
} -result {1.600 0.000 0.000}

test supply {the width is the area over VDD at a low supply} -body {
    figures [pulses [train 10 [lreplace $full 2 2 0.9]] 1.62] \
        [pulses [train 12.5 $full] 1.62] 1.62
} -result {0.900 1.600 0.900}

test no-deck {a deck without measures fails} -body {
    set empty [file join $scratch empty.sp]
    close [open $empty w]
    measures $empty
} -returnCodes error -match glob -result {*no measures*}

cleanupTests
