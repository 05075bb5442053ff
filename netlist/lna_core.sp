* lna_core.sp  drawn core of the 5.25 GHz amplifier
* ----------------------------------------------------------------------------
* Hand-written. Operating points quoted below are from the tt .op and .ac runs
* of the tuning sweep (schematic, 1.2 V, 27 C).

.subckt lna_core in src drain out vdd vddc iref vss

* ---- input stage ------------------------------------------------------------
* Minimum length for fT. 48 fingers of 3.4 um so that Mb is two of the same.
* At 4.1 mA: gm 40 mS and Cgg 200 fF, fT 32 GHz.
xm1   mid   g     src   vss  sg13_lv_nmos w=163.2u l=0.13u ng=48

* Gate on vddc. 1.12 x M1 so that its Vgs leaves M1 about 0.5 V of Vds at 1.08 V.
xm2   drain vddc  mid   vss  sg13_lv_nmos w=183.6u l=0.13u ng=54

* Cex sets the input Q. Cgs, M1's Miller-doubled Cgd and Cex add to about
* 300 fF, which resonates with Lg + Ls (3.05 nH) at 5.25 GHz; then
* fT' = gm / (2 pi 300 fF) = 22 GHz and Re Zin = 2 pi fT' Ls = 57 ohm less the
* coil losses. Cex is what is left once W is set by the current, so the noise
* optimum of M1 and the 50 ohm match sit at the same Lg.
xcex  g     src   cap_cmim w=3.95u l=3.95u

* DC block: 2.4 pF, ten times Cgs + Cex, so the match barely sees it
xcin  in    g     cap_cmim w=40u l=40u

* ---- output tap ---------------------------------------------------------------
* C1 in series, C2 with the 50 ohm and 50 fF port: together with M2's drain
* capacitance they tune Ld to 5.25 GHz and step 50 ohm up to about Rp of Ld
* (770 ohm), so the output is matched (S22 -15 dB at tt)
xc1   drain out   cap_cmim w=14.84u l=14.84u
xc2   out   vss   cap_cmim w=18.23u l=18.23u

* ---- bias ---------------------------------------------------------------------
* Replica of M1 at 1/24 (2 of its fingers): 200 uA in sets about 4.1 mA in M1
* (the ratio is below 24 because M1 has more Vds than the diode)
xmb   iref  iref  vss   vss  sg13_lv_nmos w=6.8u l=0.13u ng=2

* Feed to M1's gate: 16 kohm keeps its noise under 0.01 of F - 1 beside the
* source stepped up at the gate; with Cin it settles in about 270 ns
xrb   iref  g     vss   rppd w=0.5u l=30u b=0

* Replica decap: 1.4 pF shorts the replica's noise and RF at the feed
xcb   iref  vss   cap_cmim w=30u l=30u

* ---- supply -------------------------------------------------------------------
* Damping in series with the bond wire, near sqrt(1 nH / 22 pF) - 0.5 ohm,
* so the wire's resonance with Cdec has a Q near 1 and vddc stays an AC ground
xrd   vdd   vddc  vss   rppd w=20u l=0.5u b=0

* Decap on vddc: three plates of 7.35 pF
xcd1  vddc  vss   cap_cmim w=70u l=70u
xcd2  vddc  vss   cap_cmim w=70u l=70u
xcd3  vddc  vss   cap_cmim w=70u l=70u

.ends lna_core
