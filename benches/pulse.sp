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
* Pulse swing
* Each mirror output must swing well past its decoder's trip, so the smallest
* swing of the eight pulses is printed as a share of the driver supply.
.save v(xdut.xhls.pb) v(xdut.xhls.na) v(xdut.xhls.pa) v(xdut.xhls.nb) v(xdut.xlls.pb) v(xdut.xlls.na) v(xdut.xlls.pa) v(xdut.xlls.nb)
.meas tran hpb max v(xdut.xhls.pb) from=5n to=15n
.meas tran hna min v(xdut.xhls.na) from=5n to=15n
.meas tran hpa max v(xdut.xhls.pa) from=15n to=28n
.meas tran hnb min v(xdut.xhls.nb) from=15n to=28n
.meas tran lpb max v(xdut.xlls.pb) from=30n to=40n
.meas tran lna min v(xdut.xlls.na) from=30n to=40n
.meas tran lpa max v(xdut.xlls.pa) from=40n to=50n
.meas tran lnb min v(xdut.xlls.nb) from=40n to=50n
.meas tran swing_p param='min(min(hpb,hpa),min(lpb,lpa))'
.meas tran swing_n param='vdrv-max(max(hna,hnb),max(lna,lnb))'
.meas tran pulse_swing_pct param='100*min(swing_p,swing_n)/vdrv'

.include wave.sp
.end
