* Stimulus of the follow bench, written by benches/tools/follow_stimulus.tcl

* Load current
vload load 0 pwl(0 0 813n 0 814n 5)

* HIN ladders
vhin hin_src 0 pwl(0 0
+ 10n 0 10.1n {vdd} 10.5n {vdd} 10.6n 0
+ 26n 0 26.1n {vdd} 27n {vdd} 27.1n 0
+ 43n 0 43.1n {vdd} 44.25n {vdd} 44.35n 0
+ 60n 0 60.1n {vdd} 61.5n {vdd} 61.6n 0
+ 77n 0 77.1n {vdd} 78.75n {vdd} 78.85n 0
+ 94n 0 94.1n {vdd} 96n {vdd} 96.1n 0
+ 112n 0 112.1n {vdd} 114.25n {vdd} 114.35n 0
+ 130n 0 130.1n {vdd} 132.5n {vdd} 132.6n 0
+ 148n 0 148.1n {vdd} 150.75n {vdd} 150.85n 0
+ 166n 0 166.1n {vdd} 169n {vdd} 169.1n 0
+ 185n 0 185.1n {vdd} 188.25n {vdd} 188.35n 0
+ 204n 0 204.1n {vdd} 207.5n {vdd} 207.6n 0
+ 223n 0 223.1n {vdd} 226.75n {vdd} 226.85n 0
+ 242n 0 242.1n {vdd} 246n {vdd} 246.1n 0
+ 262n 0 262.1n {vdd} 266.25n {vdd} 266.35n 0
+ 282n 0 282.1n {vdd} 286.5n {vdd} 286.6n 0
+ 302n 0 302.1n {vdd} 307n {vdd} 307.1n 0
+ 323n 0 323.1n {vdd} 329n {vdd} 329.1n 0
+ 345n 0 345.1n {vdd} 353n {vdd} 353.1n 0
+ 369n 0 369.1n {vdd} 379n {vdd} 379.1n 0
+ 395n 0 395.1n {vdd}
+ 411n {vdd} 411.1n 0 411.5n 0 411.6n {vdd}
+ 427n {vdd} 427.1n 0 428n 0 428.1n {vdd}
+ 444n {vdd} 444.1n 0 445.25n 0 445.35n {vdd}
+ 461n {vdd} 461.1n 0 462.5n 0 462.6n {vdd}
+ 478n {vdd} 478.1n 0 479.75n 0 479.85n {vdd}
+ 495n {vdd} 495.1n 0 497n 0 497.1n {vdd}
+ 513n {vdd} 513.1n 0 515.25n 0 515.35n {vdd}
+ 531n {vdd} 531.1n 0 533.5n 0 533.6n {vdd}
+ 549n {vdd} 549.1n 0 551.75n 0 551.85n {vdd}
+ 567n {vdd} 567.1n 0 570n 0 570.1n {vdd}
+ 586n {vdd} 586.1n 0 589.25n 0 589.35n {vdd}
+ 605n {vdd} 605.1n 0 608.5n 0 608.6n {vdd}
+ 624n {vdd} 624.1n 0 627.75n 0 627.85n {vdd}
+ 643n {vdd} 643.1n 0 647n 0 647.1n {vdd}
+ 663n {vdd} 663.1n 0 667.25n 0 667.35n {vdd}
+ 683n {vdd} 683.1n 0 687.5n 0 687.6n {vdd}
+ 703n {vdd} 703.1n 0 708n 0 708.1n {vdd}
+ 724n {vdd} 724.1n 0 730n 0 730.1n {vdd}
+ 746n {vdd} 746.1n 0 754n 0 754.1n {vdd}
+ 770n {vdd} 770.1n 0 780n 0 780.1n {vdd}
+ 796n {vdd} 796.1n 0)

* LIN ladders
vlin lin_src 0 pwl(0 0
+ {796e-9+deadtime*1e-9} 0 {796.1e-9+deadtime*1e-9} {vdd}
+ 822n {vdd} 822.1n 0 822.5n 0 822.6n {vdd}
+ 838n {vdd} 838.1n 0 839n 0 839.1n {vdd}
+ 855n {vdd} 855.1n 0 857n 0 857.1n {vdd}
+ 873n {vdd} 873.1n 0 876n 0 876.1n {vdd}
+ 892n {vdd} 892.1n 0 897n 0 897.1n {vdd}
+ 913n {vdd} 913.1n 0 923n 0 923.1n {vdd}
+ 939n {vdd} 939.1n 0
+ 955n 0 955.1n {vdd} 955.5n {vdd} 955.6n 0
+ 971n 0 971.1n {vdd} 972n {vdd} 972.1n 0
+ 988n 0 988.1n {vdd} 990n {vdd} 990.1n 0
+ 1006n 0 1006.1n {vdd} 1009n {vdd} 1009.1n 0
+ 1025n 0 1025.1n {vdd} 1030n {vdd} 1030.1n 0
+ 1046n 0 1046.1n {vdd} 1056n {vdd} 1056.1n 0)

.tran 100p 1072n

* Switch-node slew
* Read on the 10 ns HIN pulse, so a follower that does not move VS voids the run.
.meas tran vs_rise_1 when v(vs)=1 rise=1 from=369n
.meas tran vs_rise_4 when v(vs)=4 rise=1 from=369n
.meas tran vs_fall_4 when v(vs)=4 fall=1 from=379n
.meas tran vs_fall_1 when v(vs)=1 fall=1 from=379n
