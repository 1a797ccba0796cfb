"""Where the kit and the tools are on this machine; a missing one is an error."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class MissingInput(RuntimeError):
    """A tool, kit file or report that a check needs is not there: the check fails."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def kit_dir(kit: str = KIT_NAME) -> Path:
    d = pdk_root() / kit
    if not d.is_dir():
        raise MissingInput(f"kit {kit!r} not found under {pdk_root()}")
    return d


def kit_file(rel: str, kit: str = KIT_NAME) -> Path:
    p = kit_dir(kit) / rel
    if not p.exists():
        raise MissingInput(f"kit file missing: {p}")
    return p


def stdcell(view: str) -> Path:
    """The kit's sg13g2_stdcell files: gds, lef, tech_lef, cdl, spice, verilog."""
    rel = {
        "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "cdl": "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
        "spice": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "verilog": "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
    }[view]
    return kit_file(rel)


def stdcell_liberty(corner_file: str) -> Path:
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/{corner_file}")


def drc_script() -> Path:
    return kit_file("libs.tech/klayout/tech/drc/run_drc.py")


def lvs_script() -> Path:
    return kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")


def ngspice_dir() -> Path:
    return kit_file("libs.tech/ngspice")


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py and run_lvs.py ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).exists():
        raise MissingInput(f"PYTHON_EXE {exe} not found")
    return exe


def tool(name: str) -> str:
    """Absolute path of a command on PATH, or MissingInput."""
    path = shutil.which(name)
    if path is None:
        raise MissingInput(f"tool {name!r} not on PATH")
    return path


def flow_home() -> Path:
    d = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (d / "Makefile").exists():
        raise MissingInput(f"OpenROAD-flow-scripts not found at {d}")
    return d
