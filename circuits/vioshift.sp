* vioshift gate path

.subckt vioshift hin lin ho lo vb vs vcc vdd vss test tpulse tcode3 tcode2 tcode1 tcode0
+ trim3 trim2 trim1 trim0 sign

* Input selection
xhsel hin tpulse test vss vss vdd vdd hsel_n sky130_fd_sc_hd__mux2i_1  $ mux2i_1 and inv_2 fall within 0.35 ns at ss, mux2_1 does not
xhbuf hsel_n vss vss vdd vdd hsel sky130_fd_sc_hd__inv_2
xlsel lin tpulse test vss vss vdd vdd lsel_n sky130_fd_sc_hd__mux2i_1
xlbuf lsel_n vss vss vdd vdd lsel sky130_fd_sc_hd__inv_2

* Code selection
xcsel3 trim3 tcode3 test vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_1
xcsel2 trim2 tcode2 test vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_1
xcsel1 trim1 tcode1 test vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_1
xcsel0 trim0 tcode0 test vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_1

* High-side path
xhdl hsel hdl vss vss vss vdd vdd vss dline  $ fixed at code 1000 so the low side trims both ways
xhls hdl hls vdd vss vb vs ls_core
xhbf hls ho vb vs tbuf

* Low-side path
xldl lsel ldl code0 code1 code2 code3 vdd vss dline
xlls ldl lls vdd vss vcc vss ls_core
xlbf lls lo vcc vss tbuf

* Phase detector
xpd ho lo test sign vcc vdd vss phdet

* High-side well junctions
* Planned floating well of 50 um by 40 um, its p-well 35 um by 35 um.
xhdnw vss vb sky130_fd_pr__model__parasitic__diode_ps2dn area=2000 perim=180
xhpw vs vb sky130_fd_pr__model__parasitic__diode_pw2dn area=1225 perim=140

* Low-side well junctions
xldnw vss vcc sky130_fd_pr__model__parasitic__diode_ps2dn area=2000 perim=180
xlpw vss vcc sky130_fd_pr__model__parasitic__diode_pw2dn area=1225 perim=140

* Bottom plates to substrate
* The MIM model has no bottom-plate parasitic. Each met3 plate of 10.3 um by 10.3 um gives
* 106 um2 at 12.37 aF/um2 and 41 um at 40.99 aF/um, from the kit's Magic extraction rules.
* The plates are inner nets of ls_core, reached by their flattened names.
chvr xhls.vr vss 3.0f
chvf xhls.vf vss 3.0f
chma xhls.ma vss 3.0f
chmb xhls.mb vss 3.0f
clvr xlls.vr vss 3.0f
clvf xlls.vf vss 3.0f
clma xlls.ma vss 3.0f
clmb xlls.mb vss 3.0f

* Top-level wiring estimates
cwho ho vss 15f  $ HO route to phdet and pad
cwlo lo vss 15f
cwtp tpulse vss 5f
.ends vioshift
