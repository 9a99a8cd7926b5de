# Output error count of HO and LO

source [file join [file dirname [info script]] wave.tcl]

proc usage {message} {
    puts stderr "check_outputs: $message"
    puts stderr {usage: tclsh check_outputs.tcl ?-file PATH? ?-latency SECONDS?
           ?-power {DOWN UP ...}? ?-merge 0|1? -hin_edges N -lin_edges N
  The waveform needs the columns hin lin test tpulse vdd ho hsup lo lsup, all
  in volts, with ho and hsup taken against VS. The edge counts are those of
  the effective inputs (TPULSE in test mode) and guard against a dead
  stimulus. -power lists the times at which the driver supplies start to fall
  and have risen again. From each, the outputs must stay low until a rising
  input. -merge 1 reads an output once, a latency after the last of a burst
  of input edges closer together than the latency, and accepts a pulse or gap
  that the output passes whole or drops whole.}
    exit 2
}

# Read options
set options [dict create -file "" -latency 6e-9 -power {0 0} -merge 0 -hin_edges "" -lin_edges ""]
if {[llength $argv] % 2} {
    usage "options come in pairs"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        usage "unknown option $key"
    }
    dict set options $key $value
}
set path [dict get $options -file]
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        usage "no -file and no SIGNOFF_DIR"
    }
    set path [file join $env(SIGNOFF_DIR) wave.txt]
}
foreach key {-latency -hin_edges -lin_edges} {
    if {![string is double -strict [dict get $options $key]]} {
        usage "$key needs a number"
    }
}
set latency [dict get $options -latency]
set merge [dict get $options -merge]
if {$merge ni {0 1}} {
    usage "-merge needs 0 or 1"
}
set power [dict get $options -power]
if {[llength $power] % 2 || [llength $power] == 0} {
    usage "-power needs pairs of down and up times"
}
foreach time $power {
    if {![string is double -strict $time]} {
        usage "-power needs numbers"
    }
}

if {[catch {
    puts "check_outputs: reading $path"
    set data [wave::read $path]
    set times [wave::column $data time]
    set vdd [wave::column $data vdd]

    # Digitise inputs and outputs
    set test [wave::levels [wave::column $data test] $vdd]
    set tpulse [wave::levels [wave::column $data tpulse] $vdd]
    set hin [wave::select [wave::levels [wave::column $data hin] $vdd] $tpulse $test]
    set lin [wave::select [wave::levels [wave::column $data lin] $vdd] $tpulse $test]
    set ho [wave::levels [wave::column $data ho] [wave::column $data hsup]]
    set lo [wave::levels [wave::column $data lo] [wave::column $data lsup]]

    # Check the stimulus
    foreach name {hin lin} {
        set edges [wave::edges $times [set $name]]
        set found [expr {[llength $edges] / 2}]
        set wanted [dict get $options -${name}_edges]
        if {$found != $wanted} {
            error "$name has $found effective edges, the bench plans $wanted"
        }
        set expected($name) [wave::expected_edges $edges $power]
    }

    # Count errors
    set high [wave::channel_errors $times $ho $expected(hin) $latency $merge]
    set low [wave::channel_errors $times $lo $expected(lin) $latency $merge]
    set overlap [wave::overlaps $times $ho $lo $test $latency]
} message]} {
    puts stderr "check_outputs: $message"
    exit 1
}

# List where each output went wrong
foreach {name result} [list ho $high lo $low] {
    foreach time [dict get $result wrong_at] {
        puts "check_outputs: $name wrong from [format %.3f [expr {$time * 1e9}]] ns"
    }
}

set ho_errors [expr {[dict get $high wrong] + [dict get $high glitches]}]
set lo_errors [expr {[dict get $low wrong] + [dict get $low glitches]}]
puts "ho_errors = $ho_errors"
puts "lo_errors = $lo_errors"
puts "overlaps = $overlap"
puts "missed_edges = [expr {[dict get $high missed] + [dict get $low missed]}]"
puts "errors = [expr {$ho_errors + $lo_errors + $overlap}]"
