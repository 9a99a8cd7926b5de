* Bottom-plate edge driver
.subckt edge_drv in vr vf vdd vss

* Buffer the input
xp0 m in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x the NMOS, about 20 fF on the kit inverter
xn0 m in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the pass gate and the falling-side inverter

* Pass for the rising side
* The pass gate stands in for one inverter delay, so VR and VF switch within 50 ps of each other.
xpt rin vss m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ held on, sized against the falling-side inverter
xnt rin vdd m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ held on

* Invert for the falling side
xpf1 fin m vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3x the NMOS, matches the pass gate delay
xnf1 fin m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the pass gate delay

* Drive the bottom plates
xpr vr rin vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ holds VR near VDD while a VS edge injects 1.2 mA
xnr vr rin vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ holds VR near VSS while a VS edge pulls 1.2 mA
xpf vf fin vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ same as the rising side
xnf vf fin vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ same as the rising side
.ends edge_drv
