# irt_rbias: the replica-bias generator

irt_rbias drives the bias track of its row.  Its one signal port, BIAS, is an
output; ports `BIAS VDD VSS` (schematic written as source, not
extracted from the layout: `src/irtick/cells/schematics/irt_rbias.cdl`).  It has no logic: the
specification ("First release") gives it a DC test instead of a logic check,
reported below.

## The circuit

The replica biasing scheme of the self-aligned threshold inverter (SATI)
('0.5-um 3.3-V BiCMOS Standard Cells with 32-kilobyte Cache and Ten-Port
Register File', section III-A): a differential amplifier, a dummy cell and a
dummy sense amplifier set the gate voltage of the SATI's NMOS N1 so that its
logic threshold sits at the middle of the input swing, whatever the process,
voltage and temperature.  In irtick:

- **The swing.**  irt_sati_1 is biased for a small swing from 4/9 to 6/9 of
  the supply (0.533 V to 0.800 V at tt 1.20 V), driven by the user's sender;
  irtick ships no small-swing sender yet.  Its **midpoint is 5/9 of the
  supply** (0.667 V at 1.20 V).  The swing is centred above half the supply
  because the SATI's pull-down runs through two NMOS in series (N1 and the
  input NMOS), and so that the amplifier's NMOS input pair keeps its tail in
  saturation at ss 1.08 V.
- **The dummy cell** makes the midpoint: nine equal rhigh resistors
  (w 0.5 um, l 2 um each) in series from VDD to VSS; their node MID four
  segments below VDD sits at 5/9 of the supply.  Equal segments carry the same
  current and match in shape, so the ratio holds at every corner; only their
  mismatch moves it (see "Mismatch").
- **The dummy sampler** is irt_sati_1's input stage (PMOS and NMOS on the
  input, N1 in series on BIAS; the same devices as irt_dly_1's starved first
  stage) with its input tied to its output, node T.  T therefore sits at the
  stage's logic threshold, the input at which its output equals its input:
  the threshold that the DC test below measures on irt_sati_1.
- **The amplifier** is a five-transistor operational transconductance
  amplifier: an NMOS input pair (two fingers of 0.64 um, l 0.5 um each), a
  PMOS current mirror (l 0.5 um) and an NMOS tail (l 2 um) with its gate on
  MID.  Its output is BIAS.
- **The loop's sense.**  T drives the input on the mirror's diode side, MID
  the other.  When the threshold T rises above MID, BIAS rises, the N1 of the
  dummy (and of every irt_sati_1 on the track) pulls harder, and T falls:
  negative feedback.  The loop settles where T equals MID.
