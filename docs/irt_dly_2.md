# irt_dly_2: bias-controlled delay stage, drive 2

A to Y, non-inverting.  Ports `A BIAS Y VDD VSS` (schematic written
as source, `src/irtick/cells/schematics/irt_dly_2.cdl`).  The circuit of irt_dly_1
(docs/irt_dly_1.md) with a stronger output stage: stages 1 and 2 are inverters
whose pull-down runs through an NMOS gated by BIAS, stage 3 is a plain
inverter, and stage 4, the output inverter, has two gate fingers (NMOS 2 x
0.64 um, PMOS 2 x 1.2 um; every other device as in irt_dly_1: NMOS 0.64 um,
PMOS 1.2 um, L 0.13 um).  The bias control is the same; the drive changes
only what Y can drive.

## Layout

`cells.dly(drive=2)` (`src/irtick/cells/delay.py`, the same generator as
irt_dly_1 with the drive as its parameter, on the stage row of
`src/irtick/cells/stages.py`): 12 sites, 5.76 x 3.78 um
(21.7728 um2), one site wider than irt_dly_1 for the second output finger.
The committed LEF is `lib/irt_dly_2.lef`.  The sign-off tests that run over
every cell of `cells.CELLS` (`tests/test_drc.py`, `test_lvs.py`,
`test_xor.py`, `test_template.py`, `test_edges.py`, `test_lef.py`) include
it; they were not run as part of the characterisation described here.

## Liberty

Made on 2026-12-17, on the layout with the template's edge rule, by

    .venv/bin/irtick char --corner tt,ss irt_dly_2 --out build/char
    .venv/bin/irtick char --corner tt,ss --bias 0.55 irt_dly_2 --out build/char-bias

