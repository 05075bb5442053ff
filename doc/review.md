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
damping and powerdown for the power-down. The table below is from the core with its current
paths redrawn and rgate at 0.97 ohm (`make crossings`, then the benches it had not reached run
again alone). The corners come from benches/crossings.toml, which adds them to the corners of
signoff/lna.toml. Passives follow the named corner (wcs or bcs). Every row of the specification
and every project row is met at each crossing, and no block stopped working, so no crossing was
added to signoff/lna.toml. At ff_hot_lv the p1db bench needed about 16 minutes for its 78 ns,
past its own 15-minute time-out, which stopped the first `make crossings`; benches/crossings.toml
now doubles the time-outs (patience 2). The same bench at tt takes under 3 minutes.

| Figure | ss_cold_hv (ss, wcs, 1.32 V, -40 C) | ff_hot_lv (ff, bcs, 1.08 V, 85 C) | ss_hot_bcs (ss, bcs, 1.08 V, 85 C) | ff_cold_wcs (ff, wcs, 1.32 V, -40 C) |
|---|---|---|---|---|
| S21 min (dB) | 15.76 | 14.97 | 14.51 | 15.82 |
| S11 max (dB) | -10.85 | -9.54 | -9.25 | -10.96 |
| S12 max (dB) | -40.92 | -36.48 | -38.07 | -39.20 |
| S22 max (dB) | -9.26 | -10.59 | -9.79 | -9.54 |
| K min | 5.12 | 4.89 | 5.32 | 4.81 |
| mu min | 1.00 | 1.00 | 1.00 | 1.00 |
| NF max (dB) | 1.61 | 2.44 | 2.57 | 1.59 |
| Supply power (mW) | 8.30 | 7.11 | 6.46 | 8.94 |
| Gain after power-up (dB) | 15.96 | 14.97 | 14.54 | 16.03 |
| Bias settling (ns) | 318 | 223 | 229 | 311 |
| Re Z(vddc) in band (ohm) | 0.23 | 0.32 | 0.33 | 0.23 |
| Peak abs Z(vddc) (ohm) | 7.7 | 9.3 | 9.2 | 7.7 |
| Input P1dB (dBm) | > -18 | > -18 | > -18 | > -18 |
| M2's largest Vds at -18 dBm (V) | 1.45 | 1.24 | 1.33 | 1.35 |
| Drain line, total RMS at -22 dBm (mA) | 6.82 | 6.99 | 6.40 | 7.25 |
| Supply current, pd high (uA) | 0.010 | 0.328 | 0.020 | 0.011 |
| Wake-up (ns) | 187 | 114 | 110 | 181 |
| Gain short at the wake-up time (dB) | 0.44 | 0.41 | 0.45 | 0.43 |

Re Z(vddc) at the two fast or hot crossings with bcs passives (0.32 and 0.33 ohm) lies above
the architecture's budget of 0.3 ohm; it is a budget, not a row, and the S21, S12 and K rows
hold there. The same crossings were also run on the schematic before the core was drawn, with
the schematic's sizes of that time, and met every row.

## 2. Mismatch

Thirty fixed-seed mismatch samples were run, outside CI, at tt and at ss_hot with the sparams
and noise benches, on the core with its current paths redrawn (`signoff sim signoff/lna.toml
sparams noise --corner tt,ss_hot --samples 30 -j 6`, 2 min 40 s). The table gives the figures of
the mismatch rows. CI keeps the ten-sample rows at tt.

| Corner | Figure | Min | Mean | Max |
|---|---|---|---|---|
| tt | S21 min (dB) | 15.26 | 15.46 | 15.63 |
| tt | NF max (dB) | 2.02 | 2.04 | 2.07 |
| ss_hot | S21 min (dB) | 13.94 | 14.05 | 14.13 |
| ss_hot | NF max (dB) | 2.57 | 2.57 | 2.58 |

Over the same thirty samples S11 stays between -9.58 and -9.50 dB and S22 between -9.80 and
-9.55 dB at ss_hot.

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
`make datasheet` 36 minutes with `make iip3`, `make gateline` 3 minutes and `make currents`
6 seconds.
