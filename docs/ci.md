# CI: what it runs, what it costs, and its budget

`.ci/run` installs what the tests use, runs `make test` (`irtick build`, then
`pytest -n $(JOBS) --dist loadgroup tests`, JOBS = the cores the run may use),
prints the cost table and `UNMET.md`, and ends with its run time.

## Budget

The specification gives CI 60 minutes ("CI ... ends within 60 minutes") for
the 20 to 30 cells it asks for, and a later machine may have 2 cores.  So, on
the slowest machine of the project's kind known:

- at most **20 minutes on 2 cores** for today's five cells (irt_dly_1,
  irt_dly_2, irt_sati_1, irt_rbias, irt_tdctap_1) with every gate, planted
  patch and independent check;
- about **80 s on 2 cores** for each added cell, so that thirty cells fit
  the 60 minutes.

Seconds are a figure of one machine: the same commit (52548e7) took 1150 s
and 2145 CPU s on 2 cores of an AMD EPYC machine of this work, 2109 s and
3920 CPU s on 2 cores of the machine of a trial recorded on the issue
tracker, and 2723 s and 5048 CPU s on 2 cores of an Intel Xeon machine of
this work (the slowest known; the calibration below).  So the
budget is kept in reference units (RU, next section), which a run measures
on its own machine, and CI prints the run's cost in RU beside the budget in
RU.  The budget is a score, not a gate: a test run's verdict never depends on
it.  Whether it is met is stated in UNMET.md (row "CI within 60 minutes over
all cells").

## The reference run

A fixed piece of work, `tests/reference_run.py` on the inputs
`tests/cases/reference/` (their work never changes; `tests/test_costs.py`
pins their hashes; after the calibration, ring.cir's three comment lines were
reworded, its circuit unchanged, and the reference run gave 9.07 to 9.28 CPU s
a copy in three measurements against 9.16 to 9.34 before), in the mix of tools that CI's CPU seconds go to: an ngspice
transient of an 11-stage ring with the kit's models (about 4.2 CPU s on the
AMD EPYC machine of this work, 11 on the Intel Xeon one), KLayout region
operations (3.0; 7), OpenSTA reading the kit's Liberty (0.8; 1.8), plain Python
(1.2; 2.8).  `make test` runs it on the same machine as
the tests, once before them and once after, each time one copy per pytest
worker at once (so that the cores are as busy and as hot as under the tests),
and each part's CPU seconds come from the kernel's account of that one child.
One reference unit (RU) is the mean CPU seconds of one copy; the run's cost in
RU is its total CPU seconds (the cost table's) over that.  A part that fails,
is halted by its count limit or does not print its expected line fails the
test run, and so does a cost table that cannot be made.

A slower machine takes longer for the reference run as for the tests, so a
cost in RU moves from one machine to the other where seconds do not; that
holds as far as the reference's mix of tools and memory traffic is that of
the tests.  The calibration turns RU into seconds on the slowest machine of
the kind known, from one commit measured in RU and in seconds:

| row | commit | RU | CPU s there | CI time on 2 cores there |
|---|---|---|---|---|
| calibration | 52548e7 | 225.4 | 5048 | 2723 |
| calibration before 2026-12-18 23:00 UTC | 52548e7 | 230.7 | 3920 | 2109 |

- Since 2026-12-18 23:00 UTC: one run of the slowest machine known, an Intel
  Xeon at 2.00 GHz (KVM guest, 8 cores; `grep 'model name' /proc/cpuinfo`
  gives "Intel(R) Xeon(R) Processor @ 2.00GHz"): the reference run of this
  work's tree (`taskset -c 0,1 python tests/reference_run.py 2 DIR`) before,
  23.20 and 23.68 CPU s a copy, then `HOME=$(mktemp -d) CI=true taskset -c
  0,1 bash .ci/run` on a clean clone of 52548e7 (1753 passed, 3 xfailed,
  2723 s, 5048 CPU s), then the reference run again, 20.15 and 22.55 CPU s;
  1 RU = 22.40 CPU s, 5048 / 22.40 = 225.4 RU.  Here the machine of the
  calibration and of the seconds is the same one, so nothing is inferred.
  It is slower than the tracker's machine (2723 against 2109 s for the same
  commit), which is why the calibration was measured again (the rule at the
  end of this section).  52548e7 cost 225.4 RU here and 230.7 RU on the AMD
  EPYC: 2 % apart.

