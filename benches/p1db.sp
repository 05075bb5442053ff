* p1db.sp  input 1 dB compression at 5.25 GHz in one stepped transient
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* source EMF amplitude for an available power of p dBm from 50 ohm
.func emf(p) {sqrt(8*50*1e-3*pow(10, p/10))}

* thirteen levels from -30 to -18 dBm, 6 ns each, 100 ps between levels
vamp amp 0 pwl(
+ 0 {emf(-30)}  6n {emf(-30)}  6.1n {emf(-29)}  12n {emf(-29)}  12.1n {emf(-28)}
+ 18n {emf(-28)}  18.1n {emf(-27)}  24n {emf(-27)}  24.1n {emf(-26)}
+ 30n {emf(-26)}  30.1n {emf(-25)}  36n {emf(-25)}  36.1n {emf(-24)}
+ 42n {emf(-24)}  42.1n {emf(-23)}  48n {emf(-23)}  48.1n {emf(-22)}
+ 54n {emf(-22)}  54.1n {emf(-21)}  60n {emf(-21)}  60.1n {emf(-20)}
+ 66n {emf(-20)}  66.1n {emf(-19)}  72n {emf(-19)}  72.1n {emf(-18)} )
bsig src 0 v = v(amp) * sin(2 * pi * 5.25e9 * time)

* 50 ohm source and load
rsrc src rfin 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.drain) v(xdut.xcore.mid) v(xdut.src) l.xdut.lw_dr#branch
tran 4p 78n 0 4p
* the drain line's current, from the core's drain port to Ld
let i_drain_line = -l.xdut.lw_dr#branch
wrdata p1db.txt v(rfout) v(xdut.drain) v(xdut.xcore.mid) v(xdut.src) i_drain_line
.endc
.end
