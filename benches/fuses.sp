* Trim fuses

* The tester reads the code as it leaves test mode, which the sequencer holds
* for two more TCK cycles, and blows it into the fuses that drive TRIM. The
* fuses are tester logic, kept digital to save simulation time, and reach
* TRIM through kit buffers.
.model fuse_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model fuse_inv d_inverter rise_delay=10p fall_delay=10p
.model fuse_ff d_dff clk_delay=10p set_delay=10p reset_delay=10p
.model fuse_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
afuse_in [test rst_n tcode3 tcode2 tcode1 tcode0]
+ [fuse_test fuse_rst_n fuse_d3 fuse_d2 fuse_d1 fuse_d0] fuse_in
afuse_clk fuse_test fuse_clk fuse_inv
afuse_clr fuse_rst_n fuse_clr fuse_inv
afuse3 fuse_d3 fuse_clk null fuse_clr fuse_q3 null fuse_ff
afuse2 fuse_d2 fuse_clk null fuse_clr fuse_q2 null fuse_ff
afuse1 fuse_d1 fuse_clk null fuse_clr fuse_q1 null fuse_ff
afuse0 fuse_d0 fuse_clk null fuse_clr fuse_q0 null fuse_ff
afuse_out [fuse_q3 fuse_q2 fuse_q1 fuse_q0] [fuse3 fuse2 fuse1 fuse0] fuse_out

* Fused or forced code
* The tester can also apply a code of its own to TRIM, as it does for the
* runs of the drift bench that follow the search.
.param force_select=0 force3=0 force2=0 force1=0 force0=0
xdtrim3 fuse3 forced3 force_sel 0 0 vtb vtb trim3 sky130_fd_sc_hd__mux2_1
xdtrim2 fuse2 forced2 force_sel 0 0 vtb vtb trim2 sky130_fd_sc_hd__mux2_1
xdtrim1 fuse1 forced1 force_sel 0 0 vtb vtb trim1 sky130_fd_sc_hd__mux2_1
xdtrim0 fuse0 forced0 force_sel 0 0 vtb vtb trim0 sky130_fd_sc_hd__mux2_1
vforce_sel force_sel 0 {force_select*vdd}
vforced3 forced3 0 {force3*vdd}
vforced2 forced2 0 {force2*vdd}
vforced1 forced1 0 {force1*vdd}
vforced0 forced0 0 {force0*vdd}
