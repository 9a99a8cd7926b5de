Switch-node slew immunity
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3 slew=10
.param ramp={5/slew*1e-9}

* Stimulus
* Two 0-5-0 V ramps with HO low (2 ns and 20 ns at 5 V), HO set, the same two
* ramps with HO high, and HO cleared.
vhin hin_src 0 pwl(0 0 60n 0 60.1n {vdd} 130n {vdd} 130.1n 0)
vlin lin_src 0 0
vtest test_src 0 0
vvs vs_src 0 pwl(0 0
+ 5n 0 {5n+ramp} 5 {7n+ramp} 5 {7n+2*ramp} 0
+ 20n 0 {20n+ramp} 5 {40n+ramp} 5 {40n+2*ramp} 0
+ 75n 0 {75n+ramp} 5 {77n+ramp} 5 {77n+2*ramp} 0
+ 90n 0 {90n+ramp} 5 {110n+ramp} 5 {110n+2*ramp} 0)

.tran 100p 145n

* Device stress
* The coupling capacitors hold the switch node against the bottom plates, and
* the plate drivers are 1.8 V devices that the switch-node current pushes.
bcapa cap_a 0 v=abs(v(xdut.xhls.a)-v(xdut.xhls.vr))  $ probe, drives nothing
bcapb cap_b 0 v=abs(v(xdut.xhls.b)-v(xdut.xhls.vf))  $ probe, drives nothing
.save v(cap_a) v(cap_b) v(xdut.xhls.vr) v(xdut.xhls.vf)
.meas tran cap_a_max max v(cap_a)
.meas tran cap_b_max max v(cap_b)
.meas tran cap_v_max param='max(cap_a_max,cap_b_max)'
.meas tran vr_max max v(xdut.xhls.vr)
.meas tran vf_max max v(xdut.xhls.vf)
.meas tran vr_min min v(xdut.xhls.vr)
.meas tran vf_min min v(xdut.xhls.vf)
.meas tran plate_drive_v_max param='max(max(vr_max,vf_max),vdd-min(vr_min,vf_min))'
.include wave.sp
.end
