Input interlock
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Overlapping inputs
* HIN first (10 to 55 ns), LIN first (70 to 115 ns), both together (130 to
* 145 ns), and HIN pulsing inside a LIN pulse (160 to 195 ns).
vhin hin_src 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0
+ 85n 0 85.1n {vdd} 115n {vdd} 115.1n 0
+ 130n 0 130.1n {vdd} 145n {vdd} 145.1n 0
+ 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0)
vlin lin_src 0 pwl(0 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0
+ 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0
+ 130n 0 130.1n {vdd} 145n {vdd} 145.1n 0
+ 160n 0 160.1n {vdd} 195n {vdd} 195.1n 0)
vtest test_src 0 0
vvs vs_src 0 0

.tran 100p 205n

* Both outputs high
bboth both 0 v=(v(ho)-v(vs) > {vdrv/2}) * (v(lo) > {vdrv/2})  $ probe, drives nothing
.save v(ho) v(lo) v(vs) v(both)
.meas tran both_s integ v(both)
.meas tran overlap_ns param='both_s*1e9'

* Output states
* Each output is read 10 ns after every input edge and compared with the
* state that the interlock must give.
.meas tran ho_20 find v(ho) at=20n
.meas tran lo_20 find v(lo) at=20n
.meas tran ho_35 find v(ho) at=35n
.meas tran lo_35 find v(lo) at=35n
.meas tran ho_50 find v(ho) at=50n
.meas tran lo_50 find v(lo) at=50n
.meas tran ho_65 find v(ho) at=65n
.meas tran lo_65 find v(lo) at=65n
.meas tran ho_80 find v(ho) at=80n
.meas tran lo_80 find v(lo) at=80n
.meas tran ho_95 find v(ho) at=95n
.meas tran lo_95 find v(lo) at=95n
.meas tran ho_110 find v(ho) at=110n
.meas tran lo_110 find v(lo) at=110n
.meas tran ho_125 find v(ho) at=125n
.meas tran lo_125 find v(lo) at=125n
.meas tran ho_140 find v(ho) at=140n
.meas tran lo_140 find v(lo) at=140n
.meas tran ho_155 find v(ho) at=155n
.meas tran lo_155 find v(lo) at=155n
.meas tran ho_168 find v(ho) at=168n
.meas tran lo_168 find v(lo) at=168n
.meas tran ho_178 find v(ho) at=178n
.meas tran lo_178 find v(lo) at=178n
.meas tran ho_190 find v(ho) at=190n
.meas tran lo_190 find v(lo) at=190n
.meas tran ho_204 find v(ho) at=204n
.meas tran lo_204 find v(lo) at=204n
.meas tran ho_errors param='(ho_20<vdrv/2)+(ho_35>vdrv/2)+(ho_50>vdrv/2)+(ho_65>vdrv/2)+(ho_80>vdrv/2)+(ho_95>vdrv/2)+(ho_110<vdrv/2)+(ho_125>vdrv/2)+(ho_140>vdrv/2)+(ho_155>vdrv/2)+(ho_168>vdrv/2)+(ho_178>vdrv/2)+(ho_190>vdrv/2)+(ho_204>vdrv/2)'
.meas tran lo_errors param='(lo_20>vdrv/2)+(lo_35>vdrv/2)+(lo_50<vdrv/2)+(lo_65>vdrv/2)+(lo_80<vdrv/2)+(lo_95>vdrv/2)+(lo_110>vdrv/2)+(lo_125>vdrv/2)+(lo_140>vdrv/2)+(lo_155>vdrv/2)+(lo_168<vdrv/2)+(lo_178>vdrv/2)+(lo_190<vdrv/2)+(lo_204>vdrv/2)'
.meas tran errors param='ho_errors+lo_errors'

.control
set num_threads=1
run
quit
.endc
.end
