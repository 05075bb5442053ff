* ----------------------------------------------------------------------------
* bias.inc  the chip's bias block: reference mirror with power-down
* ----------------------------------------------------------------------------
* The reference current enters at nref. A PMOS mirror from vdd turns it into
* the 200 uA into the amplifier's iref pin, so that pin has a real compliance.
* While pd is high the block draws nothing: the diode branch opens, the mirror's
* gate is pulled to vdd, and a shunt takes the reference current to ground.

* ---- enable ---------------------------------------------------------------------
xbpi  pdn   pd    vdd   vdd  sg13_lv_pmos w=1u l=0.13u
xbni  pdn   pd    0     0    sg13_lv_nmos w=0.5u l=0.13u
xbpu  pg    pdn   vdd   vdd  sg13_lv_pmos w=1u l=0.13u
xbns  pg    pdn   nref  0    sg13_lv_nmos w=4u l=0.13u
xbnh  nref  pd    0     0    sg13_lv_nmos w=4u l=0.13u

* ---- mirror, 1:1 ----------------------------------------------------------------
* long and wide for compliance: at ss_cold, 1.08 V, iref sits at 0.76 V and the
* output still gives 193 uA (0.5 um long: 189 uA)
xbpd  pg    pg    vdd   vdd  sg13_lv_pmos w=80u l=1u ng=8
xbpo  iref  pg    vdd   vdd  sg13_lv_pmos w=80u l=1u ng=8