The calibration before, kept for the runs below that were judged by it:

- RU: a run of 2026-12-18 14:38 UTC on a clean clone of 52548e7: the
  reference run of this work's tree (`taskset -c 0,1 python
  tests/reference_run.py 2 DIR`) before, 9.25 CPU s a copy, then `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
  (1753 passed, 3 xfailed, 1150 s, 2145 CPU s), then the reference run again,
  9.35 CPU s; 2145 / 9.30 = 230.7 RU.  The machine: AMD EPYC (KVM guest, CPU
  family 25 model 1), 8 cores, the other six nearly idle.
- There: the trial recorded on the issue tracker, `HOME=$(mktemp -d) CI=true
  taskset -c 0,1 bash .ci/run` of 52548e7 on a machine of the project's kind
  with 8 cores, the other six idle: 2109 s, 3920 CPU s.  Its CPU model is not
  recorded; its time for the reference run is not measured (the reference run
  did not exist then) and is taken as 3920 / 230.7 = 17.0 CPU s, 1.83 times
  the AMD EPYC's.

So the budget is 225.4 x 1200 / 2723 = **99.3 RU** for today's five cells,
and **6.6 RU** (225.4 x 80 / 2723) for each added cell; the specification's
60 minutes are 225.4 x 3600 / 2723 = 298 RU.  (With the calibration before:
131 RU, 8.8 RU and 394 RU.)  The cost table
prints these, and for the run the CPU seconds and the CI time on 2 cores it
would take on the calibration's machine (its RU times 5048 / 225.4 and times
2723 / 225.4; the latter assumes the same use of the two cores as 52548e7's
run).  A run on another machine states its own 1 RU; where a machine slower
than the calibration's is found, the calibration is measured again there.

## No verdict decided by the clock

Every limit that can decide a verdict is a count:

- ngspice, product and tests alike: before every `tran` of a deck's `.control`
  block a breakpoint `stop after N` halts the transient after N accepted time
  points, N = 20 for each longest time step of its span and at least 200 000
  (`irtick.char.sim.point_limit`; the tests' own runner `tests/indep_ngspice.py`
  applies the same rule, written apart).  A halted transient fails the run; a
  `.tran` card outside a `.control` block is refused, since it cannot be given
  the breakpoint.  Operating points and DC sweeps end by ngspice's own
  iteration limits (itl1, itl2, at their defaults) and the number of points
  the deck states; AC sweeps by their points.  `tests/test_counts.py` shows that
  a transient stopped by its count fails in both runners.
- Bisections and searches take a fixed number of steps from a stated bracket.
  The highest clock starts from a bracket taken from the Liberty files (the
  flops' least clock pulses), moved at most twice, then 12 halvings.  The
  sequential characterisation's bisections (`irtick char` of irt_tdctap_1)
  still start from fixed bounds (`seqchar.SETUP_BOUNDS_NS`, `HOLD_BOUNDS_NS`,
  `MPW_BOUNDS_NS`; 13 and 12 steps), not from the committed Liberty; the DC
  test's sweeps cover 0 V to VDD in fixed steps.
- The flow: the detailed router's iteration count (the flow's
  DETAILED_ROUTE_END_ITERATION); a route left with violations fails the router gate.
- KLayout DRC and LVS, klayout-pex, OpenSTA, Icarus Verilog: these end by
  themselves on their inputs.

One limit in seconds is left, and it decides no verdict of a working run: the
whole-run guard of `.ci/run`, `timeout` of 4 hours around `make test`, only
against a hung tool.  A run that reaches it fails.

## Computed once, checked at the boundary

Each heavy result of a test run is made once and read by every test that
needs it, across the pytest workers (`tests/test_char_shared.py`, `shared`: a
file lock and a JSON result under `build/test-char/<run>/`, one folder per
result): each cell's extraction, each Liberty regeneration (`irtick char`), the
independent re-simulations, the DC-test report, the extracted taps of the
highest clock, the routed block.

