Start-up of the driver supplies
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.param vdd=1.8 vdrv=3.3

* Driver supplies
* VB - VS and VCC ramp together in 100 ns and 10 us, once with the inputs
* held low and once held high, then in 1 ms with the inputs held high. They
* fall again in 100 ns after each check. VDD is up throughout.
vvcc vcc_src 0 pwl(0 0
+ 0.1u 0 0.2u {vdrv} 2.5u {vdrv} 2.6u 0
+ 2.8u 0 2.9u {vdrv} 5.2u {vdrv} 5.3u 0
+ 5.4u 0 15.4u {vdrv} 17.7u {vdrv} 17.8u 0
+ 18u 0 28u {vdrv} 30.3u {vdrv} 30.4u 0
+ 31u 0 1031u {vdrv})
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling
ecopy vb_src vs vcc_src 0 1  $ bench copy of the ramp for the bootstrap source
rboot vb_src vb 1
cboot vb vs 100n

* Stimulus
* A full pulse on HIN, then on LIN, 2 us after each ramp ends, the start-up
* time of the datasheet. Inputs held high fall 100 ns before the pulse.
vhin hin_src 0 pwl(0 0
+ 2.2u 0 2.2001u {vdd} 2.25u {vdd} 2.2501u 0
+ 2.7u 0 2.7001u {vdd} 4.8u {vdd} 4.8001u 0 4.9u 0 4.9001u {vdd} 4.95u {vdd} 4.9501u 0
+ 17.4u 0 17.4001u {vdd} 17.45u {vdd} 17.4501u 0
+ 17.9u 0 17.9001u {vdd} 29.9u {vdd} 29.9001u 0 30u 0 30.0001u {vdd} 30.05u {vdd} 30.0501u 0
+ 30.5u 0 30.5001u {vdd} 1032.9u {vdd} 1032.9001u 0 1033u 0 1033.0001u {vdd} 1033.05u {vdd} 1033.0501u 0)
vlin lin_src 0 pwl(0 0
+ 2.3u 0 2.3001u {vdd} 2.35u {vdd} 2.3501u 0
+ 2.7u 0 2.7001u {vdd} 4.8u {vdd} 4.8001u 0 5u 0 5.0001u {vdd} 5.05u {vdd} 5.0501u 0
+ 17.5u 0 17.5001u {vdd} 17.55u {vdd} 17.5501u 0
+ 17.9u 0 17.9001u {vdd} 29.9u {vdd} 29.9001u 0 30.1u 0 30.1001u {vdd} 30.15u {vdd} 30.1501u 0
+ 30.5u 0 30.5001u {vdd} 1032.9u {vdd} 1032.9001u 0 1033.1u 0 1033.1001u {vdd} 1033.15u {vdd} 1033.1501u 0)
vtest test_src 0 0
vvs vs_src 0 0
.include idle_tester.sp

* Latch offset towards set
* An extra 5 fF from q to the floating supply makes each latch favour set, so
* only the power-on reset can bring it up reset.
coffh xdut.xhls.xsr.q vb 5f
coffl xdut.xlls.xsr.q vcc 5f

.tran 100n 1033.3u
.include wave.sp
.end
