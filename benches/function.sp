Complementary switching with VS following
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include supplies.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3 slew=10
.param ramp={5/slew*1e-9}

* Stimulus
* HIN on times of 40, 20, 10, 20, 10, 10 and 10 ns, off times of 40, 20, 20,
* 10, 10 and 10 ns, with 4 ns of dead time to LIN. LIN is skipped where HIN is
* off for only 10 ns. VS rises 6 ns after each rising HIN and falls 6 ns after
* each falling HIN.
vhin hin_src 0 pwl(0 0
+ 24n 0 24.1n {vdd} 64n {vdd} 64.1n 0
+ 104n 0 104.1n {vdd} 124n {vdd} 124.1n 0
+ 144n 0 144.1n {vdd} 154n {vdd} 154.1n 0
+ 174n 0 174.1n {vdd} 194n {vdd} 194.1n 0
+ 204n 0 204.1n {vdd} 214n {vdd} 214.1n 0
+ 224n 0 224.1n {vdd} 234n {vdd} 234.1n 0
+ 244n 0 244.1n {vdd} 254n {vdd} 254.1n 0)
vlin lin_src 0 pwl(0 0
+ 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0
+ 68n 0 68.1n {vdd} 100n {vdd} 100.1n 0
+ 128n 0 128.1n {vdd} 140n {vdd} 140.1n 0
+ 158n 0 158.1n {vdd} 170n {vdd} 170.1n 0
+ 258n 0 258.1n {vdd} 280n {vdd} 280.1n 0)
vtest test_src 0 0
vvs vs_src 0 pwl(0 0
+ 30n 0 {30n+ramp} 5 70n 5 {70n+ramp} 0
+ 110n 0 {110n+ramp} 5 130n 5 {130n+ramp} 0
+ 150n 0 {150n+ramp} 5 160n 5 {160n+ramp} 0
+ 180n 0 {180n+ramp} 5 200n 5 {200n+ramp} 0
+ 210n 0 {210n+ramp} 5 220n 5 {220n+ramp} 0
+ 230n 0 {230n+ramp} 5 240n 5 {240n+ramp} 0
+ 250n 0 {250n+ramp} 5 260n 5 {260n+ramp} 0)

.tran 100p 290n
.include stress.sp
.include wave.sp
.end
