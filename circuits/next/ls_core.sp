* Capacitive level-shifter core
.subckt ls_core in out vdd vss fvdd fvss

* Send every level twice
xrs in a1 a1b a2 a2b vdd vss resend

* Drive the bottom plates
xdrv in a1 a1b a2 a2b vr vf vdd vss edge_drv

* Couple across the isolation
* Two capacitors in series share the switch-node swing, because one alone would hold more than its 5 V rating.
xca1 ma vr sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, two in series give about 100 fF
xca2 a ma sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ top plate on the floating side
xcb1 mb vf sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matches xca1
xcb2 b mb sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matches xca2

* Turn edges into pulses
xfm a b na pa nb pb fvdd fvss fmirror

* Decode and hold
xsr na pa nb pb out fvdd fvss setreset

.ends ls_core
