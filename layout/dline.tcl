# Delay line layout

# Devices
# Sizes are those of the schematic. A device of several fingers shares
# its width equally among them. Multi-finger switches keep the node n on
# their inner columns (drain), so the trim capacitance hangs off the outer ones.
#   name  model           w     l     fingers  drain  gate  source
set devices {
    xnd   nfet_01v8       2     0.15  1   b     in    vss
    xpd   pfet_01v8       4     0.15  2   b     in    vdd
    xr    res_high_po_0p35 0.35 6.5   1   b     -     n
    xtn3  nfet_01v8_lvt   6.72  0.15  2   n     d3    c3
    xtp3  pfet_01v8_lvt   6.72  0.35  2   n     db3   c3
    xtn2  nfet_01v8_lvt   3.36  0.15  1   n     d2    c2
    xtp2  pfet_01v8_lvt   3.36  0.35  1   n     db2   c2
    xtn1  nfet_01v8_lvt   1.68  0.15  1   n     d1    c1
    xtp1  pfet_01v8_lvt   1.68  0.35  1   n     db1   c1
    xtn0  nfet_01v8_lvt   0.84  0.15  1   n     d0    c0
    xtp0  pfet_01v8_lvt   0.84  0.35  1   n     db0   c0
    xns   nfet_01v8_lvt   0.42  0.15  1   s     n     vss
    xps   pfet_01v8_lvt   1.6   0.35  1   s     n     vdd
    xnm   nfet_01v8       0.65  0.15  1   t     s     vss
    xpm   pfet_01v8       1.3   0.15  1   t     s     vdd
    xno   nfet_01v8       1     0.15  1   out   t     vss
    xpo   pfet_01v8       2     0.15  1   out   t     vdd
    xnb0  nfet_01v8       0.42  0.15  1   db0   d0    vss
    xpb0  pfet_01v8       0.42  0.15  1   db0   d0    vdd
    xnb1  nfet_01v8       0.42  0.15  1   db1   d1    vss
    xpb1  pfet_01v8       0.42  0.15  1   db1   d1    vdd
    xnb2  nfet_01v8       0.42  0.15  1   db2   d2    vss
    xpb2  pfet_01v8       0.42  0.15  1   db2   d2    vdd
    xnb3  nfet_01v8       0.42  0.15  1   db3   d3    vss
    xpb3  pfet_01v8       0.42  0.15  1   db3   d3    vdd
}

# Rows, left to right
set nrow {xnd xr xtn3 xtn2 xtn1 xtn0 xns xnm xno xnb0 xnb1 xnb2 xnb3}
set prow {xpd xtp3 xtp2 xtp1 xtp0 xps xpm xpo xpb0 xpb1 xpb2 xpb3}

# Trim capacitor array
# One unit is a PMOS of w=2 l=0.6 in accumulation. The order nests every
# bit around the centre unit, so each bit has its centroid at the middle of
# the array and a linear gradient moves all bits alike. The ends are
# dummies with their gates at VSS.
set units {w 2 l 0.6}
set order {d 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 d}

# Rules and pitches (um)
set track_pitch 0.6
set channel_margin 0.9
set wire 0.26
set strap_space 0.4
set gate_offset {nfet 0.275 pfet 0.32}
set well_margin 0.265

