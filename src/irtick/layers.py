"""The kit's layer map (names and GDS numbers of sg13g2.lyp), written for klayout.db.

tests/test_layers.py checks every entry against the kit's own layer file.
"""
from __future__ import annotations

# name: (layer, datatype)
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

# pin and label layers of each routing layer
PIN_OF = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin"}
TEXT_OF = {"Metal1": "Metal1.text", "Metal2": "Metal2.text"}
