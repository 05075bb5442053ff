* ----------------------------------------------------------------------------
* dut.inc  the amplifier, with the mixer's 50 fF at its output
* ----------------------------------------------------------------------------
xdut rfin rfout vdd 0 iref pd lna
cload rfout 0 50f
