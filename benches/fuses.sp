* Trim fuses

* The tester reads the code as it leaves test mode, which the sequencer holds
* for two more TCK cycles, and blows it into the fuses that drive TRIM.
xdtn test 0 0 vtb vtb test_n sky130_fd_sc_hd__inv_1
xfuse3 test_n tcode3 rst_n 0 0 vtb vtb trim3 sky130_fd_sc_hd__dfrtp_1
xfuse2 test_n tcode2 rst_n 0 0 vtb vtb trim2 sky130_fd_sc_hd__dfrtp_1
xfuse1 test_n tcode1 rst_n 0 0 vtb vtb trim1 sky130_fd_sc_hd__dfrtp_1
xfuse0 test_n tcode0 rst_n 0 0 vtb vtb trim0 sky130_fd_sc_hd__dfrtp_1
