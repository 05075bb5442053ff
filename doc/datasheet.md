# gigacascode-lna: datasheet

gigacascode-lna is a 5.25 GHz low-noise amplifier for the receive path of a 5 GHz Wi-Fi radio
on IHP SG13G2. The tables of figures in this datasheet are written by `make datasheet`
(lna/datasheet.py) from fresh runs of the project's benches through `signoff sim`, and every
table names the run that made it. The prose around them is hand-written.

## 1. Description

The amplifier is an inductively degenerated common-source stage under a cascode, both on sg13_lv
MOS. The input device M1 is 68 fingers of 2.4 um at 0.13 um, and the cascode M2 is 48 such
fingers. A cap_cmim (Cex) across M1's gate and source sets the input Q, so that the noise match
and the 50 ohm power match fall together. The gate coil Lg and the source coil Ls resonate with
M1's gate capacitance and Cex near 5.25 GHz, and Ls sets the real part of the input impedance.
With the coils' losses and substrate branches, and the pad's capacitance at rfin, the input is
not matched exactly: it presents about 36 ohm with a small inductive part at 5.25 GHz (section 4),
which holds S11 below -13 dB over the band at every corner.

The drain tank Ld with the tapped pair C1 and C2 matches Ld's parallel loss resistance, with Rq
beside it, to the 50 ohm output port, which has the mixer's 50 fF beside it. M2's gate sits on the decoupled
supply vddc, with a bypass damped by a series rppd resistor at the gate strap. The supply reaches
vddc through the bond wire and the damping resistor Rd. The bias is a replica Mb of two of M1's
fingers, fed by the 200 uA reference through an rppd resistor, so that the core current is the
reference times the finger ratio of 34.

A high level on pd powers the amplifier down. A small inverter and two switches inside the core,
all sg13_lv MOS, open the reference path in Mb's source and pull M1's gate to vss. M2's gate
stays on vddc, so no current flows once M1 is off. The switch in Mb's source drops about as much
as Ls and its line put under M1's source, so the replica still sees M1's Vgs.

The RF input faces a bond pad, drawn with its protection as a block of its own (lna_pad): the
kit's 4 kV ESD diodes from rfin to the die's vdd and from vss to rfin, and an RC-triggered rail
clamp from the die's vdd to vss. Inside the core a secondary clamp holds M1's gate to vss during
a zap. A resistor Rq of 2.0 kohm across Ld lowers the drain tank's Q, so that the output match
holds with the layout's capacitance off by 20 fF either way (section 10).

The coils, the bond wire and the lines between the core's edge and the coils are lumped models
outside the drawn blocks. lna_core holds the transistors, the capacitors, the bias and the
secondary clamp; lna_pad holds the pad, the diodes and the rail clamp.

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

## 2. Pins

The following table lists the pins of the amplifier (subcircuit lna in netlist/lna.sp).

| Pin | Direction | Faces | Function |
|---|---|---|---|
| rfin | input | a pad, protected in lna_pad | RF input, 50 ohm, 5.15 to 5.35 GHz |
| rfout | output | the mixer, on the die | RF output into 50 ohm with 50 fF beside it |
| vdd | supply | a pad, through the 1 nH bond wire | 1.08 to 1.32 V, rising in 10 us or longer |
| vss | ground | a pad, bonded to the board's ground with low inductance (several wires or down-bonds); every figure here has none, and one bond wire's inductance there takes K below 1 | ground and substrate |
| iref | input | the bias block, on the die | 200 uA reference current into the replica Mb |
| pd | input | the chip's logic, on the die | power-down, active high, CMOS levels from VDD |

The drawn core lna_core has the ports in, src, drain, out, vdd, vddc, iref, pd and vss. Lg
connects in, Ls connects src, and Ld connects drain and vddc. The drawn pad lna_pad has the ports
rfin, vdd and vss; its vdd is the die's rail, the core's side of the bond wire.

## 3. Operating conditions

The amplifier is specified and simulated under the following conditions.

| Condition | Value |
|---|---|
| Supply voltage | 1.08 to 1.32 V, 1.2 V typical |
| Supply ramp at power-up | 10 us or longer from 0 V (a faster ramp turns the rail clamp on, section 10) |
| Junction temperature | -40 to 85 C, 27 C typical |
| Reference current | 200 uA into iref, from a PMOS mirror of the chip's bias block, off while pd is high |
| pd | 0 V (on) or VDD (off), driven through 1 kohm with 100 ps edges in the benches |
| Source and load | 50 ohm at both ports |
| Load beside the output port | 50 fF (the next stage) |
| Band | 5.15 to 5.35 GHz, 5.25 GHz centre |
| Ground | the die's vss on the board's ground with no inductance between; one bond wire's inductance there takes K below 1 |

The sign-off corners are tt (typical process, 1.2 V, 27 C), ss_cold (slow, 1.08 V, -40 C),
ss_hot (slow, 1.08 V, 85 C) and ff_cold (fast, 1.32 V, -40 C). Resistors and capacitors are at
their worst-case corner (wcs) with slow transistors and at their best-case corner (bcs) with fast
ones. Noise figure is always referred to a 50 ohm source at 290 K, whatever the die temperature.

## 4. Electrical characteristics

The datasheet's figures come from the following runs, each made by `make datasheet` into its own
folder under build/datasheet.

