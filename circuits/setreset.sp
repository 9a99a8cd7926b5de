* Pulse decoder and latch
.subckt setreset na pa nb pb out fvdd fvss

* Sense the supply level
* Two equal NMOS diodes in the floating p-well divide the supply, the upper one
* lifted by body effect, so the divider errs towards reset at a low supply. The
* sensor NMOS and its poly load are sized so the sensor runs near its
* zero-temperature-coefficient point, and the release level moves mostly with process.
* Once released, a second sensor joins the first, so the supply must fall
* about 0.15 V below the release level before the lockout asserts again.
xdv1 fvdd fvdd d fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ upper, about 1 uA, short so D follows a falling supply
xdv2 d d fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lower, same size
xsn x1 d fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sensor
xsh x1 d h fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second sensor, on while released
xhs h porb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hysteresis switch
xld fvdd x1 fvss sky130_fd_pr__res_high_po_0p35 l=600  $ about 570 kOhm

* Hold reset through fast ramps and dips
* x1 rides FVDD and porb rides FVSS on these gate capacitors, so a fast ramp holds reset and a dip of the supply sets it again.
xcx1 fvdd x1 fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ x1 to FVDD
xcpor fvss porb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ porb to FVSS

* Release above the level
xpp2 porb x1 fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four gates
xnp2 porb x1 fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four gates

* Invert the N pulses
* Trip high, near the resting level, because the keepers already set the noise margin.
xpia nai na fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trip about 1.7 V at tt
xnia nai na fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, raises the trip
xpib nbi nb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trip about 1.7 V at tt
xnib nbi nb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, raises the trip

* Decode set from NA with PB
xps1 setb nai fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores setb after the pulse
xps2 setb pb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, PB trips low near its resting level
xps3 setb porb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds setb high during reset
xns1 setb nai s1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series pull setb low within a pulse
xns2 s1 pb s2 fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ PB trip about 1 V
xns3 s2 porb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ blocks set during reset

* Decode reset from PA with NB
xpr1 rstb pa fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, PA trips low near its resting level
xpr2 rstb nbi fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores rstb after the pulse
xnr1 rstb pa r1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PA trip about 1.1 V
xnr2 r1 nbi fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series pull rstb low within a pulse

* Hold the state
xpq1 q setb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets q within one gate delay
xpq2 q qb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feedback
xnq1 q setb q1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1.5x per device for the series pair
xnq2 q1 qb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ feedback
xpb1 qb rstb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ resets within one gate delay
xpb2 qb q fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feedback
xpb3 qb porb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ forces reset while the supply is low
xnb1 qb rstb b1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1.5x per device for the series stack
xnb2 b1 q b2 fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ feedback
xnb3 b2 porb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ opens the stack during reset

* Drive the output
xpo out qb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the buffer input, about 3 fF
xno out qb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the PMOS for a trip near mid-rail
.ends setreset
