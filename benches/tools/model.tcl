# Model against the transistors

source [file join [file dirname [info script]] figures.tcl]

set model_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Figures of each characterisation deck
set block_figures {
    select   {select_rise_ns select_fall_ns}
    dline    {dline_rise_ns dline_fall_ns step_rise_ns step_fall_ns}
    ls_core  {ls_core_rise_ns ls_core_fall_ns}
    tbuf     {tbuf_rise_ns tbuf_fall_ns}
    minwidth {min_width_high_ns min_width_low_ns}
}

# Return the larger error of the two edges, in percent of the transistors
proc delay_error {model_rise model_fall transistor_rise transistor_fall} {
    set worst 0.0
    foreach edge {rise fall} model [list $model_rise $model_fall] \
            transistor [list $transistor_rise $transistor_fall] {
        foreach value [list $model $transistor] {
            if {![figures::finite $value]} {
                error "the $edge delay '$value' is not a number"
            }
        }
        if {$model <= 0 || $transistor <= 0} {
            error "the $edge delays $model and $transistor ns must be positive"
        }
        set error [expr {abs($model - $transistor) / $transistor * 100.0}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Map the block figures onto the testbench parameters
# The line is fixed at code 8 on the high side, so its base delay is taken
# from the code 8 delay less eight steps to keep the model exact there.
proc model_parameters {figures} {
    set parameters {}
    foreach edge {rise fall} {
        set delay [dict get $figures dline_${edge}_ns]
        set step [dict get $figures step_${edge}_ns]
        lappend parameters select_${edge}_ns [dict get $figures select_${edge}_ns]
        lappend parameters dline_base_${edge}_ns [expr {$delay - 8 * $step}]
        lappend parameters dline_step_${edge}_ns $step
        lappend parameters ls_core_${edge}_ns [dict get $figures ls_core_${edge}_ns]
        lappend parameters tbuf_${edge}_ns [dict get $figures tbuf_${edge}_ns]
    }
    return $parameters
}

# Take the shorter of the two levels held by the minimum-width stage
proc min_width {figures} {
    set high [dict get $figures min_width_high_ns]
    set low [dict get $figures min_width_low_ns]
    foreach value [list $high $low] {
        if {![figures::finite $value] || $value <= 0} {
            error "the minimum width '$value' is not a positive number"
        }
    }
    return [expr {min($high, $low)}]
}

# Read the delays that a model run printed
proc model_delays {path} {
    return [figures::scan $path {model_rise_ns model_fall_ns}]
}

# Read the failure count that the protection testbench printed
proc protect_failures {path} {
    set count [dict get [figures::scan $path model_protect_failures] model_protect_failures]
    if {![string is digit -strict $count]} {
        error "model_protect_failures is '$count', not a count"
    }
    return [scan $count %d]
}

# Run one deck of benches/model in the run folder and return its figures
proc run_deck {name names} {
    global env model_root
    set deck [file join $model_root benches model $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]

    puts "model: running the $name deck"
    return [figures::simulate $deck $log $names]
}

# Compile the model with a testbench of benches/model, run it and return its log
proc run_testbench {testbench log parameters} {
    global env model_root
    set folder $env(SIGNOFF_DIR)
    set vvp [file join $folder $testbench.vvp]

    set command [list iverilog -g2012 -Wall -o $vvp]
    foreach {name value} $parameters {
        if {![figures::finite $value]} {
            error "parameter $name is '$value', not a number"
        }
        lappend command -P$testbench.$name=[format %.6g $value]
    }
    lappend command [file join $model_root model vioshift_model.sv]
    lappend command [file join $model_root benches model $testbench.sv]

    puts "model: compiling the model with $testbench"
    if {[catch {exec {*}$command > [file join $folder $testbench.compile.log] 2>@1} message]} {
        error "iverilog failed on $testbench: $message"
    }
    puts "model: running $testbench"
    if {[catch {exec vvp -n $vvp > $log 2>@1} message]} {
        error "vvp failed on $testbench, see $log: $message"
    }
    return $log
}

# Run the model with the delay testbench and return its delays
proc run_model {parameters} {
    global env
    set log [file join $env(SIGNOFF_DIR) model.log]
    return [model_delays [run_testbench delay_tb $log $parameters]]
}

# Run the model with the protection testbench and return its failure count
proc run_protect {parameters} {
    global env
    set log [file join $env(SIGNOFF_DIR) protect.log]
    return [protect_failures [run_testbench protect_tb $log $parameters]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDRV PDK_ROOT} {
        if {![info exists env($name)]} {
            puts stderr "model: $name is not set"
            exit 2
        }
    }
    set env(ROOT) $model_root
    cd $env(SIGNOFF_DIR)

    if {[catch {
        set figures [dict create]
        foreach {deck names} $block_figures {
            set figures [dict merge $figures [run_deck $deck $names]]
        }
        set parameters [concat [list vdd_v $env(SIGNOFF_VDD) vdrv_v $env(SIGNOFF_VDRV)] \
            [model_parameters $figures]]
        set model [run_model $parameters]
        set failures [run_protect [concat $parameters [list min_width_ns [min_width $figures]]]]
        set path [run_deck path {path_rise_ns path_fall_ns}]
        set error [delay_error [dict get $model model_rise_ns] [dict get $model model_fall_ns] \
            [dict get $path path_rise_ns] [dict get $path path_fall_ns]]
    } message]} {
        puts stderr "model: $message"
        exit 1
    }

    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "model_rise_ns = [dict get $model model_rise_ns]"
    puts "model_fall_ns = [dict get $model model_fall_ns]"
    puts "transistor_rise_ns = [dict get $path path_rise_ns]"
    puts "transistor_fall_ns = [dict get $path path_fall_ns]"
    puts "delay_error_pct = [format %.2f $error]"
    puts "min_width_ns = [format %.4f [min_width $figures]]"
    puts "model_protect_failures = $failures"
}
