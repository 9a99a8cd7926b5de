* Skew drift bench body
.include rig.sp
.include supplies.sp
.include tester.sp

* Fused and forced code
* The search run fuses the code it finds. The runs at the other temperatures
* apply that code through the forced inputs and skip the search.
.include fuses.sp
.param vdd=1.8 vdrv=3.3 search=1 edge_at=340n tck_cycles=32

* Tester sequence
* As in the skew bench, with test mode entered only in the search run. The
* other runs switch HIN and LIN as soon as the first TCK edge has reset the
* sequencer, because their code is forced at the operating point.
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
vtest test_src 0 pwl(0 0 10n 0 10.1n {search*vdd} 320n {search*vdd} 320.1n 0)
vstart start_src 0 pwl(0 0 10n 0 10.1n {vdd})
vhin hin_src 0 pwl(0 0 {edge_at} 0 {edge_at+0.1n} {vdd} {edge_at+10n} {vdd} {edge_at+10.1n} 0)
vlin lin_src 0 pwl(0 0 {edge_at+12n} 0 {edge_at+12.1n} {vdd})
vvs vs_src 0 0

.tran 300p {edge_at+22n}
.save v(hin) v(lin) v(ho) v(lo)

* Measure
* HIN is high for 10 ns and LIN rises 12 ns after it, because the interlock
* holds both outputs low while both inputs are high, so the skew is the
* difference of the two paths' delays from their input pins.
.meas tran hin_rise when v(hin)={vdd/2} rise=1 from={edge_at-5n}
.meas tran lin_rise when v(lin)={vdd/2} rise=1 from={edge_at-5n}
.meas tran ho_rise when v(ho)={vdrv/2} rise=1 from={edge_at-5n}
.meas tran lo_rise when v(lo)={vdrv/2} rise=1 from={edge_at-5n}
.meas tran skew_ns param='((lo_rise-lin_rise)-(ho_rise-hin_rise))*1e9'
.param tcode_at={edge_at-5n}
.include code.sp

.control
set num_threads=1
run
quit
.endc
