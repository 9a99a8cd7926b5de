Shortest pulse at the level-shifter cores
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Pulses across the delay line's cut-off
* Each path first takes a 1.5 ns pulse, which must reach its core, and then
* widths that fall in 50 ps steps every 5 ns. LIN takes its pulses 2.5 ns after
* HIN, with widths between those of HIN, so the two paths together step by
* 25 ps from 1.2 to 0.725 ns, across the cut-off of every corner.
vhin hin_src 0 pwl(0 0
+ 10n 0 10.1n {vdd} 11.5n {vdd} 11.6n 0
+ 15n 0 15.1n {vdd} 16.2n {vdd} 16.3n 0
+ 20n 0 20.1n {vdd} 21.15n {vdd} 21.25n 0
+ 25n 0 25.1n {vdd} 26.1n {vdd} 26.2n 0
+ 30n 0 30.1n {vdd} 31.05n {vdd} 31.15n 0
+ 35n 0 35.1n {vdd} 36n {vdd} 36.1n 0
+ 40n 0 40.1n {vdd} 40.95n {vdd} 41.05n 0
+ 45n 0 45.1n {vdd} 45.9n {vdd} 46n 0
+ 50n 0 50.1n {vdd} 50.85n {vdd} 50.95n 0
+ 55n 0 55.1n {vdd} 55.8n {vdd} 55.9n 0
+ 60n 0 60.1n {vdd} 60.75n {vdd} 60.85n 0)
vlin lin_src 0 pwl(0 0
+ 12.5n 0 12.6n {vdd} 14n {vdd} 14.1n 0
+ 17.5n 0 17.6n {vdd} 18.675n {vdd} 18.775n 0
+ 22.5n 0 22.6n {vdd} 23.625n {vdd} 23.725n 0
+ 27.5n 0 27.6n {vdd} 28.575n {vdd} 28.675n 0
+ 32.5n 0 32.6n {vdd} 33.525n {vdd} 33.625n 0
+ 37.5n 0 37.6n {vdd} 38.475n {vdd} 38.575n 0
+ 42.5n 0 42.6n {vdd} 43.425n {vdd} 43.525n 0
+ 47.5n 0 47.6n {vdd} 48.375n {vdd} 48.475n 0
+ 52.5n 0 52.6n {vdd} 53.325n {vdd} 53.425n 0
+ 57.5n 0 57.6n {vdd} 58.275n {vdd} 58.375n 0
+ 62.5n 0 62.6n {vdd} 63.225n {vdd} 63.325n 0)
vtest test_src 0 0
vvs vs_src 0 0

.tran 100p 68.5n
.save v(xdut.hcore) v(xdut.lcore)

