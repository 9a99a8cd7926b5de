# Tests of the perturbation runner

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root benches tools perturb.tcl]
source $script
set scratch [makeDirectory perturb]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test number-scale {a scale suffix is applied} -body {
    list [spice_number 1n] [spice_number 2.5meg] [spice_number 300p]
} -result {1e-9 2500000.0 3e-10}

test number-garbled {a word is no number} -body {
    spice_number abc
} -returnCodes error -result {not a number: abc}

test step-default {the limit of a .tran without one is halved} -body {
    halve_step [list "* deck" ".tran 100p 100n" ".end"]
} -result {{* deck} {.tran 100p 100n 0 5e-11} .end}

test step-span {a fiftieth of a short run sets the default limit} -body {
    lindex [halve_step [list ".tran 1u 10u"]] 0
} -result {.tran 1u 10u 0 1e-07}

test step-given {a given limit is halved} -body {
    lindex [halve_step [list ".tran 300p 2790n 0 1n"]] 0
} -result {.tran 300p 2790n 0 5e-10}

test step-missing {a deck without .tran fails} -body {
    halve_step [list "* deck" ".end"]
} -returnCodes error -result {the deck has 0 .tran cards}

test step-twice {a deck with two .tran cards fails} -body {
    halve_step [list ".tran 1n 1u" ".tran 1n 2u"]
} -returnCodes error -result {the deck has 2 .tran cards}

test edge-moved {both times of the edge move by 1 ps, and nothing else} -body {
    deck_cards [lindex [move_edge [deck_cards "vhin a 0 pwl(0 0 5n 0 5.1n 1 15n 1)\nvlin b 0 pwl(0 0 5n 0)"] \
        vhin {5n 5.1n}] 0]
} -result {{vhin a 0 pwl(0 0 {5n+1p} 0 {5.1n+1p} 1 15n 1)}}

test edge-continued {a time on a continuation line is found} -body {
    lindex [move_edge [deck_cards "vvs a 0 pwl(0 0\n+ 20n 0 {20n+ramp} 5)"] vvs {20n}] 0
} -result "vvs a 0 pwl(0 0\n+ {20n+1p} 0 {20n+ramp} 5)"

test edge-missing {a time that the source lacks fails} -body {
    move_edge [list "vhin a 0 pwl(0 0 5n 0 5.1n 1)"] vhin {6n}
} -returnCodes error -result {source vhin has the time 6n 0 times}

test edge-twice {a time that the source holds twice fails} -body {
    move_edge [list "vhin a 0 pwl(0 0 5n 0 5n 1)"] vhin {5n}
} -returnCodes error -result {source vhin has the time 5n 2 times}

test edge-no-source {a source that the deck lacks fails} -body {
    move_edge [list "vlin a 0 0"] vhin {5n}
} -returnCodes error -result {no source vhin}

set netlist "* cell\n.subckt cell a b\nX0 a b n1 n1 nfet w=1\nX1 a b p1 p1 pfet w=2\nC0 a b 1f\nC1 a 0 2f\nC2 b 0 3f\n.ends\n"

test shuffle-same-lines {the shuffled netlist holds the same lines, with the header and .ends in place} -body {
    set source [write cell.spice $netlist]
    set target [file join $scratch cell_shuffled.spice]
    shuffle_netlist $source $target 1
    set channel [open $target r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lrange $lines 0 1] [lindex $lines end] \
        [expr {[lsort [lrange $lines 2 end-1]] eq [lsort [lrange [split [string trim $netlist] \n] 2 end-1]]}] \
        [expr {[lrange $lines 2 end-1] ne [lrange [split [string trim $netlist] \n] 2 end-1]}]
} -result {{{* cell} {.subckt cell a b}} .ends 1 1}

