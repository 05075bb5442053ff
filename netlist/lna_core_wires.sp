* lna_core_wires.sp  estimated wire loads of the core's RF nets
* ----------------------------------------------------------------------------
* Hand-written. Plain capacitors to vss on the core's ports, instanced beside
* lna_core until the core is drawn; extraction replaces them. Estimates take
* about 0.06 fF/um for a 3 um TopMetal1 line, 0.12 fF/um for a Metal1/Metal2
* finger strap and 0.004 fF/um2 for a MIM's lower plate to the substrate,
* each rounded up. Cin's lower plate is on g, so it gets none here.
* The internal nets g and mid have no port here, so they get no estimate.

.subckt lna_core_wires in src drain out vdd vddc iref vss

* 60 um line from Lg to Cin's upper plate, and its via stack
cw_in    in    vss  10f

* source strap of 48 fingers (about 80 um) to Ls and Cex
cw_src   src   vss  10f

* drain strap of 54 fingers (about 100 um) to Ld and C1's upper plate
cw_drain drain vss  15f

* C1's lower plate, C2's upper plate and the 50 um line to the output pad
cw_out   out   vss  10f

.ends lna_core_wires
