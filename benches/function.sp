* function.sp  power-up through the bond wire, then a -30 dBm tone
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include dut.inc
.include bias.inc

* supply ramps from 0 V in 10 ns; the bench reference ramps with it
vsup vdd 0 pwl(0 0 10n {vdd})
ibg  nref 0 pwl(0 0 10n 200u)

* pd from a driver of 1 kohm, low
vpd  pdsrc 0 0
rpd  pdsrc pd 1k

* -30 dBm available from 50 ohm (20 mV EMF) from 400 ns on
vsig src 0 sin(0 20m 5.25e9 400n)

* Step guide, connected to nothing: its corners every 2 ns up to 376 ns are
* breakpoints, so that the power-up steps at most 2 ns. At 8.4 ns steps
* (tstop / 50) the bias network's slow settling reads 2.4 ns early.
vguide guide 0 pulse(0 1 0 2n 2n 2n 8n 47)

* 50 ohm source and load
rsrc src rfin 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rfout) vsup#branch
* Up to the idle window the step limit is tstop / 50 (nostepsizelimit). The run
* stops there, and resume sets the limit anew: tstep, 4 ps, once
* nostepsizelimit is unset.
set nostepsizelimit
stop when time = 380n
tran 4p 420n
unset nostepsizelimit
resume
let idd = -vsup#branch
wrdata function.txt v(vdd) idd v(rfout)
.endc
.end
