# The irtick delay cells beside the kit's own cells

This page compares the area, delay and power of the irtick delay cells,
irt_dly_1 (drive 1) and irt_dly_2 (drive 2), with the kit's own cells of the
same drive, and judges them as a library designer would.  The kit cells
chosen (`GROUPS` in the code):

- beside irt_dly_1, the drive-1 cells that a designer would otherwise place
  for a delay: `sg13g2_buf_1`, `sg13g2_dlygate4sd1_1`,
  `sg13g2_dlygate4sd2_1` and `sg13g2_dlygate4sd3_1`;
- beside irt_dly_2, `sg13g2_buf_2`: the kit's only non-inverting one-input
  cell of drive 2.  The kit's delay gates exist at drive 1 only; its other
  drive-2 cells invert (`sg13g2_inv_2`), have an enable (`sg13g2_ebufn_2`) or
  are logic gates (`sg13g2_and2_2` and the like), so none of them is a
  drop-in for a non-inverting delay stage.  The kit's way to a fixed delay
  into a drive-2 load, a delay gate followed by `sg13g2_buf_2`, is a chain of
  two cells and is not compared here.

The sampler irt_sati_1 is not compared (docs/irt_sati_1.md, section
"Delay-family gates that do not apply").

Code: `src/irtick/char/compare.py`.  Command:

    .venv/bin/python -m irtick.char.compare      # rewrites the table below

## Where each figure comes from

One point per drive, for every cell of that drive: input slew 0.0966 ns
(20-80%), and load 0.0234 pF at drive 1, 0.0468 pF at drive 2 (the `load`
column).  Each is the second entry of each index of the kit's grid of that
drive, which the irtick cell's Liberty shares (docs/irt_dly_1.md,
docs/irt_dly_2.md), so the bilinear interpolation that the module applies to
every table returns the table entry itself there.  It is also the point of
each irtick cell's Verilog specify delays and of its bias sweep.  Rows of
different drives are at different loads: compare a cell with the rows of its
own drive.

- Kit cells, tt and ss: the kit's Liberty files
  `sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`
  (libs.ref/sg13g2_stdcell/lib), arc A to X.  irt_dly_1 and irt_dly_2: their
  committed Liberty at the nominal bias 0.70 V and at the second bias point
  0.55 V (lib/), arc A to Y.  The module checks that the supply and
  temperature of each file are those of the corner, and the units (ns, pF,
  pW, V).
- Area: the Liberty `area`; the module fails unless it equals width times
  height of the LEF `SIZE` (the kit's LEF, each irtick cell's committed LEF).
- Delay rise / fall: `cell_rise` / `cell_fall`; "slower edge" is the larger of
  the two.  Transition: `rise_transition` / `fall_transition` (20-80%).
- A capacitance: the pin's Liberty `capacitance`.
- Leakage: `cell_leakage_power`, the mean over the two input states in both
  libraries.
- Energy per transition, ngspice: simulated by the module for every cell with
  one deck and one definition, one ngspice session per corner with all cells
  side by side, each on its own load: the energy that the cell's own VDD
  source delivers over one rising and one falling edge of A, less the static
  energy over that time, less C_load x VDD^2 (which any driver of the load
  delivers per cycle), halved.  Kit cells run on the kit's SPICE netlist
  (libs.ref/sg13g2_stdcell/spice: devices with junction areas, no wiring
  capacitance), the irtick cells on their klayout-pex 2.5D netlists as in
  their Liberty, at their bias.
- Kit Liberty internal energy: the mean of the kit's `rise_power` and
  `fall_power` of the A arc at the point (V^2 x pF = pJ, shown in fJ).  It is
  the kit's own figure of the same quantity, shown beside the simulated one.

## Table

`n/a`: the irtick cells' Liberty has no internal power tables, so there is no
Liberty figure of their internal energy; only the simulated one.

<!-- compare table: begin (written by python -m irtick.char.compare) -->
Made by `python -m irtick.char.compare` on 2026-12-17.  Point: input slew 0.0966 ns (20-80%) for every row; load (column 'load') the second of each drive's grid: 0.0234 pF for irt_dly_1 and sg13g2_buf_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, 0.0468 pF for irt_dly_2 and sg13g2_buf_2.

