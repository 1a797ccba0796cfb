# irt_dly_1: bias-controlled delay stage

A to Y, non-inverting.  Ports `A BIAS Y VDD VSS` (schematic written as source,
`src/irtick/cells/schematics/irt_dly_1.cdl`).  Stages 1 and 2 are inverters
whose pull-down runs through an NMOS gated by BIAS; stages 3 and 4 are plain
inverters.  A rising edge on A is slowed in stage 1 (its output falls through
the starved pull-down), a falling edge on A in stage 2, so both edges of Y
depend on BIAS.  BIAS is the NMOS gate bias that the replica loop of the
self-aligned threshold inverter (irt_rbias) will drive.

Every figure below comes from ngspice 45 with the kit's `cornerMOSlv.lib`
sections on the klayout-pex 2.5D netlist of the cell (`kpex --2.5D`,
capacitances only, no resistors), one ngspice session per corner, one thread
per session (`set num_threads=1` in a copy of the kit's `.spiceinit` beside
each deck).  klayout-pex writes the same circuit in different forms from run
to run (net numbers, port and capacitor order); the product rewrites each
extraction in one fixed form (`irtick.signoff.pex.canonical`), so the same
layout gives the same decks and the same figures to the last digit
(docs/compare.md, section "Repeatability").  Corners: tt = `mos_tt`,
1.20 V, 25 C; ss = `mos_ss`, 1.08 V, 125 C.
Input edges are linear ramps whose 20-80% time is the stated slew (a ramp lasts
slew/0.6); delays are 50%-50%; Y drives only the stated load capacitor.

## Nominal bias and the range of control

- Nominal bias: **0.70 V** (`NOMINAL_BIAS` in `src/irtick/corners.py`).
- Stated range: **0.45 V to 1.08 V**.  Over every swept point in it, ends
  included, the delay falls strictly with rising bias on both edges at tt and
  at ss.  The top end is the ss supply.  At the bottom end the tt delay is
  already 8.8 times (rise) and 9.7 times (fall) its value at the nominal bias.
  The points at 0.40 V and above 1.08 V were swept and are shown, but they are
  outside the claim.  `irtick char --bias` takes less: 0.55 V to 1.08 V, where
  its benches run to the end for every bias-controlled cell (README, "Use").
- Why 0.70 V: the starved pull-downs still set a large part of the delay (the
  tt rise delay is 1.7 times its value at 1.20 V), so the bias moves the delay
  both ways: at tt the rise delay goes from 0.3784 ns to 0.2229 ns at 1.20 V
  and to 3.3130 ns at 0.45 V.  Between 0.65 and 0.75 V the tt rise delay falls
  by 1.55 ns/V, so a 10 mV error of the bias moves it by about 4%.

Table: delay A to Y versus BIAS, input slew 0.0966 ns, load 0.0234 pF (the
second entries of the Liberty grid, the same point as the Verilog specify
delays).  Made by `.venv/bin/python -m irtick.char.sweep irt_dly_1` on
2026-12-17 (8 s wall), on the layout with the template's edge rule.

| BIAS (V) | tt rise (ns) | tt fall (ns) | ss rise (ns) | ss fall (ns) |
|---|---|---|---|---|
| 0.40 | 8.3713 | 10.1644 | 7.0763 | 8.0952 |
| 0.45 | 3.3130 | 3.8141 | 3.3106 | 3.6131 |
| 0.50 | 1.6506 | 1.8145 | 1.8189 | 1.9235 |
| 0.55 | 0.9736 | 1.0358 | 1.1411 | 1.1899 |
| 0.60 | 0.6478 | 0.6783 | 0.7993 | 0.8298 |
| 0.65 | 0.4756 | 0.4957 | 0.6130 | 0.6361 |
| 0.70 (nominal) | 0.3784 | 0.3938 | 0.5052 | 0.5240 |
| 0.75 | 0.3207 | 0.3327 | 0.4406 | 0.4561 |
| 0.80 | 0.2853 | 0.2944 | 0.4009 | 0.4141 |
| 0.85 | 0.2633 | 0.2700 | 0.3762 | 0.3879 |
| 0.90 | 0.2493 | 0.2543 | 0.3605 | 0.3712 |
| 0.95 | 0.2404 | 0.2440 | 0.3500 | 0.3602 |
| 1.00 | 0.2343 | 0.2371 | 0.3428 | 0.3526 |
| 1.05 | 0.2301 | 0.2323 | 0.3375 | 0.3471 |
| 1.08 | 0.2282 | 0.2301 | 0.3350 | 0.3445 |
| 1.10 | 0.2270 | 0.2289 | 0.3336 | 0.3431 |
| 1.15 | 0.2247 | 0.2263 | 0.3305 | 0.3399 |
| 1.20 | 0.2229 | 0.2243 | 0.3281 | 0.3374 |

