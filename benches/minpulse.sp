Minimum input pulse
* Written by benches/tools/ladder.tcl; edit that script, not this deck.
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Pulses of falling width
* HIN takes pulses of 4, 3, 2, 1.6, 1.4, 1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5 ns
* every 14 ns, and LIN the same pulses 7 ns later, so the inputs
* never overlap.
vhin hin_src 0 pwl(0 0
+ 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0
+ 24n 0 24.1n {vdd} 27n {vdd} 27.1n 0
+ 38n 0 38.1n {vdd} 40n {vdd} 40.1n 0
+ 52n 0 52.1n {vdd} 53.6n {vdd} 53.7n 0
+ 66n 0 66.1n {vdd} 67.4n {vdd} 67.5n 0
+ 80n 0 80.1n {vdd} 81.2n {vdd} 81.3n 0
+ 94n 0 94.1n {vdd} 95.1n {vdd} 95.2n 0
+ 108n 0 108.1n {vdd} 109n {vdd} 109.1n 0
+ 122n 0 122.1n {vdd} 122.9n {vdd} 123n 0
+ 136n 0 136.1n {vdd} 136.8n {vdd} 136.9n 0
+ 150n 0 150.1n {vdd} 150.7n {vdd} 150.8n 0
+ 164n 0 164.1n {vdd} 164.6n {vdd} 164.7n 0
+ 178n 0 178.1n {vdd} 178.5n {vdd} 178.6n 0)
vlin lin_src 0 pwl(0 0
+ 17n 0 17.1n {vdd} 21n {vdd} 21.1n 0
+ 31n 0 31.1n {vdd} 34n {vdd} 34.1n 0
+ 45n 0 45.1n {vdd} 47n {vdd} 47.1n 0
+ 59n 0 59.1n {vdd} 60.6n {vdd} 60.7n 0
+ 73n 0 73.1n {vdd} 74.4n {vdd} 74.5n 0
+ 87n 0 87.1n {vdd} 88.2n {vdd} 88.3n 0
+ 101n 0 101.1n {vdd} 102.1n {vdd} 102.2n 0
+ 115n 0 115.1n {vdd} 116n {vdd} 116.1n 0
+ 129n 0 129.1n {vdd} 129.9n {vdd} 130n 0
+ 143n 0 143.1n {vdd} 143.8n {vdd} 143.9n 0
+ 157n 0 157.1n {vdd} 157.7n {vdd} 157.8n 0
+ 171n 0 171.1n {vdd} 171.6n {vdd} 171.7n 0
+ 185n 0 185.1n {vdd} 185.5n {vdd} 185.6n 0)
vtest test_src 0 0
vvs vs_src 0 0

.tran 100p 199n
.save v(ho) v(lo)

