# Phase detector layout

# Devices
#   name  model           w     l     fingers  drain  gate  source  body
set devices {
    xpe   pfet_01v8       0.42  0.15  1   enb   EN    VDD   VDD
    xne   nfet_01v8       0.42  0.15  1   enb   EN    VSS   VSS
    xnu1  nfet_g5v0d10v5  1     0.5   1   enhb  EN    VSS   VSS
    xnu2  nfet_g5v0d10v5  1     0.5   1   enh   enb   VSS   VSS
    xpu1  pfet_g5v0d10v5  0.42  1     1   enhb  enh   VCC   VCC
    xpu2  pfet_g5v0d10v5  0.42  1     1   enh   enhb  VCC   VCC

    xch   nfet_g5v0d10v5  2     0.5   1   hc    VCC   HO    VSS
    xkh   pfet_g5v0d10v5  0.42  1     1   hc    hcb   VCC   VCC
    xp1h  pfet_g5v0d10v5  4     1     2   hcb   hc    VCC   VCC
    xn1h  nfet_g5v0d10v5  4     1     2   hcb   hc    VSS   VSS
    xp2h  pfet_g5v0d10v5  4     0.5   2   hr    hcb   VCC   VCC
    xn2h  nfet_g5v0d10v5  2     0.5   1   hr    hcb   VSS   VSS

    xcl   nfet_g5v0d10v5  2     0.5   1   lc    VCC   LO    VSS
    xkl   pfet_g5v0d10v5  0.42  1     1   lc    lcb   VCC   VCC
    xp1l  pfet_g5v0d10v5  4     1     2   lcb   lc    VCC   VCC
    xn1l  nfet_g5v0d10v5  4     1     2   lcb   lc    VSS   VSS
    xp2l  pfet_g5v0d10v5  4     0.5   2   lr    lcb   VCC   VCC
    xn2l  nfet_g5v0d10v5  2     0.5   1   lr    lcb   VSS   VSS

    xpa1  pfet_g5v0d10v5  1     0.5   1   n1    hr    VCC   VCC
    xpa2  pfet_g5v0d10v5  1     0.5   1   n1    enh   VCC   VCC
    xpa3  pfet_g5v0d10v5  1     0.5   1   n1    n2    VCC   VCC
    xna3  nfet_g5v0d10v5  2     0.5   1   n1    n2    sa1   VSS
    xna1  nfet_g5v0d10v5  2     0.5   1   sa1   hr    sa2   VSS
    xna2  nfet_g5v0d10v5  2     0.5   1   sa2   enh   VSS   VSS
    xpb1  pfet_g5v0d10v5  1     0.5   1   n2    lr    VCC   VCC
    xpb2  pfet_g5v0d10v5  1     0.5   1   n2    enh   VCC   VCC
    xpb3  pfet_g5v0d10v5  1     0.5   1   n2    n1    VCC   VCC
    xnb3  nfet_g5v0d10v5  2     0.5   1   n2    n1    sb1   VSS
    xnb1  nfet_g5v0d10v5  2     0.5   1   sb1   lr    sb2   VSS
    xnb2  nfet_g5v0d10v5  2     0.5   1   sb2   enh   VSS   VSS

    xpf1  pfet_g5v0d10v5  1     0.5   1   gh    n1    n2    VCC
    xnf1  nfet_g5v0d10v5  1     0.5   1   gh    n1    VSS   VSS
    xpf2  pfet_g5v0d10v5  1     0.5   1   gl    n2    n1    VCC
    xnf2  nfet_g5v0d10v5  1     0.5   1   gl    n2    VSS   VSS

    xpd1  pfet_g5v0d10v5  2     0.5   1   sb    gh    VDD   VDD
    xnd1  nfet_g5v0d10v5  1     0.5   1   sb    gh    VSS   VSS
    xpd2  pfet_g5v0d10v5  2     0.5   1   gld   gl    VDD   VDD
    xnd2  nfet_g5v0d10v5  1     0.5   1   gld   gl    VSS   VSS
    xps   pfet_01v8       0.84  0.15  1   SIGN  sb    VDD   VDD
    xns   nfet_01v8       0.42  0.15  1   SIGN  sb    VSS   VSS
}

