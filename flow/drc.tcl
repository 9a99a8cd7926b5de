# Magic full DRC of the routed layout

foreach name {DRC_GDS DRC_TOP DRC_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "drc.tcl: $name is not set"
        quit -noprompt
    }
}

# Read the layout
gds read $::env(DRC_GDS)
if {[lsearch -exact [cellname list allcells] $::env(DRC_TOP)] < 0} {
    puts stderr "drc.tcl: no cell $::env(DRC_TOP) in $::env(DRC_GDS)"
    quit -noprompt
}
load $::env(DRC_TOP)
select top cell

# Check with the full deck
drc euclidean on
drc style drc(full)
drc check
drc catchup

# Write the count and each fault in microns
set scale [cif scale out]
set file [open $::env(DRC_REPORT) w]
puts $file "magic_drc = [drc list count total]"
foreach {rule boxes} [drc listall why] {
    foreach box $boxes {
        set corners {}
        foreach value $box {
            lappend corners [format %.3f [expr {$value * $scale}]]
        }
        puts $file "$rule: $corners"
    }
}
close $file

quit -noprompt
