Model bench, level-shifter core delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options trtol=1

* Supplies, VS held at 0 V
vvdd vdd 0 {vdd}
vfvdd fvdd 0 {vdrv}

* Drive the core from the delay line at code 1000 and its minimum-width stage
vin in 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
xdl in dl 0 0 0 vdd vdd 0 dline
xmw dl nd mw 0 0 vdd vdd mw sky130_fd_sc_hd__maj3_2
xmda mw 0 0 vdd vdd mda sky130_fd_sc_hd__dlygate4sd3_1
xmdb mda 0 0 vdd vdd mdb sky130_fd_sc_hd__dlygate4sd3_1
xnd mdb 0 0 vdd vdd nd sky130_fd_sc_hd__inv_1

* Core, loaded by the output buffer and the gate load
xls mw ls vdd 0 fvdd 0 ls_core
xbf ls ho fvdd 0 0 tbuf
cho ho 0 1p

* Start the latch reset, and the middle plates at half their pair's voltage
.ic v(mw)=0 v(mdb)=0
.ic v(xls.xsr_q)=0 v(xls.xsr_qb)={vdrv}
.ic v(xls.ma)=0.35 v(xls.mb)={(vdd+0.7)/2}

.tran 100p 35n

* Measure
.meas tran rise trig v(mw) val={vdd/2} rise=1 targ v(ls) val={vdrv/2} rise=1
.meas tran fall trig v(mw) val={vdd/2} fall=1 targ v(ls) val={vdrv/2} fall=1
.meas tran ls_core_rise_ns param='rise*1e9'
.meas tran ls_core_fall_ns param='fall*1e9'

.control
set num_threads=1
run
quit
.endc
.end