- **Compensation.**  BIAS is the amplifier's high-impedance output and the
  loop's dominant pole.  An NMOS gate capacitor MC on BIAS (five fingers,
  w 0.64 um, l 3 um, about 0.1 pF) keeps the loop stable when BIAS carries
  only a few cell tracks; the second pole, at the dummy's node T, lies at a
  low impedance (the dummy's input tied to its output).  In a schematic
  trial of the loop before MC was added (ideal resistors, the amplifier's tail
  l 1 um, 3 fF on BIAS) the loop oscillated at ss 1.08 V -40 C; with 0.1 pF
  its phase margin there was about 60 degrees.

The bias track then carries the loop's BIAS to every irt_sati_1 and every
irt_dly_* of the row.  The BIAS it delivers depends on the corner (the table
below); the delay cells' Liberty is written at the nominal bias 0.70 V and at
0.55 V, not at the values the loop delivers (UNMET.md).

## The DC test

`irtick dctest` (`src/irtick/proofs/dctest.py`, `loopstab.py`, `dcreport.py`)
runs on the extracted netlists and writes the section below.

- **Loads.**  irt_rbias drives the BIAS net, loaded by one irt_sati_1 (its
  input held at the midpoint) and by the tracks of 32 irt_dly_1 (a TDC line of
  32 taps, inputs low).
- **The loop's state** comes from a transient that starts with every node at
  0 V and ramps both supplies from 0 V in 100 ns; the run lasts 3 us with a
  time-step cap of 5 ns (0.5 ns in the start-up runs below, whose figures are
  times; the caps of 0.5 and 5 ns gave the same report but for one last digit,
  `SETTLED_TMAX_NS` in `src/irtick/proofs/dctest.py`), and BIAS must have settled (at most 0.2 mV peak to
  peak in the last 1 us).  A DC operating point alone is never used: with the
  amplifier's inputs swapped, a DC solution can sit on the loop's unstable
  balance point and pass a broken loop.
- **The threshold** of irt_sati_1 is the input at which its first stage's
  output equals its input, the point the loop zeroes in the dummy.  Another
  definition (the input at which Y crosses half the supply) would measure the
  output stage too, which the loop does not see.  It is found by a DC sweep of
  A from 0 V to the supply in steps of 0.5 mV, with BIAS held by a source at
  the settled value, and a linear interpolation between the two steps where
  the output minus the input changes sign.  A sweep that never crosses, or
  crosses more than once, fails.
- **Points**: tt 1.20 V, ss 1.08 V and ff 1.32 V (the kit's `mos_tt`,
  `mos_ss`, `mos_ff`), each at -40, 25 and 125 C; the rhigh resistors take the
  kit's `res_typ`, `res_wcs` and `res_bcs` with them.
- **Pass**: the threshold lies within **10 mV** of the midpoint at all nine
  points.  10 mV is under a tenth of half the swing (133 mV at tt) and under
  the mismatch sigma below, so the loop's own error is small beside what
  mismatch leaves.
- **Loop open**, for comparison: BIAS held at the closed-loop value of tt
  1.20 V 25 C at all nine points, and the threshold's spread then.

- **Mismatch**, reported beside it: at tt 1.20 V 25 C, with the kit's
  mismatch sections (`mos_tt_mismatch`, `res_typ_mismatch`), three ngspice
  sessions seeded 11, 12 and 13 (`setseed`), 20 runs each; `mc_source` draws
  new device values before every run.  Each run takes the loop from the supply
  ramp as above (irt_rbias and irt_sati_1 only: the tracks of the delay cells
  do not move a DC level) and sweeps irt_sati_1's input with BIAS held at the
  settled value.  The runs are repeated with only the MOS varying and with
  only the rhigh resistors varying, to show what limits the spread.  Pass:
  with MOS and rhigh varying, the threshold error's |mean| plus 3 sigma over
  the 60 runs lies inside half the swing.
- **The mismatch runs' table** `docs/irt_rbias_mismatch.tsv`: `irtick dctest`
  writes every one of the 180 mismatch runs there (tab-separated, one run a
  line after the header: kind `all`, `mos` or `res`, seed, run index from 0
  within its session, the settled BIAS and the threshold in V, as ngspice
  wrote them with six significant digits).  The tests compute the report's
  mismatch rows and the mismatch verdict from this table, and re-simulate all
  180 runs, each of whose BIAS and threshold must equal the table's within
  10 uV (ngspice draws the same device values for the same seed, and a
  re-simulation gives the same six digits; see `RUN_MATCH_V` in
  `dcreport.py`).  A missing or garbled table fails the tests, and so does a
  run's value changed by more than 10 uV.
- **Start-up and stability** (`loopstab.py`): at tt 1.20 V 25 C, ss 1.08 V
  125 C and ss 1.08 V -40 C (the slowest), with BIAS loaded by irt_sati_1 and
  the tracks of 1 and of 64 irt_dly_1.  From the same supply ramp, BIAS must
  settle (as above), end at least 0.15 V from both rails (a loop that latches
  at a rail fails), enter and stay within 1% of its final value no later than
  500 ns after the supply starts to rise, and overshoot its final value by no
  more than 5%.  The loop gain is read with the loop broken at the gate of the
  dummy's N1 (a 1 GH inductor from BIAS keeps the DC state, a 1 F capacitor
  injects the test signal; its operating point must equal the settled BIAS
  within 1 mV); it must exceed 1 at low frequency with the sign of negative
  feedback, and its phase margin must be at least 45 degrees.

<!-- dctest report: begin (written by `irtick dctest`) -->

Made by `.venv/bin/irtick dctest` on 2026-12-17 (124 s wall, up to 8 ngspice sessions side by side), on the klayout-pex 2.5D netlists of irt_rbias, irt_sati_1 and irt_dly_1 drawn from the source; BIAS loaded by one irt_sati_1 and the tracks of 32 irt_dly_1.

### Closed loop

| point | BIAS (V) | midpoint (V) | threshold (V) | error (mV) | irt_rbias current (uA) |
|---|---|---|---|---|---|
| tt 1.20 V -40 C | 0.6080 | 0.6667 | 0.6664 | -0.3 | 31.4 |
| tt 1.20 V 25 C | 0.6238 | 0.6667 | 0.6657 | -0.9 | 35.5 |
| tt 1.20 V 125 C | 0.6885 | 0.6667 | 0.6657 | -0.9 | 45.7 |
| ss 1.08 V -40 C | 0.5156 | 0.6000 | 0.5999 | -0.1 | 16.9 |
| ss 1.08 V 25 C | 0.5314 | 0.6000 | 0.5996 | -0.4 | 19.2 |
| ss 1.08 V 125 C | 0.5696 | 0.6000 | 0.5984 | -1.6 | 25.3 |
| ff 1.32 V -40 C | 0.7129 | 0.7333 | 0.7332 | -0.2 | 62.3 |
| ff 1.32 V 25 C | 0.7331 | 0.7333 | 0.7325 | -0.9 | 67.8 |
| ff 1.32 V 125 C | 0.8512 | 0.7333 | 0.7355 | +2.2 | 81.9 |