each followed by a copy into `lib/` (24 s wall for the two commands, one
after the other), and made again the same day after every extraction was
rewritten in one fixed form (`irtick.signoff.pex.canonical`, docs/compare.md,
section "Repeatability"): the files came out byte for byte the same.
Files: `irt_dly_2_tt_1p20V_25C.lib`, `irt_dly_2_ss_1p08V_125C.lib`,
`irt_dly_2_tt_1p20V_25C_bias0p55V.lib`,
`irt_dly_2_ss_1p08V_125C_bias0p55V.lib`.
Benches, corners, thresholds, entries and pins are those of irt_dly_1's files
(docs/irt_dly_1.md, section "Liberty"), at the same nominal bias 0.70 V and
second bias 0.55 V, both chosen on irt_dly_1's sweep, each from an ideal
source and neither the BIAS irt_rbias holds (section "At the BIAS irt_rbias
holds" below).  On 2026-12-18 every committed file was written again, by `irtick char --corner tt,ss irt_tdctap_1 irt_dly_1 irt_dly_2 irt_sati_1 --out DIR` (3 min wall, this machine, 8 cores) and, for the 0.55 V files, `irtick char --corner tt,ss --bias 0.55 irt_dly_1 irt_dly_2 --out DIR` (22 s), then copied into `lib/`, when each pin capacitance measured in more than one state became the greatest over the states, each state's figure in a note of the cell (`src/irtick/char/pincap.py`).  Against the files before, only that changed: Y's own capacitance (the greater of A low and A high instead of their mean), the comment line and the notes; every table, leakage and area entry came out the same (BIAS capacitances within 1e-8 pF: A low and A high give the same figure).  The grid is the kit's
grid of drive-2 cells (`nldm.grid`; a test compares it with the kit's
sg13g2_buf_2 tables): input slew 0.0186 to 2.5074 ns as for drive 1, load
0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6 pF, so `max_capacitance` is
0.6 pF, as the kit's sg13g2_buf_2 has it.  The reference point, the second
entry of each index, is input slew 0.0966 ns and load 0.0468 pF.

| | tt 0.70 V | ss 0.70 V | tt 0.55 V | ss 0.55 V |
|---|---|---|---|---|
| cell_rise / cell_fall at 0.0966 ns, 0.0468 pF (ns) | 0.3925 / 0.4183 | 0.5273 / 0.5553 | 0.9939 / 1.0818 | 1.1677 / 1.2525 |
| rise / fall transition there (ns) | 0.0977 / 0.0963 | 0.1513 / 0.1559 | 0.0993 / 0.1240 | 0.1523 / 0.1781 |
| cell_rise / cell_fall at 2.5074 ns, 0.6 pF (ns) | 1.4477 / 1.1980 | 2.0501 / 1.9438 | 2.2297 / 1.7236 | 2.7369 / 2.5270 |
| A / BIAS / Y own capacitance (fF) | 4.40 / 3.36 / 3.67 | 4.24 / 3.24 / 3.71 | 4.39 / 3.19 / 3.67 | 4.26 / 3.06 / 3.71 |
| leakage !A / A (pW) | 313.5 / 252.7 | 1744.0 / 1342.9 | 313.5 / 252.7 | 1744.0 / 1342.9 |

Each delay of the 0.55 V files over the nominal file's at the same point,
least to greatest: 1.44 to 3.03 at tt, 1.30 to 2.67 at ss.  Beside
irt_dly_1 at its own reference point (twice the load here), the nominal-bias
delays are 3.7% (rise) and 6.2% (fall) longer at tt; the A capacitance is the
same (same first stage), Y's own capacitance 1.6 times, the leakage 1.26 times
at tt.

The Verilog model `build/irt_dly_2.v` (written by `irtick build` from the
committed tt file) holds `(A => Y) = (0.3925, 0.4183)`.

## At the BIAS irt_rbias holds

The committed Liberty is made at BIAS 0.70 V from an ideal source (and at the
second bias point, 0.55 V); irt_rbias holds neither. The table below gives the
cell's figures with BIAS held at the closed-loop BIAS of irt_rbias at each
Liberty corner, beside the committed 0.70 V entries, at the point where the
tests re-simulate the committed files. The starved stage sets both edges' delay,
and both move outside the limit. `tests/test_proof_heldbias.py` re-simulates
every row at the held BIAS with a deck of its own. The rest of each table was
not run at the held BIAS.

<!-- heldbias report: begin (written by `python -m irtick.proofs.heldbias`) -->

Made by `.venv/bin/python -m irtick.proofs.heldbias` on 2026-12-18 (100 s wall for all 4 cells, up to 8 ngspice sessions side by side).  irt_dly_2: the klayout-pex 2.5D netlist of the cell drawn from the source, BIAS held by an ideal source at the closed-loop BIAS of irt_rbias at the corner's DC point (docs/irt_rbias.md, "Closed loop"), the product's characterisation benches at one point of each table (the rules of the section "Liberty" above), the pin capacitances and the mean leakage as the Liberty writes them.  Beside each, the committed Liberty's entry at BIAS 0.70 V at the same point.  Arc limit: 5 % of the entry or 2 ps, whichever is larger (libcheck.arc_ok, the specification's limit for an arc); outside it, the entry does not describe the cell at the held BIAS.  Nothing else of the tables was run at the held BIAS.

