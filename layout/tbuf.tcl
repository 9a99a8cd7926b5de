# Output buffer layout

# Stages in signal order
# Widths and lengths are those of the circuit file. PMOS fingers are at
# most 3.75 um and NMOS fingers at most 3 um, so the rows stay low.
#   stage  name  model           w      l    fingers  drain  gate
set stages {
    1  xp1  pfet_g5v0d10v5  1.25   0.5  1   n1   in
    1  xn1  nfet_g5v0d10v5  0.5    0.5  1   n1   in
    2  xp2  pfet_g5v0d10v5  3.75   0.5  1   n2   n1
    2  xn2  nfet_g5v0d10v5  1.5    0.5  1   n2   n1
    3  xp3  pfet_g5v0d10v5  15     0.5  4   n3   n2
    3  xn3  nfet_g5v0d10v5  6      0.5  2   n3   n2
    4  xp4  pfet_g5v0d10v5  60     0.5  16  out  n3
    4  xn4  nfet_g5v0d10v5  24     0.5  8   out  n3
}

# Rules and pitches (um)
# The finger pitch and gate pad offsets are those that the kit's generator
# draws for l = 0.5 um. The guard ring is 0.29 um wide about the fixed box.
set finger_pitch 0.79
set gate_offset {nfet 0.275 pfet 0.32}
set ring_half 0.145
set nwell_overhang 0.475
set stage_gap 0.8
set channel 1.2
set side_margin 2.2
set top_margin 1.0
set bottom_margin 2.2
set bus_width {n1 0.4 n2 0.4 n3 0.6 out 1.2}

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

