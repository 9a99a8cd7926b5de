* Sequencer and its tester controls
.include sar_cosim.sp
.param tck_cycles=1e6 tck_restart=1 tck_recycles=1

* Sequencer
xsar tck rst_n test start sign tpulse tcode0 tcode1 tcode2 tcode3 busy done vdd 0 sar_cosim

* Tester clock
* TCK runs at 100 MHz for tck_cycles from 2 ns, then again for tck_recycles
* from tck_restart, and drives the sequencer's input bridge straight from the
* tester's source. Every TCK edge costs the analog solver a run of short
* steps, so the clock is stopped while the sequencer has nothing to do, and
* the sequencer holds its state meanwhile.
vtck tck tck_second pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n {tck_cycles})
vtck_second tck_second 0 pulse(0 {vdd} {tck_restart} 0.1n 0.1n 4.9n 10n {tck_recycles})

* Tester controls
xdrst rst_src 0 0 vtb vtb rst_n sky130_fd_sc_hd__buf_2
xdstart start_src 0 0 vtb vtb start sky130_fd_sc_hd__buf_2
