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

.include stress.sp
.include wave.sp
.end