* Width at each core input
* Each pulse is read over 5 ns from 1 ns after its input edge, which is less
* than the delay from the input to the core at every corner (1.4 ns at
* ff_cold). Its width is its area over VDD, and counts only when it crosses
* half VDD, because a line pulse too short to flip the minimum-width stage
* leaves a runt there that is no pulse.
.meas tran hpeak1 max v(xdut.hcore) from=11n to=16n
.meas tran harea1 integ v(xdut.hcore) from=11n to=16n
.meas tran hend1 find v(xdut.hcore) at=15.9n
.meas tran hpeak2 max v(xdut.hcore) from=16n to=21n
.meas tran harea2 integ v(xdut.hcore) from=16n to=21n
.meas tran hend2 find v(xdut.hcore) at=20.9n
.meas tran hpeak3 max v(xdut.hcore) from=21n to=26n
.meas tran harea3 integ v(xdut.hcore) from=21n to=26n
.meas tran hend3 find v(xdut.hcore) at=25.9n
.meas tran hpeak4 max v(xdut.hcore) from=26n to=31n
.meas tran harea4 integ v(xdut.hcore) from=26n to=31n
.meas tran hend4 find v(xdut.hcore) at=30.9n
.meas tran hpeak5 max v(xdut.hcore) from=31n to=36n
.meas tran harea5 integ v(xdut.hcore) from=31n to=36n
.meas tran hend5 find v(xdut.hcore) at=35.9n
.meas tran hpeak6 max v(xdut.hcore) from=36n to=41n
.meas tran harea6 integ v(xdut.hcore) from=36n to=41n
.meas tran hend6 find v(xdut.hcore) at=40.9n
.meas tran hpeak7 max v(xdut.hcore) from=41n to=46n
.meas tran harea7 integ v(xdut.hcore) from=41n to=46n
.meas tran hend7 find v(xdut.hcore) at=45.9n
.meas tran hpeak8 max v(xdut.hcore) from=46n to=51n
.meas tran harea8 integ v(xdut.hcore) from=46n to=51n
.meas tran hend8 find v(xdut.hcore) at=50.9n
.meas tran hpeak9 max v(xdut.hcore) from=51n to=56n
.meas tran harea9 integ v(xdut.hcore) from=51n to=56n
.meas tran hend9 find v(xdut.hcore) at=55.9n
.meas tran hpeak10 max v(xdut.hcore) from=56n to=61n
.meas tran harea10 integ v(xdut.hcore) from=56n to=61n
.meas tran hend10 find v(xdut.hcore) at=60.9n
.meas tran hpeak11 max v(xdut.hcore) from=61n to=66n
.meas tran harea11 integ v(xdut.hcore) from=61n to=66n
.meas tran hend11 find v(xdut.hcore) at=65.9n
.meas tran lpeak1 max v(xdut.lcore) from=13.5n to=18.5n
.meas tran larea1 integ v(xdut.lcore) from=13.5n to=18.5n
.meas tran lend1 find v(xdut.lcore) at=18.4n
.meas tran lpeak2 max v(xdut.lcore) from=18.5n to=23.5n
.meas tran larea2 integ v(xdut.lcore) from=18.5n to=23.5n
.meas tran lend2 find v(xdut.lcore) at=23.4n
.meas tran lpeak3 max v(xdut.lcore) from=23.5n to=28.5n
.meas tran larea3 integ v(xdut.lcore) from=23.5n to=28.5n
.meas tran lend3 find v(xdut.lcore) at=28.4n
.meas tran lpeak4 max v(xdut.lcore) from=28.5n to=33.5n
.meas tran larea4 integ v(xdut.lcore) from=28.5n to=33.5n
.meas tran lend4 find v(xdut.lcore) at=33.4n
.meas tran lpeak5 max v(xdut.lcore) from=33.5n to=38.5n
.meas tran larea5 integ v(xdut.lcore) from=33.5n to=38.5n
.meas tran lend5 find v(xdut.lcore) at=38.4n
.meas tran lpeak6 max v(xdut.lcore) from=38.5n to=43.5n
.meas tran larea6 integ v(xdut.lcore) from=38.5n to=43.5n
.meas tran lend6 find v(xdut.lcore) at=43.4n
.meas tran lpeak7 max v(xdut.lcore) from=43.5n to=48.5n
.meas tran larea7 integ v(xdut.lcore) from=43.5n to=48.5n
.meas tran lend7 find v(xdut.lcore) at=48.4n
.meas tran lpeak8 max v(xdut.lcore) from=48.5n to=53.5n
.meas tran larea8 integ v(xdut.lcore) from=48.5n to=53.5n
.meas tran lend8 find v(xdut.lcore) at=53.4n
.meas tran lpeak9 max v(xdut.lcore) from=53.5n to=58.5n
.meas tran larea9 integ v(xdut.lcore) from=53.5n to=58.5n
.meas tran lend9 find v(xdut.lcore) at=58.4n
.meas tran lpeak10 max v(xdut.lcore) from=58.5n to=63.5n
.meas tran larea10 integ v(xdut.lcore) from=58.5n to=63.5n
.meas tran lend10 find v(xdut.lcore) at=63.4n
.meas tran lpeak11 max v(xdut.lcore) from=63.5n to=68.5n
.meas tran larea11 integ v(xdut.lcore) from=63.5n to=68.5n
.meas tran lend11 find v(xdut.lcore) at=68.4n

