# Level-shifter core layout

# Devices of the edge driver
# Widths and lengths are those of the circuit files. A device of several
# fingers shares its width equally among them, and a resistor of several
# segments shares its length. Each block has a table of its own, because the
# resend and the latch use the same device names.
#   name  model             w     l     fingers  drain  gate  source  body
set edge_devices {
    xp0   pfet_01v8         12    0.15  2   m     in    vdd   vdd
    xn0   nfet_01v8         6     0.15  2   m     in    vss   vss
    xpt   pfet_01v8         6     0.15  1   rin   a1    m     vdd
    xnt   nfet_01v8         3     0.15  1   rin   a1b   m     vss
    xprr1 pfet_01v8         4     0.15  1   rr1   a1b   vdd   vdd
    xprr2 pfet_01v8         4     0.15  1   rin   m     rr1   vdd
    xnrr2 nfet_01v8         2     0.15  1   rin   m     rr2   vss
    xnrr1 nfet_01v8         2     0.15  1   rr2   a1    vss   vss
    xpf2  pfet_01v8         24    0.15  4   ff1   a2    vdd   vdd
    xpf1  pfet_01v8         24    0.15  4   fin   m     ff1   vdd
    xnf1  nfet_01v8         8     0.15  2   fin   m     ff2   vss
    xnf2  nfet_01v8         8     0.15  2   ff2   a2b   vss   vss
    xpfr  pfet_01v8         4     0.15  1   fin   a2b   m     vdd
    xnfr  nfet_01v8         2     0.15  1   fin   a2    m     vss
    xpr   pfet_01v8         36    0.15  6   pr    rin   vdd   vdd
    xpcr  pfet_g5v0d10v5    72    0.5   12  vr    vss   pr    vdd
    xncr  nfet_g5v0d10v5    24    0.5   4   vr    vdd   nr    vss
    xnr   nfet_01v8         12    0.15  2   nr    rin   vss   vss
    xpf   pfet_01v8         36    0.15  6   pf    fin   vdd   vdd
    xpcf  pfet_g5v0d10v5    72    0.5   12  vf    vss   pf    vdd
    xncf  nfet_g5v0d10v5    24    0.5   4   vf    vdd   nf    vss
    xnf   nfet_01v8         12    0.15  2   nf    fin   vss   vss
}

# Devices of the resend
#   name  model             w     l     fingers  drain  gate  source  body
set resend_devices {
    xpi   pfet_01v8         0.84  0.15  1   inb   in    vdd   vdd
    xni   nfet_01v8         0.42  0.15  1   inb   in    vss   vss
    xpd1  pfet_01v8         1     0.5   1   d1    in    vdd   vdd
    xnd1  nfet_01v8         0.42  0.5   1   d1    in    vss   vss
    xcd1  nfet_01v8         2     1     1   vss   d1    vss   vss
    xpd2  pfet_01v8         0.84  0.15  1   d2    d1    vdd   vdd
    xnd2  nfet_01v8         0.42  0.15  1   d2    d1    vss   vss
    xne1  nfet_01v8         3     0.15  1   tm    in    e1    vss
    xne2  nfet_01v8         3     0.15  1   e1    d1    vss   vss
    xne3  nfet_01v8         3     0.15  1   tm    inb   e3    vss
    xne4  nfet_01v8         3     0.15  1   e3    d2    vss   vss
    xrc   res_high_po_0p35  0.35  36    12  vdd   -     tm    vss
    xct   nfet_01v8         2     1.2   1   vss   tm    vss   vss
    xpq1  pfet_01v8         1     0.15  1   q1b   tm    vdd   vdd
    xnq1  nfet_01v8         0.42  0.15  1   q1b   tm    vss   vss
    xpq2  pfet_01v8         0.84  0.15  1   q1    q1b   vdd   vdd
    xnq2  nfet_01v8         0.42  0.15  1   q1    q1b   vss   vss
    xpq7  pfet_01v8         0.84  0.15  1   q1c   q1    vdd   vdd
    xnq7  nfet_01v8         0.42  0.15  1   q1c   q1    vss   vss
    xpq3  pfet_01v8         2     0.15  1   q2b   q1    vdd   vdd
    xnq3  nfet_01v8         0.42  0.5   1   q2b   q1    vss   vss
    xcq2  nfet_01v8         1     4.5   1   vss   q2b   vss   vss
    xpq4  pfet_01v8         0.84  0.15  1   q2    q2b   vdd   vdd
    xnq4  nfet_01v8         0.42  0.15  1   q2    q2b   vss   vss
    xpq5  pfet_01v8         2     0.15  1   q3b   q2    vdd   vdd
    xnq5  nfet_01v8         0.42  0.5   1   q3b   q2    vss   vss
    xcq3  nfet_01v8         1     9     1   vss   q3b   vss   vss
    xpq6  pfet_01v8         0.84  0.15  1   q3    q3b   vdd   vdd
    xnq6  nfet_01v8         0.42  0.15  1   q3    q3b   vss   vss
    xpa1  pfet_01v8         2     0.15  1   a1x   q1c   vdd   vdd
    xpa2  pfet_01v8         2     0.15  1   a1    q3    a1x   vdd
    xna1  nfet_01v8         0.84  0.15  1   a1    q1c   vss   vss
    xna2  nfet_01v8         0.84  0.15  1   a1    q3    vss   vss
    xpa3  pfet_01v8         2     0.15  1   a1b   a1    vdd   vdd
    xna3  nfet_01v8         1     0.15  1   a1b   a1    vss   vss
    xpb1  pfet_01v8         2     0.15  1   a2x   q2b   vdd   vdd
    xpb2  pfet_01v8         2     0.15  1   a2    q3    a2x   vdd
    xnb1  nfet_01v8         0.84  0.15  1   a2    q2b   vss   vss
    xnb2  nfet_01v8         0.84  0.15  1   a2    q3    vss   vss
    xpb3  pfet_01v8         2     0.15  1   a2b   a2    vdd   vdd
    xnb3  nfet_01v8         1     0.15  1   a2b   a2    vss   vss
}

