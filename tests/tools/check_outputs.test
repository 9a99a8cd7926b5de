# Tests of the output error count

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here waves.tcl]
source [file join $root benches tools wave.tcl]
set script [file join $root benches tools check_outputs.tcl]
set scratch [makeDirectory check_outputs]

# Run the checker on a waveform and return its figures as a dict
proc check {columns args} {
    global script scratch
    set path [file join $scratch wave.txt]
    write_wave $path $columns
    set output [exec tclsh $script -file $path {*}$args]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc edges2 {} {
    return {-hin_edges 2 -lin_edges 2}
}

# Columns with HIN and HO alone, LIN and LO held low
proc high_side {hin ho} {
    dict create hin [steps 1.8 $hin] lin {0 0} test {0 0} tpulse {0 0} vdd {0 1.8} \
        ho [steps 3.3 $ho] hsup {0 3.3} lo {0 0} lsup {0 3.3}
}

# Short pulse and gap options
proc bursts {hin_edges} {
    return [list -latency 15e-9 -merge 1 -hin_edges $hin_edges -lin_edges 0]
}

test levels-half {half of a moving supply is the threshold} -body {
    wave::levels {1.3 2.0 1.0 0.04} {3.3 3.3 1.8 0.05}
} -result {0 1 1 0}

test clean {outputs that follow their inputs give no error} -body {
    dict get [check [base_columns] {*}[edges2]] errors
} -result 0

test late {an output later than the latency is wrong after each edge} -body {
    set columns [base_columns]
    dict set columns ho [steps 3.3 {0 0 18e-9 1 38e-9 0}]
    set figures [check $columns {*}[edges2]]
    list [dict get $figures ho_errors] [dict get $figures missed_edges] [dict get $figures lo_errors]
} -result {2 2 0}

test late-latency {a longer latency accepts the same output} -body {
    set columns [base_columns]
    dict set columns ho [steps 3.3 {0 0 18e-9 1 38e-9 0}]
    dict get [check $columns -latency 9e-9 {*}[edges2]] errors
} -result 0

test glitch-outside {a glitch between edges is one error} -body {
    set columns [base_columns]
    dict set columns ho [steps 3.3 {0 0 13e-9 1 20e-9 0 21e-9 1 33e-9 0}]
    dict get [check $columns {*}[edges2]] ho_errors
} -result 1

test glitch-inside {a double crossing inside a window is a glitch} -body {
    set columns [base_columns]
    dict set columns lo [steps 3.3 {0 0 41e-9 1 42e-9 0 43e-9 1 63e-9 0}]
    set figures [check $columns {*}[edges2]]
    list [dict get $figures lo_errors] [dict get $figures ho_errors]
} -result {1 0}

test inverted {an inverted output is wrong in every phase} -body {
    set columns [base_columns]
    dict set columns ho [steps 3.3 {0 1 13e-9 0 33e-9 1}]
    dict get [check $columns {*}[edges2]] ho_errors
} -result 3

test swapped-channels {HO following LIN is caught} -body {
    set columns [base_columns]
    dict set columns ho [steps 3.3 {0 0 43e-9 1 63e-9 0}]
    expr {[dict get [check $columns {*}[edges2]] ho_errors] > 0}
} -result 1

test overlap {both outputs high outside test mode is an error} -body {
    set columns [base_columns]
    dict set columns lin [steps 1.8 {0 0 25e-9 1 60e-9 0}]
    dict set columns lo [steps 3.3 {0 0 28e-9 1 63e-9 0}]
    set figures [check $columns {*}[edges2]]
    list [dict get $figures overlaps] [dict get $figures errors]
} -result {1 1}

test overlap-test-mode {TPULSE into both paths in test mode is no overlap} -body {
    set columns [base_columns]
    dict set columns test [steps 1.8 {0 1 70e-9 0}]
    dict set columns tpulse [steps 1.8 {0 0 20e-9 1 40e-9 0}]
    dict set columns ho [steps 3.3 {0 0 23e-9 1 43e-9 0}]
    dict set columns lo [steps 3.3 {0 0 22e-9 1 42e-9 0}]
    set figures [check $columns {*}[edges2]]
    list [dict get $figures overlaps] [dict get $figures errors]
} -result {0 0}

test power-up-held-high {an input held high through power-up expects a low output} -body {
    set columns [base_columns]
    dict set columns hin [steps 1.8 {0 1 15e-9 0 20e-9 1 30e-9 0}]
    dict set columns ho [steps 3.3 {0 0 23e-9 1 33e-9 0}]
    dict get [check $columns -power {0 5e-9} -hin_edges 3 -lin_edges 2] errors
} -result 0

test power-up-wrong {an output that comes up high is an error} -body {
    set columns [base_columns]
    dict set columns hin [steps 1.8 {0 1 15e-9 0 20e-9 1 30e-9 0}]
    dict set columns ho [steps 3.3 {0 1 18e-9 0 23e-9 1 33e-9 0}]
    dict get [check $columns -power {0 5e-9} -hin_edges 3 -lin_edges 2] ho_errors
} -result 1

test power-cycle {an output must come up low after each power cycle} -body {
    set columns [base_columns]
    dict set columns hin [steps 1.8 {0 0 10e-9 1 20e-9 0 30e-9 1 45e-9 0 50e-9 1 55e-9 0}]
    dict set columns ho [steps 3.3 {0 0 13e-9 1 23e-9 0 53e-9 1 58e-9 0}]
    dict set columns lin [steps 1.8 {0 0}]
    dict set columns lo [steps 3.3 {0 0}]
    set figures [check $columns -power {0 0 25e-9 40e-9} -hin_edges 6 -lin_edges 0]
    set wrong [check [dict set columns ho [steps 3.3 {0 0 13e-9 1 23e-9 0 33e-9 1 48e-9 0 53e-9 1 58e-9 0}]] -power {0 0 25e-9 40e-9} -hin_edges 6 -lin_edges 0]
    list [dict get $figures errors] [dict get $wrong ho_errors]
} -result {0 1}

test power-dip {an output set before a supply dip may fall at any time in the dip and must come back low} -body {
    set columns [base_columns]
    dict set columns hin [steps 1.8 {0 0 10e-9 1 50e-9 0 55e-9 1 60e-9 0}]
    dict set columns ho [steps 3.3 {0 0 13e-9 1 27e-9 0 28e-9 1 29e-9 0 58e-9 1 63e-9 0}]
    dict set columns lin [steps 1.8 {0 0}]
    dict set columns lo [steps 3.3 {0 0}]
    set figures [check $columns -power {20e-9 35e-9} -hin_edges 4 -lin_edges 0]
    set back_high [check [dict set columns ho [steps 3.3 {0 0 13e-9 1 27e-9 0 38e-9 1 53e-9 0 58e-9 1 63e-9 0}]] -power {20e-9 35e-9} -hin_edges 4 -lin_edges 0]
    set early [check [dict set columns ho [steps 3.3 {0 0 13e-9 1 17e-9 0 58e-9 1 63e-9 0}]] -power {20e-9 35e-9} -hin_edges 4 -lin_edges 0]
    list [dict get $figures errors] [dict get $back_high ho_errors] [dict get $early ho_errors]
} -result {0 1 1}

test merge-pulse-passed {a 2 ns pulse passed whole is read once, after its last edge} -body {
    set columns [high_side {0 0 10e-9 1 12e-9 0} {0 0 15e-9 1 17e-9 0}]
    set merged [check $columns {*}[bursts 2]]
    set separate [check $columns -latency 15e-9 -hin_edges 2 -lin_edges 0]
    list [dict get $merged errors] [dict get $separate ho_errors]
} -result {0 1}

test merge-pulse-dropped {a 2 ns pulse dropped whole is no error} -body {
    dict get [check [high_side {0 0 10e-9 1 12e-9 0} {0 0}] {*}[bursts 2]] errors
} -result 0

test merge-pulse-stuck {an output left high after a short pulse is one error} -body {
    set figures [check [high_side {0 0 10e-9 1 12e-9 0} {0 0 15e-9 1}] {*}[bursts 2]]
    set output [exec tclsh $script -file [file join $scratch wave.txt] {*}[bursts 2]]
    regexp {ho wrong from (\S+) ns} $output - from
    list [dict get $figures ho_errors] [dict get $figures missed_edges] [expr {abs($from - 27.1) < 0.2}]
} -result {1 1 1}

test merge-latency-from-last-edge {the output is read a latency after the last edge, not the first} -body {
    set in_time [check [high_side {0 0 10e-9 1 12e-9 0} {0 0 15e-9 1 26e-9 0}] {*}[bursts 2]]
    set late [check [high_side {0 0 10e-9 1 12e-9 0} {0 0 15e-9 1 28e-9 0}] {*}[bursts 2]]
    list [dict get $in_time errors] [dict get $late ho_errors]
} -result {0 1}

test merge-gap {a short gap must give the output back its high level} -body {
    set hin {0 0 10e-9 1 30e-9 0 32e-9 1 55e-9 0}
    set passed [check [high_side $hin {0 0 13e-9 1 33e-9 0 35e-9 1 58e-9 0}] {*}[bursts 4]]
    set dropped [check [high_side $hin {0 0 13e-9 1 58e-9 0}] {*}[bursts 4]]
    set lost [check [high_side $hin {0 0 13e-9 1 33e-9 0}] {*}[bursts 4]]
    list [dict get $passed errors] [dict get $dropped errors] [dict get $lost ho_errors]
} -result {0 0 1}

test merge-double-pulse {two output pulses for one short input pulse are a glitch} -body {
    set columns [high_side {0 0 10e-9 1 12e-9 0} {0 0 14e-9 1 15e-9 0 16e-9 1 17e-9 0}]
    dict get [check $columns {*}[bursts 2]] ho_errors
} -result 1

test merge-three-edges {an output that follows each edge of a three-edge burst has no glitch} -body {
    set hin {0 0 10e-9 1 12e-9 0 14e-9 1 40e-9 0}
    set followed [check [high_side $hin {0 0 13e-9 1 15e-9 0 17e-9 1 43e-9 0}] {*}[bursts 4]]
    set extra [check [high_side $hin {0 0 13e-9 1 15e-9 0 16e-9 1 17e-9 0 18e-9 1 43e-9 0}] {*}[bursts 4]]
    list [dict get $followed errors] [dict get $extra ho_errors]
} -result {0 1}

test merge-apart {edges farther apart than the latency keep their own windows} -body {
    set columns [base_columns]
    dict set columns ho [steps 3.3 {0 0 18e-9 1 38e-9 0}]
    set figures [check $columns -merge 1 {*}[edges2]]
    list [dict get $figures ho_errors] [dict get $figures missed_edges] [dict get $figures lo_errors]
} -result {2 2 0}

test merge-bad-value {a merge flag other than 0 or 1 fails} -body {
    exec tclsh $script -file x -merge yes -hin_edges 2 -lin_edges 2
} -returnCodes error -match glob -result {*-merge needs 0 or 1*}

test dead-stimulus {a stimulus with the wrong edge count fails} -body {
    check [base_columns] -hin_edges 4 -lin_edges 2
} -returnCodes error -match glob -result {*hin has 2 effective edges*}

test missing-column {a waveform without a column fails} -body {
    exec tclsh $script -file [file join $root tests cases wave_no_lo.txt] {*}[edges2]
} -returnCodes error -match glob -result {*no column lo*}

test garbled {a garbled line fails} -body {
    exec tclsh $script -file [file join $root tests cases wave_garbled.txt] {*}[edges2]
} -returnCodes error -match glob -result {*is not a number*}

test missing-file {a missing file fails} -body {
    exec tclsh $script -file [file join $scratch none.txt] {*}[edges2]
} -returnCodes error -match glob -result {*no waveform file*}

test bad-option {an unknown option fails} -body {
    exec tclsh $script -file x -speed 2
} -returnCodes error -match glob -result {*unknown option*}

cleanupTests
