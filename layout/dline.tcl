# Delay line layout

# Devices
# Sizes are those of the schematic. A device of several fingers shares
# its width equally among them. Multi-finger switches keep the node n on
# their inner column (drain), so the trim capacitance hangs off the outer ones.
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
# The logic rows face each other across channel 1. The switch row holds
# every device on the node n, each PMOS switch beside its NMOS partner, so
# n stays on one short track above the row and the trim nets leave below it.
# The output buffer follows the sense inverter in the same row, which keeps
# s and t local. Every other pair is mirrored, so rings of one well type abut.
set prow {xpd xpb3 xpb2 xpb1 xpb0}
set nrow {xnd xnb3 xnb2 xnb1 xnb0}
set srow {xr xtn3 xtp3 xtp2 xtn2 xtn1 xtp1 xtp0 xtn0 xns xps xnm xpm xno xpo}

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
set local_gap 2.4
set local_margin 0.5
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
# bottom and the top. Both pad rows are joined in such a device, since a
# lone pad of a short gate is under the metal1 area rule. Devices listed in
# top_pads have their contacts at the top only, and their diffusion stands
# below the centre of the cell by the amount in lowered.
proc terminals {name cx cy width} {
    global device gate_offset top_pads lowered
    lassign [dict get $device $name] model w l count drain gate source
    if {$name in $top_pads} {set cy [expr {$cy - [dict get $lowered $name]}]}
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
            if {$interleaved ? $sign == ($k % 2 ? 1 : -1) : $sign == 1 || $name ni $top_pads} {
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
# end on a lower track. Nets whose spans stand apart share a track. Nets in
# first are placed before the others.
proc order_tracks {below above {first {}}} {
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
    set nets [concat [lmap net $first {expr {$net in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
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
if {[lsort [concat $prow $nrow $srow]] ne [lsort [dict keys $device]]} {
    error "the rows and the device table list different devices"
}

# Start the cell
cellname create dline
load dline
snap internal

# Generate the devices
# Each guard ring carries metal on the side of its rail only: the logic
# rows toward their shared channel, the switch row on its lower side.
# Devices in the switch row keep first metal only at the column ends where
# their straps leave (drains at the top, sources at the bottom), which takes
# most of the side wall between n, s, t and their neighbours out of the
# device. Gates in the
# switch row are contacted at the top only, where their straps leave, so
# no strap runs the height of a device.
puts "dline: generating [dict size $device] devices and the capacitor unit"
set cell [dict create]
set top_pads {}
set lowered [dict create]
foreach name [concat $prow $nrow $srow] {
    lassign [dict get $device $name] model w l count
    if {[string match res_* $model]} {
        lassign [generate $model [list w $w l $l viagr 100]] cellname height width
        dict set cell $name [list $cellname $width $height]
        continue
    }
    set options [list w [expr {$w / $count}] l $l nf $count]
    lappend options [expr {$name in $nrow ? "viagt" : "viagb"}] 100
    if {$name in $srow} {
        lappend options viadrn +1 viasrc -1
    }
    if {$name in $srow && ($count == 1 || $l >= 0.26)} {
        set full [lindex [generate $model $options] 2]
        lappend options botc 0
        lappend top_pads $name
        dict set lowered $name [expr {($full - [lindex [generate $model $options] 2]) / 2.0}]
    }
    dict set cell $name [generate $model $options]
}
lassign [generate pfet_01v8 [list {*}$units nf 1 viagl 100 viagr 100]] unit unit_width unit_height

# Place the logic rows in slots
# A slot holds an NMOS and its PMOS partner on one centre line, so the nets
# that they share meet in the same columns. Neighbouring rings either abut
# or stand at least 0.6 um apart, to avoid a tap spacing error between them.
set edge [dict create]
set pheight 0.0
set nheight 0.0
set center [dict create]
foreach name $nrow {
    set members [list n $name p [regsub n $name p]]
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

# Place the switch row
# A ring abuts the ring on its left when both are of one well type and the
# left one is as tall or at least 0.4 um taller. A shorter one's ring metal
# would end beside the gate bars on the shared side, and a little taller
# one's would end a corner's width from the bottom metal of this ring.
# Other rings stand 0.6 um apart, which also clears the tap to well spacing.
set sheight 0.0
set x 0.0
set previous ""
set previous_height 0.0
foreach name $srow {
    lassign [dict get $cell $name] cellname width height
    set type [expr {[string match *pfet* [lindex [dict get $device $name] 0]] ? "p" : "n"}]
    set left_height($name) $previous_height
    set abutted($name) [expr {$previous eq $type && ($previous_height == $height || $previous_height > $height + 0.4)}]
    if {$previous ne "" && !$abutted($name)} {
        set x [expr {$x + 0.6}]
    }
    set previous_height $height
    dict set center $name [list [expr {$x + $width / 2.0}] [expr {-$height / 2.0}]]
    dict set well $name $type
    set x [expr {$x + $width}]
    set previous $type
    set sheight [expr {max($sheight, $height)}]
}
set sright $x

# Centre the capacitor array under the switches
set switches [lmap name [lsearch -all -inline $srow xt*] {lindex [dict get $center $name] 0}]
set middle [expr {([tcl::mathfunc::min {*}$switches] + [tcl::mathfunc::max {*}$switches]) / 2.0}]
set array_left [expr {$middle - [llength $order] * $unit_width / 2.0}]

# List the nets that the switch row takes from the logic
set down {}
foreach name $srow {
    foreach net [lrange [dict get $device $name] 4 6] {
        if {$net ni {n s t out - vss vdd c0 c1 c2 c3} && $net ni $down} {lappend down $net}
    }
}

# Collect the straps
# Channel 1 lies between the logic rows, channel 2 between the NMOS logic
# row and the switch row, channel 3 between the switch row and the array.
# The local channel just above the switch row holds n on its lowest track,
# and s, t and out beyond the end of n. A column's via sits 0.32 um inside
# the end that faces its strap, which keeps the strap off the device and
# clears the gate bar.
proc collect_straps {} {
    global prow nrow srow center cell device order array_left unit_width down
    set straps {}
    foreach rowname {p n s} names [list $prow $nrow $srow] {
        foreach name $names {
            lassign [dict get $center $name] cx cy
            lassign [dict get $device $name] model w l count
            set half [expr {[string match res_* $model] ? 0.0 : $w / $count / 2.0}]
            set width [lindex [dict get $cell $name] 1]
            foreach terminal [terminals $name $cx $cy $width] {
                lassign $terminal net x data
                if {$net eq "-"} continue
                if {[llength $data] > 1} {
                    set kind gate
                } else {
                    set kind column
                    set data [list $data $half]
                }
                if {$net in {vss vdd}} {
                    set where [list rail]
                } elseif {$rowname eq "p"} {
                    set where [list 1]
                } elseif {$rowname eq "n"} {
                    set where [expr {$net in $down ? {1 2} : {1}}]
                } elseif {$net in {n s t out}} {
                    set where [list local]
                } elseif {[string match c? $net]} {
                    set where [list 3]
                } else {
                    set where [list 2]
                }
                foreach channel $where {
                    lappend straps [list $channel $rowname $net $x $data $kind]
                }
            }
        }
    }
    set k 0
    foreach bit $order {
        if {$bit ne "d"} {
            set x [expr {$array_left + ($k + 0.5) * $unit_width}]
            lappend straps [list 3 array c$bit $x {} unit]
        }
        incr k
    }
    return $straps
}

# Order the tracks of the channels
# The array moves along the row from its centred place until the straps of
# channel 3 allow an order. In the local channel n takes the lowest track,
# and t the lowest free one next, since the delay is most sensitive to them
# after s.
array set first {1 {} 2 {} 3 {} local {n t}}
set centred $array_left
for {set step 0} {$step < 80} {incr step} {
    set array_left [expr {$centred + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.025}]
    set straps [collect_straps]
    set found 1
    foreach channel {1 2 3 local} low {n s array s} high {p n s -} {
        set below {}
        set above {}
        foreach strap $straps {
            lassign $strap where rowname net x
            if {$where ne $channel} continue
            if {$rowname eq $low} {lappend below [list $net $x]}
            if {$rowname eq $high} {lappend above [list $net $x]}
        }
        if {[catch {set tracks($channel) [order_tracks $below $above $first($channel)]}]} {
            if {$channel != 3} {error "no track order in channel $channel"}
            set found 0
            break
        }
    }
    if {$found} break
}
if {!$found} {error "no place for the capacitor array"}
if {[dict get $tracks(local) n] != 0} {error "n is not on the lowest local track"}
puts [format "dline: capacitor array %.3f um off the switches' centre" [expr {$array_left - $centred}]]

# Stack the rows, the channels and the rails
foreach channel {1 2 3 local} {
    set depth($channel) [expr {[tcl::mathfunc::max {*}[dict values $tracks($channel)]] + 1}]
}
set prail [expr {2 * $channel_margin + ($depth(1) - 1) * $track_pitch}]
set track_base(1) $channel_margin
set track_base(2) [expr {-$nheight - $channel_margin - ($depth(2) - 1) * $track_pitch}]
set track_base(local) [expr {$track_base(2) - $local_gap - ($depth(local) - 1) * $track_pitch}]
set stop [expr {$track_base(local) - $local_margin}]
set sbottom [expr {$stop - $sheight}]
set rail(s,vss) [expr {$sbottom - 0.6}]
set rail(s,vdd) [expr {$sbottom - 1.2}]
set rail(n,vss) 0.0
set rail(p,vdd) $prail
set track_base(3) [expr {$rail(s,vdd) - $channel_margin - ($depth(3) - 1) * $track_pitch}]
set array_top [expr {$track_base(3) - $channel_margin}]
set array_y [expr {$array_top - $unit_height / 2.0}]
foreach channel {1 2 3 local} {
    dict for {net k} $tracks($channel) {
        set track($channel,$net) [expr {$track_base($channel) + $k * $track_pitch}]
    }
}
foreach name $prow {
    lassign [dict get $center $name] cx cy
    dict set center $name [list $cx [expr {$cy + $prail}]]
}
foreach name $srow {
    lassign [dict get $center $name] cx cy
    dict set center $name [list $cx [expr {$cy + $stop}]]
}
set straps [collect_straps]
puts "dline: channels of $depth(1), $depth(2), $depth(3) and $depth(local) tracks"

# Place the devices
foreach name [concat $prow $nrow $srow] {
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
    if {$where eq "rail"} {
        set yt $rail($rowname,$net)
    } else {
        set yt $track($where,$net)
    }
    switch $kind {
        gate {
            set rows [dict keys $data]
            set middle [expr {([tcl::mathfunc::min {*}$rows] + [tcl::mathfunc::max {*}$rows]) / 2.0}]
            set y0 [gate_bars $x $data [expr {$yt > $middle ? 1 : -1}]]
        }
        unit {
            set y0 [expr {$array_y + $unit_pad}]
            via $x $y0
        }
        default {
            lassign $data y half
            set y0 [expr {$y + ($yt > $y ? 1 : -1) * max(0.0, $half - 0.32)}]
            via $x $y0
        }
    }
    if {$where ne "rail"} {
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
foreach key [dict keys $span] {
    set xs [dict get $span $key]
    wire metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $track($key) \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] $track($key) $wire
}

# Tie the switch row's rings to its rails
# An NMOS ring drops a metal1 stub to VSS from its middle, clear of a
# taller neighbour's gate bars. A PMOS ring jumps over the VSS rail on
# metal2 to VDD from its left corner, clear of its columns. A PMOS ring that
# abuts another takes its tie through the shared side. Bottom metal of
# abutting rings of one height is joined across their shared corner.
foreach name $srow {
    lassign [dict get $center $name] cx cy
    lassign [dict get $cell $name] cellname width height
    set y [expr {$cy - $height / 2.0}]
    if {$abutted($name) && $left_height($name) == $height} {
        wire metal1 [expr {$cx - $width / 2.0 - 0.1}] $y [expr {$cx - $width / 2.0 + 0.1}] $y 0.23
    }
    if {[dict get $well $name] eq "n"} {
        wire metal1 $cx $y $cx $rail(s,vss) 0.4
    } elseif {!$abutted($name)} {
        set x [expr {$cx - $width / 2.0}]
        via $x $y
        wire metal2 $x $y $x $rail(s,vdd) $wire
        via $x $rail(s,vdd)
    }
}

# Draw the rails and the wells
set starts [list 0.0 $array_left]
dict for {name place} $center {
    lappend starts [expr {[lindex $place 0] - [lindex [dict get $cell $name] 1] / 2.0}]
}
set left [expr {[tcl::mathfunc::min {*}$starts] - 1.0}]
set right [expr {max([dict get $edge n], [dict get $edge p], $sright, $array_right) + 1.0}]
wire metal1 0.0 0.0 $right 0.0 0.3
wire metal1 $left $prail [dict get $edge p] $prail 0.3
wire metal1 [expr {$left + 1.0}] $rail(s,vss) $right $rail(s,vss) 0.3
wire metal1 $left $rail(s,vdd) $sright $rail(s,vdd) 0.3
wire metal1 $left $rail(s,vdd) $left $prail 0.3
rect nwell [expr {-$well_margin}] [expr {$prail - $well_margin}] \
    [expr {[dict get $edge p] + $well_margin}] [expr {$prail + $pheight + $well_margin}]
rect nwell [expr {$array_left - $well_margin}] [expr {$array_top - $unit_height - $well_margin}] \
    [expr {$array_right + $well_margin}] [expr {$array_top + $well_margin}]

# Join the array's ring to both VSS rails beyond the right end
wire metal1 $array_right $array_y $right $array_y 0.3
wire metal1 $right $array_y $right 0.0 0.3

# Label the ports and the inner nets on their tracks
proc name_track {name x y} {
    box values [i [expr {$x - 0.05}]] [i [expr {$y - 0.05}]] [i [expr {$x + 0.05}]] [i [expr {$y + 0.05}]]
    label $name c metal1
}
set index 0
foreach {channel port} {1 in local out 1 d0 1 d1 1 d2 1 d3 - vdd - vss} {
    incr index
    switch $port {
        vdd {name_track VDD 0.2 $prail}
        vss {name_track VSS 0.2 0.0}
        default {
            set x [tcl::mathfunc::min {*}[dict get $span $channel,$port]]
            name_track [string toupper $port] $x $track($channel,$port)
        }
    }
    port make $index
}
foreach {channel net} {1 b local s local t 1 db0 1 db1 1 db2 1 db3 local n 3 c0 3 c1 3 c2 3 c3} {
    set x [tcl::mathfunc::min {*}[dict get $span $channel,$net]]
    name_track $net $x $track($channel,$net)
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