<!-- table runs begin -->
| Run | Time (s) |
|---|---|
| `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` | 1121 |
| `signoff sim benches/datasheet.toml sparams noise --corner tt --samples 10 -j 2 --out build/datasheet/mismatch` | 72 |
| `signoff sim benches/datasheet.toml p1db_long --corner tt,ss_cold,ff_cold --samples 0 -j 2 --out build/datasheet/p1db_long` | 744 |
| `signoff sim benches/datasheet.toml sparams_iref --corner ss_hot_iref160,ss_hot_iref240 --samples 0 -j 2 --out build/datasheet/iref` | 26 |
| `signoff sim benches/datasheet.toml powerdown --corner ff_hot_hv --samples 0 -j 2 --out build/datasheet/powerdown_hot` | 130 |
| `signoff sim signoff/lna.toml budget --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/budget --schematic` | 2 |
| `signoff sim benches/datasheet.toml esd --corner tt --samples 0 -j 2 --out build/datasheet/esd` | 123 |
| `signoff sim benches/datasheet.toml padcap --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/padcap` | 5 |
| `signoff sim benches/crossings.toml model --corner ss_cold_hv,ss_hot_hv,ff_cold_lv,ff_hot_lv,ff_hot_hv,tt_cold_lv,tt_cold_hv,tt_hot_lv,tt_hot_hv --samples 0 -j 2 --out build/datasheet/model_sets` | 927 |
| `signoff run signoff/lna_core.toml` | 41 |
| `signoff run signoff/lna_pad.toml` | 53 |
<!-- table runs end -->

The following table gives every row of the sign-off configuration with its limit and its figure
at each sign-off corner. The rows are the specification's and the project's own, and a row that
names fewer corners is stated there only. The mismatch rows give the range over their samples.

<!-- table electrical begin -->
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
<!-- table electrical end -->

The sign-off p1db bench steps the input only up to -18 dBm, so where its gain has not fallen by
1 dB it gives that level as a bound. Section 7 gives the compression point from the longer sweep.

The S-parameters over 4.5 to 6 GHz at each corner are plotted below from the Touchstone files of
the same run. The band is shaded.

![S21 at each corner](datasheet_s21.png)

![S11 at each corner](datasheet_s11.png)

![S22 at each corner](datasheet_s22.png)

The input impedance at rfin, from the same Touchstone files with port 2 in 50 ohm and the 50 fF
beside it, is given in the following table.

<!-- table zin begin -->
| Corner | Zin at 5.25 GHz (ohm) | Re Zin over the band (ohm) | Im Zin over the band (ohm) |
|---|---|---|---|
| tt | 35.6 + j5.6 | 32.5 to 39.1 | 3.6 to 7.5 |
| ss_cold | 36.7 + j8.4 | 33.5 to 40.3 | 6.1 to 10.5 |
| ss_hot | 36.0 + j8.4 | 32.7 to 39.6 | 6.2 to 10.4 |
| ff_cold | 35.4 + j4.5 | 32.4 to 38.8 | 2.4 to 6.4 |

Run: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (sparams at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).
<!-- table zin end -->

The noise figure over the band at each corner comes from the noise bench's input-referred
density, referred to 290 K.

![NF at each corner](datasheet_nf.png)

## 5. Noise budget

The following table shares F - 1 at 5.25 GHz among the amplifier's blocks, as `make budget`
prints them, beside the total that .noise measures. The budget names devices by their schematic
instance, so it runs on the schematic core. Its noise figure therefore lies above the extracted
core's of section 4, by the shift that the design notes give (note 13).

<!-- table budget begin -->
| Share of F - 1 at 5.25 GHz | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Lg, series resistance | 0.1029 | 0.0795 | 0.1236 | 0.0793 |
| Lg, substrate at rfin | 0.0332 | 0.0258 | 0.0396 | 0.0258 |
| Lg, substrate at the gate side | 0.1205 | 0.0938 | 0.1434 | 0.0939 |
| line from Lg to the core | 0.0016 | 0.0012 | 0.0019 | 0.0012 |
| gate resistance estimate | 0.0138 | 0.0107 | 0.0166 | 0.0106 |
| M1, input device | 0.2393 | 0.2103 | 0.3496 | 0.1707 |
| M2, cascode | 0.0826 | 0.0759 | 0.1402 | 0.0518 |
| cascode gate bypass | 0.0008 | 0.0006 | 0.0010 | 0.0007 |
| load tank, tap, Rq and lines | 0.0404 | 0.0347 | 0.0596 | 0.0285 |
| bias network | 0.0111 | 0.0080 | 0.0120 | 0.0095 |
| the bench's reference mirror | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| pd driver, inverter and gate switch | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ESD diodes, rail clamp and secondary clamp | 0.0018 | 0.0013 | 0.0022 | 0.0013 |
| Ls, bond wire, capacitors, Rd | 0.0280 | 0.0214 | 0.0347 | 0.0212 |
| sum of the groups | 0.6760 | 0.5632 | 0.9246 | 0.4947 |
| total from .noise | 0.6760 | 0.5632 | 0.9246 | 0.4947 |
| NF at 5.25 GHz (dB) | 2.24 | 1.94 | 2.84 | 1.75 |

Run: `signoff sim signoff/lna.toml budget --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/budget --schematic` (budget at tt, ss_cold, ss_hot, ff_cold), schematic core, 116 transistor fingers on the kit's RF device model (rfmode=1), and schematic pad.
<!-- table budget end -->

## 6. Coils

Each coil is a lumped Pi model outside the drawn core, with its series resistance and its
substrate network from quadratic fits in L. The following table gives the coils used, with Q at
5.25 GHz with one end grounded.

<!-- table coils begin -->
| Coil | L (nH) | Series resistance (ohm) | Q at 5.25 GHz, one end grounded |
|---|---|---|---|
| coil_lg | 2.69 | 4.05 | 6.0 |
| coil_ls | 0.41 | 1.91 | 6.7 |
| coil_ld | 2.10 | 3.51 | 8.6 |

Computed by lna/coils.py (PiCoil) from the Pi model's quadratic fits in L.
<!-- table coils end -->

## 7. Linearity

### 7.1 Compression

The longer sweep (benches/p1db_long.sp) steps the input from -30 to -6 dBm in 1 dB steps at
5.25 GHz in one transient, holds each level for 6 ns, and reads the gain over the last 21
carrier cycles of each level. The input P1dB is the level where the gain has fallen 1 dB below
its value at -30 dBm, interpolated between levels. The following table gives it at typical and
at the two cold corners.

