Switch-node ramps with ringing
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3 slew=10 ring=0.3
.param ramp={5/slew*1e-9}

* Ring shape
* Half period 0.4 ns, amplitude halving each half period. The sine is scaled
* by its damped peak, so the first overshoot past the end level is ring times
* the 5 V swing.
.param ring_freq=1.25e9 ring_damp={ln(2)/0.4e-9}
.param ring_omega={8*atan(1)*ring_freq}
.param ring_peak_time={atan(ring_omega/ring_damp)/ring_omega}
.param ring_amp={ring*5/(exp(-ring_damp*ring_peak_time)*sin(ring_omega*ring_peak_time))}

* Stimulus
* Two 0-5-0 V ramps with HO low (2 ns and 20 ns at 5 V), HO set, the same two
* ramps with HO high, and HO cleared. Each ramp rings past its end level from
* the moment it arrives.
vhin hin_src 0 pwl(0 0 60n 0 60.1n {vdd} 130n {vdd} 130.1n 0)
vlin lin_src 0 0
vtest test_src 0 0
vvs vs_src ring1 pwl(0 0
+ 5n 0 {5n+ramp} 5 {7n+ramp} 5 {7n+2*ramp} 0
+ 20n 0 {20n+ramp} 5 {40n+ramp} 5 {40n+2*ramp} 0
+ 75n 0 {75n+ramp} 5 {77n+ramp} 5 {77n+2*ramp} 0
+ 90n 0 {90n+ramp} 5 {110n+ramp} 5 {110n+2*ramp} 0)
vring1 ring1 ring2 sin(0 {ring_amp} {ring_freq} {5n+ramp} {ring_damp})
vring2 ring2 ring3 sin(0 {-ring_amp} {ring_freq} {7n+2*ramp} {ring_damp})
vring3 ring3 ring4 sin(0 {ring_amp} {ring_freq} {20n+ramp} {ring_damp})
vring4 ring4 ring5 sin(0 {-ring_amp} {ring_freq} {40n+2*ramp} {ring_damp})
vring5 ring5 ring6 sin(0 {ring_amp} {ring_freq} {75n+ramp} {ring_damp})
vring6 ring6 ring7 sin(0 {-ring_amp} {ring_freq} {77n+2*ramp} {ring_damp})
vring7 ring7 ring8 sin(0 {ring_amp} {ring_freq} {90n+ramp} {ring_damp})
vring8 ring8 0 sin(0 {-ring_amp} {ring_freq} {110n+2*ramp} {ring_damp})

.tran 100p 145n

* Switch-node extremes
.meas tran vs_peak_v max v(vs)
.meas tran vs_dip_v min v(vs)

.include stress.sp
.include wave.sp
.end
