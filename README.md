# gigacascode-lna

gigacascode-lna is a 5.25 GHz low-noise amplifier IP for the receive path of a 5 GHz Wi-Fi radio
on IHP SG13G2. It is an inductively degenerated common-source stage under a cascode, both on
sg13_lv MOS. A cap_cmim across the input device's gate and source sets the input Q, so that the
noise match and the 50 ohm match fall together: at every corner the noise figure with a 50 ohm
source lies within 0.04 dB of its least value over source impedance (sourcepull bench,
extracted). It runs from 1.08 to 1.32 V over -40 to 85 C and drives a 50 ohm port that has the
mixer's 50 fF beside it.

```
 VDD --[bond wire 1 nH, 0.5 ohm]-- vdd --Rd--+-- vddc ----------+---------------+
                                             |                  |               |
                                        Cdec 22 pF          Ld 2.10 nH      M2 gate --Cg2 5.1 pF--Rbyp 10 ohm-- VSS
                                             |                  |
                                            VSS               drain ---- M2 (cascode, 48 x 2.4 um)
                                                                |          |
                                                      C1 -------+         mid
                                                      |                    |
                                         RFOUT -------+                   M1 (input, 68 x 2.4 um)
                                                      |                  gate   source
                                                      C2                  |  Cex  |
                                                      |                   g --||-- src
                                                     VSS                  |       |
 RFIN --Lg 2.69 nH-- in --Cin-----------------------------------------------+    Ls 0.41 nH
                                                                          |       |
                                                                         Rb      VSS
                                                                          |
                               IREF 200 uA --> Mb (2 of M1's fingers, diode), Cb
```

The table gives each row of the specification, and the project's own rows, at the four
sign-off corners. Every figure comes from `signoff run signoff/lna.toml` on the extracted core
(KLayout layout, Magic extraction with capacitance), with M1 and M2 on the kit's RF device model
(rfmode=1) one instance a finger, as the extraction gives them. The coils, the bond wire and the
lines from the core's edge to the coils are lumped models outside the core. Corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with
resistors and capacitors at wcs for ss and bcs for ff.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| S21, band minimum | sparams | >= 12 dB | 15.24 | 14.72 | 13.92 | 15.95 |
| NF, band maximum | noise | <= 4 dB | 2.06 | 1.74 | 2.56 | 1.61 |
| S11, band maximum | sparams | <= -8 dB | -10.08 | -9.71 | -9.51 | -10.35 |
| S12, band maximum | sparams | <= -30 dB | -38.32 | -40.48 | -37.89 | -39.49 |
| K, 0.1 to 20 GHz minimum | sparams | > 1 | 5.18 | 5.42 | 5.90 | 4.66 |
| Input P1dB | p1db | >= -22 dBm | > -18 | > -18 | > -18 | > -18 |
| Supply power | function | <= 9.6 mW | 6.80 | | | |
| Gain after power-up, -30 dBm | function | >= 12 dB | 15.36 | 14.93 | 14.13 | 16.01 |
| S22, band maximum (project row) | sparams | <= -8 dB | -12.91 | -9.24 | -9.58 | -9.30 |
| mu, 0.1 to 40 GHz minimum (project row) | sparams | >= 1 | 1.00003 | 1.00004 | 1.00004 | 1.00002 |
| NF at 50 ohm above NFmin, 5.25 GHz (project row) | sourcepull | <= 0.2 dB | 0.027 | 0.034 | 0.038 | 0.024 |
| NF at tt (stretch) | noise | <= 3 dB | 2.06 | | | |
| IIP3 (stretch, model) | model | >= -10 dBm | not built | | | |
| Model S21 error | model | <= 0.5 dB | not built | | | |

## 1. Description

The input device M1 is 68 fingers of 2.4 um at 0.13 um and carries 5.5 mA, set by the replica
Mb (two of the same fingers) from the 200 uA reference; the supply draws 5.67 mA in all at tt.
Lg and Ls with M1's Cgs and Cex resonate at 5.25 GHz, and Re Zin = gm Ls / (Cgs + Cex) is 50 ohm.
The cascode M2 has its gate on the decoupled vddc, with a bypass damped by its series rppd at the
gate strap, so that the strap's inductance cannot make the output resistance negative (mu stays
above 1 up to 40 GHz, also with 1 nH of strap in a copy of the netlist, design note 10). The drain tank Ld with
the tapped pair C1 (275 fF) and C2 (310 fF) matches Ld's parallel resistance to the 50 ohm port.
The supply reaches vddc through the bond wire and the damping resistor Rd, which holds the
bond wire's resonance with the 22 pF of Cdec near a Q of 1.

