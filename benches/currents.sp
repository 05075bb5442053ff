* currents.sp  DC currents of the core's paths, for the current-density measure
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc

* the iref pin through an ammeter, so the reference's current is read alone
xdut rfin rfout vdd 0 irefd pd lna
viref iref irefd 0
cload rfout 0 50f
rsrc rfin 0 50
rload rfout 0 50

* reference current from the corner's parameter iref_bench, in A
.csparam iref_set = {iref_bench}

.control
set num_threads=1
alter ibg dc = iref_set
op
let i_drain_ma = -l.xdut.lw_dr#branch * 1e3
let i_src_ma = l.xdut.lw_src#branch * 1e3
let i_vdd_ma = l.xdut.lbond#branch * 1e3
let i_vddc_ma = l.xdut.lw_vc#branch * 1e3
let i_iref_ma = viref#branch * 1e3
print i_drain_ma i_src_ma i_vdd_ma i_vddc_ma i_iref_ma
.endc
.end
