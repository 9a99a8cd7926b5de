# Pulse ladder deck writer

set step 12.0
set offset 6.0
set first 10.0

# Default widths
# The ladder steps by 25 ps where the delay line starts to pass a pulse,
# because the stuck outputs that short_pulse_stuck counts appear only in a
# band of input widths narrower than 50 ps.
set widths {4 2 1.4}
for {set index 0} {$index <= 20} {incr index} {
    lappend widths [format %.3f [expr {1.3 - 0.025 * $index}]]
}
lappend widths 0.7 0.6 0.5

# Return a PWL list of pulses of the given widths, the first at start
proc pulses {start widths} {
    global step
    set points {}
    set time $start
    foreach width $widths {
        lappend points [format "%gn 0 %gn {vdd} %gn {vdd} %gn 0" $time [expr {$time + 0.1}] \
            [expr {$time + $width}] [expr {$time + $width + 0.1}]]
        set time [expr {$time + $step}]
    }
    return $points
}

# Write one source with its PWL points on continuation lines
proc source {channel name node points} {
    puts $channel "$name $node 0 pwl(0 0"
    set last [expr {[llength $points] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set close [expr {$index == $last ? ")" : ""}]
        puts $channel "+ [lindex $points $index]$close"
    }
}

# Read the arguments
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh benches/tools/ladder.tcl OUTPUT \[WIDTH ...\]"
    puts stderr "Writes the minimum-pulse deck to OUTPUT: HIN pulses of the given widths in ns,"
    puts stderr "falling, every [format %g $step] ns, each followed by the same pulse on LIN [format %g $offset] ns later,"
    puts stderr "and the measures that read them. Without widths it writes the ladder of benches/minpulse.sp."
    exit 2
}
set output [lindex $argv 0]
if {[string is double -strict $output]} {
    puts stderr "ladder: give the output deck before the widths: $argv"
    exit 2
}
if {[llength $argv] > 1} {
    set widths [lrange $argv 1 end]
}
set previous inf
foreach width $widths {
    if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $width] || !($width > 0 && $width < $previous && $width < $offset)} {
        puts stderr "ladder: widths must be positive, falling and under [format %g $offset] ns: $widths"
        exit 2
    }
    set previous $width
}
set count [llength $widths]
set end [expr {$first + $count * $step + $offset}]

set channel [open $output w]
puts $channel "Minimum input pulse"
puts $channel "* Written by benches/tools/ladder.tcl; edit that script, not this deck."
puts $channel ".include ../circuits/blocks.sp"
puts $channel ".include ../circuits/vioshift.sp"
puts $channel ".include rig.sp"
puts $channel ".include supplies.sp"
puts $channel ".include idle_tester.sp"
puts $channel ".param vdd=1.8 vdrv=3.3"
puts $channel ""
puts $channel "* Pulses of falling width"
puts $channel "* HIN takes $count pulses from [lindex $widths 0] ns down to [lindex $widths end] ns every"
puts $channel "* [format %g $step] ns, and LIN the same pulses [format %g $offset] ns later, so the inputs never"
puts $channel "* overlap. The widths are listed in the sources below."
source $channel vhin hin_src [pulses $first $widths]
source $channel vlin lin_src [pulses [expr {$first + $offset}] $widths]
puts $channel "vtest test_src 0 0"
puts $channel "vvs vs_src 0 0"
puts $channel ""
puts $channel ".tran 100p [format %g $end]n"
puts $channel ".save v(ho) v(lo)"
puts $channel ""
puts $channel "* Pulses passed"
puts $channel "* A pulse passes when both outputs reach 90 % of the driver supply and are"
puts $channel "* low again before the next pulse. Every output must be low by then, whether"
puts $channel "* its pulse passed or not."
set time $first
for {set index 1} {$index <= $count} {incr index} {
    set late [expr {$time + $offset}]
    puts $channel [format ".meas tran ho_max%d max v(ho) from=%gn to=%gn" $index $time [expr {$time + $step}]]
    puts $channel [format ".meas tran ho_end%d find v(ho) at=%gn" $index [expr {$time + $step - 0.1}]]
    puts $channel [format ".meas tran lo_max%d max v(lo) from=%gn to=%gn" $index $late [expr {$late + $step}]]
    puts $channel [format ".meas tran lo_end%d find v(lo) at=%gn" $index [expr {$late + $step - 0.1}]]
    set time [expr {$time + $step}]
}
set stuck {}
for {set index 1} {$index <= $count} {incr index} {
    puts $channel ".meas tran pass$index param='(ho_max$index>0.9*vdrv)*(lo_max$index>0.9*vdrv)*(ho_end$index<vdrv/2)*(lo_end$index<vdrv/2)'"
    lappend stuck "(ho_end$index>vdrv/2)+(lo_end$index>vdrv/2)"
}
puts $channel ".meas tran all1 param='pass1'"
set terms {}
for {set index 2} {$index <= $count} {incr index} {
    puts $channel ".meas tran all$index param='all[expr {$index - 1}]*pass$index'"
    lappend terms "all$index*[format %g [expr {[lindex $widths $index-2] - [lindex $widths $index-1]}]]"
}
if {$terms eq ""} {
    set terms 0
}
puts $channel ".meas tran min_pulse_ns param='all1 ? [lindex $widths 0]-([join $terms +]) : 99'"
puts $channel ".meas tran stuck_outputs param='[join $stuck +]'"
puts $channel ""
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "run"
puts $channel "quit"
puts $channel ".endc"
puts $channel ".end"
close $channel
puts "ladder: wrote $output with $count pulses"
