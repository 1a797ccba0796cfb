"""What the sampling proof (irtick.proofs.sampling) hands to ngspice, read by the
tests' own deck reader (spice_deck): does each deck hold irt_rbias live on the
sampler's BIAS, and nothing else on it?

docs/irt_sati_1.md, "Sampling with the loop's BIAS", says that the proof runs
irt_sati_1 with irt_rbias live on its BIAS, both extracted, and that BIAS
drives irt_sati_1 alone.  With one sampler on BIAS an ideal source at the
closed-loop BIAS gives the same verdicts and least periods as the loop
(docs/irt_sati_1.md says so; `test_proof_sampling_deck.py` measures it at two
points), so the report's figures cannot tell the two apart: the deck itself is
checked.  `bias_faults` lists every way a deck departs from that set-up:

- every instance is of the two extracted cells, each defined once, by an
  `.include` of the file the run's extraction wrote, with that file's text,
  whose subcircuit holds devices and parasitics only (no source);
- at least one irt_rbias and one irt_sati_1; every irt_sati_1's BIAS is one
  net, and every element that names that net is an irt_rbias or irt_sati_1
  instance naming it on its BIAS port alone (no source, capacitor, resistor,
  controlled source or second port on BIAS); irt_rbias shares the samplers'
  VDD and VSS, and VSS is ground;
- outside .control only the kit's corner libraries (.lib cornerMOSlv.lib and
  cornerRES.lib), the two includes, .temp and .option(s); no .ic, .nodeset,
  .param or subcircuit of the deck's own;
- in .control only `tran` without `uic`, `stop`, `meas` and `echo`.

`product_decks` runs the command's own entry point (`sampling.main`) with
ngspice replaced by canned passing output and the extraction by the run's
shared one, and returns every deck the command would hand to ngspice.
"""
from __future__ import annotations

import threading
from pathlib import Path
from unittest import mock

import spice_deck
from spice_deck import GROUND, Element

RBIAS, SAMPLER = "irt_rbias", "irt_sati_1"
KIT_LIBS = ("cornermoslv.lib", "cornerres.lib")
TOP_CARDS = (".lib", ".include", ".temp", ".option", ".options")
CONTROL = ("tran", "stop", "meas", "echo")
BODY_KINDS = ("X", "C", "R")        # what an extracted cell holds: devices (kit subcircuits), parasitics


def _port(e: Element, ports: tuple[str, ...], name: str) -> str:
    return e.nodes[ports.index(name)]


