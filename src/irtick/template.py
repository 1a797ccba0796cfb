"""The irtick row template: every number of the row, stated once.

All lengths are integers in database units of 1 nm (the kit's 5 nm grid is a
multiple).  docs/template.md gives the reason for each number; tests read the
same constants and check them on the built GDS.
"""
from __future__ import annotations

from . import rules as R

DBU_UM = 0.001          # one database unit in um
GRID = 5                # kit manufacturing grid (rule 'grid' of the DRC deck)

# --- row frame, as the kit's sg13g2_stdcell rows --------------------------------
HEIGHT = 3780           # cell height (kit row height)
SITE = 480              # placement site width (CoreSite 0.48 x 3.78)

# Metal1 supply rails, centred on the cell's bottom and top edges
RAIL_HALF = 220         # rails are 0.44 um wide
VSS_Y = 0               # VSS rail centre
VDD_Y = HEIGHT          # VDD rail centre

# Taps: a p+ tap under VSS and an n+ tap under VDD in every cell (the kit's policy)
TAP_HALF = 150          # tap Activ is 0.30 um tall, centred on the rail
PTAP_PSD_HALF = 180     # pSD over the VSS tap: y -0.18 .. 0.18
PSD_OVER_EDGE = 70      # pSD runs 0.07 um past the left and right cell edges
TAP_CONT_X0 = 160       # first tap contact's left edge; then one per site
TAP_CONT_PITCH = SITE

# NWell and the PMOS pSD band, as the kit's cells draw them
NWELL_Y0 = 1750
NWELL_Y1 = HEIGHT + 390         # 4.17 um: encloses the n+ tap by 0.24
NWELL_OVER_EDGE = 240           # NWell runs 0.24 um past both cell edges
PSD_Y0 = 1760
PSD_Y1 = 3600

# --- device bands (ours; inside the kit's wells) --------------------------------
NMOS_Y0 = 500           # NMOS Activ bottom: pSD.j needs 0.30 from the tap's pSD
NMOS_Y1 = 1140          # NMOS Activ top: W = 0.64 um
PMOS_Y0 = 2060          # PMOS Activ bottom: pSD.i / NW.c need 0.30 / 0.31
PMOS_Y1 = 3260          # PMOS Activ top: W = 1.20 um

# --- the bias track ------------------------------------------------------------------
BIAS_LAYER = "Metal2"
BIAS_Y = NMOS_Y1 + 220  # track centre: over the BIAS poly contacts, 1.36 um
BIAS_WIDTH = 240        # 0.24 um: y 1.24 .. 1.48, clear of both rails' Metal1
BIAS_PIN = "BIAS"

# --- keep-outs at the left and right cell edges (at least half the kit's spacing
# rules and the kit cells' own margins, so that any kit cell may abut) --------
EDGE_ACTIV = 110        # device Activ (Act.b 0.21)
EDGE_POLY = 105         # GatPoly (Gat.b 0.18)
EDGE_METAL1 = 155       # every Metal1 between the rails (M1.b 0.18; see docs/template.md)

# --- the router's view of a cell edge (docs/template.md, "Abutted cells route") -----
# Largest Metal1 half-extent of the single-cut Via1 definitions of the kit's
# technology LEF (Via1_XX, _XY, _s: 0.145 about the cut centre); compared with
# the LEF by tests/test_edges.py.
ROUTER_V1_M1_HALF = 145
# A Metal1 signal pin keeps this from each side edge: a Via1 landing centred
# anywhere on the pin still keeps half of M1.b (0.09) from the edge.
EDGE_PIN_METAL1 = R.M1_B // 2 + ROUTER_V1_M1_HALF
# The LEF pin BIAS covers the track from one site in from each side edge; the
# two end pieces are Metal2 OBS.  No access point lies where a neighbour's
# track meets this one.
BIAS_PIN_INSET = SITE

# --- pins ---------------------------------------------------------------------------
PIN_WIDTH = 230         # signal pin bars: wide enough for a Via1 (0.19 + 2 x 0.01)
PIN_MIN_HEIGHT = 960    # a pin bar spans at least two Metal3 tracks (pitch 0.48)
ROUTE_TRACK_PITCH_Y = 480  # the flow's Metal3 horizontal track pitch


def cell_width(sites: int) -> int:
    """Width of a cell of `sites` placement sites."""
    return sites * SITE


def mirrored_bias_y() -> int:
    """Bias-track centre in a row flipped about X (MX)."""
    return HEIGHT - BIAS_Y


def um(value_dbu: int) -> float:
    return round(value_dbu * DBU_UM, 6)
