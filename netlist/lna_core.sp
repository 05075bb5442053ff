* lna_core.sp  drawn core of the 5.25 GHz amplifier
* ----------------------------------------------------------------------------
* Hand-written. Figures beside the devices are from tt runs of the schematic.

.subckt lna_core in src drain out vdd vddc iref vss

* ---- input stage ------------------------------------------------------------
* minimum L for fT; 48 fingers of 3.4 um, so Mb is two of the same
* (4.2 mA: gm 40 mS, Cgg 200 fF)
xm1   mid   g     src   vss  sg13_lv_nmos w=163.2u l=0.13u ng=48

* cascode, gate on vddc; 1.12 x M1 leaves M1 0.36 V of Vds at ss_cold
xm2   drain vddc  mid   vss  sg13_lv_nmos w=183.6u l=0.13u ng=54

* Cex sets the input Q. With M1's Cgs and Miller-doubled Cgd it makes the
* 300 fF that resonates with Lg + Ls (3.05 nH) at 5.25 GHz, so that
* fT' = gm / (2 pi 300 fF) = 21 GHz and Re Zin = 2 pi fT' Ls = 56 ohm before
* the coils' losses. M1's width is set by the current; Cex trims the input Q,
* and the sourcepull bench puts Zopt at 51.7 - j3.3 ohm at tt.
xcex  g     src   cap_cmim w=3.95u l=3.95u

* DC block, 2.4 pF: eight times the input capacitance
xcin  in    g     cap_cmim w=40u l=40u

* ---- output tap ---------------------------------------------------------------
* 330 fF and 500 fF: with M2's drain they tune Ld and step the 50 ohm port
* (with its 50 fF) up to Ld's Rp of 770 ohm
xc1   drain out   cap_cmim w=14.84u l=14.84u
xc2   out   vss   cap_cmim w=18.23u l=18.23u

* ---- bias ---------------------------------------------------------------------
* replica, 1/24 of M1; 200 uA sets 4.2 mA (below 24 x, M1 has more Vds)
xmb   iref  iref  vss   vss  sg13_lv_nmos w=6.8u l=0.13u ng=2

* 16 kohm: noise share 0.01 of F - 1; settles with Cin in 270 ns
xrb   iref  g     vss   rppd w=0.5u l=30u b=0

* 1.4 pF replica decap
xcb   iref  vss   cap_cmim w=30u l=30u

* ---- supply -------------------------------------------------------------------
* damping in series with the bond wire, about 5 ohm against sqrt(1 nH / 22 pF)
* of 6.7 ohm: the wire's resonance with Cdec peaks at 10 ohm near 1 GHz, vddc
* stays an AC ground at 5.25 GHz (0.2 ohm) and drops 20 mV
xrd   vdd   vddc  vss   rppd w=40u l=0.5u b=0

* vddc decap, three plates of 7.35 pF
xcd1  vddc  vss   cap_cmim w=70u l=70u
xcd2  vddc  vss   cap_cmim w=70u l=70u
xcd3  vddc  vss   cap_cmim w=70u l=70u

.ends lna_core
