Phase detector offset over a ladder of input skews
.include ../circuits/blocks.sp
.param vdd=1.8 vdrv=3.3

* Input skews (LO after HO)
* Pair k rises at 10 ns plus 14 ns for each earlier pair, SIGN is read 6 ns
* after the HO edge, and both inputs fall 7 ns after it.
.param edge=100p high=7n
.param t1=10n s1=-60p
.param t2=24n s2=-40p
.param t3=38n s3=-25p
.param t4=52n s4=-15p
.param t5=66n s5=-10p
.param t6=80n s6=-6p
.param t7=94n s7=-3p
.param t8=108n s8=0p
.param t9=122n s9=3p
.param t10=136n s10=6p
.param t11=150n s11=10p
.param t12=164n s12=15p
.param t13=178n s13=25p
.param t14=192n s14=40p
.param t15=206n s15=60p

* Supplies
vvdd vdd 0 {vdd}
vvtb vtb 0 {vdd}
vvcc vcc_src 0 {vdrv}
rvcc vcc_src vcc 0.5
cvcc vcc 0 100n  $ board decoupling

* Enable from the tester
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
xden en_src 0 0 vtb vtb en sky130_fd_sc_hd__buf_2

* Edge sources
vhin hin_src 0 pwl(0 0
+ {t1} 0 {t1+edge} {vdd} {t1+high} {vdd} {t1+high+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+high} {vdd} {t2+high+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+high} {vdd} {t3+high+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+high} {vdd} {t4+high+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t5+high} {vdd} {t5+high+edge} 0
+ {t6} 0 {t6+edge} {vdd} {t6+high} {vdd} {t6+high+edge} 0
+ {t7} 0 {t7+edge} {vdd} {t7+high} {vdd} {t7+high+edge} 0
+ {t8} 0 {t8+edge} {vdd} {t8+high} {vdd} {t8+high+edge} 0
+ {t9} 0 {t9+edge} {vdd} {t9+high} {vdd} {t9+high+edge} 0
+ {t10} 0 {t10+edge} {vdd} {t10+high} {vdd} {t10+high+edge} 0
+ {t11} 0 {t11+edge} {vdd} {t11+high} {vdd} {t11+high+edge} 0
+ {t12} 0 {t12+edge} {vdd} {t12+high} {vdd} {t12+high+edge} 0
+ {t13} 0 {t13+edge} {vdd} {t13+high} {vdd} {t13+high+edge} 0
+ {t14} 0 {t14+edge} {vdd} {t14+high} {vdd} {t14+high+edge} 0
+ {t15} 0 {t15+edge} {vdd} {t15+high} {vdd} {t15+high+edge} 0)
vlin lin_src 0 pwl(0 0
+ {t1+s1} 0 {t1+s1+edge} {vdd} {t1+s1+high} {vdd} {t1+s1+high+edge} 0
+ {t2+s2} 0 {t2+s2+edge} {vdd} {t2+s2+high} {vdd} {t2+s2+high+edge} 0
+ {t3+s3} 0 {t3+s3+edge} {vdd} {t3+s3+high} {vdd} {t3+s3+high+edge} 0
+ {t4+s4} 0 {t4+s4+edge} {vdd} {t4+s4+high} {vdd} {t4+s4+high+edge} 0
+ {t5+s5} 0 {t5+s5+edge} {vdd} {t5+s5+high} {vdd} {t5+s5+high+edge} 0
+ {t6+s6} 0 {t6+s6+edge} {vdd} {t6+s6+high} {vdd} {t6+s6+high+edge} 0
+ {t7+s7} 0 {t7+s7+edge} {vdd} {t7+s7+high} {vdd} {t7+s7+high+edge} 0
+ {t8+s8} 0 {t8+s8+edge} {vdd} {t8+s8+high} {vdd} {t8+s8+high+edge} 0
+ {t9+s9} 0 {t9+s9+edge} {vdd} {t9+s9+high} {vdd} {t9+s9+high+edge} 0
+ {t10+s10} 0 {t10+s10+edge} {vdd} {t10+s10+high} {vdd} {t10+s10+high+edge} 0
+ {t11+s11} 0 {t11+s11+edge} {vdd} {t11+s11+high} {vdd} {t11+s11+high+edge} 0
+ {t12+s12} 0 {t12+s12+edge} {vdd} {t12+s12+high} {vdd} {t12+s12+high+edge} 0
+ {t13+s13} 0 {t13+s13+edge} {vdd} {t13+s13+high} {vdd} {t13+s13+high+edge} 0
+ {t14+s14} 0 {t14+s14+edge} {vdd} {t14+s14+high} {vdd} {t14+s14+high+edge} 0
+ {t15+s15} 0 {t15+s15+edge} {vdd} {t15+s15+high} {vdd} {t15+s15+high+edge} 0)

