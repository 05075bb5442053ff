gigacascode-lna: design review table
=====================================

The design was reviewed four times: the architecture before any circuit was designed
(findings R1 to R8), the plan as first built (case 1, output match), the first cut once it had
landed (findings F1 to F13), and the drawn core with the architecture's revision 3 (D1 to D13,
A1 to A5). Each table gives the failing case, its severity, the fix or the reason for none, and
the test or run that covers it now. Unless a row says otherwise, figures are from ``signoff run
signoff/lna.toml`` on the extracted core with M1 and M2 on the kit's RF device model, written
per finger; "schematic" marks a run of the schematic.

1. Architecture review
----------------------

The following table holds the findings of the architecture's design review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply damping in series with the only vddc decap left vddc no AC ground: Re Z(vddc)
       about 14 ohm at 5.25 GHz, S21 about 5 dB down.
     - major
     - Rd in series with the bond wire, Cdec a plain MIM on vddc.
     - supply bench: Re Z(vddc) over the band 0.27 ohm at tt (budget 0.3 ohm), peak abs Z
       8.4 ohm near 0.85 GHz (budget 15 ohm), extracted. The S21, S12 and K rows are met at
       every corner.
   * - R2
     - A gate coil near 3 to 3.6 nH costs twice its noise budget and NF 4.1 dB at ss_hot.
     - major
     - Lg near 2 to 2.7 nH with more Cex; Lg budgeted at 0.30 of F - 1 in its three parts.
     - ``make budget`` (schematic) prints Lg's three parts beside the total; noise bench: NF
       2.57 dB at ss_hot, the worst corner.
   * - R3
     - The gain formula was 6 dB low; a tap matched to Rp swings the drain 0.9 V at -22 dBm.
     - major
     - Formula corrected; the p1db bench prints the drain's swing and M2's least Vds.
     - p1db bench: no 1 dB compression up to -18 dBm at any corner; drain amplitude at
       -22 dBm 0.46 V at tt and 0.53 V at ff_cold (above the 0.4 V budget, see the review
       record).
   * - R4
     - The noise bench counted the 50 ohm load's noise: a 6 dB pad read 9.0 dB.
     - major
     - Source and load noiseless, NF referred to 290 K in lna/noise.py.
     - tests/test_noise.py: a 6 dB pad reads 6.00 dB at 290 K and 6.70 dB at 85 C through
       benches/noise.sp.
   * - R5
     - A cut Touchstone file, 7-digit values or no compression could print a wrong number.
     - major
     - Frequencies checked against the sweep; rawfileprec 15; no compression prints the top
       level with a note.
     - tests/test_sparams.py and tests/test_p1db.py.
   * - R6
     - The extracted sign-off run would overrun 30 minutes.
     - major
     - p1db at 4 ps with whole-cycle DFTs; the function bench's power-up at free steps; faults
       aimed at ac rows.
     - the review record's run times: p1db 157 s and function 69 s at tt, extracted; the whole
       ``signoff run signoff/lna.toml`` about 5 minutes.
   * - R7
     - Rb's noise share and Cin's size set a bias settling of 250 to 300 ns, not 100 ns.
     - minor
     - Settling budget 1 us to 1 % of the core current.
     - function bench: settle_ns 270 ns at tt, extracted; the crossings table in the review
       record.
   * - R8
     - Removing the wire estimates once the core is drawn leaves later schematic runs without
       them.
     - minor
     - Accepted: every row is judged on the extracted core, and the schematic is a study only.
     - none needed

2. Output match
---------------

The following case was found in the plan as first built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan made the tap present R' well below Rp and held no figure to S22: S22 was -4.4
       to -9.5 dB at the band centre by design, while every locked row could still pass.
     - major
     - The tapped pair matches Ld's Rp to the 50 ohm port with its 50 fF, trimmed on the
       extracted core.
     - project row s22 (at most -8 dB): -12.90 dB at tt, -9.30 dB at ss_cold and -9.33 dB at
       ff_cold, the worst corners.

3. Review of the first cut
--------------------------