<!-- table p1db begin -->
| Corner | Gain at -30 dBm (dB) | Input P1dB (dBm) | Output P1dB (dBm) | Compression at -6 dBm (dB) | Limit |
|---|---|---|---|---|---|
| tt | 14.67 | -14.76 | -1.09 | 5.83 | at least -22 dBm |
| ss_cold | 14.27 | -14.34 | -1.07 | 6.10 | at least -22 dBm |
| ff_cold | 15.18 | -15.48 | -1.30 | 5.88 | at least -22 dBm |

Run: `signoff sim benches/datasheet.toml p1db_long --corner tt,ss_cold,ff_cold --samples 0 -j 2 --out build/datasheet/p1db_long` (p1db_long at tt, ss_cold, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).
<!-- table p1db end -->

The output power and the gain against the input power are plotted below from the same runs.

![Compression at 5.25 GHz](datasheet_p1db.png)

### 7.2 Third-order intercept

IIP3 is a stretch goal of the specification, judged on the behavioural model with tones at 5.25
and 5.27 GHz. The model bench runs a two-tone of the extracted transistors at every corner (-30
dBm a tone, where IM3 rises 3.09 to 1 between -36 and -30 dBm at tt), fits the model's cubic term
to it, and runs the same two-tone on the model; the model_iip3_err row holds the two within 1 dB.
The following table gives both at each corner.

<!-- table iip3 begin -->
| Corner | IIP3, transistors (dBm) | IIP3, model (dBm) | Difference (dB) | Limit of the difference |
|---|---|---|---|---|
| tt | -2.85 | -2.71 | 0.14 | at most 1 dB |
| ss_cold | -3.27 | -3.14 | 0.14 | at most 1 dB |
| ss_hot | -3.17 | -3.04 | 0.13 | at most 1 dB |
| ff_cold | -3.87 | -3.73 | 0.15 | at most 1 dB |

Run: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (model at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1). Two tones at 5.25 and 5.27 GHz, -30 dBm each, 50 ns after 5 ns; the transistors' run is the extracted amplifier's, inside the model bench.
<!-- table iip3 end -->

## 8. Stability

The following table gives Rollett's K, lowest from 0.1 to 20 GHz, and the Edwards-Sinsky mu,
lowest from 0.1 to 40 GHz, at each corner. mu sits just above 1 at 0.1 GHz, where C1 blocks the
output and port 2 sees only C2 and the 50 fF load, so that abs S22 tends to 1.

<!-- table stability begin -->
| Corner | K min, 0.1 to 20 GHz | at (GHz) | mu min, 0.1 to 40 GHz | at (GHz) | peak abs S22 (dB) |
|---|---|---|---|---|---|
| tt | 2.72 | 1.75 | 1.00003 | 0.10 | -0.0003 |
| ss_cold | 2.93 | 1.71 | 1.00004 | 0.10 | -0.0003 |
| ss_hot | 3.10 | 1.66 | 1.00004 | 0.10 | -0.0003 |
| ff_cold | 2.43 | 1.84 | 1.00002 | 0.10 | -0.0002 |

Run: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (sparams at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).
<!-- table stability end -->

The extraction gives the route from the bypass (Cg2 and Rbyp, on vddc beside the Cdec row) to
M2's gate fingers no inductance and no resistance. Estimated from the GDS, the route holds
0.042 nH and 12.6 ohm. In copies of the extracted core with an inductor between vddc and M2's
gate, mu stays above 1 up to 40 GHz and K above 4 at tt and ff_cold with twice the estimate,
with or without the route's resistance in series. 1 nH there fails (mu 0.94, K -8.2 near
17.5 GHz at ff_cold). The largest inductance that holds at both corners is 0.60 nH alone and
0.20 nH with the route's resistance (`make gateline`, outside CI, extracted; design notes,
note 19).

## 9. Power-down and wake-up

With pd high the amplifier and its reference draw only leakage. The benches' reference is a kit
PMOS mirror fed by a reference current, as the chip's bias block would be, and pd switches it
off too. The supply current counts the VDD pin and the reference's branch alike. The powerdown
bench switches pd high at 20 ns and reads the supply current over 300 to 400 ns, once it has
settled. It then lets pd fall at 400 ns and tracks the core current against the change worth
0.5 dB of gain, taken from two ac runs (the reference at 200 and at 160 uA). The wake-up time
runs from pd falling to the moment after which the core current stays within that change. A
-30 dBm tone started at that moment confirms the gain against a tone while on. The specification
holds the supply current with pd high to at most 1 uA at tt, and the wake-up to at most 1 us at
every corner. The following table gives both at each corner, and the supply current with pd high
at fast and hot at 1.32 V, the leakiest condition.

<!-- table powerdown begin -->
| Corner | Supply current, pd high (uA) | Wake-up (ns) | Band of core current (mA) | Gain short of its value while on, at the wake-up time (dB) |
|---|---|---|---|---|
| tt | 0.086 | 150 | 0.96 | 0.42 |
| ss_cold | 0.015 | 167 | 1.22 | 0.47 |
| ss_hot | 0.104 | 159 | 1.29 | 0.48 |
| ff_cold | 0.034 | 125 | 1.00 | 0.41 |
| ff_hot_hv | 4.229 | 118 | 1.06 | 0.41 |

Run: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (powerdown at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).

ff_hot_hv (ff, bcs, 1.32 V, 85 C): `signoff sim benches/datasheet.toml powerdown --corner ff_hot_hv --samples 0 -j 2 --out build/datasheet/powerdown_hot` (powerdown at ff_hot_hv), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).
<!-- table powerdown end -->

The wake-up at tt is plotted below from the same run.

![Wake-up at tt](datasheet_wake.png)

## 10. ESD protection