# Convert microns to internal units
proc i {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via1 centred on a point
# A via as narrow as the strap lets straps stand on the 0.44 um column
# pitch of a single finger. Its metal reaches 0.085 um past the cut above and
# below, as the rule for two adjacent sides asks.
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Paint a wire between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Generate a cell and return its name and size
proc generate {model parameters} {
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    lassign [cellname list property $cellname FIXED_BBOX] x1 y1 x2 y2
    return [list $cellname [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Place a generated cell with its centre at a point
proc place {cellname name x y {orientation 0}} {
    lassign [cellname list property $cellname FIXED_BBOX] x1 y1 x2 y2
    box values 0 0 0 0
    getcell $cellname $orientation child [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] \
        parent [i $x] [i $y]
    identify $name
}

# List the terminals of a placed device
# A column is {net x y}; the gate is {net x {pad rows}}, with the strap on
# the left ring line. Fingers alternate source and drain columns. Thin-oxide
# gates shorter than 0.26 um take their poly contacts alternately at the
# bottom and the top. Both pad rows are joined in every device, since a lone
# pad of a short gate is under the metal1 area rule.
proc terminals {name cx cy width} {
    global device gate_offset
    lassign [dict get $device $name] model w l count drain gate source
    if {[string match res_* $model]} {
        set reach [expr {$l / 2.0 + 1.0}]
        return [list [list $drain [expr {$cx - $reach}] $cy] [list $source [expr {$cx + $reach}] $cy]]
    }
    set interleaved [expr {$count > 1 && $l < 0.26}]
    set pitch [expr {$interleaved ? 0.48 : $l + 0.29}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        lappend result [list $net [expr {$cx + ($k - $count / 2.0) * $pitch}] $cy]
    }
    set pad [expr {$w / $count / 2.0 + [dict get $gate_offset [string range $model 0 3]]}]
    set rows [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set xf [expr {$cx + ($k + 0.5 - $count / 2.0) * $pitch}]
        foreach sign {1 -1} {
            if {!$interleaved || $sign == ($k % 2 ? 1 : -1)} {
                dict lappend rows [expr {$cy + $sign * $pad}] $xf
            }
        }
    }
    lappend result [list $gate [expr {$cx - $width / 2.0}] $rows]
    return $result
}

# Join the gate pads and return the strap's far end
proc gate_bars {x rows toward} {
    set far ""
    dict for {y fingers} $rows {
        rect metal1 $x [expr {$y - 0.115}] [expr {[tcl::mathfunc::max {*}$fingers] + 0.15}] [expr {$y + 0.115}]
        via $x $y
        if {$far eq "" || $toward * ($y - $far) < 0} {set far $y}
    }
    return $far
}

# Assign the tracks of a channel, counted from the bottom
# A strap from below that shares its column with a strap from above must
# end on a lower track. Nets whose spans stand apart share a track.
proc order_tracks {below above} {
    global strap_space
    set span [dict create]
    foreach strap [concat $below $above] {
        lassign $strap net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set nets [lsort [dict keys $span]]
    set lower [dict create]
    foreach net $nets {dict set lower $net {}}
    foreach low $below {
        foreach high $above {
            lassign $low a xa
            lassign $high b xb
            if {$a ne $b && abs($xa - $xb) < $strap_space && $a ni [dict get $lower $b]} {
                dict lappend lower $b $a
            }
        }
    }
    set level [dict create]
    while {[llength $nets] > 0} {
        set next ""
        foreach net $nets {
            set ready 1
            foreach other [dict get $lower $net] {
                if {![dict exists $level $other]} {set ready 0}
            }
            if {$ready} {
                set next $net
                break
            }
        }
        if {$next eq ""} {error "no track order for $nets"}
        set t 0
        foreach other [dict get $lower $next] {set t [expr {max($t, [dict get $level $other] + 1)}]}
        lassign [dict get $span $next] lo hi
        while {1} {
            set free 1
            dict for {other k} $level {
                lassign [dict get $span $other] a b
                if {$k == $t && $lo < $b + 0.7 && $a < $hi + 0.7} {set free 0}
            }
            if {$free} break
            incr t
        }
        dict set level $next $t
        set nets [lsearch -all -inline -not -exact $nets $next]
    }
    return $level
}

# Read the device table
set device [dict create]
foreach {name model w l count drain gate source} $devices {
    dict set device $name [list $model $w $l $count $drain $gate $source]
}
if {[lsort [concat $nrow $prow]] ne [lsort [dict keys $device]]} {
    error "the rows and the device table list different devices"
}

# Start the cell
cellname create dline
load dline
snap internal

# Generate the devices
# Each guard ring carries metal on its channel side, where the rail runs.
puts "dline: generating [dict size $device] devices and the capacitor unit"
set cell [dict create]
foreach name $nrow {
    lassign [dict get $device $name] model w l count
    if {[string match res_* $model]} {
        lassign [generate $model [list w $w l $l viagl 100]] cellname height width
    } else {
        lassign [generate $model [list w [expr {$w / $count}] l $l nf $count viagt 100]] cellname width height
    }
    dict set cell $name [list $cellname $width $height]
}
foreach name $prow {
    lassign [dict get $device $name] model w l count
    dict set cell $name [list {*}[generate $model [list w [expr {$w / $count}] l $l nf $count viagb 100]]]
}
lassign [generate pfet_01v8 [list {*}$units nf 1 viagl 100 viagr 100]] unit unit_width unit_height

# Place the rows in slots
# A slot holds an NMOS and its PMOS partner on one centre line, so the nets
# that they share meet in the same columns. Neighbouring rings either abut
# or stand at least 0.6 um apart, to avoid a tap spacing error between them.
set edge [dict create]
set nheight 0.0
set pheight 0.0
set center [dict create]
foreach name $nrow {
    set members [list n $name]
    set partner [regsub n $name p]
    if {$partner in $prow} {lappend members p $partner}
    set x 0.0
    foreach {rowname member} $members {
        if {[dict exists $edge $rowname]} {
            set x [expr {max($x, [dict get $edge $rowname] + [lindex [dict get $cell $member] 1] / 2.0)}]
        }
    }
    for {set step 0} {1} {incr step} {
        set fits 1
        foreach {rowname member} $members {
            set gap 0.0
            if {[dict exists $edge $rowname]} {
                set gap [expr {$x - [lindex [dict get $cell $member] 1] / 2.0 - [dict get $edge $rowname]}]
            }
            if {$gap > 0.001 && $gap < 0.6} {set fits 0}
        }
        if {$fits} break
        set x [expr {$x + 0.005}]
    }
    foreach {rowname member} $members {
        lassign [dict get $cell $member] cellname width height
        set sign [expr {$rowname eq "n" ? -1 : 1}]
        dict set center $member [list $x [expr {$sign * $height / 2.0}]]
        dict set edge $rowname [expr {$x + $width / 2.0}]
        set ${rowname}height [expr {max([set ${rowname}height], $height)}]
    }
}
set nright [dict get $edge n]
set pright [dict get $edge p]

# Centre the capacitor array under the switches
set switches [lmap name {xtn3 xtn2 xtn1 xtn0} {lindex [dict get $center $name] 0}]
set middle [expr {([tcl::mathfunc::min {*}$switches] + [tcl::mathfunc::max {*}$switches]) / 2.0}]
set array_left [expr {$middle - [llength $order] * $unit_width / 2.0}]

# Collect the straps
# Channel 1 lies between the rows, channel 2 between the n row and the
# array. The capacitor columns of the NMOS switches go down to channel 2,
# and only the first of each bit also goes up to meet the PMOS switch, which
# keeps channel 1 clear of the other capacitor straps.
proc collect_straps {lift} {
    global nrow prow center cell order array_left unit_width
    set straps {}
    foreach rowname {n p} names [list $nrow $prow] rail {vss vdd} shift [list 0.0 $lift] {
        foreach name $names {
            lassign [dict get $center $name] cx cy
            set width [lindex [dict get $cell $name] 1]
            foreach terminal [terminals $name $cx [expr {$cy + $shift}] $width] {
                lassign $terminal net x data
                if {$net eq "-"} continue
                set kind [expr {[llength $data] > 1 ? "gate" : "column"}]
                if {$net eq $rail} {
                    lappend straps [list rail $rowname $net $x $data $kind]
                    continue
                }
                if {$rowname eq "n" && [string match c? $net]} {
                    lappend straps [list 2 $rowname $net $x $data $kind]
                    if {[info exists up($net)]} continue
                    set up($net) $x
                }
                lappend straps [list 1 $rowname $net $x $data $kind]
            }
        }
    }
    set k 0
    foreach bit $order {
        if {$bit ne "d"} {
            set x [expr {$array_left + ($k + 0.5) * $unit_width}]
            lappend straps [list 2 array c$bit $x {} unit]
        }
        incr k
    }
    return $straps
}
# Order the tracks of both channels
# The array moves along the row from its centred place until the straps of
# channel 2 allow an order.
set centred $array_left
for {set step 0} {$step < 80} {incr step} {
    set array_left [expr {$centred + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.025}]
    set straps [collect_straps 0.0]
    set found 1
    foreach channel {1 2} low {n array} high {p n} {
        set below {}
        set above {}
        foreach strap $straps {
            lassign $strap where rowname net x
            if {$where ne $channel} continue
            if {$rowname eq $low} {lappend below [list $net $x]}
            if {$rowname eq $high} {lappend above [list $net $x]}
        }
        if {[catch {set tracks($channel) [order_tracks $below $above]}]} {
            set found 0
            break
        }
    }
    if {$found} break
}
if {!$found} {error "no place for the capacitor array"}
puts [format "dline: capacitor array %.3f um off the switches' centre" [expr {$array_left - $centred}]]

# Stack the rows and channels
set count1 [expr {[tcl::mathfunc::max {*}[dict values $tracks(1)]] + 1}]
set count2 [expr {[tcl::mathfunc::max {*}[dict values $tracks(2)]] + 1}]
set prail [expr {2 * $channel_margin + ($count1 - 1) * $track_pitch}]
set track_base(1) $channel_margin
set track_base(2) [expr {-$nheight - $channel_margin - ($count2 - 1) * $track_pitch}]
set array_top [expr {$track_base(2) - $channel_margin}]
set array_y [expr {$array_top - $unit_height / 2.0}]
foreach channel {1 2} {
    dict for {net k} $tracks($channel) {
        set track($channel,$net) [expr {$track_base($channel) + $k * $track_pitch}]
    }
}
set straps [collect_straps $prail]
foreach name $prow {
    lassign [dict get $center $name] cx cy
    dict set center $name [list $cx [expr {$cy + $prail}]]
}
puts "dline: channel 1 holds $count1 tracks, channel 2 holds $count2"

# Place the devices
foreach name [concat $nrow $prow] {
    lassign [dict get $center $name] cx cy
    set orientation [expr {$name eq "xr" ? 90 : 0}]
    place [lindex [dict get $cell $name] 0] $name $cx $cy $orientation
}

# Place the capacitor units
set k 0
set count [dict create]
foreach bit $order {
    set x [expr {$array_left + ($k + 0.5) * $unit_width}]
    if {$bit eq "d"} {
        set name xcd$k
    } else {
        dict incr count $bit 0
        set name xc$bit[dict get $count $bit]
        dict incr count $bit
    }
    place $unit $name $x $array_y

    # Tie both diffusion columns to the ring beside them
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * $unit_width / 2.0}] [expr {$array_y - 0.2}] \
            [expr {$x + $side * 0.445}] [expr {$array_y + 0.2}]
    }

    # Tie the dummy gates to the ring beside them
    if {$bit eq "d"} {
        set pad [expr {$array_y - [dict get $units w] / 2.0 - 0.32}]
        rect metal1 [expr {$x - $unit_width / 2.0}] [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    }
    incr k
}
set array_right [expr {$array_left + [llength $order] * $unit_width}]

# Draw the straps and note each track's extent
# Straps that meet on one track from both sides a little apart are bridged
# on metal2, to avoid a notch between their vias.
set span [dict create]
set ends {}
set unit_pad [expr {[dict get $units w] / 2.0 + 0.32}]
foreach strap $straps {
    lassign $strap where rowname net x data kind
    switch $kind {
        gate {
            set toward [expr {$rowname eq "n" ? 1 : -1}]
            set y0 [gate_bars $x $data $toward]
        }
        unit {
            set y0 [expr {$array_y + $unit_pad}]
            via $x $y0
        }
        default {
            set y0 $data
            via $x $y0
        }
    }
    if {$where eq "rail"} {
        set yt [expr {$net eq "vss" ? 0.0 : $prail}]
    } else {
        set yt $track($where,$net)
        dict lappend span $where,$net $x
        foreach other $ends {
            lassign $other key xo
            if {$key eq "$where,$net" && abs($xo - $x) > 0.01 && abs($xo - $x) < $strap_space} {
                rect metal2 [expr {min($x, $xo)}] [expr {$yt - 0.16}] [expr {max($x, $xo)}] [expr {$yt + 0.16}]
            }
        }
        lappend ends [list $where,$net $x]
    }
    wire metal2 $x $y0 $x $yt $wire
    via $x $yt
}

# Draw the tracks
foreach channel {1 2} {
    foreach net [dict keys $tracks($channel)] {
        set xs [dict get $span $channel,$net]
        wire metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $track($channel,$net) \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] $track($channel,$net) $wire
    }
}

# Draw the rails and the wells
set left [expr {min(0.0, $array_left)}]
set right [expr {max($nright, $pright, $array_right) + 1.0}]
wire metal1 0.0 0.0 $right 0.0 0.3
wire metal1 0.0 $prail $pright $prail 0.3
rect nwell [expr {-$well_margin}] [expr {$prail - $well_margin}] \
    [expr {$pright + $well_margin}] [expr {$prail + $pheight + $well_margin}]
rect nwell [expr {$array_left - $well_margin}] [expr {$array_top - $unit_height - $well_margin}] \
    [expr {$array_right + $well_margin}] [expr {$array_top + $well_margin}]

# Join the array's ring to the n rail beyond the right end
wire metal1 $array_right $array_y $right $array_y 0.3
wire metal1 $right $array_y $right 0.0 0.3

# Label the ports and the inner nets on their tracks
proc name_track {name x y} {
    box values [i [expr {$x - 0.05}]] [i [expr {$y - 0.05}]] [i [expr {$x + 0.05}]] [i [expr {$y + 0.05}]]
    label $name c metal1
}
set index 0
foreach port {in out d0 d1 d2 d3 vdd vss} {
    incr index
    switch $port {
        vdd {name_track VDD 0.2 $prail}
        vss {name_track VSS 0.2 0.0}
        default {
            set x [tcl::mathfunc::min {*}[dict get $span 1,$port]]
            name_track [string toupper $port] $x $track(1,$port)
        }
    }
    port make $index
}
foreach net {b n s t db0 db1 db2 db3 c0 c1 c2 c3} {
    set x [tcl::mathfunc::min {*}[dict get $span 1,$net]]
    name_track $net $x $track(1,$net)
}

# Flatten the devices into the cell
cellname rename dline dline_devices
flatten dline
load dline
cellname delete dline_devices

# Write the layout
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "dline: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir build/layout
gds write build/layout/dline.gds
puts "dline: wrote build/layout/dline.gds"
quit -noprompt
