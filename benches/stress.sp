* Device stress of the high side
* Each coupling capacitor of a series pair holds part of the switch-node swing,
* and the 1.8 V plate drivers sit behind thick-oxide cascodes.
bcapa1 cap_a1 0 v=abs(v(xdut.xhls.ma)-v(xdut.xhls.vr))  $ probe, drives nothing
bcapa2 cap_a2 0 v=abs(v(xdut.xhls.a)-v(xdut.xhls.ma))  $ probe, drives nothing
bcapb1 cap_b1 0 v=abs(v(xdut.xhls.mb)-v(xdut.xhls.vf))  $ probe, drives nothing
bcapb2 cap_b2 0 v=abs(v(xdut.xhls.b)-v(xdut.xhls.mb))  $ probe, drives nothing
bvdsp vds_p 0 v=max(abs(v(vdd)-v(xdut.xhls.xdrv_pr)),abs(v(vdd)-v(xdut.xhls.xdrv_pf)))  $ probe, drives nothing
bvdsn vds_n 0 v=max(abs(v(xdut.xhls.xdrv_nr)),abs(v(xdut.xhls.xdrv_nf)))  $ probe, drives nothing
.save v(hin) v(ho) v(vs) v(cap_a1) v(cap_a2) v(cap_b1) v(cap_b2) v(vds_p) v(vds_n)
.meas tran cap_a1_max max v(cap_a1)
.meas tran cap_a2_max max v(cap_a2)
.meas tran cap_b1_max max v(cap_b1)
.meas tran cap_b2_max max v(cap_b2)
.meas tran cap_v_max param='max(max(cap_a1_max,cap_a2_max),max(cap_b1_max,cap_b2_max))'
.meas tran vds_p_max max v(vds_p)
.meas tran vds_n_max max v(vds_n)
.meas tran plate_drive_v_max param='max(vds_p_max,vds_n_max)'
