"""The kit's KLayout LVS (run_lvs.py, deep mode) and its verdict.

run_lvs.py exits 0 whether or not the netlists match, so the verdict is read
from its log and from the cross-reference in the .lvsdb, never from the exit code.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import kit
from ..kit import MissingInput
from . import fresh_run_dir

LOG_MATCH = "Congratulations! Netlists match."
LOG_MISMATCH = "Netlists don't match"


@dataclass
class LvsResult:
    top: str
    log_says_match: bool
    problems: list[str] = field(default_factory=list)   # every non-Match item of the xref

    @property
    def match(self) -> bool:
        return self.log_says_match and not self.problems


def read_log_verdict(text: str) -> bool:
    has_match, has_mismatch = LOG_MATCH in text, LOG_MISMATCH in text
    if has_match == has_mismatch:
        raise MissingInput("LVS log has no single verdict line")
    return has_match


def _name(obj) -> str:
    if obj is None:
        return "(none)"
    n = obj.name() if callable(getattr(obj, "name")) else obj.name
    return n or "(unnamed)"


def xref_problems(lvsdb: Path) -> list[str]:
    """Every circuit, pin, net and device pair of the cross-reference that is not a Match,
    and every matched pin pair whose names differ."""
    if not lvsdb.is_file():
        raise MissingInput(f"LVS database missing: {lvsdb}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as e:
        raise MissingInput(f"LVS database unreadable: {lvsdb}: {e}") from e
    xref = lvs.xref()
    if xref is None:
        raise MissingInput(f"LVS database {lvsdb} has no cross-reference")
    ok = kdb.NetlistCrossReference.Match
    problems: list[str] = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise MissingInput(f"LVS database {lvsdb} compares no circuits")
    for cp in pairs:
        where = f"{_name(cp.first())}/{_name(cp.second())}"
        if cp.status() != ok:
            problems.append(f"circuit {where}: {cp.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() != ok:
                problems.append(f"pin {where} {_name(pp.first())}/{_name(pp.second())}: {pp.status()}")
            elif _name(pp.first()).upper() != _name(pp.second()).upper():
                problems.append(f"pin {where} {_name(pp.first())}/{_name(pp.second())}: names differ")
        for np_ in xref.each_net_pair(cp):
            if np_.status() != ok:
                problems.append(f"net {where} {_name(np_.first())}/{_name(np_.second())}: {np_.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != ok:
                problems.append(f"device {where} {_name(dp.first())}/{_name(dp.second())}: {dp.status()}")
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() != ok:
                problems.append(f"subcircuit {where} {_name(sp.first())}/{_name(sp.second())}: {sp.status()}")
    return problems


def judge(top: str, log_text: str, lvsdb: Path) -> LvsResult:
    return LvsResult(top, read_log_verdict(log_text), xref_problems(lvsdb))


def run(gds: Path, netlist: Path, top: str, run_dir: Path) -> LvsResult:
    run_dir = fresh_run_dir("LVS", (gds, netlist), run_dir)
    cmd = [kit.kit_python(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
    stem = Path(gds).stem
    log, db = run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb"
    if not log.is_file():
        raise MissingInput(f"LVS log missing: {log} (exit {proc.returncode})")
    return judge(top, log.read_text(errors="replace"), db)


# --- positional check ---------------------------------------------------------------
# A lone cell's pins are matched by name, so two ports swapped in its .SUBCKT line
# pass.  The wrapper places two abutted copies under a top cell whose nets are
# labelled, and a wrapper netlist instantiates the cell in its canonical pin
# order: a header whose order differs from the canonical one connects the
# wrapper's nets to other pins and fails the compare.

def wrapper_name(cell: str) -> str:
    return f"{cell}_wrap"


def build_wrapper(cell_gds: Path, cell: str, canonical_ports: tuple[str, ...],
                  cell_cdl_text: str, out_dir: Path) -> tuple[Path, Path, str]:
    """Write the wrapper GDS and netlist; return (gds, netlist, top)."""
    from ..layers import LAYERS, TEXT_OF
    from ..views.lef import pins_from_gds

    top = wrapper_name(cell)
    ly = kdb.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(cell)
    if c is None:
        raise MissingInput(f"{cell_gds} has no cell {cell}")
    width = c.bbox_per_layer(ly.find_layer(*LAYERS["prBoundary"])).width()
    pins = pins_from_gds(c)
    shared = {"BIAS", "VDD", "VSS"}
    if set(pins) != set(canonical_ports):
        raise MissingInput(f"{cell}: layout pins {sorted(pins)} differ from {canonical_ports}")
    t = ly.create_cell(top)
    nets: list[str] = []
    for i in (1, 2):
        dx = (i - 1) * width
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(dx, 0)))
        for pin, shapes in pins.items():
            if pin in shared and i == 2:
                continue
            net = pin if pin in shared else f"{pin}_{i}"
            layer, box = shapes[0]
            ctr = box.center()
            li = ly.layer(*LAYERS[TEXT_OF[layer]])
            t.shapes(li).insert(kdb.Text(net, kdb.Trans(ctr.x + dx, ctr.y)))
            nets.append(net)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{top}.gds"
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(t.cell_index())
    ly.write(str(gds), opts)
    lines = [cell_cdl_text.rstrip(), "", f".SUBCKT {top} {' '.join(nets)}"]
    for i in (1, 2):
        conn = [p if p in shared else f"{p}_{i}" for p in canonical_ports]
        lines.append(f"X{i} {' '.join(conn)} {cell}")
    lines += [".ENDS", ""]
    netlist = out_dir / f"{top}.cdl"
    netlist.write_text("\n".join(lines))
    return gds, netlist, top


def run_positional(cell_gds: Path, cell: str, canonical_ports: tuple[str, ...],
                   cell_cdl_text: str, run_dir: Path) -> LvsResult:
    gds, netlist, top = build_wrapper(cell_gds, cell, canonical_ports, cell_cdl_text,
                                      Path(run_dir) / "wrapper")
    return run(gds, netlist, top, Path(run_dir) / "lvs")
