# Tests of the skew drift

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root benches tools drift.tcl]
source $script
set scratch [makeDirectory drift]

test drift-cold {the cold change is the larger} -body {
    format %.4f [drift 0.10 {-0.02 0.15}]
} -result 0.1200

test drift-hot {the same figures in the other order} -body {
    format %.4f [drift 0.10 {0.15 -0.02}]
} -result 0.1200

test drift-double {a change of twice the size doubles the drift} -body {
    list [drift 0.0 {0.05 0.01}] [drift 0.0 {0.10 0.02}]
} -result {0.05 0.1}

test drift-sign {a drop counts like a rise} -body {
    drift 0.0 {-0.3 0.1}
} -result 0.3

test no-environment {the command fails outside a bench run} -body {
    exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh $script
} -returnCodes error -match glob -result {*is not set*}

test broken-header {a deck that cannot run fails} -body {
    exec env SIGNOFF_DIR=$scratch SIGNOFF_HEADER=[file join $scratch none.spice] \
        SIGNOFF_NETLIST=[file join $scratch none.spice] SIGNOFF_VDD=1.8 SIGNOFF_VDRV=3.3 \
        tclsh $script
} -returnCodes error -match glob -result {*drift:*}

cleanupTests