| corner | BIAS held (V) | figure | point | Liberty, BIAS 0.70 V | at BIAS held | held / Liberty | held - Liberty | change / arc limit | outside the arc limit |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.6238 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.6687 | 0.8793 | 1.32 | +0.2107 | 6.30 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.4140 | 0.5495 | 1.33 | +0.1355 | 6.54 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0187 | 0.0204 | 1.09 | +0.0017 | 0.86 | no |
| tt 1.20 V 25 C | 0.6238 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0258 | 0.0363 | 1.41 | +0.0105 | 5.25 | yes |
| tt 1.20 V 25 C | 0.6238 | A rise_capacitance (fF) | - | 4.403 | 4.403 | 1.00 | -0.000 | - | - |
| tt 1.20 V 25 C | 0.6238 | A fall_capacitance (fF) | - | 4.402 | 4.424 | 1.01 | +0.022 | - | - |
| tt 1.20 V 25 C | 0.6238 | BIAS capacitance (fF) | - | 3.363 | 3.296 | 0.98 | -0.067 | - | - |
| tt 1.20 V 25 C | 0.6238 | Y own capacitance (fF) | - | 3.673 | 3.673 | 1.00 | +0.000 | - | - |
| tt 1.20 V 25 C | 0.6238 | cell_leakage_power (pW) | - | 283.1 | 283.1 | 1.00 | +0.0 | - | - |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.8297 | 1.3177 | 1.59 | +0.4880 | 11.76 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.6369 | 1.0468 | 1.64 | +0.4100 | 12.88 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0279 | 0.0326 | 1.17 | +0.0046 | 2.32 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0349 | 0.0641 | 1.84 | +0.0292 | 14.58 | yes |
| ss 1.08 V 125 C | 0.5696 | A rise_capacitance (fF) | - | 4.272 | 4.172 | 0.98 | -0.100 | - | - |
| ss 1.08 V 125 C | 0.5696 | A fall_capacitance (fF) | - | 4.217 | 4.215 | 1.00 | -0.002 | - | - |
| ss 1.08 V 125 C | 0.5696 | BIAS capacitance (fF) | - | 3.238 | 3.090 | 0.95 | -0.148 | - | - |
| ss 1.08 V 125 C | 0.5696 | Y own capacitance (fF) | - | 3.712 | 3.712 | 1.00 | +0.000 | - | - |
| ss 1.08 V 125 C | 0.5696 | cell_leakage_power (pW) | - | 1543.5 | 1543.5 | 1.00 | +0.0 | - | - |

<!-- heldbias report: end -->

## Bias sweep

Delay A to Y versus BIAS at the reference point (input slew 0.0966 ns, load
0.0468 pF).  Made by `.venv/bin/python -m irtick.char.sweep irt_dly_2` on
2026-12-17 (9 s wall).  The nominal bias is **0.70 V**, the stated range of
monotonic control **0.45 V to 1.08 V**, the same as irt_dly_1's; over every
swept point in it, ends included, the delay falls strictly with rising bias on
both edges at tt and at ss ("monotonic over 0.45 to 1.08 V: yes").  At the
bottom end the tt delay is 8.5 times (rise) and 9.3 times (fall) its value at
the nominal bias.  The points at 0.40 V and above 1.08 V are outside the
claim.

| BIAS (V) | tt rise (ns) | tt fall (ns) | ss rise (ns) | ss fall (ns) |
|---|---|---|---|---|
| 0.40 | 8.4242 | 10.2614 | 7.1485 | 8.2233 |
| 0.45 | 3.3517 | 3.8840 | 3.3601 | 3.7141 |
| 0.50 | 1.6782 | 1.8708 | 1.8533 | 2.0040 |
| 0.55 | 0.9939 | 1.0818 | 1.1677 | 1.2525 |
| 0.60 | 0.6642 | 0.7155 | 0.8228 | 0.8780 |
| 0.65 | 0.4903 | 0.5257 | 0.6354 | 0.6739 |
| 0.70 (nominal) | 0.3925 | 0.4183 | 0.5273 | 0.5553 |
| 0.75 | 0.3346 | 0.3536 | 0.4625 | 0.4839 |
| 0.80 | 0.2991 | 0.3133 | 0.4227 | 0.4403 |
| 0.85 | 0.2770 | 0.2878 | 0.3980 | 0.4132 |
| 0.90 | 0.2630 | 0.2715 | 0.3823 | 0.3960 |
| 0.95 | 0.2540 | 0.2609 | 0.3718 | 0.3846 |
| 1.00 | 0.2480 | 0.2538 | 0.3645 | 0.3768 |
| 1.05 | 0.2438 | 0.2488 | 0.3592 | 0.3711 |
| 1.08 | 0.2418 | 0.2465 | 0.3568 | 0.3685 |
| 1.10 | 0.2407 | 0.2452 | 0.3553 | 0.3669 |
| 1.15 | 0.2384 | 0.2426 | 0.3523 | 0.3637 |
| 1.20 | 0.2365 | 0.2405 | 0.3499 | 0.3611 |

