#!/usr/bin/env tclsh
# Trim sequencer logic tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build tests logic]
file mkdir $build

# Run a command, echo its output as it comes and keep it
proc run_command {command outputName} {
    upvar $outputName output
    set output {}
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -buffering line
    while {[gets $channel line] >= 0} {
        puts $line
        lappend output $line
    }
    if {[catch {close $channel} message]} {
        puts "run.tcl: [lindex $command 0] failed: $message"
        return 0
    }
    return 1
}

# Compile and run one bench, then read its figure
proc run_bench {name figure} {
    global root build
    set vvp [file join $build $name.vvp]
    set sources [list [file join $root rtl trim_sar.sv] [file join $root tests logic $name.sv]]

    puts "run.tcl: compiling $name"
    if {![run_command [concat [list iverilog -g2012 -Wall -o $vvp] $sources] output]} {
        return {}
    }

    puts "run.tcl: running $name"
    if {![run_command [list vvp -n $vvp] output]} {
        return {}
    }

    set value {}
    foreach line $output {
        if {[regexp "^${figure} = (\\d+)\$" $line -> number]} {
            set value $number
        }
    }
    if {$value eq {}} {
        puts "run.tcl: $name printed no $figure line"
    }
    return $value
}

set failures [run_bench trim_sar_tb failures]
set unknown [run_bench trim_sar_reset_tb unknown_outputs]

# Report both figures
set missing 0
foreach {figure value} [list failures $failures unknown_outputs $unknown] {
    if {$value eq {}} {
        puts "run.tcl: $figure missing"
        set missing 1
    } else {
        puts "$figure = $value"
    }
}
exit $missing