The protection is simulated, not qualified. Four 2 kV human-body-model zaps (100 pF through
1.5 kohm, 2.8 ns rise, 1.28 A peak into the pin) are applied to rfin of the unpowered amplifier,
against vss and against vdd in both polarities, with the pin not zapped floating on 1 pF of
socket (esd bench, tt, extracted blocks). The current takes a primary diode into the die's vdd
or from vss; on a positive zap against vss it returns through the rail clamp, which holds the
die's vdd to about 2.1 V. A 1000 um NMOS, turned on by an inverter from an RC trigger of 0.56 us,
makes the rail clamp, because the kit's nmoscl_2 has no snapback in its model. Cin couples the
zap's edge onto M1's gate, where the secondary clamp (a 10.4 um NMOS whose gate a stack of three
diode-connected 2 um NMOS drives through 31 kohm) holds g to vss above about 2.2 V, whatever the
die's vdd does; on a negative zap its drain junction holds g near -0.9 V. It adds 9.2 fF at g and
stays off to 1.2 V.

M1's gate-source voltage is held to 4 V (esd_vgs row). The thin gate oxide is 2.45 nm (SG13G2
Process Specification, section 2.16), and section 2.1 rates VGS at 1.65 V at 125 C; no document
here gives its breakdown under a pulse of about 100 ns, so no pulsed figure or margin is stated
against the 4 V, and the item stands open in section 15. Each MIM on the zap's path is held to
12 V against BVMIM of 15 V (esd_mim), and the idle primary diode below the 11.28 V at which the
kit's diodevss model breaks down (esd_diode).

The rail clamp leaks 0.07 uA at tt and about 3.8 uA at ff, 85 C, 1.32 V with its gate low (a
hand-run of the pad's schematic); it is counted in the supply current with pd high (section 9).
The RC trigger cannot tell a fast supply ramp from a zap: a supply that rises in 10 ns holds the
clamp on for about 400 ns at 0.32 A, so the supply must rise in 10 us or longer. The protection
costs 0.03 dB of noise figure at most over the corners, and 0.00 dB at ss_hot, the corner with
the highest NF (noise bench, extracted, against copies without the pad and the secondary
clamp). Its capacitance improves S11, since the input is inductive at rfin.

A chip that uses this IP must protect every other pad itself, with clamps of its own for the
other supply domains, and check the charged-device model in its own package, which was not
simulated here. rfout, iref and pd are not meant to face a pad.

The following table gives the peaks of each of the four 2 kV HBM zaps of the esd bench into the
unpowered amplifier at tt, the largest over the zaps, and the sign-off row that holds it, where
one does.

<!-- table esd begin -->
| Peak | z1: rfin to vss, positive | z2: rfin to vss, negative | z3: rfin to vdd, positive | z4: rfin to vdd, negative | Largest | Sign-off row |
|---|---|---|---|---|---|---|
| M1 gate-source (V) | 3.39 | 1.61 | 3.12 | 0.96 | 3.39 | esd_vgs: at most 4 V |
| M2 gate-source (V) | 1.35 | 0.25 | 0.38 | 0.87 | 1.35 | esd_vgs: at most 4 V |
| Cin (V) | 6.52 | 4.42 | 4.05 | 4.41 | 6.52 | esd_mim: at most 12 V |
| Cex (V) | 3.39 | 1.61 | 3.12 | 0.96 | 3.39 | esd_mim: at most 12 V |
| Cg2 (V) | 2.10 | 0.01 | 0.38 | 2.01 | 2.10 | esd_mim: at most 12 V |
| Cdec (V) | 2.10 | 0.01 | 0.38 | 2.01 | 2.10 | esd_mim: at most 12 V |
| Idle primary diode, reverse (V) | 8.29 | 4.79 | 6.00 | 6.78 | 8.29 | esd_diode: at most 11.28 V |
| Die's vdd over vss (V) | 2.10 | 0.01 | 0.38 | 2.01 | 2.10 |  |
| Secondary clamp at M1's gate, current (mA) | 6.7 | 0.0 | 3.7 | 3.8 | 6.7 |  |
| Rail clamp, current (A) | 1.222 | 0.000 | 0.000 | 1.283 | 1.283 |  |
| Tester, peak current (A) | 1.283 | 1.285 | 1.284 | 1.284 |  |  |
| Tester, 10 to 90 % rise (ns) | 2.76 | 2.76 | 2.76 | 2.76 |  |  |

Run: `signoff sim benches/datasheet.toml esd --corner tt --samples 0 -j 2 --out build/datasheet/esd` (esd at tt), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).
<!-- table esd end -->

The following table gives the capacitance that the input pad presents at rfin at 5.25 GHz, with
rfin at 0 V and vdd on the supply, from benches/padcap.sp at each corner.

<!-- table pad begin -->
| Corner | Capacitance at rfin, 5.25 GHz (fF) |
|---|---|
| tt | 266.6 |
| ss_cold | 261.3 |
| ss_hot | 272.6 |
| ff_cold | 259.7 |

Run: `signoff sim benches/datasheet.toml padcap --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/padcap` (padcap at tt, ss_cold, ss_hot, ff_cold), extracted pad (layout/pad_extract.py, capacitance), no core.
<!-- table pad end -->

## 11. Reference current tolerance

The core current is the reference current times the mirror's finger ratio, so the gain follows
the reference. The following table gives the S-parameters at ss_hot, the worst corner for S21,
with the bench reference at 160, 200 and 240 uA. The two outer runs use benches/sparams_iref.sp,
which sets the reference from the corner parameter iref_bench of the datasheet configuration.

<!-- table iref begin -->
| Corner | Reference (uA) | S21 min (dB) | S21 at 5.25 GHz (dB) | S11 max (dB) | S22 max (dB) | K min |
|---|---|---|---|---|---|---|
| ss_hot_iref160 | 160 | 13.02 | 13.34 | -12.74 | -10.93 | 3.26 |
| ss_hot | 200 | 13.41 | 13.73 | -13.11 | -11.12 | 3.10 |
| ss_hot_iref240 | 240 | 13.52 | 13.84 | -13.22 | -11.36 | 2.99 |

Run: `signoff sim benches/datasheet.toml sparams_iref --corner ss_hot_iref160,ss_hot_iref240 --samples 0 -j 2 --out build/datasheet/iref` (sparams_iref at ss_hot_iref160, ss_hot_iref240), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).