| cell | corner | BIAS (V) | load (pF) | area (um2) | A capacitance (fF) | delay rise (ns) | delay fall (ns) | slower edge (ns) | transition rise (ns) | transition fall (ns) | leakage (pW) | energy per transition, ngspice (fJ) | kit Liberty internal energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| irt_dly_1 | tt | 0.70 | 0.0234 | 19.9584 | 4.402 | 0.3784 | 0.3938 | 0.3938 | 0.0970 | 0.0941 | 224.3 | 16.46 | n/a |
| irt_dly_1 | tt | 0.55 | 0.0234 | 19.9584 | 4.397 | 0.9736 | 1.0358 | 1.0358 | 0.0985 | 0.1171 | 224.3 | 18.84 | n/a |
| sg13g2_buf_1 | tt | - | 0.0234 | 7.2576 | 2.263 | 0.1492 | 0.1421 | 0.1492 | 0.1040 | 0.0803 | 110.3 | 5.70 | 5.78 |
| sg13g2_dlygate4sd1_1 | tt | - | 0.0234 | 14.5152 | 1.486 | 0.2161 | 0.2293 | 0.2293 | 0.1038 | 0.0789 | 186.8 | 11.83 | 12.51 |
| sg13g2_dlygate4sd2_1 | tt | - | 0.0234 | 14.5152 | 1.483 | 0.2713 | 0.2929 | 0.2929 | 0.1044 | 0.0841 | 188.6 | 14.19 | 14.78 |
| sg13g2_dlygate4sd3_1 | tt | - | 0.0234 | 16.3296 | 1.502 | 0.4636 | 0.4802 | 0.4802 | 0.1126 | 0.1000 | 399.9 | 20.55 | 20.96 |
| irt_dly_2 | tt | 0.70 | 0.0468 | 21.7728 | 4.402 | 0.3925 | 0.4183 | 0.4183 | 0.0977 | 0.0963 | 283.1 | 20.77 | n/a |
| irt_dly_2 | tt | 0.55 | 0.0468 | 21.7728 | 4.386 | 0.9939 | 1.0818 | 1.0818 | 0.0993 | 0.1240 | 283.1 | 22.61 | n/a |
| sg13g2_buf_2 | tt | - | 0.0468 | 9.0720 | 2.619 | 0.1647 | 0.1601 | 0.1647 | 0.1045 | 0.0826 | 181.5 | 9.17 | 10.12 |
| irt_dly_1 | ss | 0.70 | 0.0234 | 19.9584 | 4.246 | 0.5052 | 0.5240 | 0.5240 | 0.1505 | 0.1537 | 1234.5 | 13.06 | n/a |
| irt_dly_1 | ss | 0.55 | 0.0234 | 19.9584 | 4.242 | 1.1411 | 1.1898 | 1.1898 | 0.1513 | 0.1701 | 1234.5 | 13.66 | n/a |
| sg13g2_buf_1 | ss | - | 0.0234 | 7.2576 | 2.115 | 0.2179 | 0.2081 | 0.2179 | 0.1604 | 0.1312 | 531.7 | 4.57 | 4.69 |
| sg13g2_dlygate4sd1_1 | ss | - | 0.0234 | 14.5152 | 1.395 | 0.3268 | 0.3438 | 0.3438 | 0.1607 | 0.1299 | 914.9 | 9.41 | 9.98 |
| sg13g2_dlygate4sd2_1 | ss | - | 0.0234 | 14.5152 | 1.394 | 0.4074 | 0.4364 | 0.4364 | 0.1620 | 0.1370 | 957.9 | 11.21 | 11.67 |
| sg13g2_dlygate4sd3_1 | ss | - | 0.0234 | 16.3296 | 1.419 | 0.7086 | 0.7379 | 0.7379 | 0.1777 | 0.1614 | 1811.3 | 16.02 | 16.35 |
| irt_dly_2 | ss | 0.70 | 0.0468 | 21.7728 | 4.245 | 0.5273 | 0.5553 | 0.5553 | 0.1513 | 0.1559 | 1543.5 | 16.46 | n/a |
| irt_dly_2 | ss | 0.55 | 0.0468 | 21.7728 | 4.263 | 1.1677 | 1.2525 | 1.2525 | 0.1523 | 0.1781 | 1543.5 | 16.79 | n/a |
| sg13g2_buf_2 | ss | - | 0.0468 | 9.0720 | 2.453 | 0.2380 | 0.2317 | 0.2380 | 0.1608 | 0.1340 | 882.3 | 7.29 | 8.10 |

<!-- compare table: end -->

## How the figures are checked

