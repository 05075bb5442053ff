* budget.sp  noise contribution of each device at 5.25 GHz
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 200u

* noiseless 50 ohm source and load
xdut rfin rfout vdd 0 iref lna
vsig src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0
cload rfout 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* device vectors at every point
noise v(rfout) vsig lin 3 5.15e9 5.35e9 1
setplot noise1
* Device totals by name: "wrdata all" would also write each device's
* generators, counted twice, and the rppd generators have spaces in their names.
* A device left out here fails the sum check of lna/budget.py.
wrdata budget.txt inoise_spectrum onoise_spectrum
+ onoise_r.xdut.xlg.r1 onoise_r.xdut.xlg.rsa onoise_r.xdut.xlg.rsb
+ onoise_n.xdut.xcore.xm1.nsg13_lv_nmos onoise_n.xdut.xcore.xm2.nsg13_lv_nmos
+ onoise_r.xdut.xld.r1 onoise_r.xdut.xld.rsa onoise_r.xdut.xld.rsb
+ onoise_r.xdut.xcore.xc1.r1 onoise_r.xdut.xcore.xc2.r1
+ onoise_n.xdut.xcore.xrb.nr1 onoise_n.xdut.xcore.xmb.nsg13_lv_nmos onoise_r.xdut.xcore.xcb.r1
+ onoise_r.xdut.xls.r1 onoise_r.xdut.xls.rsa onoise_r.xdut.xls.rsb
+ onoise_r.xdut.xcore.xcex.r1 onoise_r.xdut.xcore.xcin.r1
+ onoise_n.xdut.xcore.xrd.nr1 onoise_r.xdut.xcore.xcd1.r1
+ onoise_r.xdut.xcore.xcd2.r1 onoise_r.xdut.xcore.xcd3.r1 onoise_r.xdut.rbond
.endc
.end
