# irt_sati_1: self-aligned threshold inverter sampler

A to Y, non-inverting.  Ports `A BIAS Y VDD VSS` (schematic written as
source, not extracted from the layout: `src/irtick/cells/schematics/irt_sati_1.cdl`).  The circuit is the
self-aligned threshold inverter of '0.5-um 3.3-V BiCMOS Standard Cells with
32-kilobyte Cache and Ten-Port Register File', section III-A: an inverter of
three MOSFETs whose pull-down runs through an NMOS (the paper's N1) with its
gate on a bias, so that the bias sets the inverter's logic threshold.  A
replica loop drives that bias so that the threshold sits at the middle of a
small input swing.  Here the loop is irt_rbias (docs/irt_rbias.md), and the
bias arrives on the template's bias track.

## Circuit

| device | drain | gate | source | bulk | model | W / L (um) |
|---|---|---|---|---|---|---|
| MP1 | X | A | VDD | VDD | sg13_lv_pmos | 1.2 / 0.13 |
| MN1 | X | A | S1 | VSS | sg13_lv_nmos | 0.64 / 0.13 |
| MNB (the paper's N1) | S1 | BIAS | VSS | VSS | sg13_lv_nmos | 0.64 / 0.13 |
| MP2 | Y | X | VDD | VDD | sg13_lv_pmos | 1.2 / 0.13 |
| MN2 | Y | X | VSS | VSS | sg13_lv_nmos | 0.64 / 0.13 |

- Input stage MP1, MN1, MNB: the sampler itself.  These are the devices of
  irt_dly_1's first (starved) stage, device for device (MP1, MNI1, MNS1 of
  `irt_dly_1.cdl`; `tests/test_cell_structure.py` compares them).  irt_rbias holds
  a copy of this stage with its input tied to its output and drives BIAS so
  that the threshold sits at the swing midpoint, 5/9 of VDD.
- Output stage MP2, MN2: one plain inverter that restores full CMOS levels
  at Y.

A rising A pulls X down through MN1 and MNB, so the rise of Y follows BIAS; a
falling A pulls X up through MP1 alone, so the fall of Y hardly does (see
"Bias sweep").

## Layout

`src/irtick/cells/sampler.py`: a row of two stages drawn by the stage machinery
that the delay family uses too (`src/irtick/cells/stages.py`): the starved
stage A -> X (NMOS: VSS | g BIAS | S1 | g A | X; PMOS: VDD | g A | X), then
the plain stage X -> Y.  **6 sites, 2.88 x 3.78 um (10.8864 um2)**: the
row needs 2.600 um with every diffusion break at Act.b and the side margins
of the template's edge rule (`stages.packed_width`), so 6 sites is the least
whole number that holds it (`stages.least_sites`; `tests/test_cell_structure.py`
draws the row into 5 sites and fails).  The spare 0.28 um lies in the
diffusion break between the two stages.  The committed LEF is
`lib/irt_sati_1.lef`; A is a Metal1 bar on the input contact (0.655 to 0.885
um), Y the output strap (2.415 to 2.645 um, 0.235 um from the right edge),
BIAS the bias track from 0.48 to 2.40 um with Metal2 OBS at its ends.

Sign-off, run on 2026-12-17 by the tests that run over every cell of
`irtick.cells.CELLS` (`pytest -k irt_sati_1` on `tests/test_drc.py`,
`test_lvs.py`, `test_xor.py`, `test_template.py`, `test_edges.py`,
`test_lef.py`), and once more by a script calling the same functions:

| gate | result |
|---|---|
| kit DRC (`run_drc.py --no_density`, maximal deck, 862 rule categories), lone cell | 0 items |
| kit DRC on the abutment array (`irtick.signoff.abut`: the cell beside sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_fill_1 and itself, R0 and MX rows), and the bias-track rule | 0 items; track rule clean |
| kit LVS (`run_lvs.py`, deep) against the source CDL | netlists match |
| positional LVS (ports in the canonical order) | match; A/Y, A/BIAS and VDD/VSS swapped in the `.SUBCKT` line each fail |
| W of MN2 changed by 2e-6 (either way) in the CDL | mismatch; 2e-7 matches |
| XOR of Activ, GatPoly, Metal1 against every kit cell | equal to none |
| template, pin access, edge rule on LEF and GDS; committed LEF equals the rebuilt one | pass |

## Logic check on the extracted netlist

As for irt_dly_1 (docs/irt_dly_1.md, same sequence, sampling, thresholds and
reference): the extracted netlist at tt and ss, BIAS 0.70 V, against the
Verilog model `build/irt_sati_1.v` run under Icarus Verilog.  Made by
`.venv/bin/python -m irtick.char.functional irt_sati_1` on 2026-12-17 (10 s
wall):

```
model (iverilog): 0110100111001
tt: 0.000 1.200 1.200 0.000 1.200 0.000 0.000 1.200 1.200 1.200 0.000 0.000 1.200
ss: 0.000 1.080 1.080 0.000 1.080 0.000 0.000 1.080 1.080 1.080 0.000 0.000 1.080
all samples match the model
```

`tests/test_functional.py` runs it for every cell, and for this one too fails
it with the model's `buf` changed to `not` and with A and Y exchanged inside
the extracted netlist.

## Liberty

`irtick char --corner tt,ss irt_sati_1` wrote `irt_sati_1_tt_1p20V_25C.lib`
and `irt_sati_1_ss_1p08V_125C.lib` on 2026-12-17 (10 s wall, one extraction,
the two ngspice sessions side by side), copied into `lib/`.  Benches, grid
(the kit's drive-1 7x7 grid), thresholds (slews 20-80%, delays 50%, input
full swing 0 to VDD), entries and pins are those of irt_dly_1's files
(docs/irt_dly_1.md, section "Liberty"), at the nominal bias 0.70 V
(`irtick.corners.NOMINAL_BIAS`) from an ideal source, which is not the BIAS
irt_rbias holds (section "At the BIAS irt_rbias holds" below).  On 2026-12-18 every committed file was written again, by `irtick char --corner tt,ss irt_tdctap_1 irt_dly_1 irt_dly_2 irt_sati_1 --out DIR` (3 min wall, this machine, 8 cores), then copied into `lib/`, when each pin capacitance measured in more than one state became the greatest over the states, each state's figure in a note of the cell (`src/irtick/char/pincap.py`).  Against the files before, only that changed: Y's own capacitance (the greater of A low and A high instead of their mean), the comment line and the notes; every table, leakage and area entry came out the same (BIAS capacitances within 1e-8 pF: A low and A high give the same figure).  The function is `Y = A`, positive unate.

| | tt 1.20 V 25 C | ss 1.08 V 125 C |
|---|---|---|
| cell_rise / cell_fall at 0.0966 ns, 0.0234 pF (ns) | 0.3299 / 0.1433 | 0.4176 / 0.2128 |
| rise / fall transition there (ns) | 0.1313 / 0.0910 | 0.1805 / 0.1512 |
| cell_rise / cell_fall at 2.5074 ns, 0.3 pF (ns) | 1.4046 / 1.0008 | 1.9620 / 1.6792 |
| A / BIAS / Y own capacitance (fF) | 4.41 / 1.68 / 2.25 | 4.20 / 1.62 / 2.32 |
| leakage !A / A (pW) | 117.5 / 96.2 | 618.2 / 614.3 |

The Verilog model `build/irt_sati_1.v` (written by `irtick build` from the
committed tt file) holds `(A => Y) = (0.3299, 0.1433)`.

Gates, as for irt_dly_1 (each test file runs over every cell): OpenSTA 3.1.0
reads both files with no Warning or Error (`tests/test_liberty_sta.py`); a
regeneration by the same command lies within 1% or 0.5 ps of every committed
figure, and a cell_fall entry halved in a copy fails
(`tests/test_char_regen.py`); the arc at input slew 2.5074 ns and load
0.001 pF re-simulated by the tests' own deck (`tests/test_char_arc.py`): in a
run of the tests on 2026-12-17 the four tables differed from it by at most
0.89% (ss fall_transition; at tt 0.24%); at that point a swapped rise and fall
fails at both corners, and so do the greatest entry of each table and the
least delay; the A, BIAS and Y capacitances lie within 10% and the leakage
within 5% of the same run; the specify delays equal the reference entries
(`tests/test_char_verilog.py`).

## At the BIAS irt_rbias holds

The committed Liberty is made at BIAS 0.70 V from an ideal source, a BIAS that
irt_rbias does not hold. The table below gives the cell's figures with BIAS held
at the closed-loop BIAS of irt_rbias at each Liberty corner, beside the
committed 0.70 V entries, at the point where the tests re-simulate the committed
files. BIAS sets the sampler's threshold and the pull-down of its input stage;
the rising delay and transition move outside the limit, and with a full-swing
input the falling delay moves too (the section "Small-swing use" below says what
these files do not describe). `tests/test_proof_heldbias.py` re-simulates every
row at the held BIAS with a deck of its own. The rest of each table was not run
at the held BIAS.

<!-- heldbias report: begin (written by `python -m irtick.proofs.heldbias`) -->

Made by `.venv/bin/python -m irtick.proofs.heldbias` on 2026-12-18 (100 s wall for all 4 cells, up to 8 ngspice sessions side by side).  irt_sati_1: the klayout-pex 2.5D netlist of the cell drawn from the source, BIAS held by an ideal source at the closed-loop BIAS of irt_rbias at the corner's DC point (docs/irt_rbias.md, "Closed loop"), the product's characterisation benches at one point of each table (the rules of the section "Liberty" above), the pin capacitances and the mean leakage as the Liberty writes them.  Beside each, the committed Liberty's entry at BIAS 0.70 V at the same point.  Arc limit: 5 % of the entry or 2 ps, whichever is larger (libcheck.arc_ok, the specification's limit for an arc); outside it, the entry does not describe the cell at the held BIAS.  Nothing else of the tables was run at the held BIAS.

