# gigacascode-lna

gigacascode-lna is a 5.25 GHz low-noise amplifier IP for the receive path of a 5 GHz Wi-Fi radio
on IHP SG13G2. It is an inductively degenerated common-source stage under a cascode, both on
sg13_lv MOS. A cap_cmim across the input device's gate and source sets the input Q, so that the
noise match and the 50 ohm match fall together: at every corner the noise figure with a 50 ohm
source lies within 0.04 dB of its least value over source impedance (sourcepull bench,
extracted). It runs from 1.08 to 1.32 V over -40 to 85 C and drives a 50 ohm port that has the
mixer's 50 fF beside it. Its RF input faces a pad, drawn with its ESD protection as a block of
its own (lna_pad), and a secondary clamp in the core holds the input device's gate through a
2 kV human-body-model zap (esd bench, simulated, not qualified).

```
 VDD --[bond wire 1 nH, 0.5 ohm]-- vdd (die) --Rd--+-- vddc ----------+-----------+---------------+
                                       |           |                  |           |               |
                                  rail clamp   Cdec 22 pF        Ld 2.10 nH   Rq 2.0 kohm    M2 gate --Cg2 5.1 pF--Rbyp 10 ohm-- VSS
                                 (RC, 1000 um)     |                  |           |
                                       |          VSS               drain -------+---- M2 (cascode, 48 x 2.4 um)
                                      VSS                             |                |
                                                            C1 -------+               mid
                                                            |                          |
                                               RFOUT -------+                         M1 (input, 68 x 2.4 um)
                                                            |                        gate   source
                                                            C2                        |  Cex  |
                                                            |                         g --||-- src
                                                           VSS                        |       |
 RFIN pad --+-- Lg 2.69 nH -- in --Cin----------------------------------------------+    Ls 0.41 nH
            |                                                                         |       |
  diodes to vdd (die) and from VSS (4 kV cells)             secondary clamp g to VSS -+      VSS
                                                                                      |
                                                                                     Rb
                                                                                      |
                               IREF 200 uA --> Mb (2 of M1's fingers, diode), Cb
                                                 |
                                                Msb (off while pd is high) -- VSS

 PD --> inverter --> Msb gate;  PD --> Msg (M1's gate to VSS while pd is high)
```

The table gives each row of the specification, and the project's own rows, at the four
sign-off corners. It is written by `make datasheet` from its run of the sign-off configuration's
benches (named under the table) on the extracted core (KLayout layout, Magic extraction with
capacitance), with M1 and M2 on the kit's RF device model (rfmode=1) one instance a finger, as
the extraction gives them. The coils, the bond wire and the lines from the core's edge to the
coils are lumped models outside the core. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with resistors and capacitors at wcs for ss
and bcs for ff. The datasheet (doc/datasheet.md) gives the rest: the noise budget, the coils,
the compression point from a longer sweep, IIP3, stability, the power-down, the reference
current's tolerance, the layout and the model.

