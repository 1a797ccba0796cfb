"""Kit design-rule values that the generators draw to, in nm.

Each is the value of the same-named key of the kit's DRC deck
(rule_decks/sg13g2_tech_default.json); tests/test_rules.py compares them.
"""
from __future__ import annotations

ACT_B = 210      # Activ space
ACT_C = 230      # Activ drain/source extension past a gate
GAT_A = 130      # GatPoly width = channel length of sg13_lv_nmos / sg13_lv_pmos
GAT_B = 180      # GatPoly space
GAT_C = 180      # GatPoly end cap past Activ
GAT_D = 70       # GatPoly space to Activ
CNT_A = 160      # Cont size
CNT_B = 180      # Cont space
CNT_C = 70       # Activ enclosure of Cont
CNT_D = 70       # GatPoly enclosure of Cont
CNT_E = 140      # Cont on GatPoly to Activ
CNT_F = 110      # Cont on Activ to GatPoly
M1_A = 160       # Metal1 width
M1_B = 180       # Metal1 space
M1_C1 = 50       # Metal1 end-cap enclosure of Cont
M1_E = 220       # Metal1 space where one line is wider than 0.3 um over a run of more than 1 um
V1_A = 190       # Via1 size
V1_C = 10        # Metal1 enclosure of Via1
V1_C1 = 50       # Metal1 end-cap enclosure of Via1
M2_A = 200       # Metal2 width
M2_B = 210       # Metal2 space
M2_C = 5         # Metal2 enclosure of Via1
PSD_B = 310      # pSD space (rhigh implant to the tap's and the PMOS band's pSD)
PSD_C = 180      # pSD enclosure of P+Activ in NWell
PSD_D = 180      # pSD space to unrelated N+Activ in PWell
PSD_I = 300      # pSD enclosure of a PFET gate
PSD_J = 300      # pSD space to an NFET gate
NW_C = 310       # NWell enclosure of P+Activ
NW_D = 310       # NWell space to N+Activ
# rhigh poly resistor (irt_rbias)
RHI_A = 500      # rhigh GatPoly width (min)
RHI_C = 180      # pSD and nSD enclosure of the rhigh GatPoly
RHI_D = 200      # SalBlock space to Cont, min and max (exact)
RHI_E = 180      # EXTBlock enclosure of the rhigh GatPoly
RHI_F = 500      # SalBlock length (min)
SAL_C = 200      # SalBlock extension over GatPoly
EXTB_C = 310     # EXTBlock space to pSD
CNTB_A = 160     # ContBar width (min and max)
CNTB_A1 = 340    # ContBar length (min)
CNTB_D = 70      # GatPoly enclosure of ContBar
CNTB_H1 = 50     # Metal1 enclosure of ContBar

_KIT_PREFIX = {"ACT": "Act", "GAT": "Gat", "CNT": "Cnt", "M1": "M1", "V1": "V1",
               "M2": "Mn", "PSD": "pSD", "NW": "NW",
               "RHI": "Rhi", "SAL": "Sal", "EXTB": "EXTB", "CNTB": "CntB"}


def kit_key(name: str) -> str:
    """Key of the kit's JSON rule table for one constant of this module."""
    prefix, suffix = name.split("_", 1)
    return f"{_KIT_PREFIX[prefix]}_{suffix.lower()}"


def drawn_rules() -> dict[str, int]:
    return {k: v for k, v in globals().items() if k.isupper() and not k.startswith("_")}
