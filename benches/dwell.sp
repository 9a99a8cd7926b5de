Long dwell at VS = 5 V
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3 slew=10
.param ramp={5/slew*1e-9}

* Stimulus
* VS rises to 5 V and stays there for 100 us while HIN pulses every 20 us,
* then falls. The middle plates of the coupling pairs have no DC path, so their
* voltage must come out of the dwell where it went in.
vhin hin_src 0 pwl(0 0
+ 10.02u 0 10.0201u {vdd} 10.04u {vdd} 10.0401u 0
+ 30.02u 0 30.0201u {vdd} 30.04u {vdd} 30.0401u 0
+ 50.02u 0 50.0201u {vdd} 50.04u {vdd} 50.0401u 0
+ 70.02u 0 70.0201u {vdd} 70.04u {vdd} 70.0401u 0
+ 90.02u 0 90.0201u {vdd} 90.04u {vdd} 90.0401u 0)
vlin lin_src 0 0
vtest test_src 0 0
vvs vs_src 0 pwl(0 0 50n 0 {50n+ramp} 5 100.05u 5 {100.05u+ramp} 0)

.tran 1u 100.2u

* Middle-plate drift
.save v(xdut.xhls.ma) v(xdut.xhls.mb) v(xdut.xhls.a) v(xdut.xhls.b)
.meas tran ma_low_in find v(xdut.xhls.ma) at=40n
.meas tran mb_low_in find v(xdut.xhls.mb) at=40n
.meas tran ma_high_in find v(xdut.xhls.ma) at=1u
.meas tran mb_high_in find v(xdut.xhls.mb) at=1u
.meas tran ma_high_out find v(xdut.xhls.ma) at=100u
.meas tran mb_high_out find v(xdut.xhls.mb) at=100u
.meas tran ma_low_out find v(xdut.xhls.ma) at=100.15u
.meas tran mb_low_out find v(xdut.xhls.mb) at=100.15u
.meas tran drift_high param='max(abs(ma_high_out-ma_high_in),abs(mb_high_out-mb_high_in))'
.meas tran drift_low param='max(abs(ma_low_out-ma_low_in),abs(mb_low_out-mb_low_in))'
.meas tran mid_drift_v param='max(drift_high,drift_low)'

.include stress.sp
.include wave.sp
.end
