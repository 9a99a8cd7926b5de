Start-up of the driver supplies
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.param vdd=1.8 vdrv=3.3

* Driver supplies
* VB - VS and VCC ramp together in 100 ns, 10 us and 1 ms, once with the
* inputs held low and once held high, and fall again in 100 ns after each
* check. VDD is up throughout.
vvcc vcc_src 0 pwl(0 0
+ 100n 0 200n {vdrv} 700n {vdrv} 800n 0
+ 1u 0 1.1u {vdrv} 1.7u {vdrv} 1.8u 0
+ 2u 0 12u {vdrv} 12.7u {vdrv} 12.8u 0
+ 13u 0 23u {vdrv} 23.7u {vdrv} 23.8u 0
+ 24u 0 1024u {vdrv} 1024.7u {vdrv} 1024.8u 0
+ 1025u 0 2025u {vdrv})
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling
ecopy vb_src vs vcc_src 0 1  $ bench copy of the ramp for the bootstrap source
rboot vb_src vb 1
cboot vb vs 100n

* Stimulus
* After each ramp a full pulse on HIN, then on LIN. With the inputs held
* high, they fall before the pulse.
vhin hin_src 0 pwl(0 0
+ 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0
+ 900n 0 900.1n {vdd} 1.3u {vdd} 1.3001u 0 1.4u 0 1.4001u {vdd} 1.45u {vdd} 1.4501u 0
+ 12.4u 0 12.4001u {vdd} 12.45u {vdd} 12.4501u 0
+ 12.9u 0 12.9001u {vdd} 23.3u {vdd} 23.3001u 0 23.4u 0 23.4001u {vdd} 23.45u {vdd} 23.4501u 0
+ 1024.4u 0 1024.4001u {vdd} 1024.45u {vdd} 1024.4501u 0
+ 1024.9u 0 1024.9001u {vdd} 2025.3u {vdd} 2025.3001u 0 2025.4u 0 2025.4001u {vdd} 2025.45u {vdd} 2025.4501u 0)
vlin lin_src 0 pwl(0 0
+ 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0
+ 900n 0 900.1n {vdd} 1.3u {vdd} 1.3001u 0 1.5u 0 1.5001u {vdd} 1.55u {vdd} 1.5501u 0
+ 12.5u 0 12.5001u {vdd} 12.55u {vdd} 12.5501u 0
+ 12.9u 0 12.9001u {vdd} 23.3u {vdd} 23.3001u 0 23.5u 0 23.5001u {vdd} 23.55u {vdd} 23.5501u 0
+ 1024.5u 0 1024.5001u {vdd} 1024.55u {vdd} 1024.5501u 0
+ 1024.9u 0 1024.9001u {vdd} 2025.3u {vdd} 2025.3001u 0 2025.5u 0 2025.5001u {vdd} 2025.55u {vdd} 2025.5501u 0)
vtest test_src 0 0
vvs vs_src 0 0
.include idle_tester.sp

.tran 20n 2025.7u
.include wave.sp
.end
