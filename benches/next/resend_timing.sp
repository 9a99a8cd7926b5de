Resend timing of the drawn core
.include ../../circuits/next/blocks.sp
.param vdd=1.8 vdrv=3.3

* Supplies
vvdd vdd 0 {vdd}
vfvdd vb 0 {vdrv}

* Input through a kit cell
vin in_src 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0)
xdin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* Core
xdut in out vdd 0 vb 0 ls_core
xp1 n1 out vb vb sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xn1 n1 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ic v(xdut.xsr_q)=0 v(xdut.xsr_qb)={vdrv}
.ic v(xdut.ma)=0.35 v(xdut.mb)={(vdd+0.7)/2}

.tran 20p 55n
.meas tran t1 trig v(in) val={vdd/2} rise=1 targ v(xdut.vr) val={vdd/2} fall=1
.meas tran t2 trig v(in) val={vdd/2} rise=1 targ v(xdut.vf) val={vdd/2} rise=1
.meas tran t3 trig v(in) val={vdd/2} rise=1 targ v(xdut.vr) val={vdd/2} rise=2
.meas tran f3 trig v(in) val={vdd/2} fall=1 targ v(xdut.vr) val={vdd/2} fall=3
.meas tran t1_ns param='t1*1e9'
.meas tran t2_ns param='t2*1e9'
.meas tran t3_ns param='t3*1e9'
.meas tran f3_ns param='f3*1e9'
.control
set num_threads=1
run
quit
.endc
.end