<!-- table results begin -->
| Row | Figure | Bench | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| s21 | S21, lowest over 5.15 to 5.35 GHz | sparams | at least 12 dB | 14.58 | 14.12 | 13.41 | 15.19 |
| nf | Noise figure, highest over 5.15 to 5.35 GHz (50 ohm source at 290 K) | noise | at most 4 dB | 2.10 | 1.77 | 2.61 | 1.64 |
| s11 | S11, highest over 5.15 to 5.35 GHz | sparams | at most -8 dB | -13.31 | -13.56 | -13.11 | -13.34 |
| s12 | S12, highest over 5.15 to 5.35 GHz | sparams | at most -30 dB | -38.84 | -40.71 | -38.12 | -40.10 |
| k | Rollett stability factor K, lowest from 0.1 to 20 GHz | sparams | at least 1 | 2.72 | 2.93 | 3.10 | 2.43 |
| ip1db | Input 1 dB compression at 5.25 GHz | p1db | at least -22 dBm | > -18 (bound) | > -18 (bound) | > -18 (bound) | > -18 (bound) |
| power | Supply power, idle, from a transient, reference branch included | function | at most 9.6 mW | 7.68 |  |  |  |
| nf_typical | Noise figure at typical, highest over the band (stretch) | noise | at most 3 dB (stretch) | 2.10 |  |  |  |
| iip3 | IIP3 from the behavioural model, tones at 5.25 and 5.27 GHz (stretch) | model | at least -10 dBm (stretch) | -2.71 | -3.14 | -3.04 | -3.73 |
| model_s21 | Model S21 at 5.25 GHz against the transistors, absolute difference | model | at most 0.5 dB | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| function_typical | Transient gain at 5.25 GHz, -30 dBm, after power-up through the bond wire, typical corner | function | at least 12 dB | 14.67 |  |  |  |
| function | Transient gain at 5.25 GHz, -30 dBm, after power-up through the bond wire, every corner | function | at least 12 dB | 14.67 | 14.27 | 13.57 | 15.18 |
| s21_mismatch | S21 over the band, 10 fixed-seed mismatch samples at typical | sparams | at least 12 dB | 14.42 to 14.80 (10 samples) |  |  |  |
| nf_mismatch | Noise figure over the band, 10 fixed-seed mismatch samples at typical | noise | at most 4 dB | 2.08 to 2.12 (10 samples) |  |  |  |
| s22 | S22, highest over 5.15 to 5.35 GHz | sparams | at most -8 dB | -15.62 | -11.05 | -11.12 | -12.41 |
| noise_match | NF with a 50 ohm source above the least NF over source impedance at 5.25 GHz | sourcepull | at most 0.2 dB | 0.04 | 0.02 | 0.03 | 0.04 |
| mu_min | Edwards-Sinsky stability factor mu, lowest from 0.1 to 40 GHz | sparams | at least 1 | 1.00003 | 1.00004 | 1.00004 | 1.00002 |
| pd_current | Supply current with pd high, VDD pin and reference branch, from a transient once settled | powerdown | at most 1 uA | 0.086 |  |  |  |
| wake | Wake-up from pd falling until the core current stays within the change worth 0.5 dB of gain | powerdown | at most 1000 ns | 150 | 167 | 159 | 125 |
| wake_gain | Tone gain while on less the tone gain at the wake-up time | powerdown | at most 0.5 dB | 0.42 | 0.47 | 0.48 | 0.41 |
| model_s11_err | Model S11 against the transistors', largest magnitude of the complex difference over 5.15 to 5.35 GHz, 50 ohm load attached | model | at most 0.05 | 0.0008 | 0.0006 | 0.0008 | 0.0008 |
| model_phase_err | Model S21 phase against the transistors', largest difference over 5.15 to 5.35 GHz | model | at most 10 deg | 0.21 | 0.23 | 0.30 | 0.09 |
| model_nf_err | Model NF against the transistors' at 5.25 GHz, largest difference with 25, 50 and 100 ohm sources | model | at most 0.3 dB | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| model_iip3_err | Model two-tone IIP3 against the transistors' (tones at 5.25 and 5.27 GHz, -30 dBm each), absolute difference | model | at most 1 dB | 0.139 | 0.136 | 0.134 | 0.145 |
| model_p1db_err | Model input P1dB against the transistors' (10 levels from -30 to 0 dBm, 3 ns each, in two transients), absolute difference | model | at most 1 dB | 0.072 | 0.074 | 0.074 | 0.062 |
| model_bound | Model output power above the transistors', largest over the compression sweep's levels up to 0 dBm in | model | at most 1 dB | 0.065 | 0.034 | 0.027 | 0.081 |
| model_valid_low | Lower edge of the band around 5.25 GHz over which the model's S21 stays within 1 dB of the transistors' | model | at most 4 GHz | 2.96 | 3.02 | 3.34 | 2.47 |
| model_valid_high | Upper edge of the same band, the model's range of validity (swept to 20 GHz) | model | at least 7 GHz | 14.73 | 15.19 | 16.33 | 14.24 |
| model_params | The fresh fit against the committed model/lna_CORNER.mod, largest difference of a parameter (a floor where a value may pass zero) | model | at most 1 % | 0.00000 | 0.00000 | 0.00000 | 0.00000 |
| model_gain | S21 of the behavioural model at 5.25 GHz, its parameters fitted to the extracted core at the same corner | model | at least 12 dB | 14.80 | 14.44 | 13.73 | 15.27 |
| esd_vgs | M1's and M2's gate-source voltage, largest over four 2 kV HBM zaps into rfin (against vss and vdd, both polarities), unpowered | esd | at most 4 V | 3.39 |  |  |  |
| esd_mim | Voltage across Cin, Cex, Cg2 and Cdec, largest over the four zaps | esd | at most 12 V | 6.52 |  |  |  |
| esd_diode | Reverse voltage of the idle primary diode, largest over the four zaps | esd | at most 11.28 V | 8.29 |  |  |  |

Run: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (sparams, noise, p1db, function, sourcepull, powerdown, model at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).

Mismatch rows: `signoff sim benches/datasheet.toml sparams noise --corner tt --samples 10 -j 2 --out build/datasheet/mismatch` (sparams, noise at tt), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).

