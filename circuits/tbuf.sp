* Tapered output buffer
* VSUB is the substrate under the deep n-well, tapped beside it in the layout
* so that its node does not float in the extraction, and tied to VSS above.
.subckt tbuf in out vpwr vgnd vsub

* Taper by four
xp1 n1 in vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ 2.5x the NMOS for equal edges
xn1 n1 in vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 2 fF on the latch output
xp2 n2 n1 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ 3x the first stage
xn2 n2 n1 vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 3x the first stage
xp3 n3 n2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 4x the second stage
xn3 n3 n2 vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 4x the second stage

* Drive the gate load
xp4 out n3 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 1 pF to 50 % in about 0.25 ns at ss_cold
xn4 out n3 vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1 pF to 50 % in about 0.25 ns at ss_cold
.ends tbuf
