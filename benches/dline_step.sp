Trim step of the delay line
.include ../circuits/blocks.sp
.param vdd=1.8

* Supplies
vvdd vdd 0 {vdd}

* Input through kit cells
* One pulse, rising at 5 ns and falling at 25 ns at IN, into two lines.
vin in_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
rin in_src in_drv 100
xinv0 0 in_drv 0 0 vdd vdd in0 sky130_fd_sc_hd__nor2_2  $ the interlock gate of vioshift
xinv15 0 in_drv 0 0 vdd vdd in15 sky130_fd_sc_hd__nor2_2

* Lines at codes 0 and 15
xline0 in0 out0 0 0 0 0 vdd 0 dline
xline15 in15 out15 vdd vdd vdd vdd vdd 0 dline

* Edge drivers as the loads
* Each plate output carries about the 100 fF of its coupling capacitor.
xload0 out0 vr0 vf0 vdd 0 edge_drv
xload15 out15 vr15 vf15 vdd 0 edge_drv
cvr0 vr0 0 100f
cvf0 vf0 0 100f
cvr15 vr15 0 100f
cvf15 vf15 0 100f

.tran 10p 40n
.save v(in0) v(out0) v(in15) v(out15)

* Measure the rising edge of each line
.meas tran rise0 trig v(in0) val={vdd/2} rise=1 targ v(out0) val={vdd/2} rise=1
.meas tran rise15 trig v(in15) val={vdd/2} rise=1 targ v(out15) val={vdd/2} rise=1
.meas tran delay0_ns param='rise0*1e9'
.meas tran delay15_ns param='rise15*1e9'
.meas tran step_ns param='(rise15-rise0)/15*1e9'

.control
set num_threads=1
run
quit
.endc
.end