# Devices of the floating mirrors and the latch
#   name  model             w     l     fingers  drain  gate  source  body
set float_devices {
    xrb   res_high_po_0p35  0.35  1200  40  fvdd  -     vb    fvss
    xbc   nfet_g5v0d10v5    20    0.5   4   vb    vb    rep   fvss
    xbd   nfet_g5v0d10v5    10    0.5   2   rep   rep   fvss  fvss
    xbcap nfet_g5v0d10v5    20    10    2   fvss  vb    fvss  fvss
    xnda  nfet_g5v0d10v5    10    0.5   2   a     a     fvss  fvss
    xnoa  nfet_g5v0d10v5    10    0.5   2   na    a     fvss  fvss
    xkna  pfet_g5v0d10v5    0.42  0.5   1   na    fvss  fvdd  fvdd
    xcga  nfet_g5v0d10v5    20    0.5   4   pda   vb    a     fvss
    xpda  pfet_g5v0d10v5    20    0.5   4   pda   pda   fvdd  fvdd
    xpoa  pfet_g5v0d10v5    20    0.5   4   pa    pda   fvdd  fvdd
    xkpa  nfet_g5v0d10v5    0.42  1     1   pa    fvdd  fvss  fvss
    xndb  nfet_g5v0d10v5    10    0.5   2   b     b     fvss  fvss
    xnob  nfet_g5v0d10v5    10    0.5   2   nb    b     fvss  fvss
    xknb  pfet_g5v0d10v5    0.42  0.5   1   nb    fvss  fvdd  fvdd
    xcgb  nfet_g5v0d10v5    20    0.5   4   pdb   vb    b     fvss
    xpdb  pfet_g5v0d10v5    20    0.5   4   pdb   pdb   fvdd  fvdd
    xpob  pfet_g5v0d10v5    20    0.5   4   pb    pdb   fvdd  fvdd
    xkpb  nfet_g5v0d10v5    0.42  1     1   pb    fvdd  fvss  fvss

    xdv1  nfet_g5v0d10v5    0.42  2     1   fvdd  fvdd  d     fvss
    xdv2  nfet_g5v0d10v5    0.42  2     1   d     d     fvss  fvss
    xsn   nfet_g5v0d10v5    0.42  1.21  1   x1    d     fvss  fvss
    xsh   nfet_g5v0d10v5    0.42  3.6   1   x1    d     h     fvss
    xhs   nfet_g5v0d10v5    0.42  0.5   1   h     porb  fvss  fvss
    xld   res_high_po_0p35  0.35  600   20  fvdd  -     x1    fvss
    xcx1  pfet_g5v0d10v5    2     2     1   fvdd  x1    fvdd  fvdd
    xcpor nfet_g5v0d10v5    2     2     1   fvss  porb  fvss  fvss
    xpp2  pfet_g5v0d10v5    1     0.5   1   porb  x1    fvdd  fvdd
    xnp2  nfet_g5v0d10v5    1     0.5   1   porb  x1    fvss  fvss
    xpia  pfet_g5v0d10v5    2     0.5   1   nai   na    fvdd  fvdd
    xnia  nfet_g5v0d10v5    0.42  0.5   1   nai   na    fvss  fvss
    xpib  pfet_g5v0d10v5    2     0.5   1   nbi   nb    fvdd  fvdd
    xnib  nfet_g5v0d10v5    0.42  0.5   1   nbi   nb    fvss  fvss
    xcn1  nfet_g5v0d10v5    1     0.5   1   bk    nai   c1    fvss
    xcn2  nfet_g5v0d10v5    1     0.5   1   c1    nbi   fvss  fvss
    xcp1  nfet_g5v0d10v5    1     0.5   1   bk    pa    c2    fvss
    xcp2  nfet_g5v0d10v5    1     0.5   1   c2    pb    fvss  fvss
    xbk   pfet_g5v0d10v5    0.42  2     1   bk    fvss  fvdd  fvdd
    xbkc  nfet_g5v0d10v5    2     2     1   fvss  bk    fvss  fvss
    xpk1  pfet_g5v0d10v5    1     0.5   1   bkb   bk    fvdd  fvdd
    xnk1  nfet_g5v0d10v5    1     0.5   1   bkb   bk    fvss  fvss
    xpk2  pfet_g5v0d10v5    4     0.5   2   allow bkb   fvdd  fvdd
    xnk2  nfet_g5v0d10v5    2     0.5   1   allow bkb   fvss  fvss
    xpe1  pfet_g5v0d10v5    1     0.5   1   enb   porb  fvdd  fvdd
    xpe2  pfet_g5v0d10v5    1     0.5   1   enb   allow fvdd  fvdd
    xne1  nfet_g5v0d10v5    2     0.5   1   enb   porb  e1    fvss
    xne2  nfet_g5v0d10v5    2     0.5   1   e1    allow fvss  fvss
    xpe3  pfet_g5v0d10v5    6     0.5   2   en    enb   fvdd  fvdd
    xne3  nfet_g5v0d10v5    3     0.5   1   en    enb   fvss  fvss
    xpf1  pfet_g5v0d10v5    1     0.5   1   naf   nai   fvdd  fvdd
    xnf1  nfet_g5v0d10v5    0.42  1.5   1   naf   nai   fvss  fvss
    xpf2  pfet_g5v0d10v5    1     0.5   1   paf   pa    fvdd  fvdd
    xnf2  nfet_g5v0d10v5    0.42  1.5   1   paf   pa    fvss  fvss
    xps1  pfet_g5v0d10v5    1     0.5   1   setb  nai   fvdd  fvdd
    xps2  pfet_g5v0d10v5    0.42  0.5   1   setb  pb    fvdd  fvdd
    xps3  pfet_g5v0d10v5    1     0.5   1   setb  en    fvdd  fvdd
    xps4  pfet_g5v0d10v5    1     0.5   1   setb  naf   fvdd  fvdd
    xns1  nfet_g5v0d10v5    4     0.5   1   setb  en    s1    fvss
    xns2  nfet_g5v0d10v5    4     0.5   1   s1    nai   s2    fvss
    xns3  nfet_g5v0d10v5    4     0.5   1   s2    pb    s3    fvss
    xns4  nfet_g5v0d10v5    4     0.5   1   s3    naf   fvss  fvss
    xpr1  pfet_g5v0d10v5    0.42  0.5   1   rstb  pa    fvdd  fvdd
    xpr2  pfet_g5v0d10v5    1     0.5   1   rstb  nbi   fvdd  fvdd
    xpr3  pfet_g5v0d10v5    1     0.5   1   rstb  en    fvdd  fvdd
    xpr4  pfet_g5v0d10v5    1     0.5   1   rstb  paf   fvdd  fvdd
    xnr1  nfet_g5v0d10v5    4     0.5   1   rstb  en    r1    fvss
    xnr2  nfet_g5v0d10v5    4     0.5   1   r1    pa    r2    fvss
    xnr3  nfet_g5v0d10v5    4     0.5   1   r2    nbi   r3    fvss
    xnr4  nfet_g5v0d10v5    4     0.5   1   r3    paf   fvss  fvss
    xpq1  pfet_g5v0d10v5    2     0.5   1   q     setb  fvdd  fvdd
    xpq2  pfet_g5v0d10v5    2     0.5   1   q     qb    fvdd  fvdd
    xnq1  nfet_g5v0d10v5    3     0.5   1   q     setb  q1    fvss
    xnq2  nfet_g5v0d10v5    3     0.5   1   q1    qb    fvss  fvss
    xpb1  pfet_g5v0d10v5    2     0.5   1   qb    rstb  fvdd  fvdd
    xpb2  pfet_g5v0d10v5    2     0.5   1   qb    q     fvdd  fvdd
    xpb3  pfet_g5v0d10v5    2     0.5   1   qb    porb  fvdd  fvdd
    xnb1  nfet_g5v0d10v5    3     0.5   1   qb    rstb  b1    fvss
    xnb2  nfet_g5v0d10v5    3     0.5   1   b1    q     b2    fvss
    xnb3  nfet_g5v0d10v5    3     0.5   1   b2    porb  fvss  fvss
    xpo   pfet_g5v0d10v5    2     0.5   1   out   qb    fvdd  fvdd
    xno   nfet_g5v0d10v5    1     0.5   1   out   qb    fvss  fvss
}

