Switch node following HO and LO
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3 slew=10 deadtime=4

* Bench half bridge
* VS slews at slew V/ns toward 5 V while HO is on, toward 0 V while LO is on,
* and with both off toward the level that the load current sets (load, 0 V
* with the current out of the switch node, 5 V with it into the node). The
* tanh limits the slope to slew and rounds only the last 0.1 V of each edge,
* so VS cannot overshoot or stop short of its target.
bhon hs_on 0 v=0.5*(1+tanh((v(ho)-v(vs)-0.5*(v(vb)-v(vs)))/0.05))
blon ls_on 0 v=0.5*(1+tanh((v(lo)-0.5*v(vcc))/0.05))
btarget vs_target 0 v=5*v(hs_on)+(1-v(hs_on))*(1-v(ls_on))*v(load)
bslew 0 vs_state i={slew*1e-3}*tanh((v(vs_target)-v(vs_state))/0.1)
cstate vs_state 0 1p
bvs vs_src 0 v=v(vs_state)
.ic v(vs_state)=0

* Stimulus
* HIN pulses and gaps, then LIN gaps and pulses, each event more than 15 ns
* after the last edge of the one before. The load current flows out of the
* switch node for the HIN ladders and into it for the LIN ladders.
vtest test_src 0 0
.include follow_stimulus.sp

* Switch-node slew
.meas tran vs_slew_rise param='3e-9/(vs_rise_4-vs_rise_1)'
.meas tran vs_slew_fall param='3e-9/(vs_fall_1-vs_fall_4)'

.include stress.sp
.include wave.sp
.end
