Model bench, hold time of the minimum-width stage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options trtol=1

* Supplies
vvdd vdd 0 {vdd}
vfvdd fvdd 0 {vdrv}

* Stimulus
* A 0.4 ns high pulse, then a 0.4 ns low pulse, each short enough that the
* stage's own hold sets the width of its output pulse.
vin in_src 0 pwl(0 0 5n 0 5.1n {vdd} 5.5n {vdd} 5.6n 0 15n 0 15.1n {vdd}
+ 25n {vdd} 25.1n 0 25.5n 0 25.6n {vdd} 35n {vdd} 35.1n 0)
xdin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* Stage as in the paths, loaded by a level-shifter core
xmw in nd mw 0 0 vdd vdd mw sky130_fd_sc_hd__maj3_2
xmda mw 0 0 vdd vdd mda sky130_fd_sc_hd__dlygate4sd3_1
xmdb mda 0 0 vdd vdd mdb sky130_fd_sc_hd__dlygate4sd3_1
xnd mdb 0 0 vdd vdd nd sky130_fd_sc_hd__inv_1
xls mw ls vdd 0 fvdd 0 ls_core

* Start the stage low and the latch reset
.ic v(mw)=0 v(mdb)=0
.ic v(xls.xsr_q)=0 v(xls.xsr_qb)={vdrv}

.tran 100p 45n

* Measure
.meas tran high trig v(mw) val={vdd/2} rise=1 targ v(mw) val={vdd/2} fall=1
.meas tran low trig v(mw) val={vdd/2} fall=2 targ v(mw) val={vdd/2} rise=3
.meas tran min_width_high_ns param='high*1e9'
.meas tran min_width_low_ns param='low*1e9'

.control
set num_threads=1
run
quit
.endc
.end
