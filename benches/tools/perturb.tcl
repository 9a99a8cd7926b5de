# Bench margin under small perturbations

# List the worst corner and one stimulus edge of each deck bench
# An entry gives the corner, the source, the times of one of its edges (each
# found exactly once in the source) and the reason for the corner. A pulse
# source has its delay moved, which moves its whole train.
set benches {
    delay     {ss_hot  vhin {5n 5.1n}
               "the longest propagation delays"}
    cmti      {ss_hot  vhin {60n 60.1n}
               "the slowest mirror recovery after a switch-node ramp"}
    pulse     {ff_hot  vhin {5n 5.1n}
               "the smallest mirror pulse swing of the five corners"}
    function  {ss_hot  vhin {24n 24.1n}
               "the longest delays against the output check's latency"}
    supply    {ff_hot  vhin {20n}
               "the largest leakage and the sharpest edges"}
    startup   {ss_cold vvcc {1046u 1046.1u}
               "the lowest supplies and the slowest lockout"}
    operation {ss_hot  vlin {2130n 2130.1n}
               "the longest delays against the output check's latency"}
    dwell     {ss_hot  vhin {10.02u 10.0201u}
               "the longest delays against the output check's latency"}
    reset     {ss_cold vvcc {0.1u}
               "the release level closest to its limit"}
    interlock {ss_hot  vhin {10n 10.1n}
               "the longest delays against the 10 ns read"}
    minpulse  {ss_hot  vhin {10n 10.1n}
               "the widest shortest pulse passed"}
    uvlo      {ss_cold vhin {0.2u 0.2001u}
               "the release level closest to its limit"}
    skew      {ss_cold vhin {340n 340.1n}
               "the largest skew after the search"}
    search    {ss_cold vhin {26n}
               "the largest skew after the search"}
    corepulse {ss_hot  vhin {10n 10.1n}
               "the widest band of pulses that leave the core set"}
    follow    {ss_hot  vhin {10n 10.1n}
               "the longest delays against the output check's latency"}
    ring      {ss_hot  vhin {60n 60.1n}
               "the slowest mirror recovery after a switch-node ramp"}
}

set perturbations {order edge reltol_2e-3 reltol_5e-4 gear half_step}

proc usage {message} {
    puts stderr "perturb: $message"
    puts stderr "usage: tclsh benches/tools/perturb.tcl ?-config TOML? ?-benches LIST?\
        ?-corners LIST? ?-perturbations LIST? ?-parallel N? ?-seed N? ?-out FOLDER?\
        ?-relative R? ?-absolute A? ?-plan yes|no?"
    puts stderr "  -corners takes corner names and the word worst (default: tt worst)"
    puts stderr "  -perturbations takes any of: $::perturbations"
    puts stderr "  -plan yes writes the configurations and decks and lists the runs only"
    puts stderr "  figures agree when |a - b| <= R * max(|a|, |b|) + A, in the figure's own unit"
    exit 2
}

# Read a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Split a configuration into its tables
# Each table is a list of its header and its lines; the text before the
# first header is a table with an empty header.
proc config_tables {text} {
    set tables {}
    set header ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend tables [list $header $lines]
            set header [string trim $line]
            set lines {}
        }
        lappend lines $line
    }
    lappend tables [list $header $lines]
    return $tables
}

proc table_key {lines key} {
    foreach line $lines {
        if {[regexp "^\\s*$key\\s*=\\s*\"(\[^\"\]*)\"" $line -> value]} {
            return $value
        }
    }
    return ""
}

# List the deck benches of a configuration as name and deck
proc deck_benches {text} {
    set decks {}
    foreach table [config_tables $text] {
        lassign $table header lines
        if {$header ne {[[bench]]}} {
            continue
        }
        set name [table_key $lines name]
        set deck [table_key $lines deck]
        if {$name eq ""} {
            error "a bench without a name"
        }
        if {$deck ne ""} {
            dict set decks $name $deck
        }
    }
    return $decks
}