* Controller cells
xdhin hin_src 0 0 vtb vtb hin sky130_fd_sc_hd__buf_2
xdlin lin_src 0 0 vtb vtb lin sky130_fd_sc_hd__buf_2
xdhinb hin 0 0 vtb vtb hinb sky130_fd_sc_hd__inv_2
xdlinb lin 0 0 vtb vtb linb sky130_fd_sc_hd__inv_2

* Level-up to VCC
* The input pulls XH down through the NMOS, and the inverter after it gives
* the buffer a sharp rising edge. The two copies are identical, so the skew
* at HO and LO is that of the sources.
xnuh1 xh hin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuh2 yh hinb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuh1 xh yh vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpuh2 yh xh vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpih ih xh vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnih ih xh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnul1 xl lin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnul2 yl linb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpul1 xl yl vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpul2 yl xl vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpil il xl vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnil il xl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffers and gate loads, VS held at 0 V in test mode
xhbf ih ho vcc 0 0 tbuf
xlbf il lo vcc 0 0 tbuf
cho ho 0 1p
clo lo 0 1p
cwho ho 0 15f  $ route to the detector and pad
cwlo lo 0 15f

* Detector, loaded by the synchroniser input
xdut ho lo en sign vcc vdd 0 phdet
xsign sign 0 0 vtb vtb sign_load sky130_fd_sc_hd__inv_1

.options trtol=1
.tran 20p 220n 0 20p
.save v(ho) v(lo) v(sign)

* Measure each pair
.meas tran ho1 when v(ho)={vdrv/2} rise=1
.meas tran lo1 when v(lo)={vdrv/2} rise=1
.meas tran sign1 find v(sign) at={t1+6n}
.meas tran skew1_ps param='(lo1-ho1)*1e12'
.meas tran ho2 when v(ho)={vdrv/2} rise=2
.meas tran lo2 when v(lo)={vdrv/2} rise=2
.meas tran sign2 find v(sign) at={t2+6n}
.meas tran skew2_ps param='(lo2-ho2)*1e12'
.meas tran ho3 when v(ho)={vdrv/2} rise=3
.meas tran lo3 when v(lo)={vdrv/2} rise=3
.meas tran sign3 find v(sign) at={t3+6n}
.meas tran skew3_ps param='(lo3-ho3)*1e12'
.meas tran ho4 when v(ho)={vdrv/2} rise=4
.meas tran lo4 when v(lo)={vdrv/2} rise=4
.meas tran sign4 find v(sign) at={t4+6n}
.meas tran skew4_ps param='(lo4-ho4)*1e12'
.meas tran ho5 when v(ho)={vdrv/2} rise=5
.meas tran lo5 when v(lo)={vdrv/2} rise=5
.meas tran sign5 find v(sign) at={t5+6n}
.meas tran skew5_ps param='(lo5-ho5)*1e12'
.meas tran ho6 when v(ho)={vdrv/2} rise=6
.meas tran lo6 when v(lo)={vdrv/2} rise=6
.meas tran sign6 find v(sign) at={t6+6n}
.meas tran skew6_ps param='(lo6-ho6)*1e12'
.meas tran ho7 when v(ho)={vdrv/2} rise=7
.meas tran lo7 when v(lo)={vdrv/2} rise=7
.meas tran sign7 find v(sign) at={t7+6n}
.meas tran skew7_ps param='(lo7-ho7)*1e12'
.meas tran ho8 when v(ho)={vdrv/2} rise=8
.meas tran lo8 when v(lo)={vdrv/2} rise=8
.meas tran sign8 find v(sign) at={t8+6n}
.meas tran skew8_ps param='(lo8-ho8)*1e12'
.meas tran ho9 when v(ho)={vdrv/2} rise=9
.meas tran lo9 when v(lo)={vdrv/2} rise=9
.meas tran sign9 find v(sign) at={t9+6n}
.meas tran skew9_ps param='(lo9-ho9)*1e12'
.meas tran ho10 when v(ho)={vdrv/2} rise=10
.meas tran lo10 when v(lo)={vdrv/2} rise=10
.meas tran sign10 find v(sign) at={t10+6n}
.meas tran skew10_ps param='(lo10-ho10)*1e12'
.meas tran ho11 when v(ho)={vdrv/2} rise=11
.meas tran lo11 when v(lo)={vdrv/2} rise=11
.meas tran sign11 find v(sign) at={t11+6n}
.meas tran skew11_ps param='(lo11-ho11)*1e12'
.meas tran ho12 when v(ho)={vdrv/2} rise=12
.meas tran lo12 when v(lo)={vdrv/2} rise=12
.meas tran sign12 find v(sign) at={t12+6n}
.meas tran skew12_ps param='(lo12-ho12)*1e12'
.meas tran ho13 when v(ho)={vdrv/2} rise=13
.meas tran lo13 when v(lo)={vdrv/2} rise=13
.meas tran sign13 find v(sign) at={t13+6n}
.meas tran skew13_ps param='(lo13-ho13)*1e12'
.meas tran ho14 when v(ho)={vdrv/2} rise=14
.meas tran lo14 when v(lo)={vdrv/2} rise=14
.meas tran sign14 find v(sign) at={t14+6n}
.meas tran skew14_ps param='(lo14-ho14)*1e12'
.meas tran ho15 when v(ho)={vdrv/2} rise=15
.meas tran lo15 when v(lo)={vdrv/2} rise=15
.meas tran sign15 find v(sign) at={t15+6n}
.meas tran skew15_ps param='(lo15-ho15)*1e12'

