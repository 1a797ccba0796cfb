# Not yet built or met

Every cell, row, proof, figure and fault of the specification that is not yet
built or met, each with its reason.  CI prints this file on every run.  No
release is cut while it holds a row.

## Cells (the specification, "First release" and "After those")

| item | reason |
|---|---|
| listed miss: irt_rbias's edge kinds in the block's forced cases (`test_forced_cases_cover_every_edge_kind_with_irt_rbias`, strict xfail) | 16 of the 18 ordered edge kinds between irt_rbias and an irtick cell, on and off a Metal2 track, are in no forced group: irt_dly_1\|irt_rbias (on, off), irt_dly_2\|irt_rbias (off), irt_sati_1\|irt_rbias (on, off), irt_tdctap_1\|irt_rbias (on, off), irt_rbias\|irt_dly_1 (on, off), irt_rbias\|irt_dly_2 (on, off), irt_rbias\|irt_sati_1 (on), irt_rbias\|irt_tdctap_1 (on, off), irt_rbias\|irt_rbias (on, off).  The block drives its one BIAS net from two irt_rbias, one forced (group G: dly15\|rbias on a track, rbias\|smp8 off) and one left to the placers; every kind would take about twelve generators on one net and rows of more than 204 sites (two irt_rbias; a row holds 135).  `test_forced_cases_cover_every_edge_kind` stays the gate for every other edge kind: it asserts that the missing kinds are exactly the list `RBIAS_EDGES_NOT_FORCED` in `tests/test_block_units.py` (docs/block.md, "What the forced cases leave out") |
| irt_bbpd_1 (bang-bang phase detector) | not built yet |
| irt_dly_4 and a Vernier tap pair | not built yet |
| irt_pfd_1 (tri-state PFD with reset) | not built yet |
| irt_dcostg_1, irt_dcostg_2 (ring stages with enable) | not built yet |
| irt_dcocap_1 (binary-weighted MOS load bank) | not built yet |
| irt_bubble_1 (thermometer bubble corrector) | not built yet |
| bias feed, bias decap, bias tie and fill cells | not built yet; in the block the outputs of the two irt_rbias reach the 64 BIAS pins through the routed net BIAS alone |
| two irt_rbias in parallel on one BIAS net | the block drives BIAS from two generators, their outputs in parallel; without mismatch two settle within 1 mV of the BIAS one delivers at tt 1.20 V 25 C and ss 1.08 V -40 C (`tests/test_proof_dctest.py`), but the DC test at nine points, the mismatch runs and the loop gain (docs/irt_rbias.md) are of one generator: how the mismatch of two loops shares out between them, and their stability together, are not simulated |
| npn13G2 wired-OR hit detector (next release) | not built: next release |

## Proofs and figures