# Count the simulations that one run of a bench starts
# signoff sim runs every combination of the rows' at values at once, and the
# plain deck when a row has none.
proc simulations {text bench} {
    set combinations {}
    foreach table [config_tables $text] {
        lassign $table header lines
        if {$header ne {[[spec]]} || ![string match $bench.* [table_key $lines figure]]} {
            continue
        }
        set at ""
        foreach line $lines {
            regexp {^\s*at\s*=\s*\{(.*)\}\s*$} $line -> at
        }
        set sets {{}}
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|[^,]+)} $at] {
            set values [split [string trim $value { []}] ,]
            set next {}
            foreach partial $sets {
                foreach item $values {
                    lappend next [concat $partial [list $key [string trim $item]]]
                }
            }
            set sets $next
        }
        foreach combination $sets {
            dict set combinations [lsort -stride 2 $combination] 1
        }
    }
    return [expr {max(1, [dict size $combinations])}]
}

# Read a configuration with the files that it includes
proc config_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set all $text
    foreach {- included} [regexp -all -line -inline {^\s*include\s*=\s*"([^"]+)"} $text] {
        if {![file isfile $included]} {
            error "$path includes $included, which is missing"
        }
        append all \n [config_text $included]
    }
    return $all
}

# Point one bench of a configuration at another deck
proc replace_deck {text bench deck} {
    set result {}
    set found 0
    foreach table [config_tables $text] {
        lassign $table header lines
        if {$header eq {[[bench]]} && [table_key $lines name] eq $bench} {
            set lines [lmap line $lines {
                if {[regsub {^(\s*deck\s*=\s*)"[^"]*"} $line "\\1\"$deck\"" line]} {
                    incr found
                }
                set line
            }]
        }
        lappend result {*}$lines
    }
    if {$found != 1} {
        error "bench $bench has $found deck keys"
    }
    return [join $result \n]
}

# Point every extracted netlist of a configuration at its shuffled copy
proc replace_extracted {text folder} {
    set result {}
    set paths {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*extracted\s*=\s*)"([^"]*)"(.*)$} $line -> key path rest]} {
            lappend paths $path
            set line "$key\"$folder/[file tail $path]\"$rest"
        }
        lappend result $line
    }
    if {$paths eq {}} {
        error "the configuration lists no extracted netlist"
    }
    return [list [join $result \n] $paths]
}

# Add simulator options to a configuration
proc add_options {text options} {
    if {[regexp -line {^\s*\[spice\]} $text]} {
        error "the configuration has a \[spice\] table of its own"
    }
    return "$text\n\n\[spice\]\noptions = \"$options\"\n"
}

# Write a netlist with its device lines shuffled
# Lines from the first device to the last one are shuffled together, which
# leaves the subcircuit header and .ends where they are.
proc shuffle_netlist {source target seed} {
    set channel [open $source r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set first -1
    set last -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[string match +* $line]} {
            error "$source: continuation lines are not supported"
        }
        if {[regexp {^[XxCcRrMmDd]} $line]} {
            if {$first < 0} {
                set first $i
            }
            set last $i
        }
    }
    if {$first < 0} {
        error "$source: no device lines"
    }
    set devices [lrange $lines $first $last]
    foreach line $devices {
        if {![regexp {^[XxCcRrMmDd]} $line]} {
            error "$source: a line among the devices is no device: $line"
        }
    }
    expr {srand($seed)}
    for {set i [expr {[llength $devices] - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int(rand() * ($i + 1))}]
        set swap [lindex $devices $i]
        lset devices $i [lindex $devices $j]
        lset devices $j $swap
    }
    set channel [open $target w]
    puts $channel [join [concat [lrange $lines 0 $first-1] $devices [lrange $lines $last+1 end]] \n]
    close $channel
    return [llength $devices]
}