# Label a port on a small box of one layer
proc port_label {name layer x y index} {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Start the cell
cellname create tbuf
load tbuf
snap internal

# Generate the devices
# PMOS gates are contacted at the bottom and NMOS gates at the top, both
# facing the channel, and each guard ring carries metal1 on its rail side.
puts "tbuf: generating [expr {[llength $stages] / 8}] devices"
set device [dict create]
foreach {stage name model w l count drain gate} $stages {
    set type [string range $model 0 3]
    set parameters [list w [expr {double($w) / $count}] l $l nf $count]
    if {$type eq "pfet"} {
        lappend parameters topc 0 botc 1 viagt 100 viagb 0
    } else {
        lappend parameters topc 1 botc 0 viagt 0 viagb 100
    }
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    lassign [cellname list property $cellname FIXED_BBOX] x1 y1 x2 y2

    # Find the centre of the gate area
    # It sits off the cell's origin, towards the side without gate contacts.
    load $cellname
    box values $x1 $y1 $x2 $y2
    select clear
    select area mv[string range $type 0 0]mos
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    load tbuf
    set offset [expr {($gy1 + $gy2) / 400.0}]

    dict set device $name [list $stage $type $w $count $drain $gate $cellname \
        [expr {$x1 / 200.0}] [expr {$y1 / 200.0 - $offset}] \
        [expr {$x2 / 200.0}] [expr {$y2 / 200.0 - $offset}] $offset]
}

# Find the row heights
# PMOS rings line up at the top rail and NMOS rings at the bottom rail. The
# channel runs between the lowest PMOS well and the highest NMOS ring.
set ytop 0.0
set pdepth 0.0
set nheight 0.0
dict for {name data} $device {
    lassign $data stage type w count drain gate cellname x1 y1 x2 y2
    if {$type eq "pfet"} {
        set pdepth [expr {max($pdepth, $y2 - $y1 + 2 * $ring_half)}]
    } else {
        set nheight [expr {max($nheight, $y2 - $y1 + 2 * $ring_half)}]
    }
}
set ybottom [expr {$ytop - $pdepth - $nwell_overhang + $ring_half - $channel - $nheight}]
set nwell_bottom [expr {$ytop - $pdepth - $nwell_overhang + $ring_half}]
set ybus [expr {($nwell_bottom + $ybottom + $nheight) / 2.0}]

# Place the stages from left to right
# Each device is placed by the centre of its gate area, and its box is kept
# relative to that centre.
set x 0.0
set place [dict create]
foreach stage {1 2 3 4} {
    set width 0.0
    dict for {name data} $device {
        lassign $data s type w count drain gate cellname x1 y1 x2 y2
        if {$s == $stage} {set width [expr {max($width, $x2 - $x1 + 2 * $ring_half)}]}
    }
    set xc [expr {$x + $width / 2.0}]
    dict for {name data} $device {
        lassign $data s type w count drain gate cellname x1 y1 x2 y2
        if {$s != $stage} continue
        if {$type eq "pfet"} {
            set yc [expr {$ytop - $ring_half - $y2}]
        } else {
            set yc [expr {$ybottom + $ring_half - $y1}]
        }
        box values 0 0 0 0
        getcell $cellname child 0 [i [lindex $data 11]] parent [i $xc] [i $yc]
        identify $name
        dict set place $name [list $xc $yc]
    }
    set x [expr {$x + $width + $stage_gap}]
}
set xright [expr {$x - $stage_gap}]

# Wire each stage
# Sources run straight out on metal1 to the guard ring's rail side. Drains
# leave on metal2 across the gate bar to the stage's bus in the channel, and
# the gates of a stage meet on a metal1 link left of its fingers, where the
# previous bus ends.
set link [dict create]
set busspan [dict create]
foreach stage {1 2 3 4} {
    set xlink 1e9
    set drainx {}
    foreach name [dict keys $device] {
        lassign [dict get $device $name] s type w count drain gate cellname x1 y1 x2 y2
        if {$s != $stage} continue
        lassign [dict get $place $name] xc yc
        set xlink [expr {min($xlink, $xc - $count / 2.0 * $finger_pitch - 0.5)}]
    }
    foreach name [dict keys $device] {
        lassign [dict get $device $name] s type w count drain gate cellname x1 y1 x2 y2
        if {$s != $stage} continue
        lassign [dict get $place $name] xc yc
        set finger [expr {double($w) / $count}]
        set sign [expr {$type eq "pfet" ? 1 : -1}]
        set yrail [expr {$sign > 0 ? $yc + $y2 : $yc + $y1}]

        # Join the sources to the rail and drop the drains to the bus
        for {set k 0} {$k <= $count} {incr k} {
            set xk [expr {$xc + ($k - $count / 2.0) * $finger_pitch}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$xk - 0.115}] $yc [expr {$xk + 0.115}] $yrail
            } else {
                set yfar [expr {$yc + $sign * ($finger / 2.0 - 0.1)}]
                set ynear [expr {$yc - $sign * ($finger / 2.0 - 0.1)}]
                if {$finger < 0.6} {
                    set yfar [expr {$yc + 0.16}]
                    set ynear [expr {$yc - 0.16}]
                }
                rect via1 [expr {$xk - 0.16}] $yfar [expr {$xk + 0.16}] $ynear
                rect metal2 [expr {$xk - 0.2}] $yfar [expr {$xk + 0.2}] $ybus
                lappend drainx $xk
            }
        }

        # Strap the gate pads and run the bar to the link
        set ygate [expr {$yc - $sign * ($finger / 2.0 + [dict get $gate_offset $type])}]
        set xlast [expr {$xc + ($count / 2.0 - 0.5) * $finger_pitch + 0.23}]
        rect metal1 [expr {$xlink - 0.15}] [expr {$ygate - 0.115}] $xlast [expr {$ygate + 0.115}]
        dict lappend link $stage $ygate
    }

    # Draw the link between the two gate bars
    set ys [dict get $link $stage]
    rect metal1 [expr {$xlink - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xlink + 0.15}] [tcl::mathfunc::max {*}$ys]
    dict set link $stage $xlink
    dict set busspan $stage [list [expr {[tcl::mathfunc::min {*}$drainx] - 0.2}] [expr {[tcl::mathfunc::max {*}$drainx] + 0.2}]]
}

# Draw the buses in the channel
# Each bus reaches on to the next stage's link, where a via drops to the gate.
foreach stage {1 2 3 4} net {n1 n2 n3 out} {
    lassign [dict get $busspan $stage] lo hi
    if {$stage < 4} {
        set xnext [dict get $link [expr {$stage + 1}]]
        set hi [expr {max($hi, $xnext + 0.16)}]
        rect via1 [expr {$xnext - 0.16}] [expr {$ybus - 0.16}] [expr {$xnext + 0.16}] [expr {$ybus + 0.16}]
    }
    set half [expr {[dict get $bus_width $net] / 2.0}]
    rect metal2 $lo [expr {$ybus - $half}] $hi [expr {$ybus + $half}]
}