## Logic check on the extracted netlist

The sequence, timing and verdict of docs/irt_dly_1.md (section "Logic check on
the extracted netlist"), with the load 0.0468 pF.  Made by
`.venv/bin/python -m irtick.char.functional irt_dly_2` on 2026-12-17 (5 s wall):

```
model (iverilog): 0110100111001
tt: 0.000 1.200 1.200 0.000 1.200 0.000 0.000 1.200 1.200 1.200 0.000 0.000 1.200
ss: 0.000 1.080 1.080 0.000 1.080 0.000 0.000 1.080 1.080 1.080 0.000 0.000 1.080
all samples match the model
```

## Figures a test checks

Each test below is parametrised over every built cell and runs on irt_dly_2 as
on irt_dly_1; the cases that test a gate itself (damaged copies, planted bugs,
made-up verdict inputs) run on irt_dly_1 only, except where said.

| Figure | Test |
|---|---|
| every entry, pin capacitance, leakage and area of the four files within 1%, or 0.5 ps for times, of a regeneration by the commands above; OpenSTA reads each regenerated file cleanly; a cell_fall entry halved in a copy fails (irt_dly_2 too); the nominal tt file fails against the 0.55 V regeneration (irt_dly_2 too) | `tests/test_char_regen.py` |
| OpenSTA 3.1.0 reads each of the four committed files with no Warning or Error line and reports the cell, its pins and the A to Y arc | `tests/test_liberty_sta.py`, `tests/test_char_bias2.py` |
| entry types, header, grid (the kit's drive-2 grid), `max_transition`, `max_capacitance`, `min_capacitance`, reference point | `tests/test_liberty.py` |
| the arc at input slew 2.5074 ns and load 0.001 pF re-simulated by the tests' own deck, at both corners and both biases: the four tables within 5% or 2 ps, A, BIAS and Y capacitance within 10%, leakage within 5%; a swapped edge and the greatest entry of each table fail there, and so does the least delay except where the point holds it | `tests/test_char_arc.py` |
| every cell_rise and cell_fall entry larger at 0.55 V than at 0.70 V, both corners | `tests/test_char_bias2.py` |
| the sweep monotonic over 0.45 to 1.08 V, both edges, both corners; each edge more than 2 times slower at 0.45 than at 1.08 V; the 0.70 V row equals the Liberty reference point; the table above equals a new sweep within 1% or 0.5 ps | `tests/test_bias_sweep.py` |
| the extracted netlist follows `build/irt_dly_2.v` at tt and ss; the model with `not` for `buf`, and the netlist with A and Y exchanged, fail (irt_dly_2 too) | `tests/test_functional.py` |
| the specify delays equal the tt file's reference point; a changed delay, swapped rise and fall, the ss file, a missing model, specify block or Liberty file fail (irt_dly_2 too) | `tests/test_char_verilog.py` |
| its rows in docs/compare.md | `tests/test_compare.py` (see docs/compare.md) |

In a run of the tests on 2026-12-17 the re-simulated arc differed from the
files by at most 0.88% (tt fall_transition, 0.70 V) in the four tables and
2.3% (ss A fall capacitance, 0.55 V) in the pin capacitances and leakage.

## Not done here

- At tt and 0.55 V the re-simulated point (slew 2.5074 ns, load 0.001 pF)
  itself holds the least cell_fall of the table, as for irt_dly_1, so the case
  "the least entry put in its place fails" cannot be run for that table (a
  listed miss in UNMET.md).
- The independent re-simulation covers one table point, at the first load, as
  for irt_dly_1; the other 48 points, the loads beyond irt_dly_1's grid (0.36
  and 0.6 pF) among them, are checked only against a regeneration by the same
  benches.
- The nominal and second bias were chosen on irt_dly_1's sweep and not chosen
  again for irt_dly_2; its own sweep (above) shows the same range holds.
- No internal power tables; no resistance in the extraction; linear input
  ramps (as for irt_dly_1).
- The block (`irtick block`, docs/block.md) is outside this page; whether it
  places irt_dly_2 is stated there.
