# Waveform reading and output error count

namespace eval wave {}

# Read a wrdata file written with wr_vecnames and wr_singlescale
proc wave::read {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, not $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }

    set data [dict create]
    foreach name $names {
        dict set data $name $columns($name)
    }
    return $data
}

# Return a column, failing when the waveform lacks it
proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "waveform has no column $name"
    }
    return [dict get $data $name]
}

# Digitise a signal against half of a reference that may move
# A reference under 0.1 V counts as no supply, so the signal reads low.
proc wave::levels {signal reference} {
    set result {}
    foreach value $signal supply $reference {
        lappend result [expr {$supply >= 0.1 && $value > $supply / 2.0 ? 1 : 0}]
    }
    return $result
}

# Return the times at which a level list changes, with the new level
proc wave::edges {times levels} {
    set result {}
    set previous [lindex $levels 0]
    foreach time $times level $levels {
        if {$level != $previous} {
            lappend result $time $level
            set previous $level
        }
    }
    return $result
}

# Expected output edges from the effective input edges
# power is a list of down and up times of the driver supplies. From each down
# time the output is expected low, and it follows the input again from the
# first rising input edge at or after the next up time.
proc wave::expected_edges {input_edges power} {
    set result {}
    set armed 0
    set level 0
    set up 0
    set pending $power
    foreach {time new} $input_edges {
        while {[llength $pending] && $time >= [lindex $pending 0]} {
            set down [lindex $pending 0]
            set up [lindex $pending 1]
            set pending [lrange $pending 2 end]
            set armed 0
            if {$level} {
                lappend result $down 0 $up
                set level 0
            }
        }
        if {!$armed} {
            if {$new == 1 && $time >= $up} {
                set armed 1
            } else {
                continue
            }
        }
        if {$new != $level} {
            lappend result $time $new $time
            set level $new
        }
    }
    return $result
}

# Count errors of one output against its expected edges
# Returns a dict: wrong (wrong intervals outside the latency windows),
# glitches (extra crossings inside windows), missed (windows that end with
# the output at the wrong level) and wrong_at (start times of the wrong
# intervals).
# With merge set, an edge that comes before the window of the previous one
# has closed joins that window, which then closes a latency after the last
# edge of the burst. The output may follow every edge of a burst or none of
# them, so a pulse shorter than the latency may be passed or dropped.
proc wave::channel_errors {times output expected latency {merge 0}} {
    set wrong 0
    set glitches 0
    set missed 0
    set wrong_at {}

    # Windows after each expected change
    # A change forced by a supply dip may come at any time until the supply is
    # back, and the output may cross more than once while the supply is off.
    set windows {}
    foreach {time level until} $expected {
        set end [expr {$until + $latency}]
        set dip [expr {$until > $time}]
        if {$merge && [llength $windows] && $time < [lindex $windows end-3]} {
            set end [expr {max($end, [lindex $windows end-3])}]
            set dip [expr {$dip || [lindex $windows end-1]}]
            set edges [expr {[lindex $windows end] + 1}]
            set windows [lreplace $windows end-3 end $end $level $dip $edges]
            continue
        }
        lappend windows $time $end $level $dip 1
    }

    set count [llength $times]
    set window_index 0
    set expected_level 0
    set in_wrong 0
    set crossings 0
    set in_window 0
    set window_end 0
    set window_level 0
    set window_dip 0
    set window_edges 1
    set previous_output [lindex $output 0]

    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set level [lindex $output $i]

        # Open the next window when its start is reached
        while {!$in_window && $window_index < [llength $windows]
               && $time >= [lindex $windows $window_index]} {
            set window_end [lindex $windows [expr {$window_index + 1}]]
            set window_level [lindex $windows [expr {$window_index + 2}]]
            set window_dip [lindex $windows [expr {$window_index + 3}]]
            set window_edges [lindex $windows [expr {$window_index + 4}]]
            incr window_index 5
            set in_window 1
            set crossings 0
            set in_wrong 0
        }

        if {$in_window} {
            if {$level != $previous_output} {
                incr crossings
            }
            if {$time >= $window_end} {
                set in_window 0
                set expected_level $window_level
                if {$crossings > $window_edges && !$window_dip} {
                    incr glitches [expr {($crossings - $window_edges) / 2}]
                }
                if {$level != $expected_level} {
                    incr missed
                }
            }
        }

        if {!$in_window} {
            if {$level != $expected_level} {
                if {!$in_wrong} {
                    incr wrong
                    lappend wrong_at $time
                    set in_wrong 1
                }
            } else {
                set in_wrong 0
            }
        }
        set previous_output $level
    }

    # A window still open at the end leaves its edge unproven
    if {$in_window} {
        incr missed
        if {$level != $window_level} {
            incr wrong
            lappend wrong_at $time
        }
    }
    return [dict create wrong $wrong glitches $glitches missed $missed wrong_at $wrong_at]
}

# Count intervals where both outputs are high outside test mode
# Test mode and the latency after it are left out, because TPULSE drives
# both paths there on purpose.
proc wave::overlaps {times first second test latency} {
    set count 0
    set inside 0
    set test_end -1e99
    foreach time $times a $first b $second t $test {
        if {$t} {
            set test_end [expr {$time + $latency}]
        }
        if {$a && $b && !$t && $time > $test_end} {
            if {!$inside} {
                incr count
                set inside 1
            }
        } else {
            set inside 0
        }
    }
    return $count
}

# Effective input of a path: TPULSE in test mode, else its own input
proc wave::select {input tpulse test} {
    set result {}
    foreach a $input p $tpulse t $test {
        lappend result [expr {$t ? $p : $a}]
    }
    return $result
}
