Start-up of the driver supplies
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.param vdd=1.8 vdrv=3.3

* Driver supplies
* VB - VS and VCC ramp together in 100 ns and 10 us, once with the inputs
* held low and once held high, then in 1 ms with the inputs held high. They
* fall again in 100 ns after each check and stay off for 3 us, so the bench's
* 100 ns bootstrap time constant leaves nothing on the supply before the next
* ramp. Six dips follow, to 0.3 V, 1 V and 2 V for 200 ns, each once with HIN
* and once with LIN held high from before the dip. VDD is up throughout.
vvcc vcc_src 0 pwl(0 0
+ 0.1u 0 0.2u {vdrv} 2.5u {vdrv} 2.6u 0
+ 5.6u 0 5.7u {vdrv} 8u {vdrv} 8.1u 0
+ 11.1u 0 21.1u {vdrv} 23.4u {vdrv} 23.5u 0
+ 26.5u 0 36.5u {vdrv} 38.8u {vdrv} 38.9u 0
+ 41.9u 0 1041.9u {vdrv}
+ 1046u {vdrv} 1046.1u 0.3 1046.3u 0.3 1046.4u {vdrv}
+ 1051u {vdrv} 1051.1u 0.3 1051.3u 0.3 1051.4u {vdrv}
+ 1056u {vdrv} 1056.1u 1.0 1056.3u 1.0 1056.4u {vdrv}
+ 1061u {vdrv} 1061.1u 1.0 1061.3u 1.0 1061.4u {vdrv}
+ 1066u {vdrv} 1066.1u 2.0 1066.3u 2.0 1066.4u {vdrv}
+ 1071u {vdrv} 1071.1u 2.0 1071.3u 2.0 1071.4u {vdrv})
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling
ecopy vb_src vs vcc_src 0 1  $ bench copy of the ramp for the bootstrap source
rboot vb_src vb 1
cboot vb vs 100n

* Stimulus
* A full pulse on HIN, then on LIN, 2 us after each ramp ends, the start-up
* time of the datasheet. Inputs held high fall 100 ns before the pulse. Before
* each dip, the held input rises while the supply is good, so the output is
* set when the dip begins and must come back low.
vhin hin_src 0 pwl(0 0
+ 2.2u 0 2.2001u {vdd} 2.25u {vdd} 2.2501u 0
+ 5.5u 0 5.5001u {vdd} 7.6u {vdd} 7.6001u 0 7.7u 0 7.7001u {vdd} 7.75u {vdd} 7.7501u 0
+ 23.1u 0 23.1001u {vdd} 23.15u {vdd} 23.1501u 0
+ 26.4u 0 26.4001u {vdd} 38.4u {vdd} 38.4001u 0 38.5u 0 38.5001u {vdd} 38.55u {vdd} 38.5501u 0
+ 41.8u 0 41.8001u {vdd} 1043.8u {vdd} 1043.8001u 0 1043.9u 0 1043.9001u {vdd} 1043.95u {vdd} 1043.9501u 0
+ 1045u 0 1045.0001u {vdd} 1048.5u {vdd} 1048.5001u 0
+ 1048.7u 0 1048.7001u {vdd} 1048.75u {vdd} 1048.7501u 0
+ 1053.7u 0 1053.7001u {vdd} 1053.75u {vdd} 1053.7501u 0
+ 1055u 0 1055.0001u {vdd} 1058.5u {vdd} 1058.5001u 0
+ 1058.7u 0 1058.7001u {vdd} 1058.75u {vdd} 1058.7501u 0
+ 1063.7u 0 1063.7001u {vdd} 1063.75u {vdd} 1063.7501u 0
+ 1065u 0 1065.0001u {vdd} 1068.5u {vdd} 1068.5001u 0
+ 1068.7u 0 1068.7001u {vdd} 1068.75u {vdd} 1068.7501u 0
+ 1073.7u 0 1073.7001u {vdd} 1073.75u {vdd} 1073.7501u 0)
vlin lin_src 0 pwl(0 0
+ 2.3u 0 2.3001u {vdd} 2.35u {vdd} 2.3501u 0
+ 5.5u 0 5.5001u {vdd} 7.6u {vdd} 7.6001u 0 7.8u 0 7.8001u {vdd} 7.85u {vdd} 7.8501u 0
+ 23.2u 0 23.2001u {vdd} 23.25u {vdd} 23.2501u 0
+ 26.4u 0 26.4001u {vdd} 38.4u {vdd} 38.4001u 0 38.6u 0 38.6001u {vdd} 38.65u {vdd} 38.6501u 0
+ 41.8u 0 41.8001u {vdd} 1043.8u {vdd} 1043.8001u 0 1044u 0 1044.0001u {vdd} 1044.05u {vdd} 1044.0501u 0
+ 1048.8u 0 1048.8001u {vdd} 1048.85u {vdd} 1048.8501u 0
+ 1050u 0 1050.0001u {vdd} 1053.5u {vdd} 1053.5001u 0
+ 1053.8u 0 1053.8001u {vdd} 1053.85u {vdd} 1053.8501u 0
+ 1058.8u 0 1058.8001u {vdd} 1058.85u {vdd} 1058.8501u 0
+ 1060u 0 1060.0001u {vdd} 1063.5u {vdd} 1063.5001u 0
+ 1063.8u 0 1063.8001u {vdd} 1063.85u {vdd} 1063.8501u 0
+ 1068.8u 0 1068.8001u {vdd} 1068.85u {vdd} 1068.8501u 0
+ 1070u 0 1070.0001u {vdd} 1073.5u {vdd} 1073.5001u 0
+ 1073.8u 0 1073.8001u {vdd} 1073.85u {vdd} 1073.8501u 0)
vtest test_src 0 0
vvs vs_src 0 0
.include idle_tester.sp

* Switch-node capacitance
* VS is held through the rig's 1 Ohm, so the source current follows every
* microvolt of VS, and ngspice must converge it to 1 pA. The power stage's
* own capacitance on the switch node holds VS steady on fast steps.
cvs vs 0 100p

* Latch offset towards set
* An extra 5 fF from q to the floating supply makes each latch favour set, so
* only the power-on reset can bring it up reset.
coffh xdut.xhls.xsr_q vb 5f
coffl xdut.xlls.xsr_q vcc 5f

* Limit the step to 500 ns only
* Every supply and input corner is a breakpoint, so the edges keep their fine
* steps, and the long quiet stretches of the 1 ms ramp cost little.
.tran 500n 1075u
.include wave.sp
.end