def bias_faults(text: str, base: Path, extraction: dict[str, Path]) -> list[str]:
    """Every departure of the deck `text` from irt_rbias live on the samplers'
    BIAS and nothing else (module doc); empty when the deck holds it.
    `extraction`: cell -> the extracted netlist of this run."""
    deck = spice_deck.read(text, base)
    faults: list[str] = []

    # --- what the deck includes and defines
    defined: dict[str, tuple[Path, spice_deck.Subckt]] = {}
    for inc in deck.includes:
        if not inc.is_file():
            faults.append(f"included file missing: {inc}")
            continue
        for name, sub in spice_deck.subckts(inc).items():
            if name in defined:
                faults.append(f"subcircuit {name} defined twice ({defined[name][0]}, {inc})")
            defined[name] = (inc, sub)
    for cell in (RBIAS, SAMPLER):
        if cell not in defined:
            faults.append(f"no included file defines {cell}")
            continue
        inc, sub = defined[cell]
        if inc.read_text() != Path(extraction[cell]).read_text():
            faults.append(f"{cell} is included from {inc}, whose text is not the run's extraction")
        odd = sorted({e.kind for e in sub.body} - set(BODY_KINDS))
        if odd:
            faults.append(f"{cell}'s subcircuit holds elements of kind {odd}")
    extra = sorted(set(defined) - {RBIAS, SAMPLER})
    if extra:
        faults.append(f"included subcircuits other than the two cells: {extra}")

    # --- dot cards and .control
    for card in deck.cards:
        if card[0] not in TOP_CARDS:
            faults.append(f"dot card {' '.join(card)!r}")
        elif card[0] == ".lib" and (len(card) != 3 or Path(card[1]).name not in KIT_LIBS):
            faults.append(f"library other than the kit's corner files: {' '.join(card)!r}")
    for cmd in deck.control:
        if cmd[0] not in CONTROL:
            faults.append(f".control command {' '.join(cmd)!r}")
        elif cmd[0] == "tran" and "uic" in cmd:
            faults.append(f"tran from initial conditions: {' '.join(cmd)!r}")

    # --- the instances and the BIAS net
    ports = {c: defined[c][1].ports for c in (RBIAS, SAMPLER) if c in defined}
    xs = [e for e in deck.elements if e.kind == "X"]
    for e in xs:
        if e.ref not in ports:
            faults.append(f"{e.name}: an instance of {e.ref}, not of an included {RBIAS} or {SAMPLER}")
        elif len(e.nodes) != len(ports[e.ref]):
            faults.append(f"{e.name}: {len(e.nodes)} nets for the {len(ports[e.ref])} ports of {e.ref}")
    rbiases = [e for e in xs if e.ref == RBIAS and RBIAS in ports and len(e.nodes) == len(ports[RBIAS])]
    samplers = [e for e in xs if e.ref == SAMPLER and SAMPLER in ports and len(e.nodes) == len(ports[SAMPLER])]
    if not rbiases or not samplers:
        faults.append(f"{len(rbiases)} {RBIAS} and {len(samplers)} {SAMPLER} instances; at least one of each")
    if not samplers:
        return faults
    nets = {_port(e, ports[SAMPLER], "bias") for e in samplers}
    if len(nets) != 1:
        return faults + [f"the samplers' BIAS lies on {len(nets)} nets: {sorted(nets)}"]
    bias = nets.pop()
    if bias in GROUND:
        return faults + ["the samplers' BIAS is ground"]
    for e in deck.elements:
        if bias not in e.words and bias not in e.nodes:
            continue
        if e.kind == "X" and e.ref in ports:
            on = [p for p, n in zip(ports[e.ref], e.nodes) if n == bias]
            if on != ["bias"]:
                faults.append(f"{e.name} ({e.ref}) has the BIAS net on ports {on}")
        elif e.kind == "X":
            faults.append(f"{e.name}: an instance of {e.ref} on the BIAS net")
        else:
            faults.append(f"{e.name}: a {e.kind} element on the BIAS net")
    for e in rbiases:
        if _port(e, ports[RBIAS], "bias") != bias:
            faults.append(f"{e.name}: its BIAS on {_port(e, ports[RBIAS], 'bias')}, not on the samplers' BIAS")
    supplies = {(_port(e, ports[c], "vdd"), _port(e, ports[c], "vss"))
                for c, group in ((RBIAS, rbiases), (SAMPLER, samplers)) for e in group}
    if len(supplies) != 1 or next(iter(supplies))[1] not in GROUND:
        faults.append(f"the cells' VDD and VSS: {sorted(supplies)}; one pair, VSS on ground")
    return faults


# --- the command's decks, without ngspice ------------------------------------------------------

def canned_pass(cycles: int, vdd: float = 1.2) -> str:
    """ngspice's echo lines of a run that passes: BIAS, then Y at the rails."""
    return "\n".join([f"IRT bias {vdd / 2}"] + [f"IRT cyc {k} {vdd} 0" for k in range(cycles)]) + "\n"


def product_decks(work: Path, extraction: dict[str, Path]) -> list[str]:
    """Every deck that `python -m irtick.proofs.sampling` (sampling.main) hands to
    ngspice, with ngspice answering a pass and the extraction being `extraction`;
    the report it would write goes nowhere."""
    from irtick import cells, paths
    from irtick.char import sim
    from irtick.char.bench import Dut
    from irtick.proofs import sampling

    decks: list[str] = []
    lock = threading.Lock()

    def fake_run(deck: str, where: Path, name: str, *args, **kwargs) -> str:
        with lock:
            decks.append(deck)
        return canned_pass(sampling.CYCLES)

    def fake_extract(name: str, where: Path):
        return Dut.from_netlist(extraction[name], name, cells.get(name).ports), 0.0

    with mock.patch.object(sim, "run", fake_run), mock.patch.object(sampling, "extract", fake_extract), \
            mock.patch.object(sampling, "write_doc", lambda text, *a, **k: None), \
            mock.patch.object(paths, "BUILD", work):
        sampling.main()
    return decks
