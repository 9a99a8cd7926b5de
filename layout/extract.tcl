# Extraction of the drawn core for simulation
crashbackups stop
drc off
cd build/layout
file delete -force ls_core.ext ls_core_fingers.spice ls_core.spice

# Extract with every wire capacitance
gds read ls_core.gds
load ls_core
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
ext2spice -o ls_core_fingers.spice

# Fold the fingers of each device into one
# Magic writes parallel fingers as one instance with M, which the kit's models
# would simulate with the mismatch of a single finger. One device of the summed
# width and junctions has the mismatch of the whole area.
set in [open ls_core_fingers.spice r]
set out [open ls_core.spice w]
puts $out "* ls_core, extracted by layout/extract.tcl from build/layout/ls_core.gds"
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
puts "extract: folded $folded multi-finger devices"
quit -noprompt
