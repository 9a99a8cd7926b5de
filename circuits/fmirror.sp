* Floating pulse mirrors
.subckt fmirror a b na pa nb pb fvdd fvss

* Bias the common gates
* A poly resistor feeds replicas of the common gate and the input diode, so the bias has no zero-current state and A and B rest at the replica level with a set standing current.
xrb fvdd vb fvss sky130_fd_pr__res_high_po_0p35 l=1200  $ about 1.5 uA at tt
xbc vb vb rep fvss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ replica of the common gate
xbd rep rep fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica of the input diode
xbcap fvss vb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.6 pF holds vb while the common gates kick it

* Sink current into A
xnda a a fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1.2 mA at about 1.85 V, ss_cold
xnoa na a fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1:1 with the diode, full-swing pulses at ff with the low supplies
xkna na fvss fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, about 50 uA

* Source current out of A
xcga pda vb a fvss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1.2 mA with A near FVSS at ss_cold
xpda pda pda fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1.2 mA at about 2.1 V, ss_cold
xpoa pa pda fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1:1 with the diode, full-swing pulses at ff with the low supplies
xkpa pa fvdd fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, about 100 uA, ends the tail after a VS ramp

* Sink current into B
xndb b b fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches A
xnob nb b fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches A
xknb nb fvss fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches A

* Source current out of B
xcgb pdb vb b fvss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches A
xpdb pdb pdb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches A
xpob pb pdb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches A
xkpb pb fvdd fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches A
.ends fmirror
