* sparams.sp  two-port S-parameters of the amplifier, 0.1 to 40 GHz
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* 50 ohm ports; port 2 has the mixer's 50 fF beside it
vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set rawfileprec=15
let Rbase=50
* 10 MHz steps put the band edges on sweep points
sp lin 3991 0.1e9 40e9
wrs2p lna.s2p
.endc
.end