# Placement
# Each half lists its devices from the axis outward, with a number standing
# for a wider gap. The high side (h, a, f1) is the mirror image of the low
# side (l, b, f2), and the four input inverters meet at the axis.
set rows {
    n {
        left  {xn1h xn2h xch xna3 xna1 xna2 xnf1 xnu1 xnd1 3.2 xne}
        right {xn1l xn2l xcl xnb3 xnb1 xnb2 xnf2 xnu2 xnd2 3.2 xns}
    }
    p {
        left  {xp1h xp2h xkh xpa3 xpa1 xpa2 xpf1 xpu1 3.2 xpd1 3.2 xpe}
        right {xp1l xp2l xkl xpb3 xpb1 xpb2 xpf2 xpu2 3.2 xpd2 3.2 xps}
    }
}

# Nets drawn on one track in mirror image
set pairs {{hc lc} {hcb lcb} {hr lr} {sa1 sb1} {sa2 sb2} {gh gl} {HO LO}}

# Rules and pitches (um)
# Wells and thick-oxide markers of unequal devices are 3.2 um apart, which
# keeps n-wells on VCC and VDD 2 um apart.
set device_gap 0.6
set track_pitch 0.6
set track_width 0.32
set strap_width 0.2
set link_clearance 0.5
set gate_offset {nfet 0.275 pfet 0.32}
set raised_pad {nfet 0.52 pfet 0.56}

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