* Bracket the change of SIGN
* SIGN is high when HO leads. The offset is the farther end of the bracket
* between the largest skew read low and the smallest read high, so a wrong
* polarity, an answer out of order or a change beyond the ladder reads large.
.meas tran high1 param='sign1 > vdd/2 ? skew1_ps : 1000'
.meas tran low1 param='sign1 > vdd/2 ? -1000 : skew1_ps'
.meas tran high2 param='min(high1, sign2 > vdd/2 ? skew2_ps : 1000)'
.meas tran low2 param='max(low1, sign2 > vdd/2 ? -1000 : skew2_ps)'
.meas tran high3 param='min(high2, sign3 > vdd/2 ? skew3_ps : 1000)'
.meas tran low3 param='max(low2, sign3 > vdd/2 ? -1000 : skew3_ps)'
.meas tran high4 param='min(high3, sign4 > vdd/2 ? skew4_ps : 1000)'
.meas tran low4 param='max(low3, sign4 > vdd/2 ? -1000 : skew4_ps)'
.meas tran high5 param='min(high4, sign5 > vdd/2 ? skew5_ps : 1000)'
.meas tran low5 param='max(low4, sign5 > vdd/2 ? -1000 : skew5_ps)'
.meas tran high6 param='min(high5, sign6 > vdd/2 ? skew6_ps : 1000)'
.meas tran low6 param='max(low5, sign6 > vdd/2 ? -1000 : skew6_ps)'
.meas tran high7 param='min(high6, sign7 > vdd/2 ? skew7_ps : 1000)'
.meas tran low7 param='max(low6, sign7 > vdd/2 ? -1000 : skew7_ps)'
.meas tran high8 param='min(high7, sign8 > vdd/2 ? skew8_ps : 1000)'
.meas tran low8 param='max(low7, sign8 > vdd/2 ? -1000 : skew8_ps)'
.meas tran high9 param='min(high8, sign9 > vdd/2 ? skew9_ps : 1000)'
.meas tran low9 param='max(low8, sign9 > vdd/2 ? -1000 : skew9_ps)'
.meas tran high10 param='min(high9, sign10 > vdd/2 ? skew10_ps : 1000)'
.meas tran low10 param='max(low9, sign10 > vdd/2 ? -1000 : skew10_ps)'
.meas tran high11 param='min(high10, sign11 > vdd/2 ? skew11_ps : 1000)'
.meas tran low11 param='max(low10, sign11 > vdd/2 ? -1000 : skew11_ps)'
.meas tran high12 param='min(high11, sign12 > vdd/2 ? skew12_ps : 1000)'
.meas tran low12 param='max(low11, sign12 > vdd/2 ? -1000 : skew12_ps)'
.meas tran high13 param='min(high12, sign13 > vdd/2 ? skew13_ps : 1000)'
.meas tran low13 param='max(low12, sign13 > vdd/2 ? -1000 : skew13_ps)'
.meas tran high14 param='min(high13, sign14 > vdd/2 ? skew14_ps : 1000)'
.meas tran low14 param='max(low13, sign14 > vdd/2 ? -1000 : skew14_ps)'
.meas tran high15 param='min(high14, sign15 > vdd/2 ? skew15_ps : 1000)'
.meas tran low15 param='max(low14, sign15 > vdd/2 ? -1000 : skew15_ps)'
.meas tran threshold_ps param='(high15 + low15) / 2'
.meas tran offset_ps param='max(abs(high15), abs(low15))'

.control
set num_threads=1
run
quit
.endc
.end