`tests/test_bias_sweep.py` runs the same sweep again and fails unless: the
delay falls strictly from each swept point to the next over 0.45 to 1.08 V,
both edges, both corners; each edge slows by more than 2 times from the top to
the bottom of the range; the delays at 0.70 V equal the Liberty reference
point within 1% or 0.5 ps; and this table equals the new sweep within the same
limits.  The same verdict code is run on made-up sweeps: one corner and edge
rising just inside the low end, or just inside the high end, fails alone (four
items, both ends); a flat step fails; a rise just past each end passes with the
stated range and fails once the range is widened to include it; a range end
that was not swept fails.

Each sweep run holds A for 25 ns after each edge and checks that Y has settled
within 1% of the supply before the next edge; a run that has not settled, a
missing point or an unparsed result line fails.

## Logic check on the extracted netlist

A fixed sequence `0110100111001` (both edges, both levels held, one-bit pulses
of each polarity), 5 ns a bit, edges with 0.0966 ns slew, load 0.0234 pF, BIAS
at 0.70 V, drives the extracted netlist at tt and at ss (one ngspice session
each).  Y is sampled 4.5 ns into each bit; a sample above 90% of the supply
reads 1, below 10% reads 0, anything between reads X and fails.  The
reference is the Verilog model itself: `build/irt_dly_1.v` (written by
`irtick build`) is run under Icarus Verilog (`iverilog -gspecify`, then `vvp`)
on the same sequence and sampled at the same times.  Every sample of both
corners must equal the model's.

Made by `.venv/bin/python -m irtick.char.functional irt_dly_1` on 2026-12-17
(5 s wall), on the layout with the template's edge rule:

```
model (iverilog): 0110100111001
tt: 0.000 1.200 1.200 0.000 1.200 0.000 0.000 1.200 1.200 1.200 0.000 0.000 1.200
ss: 0.000 1.080 1.080 0.000 1.080 0.000 0.000 1.080 1.080 1.080 0.000 0.000 1.080
all samples match the model
```

`tests/test_functional.py` runs it and also fails it with: the model's `buf`
changed to `not`; the nets A and Y exchanged inside a copy of the extracted
netlist; a missing model, a model without the module, a missing netlist, a
netlist without transistors; garbled ngspice or vvp output; a sample just past
either logic threshold (each alone).

The same check runs on every logic cell and on irt_tdctap_1 (Q sampled before
and after each clock edge).  Its sequence holds A still for nanoseconds around
each clock edge, so it says nothing of A moving near the edge; for the tap that
is checked apart, against the model's capture window (docs/irt_tdctap_1.md,
"Verilog model").

## Liberty

`irtick char --corner tt,ss irt_dly_1` writes `irt_dly_1_tt_1p20V_25C.lib` and
`irt_dly_1_ss_1p08V_125C.lib` (default folder `build/char`); the committed
copies in `lib/` were made by that command followed by a copy into `lib/`,
last on 2026-12-17 after the template's edge rule changed the layout (and
made again after the extraction's fixed form came in: byte for byte the
same).
It draws the cell with klayout.db (the same drawing code as `irtick build`),
extracts it with klayout-pex, and runs one ngspice session per corner (the two
corners side by side) at BIAS 0.70 V from an ideal source, which is not the
BIAS irt_rbias holds (section "At the BIAS irt_rbias holds" below).
On 2026-12-18 every committed file was written again, by `irtick char --corner tt,ss irt_tdctap_1 irt_dly_1 irt_dly_2 irt_sati_1 --out DIR` (3 min wall, this machine, 8 cores) and, for the 0.55 V files, `irtick char --corner tt,ss --bias 0.55 irt_dly_1 irt_dly_2 --out DIR` (22 s), then copied into `lib/`, when each pin capacitance measured in more than one state became the greatest over the states, each state's figure in a note of the cell (`src/irtick/char/pincap.py`).  Against the files before, only that changed: Y's own capacitance (the greater of A low and A high instead of their mean), the comment line and the notes; every table, leakage and area entry came out the same (BIAS capacitances within 1e-8 pF: A low and A high give the same figure).

