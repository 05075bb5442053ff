# gigacascode-lna: review record

This record holds the runs that close the corners: the crossings of the specification's ranges,
thirty mismatch samples, the budgets that the design departs from, and the run times. The
review's findings, with their fixes and the tests that cover them, are in the design review
table (doc/design_review.rst). Every figure here is from the extracted core, with M1 and M2 on
the kit's RF device model one instance a finger, through `signoff sim` or `signoff run`, unless
it says schematic.

## 1. Crossings

The crossings were run once, outside CI, with the shortest bench of each block: sparams, noise
and p1db for the amplifier, function for the bias (power-up and settling), supply for the
supply's damping and powerdown for the power-down (`make crossings`, 29 min 23 s, with the
power-down drawn and the bench reference as a PMOS mirror). The corners come from benches/crossings.toml, which
adds them to the corners of signoff/lna.toml. Passives follow the named corner (wcs or bcs). Every row of the
specification and every project row is met at each crossing, and no block stopped working, so no
crossing was added to signoff/lna.toml.

| Figure | ss_cold_hv (ss, wcs, 1.32 V, -40 C) | ff_hot_lv (ff, bcs, 1.08 V, 85 C) | ss_hot_bcs (ss, bcs, 1.08 V, 85 C) | ff_cold_wcs (ff, wcs, 1.32 V, -40 C) |
|---|---|---|---|---|
| S21 min (dB) | 15.77 | 14.99 | 14.51 | 15.84 |
| S11 max (dB) | -10.86 | -9.52 | -9.23 | -10.97 |
| S12 max (dB) | -40.94 | -36.40 | -38.03 | -39.16 |
| S22 max (dB) | -9.31 | -10.60 | -9.79 | -9.58 |
| K min | 5.10 | 4.87 | 5.31 | 4.80 |
| mu min | 1.00 | 1.00 | 1.00 | 1.00 |
| NF max (dB) | 1.59 | 2.42 | 2.55 | 1.57 |
| Supply power (mW) | 8.30 | 7.11 | 6.46 | 8.94 |
| Gain after power-up (dB) | 15.98 | 14.98 | 14.55 | 16.05 |
| Bias settling (ns) | 318 | 223 | 229 | 311 |
| Re Z(vddc) in band (ohm) | 0.23 | 0.32 | 0.33 | 0.23 |
| Peak abs Z(vddc) (ohm) | 7.7 | 9.3 | 9.2 | 7.7 |
| Input P1dB (dBm) | > -18 | > -18 | > -18 | > -18 |
| M2's largest Vds at -18 dBm (V) | 1.45 | 1.25 | 1.33 | 1.35 |
| Supply current, pd high (uA) | 0.010 | 0.33 | 0.020 | 0.011 |
| Wake-up (ns) | 187 | 115 | 110 | 181 |
| Gain short at the wake-up time (dB) | 0.44 | 0.41 | 0.45 | 0.44 |

Re Z(vddc) at the two fast or hot crossings with bcs passives (0.32 and 0.33 ohm) lies above
the architecture's budget of 0.3 ohm; it is a budget, not a row, and the S21, S12 and K rows
hold there. The same crossings were also run on the schematic before the core was drawn, with
the schematic's sizes of that time, and met every row.

## 2. Mismatch

Thirty fixed-seed mismatch samples were run, outside CI, at tt and at ss_hot with the sparams
and noise benches, with the power-down drawn (`signoff sim signoff/lna.toml sparams noise
--corner tt,ss_hot --samples 30 -j 2`, 5 min 22 s). The table gives the figures of the mismatch
rows. CI keeps the ten-sample rows at tt.

| Corner | Figure | Min | Mean | Max |
|---|---|---|---|---|
| tt | S21 min (dB) | 15.27 | 15.47 | 15.64 |
| tt | NF max (dB) | 2.01 | 2.03 | 2.05 |
| ss_hot | S21 min (dB) | 13.97 | 14.07 | 14.15 |
| ss_hot | NF max (dB) | 2.55 | 2.55 | 2.56 |

Over the same thirty samples S11 stays between -9.58 and -9.51 dB and S22 between -9.84 and
-9.61 dB at ss_hot.

## 3. Budgets not held

The core carries 6.0 mA at tt (6.40 mA from the supply with the reference's two 0.2 mA
branches, 7.68 mW), above the 3.8 mA of the architecture's budget and at the 6 mA that its
revision 2 allows with a design note (design notes 7 and 15). Supply power is 8.94 mW at the
highest crossing, against the 9.6 mW limit at tt.

The drain load departs from the budget of 150 to 250 ohm. With the output matched to 50 ohm,
R_tot is half of Ld's Rp, about 410 ohm with the 2.1 nH coil, and the drain swings 0.45 V at
tt and 0.51 V at ff_cold at -22 dBm, above the 0.4 V budget. The p1db bench shows less than
1 dB of compression at -18 dBm at every corner and crossing, so the swing costs no limit, and
the p1db row is met as a bound (design note 11 gives the device stress).

S21 at the worst corner is 14.08 dB on the extracted core, which meets the budget of 13 dB. On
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
| p1db | 157.0 |
| function | 69.2 |
| powerdown | 83.9 |
| model (fit, compile and model runs) | 41.5 |

The whole `signoff run signoff/lna.toml`, with four corners, ten mismatch samples and three
faults, took 6 min 29 s on 8 cores with nothing else running (with --release); `signoff run
signoff/lna_core.toml` took under 40 s. The whole of .ci/run (packages, coils, layout, the
kit-rule script, the tests and both sign-off runs) took 459 s in a fresh clone with an empty HOME
on 8 cores; it prints its time at its end. Outside CI, `make crossings` took 29 min 23 s and
`make datasheet` 27 min 22 s.
