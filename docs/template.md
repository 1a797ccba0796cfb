# The irtick row template

Every irtick row cell is drawn on one template.  Its numbers live in one module,
`src/irtick/template.py`; this page states each with its reason.  The table is
read by `tests/test_template.py`, which checks that each value here equals the
module's and that the built GDS of every cell carries it.

Kit figures quoted below were read from the kit's own files on this machine:
sg13g2_inv_1 in `libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`, the kit's
DRC rule table (`sg13g2_tech_default.json`), the technology LEF and the flow
platform's `make_tracks.tcl`.

| constant | value (um) | reason |
|---|---|---|
| HEIGHT | 3.78 | the kit's row height (CoreSite 0.48 x 3.78) |
| SITE | 0.48 | the kit's placement site; every cell width is a multiple of it |
| RAIL_HALF | 0.22 | Metal1 rails 0.44 wide, as the kit's |
| VSS_Y | 0 | VSS rail centred on the bottom edge, as the kit's |
| VDD_Y | 3.78 | VDD rail centred on the top edge, as the kit's |
| TAP_HALF | 0.15 | tap Activ 0.30 tall under each rail, as the kit's |
| PTAP_PSD_HALF | 0.18 | pSD over the VSS tap from -0.18 to 0.18, as the kit's |
| PSD_OVER_EDGE | 0.07 | pSD runs 0.07 past each side edge, as the kit's, so abutted pSD merges |
| TAP_CONT_X0 | 0.16 | first tap contact, as the kit's; one contact per site after it |
| TAP_CONT_PITCH | 0.48 | one tap contact per site |
| NWELL_Y0 | 1.75 | NWell bottom edge, as the kit's (abutted NWell merges without a step) |
| NWELL_Y1 | 4.17 | NWell top edge: encloses the n+ tap by 0.24 (NW.e), as the kit's |
| NWELL_OVER_EDGE | 0.24 | NWell runs 0.24 past each side edge, as the kit's |
| PSD_Y0 | 1.76 | bottom of the PMOS pSD band, as the kit's |
| PSD_Y1 | 3.60 | top of the PMOS pSD band, as the kit's |
| NMOS_Y0 | 0.50 | NMOS Activ bottom: the NFET gate keeps 0.30 from the tap's pSD (pSD.j) with margin |
| NMOS_Y1 | 1.14 | NMOS Activ top: leaves the N/P gap 0.92 tall for two contact rows (input gates above, BIAS gates below) |
| PMOS_Y0 | 2.06 | PMOS Activ bottom: the PFET gate sits 0.30 inside pSD (pSD.i) and 0.31 inside NWell (NW.c) |
| PMOS_Y1 | 3.26 | PMOS Activ top: 0.34 inside the pSD band, below the Metal1 rail's spacing |
| BIAS_Y | 1.36 | centre of the bias track (Metal2): over the BIAS gate contacts in the lower half of the N/P gap |
| BIAS_WIDTH | 0.24 | bias track width: y 1.24 to 1.48; 0.20 is the Metal2 minimum, 0.24 keeps the Via1 enclosed by 0.025 |
| EDGE_ACTIV | 0.11 | device Activ keeps 0.11 from a side edge: the kit's own cells keep at least 0.11, and 0.11 + 0.11 >= Act.b 0.21 |
| EDGE_POLY | 0.105 | GatPoly keeps 0.105 from a side edge (kit cells: at least 0.105; Gat.b 0.18) |
| EDGE_METAL1 | 0.155 | every Metal1 between the rails, pins included, keeps 0.155 from a side edge (see "Abutted cells route") |
| ROUTER_V1_M1_HALF | 0.145 | the largest Metal1 half-extent of the single-cut Via1 vias of the kit's technology LEF (Via1_XX, Via1_XY, Via1_s) |
| EDGE_PIN_METAL1 | 0.235 | a Metal1 signal pin keeps M1.b / 2 + 0.145 from a side edge (see "Abutted cells route") |
| BIAS_PIN_INSET | 0.48 | the LEF pin BIAS starts and ends one site inside the side edges (see "Abutted cells route") |
| PIN_WIDTH | 0.23 | signal pin bars are 0.23 wide: a Via1 (0.19) with Metal1 enclosure 0.01 on both sides fits, as on the kit's 0.23 bars |
| PIN_MIN_HEIGHT | 0.96 | a signal pin bar spans at least two Metal3 tracks (pitch 0.48) |
| ROUTE_TRACK_PITCH_Y | 0.48 | the flow's Metal3 (horizontal) track pitch, offset 0 (`make_tracks.tcl`) |

