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
set in [open ${cell}_fingers.spice r]
set out [open $cell.spice w]
puts $out "* $cell, extracted by layout/extract.tcl from build/layout/$cell.gds"
set folded 0
while {[gets $in line] >= 0} {
    if {[regexp -nocase {^(X\S+ .*) M=(\d+)\s*$} $line -> body count]} {
        set words {}
        foreach word $body {
            if {[regexp {^(w|ad|as|pd|ps)=([0-9.eE+-]+)$} $word -> key value]} {
                set word $key=[format %.6g [expr {$value * $count}]]
            }
            lappend words $word
        }
        set line [join $words]
        incr folded
    }
    puts $out $line
}
close $in
close $out
puts "extract: $cell, folded $folded multi-finger devices"
quit -noprompt
