* Trimmable delay line

.subckt dline IN OUT D0 D1 D2 D3 VDD VSS

* code complements
xpb0 db0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only
xnb0 db0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only
xpb1 db1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only
xnb1 db1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only
xpb2 db2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only
xnb2 db2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only
xpb3 db3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only
xnb3 db3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static load only

* starved driver
xpd b IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Ron a tenth of the resistor
xnd b IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Ron a tenth of the resistor
xr b n VSS sky130_fd_pr__res_high_po_0p35 l=6.5  $ sets the step with the unit capacitor

* trim capacitance
xtn0 n D0 c0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold keeps the switch on at mid-rail
xtp0 n db0 c0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold keeps the switch on at mid-rail
xc00 VSS c0 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xtn1 n D1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ low threshold keeps the switch on at mid-rail
xtp1 n db1 c1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ low threshold keeps the switch on at mid-rail
xc10 VSS c1 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc11 VSS c1 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xtn2 n D2 c2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ low threshold keeps the switch on at mid-rail
xtp2 n db2 c2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ low threshold keeps the switch on at mid-rail
xc20 VSS c2 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc21 VSS c2 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc22 VSS c2 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc23 VSS c2 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xtn3 n D3 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ low threshold keeps the switch on at mid-rail
xtp3 n db3 c3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ low threshold keeps the switch on at mid-rail
xc30 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc31 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc32 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc33 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc34 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc35 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc36 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear
xc37 VSS c3 VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, accumulation mode keeps it linear

* sense and output
xps s n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ low threshold keeps the sense fast at ss_cold
xns s n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold keeps the sense fast at ss_cold
xpm t s VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ buffer for the sharp output edge
xnm t s VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ buffer for the sharp output edge
xpo OUT t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the edge driver input
xno OUT t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the edge driver input

.ends dline