Tolerance: 10 mV either side of the midpoint.  Verdict: **pass at every point**; worst error +2.2 mV, spread (greatest minus least error) 3.8 mV.

### Loop open: BIAS held at the tt 25 C closed-loop value (0.6238 V)

| point | threshold (V) | error (mV) |
|---|---|---|
| tt 1.20 V -40 C | 0.6593 | -7.3 |
| tt 1.20 V 25 C | 0.6657 | -0.9 |
| tt 1.20 V 125 C | 0.6845 | +17.9 |
| ss 1.08 V -40 C | 0.5551 | -44.9 |
| ss 1.08 V 25 C | 0.5642 | -35.8 |
| ss 1.08 V 125 C | 0.5823 | -17.7 |
| ff 1.32 V -40 C | 0.7723 | +39.0 |
| ff 1.32 V 25 C | 0.7754 | +42.0 |
| ff 1.32 V 125 C | 0.7950 | +61.7 |

Spread with the loop open: 106.6 mV (worst error +61.7 mV), against 3.8 mV closed.

### What a DC operating point alone gives (shown, not used by the test)

| point | BIAS (V) | threshold error (mV) |
|---|---|---|
| tt 1.20 V -40 C | 0.6080 | -0.3 |
| tt 1.20 V 25 C | 0.6238 | -0.9 |
| tt 1.20 V 125 C | 0.6885 | -0.9 |
| ss 1.08 V -40 C | 0.5156 | -0.1 |
| ss 1.08 V 25 C | 0.5314 | -0.4 |
| ss 1.08 V 125 C | 0.5696 | -1.6 |
| ff 1.32 V -40 C | 0.7129 | -0.2 |
| ff 1.32 V 25 C | 0.7331 | -0.9 |
| ff 1.32 V 125 C | 0.8512 | +2.2 |

### Mismatch at tt 1.20 V 25 C (60 runs of each kind: seeds 11, 12, 13, 20 runs each)

Every run's BIAS and threshold are in `docs/irt_rbias_mismatch.tsv`, written by the same command.  The tests (`tests/test_proof_dctest.py`) compute the rows below and the verdict from that table, and re-simulate the 20 runs of seeds 11, 12 and 13 of each kind with this command's deck, whose BIAS and threshold must equal the table's within 10 uV; `tests/test_proof_mismatch_indep.py` draws every run again with a deck of its own, and draws of its own ("The mismatch figures drawn again").

| devices varied | mean error (mV) | sigma (mV) | 3 sigma (mV) | BIAS mean (V) | BIAS sigma (mV) |
|---|---|---|---|---|---|
| MOS and rhigh | -2.2 | 13.5 | 40.4 | 0.6303 | 31.0 |
| MOS only | +0.8 | 12.3 | 36.8 | 0.6273 | 23.2 |
| rhigh only | +0.3 | 9.6 | 28.7 | 0.6244 | 26.0 |

Half the swing at tt 1.20 V: 133.3 mV.  With MOS and rhigh varying, |mean| + 3 sigma is 42.6 mV; it must lie inside half the swing.  Verdict: **pass**.

### Start-up and stability

| point | tracks | final BIAS (V) | within 1% after (ns) | overshoot (%) | DC loop gain | unity gain (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 1 | 0.6238 | 105 | 0.00 | 7.19 | 29.1 | 94.7 |
| tt 1.20 V 25 C | 64 | 0.6238 | 124 | 0.00 | 7.19 | 11.4 | 96.7 |
| ss 1.08 V 125 C | 1 | 0.5696 | 115 | 0.00 | 6.08 | 15.0 | 96.2 |
| ss 1.08 V 125 C | 64 | 0.5696 | 160 | 0.00 | 6.08 | 5.8 | 98.3 |
| ss 1.08 V -40 C | 1 | 0.5156 | 111 | 3.80 | 16.62 | 45.7 | 69.2 |
| ss 1.08 V -40 C | 64 | 0.5156 | 148 | 0.09 | 16.62 | 19.6 | 83.0 |

Limits: within 1% of the final value no later than 500 ns after the supply starts to rise, overshoot at most 5%, phase margin at least 45 deg, final BIAS at least 0.15 V from both rails.  Verdict: **pass**.

<!-- dctest report: end -->

## Reading the report

- The loop holds the threshold within 2.2 mV of the midpoint at all nine
  points; with BIAS held at its tt 25 C value the threshold spreads over
  106.6 mV.  The loop's own error is far inside the 10 mV tolerance: it comes
  from the loop's finite gain (a DC loop gain of 6.1 to 16.6 at the three
  start-up points below; it was not read at the other six).