# Coupling capacitors
# The A pair (xca) sits left of the axis and the B pair (xcb) right of it.
# The first of each pair is driven from below and the second faces the
# floating block above.
#   name  w   l
set capacitors {
    xca1  10  10
    xca2  10  10
    xcb1  10  10
    xcb2  10  10
}

# Placement
# Each row lists its centre group from left to right, then levels outward
# from the axis: the gap before the level, the left group and the right group,
# both listed from the axis outward. A and B sides mirror each other. The n
# row (NMOS) and the p row (PMOS) face a routing channel, and the u row holds
# the tall devices under the n row, across a channel of its own. A number in
# a group is a space in microns.
# The resend is a block of its own under the edge driver, with a short channel,
# because wire on its timing nets lengthens its delays. The spaces in its p row
# hold each PMOS over the NMOS on the same net, and those in the edge driver's
# centre leave room for the nets that go down to the resend. The blank and
# enable gates stand on the axis between the mirrored blank detectors, and the
# devices that a pulse from the far side gates stand next to them, because
# wire on those nets delays the blank and the pulses.
set resend_rows {
    n {{xnq6 xcq3 xnq5 xnq4 xcq2 xnq3 xnb1 xnb2 xnb3 xna3 xna2 xna1 xnq7 xnq2 xrc xnq1 xne1
        xne3 xct xne4 xne2 xnd2 xcd1 xnd1 xni}}
    p {{xpq6 8.03 xpq5 0.35 xpq4 8.03 xpq3 0.35 xpb1 xpb2 xpb3 xpa3 xpa2 xpa1 xpq7 xpq2 11.33
        xpq1 12.75 xpd2 3.03 xpd1 xpi}}
}
set edge_rows {
    n {{xnrr1 0.6 xnrr2 0.6 xnt 0.6 xn0 0.6 xnf1 0.6 xnf2 0.6 xnfr}
       {0.6 {xnr} {xnf}}
       {3 {xncr} {xncf}}}
    p {{xprr1 0.6 xprr2 0.6 xpt 0.6 xp0 0.6 xpf1 0.6 xpf2 0.6 xpfr}
       {0.6 {xpr} {xpf}}
       {3 {xpcr} {xpcf}}}
}
set float_rows {
    n {{xne3 xne1 xne2 xnk2 xnk1 xbkc}
       {0.6 {xcn1 xns3 xns4 xnf1 xcn2 xns2 xns1 xnia} {xcp1 xnr2 xnr4 xnf2 xcp2 xnr3 xnr1 xnib}}
       {0.6 {xkpa xnoa xnda xcga} {xkpb xnob xndb xcgb}}
       {0.6 {xbc xbd} {xnq1 xnq2 xno xnb3 xnb2 xnb1 xsn xsh xhs xcpor xnp2}}}
    p {{xpe3 xpe1 xpe2 xpk2 xpk1 xbk}
       {0.6 {xps2 xpf1 xps4 xps1 xps3 xpia} {xpr1 xpf2 xpr4 xpr2 xpr3 xpib}}
       {0.6 {xkna xpoa xpda} {xknb xpob xpdb}}
       {0.6 {} {xpq1 xpq2 xpo xpb3 xpb2 xpb1 xcx1 xpp2}}}
    u {{xbcap xrb xld xdv1 xdv2}}
}

# Inner nets of the sub-blocks, labelled by their flattened names
set resend_inner {
    xrs  {inb d1 d2 tm e1 e3 q1b q1 q1c q2b q2 q3b q3 a1x a2x}
}
set edge_inner {
    xdrv {m rin fin rr1 rr2 ff1 ff2 pr pf nr nf}
}
set float_inner {
    xfm  {vb rep pda pdb}
    xsr  {d x1 h porb nai nbi c1 c2 bk bkb allow enb e1 en naf paf setb s1 s2 s3
          rstb r1 r2 r3 q qb q1 b1 b2}
}

# Inner nets of the core, labelled so the own extraction keeps their names
set core_nets {a b na pa nb pb a1 a1b a2 a2b}

# Body rails of the rows
set resend_rails {n vss p vdd}
set edge_rails {n vss p vdd}
set float_rails {n fvss p fvdd u fvss}

# Nets routed on mirrored tracks
set pairs {{vr vf} {pr pf} {nr nf} {a b} {na nb} {pa pb} {pda pdb} {nai nbi} {naf paf} {c1 c2}}

# Nets that leave a block, and their direction
set resend_exits {in up vdd up vss up a1 up a1b up a2 up a2b up}
set edge_exits {vr up vf up in down vdd down vss down a1 down a1b down a2 down a2b down}
set float_exits {a down b down fvdd up}

# Rules and pitches (um)
# The gate offset, the finger pitch less the gate length and the segment
# pitch are those that the kit's generators draw.
set device_gap 0.6
set track_pitch 0.6
set wire 0.32
set gate_offset {nfet 0.275 pfet 0.32}
set finger_extra {01v8 0.33 g5v0d10v5 0.29}
set segment_pitch 0.83
set well_margin 4.0
set capacitor_pitch 14.0
set plate_wire 1.0
set join_pitch 0.8
set link_room 3.0
set well_spacing 1.27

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