| corner | BIAS held (V) | figure | point | Liberty, BIAS 0.70 V | at BIAS held | held / Liberty | held - Liberty | change / arc limit | outside the arc limit |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.6238 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.5492 | 0.7438 | 1.35 | +0.1945 | 7.08 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.1750 | 0.1480 | 0.85 | -0.0270 | 3.08 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0935 | 0.1230 | 1.32 | +0.0296 | 6.32 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0722 | 0.0750 | 1.04 | +0.0029 | 0.79 | no |
| tt 1.20 V 25 C | 0.6238 | A rise_capacitance (fF) | - | 4.408 | 4.402 | 1.00 | -0.006 | - | - |
| tt 1.20 V 25 C | 0.6238 | A fall_capacitance (fF) | - | 4.418 | 4.409 | 1.00 | -0.009 | - | - |
| tt 1.20 V 25 C | 0.6238 | BIAS capacitance (fF) | - | 1.682 | 1.648 | 0.98 | -0.033 | - | - |
| tt 1.20 V 25 C | 0.6238 | Y own capacitance (fF) | - | 2.252 | 2.252 | 1.00 | -0.000 | - | - |
| tt 1.20 V 25 C | 0.6238 | cell_leakage_power (pW) | - | 106.8 | 106.8 | 1.00 | -0.0 | - | - |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.6546 | 1.0894 | 1.66 | +0.4348 | 13.28 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.3384 | 0.3141 | 0.93 | -0.0243 | 1.43 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.1198 | 0.2037 | 1.70 | +0.0839 | 14.00 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0930 | 0.0963 | 1.04 | +0.0033 | 0.70 | no |
| ss 1.08 V 125 C | 0.5696 | A rise_capacitance (fF) | - | 4.197 | 4.220 | 1.01 | +0.023 | - | - |
| ss 1.08 V 125 C | 0.5696 | A fall_capacitance (fF) | - | 4.194 | 4.189 | 1.00 | -0.004 | - | - |
| ss 1.08 V 125 C | 0.5696 | BIAS capacitance (fF) | - | 1.619 | 1.545 | 0.95 | -0.074 | - | - |
| ss 1.08 V 125 C | 0.5696 | Y own capacitance (fF) | - | 2.318 | 2.318 | 1.00 | +0.000 | - | - |
| ss 1.08 V 125 C | 0.5696 | cell_leakage_power (pW) | - | 616.3 | 616.3 | 1.00 | +0.0 | - | - |

