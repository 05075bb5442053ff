# gigacascode-lna: design notes

Each note records a design failure, with its cause and its fix. Notes 1 to 5 were met while
sizing the first cut, on the kit's default MOS model; notes 6 on were met while re-centring the
amplifier on the kit's RF device model and drawing the core. Figures named "tuning sweep" come
from hand-run ngspice decks of the same circuit with the kit's corner libraries, outside the
project; they reproduce the sparams and noise benches to the printed digit on the same netlist.
Figures named by a bench come from `signoff sim signoff/lna.toml BENCH` or `signoff run`, on the
schematic unless the note says extracted.

## 1. Replica drew half the core current

The first replica had twice the width meant for a ratio of 19 and finger widths unlike M1's. The
supply current read 1.86 mA instead of about 4 mA (tuning sweep, tt). The cause was a slip in the
replica's width. The fix makes the replica two fingers of exactly M1's finger width, so that the
ratio is a count of fingers (48 to 2).

## 2. S21 short of its budget at 3.8 mA

With Lg at most 2.5 nH, Ld at most 1.3 nH, 3.8 mA and both ports matched, the best S21 over the
band found by a search over every size was 12.1 dB at tt (tuning sweep), 3 dB under the
architecture's 15 to 17 dB. With Ld of 1.75 nH it was 12.7 dB at tt and 11.6 dB at ss_hot,
failing the 12 dB row.

The cause is the device. At L = 0.13 um and 3.8 mA, gm is 25 mS at W = 60 um and 41 mS at
W = 200 um, with Cgg of 80 fF and 244 fF (tuning sweep, .ac at 5.25 GHz with the drain at AC
ground). Cgd is about half of Cgg at this length. With Cgs + Cex fixed near 300 fF by Lg + Ls,
fT' stays near 20 GHz, and the gain is (fT'/f0)^2 R' / (4 x 50 ohm) less the input network's loss.

The fix takes three steps:
- Ld goes to 1.9 nH (Rp 772 ohm), the most below its 2.1 nH self-resonance limit.
- Lg goes to 2.63 nH.
- The mirror ratio goes to 24, which puts about 4.2 mA in the core (4.38 mA from the supply at tt).

The sizes were then searched for the best worst-case S21 over tt, ss_hot and ff_cold together.
The result is S21 of 14.51 dB at tt and 13.39 dB at ss_hot (sparams bench). The NF cost of the
longer Lg is small: 1.98 dB at tt and 2.39 dB at ss_hot (noise bench).

## 3. Capacitor corners detune the tanks

At cap_wcs and cap_bcs every MIM moves by 10 %, and both tanks move by about 5 % (260 MHz). The
output tank has a loaded Q near 6, so at ss_hot S21 at the worst band edge is 0.5 dB below its
value at 5.25 GHz. S22 rose from -14.6 dB at tt to -9.4 dB at the three other corners (sparams bench).
No fix is possible without a lower tank Q, and so less gain. The worst case was instead made part
of the sizing search of note 2, and S22 is held to a project row of -8 dB at every corner.

## 4. Cex came out near zero when W was free

In the sizing search with M1's width free, Cex shrank to its smallest plate, because a wider M1
gives more gm for the same current and its own Cgs fills the 300 fF. A fixed width of 100 um
with Cex of 27 fF cost about 0.3 dB of S21 at tt, and 80 um with 58 fF about 0.9 dB (tuning sweep). The
search was then bounded to keep Cex at 20 fF or more. It settled at W = 163 um and Cex = 23 fF,
a little under a tenth of the input capacitance. Cex stays the element that trims the input Q,
and with it the noise match and the 50 ohm match, without resizing M1. The sourcepull bench
(a 5 x 5 grid of source impedances at 5.25 GHz, fitted to the four noise parameters) puts Zopt at
51.7 - j3.3 ohm at tt and 49.7 - j2.9 ohm at ss_hot, so the noise figure with a 50 ohm source
is 0.003 dB above NFmin at tt and at most 0.005 dB above it at any corner. The project's row
noise_match holds that excess to 0.2 dB at every corner.

## 5. No wire load on internal nets

netlist/lna_core_wires.sp has the core's ports and nothing else, so the gate net g and the
cascode node mid get no wire estimate on the schematic. Their capacitance will come with
extraction. The port nets in, src, drain and out get 10 to 15 fF each.

## 6. The rows rested on the default MOS model

The first cut simulated M1 and M2 on the kit's default model (rfmode=0), which has no gate
resistance, no non-quasi-static charge and no substrate network. The table gives the first cut's
figures in the three forms (tuning sweep, first-cut sizes and wire estimates). The band centre is
the frequency of the S21 peak.

| Form | Corner | S21 min (dB) | NF max (dB) | S11 max (dB) | Band centre (GHz) |
|---|---|---|---|---|---|
| rfmode=0, ng = fingers | tt | 14.51 | 1.98 | -11.37 | 5.19 |
| rfmode=0, ng = fingers | ss_hot | 13.39 | 2.40 | -11.18 | 5.09 |
| rfmode=1, ng = fingers | tt | 10.06 | 4.12 | -12.48 | 4.95 |
| rfmode=1, ng = fingers | ss_hot | 9.05 | 4.71 | -13.04 | 4.90 |
| rfmode=1, per finger | tt | 11.53 | 2.40 | -10.91 | 4.95 |
| rfmode=1, per finger | ss_hot | 10.02 | 2.93 | -10.47 | 4.85 |

