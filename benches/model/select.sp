Model bench, input selection delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options trtol=1

* Supplies
vvdd vdd 0 {vdd}
vvtb vtb 0 {vdd}

* Drive HIN as the bench rig does
vhin hin_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
xdhin hin_src 0 0 vtb vtb hin sky130_fd_sc_hd__buf_2

* Select HIN, test mode off, LIN low
xsel hin 0 0 0 0 vdd vdd sel_n sky130_fd_sc_hd__mux2i_1
xlock sel_n 0 0 0 vdd vdd lock sky130_fd_sc_hd__nor2_1  $ the low side's lock gate as load
xgate 0 sel_n 0 0 vdd vdd sel sky130_fd_sc_hd__nor2_2

* Load with the delay line at code 1000
xdl sel dl 0 0 0 vdd vdd 0 dline

.tran 100p 35n

* Measure
.meas tran rise trig v(hin) val={vdd/2} rise=1 targ v(sel) val={vdd/2} rise=1
.meas tran fall trig v(hin) val={vdd/2} fall=1 targ v(sel) val={vdd/2} fall=1
.meas tran select_rise_ns param='rise*1e9'
.meas tran select_fall_ns param='fall*1e9'

.control
set num_threads=1
run
quit
.endc
.end
