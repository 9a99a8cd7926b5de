Supply current at 2 MHz
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Stimulus
* Complementary HIN and LIN at 2 MHz with 20 ns of dead time, VS held at 0 V.
* The first microsecond settles the supplies, the next two periods are measured.
vhin hin_src 0 pulse(0 {vdd} 20n 0.1n 0.1n 229.9n 500n)
vlin lin_src 0 pulse(0 {vdd} 270n 0.1n 0.1n 229.9n 500n)
vtest test_src 0 0
vvs vs_src 0 0

* Limit the step to 1 ns
* Every input edge is a breakpoint, and the averages agree within 0.01 uA with
* those of a 100 ps limit at tt.
.tran 100p 2u 0 1n

* Measure
.meas tran i_vdd avg i(vvdd) from=1u to=2u
.meas tran i_vcc avg i(vvcc) from=1u to=2u
.meas tran i_vb avg i(vboot) from=1u to=2u
.meas tran i_vdd_ua param='-i_vdd*1e6'
.meas tran i_vcc_ua param='-i_vcc*1e6'
.meas tran i_vb_ua param='-i_vb*1e6'
.meas tran i_avg_ua param='-(i_vdd+i_vcc+i_vb)*1e6'

.control
set num_threads=1
run
quit
.endc
.end
