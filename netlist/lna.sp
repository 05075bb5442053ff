* lna.sp  the amplifier as the mixer sees it
* ----------------------------------------------------------------------------
* Hand-written. Coils, the bond wire and the lines between the core's edge and
* the coils are models outside the drawn core, so extraction keeps them.

.include coils.sp
.include lna_core.sp
.include lna_core_wires.sp

.subckt lna rfin rfout vdd vss iref

* ---- bond wire ----------------------------------------------------------------
lbond  vdd    bond   1n
rbond  bond   vcore  0.5

* ---- coils --------------------------------------------------------------------
xlg    rfin   lg_b   vss coil_lg
xls    ls_a   vss    vss coil_ls
xld    ld_a   ld_b   vss coil_ld

* ---- lines from the core's edge to the coils ------------------------------------
* TopMetal2, 5 um wide, 11 um over the substrate: 0.6 nH/mm and 0.085 fF/um,
* 11 mohm/sq. Lengths are from the floorplan, core edge to coil terminal.
* Half of each line's capacitance sits at either end.

* src to Ls, 30 um: Ls is only 0.42 nH, so this line is kept shortest
lw_src  src    ws     0.018n
rw_src  ws     ls_a   0.07
cw_src1 src    vss    1.3f
cw_src2 ls_a   vss    1.3f

* Lg to in, 50 um
lw_in   lg_b   wi     0.030n
rw_in   wi     gr     0.11
cw_in1  lg_b   vss    2.1f
cw_in2  gr     vss    2.1f

* drain to Ld, 50 um
lw_dr   drain  wd     0.030n
rw_dr   wd     ld_b   0.11
cw_dr1  drain  vss    2.1f
cw_dr2  ld_b   vss    2.1f

* Ld's supply end to vddc, 50 um
lw_vc   vddc   wv     0.030n
rw_vc   wv     ld_a   0.11
cw_vc1  ld_a   vss    2.1f

* out to the mixer's input, 50 um
lw_out  out    wo     0.030n
rw_out  wo     rfout  0.11
cw_out1 out    vss    2.1f
cw_out2 rfout  vss    2.1f

* ---- gate resistance the extraction cannot see ------------------------------------
* The RF model holds 46 ohm a finger (0.97 ohm for M1), more than the drawn
* fingers' poly and contacts (0.48 ohm). The gate bars and their feed strap,
* 0.21 ohm, are added here, times (Cgs / (Cgs + Cex))^2, the share of the loop
* current that crosses the gate.
rgate   gr     in     0.19

* ---- core -----------------------------------------------------------------------
xcore  in src drain out vcore vddc iref vss lna_core
xwires in src drain out vcore vddc iref vss lna_core_wires

.ends lna
