"""Parasitic extraction with klayout-pex (2.5D engine)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..kit import KIT_NAME, MissingInput
from . import fresh_run_dir

TIMEOUT_S = 600


def _kpex() -> str:
    exe = Path(sys.executable).with_name("kpex")
    if exe.exists():
        return str(exe)
    found = shutil.which("kpex")
    if found is None:
        raise MissingInput("kpex (klayout-pex) not installed")
    return found


def extract(gds: Path, cell: str, cdl: Path, out_dir: Path) -> Path:
    """Extract `cell` with 2.5D capacitances; return the SPICE netlist.

    Raises MissingInput when kpex fails or leaves no netlist with devices.
    """
    out_dir = fresh_run_dir("extraction", (gds, cdl), out_dir)
    env = dict(os.environ, PDK=KIT_NAME)
    cmd = [_kpex(), "extract", "--pdk", KIT_NAME, "--gds", str(gds), "--cell", cell, "--2.5D",
           "--schematic", str(cdl), "--out-dir", str(out_dir)]
    proc = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    (out_dir / "kpex_stdout.log").write_text(proc.stdout + proc.stderr)
    nets = sorted(out_dir.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not nets:
        raise MissingInput(f"kpex failed on {cell} (exit {proc.returncode}); see {out_dir}")
    text = nets[0].read_text()
    check_netlist(text, cell)
    return nets[0]


def check_netlist(text: str, cell: str) -> None:
    """An extracted netlist must define the cell, with devices and capacitors."""
    if not re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise MissingInput(f"extracted netlist has no .SUBCKT {cell}")
    if not re.search(r"^X\S*\s.*sg13_lv_[np]mos", text, re.M):
        raise MissingInput(f"extracted netlist of {cell} has no transistors")
    if not re.search(r"^Cext_\S+\s", text, re.M):
        raise MissingInput(f"extracted netlist of {cell} has no parasitic capacitors")


def subckt_ports(text: str, cell: str) -> list[str]:
    """Port order of `cell` in a SPICE netlist (it differs from the CDL's)."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if m is None:
        raise MissingInput(f"no .SUBCKT {cell} in netlist")
    return m.group(1).split()
