"""Parasitic extraction with klayout-pex (2.5D engine), and the fixed form of
its netlist.

klayout-pex writes the same circuit in a different form from one run to the
next on the same GDS: KLayout's netlist extraction numbers the unnamed nets and
orders the subcircuit's ports and its devices differently, and the capacitor
list follows the net names.  ngspice's result depends on that form in the last
digits: the switching energy of sg13g2_dlygate4sd3_1 at ss in the comparison
deck read 16.0230 to 16.0256 fJ on forms of one extraction (docs/compare.md,
section "Repeatability").
`canonical` writes every extraction in one form, so the same layout always
gives the same deck and the same figures.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..kit import KIT_NAME, MissingInput
from . import fresh_run_dir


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
    proc = subprocess.run(cmd, env=env, capture_output=True, text=True)
    (out_dir / "kpex_stdout.log").write_text(proc.stdout + proc.stderr)
    nets = sorted(out_dir.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not nets:
        raise MissingInput(f"kpex failed on {cell} (exit {proc.returncode}); see {out_dir}")
    text = nets[0].read_text()
    check_netlist(text, cell)
    fixed = out_dir / f"{cell}.pex.spice"
    fixed.write_text(canonical(text, cell, subckt_ports(Path(cdl).read_text(), cell),
                               f"{nets[0].parent.name}/{nets[0].name}"))
    return fixed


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


# KLayout's name for a net without a label: $<number>, escaped in SPICE as \$<number>.
_UNNAMED = re.compile(r"^\\\$\d+$")


def _unnamed(net: str) -> bool:
    return bool(_UNNAMED.match(net))


def _logical_lines(lines: list[str]) -> list[str]:
    """SPICE lines with their `+` continuations joined; comments and blanks dropped."""
    out: list[str] = []
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MissingInput(f"extracted netlist: continuation with nothing to continue: {s!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def canonical(text: str, cell: str, ports: list[str], source: str = "klayout-pex") -> str:
    """The netlist of `cell` in one fixed form, whatever form the extraction took.

    - the .SUBCKT line lists `ports` in the given (schematic) order; the
      extracted ports must be the same set;
    - devices and unnamed nets are put in an order that depends only on the
      circuit (`_Circuit`), not on the extractor's numbering or line order;
      devices are renamed X$1, X$2, ... and unnamed nets $1, $2, ... in it;
      each device keeps its terminal order, model and parameters;
    - each capacitor names its two nets in sorted order, and the capacitors
      are sorted by net pair and value and numbered Cext_1, Cext_2, ...

    A line that is none of these (another element, a second subcircuit, a
    malformed device or capacitor) fails as a missing input.
    """
    lines = _logical_lines(text.splitlines())
    heads = [ln for ln in lines if ln.split()[0].upper() == ".SUBCKT"]
    if len(heads) != 1 or heads[0].split()[1] != cell:
        raise MissingInput(f"extracted netlist: {len(heads)} .SUBCKT lines, one for {cell} expected")
    got_ports = heads[0].split()[2:]
    if sorted(got_ports) != sorted(ports) or len(set(ports)) != len(ports):
        raise MissingInput(f"extracted netlist of {cell}: ports {got_ports}, schematic {list(ports)}")
    devices: list[tuple[str, list[str], list[str]]] = []   # name, nets, the rest
    caps: list[tuple[str, str, str]] = []                   # net, net, value
    ends = 0
    for ln in lines:
        f = ln.split()
        key = f[0].upper()
        if key == ".SUBCKT":
            continue
        if key == ".ENDS":
            ends += 1
            if len(f) > 2 or (len(f) == 2 and f[1] != cell):
                raise MissingInput(f"extracted netlist: unparsed line {ln!r}")
        elif key.startswith("X"):
            # X<name> <nets...> <model> [key=value ...]
            first_param = next((k for k, w in enumerate(f) if "=" in w), len(f))
            if first_param < 3 or any("=" not in w for w in f[first_param:]):
                raise MissingInput(f"extracted netlist: unparsed device line {ln!r}")
            devices.append((f[0], f[1:first_param - 1], f[first_param - 1:]))
        elif key.startswith("C"):
            if len(f) != 4:
                raise MissingInput(f"extracted netlist: unparsed capacitor line {ln!r}")
            caps.append((f[1], f[2], f[3]))
        else:
            raise MissingInput(f"extracted netlist: unparsed line {ln!r}")
    if ends != 1:
        raise MissingInput(f"extracted netlist: {ends} .ENDS lines, one expected")
    if not devices or not caps:
        raise MissingInput(f"extracted netlist of {cell}: no devices or no capacitors")

    return _Circuit(cell, ports, devices, caps, source).fixed_text()


# Branches the search for the fixed order may try before it gives up (a cell
# whose nets it cannot tell apart in that many is refused, never guessed).
MAX_BRANCHES = 10000


class _Circuit:
    """Devices, capacitors and nets of one extracted cell, and the fixed text.

    The order comes from colour refinement: every net starts with a colour
    (its name if it has one, else one colour for all unnamed nets), every
    device with its model and parameters; then, until nothing changes, each
    net takes the colours of the devices and terminals it touches and of the
    capacitors (value, other net) on it, and each device the colours of the
    nets on its terminals.  Colours are ranks of those descriptions, so they
    never depend on the extractor's numbers.  Where unnamed nets still share a
    colour (a symmetry), each of them is set apart in turn and the smallest
    resulting text is taken, as a canonical labelling does.
    """

    def __init__(self, cell, ports, devices, caps, source):
        self.cell, self.ports, self.source = cell, list(ports), source
        self.devices = devices                      # [(name, nets, tail)]
        self.caps = caps                            # [(net, net, value)]
        self.nets = sorted({n for _d, ns, _t in devices for n in ns} | {n for a, b, _v in caps for n in (a, b)})
        self.on_net: dict[str, list[tuple[int, int]]] = {n: [] for n in self.nets}
        for d, (_name, ns, _tail) in enumerate(devices):
            for k, n in enumerate(ns):
                self.on_net[n].append((d, k))
        self.caps_on: dict[str, list[tuple[str, str]]] = {n: [] for n in self.nets}
        for a, b, v in caps:
            self.caps_on[a].append((v, b))
            self.caps_on[b].append((v, a))
        self.branches = 0

    @staticmethod
    def _ranks(sigs: dict) -> dict:
        order = {s: r for r, s in enumerate(sorted(set(sigs.values())))}
        return {k: order[s] for k, s in sigs.items()}

    def _refine(self, net_col: dict[str, int]) -> tuple[dict[str, int], list[int]]:
        dev_col = self._ranks({d: " ".join(tail) for d, (_n, _ns, tail) in enumerate(self.devices)})
        while True:
            dev_sig = {d: (dev_col[d], tuple(net_col[n] for n in ns))
                       for d, (_n, ns, _t) in enumerate(self.devices)}
            net_sig = {n: (net_col[n],
                           tuple(sorted((dev_col[d], k) for d, k in self.on_net[n])),
                           tuple(sorted((v, net_col[o]) for v, o in self.caps_on[n])))
                       for n in self.nets}
            new_dev, new_net = self._ranks(dev_sig), self._ranks(net_sig)
            if (len(set(new_dev.values())), len(set(new_net.values()))) == \
                    (len(set(dev_col.values())), len(set(net_col.values()))):
                return new_net, [new_dev[d] for d in range(len(self.devices))]
            dev_col, net_col = new_dev, new_net

    def _text(self, net_col: dict[str, int], dev_col: list[int]) -> str:
        unnamed = sorted((n for n in self.nets if _unnamed(n)), key=lambda n: net_col[n])
        rename = {n: f"\\${k}" for k, n in enumerate(unnamed, 1)}

        def net(n: str) -> str:
            return rename.get(n, n)

        out = [f"* {self.cell}: klayout-pex 2.5D netlist ({self.source}) in the fixed form of",
               "* irtick.signoff.pex.canonical: ports in schematic order, devices and unnamed",
               "* nets in an order of the circuit alone, capacitors sorted",
               f".SUBCKT {self.cell} " + " ".join(self.ports)]
        lines = sorted((dev_col[d], " ".join([*(net(n) for n in ns), *tail]))
                       for d, (_name, ns, tail) in enumerate(self.devices))
        out += [f"X${k} {body}" for k, (_c, body) in enumerate(lines, 1)]
        fixed_caps = sorted((*sorted((net(a), net(b))), v) for a, b, v in self.caps)
        out += [f"Cext_{k} {a} {b} {v}" for k, (a, b, v) in enumerate(fixed_caps, 1)]
        out.append(f".ENDS {self.cell}")
        return "\n".join(out) + "\n"

    def _search(self, net_col: dict[str, int]) -> str:
        net_col, dev_col = self._refine(net_col)
        classes: dict[int, list[str]] = {}
        for n in self.nets:
            if _unnamed(n):
                classes.setdefault(net_col[n], []).append(n)
        tied = [c for c in sorted(classes) if len(classes[c]) > 1]
        if not tied:
            self.branches += 1
            if self.branches > MAX_BRANCHES:
                raise MissingInput(f"{self.cell}: no fixed order of its nets within {MAX_BRANCHES} branches")
            return self._text(net_col, dev_col)
        best = None
        for m in classes[tied[0]]:
            apart = self._ranks({n: (c, 0 if n == m else 1) for n, c in net_col.items()})
            text = self._search(apart)
            best = text if best is None or text < best else best
        return best

    def fixed_text(self) -> str:
        start = self._ranks({n: ("~",) if _unnamed(n) else ("=", n) for n in self.nets})
        return self._search(start)
