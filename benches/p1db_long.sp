* p1db_long.sp  compression from -30 to -6 dBm in one transient
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* source EMF amplitude for an available power of p dBm from 50 ohm
.func emf(p) {sqrt(8*50*1e-3*pow(10, p/10))}

* 25 levels from -30 to -6 dBm, 6 ns each, 100 ps between levels
vamp amp 0 pwl(
+ 0 {emf(-30)}  6n {emf(-30)}  6.1n {emf(-29)}  12n {emf(-29)}
+ 12.1n {emf(-28)}  18n {emf(-28)}  18.1n {emf(-27)}  24n {emf(-27)}
+ 24.1n {emf(-26)}  30n {emf(-26)}  30.1n {emf(-25)}  36n {emf(-25)}
+ 36.1n {emf(-24)}  42n {emf(-24)}  42.1n {emf(-23)}  48n {emf(-23)}
+ 48.1n {emf(-22)}  54n {emf(-22)}  54.1n {emf(-21)}  60n {emf(-21)}
+ 60.1n {emf(-20)}  66n {emf(-20)}  66.1n {emf(-19)}  72n {emf(-19)}
+ 72.1n {emf(-18)}  78n {emf(-18)}  78.1n {emf(-17)}  84n {emf(-17)}
+ 84.1n {emf(-16)}  90n {emf(-16)}  90.1n {emf(-15)}  96n {emf(-15)}
+ 96.1n {emf(-14)}  102n {emf(-14)}  102.1n {emf(-13)}  108n {emf(-13)}
+ 108.1n {emf(-12)}  114n {emf(-12)}  114.1n {emf(-11)}  120n {emf(-11)}
+ 120.1n {emf(-10)}  126n {emf(-10)}  126.1n {emf(-9)}  132n {emf(-9)}
+ 132.1n {emf(-8)}  138n {emf(-8)}  138.1n {emf(-7)}  144n {emf(-7)}
+ 144.1n {emf(-6)}  150n {emf(-6)} )
bsig src 0 v = v(amp) * sin(2 * pi * 5.25e9 * time)

* 50 ohm source and load
rsrc src rfin 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)
tran 4p 150n 0 4p
wrdata p1db_long.txt v(rfout)
.endc
.end
