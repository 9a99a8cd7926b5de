* vioshift blocks and kit cells
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include resend.sp
.include edge_drv.sp
.include ../fmirror.sp
.include setreset.sp
.include ls_core.sp
.include ../tbuf.sp
.include ../dline.sp
.include ../phdet.sp
