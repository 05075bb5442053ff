* lna_core_wires.sp  estimated wire loads of the core's RF nets
* ----------------------------------------------------------------------------
* Hand-written. Plain capacitors to vss on the core's ports, instanced beside
* lna_core until the core is drawn; extraction replaces them. Estimates take
* about 0.06 fF/um for a 3 um TopMetal1 line, 0.12 fF/um for a Metal1/Metal2
* finger strap and 0.01 fF/um2 for a MIM's bottom plate (Metal5) to the
* substrate, each rounded up. The internal nets g and mid have no port here,
* so they get no estimate until the core is extracted.

.subckt lna_core_wires in src drain out vdd vddc iref vss

* 60 um line from Lg to Cin's top plate, and its via stack
cw_in    in    vss  10f

* source strap of 68 fingers (about 90 um) to Ls and Cex's bottom plate
cw_src   src   vss  10f

* drain strap of 48 fingers (about 70 um) to Ld and C1's top plate
cw_drain drain vss  25f

* C1's bottom plate, C2's top plate and the line to the output
cw_out   out   vss  15f

.ends lna_core_wires