With ng = fingers the RF model holds its fixed 40 ohm of gate resistance once for the whole
device. The extraction splits the device into single fingers, each with rfmode=1, so the
schematic now writes M1 and M2 in that form (w one finger, ng=1, m fingers). The single fingers
also hold more gate capacitance, which moved the band centre down by about 250 MHz.

## 7. Re-centring on the RF model

On the RF model per finger the first cut missed S21 at every corner (11.53 dB at tt). The fix is
a full re-sizing, searched over M1's finger count and width, M2's finger count, Cex, the tap and
the three coils, for the best worst-case S21 over tt, ss_hot, ff_cold and ss_cold together, with
S11 and S22 held 1 dB inside their rows, NF under 3 dB and the core current under 6.3 mA at tt
(tuning sweep, with estimated loads of 10 to 25 fF on every RF net, including g and mid, and the
line estimates of note 9). The result:
- M1 is 68 fingers of 2.4 um (the first cut's 163 um in narrower fingers). Mb stays two
  fingers, so the mirror ratio is 34 and the core carries 5.5 mA at tt (5.68 mA from the supply
  with the reference, 6.81 mW; function bench, tt).
- M2 is 48 fingers, which keeps the drain's capacitance down and still leaves M1 0.26 V of Vds
  at ss_cold against its Vdsat of 0.20 V (operating point, tuning sweep).
- Lg is 2.31 nH, Ls 0.365 nH and Ld 2.10 nH, the longest drain coil whose self-resonance stays
  above 10.5 GHz. The tap is 227 fF and 220 fF. The tap, Lg and Ls were trimmed again on the
  extracted core (note 13).

The schematic then gives S21 of 13.90 dB at tt and 12.51 dB at ss_hot, the worst corner, with NF
2.09 and 2.66 dB (`signoff run signoff/lna.toml`, schematic). The budget of 13 dB at the worst
corner before the layout is not reached. The search settled between 12.4 and 12.5 dB at ss_hot
for every finger width from 2.35 to 2.7 um and every count from 60 to 70, and the gain there is
bound by the current: gain goes as gm squared at a fixed Cgs + Cex, and the core current is
held at 6 mA. The search drove Cex to its smallest plate again (note 4). Cex was held at 21 fF,
a tenth of the input capacitance, so that it still trims the input Q. That floor costs about
0.25 dB of S21 at ss_hot (12.67 dB without it, 64 fingers of 2.55 um, tuning sweep).

## 8. Gate resistance the extraction cannot see

The extraction gives capacitance only, so the drawn gate's resistance was bounded by hand from
the kit's sheet resistances (silicided poly 7 ohm/sq, 15 ohm a poly contact, Metal1 0.11 ohm/sq,
Metal2 to Metal5 0.088 ohm/sq, 9 ohm a Via1 to Via4). Each of M1's fingers is 2.4 um by 0.13 um
(18.5 squares). The first bound took each finger as contacted at both ends, which gives
7 x 18.5 / 12 = 10.8 ohm of distributed poly, 0.27 ohm for the device and 1.31 ohm in all, and
rgate of 0.56 ohm. The drawn gate is contacted at one end only: the poly bar with two contacts a
finger runs below the row, and nothing joins the fingers' upper ends. Fed from one end, a
finger holds 7 x 18.5 / 3 = 43.1 ohm of distributed poly and 7.5 ohm of contacts, 50.6 ohm a
finger and 0.74 ohm for 68 fingers in parallel. The drawn core adds the Metal1 and Metal2 gate
strap, fed from one end (0.49 ohm), and the via riser from the strap to Cin's bottom plate on
Metal5 (0.55 ohm), 1.78 ohm in all. The RF model already holds RGO = 40 ohm and RSHG = 3 ohm/sq a
finger, about 45 ohm a finger and 0.66 ohm for the device. The difference, 1.12 ohm, is kept as
an estimate in the input loop in netlist/lna.sp (rgate), scaled by (Cgs / (Cgs + Cex))^2 = 0.86
(about 275 fF of Cgs beside Cex's 21 fF), since Cex's share of the loop current never crosses the
gate: 0.97 ohm. Its share of F - 1 is given by `make budget`.

A second poly bar over the fingers' upper ends, tied to the strap around the row's end, would
bring the device to about 0.23 ohm and rgate to about 0.5 ohm. Going from 0.56 to 0.97 ohm
cost 0.02 dB of NF at tt and at ss_hot (noise bench, extracted, with the redrawn drain of
note 18), so the bar would win back about as much. It
was not drawn: the bar would sit 0.19 um from M2's gate bar, the tie would cross the left dummy,
and both would add capacitance at g, where 20 fF more takes S11 at ss_hot from -9.55 to
-8.60 dB (design review of the drawn core, D9).

## 9. Lines between the core and the coils

The coils sit outside the drawn core, so the lines from its edge to them are in neither the
extraction nor the coil models. netlist/lna.sp holds each as series L, R and capacitance to the
substrate, for TopMetal2 5 um wide: 0.6 nH/mm, 11 mohm/sq and 0.085 fF/um, half at each end.
The floorplan puts src at the core's edge nearest Ls, so its line is 30 um (0.018 nH). The
lines to Lg, Ld, vddc and the output are 50 um each (0.030 nH). The line estimates stay after
the core is drawn.

## 10. The cascode gate's strap

Series inductance between M2's gate and its decap makes a negative output resistance at high
frequency. Two cures were compared on the first cut's sizes (tuning sweep): a series rppd gate
resistor, and a damped bypass at M2's gate strap (a MIM in series with an rppd resistor to vss).
A series gate resistor of 35 ohm cost 1.7 dB of S21 at tt and took S12 to -27.0 dB, which fails
the S12 row, and at 1 nH of strap mu still fell to 0.20 at ff_cold; 15 ohm cost 0.5 dB and
reached mu 0.51 at 1 nH. The damped bypass of 5 pF with 10 ohm cost 0.07 dB and held mu above 1
at every strap inductance. It is the fix, since R near sqrt(L / C) damps the parallel resonance
that a bare bypass forms with the strap.

The first table gives the re-centred schematic (sizes of note 7, before the trim of note 13)
with an inductance in series with M2's gate, between vddc and the gate and its bypass, swept to
40 GHz (tuning sweep, copies of the netlist, outside CI). "Bare" leaves the bypass out. mu above
1 GHz is given beside the least mu, which sits at 0.1 GHz where the output is nearly lossless.

| Gate | Strap (nH) | Corner | mu min | at (GHz) | peak abs S22 (dB) | mu min above 1 GHz | K min | S21 min (dB) |
|---|---|---|---|---|---|---|---|---|
| bare | 0 | ff_cold | 1.0000 | 0.1 | -0.00 | 1.002 | 3.04 | 14.46 |
| bare | 0 | tt | 1.0000 | 0.1 | -0.00 | 1.002 | 3.57 | 13.83 |
| damped | 0 | ff_cold | 1.0000 | 0.1 | -0.00 | 1.001 | 3.74 | 14.36 |
| damped | 0 | tt | 1.0000 | 0.1 | -0.00 | 1.002 | 4.10 | 13.75 |
| bare | 0.1 | ff_cold | 0.9569 | 40.0 | +0.38 | 0.957 | 3.02 | 14.64 |
| bare | 0.1 | tt | 0.9669 | 40.0 | +0.29 | 0.967 | 3.55 | 14.04 |
| damped | 0.1 | ff_cold | 1.0000 | 0.1 | -0.00 | 1.001 | 3.72 | 14.63 |
| damped | 0.1 | tt | 1.0000 | 0.1 | -0.00 | 1.002 | 4.08 | 13.98 |
| bare | 0.3 | ff_cold | 0.4852 | 25.8 | +5.86 | 0.485 | 2.97 | 15.01 |
| bare | 0.3 | tt | 0.3810 | 25.9 | +7.77 | 0.381 | 3.51 | 14.50 |
| damped | 0.3 | ff_cold | 1.0000 | 0.1 | -0.00 | 1.001 | 3.37 | 15.19 |
| damped | 0.3 | tt | 1.0000 | 0.1 | -0.00 | 1.002 | 3.93 | 14.14 |
| bare | 1.0 | ff_cold | 0.3691 | 15.2 | +4.17 | 0.369 | -3.91 | 16.51 |
| bare | 1.0 | tt | -0.0448 | 15.2 | +9.23 | -0.045 | -4.23 | 16.26 |
| damped | 1.0 | ff_cold | 1.0000 | 0.1 | -0.00 | 1.001 | 1.30 | 14.10 |
| damped | 1.0 | tt | 1.0000 | 0.1 | -0.00 | 1.001 | 1.79 | 13.32 |

With the bypass, mu stays above 1 at every strap and both corners; without it, 0.1 nH already
takes abs S22 above 1 at 40 GHz. The sparams bench sweeps to 40 GHz and prints mu_min, held by
the project row mu_min.

The same copies were made of the extracted core with the final sizes: every M2 finger's gate,
and the bypass with it, moved to a new node fed from vddc through the inductance (tuning sweep,
extracted, outside CI). There the bare gate holds to 0.3 nH and fails at 1 nH, and the damped
bypass holds at every strap. Those copies put the bypass behind the strap, beside the gate. As
drawn, the bypass sits on vddc at the far end of the route, so the route lies between the bypass
and the gate; note 19 gives that case, where 1 nH fails.

| Gate | Strap (nH) | Corner | mu min | at (GHz) | mu min above 1 GHz | peak abs S22 (dB) | K min | S21 min (dB) |
|---|---|---|---|---|---|---|---|---|
| bare | 0 | ff_cold | 1.00002 | 0.1 | 1.003 | -0.00 | 3.85 | 16.03 |
| bare | 0 | tt | 1.00003 | 0.1 | 1.003 | -0.00 | 4.53 | 15.30 |
| damped | 0 | ff_cold | 1.00002 | 0.1 | 1.002 | -0.00 | 4.65 | 15.95 |
| damped | 0 | tt | 1.00003 | 0.1 | 1.003 | -0.00 | 5.18 | 15.24 |
| bare | 0.1 | ff_cold | 1.00002 | 0.1 | 1.003 | -0.00 | 3.84 | 16.12 |
| bare | 0.1 | tt | 1.00003 | 0.1 | 1.003 | -0.00 | 4.51 | 15.42 |
| damped | 0.1 | ff_cold | 1.00002 | 0.1 | 1.002 | -0.00 | 4.63 | 16.10 |
| damped | 0.1 | tt | 1.00003 | 0.1 | 1.003 | -0.00 | 5.15 | 15.38 |
| bare | 0.3 | ff_cold | 1.00002 | 0.1 | 1.003 | -0.00 | 3.81 | 16.31 |
| bare | 0.3 | tt | 1.00003 | 0.1 | 1.003 | -0.00 | 4.48 | 15.65 |
| damped | 0.3 | ff_cold | 1.00002 | 0.1 | 1.002 | -0.00 | 4.31 | 16.44 |
| damped | 0.3 | tt | 1.00003 | 0.1 | 1.003 | -0.00 | 4.86 | 15.53 |
| bare | 1.0 | ff_cold | 0.93859 | 17.8 | 0.939 | +0.47 | -8.27 | 17.02 |
| bare | 1.0 | tt | 0.95986 | 17.7 | 0.960 | +0.30 | -7.32 | 16.58 |
| damped | 1.0 | ff_cold | 1.00002 | 0.1 | 1.002 | -0.00 | 2.17 | 15.85 |
| damped | 1.0 | tt | 1.00003 | 0.1 | 1.002 | -0.00 | 3.00 | 15.05 |

## 11. Device stress at the top input level

The p1db bench prints the largest Vds of M1 and M2 and the largest drain voltage over the
-18 dBm window (extracted, with the power-down drawn). At ff_cold, 1.32 V, M2's Vds peaks at
1.44 V and the drain at 2.06 V to vss; at ss_cold, 1.08 V, they are 1.35 V and 1.67 V. The
highest of the crossings is slow and cold at 1.32 V, with 1.45 V and 1.99 V (review record).
M1's Vds peaks at 0.61 V (ff_cold). The drain rises above the supply because Ld's swing rides on
vddc. The largest voltage across a gate oxide is M2's drain to gate, drain minus vddc, about
0.76 V at ff_cold.

The kit's documents on this machine give the thin-oxide MOS as a device for 1.2 V logic
(Process Specification, section 1) and take its control parameters at VGS up to 1.65 V
(section 2.1); they state no absolute Vds rating. Against the 1.32 V top of the supply range,
M2's Vds exceeds it by up to 130 mV for part of each cycle, with -18 dBm in, 4 dB above the
input P1dB row's limit. M2's least Vds is 0.11 V at ff_cold, where the cascode touches the
triode region at the top of each cycle, which is where compression begins.

## 12. mu sits at 1 at low frequency

mu_min reads 1.00001 to 1.00004 at every corner, at 0.1 GHz. There C1 blocks the output, so
port 2 sees only C2 and the mixer's 50 fF, abs S22 is 0.99996 and mu tends to 1 from above. The
row passes by that small margin, and it is a property of the capacitive tap, not of the gain
stage: above 1 GHz mu stays above 1.001 with a strap of up to 1 nH (note 10).

## 13. The extracted core came out fast and mismatched

The first extraction of the drawn core, with the sizes of note 7, gave S21 of 15.41 dB at tt,
2 dB above the schematic, with S11 at -8.54 dB and S22 at -7.57 dB, which fails the project row
s22 (sparams bench, tt, extracted). The cause is the kit's pre-layout estimate: a schematic
device has pre_layout=1, which adds 20 nm to each finger's charge length and 9 nm to its
overlap as an allowance for the layout. The extraction sets pre_layout=0 and adds the drawn
wiring (333 fF over all nets), which here is less than the allowance. The extracted netlist run
with pre_layout=1 again reads 12.84 dB with its band centre at 4.99 GHz (tuning sweep), which
confirms the cause.

The fix is a trim on the extracted netlist. The tap alone (C1 and C2) mended S22 but left S11 at
-8.65 dB at ss_hot with Cex already at its floor, so Lg and Ls were trimmed with it: the search
took the largest least margin over S21 (to 12 dB), S11 and S22 (to -8 dB) and NF at tt, ss_hot,
ff_cold and ss_cold (tuning sweep, extracted netlist). C1 went from 227 to 275 fF, C2 from 220 to
310 fF, Lg from 2.31 to 2.69 nH and Ls from 0.365 to 0.41 nH; Ld and Cex stayed. The table gives
the shift with the sizes as they now stand, the drain redrawn for current density (note 18) and
rgate at 0.97 ohm (note 8): `signoff sim signoff/lna.toml sparams noise --corner tt,ss_hot`,
once with `--schematic` and once on the extracted core, with the drain line's estimate of note
18. The band centre is the frequency of the
S21 peak.

| Corner | Netlist | S21 min (dB) | NF max (dB) | S11 max (dB) | S22 max (dB) | Band centre (GHz) |
|---|---|---|---|---|---|---|
| tt | schematic | 13.53 | 2.30 | -10.64 | -10.70 | 5.03 |
| tt | extracted | 15.48 | 2.04 | -10.26 | -12.90 | 5.16 |
| ss_hot | schematic | 11.99 | 2.94 | -9.84 | -8.08 | 4.92 |
| ss_hot | extracted | 14.07 | 2.57 | -9.56 | -9.67 | 5.05 |

Every row is judged on the extracted core. The schematic misses S21 at ss_hot (11.99 dB), so it
is a study only, as the architecture's design review accepted (R8).

## 14. The bench reference lost current at the bottom of the supply

The bench reference became a kit PMOS mirror fed by the reference current, so that the iref
pin sees a real compliance and the mirror can be switched off with the amplifier. With 0.5 um
long devices the output gave 189 uA instead of 200 uA at ss_cold, 1.08 V, where Mb holds iref
at 0.76 V and leaves the output 0.32 V of Vsd (operating point, schematic). The devices are
now 80 um wide and 1 um long, and the output gives 193 uA at ss_cold and 195 uA at ss_hot. The
remaining shortfall is that of any simple mirror at this supply, well inside the 20 % of the
reference's tolerance (datasheet, section 11).

## 15. The replica switch moved the core current

The power-down opens the reference path with a switch in Mb's source, where its gate sees the
whole supply at every corner. Its 10 um drop 12 mV at 200 uA (operating point, tt, schematic),
not the 2 mV first estimated. That is about the 12 mV that Ls and its line put under M1's source,
so the replica now sees M1's Vgs, and the core current rose from 5.67 mA to 5.92 mA at tt
(function bench, schematic). Together with the reference's own 200 uA branch, now counted in
the supply, the power at tt went from 6.80 mW to 7.57 mW (function bench, schematic), against
9.6 mW. The switch was kept at this size, because the added current buys S21 at ss_hot
(11.82 dB to 11.96 dB, sparams bench, schematic) and the power stays within its limit.

## 16. The wake-up check reads close to its limit by construction

The powerdown bench takes the wake-up time as the moment after which the core current stays
within the change worth 0.5 dB of gain, from two ac runs (the reference at 200 uA and at
160 uA, linear between them). At that moment the gain is therefore about 0.5 dB short of its
final value, and the 20 ns tone that starts there reads the gain 4 to 8 ns later, past the
tanks' own start-up. The confirmation row wake_gain then reads 0.41 to 0.49 dB (powerdown
bench, extracted, four corners), near its 0.5 dB limit as the method makes it. The wake-up time
itself, 126 to 166 ns, is far inside its 1 us limit, and the tone shows that the gain has come
within 0.5 dB no later than 8 ns after it. The tone gain while on reads 0.15 to 0.2 dB below the
ac gain (the transient's 4 ps step and the method of reading), so the bench compares the two
tones with each other and not with the ac run.

## 17. The model's S21 agrees by construction at 5.25 GHz

The model bench takes the input impedance and the transconductance from an ac run with the
output shorted, and the output impedance from a run with the 50 ohm source at the input. For a
linear circuit this split gives exactly the transistors' transfer into any load at the frequency
of the fit, with the reverse coupling held in the output impedance, so model.s21_err_db reads
about 0.002 dB at every corner (model bench, extracted). It shows that the fit, the compiled
model and its run agree, not that the model's form is right. The independent figure is the
largest S21 difference over 5.15 to 5.35 GHz, s21_band_err_db, at most 0.03 dB. A first split,
with the input impedance taken with the output loaded, gave a real error of 0.41 dB at tt.

The model's IIP3 (-0.5 dBm at tt, model bench) is about 4 dB above the transistors' own two-tone
test at tt (make iip3, extracted). The cubic term comes from single-tone compression. The
transistors' IM3 is stronger, probably because the 20 MHz difference tone acts on the bias
network and the source, which a memoryless cubic cannot hold. This was not run down further.
Both figures meet the -10 dBm stretch row. Note 25 replaces this model and its fit.

## 18. The drain path broke the kit's current limits

As first drawn, all of M2's drain current ran up its 24 drain strips (0.16 um of Metal1, no
via along them) into one Metal1 and Metal2 bar 0.7 um wide, and rose to the drain line through
one 3 x 0.7 um stack under it: 6 cuts on each of Via2 to Via4 and 3 TopVia1. At the highest core
current, 7.95 mA (ff, 85 C, 1.32 V, reference 240 uA, currents bench, extracted), that is 1.33 mA
a cut on Via2 to Via4 (3.3 times the limit), 2.65 mA a TopVia1 (1.9 times), 7.0 mA along the
Metal2 bar (5.0 times) and 0.33 mA along each drain strip (0.92 of the narrow-line limit), by
the current-density measure of layout/rules.py on that layout. The cause is that the drain was
drawn for capacitance alone and its current density was never measured; the source side, drawn
with a via column on every strip into a plate, held.

