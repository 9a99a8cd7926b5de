Skew at every code and the test-mode search
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include tester.sp
.param vdd=1.8 vdrv=3.3 tck_cycles=3 tck_restart=512n tck_recycles=29

* Code sweep
* TRIM steps through codes 0 to 15 every 30 ns. HIN rises 6 ns after each
* step and falls 6 ns later, and LIN does the same 8 ns after HIN, because the
* interlock holds both outputs low while both inputs are high. The skew at
* each code is the difference of the two paths' delays from their input pins.
* TRIM returns to 0 at 500 ns.
xdtrim3 trim3_src 0 0 vtb vtb trim3 sky130_fd_sc_hd__buf_2
xdtrim2 trim2_src 0 0 vtb vtb trim2 sky130_fd_sc_hd__buf_2
xdtrim1 trim1_src 0 0 vtb vtb trim1 sky130_fd_sc_hd__buf_2
xdtrim0 trim0_src 0 0 vtb vtb trim0 sky130_fd_sc_hd__buf_2
vtrim0 trim0_src 0 pulse(0 {vdd} 50n 0.1n 0.1n 29.9n 60n 8)
vtrim1 trim1_src 0 pulse(0 {vdd} 80n 0.1n 0.1n 59.9n 120n 4)
vtrim2 trim2_src 0 pulse(0 {vdd} 140n 0.1n 0.1n 119.9n 240n 2)
vtrim3 trim3_src 0 pulse(0 {vdd} 260n 0.1n 0.1n 239.9n 480n 1)
vhin hin_src 0 pulse(0 {vdd} 26n 0.1n 0.1n 6n 30n 16)
vlin lin_src 0 pulse(0 {vdd} 34n 0.1n 0.1n 6n 30n 16)

* Tester sequence
* Reset, then enter test mode with start high after the sweep. TCK runs for
* the reset and again from 512 ns until the search is done at 792 ns.
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
vtest test_src 0 pwl(0 0 510n 0 510.1n {vdd})
vstart start_src 0 pwl(0 0 510n 0 510.1n {vdd})
vvs vs_src 0 0

.tran 300p 805n
.save v(hin) v(lin) v(ho) v(lo) v(tcode3) v(tcode2) v(tcode1) v(tcode0) v(done)

