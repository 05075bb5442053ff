* sparams.sp  two-port S-parameters of the amplifier, 0.1 to 20 GHz
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 200u

* ports: 50 ohm, the 50 fF mixer input beside port 2
xdut rfin rfout vdd 0 iref lna
vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cload rfout 0 50f

.control
set num_threads=1
set rawfileprec=15
let Rbase=50
* 10 MHz steps put the band edges on sweep points
sp lin 1991 0.1e9 20e9
wrs2p lna.s2p
.endc
.end
