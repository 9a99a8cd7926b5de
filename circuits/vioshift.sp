* vioshift gate path

.subckt vioshift hin lin ho lo vb vs vcc vdd vss test tpulse tcode3 tcode2 tcode1 tcode0
+ trim3 trim2 trim1 trim0 sign

* Input selection
xhsel hin tpulse test vss vss vdd vdd hsel_n sky130_fd_sc_hd__mux2i_1  $ mux2i_1 falls within 0.35 ns at ss, mux2_1 does not
xlsel lin tpulse test vss vss vdd vdd lsel_n sky130_fd_sc_hd__mux2i_1

* Interlock
* Each input, outside test mode, blocks the other path, so HIN and LIN high
* together hold HO and LO low. Both paths pass the same cells, so the trimmed
* skew is kept.
xhlock lsel_n test vss vss vdd vdd hlock sky130_fd_sc_hd__nor2_1  $ LIN high and test mode off
xllock hsel_n test vss vss vdd vdd llock sky130_fd_sc_hd__nor2_1
xhgate hlock hsel_n vss vss vdd vdd hsel sky130_fd_sc_hd__nor2_2  $ the input at the output end carries the edge
xlgate llock lsel_n vss vss vdd vdd lsel sky130_fd_sc_hd__nor2_2

* Code selection
xcsel3 trim3 tcode3 test vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_1
xcsel2 trim2 tcode2 test vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_1
xcsel1 trim1 tcode1 test vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_1
xcsel0 trim0 tcode0 test vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_1

* High-side path
* After its delay line, each path holds every level for the delay of two
* delay cells, and a short pulse reaches the core whole or not at all. A pulse
* of about the core's recovery time would otherwise set the latch and lose its
* reset.
xhdl hsel hdl vss vss vss vdd vdd vss dline  $ fixed at code 1000 so the low side trims both ways
xhmw hdl hnd hcore vss vss vdd vdd hcore sky130_fd_sc_hd__maj3_2  $ output fed back, so it completes every edge it starts
xhd1 hcore vss vss vdd vdd hd1 sky130_fd_sc_hd__dlygate4sd3_1  $ two give about 1 ns at tt, over the core's recovery
xhd2 hd1 vss vss vdd vdd hd2 sky130_fd_sc_hd__dlygate4sd3_1
xhnd hd2 vss vss vdd vdd hnd sky130_fd_sc_hd__inv_1
xhls hcore hls vdd vss vb vs ls_core
xhbf hls ho vb vs vss tbuf

* Low-side path
xldl lsel ldl code0 code1 code2 code3 vdd vss dline
xlmw ldl lnd lcore vss vss vdd vdd lcore sky130_fd_sc_hd__maj3_2
xld1 lcore vss vss vdd vdd ld1 sky130_fd_sc_hd__dlygate4sd3_1
xld2 ld1 vss vss vdd vdd ld2 sky130_fd_sc_hd__dlygate4sd3_1
xlnd ld2 vss vss vdd vdd lnd sky130_fd_sc_hd__inv_1
xlls lcore lls vdd vss vcc vss ls_core
xlbf lls lo vcc vss vss tbuf

* Phase detector
xpd ho lo test sign vcc vdd vss phdet

* High-side well junctions
* The drawn floating well's area and edge (dnw_area, dnw_perimeter) come from
* the layout build. The p-well inside it is taken as nine tenths of that area
* with a 1.4 times longer edge, its share in the drawing. The bottom plates'
* capacitance to the substrate comes with the extracted core.
xhdnw vss vb sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perimeter}
xhpw vs vb sky130_fd_pr__model__parasitic__diode_pw2dn area={0.9*dnw_area} perim={1.4*dnw_perimeter}

* Low-side well junctions
xldnw vss vcc sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perimeter}
xlpw vss vcc sky130_fd_pr__model__parasitic__diode_pw2dn area={0.9*dnw_area} perim={1.4*dnw_perimeter}

* Top-level wiring estimates
cwho ho vss 15f  $ HO route to phdet and pad
cwlo lo vss 15f
cwtp tpulse vss 5f
.ends vioshift