* Sweep skews
.meas tran ho1 when v(ho)={vdrv/2} rise=1
.meas tran lo1 when v(lo)={vdrv/2} rise=1
.meas tran hin1 when v(hin)={vdd/2} rise=1
.meas tran lin1 when v(lin)={vdd/2} rise=1
.meas tran skew_code0_ns param='((lo1-lin1)-(ho1-hin1))*1e9'
.meas tran ho2 when v(ho)={vdrv/2} rise=2
.meas tran lo2 when v(lo)={vdrv/2} rise=2
.meas tran hin2 when v(hin)={vdd/2} rise=2
.meas tran lin2 when v(lin)={vdd/2} rise=2
.meas tran skew_code1_ns param='((lo2-lin2)-(ho2-hin2))*1e9'
.meas tran ho3 when v(ho)={vdrv/2} rise=3
.meas tran lo3 when v(lo)={vdrv/2} rise=3
.meas tran hin3 when v(hin)={vdd/2} rise=3
.meas tran lin3 when v(lin)={vdd/2} rise=3
.meas tran skew_code2_ns param='((lo3-lin3)-(ho3-hin3))*1e9'
.meas tran ho4 when v(ho)={vdrv/2} rise=4
.meas tran lo4 when v(lo)={vdrv/2} rise=4
.meas tran hin4 when v(hin)={vdd/2} rise=4
.meas tran lin4 when v(lin)={vdd/2} rise=4
.meas tran skew_code3_ns param='((lo4-lin4)-(ho4-hin4))*1e9'
.meas tran ho5 when v(ho)={vdrv/2} rise=5
.meas tran lo5 when v(lo)={vdrv/2} rise=5
.meas tran hin5 when v(hin)={vdd/2} rise=5
.meas tran lin5 when v(lin)={vdd/2} rise=5
.meas tran skew_code4_ns param='((lo5-lin5)-(ho5-hin5))*1e9'
.meas tran ho6 when v(ho)={vdrv/2} rise=6
.meas tran lo6 when v(lo)={vdrv/2} rise=6
.meas tran hin6 when v(hin)={vdd/2} rise=6
.meas tran lin6 when v(lin)={vdd/2} rise=6
.meas tran skew_code5_ns param='((lo6-lin6)-(ho6-hin6))*1e9'
.meas tran ho7 when v(ho)={vdrv/2} rise=7
.meas tran lo7 when v(lo)={vdrv/2} rise=7
.meas tran hin7 when v(hin)={vdd/2} rise=7
.meas tran lin7 when v(lin)={vdd/2} rise=7
.meas tran skew_code6_ns param='((lo7-lin7)-(ho7-hin7))*1e9'
.meas tran ho8 when v(ho)={vdrv/2} rise=8
.meas tran lo8 when v(lo)={vdrv/2} rise=8
.meas tran hin8 when v(hin)={vdd/2} rise=8
.meas tran lin8 when v(lin)={vdd/2} rise=8
.meas tran skew_code7_ns param='((lo8-lin8)-(ho8-hin8))*1e9'
.meas tran ho9 when v(ho)={vdrv/2} rise=9
.meas tran lo9 when v(lo)={vdrv/2} rise=9
.meas tran hin9 when v(hin)={vdd/2} rise=9
.meas tran lin9 when v(lin)={vdd/2} rise=9
.meas tran skew_code8_ns param='((lo9-lin9)-(ho9-hin9))*1e9'
.meas tran ho10 when v(ho)={vdrv/2} rise=10
.meas tran lo10 when v(lo)={vdrv/2} rise=10
.meas tran hin10 when v(hin)={vdd/2} rise=10
.meas tran lin10 when v(lin)={vdd/2} rise=10
.meas tran skew_code9_ns param='((lo10-lin10)-(ho10-hin10))*1e9'
.meas tran ho11 when v(ho)={vdrv/2} rise=11
.meas tran lo11 when v(lo)={vdrv/2} rise=11
.meas tran hin11 when v(hin)={vdd/2} rise=11
.meas tran lin11 when v(lin)={vdd/2} rise=11
.meas tran skew_code10_ns param='((lo11-lin11)-(ho11-hin11))*1e9'
.meas tran ho12 when v(ho)={vdrv/2} rise=12
.meas tran lo12 when v(lo)={vdrv/2} rise=12
.meas tran hin12 when v(hin)={vdd/2} rise=12
.meas tran lin12 when v(lin)={vdd/2} rise=12
.meas tran skew_code11_ns param='((lo12-lin12)-(ho12-hin12))*1e9'
.meas tran ho13 when v(ho)={vdrv/2} rise=13
.meas tran lo13 when v(lo)={vdrv/2} rise=13
.meas tran hin13 when v(hin)={vdd/2} rise=13
.meas tran lin13 when v(lin)={vdd/2} rise=13
.meas tran skew_code12_ns param='((lo13-lin13)-(ho13-hin13))*1e9'
.meas tran ho14 when v(ho)={vdrv/2} rise=14
.meas tran lo14 when v(lo)={vdrv/2} rise=14
.meas tran hin14 when v(hin)={vdd/2} rise=14
.meas tran lin14 when v(lin)={vdd/2} rise=14
.meas tran skew_code13_ns param='((lo14-lin14)-(ho14-hin14))*1e9'
.meas tran ho15 when v(ho)={vdrv/2} rise=15
.meas tran lo15 when v(lo)={vdrv/2} rise=15
.meas tran hin15 when v(hin)={vdd/2} rise=15
.meas tran lin15 when v(lin)={vdd/2} rise=15
.meas tran skew_code14_ns param='((lo15-lin15)-(ho15-hin15))*1e9'
.meas tran ho16 when v(ho)={vdrv/2} rise=16
.meas tran lo16 when v(lo)={vdrv/2} rise=16
.meas tran hin16 when v(hin)={vdd/2} rise=16
.meas tran lin16 when v(lin)={vdd/2} rise=16
.meas tran skew_code15_ns param='((lo16-lin16)-(ho16-hin16))*1e9'

* Found code
.meas tran tcode3_v find v(tcode3) at=800n
.meas tran tcode2_v find v(tcode2) at=800n
.meas tran tcode1_v find v(tcode1) at=800n
.meas tran tcode0_v find v(tcode0) at=800n
.meas tran done_v find v(done) at=800n
.meas tran code_found param='8*(tcode3_v>vdd/2 ? 1 : 0) + 4*(tcode2_v>vdd/2 ? 1 : 0) + 2*(tcode1_v>vdd/2 ? 1 : 0) + (tcode0_v>vdd/2 ? 1 : 0)'
.meas tran search_done param='done_v>vdd/2 ? 1 : 0'

.control
set num_threads=1
run
quit
.endc
.end