# Paint a square contact centred on a point
proc via {type x y} {
    set half [dict get {via1 0.16 via2 0.2 via3 0.2} $type]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a wire between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Step from metal2 up to metal3 or metal4
# Stacked cuts are avoided, so the second via sits 0.6 um further along.
proc rise {x y layer direction} {
    set step [expr {$direction eq "up" ? 0.6 : -0.6}]
    via via2 $x $y
    if {$layer eq "metal3"} {return $y}
    set y2 [expr {$y + $step}]
    wire metal3 $x $y $x $y2 0.4
    via via3 $x $y2
    return $y2
}

# Generate a device cell and record its size
proc generate {name id} {
    global device cell rowof
    lassign [dict get $device $name] model w l count
    if {[string match res_* $model]} {
        set parameters [list w $w l [expr {$l / $count}] nx $count hv_guard 1]
    } else {
        set finger [expr {$w / $count}]
        if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
            error "$name: width $w does not split into $count fingers on the grid"
        }
        set parameters [list w $finger l $l nf $count]
    }


    # Contact the guard ring on the channel side, where the rail runs
    if {[dict get $rowof $name] ne "p"} {
        lappend parameters viagt 100 viagb 0
    } else {
        lappend parameters viagb 100 viagt 0
    }
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    dict set cell $name [list $cellname {*}[cellname list property $cellname FIXED_BBOX] $id]
}

# Size of a generated cell in microns
proc size {name} {
    global cell
    lassign [dict get $cell $name] cellname x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Place a generated cell with its centre at a point
proc place {name x y} {
    global cell
    lassign [dict get $cell $name] cellname x1 y1 x2 y2 id
    box values 0 0 0 0
    getcell $cellname child [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] parent [i $x] [i $y]
    identify $id
}

# Place the devices of one row
# Returns each device's centre and the side of its gate strap, which is the
# ring edge away from the axis on the right side and the left edge elsewhere.
proc place_row {row} {
    global device_gap
    set placed [dict create]
    set center [lindex $row 0]
    set total [expr {-$device_gap}]
    foreach name $center {
        if {[string is double -strict $name]} {
            set total [expr {$total + $name}]
        } else {
            set total [expr {$total + [lindex [size $name] 0] + $device_gap}]
        }
    }
    set x [expr {-$total / 2.0}]
    foreach name $center {
        if {[string is double -strict $name]} {
            set x [expr {$x + $name}]
            continue
        }
        set width [lindex [size $name] 0]
        dict set placed $name [list [expr {$x + $width / 2.0}] left]
        set x [expr {$x + $width + $device_gap}]
    }
    set reach [expr {$total / 2.0}]
    foreach level [lrange $row 1 end] {
        lassign $level gap left right
        set widest $reach
        foreach side {left right} group [list $left $right] sign {-1 1} {
            set x [expr {$reach + $gap}]
            foreach name $group {
                if {[string is double -strict $name]} {
                    set x [expr {$x + $name}]
                    continue
                }
                set width [lindex [size $name] 0]
                dict set placed $name [list [expr {$sign * ($x + $width / 2.0)}] $side]
                set x [expr {$x + $width + $device_gap}]
            }
            set widest [expr {max($widest, $x - $device_gap)}]
        }
        set reach $widest
    }
    return $placed
}

# List the terminals of a device relative to its centre
# A contact is {net dx contact dy}, a gate is {net dx gate {dy fingers ...}}.
# Fingers alternate source and drain columns. Thin-oxide gates shorter than
# 0.26 um take their contacts alternately at the bottom and the top, so both
# gate bars are drawn and the strap joins them.
proc terminals {name side} {
    global device gate_offset finger_extra segment_pitch
    lassign [dict get $device $name] model w l count drain gate source body
    lassign [size $name] width height
    if {[string match res_* $model]} {
        set yend [expr {$l / $count / 2.0 + 1.0}]
        set first [expr {-($count - 1) / 2.0 * $segment_pitch}]
        set ylast [expr {$count % 2 ? $yend : -$yend}]
        return [list [list $drain $first contact -$yend] [list $source [expr {-$first}] contact $ylast]]
    }
    set result {}
    set flavour [expr {[string match *01v8 $model] ? "01v8" : "g5v0d10v5"}]
    set pitch [expr {$l + [dict get $finger_extra $flavour]}]
    for {set k 0} {$k <= $count} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        lappend result [list $net [expr {($k - $count / 2.0) * $pitch}] contact 0.0]
    }
    set ygate [expr {$w / $count / 2.0 + [dict get $gate_offset [string range $model 0 3]]}]
    set interleaved [expr {$flavour eq "01v8" && $count > 1 && $l < 0.26}]
    set bars [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set xf [expr {($k + 0.5 - $count / 2.0) * $pitch}]
        foreach sign {1 -1} {
            if {!$interleaved || $sign == ($k % 2 ? 1 : -1)} {
                dict lappend bars [expr {$sign * $ygate}] $xf
            }
        }
    }
    set xstrap [expr {($side eq "right" ? 1 : -1) * $width / 2.0}]
    lappend result [list $gate $xstrap gate $bars]
    return $result
}

# Draw one terminal strap down or up to its track
# A gate strap starts at the gate bar farthest from the track and joins the
# other bar on its way.
proc draw_strap {x cy dx kind data yt toward} {
    global wire
    set xs [expr {$x + $dx}]
    if {$kind eq "gate"} {
        set ystart ""
        dict for {dy fingers} $data {
            set yb [expr {$cy + $dy}]
            set lo [expr {min($xs, $x + [tcl::mathfunc::min {*}$fingers] - 0.1)}]
            set hi [expr {max($xs, $x + [tcl::mathfunc::max {*}$fingers] + 0.1)}]
            rect metal1 $lo [expr {$yb - 0.115}] $hi [expr {$yb + 0.115}]
            via via1 $xs $yb
            if {$ystart eq "" || $toward * ($yb - $ystart) < 0} {set ystart $yb}
        }
    } else {
        set ystart [expr {$cy + $data}]
        via via1 $xs $ystart
    }
    wire metal2 $xs $ystart $xs $yt $wire
    via via1 $xs $yt
}

# Name the wire that ends at a point with a label just beyond its end
# The label sits on a short stub, clear of the via at the end.
proc name_wire {name x y} {
    rect metal1 [expr {$x - 0.36}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x - 0.2}] [expr {$y + 0.15}]
    box values [i [expr {$x - 0.36}]] [i [expr {$y - 0.1}]] [i [expr {$x - 0.22}]] [i [expr {$y + 0.1}]]
    label $name c metal1
}

# Order packing units by their left end
proc compare_units {span rowname a b} {
    set left_a [lindex [dict get $span $rowname [lindex $a 0]] 0]
    set left_b [lindex [dict get $span $rowname [lindex $b 0]] 0]
    return [expr {$left_a < $left_b ? -1 : ($left_a > $left_b ? 1 : 0)}]
}

