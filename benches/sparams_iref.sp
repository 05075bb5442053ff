* sparams_iref.sp  S-parameters with the bench reference current set by iref_bench
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* reference current from the corner's parameter iref_bench, in A
.csparam iref_set = {iref_bench}

* 50 ohm ports; port 2 has the mixer's 50 fF beside it
vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set rawfileprec=15
let Rbase=50
* ibg is the reference source of power.inc
alter ibg dc = iref_set
let iref_ua = @ibg[dc] * 1e6
print iref_ua
sp lin 3991 0.1e9 40e9
wrs2p lna.s2p
.endc
.end