<!-- heldbias report: end -->

## Small-swing use

The Liberty files describe the sampler driven by a full-swing input, 0 to
VDD, timed at the kit's thresholds (50% of VDD for delays, 20-80% for slews),
with BIAS at the nominal 0.70 V.  The cell is meant for a small input swing
about the threshold that irt_rbias sets: the swing midpoint, 5/9 of VDD, with
the swing from 4/9 to 6/9 of VDD.  The BIAS that irt_rbias then delivers is
not 0.70 V (0.62 V at tt 1.20 V 25 C, 0.57 V at ss 1.08 V 125 C, 0.52 V at
ss 1.08 V -40 C; docs/irt_rbias.md).  The DC test of irt_rbias places the
threshold (docs/irt_rbias.md, at nine points and under mismatch); whether the
cell then resolves the swing in time is the next section.  The delays for a
small swing are not in the Liberty files and are not characterised (UNMET.md).

**Where it samples.**  With irt_rbias live on BIAS and no mismatch, the
4/9-to-6/9 swing is resolved to full levels at Y at a 2 ns period at tt 1.20 V
and ff 1.32 V, each at -40, 25 and 125 C.  **At ss 1.08 V it is not**, at any
of the three temperatures: there it needs a period of at least 2.125 ns
(125 C), 8.5 ns (25 C) and 34 ns (-40 C); at tt 1.20 V -40 C the least period
is 1.75 ns, close under 2 ns.  These are the least periods of the table below,
for that swing, 20 cycles and 1 fF on Y; other swings, loads and mismatch are
not tried.  The tests check each row's two periods (a pass at the least, a
fail at the greatest failing one) and not the periods above the least: that a
longer period also passes is not checked.  The misses at ss are listed in UNMET.md.

