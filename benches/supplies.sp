* Driver supplies held at vdrv

* Low-side driver supply
vvcc vcc_src 0 {vdrv}
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling

* Bootstrap supply
* The source rides VS and charges the bootstrap capacitor through the
* bootstrap path resistance, so VB follows VS through the capacitor alone.
vboot vb_src vs {vdrv}
rboot vb_src vb 1
cboot vb vs 100n

* Latch state after power-on reset
* Decks that start powered begin from the state that the power-on reset
* leaves, because the operating point alone can settle either way. The
* startup and operation benches ramp the supplies and show the reset itself.
.ic v(xdut.xhls.xsr_q)=0 v(xdut.xhls.xsr_qb)={vdrv}
.ic v(xdut.xlls.xsr_q)=0 v(xdut.xlls.xsr_qb)={vdrv}