# Join the continuation lines of a deck into cards
proc deck_cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line] && $cards ne {}} {
            lset cards end "[lindex $cards end]\n$line"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Bring the file that holds a card into the deck
# A source or .tran card that the deck takes from a file of its own folder is
# moved into the copy, so the copy holds the card that is changed.
proc inline_card {cards deck pattern} {
    foreach card $cards {
        if {[regexp -nocase $pattern $card]} {
            return $cards
        }
    }
    set folder [file dirname $deck]
    for {set i 0} {$i < [llength $cards]} {incr i} {
        if {![regexp -nocase {^\.inc\S*\s+(\S+)\s*$} [lindex $cards $i] -> path]
                || [file dirname $path] ne "." || ![file isfile [file join $folder $path]]} {
            continue
        }
        set channel [open [file join $folder $path] r]
        set included [deck_cards [string trimright [read $channel] \n]]
        close $channel
        foreach card $included {
            if {[regexp -nocase $pattern $card]} {
                return [lreplace $cards $i $i {*}$included]
            }
        }
    }
    return $cards
}

# Move one edge of a source by 1 ps
proc move_edge {cards source times} {
    set index -1
    for {set i 0} {$i < [llength $cards]} {incr i} {
        if {[regexp {^\S+} [lindex $cards $i] name] && [string equal -nocase $name $source]} {
            if {$index >= 0} {
                error "source $source is given twice"
            }
            set index $i
        }
    }
    if {$index < 0} {
        error "no source $source"
    }
    set card [lindex $cards $index]
    foreach time $times {
        set pattern "(\[\\s(\])[string map {. \\.} $time](?=\[\\s)\])"
        set count [regsub -all $pattern $card "\\1{$time+1p}" card]
        if {$count != 1} {
            error "source $source has the time $time $count times"
        }
    }
    lset cards $index $card
    return $cards
}

# Halve the step limit of the transient run
# ngspice limits the step to the smaller of the print step and a fiftieth of
# the run when .tran gives no limit, so the halved limit is always written.
proc halve_step {cards} {
    set found 0
    set cards [lmap card $cards {
        if {[string match -nocase .tran* [string trimleft $card]]} {
            incr found
            set words [regexp -all -inline {\S+} [string map [list \n+ " "] $card]]
            if {[string match *\{* $words]} {
                error "the .tran card has expressions: $card"
            }
            lassign [lrange $words 1 end] step stop start limit
            set extra [lrange $words 5 end]
            if {$start eq ""} {
                set start 0
            }
            set span [expr {[spice_number $stop] - [spice_number $start]}]
            if {$limit eq ""} {
                set limit [expr {min([spice_number $step], $span / 50.0)}]
            } else {
                set limit [spice_number $limit]
            }
            set card [join [concat .tran $step $stop $start [format %.6g [expr {$limit / 2}]] $extra]]
        }
        set card
    }]
    if {$found != 1} {
        error "the deck has $found .tran cards"
    }
    return $cards
}

# Write a copy of a deck with its includes reaching the original folder
proc copy_deck {cards deck target} {
    set from [file dirname [file normalize $deck]]
    set to [file split [file dirname [file normalize $target]]]
    set cards [lmap card $cards {
        if {[regexp -nocase {^(\.inc\S*\s+)(\S+)(.*)$} $card -> key path rest]
                && [file pathtype $path] eq "relative" && ![string match {$*} $path]} {
            set absolute [file split [file normalize [file join $from $path]]]
            set common 0
            while {$common < [llength $to] && [lindex $to $common] eq [lindex $absolute $common]} {
                incr common
            }
            set up [lrepeat [expr {[llength $to] - $common}] ..]
            set card "$key[file join {*}$up {*}[lrange $absolute $common end]]$rest"
        }
        set card
    }]
    set channel [open $target w]
    puts -nonewline $channel [join $cards \n]
    close $channel
}

# Read the figures and row verdicts of one run's output
# Returns the figures, the row verdicts and a note, which is empty for a run
# that finished and printed its figures.
proc read_run {log bench corner} {
    if {![file isfile $log]} {
        return [list {} {} "no output"]
    }
    set figures {}
    set rows {}
    set note ""
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp "^$bench ${corner}(( \[^:\]+)?): (.*)$" $line -> variant - list]} {
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    set note "unread output: [string range $line 0 80]"
                    set figures {}
                    break
                }
                dict set figures $name$variant $value
            }
        } elseif {[regexp {^row (\S+), ([^:]+):.* at (.*)$} $line -> row status where]} {
            dict set rows "$row at $where" $status
        } elseif {[regexp {^perturb: (not run.*)} $line -> message]} {
            set note $message
        } elseif {[regexp {^perturb: exit (\S+)} $line -> status] && $status ne "ok"
                && $note eq ""} {
            set note "signoff exit $status"
        } elseif {[regexp -nocase {timestep too small.*} $line message] && $note eq ""} {
            set note [string range $message 0 80]
        }
    }
    if {$note eq "" && [dict size $figures] == 0} {
        set note "no figures"
    }
    return [list $figures $rows $note]
}