test shuffle-seeded {the same seed gives the same order} -body {
    set source [write cell.spice $netlist]
    shuffle_netlist $source [file join $scratch first.spice] 7
    shuffle_netlist $source [file join $scratch second.spice] 7
    set channel [open [file join $scratch first.spice]]
    set first [read $channel]
    close $channel
    set channel [open [file join $scratch second.spice]]
    set second [read $channel]
    close $channel
    expr {$first eq $second}
} -result 1

test shuffle-continuation {a netlist with continuation lines fails} -body {
    shuffle_netlist [write wrapped.spice "X0 a b c d nfet\n+ w=1\n"] [file join $scratch out.spice] 1
} -returnCodes error -match glob -result {*continuation lines are not supported}

set base {{errors 0 tpd_rise_ns 3.74 cap_v_max 3.20} {{delay_rise at tt} {met on the schematic}} {}}

test compare-same {figures within the tolerance give the same verdict} -body {
    lindex [compare $base {{errors 0 tpd_rise_ns 3.75 cap_v_max 3.21} {{delay_rise at tt} {met on the schematic}} {}} 0.01 0.005] 0
} -result same

test compare-double {a delay twice as long is caught} -body {
    lindex [compare $base {{errors 0 tpd_rise_ns 7.48 cap_v_max 3.20} {{delay_rise at tt} {met on the schematic}} {}} 0.01 0.005] 0
} -result {tpd_rise_ns moved}

test compare-count-up {one error more is caught} -body {
    lindex [compare $base {{errors 1 tpd_rise_ns 3.74 cap_v_max 3.20} {{delay_rise at tt} {met on the schematic}} {}} 0.01 0.005] 0
} -result {errors moved}

test compare-count-down {one error fewer is caught, the other way round} -body {
    lindex [compare {{errors 1 tpd_rise_ns 3.74 cap_v_max 3.20} {} {}} {{errors 0 tpd_rise_ns 3.74 cap_v_max 3.20} {} {}} 0.01 0.005] 0
} -result {errors moved}

test compare-largest {the largest move is named, in either order of the figures} -body {
    list [lindex [compare {{a 1.0 b 2.0} {} {}} {{a 1.004 b 2.001} {} {}} 0.01 0.005] 1] \
        [lindex [compare {{b 2.0 a 1.0} {} {}} {{b 2.001 a 1.004} {} {}} 0.01 0.005] 1]
} -result {{a 1.0 to 1.004} {a 1.0 to 1.004}}

test compare-missing {a missing figure fails} -body {
    lindex [compare $base {{errors 0 tpd_rise_ns 3.74} {{delay_rise at tt} {met on the schematic}} {}} 0.01 0.005] 0
} -result {missing cap_v_max}

test compare-nan {a figure that is no number fails} -body {
    lindex [compare $base {{errors 0 tpd_rise_ns nan cap_v_max 3.20} {{delay_rise at tt} {met on the schematic}} {}} 0.01 0.005] 0
} -result {tpd_rise_ns not a number}

test compare-row {a row with another verdict fails} -body {
    lindex [compare $base {{errors 0 tpd_rise_ns 3.74 cap_v_max 3.20} {{delay_rise at tt} {missed on the schematic}} {}} 0.01 0.005] 0
} -result {delay_rise at tt missed on the schematic}

test compare-no-base {an unperturbed run without figures fails every comparison} -body {
    lindex [compare {{} {} {no figures}} $base 0.01 0.005] 0
} -result {no unperturbed figures}

test read-figures {figures of the plain run and of an at variant are both read} -body {
    set log [write run.log "delay tt: tpd_rise_ns=3.83, errors=0\ndelay tt vdd=1.62 vdrv=2.97: tpd_rise_ns=4.31\nrow delay_rise, met on the schematic: 3.83 ns (at most 6) at tt\nperturb: exit ok\n"]
    read_run $log delay tt
} -result {{tpd_rise_ns 3.83 errors 0 {tpd_rise_ns vdd=1.62 vdrv=2.97} 4.31} {{delay_rise at tt} {met on the schematic}} {}}

