Power-up, switching, test-mode search and switching with the code found
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include tester.sp
.include fuses.sp
.param vdd=1.8 vdrv=3.3 slew=10
.param tck_cycles=3 tck_restart=2302n tck_recycles=31
.param ramp={5/slew*1e-9}

* Driver supplies
* VB - VS and VCC ramp up in 100 ns with VDD already up.
vvcc vcc_src 0 pwl(0 0 10n 0 110n {vdrv})
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling
ecopy vb_src vs vcc_src 0 1  $ bench copy of the ramp for the bootstrap source
rboot vb_src vb 1
cboot vb vs 100n

* Stimulus
* Switching starts 2 us after the ramp, the start-up time of the datasheet.
* HIN and LIN are complementary with 4 ns of dead time, and VS rises 6 ns
* after each rising HIN and falls 6 ns after each falling HIN. Test mode is
* then entered with VS at 0 V and start high, and left once the code is
* found at 2602 ns. Switching follows with the fused code 20 ns later. TCK
* runs only while the sequencer is reset and from 2302 ns to the end of the
* search.
vhin hin_src 0 pwl(0 0
+ 2164n 0 2164.1n {vdd} 2204n {vdd} 2204.1n 0
+ 2244n 0 2244.1n {vdd} 2264n {vdd} 2264.1n 0
+ 2664n 0 2664.1n {vdd} 2704n {vdd} 2704.1n 0
+ 2734n 0 2734.1n {vdd} 2754n {vdd} 2754.1n 0)
vlin lin_src 0 pwl(0 0
+ 2130n 0 2130.1n {vdd} 2160n {vdd} 2160.1n 0
+ 2208n 0 2208.1n {vdd} 2240n {vdd} 2240.1n 0
+ 2268n 0 2268.1n {vdd} 2300n {vdd} 2300.1n 0
+ 2630n 0 2630.1n {vdd} 2660n {vdd} 2660.1n 0
+ 2708n 0 2708.1n {vdd} 2730n {vdd} 2730.1n 0
+ 2758n 0 2758.1n {vdd} 2780n {vdd} 2780.1n 0)
vvs vs_src 0 pwl(0 0
+ 2170n 0 {2170n+ramp} 5 2210n 5 {2210n+ramp} 0
+ 2250n 0 {2250n+ramp} 5 2270n 5 {2270n+ramp} 0
+ 2670n 0 {2670n+ramp} 5 2710n 5 {2710n+ramp} 0
+ 2740n 0 {2740n+ramp} 5 2760n 5 {2760n+ramp} 0)
vtest test_src 0 pwl(0 0 2320n 0 2320.1n {vdd} 2610n {vdd} 2610.1n 0)

* Tester controls with their source resistance, as in the rig
vrst rst_tester 0 pwl(0 0 150n 0 150.1n {vdd})
rrst rst_tester rst_src 1k
vstart start_tester 0 pwl(0 0 2320n 0 2320.1n {vdd})
rstart start_tester start_src 1k

* Run with a 1 ns step limit
* Nothing here is timed finer than the output check's 6 ns latency, and the
* solver still takes short steps on every edge.
.tran 300p 2790n 0 1n

* Found code
.param tcode_at=2620n
.include code.sp

.include stress.sp
.include wave.sp
.end
