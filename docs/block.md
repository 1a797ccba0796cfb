# The routed test block (`irtick block`)

`irtick block [--out DIR]` (default `build/block`) places and routes a small
block that uses irtick's row cells beside kit cells, with OpenROAD-flow-scripts
(ORFS) on the platform ihp-sg13g2, and runs the kit's DRC and LVS on the merged
GDS.  It answers the specification, section "This is how we expect to use it"
(`irtick block`) and the CI item "for row cells, OpenROAD places and routes a
block that uses every cell, whose merged GDS passes DRC and LVS".

Code: `src/irtick/block/` (`flow.py` drives the run, `checks.py` reads the
outputs, `design_files.py` reads the design files in `block/design/`).

## The design

`block/design/irt_blk.v` is a gate-level netlist, a small TDC tap line:

- `launch` (sg13g2_dfrbp_1) samples `start` and drives a line of eight
  irt_dly_1 stages `dly0` .. `dly7`;
- `cap1` .. `cap8` (sg13g2_dfrbp_1) sample the output of each stage on the
  same clock edge and drive the outputs `q1` .. `q8`;
- `BIAS` is a top-level input pin wired to the BIAS pin of every stage.

The flow takes the netlist as it is (`SYNTH_NETLIST_FILES`; no synthesis).
`irt_blk` uses irt_dly_1, the only row cell irtick builds so far; a test
(`test_block_uses_every_irtick_cell`) fails as soon as a row cell exists that
the block does not use.

Placement: the hook `post_floorplan.tcl` puts `dly0`..`dly3` edge to edge in
the second unflipped (R0) row of the core and `dly4`..`dly5` edge to edge in
the second flipped (MX) row, so that their Metal2 bias tracks touch and form
one strip per group; these six are fixed (DEF FIXED).  `dly6`, `dly7`, the
flops and the clock tree are placed by the flow.  The groups are listed once,
in `design_files.ABUTTED_GROUPS`; the flow writes them into `groups.tcl`.

`pre_floorplan.tcl` runs `global_connect` for VDD and VSS and then marks the
irt_dly_1 instances and the net BIAS `dont_touch`: irt_dly_1's Liberty
function is Y = A, which the resizer would otherwise treat as a buffer it may
remove, and a buffer on BIAS would break the bias.  `set_dont_touch` makes
later `global_connect` calls skip those instances, hence the order.  The
config also puts irt_dly_1 on `DONT_USE_CELLS` and sets `DONT_BUFFER_PORTS = 1`.

## Flow settings (`block/design/config.mk.in`)

| setting | value | reason |
|---|---|---|
| platform | ihp-sg13g2 | the kit |
| die / core | 0 0 95 95.48 / 17.5 17.5 77.5 77.98 um | the platform's power grid needs 17.5 um around the core for its ring and a core of about 54 um or more for its TopMetal straps (a 45 um core stopped with PDN-0185) |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | fill cells only: decap cells break rule M1.b |
| OR_SEED | 42 | the router's seed, fixed |
| NUM_CORES | `$IRTICK_NUM_CORES`, default 4 | |
| ADDITIONAL_LEFS | `lib/irt_dly_1.lef` (committed) | |
| ADDITIONAL_GDS | `build/irt_dly_1.gds` (from `irtick build`) | |
| ADDITIONAL_TYP_LIBS | `lib/irt_dly_1_tt_1p20V_25C.lib` (committed) | this platform does not read ADDITIONAL_LIBS for timing |
| power grid, RC, routing layers | the platform's (`pdn.tcl`, `setRC.tcl`, `rcx_patterns.rules`, Metal2..Metal5) | |

A missing LEF, Liberty, GDS or CDL stops the run with `irtick.kit.MissingInput`.
The flow runs in `DIR/work` (`WORK_HOME`), which is deleted first, never in
`$FLOW_HOME`.

## Timing constraints (`block/design/irt_blk.sdc`)