`tests/test_compare.py` runs a plain ngspice deck written in the test
(`tests/test_compare_shared.py`: PULSE stimulus through a 0 V probe per cell,
`meas when` crossings, probe integrals, an operating point of static copies
for leakage; one session per corner, all cells side by side, each on the load
of its drive written in the test; kit cells on the kit's SPICE netlist, the
irtick cells on their extracted netlists) and compares every figure of the
table with it.  Each tolerance is far inside a factor of 2, and for each
figure the test also asserts that the figure doubled and halved fails:

| figure | kit cells | irt_dly_1, irt_dly_2 |
|---|---|---|
| delay, transition | 25% | the specification's arc limit, 5% or 2 ps |
| rise against fall | same order as the plain deck, every pair | same |
| A capacitance | 30% | 10% |
| leakage (cell mean and each state) | 30% | 5% |
| energy, ngspice | 5% | 5% |
| kit Liberty internal energy | 25% | (none written) |

Why these limits: the kit's tables come from the kit's own characterisation,
the plain deck runs the kit's SPICE netlist with an ideal linear ramp; the
project's tool facts (section "ngspice with the kit models") put such decks
within about 5 to 20% of the kit's tables.  In a run of `tests/test_compare.py`
on 2026-12-17 (with irt_dly_2 and sg13g2_buf_2) the kit's delays lay 4.5 to
10.5% above the plain deck's (largest: sg13g2_buf_2 cell_rise at ss),
transitions within 3.6% (sg13g2_buf_2 fall at tt), A capacitances 12.6 to
21.5% below it (the plain deck counts the whole charge of a full swing;
largest: sg13g2_buf_2 at ss), one leakage state 27.5% above it (sg13g2_buf_1
with A high at tt; the cell means within 15%), the kit's internal energy
within 11.1% (sg13g2_buf_2 at ss), and this module's energy within 0.4%.  The
irtick cells run on the same extracted netlists in both decks; their largest
difference was 1.3% (A capacitance of irt_dly_2 at 0.55 V and ss).

A swapped rise and fall of a kit delay changes it by only 2.7 to 7.7% at these
points (2.7%: sg13g2_buf_2 at ss), inside 25%, so the test asserts separately
that rise and fall stand in the same order as in the plain deck for every
cell, corner and kind (delay, transition), and that each pair differs by more
than 1% in the plain deck; a swapped pair of each row fails this check.  In
that run two pairs were under 2% apart: irt_dly_2's transitions at tt and
0.70 V (0.0978 / 0.0965 ns, 1.3%) and sg13g2_buf_2's delays at ss (0.2154 /
0.2114 ns, 1.9%); every other pair 2% or more.

