# irt_tdctap_1: layout

The TDC tap's drawing on the irtick row template (docs/template.md).  Ports
`A BIAS CLK Q Y VDD VSS`, schematic written as source
`src/irtick/cells/schematics/irt_tdctap_1.cdl` (18 devices); the circuit and
its reasons are on the cell's own page, docs/irt_tdctap_1.md.  Generator:
`src/irtick/cells/tap.py` (family `tdctap`, drive 1 only; `cells.tdctap()`
gives it as a gdsfactory Component).

## Size

18 sites: 8.64 x 3.78 um (32.6592 um2).  `tap.plan()` packs six Activ
pairs ("islands") from the left edge, each island Act.b from the next; the
drawing and its edge keep-out need 8.56 um, so the cell is the least whole
number of sites that holds them, with 0.08 um spare at the right edge.

## Columns (`tap.plan()`)

Left edges in um; "c" is a contact column, "g" a gate; a gate shared by the
NMOS and the PMOS of an island is one GatPoly column, a gate of one side only
ends in the N/P gap.

| island | NMOS | PMOS | x |
|---|---|---|---|
| S, starved stage (as stages.py) | c VSS, g BIAS (MNS), x, g A (MNI), c N1 | c VDD, -, g A (MPI), c N1 | 0.205, 0.475, 0.875, 1.115 |
| R, readers of N1 | c Y, g N1 (MNY), c VSS, g N1 (MND), c D | the same, VDD | 1.625, 1.895, 2.135, 2.405, 2.645 |
| F1, flop stage 1 | c VSS, g D (MN1), c X1 | c VDD, g D (MP1A), M1, g CLK (MP1B), c X1 | 3.155, 3.425, 3.665 (X1, NMOS); 3.825 (CLK), 4.065 (X1, PMOS) |
| F2, flop stage 2 | c VSS, g CLK (MN2B), M2, g X1 (MN2A), c X2 | c VDD, g CLK (MP2), c X2 | 4.575, 4.845, 5.085 (X2, PMOS), 5.245 (X1), 5.570 (X2, NMOS) |
| F3, flop stage 3 | c VSS, g CLK (MN3B), M3, g X2 (MN3A), c QB | c VDD, -, g X2 (MP3), c QB | 6.080, 6.350, 6.750, 7.075 |
| FQ, output inverter | c VSS, g QB (MNQ), c Q | the same, VDD | 7.585, 7.855, 8.095 |

Every W is the template's band (NMOS 0.64, PMOS 1.2 um), every L 0.13 um.
The devices are those of the CDL schematic, in the order its stacks name
(MP1B next to X1, MN2B and MN3B next to VSS).

## Where each net runs

The N/P gap has the template's two rows: the upper row (contacts at y 1.76 to
1.92) and the lower row (contacts centred on the bias track, y 1.28 to 1.44).
Wires are Metal1; the only Metal2 is the template's bias track and the only
Via1 is BIAS's.

- **A**: a pin bar (0.655 to 0.885, y 1.71 to 3.38) on its gate contact in the
  upper row, left of g A, as in irt_dly_1.
- **BIAS**: g BIAS rises to a contact in the lower row and one Via1 up to the
  track.
- **N1**: S's output strap; a contact right of it in the upper row, then
  GatPoly along the upper row under the Y strap to both N1 gates of R.
- **Y** and **Q**: the drain straps of R's left column and FQ's, 0.23 wide, the
  pin bars (y 0.52 to 3.24).
- **D**: R's right drain strap, along the upper row to the contact left of F1's
  D gate.
- **X1**: F1's NMOS drain (right of g D) rises to the lower row, its PMOS drain
  (right of g CLK) comes down to it; the lower row carries X1 over F2's clock
  gate to a contact centred on g X1.
- **X2**: F2's PMOS drain (right of its clock gate) comes down to the upper row
  and joins there the NMOS drain column, which carries X2 along the lower row
  over F3's clock gate to a contact centred on g X2.
- **QB**: F3's drain strap, along the upper row to the contact left of g QB.
- **CLK**: one GatPoly strip along the upper row joins F1's clock gate (PMOS
  only), F2's (both sides) and F3's (NMOS only); it passes under the X1 and X2
  straps, which no Metal1 wire can cross.  One contact on it in F3, whose Metal1
  joins the CLK pin bar (6.47 to 6.70, y 1.76 to 3.38), standing over F3's PMOS
  between its VDD column and g X2, where there is no contact.
