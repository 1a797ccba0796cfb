"""Shared fixtures: the built cells (from `irtick build`, which `make test` runs first)."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from irtick import paths

# the cost table of the run (tests/costs.py), printed after the tests
pytest_plugins = ("costs",)

ROOT = paths.REPO
CASES = ROOT / "tests" / "cases"


def built(name: str, ext: str) -> Path:
    p = paths.BUILD / f"{name}.{ext}"
    if not p.is_file():
        pytest.fail(f"{p} missing: run `irtick build` before the tests (make test does)")
    return p


@pytest.fixture
def dly_gds() -> Path:
    return built("irt_dly_1", "gds")


@pytest.fixture
def dly_cdl() -> Path:
    return built("irt_dly_1", "cdl")


def patched_source(tmp: Path, patch: Path | None) -> Path:
    """A copy of src/ in tmp, with a deliberate-bug patch applied (none: a plain copy);
    returns the copy's src/."""
    dest = tmp / "src"
    shutil.copytree(ROOT / "src", dest, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    if patch is None:
        return dest
    first = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first, f"{patch} must say in its first line that it is a deliberate test bug"
    proc = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=tmp, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"patch {patch.name} does not apply: {proc.stdout}{proc.stderr}")
    return dest


def draw_with(src: Path, cell: str, out_gds: Path, rename: str | None = None) -> Path:
    """Draw `cell` with the package found in `src` (klayout.db only) into out_gds."""
    code = (
        "import sys, klayout.db as kdb\n"
        f"sys.path.insert(0, {str(src)!r})\n"
        "from irtick import cells\n"
        "ly = kdb.Layout(); ly.dbu = 0.001\n"
        f"c, _ = cells.draw_into(ly, {cell!r})\n"
        f"c.name = {(rename or cell)!r}\n"
        f"ly.write({str(out_gds)!r})\n"
    )
    subprocess.run([sys.executable, "-c", code], check=True)
    return out_gds


def views_with(src: Path, cell: str, out_dir: Path) -> tuple[Path, Path]:
    """GDS and LEF of `cell` drawn and written by the package found in `src`."""
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = draw_with(src, cell, out_dir / f"{cell}.gds")
    lef = out_dir / f"{cell}.lef"
    code = (
        "import sys\n"
        f"sys.path.insert(0, {str(src)!r})\n"
        "from pathlib import Path\n"
        "from irtick.views import lef\n"
        f"lef.write(Path({str(gds)!r}), {cell!r}, Path({str(lef)!r}))\n"
    )
    subprocess.run([sys.executable, "-c", code], check=True)
    return gds, lef


def assert_case_reader_refuses(read, case: Path, tmp: Path, garbled: tuple[str, str], dropped: str,
                               short_match: str) -> None:
    """A reader of a case README (`read(path)`) fails on a garbled row (the
    first `garbled[0]` written as `garbled[1]`), on the lines holding `dropped`
    left out (its message matching `short_match`) and on a missing file."""
    text = case.read_text()
    assert garbled[0] in text and dropped in text, (garbled, dropped)
    bad = tmp / "garbled.md"
    bad.write_text(text.replace(garbled[0], garbled[1], 1))
    with pytest.raises(AssertionError, match="unparsed case row"):
        read(bad)
    short = tmp / "short.md"
    short.write_text("\n".join(x for x in text.splitlines() if dropped not in x))
    with pytest.raises(AssertionError, match=short_match):
        read(short)
    with pytest.raises(AssertionError, match="missing"):
        read(tmp / "none.md")