# Build one block of rows around routing channels
# Each net has a metal1 track in the channel next to each row that it
# reaches, and metal2 straps run from the device contacts to the tracks. A
# net that reaches two rows joins its tracks with a metal2 link, and a net
# that leaves the block runs out past the rows on metal2.
proc build_block {rows y0 exits rails inner} {
    global track_pitch wire pairs device device_gap core_nets segment_pitch link_room well_spacing

    # Place the rows and collect their straps
    set placed [dict create]
    set straps {}
    set ends [dict create]
    foreach {rowname row} $rows {
        set lo 1e9
        set hi -1e9
        set tallest 0
        dict for {name spot} [place_row $row] {
            lassign $spot x side
            lassign [size $name] width height
            dict set placed $name [list $rowname $x $height]
            set tallest [expr {max($tallest, $height)}]
            set lo [expr {min($lo, $x - $width / 2.0)}]
            set hi [expr {max($hi, $x + $width / 2.0)}]
            foreach terminal [terminals $name $side] {
                if {[lindex $terminal 0] ne "-"} {
                    lappend straps [list $rowname $name $x {*}$terminal]
                }
            }
        }
        dict set ends $rowname [list $lo $hi]
        dict set ends height$rowname $tallest
    }

    # Find the span of each net in each half
    # A net that reaches both rows gets the same span in both halves, so
    # that its link can stand anywhere inside it. The span of a net that is
    # linked or leaves is at least the link room, so that its link finds a
    # place between the straps of its neighbours.
    set span [dict create]
    foreach rowname [dict keys $rows] {dict set span $rowname {}}
    foreach strap $straps {
        lassign $strap rowname name x net dx
        set xs [expr {$x + $dx}]
        if {[dict exists $span $rowname $net]} {
            lassign [dict get $span $rowname $net] lo hi
            dict set span $rowname $net [list [expr {min($lo, $xs)}] [expr {max($hi, $xs)}]]
        } else {
            dict set span $rowname $net [list $xs $xs]
        }
    }
    set halves [dict keys $rows]
    set nets {}
    foreach rowname $halves {lappend nets {*}[dict keys [dict get $span $rowname]]}
    foreach net [lsort -unique $nets] {
        set lo 1e9
        set hi -1e9
        set shared {}
        foreach rowname $halves {
            if {[dict exists $span $rowname $net] && $net ne [dict get $rails $rowname]} {
                lassign [dict get $span $rowname $net] a b
                set lo [expr {min($lo, $a)}]
                set hi [expr {max($hi, $b)}]
                lappend shared $rowname
            }
        }
        if {([llength $shared] > 1 || [dict exists $exits $net]) && $hi - $lo < $link_room} {
            set middle [expr {($lo + $hi) / 2.0}]
            set lo [expr {$middle - $link_room / 2.0}]
            set hi [expr {$middle + $link_room / 2.0}]
        }
        foreach rowname $shared {dict set span $rowname $net [list $lo $hi]}
    }

    # Pack the tracks of each half, mirrored pairs on one track
    # The body rail of each row serves as the track of its own net.
    set tracks [dict create]
    set ntracks [dict create]
    foreach rowname $halves {
        dict set tracks $rowname {}
        set rail [dict get $rails $rowname]
        set units {}
        set done [list $rail]
        foreach pair $pairs {
            lassign $pair first second
            if {[dict exists $span $rowname $first] && [dict exists $span $rowname $second]} {
                lassign [dict get $span $rowname $first] a b
                lassign [dict get $span $rowname $second] lo hi
                if {$lo < $b + 0.7 && $a < $hi + 0.7} continue
                lappend units $pair
                lappend done {*}$pair
            }
        }
        foreach net [dict keys [dict get $span $rowname]] {
            if {$net ni $done} {lappend units [list $net]}
        }
        set occupied {}
        foreach unit [lsort -command [list compare_units $span $rowname] $units] {
            for {set t 0} {1} {incr t} {
                set free 1
                foreach net $unit {
                    lassign [dict get $span $rowname $net] lo hi
                    foreach taken [lindex $occupied $t] {
                        lassign $taken a b
                        if {$lo < $b + 0.7 && $a < $hi + 0.7} {set free 0}
                    }
                }
                if {$free} break
            }
            while {[llength $occupied] <= $t} {lappend occupied {}}
            set list [lindex $occupied $t]
            foreach net $unit {
                lappend list [dict get $span $rowname $net]
                dict set tracks $rowname $net $t
            }
            lset occupied $t $list
        }
        dict set ntracks $rowname [llength $occupied]
    }

    # Stack the rows and tracks
    # Rows meet their channel with their ring edges in line, and their rails
    # run along those edges. An under row hangs below the n row, across a
    # channel of its own.
    set y [dict create]
    set base $y0
    if {"u" in $halves} {
        set urail [expr {$y0 + [dict get $ends heightu]}]
        dict set y u {}
        dict for {net t} [dict get $tracks u] {
            dict set y u $net [expr {$urail + 0.9 + $t * $track_pitch}]
        }
        set base [expr {$urail + 1.8 + ([dict get $ntracks u] - 1) * $track_pitch}]
        dict set y u [dict get $rails u] $urail
        dict set span u [dict get $rails u] [dict get $ends u]
    }
    set nrail [expr {$base + [dict get $ends heightn]}]
    set ybottom [expr {$nrail + 0.9}]
    set ytop [expr {$ybottom + ([dict get $ntracks n] + [dict get $ntracks p] - 1) * $track_pitch + 1.0}]
    set prail [expr {$ytop + 0.9}]
    dict set y n {}
    dict set y p {}
    dict for {net t} [dict get $tracks n] {
        dict set y n $net [expr {$ybottom + $t * $track_pitch}]
    }
    dict for {net t} [dict get $tracks p] {
        dict set y p $net [expr {$ytop - $t * $track_pitch}]
    }
    dict set y n [dict get $rails n] $nrail
    dict set y p [dict get $rails p] $prail
    dict set span n [dict get $rails n] [dict get $ends n]
    dict set span p [dict get $rails p] [dict get $ends p]
    set railof [dict create n $nrail p $prail]
    if {"u" in $halves} {dict set railof u $urail}

    # Draw the devices and the series links of segmented resistors
    dict for {name spot} $placed {
        lassign $spot rowname x height
        set cy [expr {$rowname eq "p" ? $prail + $height / 2.0 : [dict get $railof $rowname] - $height / 2.0}]
        dict set placed $name [list $rowname $x $height $cy]
        place $name $x $cy
        lassign [dict get $device $name] model w l count
        if {[string match res_* $model]} {
            set yend [expr {$l / $count / 2.0 + 1.0}]
            for {set k 0} {$k < $count - 1} {incr k} {
                set xa [expr {$x + ($k - ($count - 1) / 2.0) * $segment_pitch}]
                set ya [expr {$cy + ($k % 2 ? -$yend : $yend)}]
                wire metal1 $xa $ya [expr {$xa + $segment_pitch}] $ya 0.3
            }
        }
    }

    # Merge the n-wells of neighbouring PMOS devices into one rectangle
    # Wells of unequal devices would leave notches beside the shorter one, and
    # wells closer than their spacing rule must be one.
    set row {}
    dict for {name spot} $placed {
        if {[lindex $spot 0] eq "p"} {lappend row [list [lindex $spot 1] $name]}
    }
    set row [lsort -real -index 0 $row]
    set cluster [list [lindex $row 0 1]]
    foreach left $row right [concat [lrange $row 1 end] {{0 ""}}] {
        set a [lindex $left 1]
        set b [lindex $right 1]
        set joined [expr {$b ne "" && [lindex [dict get $device $a] 0] eq [lindex [dict get $device $b] 0]}]
        if {$joined} {
            set edge_a [expr {[lindex $left 0] + [lindex [size $a] 0] / 2.0}]
            set edge_b [expr {[lindex $right 0] - [lindex [size $b] 0] / 2.0}]
            set margin [expr {[string match *01v8 [lindex [dict get $device $a] 0]] ? 0.265 : 0.475}]
            set joined [expr {$edge_b - $edge_a < $well_spacing + 2 * $margin}]
        }
        if {$joined} {
            lappend cluster $b
            continue
        }
        if {[llength $cluster] > 1} {
            set margin [expr {[string match *01v8 [lindex [dict get $device $a] 0]] ? 0.265 : 0.475}]
            set first [lindex $cluster 0]
            set x1 [expr {[lindex [dict get $placed $first] 1] - [lindex [size $first] 0] / 2.0 - $margin}]
            set x2 [expr {[lindex $left 0] + [lindex [size $a] 0] / 2.0 + $margin}]
            set tallest 0
            foreach name $cluster {set tallest [expr {max($tallest, [lindex [size $name] 1])}]}
            rect nwell $x1 [expr {$prail - $margin}] $x2 [expr {$prail + $tallest + $margin}]
        }
        set cluster [list $b]
    }

    # Draw the straps and keep their extents
    set verticals {}
    foreach strap $straps {
        lassign $strap rowname name x net dx kind data
        set cy [lindex [dict get $placed $name] 3]
        set yt [dict get $y $rowname $net]
        draw_strap $x $cy $dx $kind $data $yt [expr {$rowname eq "p" ? -1 : 1}]
        set half [expr {[lindex [dict get $placed $name] 2] / 2.0}]
        lappend verticals [list [expr {$x + $dx}] [expr {min($cy - $half, $yt) - 0.35}] \
            [expr {max($cy + $half, $yt) + 0.35}] $net]
    }

    # Link each net that reaches two halves, and lead out the nets that leave
    # A link or exit stands in the nearest place inside its span that no
    # strap crosses. The second net of a mirrored pair tries the mirror image
    # of the first one's place first. An exit leaves from the outermost half
    # of its net, along that half's link where it has one, or on its own where
    # no place along the link is free.
    set bottom [expr {$y0 - 1.0}]
    set top [expr {$prail + [dict get $ends heightp] + 1.0}]
    set order {}
    foreach pair $pairs {lappend order {*}$pair}
    foreach rowname $halves {lappend order {*}[lsort [dict keys [dict get $y $rowname]]]}
    set chosen [dict create]
    set result [dict create]
    set seen {}
    foreach net $order {
        if {$net in $seen} continue
        lappend seen $net
        set present {}
        foreach rowname {u n p} {
            if {[dict exists $y $rowname $net]} {lappend present $rowname}
        }
        set links {}
        if {"n" in $present && "p" in $present} {lappend links {n p}}
        if {"u" in $present && [llength $present] > 1} {lappend links [list u [lindex $present 1]]}
        set runs {}
        foreach link $links {
            lappend runs [list $link [lmap rowname $link {dict get $y $rowname $net}]]
        }
        if {[dict exists $exits $net]} {
            set up [expr {[dict get $exits $net] eq "up"}]
            set outer [lindex $present [expr {$up ? "end" : 0}]]
            set edge [expr {$up ? $top : $bottom}]
            set index [lsearch -index 0 $runs *$outer*]
            if {$index < 0} {
                lappend runs [list [list $outer] [list [dict get $y $outer $net] $edge] exit]
            } else {
                lassign [lindex $runs $index] link ys
                lset runs $index [list $link [concat $ys $edge] exit]
            }
        }
        while {[llength $runs] > 0} {
            set runs [lassign $runs run]
            lassign $run link ys kind
            set lo -1e9
            set hi 1e9
            foreach rowname $link {
                lassign [dict get $span $rowname $net] a b
                set lo [expr {max($lo, $a)}]
                set hi [expr {min($hi, $b)}]
            }
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            set key [list $net $link]
            set start [expr {($lo + $hi) / 2.0}]
            foreach pair $pairs {
                set mirror [list [lindex $pair 0] $link]
                if {$net eq [lindex $pair 1] && [dict exists $chosen $mirror]} {
                    set start [expr {-[dict get $chosen $mirror]}]
                }
            }
            set x [free_place $start $lo $hi $y1 $y2 $verticals $net]
            if {$x eq ""} {
                set x [free_place $start [expr {$lo - 8.0}] [expr {$hi + 8.0}] $y1 $y2 $verticals $net \
                    [list $link $y $span]]
            }
            if {$x eq "" && $kind eq "exit" && [llength $link] > 1} {
                lappend runs [list $link [lrange $ys 0 1]] \
                    [list [list $outer] [list [dict get $y $outer $net] $edge] exit]
                continue
            }
            if {$x eq ""} {error "no place for the link of $net"}
            foreach rowname $link {
                lassign [dict get $span $rowname $net] a b
                dict set span $rowname $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
                via via1 $x [dict get $y $rowname $net]
            }
            dict set chosen $key $x
            lappend verticals [list $x [expr {$y1 - 0.35}] [expr {$y2 + 0.35}] $net]
            wire metal2 $x $y1 $x $y2 $wire
            if {$kind eq "exit"} {
                dict set result exit $net [list $x [expr {[dict get $exits $net] eq "up" ? $y2 : $y1}]]
            }
        }
    }

    # Draw the tracks and the rails, and name the inner nets
    foreach rowname $halves {
        dict for {net yt} [dict get $y $rowname] {
            lassign [dict get $span $rowname $net] lo hi
            wire metal1 $lo $yt $hi $yt [expr {$net eq [dict get $rails $rowname] ? 0.3 : $wire}]
            dict for {instance nets} $inner {
                if {$net in $nets} {name_wire ${instance}_$net $lo $yt}
            }
            if {$net in $core_nets} {name_wire $net $lo $yt}
        }
    }

    set xs {}
    foreach rowname $halves {lappend xs {*}[dict get $ends $rowname]}
    dict set result box [list [tcl::mathfunc::min {*}$xs] $bottom [tcl::mathfunc::max {*}$xs] $top]
    dict set result tracks $y
    dict set result span $span
    dict set result rails [list $nrail $prail]
    return $result
}

