* Sequencer and its tester controls
.include sar_cosim.sp

* Sequencer
xsar tck rst_n test start sign tpulse tcode0 tcode1 tcode2 tcode3 busy done vdd 0 sar_cosim

* Tester clock and controls
xdtck tck_src 0 0 vtb vtb tck sky130_fd_sc_hd__buf_2
xdrst rst_src 0 0 vtb vtb rst_n sky130_fd_sc_hd__buf_2
xdstart start_src 0 0 vtb vtb start sky130_fd_sc_hd__buf_2
vtck tck_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