The specification gives no clock, IO delay, load, limit, derate or corner for
the block.  The values below are irtick's own choice for a block whose
longest path is a flop, eight delay stages and a flop; they are not taken from
the specification.  `tests/test_block_units.py::test_sdc_matches_docs` reads
the SDC (and the flow's corner and RC choice) and compares every entry with
this table.

<!-- sdc-table -->
| key | value | unit | reason |
|---|---|---|---|
| `design` | `irt_blk` | | |
| `clock clk port` | `clk` | | |
| `clock clk period` | `5.0` | ns | 200 MHz: room for the eight stages at any bias point the Liberty covers |
| `clock clk uncertainty` | `0.1` | ns | |
| `input_delay rst_n start` | `1.0 clk` | ns, clock | 20 % of the period |
| `output_delay q1 q2 q3 q4 q5 q6 q7 q8` | `1.0 clk` | ns, clock | 20 % of the period |
| `load q1 q2 q3 q4 q5 q6 q7 q8` | `0.01` | pF | |
| `max_transition` | `1.0` | ns | |
| `max_fanout` | `10` | | |
| `max_capacitance` | `none` | | the Liberty pin limits apply |
| `derates` | `none` | | no `set_timing_derate` |
| `false_path from` | `BIAS` | | BIAS is a DC level, not a timed signal |
| `liberty corner` | `tt_1p20V_25C` | | the flow times with typical Liberty only (kit and irtick) |
| `rc` | `platform setRC.tcl and rcx_patterns.rules` | | the config sets neither `SET_RC_TCL` nor `RCX_RULES` |
<!-- /sdc-table -->

The flow is run at the typical corner only; the slow corner Liberty
(`_ss_1p08V_125C`) is not read by the block flow.

## Gates

`irtick block` writes `DIR/block_report.md` and `DIR/block_report.json` and
exits with an error (`flow.GateFailed`) when any gate fails:

1. Router: the detailed router's last violation count before "Complete detail
   routing" in `5_2_route.log`, the metric `detailedroute__route__drc_errors`
   and the entries of `5_route_drc.rpt` must agree and be 0.
2. Kit DRC: `run_drc.py --no_density --mp=1 --density_thr=1` on
   `6_final.gds`, through `irtick.signoff.drc.run` (exit code, log line and
   the items of `*_full.lyrdb` must agree); 0 items.
3. Kit LVS: `run_lvs.py --run_mode=deep` on `6_final.gds` against the CDL that
   OpenROAD's `write_cdl` writes from `6_final.odb`, followed by the kit's
   `sg13g2_stdcell.cdl` and `build/irt_dly_1.cdl`, through
   `irtick.signoff.lvs.run`: the log must say "Congratulations! Netlists
   match." and every pair of the lvsdb cross-reference must be a Match.  No
   flag that loosens the compare is passed, and a log in which the deck
   switched on IGNORE_TOP_PORTS_MISMATCH by itself counts as a mismatch.  One
   kind of entry is set apart and listed in the report: a kit cell's pin that
   the routed netlist leaves open on every instance (the flops' unused `Q_N`,
   the output of the clock tree's load inverter) has no pin on the layout side,
   and KLayout pairs it as a Match with a layout pin of none.
4. Netlist: the routed netlist holds the eight irt_dly_1 and its BIAS net
   reaches exactly the BIAS pins of those eight (no buffer, no other load).
5. Abutment: in `6_final.def` each group's cells sit on one row, in the row's
   orientation, each left edge on the previous cell's right edge.
6. Labels: every top-level port has a text label on datatype 25 of a kit
   metal layer (which the kit's LVS reads).  The `6_final.gds` written by this
   ORFS has pin shapes on datatype 2 and text on datatype 25 (e.g. Metal2
   10/2 and 10/25, Metal3 30/2 and 30/25, TopMetal1 126/2 and 126/25), so no
   layer copy is made.

DRC and LVS run side by side after the flow.

## Tests

- `tests/test_block_units.py`: the readers on small inputs in
  `tests/cases/block/` and on damaged copies of them (each must raise or give
  a failing verdict), the SDC against the table above with one value changed
  on either side, and the design files.
- `tests/test_block_flow.py` (`xdist_group("block")`): runs the flow once per
  session into `build/test-block/` and checks each gate, the SDC that the flow
  wrote back, and the figures in this page; then damages copies of the gates'
  inputs: `6_final.gds` missing or cut short, one Metal2 shape planted in the
  merged GDS (the kit DRC must report it), two nets of a stage swapped in the
  LVS netlist, the irt_dly_1 CDL left out of it, and LVS logs and lvsdb files
  without a verdict.

## Results

Made by `.venv/bin/irtick block` (output `build/block/`) on 2026-12-17 08:03 UTC,
with NUM_CORES=4, OR_SEED=42, OpenROAD 26Q2, KLayout 0.30.8, the committed
`lib/irt_dly_1.lef` and `lib/irt_dly_1_tt_1p20V_25C.lib`, and
`build/irt_dly_1.gds` and `.cdl` from `irtick build` of the same tree.  Wall
time 156 s on a shared 8-core machine: flow 94 s, then DRC 62 s and LVS 14 s
side by side.  `tests/test_block_flow.py::test_docs_state_this_runs_figures`
reruns the flow and compares the counts and verdicts below with its own run
(worst slack within 0.05 ns).

<!-- results -->
| figure | value |
|---|---|
| cells (without fill) | 21 |
| irtick cells | 8 |
| fill cells | 751 |
| cell area | 665.9 um2 |
| core area / die area | 3374.8 / 9070.6 um2 |
| utilization | 19.7 % |
| setup worst slack | 1.903 ns |
| hold worst slack | 0.465 ns |
| worst slack | 0.465 ns |
| router violations | 0 |
| kit DRC items | 0 (862 rule categories run) |
| kit LVS | netlists match |
<!-- /results -->

The 21 cells are the 8 irt_dly_1, the 9 sg13g2_dfrbp_1, and the clock tree's
3 sg13g2_buf_2 and 1 sg13g2_inv_1 (a load inverter whose output is open).
Slacks are OpenSTA's at the end of the flow with OpenRCX parasitics, typical
corner only.  The LVS set two entries apart (the flops' open `Q_N` and the
load inverter's open `Y`; see gate 3).
