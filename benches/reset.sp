Release and trip levels of the power-on reset
.include ../circuits/blocks.sp
.include ../circuits/vioshift.sp
.include rig.sp
.include idle_tester.sp
.param vdd=1.8 vdrv=3.3

* Driver supplies
* VB - VS and VCC ramp up in 10 us and down again in 10 us, slowly enough
* that every node of the reset follows the supply.
vvcc vcc_src 0 pwl(0 0 0.1u 0 10.1u {vdrv} 11u {vdrv} 21u 0)
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling
ecopy vb_src vs vcc_src 0 1  $ bench copy of the ramp for the bootstrap source
rboot vb_src vb 1
cboot vb vs 100n

* Inputs idle, VS held
vhin hin_src 0 0
vlin lin_src 0 0
vtest test_src 0 0
vvs vs_src 0 0

.tran 10n 21u

* Measure
* The reset output of each core swings with its supply, so it is taken as
* released once it passes a third of the nominal driver supply.
.save v(vb) v(vcc) v(xdut.xhls.xsr_porb) v(xdut.xlls.xsr_porb)
.meas tran high_release find v(vb) when v(xdut.xhls.xsr_porb)={vdrv/3} rise=1
.meas tran high_trip find v(vb) when v(xdut.xhls.xsr_porb)={vdrv/3} fall=1
.meas tran low_release find v(vcc) when v(xdut.xlls.xsr_porb)={vdrv/3} rise=1
.meas tran low_trip find v(vcc) when v(xdut.xlls.xsr_porb)={vdrv/3} fall=1
.meas tran reset_release_v param='max(high_release,low_release)'
.meas tran reset_trip_v param='min(high_trip,low_trip)'
.meas tran reset_hysteresis_v param='min(high_release-high_trip,low_release-low_trip)'

.control
set num_threads=1
run
quit
.endc
.end
