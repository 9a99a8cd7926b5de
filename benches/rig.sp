* Common bench rig

* Drawn floating well of the core
.include ../build/layout/ls_core_well.sp

* Tight truncation error, so delays hold at a 100 ps step limit
.options trtol=1

* Logic supply
vvdd vdd 0 {vdd}

* Bench logic supply
* Kept apart from VDD, so the controller and tester cells stay out of the
* supply figures.
vvtb vtb 0 {vdd}

* Switch node
rvs vs_src vs 1

* Controller outputs
* Each stimulus reaches its buffer through 1 kOhm of source resistance. An
* ideal source on a bare gate carries only a capacitive current, which
* ngspice must converge to 1 pA, and on fast edges elsewhere that check cut
* the time step to femtoseconds and could stop the run.
rdhin hin_src hin_drive 1k
rdlin lin_src lin_drive 1k
rdtest test_src test_drive 1k
xdhin hin_drive 0 0 vtb vtb hin sky130_fd_sc_hd__buf_2
xdlin lin_drive 0 0 vtb vtb lin sky130_fd_sc_hd__buf_2
xdtest test_drive 0 0 vtb vtb test sky130_fd_sc_hd__buf_2

* Device under test
xdut hin lin ho lo vb vs vcc vdd 0 test tpulse tcode3 tcode2 tcode1 tcode0
+ trim3 trim2 trim1 trim0 sign vioshift

* Gate loads
cho ho vs 1p
clo lo 0 1p
xsign sign 0 0 vtb vtb sign_load sky130_fd_sc_hd__inv_1

* Middle plates of the coupling pairs
* Only the two capacitors of a pair reach MA and MB, so the operating point
* starts each at half the voltage across its pair, the split that the equal
* leakage of two equal capacitors holds in silicon. With HIN and LIN low, VR
* rests at VSS, VF at VDD and A and B about 0.7 V above their floating ground.
.ic v(xdut.xhls.ma)=0.35 v(xdut.xhls.mb)={(vdd+0.7)/2}
.ic v(xdut.xlls.ma)=0.35 v(xdut.xlls.mb)={(vdd+0.7)/2}

* Minimum-width stages at rest
* The operating point can leave a stage's output at the balance point of its
* own loop, from which it would resolve in the first nanosecond and send a
* spurious edge to the core. The inputs start low, so the stages start low.
.ic v(xdut.hcore)=0 v(xdut.hd2)=0 v(xdut.lcore)=0 v(xdut.ld2)=0