## Rails, wells and taps

The rails, NWell and pSD edges are those of the kit's cells, so that an irtick
cell and a sg13g2 cell abut in one row with merged wells and implants and no
step.  Tap policy: like the kit, every irtick cell carries a p+ tap (Activ under
pSD) under VSS and an n+ tap (Activ outside pSD, inside NWell) under VDD, along
its full width with one contact per site.  There are no separate tap cells, so
any row of irtick and kit cells meets the latch-up rules LU.a and LU.b.

Resistor implants: a cell with rhigh resistors (irt_rbias) adds in its lower
band one box of pSD, nSD and EXTBlock (identical, the kit's Rhi.b) over them,
0.31 (pSD.b, EXTB.c) from the tap's pSD below and from the PMOS band's pSD
above, and half of that from each side edge.  `tests/test_template.py` accepts
pSD that is the template's bands plus the EXTBlock boxes, and no box that
overlaps a band.

## The bias track

One Metal2 rectangle, full cell width edge to edge, centred at y = 1.36 and
0.24 wide (y 1.24 to 1.48).  It lies between the rails' Metal1 (which end at
y 0.22 and 3.56): the bias never rides on a supply rail, and it keeps
1.02 um (below) and 2.08 um (above) from a supply via's Metal2 landing that is
no wider than the rail it sits on.  Its middle is the LEF pin BIAS of every
cell and its ends are Metal2 OBS (see "Abutted cells route"); abutted cells
join their tracks into one wire.  Inside a cell it reaches each BIAS gate through one contact and
one Via1.

