* Trim sequencer co-simulation

.subckt sar_cosim tck rst_n test start sign tpulse tcode0 tcode1 tcode2 tcode3
+ busy done vdd vss

* Bridge the inputs at half supply
* Both thresholds sit at vdd/2, because a band between them gives x on a slow
* edge and Icarus takes x on TCK as an extra clock edge.
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
ainputs [%vd(tck vss) %vd(rst_n vss) %vd(test vss) %vd(start vss) %vd(sign vss)]
+ [d_tck d_rst_n d_test d_start d_sign] sar_in

* Run the sequencer in Icarus
* mk/logic.mk writes the card trim_sar_core with the absolute path of the
* compiled sequencer, and the environment variable ROOT (the repository root)
* locates the card. Place one sar_cosim in a deck only, because a second
* Icarus instance crashes ngspice.
.include $ROOT/build/rtl/trim_sar_cosim.sp
asequencer [d_tck d_rst_n d_test d_start d_sign]
+ [d_pulse d_code3 d_code2 d_code1 d_code0 d_busy d_done] trim_sar_core

* Bridge the outputs back
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
aoutputs [d_pulse d_code3 d_code2 d_code1 d_code0 d_busy d_done]
+ [%vd(a_pulse vss) %vd(a_code3 vss) %vd(a_code2 vss) %vd(a_code1 vss)
+ %vd(a_code0 vss) %vd(a_busy vss) %vd(a_done vss)] sar_out

* Drive the outputs through kit buffers
* The level above includes the kit standard cells and sets vdd.
xpulse a_pulse vss vss vdd vdd tpulse sky130_fd_sc_hd__buf_2
xcode3 a_code3 vss vss vdd vdd tcode3 sky130_fd_sc_hd__buf_2
xcode2 a_code2 vss vss vdd vdd tcode2 sky130_fd_sc_hd__buf_2
xcode1 a_code1 vss vss vdd vdd tcode1 sky130_fd_sc_hd__buf_2
xcode0 a_code0 vss vss vdd vdd tcode0 sky130_fd_sc_hd__buf_2
xbusy a_busy vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
xdone a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends sar_cosim