Contents, in the kit's units (ns, pF, pW) and kit-style thresholds (slews
20-80%, delays 50%):

- `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` of A to Y
  (positive unate) on the kit's 7x7 grid of drive-1 cells (`nldm.grid`; a
  test compares it with the kit's sg13g2_buf_1 tables): input slew 0.0186,
  0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns; load 0.001, 0.0234, 0.039,
  0.0648, 0.108, 0.18, 0.3 pF.  One transient per point, a rising then a
  falling edge on A.
- Pin A: `rise_capacitance` and `fall_capacitance` from the charge into A over
  a full rising and falling swing at the first table point, over the supply;
  `capacitance` their mean; `max_transition` the greatest slew of the grid.
- Pin BIAS: input, no timing arc; `capacitance` small-signal at 1 MHz at the
  nominal bias, the greater of A low and A high (here the two are the same
  to five digits); each state's figure is in a note of the cell.
- Pin Y: `function : "A"`, `max_capacitance` and `min_capacitance` the
  greatest and least load of the grid.  Y's own capacitance (small-signal at
  1 MHz, the greater of A low and A high, about 12% apart; each in a note of
  the cell) is written as `irt_intrinsic_capacitance` (a
  `define`d attribute) and `capacitance : 0`: the tables already include it,
  and OpenSTA 3.1.0 adds a driver pin's `capacitance` to the load it sees
  (a run of `report_checks` on a one-cell netlist with 0.1 pF written on Y
  showed 0.1234 pF for a 0.0234 pF load), which would count it twice.
- Leakage: power from VDD at the operating point for `!A` and `A` at the
  nominal bias; `cell_leakage_power` their mean.  Current into BIAS is not
  included.
- `pg_pin` VDD (primary_power) and VSS (primary_ground), `voltage_map`.

Figures of the committed files, made by `irtick char --corner tt,ss
irt_dly_1` on 2026-12-17 (20 s wall for this command and the one at 0.55 V
below, one after the other), on the layout with the template's edge rule;
Y's own capacitance from the same command on 2026-12-18 (the greater of A's
states, above):

| | tt 1.20 V 25 C | ss 1.08 V 125 C |
|---|---|---|
| cell_rise at 0.0966 ns, 0.0234 pF (ns) | 0.3784 | 0.5052 |
| cell_fall at 0.0966 ns, 0.0234 pF (ns) | 0.3938 | 0.5240 |
| rise / fall transition there (ns) | 0.0970 / 0.0941 | 0.1505 / 0.1537 |
| cell_rise / cell_fall at 2.5074 ns, 0.3 pF (ns) | 1.4324 / 1.1734 | 2.0270 / 1.9121 |
| A capacitance (pF) | 0.00440 | 0.00425 |
| BIAS capacitance (pF) | 0.00331 | 0.00319 |
| Y own capacitance (pF) | 0.00225 | 0.00232 |
| leakage !A / A (pW) | 235.0 / 213.7 | 1236.5 / 1232.5 |

The files committed before the edge rule (same command, same day, on the
previous layout) lay within the regeneration limits of these: every delay
entry of the four files moved by 0.12% or less, at the reference point by at
most 0.4 ps at the nominal bias and 1.1 ps at 0.55 V (ss cell_fall both).

Time step control: `.option reltol=1e-5 trtol=0.5` and a 50 ps cap on the
step.  In one run with a 5 ps cap instead (2026-12-17, the tt table at input
slews 0.0966 and 2.5074 ns and loads 0.001 and 0.0234 pF only, a script run once
outside the tests, not repeated by a test), the reference point's cell_rise read 0.378395 ns
against 0.378380 ns in the committed file, and the rise transition at the
largest slew and first load 17.971 ps against 17.975 ps.  On the layout before
the edge rule (2026-12-17, not repeated on the present one), with ngspice's
default tolerances a delay at the sweep point (BIAS 0.75 V) moved by 6% between
a 100 ps and a 1 ps step cap, and with a cap of 1/500 of each run the rise
transition at the largest slew and first load read 44 ps where the settings
above give 18 ps; those settings are not used.

