# gigacascode-lna: review record

This record holds the runs that close the corners: the crossings of the specification's ranges,
thirty mismatch samples, the budgets that the design departs from, and the run times. The
review's findings, with their fixes and the tests that cover them, are in the design review
table (doc/design_review.rst). Every figure here is from the extracted core, with M1 and M2 on
the kit's RF device model one instance a finger, through `signoff sim` or `signoff run`, unless
it says schematic.

## 1. Crossings

The crossings were run outside CI with the shortest bench of each block: sparams, noise and p1db
for the amplifier, function for the bias (power-up and settling), supply for the supply's
damping, powerdown for the power-down and esd for the protection. The table below is from the
blocks as drawn with the pad, the secondary clamp, Rq and the re-centred tap, before the second
cuts of the current paths (the loop of `make crossings`, each bench alone, one at a time, with
other runs beside them). The corners come from benches/crossings.toml, which adds them to the
corners of signoff/lna.toml. Passives follow the named corner (wcs or bcs). Every row that these benches
measure and that holds at the four sign-off corners is met at each crossing (the sourcepull and
model benches were not run there), and no block stopped working, so no crossing was added to
signoff/lna.toml. benches/crossings.toml
doubles the time-outs (patience 2), since the p1db bench needs about 16 minutes at ff_hot_lv.

| Figure | ss_cold_hv (ss, wcs, 1.32 V, -40 C) | ff_hot_lv (ff, bcs, 1.08 V, 85 C) | ss_hot_bcs (ss, bcs, 1.08 V, 85 C) | ff_cold_wcs (ff, wcs, 1.32 V, -40 C) |
|---|---|---|---|---|
| S21 min (dB) | 14.95 | 14.00 | 13.57 | 15.06 |
| S11 max (dB) | -13.69 | -12.92 | -12.16 | -14.49 |
| S12 max (dB) | -41.52 | -36.87 | -38.49 | -39.62 |
| S22 max (dB) | -11.04 | -13.57 | -12.76 | -11.12 |
| K min | 2.84 | 2.61 | 2.69 | 2.81 |
| mu min | 1.00 | 1.00 | 1.00 | 1.00 |
| NF max (dB) | 1.66 | 2.51 | 2.63 | 1.63 |
| Supply power (mW) | 8.33 | 7.05 | 6.46 | 8.97 |
| Gain after power-up (dB) | 15.10 | 14.00 | 13.56 | 15.21 |
| Bias settling after the ramp (ns) | 0 | 0 | 0 | 0 |
| Re Z(vddc) in band (ohm) | 0.19 | 0.26 | 0.27 | 0.19 |
| Peak abs Z(vddc) (ohm) | 7.8 | 9.4 | 9.4 | 7.8 |
| Input P1dB (dBm) | > -18 | > -18 | > -18 | > -18 |
| M2's largest Vds at -18 dBm (V) | 1.36 | 1.17 | 1.24 | 1.27 |
| Drain line, total RMS at -22 dBm (mA) | 6.61 | 6.75 | 6.20 | 7.06 |
| Supply current, pd high (uA) | 0.015 | 3.664 | 0.104 | 0.033 |
| Wake-up (ns) | 185 | 115 | 112 | 179 |
| Gain short at the wake-up time (dB) | 0.44 | 0.42 | 0.45 | 0.44 |
| ESD: M1's or M2's largest Vgs (V) | not run | 3.06 | 3.58 | 3.25 |
| ESD: largest MIM voltage (V) | not run | 6.72 | 6.91 | 6.28 |
| ESD: idle diode, reverse (V) | not run | 8.17 | 8.69 | 8.05 |
| ESD: die's vdd (V) | not run | 2.92 | 3.76 | 1.68 |

Two figures are outside what the rows ask. The supply current with pd high is 3.66 uA at
ff_hot_lv, most of it the rail clamp's leakage at 85 C; its row holds at tt alone (0.086 uA) and
the datasheet states the hottest corner (4.23 uA at ff, 85 C, 1.32 V). The ESD bench at
ss_cold_hv had not finished after 20 minutes, its time-out there, so it has no figures; its rows
hold at tt, where a zap is applied, and at the three other crossings every ESD figure stays
within the rows' limits, the die's vdd rising to 3.76 V at ss_hot_bcs, where the rail clamp is
weakest. Re Z(vddc) stays within the architecture's 0.3 ohm at every crossing. Bias settling
reads 0 ns: with the supply rising over 10 us the core current is already within 1 % of its
final value at the ramp's end.