The 200 uA row is the sparams bench at ss_hot from `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners`.
<!-- table iref end -->

![S21 at ss_hot against the reference current](datasheet_iref.png)

## 12. Layout

The core (lna_core) is drawn by layout/lna_core.py with the kit's PCells. The three decoupling
capacitors form the top row. Cin, the transistor rows with the substrate tap above them, Cg2 with
its damping resistor, and Cb form the bottom row. The secondary clamp sits on the upper edge of
Cin's lower plate, which is g, and Rq lies over the end of M2's row between its last drain strip
and its gate bar on vddc. The following table gives the core's sign-off results.

<!-- table layout begin -->
| Item | Result |
|---|---|
| Area, bounding box | 30754 um2 |
| DRC (kit deck) | pass: no violation |
| LVS | pass: 25 devices and 9 ports match |
| Extracted wiring | 381 fF |
| S21 row on the extracted core | pass: 13.2048 dB (at least 12) at ss_hot; 4 values from 13.205 to 15.014 |
| Verdict | PASS |

From build/signoff/lna_core/report.json of `signoff run signoff/lna_core.toml` (signoff 1.6c).
<!-- table layout end -->

![layout of lna_core](lna_core_layout.png)

The input pad (lna_pad) is drawn by layout/lna_pad.py and extracted by layout/pad_extract.py. The
following table gives its sign-off results.

<!-- table pad_layout begin -->
| Item | Result |
|---|---|
| Area, bounding box | 17854 um2 |
| DRC (kit deck) | pass: no violation |
| LVS | pass: 7 devices and 3 ports match |
| Extracted wiring | 708 fF |
| S21 row with the extracted pad | pass: 13.4132 dB (at least 12) at ss_hot; 4 values from 13.413 to 15.189 |
| Verdict | PASS |

From build/signoff/lna_pad/report.json of `signoff run signoff/lna_pad.toml` (signoff 1.6c).
<!-- table pad_layout end -->

![layout of lna_pad](lna_pad_layout.png)

Every DC path of the core is drawn for the highest currents over the sign-off corners and the
crossings with the reference 20 % high: 7.95 mA in the core and 0.242 mA in the bias, both at
ff, 85 C, 1.32 V with 240 uA of reference (currents bench, `make currents`, extracted). Each of
M2's drain strips rises on its own stack of Via1 to TopVia1 into a TopMetal1 bar over the row,
so that neither a strip nor a lower metal carries the row's current along it. layout/rules.py
measures each path on the GDS: it splits the path's metal into parts joined by their sheet and
via resistance, solves for the currents, and holds every contact, every via array and every
part's current along each axis to the SG13G2 Process Specification, section 2.15 (11 years at
105 C), at no more than 0.8 of each limit. The limits depend on width: Metal1 0.36 mA up to
0.36 um and 1 mA/um above, Metal2 to Metal5 0.6 mA up to 0.3 um and 2 mA/um above, TopMetal1
15 and TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a cut on Via1 to Via4, 1.4 mA on TopVia1 and
10 mA on TopVia2. The following table gives, for each path, the cuts of each level with the
worst use of the limit and the use with one cut lost in parentheses, the narrowest part that
carries current, and the most loaded item. M2's gate bar and the Cdec plates on vddc carry no DC current.

<!-- table currents begin -->
| Path | From, to | Current (mA) | Contacts | Via1 | Via2 | Via3 | Via4 | TopVia1 | TopVia2 | Narrowest (um) | Most loaded | Use of the limit | Worst with one cut lost |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vdd | vdd port to Rd | 7.950 | 117 (0.23; 0.23) | 83 (0.54; 0.62) |  |  |  |  |  | 4.90 Metal1 (0.41) | Metal2: 7.950 of 10.800 mA | 0.74 | Via1: 0.62 |
| vddc | Rd to the vddc port (Ld's supply end) | 7.950 | 117 (0.23; 0.23) | 77 (0.26; 0.28) | 77 (0.26; 0.28) | 77 (0.26; 0.28) | 77 (0.26; 0.28) | 42 (0.14; 0.16) |  | 0.30 Metal1 strip (0.32) | Metal1 strip: 0.116 of 0.360 mA | 0.32 | Via4: 0.28 |
| drain | drain port to M2's drain strips | 7.950 | 168 (0.16; 0.18) | 72 (0.28; 0.41) | 72 (0.28; 0.41) | 72 (0.28; 0.41) | 72 (0.28; 0.41) | 24 (0.24; open) | 4 (0.20; 0.40) | 0.21 Metal1 strip (0.53) | Metal1 strip: 0.189 of 0.360 mA | 0.53 | TopVia1: open |
| mid | M2's source strips to M1's drain strips | 7.950 | 413 (0.16; 0.18) | 118 (0.41; 0.83) |  |  |  |  |  | 0.16 Metal1 strip (0.66) | Metal1 strip: 0.237 of 0.360 mA | 0.66 | Via1: 0.83 |
| src | M1's source strips to the src port | 7.950 | 245 (0.11; 0.13) | 70 (0.29; 0.58) | 70 (0.29; 0.58) | 136 (0.15; 0.15) | 590 (0.03; 0.03) | 155 (0.04; 0.04) | 26 (0.04; 0.06) | 0.16 Metal1 strip (0.46) | Metal1 strip: 0.167 of 0.360 mA | 0.46 | Via1: 0.58 |
| iref | iref port to Mb's drain strip | 0.242 | 7 (0.12; 0.13) | 2 (0.31; 0.60) | 16 (0.04; 0.04) | 16 (0.04; 0.04) | 16 (0.04; 0.04) | 1 (0.17; open) |  | 0.16 Metal1 strip (0.67) | Metal1 strip: 0.242 of 0.360 mA | 0.67 | TopVia1: open |
| mbs | Mb's source strips to the bias switch | 0.242 | 28 (0.06; 0.07) | 6 (0.30; 0.61) | 6 (0.30; 0.61) |  |  |  |  | 0.16 Metal1 strip (0.43) | Metal1 strip: 0.156 of 0.360 mA | 0.43 | Via1: 0.61 |
| vss | bias switch's source strips to the vss port | 0.242 | 28 (0.03; 0.03) | 2 (0.30; 0.60) | 2 (0.30; 0.60) | 2 (0.30; 0.60) | 25 (0.02; 0.03) | 4 (0.04; 0.06) | 1 (0.02; open) | 0.16 Metal1 strip (0.34) | Metal1: 0.242 of 0.600 mA | 0.40 | TopVia2: open |

From `python3 layout/rules.py build/gds/lna_core.gds --cell lna_core --currents lna_core` (0 of 71 items above 0.8 of the limit), on the GDS that `make layout` draws, each item the worst with the current entering each port at its label or at either end. A level's cell gives all its cuts on the path (contacts: on the device's strips or head), the worst array's use of the limit, and the worst use with any one cut of the level lost (open: a lone cut whose loss opens that way; 3 items above 1 with one cut lost).

