* Tester idle, trim fixed

* Sequencer outputs at rest
xdtp 0 0 0 vtb vtb tpulse sky130_fd_sc_hd__buf_2
xdtc3 vtb 0 0 vtb vtb tcode3 sky130_fd_sc_hd__buf_2
xdtc2 0 0 0 vtb vtb tcode2 sky130_fd_sc_hd__buf_2
xdtc1 0 0 0 vtb vtb tcode1 sky130_fd_sc_hd__buf_2
xdtc0 0 0 0 vtb vtb tcode0 sky130_fd_sc_hd__buf_2

* Trim at mid-scale
xdtrim3 vtb 0 0 vtb vtb trim3 sky130_fd_sc_hd__buf_2
xdtrim2 0 0 0 vtb vtb trim2 sky130_fd_sc_hd__buf_2
xdtrim1 0 0 0 vtb vtb trim1 sky130_fd_sc_hd__buf_2
xdtrim0 0 0 0 vtb vtb trim0 sky130_fd_sc_hd__buf_2
