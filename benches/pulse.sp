Short input pulse
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Stimulus
* A 10 ns pulse on HIN, then one on LIN, so the outputs never overlap.
vhin hin_src 0 pwl(0 0 5n 0 5.1n {vdd} 15.1n {vdd} 15.2n 0)
vlin lin_src 0 pwl(0 0 30n 0 30.1n {vdd} 40.1n {vdd} 40.2n 0)
vtest test_src 0 0
vvs vs_src 0 0

.tran 100p 50n
.include wave.sp
.end
