Skew after the test-mode search
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include tester.sp
.include fuses.sp
.param vdd=1.8 vdrv=3.3 tcode_at=335n tck_cycles=32

* Tester sequence
* Reset, enter test mode with start high, stop TCK and leave test mode once
* the search is done at 312 ns, then pulse HIN and, 12 ns later, LIN with the
* fused code. The interlock would hold both outputs low if the two inputs
* were high together outside test mode. Reset is held through the first TCK
* edge, because the co-simulated flops start unknown and only a clock edge
* under reset clears them.
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
vtest test_src 0 pwl(0 0 10n 0 10.1n {vdd} 320n {vdd} 320.1n 0)
vstart start_src 0 pwl(0 0 10n 0 10.1n {vdd})
vhin hin_src 0 pwl(0 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0)
vlin lin_src 0 pwl(0 0 352n 0 352.1n {vdd} 362n {vdd} 362.1n 0)
vvs vs_src 0 0

.tran 300p 372n
.save v(hin) v(lin) v(ho) v(lo)

* Measure
* The first TPULSE runs at the mid-scale code, which holds until the first
* decision 20 ns after TPULSE falls, so both of its edges give the untrimmed
* skew. After the search the skew is the difference of the two paths' delays
* from their input pins.
.meas tran ho_r1 when v(ho)={vdrv/2} rise=1
.meas tran lo_r1 when v(lo)={vdrv/2} rise=1
.meas tran ho_f1 when v(ho)={vdrv/2} fall=1
.meas tran lo_f1 when v(lo)={vdrv/2} fall=1
.meas tran ho_r5 when v(ho)={vdrv/2} rise=5
.meas tran lo_r5 when v(lo)={vdrv/2} rise=5
.meas tran ho_f5 when v(ho)={vdrv/2} fall=5
.meas tran lo_f5 when v(lo)={vdrv/2} fall=5
.meas tran skew_untrimmed_ns param='abs(lo_r1-ho_r1)*1e9'
.meas tran skew_untrimmed_fall_ns param='abs(lo_f1-ho_f1)*1e9'
.meas tran hin_r when v(hin)={vdd/2} rise=1 from=330n
.meas tran lin_r when v(lin)={vdd/2} rise=1 from=330n
.meas tran hin_f when v(hin)={vdd/2} fall=1 from=330n
.meas tran lin_f when v(lin)={vdd/2} fall=1 from=330n
.meas tran skew_rise_ns param='abs((lo_r5-lin_r)-(ho_r5-hin_r))*1e9'
.meas tran skew_fall_ns param='abs((lo_f5-lin_f)-(ho_f5-hin_f))*1e9'
.meas tran skew_signed_untrimmed_ns param='(lo_r1-ho_r1)*1e9'
.include code.sp

.control
set num_threads=1
run
quit
.endc
.end