The fix gives each drain strip its own stack: Via1 to Via4 along the strip's upper half (3 cuts
a level) and one TopVia1, into a TopMetal1 bar over the row that joins C1's top plate and the
drain line. The row's current then runs along TopMetal1 alone, and each cut carries one strip's
0.33 mA. The mid plate on Metal2 was shortened to the lower part of M2's row to make room. The
measure now finds every path within 0.8 of its limits; the most loaded item is Mb's gate bar
(0.242 mA on 0.26 um of Metal1, 0.67 of its limit). The redraw alone moved S21 at ss_hot from
14.08 to 14.10 dB (`signoff run signoff/lna_core.toml`, extracted). With rgate at 0.97 ohm as
well (note 8) and the drain line 6 um longer inside the core with the taller vdd port (0.109 nH in netlist/lna.sp in
place of 0.105 nH), every row is met at the four corners (`make datasheet`, extracted): S21
14.06 dB and NF 2.57 dB at ss_hot (14.08 and 2.55 dB before), S22 -9.30 dB at ss_cold
(-9.35 dB before), so no row needed a re-trim.
The vdd port, 0.9 um of Metal2 along Rd's upper head, would have carried 4 mA each way from a
route meeting it at one point; it is now 5.4 um tall.

## 19. The cascode gate's route holds less than the copies of note 10 showed

