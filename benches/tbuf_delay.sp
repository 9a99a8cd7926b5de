Output buffer delay into the gate load
.include ../circuits/blocks.sp
.param vdd=1.8 vdrv=3.3

* Supplies
* VPWR comes through the bootstrap path resistance and holds up on the
* bootstrap capacitor, as the high side does.
vvdd vdd 0 {vdd}
vpwr_src pwr_src 0 {vdrv}
rpwr pwr_src vpwr 1
cpwr vpwr 0 100n

* Input edge from a kit cell
vin in_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
xdin in_src 0 0 vdd vdd a sky130_fd_sc_hd__buf_2
xdinb a 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2

* Shift the edge up to VPWR
xnl1 l1 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl2 l2 ab 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl1 l1 l2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2 l2 l1 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch output stage
* The same devices as the latch's qb inverter and output inverter, so IN
* has the edge that the buffer sees in the core.
xpq qb l2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq qb l2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpo in qb vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno in qb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer
xdut in out vpwr 0 0 tbuf

* Gate load and the HO route estimate of the level above
cgate out 0 1p
cwire out 0 15f

.tran 10p 40n
.save v(in) v(out)

* Measure
.meas tran rise trig v(in) val={vdrv/2} rise=1 targ v(out) val={vdrv/2} rise=1
.meas tran fall trig v(in) val={vdrv/2} fall=1 targ v(out) val={vdrv/2} fall=1
.meas tran tpd_rise_ns param='rise*1e9'
.meas tran tpd_fall_ns param='fall*1e9'
.meas tran tpd_ns param='max(rise,fall)*1e9'
.meas tran edge_rise trig v(out) val={0.1*vdrv} rise=1 targ v(out) val={0.9*vdrv} rise=1
.meas tran edge_fall trig v(out) val={0.9*vdrv} fall=1 targ v(out) val={0.1*vdrv} fall=1
.meas tran out_rise_ns param='edge_rise*1e9'
.meas tran out_fall_ns param='edge_fall*1e9'

.control
set num_threads=1
run
quit
.endc
.end