* Pulses passed
* A pulse passes when both outputs reach 90 % of the driver supply and are
* low again before the next pulse. Every output must be low by then, whether
* its pulse passed or not.
.meas tran ho_max1 max v(ho) from=10n to=24n
.meas tran ho_end1 find v(ho) at=23.9n
.meas tran lo_max1 max v(lo) from=17n to=31n
.meas tran lo_end1 find v(lo) at=30.9n
.meas tran ho_max2 max v(ho) from=24n to=38n
.meas tran ho_end2 find v(ho) at=37.9n
.meas tran lo_max2 max v(lo) from=31n to=45n
.meas tran lo_end2 find v(lo) at=44.9n
.meas tran ho_max3 max v(ho) from=38n to=52n
.meas tran ho_end3 find v(ho) at=51.9n
.meas tran lo_max3 max v(lo) from=45n to=59n
.meas tran lo_end3 find v(lo) at=58.9n
.meas tran ho_max4 max v(ho) from=52n to=66n
.meas tran ho_end4 find v(ho) at=65.9n
.meas tran lo_max4 max v(lo) from=59n to=73n
.meas tran lo_end4 find v(lo) at=72.9n
.meas tran ho_max5 max v(ho) from=66n to=80n
.meas tran ho_end5 find v(ho) at=79.9n
.meas tran lo_max5 max v(lo) from=73n to=87n
.meas tran lo_end5 find v(lo) at=86.9n
.meas tran ho_max6 max v(ho) from=80n to=94n
.meas tran ho_end6 find v(ho) at=93.9n
.meas tran lo_max6 max v(lo) from=87n to=101n
.meas tran lo_end6 find v(lo) at=100.9n
.meas tran ho_max7 max v(ho) from=94n to=108n
.meas tran ho_end7 find v(ho) at=107.9n
.meas tran lo_max7 max v(lo) from=101n to=115n
.meas tran lo_end7 find v(lo) at=114.9n
.meas tran ho_max8 max v(ho) from=108n to=122n
.meas tran ho_end8 find v(ho) at=121.9n
.meas tran lo_max8 max v(lo) from=115n to=129n
.meas tran lo_end8 find v(lo) at=128.9n
.meas tran ho_max9 max v(ho) from=122n to=136n
.meas tran ho_end9 find v(ho) at=135.9n
.meas tran lo_max9 max v(lo) from=129n to=143n
.meas tran lo_end9 find v(lo) at=142.9n
.meas tran ho_max10 max v(ho) from=136n to=150n
.meas tran ho_end10 find v(ho) at=149.9n
.meas tran lo_max10 max v(lo) from=143n to=157n
.meas tran lo_end10 find v(lo) at=156.9n
.meas tran ho_max11 max v(ho) from=150n to=164n
.meas tran ho_end11 find v(ho) at=163.9n
.meas tran lo_max11 max v(lo) from=157n to=171n
.meas tran lo_end11 find v(lo) at=170.9n
.meas tran ho_max12 max v(ho) from=164n to=178n
.meas tran ho_end12 find v(ho) at=177.9n
.meas tran lo_max12 max v(lo) from=171n to=185n
.meas tran lo_end12 find v(lo) at=184.9n
.meas tran ho_max13 max v(ho) from=178n to=192n
.meas tran ho_end13 find v(ho) at=191.9n
.meas tran lo_max13 max v(lo) from=185n to=199n
.meas tran lo_end13 find v(lo) at=198.9n
.meas tran pass1 param='(ho_max1>0.9*vdrv)*(lo_max1>0.9*vdrv)*(ho_end1<vdrv/2)*(lo_end1<vdrv/2)'
.meas tran pass2 param='(ho_max2>0.9*vdrv)*(lo_max2>0.9*vdrv)*(ho_end2<vdrv/2)*(lo_end2<vdrv/2)'
.meas tran pass3 param='(ho_max3>0.9*vdrv)*(lo_max3>0.9*vdrv)*(ho_end3<vdrv/2)*(lo_end3<vdrv/2)'
.meas tran pass4 param='(ho_max4>0.9*vdrv)*(lo_max4>0.9*vdrv)*(ho_end4<vdrv/2)*(lo_end4<vdrv/2)'
.meas tran pass5 param='(ho_max5>0.9*vdrv)*(lo_max5>0.9*vdrv)*(ho_end5<vdrv/2)*(lo_end5<vdrv/2)'
.meas tran pass6 param='(ho_max6>0.9*vdrv)*(lo_max6>0.9*vdrv)*(ho_end6<vdrv/2)*(lo_end6<vdrv/2)'
.meas tran pass7 param='(ho_max7>0.9*vdrv)*(lo_max7>0.9*vdrv)*(ho_end7<vdrv/2)*(lo_end7<vdrv/2)'
.meas tran pass8 param='(ho_max8>0.9*vdrv)*(lo_max8>0.9*vdrv)*(ho_end8<vdrv/2)*(lo_end8<vdrv/2)'
.meas tran pass9 param='(ho_max9>0.9*vdrv)*(lo_max9>0.9*vdrv)*(ho_end9<vdrv/2)*(lo_end9<vdrv/2)'
.meas tran pass10 param='(ho_max10>0.9*vdrv)*(lo_max10>0.9*vdrv)*(ho_end10<vdrv/2)*(lo_end10<vdrv/2)'
.meas tran pass11 param='(ho_max11>0.9*vdrv)*(lo_max11>0.9*vdrv)*(ho_end11<vdrv/2)*(lo_end11<vdrv/2)'
.meas tran pass12 param='(ho_max12>0.9*vdrv)*(lo_max12>0.9*vdrv)*(ho_end12<vdrv/2)*(lo_end12<vdrv/2)'
.meas tran pass13 param='(ho_max13>0.9*vdrv)*(lo_max13>0.9*vdrv)*(ho_end13<vdrv/2)*(lo_end13<vdrv/2)'
.meas tran all1 param='pass1'
.meas tran all2 param='all1*pass2'
.meas tran all3 param='all2*pass3'
.meas tran all4 param='all3*pass4'
.meas tran all5 param='all4*pass5'
.meas tran all6 param='all5*pass6'
.meas tran all7 param='all6*pass7'
.meas tran all8 param='all7*pass8'
.meas tran all9 param='all8*pass9'
.meas tran all10 param='all9*pass10'
.meas tran all11 param='all10*pass11'
.meas tran all12 param='all11*pass12'
.meas tran all13 param='all12*pass13'
.meas tran min_pulse_ns param='all1 ? 4-(all2*1+all3*1+all4*0.4+all5*0.2+all6*0.2+all7*0.1+all8*0.1+all9*0.1+all10*0.1+all11*0.1+all12*0.1+all13*0.1) : 99'
.meas tran stuck_outputs param='(ho_end1>vdrv/2)+(lo_end1>vdrv/2)+(ho_end2>vdrv/2)+(lo_end2>vdrv/2)+(ho_end3>vdrv/2)+(lo_end3>vdrv/2)+(ho_end4>vdrv/2)+(lo_end4>vdrv/2)+(ho_end5>vdrv/2)+(lo_end5>vdrv/2)+(ho_end6>vdrv/2)+(lo_end6>vdrv/2)+(ho_end7>vdrv/2)+(lo_end7>vdrv/2)+(ho_end8>vdrv/2)+(lo_end8>vdrv/2)+(ho_end9>vdrv/2)+(lo_end9>vdrv/2)+(ho_end10>vdrv/2)+(lo_end10>vdrv/2)+(ho_end11>vdrv/2)+(lo_end11>vdrv/2)+(ho_end12>vdrv/2)+(lo_end12>vdrv/2)+(ho_end13>vdrv/2)+(lo_end13>vdrv/2)'

.control
set num_threads=1
run
quit
.endc
.end
