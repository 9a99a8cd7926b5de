# Trim sequencer flow run

package require json

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build flow]
set flow  [file join $root flow]

set design  trim_sar
set results [file join $build results sky130hd $design base]
set reports [file join $build reports sky130hd $design base]
set logs    [file join $build logs sky130hd $design base]

# Report progress
proc say {message} {
    puts "flow: $message"
    flush stdout
}

# Stop with the reason
proc fail {message} {
    puts stderr "flow: FAILED: $message"
    exit 1
}

# Run a command, keep its output in a log and echo the flow stages
proc run {log command} {
    set file [open $log w]
    set pipe [open |[concat $command {</dev/null 2>@1}] r]
    while {[gets $pipe line] >= 0} {
        puts $file $line
        if {[regexp {^Running \S+\.tcl, stage (\S+)} $line -> stage]
                || [regexp {synth\.sh \S+ \S+/(1_\S+)\.log$} $line -> stage]} {
            say "  stage $stage"
        }
    }
    close $file
    if {[catch {close $pipe} message]} {
        fail "[lindex $command 0] stopped, see [relative $log]: $message"
    }
}

# Name a path from the repository root
proc relative {path} {
    global root
    return [string range $path [expr {[string length $root] + 1}] end]
}

# Insist on a file, and on some content unless told otherwise
proc need {path {filled 1}} {
    if {![file exists $path] || ($filled && [file size $path] == 0)} {
        fail "[relative $path] is missing or empty"
    }
    return $path
}

# Read one figure of a report in the form name = number
proc figure {path name {type double}} {
    set file [open [need $path] r]
    set text [read $file]
    close $file
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]
            || ![string is $type -strict $value]} {
        fail "no $name in [relative $path]"
    }
    return $value
}

# Read a slack, which is infinite where no path was timed
proc slack {path name} {
    set value [figure $path $name]
    if {abs($value) > 1e6} {
        fail "$name in [relative $path] is $value, so no path was timed"
    }
    return $value
}

# Check the tools and kits
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make yosys openroad klayout magic} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set lib_dir   [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules_dir [file join $env(PDK_ROOT) sky130A libs.tech openlane]
set magicrc   [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Start from an empty build folder
# A make variable given to an enclosing make reaches the flow's own make
# through MAKEFLAGS, so these are cleared. Yosys's abc can hang with a long
# TMPDIR, so the flow gets /tmp.
file delete -force $build
file mkdir $build
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set env(TMPDIR) /tmp
set start [clock seconds]

# Run synthesis, place and route
say "RTL to GDS with OpenROAD-flow-scripts, log build/flow/make.log"
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$build]
run [file join $build make.log] [concat $make finish]
need [file join $results 6_final.gds]
need [file join $results 6_final.odb]

# Run the platform's KLayout DRC
say "KLayout DRC, log build/flow/klayout_drc.log"
run [file join $build klayout_drc.log] [concat $make drc]
set file [open [need [file join $reports 6_drc_count.rpt]] r]
set klayout_drc [string trim [read $file]]
close $file
if {![string is integer -strict $klayout_drc]} {
    fail "no count in [relative [file join $reports 6_drc_count.rpt]]"
}

# Run Magic's full DRC
say "Magic DRC, log build/flow/magic_drc.log"
set drc_dir [file join $build magic]
file mkdir $drc_dir
set env(DRC_GDS)    [file join $results 6_final.gds]
set env(DRC_TOP)    $design
set env(DRC_REPORT) [file join $drc_dir drc.rpt]
cd $drc_dir
run [file join $build magic_drc.log] [list magic -dnull -noconsole \
    -rcfile $magicrc [file join $flow drc.tcl]]
cd $root
set magic_drc [figure $env(DRC_REPORT) magic_drc integer]

# Read the detailed router's final count
set file [open [need [file join $logs 5_2_route.json]] r]
set metrics [json::json2dict [read $file]]
close $file
set key detailedroute__route__drc_errors
if {![dict exists $metrics $key]
        || ![string is integer -strict [dict get $metrics $key]]} {
    fail "no $key in [relative [file join $logs 5_2_route.json]]"
}
set route_drc [dict get $metrics $key]
say "DRC: router $route_drc, KLayout $klayout_drc, Magic $magic_drc"

# Time the routed layout at each corner
# Each corner has its own session, its own Liberty and its own RC rules
# (maximum at the slow corner, minimum at the fast one).
set corners {
    slow ss_n40C_1v60 max
    fast ff_n40C_1v95 min
}
foreach {corner lib rc} $corners {
    say "timing at the $corner corner ($lib, $rc RC), log build/flow/sta_$corner.log"
    set sta_dir [file join $build sta $corner]
    file mkdir $sta_dir
    set env(STA_ODB)    [file join $results 6_final.odb]
    set env(STA_LIB)    [file join $lib_dir sky130_fd_sc_hd__$lib.lib]
    set env(STA_RULES)  [file join $rules_dir rules.openrcx.sky130A.$rc.calibre]
    set env(STA_SDC)    [file join $flow constraint.sdc]
    set env(STA_SPEF)   [file join $sta_dir $design.spef]
    set env(STA_REPORT) [file join $sta_dir figures.rpt]
    foreach name {STA_LIB STA_RULES} {
        need $env($name)
    }
    run [file join $build sta_$corner.log] [list openroad -no_init -no_splash \
        -threads 2 -exit [file join $flow sta.tcl]]

    # Refuse a partly constrained design
    set file [open [need [file join $sta_dir figures.rpt.check] 0] r]
    set check [string trim [read $file]]
    close $file
    if {$check ne ""} {
        fail "check_setup at the $corner corner: $check"
    }
    set setup($corner) [slack $env(STA_REPORT) setup_slack]
    set hold($corner)  [slack $env(STA_REPORT) hold_slack]
    if {[file size [need [file join $sta_dir figures.rpt.electrical] 0]] > 0} {
        say "slew, capacitance, fanout or pulse-width violations at the $corner corner,\
            see build/flow/sta/$corner/figures.rpt.electrical"
    }
}

# Print the figures
set lines [list \
    "drc_violations = [expr {$route_drc + $klayout_drc + $magic_drc}]" \
    "setup_slack_slow_ns = $setup(slow)" \
    "hold_slack_slow_ns = $hold(slow)" \
    "setup_slack_fast_ns = $setup(fast)" \
    "hold_slack_fast_ns = $hold(fast)"]
say "done in [expr {[clock seconds] - $start}] s"
set file [open [file join $build figures.txt] w]
foreach line $lines {
    puts $line
    puts $file $line
}
close $file