The following table holds the findings of the review of the first cut (F1 to F8) and of the
plan's revision 2 (F9 to F13).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The rows rested on the default MOS model: per finger on the RF model the first cut gave
       S21 11.53 dB at tt and 10.02 dB at ss_hot.
     - critical
     - M1 and M2 on rfmode=1, written per finger; the amplifier re-sized and trimmed on the
       extracted core.
     - design notes 6, 7 and 13; every row at every corner: S21 14.06 dB at ss_hot, the worst
       corner, NF 2.57 dB (sparams and noise benches, extracted, with the power-down drawn).
   * - F2
     - No gate resistance was modelled: 2 to 10 ohm at M1's gate cost 0.09 to 0.47 dB.
     - major
     - The drawn gate bounded by hand (1.78 ohm, its poly contacted at one end, D10 below);
       0.97 ohm beyond the RF model's own is kept in the input loop (rgate in netlist/lna.sp).
     - design note 8; ``make budget`` prints its share (gate_estimate_f1).
   * - F3
     - The lines between the core and the coils were in neither the extraction nor the coil
       models.
     - major
     - Line estimates (series L, R and C) in netlist/lna.sp, with the inductance of the drain
       and out lines inside the core.
     - design note 9; sparams and noise at every corner with the estimates in place.
   * - F4
     - Inductance in M2's gate connection made the cascode unstable beyond 20 GHz, where the
       K row stops.
     - critical
     - A damped bypass (5.1 pF with 10 ohm of rppd) at M2's gate strap; sparams to 40 GHz
       with the project row mu_min.
     - design note 10: copies with 0.1, 0.3 and 1 nH beside the bypass at ff_cold and tt keep
       mu above 1; project row mu_min met at every corner. With the route between the bypass
       as drawn and the gate, 1 nH fails (D8 below, design note 19).
   * - F5
     - P1dB is met only as the bench's bound, and the cascode leaves saturation at the top
       level.
     - minor
     - The p1db bench prints M1's and M2's largest Vds and the drain's peak.
     - design note 11 (ff_cold and ss_cold); the datasheet's longer sweep to -6 dBm
       (``make datasheet``, outside CI) gives the input P1dB at tt, ss_cold and ff_cold.
   * - F6
     - The drain tank had almost no margin for the layout's capacitance.
     - major
     - A compact core with the tap and the input coils trimmed on the extracted netlist.
     - design note 13 (the shift at tt and ss_hot); S22 -9.30 dB and S21 14.06 dB at their
       worst corners.
   * - F7
     - g and mid carried no wire estimate, and Cin's bottom plate sat on g uncounted.
     - minor
     - The extraction gives both nets (g 48.7 fF, mid 51.9 fF of wiring on the core as
       redrawn for current density).
     - every row on the extracted core.
   * - F8
     - S21 at ss_hot had no room for IREF at -20 % or coil resistance at +20 %.
     - major
     - The margin of F1: 14.06 dB at ss_hot on the extracted core.
     - the datasheet's section on the reference current's tolerance (``make datasheet``, S21 at
       ss_hot with the reference at 160 and 240 uA, extracted); before the power-down, a tuning
       sweep gave 13.44 dB with the coils' series resistance at +20 %.
   * - F9
     - A PMOS-mirror reference keeps drawing 200 uA in power-down.
     - major
     - The bench reference is a kit PMOS mirror fed by the reference current, with an enable
       from pd (benches/bias.inc); the supply source feeds the VDD pin and the reference's
       branch alike.
     - powerdown bench, project row pd_current: 0.016 uA at tt, 0.020 uA at ss_hot (the hottest
       sign-off corner) and 0.37 uA at ff, 85 C, 1.32 V (outside CI), extracted.
   * - F10
     - A bare local bypass at M2's gate resonates with the strap.
     - major
     - The bypass is damped by its series rppd.
     - design note 10: a series gate resistor was tried and rejected (S12 -27.0 dB).
   * - F11
     - A wake-up bench with a tone through the whole settling takes too long.
     - minor
     - A free-step transient tracks the core current against the change worth 0.5 dB from two
       ac runs; one 20 ns tone at the time it reports confirms the gain.
     - powerdown bench, project rows wake and wake_gain at every corner: 126 to 166 ns,
       extracted, in 98 s at tt (design note 16).
   * - F12
     - The gate-resistance estimate, placed in the input loop, overstates its effect.
     - minor
     - The estimate is scaled by (Cgs / (Cgs + Cex))^2 = 0.86.
     - rgate in netlist/lna.sp; design note 8.
   * - F13
     - 5 mA cannot close the S21 budget on the RF model.
     - major
     - The core carries 6.0 mA (mirror ratio 34); supply power 7.68 mW at tt with the
       reference's branch.
     - function bench: power_mw at tt (row power, at most 9.6 mW).

4. Review of the drawn core and of revision 3
---------------------------------------------

