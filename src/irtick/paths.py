"""Folders of the project: committed views (lib/) and the build output (build/)."""
from __future__ import annotations

from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
LIB = REPO / "lib"              # committed LEF and Liberty
BUILD = REPO / "build"          # never committed


def committed_lef(cell: str) -> Path:
    return LIB / f"{cell}.lef"


def committed_liberty(cell: str, corner_suffix: str) -> Path:
    return LIB / f"{cell}_{corner_suffix}.lib"