## 2. Mismatch

Thirty fixed-seed mismatch samples were run, outside CI, at tt and at ss_hot with the sparams
and noise benches, on the blocks as drawn now, with the pad, the secondary clamp and Rq
(`signoff sim signoff/lna.toml sparams noise --corner tt,ss_hot --samples 30 -j 4`, 3 min 47 s
with other runs beside it). The table gives the figures of the mismatch rows. CI keeps the
ten-sample rows at tt.

| Corner | Figure | Min | Mean | Max |
|---|---|---|---|---|
| tt | S21 min (dB) | 14.42 | 14.58 | 14.80 |
| tt | NF max (dB) | 2.08 | 2.10 | 2.13 |
| ss_hot | S21 min (dB) | 13.32 | 13.41 | 13.49 |
| ss_hot | NF max (dB) | 2.61 | 2.62 | 2.63 |

Over the same thirty samples S11 stays between -13.22 and -13.00 dB and S22 between -11.24 and
-11.05 dB at ss_hot. Before the pad and Rq, on the core with its current paths redrawn, the same
run gave S21 from 13.94 to 14.13 dB at ss_hot and S11 near -9.5 dB.

## 3. Budgets not held

The core carries 6.0 mA at tt (6.40 mA from the supply with the reference's two 0.2 mA
branches, 7.68 mW), above the 3.8 mA of the architecture's budget and at the 6 mA that its
revision 2 allows with a design note (design notes 7 and 15). Supply power is 8.94 mW at the
highest crossing, against the 9.6 mW limit at tt.

The drain load departs from the budget of 150 to 250 ohm. With the output matched to 50 ohm,
R_tot is half of Ld's Rp, about 410 ohm with the 2.1 nH coil, and the drain swings 0.46 V at
tt and 0.53 V at ff_cold at -22 dBm (p1db bench, `make datasheet` run), above the 0.4 V budget. The p1db bench shows less than
1 dB of compression at -18 dBm at every corner and crossing, so the swing costs no limit, and
the p1db row is met as a bound (design note 11 gives the device stress).

S21 at the worst corner is 14.06 dB on the extracted core, which meets the budget of 13 dB. On
the schematic, before the trim on the extracted netlist, the same search reached only 12.51 dB
(design note 7).

## 4. Run times

Each bench was timed alone at tt on the extracted core with `signoff sim signoff/lna.toml BENCH
--corner tt --samples 0`, with nothing else running; the times include extraction and the post
scripts.

| Bench | Time (s) |
|---|---|
| sparams (0.1 to 40 GHz) | 10.1 |
| noise | 2.9 |
| sourcepull | 24.2 |
| supply | 6.2 |
| p1db | 158.5 |
| function | 69.2 |
| powerdown | 114.2 |
| model (fit, compile and model runs) | 41.5 |

The p1db and powerdown times were taken again on the redrawn core; the others are from the core
before it. The powerdown bench took 83.9 s before it reset the circuit ahead of its tone
transient, so that its breakpoints hold. The current-density measure of layout/rules.py takes
2 s on the core.

The whole `signoff run signoff/lna.toml`, with four corners, ten mismatch samples and three
faults, took 6 min 29 s on 8 cores with nothing else running (with --release), on the core
before its current paths were redrawn; `signoff run signoff/lna_core.toml` took under 40 s. The
whole of .ci/run on the redrawn core (packages, coils, layout, the kit-rule script with the
current-density measure, the tests and both sign-off runs) took 542 s in a fresh clone with an
empty HOME on 8 cores; it prints its time at its end. Outside CI, `make crossings` took about
23 minutes up to the p1db time-out at ff_hot_lv and 21 minutes more for the benches after it,
`make datasheet` 36 minutes with `make iip3` (38.6 minutes with the model bench in its corner run, which replaces `make iip3`), `make gateline` 3 minutes and `make currents`
6 seconds.

The ESD bench took 109 to 123 s at tt on the extracted blocks (its four transients in one
run, alongside other runs), `make sensitivity` 2.1 minutes for its 28 runs with four at a time,
and `signoff run signoff/lna_pad.toml` 28 to 44 s. With the pad and the clamps in place the
datasheet's corner run took 1138 s and its longer compression sweep 825 s, with the crossings
running beside them. `.ci/run` in a fresh clone beside shared/, with an empty HOME, took 521 s on 8
cores with nothing else running (705 s in an earlier clone with other runs beside it). With the
model bench in CI (its transistor runs at the four corners, and the planted faults rgate_decimal
and tones_as_sum rerunning it at the four corners one after another), `.ci/run` took 1103 s in a
fresh clone beside shared/ with an empty HOME and nothing else running: 495 s for the spec rows
of signoff/lna.toml and 514 s for its faults.