* Shortest pulse at each core
* A path whose 1.5 ns pulse does not reach its core, or whose core input is
* still high at the end of a window, gives 0.
.meas tran hwidth1 param='hpeak1>vdd/2 ? harea1*1e9/vdd : 99'
.meas tran hwidth2 param='hpeak2>vdd/2 ? harea2*1e9/vdd : 99'
.meas tran hwidth3 param='hpeak3>vdd/2 ? harea3*1e9/vdd : 99'
.meas tran hwidth4 param='hpeak4>vdd/2 ? harea4*1e9/vdd : 99'
.meas tran hwidth5 param='hpeak5>vdd/2 ? harea5*1e9/vdd : 99'
.meas tran hwidth6 param='hpeak6>vdd/2 ? harea6*1e9/vdd : 99'
.meas tran hwidth7 param='hpeak7>vdd/2 ? harea7*1e9/vdd : 99'
.meas tran hwidth8 param='hpeak8>vdd/2 ? harea8*1e9/vdd : 99'
.meas tran hwidth9 param='hpeak9>vdd/2 ? harea9*1e9/vdd : 99'
.meas tran hwidth10 param='hpeak10>vdd/2 ? harea10*1e9/vdd : 99'
.meas tran hwidth11 param='hpeak11>vdd/2 ? harea11*1e9/vdd : 99'
.meas tran hclean param='(hpeak1>vdd/2)*(hend1<vdd/2)*(hend2<vdd/2)*(hend3<vdd/2)*(hend4<vdd/2)*(hend5<vdd/2)*(hend6<vdd/2)*(hend7<vdd/2)*(hend8<vdd/2)*(hend9<vdd/2)*(hend10<vdd/2)*(hend11<vdd/2)'
.meas tran hcore_pulse_ns param='hclean ? min(min(min(hwidth1,hwidth2),min(hwidth3,min(hwidth4,hwidth5))),min(min(hwidth6,min(hwidth7,hwidth8)),min(hwidth9,min(hwidth10,hwidth11)))) : 0'
.meas tran lwidth1 param='lpeak1>vdd/2 ? larea1*1e9/vdd : 99'
.meas tran lwidth2 param='lpeak2>vdd/2 ? larea2*1e9/vdd : 99'
.meas tran lwidth3 param='lpeak3>vdd/2 ? larea3*1e9/vdd : 99'
.meas tran lwidth4 param='lpeak4>vdd/2 ? larea4*1e9/vdd : 99'
.meas tran lwidth5 param='lpeak5>vdd/2 ? larea5*1e9/vdd : 99'
.meas tran lwidth6 param='lpeak6>vdd/2 ? larea6*1e9/vdd : 99'
.meas tran lwidth7 param='lpeak7>vdd/2 ? larea7*1e9/vdd : 99'
.meas tran lwidth8 param='lpeak8>vdd/2 ? larea8*1e9/vdd : 99'
.meas tran lwidth9 param='lpeak9>vdd/2 ? larea9*1e9/vdd : 99'
.meas tran lwidth10 param='lpeak10>vdd/2 ? larea10*1e9/vdd : 99'
.meas tran lwidth11 param='lpeak11>vdd/2 ? larea11*1e9/vdd : 99'
.meas tran lclean param='(lpeak1>vdd/2)*(lend1<vdd/2)*(lend2<vdd/2)*(lend3<vdd/2)*(lend4<vdd/2)*(lend5<vdd/2)*(lend6<vdd/2)*(lend7<vdd/2)*(lend8<vdd/2)*(lend9<vdd/2)*(lend10<vdd/2)*(lend11<vdd/2)'
.meas tran lcore_pulse_ns param='lclean ? min(min(min(lwidth1,lwidth2),min(lwidth3,min(lwidth4,lwidth5))),min(min(lwidth6,min(lwidth7,lwidth8)),min(lwidth9,min(lwidth10,lwidth11)))) : 0'
.meas tran core_pulse_ns param='min(hcore_pulse_ns,lcore_pulse_ns)'

.control
set num_threads=1
run
quit
.endc
.end