- The BIAS the loop delivers moves with the corner, from 0.516 V (ss 1.08 V
  -40 C) to 0.851 V (ff 1.32 V 125 C).  Every irt_dly_* on the track sees that
  BIAS: the loop makes the sampler's threshold track the swing, not the delay
  cells' delay, whose spread over corners it widens (a slow corner gets a
  lower BIAS, so a slower delay).  The delay cells' Liberty is not written at
  these values (UNMET.md).
- A DC operating point of the good loop lands on the same state as the
  transient (the table "What a DC operating point alone gives"); that is not
  so for a broken loop (below).
- **Mismatch** limits the threshold more than the loop does: sigma 13.5 mV
  with MOS and rhigh varying, 12.3 mV with MOS alone (the dummy against the
  sampler, and the amplifier's offset) and 9.6 mV with the rhigh resistors
  alone (the divider's ratio: the kit gives rhigh a 5% sheet-resistance
  mismatch figure at its reference size, against 1.5% for rppd).  3 sigma
  plus the mean, 42.6 mV, fits inside half the swing (133.3 mV at tt 1.20 V):
  at 3 sigma the threshold still lies between the swing's two levels, at tt
  1.20 V 25 C.  That is a DC statement.  Whether irt_sati_1 resolves the swing
  in time is another: with the loop's BIAS and no mismatch it does at a 2 ns
  period at tt and ff and does not at ss 1.08 V, where it needs 2.125 ns
  (125 C) to 34 ns (-40 C) (docs/irt_sati_1.md, "Where it samples"); with
  mismatch it is not simulated.  BIAS itself moves with a sigma of 31 mV
  under mismatch in the report's 60 runs and 42 mV in the tests' own draws
  (300; "The mismatch figures drawn again"): its spread has a long upper
  tail, and 60 runs pin it down loosely.  The tests' own draws give a sigma of
  15.5 mV with MOS and rhigh varying and |mean| + 3 sigma of 47.7 mV, also
  inside half the swing.
- **Start-up**: BIAS enters its 1% band 105 to 160 ns after the supply starts
  to rise (the ramp lasts 100 ns); the largest overshoot, 3.8%, and the least
  phase margin, 69 degrees, are at ss 1.08 V -40 C with one track, where the
  loop gain is highest and the load on BIAS least.  MC sets the dominant pole;
  64 tracks add about 0.2 pF to BIAS, lower the unity-gain frequency and raise
  the phase margin.

## The mismatch figures drawn again

`tests/test_proof_mismatch_indep.py` checks the mismatch section of the
report with a deck of the tests' own (`tests/indep_mismatch.py`, written
apart from the product's mismatch deck in `dctest.py`):

- **Its own choice of the kit's sections** for each row, read from the row's
  name: MOS only, `mos_tt_mismatch` with `res_typ`; rhigh only, `mos_tt` with
  `res_typ_mismatch`; MOS and rhigh, the two mismatch sections.  The kinds
  `all`, `mos` and `res` of `docs/irt_rbias_mismatch.tsv` are read as those
  rows.
- **Its own analysis**: after each `mc_source`, one DC operating point of
  irt_rbias and one irt_sati_1 whose input is tied to its first-stage output X,
  so that the input settles where X equals it, at the threshold (the product
  takes the loop from a supply ramp and sweeps the input with BIAS held).
  Newton's method starts from BIAS at half the supply and the input at the
  midpoint, and stops at a relative tolerance of 1e-5: at ngspice's 1e-3 it
  stopped up to 0.12 mV short of the BIAS the transient settles at.
- **The same draws**: every run of the table drawn again with its seed
  (ngspice draws the same device values for the same seed and the devices in
  the same order, irt_rbias before irt_sati_1 as in the product's deck).
  BIAS and threshold must equal the table's within 10 uV.  The page's rows
  must be the table's figures, computed by the tests' own code, to the
  printed digit.  This catches a changed run, a row computed wrongly, and
  kinds whose sections are exchanged, run by run.
- **Draws of its own**: 100 draws in each of three sessions, seeds 101, 102
  and 103, for each row.  Each figure of the report's rows (mean error,
  sigma, BIAS mean, BIAS sigma) and the ratio of the MOS-only to the
  rhigh-only sigma must lie within 3 standard deviations of what 60 of these
  draws give: the standard deviation over 2,000 resamples of 60 with
  replacement (seed 7), widened by sqrt(1 + 60/300) for the spread of the own
  draws themselves; sigmas and their ratio as logarithms.  A 60-run sigma
  spreads too widely for one row alone to tell 12.3 from 9.6 mV apart
  surely; the ratio of the two rows, which an exchange of the kinds turns
  over, does (the table below).  A doubled BIAS sigma with MOS and rhigh
  varying stays inside 3 standard deviations (BIAS has a long upper tail
  under mismatch, so its 60-run sigma spreads more widely still); the same
  draws catch it.
- **The planted exchange** (`tests/cases/rbias/mismatch_kinds_exchanged.patch`,
  applied to a copy): the product's MOS-only runs take the rhigh mismatch
  section and its rhigh-only runs the MOS one.  The copy's first five runs of
  seed 11 of each kind equal the committed runs of the other kind, so the
  copy writes the committed table with the kinds `mos` and `res` exchanged;
  each of those runs fails the same draws, and the rows written from the
  exchanged table fail the own draws (below).

`pytest tests/test_proof_mismatch_indep.py` on 2026-12-19:

<!-- mismatch drawn again: begin (the lines up to the end marker are checked by tests/test_proof_mismatch_indep.py) -->

The same draws: at most 2 uV from the table.  The own draws, and the report's rows against them:

| devices varied | own draws | mean error (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | BIAS mean (V) | BIAS sigma (mV) | the report's row: largest \|z\| |
|---|---|---|---|---|---|---|---|
| MOS and rhigh | 300 | -1.2 | 15.5 | 47.7 | 0.6337 | 41.6 | -1.69 (BIAS sigma) |
| MOS only | 300 | -1.2 | 12.4 | 38.5 | 0.6269 | 25.3 | +1.17 (mean error) |
| rhigh only | 300 | -1.3 | 9.2 | 28.8 | 0.6282 | 24.3 | +1.26 (mean error) |

The ratio of the MOS-only to the rhigh-only sigma: 1.28 in the report, 1.35 from the own draws (z -0.36).  With the table's kinds `mos` and `res` exchanged and the rows written from it: the rhigh only row's sigma at z +3.05 and the ratio at z -3.64 past 3: fail.

<!-- mismatch drawn again: end -->

## The planted feedback swap

`tests/cases/rbias/amp_inputs_swapped.patch` swaps the amplifier's two inputs
in a copy of the drawing code and in its source schematic alike: the mirror's
diode moves to the drain of the pair device on MID and the output to the drain
of the device on T, and the schematic swaps the two devices' gates.  The kit's
LVS matches the copy against its schematic; the DC test fails at all nine
points (`tests/test_proof_dctest.py`).  On 2026-12-17 the swapped loop latched BIAS
low (0.23 to 0.43 V) at seven points, the threshold then lying 205 to 313 mV
above the midpoint, and had not settled in 3 us at ss 1.08 V -40 C and 25 C.
DC operating points started from the good loop's BIAS (`.nodeset`) sat on the
swapped loop's unstable balance point within the 10 mV tolerance at four
points (tt 25 C, ss 25 C, ss 125 C, ff 25 C): a test of DC operating points
alone would have passed the broken loop there.  The test asserts that such a
point exists.  `amp_inputs_swapped_drawing_only.patch` swaps them in the
drawing only; the kit's LVS fails on it.

## Area and current beside a plain divider

irt_rbias is 102 sites, 48.96 x 3.78 um = 185.07 um2 (docs/irt_rbias_layout.md,
which also gives where each device sits), and draws 35.5 uA at tt 1.20 V 25 C
(16.9 to 81.9 uA over the nine points; the report above).  Of that, its
divider draws 19.6 uA at tt (nine rhigh segments of 6.8 kOhm at `res_typ`),
the dummy sampler and the amplifier the rest.  For scale, a plain divider
that makes the same 0.624 V at tt from the same rhigh segments and the same
19.6 uA would take about the length of irt_rbias's own resistor string,
23.7 um of row (about 90 um2), half the area and 55% of the current; it holds
BIAS at a fixed fraction of the supply and follows neither the process nor
the temperature, so its sampler threshold would spread as in the open-loop
table above or more.  This divider is an estimate from irt_rbias's drawn
string, not a drawn or simulated cell.
