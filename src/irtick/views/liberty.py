"""Liberty writer and reader (placeholder until the char module lands)."""
from __future__ import annotations

from pathlib import Path


def reference_delays(lib: Path, cell: str) -> dict[tuple[str, str], tuple[float, float]]:
    raise NotImplementedError
