"""The tests' own mismatch draws of irt_rbias's loop and irt_sati_1's threshold; this file holds no tests.

Written apart from the product's mismatch deck (irtick.proofs.dctest.mismatch_deck):
its own choice of the kit's sections for each kind of device varied, its own
circuit and analysis and its own runner (indep_ngspice).  Per draw, after
`mc_source`:

- the loop by a DC operating point (the product takes it from a supply ramp
  and a transient), irt_rbias and one irt_sati_1 on BIAS;
- the threshold in the same operating point: that irt_sati_1's input is tied
  to its first-stage output X, so the solution is the input at which X equals
  it (the product sweeps the input with BIAS held and interpolates).

BIAS drives only gates in irt_sati_1, so at DC the loop's BIAS does not
depend on that input: it is the BIAS of the product's runs, whose sampler
input sits at the midpoint.  ngspice draws the devices in the order the netlist holds them, so a
session with the product's seed and with irt_rbias before irt_sati_1, as in
the product's deck, draws the same device values as the product's session.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import indep_ngspice

# The kit's sections (cornerMOSlv.lib, cornerRES.lib) behind each row of
# docs/irt_rbias.md's mismatch table, as this file reads the row's name.
SECTIONS = {
    "MOS and rhigh": ("mos_tt_mismatch", "res_typ_mismatch"),
    "MOS only": ("mos_tt_mismatch", "res_typ"),
    "rhigh only": ("mos_tt", "res_typ_mismatch"),
}
# The kind column of docs/irt_rbias_mismatch.tsv, as this file reads it.
TABLE_KIND = {"all": "MOS and rhigh", "mos": "MOS only", "res": "rhigh only"}
# The point of the mismatch runs: tt 1.20 V 25 C (docs/irt_rbias.md).
VDD = 1.2
TEMP = 25
MIDPOINT = VDD * 5 / 9

RELTOL = 1e-5

_DRAW = re.compile(r"^MMDRAW\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class DrawsFailed(RuntimeError):
    """The draws could not be read: a session that did not run, or wrote a wrong count of draws."""


@dataclass(frozen=True)
class Draw:
    bias: float          # V, the loop's BIAS
    threshold: float     # V, the input at which irt_sati_1's first-stage output equals it


def sampler_with_x(netlist: Path, work: Path) -> Path:
    """A copy of irt_sati_1 (subcircuit sati_x) whose last port is the
    first-stage output X: the net that the PMOS gated by A drives, off VDD."""
    text = netlist.read_text()
    head = re.search(r"^\.SUBCKT irt_sati_1 (.*)$", text, re.M)
    if head is None:
        raise DrawsFailed(f"{netlist}: no .SUBCKT irt_sati_1")
    drains = set()
    for line in text.splitlines():
        f = line.split()
        if len(f) > 5 and f[0].startswith("X") and f[5] == "sg13_lv_pmos" and f[2] == "A":
            drains |= {n for n in (f[1], f[3]) if n != "VDD"}
    if len(drains) != 1:
        raise DrawsFailed(f"{netlist}: {len(drains)} nets driven off VDD by a PMOS gated by A, 1 expected")
    out = text[:head.start()] + f".SUBCKT sati_x {head.group(1)} {drains.pop()}" + text[head.end():]
    out = re.sub(r"^\.ENDS\b.*$", ".ENDS sati_x", out, flags=re.M)
    path = Path(work) / "sati_x.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(out)
    return path


def deck(row: str, seed: int, draws: int, rbias: Path, sati_x: Path,
         rbias_ports: list[str], sati_ports: list[str]) -> str:
    mos, res = SECTIONS[row]
    rb = {"BIAS": "bn", "VDD": "sup", "VSS": "0"}
    sa = {"A": "ax", "BIAS": "bn", "Y": "ys", "VDD": "sup", "VSS": "0"}
    return "\n".join([
        f"* independent mismatch draws, {row} varying, seed {seed}",
        f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}",
        f".include {rbias}", f".include {sati_x}", f".temp {TEMP}",
        f"VSUP sup 0 {VDD}",
        # a first guess for Newton's method: BIAS at half the supply, the input at the midpoint
        f".nodeset v(bn)={VDD / 2} v(ax)={MIDPOINT:.6f}",
        # Newton's method stops once no node moves by more than RELTOL of its
        # value in a step: at ngspice's 1e-3 the operating point stopped up to
        # 0.12 mV short of the settled BIAS
        f".options reltol={RELTOL:g}",
        "XR " + " ".join(rb[p] for p in rbias_ports) + " irt_rbias",
        "XS " + " ".join(sa[p] for p in sati_ports) + " ax sati_x",      # X tied to the input
        ".control", f"setseed {seed}", "let n = 0", f"while n < {draws}",
        "  mc_source", "  op", "  echo MMDRAW $&n $&v(bn) $&v(ax)", "  let n = n + 1", "end",
        ".endc", ".end", ""])


def read(out: str, draws: int) -> list[Draw]:
    """Every draw of a session's output, numbered 0 to draws - 1 in order."""
    if re.search(r"^\s*(Error|Warning)", out, re.M | re.I):
        raise DrawsFailed("the session printed an error or warning")
    found = _DRAW.findall(out)
    if [int(float(n)) for n, _, _ in found] != list(range(draws)):
        raise DrawsFailed(f"{len(found)} draws read, {draws} expected in order")
    try:
        return [Draw(float(b), float(t)) for _, b, t in found]
    except ValueError as e:
        raise DrawsFailed(f"unparsed draw: {e}") from e


def session(row: str, seed: int, draws: int, rbias: Path, sati: Path, rbias_ports: list[str],
            sati_ports: list[str], work: Path) -> list[Draw]:
    work = Path(work)
    out = indep_ngspice.run(deck(row, seed, draws, rbias, sampler_with_x(sati, work), rbias_ports, sati_ports), work,
                            f"mm_{SECTIONS[row][0]}_{SECTIONS[row][1]}_{seed}")
    return read(out, draws)