In the layout, Cg2 and Rbyp sit on vddc beside the Cdec row, and M2's gate is reached from them
along a TopMetal1 line, a via stack down to Metal1 and M2's 0.26 um Metal1 gate bar. The
extraction gives that route's capacitance but neither its inductance nor its resistance. With
1 nH between the bypass as drawn and the gate, mu falls to 0.938 and K to -8.17 near 17.5 GHz at
ff_cold (0.960 and -7.14 at tt), so the 1 nH claim of note 10, made with the bypass beside the
gate, does not hold for the drawn core.

`make gateline` measures the route on the GDS and sums each segment's partial self-inductance
as a rectangular bar, L = 0.2 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] nH (l, w, t in mm),
with a third of it where the current leaves along a segment (the gate bar over the fingers, Cg2's
plate); mutual inductance and the return path are left out. The estimate is 0.042 nH from the
Cdec riser to the fingers (0.027 nH from Cg2's plate), and 12.6 ohm of metal and via
resistance, mostly the gate bar (6.3 ohm) and the via stack (6.1 ohm, one TopVia1). It then
puts an inductor, with or without that resistance, between vddc and the gate of every M2 finger
in a copy of the extracted core, Cg2, Rbyp and Cdec left on vddc, and sweeps the S-parameters
to 40 GHz at tt and ff_cold. The following table gives the cases (`make gateline`, extracted,
about 3 minutes). mu is given from 1 GHz, since below that it sits at the bench's floor of
1.00002 at every inductance.

| L (nH) | R (ohm) | Corner | mu min from 1 GHz | at (GHz) | K min to 40 GHz | at (GHz) | S21 min (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 0 | tt | 1.0027 | 1.0 | 5.04 | 0.67 | 15.48 |
| 0 | 0 | ff_cold | 1.0024 | 1.0 | 4.54 | 0.72 | 16.18 |
| 0.084 (twice the estimate) | 0 | tt | 1.0027 | 1.0 | 5.04 | 0.67 | 15.57 |
| 0.084 | 0 | ff_cold | 1.0024 | 1.0 | 4.54 | 0.72 | 16.26 |
| 0.084 | 12.6 | tt | 1.0027 | 1.0 | 4.57 | 5.72 | 15.64 |
| 0.084 | 12.6 | ff_cold | 1.0024 | 1.0 | 4.49 | 5.86 | 16.52 |
| 1.0 | 0 | tt | 0.9602 | 17.68 | -7.14 | 17.29 | 16.78 |
| 1.0 | 0 | ff_cold | 0.9384 | 17.86 | -8.17 | 17.37 | 17.20 |

With twice the estimate, with or without the route's resistance, mu stays above 1 to 40 GHz and
K above 4 at both corners. A bisection to 0.05 nH gives the largest inductance that holds at both
corners: 0.60 nH with the inductance alone (0.63 nH fails at ff_cold near 21 GHz), and 0.20 nH
with the route's 12.6 ohm in series (0.23 nH fails near 33 GHz, above the K row's 20 GHz, where
only mu shows it). A series resistance at the cascode's gate makes the output resistance
negative sooner, as the gate resistor of note 10 did. The drawn route's inductance thus holds
with a margin of about five over the series-resistance case. The route's resistance is not in
the extraction, so no row sees it; the study is the record, and a later layout with more cuts
in the stack and a wider gate strap would widen the margin.

## 20. The rail clamp held the supply down through a fast power-up

With the pad's RC-triggered rail clamp in place, the function bench's 10 ns supply ramp turned
the clamp on. Its trigger (290 kohm of rhigh with 1.9 pF, 0.56 us) lags a ramp by its time
constant times the slope, so the inverter drove the 1000 um clamp's gate high: the clamp drew
0.32 A through the bond wire and held the die's vdd at 1.04 V for about 400 ns, and the supply
current had not settled by the bench's idle window (hand-run ngspice deck of the schematic
with the pad, tt). The cause is the clamp's principle: it cannot tell a fast supply ramp from a
zap. A level-triggered clamp (a diode stack driving the clamp's gate) would not see the ramp, but
it would have held the die's vdd near 3.4 V during a zap, against the 4 V of the esd_vgs row.

The fix keeps the RC trigger and states a ramp: the supply must take 10 us or longer to rise.
The trigger then lags by 0.56 us x 1.2 V / 10 us = 0.07 V, far below the 0.3 V or so that
starts to turn the inverter's PMOS on. The function bench ramps the supply over 10 us and reads
its idle window and its tone 380 to 420 ns after the ramp's end, and settle_ns counts from the
ramp's end. The datasheet states the ramp.

## 21. A diode stack alone was too weak for the secondary clamp

The first secondary clamp was a stack of diode-connected NMOS from g to vss. The body effect of
the upper devices makes such a stack weak: four 10 um devices carried 1.9 mA at 4 V and three
4 um devices 1.9 mA (tuning sweep, tt), where Cin's displacement current on a 2 kV zap is near
14 mA. Carrying that below 4 V would have needed tens of microns a device and far more than the
10 fF allowed at g. The fix lets a stack of three 2 um devices drive only the gate of one clamp
NMOS through 31 kohm to vss. At 1.2 V on g the stack leaves the clamp's gate at 14 mV (tt), so a
0 dBm blocker does not reach it; on a zap the clamp takes the current with g at 3.39 V (ESD
bench, tt, extracted).

The clamp was first drawn 16 um wide and added 12.5 fF at g on the extracted core, about a
quarter of it wire. At 10.4 um it adds 9.2 fF (ac run of the extracted core at tt, g at 0.5 V,
against the core without the clamp) and holds M1's Vgs to 3.39 V. It is 10.4 um and not 10 um
because two fingers of 5 um match Msb's, and the current measure of layout/rules.py finds each
path's device by its size.

## 22. The output match had no room for 20 fF on the drain

Runs on copies of the extracted core (`make sensitivity`) showed S22 above -8 dB with 20 fF
more on the drain at ss_cold and ss_hot (-6.6 and -6.7 dB) and with 20 fF less at ff_cold
(-6.2 dB). Over the corners and the cases the centres of the S22 match spread over about
480 MHz, while the -8 dB window of the match was about 500 MHz wide, and the band needs 200 MHz
of it. A grid of Ld from 1.7 to 2.5 nH with C1 and C2 retuned at each found no better worst case
than -6.3 dB: a lower Ld shrinks the share of a fixed 20 fF, but it needs larger MIMs whose
+-10 % corners grow by about as much, and the coil model's Q rises at lower inductance. The
cause is the tank's loaded Q, set by Ld's loss and the cascode's output.

The fix lowers that Q with Rq, 2.0 kohm of rppd from the drain to vddc across Ld, and re-centres
the tap (C1 276 fF, C2 256 fF). S11 and S22 then hold -8 dB with 20 fF more and less on g, drain
and out at the four corners (worst S22 -8.12 dB at ss_cold with 20 fF more on the drain, worst
S11 -12.76 dB; `make sensitivity`, extracted). Rq costs 1.0 to 1.3 dB of S21 over the corners;
S21 at ss_hot is 13.41 dB (sparams bench, extracted).

## 23. The ESD bench crawled on the extracted blocks

The ESD bench first ran its four zaps as four copies of the amplifier in one transient. On the
schematic that took 11 s; on the extracted blocks it had not finished after 10 minutes, because
each zap's edges set the step for all four and because at the sign-off's reltol of 1e-4 the
negative zaps crawled at steps of 0.2 ps through the core's reverse-biased clamp and M1's
fingers. The fix runs one amplifier through four transients, the control block setting the
polarity and which pin returns the zap, and sets reltol to 1e-3 in the deck, since its figures
are volts across oxides and MIMs: M1's gate peak moved by 0.07 % against a run at 1e-4. The bench
now takes about 2 minutes on the extracted blocks. A floating pin also needed the socket's
1 pF to the zap's return: without it the zaps against vdd stopped at the first step with
"timestep too small".

## 24. The vdd port's metal, fed at one end, went past its limit

The current measure of layout/rules.py fed each port at its label, one point at the port's
centre. Fed at either end of the port's metal instead, as a route on the chip may meet it, the
vdd path read 6.11 of its limit on a 0.3 um strip of Metal2 left under the port by the way the
route to the inverter joined it, and 2.01 on Rd's Metal1 head. The cause is that the measure saw
only the centre entry. The fix tiles each port's metal, solves each path with the current
entering at the label and at either end, and holds the worst. In the layout the Metal2 route to
the inverter now joins the port over its full height and the Metal1 head grows from 0.9 to
4.9 um. The worst item is then vdd's Metal2 at 0.74 of its limit, fed at its left end.


## 25. The model misled a receiver designer

The model as it landed met its one row, S21 at 5.25 GHz within 0.5 dB, by construction of its
fit, and misled anyone who used it in a receiver simulation (design review of the drawn core,
D3 to D7; review of revision 3, A4): its cubic term came from single-tone compression with the
fifth order dropped, so its IIP3 and P1dB were optimistic, its output grew without bound above
-1 dBm, its input impedance was the output-shorted one, its noise was one white voltage right
only with a 50 ohm source, and its parameters were printed in a log only. The causes were a fit
aimed at the one row and a single nonlinear mechanism that can't hold both the transistors'
IIP3 and their P1dB, 11.8 dB apart where a cubic fixes 9.6 dB.

The model was rebuilt (datasheet, section 13): the input fitted to S11 with the load attached,
a complex transconductance whose phase an all-pass on internal nodes makes, the two-port noise
model from the noise parameters, a fifth-order term beside the cubic one under a knee that
bounds the output, the IP's pins with its idle and off currents and a wake-up RC, and per-corner
parameter files. The model bench now runs a two-tone and a compression sweep of the extracted
amplifier at every corner in CI and fits to them. Every new row is met at the four corners with
margin (IIP3 within 0.15 dB, P1dB within 0.07 dB, NF within 0.0001 dB, S11 within 0.0008; model
bench, extracted). Note 17's split of the input and the output is replaced.

What the model still does not hold: above P1dB it compresses faster than the transistors (at
0 dBm in its output lies 2.0 to 3.5 dB below theirs, which the model_bound row allows, since it
bounds only an excess), it has no reverse transfer, and its noise is referred to 5.25 GHz.

## 26. A series R, L, C held S11 only to 0.044

The first rebuilt model took the input with the load attached as a series R, L and C from its
value and slope at 5.25 GHz. Its S11 then missed the transistors' by 0.044 over the band at tt
(limit 0.05) and the impedance by 9.5 %; the range over which its S21 stayed within 1 dB was
4.48 to 7.13 GHz, short of the aim of 4 GHz. A least-squares fit of the same three elements to
S11 over the band moved nothing (0.04436). The cause is the shape: the pad's 260 to 273 fF and
Lg's gate-end capacitance sit at rfin in front of the series loop, and a series R, L, C can't
hold a shunt C. A shunt cp beside the loop, the four fitted together to S11, brings the miss to
0.0008 at tt (cp 465 fF, rin 24.1 ohm), the phase error over the band from 1.5 to 0.2 degrees and
the range of validity to 2.96 to 14.7 GHz (model bench, tt, extracted).

## 27. The fifth-order term moved the model's IIP3

With a3 set from the transistors' intercept and a5 then set for their P1dB, the model's own
two-tone read -3.13 dBm against the transistors' -2.85 dBm at tt (0.28 dB; model bench,
extracted): at -30 dBm a tone, the fifth-order term adds about a tenth to the IM3 product. The
fit now computes the model's two-tone products from its equations (two independent phases,
every product of the two tones) and solves a3 and a5 together, in turns and then by least
squares, so that both the intercept and the 1 dB point hold to 0.02 dB. The model's two-tone
then reads within 0.15 dB of the transistors' at the four corners. For an expansive cubic term
with a strong fifth-order one, a second pair shares the same intercept and 1 dB point; the fit
takes the pair whose gains lie nearer the transistors' sweep (tests/test_model.py).

