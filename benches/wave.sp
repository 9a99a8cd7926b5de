* Run and write the output waveform

.save v(hin) v(lin) v(test) v(tpulse) v(vdd) v(ho) v(vs) v(vb) v(lo) v(vcc)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run

* Write the columns of the output check
let hin = v(hin)
let lin = v(lin)
let test = v(test)
let tpulse = v(tpulse)
let vdd = v(vdd)
let ho = v(ho) - v(vs)
let hsup = v(vb) - v(vs)
let lo = v(lo)
let lsup = v(vcc)
wrdata wave.txt hin lin test tpulse vdd ho hsup lo lsup
quit
.endc
