# The routed test block (`irtick block`)

`irtick block [--out DIR]` (default `build/block`) places and routes a small
block that uses irtick's row cells beside kit cells, with OpenROAD-flow-scripts
(ORFS) on the platform ihp-sg13g2, and runs the kit's DRC and LVS on the merged
GDS.  It answers the specification, section "This is how we expect to use it"
(`irtick block`) and the CI item "for row cells, OpenROAD places and routes a
block that uses every cell, whose merged GDS passes DRC and LVS".

Code: `src/irtick/block/` (`flow.py` drives the run, `checks.py` reads the
outputs, `design_files.py` reads the design files in `block/design/` and
states the forced cases, `placement.py` computes where they go).

## The design

`block/design/irt_blk.v` is a gate-level netlist, two TDC lines on one clock
as a library user would write them:

- `launch` (sg13g2_dfrbp_1) samples `start` and drives both lines.  Line 1 is
  32 delay
  stages `dly0` .. `dly31`, 16 irt_dly_1 and 16 irt_dly_2; three kit buffers
  `seg1` .. `seg3` (sg13g2_buf_1) re-drive the line before `dly8`, `dly16`
  and `dly24`;
- `tap0` .. `tap15` (sg13g2_dfrbp_1) sample the output of every second stage
  on the same clock edge, each through a sampler `smp0` .. `smp15`
  (irt_sati_1, Y = A, docs/irt_sati_1.md): a thermometer code of how far the
  edge travelled;
- kit logic on the flop outputs: `hot0` .. `hot14` (sg13g2_xor2_1) mark the
  edge, and an OR encoder (eight sg13g2_or4_1, four sg13g2_or2_1) writes its
  position 1 .. 15 to the outputs `code0` .. `code3`;
- line 2 is 16 TDC taps `ttap0` .. `ttap15` (irt_tdctap_1,
  docs/irt_tdctap_1.md), chained Y to A from the launch flop's output (`l0`,
  which also drives `dly0`; the last tap's Y drives nothing); each tap's flop
  samples its own stage on the rising edge of the block clock `clk` into
  `p0` .. `p15`, and a second encoder of the same form (`thot0` .. `thot14`,
  eight sg13g2_or4_1 and four sg13g2_or2_1 `tenc*`) writes the position to
  the outputs `tcode0` .. `tcode3`.  So every tap's Q reaches a port, and
  OpenSTA times the taps' A against their Liberty setup and hold on CLK;
- two replica-bias generators, `rbias` and `rbias1` (irt_rbias,
  docs/irt_rbias.md), drive the one net `BIAS` from two places, their BIAS
  outputs in parallel; the net is wired to the BIAS pin of all 32 stages,
  all 16 samplers and all 16 taps.  BIAS is no port of the block.  Each generator's loop
  holds its own dummy cell (the rhigh divider that sets the midpoint) and
  its own dummy sampler; with no mismatch between the two cells both loops
  settle at the same BIAS.  Without mismatch, two generators on one net
  settle within 1 mV of the BIAS one delivers at tt 1.20 V 25 C and ss
  1.08 V -40 C (`tests/test_proof_dctest.py`); the DC test, the mismatch runs and
  the loop gain of docs/irt_rbias.md are of one generator (UNMET.md).  `rbias` is forced
  (group G), `rbias1` is left to the placers.

The flow takes the netlist as it is (`SYNTH_NETLIST_FILES`; no synthesis).  A
test (`test_block_uses_every_irtick_cell`) fails as soon as a row cell exists
that the block does not use.

## Placement

