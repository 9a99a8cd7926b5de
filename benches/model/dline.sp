Model bench, delay line at codes 0, 8 and 15 with its minimum-width stage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options trtol=1

* Supplies
vvdd vdd 0 {vdd}
vfvdd fvdd 0 {vdrv}

* Stimulus
vin in 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)

* Drive each line through its own selection cells
xsel0 in 0 0 0 0 vdd vdd sel0_n sky130_fd_sc_hd__mux2i_1
xlock0 sel0_n 0 0 0 vdd vdd lock0 sky130_fd_sc_hd__nor2_1
xgate0 0 sel0_n 0 0 vdd vdd sel0 sky130_fd_sc_hd__nor2_2
xsel8 in 0 0 0 0 vdd vdd sel8_n sky130_fd_sc_hd__mux2i_1
xlock8 sel8_n 0 0 0 vdd vdd lock8 sky130_fd_sc_hd__nor2_1
xgate8 0 sel8_n 0 0 vdd vdd sel8 sky130_fd_sc_hd__nor2_2
xsel15 in 0 0 0 0 vdd vdd sel15_n sky130_fd_sc_hd__mux2i_1
xlock15 sel15_n 0 0 0 vdd vdd lock15 sky130_fd_sc_hd__nor2_1
xgate15 0 sel15_n 0 0 vdd vdd sel15 sky130_fd_sc_hd__nor2_2

* Lines at codes 0, 8 and 15
xdl0 sel0 dl0 0 0 0 0 vdd 0 dline
xdl8 sel8 dl8 0 0 0 vdd vdd 0 dline
xdl15 sel15 dl15 vdd vdd vdd vdd vdd 0 dline

* Hold the minimum width after each line, as the paths do
xmw0 dl0 nd0 mw0 0 0 vdd vdd mw0 sky130_fd_sc_hd__maj3_2
xmd0a mw0 0 0 vdd vdd md0a sky130_fd_sc_hd__dlygate4sd3_1
xmd0b md0a 0 0 vdd vdd md0b sky130_fd_sc_hd__dlygate4sd3_1
xnd0 md0b 0 0 vdd vdd nd0 sky130_fd_sc_hd__inv_1
xmw8 dl8 nd8 mw8 0 0 vdd vdd mw8 sky130_fd_sc_hd__maj3_2
xmd8a mw8 0 0 vdd vdd md8a sky130_fd_sc_hd__dlygate4sd3_1
xmd8b md8a 0 0 vdd vdd md8b sky130_fd_sc_hd__dlygate4sd3_1
xnd8 md8b 0 0 vdd vdd nd8 sky130_fd_sc_hd__inv_1
xmw15 dl15 nd15 mw15 0 0 vdd vdd mw15 sky130_fd_sc_hd__maj3_2
xmd15a mw15 0 0 vdd vdd md15a sky130_fd_sc_hd__dlygate4sd3_1
xmd15b md15a 0 0 vdd vdd md15b sky130_fd_sc_hd__dlygate4sd3_1
xnd15 md15b 0 0 vdd vdd nd15 sky130_fd_sc_hd__inv_1

* Load each line with a level-shifter core
xls0 mw0 ls0 vdd 0 fvdd 0 ls_core
xls8 mw8 ls8 vdd 0 fvdd 0 ls_core
xls15 mw15 ls15 vdd 0 fvdd 0 ls_core

* Start the latches reset
.ic v(mw0)=0 v(md0b)=0 v(mw8)=0 v(md8b)=0 v(mw15)=0 v(md15b)=0
.ic v(xls0.xsr_q)=0 v(xls0.xsr_qb)={vdrv}
.ic v(xls8.xsr_q)=0 v(xls8.xsr_qb)={vdrv}
.ic v(xls15.xsr_q)=0 v(xls15.xsr_qb)={vdrv}

.tran 100p 35n

* Measure
.meas tran rise0 trig v(sel0) val={vdd/2} rise=1 targ v(mw0) val={vdd/2} rise=1
.meas tran fall0 trig v(sel0) val={vdd/2} fall=1 targ v(mw0) val={vdd/2} fall=1
.meas tran rise8 trig v(sel8) val={vdd/2} rise=1 targ v(mw8) val={vdd/2} rise=1
.meas tran fall8 trig v(sel8) val={vdd/2} fall=1 targ v(mw8) val={vdd/2} fall=1
.meas tran rise15 trig v(sel15) val={vdd/2} rise=1 targ v(mw15) val={vdd/2} rise=1
.meas tran fall15 trig v(sel15) val={vdd/2} fall=1 targ v(mw15) val={vdd/2} fall=1
.meas tran dline_rise_ns param='rise8*1e9'
.meas tran dline_fall_ns param='fall8*1e9'
.meas tran step_rise_ns param='(rise15-rise0)/15*1e9'
.meas tran step_fall_ns param='(fall15-fall0)/15*1e9'

.control
set num_threads=1
run
quit
.endc
.end
