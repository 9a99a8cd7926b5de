# Skew drift over temperature with the code found at 27 C
#
# Runs as a command bench: the same deck at 27 C with the search, then at
# -40 C and 125 C with the code found, on the corner's models and mismatch
# sample. The deck is identical in every run but for its parameters, so the
# mismatch draws are the same.

source [file join [file dirname [info script]] figures.tcl]

# Return the largest change of skew from its value at 27 C
proc drift {skew_27 others} {
    set worst 0.0
    foreach skew $others {
        set change [expr {abs($skew - $skew_27)}]
        if {$change > $worst} {
            set worst $change
        }
    }
    return $worst
}

# Write one deck and run it, returning its figures
proc run_deck {name temperature parameters} {
    global env root
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]

    set channel [open $deck w]
    puts $channel "Skew drift run at $temperature C"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".temp $temperature"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    puts $channel ".include [file join $root circuits vioshift.sp]"
    puts $channel ".include [file join $root benches drift_body.sp]"
    puts $channel ".param vdd=$env(SIGNOFF_VDD) vdrv=$env(SIGNOFF_VDRV)"
    foreach {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    puts $channel ".end"
    close $channel

    puts "drift: running $name at $temperature C"
    return [figures::simulate $deck $log {skew_ns code_found}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [pwd]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDRV PDK_ROOT} {
        if {![info exists env($name)]} {
            puts stderr "drift: $name is not set"
            exit 2
        }
    }
    set env(ROOT) $root

    if {[catch {
        set search [run_deck search 27 {search 1 force_select 0 edge_at 340n}]
        set code [expr {int(round([dict get $search code_found]))}]
        set bits {}
        foreach bit {3 2 1 0} {
            lappend bits force$bit [expr {($code >> $bit) & 1}]
        }
        set cold [run_deck cold -40 [concat {search 0 force_select 1 edge_at 10n} $bits]]
        set hot [run_deck hot 125 [concat {search 0 force_select 1 edge_at 10n} $bits]]
        if {[dict get $cold code_found] != $code || [dict get $hot code_found] != $code} {
            error "the forced code did not reach TRIM"
        }
    } message]} {
        puts stderr "drift: $message"
        exit 1
    }

    set skew_27 [dict get $search skew_ns]
    puts "code_found = $code"
    puts "skew_27c_ns = $skew_27"
    puts "skew_cold_ns = [dict get $cold skew_ns]"
    puts "skew_hot_ns = [dict get $hot skew_ns]"
    puts "skew_drift_ns = [drift $skew_27 [list [dict get $cold skew_ns] [dict get $hot skew_ns]]]"
}
