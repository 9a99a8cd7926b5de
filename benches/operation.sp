Power-up, switching, test-mode search and switching with the code found
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include tester.sp
.include fuses.sp
.param vdd=1.8 vdrv=3.3 slew=10
.param ramp={5/slew*1e-9}

* Driver supplies
* VB - VS and VCC ramp up in 100 ns with VDD already up.
vvcc vcc_src 0 pwl(0 0 10n 0 110n {vdrv})
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling
ecopy vb_src vs vcc_src 0 1  $ bench copy of the ramp for the bootstrap source
rboot vb_src vb 1
cboot vb vs 100n

* Switching before the search
* Complementary HIN and LIN with 4 ns of dead time, VS rising 6 ns after each
* rising HIN and falling 6 ns after each falling HIN.
* Search
* Enter test mode with VS at 0 V, start, and leave once the code is found.
* Switching after the search, with the fused code
vhin hin_src 0 pwl(0 0
+ 164n 0 164.1n {vdd} 204n {vdd} 204.1n 0
+ 244n 0 244.1n {vdd} 264n {vdd} 264.1n 0
+ 734n 0 734.1n {vdd} 774n {vdd} 774.1n 0
+ 804n 0 804.1n {vdd} 824n {vdd} 824.1n 0)
vlin lin_src 0 pwl(0 0
+ 130n 0 130.1n {vdd} 160n {vdd} 160.1n 0
+ 208n 0 208.1n {vdd} 240n {vdd} 240.1n 0
+ 268n 0 268.1n {vdd} 300n {vdd} 300.1n 0
+ 700n 0 700.1n {vdd} 730n {vdd} 730.1n 0
+ 778n 0 778.1n {vdd} 800n {vdd} 800.1n 0
+ 828n 0 828.1n {vdd} 850n {vdd} 850.1n 0)
vvs vs_src 0 pwl(0 0
+ 170n 0 {170n+ramp} 5 210n 5 {210n+ramp} 0
+ 250n 0 {250n+ramp} 5 270n 5 {270n+ramp} 0
+ 740n 0 {740n+ramp} 5 780n 5 {780n+ramp} 0
+ 810n 0 {810n+ramp} 5 830n 5 {830n+ramp} 0)
vrst rst_src 0 pwl(0 0 150n 0 150.1n {vdd})
vtest test_src 0 pwl(0 0 320n 0 320.1n {vdd} 680n {vdd} 680.1n 0)
vstart start_src 0 pwl(0 0 340n 0 340.1n {vdd})

.tran 100p 860n

* Found code
.param tcode_at=690n
.include code.sp

.include wave.sp
.end