# Find the place nearest a start that no vertical wire of another net comes near
# A place may lie on a vertical wire of its own net. With its tracks given, a
# place may also lie beyond the net's tracks as long as the longer tracks stay
# clear of the other tracks at their heights.
proc free_place {start lo hi y1 y2 verticals net {extend {}}} {
    set candidates {}
    for {set k 0} {$k < 4000} {incr k} {
        set x [expr {round(($start + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.05) * 200) / 200.0}]
        lappend candidates [list [expr {abs($x - $start)}] $x]
    }
    foreach vertical $verticals {
        set x [lindex $vertical 0]
        if {[lindex $vertical 3] eq $net} {lappend candidates [list [expr {abs($x - $start)}] $x]}
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        if {$x < $lo || $x > $hi} continue
        set free 1
        foreach vertical $verticals {
            lassign $vertical xv a b owner
            if {$owner eq $net && abs($xv - $x) < 0.001} continue
            if {abs($xv - $x) < 0.5 && $a < $y2 && $y1 < $b} {
                set free 0
                break
            }
        }
        if {$free && $extend ne ""} {
            lassign $extend link y span
            foreach rowname $link {
                lassign [dict get $span $rowname $net] a b
                set a [expr {min($a, $x)}]
                set b [expr {max($b, $x)}]
                dict for {other yo} [dict get $y $rowname] {
                    if {$other eq $net || $yo != [dict get $y $rowname $net]} continue
                    lassign [dict get $span $rowname $other] c d
                    if {$a < $d + 0.7 && $c < $b + 0.7} {set free 0}
                }
            }
        }
        if {$free} {return $x}
    }
    return ""
}