ESD rows: `signoff sim benches/datasheet.toml esd --corner tt --samples 0 -j 2 --out build/datasheet/esd` (esd at tt), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).
<!-- table results end -->

## 1. Description

The input device M1 is 68 fingers of 2.4 um at 0.13 um and carries 6.0 mA at tt (powerdown
bench's operating point, extracted), set by the replica Mb (two of the same fingers) from the
200 uA reference. The supply draws 6.40 mA in all
at tt, the reference's own branch included (function bench, extracted). Lg and Ls with M1's Cgs
and Cex resonate near 5.25 GHz, and Ls sets the real part of the input impedance. With the coils'
losses and the pad's capacitance the input is not matched exactly: at 5.25 GHz it presents
35.6 + j5.6 ohm at tt (32.5 to 39.1 ohm of real part over the band), which holds S11 at -13.3 dB
(sparams bench, tt, extracted; datasheet, section 4). The cascode M2 has its gate on the decoupled vddc, with a bypass of Cg2 and
a series rppd on vddc. The drawn route from that bypass to M2's gate fingers is estimated at
0.042 nH and 12.6 ohm, neither of which the extraction holds. In copies of the extracted core
with twice that inductance between the bypass and the gate, with or without the resistance, mu
stays above 1 up to 40 GHz and K above 4 at tt and ff_cold. 1 nH there fails (mu 0.94 at
ff_cold); the largest inductance that holds is 0.60 nH alone, or 0.20 nH with the route's
resistance in series (`make gateline`, outside CI, design note 19). The drain tank Ld
with the tapped pair C1 (276 fF) and C2 (256 fF) matches Ld's parallel resistance to the 50 ohm
port. Rq, 2.0 kohm across Ld, lowers the tank's Q, so that S11 and S22 stay at or below -8 dB
with 20 fF more or less on g, drain and out at every corner (worst S22 -8.12 dB, `make
sensitivity`, outside CI, extracted); it costs 1.0 to 1.3 dB of S21 (design note 22). The supply reaches vddc through the bond wire and the damping resistor Rd, which holds the
bond wire's resonance with the 22 pF of Cdec near a Q of 1.

A high level on pd powers the amplifier down. An inverter and two switches in the core open the
reference path in Mb's source and hold M1's gate at vss; M2's gate stays on vddc, so no current
flows. The benches feed iref from a kit PMOS mirror, as the chip's bias block would, which pd
switches off too. With pd high the supply draws 0.086 uA at tt and 4.2 uA at fast and hot at
1.32 V, most of it the rail clamp's leakage, and the amplifier wakes up within 125 to 167 ns at
the four corners (powerdown bench, extracted; datasheet, section 9).

Four 2 kV human-body-model zaps into rfin of the unpowered amplifier, against vss and vdd in both
polarities, hold M1's gate-source voltage to 3.39 V, every MIM on the path to 6.52 V and the idle
primary diode to 8.29 V of reverse voltage, while the rail clamp holds the die's vdd to 2.10 V
(esd bench, tt, extracted; datasheet, section 10). The protection costs at most 0.03 dB of NF.
The rail clamp's RC trigger cannot tell a fast supply ramp from a zap, so the supply must rise
in 10 us or longer (design note 20); the function bench ramps it so.

The p1db bench steps the input from -30 to -18 dBm, and the gain never fell by 1 dB at any corner
(at -18 dBm it is 0.31 dB down at tt), so that row is met only as the bound -18 dBm. A longer
sweep to -6 dBm, outside CI, puts the input P1dB at -14.3 to -15.5 dBm (datasheet, section 7).
Ten fixed-seed mismatch samples at tt give S21 from 14.43 to 14.80 dB and NF from 2.08 to
2.12 dB (sparams and noise benches, extracted). The crossings of the ranges (slow and cold at 1.32 V, fast and hot at 1.08 V, passives
against transistors both ways) and thirty mismatch samples are in the review record
(doc/review.md).

A Verilog-A model (model/lna.va) with the IP's pins rfin, rfout, vdd, vss and pd is fitted at
each corner to the extracted amplifier by the model bench, which runs in CI: its S11 and S21
follow the transistors' over the band in magnitude and phase, its NF with 25, 50 and 100 ohm
sources, its two-tone IIP3 and its input P1dB follow theirs, its output is bounded, and it draws
the idle and off currents with the wake-up time (datasheet, section 13). The fitted sets are
committed as model/lna_CORNER.mod at each of the thirteen corners of the specification's ranges
(tt, and every crossing of the supply and temperature ranges with each process), and the
model_s21 row holds each committed set's S21 at 5.25 GHz to the transistors' there (the four
sign-off corners in CI, the nine others by `make model_corners`; datasheet, section 13.3).
model/example.sp runs the model with ngspice and OpenVAF alone. Touchstone files with the noise
block and LEF abstracts of the two drawn blocks are the integrator's other views (datasheet,
section 14). No logic is synthesised in this IP, so it has no logic bench, no flow run and no
logic fault.