The proofs (`src/irtick/proofs/`) have two shapes: the full search, run by
the command that writes its report section (`irtick dctest`, `irtick
maxclock`), and a check at the reported boundary, which the tests call.  The
highest clock: each row of docs/irt_tdctap_1.md at tt and ss must pass at
its reported shortest passing period and fail at its first failing period
(`irtick maxclock --check` runs the same check).  irt_sati_1 with the loop's BIAS
(`python -m irtick.proofs.sampling`, docs/irt_sati_1.md): the tests run the
case c-sampler-live at its nine points once with a deck of their own, and each
reported least period at its boundary (a pass at the least passing period, a
fail at the greatest failing one beside it; 17 runs, as one boundary is the
case's own 2 ns run), and the product's own deck at 2 ns at two points; the
search itself runs only in the command.  Since one sampler on an ideal source
gives the loop's verdicts, `tests/test_proof_sampling_deck.py` reads the decks
for irt_rbias live on BIAS and nothing else on it: the 36 decks of the
command's own entry point with ngspice answering a canned pass, copies with
four planted patches, one deck changed in 20 ways, and two runs of the tests'
own deck with a source in place of the loop (37 tests, 26 s wall on 8 cores of
the AMD EPYC machine, `pytest tests/test_proof_sampling_deck.py -n 8` on
2026-12-19, with the extractions already made).  irt_tdctap_1 at its flip point (`python -m
irtick.proofs.boundary`, docs/irt_tdctap_1.md, "At the boundary"): the tests
run the case c-tap-boundary (the bisection and the 33 steps, tt and ss, each
edge of A, and where Q 1 ns after the edge has not reached the old or the new
value at an end of the 33, a bisection of the steps beyond it) and the case
c-tap-fallband (38 steps at ss, a falling A) once with a deck of their own,
every reported row at its boundary (the steps beside its flip point and
beside each end of its band, or beside its read point where it has no band;
one ngspice session per step), and the product's own deck at the boundary of
two rows; the bisections of the rows run only in the command.  The Liberty
figures at the BIAS irt_rbias holds (`python -m irtick.proofs.heldbias`, each
bias-controlled cell's page): the tests re-simulate every row at the held
BIAS with decks of their own (the tap's setup, hold and pulse widths at their
boundary, as for the committed Liberty) and re-run the product's benches for
irt_dly_1 and irt_tdctap_1 at tt.  The BIAS `irtick char` takes
(`CHAR_BIAS_RANGE`, README "Use"): the full `irtick char` at each end ran
from the command line (the README names the runs), not in CI; the tests run the product's
benches at each end where their windows are shortest
(`tests/test_char_bias_range.py`) and 10 mV below the bottom end,
where the tap's run must fail.  irt_rbias's mismatch figures (docs/irt_rbias.md,
"The mismatch figures drawn again"): the tests draw the 180 committed runs
again and 900 draws of their own with a deck of their own, one DC operating
point a draw, in 18 ngspice sessions (36 CPU s on 8 cores of the AMD EPYC
machine of this work, `pytest tests/test_proof_mismatch_indep.py` on
2026-12-19).  The issue tracker's case c-cli-input runs in
`tests/test_cli.py`.

Independent simulations inside a proof (corners, rows, points, mismatch
sessions) run side by side, one ngspice thread each, as many as the run has
cores (`irtick.parallel`; `IRTICK_JOBS` may hold a run to fewer), results in a
fixed order.

## The cost table

After the tests, pytest prints a cost table (`tests/costs.py`): the 15 most
expensive tests and heavy results by CPU seconds (a heavy result is counted
once, on its own line, and left out of the test that made it), and the CPU
seconds by gate kind (build, DRC, LVS, extraction, characterisation, proofs,
block) and by cell (with each cell's RU), then the reference run's lines:
1 RU on this machine (the CPU model and the cores), the run's cost in RU,
its estimate on the calibration's machine, the budget in RU and whether the
run is within it.  CPU seconds change with the machine and with its load (on
the issue tracker's machine c4b3700 took 4384 CPU s with the other cores
idle and 5253 s with three more CI runs on them), so runs are compared in RU,
not in CPU seconds; `.ci/run` also prints the CPU model and the load average
at its start and end.

## Figures of named runs

Each run below: `HOME=$(mktemp -d) CI=true taskset -c <two cores> bash
.ci/run` on a clean clone, on 2026-12-18 (UTC), on the AMD EPYC machine of
this work (KVM guest, CPU family 25 model 1), 8 cores (the runs on the Intel
Xeon machine: the last section).  The CPU seconds are those
of the cost table the run printed.  1 RU is the mean copy of the reference run
before and after the tests; for commits older than the reference run (marked
*) it is the reference run of this work's tree (`python tests/reference_run.py
2 DIR` on the same two cores), run just before and just after the CI.  The
last column is the run's RU times 2109 / 230.7 (the calibration of the day;
with the calibration since 2026-12-18 23:00 UTC, times 2723 / 225.4, 1.32
times as long).

| start | commit | load on the other six cores | result | CI time | CPU s | 1 RU (before / after) | RU | on the calibration's machine, 2 cores, about |
|---|---|---|---|---|---|---|---|---|
| 14:38 | 52548e7 | nearly idle | 1753 passed, 3 xfailed | 1150 s | 2145 | 9.30 s (9.25 / 9.35) * | 230.7 | 2109 s (the calibration) |
| 14:59 | 37446ee | nearly idle | 2309 passed, 11 xfailed | **1527 s** | 2833 | 9.93 s (9.42 / 10.44) | **285** | **2607 s** |
| 15:37 | 8f29753 | the three runs below | 2310 passed, 11 xfailed | 1524 s | 2833 | 9.98 s (10.67 / 9.30) | 284 | 2594 s |
| 15:37 | 52548e7 | the other three runs | 1753 passed, 3 xfailed | 1172 s | 2168 | 9.63 s (9.15 / 10.12) * | 225.0 | 2057 s |
| 15:37 | 52548e7 | the other three runs | 1753 passed, 3 xfailed | 1186 s | 2177 | 9.45 s (9.25 / 9.65) * | 230.4 | 2106 s |
| 15:37 | c4b3700 | the other three runs | 1753 passed, 3 xfailed | 1171 s | 2159 | 9.88 s (9.38 / 10.38) * | 218.5 | 1998 s |
| 16:15, all eight cores (`bash .ci/run`, JOBS=8, no taskset) | f7c0d53 | none: the run had every core | 2310 passed, 11 xfailed | 486 s | 2764 | 9.28 s (9.38 / 9.18) | 298 | 2724 s |

On another machine, from the trial recorded on the issue tracker (a machine
of the project's kind with 8 cores, its CPU model not recorded, no reference
run): 52548e7 on 2 cores, the other six idle, 2109 s and 3920 CPU s; c4b3700
likewise 2345 s and 4384 CPU s, and with three more CI runs on the other six
cores 2953 s and 5253 CPU s.  On 2026-12-17 this work's machine of that day
(its CPU model not recorded) ran 52548e7 in 1089 s on 2 cores (2026 CPU s)
and 342 s on 8 (2064 CPU s); before the limits by count (commit 5d8b467),
2657 to 2694 s on 2 cores.

What these runs show, and what they do not:

- The same commit costs 1.83 times the seconds and CPU seconds on the
  tracker's machine (2109 against 1150 s, 3920 against 2145 CPU s): seconds
  are a figure of one machine, and the budget is judged in RU.
- Here c4b3700 and 52548e7 cost the same under the same load (2159 against
  2168 and 2177 CPU s); there c4b3700 cost 12 % more (4384 against 3920).
  The trials there thus spread by about 12 %, and the calibration, taken from
  one of them, is uncertain by as much.  The verdict on the budget (2.17
  times it) lies far outside that.
- Load: three more CI runs on the other six cores changed CPU seconds here by
  1 % or less (52548e7: 2145 against 2168 and 2177; the newest commit: 2833
  and 2833) and RU by 2.5 % or less.  The 20 % that the tracker's machine
  showed did not occur here, so whether RU takes such a change out is not
  shown.
- Cores: the same tests cost 298 RU on eight cores (f7c0d53) against 284
  and 285 on two (8f29753, 37446ee; between these commits only
  tests/costs.py, tests/test_costs.py and the docs changed, one test case
  added), 5 % more; the budget is stated for 2 cores, so
  the 2-core runs are the ones judged.
- The reference run's own spread: six measurements in a row on idle cores 0
  and 1 gave 9.16 to 9.34 CPU s a copy; before and after a CI run the two
  differed by up to 15 %, either way (10.67 against 9.30, 9.42 against 10.44),
  which is why the unit is the mean of both.

Where the 2-core run of 37446ee spent its 2833 CPU seconds, by gate kind:
proofs 1340, characterisation 752, block 259, LVS 222, DRC 165, build 79,
extraction 16.  By cell (a test or heavy result that names one cell), against
the budget of 8.8 RU for each added cell:

| cell | CPU s | RU | against 8.8 RU |
|---|---|---|---|
| irt_tdctap_1 | 1179 | 118.7 | 13.5 times: its Liberty regeneration, the highest-clock boundary check at tt and ss, the independent sequential and highest-clock decks, its figures at the held BIAS |
| irt_dly_2 | 140 | 14.1 | 1.6 times |
| irt_dly_1 | 132 | 13.3 | 1.5 times |
| irt_sati_1 | 87 | 8.7 | within |
| irt_rbias | 72 | 7.2 | within |
| no one cell | 1225 | 123.3 | the DC-test report of irt_rbias with irt_sati_1 and irt_dly_1, the routed block, the kit tap's rows of the highest clock, arrays of several cells |

So the budget was not met: 285 RU against 131 (the calibration of the day).
The specification's 60 minutes were then 60 x 60 x 230.7 / 2109 = 394 RU on
the calibration's machine; today's cells left 109 RU of them, 4.4 RU for each
of 25 more cells, half the budget of one and less than any cell built costs.
With the calibration of 2026-12-18 23:00 UTC and after the whole-phase rule
of the tap's characterisation (next section), it is worse: see below.  The proofs still to
come (the phase detector's metastability window, the DCO sweep, the PFD) are
not built.  UNMET.md keeps the row.

## Runs on the Intel Xeon machine (2026-12-18, evening)

After the tap's setup, hold and pulse-width trials began to judge Q over the
whole 20 ns clock phase and each hold was bisected from both stored values
(commit fc54841, docs/irt_tdctap_1.md, "Liberty"), on the Intel Xeon machine
of the calibration above, clean clones, `HOME=$(mktemp -d) CI=true bash
.ci/run`:

| start (UTC) | commit | cores | result | CI time | CPU s | 1 RU (before / after) | RU |
|---|---|---|---|---|---|---|---|
| 21:27 | fc54841 | all 8 (JOBS=8) | 2439 passed, 13 xfailed | 1260 s | 7781 | 23.91 s (22.17 / 25.64) | 325 |
| 21:49 | fc54841 | 2 (`taskset -c 0,1`), the other six nearly idle | 2439 passed, 13 xfailed | **4076 s** | 7669 | 25.39 s (24.34 / 26.44) | **302** |
| 23:00 | 52548e7 | 2 (`taskset -c 0,1`), the other six nearly idle | 1753 passed, 3 xfailed | 2723 s | 5048 | 22.40 s (23.44 / 21.35) * | 225.4 (the calibration) |

(*: the reference run of this work's tree, before and after, as above.)

- **CI over the specification's 60 minutes.**  fc54841 on 2 cores of the
  slowest machine known took 4076 s, 68 minutes, for today's five cells:
  302 RU against the 298 RU of 60 minutes and 3.04 times the budget of
  99.3 RU.  In RU it is 6 % over 37446ee's 285 RU (2 cores, the AMD EPYC);
  by cell it spent irt_tdctap_1 141.9 RU (118.7 in 37446ee's run), irt_dly_2
  13.1, irt_dly_1 12.6, irt_sati_1 9.3, irt_rbias 6.6 and no one cell 118.5.
  The tap's Liberty regeneration alone took 1171 CPU s (46 RU; 574 CPU s
  before the whole-phase rule, timed on this machine the same day with
  `irtick char --corner tt,ss irt_tdctap_1`, 1054 after it).
- Its 4076 s are 12 % more than its RU give through the calibration (302 x
  2723 / 225.4 = 3648 s): a run's seconds on 2 cores are not its CPU
  seconds over 2, and its share of idle core time differs from 52548e7's
  (why was not measured).
- 8 cores cost 7.6 % more RU than 2 (325 against 302), as on the AMD EPYC (5 %).
- The reference run spreads more here: two copies at once gave 20.15 to
  26.46 CPU s a copy across these runs, and eight at once 17.59 to 27.20.
  A later 8-core run of the same tests (0965cd7, 00:22 UTC, which changed
  only tests' helpers and docs) cost 6781 CPU s with 1 RU = 18.13 CPU s (15.23
  before, 21.04 after): 374 RU against fc54841's 325.  So on 8 cores of this
  machine an RU figure is uncertain by some 15 %; the 2-core runs spread
  less (16 % at most between before and after).

Not done: making CI cheaper.  The run is over the specification's 60 minutes
on this machine for today's cells; bringing it under them needs fewer or
cheaper proof and characterisation runs (the largest: the tap's Liberty
regeneration, the DC-test report, the highest clock's boundary check at tt).
UNMET.md keeps the row.

