# Stimulus of the follow bench

set hin_widths {0.5 1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.25 4.5 5 6 8 10}
set lin_widths {0.5 1 2 3 5 10}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh follow_stimulus.tcl OUTPUT (writes the HIN, LIN and load sources of benches/follow.sp)"
    exit 2
}

# Start the next event more than 15 ns after the last edge
proc next {time} {
    return [expr {int(ceil($time + 0.1 + 15.0))}]
}

proc ns {time} {
    return [format %gn $time]
}

# Write one pulse or gap as PWL points
proc event {time width rest active} {
    return "+ [ns $time] $rest [ns [expr {$time + 0.1}]] $active\
        [ns [expr {$time + $width}]] $active [ns [expr {$time + $width + 0.1}]] $rest"
}

set time 10
set hin {}
set lin {}

# Lay out the HIN pulses and gaps
foreach width $hin_widths {
    lappend hin [event $time $width 0 {{vdd}}]
    if {$width == 10} {
        set long_pulse $time
    }
    set time [next [expr {$time + $width}]]
}
lappend hin "+ [ns $time] 0 [ns [expr {$time + 0.1}]] {vdd}"
set time [next $time]
foreach width $hin_widths {
    lappend hin [event $time $width {{vdd}} 0]
    set time [next [expr {$time + $width}]]
}
lappend hin "+ [ns $time] {vdd} [ns [expr {$time + 0.1}]] 0)"

# Hand over to LIN after the dead time, then turn the load current round
set handover $time
set flip [expr {$time + 18}]
set time [next [expr {$time + 10}]]
foreach width $lin_widths {
    lappend lin [event $time $width {{vdd}} 0]
    set time [next [expr {$time + $width}]]
}
lappend lin "+ [ns $time] {vdd} [ns [expr {$time + 0.1}]] 0"
set time [next $time]
foreach width $lin_widths {
    lappend lin [event $time $width 0 {{vdd}}]
    set time [next [expr {$time + $width}]]
}
set last [lindex $lin end]
lset lin end "$last)"

set out [open [lindex $argv 0] w]
puts $out "* Stimulus of the follow bench, written by benches/tools/follow_stimulus.tcl"
puts $out ""
puts $out "* Load current"
puts $out "vload load 0 pwl(0 0 [ns [expr {$flip - 1}]] 0 [ns $flip] 5)"
puts $out ""
puts $out "* HIN ladders"
puts $out "vhin hin_src 0 pwl(0 0"
puts $out [join $hin \n]
puts $out ""
puts $out "* LIN ladders"
puts $out "vlin lin_src 0 pwl(0 0"
puts $out "+ \{[format %ge-9 $handover]+deadtime*1e-9\} 0 \{[format %ge-9 [expr {$handover + 0.1}]]+deadtime*1e-9\} {vdd}"
puts $out [join $lin \n]
puts $out ""
puts $out ".tran 100p [ns $time]"
puts $out ""
puts $out "* Switch-node slew"
puts $out "* Read on the 10 ns HIN pulse, so a follower that does not move VS voids the run."
puts $out ".meas tran vs_rise_1 when v(vs)=1 rise=1 from=[ns $long_pulse]"
puts $out ".meas tran vs_rise_4 when v(vs)=4 rise=1 from=[ns $long_pulse]"
puts $out ".meas tran vs_fall_4 when v(vs)=4 fall=1 from=[ns [expr {$long_pulse + 10}]]"
puts $out ".meas tran vs_fall_1 when v(vs)=1 fall=1 from=[ns [expr {$long_pulse + 10}]]"
close $out
puts "follow_stimulus: [llength $hin_widths] HIN and [llength $lin_widths] LIN widths, [ns $time] in all"