The drain line's current with -22 dBm at the input, over that level's 21 cycles (p1db bench, not gated):

| Corner | DC (mA) | RF, RMS (mA) | Total, RMS (mA) |
|---|---|---|---|
| tt | 6.03 | 2.87 | 6.68 |
| ss_cold | 5.35 | 2.59 | 5.94 |
| ss_hot | 5.58 | 2.39 | 6.07 |
| ff_cold | 6.44 | 3.23 | 7.20 |

Run: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (p1db at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance).
<!-- table currents end -->

The measure enters each port at its label and at either end of the port's metal, and holds the
worst of the three, so that the chip's route may meet a port at any of them: the vdd port is
5.4 um of Metal2 over Rd's upper head, and the other ports that carry the core current lie on
TopMetal1 or TopMetal2. The limits above hold DC current. The drain line's RF current is stated
and held to none; its total RMS current at -22 dBm stays below the 7.95 mA that its path is
drawn for.

## 13. Behavioural model

### 13.1 Equations

model/lna.va is a unilateral two-port with the IP's pins rfin, rfout, vdd, vss and pd, written
for OpenVAF in continuous time (no absdelay, transition, cross or timer, which OpenVAF compiles
but gets wrong). From rfin inwards:

- Noise: a series voltage en in series at rfin and a shunt current in = iu + Ycor en from rfin to
  vss, the two-port noise model, with S_en = 4 k T0 Rn, S_iu = 4 k T0 Gu and Ycor = Gcor + j Bcor
  (the susceptance made by a derivative, so it holds at fnoise, 5.25 GHz). The noise factor with a
  source admittance Ys is F = 1 + (Gu + Rn |Ys + Ycor|^2) / Gs, so Bopt = -Bcor,
  Gopt^2 = Gu / Rn + Gcor^2 and Fmin = 1 + 2 Rn (Gopt + Gcor); the fit inverts these from the
  transistors' NFmin, Rn and Yopt (the source-pull deck at the same corner).
- Input: a shunt capacitance cp beside a series rin, lin, cin; vg is the voltage on cin. The four
  are fitted to S11 over 5.15 to 5.35 GHz with the 50 ohm load and its 50 fF attached.
- Phase: x = vg (1 - s tau) / (1 + s tau), a first-order all-pass on internal nodes.
- Gain: a current gm g f(x) out of the output tank, with f(x) = x + a3 x^3 + a5 x^5 up to the
  knee xm, the least x where f'(x) = 0, and f(xm) beyond it, so that the output is bounded. gm's
  magnitude, its sign and tau make the model's S21 at 5.25 GHz the transistors' in magnitude and
  phase. a3 puts the model's two-tone IIP3 (tones at 5.25 and 5.27 GHz, -30 dBm each) on the
  transistors', and a5 its input P1dB on theirs, both solved together since a5 adds to IM3 at
  the two-tone's level.
- Output: a tank of rt, ct and lt in parallel, and cs in series to rfout, fitted to the output
  impedance with the source's 50 ohm at the input. The reverse transfer is not modelled (S12 = 0).
- Supply and power-down: a state s follows pd's logic level (0.5 vdd, 30 mV wide) through an RC
  of twake; the gain is scaled by g = goff + (1 - goff) s and the vdd pin draws
  ioff + (idd - ioff) s. twake puts the model's supply current within 5.6 % of its final value,
  where its gain is 0.5 dB short, at the time the transistors' vdd current gets there after pd
  falls. The reference current into iref is the chip's bias block's and is not in the model.

### 13.2 Parameters and figures at each corner

The model bench (command bench "model" of signoff/lna.toml, in CI at the four corners) runs the
extracted amplifier (ac over the band and from 1 to 20 GHz, .noise with 25, 50 and 100 ohm
sources, the source-pull deck, a two-tone of 55 ns, a compression sweep of 10 levels from -30 to
0 dBm at 3 ns each in two transients of five levels side by side, and pd falling), fits the parameters, runs the model in the same decks and
prints both. `make model` writes each corner's set to model/lna_CORNER.mod (generated files,
committed), and the model_params row holds the fresh fit of every CI run to the committed set
within 1 %. The model_s21 row is the committed set's own S21 at 5.25 GHz, run in the same ac
deck, against the transistors'; at a corner with no committed set it has no figure and fails.
The first table gives the fitted parameters, the second the model's figures beside the
transistors', with the project's rows on them.

