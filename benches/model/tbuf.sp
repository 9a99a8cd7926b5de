Model bench, output buffer delay into 1 pF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options trtol=1

* Supplies, VS held at 0 V
vvdd vdd 0 {vdd}
vfvdd fvdd 0 {vdrv}

* Drive the buffer from a level-shifter core
vin in 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
xls in ls vdd 0 fvdd 0 ls_core

* Buffer and gate load
xbf ls ho fvdd 0 0 tbuf
cho ho 0 1p

* Start the latch reset
.ic v(xls.xsr_q)=0 v(xls.xsr_qb)={vdrv}

.tran 100p 35n

* Measure
.meas tran rise trig v(ls) val={vdrv/2} rise=1 targ v(ho) val={vdrv/2} rise=1
.meas tran fall trig v(ls) val={vdrv/2} fall=1 targ v(ho) val={vdrv/2} fall=1
.meas tran tbuf_rise_ns param='rise*1e9'
.meas tran tbuf_fall_ns param='fall*1e9'

.control
set num_threads=1
run
quit
.endc
.end
