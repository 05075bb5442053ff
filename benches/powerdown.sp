* powerdown.sp  supply current while off, and wake-up from pd
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include dut.inc
.include bias.inc

vsup vdd 0 {vdd}
ibg  nref 0 200u

* pd from a driver of 1 kohm with 100 ps edges: high from 20 ns to 400 ns
vpd  pdsrc 0 pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0)
rpd  pdsrc pd 1k

* -30 dBm tones from 50 ohm (20 mV EMF). The first, while on, stops after 42
* whole cycles at 8 ns: vsig_end cancels it. The control block starts the
* second at the reported wake-up time.
vsig     src   tone1  dc 0 ac 1 sin(0 0 5.25e9 0)
vsig_on  tone1 tone2  sin(0 20m 5.25e9 0)
vsig_end tone2 0      sin(0 -20m 5.25e9 8n)
rsrc src rfin 50
rload rfout 0 50

* Step guide, connected to nothing: breakpoints every 2 ns up to 2 us hold the
* run to the tone at the steps of the first transient.
vguide guide 0 pulse(0 1 0 2n 2n 2n 8n 250)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- gain against core current: reference at 200 uA, then 160 uA ----
op
let icore = -l.xdut.lw_dr#branch
ac lin 1 5.25e9 5.25e9
let gain = 2 * v(rfout) / v(src)
alter ibg dc = 160u
op
let icore = -l.xdut.lw_dr#branch
ac lin 1 5.25e9 5.25e9
let gain = 2 * v(rfout) / v(src)
alter ibg dc = 200u
setplot new
let point = 1
let icore_on = op1.icore
let gain_on = mag(ac1.gain)
let icore_low = op2.icore
let gain_low = mag(ac2.gain)
wrdata gain.txt icore_on gain_on icore_low gain_low

* ---- off, then on again: free steps of at most 2 ns ----
save v(pd) vsup#branch l.xdut.lw_dr#branch
tran 1n 1900n 0 2n
let idd = -vsup#branch
let icore = -l.xdut.lw_dr#branch
wrdata wake.txt v(pd) idd icore

* The band is the change of core current worth 0.5 dB, linear between the two
* ac runs. The tone starts at the last sample outside it after pd falls; the
* post script finds the same time between samples.
let band = 0.5 * (op1.icore - op2.icore) / (db(ac1.gain) - db(ac2.gain))
let outside = abs(icore - op1.icore) gt band
let after = time gt 400.05n
let index = vector(length(time))
let last = vecmax(outside * after * index)
let start = time[last]
let stop = start + 20n
set tone_start = $&start
set tone_stop = $&stop

* ---- the same run with the tones: 4 ps while on, free steps to the wake-up
* time, 4 ps again from there; the step limit is set anew at each resume ----
* reset rewinds the circuit to time zero, so that the breakpoints below lie
* ahead of the run and are not dropped as lying in the past
reset
alter @vsig[sin] = [ 0 20m 5.25e9 $tone_start ]
save v(rfout)
stop when time = 9n
stop when time = $tone_start
tran 4p $tone_stop
set nostepsizelimit
resume
unset nostepsizelimit
resume
wrdata tone.txt v(rfout)
.endc
.end
