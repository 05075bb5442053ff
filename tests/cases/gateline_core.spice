* ----------------------------------------------------------------------------
* gateline_core.spice  fake extracted core: five M2 fingers among others
* ----------------------------------------------------------------------------
.subckt other a vddc drain vss
X0 drain vddc a vss sg13_lv_nmos w=2.4u l=0.13u
.ends other
.subckt lna_core in src drain out vdd vddc iref pd vss
X0 mid vddc drain vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0 rfmode=1
X1 src g mid vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0 rfmode=1
X2 drain vddc mid vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0 rfmode=1
X3 vddc byp cap_cmim l=58u w=58u
X4 mid vddc drain vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0 rfmode=1
X5 pdb vddc vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X6 drain vdd mid vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
X7 drain vddc mid vdd sg13_lv_pmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
X8 drain vddc mid vss sg13_lv_nmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0 rfmode=1
X9 vdd vddc vss rppd l=0.5u w=40u b=0
X10 vddc vss cap_cmim l=70u w=70u
X11 mid vddc drain vss sg13_lv_nmos ad=0.456p pd=2.78u
+ as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0 rfmode=1
X12 byp vss vss rppd l=0.5u w=16u b=0
Cw0 drain vddc 4.91842e-15
Cw1 mid vddc 3.9649e-15
Cw2 byp vddc 5.38041e-15
.ends lna_core
