* noise.sp  input-referred noise density over the band
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* noiseless 50 ohm source and load, so that only the amplifier's noise counts
vsig src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) vsig lin 21 5.15e9 5.35e9
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
