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

* Blank the decoders on common-mode pulses
* A switch-node ramp fires NA with NB or PA with PB, and a ring fires the
* other pair while the first pair's tails are still up. Either pair pulls BK
* low, and the decoders stay blocked until BK has recharged, about 2 ns.
xcn1 bk nai c1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 c1 nbi fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1 bk pa c2 fvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2 c2 pb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbk bk fvss fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ recharge sets the blank time
xbkc fvss bk fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk1 bkb bk fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk1 bkb bk fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk2 allow bkb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk2 allow bkb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Enable the decoders
xpe1 enb porb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe2 enb allow fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne1 enb porb e1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne2 e1 allow fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe3 en enb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xne3 en enb fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Time the A-side pulses
* A pulse on plate A counts only while it is fresh, so a single pulse that the
* resend leaves on A can never pair with the B pulse of the step after it.
xpf1 naf nai fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf1 naf nai fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow fall sets the fresh time
xpf2 paf pa fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf2 paf pa fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow fall sets the fresh time

* Decode set from NA with PB
xps1 setb nai fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores setb after the pulse
xps2 setb pb fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, PB trips low near its resting level
xps3 setb en fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds setb high during reset and blank
xps4 setb naf fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 setb en s1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on top, so a blocked stack shares no charge with setb
xns2 s1 nai s2 fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four in series pull setb low within a pulse
xns3 s2 pb s3 fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PB trip about 1 V
xns4 s3 naf fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Decode reset from PA with NB
xpr1 rstb pa fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, PA trips low near its resting level
xpr2 rstb nbi fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores rstb after the pulse
xpr3 rstb en fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr4 rstb paf fvdd fvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 rstb en r1 fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on top, so a blocked stack shares no charge with rstb
xnr2 r1 pa r2 fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PA trip about 1.1 V
xnr3 r2 nbi r3 fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four in series pull rstb low within a pulse
xnr4 r3 paf fvss fvss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