## 28. A wake-up time constant from 63 % of the current's rise

The first wake-up RC took twake as the time in which the transistors' vdd current covered 63 %
of its rise after pd fell (108 ns at tt). The transistors' current rises late and then fast, so
the model's gain reached 0.5 dB short of its final value at 310 ns, where the transistors'
supply current was within 5.6 % of its final value at 196 ns. twake now puts the model's
current, and with it its gain, within 5.6 % (0.5 dB of gain) at the transistors' time: 191 ns
against 196 ns at tt (model bench, extracted).

## 29. The first planted fault in the fit made the fit fail

The planted fault meant for model_iip3_err first drove the fit's own two-tone with both tones'
power (3 dB more) in each tone. At that drive the fifth-order term's IM3 alone exceeded the
product that the intercept asked for, no cubic term could meet it, and the bench stopped with an
error. A crash is not a catch, so the fault was changed: tones_as_sum refers the fit's intercept
to the two tones' total power, 3 dB above each tone's. The fit then sets a cubic term about
twice too large and the model's two-tone reads 2.9 dB below the transistors' at tt, which fails
model_iip3_err (a copy of the tt run refitted with the patch).

## 30. The model bench's transients made the fault runs too long

signoff reruns a planted fault's row at the four corners one after another (-j 1), so each fault
on a model row costs four runs of the model bench. With a compression sweep of 13 levels in one
transient of 39 ns and a two-tone of 55 ns side by side, a corner took 3.3 to 5.7 minutes under
load and the fault tones_as_sum 998 s (`signoff run signoff/lna.toml --only faults`, with other
runs beside it), which with the main run would have passed the 30 minutes that CI aims at. Two
cheaper ways were weighed. A step of 8 ps instead of 4 ps moved the transistors' IIP3 by 0.34 dB
and their P1dB by 0.55 dB at tt (extracted), too much for rows of 1 dB; it was dropped. The sweep
now has 10 levels (-30, -20 to -10 in 2 dB steps, -7, -4 and 0 dBm) in two transients of five
levels side by side, each from the operating point. The transistors' P1dB at tt read -14.836 dBm
on both sweeps, and the two-tone of 55 ns is now the longest run of a corner (model bench, make
model, four corners side by side in 4.3 minutes). `.ci/run` then took 1103 s in a fresh clone, 514 s of it
for the faults.