<!-- table model begin -->
| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cp (fF) | 464.6 | 445.0 | 470.9 | 448.6 |
| rin (ohm) | 24.11 | 23.65 | 22.64 | 25.08 |
| lin (nH) | 2.372 | 2.382 | 2.340 | 2.449 |
| cin (fF) | 497.3 | 507.4 | 517.5 | 471.9 |
| gm (mS) | 78.58 | 75.04 | 70.73 | 81.11 |
| tau (ps) | 7.72 | 8.19 | 7.65 | 8.11 |
| a3 (1/V^2) | -7.61 | -9.03 | -8.86 | -9.00 |
| a5 (1/V^4) | -794 | -504 | -458 | -866 |
| cs (fF) | 598.4 | 656.9 | 661.5 | 536.0 |
| rt (ohm) | 132.3 | 141.0 | 134.3 | 130.2 |
| ct (fF) | 1403 | 1434 | 1446 | 1357 |
| lt (nH) | 0.542 | 0.547 | 0.547 | 0.537 |
| rn (ohm) | 12.80 | 10.37 | 16.00 | 9.83 |
| gu (mS) | 4.091 | 3.284 | 5.572 | 2.953 |
| gcor (mS) | 4.623 | 4.799 | 5.344 | 4.254 |
| bcor (mS) | 4.822 | 3.654 | 3.948 | 4.880 |
| idd (mA) | 5.996 | 5.320 | 5.565 | 6.395 |
| ioff (nA) | 69.18 | 0.13 | 83.86 | 18.00 |
| goff | 0.00525 | 0.00549 | 0.00596 | 0.00480 |
| twake (ns) | 67.9 | 83.1 | 80.8 | 56.0 |

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21 at 5.25 GHz, transistors (dB) | 14.80 | 14.44 | 13.73 | 15.27 |
| S21 at 5.25 GHz, model, fresh fit (dB) | 14.80 | 14.44 | 13.73 | 15.27 |
| S21 at 5.25 GHz, model, committed set (dB) | 14.80 | 14.44 | 13.73 | 15.27 |
| model_s21: S21 error at 5.25 GHz, committed set (dB, at most 0.5) | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| S21 error over the band (dB) | 0.017 | 0.015 | 0.016 | 0.018 |
| model_phase_err: S21 phase error over the band (deg, at most 10) | 0.21 | 0.23 | 0.30 | 0.09 |
| model_s11_err: S11 error over the band (at most 0.05) | 0.0008 | 0.0006 | 0.0008 | 0.0008 |
| model_valid_low: S21 within 1 dB from (GHz, at most 4) | 2.96 | 3.02 | 3.34 | 2.47 |
| model_valid_high: S21 within 1 dB up to (GHz, at least 7) | 14.73 | 15.19 | 16.33 | 14.24 |
| NF, 25 ohm source, transistors (dB) | 2.42 | 2.06 | 2.94 | 1.93 |
| NF, 25 ohm source, model (dB) | 2.42 | 2.06 | 2.94 | 1.93 |
| NF, 100 ohm source, transistors (dB) | 2.34 | 1.96 | 2.92 | 1.81 |
| NF, 100 ohm source, model (dB) | 2.34 | 1.96 | 2.92 | 1.81 |
| model_nf_err: NF error, 25, 50 and 100 ohm (dB, at most 0.3) | 0.000 | 0.000 | 0.000 | 0.000 |
| model_iip3_err: IIP3 error (dB, at most 1) | 0.14 | 0.14 | 0.13 | 0.15 |
| Input P1dB, transistors (dBm) | -14.84 | -14.40 | -14.22 | -15.49 |
| Input P1dB, model (dBm) | -14.76 | -14.33 | -14.15 | -15.43 |
| model_p1db_err: P1dB error (dB, at most 1) | 0.07 | 0.07 | 0.07 | 0.06 |
| Output at 0 dBm in, transistors (dBm) | 3.82 | 3.08 | 2.98 | 4.31 |
| Output at 0 dBm in, model (dBm) | 0.93 | 1.06 | 0.51 | 0.83 |
| model_bound: model output above the transistors' to 0 dBm (dB, at most 1) | 0.07 | 0.03 | 0.03 | 0.08 |
| Supply current within 5.6 % after pd falls, transistors (ns) | 196 | 240 | 233 | 161 |
| Same, model (ns) | 191 | 233 | 227 | 158 |
| model_params: fresh fit against model/lna_CORNER.mod (%, at most 1) | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

Run: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (model at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1). The model bench includes the pad's own extraction (build/pex/lna_pad.spice, layout/pad_extract.py). Parameters: the fresh fit of each run (lna_CORNER.mod in its run folder), which the model_params row holds to the committed model/lna_CORNER.mod; the model_s21 row is the committed set's own run.
<!-- table model end -->

### 13.3 Parameter sets at every corner

A set is committed at each of the thirteen corners of the specification's ranges: tt at 1.2 V
and 27 C, and every crossing of 1.08 and 1.32 V with -40 and 85 C for typical, slow and fast
transistors, with the passives at wcs for slow and bcs for fast ones. The four sign-off corners'
sets come from `make model` and run in CI; the nine others' from `make model_sets`, from the
corners of benches/crossings.toml, outside CI, where `make model_corners` judges every model
row against them. The table gives the committed set's S21 error at 5.25 GHz (model_s21) and the
fresh fit's drift from the set (model_params) at each corner. Each set equals its run's fresh
fit, whose transconductance puts S21 at 5.25 GHz on the transistors', so model_s21 shows that the
committed set is the one fitted there; S21 over the band, its phase and S11 are the independent
checks among the model rows. The crossings of passives against transistors (ss_hot_bcs,
ff_cold_wcs) have no set.