**Why, and why it is not mended.**  At its threshold the input stage carries
the current of MP1 with a source-gate voltage of 4/9 of VDD, 0.48 V at ss
1.08 V.  There MP1 runs near or below its threshold voltage (most so cold),
and the loop sets BIAS close to the NMOS threshold (0.516 V at -40 C) to hold
the threshold at the midpoint.  When A rises, MP1 turns off, but the pull-down
through MN1 and MNB carries little more than that same small current (MNB,
with BIAS on its gate near its threshold, limits it), so X falls slowly, and
slowest cold.  The stage's speed is set by the midpoint, the supply and the
devices, not by the loop's accuracy.  In trials on the schematic on
2026-12-18 (scripts not kept), MP1 or the two NMOS twice as wide at the 5/9
midpoint, and a 1/2 midpoint with wider NMOS, still failed at ss 1.08 V -40 C
at 2 ns.  A mend would need a lower midpoint (more
source-gate voltage on MP1), an input stage whose pull-down holds that
threshold at every corner, and an amplifier in irt_rbias whose inputs work at
that lower common-mode level: a redesign of irt_rbias and irt_sati_1 together,
with every figure of both cells made anew.  It is not done in this work.

## Sampling with the loop's BIAS

`src/irtick/proofs/sampling.py` runs irt_sati_1 with irt_rbias live on its
BIAS, both extracted (klayout-pex 2.5D) from the drawn layout, with the kit's
models at the nine points of the DC test (tt, ss and ff at their supplies, each
at -40, 25 and 125 C; the rhigh resistors in the matching resistor section).
BIAS drives irt_sati_1 alone.  The run starts from ngspice's operating point,
which for this loop is the state that the DC test's supply ramp settles to
(the tests compare each row's BIAS with the closed-loop table of
docs/irt_rbias.md).  The set-up is that of the case c-sampler-live
(`tests/fixtures/c-sampler-live/README.md`); `tests/test_proof_sampling.py`
runs that case at all nine points with a deck of its own (a PULSE source, the
waveform read back with `wrdata`) and must reproduce the case's table, checks
every row below against that deck, checks each least period at its boundary
with the same deck, and runs the product's own deck at 2 ns at tt 1.20 V 25 C
and ss 1.08 V 125 C against the table.  The three ss points are listed misses (strict
xfail) of `test_sampler_resolves_the_swing_at_2_ns`.

