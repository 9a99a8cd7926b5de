# Synthetic waveforms for the tool tests

# Interpolate a piecewise-linear list of time value pairs at one time
proc pwl_at {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach {t v} [lrange $points 2 end] {
        if {$time <= $t} {
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# Step a logic level list (time level ...) into a waveform of 100 ps edges
proc steps {high levels} {
    set points [list 0 [expr {[lindex $levels 1] * $high}]]
    foreach {t level} [lrange $levels 2 end] {
        set old [lindex $points end]
        lappend points $t $old [expr {$t + 0.1e-9}] [expr {$level * $high}]
    }
    return $points
}

# Write a waveform file with the checker's columns, sampled every 50 ps
proc write_wave {path columns {stop 80e-9}} {
    set names {hin lin test tpulse vdd ho hsup lo lsup}
    set channel [open $path w]
    puts $channel "time [join $names { }]"
    for {set i 0} {$i * 50e-12 <= $stop} {incr i} {
        set time [expr {$i * 50e-12}]
        set row [list $time]
        foreach name $names {
            lappend row [pwl_at [dict get $columns $name] $time]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# Default stimulus: HIN high from 10 to 30 ns, LIN high from 40 to 60 ns
proc base_columns {} {
    dict create \
        hin [steps 1.8 {0 0 10e-9 1 30e-9 0}] \
        lin [steps 1.8 {0 0 40e-9 1 60e-9 0}] \
        test {0 0} tpulse {0 0} vdd {0 1.8} \
        ho [steps 3.3 {0 0 13e-9 1 33e-9 0}] hsup {0 3.3} \
        lo [steps 3.3 {0 0 43e-9 1 63e-9 0}] lsup {0 3.3}
}