The p1db bench steps the input from -30 to -18 dBm, and the gain never fell by 1 dB at any corner
(at -18 dBm it is 0.52 dB down at tt), so that row is met only as the bound -18 dBm. Ten
fixed-seed mismatch samples at tt give S21 from 15.03 to 15.40 dB and NF from 2.03 to 2.08 dB.
Thirty samples and the crossings of the ranges (slow and cold at 1.32 V, fast and hot at 1.08 V,
passives against transistors both ways) are in the review record (doc/review.md); every row is
met there too.

## 2. Pins

The following table lists the IP's pins (subcircuit lna in netlist/lna.sp).

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, 5.15 to 5.35 GHz |
| rfout | output | RF output into 50 ohm with 50 fF |
| vdd | supply | 1.08 to 1.32 V, through the 1 nH bond wire |
| vss | ground | ground and substrate |
| iref | input | 200 uA reference current into the replica Mb |

The drawn core lna_core has the ports in, src, drain, out, vdd, vddc, iref and vss. Lg connects
in, Ls connects src, and Ld connects drain and vddc.

## 3. Layout

The core (lna_core, 221.6 x 134.3 um) is drawn by layout/lna_core.py with the kit's PCells. It
passes the kit's DRC with no error and matches its schematic in LVS (`signoff run
signoff/lna_core.toml`, which also holds the S21 row on the extracted core: 13.92 dB at ss_hot,
the worst corner). layout/rules.py measures two kit rules that the kit's deck misses, LU.b and
the wide-metal spacings, and finds no violation. The three Cdec plates form the top row; Cin, the
transistor rows with the tap above them, Cg2 with its damping resistor, and Cb form the bottom
row.

![layout of lna_core](doc/lna_core_layout.png)

## 4. Use

The project needs the sign-off tool `signoff` (installed on the design machines), ngspice 45
with the kit's OSDI models, KLayout with its Python module, Magic and netgen, and the IHP SG13G2
kit under `$PDK_ROOT`. Set-up is two commands, the first of which installs the Python packages
of requirements.txt; the main job and the tests follow.

```
make setup        # Python packages
make layout       # build/gds/lna_core.gds from layout/lna_core.py
make signoff      # the main job: signoff run on signoff/lna_core.toml, then signoff/lna.toml
make test         # the known-answer tests of the measurement code (pytest)
```

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending. The drawn core signs off (`SIGNOFF PASS`); the
whole amplifier reads `SIGNOFF OPEN`, because the model rows and one listed fault are open.

Single benches at one corner, at its own supply and temperature unless VDD (V) or TEMP (C) is
given. Each run lands in build/BENCH/CORNER[_VDDV][_TEMPC]:

```
make sparams CORNER=ss_hot VDD=1.2 TEMP=27    # Touchstone file build/touchstone/lna_ss_hot_1.2V_27C.s2p
make nf CORNER=tt
make budget CORNER=tt                         # noise shares beside .noise's total (schematic)
make sourcepull CORNER=tt                     # noise parameters: NFmin, Rn, Zopt
make p1db CORNER=ff_cold                      # compression and device stress at -18 dBm
make function CORNER=ss_cold                  # power-up, idle power, gain of a -30 dBm tone
make supply CORNER=tt                         # Z(vddc) with the bond wire
make coils                                    # netlist/coils.sp from lna/coils.py
make pex                                      # build/extracted/lna_core.spice
```

## 5. Files

| Path | Contents |
|---|---|
| netlist/lna_core.sp | the drawn core, hand-written |
| netlist/lna.sp | the IP as the mixer sees it: bond wire, coils, lines to the coils, gate estimate, core |
| netlist/coils.sp | Pi models of Lg, Ls and Ld, generated by lna/coils.py |
| layout/lna_core.py | the core's layout, drawn with the kit's PCells |
| layout/rules.py | own measure of LU.b and the wide-metal spacings on the GDS |
| benches/ | plain ngspice decks, one a bench, and their shared includes |
| lna/ | measurement code: coils, S-parameters, NF, noise parameters, P1dB, power-up, noise budget, supply |
| tests/ | known-answer tests of lna/ and layout/rules.py; tests/faults/ holds the planted faults |
| signoff/ | sign-off configurations, the locked limits and the open items |
| doc/ | design review table, review record, design notes, layout picture |

## 6. Open items

The open items, with their reasons, are listed in signoff/pending: the Verilog-A model with its
rows model_s21 and iip3 and its planted fault, the datasheet, the power-down, and the planted
fault ld_on_vdd, which the extracted core's gain margin no longer lets fail a row. The kit's DRC
deck's two gaps stand there as a tool item, with layout/rules.py in their place.