**What the figures do not show: that the loop is live.**  With one sampler on
BIAS, an ideal voltage source at the closed-loop BIAS of docs/irt_rbias.md in
place of irt_rbias gives the same verdicts: in the tests' own deck at 2 ns,
the least Y at a high half's end is 1.19963 V with the loop and 1.19962 V with
the source at tt 1.20 V 25 C (both pass), 0.9314 V and 0.9259 V at ss 1.08 V
125 C (both fail) (`pytest tests/test_proof_sampling_deck.py` on 2026-12-19;
`test_one_sampler_cannot_tell_the_loop_from_a_source` checks the two points,
the same verdict and Y within 10 mV).  So no figure of the table tells a live
loop from a source, and the tests read the decks instead
(`tests/sampling_decks.py`, `bias_faults`, with the tests' own SPICE reader
`tests/spice_deck.py`): each instance is of the two cells, each included from
the file this run's extraction wrote and holding devices and parasitics only;
every element on the samplers' BIAS net is an irt_rbias or irt_sati_1 instance
on its BIAS port (no source, controlled source, capacitor or resistor); one
VDD and VSS pair; besides, only the kit's corner libraries, `.temp`,
`.option` and a `tran` without `uic`.  This check runs on every deck the
command hands to ngspice (the command's own entry point, with ngspice
answering a canned pass: 36 decks), on the deck of each of the two real runs
above, on copies of the product with four planted patches
(`tests/cases/sampling/`: a source at the closed-loop BIAS, the loop behind an
ideal buffer, a 1 nF capacitor on BIAS, an irt_rbias subcircuit that holds a
source), each found in every deck, and on one deck changed in 20 ways, each
of which must fail.  The check reads what the deck holds; it does not show
that the loop would hold a heavier load.  The proof's BIAS drives one sampler,
whereas the block of docs/block.md drives 32 delay stages, 16 samplers and 16
taps from two irt_rbias on one BIAS net; a case where the live loop and a source differ (several samplers
switching together, delay tracks on the same BIAS) is not run (UNMET.md).

<!-- sampling report: begin (written by `python -m irtick.proofs.sampling`) -->

Made by `.venv/bin/python -m irtick.proofs.sampling` on 2026-12-18 (142 s wall, up to 8 ngspice sessions side by side), on the klayout-pex 2.5D netlists of irt_rbias and irt_sati_1 drawn from the source.  A: 20 periods of a square wave from 4/9 to 6/9 of VDD, 50 ps edges; Y loaded by 1 fF; pass when Y is above 90% of VDD 1 ps before the end of every high half and below 10% before the end of every low half.  The least period comes from doubling or halving 2 ns until the verdict changes (within 0.25 to 256 ns), then 4 halvings of the bracket.

| point | BIAS (V) | verdict at 2 ns | least Y at a high half's end (V) | greatest Y at a low half's end (V) | least period that passes (ns) | greatest period found failing (ns) |
|---|---|---|---|---|---|---|
| tt 1.20 V -40 C | 0.6080 | pass | 1.194 | 0.000 | 1.75 | 1.6875 |
| tt 1.20 V 25 C | 0.6238 | pass | 1.200 | 0.000 | 1.125 | 1.0625 |
| tt 1.20 V 125 C | 0.6886 | pass | 1.200 | 0.000 | 0.625 | 0.59375 |
| ss 1.08 V -40 C | 0.5156 | FAIL | 0.000 | 0.000 | 34 | 32 |
| ss 1.08 V 25 C | 0.5314 | FAIL | -0.001 | 0.000 | 8.5 | 8 |
| ss 1.08 V 125 C | 0.5696 | FAIL | 0.931 | 0.000 | 2.125 | 2 |
| ff 1.32 V -40 C | 0.7129 | pass | 1.320 | 0.000 | 0.484375 | 0.46875 |
| ff 1.32 V 25 C | 0.7331 | pass | 1.320 | 0.000 | 0.421875 | 0.40625 |
| ff 1.32 V 125 C | 0.8513 | pass | 1.320 | 0.000 | 0.34375 | 0.328125 |

