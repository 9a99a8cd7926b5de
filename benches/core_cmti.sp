Switch-node slew immunity of the drawn core
.include ../circuits/blocks.sp
.param vdd=1.8 vdrv=3.3 slew=10
.param ramp={5/slew*1e-9}

* Supplies
vvdd vdd 0 {vdd}

* Switch node and bootstrap supply
* The source rides VS and charges the bootstrap capacitor through the
* bootstrap path resistance, so FVDD follows VS through the capacitor alone.
vvs vs_src 0 pwl(0 0
+ 15n 0 {15n+ramp} 5 {17n+ramp} 5 {17n+2*ramp} 0
+ 30n 0 {30n+ramp} 5 {50n+ramp} 5 {50n+2*ramp} 0
+ 75n 0 {75n+ramp} 5 {77n+ramp} 5 {77n+2*ramp} 0
+ 90n 0 {90n+ramp} 5 {110n+ramp} 5 {110n+2*ramp} 0)
rvs vs_src vs 1
vboot vb_src vs {vdrv}
rboot vb_src vb 1
cboot vb vs 100n

* Input through a kit cell
* The output is set at 5 ns and cleared at 60 ns.
vin in_src 0 pwl(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0)
xdin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* Core
xdut in out vdd 0 vb vs ls_core

* First stage of tbuf as the load
xp1 n1 out vb vb sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xn1 n1 out vs vs sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Deep n-well junction to the substrate
* The layout script writes the drawn area and perimeter (um2, um).
.include ../build/layout/ls_core_well.sp
xdnw 0 vb sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perimeter}

* Latch state after power-on reset
* The operating point alone can settle either way, so the deck starts from
* the state that the power-on reset leaves.
.ic v(xdut.xsr_q)=0 v(xdut.xsr_qb)={vdrv}

* Middle plates of the coupling pairs
* Only the two capacitors of a pair reach MA and MB, so each starts at half
* the voltage across its pair. With IN low, VR rests at VSS, VF at VDD and
* A and B about 0.7 V above FVSS.
.ic v(xdut.ma)=0.35 v(xdut.mb)={(vdd+0.7)/2}

.options trtol=1
.tran 100p 120n
bho ho 0 v=v(out)-v(vs)  $ probe, drives nothing
.save v(ho)

* Check the output after each event and at the end
* Expected high from the set edge to the clear edge, with checks inside the
* 20 ns dwells at 5 V.
.meas tran s1 find v(ho) at=12n
.meas tran s2 find v(ho) at=25n
.meas tran s3 find v(ho) at=40n
.meas tran s4 find v(ho) at=58n
.meas tran s5 find v(ho) at=68n
.meas tran s6 find v(ho) at=85n
.meas tran s7 find v(ho) at=100n
.meas tran s8 find v(ho) at=119n
.meas tran errors param='(s1 < vdrv/2 ? 1 : 0) + (s2 < vdrv/2 ? 1 : 0) + (s3 < vdrv/2 ? 1 : 0)
+ + (s4 < vdrv/2 ? 1 : 0) + (s5 > vdrv/2 ? 1 : 0) + (s6 > vdrv/2 ? 1 : 0)
+ + (s7 > vdrv/2 ? 1 : 0) + (s8 > vdrv/2 ? 1 : 0)'

.control
set num_threads=1
run
quit
.endc
.end