<!-- table model_sets begin -->
| Corner | Transistors | Passives | Supply (V) | Temperature (C) | S21, transistors (dB) | S21, committed set (dB) | model_s21 (dB), at most 0.5 dB | model_params (%), at most 1 % | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | typical | 1.2 | 27 | 14.80 | 14.80 | 0.0000 | 0.00000 | corners |
| ss_cold | ss | wcs | 1.08 | -40 | 14.44 | 14.44 | 0.0000 | 0.00000 | corners |
| ss_hot | ss | wcs | 1.08 | 85 | 13.73 | 13.73 | 0.0000 | 0.00000 | corners |
| ff_cold | ff | bcs | 1.32 | -40 | 15.27 | 15.27 | 0.0000 | 0.00000 | corners |
| ss_cold_hv | ss | wcs | 1.32 | -40 | 15.25 | 15.25 | 0.0000 | 0.00000 | model_sets |
| ss_hot_hv | ss | wcs | 1.32 | 85 | 14.54 | 14.54 | 0.0000 | 0.00000 | model_sets |
| ff_cold_lv | ff | bcs | 1.08 | -40 | 14.72 | 14.72 | 0.0000 | 0.00000 | model_sets |
| ff_hot_lv | ff | bcs | 1.08 | 85 | 14.11 | 14.11 | 0.0000 | 0.00000 | model_sets |
| ff_hot_hv | ff | bcs | 1.32 | 85 | 14.68 | 14.68 | 0.0000 | 0.00000 | model_sets |
| tt_cold_lv | tt | typical | 1.08 | -40 | 14.63 | 14.63 | 0.0000 | 0.00000 | model_sets |
| tt_cold_hv | tt | typical | 1.32 | -40 | 15.29 | 15.29 | 0.0000 | 0.00000 | model_sets |
| tt_hot_lv | tt | typical | 1.08 | 85 | 14.00 | 14.00 | 0.0000 | 0.00000 | model_sets |
| tt_hot_hv | tt | typical | 1.32 | 85 | 14.67 | 14.67 | 0.0000 | 0.00000 | model_sets |

Every binding model row is met at each of the nine corners in the run model_sets.

Run corners: `signoff sim benches/datasheet.toml sparams noise p1db function sourcepull powerdown model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/datasheet/corners` (model at tt, ss_cold, ss_hot, ff_cold), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1).

Run model_sets: `signoff sim benches/crossings.toml model --corner ss_cold_hv,ss_hot_hv,ff_cold_lv,ff_hot_lv,ff_hot_hv,tt_cold_lv,tt_cold_hv,tt_hot_lv,tt_hot_hv --samples 0 -j 2 --out build/datasheet/model_sets` (model at ss_cold_hv, ss_hot_hv, ff_cold_lv, ff_hot_lv, ff_hot_hv, tt_cold_lv, tt_cold_hv, tt_hot_lv, tt_hot_hv), extracted core (Magic, capacitance), 117 transistor fingers on the kit's RF device model (rfmode=1).
<!-- table model_sets end -->

### 13.4 Range of validity

The model's S21 stays within 1 dB of the transistors' over the band that the table gives at each
corner (model_valid_low and model_valid_high; the bench sweeps 1 to 20 GHz), and the model is
not valid outside it. It holds small-signal S11 and S21 in magnitude and phase, NF with any
source impedance at 5.25 GHz, the two-tone IIP3, the input P1dB and the idle and off currents.
Above P1dB it compresses faster than the transistors: at 0 dBm in its output lies below theirs
by the difference that the table gives (the model_bound row holds that it never lies above
theirs by more than 1 dB up to 0 dBm). Its noise is white and referred to 5.25 GHz; its
input impedance with pd high is the one with pd low; it has no reverse transfer and no supply
rejection, and its wake-up is first order. It assumes the supply on: its gain and current do not
follow the level of vdd, which sets only pd's threshold.

### 13.5 Use

model/example.sp runs the model at tt with ngspice and OpenVAF alone and prints the supply
current, S21, S11 and NF at 5.25 GHz (`make example`, run in CI, which checks the printed
figures against the model's equations within 0.05 dB). For another of the thirteen corners of
section 13.3, include model/lna_CORNER.mod and name lna_CORNER on the instance (`nlna rfin rfout
vdd vss pd lna_ss_hot_hv`). A corner outside them has no set, and the model does not
interpolate between sets.

## 14. Views for the integrator

`make sparams` writes build/touchstone/lna_CORNER.s2p at the four corners: the sparams bench's
S-parameters from 0.1 to 40 GHz and the two-port noise block from 3.75 to 6.75 GHz (frequency,
NFmin in dB, the magnitude and angle of the optimum source reflection, Rn / 50), fitted at each
frequency to NF with eight source impedances (benches/noiseparams.sp, lna/noiseparams.py,
lna/touchstone.py, extracted amplifier). A test reads such a file back with scikit-rf and gets
the noise parameters that were written.

lef/lna_core.lef and lef/lna_pad.lef are the LEF abstracts of the drawn blocks, written by
layout/lef.py from the GDS (`make lef`): the block's size, each port's pin on the metal that
carries its label, and every other shape of Metal1 to TopMetal2 as an obstruction. signoff's lef
check holds them true of the layouts and its rebuilt check holds the committed files equal to the
ones built in CI (signoff/lna_core.toml and signoff/lna_pad.toml).


## 15. Open items

The following table lists the items that stand open in signoff/pending, with their reasons.

<!-- table pending begin -->
| Item | Reason |
|---|---|
| `kit_rules` | tool: the kit's KLayout deck, which signoff's drc runs, reports no spacing between two lines that are both wide (two MIM bottom plates 0.4 um apart pass) and passes LU.b when any part of a device's N+ active lies within 20 um of a tie; layout/rules.py measures both rules on build/gds/lna_core.gds and build/gds/lna_pad.gds in .ci/run and fails CI on a miss |
| `lna:faults:ld_on_vdd` | a listed miss: with the drain coil's supply end on vcore, S21 on the extracted blocks falls to 12.34 dB at ss_hot (13.41 dB without the fault), 0.34 dB above the row, so no row fails; on the schematic the same patch failed S21 at three corners. The planted circuit faults coils_swapped, rgate_decimal and clamp_gate_grounded stand beside it |
| `esd_oxide_reference` | not stated yet: the pulsed breakdown of the 2.45 nm gate oxide that the esd_vgs row's 4 V is held against; the SG13G2 Process Specification gives the thickness (section 2.16) and VGS <= 1.65 V at 125 C (section 2.1) but no pulsed figure, no document here gives one, and none is typed in from a source that was not read |
| `em_single_cuts` | not fixed yet: the reference path rises to the iref port through one TopVia1 and vss reaches its port through one TopVia2; each carries its current within the limit, but the current measure reads the path open with that cut lost (design review of the electromigration repair, D14, for the other paths); each of M2's drain strips also rises through one TopVia1 of its own |

Read from signoff/pending.
<!-- table pending end -->
