* twotone.sp  third-order intermodulation, tones at 5.25 and 5.27 GHz
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* -30 dBm available from 50 ohm in each tone (20 mV EMF)
vtone1 src  mix  dc 0 sin(0 20m 5.25e9)
vtone2 mix  0    dc 0 sin(0 20m 5.27e9)

* 50 ohm source and load
rsrc src rfin 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)
* 10 ns to settle, then 100 ns: a whole number of cycles of every tone and product
tran 4p 110n 0 4p
wrdata twotone.txt v(rfout)
.endc
.end