# Paint a via1 with its metal extended along y on both layers
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# Paint a vertical metal2 strap
proc strap {x y1 y2} {
    global strap_width
    set h [expr {$strap_width / 2.0}]
    rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Label a port on a metal1 point
proc port_label {name x y index} {
    box values [i [expr {$x - 0.05}]] [i [expr {$y - 0.05}]] [i [expr {$x + 0.05}]] [i [expr {$y + 0.05}]]
    label $name c metal1
    port make $index
}

# Read the device table
set device [dict create]
foreach {name model w l count drain gate source body} $devices {
    dict set device $name [list $model $w $l $count $drain $gate $source $body]
}

# Start the cell
cellname create phdet
load phdet
snap internal

# Generate the devices, with the ring contacted on the rail side
puts "phdet: generating [dict size $device] devices"
set cell [dict create]
dict for {name data} $device {
    lassign $data model w l count
    set parameters [list w [expr {$w / $count}] l $l nf $count]
    if {[string match n* $model]} {
        lappend parameters viagb 100 viagt 0
    } else {
        lappend parameters viagt 100 viagb 0
    }
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    lassign [cellname list property $cellname FIXED_BBOX] x1 y1 x2 y2
    dict set cell $name [list $cellname [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] \
        [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Place each half outward from the axis
set column [dict create]
set side [dict create]
set rowof [dict create]
set extent [dict create]
foreach {rowname halves} $rows {
    set lo 0
    set hi 0
    foreach {half names} $halves {
        set sign [expr {$half eq "left" ? -1 : 1}]
        set x [expr {$device_gap / 2.0}]
        set gap 0
        foreach name $names {
            if {[string is double $name]} {
                set gap [expr {$name - $device_gap}]
                continue
            }
            set width [lindex [dict get $cell $name] 1]
            set x [expr {$x + $gap}]
            dict set column $name [expr {$sign * ($x + $width / 2.0)}]
            dict set side $name $sign
            dict set rowof $name $rowname
            set x [expr {$x + $width + $device_gap}]
            set gap 0
        }
        set edge [expr {$sign * ($x - $device_gap)}]
        set lo [expr {min($lo, $edge)}]
        set hi [expr {max($hi, $edge)}]
    }
    dict set extent $rowname [list $lo $hi]
}
foreach name [dict keys $device] {
    if {![dict exists $rowof $name]} {error "$name is not placed"}
}

# List the terminals of a device relative to its centre
# A terminal is {net dx dy kind}, at the via on the channel side (or on the
# rail side for a contact on the rail). Fingers alternate source and drain.
# A thin-oxide gate is too narrow for a via between its contacts, so its bar
# runs out to a via beside the device.
proc terminals {name} {
    global device side rowof gate_offset raised_pad
    lassign [dict get $device $name] model w l count drain gate source body
    set finger [expr {$w / $count}]
    set pitch [expr {$l + 0.29}]
    set sign [dict get $side $name]
    set toward [expr {[dict get $rowof $name] eq "n" ? 1 : -1}]
    set flavour [string range $model 0 3]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        set outward [expr {$net eq $body ? -$toward : $toward}]
        set dx [expr {$sign * ($k - $count / 2.0) * $pitch}]
        lappend result [list $net $dx [expr {$outward * ($finger / 2.0 - 0.16)}] contact]
    }
    set ybar [expr {$toward * ($finger / 2.0 + [dict get $gate_offset $flavour])}]
    if {[string match *01v8 $model]} {
        set dx [expr {-$sign * ($pitch / 2.0 + 0.42)}]
        lappend result [list $gate $dx $ybar bar]
    } else {
        set dx [expr {$sign * (0.5 - $count / 2.0) * $pitch}]
        set ypad [expr {$toward * ($finger / 2.0 + [dict get $raised_pad $flavour])}]
        lappend result [list $gate $dx $ypad raised $ybar [expr {($count - 1) * $pitch / 2.0}] [expr {$l / 2.0 - 0.02}]]
    }
    return $result
}

# Collect the straps of every device
# A strap is {net row x y kind}, with kind rail or track.
set straps {}
dict for {name x} $column {
    lassign [dict get $device $name] model w l count drain gate source body
    foreach terminal [terminals $name] {
        lassign $terminal net dx dy
        set kind [expr {$net eq $body && $dy * ([dict get $rowof $name] eq "n" ? 1 : -1) < 0 ? "rail" : "track"}]
        lappend straps [list $net [dict get $rowof $name] [expr {$x + $dx}] $name $dy $kind]
    }
}

# Find the span of each net on each side of the channel
set span [dict create n {} p {}]
foreach strap $straps {
    lassign $strap net rowname x name dy kind
    if {$kind ne "track"} continue
    if {[dict exists $span $rowname $net]} {
        lassign [dict get $span $rowname $net] lo hi
        dict set span $rowname $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set span $rowname $net [list $x $x]
    }
}

# Find the place nearest a start that no strap or link comes near
# With symmetric set, the mirror image of the place must be free as well.
proc free_place {start lo hi taken {symmetric 0}} {
    global link_clearance
    for {set k 0} {$k < 4000} {incr k} {
        set x [expr {round(($start + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.05) * 200) / 200.0}]
        if {$x < $lo || $x > $hi} continue
        set places [expr {$symmetric ? [list $x [expr {-$x}]] : [list $x]}]
        if {$symmetric && abs($x) < $link_clearance} continue
        set free 1
        foreach xt $taken {
            foreach place $places {
                if {abs($xt - $place) < $link_clearance} {set free 0}
            }
        }
        if {$free} {return $x}
    }
    error "no free place between $lo and $hi"
}

# Choose the links between the two sides of the channel
# The first net of a mirrored pair takes a place whose mirror image is free
# too, and the second net takes that image. The VCC link starts from the
# axis, which lies on the VCC rail.
set taken [lmap strap $straps {lindex $strap 2}]
set order {n1 n2}
foreach pair $pairs {lappend order {*}$pair}
lappend order {*}[lsort [dict keys [dict get $span n]]]
lappend order {*}[lsort [dict keys [dict get $span p]]]
set link [dict create]
set mirror [dict create n1 n2 n2 n1]
foreach pair $pairs {
    dict set mirror [lindex $pair 0] [lindex $pair 1]
    dict set mirror [lindex $pair 1] [lindex $pair 0]
}
lassign [dict get $extent p] plo phi
set seen {}
foreach net $order {
    if {$net in $seen} continue
    lappend seen $net
    if {![dict exists $span n $net] || !([dict exists $span p $net] || $net eq "VCC")} continue
    lassign [dict get $span n $net] a b
    if {$net eq "VCC"} {
        set c $plo
        set d $phi
    } else {
        lassign [dict get $span p $net] c d
    }
    set lo [expr {min($a, $c) - 3.0}]
    set hi [expr {max($b, $d) + 3.0}]
    set start [expr {(max($a, $c) + min($b, $d)) / 2.0}]
    if {[dict exists $mirror $net] && [dict exists $link [dict get $mirror $net]]} {
        set x [expr {-[dict get $link [dict get $mirror $net]]}]
    } else {
        set x [free_place $start $lo $hi $taken [dict exists $mirror $net]]
    }
    lappend taken $x
    dict set link $net $x
    foreach rowname {n p} {
        if {[dict exists $span $rowname $net]} {
            lassign [dict get $span $rowname $net] a b
            dict set span $rowname $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
    }
}

# Pack the tracks of each side, mirrored pairs on one track
# N1 and N2 cross the axis, so they take the two tracks next to the rows in
# opposite orders on the two sides, which gives them equal wire. The track
# beyond them stays empty along their span, so each of them has one row and
# no other net beside it.
set track [dict create n {} p {}]
set ntracks [dict create]
foreach rowname {n p} {
    set occupied [list {} {} {}]
    set first [expr {$rowname eq "n" ? "n1" : "n2"}]
    set second [expr {$rowname eq "n" ? "n2" : "n1"}]
    dict set track $rowname $first 0
    dict set track $rowname $second 1
    lset occupied 0 [list [dict get $span $rowname $first]]
    lset occupied 1 [list [dict get $span $rowname $second]]
    lassign [dict get $span $rowname $first] a b
    lassign [dict get $span $rowname $second] c d
    lset occupied 2 [list [list [expr {min($a, $c)}] [expr {max($b, $d)}]]]
    set units {}
    set done {n1 n2}
    foreach pair $pairs {
        if {[dict exists $span $rowname [lindex $pair 0]] && [dict exists $span $rowname [lindex $pair 1]]} {
            lappend units $pair
            lappend done {*}$pair
        }
    }
    foreach net [dict keys [dict get $span $rowname]] {
        if {$net ni $done} {lappend units [list $net]}
    }
    set keyed [lmap unit $units {list [lindex [dict get $span $rowname [lindex $unit 0]] 0] $unit}]
    foreach entry [lsort -real -index 0 $keyed] {
        set unit [lindex $entry 1]
        for {set t 0} {1} {incr t} {
            if {$t >= [llength $occupied]} {lappend occupied {}}
            set free 1
            foreach net $unit {
                lassign [dict get $span $rowname $net] lo hi
                foreach interval [lindex $occupied $t] {
                    lassign $interval a b
                    if {$lo < $b + 0.7 && $a < $hi + 0.7} {set free 0}
                }
            }
            if {$free} break
        }
        foreach net $unit {
            lset occupied $t [concat [lindex $occupied $t] [list [dict get $span $rowname $net]]]
            dict set track $rowname $net $t
        }
    }
    dict set ntracks $rowname [llength $occupied]
}

# Stack the rows and the channel
set nheight 0
set pheight 0
dict for {name rowname} $rowof {
    set height [lindex [dict get $cell $name] 2]
    if {$rowname eq "n"} {
        set nheight [expr {max($nheight, $height)}]
    } else {
        set pheight [expr {max($pheight, $height)}]
    }
}
set nrail 0.0
set nbase [expr {$nheight + 0.8}]
set pbase [expr {$nbase + ([dict get $ntracks n] + [dict get $ntracks p] - 1) * $track_pitch}]
set prail [expr {$pbase + 0.8 + $pheight}]
proc track_y {rowname net} {
    global track nbase pbase track_pitch
    set t [dict get $track $rowname $net]
    if {$rowname eq "n"} {
        return [expr {$nbase + $t * $track_pitch}]
    }
    return [expr {$pbase - $t * $track_pitch}]
}

# Place the devices against their rails
set centre [dict create]
dict for {name x} $column {
    lassign [dict get $cell $name] cellname width height cx cy
    if {[dict get $rowof $name] eq "n"} {
        set y [expr {$nrail + $height / 2.0}]
    } else {
        set y [expr {$prail - $height / 2.0}]
    }
    dict set centre $name $y
    box values 0 0 0 0
    getcell $cellname child $cx $cy parent [i $x] [i $y]
    identify $name
}

# Draw the gate bars and the straps
foreach name [dict keys $column] {
    set x [dict get $column $name]
    set y [dict get $centre $name]
    set rowname [dict get $rowof $name]
    lassign [dict get $device $name] model w l count
    foreach terminal [terminals $name] {
        lassign $terminal net dx dy kind ybar half barhalf
        set xs [expr {$x + $dx}]
        set ys [expr {$y + $dy}]
        if {$kind eq "bar"} {
            # Widen the far bar, which alone is under the metal1 minimum area
            set yfar [expr {2 * $y - $ys}]
            rect metal1 [expr {$x - 0.2}] [expr {$yfar - 0.115}] [expr {$x + 0.2}] [expr {$yfar + 0.115}]
            rect metal1 $x [expr {$ys - 0.115}] $xs [expr {$ys + 0.115}]
            rect metal1 [expr {$xs - 0.16}] [expr {$ys - 0.16}] [expr {$xs + 0.16}] [expr {$ys + 0.16}]
        } elseif {$kind eq "raised"} {
            set yb [expr {$y + $ybar}]
            rect metal1 [expr {$x - $half - $barhalf}] [expr {$yb - 0.115}] [expr {$x + $half + $barhalf}] [expr {$yb + 0.115}]
            rect metal1 [expr {$xs - 0.13}] $yb [expr {$xs + 0.13}] $ys
        }
        via $xs $ys
        set toward [expr {$rowname eq "n" ? 1 : -1}]
        if {$dy * $toward < 0 && [lindex [dict get $device $name] 7] eq $net} {
            set yt [expr {$rowname eq "n" ? $nrail : $prail}]
        } else {
            set yt [track_y $rowname $net]
        }
        strap $xs $ys $yt
        via $xs $yt
    }
}

# Draw the tracks
foreach rowname {n p} {
    dict for {net range} [dict get $span $rowname] {
        lassign $range lo hi
        set yt [track_y $rowname $net]
        set h [expr {$track_width / 2.0}]
        rect metal1 [expr {$lo - 0.2}] [expr {$yt - $h}] [expr {$hi + 0.2}] [expr {$yt + $h}]
    }
}

# Draw the links across the channel
# The VCC gates of the clamps link straight up to the VCC rail.
dict for {net x} $link {
    set y1 [track_y n $net]
    set y2 [expr {$net eq "VCC" ? $prail : [track_y p $net]}]
    strap $x $y1 $y2
    via $x $y1
    via $x $y2
}

# Draw the rails over the contacted ring edges
# The p row has one rail for each run of devices on one body, and one n-well
# for each run of one body and oxide.
lassign [dict get $extent n] lo hi
rect metal1 [expr {$lo - 0.6}] [expr {$nrail - 0.16}] [expr {$hi + 0.6}] [expr {$nrail + 0.16}]
set runs {}
set previous {}
foreach entry [lsort -real -index 0 [lmap name [dict keys $column] {
    if {[dict get $rowof $name] ne "p"} continue
    list [dict get $column $name] $name
}]] {
    lassign $entry x name
    lassign [dict get $device $name] model w l count drain gate source body
    set thick [string match *g5v0d10v5 $model]
    if {$previous ne "" && [lindex $previous 0] eq $body && [lindex $previous 1] == $thick} {
        set last [lindex $runs end]
        lset runs end [concat $last $name]
    } else {
        lappend runs [list $body $thick $name]
    }
    set previous [list $body $thick]
}
set rails {}
foreach run $runs {
    lassign $run body thick
    set names [lrange $run 2 end]
    set first [lindex $names 0]
    set last [lindex $names end]
    set x1 [expr {[dict get $column $first] - [lindex [dict get $cell $first] 1] / 2.0}]
    set x2 [expr {[dict get $column $last] + [lindex [dict get $cell $last] 1] / 2.0}]
    set tallest 0
    foreach name $names {set tallest [expr {max($tallest, [lindex [dict get $cell $name] 2])}]}
    set margin [expr {$thick ? 0.475 : 0.265}]
    rect nwell [expr {$x1 - $margin}] [expr {$prail - $tallest - $margin}] [expr {$x2 + $margin}] [expr {$prail + $margin}]
    if {[llength $rails] && [lindex $rails end 0] eq $body} {
        lset rails end 2 $x2
    } else {
        lappend rails [list $body $x1 $x2]
    }
}
foreach rail $rails {
    lassign $rail body x1 x2
    rect metal1 [expr {$x1 - ($x1 < $plo + 1 ? 0.6 : 0)}] [expr {$prail - 0.16}] \
        [expr {$x2 + ($x2 > $phi - 1 ? 0.6 : 0)}] [expr {$prail + 0.16}]
}

# Join the two VDD rails above the p row
set yjoin [expr {$prail + 0.9}]
foreach x [list [expr {$plo - 0.4}] [expr {$phi + 0.4}]] {
    via $x $prail
    strap $x $prail $yjoin
}
rect metal2 [expr {$plo - 0.5}] [expr {$yjoin - 0.15}] [expr {$phi + 0.5}] [expr {$yjoin + 0.15}]

# Name the inner nets on their tracks
foreach rowname {n p} {
    dict for {net range} [dict get $span $rowname] {
        if {$net in {HO LO EN SIGN VCC VDD VSS}} continue
        set x [expr {[lindex $range 0] - 0.1}]
        set y [track_y $rowname $net]
        box values [i [expr {$x - 0.05}]] [i [expr {$y - 0.05}]] [i [expr {$x + 0.05}]] [i [expr {$y + 0.05}]]
        label $net c metal1
    }
}

# Label the ports in the order of the schematic
proc track_end {net} {
    global span
    lassign [dict get $span n $net] lo hi
    return [list [expr {$lo - 0.1}] [track_y n $net]]
}
port_label HO {*}[track_end HO] 1
port_label LO {*}[track_end LO] 2
port_label EN {*}[track_end EN] 3
port_label SIGN {*}[track_end SIGN] 4
foreach rail $rails {
    lassign $rail body x1
    if {![info exists railend($body)]} {set railend($body) [expr {$x1 + 0.1}]}
}
port_label VCC $railend(VCC) $prail 5
port_label VDD $railend(VDD) $prail 6
port_label VSS 0 $nrail 7

# Flatten the devices into the cell
# The thick-oxide marker of neighbouring devices only merges in one cell.
cellname rename phdet phdet_devices
flatten phdet
load phdet
cellname delete phdet_devices

# Write the layout
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "phdet: %.2f um by %.2f um, %.0f um2, %d and %d tracks" $width $height \
    [expr {$width * $height}] [dict get $ntracks n] [dict get $ntracks p]]
file mkdir build/layout
gds write build/layout/phdet.gds
puts "phdet: wrote build/layout/phdet.gds"
quit -noprompt
