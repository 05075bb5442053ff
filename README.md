# gigacascode-lna

gigacascode-lna is a 5.25 GHz low-noise amplifier IP for the receive path of a 5 GHz Wi-Fi radio
on IHP SG13G2. It is an inductively degenerated common-source stage under a cascode, both on
sg13_lv MOS. A cap_cmim across the input device's gate and source sets the input Q, so that the
noise match and the 50 ohm match fall together: at every corner the noise figure with a 50 ohm
source lies within 0.01 dB of its least value over source impedance (sourcepull bench,
schematic). It runs from 1.08 to 1.32 V over -40 to 85 C and drives a 50 ohm port that has the
mixer's 50 fF beside it.

```
 VDD --[bond wire 1 nH, 0.5 ohm]-- vdd --Rd--+-- vddc ---------+-------------+
                                             |                 |             |
                                        Cdec 22 pF         Ld 1.9 nH     M2 gate
                                             |                 |
                                            VSS              drain ---- M2 (cascode)
                                                               |          |
                                                     C1 -------+         mid
                                                     |                    |
                                        RFOUT -------+                   M1 (input)
                                                     |                  gate   source
                                                     C2                  |  Cex  |
                                                     |                   g --||-- src
                                                    VSS                  |       |
 RFIN --Lg 2.63 nH-- in --Cin-----------------------------------------------+    Ls 0.42 nH
                                                                         |       |
                                                                        Rb      VSS
                                                                         |
                              IREF 200 uA --> Mb (M1 / 24, diode), Cb ---+
```

The drawn core (lna_core) holds M1, M2, Mb, Cex, Cin, C1, C2, Rb, Cb, Rd and Cdec. The coils
and the bond wire are lumped models outside it.

## Results

The table gives each row of the specification at the four sign-off corners. Every figure comes
from `signoff run signoff/lna.toml` on the schematic of lna_core with estimated wire loads: the
core is not drawn yet, so no figure is from an extracted layout. Corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with resistors and
capacitors at wcs for ss and bcs for ff.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| S21, band minimum | sparams | >= 12 dB | 14.51 | 14.28 | 13.39 | 15.09 |
| NF, band maximum | noise | <= 4 dB | 1.98 | 1.60 | 2.39 | 1.54 |
| S11, band maximum | sparams | <= -8 dB | -11.37 | -11.47 | -11.18 | -11.44 |
| S12, band maximum | sparams | <= -30 dB | -36.84 | -40.55 | -36.58 | -38.57 |
| K, 0.1 to 20 GHz minimum | sparams | > 1 | 4.14 | 4.17 | 4.67 | 3.51 |
| Input P1dB | p1db | >= -22 dBm | > -18 | > -18 | > -18 | > -18 |
| Supply power | function | <= 9.6 mW | 5.26 | | | |
| Gain after power-up, -30 dBm | function | >= 12 dB | 14.65 | 14.55 | 13.67 | 15.29 |
| S22, band maximum (project row) | sparams | <= -8 dB | -14.59 | -9.37 | -9.35 | -9.35 |
| NF at 50 ohm above NFmin, 5.25 GHz (project row) | sourcepull | <= 0.2 dB | 0.003 | 0.005 | 0.002 | 0.005 |
| NF at tt (stretch) | noise | <= 3 dB | 1.98 | | | |
| IIP3 (stretch, model) | model | >= -10 dBm | not built | | | |
| Model S21 error | model | <= 0.5 dB | not built | | | |

The p1db bench steps the input from -30 to -18 dBm, and the gain never fell by 1 dB at any corner
(at -18 dBm it is 0.52 dB down at tt), so that row is met only as the bound -18 dBm. Ten
fixed-seed mismatch samples at tt give S21 from 14.36 to 14.93 dB and NF from 1.92 to 2.00 dB.
The open items, with their reasons, are listed in signoff/pending.

## Use

The project needs the sign-off tool `signoff` (installed on the design machines), ngspice 45
with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`. Both commands below install
the Python packages of requirements.txt first.

```
make signoff      # the main job: signoff run signoff/lna.toml
make test         # the known-answer tests of the measurement code (pytest)
```

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending.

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
```

## Files

| Path | Contents |
|---|---|
| netlist/lna_core.sp | the drawn core, hand-written |
| netlist/lna.sp | the IP as the mixer sees it: bond wire, coils, core and wire loads |
| netlist/coils.sp | Pi models of Lg, Ls and Ld, generated by lna/coils.py |
| netlist/lna_core_wires.sp | estimated wire loads of the core's RF ports |
| benches/ | plain ngspice decks, one a bench |
| lna/ | measurement code: coils, S-parameters, NF, noise parameters, P1dB, power-up, noise budget, supply |
| tests/ | known-answer tests of lna/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| docs/ | review record and design notes |
| doc/design_review.rst | second design review |
