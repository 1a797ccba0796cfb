"""Sign-off runners (DRC, LVS, extraction) and the parsers of their verdicts."""
from __future__ import annotations

import shutil
from pathlib import Path

from ..kit import MissingInput


def fresh_run_dir(what: str, inputs: tuple[Path, ...], run_dir: Path) -> Path:
    """Check that every input file exists, then empty and make the run folder."""
    for f in inputs:
        if not Path(f).is_file():
            raise MissingInput(f"{what} input missing: {f}")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def read_cell(gds: Path, cell: str, what: str):
    """(layout, cell) of `cell` in `gds`; a missing file or cell fails the check."""
    import klayout.db as kdb

    if not Path(gds).is_file():
        raise MissingInput(f"{what} input missing: {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    c = layout.cell(cell)
    if c is None:
        raise MissingInput(f"{gds} has no cell {cell}")
    return layout, c