| item | reason |
|---|---|
| DCO maximum frequency beside an sg13g2_inv_1 ring; `irtick sweep` | needs irt_dcostg_1; the `sweep` command does not exist yet |
| irt_tdctap_1's highest clock at the nominal bias (0.70 V) against the kit tap, tt | 0.94 of the kit tap's rate at tt 1.20 V 25 C (341 ps against 319 ps), under the aim of 1.3 that the tap meets with BIAS tied to VDD (2.18 at tt, 2.29 at ss) and at the nominal bias at ss (1.31); at 0.70 V the starved stage's slow rising edge (352 ps against 70 ps falling) sets the period, not the flop (docs/irt_tdctap_1.md, "Reading the highest clock") |
| irt_bbpd_1 metastability window | needs irt_bbpd_1 |
| listed miss: irt_sati_1 as a sampler with the loop's live BIAS at ss 1.08 V, -40, 25 and 125 C (`tests/test_proof_sampling.py::test_sampler_resolves_the_swing_at_2_ns`, strict xfail at the three ss points) | with irt_rbias live on BIAS (both extracted) and A a square wave from 4/9 to 6/9 of VDD, Y does not reach full levels at the end of every half period at a 2 ns period at ss: the least period that passes is 2.125 ns (125 C), 8.5 ns (25 C) and 34 ns (-40 C); at tt and ff it passes at 2 ns (docs/irt_sati_1.md, "Where it samples", `python -m irtick.proofs.sampling` on 2026-12-18; the tests re-simulate the case and each least period at its boundary).  At the 5/9 midpoint the input stage's PMOS runs near or below its threshold voltage at ss (most so cold) and the loop sets BIAS near the NMOS threshold, so X falls slowly.  Not mended: a mend would need a lower midpoint, an input stage that holds it and an amplifier in irt_rbias that works at it, a redesign of both cells.  Not tried: mismatch, other swings and loads, a BIAS net shared with delay-cell tracks or with other samplers; not checked: that every period above a point's least period passes too (the tests check the least passing and the greatest failing period only) |
| irt_sati_1 sampling with the loop's BIAS under the block's load | `python -m irtick.proofs.sampling` runs one irt_sati_1 on irt_rbias's BIAS; with that one sampler an ideal source at the closed-loop BIAS gives the same verdicts (docs/irt_sati_1.md, "What the figures do not show"), so its figures do not show the loop's drive.  The tests read the proof's decks and fail unless irt_rbias alone drives BIAS (`tests/test_proof_sampling_deck.py`).  Not built: a case where the live loop and a source differ, such as the block's load (32 delay stages, 16 samplers and 16 taps on two irt_rbias, docs/block.md) or several samplers switching together, run with the loop live and compared with a deck of the tests' own |
| listed miss: irt_tdctap_1's flop does not regenerate near its flip point (`tests/test_proof_boundary.py::test_no_step_leaves_q_between_10_and_90_percent`, strict xfail at tt and ss with either edge of A) | an edge of A within a few picoseconds of the flip point leaves Q between 10 % and 90 % of VDD 1 ns after the clock edge, at a level set by the offset: at BIAS 0.70 V, A rising, a band of 2.75 ps at tt 25 C, 7.00 ps at ss 125 C and 9.00 ps at ss -40 C; A falling, 0.50 ps at tt 25 C and 1.25 to 2.00 ps at ss, 5.00 to 7.75 ps after the flip point (the case c-tap-fallband, `tests/test_proof_boundary_fallband.py`); where the kit's sg13g2_dfrbp_1 in the same bench leaves none at tt and one step of 0.25 ps at ss 125 C (docs/irt_tdctap_1.md, "At the boundary", `python -m irtick.proofs.boundary` on 2026-12-19).  The search assumes that Q 1 ns after the edge moves one way as S grows (a second band beyond the grid's ends would not be found; not tried).  No device feeds QB or Q back into the TSPC flop; a flop that regenerates is a redesign of the flop (a trial with keepers on X2 did not mend it), not done.  What a user of the tap must do is stated there: a regenerating flop after each Q, and a decoder that takes a bubble of one tap.  Not tried: CLK through a kit clock buffer, A slews other than 0.0186 ns, the BIAS that irt_rbias holds (0.62 V at tt), mismatch |
| listed miss: irt_tdctap_1's Verilog model at ss with the capture window it is written with (`tests/test_functional_window.py::test_built_model_at_ss_just_after_the_ss_hold_limit`, strict xfail) | `irtick build` writes A's capture window from the tt Liberty at its fastest A and CLK edges (0.0186 ns): an A edge later than the hold limit before CLK keeps the old value, one inside the window stores x.  At ss the cell's window lies later (A rising 0.380 to 0.478 ns before CLK, falling 0.164 to 0.201 ns, against 0.324 to 0.391 and 0.109 to 0.131 ns at tt), so a falling A 0.131 to 0.164 ns before CLK is stored by the model and not by the cell at ss, and a rising A 0.324 to 0.380 ns before CLK gives x where the cell keeps the old value.  With its four parameters set to the ss file's figures the model follows the cell at ss in the tests.  Not checked: the window away from the fastest edges and BIAS 0.70 V, where it moves (at tt the rising setup is 0.391 ns at an A slew of 0.0186 ns and 0.766 ns at 2.5074 ns).  No Verilog timing check or SDF annotation carries the window: Icarus Verilog runs no `$setuphold` (docs/irt_tdctap_1.md, "Verilog model") |
| irt_tdctap_1's highest clock with a real clock driver and pseudo-random data | docs/irt_tdctap_1.md measures with an ideal clock at the pin and data toggling every cycle.  A trial recorded on the issue tracker with CLK through sg13g2_buf_4, PRBS7 data and A through sg13g2_buf_1 gave a kit/ours ratio of 1.88 (tt) and 1.89 (ss) at BIAS = VDD, against 2.18 and 2.29 on the page.  Not rerun in this work |
| Liberty of the bias-controlled cells at cold and fast corners | written at tt 1.20 V 25 C and ss 1.08 V 125 C only; a starved stage is slowest cold (ss -40 C), and no -40 C or ff Liberty exists.  A trial recorded on the issue tracker also found irt_tdctap_1's A to Y rising delay bending between the load points 1 fF and 23.4 fF, so that interpolation reads a tap-to-tap load (about 4.4 fF) about 13 ps (tt) and 18 ps (ss) short |
| switching energy of irt_tdctap_1 beside the kit tap | not simulated: docs/irt_tdctap_1.md compares area, clock and input load, leakage, CLK to Q and the least clock pulses with sg13g2_buf_1 + sg13g2_dfrbp_1, but no energy per clock cycle or per data edge |
| power of irt_tdctap_1 in STA | its Liberty holds leakage by state but no internal power tables (CLK, A, Q switching), so OpenSTA counts no internal energy for it |
| irt_tdctap_1 at CLK slews above 0.3294 ns | not characterised: CLK's max_transition is 0.3294 ns (docs/irt_tdctap_1.md, "Liberty"); in a trial on the source schematic (not extracted) Q changed on a slow falling clock edge at 2.5074 ns and a 0.02 ns low pulse still stored at 0.6408 ns |
| listed miss: irt_tdctap_1 min_pulse_width high at ss, a min written for the max (`tests/test_char_seq.py::test_pulse_width_written_is_the_greater_over_the_stored_value[irt_tdctap_1-high-ss]`, `test_high_pulse_width_at_the_wider_slew_is_the_greater_over_the_stored_value[irt_tdctap_1-ss]`, strict xfail) | the widths of the two stored values lie within 5% of each other at CLK slew 0.174 ns (10 ps apart) and 0.3294 ns (11 ps), so the independent re-simulation cannot tell the lesser from the greater there; at tt and for the low pulse it can |
| listed miss: irt_tdctap_1 hold_rising fall_constraint, a min written for the max at the independent point (`tests/test_char_seq.py::test_hold_written_is_the_greater_over_the_stored_value[irt_tdctap_1-fall-tt]` and `[irt_tdctap_1-fall-ss]`, strict xfail) | each hold is bisected after a stored opposite value and after the same value and the greater written; for a falling A at A slew 0.6408 ns and CLK slew 0.0186 ns the two lie 0.3 ps (tt) and 0.6 ps (ss) apart, under the 13 and 18 ps limit of the entry, so the independent re-simulation cannot tell the lesser from the greater there.  `tests/test_char_hold_phase.py` tells them apart at tt, A slew 0.0186 ns, CLK slew 0.3294 ns (5.1 ps apart) with probes of its own; not at ss |
| irt_tdctap_1 leakage of the dynamic states | written for the stated window (2 ns starting 3 ns after A's last edge, seqchar.py) only; in a trial on the source schematic (not extracted) an independent deck that averaged 1 ns later after another clock sequence read state !A&!CLK&!Q 9% lower at tt, so in the flop's dynamic states the figure depends on when it is read; with the stated window the two agree within 5% |
| irt_tdctap_1's longest clock phase in STA | the flop is dynamic: each clock phase may last at most 20 ns (docs/irt_tdctap_1.md, "Why a TSPC flop"; tested by simulation in `tests/test_proof_dynhold.py`), and its Liberty's setup, hold and pulse widths are judged over phases of that length (with a longer high phase an A edge that meets the hold can still change Q late: README, "Faults not mended"), but Liberty carries no longest pulse width, so neither OpenSTA nor the block's STA checks it (the block's clock has 10 ns phases, docs/block.md) |
| irt_tdctap_1's own capacitance at Q | not written (Q carries `capacitance : 0` and no irt_intrinsic_capacitance; the CLK->Q tables include it) |
| power of irt_dly_1, irt_dly_2 and irt_sati_1 in STA | their Liberty holds no internal power tables, so OpenSTA counts no internal energy for them; docs/compare.md reports the switching energy of the delay cells from simulation instead (irt_sati_1's is not reported) |
| energy of the bias | docs/compare.md's energy figures leave out the BIAS source and the bias generator (irt_rbias's static power is in its own Liberty and docs/irt_rbias.md, not in docs/compare.md) |
| kit cells in the comparison | simulated on the kit's SPICE netlist, not extracted; compared at one slew/load point per drive, at tt and ss only (no ff corner, no -40 C); irt_dly_2 is compared with sg13g2_buf_2 only (the kit has no drive-2 delay gate; a delay gate followed by sg13g2_buf_2 is not compared) |
| irt_sati_1 at a small input swing | its Liberty and Verilog delays describe a full-swing input (0 to VDD) at the kit's thresholds and BIAS 0.70 V; the threshold that irt_rbias sets is measured by the DC test (docs/irt_rbias.md), but the delay for a small swing about it is not characterised (docs/irt_sati_1.md, "Small-swing use") |
| Liberty at the BIAS that irt_rbias delivers | the delay, sampler and TDC-tap Liberty is written at BIAS 0.70 V (the delay cells also at 0.55 V) from an ideal source, and says so in its header; irt_rbias holds 0.6238 V at tt 1.20 V 25 C and 0.5696 V at ss 1.08 V 125 C (docs/irt_rbias.md), so a block biased by irt_rbias is timed at a bias it does not have.  At that BIAS, at one point of each table, every cell's A to Y delay and the tap's setup and hold on a rising A lie outside the arc limit of the written entries (irt_dly_1's A to Y rising 1.32 times at tt and 1.60 times at ss, the tap's setup on a rising A 1.53 times at tt and 2.09 times at ss; each cell's page, "At the BIAS irt_rbias holds", `python -m irtick.proofs.heldbias` on 2026-12-18, checked against decks of the tests' own in CI).  Liberty at the held BIAS is not written: one more file per cell and corner, each with its regeneration and independent checks in CI; the rest of each table was not run at the held BIAS.  The report's verdict "outside the arc limit" is checked against the tests' decks only where the change lies at least a quarter of the limit away from it (`tests/test_proof_heldbias.py`, SPREAD): nearer, the product's and the tests' decks can fall on either side (irt_dly_2's rise transition at tt: 0.85 of the limit in one, 1.04 in the other) |
| Verilog model at the second bias | the Verilog specify delays of irt_dly_1 and irt_dly_2 come from the nominal-bias tt Liberty only |
| listed miss: min/max test of the arc re-simulation at tt, 0.55 V, cell_fall (irt_dly_1 and irt_dly_2) | in `test_the_point_tells_least_from_greatest` this case cannot tell the least entry from the greatest, because at the re-simulated point the entry is itself the least cell_fall of its table; the test excludes these two cases (`POINT_IS_LEAST`), asserts that the point holds the least there, and asserts for every other case that it does not |
| block that uses every cell of the specification | the block uses irt_dly_1, irt_dly_2, irt_sati_1, irt_tdctap_1 (a line of 16 taps) and irt_rbias (two, in parallel on BIAS), the cells built so far; not every edge kind of irt_rbias is forced (the listed miss above) |
| kit fill and decap cells against every irtick edge | the block shows one placement: in the run of docs/block.md decap and fill cells abut irtick cells on both sides and the kit DRC is clean, but no array puts each kit fill and decap cell against each side of each irtick cell, on and off the tracks |
| CI within 60 minutes over all cells; the budget of 20 minutes on 2 cores | **not met, and over 60 minutes for today's cells on the slowest machine known.**  The budget is kept in reference units (docs/ci.md, "Budget" and "The reference run"): 20 minutes on 2 cores on the slowest machine of the project's kind known, since 2026-12-18 23:00 UTC an Intel Xeon at 2.00 GHz where the calibration was measured (52548e7: 225.4 RU, 2723 s on 2 cores), is 99.3 RU, and each added cell 6.6 RU; 60 minutes there are 298 RU.  `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` of fc54841 there on 2026-12-18 took 4076 s and 302 RU (7669 CPU s, 1 RU = 25.39 CPU s), 3.04 times the budget and over the specification's 60 minutes for today's five cells (before the tap's whole-phase characterisation, 37446ee cost 285 RU on the AMD EPYC machine).  By cell in that run: irt_tdctap_1 141.9 RU with its Liberty regeneration (1171 CPU s), highest clock and independent decks; irt_dly_2 13.1, irt_dly_1 12.6, irt_sati_1 9.3 and irt_rbias 6.6, against 6.6 RU for each added cell; 118.5 RU name no one cell (the DC-test report, the block).  The proofs still to come (metastability window, DCO sweep, PFD) are not built.  The calibration rests on one run of one commit on that machine; there the reference run spread by up to 16 % between before and after on 2 cores and by up to 38 % on 8 (two 8-core runs of the same tests, fc54841 and 0965cd7, gave 325 and 374 RU), so RU figures from that machine are uncertain by that much, most of all on 8 cores.  Since then CI also runs the 38 steps of the case c-tap-fallband (83 CPU s) and a search beyond the 33 steps of c-tap-boundary; the clean-clone run of b36830d on 8 cores of the AMD EPYC machine on 2026-12-19 took 904 s, 5445 CPU s and 329 RU (irt_tdctap_1 156.1 RU).  CI then added the mismatch draws of the tests' own deck (docs/irt_rbias.md, "The mismatch figures drawn again"): the clean-clone run of c5f527d on 8 cores of an AMD EPYC machine on 2026-12-19 took 435 s, 2681 CPU s and 338 RU (the draws 35 CPU s; irt_rbias 12.2 RU) |
| block timed at a slow corner | the block's OpenSTA run reads the tt Liberty only (`ADDITIONAL_TYP_LIBS`); the ss Liberty is written and read by OpenSTA on its own but not used in the block |
| block figures against an independent simulation | the slacks, areas and counts in docs/block.md come from the flow's own reports (OpenSTA with OpenRCX parasitics); no separate simulation checks them |
| SDC, derates, limits and corner-RC pairs against the specification's values | the specification states none for the block; the test compares the SDC and the flow's corner and RC choice with the values stated in docs/block.md instead |
| internal power in Liberty | not written: the Liberty files hold leakage only, no internal_power tables |
| extraction with resistance | klayout-pex runs in 2.5D capacitance mode; no wire resistance is extracted (`--mode RC` is not used) |
| characterisation input waveform | linear ramps (20-80 % slew), not the output of a real driving cell; the kit's tables came from other waveforms, so figures differ by an unknown amount |
| independent re-simulation of irt_rbias's DC-operating-point table | docs/irt_rbias.md reports it from the product's bench alone: tests/test_proof_dctest.py re-simulates the closed- and open-loop thresholds, BIAS and irt_rbias's current at two points, the settle time and overshoot at ss 1.08 V -40 C and the loop gain at one point with decks of its own, and tests/test_proof_mismatch_indep.py the mismatch runs and figures (docs/irt_rbias.md, "The mismatch figures drawn again"), but no test re-simulates the table "What a DC operating point alone gives" with a deck of its own |
| independence of the arc re-simulation | its deck, stimulus, measurement and runner are separate from the product's, but it uses the same extracted netlist and models |
| least transition at the re-simulated point | at that table point the smallest transition entries lie within the 5 % / 2 ps limit (irt_dly_1 and irt_dly_2), so a writer that put the least transition there would not be caught; the greatest transition and the least delay would |

## Faults the specification plants

| item | reason |
|---|---|
| PFD reference and feedback inputs swapped: LVS must fail | needs irt_pfd_1 |
| the bias track shifted one grid: block LVS | not tried on the block; the abutment gate (the bias-track rule on the abutment array) fails on it. The kit's DRC alone does not see a 5 nm jog in Metal2, which is why the track rule exists |

## Faults that no gate catches

Damages that an earlier trial of random damages on copies of irt_dly_1 (on the
layout before the edge rule) found passing every gate; not rerun on the
present layout.  They change only parasitics that no gate compares: the kit's
LVS compares MOS W and L but neither the source/drain areas and perimeters
(AS, AD, PS, PD) nor the number of contacts, and the extraction gates run
klayout-pex in 2.5D capacitance mode, which extracts no resistance.  They are
listed as uncaught; no check that fails on them exists yet (an extraction with
resistance compared with the clean cell's would be one).

| damage | why no gate fails |
|---|---|
| one of the three source contacts of a PMOS removed (tried on two different PMOS) | the device, its nets and its capacitances stay; only the contact resistance changes, and no gate extracts resistance |
| a GatPoly finger moved 5 nm in x | W and L stay; only AS/AD/PS/PD change, which the kit's LVS does not compare; the change to the Liberty figures was not measured |