# Draw the deep n-well with its ring
# The PMOS row shares one n-well with the ring, so the rest of the well is a
# single p-well, which the NMOS guard rings tie to VGND.
set wx1 [expr {-$side_margin}]
set wx2 [expr {$xright + $side_margin}]
set wy1 [expr {$ybottom - $bottom_margin}]
set wy2 [expr {$ytop + $top_margin}]
box values [i $wx1] [i $wy1] [i $wx2] [i $wy2]
sky130::mvdeep_nwell_draw
rect nwell $wx1 $nwell_bottom $wx2 $wy2
set area [expr {($wx2 - $wx1) * ($wy2 - $wy1)}]
set perimeter [expr {2 * ($wx2 - $wx1 + $wy2 - $wy1)}]
puts [format "tbuf: deep n-well %.2f um by %.2f um, area %.1f um2, perimeter %.1f um" \
    [expr {$wx2 - $wx1}] [expr {$wy2 - $wy1}] $area $perimeter]

# Cover the well ring with metal1
set rx1 [expr {$wx1 - 0.03}]
set ry1 [expr {$wy1 - 0.03}]
set rx2 [expr {$wx2 + 0.03}]
set ry2 [expr {$wy2 + 0.03}]
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 $ry1 $rx1 $ry2 $rx2 $ry2] {
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect viali [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}]
}
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx1 $ry2 $rx2 $ry1 $rx2 $ry2] {
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect viali [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}]
}

# Tap the substrate beside the well
# Nothing else in the cell reaches the substrate, so without this tap its
# node would float in the extraction. The level above ties VSUB to VSS.
set xtap [expr {$wx1 - 1.75}]
set ytap1 [expr {$ybottom}]
set ytap2 [expr {$ybottom + 3.0}]
rect locali [expr {$xtap - 0.085}] $ytap1 [expr {$xtap + 0.085}] $ytap2
rect mvpsc [expr {$xtap - 0.085}] [expr {$ytap1 + 0.3}] [expr {$xtap + 0.085}] [expr {$ytap2 - 0.3}]
rect mvpsd [expr {$xtap - 0.185}] [expr {$ytap1 - 0.1}] [expr {$xtap + 0.185}] [expr {$ytap2 + 0.1}]
rect viali [expr {$xtap - 0.085}] [expr {$ytap1 + 0.3}] [expr {$xtap + 0.085}] [expr {$ytap2 - 0.3}]
rect metal1 [expr {$xtap - 0.15}] $ytap1 [expr {$xtap + 0.15}] $ytap2

# Draw the rails
# VPWR fills from the PMOS rings up to the well ring, and VGND widens the
# NMOS rings downward, each about 1 um for the output stage's edge current.
rect metal1 $wx1 [expr {$ytop - 2 * $ring_half}] $wx2 $ry2
set yrail [expr {$ybottom - 0.7}]
rect metal1 0 $yrail $xright [expr {$ybottom + 2 * $ring_half}]

# Label the ports in the order of the schematic
port_label in metal1 [dict get $link 1] $ybus 1
port_label out metal2 [expr {[lindex [dict get $busspan 4] 1] - 0.3}] $ybus 2
port_label vpwr metal1 [expr {$xright / 2.0}] [expr {$ytop + 0.2}] 3
port_label vgnd metal1 [expr {$xright / 2.0}] [expr {$yrail + 0.3}] 4
port_label vsub metal1 $xtap [expr {($ytap1 + $ytap2) / 2.0}] 5

# Name the inner nets on their buses
foreach stage {1 2 3} net {n1 n2 n3} {
    box values [i [expr {[lindex [dict get $busspan $stage] 0] + 0.1}]] [i [expr {$ybus - 0.1}]] \
        [i [expr {[lindex [dict get $busspan $stage] 0] + 0.3}]] [i [expr {$ybus + 0.1}]]
    label $net c metal2
}

# Flatten the devices into the cell
# The thick-oxide marker of neighbouring devices only merges in one cell.
cellname rename tbuf tbuf_devices
flatten tbuf
load tbuf
cellname delete tbuf_devices

# Write the layout
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "tbuf: %.2f um by %.2f um, %.1f um2" $width $height [expr {$width * $height}]]
file mkdir build/layout
gds write build/layout/tbuf.gds
puts "tbuf: wrote build/layout/tbuf.gds"
quit -noprompt