The following table holds the findings of the review of the drawn core (D1 to D13) and of the
architecture's revision 3 (A1 to A5) that the current-path work fixes. Section 5 holds the ESD
protection and the re-centred match (D2, D9, A1 to A3); section 7 the behavioural model as a
receiver designer would use it (D3 to D7, A4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - M2's drain current ran along one 0.7 um Metal1 and Metal2 bar and rose through one
       3 x 0.7 um stack: at 7.95 mA (the current measure on that layout), 1.33 mA a cut on Via2 to Via4 (limit 0.4), 2.65 mA a
       TopVia1 (limit 1.4), 7.0 mA along 0.7 um of Metal2.
     - critical
     - A stack of Via1 to TopVia1 on every drain strip into a TopMetal1 bar over the row; every
       DC path sized for 7.95 mA in the core and 0.242 mA in the bias (ff, 85 C, 1.32 V,
       reference 240 uA, currents bench, extracted), within 0.8 of each limit.
     - layout/rules.py's current measure on every path in .ci/run (most loaded item 0.67 of its
       limit); tests/test_em.py (known answers on both sides of a via and a width limit);
       tests/test_drain_riser.py (the landed riser as a planted patch fails the measure);
       design note 18.
   * - A5
     - Each of M2's 0.16 um drain strips carried two fingers' current along it: 0.33 mA at
       7.95 mA against 0.36 mA for a narrow Metal1 line (0.92).
     - major
     - The strip's own stack takes the current up along its upper half; the measure holds each
       strip to the width-dependent limits.
     - the measure's strip rows: 0.19 mA along a drain strip (0.53), the worst strip 0.24 mA
       (0.67, Mb's drain); tests/test_em.py (a strip without vias fails, with a column passes).
   * - D8
     - 1 nH between the bypass, left on vddc, and M2's gate gives mu 0.94 and K -8.2 near
       18 GHz at ff_cold; the README claimed 1 nH held.
     - major
     - The drawn route estimated from the GDS (0.042 nH, 12.6 ohm); stability shown with twice
       that, the largest inductance that holds found, the claim corrected.
     - ``make gateline`` (outside CI, copies of the extracted core, tt and ff_cold): twice the
       estimate holds (mu above 1 to 40 GHz, K above 4); 0.60 nH holds alone and 0.20 nH with
       the route's resistance; design note 19; README, section 1.
   * - D10
     - The gate-resistance estimate took M1's poly as contacted at both ends: 0.27 ohm for the
       device where the drawn gate gives 0.74 ohm.
     - minor
     - rgate recomputed from the drawn gate, 0.97 ohm; a second poly bar was weighed and not
       drawn.
     - design note 8; ``make budget`` prints its share; NF 2.04 dB at tt and 2.57 dB at ss_hot
       (0.02 dB above the landed figures, noise bench, extracted).
   * - D11
     - Re Zin was stated as 50 ohm where the input presents 29.5 + j13.6 ohm at 5.25 GHz; design
       note 13's table was stale.
     - minor
     - The statements corrected; the datasheet's input-impedance table is written by
       ``make datasheet``; note 13's table rerun.
     - datasheet, section 4 (Zin at each corner from the sparams bench, extracted); design
       note 13.
   * - D12
     - The powerdown bench set its breakpoints after its first transient had ended, and
       ngspice dropped them.
     - minor
     - The circuit is reset before the breakpoints and the tone transient.
     - the powerdown bench's log at tt: both breakpoints are met and none is dropped; the figures
       are unchanged (0.016 uA, 151 ns, 0.42 dB).
   * - D13
     - Every make target rewrote netlist/coils.sp, so parallel makes raced on it.
     - minor
     - A file rule from lna/coils.py to netlist/coils.sp, and a write through a renamed
       temporary file; ``make coils`` still writes it anew for CI's comparison.
     - the Makefile; .ci/run compares the generated file with the committed one.

5. ESD protection and the re-centred match
------------------------------------------

The following table holds the findings on the RF input's protection and the output match's
margin. Unless a row says otherwise, the ESD figures are from the esd bench at tt on the
extracted blocks (the core by Magic, the pad by layout/pad_extract.py), four 2 kV HBM zaps into
the unpowered amplifier.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - The RF input had no ESD protection: a 2 kV HBM zap into rfin put 128 V on M1's Vgs and
       2275 V across Cin.
     - critical
     - A drawn pad block lna_pad at rfin with the kit's 4 kV diodes and a rail clamp; a
       secondary clamp at M1's gate inside the core; the match re-centred with them in place.
     - esd bench rows: M1's and M2's Vgs at most 3.39 V (esd_vgs, 4 V), every MIM on the path
       at most 6.52 V (esd_mim, 12 V); ``signoff run signoff/lna_pad.toml`` (DRC, LVS, own
       extraction, S21); every row met at the four corners with the protection in place; the
       protection costs at most 0.03 dB of NF (datasheet, section 10).
   * - A1
     - On a positive zap against vss, M1's and M2's gates followed the die's vdd, which
       nothing held, since the kit's nmoscl_2 has no snapback in its model.
     - critical
     - An RC-triggered rail clamp (1000 um NMOS, inverter, 0.56 us trigger) on the die's vdd,
       the core's side of the bond wire; a secondary clamp from g to vss, independent of vdd;
       four zaps, against vss and vdd in both polarities, unpowered.
     - esd bench: the die's vdd peaks at 2.10 V, the rail clamp carries 1.28 A, M2's Vgs peaks
       at 1.35 V; the planted fault clamp_gate_grounded (the clamp's gate on vss) puts 6.35 V on
       M1's Vgs and fails esd_vgs; design note 20 (the supply must ramp in 10 us or longer).
   * - A2
     - The diodes that Magic extracts carry tens of kohm in the kit's models and cannot carry
       Cin's displacement current.
     - major
     - The pad on the kit's ESD cells, signed off on an extraction of the project's own; the
       secondary clamp built from MOS: a stack of three diode-connected 2 um NMOS driving a
       10.4 um clamp NMOS through 31 kohm.
     - esd bench: the secondary clamp carries 6.7 mA at g's peak; signoff's pex check holds
       build/pex/lna_pad.spice to the schematic and to at least half of Magic's capacitance;
       9.2 fF added at g (ac run of the extracted core); design note 21.
   * - A3
     - The 2 kV diode cells spend about 11 V in their own resistance, leaving Cin and the idle
       diode at their limits.
     - major
     - The 4 kV cells (4.1 and 2.9 ohm).
     - esd bench: the idle diode's reverse voltage at most 8.29 V (esd_diode, 11.28 V), Cin at
       most 6.52 V.
   * - D9
     - The output match had no margin on the low side of the band at the slow corners: 20 fF
       more on the drain gave S22 -7.0 dB at ss_hot.
     - major
     - Retuning Ld, C1 and C2 alone could not hold both 20 fF more at ss and 20 fF less at ff
       (best -6.3 dB, design note 22); Rq of 2.0 kohm across Ld lowers the tank's Q, and the
       tap is re-centred (C1 276 fF, C2 256 fF), for 1.0 to 1.3 dB of S21.
     - ``make sensitivity`` (outside CI, copies of the extracted blocks, four corners): S11 and
       S22 at most -8 dB with 20 fF more and less on g, drain and out, worst S22 -8.12 dB and
       worst S11 -12.76 dB; review record, section 5.

6. Review of the electromigration repair
----------------------------------------

The following table holds the two findings on the current measure and the drawn paths, fixed
with the protection's change to the drawn core. Figures are from ``python3 layout/rules.py
build/gds/lna_core.gds --cell lna_core --currents lna_core`` on the GDS that ``make layout``
draws.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D14
     - The drain line reached TopMetal2 through 2 TopVia2 (0.40, 0.80 with one lost) and the
       reference path from iref to Mb rested on one Via1 (0.61); the datasheet showed neither.
     - minor
     - Four TopVia2 on the drain line (0.20, 0.40 with one lost) and two Via1 on the reference
       path (0.31, 0.60 with one lost); the measure and the datasheet's table give the total
       cuts of each level and the use with one cut lost.
     - tests/test_em.py (2, 3 and 6 cuts at 0.4 read 0.8, 0.6 and 0.48 with one lost; a lone cut
       reads open); datasheet, section 12. A lone TopVia1 on iref and a lone TopVia2 on vss still
       read open with one lost and stand in signoff/pending.
   * - D15
     - The measure entered each port at its label: fed at its end, vdd's port metal went past
       its limit.
     - minor
     - The port's metal is tiled and each path solved with the current entering at the label
       and at either end, the worst reported; vdd's Metal2 joined over the port's full height and
       its Metal1 head widened from 0.9 to 4.9 um. The claim that a route may meet a port
       anywhere now holds for the measure's entries.
     - the measure: worst item 0.74 (vdd's Metal2, fed at its left end), every item within 0.8;
       tests/test_em.py (a strip fed at its end carries more than one fed at its centre, the
       worst entry reported); design note 24.

7. The behavioural model and the integrator's views
----------------------------------------------------

The following table holds the findings on the behavioural model (D3 to D7 of the review of the
drawn core, A4 of the review of revision 3, M1 on its parameter sets), fixed by the rebuilt model
and its bench. Each row names the rows of signoff/lna.toml that CI judges at the four corners on
the extracted amplifier, or the run outside CI that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D3
     - The cubic term came from single-tone compression with the fifth order dropped: model
       IIP3 -0.50 dBm against -4.62 dBm from the transistors' two-tone, P1dB -10.15 against
       -16.43 dBm (tt).
     - major
     - The model bench runs a two-tone (-30 dBm a tone) and a compression sweep to 0 dBm of the
       extracted amplifier at every corner; a3 and a5 are solved together so that the model's
       own two-tone and 1 dB point fall on the transistors'.
     - model_iip3_err and model_p1db_err at the four corners (IIP3 within 0.15 dB, P1dB within
       0.07 dB); the planted fault tones_as_sum fails model_iip3_err; design notes 25 and 27.
   * - D4
     - The model's output was unbounded: its gain nulled near -1 dBm, then rose to 12.8 V peak.
     - major
     - f(x) = x + a3 x^3 + a5 x^5 up to its knee, where f' = 0, and f(knee) beyond: the
       current, and with it the output, is bounded.
     - model_bound: the model's output never lies more than 1 dB above the transistors' up to
       0 dBm in (largest excess 0.08 dB); tests/test_model.py (knee, shape held beyond it).
       Above P1dB the model compresses faster (datasheet, section 13.3).
   * - D5
     - The input impedance was the output-shorted one, the transconductance a magnitude, the
       range of validity unstated: S11 -12.64 against -10.33 dB, S21 phase 40 degrees off.
     - major
     - A shunt C beside a series R, L, C fitted to S11 with the load attached; gm's sign and a
       first-order all-pass on internal nodes give its phase; the range over which S21 stays
       within 1 dB found on a sweep to 20 GHz.
     - model_s11_err (at most 0.0008), model_phase_err (at most 0.30 degrees), model_valid_low
       and model_valid_high (2.47 to 3.34 GHz up to 14.2 to 16.3 GHz); datasheet, section 13.3;
       design note 26.
   * - D6
     - One white series voltage fitted at 50 ohm: with 100 ohm the model read 1.09 dB against
       2.21 dB, with 25 ohm 3.32 against 2.34 dB.
     - major
     - A series voltage and a shunt current with their correlation (the two-port noise model)
       from NFmin, Rn and Yopt of the source-pull deck at the same corner.
     - model_nf_err with 25, 50 and 100 ohm sources at the four corners (within 0.0001 dB);
       tests/test_model.py (the sources give back Fmin at Zopt and the source-pull's F elsewhere).
   * - D7
     - The model could not be used as delivered: parameters only in a log, linear and noiseless
       defaults.
     - major
     - model/lna_CORNER.mod per corner, written by ``make model``; the bench fails a fresh fit
       more than 1 % off the committed set; model/example.sp runs with ngspice and OpenVAF alone;
       the datasheet gives the equations and the parameters.
     - model_params at the four corners; ``make example`` in .ci/run checks the example's
       printed S21, S11, NF and current against the model's equations; datasheet, section 13.
   * - A4
     - One saturating function fixes the gap between IIP3 and P1dB near 9 dB, where the
       transistors' is 11.8 dB: each figure misses by about 1.4 dB.
     - major
     - Two terms, a3 for the intercept and a5 for the compression, under one bounding knee (a
       saturating function with a free knee).
     - model_iip3_err and model_p1db_err, as for D3.
   * - M1
     - Model sets at four of the thirteen corners; model_s21 held nowhere else.
     - minor
     - Sets at all thirteen; model_s21 reads the committed set.
     - ``make model_corners``; datasheet, section 13.3.

The integrator's views: Touchstone files with the two-port noise block at the four corners
(``make sparams``; tests/test_touchstone.py reads one back with scikit-rf) and the LEF abstracts
lef/lna_core.lef and lef/lna_pad.lef, held true of the layouts by signoff's lef check and equal
to the built ones by its rebuilt check (datasheet, section 14).