- **M1, M2, M3** (and S's node between MNS and MNI): uncontacted diffusion
  between two gates in series, 0.27 um long (stages.SERIES_GAP).

The drain and source diffusions of X1, X2 and QB are at the least length the
rules allow (gate to contact 0.11 um), except the NMOS drains of X2 and QB: a
contact centred on g X1 (g X2) carries the wire beside them, and their contact
column keeps M1.b from its Metal1 (gate to contact 0.195 um,
`tap.WIRED_DRAIN`).  Neither PMOS drain of X1 or X2 runs past its gate to
the column of the NMOS drain: the two drains are joined by Metal1 in the gap.
X1 and X2 run under the bias track in the lower row, and the X2 Metal1 in the
upper row lies over the CLK strip for 0.645 um.

## Runs (2026-12-17, this layout)

- `irtick build` (16:38 UTC): GDS, CDL, LEF (equal to the committed
  `lib/irt_tdctap_1.lef`) and Verilog of every cell.
- `pytest -n 4 --dist loadgroup tests/test_drc.py tests/test_lvs.py
  tests/test_lef.py tests/test_edges.py tests/test_template.py
  tests/test_xor.py tests/test_pex.py tests/test_cli.py tests/test_tdctap.py`
  (16:38 to 16:42 UTC): 242 passed.  (The files as they were on that day; the
  tap's tests now sit in the tests of their kind: its planted patches in
  `tests/test_lvs.py`, from `tests/cases/lvs/`.)  For irt_tdctap_1 this ran:
  - the kit's DRC (`run_drc.py --no_density`) on the lone cell, on its
    abutment array with kit cells, and on an array that also puts each other
    irtick cell (irt_dly_1, irt_dly_2, irt_rbias, irt_sati_1) left and right of
    it in every row: clean, and the bias-track rule holds on both arrays;
  - the kit's LVS (`run_lvs.py`, deep) against the CDL schematic: match, and the
    positional check: match; W of MNQ and of MNY, each alone, 2e-6 past the
    tolerance either way: fail, 2e-7 inside: match; A/Y, A/BIAS, VDD/VSS,
    BIAS/VDD, A/CLK and Q/Y swapped in the .SUBCKT line: the positional check
    fails;
  - the LEF equal to the committed one, its pins on the GDS pin shapes; the
    edge rule on the built and the committed LEF and the GDS; the template and
    pin-access checks; the XOR against every kit cell (equal to none);
  - the specification's fault "The TDC tap's clock and data swapped: LVS must
    fail", planted by `tests/cases/tdctap/clk_data_swapped.patch` on a copy of
    the generator (at the flop's first stage the D wire reaches MP1B's gate and
    CLK reaches MP1A's and MN1's; the clock gates of stages 2 and 3 stay on
    CLK): the kit's LVS and the positional check both fail;
    `subckt_clk_a_swapped.patch` (A and CLK exchanged in the .SUBCKT line of a
    copy of the CDL): the positional check fails; the unpatched copy matches
    in both.  In a run of the same helpers at 16:37 UTC the LVS
    cross-reference paired the layout's CLK with the schematic's D.
- klayout-pex 2.5D (`irtick.signoff.pex.extract` on the built GDS, 16:38
  UTC): 18 devices (10 NMOS W 0.64, 8 PMOS W 1.2, L 0.13), those of the CDL
  schematic.  Summed extracted capacitance (wires and overlaps, not the devices' own
  junction and gate capacitance) of the flop's nodes: X1 0.647 fF, X2
  0.802 fF, QB 0.685 fF, M1 0.031 fF, M2 and M3 0.021 fF each; of that, to
  CLK: X1 0.101, X2 0.159, QB 0.078 fF; to BIAS: X1 0.048, X2 0.047,
  QB 0.038 fF.
- `pytest -n 4 tests/test_block_units.py` (16:43 UTC): 9 failed, 100 passed,
  1 xfailed.  The block does not use irt_tdctap_1 yet and has no Liberty for
  it (`lib/irt_tdctap_1_tt_1p20V_25C.lib` is missing); `tests/test_block_flow.py`
  was not run.

Not run here: the block flow, the cell's characterisation and Liberty, and
any simulation of the drawn cell.