Verdict at 2 ns: **FAIL at 3 of 9 points: ss 1.08 V -40 C, ss 1.08 V 25 C, ss 1.08 V 125 C**.

<!-- sampling report: end -->

## Bias sweep

Delay A to Y versus BIAS at the reference point (input slew 0.0966 ns, load
0.0234 pF), full-swing input.  Made by
`.venv/bin/python -m irtick.char.sweep irt_sati_1` on 2026-12-17 (12 s wall).
Only the rise follows BIAS: over 0.45 to 1.08 V the tt rise delay goes from
3.5875 to 0.1674 ns, the tt fall delay from 0.1454 to 0.1426 ns (2%).
`tests/test_bias_sweep.py` runs the
sweep again and fails unless this table equals it (within 1% or 0.5 ps), the
nominal row equals the Liberty reference point, and at both corners the rise
slows by more than 2 times from 1.08 to 0.45 V while the fall moves by less
than 5%.

| BIAS (V) | tt rise (ns) | tt fall (ns) | ss rise (ns) | ss fall (ns) |
|---|---|---|---|---|
| 0.40 | 9.5617 | 0.1448 | 7.6851 | 0.2155 |
| 0.45 | 3.5875 | 0.1454 | 3.4680 | 0.2149 |
| 0.50 | 1.7189 | 0.1448 | 1.8451 | 0.2144 |
| 0.55 | 0.9774 | 0.1443 | 1.1148 | 0.2138 |
| 0.60 | 0.6254 | 0.1439 | 0.7423 | 0.2134 |
| 0.65 | 0.4376 | 0.1435 | 0.5363 | 0.2130 |
| 0.70 (nominal) | 0.3299 | 0.1433 | 0.4176 | 0.2128 |
| 0.75 | 0.2661 | 0.1431 | 0.3479 | 0.2125 |
| 0.80 | 0.2276 | 0.1429 | 0.3061 | 0.2124 |
| 0.85 | 0.2042 | 0.1428 | 0.2803 | 0.2123 |
| 0.90 | 0.1895 | 0.1428 | 0.2639 | 0.2122 |
| 0.95 | 0.1801 | 0.1427 | 0.2530 | 0.2121 |
| 1.00 | 0.1738 | 0.1427 | 0.2455 | 0.2121 |
| 1.05 | 0.1694 | 0.1426 | 0.2401 | 0.2120 |
| 1.08 | 0.1674 | 0.1426 | 0.2375 | 0.2120 |
| 1.10 | 0.1662 | 0.1426 | 0.2360 | 0.2120 |
| 1.15 | 0.1638 | 0.1425 | 0.2329 | 0.2119 |
| 1.20 | 0.1619 | 0.1425 | 0.2304 | 0.2119 |

## Delay-family gates that do not apply

- The delay cells' claim of a range of control (delay falls with bias on both
  edges, each more than 2 times slower at 0.45 V than at 1.08 V) is a delay
  claim; the sampler's BIAS sets a threshold, and its fall edge does not pass
  through the BIAS device (table above).  The sweep gates that apply (table
  against a new sweep, nominal row against the Liberty) run on it; the rise
  and fall claim above replaces the two-edge claim.
- Liberty at the second bias point (0.55 V): the specification, section
  "Proof for this project", asks it of delay Liberty.  The sampler's BIAS is
  held by irt_rbias where the threshold sits at the swing midpoint; a file at
  another fixed bias would describe a threshold the loop does not hold.  Its
  committed Liberty is at the nominal bias only
  (`liberty_run.LIBERTY_BIASES`; `tests/test_liberty.py` checks that `lib/`
  holds exactly these files).
- The comparison with kit cells (docs/compare.md) sets each delay cell beside
  the kit cells a designer would place instead (buffers and delay gates).  The
  sampler's job, resolving a small swing about a bias-set threshold, has no
  kit counterpart, and its full-swing figures beside sg13g2_buf_1 would not
  describe that job; it is not compared.

## In the block

`irtick block` places 16 samplers `smp0` .. `smp15`, one in front of each tap
flop of the TDC line, their BIAS on the block's BIAS net (docs/block.md).