In a row flipped about X (MX) the track sits at 3.78 - 1.36 = 2.42, so rows
alternate between 1.36 and 2.42; the rule in `signoff/track.py` accepts a
centre at 1.36 in an R0 row and at 2.42 in an MX row, and nothing else.
The kit's DRC does not hold this rule: on 2026-12-17 the kit's run_drc.py
(`--no_density`) reported no violation on the irt_dly_1 abutment array with
one copy's track moved up 5 nm, while the track rule reported the merged
track as "not one rectangle" (`tests/test_drc.py` runs the rule on that case
and on the specification's planted patch).

Metal2 is the kit's vertical routing layer.  The track blocks vertical Metal2
across the full width of each irtick cell: the router cannot run Metal2 over
an irtick cell and crosses it on Metal3 or above instead.  It reaches an
irtick signal pin with Via1 and a short Metal2 landing that keeps the Metal2
spacing (0.21) from the track, then Via2 to Metal3.  It reaches the BIAS pin of
each cell with Via2 from Metal3 onto the middle of its track.

## Abutted cells route: the edge rule

Two irtick cells, or an irtick cell and a kit cell, abut edge on edge and the
detailed router (OpenROAD's TritonRoute in the flow) must still reach every
pin.  It did not, before this rule, in a free-placed block of 24 irt_dly_1:

1. Where two cells abutted with the shared edge on a Metal2 routing track, the
   router's pin access put a BIAS access point on the edge, where the
   neighbour's BIAS pin touched ours, laid no wire there and then stopped with
   DRT-0206 ("pin not visited").
2. The router's Via1 landing on a Metal1 pin 0.11 from the right edge met the
   neighbour's Metal1 0.13 inside its left edge: 0.175 where M1.b needs 0.18.

The rule, obeyed by every irtick cell, in its LEF and in its GDS:

- **BIAS pin**: the drawn Metal2 track still runs edge to edge, so abutted
  tracks still join into one wire.  The LEF pin BIAS (and the Metal2.pin shape
  in the GDS) covers the track only from BIAS_PIN_INSET = 0.48 (one site) to
  W - 0.48; the two end pieces are declared Metal2 OBS.  Pin and OBS together
  are exactly the track.  Every access point the router can pick then lies at
  least 0.48 - 0.145 (the largest Via2 landing half-extent on Metal2 in the
  technology LEF) = 0.335 inside the cell, never on a shared edge; the OBS keeps
  every other net off the track's ends.  The router joins the BIAS pins of a
  run of abutted cells with its own wires as well (Via2 from Metal3 onto each
  pin); the joined tracks are the same net, so the kit's LVS sees one BIAS net.
  A cell narrower than two insets would have no BIAS pin; none is built.
- **Metal1 signal pins** keep EDGE_PIN_METAL1 = M1.b / 2 + ROUTER_V1_M1_HALF =
  0.09 + 0.145 = 0.235 from both side edges.  A Via1 landing of any single-cut
  Via1 of the technology LEF, centred anywhere on the pin (in any of its
  orientations), then keeps at least 0.09, half of M1.b, from the edge.  Two
  such landings on abutted irtick cells keep M1.b between them.
- **Every other Metal1** between the rails keeps EDGE_METAL1 = 0.155 from both
  side edges.  It then keeps M1.b from a landing on a neighbouring irtick pin
  with 0.065 to spare.  For kit neighbours, 0.155 is at least what most kit
  cells keep: 70 of the 78 kit cells that have Metal1 between the rails keep all of it at least 0.155 um from both side edges; the least is 0.105 um
  (read from the kit's `sg13g2_stdcell.lef` by `tests/test_edges.py`, which
  recomputes these counts).  A kit pin that routes beside those kit cells
  meets no nearer Metal1 beside an irtick cell.

Nothing is padded, blocked or waived: the placer may put any cell next to any
other, on or off the tracks.  The gate is `irtick.signoff.edges` (no flow run):
it reads each built LEF and GDS and lists every breach; `tests/test_edges.py`
runs it on every built and committed cell, on made-up geometry at each limit
and one grid past it on each side, on planted patches in `tests/cases/edges/`
(one term and one side each, drawn by a patched copy of the generator) and on
removed or garbled input.  `irtick block` runs the rule on every LEF it is
given before the flow starts.

## Pins

Signal pins are vertical Metal1 bars (A and Y of every cell built but irt_rbias,
and CLK and Q of irt_tdctap_1), at least PIN_WIDTH wide and PIN_MIN_HEIGHT tall, so each crosses at least two Metal3
tracks in R0 and MX rows clear of the bias track (a Via1 landing there keeps
the Metal2 spacing to the track).  `tests/test_template.py` checks this on the
built GDS.  VDD and VSS are the rails (LEF `SHAPE ABUTMENT`).

## Devices

The transistors of irt_dly_1, irt_dly_2, irt_sati_1 and irt_tdctap_1 are drawn with klayout.db on the kit's layers
(`src/irtick/cells/stages.py`, which draws a row of inverter stages for
`delay.py` and `sampler.py`, `tap.py`, and `draw.py`), not placed as the `nmos`/`pmos`
PCells of the kit's gdsfactory package (Python module `ihp`).  The PCells
draw each device on its own contacted diffusion; a starved stage needs series devices that share one diffusion with
an uncontacted node between their gates (the BIAS device and the input
device of each starved stage), contact rows placed on the template's gap
rows, and supply contacts that run straight into the rails.  The PCells also
leave Metal1 and GatPoly pin shapes on inner nets (the project's tool facts),
which the LEF writer would read as pins.  The layer numbers are the kit's
(`src/irtick/layers.py`, compared in `tests/test_kit_tables.py` with the kit's
layer file and with the map of module `ihp`) and the drawn rule values are the
kit's (`src/irtick/rules.py`, compared with the kit's rule table).  A device
size or placement error would show in the kit's LVS (W and L are compared
exactly) and DRC, both of which run on every build in CI.