## 5. Sensitivity of the match

S11 and S22 must hold -8 dB over the band with 20 fF more, and 20 fF less, on each of g, drain
and out, at every corner. `make sensitivity` (lna/sensitivity.py, outside CI) runs the sparams
bench at each corner through `signoff sim signoff/lna.toml`, copies the run folder, adds one
capacitor from the net to vss inside lna_core in each copy's extracted netlist (a negative one
for 20 fF less), and reruns ngspice there. The unchanged copy must give the bench's own figures,
and does at every corner. The table below is from the blocks as drawn now, with Rq across Ld,
the re-centred tap and the second cuts of the current paths (28 runs in 2.1 minutes). No case
misses: the worst S22 is -8.12 dB at ss_cold with 20 fF more on the drain, and the worst S11 is
-12.76 dB at ss_hot with 20 fF more on g.

| corner | case | S11 max dB | S22 max dB | S21 min dB | S11, S22 <= -8 dB |
|---|---|---:|---:|---:|---|
| tt | baseline | -13.313 | -15.625 | 14.581 | ok |
| tt | g +20 fF | -13.127 | -15.808 | 14.453 | ok |
| tt | g -20 fF | -13.154 | -15.442 | 14.685 | ok |
| tt | drain +20 fF | -13.596 | -10.537 | 14.302 | ok |
| tt | drain -20 fF | -13.002 | -11.590 | 14.633 | ok |
| tt | out +20 fF | -13.326 | -16.054 | 14.592 | ok |
| tt | out -20 fF | -13.300 | -15.136 | 14.566 | ok |
| ss_cold | baseline | -13.561 | -11.046 | 14.120 | ok |
| ss_cold | g +20 fF | -13.118 | -11.135 | 13.978 | ok |
| ss_cold | g -20 fF | -13.669 | -10.955 | 14.239 | ok |
| ss_cold | drain +20 fF | -13.773 | -8.116 | 13.750 | ok |
| ss_cold | drain -20 fF | -13.325 | -13.245 | 14.312 | ok |
| ss_cold | out +20 fF | -13.573 | -11.217 | 14.134 | ok |
| ss_cold | out -20 fF | -13.549 | -10.839 | 14.101 | ok |
| ss_hot | baseline | -13.106 | -11.122 | 13.413 | ok |
| ss_hot | g +20 fF | -12.760 | -11.226 | 13.272 | ok |
| ss_hot | g -20 fF | -13.134 | -11.015 | 13.532 | ok |
| ss_hot | drain +20 fF | -13.345 | -8.126 | 13.038 | ok |
| ss_hot | drain -20 fF | -12.829 | -14.444 | 13.620 | ok |
| ss_hot | out +20 fF | -13.124 | -11.248 | 13.424 | ok |
| ss_hot | out -20 fF | -13.089 | -10.955 | 13.399 | ok |
| ff_cold | baseline | -13.336 | -12.413 | 15.189 | ok |
| ff_cold | g +20 fF | -13.201 | -12.391 | 15.068 | ok |
| ff_cold | g -20 fF | -13.135 | -12.426 | 15.267 | ok |
| ff_cold | drain +20 fF | -13.646 | -15.138 | 15.065 | ok |
| ff_cold | drain -20 fF | -13.033 | -8.365 | 14.755 | ok |
| ff_cold | out +20 fF | -13.339 | -12.204 | 15.176 | ok |
| ff_cold | out -20 fF | -13.334 | -12.611 | 15.185 | ok |

Before Rq, the same runs on the core with the ESD pad in place missed S22 in three cases: -6.57
and -6.74 dB at ss_cold and ss_hot with 20 fF more on the drain and -6.23 dB at ff_cold with
20 fF less. With Rq and C1 at 280 fF the worst case was -7.86 dB (ss_cold, drain +20 fF), and
with C1 at 271 fF -7.94 dB (ff_cold, drain -20 fF); C1 at 276 fF balances the two (design
note 22).

## 6. ESD protection

