* lna.sp  the amplifier as the mixer sees it
* ----------------------------------------------------------------------------
* Hand-written. Coils and the bond wire are models outside the drawn core.

.include coils.sp
.include lna_core.sp
.include lna_core_wires.sp

.subckt lna rfin rfout vdd vss iref

* bond wire
lbond  vdd    bond   1n
rbond  bond   vcore  0.5

* coils
xlg    rfin   in     vss coil_lg
xls    src    vss    vss coil_ls
xld    vddc   drain  vss coil_ld

* core and its estimated wire loads
xcore  in src drain rfout vcore vddc iref vss lna_core
xwires in src drain rfout vcore vddc iref vss lna_core_wires

.ends lna