# Compare a run with the unperturbed run
# Returns the verdict (same or the first difference) and the largest move.
proc compare {base run relative absolute} {
    lassign $base base_figures base_rows
    lassign $run figures rows
    if {[dict size $base_figures] == 0} {
        return [list "no unperturbed figures" ""]
    }
    set verdict same
    set largest ""
    set largest_share -1.0
    dict for {name value} $base_figures {
        if {![dict exists $figures $name]} {
            return [list "missing $name" $largest]
        }
        set other [dict get $figures $name]
        if {![string is double -strict $value] || ![string is double -strict $other]
                || [string match -nocase *nan* "$value $other"]} {
            return [list "$name not a number" $largest]
        }
        set move [expr {abs($other - $value)}]
        set allowed [expr {$relative * max(abs($value), abs($other)) + $absolute}]
        set share [expr {$move / $allowed}]
        if {$share > $largest_share} {
            set largest_share $share
            set largest "$name $value to $other"
        }
        if {$move > $allowed && $verdict eq "same"} {
            set verdict "$name moved"
        }
    }
    dict for {name value} $figures {
        if {![dict exists $base_figures $name]} {
            return [list "extra $name" $largest]
        }
    }
    if {[lsort [dict keys $rows]] ne [lsort [dict keys $base_rows]]} {
        return [list "other rows" $largest]
    }
    dict for {row status} $base_rows {
        if {[dict get $rows $row] ne $status} {
            return [list "$row [dict get $rows $row]" $largest]
        }
    }
    return [list $verdict $largest]
}

# Run the queue with at most a given number of simulations at a time
proc run_queue {queue parallel} {
    global running done
    set running 0
    while {$queue ne {} || $running > 0} {
        while {$queue ne {} && $running + [dict get [lindex $queue 0] weight] <= $parallel} {
            set queue [lassign $queue job]
            start_job $job
        }
        if {$running == 0} {
            break
        }
        vwait ::done
    }
}

proc start_job {job} {
    global running started
    dict with job {
        file delete -force $out $log
        file mkdir [file dirname $out]
        set command [list /usr/bin/time -o $out.time -f "%e %U %S" \
            signoff sim $config $bench --corner $corner --out $out]
        set channel [open "|$command 2>@1" r]
        set output [open $log w]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list read_job $channel $output $bench $corner $perturbation $weight]
    }
    incr running [dict get $job weight]
    puts "perturb: start $bench $corner [dict get $job perturbation]"
    flush stdout
}

proc read_job {channel output bench corner perturbation weight} {
    global running
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    puts $output "perturb: exit $status"
    close $output
    incr running -$weight
    puts "perturb: end $bench $corner $perturbation ($status)"
    flush stdout
    set ::done 1
}

