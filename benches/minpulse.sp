Minimum input pulse
* Written by benches/tools/ladder.tcl; edit that script, not this deck.
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Pulses of falling width
* HIN takes 27 pulses from 4 ns down to 0.5 ns every
* 12 ns, and LIN the same pulses 6 ns later, so the inputs never
* overlap. The widths are listed in the sources below.
vhin hin_src 0 pwl(0 0
+ 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0
+ 22n 0 22.1n {vdd} 24n {vdd} 24.1n 0
+ 34n 0 34.1n {vdd} 35.4n {vdd} 35.5n 0
+ 46n 0 46.1n {vdd} 47.3n {vdd} 47.4n 0
+ 58n 0 58.1n {vdd} 59.275n {vdd} 59.375n 0
+ 70n 0 70.1n {vdd} 71.25n {vdd} 71.35n 0
+ 82n 0 82.1n {vdd} 83.225n {vdd} 83.325n 0
+ 94n 0 94.1n {vdd} 95.2n {vdd} 95.3n 0
+ 106n 0 106.1n {vdd} 107.175n {vdd} 107.275n 0
+ 118n 0 118.1n {vdd} 119.15n {vdd} 119.25n 0
+ 130n 0 130.1n {vdd} 131.125n {vdd} 131.225n 0
+ 142n 0 142.1n {vdd} 143.1n {vdd} 143.2n 0
+ 154n 0 154.1n {vdd} 155.075n {vdd} 155.175n 0
+ 166n 0 166.1n {vdd} 167.05n {vdd} 167.15n 0
+ 178n 0 178.1n {vdd} 179.025n {vdd} 179.125n 0
+ 190n 0 190.1n {vdd} 191n {vdd} 191.1n 0
+ 202n 0 202.1n {vdd} 202.975n {vdd} 203.075n 0
+ 214n 0 214.1n {vdd} 214.95n {vdd} 215.05n 0
+ 226n 0 226.1n {vdd} 226.925n {vdd} 227.025n 0
+ 238n 0 238.1n {vdd} 238.9n {vdd} 239n 0
+ 250n 0 250.1n {vdd} 250.875n {vdd} 250.975n 0
+ 262n 0 262.1n {vdd} 262.85n {vdd} 262.95n 0
+ 274n 0 274.1n {vdd} 274.825n {vdd} 274.925n 0
+ 286n 0 286.1n {vdd} 286.8n {vdd} 286.9n 0
+ 298n 0 298.1n {vdd} 298.7n {vdd} 298.8n 0
+ 310n 0 310.1n {vdd} 310.6n {vdd} 310.7n 0
+ 322n 0 322.1n {vdd} 322.5n {vdd} 322.6n 0)
vlin lin_src 0 pwl(0 0
+ 16n 0 16.1n {vdd} 20n {vdd} 20.1n 0
+ 28n 0 28.1n {vdd} 30n {vdd} 30.1n 0
+ 40n 0 40.1n {vdd} 41.4n {vdd} 41.5n 0
+ 52n 0 52.1n {vdd} 53.3n {vdd} 53.4n 0
+ 64n 0 64.1n {vdd} 65.275n {vdd} 65.375n 0
+ 76n 0 76.1n {vdd} 77.25n {vdd} 77.35n 0
+ 88n 0 88.1n {vdd} 89.225n {vdd} 89.325n 0
+ 100n 0 100.1n {vdd} 101.2n {vdd} 101.3n 0
+ 112n 0 112.1n {vdd} 113.175n {vdd} 113.275n 0
+ 124n 0 124.1n {vdd} 125.15n {vdd} 125.25n 0
+ 136n 0 136.1n {vdd} 137.125n {vdd} 137.225n 0
+ 148n 0 148.1n {vdd} 149.1n {vdd} 149.2n 0
+ 160n 0 160.1n {vdd} 161.075n {vdd} 161.175n 0
+ 172n 0 172.1n {vdd} 173.05n {vdd} 173.15n 0
+ 184n 0 184.1n {vdd} 185.025n {vdd} 185.125n 0
+ 196n 0 196.1n {vdd} 197n {vdd} 197.1n 0
+ 208n 0 208.1n {vdd} 208.975n {vdd} 209.075n 0
+ 220n 0 220.1n {vdd} 220.95n {vdd} 221.05n 0
+ 232n 0 232.1n {vdd} 232.925n {vdd} 233.025n 0
+ 244n 0 244.1n {vdd} 244.9n {vdd} 245n 0
+ 256n 0 256.1n {vdd} 256.875n {vdd} 256.975n 0
+ 268n 0 268.1n {vdd} 268.85n {vdd} 268.95n 0
+ 280n 0 280.1n {vdd} 280.825n {vdd} 280.925n 0
+ 292n 0 292.1n {vdd} 292.8n {vdd} 292.9n 0
+ 304n 0 304.1n {vdd} 304.7n {vdd} 304.8n 0
+ 316n 0 316.1n {vdd} 316.6n {vdd} 316.7n 0
+ 328n 0 328.1n {vdd} 328.5n {vdd} 328.6n 0)
vtest test_src 0 0
vvs vs_src 0 0

