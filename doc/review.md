# gigacascode-lna: design review record

## 1. Findings of the architecture review

The architecture was reviewed once before any circuit was designed (the architecture document's
design review, findings R1 to R8). The table below gives, for each finding, the run that shows
the fix in the circuit as it stands and what that run gives now. Every figure is from the
schematic of lna_core with the estimated wire loads of netlist/lna_core_wires.sp, through
`signoff sim signoff/lna.toml BENCH` or the whole `signoff run signoff/lna.toml`. No extracted
run exists yet, because the core is not drawn.

| ID | Finding | Run that shows it | Result now |
|---|---|---|---|
| R1 | Supply damping in series with the decap left vddc no AC ground | supply bench (`make supply CORNER=...`) | Re Z(vddc) over the band 0.19 ohm at tt and 0.23 ohm at ff_cold, the highest (budget 0.3 ohm). Peak abs Z is 10.2 ohm at tt and 11.3 ohm at ff_cold, near 1 GHz (budget 15 ohm). S21, S12 and K rows met at every corner |
| R2 | A long gate coil costs twice its noise budget | `make budget CORNER=tt` and `CORNER=ss_hot`, noise bench at ss_hot | Lg is 2.63 nH. Its F - 1 at tt is 0.092 (series R) + 0.032 (RFIN-end branch) + 0.122 (gate-end branch) = 0.246, within its budget of 0.30. At ss_hot it is 0.294. NF at ss_hot is 2.39 dB (budget 3.6 dB) |
| R3 | The gain formula was 6 dB low, so the tap had no budget and P1dB contradicted S21 | p1db bench at tt and ff_cold | No 1 dB compression up to -18 dBm at any corner (gain falls 0.52 dB at tt and 0.72 dB at ff_cold at -18 dBm). Drain amplitude at -22 dBm is 0.44 V at tt and 0.49 V at ff_cold, above the 0.4 V budget; M2's least Vds is 0.10 V at tt and 0.074 V at ff_cold. See section 2 |
| R4 | The noise bench counted the 50 ohm load's noise | tests/test_noise.py: pads through benches/noise.sp and lna/noise.py | 6 dB pad: 6.00 dB at 290 K and 6.70 dB at 85 C. Pad of power ratio 4 (6.02 dB): 6.02 dB and 6.73 dB. The 6.73 dB of the finding belongs to the second pad |
| R5 | The measurement chain could print a wrong number | tests/test_sparams.py, tests/test_p1db.py | Touchstone files cut inside a row, inside a number and at a row boundary fail; a synthetic compression reads its known P1dB; a run that never compresses reads -18 dBm with a note |
| R6 | The extracted sign-off run would overrun 30 minutes | one tt run of each bench, schematic, `signoff sim` with no samples | sparams 1.4 s, noise 1.1 s, p1db 2.4 s, function 6.5 s, supply 1.3 s, budget 1.1 s, sourcepull 1.6 s. The whole `signoff run` takes 12 s on 8 cores. No extracted run yet |
| R7 | Settling budget, Rb noise and gate coil could not all hold | function bench at ss_cold and ff_cold | settle_ns 316 ns at ss_cold, 220 ns at ff_cold, 311 ns at ss_hot, 267 ns at tt (budget 1 us). The bias network's F - 1 is 0.011 at tt |
| R8 | Wire loads go when the core is drawn | none | Accepted. Note that lna_core_wires can only load the core's ports, so the internal nets g and mid carry no estimate until extraction |

## 2. Budgets not held

The drain load departs from the architecture's budget of 150 to 250 ohm. With the output matched
to 50 ohm, R_tot is half of Ld's Rp, about 390 ohm with the 1.9 nH coil. A 1.0 to 1.3 nH coil
would give the budgeted R_tot, but then S21 at ss_hot fell to 11.6 dB (tuning sweep, see the
design notes). Since the p1db bench shows less than 1 dB of compression at -18 dBm at every
corner, the higher drain swing costs no limit, and the p1db row is met as a bound.

The core current is about 4.2 mA at tt (4.38 mA from the supply with the 0.2 mA reference),
above the 3.8 mA budget and within the 5 mA that the architecture allows. Supply power is
5.26 mW at tt against the 9.6 mW limit.

## 3. Run times

The times of section 1 were taken with `/usr/bin/time` around `signoff sim signoff/lna.toml BENCH
--corner tt --samples 0` on this machine, with nothing else running. They include the post scripts.
