# irtick

Bias-controlled timing cells for the IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`),
drawn as row cells that abut the kit's `sg13g2_stdcell` library: one Metal2
bias track runs through every cell (see `docs/template.md`, whose edge rule
lets abutted cells route).  Built so far: `irt_dly_1` and `irt_dly_2`,
non-inverting delay stages of drive 1 and 2 whose delay follows the voltage on
BIAS; `irt_sati_1`, the self-aligned threshold inverter sampler whose
threshold BIAS sets (`docs/irt_sati_1.md`); and `irt_rbias`, the replica-bias
generator that drives the track of its row and sets that threshold at the
swing midpoint (`docs/irt_rbias.md`); and `irt_tdctap_1`, a TDC tap, a delay
stage and a flop that samples it (`docs/irt_tdctap_1.md`).  What the specification asks for and is
not yet built or met is listed in `UNMET.md`.

## Faults not mended

- **irt_sati_1 does not sample its swing at ss 1.08 V.**  With irt_rbias live
  on BIAS, a swing from 4/9 to 6/9 of VDD about the 5/9 midpoint is resolved to
  full levels at Y at a 2 ns period at tt 1.20 V and ff 1.32 V (-40, 25 and
  125 C), but not at ss 1.08 V: there the least period that passes is
  2.125 ns at 125 C, 8.5 ns at 25 C and 34 ns at -40 C (docs/irt_sati_1.md,
  "Where it samples", from `python -m irtick.proofs.sampling` on 2026-12-18).
  At the 5/9 midpoint the input stage runs near or below its threshold voltage
  at ss (most so cold); a mend would need a redesign of irt_sati_1 and
  irt_rbias together and is not done.  The three ss points are listed misses in the tests and in UNMET.md.
  These figures do not by themselves show that the loop is live: with the one
  sampler of the proof on BIAS, an ideal source at the closed-loop BIAS gives
  the same verdicts (docs/irt_sati_1.md, "What the figures do not show").  The
  tests read every deck the proof hands to ngspice and fail unless irt_rbias
  alone drives BIAS (`tests/test_proof_sampling_deck.py`).  Whether the loop
  holds its BIAS under the block's load (32 stages, 16 samplers and 16 taps on
  two irt_rbias) is not run.

- **irt_tdctap_1's Verilog model carries one capture window.**  The model that
  `irtick build` writes stores what the extracted cell stores when A moves
  near the clock edge (an A edge after the hold limit keeps the old value, one
  inside the window stores x), with the window of the tt Liberty at its
  fastest A and CLK edges; `tests/test_functional_window.py` runs the case
  c-tap-model and trials 10 ps outside each corner's window at tt and ss.  The
  cell's window moves with the corner, A's slew and BIAS, and the model does
  not follow: at ss a falling A 0.131 to 0.164 ns before CLK is stored by the
  model and not by the cell (listed miss).  For another corner, set the four
  window parameters from its Liberty file (docs/irt_tdctap_1.md, "Verilog
  model").  Icarus Verilog runs no timing checks, so no SDF file carries the
  window.

- **irt_tdctap_1's flop does not regenerate.**  An edge of A within a few
  picoseconds of the tap's flip point leaves Q between 10 % and 90 % of VDD
  1 ns after the clock edge, at a level set by the offset: at BIAS 0.70 V, A
  rising, a band of 2.75 ps at tt 25 C and 7.00 to 9.00 ps at ss; A falling,
  0.50 ps at tt 25 C and 1.25 to 2.00 ps at ss, 5 to 8 ps after the flip
  point; where the kit's sg13g2_dfrbp_1 (its SPICE netlist) in the same bench
  leaves none at tt and one step of 0.25 ps at ss 125 C (docs/irt_tdctap_1.md,
  "At the boundary", `python -m irtick.proofs.boundary` on 2026-12-19).  In a
  TDC line that happens to up to 3.46 % of the edges measured (BIAS at VDD,
  ss 125 C).  A user of the tap must resolve each Q with a flop that regenerates
  before logic reads it (in that run a kit sg13g2_dfrbp_1 on the next clock
  edge was at a rail 1 ns after it at every in-band step, at the nine
  points), and decode the line's code so that a bubble of one tap costs one
  step.  Mending it needs a redesign of the flop.

- **irt_tdctap_1's setup, hold and pulse widths hold only for clock phases
  of at most 20 ns.**  Its flop is dynamic and does not regenerate: an A edge
  that reaches the flop as CLK rises can leave a node part-way, and Q then
  changes 1 to 20 ns after the edge.  Since 2026-12-18 `irtick char` judges Q
  over the whole 20 ns phase after the edge, with each hold bisected from both
  values stored before it, which moved every hold of a falling A later, by 5
  to 37 ps (docs/irt_tdctap_1.md, "Liberty"; `tests/test_char_hold_phase.py`
  runs the case c-tap-lateflip and checks the hold at its boundary).  With a
  longer phase an A edge that meets the hold can still change Q late (tt,
  CLK slew 0.3294 ns, CLK high for 60 ns: A edges 1.1 and 3.1 ps inside the
  hold changed Q 30.4 and 45.2 ns after the clock edge, in trials on
  2026-12-18 on the extracted cell with Q already holding the stored value),
  and no STA checks the phase (Liberty carries no longest pulse width;
  UNMET.md).

- **The Liberty of irt_dly_1, irt_dly_2, irt_sati_1 and irt_tdctap_1 is at
  BIAS 0.70 V, not at the BIAS irt_rbias holds.**  Every committed file is made
  with BIAS from an ideal source at 0.70 V (irt_dly_1 and irt_dly_2 also at
  0.55 V), and says so in its name and header comment; irt_rbias holds
  0.6238 V at tt 1.20 V 25 C and 0.5696 V at ss 1.08 V 125 C
  (docs/irt_rbias.md, "Closed loop").  There the delays of every cell move
  outside the specification's arc limit: at the tests' point, A to Y rising
  from 0.6587 to 0.8681 ns (irt_dly_1, tt) and from 0.8148 to 1.2998 ns (ss);
  the tap's setup on a rising A from 0.4854 to 0.7439 ns (tt) and from 0.5986
  to 1.2539 ns (ss), its CLK to Q and least clock pulses within the limit
  (each cell's page, "At the BIAS irt_rbias holds", from `python -m
  irtick.proofs.heldbias` on 2026-12-18).  So a block biased by irt_rbias, as
  `irtick block`'s is, is timed by OpenSTA at a BIAS it does not have, with
  the tap's setup on a rising A too short by about 0.26 ns (tt) and 0.66 ns
  (ss) at that point.  Liberty at the held BIAS (one more file per cell and
  corner, each with its regeneration and independent checks in CI) is not
  written; UNMET.md keeps the row.

- **CI is over its budget, and on the slowest machine known over the
  specification's 60 minutes.**  The budget (docs/ci.md, "Budget") is 20
  minutes on 2 cores on the slowest machine of the project's kind known,
  kept as reference units (RU: CPU seconds over those of a fixed reference
  run timed on the run's own machine, before and after the tests): 99.3 RU
  since that machine, an Intel Xeon at 2.00 GHz, was found and the
  calibration measured there on 2026-12-18.  `.ci/run` of fc54841 on 2 of
  its cores took 4076 s (68 minutes) and 302 RU that day, 3.04 times the
  budget and over the specification's 60 minutes (298 RU) for today's five
  cells.  The tap's whole-phase characterisation (the bullet on
  irt_tdctap_1's clock phases above) added to it: the tap's Liberty
  regeneration alone takes 1.8 times the CPU seconds it took before.
  Bringing CI under 60 minutes there, let alone within the budget, needs
  fewer or cheaper proof and characterisation runs and is not done; the
  cost table prints each run's RU and the verdict, and UNMET.md keeps the
  row "CI within 60 minutes over all cells".

Other faults found against what has landed and not yet mended are rows of
`UNMET.md`.

## Set-up on a fresh machine: two commands

    make build      # makes .venv (Python 3.12, uv) if missing, installs, writes build/<cell>.{gds,cdl,lef,v}
    make test       # makes .venv if missing, builds, runs every test and gate

`.ci/run` installs what it uses and calls `make test`; it prints the cost table
(CPU seconds by test, gate kind and cell; the run in reference units beside the
budget), `UNMET.md`, the CPU model and the load.  docs/ci.md states CI's
budget, the reference run and its calibration, its limits by count and the
figures of named runs, each with its machine.

The venv holds gdsfactory 9.51, gplugins[sax] 2.1, pdk-schema, scikit-rf,
klayout-pex, pytest and pytest-xdist, and ihp-gdsfactory 2.0.1 installed with
`--no-deps` (its layer map is compared with ours in a test; its bundled kit
cells are never used).  The kit's DRC and LVS scripts run under `$PYTHON_EXE`.
Tools on PATH that the gates call: KLayout, ngspice, OpenROAD and OpenSTA,
OpenROAD-flow-scripts at `$FLOW_HOME`, Icarus Verilog.

## Use

    irtick build irt_dly_1 irt_sati_1        # build/<cell>.gds .cdl .lef .v (never committed)
    irtick char --corner tt,ss irt_dly_1     # build/char/irt_dly_1_<corner>.lib (BIAS 0.70 V, an ideal source)
    irtick char --corner tt,ss --bias 0.55 irt_dly_1   # Liberty at a second bias: <cell>_<corner>_bias0p55V.lib
    irtick char irt_rbias                    # its Liberty: pins, area, leakage at tt and ss; no arcs
    irtick dctest                            # DC test, mismatch and start-up of irt_rbias -> docs/irt_rbias.md
                                             #   (and every mismatch run -> docs/irt_rbias_mismatch.tsv)
    python -m irtick.proofs.sampling         # irt_sati_1 sampling with irt_rbias live on BIAS, nine points
                                             #   (verdict at 2 ns, least period) -> docs/irt_sati_1.md
    irtick char irt_tdctap_1                 # the TDC tap's sequential Liberty (CLK->Q, setup/hold on A, pulse widths)
    irtick maxclock                          # highest clock of irt_tdctap_1 and the kit tap (full search) -> docs/irt_tdctap_1.md
    irtick maxclock --check                  # only the check of the page: each row passes at its period and fails at the next
    python -m irtick.proofs.tapcosts         # the tap's area, clock load and leakage beside the kit tap -> docs/irt_tdctap_1.md
    python -m irtick.proofs.boundary         # irt_tdctap_1 and sg13g2_dfrbp_1 sampling an edge at their flip point -> docs/irt_tdctap_1.md
    python -m irtick.proofs.heldbias         # each bias-controlled cell's figures at the BIAS irt_rbias holds -> docs/<cell>.md
    irtick block                             # build/block: routed test block, its DRC and LVS
    python -m irtick.char.compare            # rewrites the comparison table in docs/compare.md

    from irtick import cells
    cells.dly(drive=2).write_gds("d2.gds")   # a gdsfactory Component (drives 1 and 2)
    cells.sati().write_gds("s1.gds")         # the sampler, drive 1
    cells.tdctap().write_gds("t1.gds")       # the TDC tap, drive 1

Unknown cell or corner names stop with exit code 2, name the known ones and
write nothing.  A cell or corner named twice is taken once.  An `--out` that
is a file, not a folder, and a `--tap-netlist` that is not a file, stop with
exit code 2.

`irtick char --bias` takes 0.55 V to 1.08 V in steps of 1 mV
(`CHAR_BIAS_RANGE` in `src/irtick/corners.py`).  Any other value (outside,
between two steps, `nan`, `inf`, not a number) stops with exit code 2 before
anything runs, with one line that names the range, and writes nothing.  The
top end is the ss supply and the top of the range of control (docs/irt_dly_1.md,
0.45 V to 1.08 V).  The bottom end is irt_tdctap_1's: the benches' windows are
sized for the nominal bias, and at 0.54 V the tap's setup on a rising A (last
A slew, first CLK slew) passes the upper bound of its bisection (2.0 ns), at
0.50 V its CLK to Q run fails, and at 0.45 V the A to Y table of every
bias-controlled cell fails.  The delay cells and irt_sati_1 run to the end at
0.50 V, but the range is one for all cells.  So `irtick char` takes no BIAS
from 0.45 to 0.549 V, inside the range of control (not mended: the benches'
windows would have to grow with the stage delay).  Runs of 2026-12-18:
`irtick char --corner tt,ss --bias 1.08` of irt_dly_1, irt_dly_2, irt_sati_1
and irt_tdctap_1 and `--bias 0.55` of irt_sati_1 and
irt_tdctap_1 ran to the end, and OpenSTA read each file (`libcheck.sta_read`;
irt_dly_1 and irt_dly_2 at 0.55 V are the committed files); `--bias 0.50` of irt_tdctap_1 and `--bias 0.45` of each
failed as above.  `tests/test_char_bias_range.py` runs the product's benches
again at both ends where their windows are shortest, and 10 mV below the
bottom end, where the tap's run must fail.

## Layout of the project

- `src/irtick/template.py`: every number of the row template (stated in `docs/template.md`).
- `src/irtick/cells/`: one generator per family (`delay.py`, `sampler.py`, `rbias.py`, `tap.py`), the stage
  row they share (`stages.py`), drawing primitives (`draw.py`),
  schematics written as source, not extracted from the layout (`schematics/*.cdl`).
- `src/irtick/views/`: CDL, LEF, Verilog and Liberty writers.
- `src/irtick/signoff/`: kit DRC and LVS runners and their verdict parsers, the positional
  LVS wrapper, klayout-pex extraction, the abutment array and its bias-track rule, the
  LEF check, the template's edge rule (`edges.py`), the XOR against kit cells.
- `src/irtick/char/`: ngspice benches, the ngspice runner (`sim.py`, limits by count) and
  Liberty characterisation.
- `src/irtick/proofs/`: the proofs, one module each (the DC test and loop stability of
  irt_rbias, the highest clock, the tap's costs, the dynamic hold, irt_sati_1 sampling
  with the loop's BIAS, `sampling.py`, the tap at its flip point, `boundary.py`, and the
  Liberty figures at the BIAS irt_rbias holds, `heldbias.py`): the full search of each writes its report section;
  the tests check the reported boundary.
- `src/irtick/parallel.py`: independent simulations side by side, sized to the run's cores.
- `src/irtick/block/`: the OpenROAD block.
- `lib/`: committed LEF and Liberty; `tests/`: the tests, one file per gate kind (a registered
  cell joins the tests of its kind), one per proof (`test_proof_*`);
  `tests/costs.py`: the cost table; `tests/test_wording.py`: no file may say that a
  person did what was done here (a search of every file git tracks or would track, with
  the phrases it must and must not catch in `tests/cases/wording/`); `tests/cases/`:
  inputs we wrote (planted-bug patches among them); `tests/fixtures/`: files taken from elsewhere.