# Read the device tables and check the rows
# Every device must be placed once, on the rail of its body. Every n-well in
# the deep n-well joins FVDD and every p-well there joins FVSS, so a body on
# another net cannot be drawn in these rows.
set tables [dict create]
foreach block {resend edge float} {
    set device [dict create]
    foreach {name model w l count drain gate source body} [set ${block}_devices] {
        if {[dict exists $device $name]} {error "$name is listed twice"}
        dict set device $name [list $model $w $l $count $drain $gate $source $body]
    }
    set rails [set ${block}_rails]
    set rowof [dict create]
    foreach {rowname row} [set ${block}_rows] {
        set names [lindex $row 0]
        foreach level [lrange $row 1 end] {lappend names {*}[lindex $level 1] {*}[lindex $level 2]}
        foreach name $names {
            if {[string is double -strict $name]} continue
            if {[dict exists $rowof $name]} {error "$name is placed twice"}
            if {![dict exists $device $name]} {error "$name is placed but not in the $block table"}
            dict set rowof $name $rowname
            if {[lindex [dict get $device $name] 7] ne [dict get $rails $rowname]} {
                error "$name: its body is not the rail of its row"
            }
        }
    }
    if {[lsort [dict keys $rowof]] ne [lsort [dict keys $device]]} {
        error "the $block rows and the $block device table list different devices"
    }
    dict set tables $block [list $device $rowof]
}

# Generate the devices of one block
proc generate_block {block} {
    global tables device rowof cell
    lassign [dict get $tables $block] device rowof
    set cell [dict create]
    puts "ls_core: generating [dict size $device] devices"
    foreach name [dict keys $device] {
        generate $name ${block}_$name
    }
}

# Start the cell
cellname create ls_core
load ls_core
snap internal

# Build the resend on the substrate
puts "ls_core: resend"
generate_block resend
set resend [build_block $resend_rows 0.0 $resend_exits $resend_rails $resend_inner]
set resend_top [lindex [dict get $resend box] 3]

# Build the edge driver above it, with a crossing height for each joined net
puts "ls_core: edge driver"
set joined [dict keys $resend_exits]
set gap [expr {2.0 + [llength $joined] * $join_pitch}]
generate_block edge
set edge [build_block $edge_rows [expr {$resend_top + $gap + 1.0}] $edge_exits $edge_rails $edge_inner]

# Join the resend to the edge driver
# Each net crosses the gap on metal3 at a height of its own. A net crosses
# above every net whose resend end stands under its own edge-driver end, so
# that no two metal2 ends meet.
set order {}
while {[llength $order] < [llength $joined]} {
    set next ""
    foreach net $joined {
        if {$net in $order} continue
        set xe [lindex [dict get $edge exit $net] 0]
        set ready 1
        foreach other $joined {
            set xr [lindex [dict get $resend exit $other] 0]
            if {$other ne $net && $other ni $order && abs($xe - $xr) < 0.5} {set ready 0}
        }
        if {$ready} {
            set next $net
            break
        }
    }
    if {$next eq ""} {error "no order of crossings joins the resend to the edge driver"}
    lappend order $next
}
foreach net $order {
    lassign [dict get $resend exit $net] xr yr
    lassign [dict get $edge exit $net] xe ye
    set yc [expr {$resend_top + 1.0 + [lsearch $order $net] * $join_pitch}]
    wire metal2 $xr $yr $xr $yc $wire
    wire metal2 $xe $ye $xe $yc $wire
    if {abs($xe - $xr) > 0.001} {
        via via2 $xr $yc
        via via2 $xe $yc
        wire metal3 $xr $yc $xe $yc 0.4

        # Lengthen a short crossing to the metal3 minimum area
        if {abs($xe - $xr) < 0.3} {
            set xm [expr {($xe + $xr) / 2.0}]
            wire metal3 [expr {$xm - 0.15}] $yc [expr {$xm + 0.15}] $yc 0.4
        }
    }
}
lassign [dict get $edge box] ex1 ey1 ex2 ey2