### Verilog specify delays

`irtick build` writes the specify block of `build/irt_dly_1.v` from the
committed tt file with `irtick.views.liberty.reference_delays`: `cell_rise`
and `cell_fall` at input slew 0.0966 ns and load 0.0234 pF (second entry of
each index, `liberty.REFERENCE_INDEX`), to 4 decimals of a ns:
`(A => Y) = (0.3784, 0.3938)`.
`tests/test_char_verilog.py` compares the built model with the table entry it
reads itself, and fails on a changed delay, swapped rise and fall, the ss file,
a missing model, specify block or Liberty file.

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

Made by `.venv/bin/python -m irtick.proofs.heldbias` on 2026-12-18 (100 s wall for all 4 cells, up to 8 ngspice sessions side by side).  irt_dly_1: the klayout-pex 2.5D netlist of the cell drawn from the source, BIAS held by an ideal source at the closed-loop BIAS of irt_rbias at the corner's DC point (docs/irt_rbias.md, "Closed loop"), the product's characterisation benches at one point of each table (the rules of the section "Liberty" above), the pin capacitances and the mean leakage as the Liberty writes them.  Beside each, the committed Liberty's entry at BIAS 0.70 V at the same point.  Arc limit: 5 % of the entry or 2 ps, whichever is larger (libcheck.arc_ok, the specification's limit for an arc); outside it, the entry does not describe the cell at the held BIAS.  Nothing else of the tables was run at the held BIAS.

| corner | BIAS held (V) | figure | point | Liberty, BIAS 0.70 V | at BIAS held | held / Liberty | held - Liberty | change / arc limit | outside the arc limit |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.6238 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.6587 | 0.8681 | 1.32 | +0.2094 | 6.36 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.3965 | 0.5248 | 1.32 | +0.1283 | 6.47 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0180 | 0.0198 | 1.10 | +0.0018 | 0.90 | no |
| tt 1.20 V 25 C | 0.6238 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0240 | 0.0334 | 1.39 | +0.0094 | 4.68 | yes |
| tt 1.20 V 25 C | 0.6238 | A rise_capacitance (fF) | - | 4.403 | 4.405 | 1.00 | +0.002 | - | - |
| tt 1.20 V 25 C | 0.6238 | A fall_capacitance (fF) | - | 4.402 | 4.403 | 1.00 | +0.001 | - | - |
| tt 1.20 V 25 C | 0.6238 | BIAS capacitance (fF) | - | 3.315 | 3.248 | 0.98 | -0.067 | - | - |
| tt 1.20 V 25 C | 0.6238 | Y own capacitance (fF) | - | 2.252 | 2.252 | 1.00 | +0.000 | - | - |
| tt 1.20 V 25 C | 0.6238 | cell_leakage_power (pW) | - | 224.3 | 224.3 | 1.00 | +0.0 | - | - |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.8148 | 1.2998 | 1.60 | +0.4851 | 11.91 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.6152 | 1.0053 | 1.63 | +0.3901 | 12.68 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0266 | 0.0314 | 1.18 | +0.0047 | 2.37 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0333 | 0.0586 | 1.76 | +0.0252 | 12.62 | yes |
| ss 1.08 V 125 C | 0.5696 | A rise_capacitance (fF) | - | 4.271 | 4.215 | 0.99 | -0.057 | - | - |
| ss 1.08 V 125 C | 0.5696 | A fall_capacitance (fF) | - | 4.221 | 4.151 | 0.98 | -0.070 | - | - |
| ss 1.08 V 125 C | 0.5696 | BIAS capacitance (fF) | - | 3.190 | 3.042 | 0.95 | -0.148 | - | - |
| ss 1.08 V 125 C | 0.5696 | Y own capacitance (fF) | - | 2.317 | 2.317 | 1.00 | -0.000 | - | - |
| ss 1.08 V 125 C | 0.5696 | cell_leakage_power (pW) | - | 1234.5 | 1234.5 | 1.00 | +0.0 | - | - |

<!-- heldbias report: end -->

## Gates and their tests

