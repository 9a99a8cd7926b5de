Floating-supply under-voltage lockout
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Driver supplies
* VB - VS falls from vdrv to 1.6 V in 8 us, rests, and rises again in 8 us,
* slowly enough that the lockout follows the supply. VCC stays at vdrv.
vvcc vcc_src 0 {vdrv}
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling
vramp ramp 0 pwl(0 {vdrv} 0.5u {vdrv} 8.5u 1.6 9u 1.6 17u {vdrv})
ecopy vb_src vs ramp 0 1  $ bench copy of the ramp for the bootstrap source
rboot vb_src vb 1
cboot vb vs 100n
.ic v(xdut.xhls.xsr_q)=0 v(xdut.xhls.xsr_qb)={vdrv}
.ic v(xdut.xlls.xsr_q)=0 v(xdut.xlls.xsr_qb)={vdrv}

* Inputs
* HIN rises at 0.2 us and stays high through the fall and the first part of
* the rise, then pulses every 200 ns from 11.1 us, so HO must come back at the
* first rising edge above the release level.
vhin hin_src hin_train pwl(0 0 0.2u 0 0.2001u {vdd} 11u {vdd} 11.0001u 0)
vtrain hin_train 0 pulse(0 {vdd} 11.1u 0.1n 0.1n 99.9n 200n 35)  $ in series, adds the pulse train
vlin lin_src 0 0
vtest test_src 0 0
vvs vs_src 0 0

.tran 1n 18u 0 20n

* Measure
* HO is compared with half of the floating supply, and the reset of the high
* side with a third of the nominal supply, as in the reset bench.
bhalf ho_half 0 v=v(ho)-v(vs)-0.5*(v(vb)-v(vs))  $ probe, drives nothing
.save v(vb) v(vs) v(ho) v(ho_half) v(xdut.xhls.xsr_porb)
.meas tran ho_on find v(ho_half) at=0.4u
.meas tran t_off when v(ho_half)=0 fall=1
.meas tran falling_v find v(vb) when v(ho_half)=0 fall=1
.meas tran ho_locked max v(ho) from=8.6u to=11u
.meas tran t_release when v(xdut.xhls.xsr_porb)={vdrv/3} rise=1 td=9u
.meas tran release_v find v(vb) when v(xdut.xhls.xsr_porb)={vdrv/3} rise=1 td=9u
.meas tran t_back when v(ho_half)=0 rise=1 td=9u
.meas tran rising_v find v(vb) when v(ho_half)=0 rise=1 td=9u
.meas tran ho_end find v(ho_half) at=17.95u
.meas tran uvlo_falling_v param='falling_v'
.meas tran uvlo_rising_v param='rising_v'
.meas tran errors param='(ho_on<0)+(ho_locked>0.5)+(t_back<t_release)+(ho_end<0)'

.control
set num_threads=1
run
quit
.endc
.end