The placers place every cell except the forced cases below: 4 of the 32
stages (`dly4`, `dly30` irt_dly_1; `dly5`, `dly29` irt_dly_2), 5 of the 16
samplers (`smp0`, `smp2`, `smp3`, `smp9`, `smp15`), 6 of the 16 taps
(`ttap0`, `ttap1`, `ttap7`, `ttap10`, `ttap13`, `ttap15`), one of the two
irt_rbias (`rbias1`) and every kit cell but eight are placed by the flow's
global and detailed placers, with the platform's PLACE_DENSITY (0.65): 16
irtick instances, of every irtick cell.  The core is sized so that the cells
fill a little over half of it (see the utilization in the results; the core
grew from 17 to 26 rows with the taps' line), which makes the placers abut
cells (see "shared edges" in the results).  No padding,
placement blockage or region is set.

### Forced cases

Beside the free placement, twelve groups of instances are placed at fixed
positions (forced, by `src/irtick/block/placement.py`), edge to edge, and LOCKED (DEF FIXED), in the same flow run.  They cover, each
at least once: irtick|irtick edges on a Metal2 routing track and off the
tracks for every order of two of irt_dly_1, irt_dly_2, irt_sati_1 and
irt_tdctap_1; kit|irtick edges (a flop or buffer on the left) and irtick|kit
edges (the stage's tap flop on the right), each on and off a track; R0 rows
and MX rows, with an on-track irtick|irtick edge in each.  Groups A to D hold
the eight kinds between the two stages and the kit edges.  Groups E, F and H
to L hold the 24 kinds with a sampler or a TDC tap: a site edge lies on a
track once every 7 sites and the cells are 11, 12, 6 and 18 sites wide (4, 5,
6 and 4 sites past a multiple of 7), so one or two cells are never 7k sites
wide and two on-track edges of one group are at least three cells apart.
With 12 on-track and 12 off-track kinds in g groups that takes at least
36 - g instances for g up to 6 and 24 + g beyond, so at least 30 (six groups
of five cells, on, off, off, on).  Thirty does not work: three cells are 7k
sites wide only with residues 4, 4, 6 or 4, 5, 5, so no such run holds the
off-track irt_sati_1|irt_sati_1, irt_sati_1|irt_dly_2 or
irt_dly_2|irt_sati_1 edge.  The groups draw their instances from the 32
stages, samplers and taps that groups A to D and G leave, and at least 16
irtick instances must stay free, so they may use 31; the seven groups use
31 (6 irt_dly_1, 5 irt_dly_2, 10 irt_sati_1, 10 irt_tdctap_1), found by a
search over group sequences (not committed).  The groups mix cells of the two
lines and of different places in them: a forced place says nothing of the
logic.  Group G holds the irt_rbias `rbias` (102 sites) with a stage on its
left, the shared edge on a track, and a sampler on its right, off the tracks
(102 = 14 x 7 + 4 sites, so the two edges of one irt_rbias are never both on
a track).  They are stated once, in `design_files.FORCED_GROUPS`; the table
below shows them (`test_docs_show_the_forced_cases` compares the two, and
`test_forced_cases_cover_every_edge_kind` checks the coverage).  Rows count
from the bottom of the core (0); "on" means that the shared edge lies on a
Metal2 track.

<!-- forced-table -->
| group | row | orientation | left | right | edge |
|---|---|---|---|---|---|
| A | 2 | R0 | launch (sg13g2_dfrbp_1) | dly0 (irt_dly_1) | off |
| A | 2 | R0 | dly0 (irt_dly_1) | dly1 (irt_dly_1) | on |
| A | 2 | R0 | dly1 (irt_dly_1) | dly2 (irt_dly_1) | off |
| A | 2 | R0 | dly2 (irt_dly_1) | dly3 (irt_dly_2) | off |
| A | 2 | R0 | dly3 (irt_dly_2) | tap1 (sg13g2_dfrbp_1) | off |
| B | 5 | MX | seg1 (sg13g2_buf_1) | dly8 (irt_dly_2) | off |
| B | 5 | MX | dly8 (irt_dly_2) | dly9 (irt_dly_2) | off |
| B | 5 | MX | dly9 (irt_dly_2) | dly10 (irt_dly_2) | on |
| B | 5 | MX | dly10 (irt_dly_2) | dly11 (irt_dly_1) | off |
| B | 5 | MX | dly11 (irt_dly_1) | tap5 (sg13g2_dfrbp_1) | off |
| C | 10 | R0 | seg2 (sg13g2_buf_1) | dly16 (irt_dly_1) | on |
| C | 10 | R0 | dly16 (irt_dly_1) | dly17 (irt_dly_2) | off |
| C | 10 | R0 | dly17 (irt_dly_2) | dly18 (irt_dly_2) | off |
| C | 10 | R0 | dly18 (irt_dly_2) | dly19 (irt_dly_1) | on |
| C | 10 | R0 | dly19 (irt_dly_1) | tap9 (sg13g2_dfrbp_1) | off |
| D | 13 | MX | seg3 (sg13g2_buf_1) | dly24 (irt_dly_1) | off |
| D | 13 | MX | dly24 (irt_dly_1) | dly25 (irt_dly_2) | on |
| D | 13 | MX | dly25 (irt_dly_2) | dly26 (irt_dly_1) | off |
| D | 13 | MX | dly26 (irt_dly_1) | dly27 (irt_dly_2) | off |
| D | 13 | MX | dly27 (irt_dly_2) | tap13 (sg13g2_dfrbp_1) | on |
| E | 7 | MX | dly12 (irt_dly_1) | smp5 (irt_sati_1) | on |
| F | 15 | MX | smp10 (irt_sati_1) | dly21 (irt_dly_2) | on |
| F | 15 | MX | dly21 (irt_dly_2) | ttap2 (irt_tdctap_1) | off |
| F | 15 | MX | ttap2 (irt_tdctap_1) | dly13 (irt_dly_2) | off |
| F | 15 | MX | dly13 (irt_dly_2) | smp11 (irt_sati_1) | on |
| F | 15 | MX | smp11 (irt_sati_1) | ttap3 (irt_tdctap_1) | off |
| F | 15 | MX | ttap3 (irt_tdctap_1) | ttap4 (irt_tdctap_1) | off |
| F | 15 | MX | ttap4 (irt_tdctap_1) | dly23 (irt_dly_2) | on |
| G | 8 | R0 | dly15 (irt_dly_2) | rbias (irt_rbias) | on |
| G | 8 | R0 | rbias (irt_rbias) | smp8 (irt_sati_1) | off |
| H | 0 | R0 | dly20 (irt_dly_1) | ttap5 (irt_tdctap_1) | on |
| I | 3 | MX | ttap6 (irt_tdctap_1) | smp4 (irt_sati_1) | on |
| J | 18 | R0 | smp12 (irt_sati_1) | smp13 (irt_sati_1) | on |
| J | 18 | R0 | smp13 (irt_sati_1) | dly22 (irt_dly_1) | off |
| J | 18 | R0 | dly22 (irt_dly_1) | ttap8 (irt_tdctap_1) | off |
| J | 18 | R0 | ttap8 (irt_tdctap_1) | ttap9 (irt_tdctap_1) | on |
| J | 18 | R0 | ttap9 (irt_tdctap_1) | dly28 (irt_dly_1) | off |
| J | 18 | R0 | dly28 (irt_dly_1) | smp14 (irt_sati_1) | off |
| J | 18 | R0 | smp14 (irt_sati_1) | dly6 (irt_dly_1) | on |
| K | 20 | R0 | dly7 (irt_dly_2) | smp1 (irt_sati_1) | off |
| K | 20 | R0 | smp1 (irt_sati_1) | ttap11 (irt_tdctap_1) | on |
| K | 20 | R0 | ttap11 (irt_tdctap_1) | smp6 (irt_sati_1) | off |
| K | 20 | R0 | smp6 (irt_sati_1) | smp7 (irt_sati_1) | off |
| K | 20 | R0 | smp7 (irt_sati_1) | dly31 (irt_dly_2) | off |
| K | 20 | R0 | dly31 (irt_dly_2) | ttap12 (irt_tdctap_1) | on |
| L | 23 | MX | ttap14 (irt_tdctap_1) | dly14 (irt_dly_1) | on |
<!-- /forced-table -->

### What the forced cases leave out (a listed miss)

`test_forced_cases_cover_every_edge_kind` asks for an irtick|irtick edge on
and off a track for every order of two irtick cells: 50 ordered edge kinds
with five cells.  The forced groups hold all of them but sixteen, all with
irt_rbias on one side.  The test asserts that the missing kinds are exactly
the list `RBIAS_EDGES_NOT_FORCED` in `tests/test_block_units.py`, and fails
on any other missing kind or when a listed kind is forced (so the list stays
exact); `test_forced_edge_kind_check_catches_one_change` plants one change
of each sort.  `test_forced_cases_cover_every_edge_kind_with_irt_rbias`
asks for all 50 and is marked strict xfail: that is the listed miss
(UNMET.md).

- Forced with irt_rbias: irt_dly_2|irt_rbias on a track (dly15|rbias) and
  irt_rbias|irt_sati_1 off the tracks (rbias|smp8).
- Not forced (the list): irt_dly_1|irt_rbias (on, off), irt_dly_2|irt_rbias
  (off), irt_sati_1|irt_rbias (on, off), irt_tdctap_1|irt_rbias (on, off),
  irt_rbias|irt_dly_1 (on, off), irt_rbias|irt_dly_2 (on, off),
  irt_rbias|irt_sati_1 (on), irt_rbias|irt_tdctap_1 (on, off) and
  irt_rbias|irt_rbias (on, off).
- Why: the block drives its one BIAS net from two generators, and only one
  of them is forced, since the other must be left to the placers
  (`test_free_stages_are_enough_and_use_every_cell` and, on the routed
  block, `test_other_irtick_cells_were_placed_by_the_flow` ask for an
  instance of every irtick cell among at least 16 free irtick instances).
  One forced instance has one left and one right neighbour.
  irt_rbias|irt_rbias cannot be placed in this floorplan at all: two
  irt_rbias take 204 sites and a row holds 135 (a 64.8 um core).  Every
  kind would take about twelve irt_rbias on the one BIAS net and rows of
  more than 204 sites: eleven forced and one free.  Sixteen of the eighteen
  kinds with irt_rbias are edges between irt_rbias and another cell, one on
  the left and one on the right of each run of abutted irt_rbias, so they
  take eight runs.  102 sites is 4 sites past a multiple of 7, so both end
  edges of a run lie on tracks only in a run of seven, and an on-track end
  edge and an on-track irt_rbias|irt_rbias edge share a run only in a run of
  eight; short of that, the on-track irt_rbias|irt_rbias edge needs a ninth
  run of two, and the off-track one a second irt_rbias in one of the eight.
  The block does not do that.
- The right neighbour of `rbias` is a sampler (`smp8`), not a kit cell as in
  an earlier run (see Results), because with `rbias1` free the block left 17
  irtick instances to the placers before the taps, one more than the 16
  asked for; with smp8 forced, 16 were left.  With the taps, groups E, F and
  H to L take 31 of the 32 stages, samplers and taps that A to D and G leave
  and 16 are left (4 stages, 5 samplers, 6 taps, `rbias1`).

Where a Metal2 track lies is not guessed.  `irtick.block.placement` reads the
Metal2 x offset (0.0) and pitch (0.42 um) from the platform's
`make_tracks.tcl` (OpenROAD counts the offset from the die's lower left
corner, here 0, 0), and the rows from the config's DIE_AREA and CORE_AREA
(rows start at x = 17.76 um; sites 0.48 um).  With these numbers a site edge
lies on a track once every 7 sites (3.36 um = 7 x 0.48 = 8 x 0.42).  For
each group the module takes the site nearest the middle of the row at which
every edge falls on or off a track as stated, and writes the places into
`forced.tcl`.  The hook `post_floorplan.tcl` puts each instance there and
stops the flow if a row does not start where the computation assumed.  After
the flow, the forced-case gate reads `6_final.def` (see Gates).

`pre_floorplan.tcl` runs `global_connect` for VDD and VSS and then marks every
irtick instance but the TDC taps, the forced kit buffers and the net BIAS
`dont_touch`: a
delay stage's Liberty function is Y = A, so the resizer would treat it as a
buffer it may remove; the same holds for the forced buffers; irt_rbias has no
function at all; and a buffer on BIAS would break the bias (the net has 64
loads, more than the SDC's `max_fanout` of 10).  `set_dont_touch` makes
later `global_connect` calls skip those instances, hence the order.  The forced flops are not
`dont_touch`: with them marked, the resizer stopped at global placement with
RSZ-3006 ("Failed to insert buffer before loads for net rst_n") on the
17-load reset net (seen on this design on 2026-12-17).  Nor are the TDC
taps (`design_files.CLOCKED_IRTICK_MASTERS`): with them marked, clock tree
synthesis stopped with ODB-0370 ("Attempt to disconnect term CLK of
dont_touch instance ttap9", this design, 2026-12-17), since it must move
their CLK pins onto the clock tree's buffers.  A tap has three inputs and a
flop, so the resizer's buffer removal does not apply to it, and no other
cell has its function.  The forced-case gate confirms that the forced ones
kept their master and place, and the netlist gate counts all 16.  The config puts every
irtick cell on `DONT_USE_CELLS`.  It no longer sets `DONT_BUFFER_PORTS`
(that was for the BIAS port): the flow buffers the ports `rst_n`, `start`,
`code0` .. `code3` and `tcode0` .. `tcode3` (see Results).

## Fill

The platform's own `FILL_CELLS` apply (sg13g2_fill_1, sg13g2_fill_2,
sg13g2_decap_4, sg13g2_decap_8); the config no longer limits fill to the fill
cells.  The routed netlist for LVS is written with `write_cdl
-include_fillers`, because decap cells hold transistors.  In the run under
Results, decap cells abut irtick cells on both sides, and the kit DRC
reports no item (the edges are listed in `block_report.md`).  That is one
placement: it does not put every decap cell against every irtick edge.

## Flow settings (`block/design/config.mk.in`)

| setting | value | reason |
|---|---|---|
| platform | ihp-sg13g2 | the kit |
| die / core | 0 0 100.32 136.08 / 17.76 18.9 82.56 117.18 um | a 64.8 x 98.28 um core (26 rows of 135 sites) on the site and row grid, sized so that the cells fill a little over half of it (see the utilization under Results); the platform's power grid needs 17.5 um around the core for its ring and a core of about 54 um or more for its TopMetal straps (a 45 um core stopped with PDN-0185) |
| FILL_CELLS | the platform's | fill and decap cells (see Fill) |
| PLACE_DENSITY | the platform's (0.65) | |
| DONT_USE_CELLS | irt_dly_1 irt_dly_2 irt_rbias irt_sati_1 irt_tdctap_1, added to the platform's | the resizer must never insert an irtick cell |
| OR_SEED | 42 | the router's seed, fixed |
| DETAILED_ROUTE_END_ITERATION | 64 (the flow's default, stated) | the router's bound is a count of iterations, not a time (docs/ci.md); a route left with violations fails the router gate |
| NUM_CORES | `$IRTICK_NUM_CORES`, default 4 | |
| ADDITIONAL_LEFS | `lib/<cell>.lef` of irt_dly_1, irt_dly_2, irt_rbias, irt_sati_1, irt_tdctap_1 (committed) | |
| ADDITIONAL_GDS | `build/<cell>.gds` of the same cells (from `irtick build`) | |
| ADDITIONAL_TYP_LIBS | `lib/<cell>_tt_1p20V_25C.lib` of the same cells (committed) | this platform does not read ADDITIONAL_LIBS for timing |
| power grid, RC, routing layers | the platform's (`pdn.tcl`, `setRC.tcl`, `rcx_patterns.rules`, Metal2..Metal5) | |

Before the flow starts, `irtick block` runs the template's edge gate
(`irtick.signoff.edges`; docs/template.md, "Abutted cells route") on the LEF
and GDS of every irtick cell it is given, and refuses the run
(`flow.CellRefused`, exit code 1) on any breach.  A missing LEF, Liberty, GDS
or CDL stops the run with `irtick.kit.MissingInput`.  The flow runs in
`DIR/work` (`WORK_HOME`), which is deleted first, never in `$FLOW_HOME`.

## Timing constraints (`block/design/irt_blk.sdc`)

The specification gives no clock, IO delay, load, limit, derate or corner for
the block.  The values below are irtick's own choice for a block whose
longest path is a flop, 32 delay stages and three buffers, a sampler and a
flop; they
are not taken from the specification.  The TDC taps' CLK is the block clock
`clk`: OpenSTA checks each tap's A against the setup and hold of its tt
Liberty (`lib/irt_tdctap_1_tt_1p20V_25C.lib`) and times CLK to Q into the
encoder.  That file, like every irtick Liberty the block reads, is made at
BIAS 0.70 V from an ideal source, while the block's BIAS comes from irt_rbias,
which holds 0.6238 V at tt 1.20 V 25 C (docs/irt_rbias.md, "Closed loop"): the
slacks below are those of a BIAS of 0.70 V, not of the BIAS the block has
(each cell's page, "At the BIAS irt_rbias holds", gives how far its figures
move there; UNMET.md).  The 20 ns period gives 10 ns clock phases at 50 % duty, inside the
tap's longest clock phase of 20 ns (docs/irt_tdctap_1.md), which STA does not
check.  `tests/test_block_units.py::test_sdc_matches_docs` reads
the SDC (and the flow's corner and RC choice) and compares every entry with
this table.

<!-- sdc-table -->
| key | value | unit | reason |
|---|---|---|---|
| `design` | `irt_blk` | | |
| `clock clk port` | `clk` | | |
| `clock clk period` | `20.0` | ns | 50 MHz: the edge crosses the whole line (32 stages of about 0.3 to 0.5 ns each at the nominal bias) within one period, so the line times as ordinary flop-to-flop paths |
| `clock clk uncertainty` | `0.1` | ns | |
| `input_delay rst_n start` | `4.0 clk` | ns, clock | 20 % of the period |
| `output_delay code0 code1 code2 code3 tcode0 tcode1 tcode2 tcode3` | `4.0 clk` | ns, clock | 20 % of the period |
| `load code0 code1 code2 code3 tcode0 tcode1 tcode2 tcode3` | `0.01` | pF | |
| `max_transition` | `1.0` | ns | |
| `max_fanout` | `10` | | |
| `max_capacitance` | `none` | | the Liberty pin limits apply |
| `derates` | `none` | | no `set_timing_derate` |
| `false_path from` | `none` | | BIAS is a DC level driven by irt_rbias, a cell with no timing arc, and no port: no timed path starts at it |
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
   OpenROAD's `write_cdl -include_fillers` writes from `6_final.odb`, followed
   by the kit's `sg13g2_stdcell.cdl` and `build/<cell>.cdl` of each irtick
   cell (irt_rbias's holds its nine rhigh resistors R1 .. R9; the deck joins
   series resistors and compares them as two rhigh, as in the cell's own
   LVS, docs/irt_rbias_layout.md), through
   `irtick.signoff.lvs.run`: the log must say "Congratulations! Netlists
   match." and every pair of the lvsdb cross-reference must be a Match.  No
   flag that loosens the compare is passed, and a log in which the deck
   switched on IGNORE_TOP_PORTS_MISMATCH by itself counts as a mismatch.  One
   kind of entry is set apart and listed in the report: a kit cell's pin that
   the routed netlist leaves open on every instance (the flops' unused `Q_N`,
   the outputs of the clock tree's load inverters and buffers) has no pin on
   the layout side, and KLayout pairs it as a Match with a layout pin of none.
4. Netlist: the routed netlist holds the 66 irtick cells (16 irt_dly_1, 16
   irt_dly_2, 16 irt_sati_1, 16 irt_tdctap_1, 2 irt_rbias); its BIAS net is no port of the
   block, is driven by the BIAS outputs of both irt_rbias instances, and
   reaches exactly the BIAS pins of the irtick instances (no buffer, no other
   load).
5. Forced cases: in `6_final.def` every forced instance is FIXED at its
   computed place, in its row's orientation, with its stated master; each
   stated pair shares its edge; each edge lies on a Metal2 track (a position
   of the DEF's `TRACKS X ... LAYER Metal2`) where stated, and off every track
   where stated; and the DEF's Metal2 tracks lie where `make_tracks.tcl` puts
   them.  The report also lists every shared edge of the block with an irtick
   cell on one side (forced, placed, fill), and how many lie on a track; those
   counts are reported, not judged.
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
  on either side, the design files, the forced cases (their coverage, all
  but the listed miss above, with one change planted of each sort that the
  coverage check must catch, a lost irt_tdctap_1|irt_dly_1 edge among them;
  the dont_touch list in `forced.tcl` without the taps; the table above, the computed places against the tracks, and made-up DEFs with
  one instance off, one edge on the wrong side of a track in each direction,
  tracks elsewhere, or a part missing), the netlist gate on small netlists
  (`tests/cases/block/netlist/`: BIAS driven by one irt_rbias, or by two in
  parallel, and reaching only BIAS pins passes; a buffer on BIAS, BIAS also a
  port, irt_rbias (or the second of two) on a net of its own, or a wrong
  count of stages or of irt_rbias fails), and the
  planted old BIAS declaration:
  `tests/cases/block/bias_pin_edge_to_edge.patch` turns a copy of
  `lib/irt_dly_1.lef` back into the edge-to-edge BIAS pin without Metal2 OBS,
  and `irtick block` must refuse it before the flow starts (also from the
  command line, exit code 1).
- `tests/test_block_flow.py` (`xdist_group("block")`): runs the flow once per
  session into `build/test-block/` and checks each gate, that the free irtick
  cells were placed by the flow, that fill and decap cells were placed, the
  SDC that the flow wrote back, and the figures in this page; then damages
  copies of the gates' inputs: `6_final.gds` missing or cut short, one Metal2
  shape planted in the merged GDS (the kit DRC must report it), two nets of a
  stage swapped in the LVS netlist, one stage on a bias net of its own,
  `rbias`'s output on a net of its own, irt_rbias's R5 twice as long, each
  irtick cell's CDL left out of it, and LVS logs and lvsdb files without a
  verdict.  It also checks that BIAS is no port and is driven by both
  irt_rbias instances and reaches every BIAS pin of every irtick instance,
  that the LVS netlist carries irt_rbias's rhigh lines as its CDL states
  them, and that the lvsdb pairs irt_rbias's rhigh devices as a Match.

## Results

Made by `IRTICK_NUM_CORES=3 .venv/bin/irtick block` (output `build/block/`)
on 2026-12-18, 12:44 to 12:47 UTC, after that day's change to the Liberty:
irt_tdctap_1's CLK capacitance became the greatest over the states of A and
Q (7.77 / 7.82 fF rise / fall at tt instead of 6.53 / 5.94 fF), and every
cell's Y own capacitance (`irt_intrinsic_capacitance`) the greater of A low
and A high instead of their mean (docs/irt_tdctap_1.md).  NUM_CORES=3,
OR_SEED=42, OpenROAD 26Q2, KLayout 0.30.8, the `lib/<cell>.lef` and
`lib/<cell>_tt_1p20V_25C.lib` of irt_dly_1, irt_dly_2, irt_rbias, irt_sati_1
and irt_tdctap_1 as now committed, and their `build/<cell>.gds` and `.cdl`
from `irtick build` of the same tree.  Wall time 162 s on a shared 8-core
machine with other work running (`time`: 2 min 42 s for the whole command):
flow 113 s, then DRC 49 s and LVS 8 s side by side.  The flow's logs hold no
Warning or Error from reading the Liberty files (the only warnings are the
platform's DRT-0349 on LEF58_ENCLOSURE, EST-0027 before placement and the
GUI's: GUI-0010 on image file names, GUI-0066 on empty heat maps, GUI-0076
on XDG_RUNTIME_DIR).  On 2026-12-17 (from 17:21 UTC), on the Liberty before
that change, the whole of `tests/test_block_units.py` and
`tests/test_block_flow.py`, which runs the flow once more, took 261 s (4 min
22 s wall, 158 tests: 157 passed, and the listed miss
`test_forced_cases_cover_every_edge_kind_with_irt_rbias` xfailed as marked)
with `IRTICK_NUM_CORES=3 .venv/bin/python -m pytest -n 3`; the run before the
taps took 234 s with `-n 4`.  No timing of these tests on the Liberty now
committed is recorded here.  No 2-core machine was tried.
`tests/test_block_flow.py::test_docs_state_this_runs_figures` reruns the flow
and compares the counts and verdicts below with its own run (worst slack
within 0.05 ns).

<!-- results -->
| figure | value |
|---|---|
| cells (without fill) | 167 |
| irtick cells | 66 |
| fill cells | 280 |
| cell area | 3799.3 um2 |
| core area / die area | 6368.5 / 13651.5 um2 |
| utilization | 59.7 % |
| setup worst slack | 8.217 ns |
| hold worst slack | 0.234 ns |
| worst slack | 0.234 ns |
| router violations | 0 |
| kit DRC items | 0 (862 rule categories run) |
| kit LVS | netlists match |
| forced edges / on a Metal2 track | 46 / 19 |
<!-- /results -->

The 167 cells are the 32 stages (16 irt_dly_1, 16 irt_dly_2), the 16
samplers (irt_sati_1), the 16 TDC taps (irt_tdctap_1), the two bias
generators `rbias` and `rbias1` (irt_rbias), 17 sg13g2_dfrbp_1, 30
sg13g2_xor2_1, 16 sg13g2_or4_1, 8 sg13g2_or2_1, 15 sg13g2_buf_1 (the 3 line
buffers `seg1` .. `seg3`, the flow's port buffers `input1`, `input2` on
`rst_n` and `start` and `output3` .. `output10` on `code0` .. `code3` and
`tcode0` .. `tcode3`, and `place16`, `place17`, which the resizer added),
and the clock tree's 9 sg13g2_buf_4 (`clkbuf_0_clk` and
`clkbuf_3_0__f_clk` .. `clkbuf_3_7__f_clk`) and its six loads `clkload0` ..
`clkload5` (CTS-0207 "Dummy loads inserted 6" in `4_1_cts.log`), whose
outputs are open: 1 sg13g2_inv_2, 2 sg13g2_buf_8 and 3 sg13g2_buf_16.  The
280 fill cells are 166 sg13g2_decap_8, 33 sg13g2_decap_4, 41 sg13g2_fill_2
and 40 sg13g2_fill_1 (the counts read from `6_final.def`).
Slacks are OpenSTA's at the end of the flow with OpenRCX parasitics,
typical corner only.  The worst hold path is launch to `ttap0`'s A (arrival
0.44 ns; the tap's Liberty hold on A is -0.13 ns, clock uncertainty 0.1 ns):
slack 0.234 ns, where the run before the taps had 0.848 ns on kit flops.
The worst setup path is launch to `tap15` through line 1 (8.217 ns).  The
LVS set four entries apart (the flops' open `Q_N`, the open `Y` of the load
sg13g2_inv_2 and the open `X` of the loads sg13g2_buf_8 and sg13g2_buf_16;
see gate 3); `ttap15`'s open Y needed no such entry.  In the routed netlist
BIAS is no port (`irt_blk.cdl`: `Xrbias BIAS VDD VSS irt_rbias`, `Xrbias1
BIAS VDD VSS irt_rbias` and the 64 stages, samplers and taps on BIAS); the
LVS netlist `irt_blk_lvs.cdl` holds irt_rbias's subcircuit with its nine
rhigh lines.

Every forced edge landed where the table states (the forced-case gate
passed); the 19 on a Metal2 track are at x = 43.68 um (dly0|dly1, row 2),
43.68 (dly9|dly10, row 5), 33.60 and 50.40 (seg2|dly16, dly18|dly19, row
10), 36.96 and 53.76 (dly24|dly25, dly27|tap13, row 13), 26.88
(dly15|rbias, row 8), 50.40 (dly12|smp5, row 7), 26.88, 47.04 and 67.20
(smp10|dly21, dly13|smp11, ttap4|dly23, row 15), 47.04 (dly20|ttap5, row
0), 53.76 (ttap6|smp4, row 3), 33.60, 50.40 and 67.20 (smp12|smp13,
ttap8|ttap9, smp14|dly6, row 18), 40.32 and 60.48 (smp1|ttap11,
dly31|ttap12, row 20) and 50.40 (ttap14|dly14, row 23); the other 27 off
the tracks.  The placers put `rbias1` in row 1 (MX) at the row's left end
(x = 17.76 um, the core's edge), with the kit flop `tap0` on its right, off
the tracks (66.72 um).  Shared edges that the placers made with an irtick
cell on one side, fill and decap cells apart (from `6_final.def`): 1
irtick|irtick, off the tracks (ttap13|ttap14 at 41.76 um, left of the
forced group L); 6 irtick|kit, none on a track (dly5|clkload3,
rbias1|tap0, smp4|place16, ttap1|thot0, ttap10|thot8 and ttap15|tenc2b);
and 3 kit|irtick, none on a track (clkbuf_3_3__f_clk|smp2 at 61.44 um,
clkbuf_3_6__f_clk|dly4 at 53.28 um and tap3|smp0 at 62.88 um); 17 with a
decap or fill cell on the right of an irtick cell and 19 on its left (two
on a track, sg13g2_fill_2|dly30 at 57.12 um and sg13g2_decap_4|dly29 at
60.48 um); taps among them on both sides of sg13g2_decap_4 and
sg13g2_decap_8 and right of sg13g2_fill_1 and sg13g2_fill_2.  The router
needed six iterations (violation counts 72, 27, 15, 1, 1, 0 in
`5_2_route.log`) and ended with 0.

The same command on commit 70123c8, the tree before the Liberty change
(2026-12-18, 12:49 to 12:52 UTC), gave the block that this page described
before, from its run of 2026-12-17, 17:18 to 17:20 UTC (wall time 111 s:
flow 71 s, DRC 39 s, LVS 7 s): the same slacks, router, DRC and LVS
verdicts and forced edges, with 295 fill cells, a cell area of 3670.5 um2
(57.6 %), the clock tree's six loads one sg13g2_buf_4, 2 sg13g2_inv_2 and 3
sg13g2_inv_4 (three LVS entries set apart), the placed shared edges
dly4|dly5 and ttap13|ttap14 (irtick|irtick), 7 irtick|kit (among them
smp0|clkbuf_3_2__f_clk on a track) and 1 kit|irtick (clkbuf_3_3__f_clk|dly29
on a track), and four router iterations (75, 27, 20, 0).

The run before the taps (2026-12-17, 15:01 UTC, 17 rows, 113 cells, no
irt_tdctap_1) gave: router 0 violations, kit DRC 0 items, kit LVS match,
worst slack 0.848 ns, utilization 62.9 %, 35 forced edges of which 12 on a
track; wall time 127 s (flow 80 s, DRC 47 s, LVS 7 s).
The run before the second irt_rbias (2026-12-17, 14:31 UTC, `rbias` alone,
forced in group G with the kit XOR `hot7` on its right, 112 cells) gave:
router 0 violations, kit DRC 0 items, kit LVS match, worst slack 0.850 ns,
35 forced edges of which 12 on a track.  The run before irt_rbias
(2026-12-17, 14:12 UTC, BIAS a top-level input pin
and a false path from it, `DONT_BUFFER_PORTS = 1`, 106 cells) gave: router
0 violations, kit DRC 0 items, kit LVS match, worst slack 0.851 ns, 33
forced edges of which 11 on a track.  The run before the samplers
(2026-12-17, 12:59 UTC, the 32 stages alone, 90 cells) gave: router 0
violations, kit DRC 0 items, kit LVS match, worst slack 0.785 ns, 20 forced
edges of which 6 on a track.

### The planted old BIAS pin

- In CI: `irtick block` refuses a copy of `lib/irt_dly_1.lef` with the old
  declaration (`tests/cases/block/bias_pin_edge_to_edge.patch`) before the
  flow starts; the edge gate names the BIAS pin 0 nm from both edges.
- Not in CI, run once on 2026-12-17 with a scratch script that skipped the
  edge gate: the same design with that LEF copy for irt_dly_1 (irt_dly_2's
  committed LEF; irt_dly_2's tt Liberty from `irtick char --corner tt
  irt_dly_2`, before the committed one existed) stopped in detailed routing with `[ERROR DRT-0206]
  checkConnectivity error`, "BIAS 5 pin not visited": the BIAS pins of dly1,
  dly2 and dly3 (forced group A, joined through the on-track edge dly0|dly1
  at x = 43.68 um) and of dly4 and dly5 (placed by the flow, abutting off the
  tracks at x = 56.16 um, dly4's old pin against dly5's Metal2 OBS).  Earlier
  the same day, the same design with irt_dly_1's LEF of that time (the old
  declaration) in place of both cells also stopped with DRT-0206 on BIAS.
  The kit DRC and LVS were not reached in these runs.

### A block of another design

Not in CI, run once on 2026-12-17 (13:15 to 13:22 UTC) to try the rule on a
design that nobody tuned for: a scratch gate-level netlist (not committed) of
a launch flop, a chain of 48 stages drawn at random (seed 7) from irt_dly_1
(28) and irt_dly_2 (20), every third stage's output sampled by a
sg13g2_dfrbp_1 (16 flops) and sg13g2_xor2_1 / sg13g2_and2_1 logic on the flop
outputs; one BIAS port to all 48 stages; `CORE_UTILIZATION = 46`, no forced
placement, no FILL_CELLS override, OR_SEED 11, the flow's defaults otherwise
(the irtick cells dont_touch and on DONT_USE_CELLS, DONT_BUFFER_PORTS = 1), run
with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... finish` and the committed
LEF and tt Liberty of both cells.  (A first try with 24 stages stopped in the
platform's power grid, PDN-0185: the core was too narrow for its TopMetal
straps.)  Result: detailed routing ended with 0 violations (26, 1, 2, 0 over
four iterations); the kit DRC (`irtick.signoff.drc.run`, --no_density) found
0 items; the kit LVS (`irtick.signoff.lvs.run` on a `write_cdl
-include_fillers` netlist plus the kit's and both cells' CDL) said "Netlists
match", its only cross-reference entries not a Match being the flops' open
`Q_N` and the clock tree's load inverter's open `Y`, which gate 3 sets apart.
The placers made 5 irtick|irtick edges (none on a Metal2 track in that run)
and 53 edges between an irtick cell and a kit cell (counted from its
6_final.def with `irtick.block.checks.abutments`): 14 of them with a decap
cell, 32 with a fill cell, 7 with a flop, buffer or XOR; 9 of the 53 on a
Metal2 track.
