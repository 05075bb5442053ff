* lna_core_wires.sp  estimated wire loads of the core's RF nets
* ----------------------------------------------------------------------------

.subckt lna_core_wires in src drain out vdd vddc iref vss
cw_in    in   vss 10f
cw_src   src  vss 10f
cw_drain drain vss 15f
cw_out   out  vss 10f
.ends lna_core_wires
