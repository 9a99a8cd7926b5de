# Datasheet plots
#
# Runs the benches behind each plot with signoff sim, reads their results and
# writes the PNG files beside this script with gnuplot.

source [file join [file dirname [info script]] .. .. benches tools wave.tcl]
source [file join [file dirname [info script]] .. .. benches tools figures.tcl]

set here [file normalize [file dirname [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build plots]
file mkdir $work
cd $root

# Run one bench at one corner and return its run folder
proc simulate {bench corner} {
    puts "plots: running $bench at $corner"
    exec signoff sim signoff/vioshift.toml $bench --corner $corner --samples 0 >@ stdout 2>@ stderr
    return [file join build signoff vioshift.sim.$bench spec $bench $corner]
}

# Write a gnuplot script and run it
proc gnuplot {name text} {
    global work
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    exec gnuplot $path
}

# Plot the skew at every trim code
set folder [simulate search tt]
set names {}
for {set code 0} {$code < 16} {incr code} {
    lappend names skew_code${code}_ns
}
set values [figures::scan [file join $folder run.log] $names]
set channel [open [file join $work skew.dat] w]
for {set code 0} {$code < 16} {incr code} {
    puts $channel "$code [expr {1000.0 * [dict get $values skew_code${code}_ns]}]"
}
close $channel
gnuplot skew "
set terminal pngcairo size 640,400 font ',10'
set output '[file join $here skew_vs_code.png]'
set title 'LO - HO rising-edge skew against the trim code, tt (search bench)'
set xlabel 'TRIM code'
set ylabel 'skew (ps)'
set grid
set xrange \[-0.5:15.5\]
plot '[file join $work skew.dat]' using 1:2 with linespoints pt 7 lc rgb '#1f4e79' notitle
"

# Plot the outputs under switching
set folder [simulate function tt]
set data [wave::read [file join $folder wave.txt]]
set channel [open [file join $work function.dat] w]
set previous -1
foreach time [dict get $data time] hin [dict get $data hin] lin [dict get $data lin] \
        ho [dict get $data ho] hsup [dict get $data hsup] lo [dict get $data lo] {
    if {$time - $previous < 50e-12} {
        continue
    }
    set previous $time
    puts $channel "[expr {$time * 1e9}] $hin $lin $ho $lo"
}
close $channel
gnuplot function "
set terminal pngcairo size 720,520 font ',10'
set output '[file join $here function_tt.png]'
set multiplot layout 2,1 title 'Complementary switching with VS at 10 V/ns, tt (function bench)'
set grid
set ylabel 'input (V)'
set xrange \[0:290\]
plot '[file join $work function.dat]' using 1:2 with lines lc rgb '#1f4e79' title 'HIN', \
     '' using 1:3 with lines lc rgb '#c55a11' title 'LIN'
set xlabel 'time (ns)'
set ylabel 'output (V)'
plot '[file join $work function.dat]' using 1:4 with lines lc rgb '#1f4e79' title 'HO - VS', \
     '' using 1:5 with lines lc rgb '#c55a11' title 'LO'
unset multiplot
"

# Plot the delay at every corner
set channel [open [file join $work delay.dat] w]
foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
    set folder [simulate delay $corner]
    set values [figures::scan [file join $folder run.log] {tpd_rise_ns tpd_fall_ns}]
    puts $channel "$corner [dict get $values tpd_rise_ns] [dict get $values tpd_fall_ns]"
}
close $channel
gnuplot delay "
set terminal pngcairo size 640,400 font ',10'
set output '[file join $here delay_corners.png]'
set title 'HIN to HO delay into 1 pF, worst of VS at 0 V and 5 V (delay bench)'
set ylabel 'delay (ns)'
set yrange \[0:6.5\]
set style data histogram
set style histogram cluster gap 1
set style fill solid 0.8
set grid ytics
set arrow from graph 0, first 6 to graph 1, first 6 nohead lc rgb 'red' dt 2
set label 'limit' at graph 0.02, first 6.15 tc rgb 'red'
plot '[file join $work delay.dat]' using 2:xtic(1) lc rgb '#1f4e79' title 'rising', \
     '' using 3 lc rgb '#c55a11' title 'falling'
"
puts "plots: done"
