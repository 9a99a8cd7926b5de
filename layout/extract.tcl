# Extraction of a drawn cell for simulation
crashbackups stop
drc off
set cell $env(CELL)
cd build/layout
file delete -force $cell.ext ${cell}_fingers.spice $cell.spice

# Extract with every wire capacitance
gds read $cell.gds
load $cell
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${cell}_fingers.spice

# Fold the fingers of each device into one
# Magic writes parallel fingers as one instance with M, which the kit's models
# would simulate with the mismatch of a single finger. One device of the summed
# width and junctions has the mismatch of the whole area.
proc fold {line} {
    if {![regexp -nocase {^(X\S+ .*) M=(\d+)\s*$} $line -> body count]} {
        return $line
    }
    set words {}
    foreach word $body {
        if {[regexp {^(w|ad|as|pd|ps)=([0-9.eE+-]+)$} $word -> key value]} {
            set word $key=[format %.6g [expr {$value * $count}]]
        }
        lappend words $word
    }
    return [join $words]
}

# Write a device with its terminals in a fixed order
# A transistor's drain and source, a resistor's ends and a capacitor's plates
# are interchangeable, and Magic names them in whatever order it met them.
proc canonical {line} {
    set words [lrange $line 1 end]
    switch -glob -- [string index $line 0] {
        C {
            lassign $words first second value
            if {[string compare $first $second] > 0} {
                set words [list $second $first $value]
            }
        }
        X {
            set model [lsearch -inline -glob $words sky130_fd_pr__*]
            set drain [lindex $words 0]
            set source [lindex $words [expr {[string match *fet* $model] ? 2 : 1}]]
            if {[string compare $drain $source] > 0} {
                if {[string match *fet* $model]} {
                    set swapped {}
                    foreach word [lreplace $words 0 2 $source [lindex $words 1] $drain] {
                        if {[regexp {^(ad|as|pd|ps)=(.*)$} $word -> key value]} {
                            set word [dict get {ad as as ad pd ps ps pd} $key]=$value
                        }
                        lappend swapped $word
                    }
                    set words $swapped
                } elseif {[string match *res* $model]} {
                    set words [lreplace $words 0 1 $source $drain]
                }
            }
        }
    }
    return [join $words]
}

# Sort the devices and number them afresh
# ext2spice writes devices and capacitors in a different order on every run,
# and the solver's path follows the order, so a bench could converge on one
# build and stop on another. Sorting makes every build of a layout the same
# netlist.
set in [open ${cell}_fingers.spice r]
set head {}
set body {}
set tail {}
set folded 0
while {[gets $in line] >= 0} {
    if {[regexp {^[XC]} $line]} {
        set device [fold $line]
        if {$device ne $line} {
            incr folded
        }
        lappend body [list [string index $line 0] [canonical $device]]
    } elseif {$body eq {}} {
        lappend head $line
    } else {
        lappend tail $line
    }
}
close $in

set out [open $cell.spice w]
puts $out "* $cell, extracted by layout/extract.tcl from build/layout/$cell.gds"
foreach line $head {
    puts $out $line
}
array set count {X 0 C 0}
foreach device [lsort -index 0 -decreasing [lsort -index 1 $body]] {
    lassign $device kind text
    puts $out "$kind$count($kind) $text"
    incr count($kind)
}
foreach line $tail {
    puts $out $line
}
close $out
puts "extract: $cell, folded $folded multi-finger devices, sorted $count(X) devices and $count(C) capacitors"
quit -noprompt