Each gate below runs on every built cell (`irtick.cells.CELLS`: irt_dly_1,
irt_dly_2, docs/irt_dly_2.md, and irt_sati_1, docs/irt_sati_1.md), except the
monotonic-bias claim and the Liberty at the second bias, which run on the
delay cells only (docs/irt_sati_1.md, "Delay-family gates that do not
apply"); the cases in the third column run on irt_dly_1, and those that
docs/irt_dly_2.md names on irt_dly_2 too.

| Gate | Test file | Fails on (each run by the tests) |
|---|---|---|
| OpenSTA 3.1.0 `read_liberty` + `report_lib_cell`: no line with Warning or Error (any case), exit 0, the cell reported | `tests/test_liberty_sta.py` | a short table row, a non-number, an unknown template (Warning), a missing brace (Error), a missing file, a wrong cell name; each verdict term alone on made-up output |
| Committed figures within 1%, or 0.5 ps for times, of a regeneration (every table entry, pin capacitance, leakage, area) | `tests/test_char_regen.py`, `tests/test_liberty.py` | a cell_fall entry halved in a copy (against the regeneration) and a cell_rise entry halved (against the committed file); one entry of each kind just past +1% and -1%; a 0.02 ns entry just past +-0.5 ps; a missing pin, leakage state, arc or attribute; a missing or garbled file |
| One arc re-simulated by a deck written in the tests (its own PULSE stimulus, `meas when`, current probes, 100 MHz AC, its own runner), at slew 2.5074 ns and load 0.001 pF: each of the four tables within 5% or 2 ps; A, BIAS, Y capacitance within 10%; leakage within 5% | `tests/test_char_arc.py` | at this point a swapped rise and fall (delay or transition) fails at both corners, and so do the greatest entry of each table and the least delay; a doubled or halved capacitance or leakage fails |
| Bias sweep monotonic over 0.45-1.08 V | `tests/test_bias_sweep.py` | see above |
| Extracted netlist follows the Verilog model | `tests/test_functional.py` | see above |
| Specify delays equal the Liberty reference | `tests/test_char_verilog.py` | see above |

Removed or garbled inputs (`tests/test_char_inputs.py` and the files above):
a missing extracted netlist, one with other ports or no transistors; ngspice
missing from PATH; the kit's `.spiceinit` missing; an ngspice run that prints
an error; table output with a missing, repeated or out-of-grid point, a missing
or extra field, a non-number, a non-finite value, an output that did not
settle, a negative delay, a missing leakage or AC line, a leakage or
capacitance of the wrong sign, a bare result line.  Each raises; none passes or
skips.

Planted bugs, each a patch in `tests/cases/char/` applied by
`tests/test_char_patches.py` to a copy of `src/` and run from there
(PYTHONPATH); an unpatched copy through the same harness passes:

| Patch | What it plants | Caught by |
|---|---|---|
| `swap_rise_fall` | cell_rise and cell_fall exchanged | arc re-simulation (cell_rise, cell_fall) |
| `a_cap_half` | A capacitance over twice the supply | capacitance against the independent run |
| `leak_half_supply` | leakage at half the supply | leakage against the independent run |
| `slew_10_90` | 10-90% slews instead of 20-80% | arc re-simulation (both transitions) |
| `reference_first_point` | specify delays from the first table point | specify check |
| `greatest_is_least` | `greatest()` returns the least | greatest/least on unequal inputs in both orders |
| `monotonic_not_strict` | monotonic verdict accepts a flat step | the flat-step case |
| `functional_no_x_band` | logic read at half the supply, no X | the just-past-threshold case |

## Running the tests

`.venv/bin/python -m pytest -n 4 --dist loadgroup tests/test_char*.py
tests/test_liberty*.py tests/test_functional*.py tests/test_bias*.py` after
`irtick build` (the functional and specify tests read `build/<cell>.v`).
Heavy results (per cell: one extraction, one `irtick char` run per bias, the
sweep, the independent run per bias, the logic check) are made once per
pytest run under `build/test-char/<run id>/` and shared by all xdist workers
through a file lock; tests that share one carry the same `xdist_group`, one
group per cell.  On 2026-12-17 this set together with
`tests/test_compare*.py` and `tests/test_pex.py`, over irt_dly_1 and
irt_dly_2 (617 tests), took 55 s of wall time with 4 workers on this 8-core
machine (shared with other work); `irtick char --corner tt,ss` for both cells
at both biases, the four commands one after the other, took 51 s.

## Not done here

- Internal power tables are not written.
- The extraction has no resistors (2.5D capacitances only).
- The input waveform is a linear ramp, not the output of a driving cell; the
  project's tool facts (section "ngspice with the kit models") report that the
  waveform shape moved kit-cell results by 10 to 20%.

## Liberty at the second bias point (0.55 V)

The specification, section "Proof for this project", asks for delay Liberty at
the nominal bias and at one other bias point.  The second point is **0.55 V**
(`SECOND_BIAS` in `src/irtick/char/liberty_run.py`), inside the stated range
0.45 to 1.08 V and below the nominal 0.70 V.  The committed files
`lib/irt_dly_1_tt_1p20V_25C_bias0p55V.lib` and
`lib/irt_dly_1_ss_1p08V_125C_bias0p55V.lib` were made on 2026-12-17, on the
layout with the template's edge rule, by

    .venv/bin/irtick char --corner tt,ss --bias 0.55 irt_dly_1 --out build/char-bias

followed by a copy into `lib/` (one extraction, the two ngspice sessions side
by side).  Everything else is as for the nominal files above
(same grid, thresholds, entries and benches); the library name and the
comment carry the bias (`irt_dly_1_tt_1p20V_25C_bias0p55V`, "at BIAS 0.550 V").

Figures of the committed files:

| | tt 1.20 V 25 C | ss 1.08 V 125 C |
|---|---|---|
| cell_rise / cell_fall at 0.0966 ns, 0.0234 pF (ns) | 0.9736 / 1.0358 | 1.1411 / 1.1898 |
| rise / fall transition there (ns) | 0.0985 / 0.1171 | 0.1513 / 0.1701 |
| cell_rise / cell_fall at 2.5074 ns, 0.3 pF (ns) | 2.2080 / 1.6796 | 2.7088 / 2.4660 |
| each delay over the nominal file's at the same point, least to greatest | 1.43 to 3.09 | 1.29 to 2.70 |
| A / BIAS / Y own capacitance (pF) | 0.00440 / 0.00314 / 0.00213 | 0.00424 / 0.00301 / 0.00219 |
| leakage !A / A (pW) | 235.0 / 213.7 | 1236.5 / 1232.5 |

The delays at the reference point equal the 0.55 V row of the bias sweep table
above to its printed digits but one: ss cell_fall reads 1.1898 ns in the file
and 1.1899 ns in the sweep (another session).  Leakage equals the nominal
file's within 0.01%.

### Gates on these files

The nominal files' gates are run on them too, each test parametrised over both
biases (`NOMINAL_BIAS`, `SECOND_BIAS`):

- OpenSTA 3.1.0 reads each committed file with no line containing Warning or
  Error and reports the cell (`tests/test_char_bias2.py`), and reads each
  regenerated one the same way (`tests/test_char_regen.py`).
- Each committed figure lies within 1%, or 0.5 ps, of a regeneration by
  `irtick char --corner tt,ss --bias 0.55 irt_dly_1` (`tests/test_char_regen.py`;
  a cell_fall entry halved in a copy fails; the nominal tt file fails against
  the 0.55 V regeneration).
- The arc at input slew 2.5074 ns and load 0.001 pF is re-simulated by the
  tests' own deck at 0.55 V (`tests/test_char_arc.py`): each of the four
  tables within 5% or 2 ps, and the pin capacitances and leakage.  In a run
  of the tests on 2026-12-17 (after the edge rule) the four tables differed
  from it by at most 0.52% (tt fall_transition).  At that point a swapped rise and fall fails at both
  corners; the greatest entry of each table fails too.  At tt the point itself
  holds the least cell_fall of the table (there the fall delay falls with
  input slew), so the least-for-entry case is left out for that one table; it
  is run for the other three (corner, table) pairs of delays.
- Every cell_rise and cell_fall entry of the 0.55 V file is larger than the
  nominal file's at the same point, both corners, all 49 points each
  (`liberty_run.slower_at_lower_bias`, `tests/test_char_bias2.py`).  The same
  verdict fails when one entry of one table is set equal to, or 0.1% below,
  the nominal one (alone, at three points, each edge), when the two files are
  exchanged (all 98 points), on a missing arc and on other indices; an entry
  0.01% above the nominal one passes.

Not done here: no Verilog model at the second bias (the specify delays come
from the nominal tt file); the bias sweep gives the delay at one table point
only for biases other than 0.70 and 0.55 V.