.tran 100p 340n
.save v(ho) v(lo)

* Pulses passed
* A pulse passes when both outputs reach 90 % of the driver supply and are
* low again before the next pulse. Every output must be low by then, whether
* its pulse passed or not.
.meas tran ho_max1 max v(ho) from=10n to=22n
.meas tran ho_end1 find v(ho) at=21.9n
.meas tran lo_max1 max v(lo) from=16n to=28n
.meas tran lo_end1 find v(lo) at=27.9n
.meas tran ho_max2 max v(ho) from=22n to=34n
.meas tran ho_end2 find v(ho) at=33.9n
.meas tran lo_max2 max v(lo) from=28n to=40n
.meas tran lo_end2 find v(lo) at=39.9n
.meas tran ho_max3 max v(ho) from=34n to=46n
.meas tran ho_end3 find v(ho) at=45.9n
.meas tran lo_max3 max v(lo) from=40n to=52n
.meas tran lo_end3 find v(lo) at=51.9n
.meas tran ho_max4 max v(ho) from=46n to=58n
.meas tran ho_end4 find v(ho) at=57.9n
.meas tran lo_max4 max v(lo) from=52n to=64n
.meas tran lo_end4 find v(lo) at=63.9n
.meas tran ho_max5 max v(ho) from=58n to=70n
.meas tran ho_end5 find v(ho) at=69.9n
.meas tran lo_max5 max v(lo) from=64n to=76n
.meas tran lo_end5 find v(lo) at=75.9n
.meas tran ho_max6 max v(ho) from=70n to=82n
.meas tran ho_end6 find v(ho) at=81.9n
.meas tran lo_max6 max v(lo) from=76n to=88n
.meas tran lo_end6 find v(lo) at=87.9n
.meas tran ho_max7 max v(ho) from=82n to=94n
.meas tran ho_end7 find v(ho) at=93.9n
.meas tran lo_max7 max v(lo) from=88n to=100n
.meas tran lo_end7 find v(lo) at=99.9n
.meas tran ho_max8 max v(ho) from=94n to=106n
.meas tran ho_end8 find v(ho) at=105.9n
.meas tran lo_max8 max v(lo) from=100n to=112n
.meas tran lo_end8 find v(lo) at=111.9n
.meas tran ho_max9 max v(ho) from=106n to=118n
.meas tran ho_end9 find v(ho) at=117.9n
.meas tran lo_max9 max v(lo) from=112n to=124n
.meas tran lo_end9 find v(lo) at=123.9n
.meas tran ho_max10 max v(ho) from=118n to=130n
.meas tran ho_end10 find v(ho) at=129.9n
.meas tran lo_max10 max v(lo) from=124n to=136n
.meas tran lo_end10 find v(lo) at=135.9n
.meas tran ho_max11 max v(ho) from=130n to=142n
.meas tran ho_end11 find v(ho) at=141.9n
.meas tran lo_max11 max v(lo) from=136n to=148n
.meas tran lo_end11 find v(lo) at=147.9n
.meas tran ho_max12 max v(ho) from=142n to=154n
.meas tran ho_end12 find v(ho) at=153.9n
.meas tran lo_max12 max v(lo) from=148n to=160n
.meas tran lo_end12 find v(lo) at=159.9n
.meas tran ho_max13 max v(ho) from=154n to=166n
.meas tran ho_end13 find v(ho) at=165.9n
.meas tran lo_max13 max v(lo) from=160n to=172n
.meas tran lo_end13 find v(lo) at=171.9n
.meas tran ho_max14 max v(ho) from=166n to=178n
.meas tran ho_end14 find v(ho) at=177.9n
.meas tran lo_max14 max v(lo) from=172n to=184n
.meas tran lo_end14 find v(lo) at=183.9n
.meas tran ho_max15 max v(ho) from=178n to=190n
.meas tran ho_end15 find v(ho) at=189.9n
.meas tran lo_max15 max v(lo) from=184n to=196n
.meas tran lo_end15 find v(lo) at=195.9n
.meas tran ho_max16 max v(ho) from=190n to=202n
.meas tran ho_end16 find v(ho) at=201.9n
.meas tran lo_max16 max v(lo) from=196n to=208n
.meas tran lo_end16 find v(lo) at=207.9n
.meas tran ho_max17 max v(ho) from=202n to=214n
.meas tran ho_end17 find v(ho) at=213.9n
.meas tran lo_max17 max v(lo) from=208n to=220n
.meas tran lo_end17 find v(lo) at=219.9n
.meas tran ho_max18 max v(ho) from=214n to=226n
.meas tran ho_end18 find v(ho) at=225.9n
.meas tran lo_max18 max v(lo) from=220n to=232n
.meas tran lo_end18 find v(lo) at=231.9n
.meas tran ho_max19 max v(ho) from=226n to=238n
.meas tran ho_end19 find v(ho) at=237.9n
.meas tran lo_max19 max v(lo) from=232n to=244n
.meas tran lo_end19 find v(lo) at=243.9n
.meas tran ho_max20 max v(ho) from=238n to=250n
.meas tran ho_end20 find v(ho) at=249.9n
.meas tran lo_max20 max v(lo) from=244n to=256n
.meas tran lo_end20 find v(lo) at=255.9n
.meas tran ho_max21 max v(ho) from=250n to=262n
.meas tran ho_end21 find v(ho) at=261.9n
.meas tran lo_max21 max v(lo) from=256n to=268n
.meas tran lo_end21 find v(lo) at=267.9n
.meas tran ho_max22 max v(ho) from=262n to=274n
.meas tran ho_end22 find v(ho) at=273.9n
.meas tran lo_max22 max v(lo) from=268n to=280n
.meas tran lo_end22 find v(lo) at=279.9n
.meas tran ho_max23 max v(ho) from=274n to=286n
.meas tran ho_end23 find v(ho) at=285.9n
.meas tran lo_max23 max v(lo) from=280n to=292n
.meas tran lo_end23 find v(lo) at=291.9n
.meas tran ho_max24 max v(ho) from=286n to=298n
.meas tran ho_end24 find v(ho) at=297.9n
.meas tran lo_max24 max v(lo) from=292n to=304n
.meas tran lo_end24 find v(lo) at=303.9n
.meas tran ho_max25 max v(ho) from=298n to=310n
.meas tran ho_end25 find v(ho) at=309.9n
.meas tran lo_max25 max v(lo) from=304n to=316n
.meas tran lo_end25 find v(lo) at=315.9n
.meas tran ho_max26 max v(ho) from=310n to=322n
.meas tran ho_end26 find v(ho) at=321.9n
.meas tran lo_max26 max v(lo) from=316n to=328n
.meas tran lo_end26 find v(lo) at=327.9n
.meas tran ho_max27 max v(ho) from=322n to=334n
.meas tran ho_end27 find v(ho) at=333.9n
.meas tran lo_max27 max v(lo) from=328n to=340n
.meas tran lo_end27 find v(lo) at=339.9n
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
.meas tran pass14 param='(ho_max14>0.9*vdrv)*(lo_max14>0.9*vdrv)*(ho_end14<vdrv/2)*(lo_end14<vdrv/2)'
.meas tran pass15 param='(ho_max15>0.9*vdrv)*(lo_max15>0.9*vdrv)*(ho_end15<vdrv/2)*(lo_end15<vdrv/2)'
.meas tran pass16 param='(ho_max16>0.9*vdrv)*(lo_max16>0.9*vdrv)*(ho_end16<vdrv/2)*(lo_end16<vdrv/2)'
.meas tran pass17 param='(ho_max17>0.9*vdrv)*(lo_max17>0.9*vdrv)*(ho_end17<vdrv/2)*(lo_end17<vdrv/2)'
.meas tran pass18 param='(ho_max18>0.9*vdrv)*(lo_max18>0.9*vdrv)*(ho_end18<vdrv/2)*(lo_end18<vdrv/2)'
.meas tran pass19 param='(ho_max19>0.9*vdrv)*(lo_max19>0.9*vdrv)*(ho_end19<vdrv/2)*(lo_end19<vdrv/2)'
.meas tran pass20 param='(ho_max20>0.9*vdrv)*(lo_max20>0.9*vdrv)*(ho_end20<vdrv/2)*(lo_end20<vdrv/2)'
.meas tran pass21 param='(ho_max21>0.9*vdrv)*(lo_max21>0.9*vdrv)*(ho_end21<vdrv/2)*(lo_end21<vdrv/2)'
.meas tran pass22 param='(ho_max22>0.9*vdrv)*(lo_max22>0.9*vdrv)*(ho_end22<vdrv/2)*(lo_end22<vdrv/2)'
.meas tran pass23 param='(ho_max23>0.9*vdrv)*(lo_max23>0.9*vdrv)*(ho_end23<vdrv/2)*(lo_end23<vdrv/2)'
.meas tran pass24 param='(ho_max24>0.9*vdrv)*(lo_max24>0.9*vdrv)*(ho_end24<vdrv/2)*(lo_end24<vdrv/2)'
.meas tran pass25 param='(ho_max25>0.9*vdrv)*(lo_max25>0.9*vdrv)*(ho_end25<vdrv/2)*(lo_end25<vdrv/2)'
.meas tran pass26 param='(ho_max26>0.9*vdrv)*(lo_max26>0.9*vdrv)*(ho_end26<vdrv/2)*(lo_end26<vdrv/2)'
.meas tran pass27 param='(ho_max27>0.9*vdrv)*(lo_max27>0.9*vdrv)*(ho_end27<vdrv/2)*(lo_end27<vdrv/2)'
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
.meas tran all14 param='all13*pass14'
.meas tran all15 param='all14*pass15'
.meas tran all16 param='all15*pass16'
.meas tran all17 param='all16*pass17'
.meas tran all18 param='all17*pass18'
.meas tran all19 param='all18*pass19'
.meas tran all20 param='all19*pass20'
.meas tran all21 param='all20*pass21'
.meas tran all22 param='all21*pass22'
.meas tran all23 param='all22*pass23'
.meas tran all24 param='all23*pass24'
.meas tran all25 param='all24*pass25'
.meas tran all26 param='all25*pass26'
.meas tran all27 param='all26*pass27'
.meas tran min_pulse_ns param='all1 ? 4-(all2*2+all3*0.6+all4*0.1+all5*0.025+all6*0.025+all7*0.025+all8*0.025+all9*0.025+all10*0.025+all11*0.025+all12*0.025+all13*0.025+all14*0.025+all15*0.025+all16*0.025+all17*0.025+all18*0.025+all19*0.025+all20*0.025+all21*0.025+all22*0.025+all23*0.025+all24*0.025+all25*0.1+all26*0.1+all27*0.1) : 99'
.meas tran stuck_outputs param='(ho_end1>vdrv/2)+(lo_end1>vdrv/2)+(ho_end2>vdrv/2)+(lo_end2>vdrv/2)+(ho_end3>vdrv/2)+(lo_end3>vdrv/2)+(ho_end4>vdrv/2)+(lo_end4>vdrv/2)+(ho_end5>vdrv/2)+(lo_end5>vdrv/2)+(ho_end6>vdrv/2)+(lo_end6>vdrv/2)+(ho_end7>vdrv/2)+(lo_end7>vdrv/2)+(ho_end8>vdrv/2)+(lo_end8>vdrv/2)+(ho_end9>vdrv/2)+(lo_end9>vdrv/2)+(ho_end10>vdrv/2)+(lo_end10>vdrv/2)+(ho_end11>vdrv/2)+(lo_end11>vdrv/2)+(ho_end12>vdrv/2)+(lo_end12>vdrv/2)+(ho_end13>vdrv/2)+(lo_end13>vdrv/2)+(ho_end14>vdrv/2)+(lo_end14>vdrv/2)+(ho_end15>vdrv/2)+(lo_end15>vdrv/2)+(ho_end16>vdrv/2)+(lo_end16>vdrv/2)+(ho_end17>vdrv/2)+(lo_end17>vdrv/2)+(ho_end18>vdrv/2)+(lo_end18>vdrv/2)+(ho_end19>vdrv/2)+(lo_end19>vdrv/2)+(ho_end20>vdrv/2)+(lo_end20>vdrv/2)+(ho_end21>vdrv/2)+(lo_end21>vdrv/2)+(ho_end22>vdrv/2)+(lo_end22>vdrv/2)+(ho_end23>vdrv/2)+(lo_end23>vdrv/2)+(ho_end24>vdrv/2)+(lo_end24>vdrv/2)+(ho_end25>vdrv/2)+(lo_end25>vdrv/2)+(ho_end26>vdrv/2)+(lo_end26>vdrv/2)+(ho_end27>vdrv/2)+(lo_end27>vdrv/2)'

.control
set num_threads=1
run
quit
.endc
.end