## 2. Pins

The following table lists the IP's pins (subcircuit lna in netlist/lna.sp).

| Pin | Direction | Faces | Function |
|---|---|---|---|
| rfin | input | a pad, protected in lna_pad | RF input, 50 ohm, 5.15 to 5.35 GHz |
| rfout | output | the mixer, on the die | RF output into 50 ohm with 50 fF |
| vdd | supply | a pad, through the 1 nH bond wire | 1.08 to 1.32 V, rising in 10 us or longer |
| vss | ground | a pad, bonded to the board's ground with low inductance (several wires or down-bonds); every figure here has none, and one bond wire's inductance there takes K below 1 | ground and substrate |
| iref | input | the bias block, on the die | 200 uA reference current into the replica Mb |
| pd | input | the chip's logic, on the die | power-down, active high, CMOS levels from vdd |

The drawn core lna_core has the ports in, src, drain, out, vdd, vddc, iref, pd and vss. Lg
connects in, Ls connects src, and Ld connects drain and vddc. The drawn pad lna_pad has the ports
rfin, vdd and vss, its vdd being the die's rail on the core's side of the bond wire. A chip that
uses this IP must protect its other pads itself (datasheet, section 10).

## 3. Layout

The core (lna_core, 221.6 x 138.8 um) is drawn by layout/lna_core.py with the kit's PCells. It
passes the kit's DRC with no error and matches its schematic in LVS (`signoff run
signoff/lna_core.toml`, which also holds the S21 row on the extracted core). layout/rules.py
measures two kit rules that the kit's deck misses, LU.b and the wide-metal spacings, and finds
no violation. It also measures the DC current density of every path of the core (vdd, vddc,
drain, mid, src, iref and the bias) at the highest currents over the corners and crossings with
the reference 20 % high, 7.95 mA in the core and 0.242 mA in the bias, against the SG13G2 Process
Specification, section 2.15: every contact, via array, finger strip and line stays within 0.8
of its limit (the most loaded, Mb's gate bar, at 0.67; datasheet, section 12). Each of M2's drain
strips rises on its own stack into a TopMetal1 bar over the row. The three Cdec plates form the
top row, with Rd and the vdd port above them; Cin, the transistor rows with the tap above them,
the power-down switches and inverter, Cg2 with its damping resistor, and Cb form the bottom row.
The secondary clamp sits on the upper edge of Cin's lower plate, which is g, and Rq lies over
the end of M2's row between its last drain strip and its gate bar on vddc.

![layout of lna_core](doc/lna_core_layout.png)

The pad (lna_pad, 223.2 x 80.0 um) is drawn by layout/lna_pad.py: the kit's 80 um bond pad, the
two 4 kV diodes joined at their PAD pins, the 100-finger rail clamp in a guard ring, its inverter
and its RC trigger, under wide vdd and vss planes. Magic can't extract the kit's ESD cells, so the
pad is signed off on the project's own extraction, build/pex/lna_pad.spice, which
layout/pad_extract.py builds from Magic's netlist with the diodes put back from their marker
layer; signoff holds it to the schematic and to at least half of Magic's capacitance. It passes
DRC and LVS (`signoff run signoff/lna_pad.toml`, whose S21 row sees the pad and the core
extracted).

![layout of lna_pad](doc/lna_pad_layout.png)

## 4. Use

The project needs the sign-off tool `signoff` (installed on the design machines), ngspice 45
with the kit's OSDI models, OpenVAF, KLayout with its Python module, Magic and netgen, and the
IHP SG13G2 kit under `$PDK_ROOT`. Set-up is two commands, the first of which installs the Python
packages of requirements.txt; the main job and the tests follow.

```
make setup        # Python packages
make layout lef   # build/gds/lna_core.gds, build/gds/lna_pad.gds, the pad's own extraction, build/lef
make signoff      # the main job: signoff run on signoff/lna_core.toml, lna_pad.toml and lna.toml
make test         # the known-answer tests of the measurement code (pytest)
```

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending. The drawn core and the drawn pad sign off
(`SIGNOFF PASS`); the whole amplifier reads `SIGNOFF OPEN`, because the planted fault ld_on_vdd
does not move a row on the extracted blocks and stands as a listed miss. Every one of its 31
rows passes, and its other faults are caught (.ci/run in a fresh clone, 1103 s on 8 cores). `--release`, which
admits no open item, was not run on this version; it would fail on that listed fault.

Single benches at one corner, at its own supply and temperature unless VDD (V) or TEMP (C) is
given. Each run lands in build/BENCH/CORNER[_VDDV][_TEMPC]:

```
make sparams                                  # Touchstone files with the noise block, four corners: build/touchstone/lna_CORNER.s2p
make sparams CORNER=ss_hot VDD=1.2 TEMP=27    # one of them: build/touchstone/lna_ss_hot_1.2V_27C.s2p
make nf CORNER=tt
make budget CORNER=tt                         # noise shares beside .noise's total (schematic)
make sourcepull CORNER=tt                     # noise parameters: NFmin, Rn, Zopt
make p1db CORNER=ff_cold                      # compression and device stress at -18 dBm
make function CORNER=ss_cold                  # power-up, idle power, gain of a -30 dBm tone
make supply CORNER=tt                         # Z(vddc) with the bond wire
make powerdown CORNER=tt                      # supply current with pd high, wake-up time
make esd                                      # four 2 kV HBM zaps into rfin, unpowered, tt
make model                                    # the model bench at the four corners; writes model/lna_CORNER.mod
make model_sets                               # the same at the nine other corners of benches/crossings.toml
make model_corners                            # every model row at those nine against their committed sets
make example                                  # model/example.sp with ngspice and OpenVAF alone: S21, S11, NF
make lef                                      # build/lef/*.lef from the GDS; lef/ holds the committed copies
make datasheet                                # doc/datasheet.md's tables and plots, README's table
make currents                                 # highest DC currents of the core's paths, reference 20 % high
make gateline                                 # M2's gate line: inductance from the layout, mu and K with it
make sensitivity                              # S11 and S22 with 20 fF more and less on g, drain and out
make coils                                    # netlist/coils.sp from lna/coils.py
make pex                                      # build/extracted/lna_core.spice
```

## 5. Files

| Path | Contents |
|---|---|
| netlist/lna_core.sp | the drawn core, hand-written |
| netlist/lna_pad.sp | the drawn pad with its ESD diodes and rail clamp, hand-written |
| netlist/lna.sp | the IP as the mixer sees it: bond wire, pad, coils, lines to the coils, gate estimate, core |
| netlist/coils.sp | Pi models of Lg, Ls and Ld, generated by lna/coils.py |
| model/lna.va | the behavioural model, Verilog-A for OpenVAF |
| model/lna_CORNER.mod | its fitted parameters at each of thirteen corners, generated by `make model` and `make model_sets` |
| model/example.sp | the model in a plain ngspice deck, hand-written |
| lef/ | LEF abstracts of lna_core and lna_pad, generated by layout/lef.py (`make lef`) |
| layout/lef.py | the LEF writer: pins on their labels' metal, every other shape an obstruction |
| layout/lna_core.py | the core's layout, drawn with the kit's PCells |
| layout/lna_pad.py | the pad's layout, drawn with the kit's PCells |
| layout/pad_extract.py | the pad's own extraction: Magic's netlist with the ESD diodes put back |
| layout/rules.py | own measure of LU.b, the wide-metal spacings and (with --currents) the current density on the GDS |
| layout/em.py | the current-density measure and the core's paths with their currents |
| benches/ | plain ngspice decks, one a bench, their shared includes and the configurations run outside CI |
| lna/ | measurement code: coils, S-parameters, NF, noise parameters, P1dB, power-up, power-down, ESD zaps, noise budget, supply, the model's fit, the gate-line and sensitivity studies, the datasheet |
| tests/ | known-answer tests of lna/ and layout/rules.py; tests/faults/ holds the planted faults |
| signoff/ | sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, design review table, review record, design notes, plots and the layout picture |

## 6. Open items

The open items, with their reasons, are listed in signoff/pending: the planted fault ld_on_vdd,
which the extracted blocks' gain margin does not let fail a row, the kit's DRC deck's two gaps,
which stand there as a tool item with layout/rules.py in their place, the pulsed breakdown of the
gate oxide that the esd_vgs row is held against, which no document here states, and the lone
cuts that the current measure reads open with one cut lost. The planted faults coils_swapped and
rgate_decimal (a slip in the input loop that moves the model's S21 below 12 dB at ss_hot),
tones_as_sum (a slip in the model's fit that moves its IIP3 3 dB off the transistors'),
clamp_gate_grounded (the secondary clamp drawn with its gate on vss, which fails esd_vgs) and
src_via4_dropped (a layout slip) are caught; the planted drain riser
(tests/faults/drain_riser.patch) fails the current measure in the tests.
