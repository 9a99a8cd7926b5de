# Tests of the model bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root benches tools model.tcl]
source $script
set scratch [makeDirectory model_test]
set cases [file join $root tests cases]

# Block figures of a made-up corner, rise and fall apart
proc figures {} {
    return {
        select_rise_ns 0.10 select_fall_ns 0.15
        dline_rise_ns 0.90 dline_fall_ns 0.88
        step_rise_ns 0.08 step_fall_ns 0.07
        ls_core_rise_ns 0.70 ls_core_fall_ns 0.64
        tbuf_rise_ns 0.72 tbuf_fall_ns 0.75
    }
}

# Round every value of a name and value list
proc rounded {pairs} {
    set result {}
    foreach {name value} $pairs {
        lappend result $name [format %.4f $value]
    }
    return $result
}

test error-rise {the rising edge has the larger error} -body {
    format %.3f [delay_error 2.2 2.5 2.0 2.5]
} -result 10.000

test error-fall {the same errors on the other edge} -body {
    format %.3f [delay_error 2.5 2.2 2.5 2.0]
} -result 10.000

test error-both {unequal errors in both orders} -body {
    list [format %.3f [delay_error 2.1 2.6 2.0 2.5]] [format %.3f [delay_error 2.6 2.1 2.5 2.0]]
} -result {5.000 5.000}

test error-edges {each edge is compared with its own transistor delay} -body {
    format %.3f [delay_error 2.1 2.4 2.0 2.5]
} -result 5.000

test error-double {a model at twice the transistors is 100 %} -body {
    format %.3f [delay_error 4.0 2.5 2.0 2.5]
} -result 100.000

test error-sign {a fast model counts like a slow one, in percent of the transistors} -body {
    list [format %.3f [delay_error 1.5 2.0 2.0 2.0]] [format %.3f [delay_error 2.5 2.0 2.0 2.0]]
} -result {25.000 25.000}

test error-garbled {a delay that is not a number fails} -body {
    delay_error 2.4 2.4x 2.4 2.4
} -returnCodes error -match glob -result {*fall delay '2.4x' is not a number*}

test error-nan {a delay that is not a finite number fails} -body {
    delay_error 2.4 2.4 NaN 2.4
} -returnCodes error -match glob -result {*rise delay 'NaN' is not a number*}

test error-zero {a transistor delay of zero fails} -body {
    delay_error 2.4 2.4 0 2.4
} -returnCodes error -match glob -result {*must be positive*}

test parameters-line {the base is the code 8 delay less eight steps} -body {
    set parameters [rounded [model_parameters [figures]]]
    list [dict get $parameters dline_base_rise_ns] [dict get $parameters dline_base_fall_ns] \
        [dict get $parameters dline_step_rise_ns] [dict get $parameters dline_step_fall_ns]
} -result {0.2600 0.3200 0.0800 0.0700}

test parameters-edges {rise and fall figures stay on their own edge} -body {
    rounded [model_parameters [figures]]
} -result {select_rise_ns 0.1000 dline_base_rise_ns 0.2600 dline_step_rise_ns 0.0800 ls_core_rise_ns 0.7000 tbuf_rise_ns 0.7200 select_fall_ns 0.1500 dline_base_fall_ns 0.3200 dline_step_fall_ns 0.0700 ls_core_fall_ns 0.6400 tbuf_fall_ns 0.7500}

test parameters-missing {a block figure that is missing fails} -body {
    model_parameters [dict remove [figures] tbuf_fall_ns]
} -returnCodes error -match glob -result {*tbuf_fall_ns*}

test model-sum {the model delay is the sum of its blocks on each edge} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    set parameters [concat {vdd_v 1.8 vdrv_v 3.3} [model_parameters [figures]]]
    set delays [run_model $parameters]
    list [format %.3f [dict get $delays model_rise_ns]] [format %.3f [dict get $delays model_fall_ns]]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {2.420 2.420}

test model-step {a longer step delays the model by eight steps} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    set parameters [concat {vdd_v 1.8 vdrv_v 3.3} [model_parameters [figures]]]
    dict set parameters dline_step_rise_ns 0.16
    dict set parameters select_fall_ns 0.55
    set delays [run_model $parameters]
    list [format %.3f [dict get $delays model_rise_ns]] [format %.3f [dict get $delays model_fall_ns]]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {3.060 2.820}

test model-bad-parameter {a parameter that is not a number fails} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    run_model {vdd_v 1.8 tbuf_rise_ns 0.7x}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -returnCodes error -match glob -result {*tbuf_rise_ns*not a number*}

test model-nan-parameter {a parameter of NaN fails} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    run_model {vdd_v 1.8 tbuf_rise_ns nan}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -returnCodes error -match glob -result {*tbuf_rise_ns is 'nan', not a number*}

test delays-garbled {a garbled model figure fails} -body {
    model_delays [file join $cases model_garbled.log]
} -returnCodes error -match glob -result {*model_fall_ns is '2.42O0', not a number*}

test delays-missing {a model run without a falling edge fails} -body {
    model_delays [file join $cases model_no_fall.log]
} -returnCodes error -match glob -result {*model_fall_ns is missing*}

test delays-no-log {a model run with no log fails} -body {
    model_delays [file join $scratch none.log]
} -returnCodes error -match glob -result {*no log file*}

test width-shorter {the minimum width is the shorter of the two levels} -body {
    list [format %.3f [min_width {min_width_high_ns 1.05 min_width_low_ns 0.98}]] \
        [format %.3f [min_width {min_width_high_ns 0.97 min_width_low_ns 1.02}]]
} -result {0.980 0.970}

test width-garbled {a minimum width that is not a number fails} -body {
    min_width {min_width_high_ns 1.0 min_width_low_ns 0.9x}
} -returnCodes error -match glob -result {*minimum width '0.9x' is not a positive number*}

test width-negative {a negative minimum width fails} -body {
    min_width {min_width_high_ns -1.0 min_width_low_ns 1.0}
} -returnCodes error -match glob -result {*'-1.0' is not a positive number*}

test protect-count {the failure count of a protection run is read} -body {
    protect_failures [file join $cases protect_two.log]
} -result 2

test protect-garbled {a failure count that is not a whole number fails} -body {
    protect_failures [file join $cases protect_garbled.log]
} -returnCodes error -match glob -result {*model_protect_failures is '1.5', not a count*}

test protect-missing {a protection run that printed no count fails} -body {
    protect_failures [file join $cases model_no_fall.log]
} -returnCodes error -match glob -result {*model_protect_failures is missing*}

test protect-model {the model passes its protection testbench at the defaults} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    run_protect {vdd_v 1.8 vdrv_v 3.3}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 0

test protect-broken {a testbench that does not compile fails} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    run_protect {vdd_v 1.8 no_such_parameter 1.0}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -returnCodes error -match glob -result {*failed on protect_tb*}

test no-environment {the command fails outside a bench run} -body {
    exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh $script
} -returnCodes error -match glob -result {*is not set*}

test broken-header {a deck that cannot run fails} -body {
    exec env SIGNOFF_DIR=$scratch SIGNOFF_HEADER=[file join $scratch none.spice] \
        SIGNOFF_NETLIST=[file join $scratch none.spice] SIGNOFF_VDD=1.8 SIGNOFF_VDRV=3.3 \
        tclsh $script
} -returnCodes error -match glob -result {*model: ngspice failed on *select.sp*}

cleanupTests
