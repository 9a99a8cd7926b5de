Model bench, HIN to HO through the transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/vioshift.sp
.include $ROOT/benches/rig.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/idle_tester.sp

* Stimulus
* The first HIN pulse of the delay bench, with VS held at 0 V
vhin hin_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vlin lin_src 0 0
vtest test_src 0 0
vvs vs_src 0 0

.tran 100p 45n

* Measure
.meas tran path_rise trig v(hin) val={vdd/2} rise=1 targ par('v(ho)-v(vs)') val={vdrv/2} rise=1
.meas tran path_fall trig v(hin) val={vdd/2} fall=1 targ par('v(ho)-v(vs)') val={vdrv/2} fall=1
.meas tran path_rise_ns param='path_rise*1e9'
.meas tran path_fall_ns param='path_fall*1e9'

.control
set num_threads=1
run
quit
.endc
.end
