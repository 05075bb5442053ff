* supply.sp  impedance of the core's decoupled supply node
* ----------------------------------------------------------------------------

.include ../netlist/coils.sp
.include ../netlist/lna_core.sp
.include ../netlist/lna_core_wires.sp

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 200u

* netlist/lna.sp written out, since a bench element cannot reach a subcircuit's node
lbond  vdd    bond   1n
rbond  bond   vcore  0.5
xlg    rfin   in     0 coil_lg
xls    src    0      0 coil_ls
xld    vddc   drain  0 coil_ld
xcore  in src drain rfout vcore vddc iref 0 lna_core
xwires in src drain rfout vcore vddc iref 0 lna_core_wires

* 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50
cload rfout 0 50f

* 1 A test current into vddc
itest 0 vddc dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1991 0.1e9 20e9
let vddc_re = real(v(vddc))
let vddc_im = imag(v(vddc))
wrdata supply.txt vddc_re vddc_im
.endc
.end