proc main {argv} {
    global benches perturbations
    set options [dict create -config signoff/vioshift.toml -benches "" -corners "tt worst" \
        -perturbations $perturbations -parallel 2 -seed 1 -out build/perturb \
        -relative 0.01 -absolute 0.005 -plan no]
    if {[llength $argv] % 2} {
        usage "options come in pairs"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            usage "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    foreach key {-parallel -seed} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 1} {
            usage "$key needs a positive whole number"
        }
    }
    foreach key {-relative -absolute} {
        if {![string is double -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            usage "$key needs a number of at least 0"
        }
    }
    foreach perturbation ${-perturbations} {
        if {$perturbation ni $perturbations} {
            usage "unknown perturbation $perturbation"
        }
    }
    if {![file isfile ${-config}]} {
        usage "no configuration ${-config}"
    }
    set folder ${-out}
    set channel [open ${-config} r]
    set text [read $channel]
    close $channel
    set full_text [config_text ${-config}]

    # Choose the benches
    set decks [deck_benches $text]
    if {${-benches} eq ""} {
        set chosen [dict keys $decks]
    } else {
        set chosen ${-benches}
    }
    if {$chosen eq {}} {
        usage "no deck bench to run"
    }
    foreach bench $chosen {
        if {![dict exists $decks $bench]} {
            usage "${-config} has no deck bench $bench"
        }
        if {![dict exists $benches $bench]} {
            usage "no worst corner or edge is listed for bench $bench"
        }
    }
    file mkdir $folder/configs $folder/decks $folder/netlists

    # Shuffle the extracted netlists
    if {"order" in ${-perturbations}} {
        lassign [replace_extracted $text $folder/netlists] order_text paths
        foreach path $paths {
            set count [shuffle_netlist $path $folder/netlists/[file tail $path] ${-seed}]
            puts "perturb: shuffled $count device lines of $path with seed ${-seed}"
        }
    }

    # Write the configuration of every run
    set queue {}
    set runs {}
    foreach bench $chosen {
        lassign [dict get $benches $bench] worst source times reason
        set deck [dict get $decks $bench]
        set corners {}
        foreach corner ${-corners} {
            if {$corner eq "worst"} {
                set corner $worst
            }
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        set channel [open $deck r]
        set cards [deck_cards [string trimright [read $channel] \n]]
        close $channel
        set weight [simulations $full_text $bench]
        puts "perturb: $bench at [join $corners {, }], worst corner $worst for $reason,\
            [expr {$weight == 1 ? "one simulation" : "$weight simulations"}] in each run"

        foreach perturbation [concat base ${-perturbations}] {
            unset -nocomplain problem
            set config $folder/configs/$bench.$perturbation.toml
            switch -glob -- $perturbation {
                base {
                    set generated $text
                }
                order {
                    set generated $order_text
                }
                edge - half_step {
                    set copy $folder/decks/$bench.$perturbation.sp
                    if {[catch {
                        if {$perturbation eq "edge"} {
                            set changed [move_edge [inline_card $cards $deck "^$source\\s"] \
                                $source $times]
                        } else {
                            set changed [halve_step [inline_card $cards $deck {^\.tran\s}]]
                        }
                    } message]} {
                        set problem "not run, $message"
                    } else {
                        copy_deck $changed $deck $copy
                        set generated [replace_deck $text $bench $copy]
                    }
                }
                reltol_* {
                    set generated [add_options $text "reltol=[string range $perturbation 7 end]"]
                }
                gear {
                    set generated [add_options $text "method=gear"]
                }
            }
            if {![info exists problem]} {
                set channel [open $config w]
                puts -nonewline $channel $generated
                close $channel
            }
            foreach corner $corners {
                set job [dict create bench $bench corner $corner perturbation $perturbation \
                    config $config out $folder/$bench/$corner/$perturbation \
                    log $folder/$bench/$corner/$perturbation.log weight $weight]
                lappend runs $job
                if {$weight > ${-parallel}} {
                    set problem "not run, $weight simulations at once against -parallel ${-parallel}"
                }
                if {![info exists problem]} {
                    lappend queue $job
                    continue
                }
                file mkdir $folder/$bench/$corner
                file delete -force [dict get $job out]
                set channel [open [dict get $job log] w]
                puts $channel "perturb: $problem"
                close $channel
            }
        }
    }

    # Run every perturbation and the unperturbed deck
    puts "perturb: [llength $queue] runs, ${-parallel} at a time"
    flush stdout
    if {${-plan} eq "yes"} {
        foreach job $queue {
            puts "perturb: would run [dict get $job bench] [dict get $job corner]\
                [dict get $job perturbation] with [dict get $job config]"
        }
        return
    }
    run_queue [lsort -command order_runs $queue] ${-parallel}

    # Compare each run with the unperturbed one
    set table {}
    set failed 0
    set figures_file [open $folder/figures.txt w]
    foreach job $runs {
        dict with job {}
        set result [read_run $log $bench $corner]
        set note [lindex $result 2]
        set finished [expr {$note eq "" ? "yes" : "no"}]
        set seconds ""
        if {[file isfile $out.time]} {
            set channel [open $out.time r]
            set timing [lindex [split [string trim [read $channel]] \n] end]
            close $channel
            if {[llength $timing] == 3 && [string is double -strict [lindex $timing 0]]} {
                lassign $timing wall user system
                set seconds [format "%.0f s, %.1f CPU min" $wall [expr {($user + $system) / 60}]]
            }
        }
        dict set results $bench $corner $perturbation $result
        set state [expr {$note eq "" ? "finished" : "not finished ($note)"}]
        puts $figures_file "$bench $corner $perturbation: $state, [expr {$seconds eq "" ? "no time" : $seconds}]"
        dict for {name value} [lindex $result 0] {
            puts $figures_file "    $name = $value"
        }
        dict for {row status} [lindex $result 1] {
            puts $figures_file "    row $row, $status"
        }
        lappend table [list $bench $corner $perturbation $finished \
            [dict size [lindex $result 0]] $seconds $note]
    }
    close $figures_file

    # Tabulate the verdicts
    set format "%-10s %-8s %-12s %-9s %-8s %-24s %-22s %s"
    set lines [list [format $format Bench Corner Perturbation Finished Figures Verdict Time \
        "Largest move"]]
    foreach row $table {
        lassign $row bench corner perturbation finished count seconds note
        set base [dict get $results $bench $corner base]
        set base_count [dict size [lindex $base 0]]
        set largest ""
        if {$perturbation eq "base"} {
            set verdict unperturbed
        } else {
            lassign [compare $base [dict get $results $bench $corner $perturbation] \
                ${-relative} ${-absolute}] verdict largest
        }
        if {!$finished} {
            set verdict $note
        }
        if {$verdict ni {same unperturbed}} {
            incr failed
        }
        lappend lines [format $format $bench $corner $perturbation $finished $count/$base_count \
            $verdict $seconds $largest]
    }
    set channel [open $folder/results.txt w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    puts "perturb: figures agree within ${-relative} of the larger value plus ${-absolute}"
    puts "perturb: every figure in $folder/figures.txt, the table in $folder/results.txt"
    if {$failed} {
        puts "perturb: $failed runs did not finish or gave another verdict"
        exit 1
    }
    puts "perturb: every run finished with the unperturbed verdict"
}

# Run the long decks first, so the short ones fill the gaps
proc order_runs {first second} {
    set ranks {operation 0 startup 1 dwell 2 skew 3 search 4 uvlo 5 reset 6}
    set a [expr {[dict exists $ranks [dict get $first bench]] ? [dict get $ranks [dict get $first bench]] : 9}]
    set b [expr {[dict exists $ranks [dict get $second bench]] ? [dict get $ranks [dict get $second bench]] : 9}]
    return [expr {$a - $b}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
