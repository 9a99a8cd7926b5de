* Bottom-plate edge driver
.subckt edge_drv in a1 a1b a2 a2b vr vf vdd vss

* Buffer the input
xp0 m in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2x the NMOS, drives both plate sides
xn0 m in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Pass for the rising side
* The pass gate stands in for one inverter delay, so VR and VF switch within
* 50 ps of each other. It opens while the resend returns the rising plate.
xpt rin a1 m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sized against the falling-side inverter
xnt rin a1b m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Return the rising plate
xprr1 rr1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprr2 rin m rr1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrr2 rin m rr2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrr1 rr2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Invert for the falling side
* Two in series for each device, so the inverter turns off while the resend returns the falling plate.
xpf2 ff1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpf1 fin m ff1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3x the NMOS, matches the pass gate delay
xnf1 fin m ff2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnf2 ff2 a2b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Return the falling plate
xpfr fin a2b m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfr fin a2 m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive the rising plate
* The switch-node current pushes a plate past the rails, so thick-oxide cascodes hold the plate and the 1.8 V devices never see more than VDD less one threshold.
xpr pr rin vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ holds VR near VDD, through its cascode, while a VS edge injects 1.2 mA
xpcr vr vss pr vdd sky130_fd_pr__pfet_g5v0d10v5 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ cascode, gate at VSS, 2x the thin device for its weaker drive
xncr vr vdd nr vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ cascode, gate at VDD
xnr nr rin vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ holds VR near VSS, through its cascode, while a VS edge pulls 1.2 mA

* Drive the falling plate
xpf pf fin vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ same as the rising side
xpcf vf vss pf vdd sky130_fd_pr__pfet_g5v0d10v5 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ same as the rising side
xncf vf vdd nf vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same as the rising side
xnf nf fin vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ same as the rising side
.ends edge_drv