test read-garbled {a garbled figure line fails} -body {
    set log [write garbled.log "delay tt: tpd_rise_ns 3.83\nperturb: exit ok\n"]
    lindex [read_run $log delay tt] 2
} -match glob -result {unread output*}

test read-stopped {a run that stopped has a note and no figures} -body {
    set log [write stopped.log "doAnalyses: TRAN:  Timestep too small; time = 2.131e-06\nperturb: exit 1\n"]
    set result [read_run $log operation tt]
    list [lindex $result 0] [lindex $result 2]
} -result {{} {Timestep too small; time = 2.131e-06}}

test read-missing {a missing log fails} -body {
    lindex [read_run [file join $scratch none.log] delay tt] 2
} -result {no output}

test simulations-count {each combination of at values is one simulation} -body {
    simulations "\[\[spec\]\]\nfigure = \"cmti.errors\"\nat = {slew = 10}\n\n\[\[spec\]\]\nfigure = \"cmti.cap\"\nat = {slew = \[10, 20\]}\n\n\[\[spec\]\]\nfigure = \"delay.x\"\n" cmti
} -result 2

set config "include = \"signoff/x.limits.toml\"\n\n\[\[cell\]\]\nname = \"core\"\nextracted = \"build/layout/core.spice\"\n\n\[\[bench\]\]\nname = \"delay\"\ndeck = \"benches/delay.sp\"\n\n\[\[bench\]\]\ndeck = \"benches/cmti.sp\"\nname = \"cmti\"\n"

test config-decks {every deck bench is listed, whatever the order of its keys} -body {
    deck_benches $config
} -result {delay benches/delay.sp cmti benches/cmti.sp}

test config-deck {only the named bench gets the new deck} -body {
    deck_benches [replace_deck $config cmti build/perturb/decks/cmti.edge.sp]
} -result {delay benches/delay.sp cmti build/perturb/decks/cmti.edge.sp}

test config-extracted {the extracted netlist points at the shuffled copy} -body {
    lassign [replace_extracted $config build/perturb/netlists] text paths
    list [regexp -inline {extracted = "[^"]*"} $text] $paths
} -result {{{extracted = "build/perturb/netlists/core.spice"}} build/layout/core.spice}

test config-options {a configuration with its own spice table fails} -body {
    add_options "$config\n\[spice\]\noptions = \"reltol=1e-4\"\n" method=gear
} -returnCodes error -match glob -result {*of its own}

test deck-includes {a copied deck reaches the original include files} -body {
    set target [file join $scratch decks copy.sp]
    file mkdir [file dirname $target]
    copy_deck [list "title" ".include ../circuits/blocks.sp" ".include rig.sp"] \
        [file join $root benches delay.sp] $target
    set channel [open $target r]
    set lines [split [read $channel] \n]
    close $channel
    lmap line [lrange $lines 1 2] {
        file normalize [file join [file dirname $target] [lindex $line 1]]
    }
} -result [list [file join $root circuits blocks.sp] [file join $root benches rig.sp]]

test inline-included {a source in a file of the deck's folder is brought into the copy} -body {
    write stim.sp "vhin a 0 pwl(0 0\n+ 10n 0 10.1n 1)\n.tran 100p 50n\n"
    set deck [write deck.sp "title\n.include stim.sp\n.end\n"]
    set cards [inline_card [deck_cards "title\n.include stim.sp\n.end"] $deck {^vhin\s}]
    list [llength $cards] [lindex [halve_step $cards] 2]
} -result {4 {.tran 100p 50n 0 5e-11}}

test inline-absent {a source found nowhere leaves the deck as it is, and the move fails} -body {
    set deck [write deck.sp "title\n.include stim.sp\n.end\n"]
    move_edge [inline_card [deck_cards "title\n.include stim.sp\n.end"] $deck {^vlin\s}] vlin {5n}
} -returnCodes error -result {no source vlin}

cleanupTests