# Place the coupling capacitors in two mirrored columns
# The centre of the generator's fixed box is the centre of the top plate, so
# each capacitor is placed by its top plate.
puts "ls_core: coupling capacitors"
set plate [dict create]
set capy [expr {$ey2 + 6.0}]
foreach {name w l} $capacitors {
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [cellname list property $cellname FIXED_BBOX] x1 y1 x2 y2
    set half [expr {($y2 - $y1) / 400.0}]
    set column [expr {[string match xca* $name] ? -1 : 1}]
    set level [expr {[string index $name end] - 1}]
    set px [expr {$column * $capacitor_pitch / 2.0}]
    set py [expr {$capy + $level * (2 * $half + 4.0) + $half}]
    box values 0 0 0 0
    getcell $cellname child [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] parent [i $px] [i $py]
    identify $name
    dict set plate $name [list $px $py $half]
}

# Route VR and VF from the edge driver to the lower bottom plates
foreach net {vr vf} name {xca1 xcb1} {
    lassign [dict get $edge exit $net] x y
    lassign [dict get $plate $name] px py half
    set yjog [expr {$capy - 2.0}]
    set yend [expr {$py - $half + 0.4}]
    rise $x $y metal3 up
    wire metal3 $x $y $x $yjog $plate_wire
    wire metal3 $x $yjog $px $yjog $plate_wire
    wire metal3 $px $yjog $px $yend $plate_wire
    box values [i [expr {$px - 0.1}]] [i [expr {$yjog + 0.5}]] [i [expr {$px + 0.1}]] [i [expr {$yjog + 0.7}]]
    label $net c metal3
    puts [format "ls_core: %s plate route %.2f um on metal3" $net \
        [expr {$yjog - $y + abs($px - $x) + $yend - $yjog}]]
}

# Join each series pair through its middle plate
foreach lower {xca1 xcb1} upper {xca2 xcb2} {
    lassign [dict get $plate $lower] px py half
    set ygap [expr {$py + $half + 2.0}]
    wire metal4 $px $py $px $ygap $plate_wire
    rect via3 [expr {$px - 0.4}] [expr {$ygap - 0.4}] [expr {$px + 0.4}] [expr {$ygap + 0.4}]
    lassign [dict get $plate $upper] px2 py2
    wire metal3 $px $ygap $px [expr {$py2 - $half + 0.4}] $plate_wire
    box values [i [expr {$px - 0.1}]] [i [expr {$ygap + 0.5}]] [i [expr {$px + 0.1}]] [i [expr {$ygap + 0.7}]]
    label [expr {$lower eq "xca1" ? "ma" : "mb"}] c metal3
}

# Build the floating block in its deep n-well
puts "ls_core: floating mirrors and latch"
generate_block float
lassign [dict get $plate xca2] px py half
set floaty [expr {$py + $half + 8.0 + $well_margin}]
set float [build_block $float_rows $floaty $float_exits $float_rails $float_inner]
lassign [dict get $float box] fx1 fy1 fx2 fy2
set wx1 [expr {$fx1 - $well_margin}]
set wy1 [expr {$fy1 - $well_margin}]
set wx2 [expr {$fx2 + $well_margin}]
set wy2 [expr {$fy2 + $well_margin}]
box values [i $wx1] [i $wy1] [i $wx2] [i $wy2]
sky130::mvdeep_nwell_draw
set area [expr {($wx2 - $wx1) * ($wy2 - $wy1)}]
set perimeter [expr {2 * ($wx2 - $wx1 + $wy2 - $wy1)}]
puts [format "ls_core: deep n-well %.2f um by %.2f um, area %.1f um2, perimeter %.1f um" \
    [expr {$wx2 - $wx1}] [expr {$wy2 - $wy1}] $area $perimeter]

# Write the well size for the benches' junction to the substrate
file mkdir build/layout
set out [open build/layout/ls_core_well.sp w]
puts $out "* Deep n-well of the drawn ls_core, written by layout/ls_core.tcl"
puts $out [format ".param dnw_area=%.1f dnw_perimeter=%.1f" $area $perimeter]
close $out

# Cover the well ring with metal1
set rx1 [expr {$wx1 - 0.03}]
set ry1 [expr {$wy1 - 0.03}]
set rx2 [expr {$wx2 + 0.03}]
set ry2 [expr {$wy2 + 0.03}]
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 $ry1 $rx1 $ry2 $rx2 $ry2] {
    wire metal1 $x1 $y1 $x2 $y2 0.3
    rect viali [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}]
}
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx1 $ry2 $rx2 $ry1 $rx2 $ry2] {
    wire metal1 $x1 $y1 $x2 $y2 0.3
    rect viali [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}]
}
lassign [dict get $float exit fvdd] x y
wire metal2 $x $y $x $ry2 $wire
via via1 $x $ry2

# Route A and B from the upper top plates into the floating block
foreach net {a b} name {xca2 xcb2} {
    lassign [dict get $float exit $net] x y
    lassign [dict get $plate $name] px py half
    set ylow [expr {$wy1 - 3.0}]
    wire metal2 $x $y $x $ylow $wire
    set y4 [rise $x $ylow metal4 down]
    set yjog [expr {$py + $half + 2.0}]
    wire metal4 $x $y4 $x $yjog $plate_wire
    wire metal4 $x $yjog $px $yjog $plate_wire
    wire metal4 $px $yjog $px $py $plate_wire
}

# Label the ports on metal1, in the order of the schematic
proc port_label {name x y index} {
    name_wire $name $x $y
    port make $index
}
proc track_end {block net} {
    foreach rowname {n p} {
        if {[dict exists $block tracks $rowname $net]} {
            return [list [lindex [dict get $block span $rowname $net] 0] [dict get $block tracks $rowname $net]]
        }
    }
    error "no track for $net"
}
port_label in {*}[track_end $edge in] 1
port_label out {*}[track_end $float out] 2
port_label vdd {*}[track_end $edge vdd] 3
port_label vss {*}[track_end $edge vss] 4
port_label fvdd [expr {$rx1 + 0.4}] $ry2 5
port_label fvss {*}[track_end $float fvss] 6

# Flatten the devices into the cell
# The thick-oxide marker of neighbouring devices only merges in one cell.
cellname rename ls_core ls_core_devices
flatten ls_core
load ls_core
cellname delete ls_core_devices

# Write the layout
select top cell
set bbox [box values]
puts [format "ls_core: %.2f um by %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
file mkdir build/layout
gds write build/layout/ls_core.gds
puts "ls_core: wrote build/layout/ls_core.gds"
quit -noprompt