The ESD figures are from the esd bench at tt on the extracted blocks, as `make datasheet` runs
it (datasheet, section 10). The cost of the protection in noise figure was found on copies of
the noise bench's run folders (`signoff sim signoff/lna.toml noise --corner
tt,ss_cold,ss_hot,ff_cold`), with the pad's instance removed from the lna subcircuit and the
secondary clamp's devices and wires removed from the extracted core, rerun with ngspice.

| Corner | NF max with (dB) | NF max without (dB) | NF at 5.25 GHz with (dB) | NF at 5.25 GHz without (dB) |
|---|---|---|---|---|
| tt | 2.103 | 2.074 | 2.061 | 2.016 |
| ss_cold | 1.772 | 1.775 | 1.732 | 1.720 |
| ss_hot | 2.614 | 2.613 | 2.565 | 2.542 |
| ff_cold | 1.644 | 1.617 | 1.609 | 1.570 |

The protection costs at most 0.03 dB of the band's highest NF (tt and ff_cold) and 0.00 dB at
ss_hot, the corner with the highest NF; at 5.25 GHz alone it costs at most 0.045 dB. The pad's
capacitance at rfin (260 to 273 fF, padcap bench) improves S11, because the input is inductive
there: S11 at ss_hot is -13.1 dB with the pad, where the core as landed before it read -9.56 dB
(sparams bench, extracted; Rq and the tap have changed since as well).

The planted fault clamp_gate_grounded (tests/faults/clamp_gate_grounded.patch: the clamp
NMOS's gate on vss in the schematic and the layout alike, so that LVS still matches) puts 6.35 V
on M1's Vgs and fails the esd_vgs row (`signoff run signoff/lna.toml`, faults).

signoff notes that the ESD bench's operating point converged only through ngspice's transient
fallback: with the amplifier unpowered and one supply pin on 1 Gohm and the socket's 1 pF, the
bias network has no defined operating point. Every node starts near 0 V, as an unpowered die
does, and the zaps' figures are read from the transients that follow.

Not checked: the charged-device model, zaps into the other pins, and the protection at corners
other than tt, apart from the crossings of section 1.

## 7. The behavioural model at the crossings

The model bench was run at the four crossings of section 1 (`signoff sim benches/crossings.toml
model --corner ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs --samples 0 -j 4 --out
build/crossings_model`, extracted amplifier, 4.0 minutes for the four side by side), before
any set was committed there. The table gives the figures that each run printed for its fresh
fit; each run then ended with the error that model/lna_CROSSING.mod was missing, which fails
every model row there. Of these, ss_cold_hv and ff_hot_lv now have committed sets, judged at
all thirteen corners of the specification's ranges in the datasheet (section 13.3); the
crossings of passives against transistors, ss_hot_bcs and ff_cold_wcs, have none.

| Figure | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| S21 at 5.25 GHz, transistors (dB) | 15.25 | 14.11 | 13.65 | 15.37 |
| S11 error over the band | 0.0006 | 0.0011 | 0.0009 | 0.0007 |
| S21 phase error over the band (deg) | 0.22 | 0.14 | 0.11 | 0.28 |
| S21 within 1 dB, from (GHz) | 2.85 | 2.88 | 2.75 | 3.13 |
| S21 within 1 dB, up to (GHz) | 12.41 | 18.44 | 18.35 | 12.05 |
| NF error, 25, 50 and 100 ohm (dB) | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| IIP3, transistors (dBm) | -0.71 | -5.54 | -3.81 | -2.55 |
| IIP3 error (dB) | 0.14 | 0.14 | 0.14 | 0.15 |
| Input P1dB, transistors (dBm) | -13.58 | -16.05 | -14.98 | -14.94 |
| P1dB error (dB) | 0.04 | 0.07 | 0.08 | 0.06 |
| Model output above the transistors' to 0 dBm (dB) | 0.08 | 0.02 | 0.03 | 0.10 |
| Supply current within 5.6 % after pd falls, transistors / model (ns) | 240 / 234 | 156 / 152 | 163 / 159 | 231 / 226 |

The planted fault tones_as_sum was run alone on the version before the compression sweep was
cut to 10 levels (`signoff run signoff/lna.toml --only faults`, with other runs beside it): it
failed model_iip3_err with the model's IIP3 2.91 to 2.92 dB off the transistors' at the four
corners. In the same run rgate_decimal made the model bench stop with an error, since the input
impedance under the fault had no series R, L, C at 5.25 GHz to start the input fit from; the fit
now starts elsewhere when that happens (tests/test_model.py), and refitted on that run's files
the model reads S21 8.49 dB at ss_hot, below the model_gain row.
