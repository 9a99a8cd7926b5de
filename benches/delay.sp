Propagation delay of HIN to HO
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Stimulus
* One HIN pulse with VS at 0 V, then one with VS at 5 V.
vhin hin_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
vlin lin_src 0 0
vtest test_src 0 0
vvs vs_src 0 pwl(0 0 45n 0 45.5n 5)

.tran 100p 100n

* Measure
.meas tran rise_low trig v(hin) val={vdd/2} rise=1 targ par('v(ho)-v(vs)') val={vdrv/2} rise=1
.meas tran fall_low trig v(hin) val={vdd/2} fall=1 targ par('v(ho)-v(vs)') val={vdrv/2} fall=1
.meas tran rise_high trig v(hin) val={vdd/2} rise=2 targ par('v(ho)-v(vs)') val={vdrv/2} rise=2
.meas tran fall_high trig v(hin) val={vdd/2} fall=2 targ par('v(ho)-v(vs)') val={vdrv/2} fall=2
.meas tran tpd_rise_vs0_ns param='rise_low*1e9'
.meas tran tpd_fall_vs0_ns param='fall_low*1e9'
.meas tran tpd_rise_vs5_ns param='rise_high*1e9'
.meas tran tpd_fall_vs5_ns param='fall_high*1e9'
.meas tran tpd_rise_ns param='max(rise_low,rise_high)*1e9'
.meas tran tpd_fall_ns param='max(fall_low,fall_high)*1e9'

.save all
.include stress.sp

.control
set num_threads=1
run
quit
.endc
.end
