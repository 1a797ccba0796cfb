# irt_rbias: layout and views

The replica-bias generator.  Ports `BIAS VDD VSS` (schematic written as source,
`src/irtick/cells/schematics/irt_rbias.cdl`); BIAS is its output: the cell
drives the bias track of its own row.  This page states how the cell is drawn
and what was run on it; the circuit's DC test belongs to the cell's own page.

## Size

102 sites: 48.96 x 3.78 um (185.0688 um2).  `rbias.plan()` packs the devices
from the left edge and rounds up to whole sites (295 nm spare at the right).
The lower band sets the width: the nine resistors take 23.7 um (implant box
0.155 to 23.855 um) and the NMOS row 23.1 um; the NWell band is empty over the
resistors and MC.  The generator's first version, with a head and bar at each
end of every segment and heads Gat.b apart (segment pitch L + 1.04 um, as in
the rhigh prototype), was 110 sites (52.8 um); the segments now lie end to end
on one poly strip with one contact bar between two bodies (pitch L + 0.56 um,
the bar exactly Rhi.d from both bodies).

## Placement (`src/irtick/cells/rbias.py`)

Left to right, x of the left edges in um:

| band | devices | x |
|---|---|---|
| lower | R1..R9, rhigh 0.5 x 2 um, horizontal, end to end; body bottom at y 0.72; one pSD = nSD = EXTBlock box | bodies 0.765 + k x 2.56; implant 0.155 .. 23.855 |
| lower | NMOS row (one Activ): VSS, MC x 5 (L 3), VSS ... VSS, MT (L 2), TAIL, MA2 (MID), BIAS, MA2, TAIL, MA1 (T), DA, MA1, TAIL | 24.035 .. 47.135 |
| lower | replica stage, irt_dly_1's first stage: VSS, MNBD (BIAS), x, MND (T), T | 47.345 .. 48.555 |
| NWell | mirror, one Activ: BIAS, MA4, VDD, MA3, DA; its drains over MA2's and MA1's | 44.195 .. 46.255 |
| NWell | MPD over the replica stage (its gate is MND's) | 47.345 .. 48.555 |

Wires are Metal1 only (no Metal2 but the track): R1's outer pad to VDD, R9's to
VSS; MID from the R4-R5 bar up to the upper gap row (y 1.76 .. 1.92) and along
it to a contact on MT's gate in the lower row, under the track; MT's and MA2's
gates joined by poly in the lower row, MA1's likewise, with T's contact right
of MA1 and T rising to the upper row and on to the replica stage's input
contact and output strap; the mirror gates joined by poly in the upper row and
contacted onto the DA column; BIAS reaches the track by one Via1 on each MC
gate, on MNBD's gate and on the BIAS drain column (MA2 below, MA4 above); a
Metal1 bus under the row (y 0.44 .. 0.60, M1.e from the VSS rail) joins the
three TAIL columns.

Sizes are named constants of the generator (`RES_L`, `RES_W`, `MC_L`,
`MC_FINGERS`, `TAIL_L`, `AMP_L`, `MIRROR_L`); the row and its width follow
from them.  Every NMOS finger is the template's NMOS band (0.64 um) and every
PMOS its PMOS band (1.2 um); the mirror's L must equal the pair's (its drains
stand over theirs).

## Views

`irtick build` writes GDS, CDL, LEF (`lib/irt_rbias.lef`: BIAS `DIRECTION
OUTPUT`, taken from the generator and checked against the schematic's
`*.PININFO`) and the Verilog model (the module and its output BIAS, no logic).
`irtick char irt_rbias` writes `lib/irt_rbias_tt_1p20V_25C.lib` and
`lib/irt_rbias_ss_1p08V_125C.lib`: pin BIAS (output), area, and
`cell_leakage_power`, the power drawn from VDD at the operating point of the
klayout-pex netlist (`src/irtick/char/static.py`; the resistors take
`cornerRES.lib` res_typ at tt, res_wcs at ss).  No arcs; `--bias` is refused
for this cell.

## Runs (2026-12-17, this layout)

- Kit DRC (`run_drc.py --no_density`), through `tests/test_drc.py`: the lone
  cell, its abutment array with kit cells, and an array that also puts
  irt_dly_1 left and right of it in each row: clean; the bias-track rule holds.
- Kit LVS (`run_lvs.py`, deep), through `tests/test_lvs.py`: match, and the
  positional check matches; a swapped header (VDD/VSS, BIAS/VDD), MA2's W and
  the MID-to-VSS resistor length just past the tolerance, R5 drawn one grid
  longer, and the two-terminal rhigh line (the kit's LVS stops; no verdict
  line) all fail.  The deck joins series resistors: it compares R1..R4 as one
  rhigh of 8 um and R5..R9 as one of 10 um.
- klayout-pex 2.5D: nine rhigh (w 0.5, l 2 um, substrate VSS), 12 NMOS and 3
  PMOS fingers, those of the CDL written as source (`tests/test_pex.py`).  kpex's own LVS
  step reports "Netlists don't match", as it does for irt_dly_2: it runs
  without combining device fingers.
- ngspice operating point on that netlist (`irtick char irt_rbias`): BIAS
  0.6238 V and 42.6 uW at tt (1.2 V, 25 C), 0.5696 V and 27.3 uW at ss
  (1.08 V, 125 C); the independent transient of `tests/test_char_static.py`
  gives the same powers.

## In the block

`irtick block` places two irt_rbias whose BIAS outputs drive the block's one
net BIAS in parallel: `rbias`, forced in row 8 between the stage dly15 (the
shared edge on a Metal2 track) and the sampler smp8 (off the tracks), and
`rbias1`, placed by the flow's placers.  The router joins BIAS to the BIAS pin
of the 32 stages, 16 samplers and 16 TDC taps (docs/block.md).  In the runs
of docs/block.md (2026-12-17, 15:01 UTC, before the taps; 2026-12-18, 12:44
UTC, with them) the block's kit LVS matched with irt_rbias's CDL, its rhigh
devices included.  Two generators in parallel were not simulated
(UNMET.md).
