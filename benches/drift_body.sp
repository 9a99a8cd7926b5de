* Skew drift bench body
.include rig.sp
.include supplies.sp
.include tester.sp
.param vdd=1.8 vdrv=3.3 search=1 force_select=0 force3=1 force2=0 force1=0 force0=0

* Fuses and forced code
* The search run fuses the code it finds. The runs at the other temperatures
* apply that code through the forced inputs and skip the search.
xdtn test 0 0 vtb vtb test_n sky130_fd_sc_hd__inv_1
xfuse3 test_n tcode3 rst_n 0 0 vtb vtb fuse3 sky130_fd_sc_hd__dfrtp_1
xfuse2 test_n tcode2 rst_n 0 0 vtb vtb fuse2 sky130_fd_sc_hd__dfrtp_1
xfuse1 test_n tcode1 rst_n 0 0 vtb vtb fuse1 sky130_fd_sc_hd__dfrtp_1
xfuse0 test_n tcode0 rst_n 0 0 vtb vtb fuse0 sky130_fd_sc_hd__dfrtp_1
xpick3 fuse3 forced3 force_sel 0 0 vtb vtb trim3 sky130_fd_sc_hd__mux2_1
xpick2 fuse2 forced2 force_sel 0 0 vtb vtb trim2 sky130_fd_sc_hd__mux2_1
xpick1 fuse1 forced1 force_sel 0 0 vtb vtb trim1 sky130_fd_sc_hd__mux2_1
xpick0 fuse0 forced0 force_sel 0 0 vtb vtb trim0 sky130_fd_sc_hd__mux2_1
vforce_sel force_sel 0 {force_select*vdd}
vforced3 forced3 0 {force3*vdd}
vforced2 forced2 0 {force2*vdd}
vforced1 forced1 0 {force1*vdd}
vforced0 forced0 0 {force0*vdd}

* Tester sequence
* As in the skew bench, with test mode entered only in the search run.
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
vtest test_src 0 pwl(0 0 10n 0 10.1n {search*vdd} 380n {search*vdd} 380.1n 0)
vstart start_src 0 pwl(0 0 30n 0 30.1n {vdd})
vhin hin_src 0 pwl(0 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0)
vlin lin_src 0 pwl(0 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0)
vvs vs_src 0 0

.tran 10p 415n
.save v(ho) v(lo) v(vs)

* Measure
.meas tran ho_rise when v(ho)={vdrv/2} rise=1 from=395n
.meas tran lo_rise when v(lo)={vdrv/2} rise=1 from=395n
.meas tran skew_ns param='(lo_rise-ho_rise)*1e9'
.param tcode_at=395n
.include code.sp

.control
set num_threads=1
run
quit
.endc
