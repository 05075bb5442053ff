* function.sp  power-up through the bond wire, then a -30 dBm tone
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp

* supply ramps from 0 V in 10 ns; the bench reference ramps with it
vsup vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 200u)

* -30 dBm available from 50 ohm (20 mV EMF) from 400 ns on
vsig src 0 sin(0 20m 5.25e9 400n)
rsrc src rfin 50

xdut rfin rfout vdd 0 iref lna
rload rfout 0 50
cload rfout 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rfout) vsup#branch
tran 4p 420n 0 4p
let idd = -vsup#branch
wrdata function.txt v(vdd) idd v(rfout)
.endc
.end