The written table is compared with a new run of the module (the same limits
as committed Liberty against a regeneration: 1%, or 0.5 ps for times); each
area is compared with the LEF `SIZE` read by the test's own parser, and each
row's load with the load the plain deck drives.
`tests/test_compare_units.py` runs the interpolation, the slower-edge rule,
the readers, the energy parser and the table reader on made-up and damaged
inputs (a point outside the grid, a load past a drive-1 kit grid, a kit named
`nokit`, a kit Liberty copy without the cell or without its internal power, a
LEF without `SIZE`, a missing irtick LEF, an ngspice output with a missing,
repeated or unsettled result, a table row with a non-number, a document
without its markers), checks that each group's point is an entry of every grid
of the group (read from the kit's Liberty), and runs every limit above just
inside and just past each side; `tests/test_compare.py` also moves one figure
of one real row just past its limit, each side, and only that row fails (rows
of both drives and both kinds).  `tests/test_compare_patches.py` applies the
planted bugs in `tests/cases/compare/` to a copy of `src/` and runs the check
that must catch each; an unpatched copy passes every one:

| patch | what it plants | caught by |
|---|---|---|
| `worse_returns_smaller` | the slower-edge rule takes the smaller delay | the rule on unequal inputs in both orders (both fail); on the real rows every slower-edge figure is then the faster edge |
| `kit_rise_fall_swapped` | kit delay rise read from `cell_fall`, fall from `cell_rise` | the rise/fall order against the plain deck, every kit row (the 25% limit alone passes all of them) |
| `bilinear_axes_swapped` | slew looked up in the load index and the reverse | the interpolation on a made-up table; at the compared points every figure stays the same (asserted) |
| `energy_keeps_load` | C_load x VDD^2 left inside the internal energy | the module's energy against the plain deck, every row (18) |
| `kit_energy_not_halved` | the kit's internal energy as rise_power + fall_power | the kit's energy against the plain deck, every kit row (10) |

## Repeatability

A figure of the same commit must not move from run to run: a just-past-the-limit
case is sized against the rounding of the written figure and the figure's
run-to-run spread.  What was measured on 2026-12-17 (one machine, 8 cores),
on the layout of irt_dly_1 at commits 8f9b44a and 24ef3b3:

- klayout-pex is not repeatable in form.  `kpex extract --2.5D` run on one GDS
  (each run its own process, some with `PYTHONHASHSEED=0`) wrote 5 different
  netlists of one circuit in 24 runs (8f9b44a) and 4 in 10 runs (24ef3b3):
  KLayout's netlist extraction numbered the unnamed nets differently, ordered
  the subcircuit's ports `Y BIAS ...` or `BIAS Y ...` and, at 24ef3b3, the
  devices differently; the capacitors follow the net names.  Values were the
  same.  The LVS step alone (`klayout -b -r sg13g2.lvs`, 8 runs, and 8 more
  with `threads(1)` added to a copy of the deck) did the same, so the cause is
  in KLayout's extraction, not in a setting of ours.
- ngspice is repeatable: the same deck text gives the same output to the last
  digit.  But its result depends on the netlist's form in the last digits.
  On every form, each Liberty table entry, pin capacitance and leakage (both
  corners, both biases), each bias-sweep point and each figure of the plain
  and independent test decks came out the same (one BIAS capacitance of the
  independent deck within 1e-11), while the energies of this page took up to
  3 values per cell: up to 0.034% apart at 8f9b44a and 0.098% at 24ef3b3
  (sg13g2_buf_1 at ss: 4.5702, 4.5730 and 4.5746 fJ; sg13g2_dlygate4sd3_1 at
  ss: 16.0230, 16.0246 and 16.0256 fJ; an earlier CI run read 16.0257 and
  16.0248 fJ).  The kit cells' figures move too, though their own netlist
  does not change: they share one session with the irtick cells.
- The fix: every extraction is rewritten in one fixed form
  (`irtick.signoff.pex.canonical`: ports in the schematic's order; devices
  and unnamed nets ordered by colour refinement of the circuit itself, so the
  extractor's numbers and line order do not matter; capacitors sorted).  The
  24 and the 10 netlists above, 20 more extractions at 24ef3b3 and 8 of
  irt_dly_2 each gave one fixed netlist per cell, and the figures on it were
  the same in two runs of every deck (tables, sweep, energy).
  `tests/test_pex.py` extracts the cell three times and compares the files
  and renumbers a real extraction; `tests/test_compare.py` runs the energy
  deck a second time and compares every figure.  The table above was made
  after the fix (the run it names, irt_dly_2 included).  The table made
  earlier the same day, before the fix, differed from it in two figures, each
  by one unit of the last written digit: the energy of sg13g2_dlygate4sd3_1 at
  ss (16.03 then, 16.02 fJ now) and of irt_dly_2 at 0.55 V and ss (16.80,
  16.79 fJ); the Liberty files of both irtick cells, regenerated after the
  fix, were byte for byte those made before it.

The planted cases on this table (`tests/test_compare.py`,
`test_one_written_figure_just_past_the_limit_fails_alone`) aim one unit of the
column's last written digit beyond or within the limit and then write the
figure with the column's digits, so each clears the limit by half a unit
whatever the rounding, on three rows (sg13g2_dlygate4sd3_1 at ss, irt_dly_2
at 0.70 V and ss, sg13g2_buf_2 at tt); `tests/test_compare_units.py` checks that on 300 made
figures per column and on three energies that sg13g2_dlygate4sd3_1 read at ss
(16.0241, 16.0248 and 16.0257 fJ).

## Judgement

Read from the table above (the run it names); ratios are of the slower edge at
tt unless said otherwise.

### irt_dly_1 (drive 1)

- As a fixed delay, irt_dly_1 at its nominal bias does not earn its area.  Its
  slower edge (0.394 ns) lies between sg13g2_dlygate4sd2_1 (0.293 ns) and
  sg13g2_dlygate4sd3_1 (0.480 ns), while it is 11 sites wide (19.96 um2)
  against 8 and 9 sites (14.52 and 16.33 um2).  sg13g2_dlygate4sd3_1 gives
  about 1.5 times as much delay per um2.  A designer who needs one fixed
  delay should place the kit's delay gates.
- What the kit cannot give is the tunable delay: at 0.55 V on BIAS the same
  cell is 2.6 times slower at tt (1.036 ns, about 2.2 times
  sg13g2_dlygate4sd3_1), and one bias track retunes every stage of a row at
  once.  That is the reason to use it, and also its cost: a 10 mV error on the
  track moves the tt delay by about 4% (docs/irt_dly_1.md, section "Nominal
  bias and the range of control"), which no kit cell is exposed to, and each
  cell adds its BIAS capacitance (3.3 fF at tt, from its Liberty) to the track.
- Input load is its weak point: A presents 4.4 fF, about three times the
  kit's delay gates (1.5 fF) and twice sg13g2_buf_1 (2.3 fF).  Its first stage
  uses the same widths as its output stage (NMOS 0.64 um, PMOS 1.2 um in the
  schematic written as source) where the kit's delay gates start with 0.42 um devices
  (kit SPICE netlist).  A smaller first stage is the obvious revision; it has
  not been tried here.
- Output transition is kit-like (0.097 / 0.094 ns rise / fall at tt against
  0.104 to 0.113 / 0.079 to 0.100 ns for the kit cells), so the next cell sees
  the slews it was characterised for.
- Leakage and switching energy at the nominal bias lie below
  sg13g2_dlygate4sd3_1 (224 against 400 pW, 16.5 against 20.6 fJ per
  transition at tt) and above sg13g2_dlygate4sd1_1/sd2_1 (187 to 189 pW,
  11.8 to 14.2 fJ).  At 0.55 V the simulated energy rises to 18.8 fJ; the
  cause was not analysed here.
- From tt to ss at a fixed bias its slower edge grows by 1.33 times, less
  than the kit's delay gates (1.49 to 1.54 times).  In a block irt_rbias
  sets BIAS, at another value at each corner (docs/irt_rbias.md, "Closed
  loop"), so this is no claim about the delay there (the figures at that BIAS,
  at another point: docs/irt_dly_1.md, "At the BIAS irt_rbias holds").

### irt_dly_2 (drive 2)

- Beside sg13g2_buf_2 it is no buffer: at its nominal bias its slower edge is
  0.418 ns against 0.165 ns (2.5 times), on 2.4 times the area (12 sites,
  21.77 um2, against 9.07 um2), with 1.7 times the A capacitance (4.4 against
  2.6 fF), 1.6 times the leakage (283 against 182 pW) and 2.3 times the
  switching energy (20.8 against 9.2 fJ per transition) at tt.  Where a
  drive-2 buffer is wanted, sg13g2_buf_2 is the cell to place.
- Its use is irt_dly_1's, into twice the load: at 0.0468 pF its slower edge
  (0.418 ns) is 6% above irt_dly_1's at 0.0234 pF (0.394 ns), for one site
  more (21.77 against 19.96 um2, 9%), and at 0.55 V it is 2.6 times slower
  at tt (1.082 ns), as irt_dly_1 is.  Its output transitions at that load
  (0.098 / 0.096 ns rise / fall at tt) are close to sg13g2_buf_2's (0.105 /
  0.083 ns): the rise a little faster, the fall slower.
- The A capacitance is irt_dly_1's (4.4 fF, the same first stage); BIAS adds
  3.4 fF per cell to the track at tt (from its Liberty).
- From tt to ss at a fixed bias its slower edge grows by 1.33 times, against
  1.45 times for sg13g2_buf_2; the same caveat about the BIAS irt_rbias holds
  applies.
- Its energy per transition rises to 22.6 fJ at 0.55 V (20.8 fJ at 0.70 V),
  as irt_dly_1's does; the cause was not analysed here.

## Not compared

- Internal power tables are not written into the irtick cells' Liberty, so a
  power analysis run on their Liberty counts no internal energy for them; the
  energy in this table is the only figure.
- Energy delivered by the BIAS source is not counted, nor the static current
  of the bias generator (irt_rbias's static power is in its own Liberty and
  docs/irt_rbias.md).
- One slew/load point per drive only: no other point, no dependence on input
  slew or load, no other kit cells (drive 4 and above, inverter chains, a
  delay gate followed by sg13g2_buf_2), no ff corner, no -40 C.
- Kit cells were not extracted here: their simulated figures come from the
  kit's SPICE netlist without wiring capacitance, while the irtick cells' come
  from their extracted netlists.  Their table figures (delay, transition,
  capacitance, leakage, the kit's internal energy) are the kit's own.
- Mismatch, supply sensitivity and noise on the bias track are not compared.
