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
* Each coupling capacitor of a series pair holds part of the switch-node swing,
* and the 1.8 V plate drivers sit behind thick-oxide cascodes.
bcapa1 cap_a1 0 v=abs(v(xdut.xhls.ma)-v(xdut.xhls.vr))  $ probe, drives nothing
bcapa2 cap_a2 0 v=abs(v(xdut.xhls.a)-v(xdut.xhls.ma))  $ probe, drives nothing
bcapb1 cap_b1 0 v=abs(v(xdut.xhls.mb)-v(xdut.xhls.vf))  $ probe, drives nothing
bcapb2 cap_b2 0 v=abs(v(xdut.xhls.b)-v(xdut.xhls.mb))  $ probe, drives nothing
bvdsp vds_p 0 v=max(abs(v(vdd)-v(xdut.xhls.xdrv.pr)),abs(v(vdd)-v(xdut.xhls.xdrv.pf)))  $ probe, drives nothing
bvdsn vds_n 0 v=max(abs(v(xdut.xhls.xdrv.nr)),abs(v(xdut.xhls.xdrv.nf)))  $ probe, drives nothing
.save v(cap_a1) v(cap_a2) v(cap_b1) v(cap_b2) v(vds_p) v(vds_n)
.meas tran cap_a1_max max v(cap_a1)
.meas tran cap_a2_max max v(cap_a2)
.meas tran cap_b1_max max v(cap_b1)
.meas tran cap_b2_max max v(cap_b2)
.meas tran cap_v_max param='max(max(cap_a1_max,cap_a2_max),max(cap_b1_max,cap_b2_max))'
.meas tran vds_p_max max v(vds_p)
.meas tran vds_n_max max v(vds_n)
.meas tran plate_drive_v_max param='max(vds_p_max,vds_n_max)'
.include wave.sp
.end
