"""The extraction gate refuses missing or garbled input, and writes every extraction in one
fixed form (the characterisation runs are in the char tests)."""
from __future__ import annotations

import re

import pytest

from irtick.kit import MissingInput
from irtick.signoff import pex

GOOD = """.SUBCKT irt_dly_1 BIAS Y A VDD VSS
X$1 Y \\$5 VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
Cext_1 \\$3 \\$4 0.07f
.ENDS irt_dly_1
"""


def test_good_netlist_passes():
    pex.check_netlist(GOOD, "irt_dly_1")
    assert pex.subckt_ports(GOOD, "irt_dly_1") == ["BIAS", "Y", "A", "VDD", "VSS"]


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(".SUBCKT irt_dly_1", ".SUBCKT other"),
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X")),
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Cext")),
    lambda t: "",
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(MissingInput):
        pex.check_netlist(garble(GOOD), "irt_dly_1")


def test_missing_layout_fails(tmp_path, dly_cdl):
    with pytest.raises(MissingInput):
        pex.extract(tmp_path / "none.gds", "irt_dly_1", dly_cdl, tmp_path / "pex")


# --------------------------------------------------------------------------- the fixed form
# One small circuit written as KLayout writes it: unnamed nets \$N, a continued
# device line, capacitors in the order of the net names.
RAW = """* made-up extraction
.SUBCKT irt_dly_1 BIAS Y A VDD VSS
X$1 Y \\$5 VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
+ as=2.176e-13 ad=2.176e-13
X$2 \\$5 A \\$7 VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
X$3 \\$7 BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
Cext_1 \\$5 \\$7 0.005f
Cext_2 \\$5 VSS 0.1f
Cext_3 \\$5 VSS 0.07f
Cext_4 \\$9 A 0.002f
Cext_5 \\$9 \\$5 0.003f
Cext_6 A Y 0.04f
.ENDS irt_dly_1
"""
PORTS = ["A", "BIAS", "Y", "VDD", "VSS"]

WANT = """.SUBCKT irt_dly_1 A BIAS Y VDD VSS
X$1 \\$3 A \\$2 VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
X$2 \\$2 BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
X$3 Y \\$3 VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07 as=2.176e-13 ad=2.176e-13
Cext_1 A Y 0.04f
Cext_2 A \\$1 0.002f
Cext_3 VSS \\$3 0.07f
Cext_4 VSS \\$3 0.1f
Cext_5 \\$1 \\$3 0.003f
Cext_6 \\$2 \\$3 0.005f
.ENDS irt_dly_1
"""


def _body(text: str) -> str:
    return "".join(ln + "\n" for ln in text.splitlines() if not ln.startswith("*"))


def relabel(text: str, seed: int) -> str:
    """Another form of the same circuit, as another run of the extractor may
    write it: unnamed nets renumbered, devices renamed and reordered, ports and
    capacitors reordered, each capacitor's nets swapped (a fixed seed)."""
    import random
    rnd = random.Random(seed)
    nets = sorted(set(re.findall(r"\\\$\d+", text)))
    new = [f"\\${n}" for n in rnd.sample(range(2, 2 + 3 * len(nets)), len(nets))]
    mapping = dict(zip(nets, new))
    text = re.sub(r"\\\$\d+", lambda m: mapping[m.group(0)], text)
    lines = text.splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.startswith(".SUBCKT"))
    f = lines[head].split()
    ports = f[2:]
    rnd.shuffle(ports)
    devices = []                       # each device with its continuation lines
    for ln in lines:
        if ln.startswith("X"):
            devices.append([ln])
        elif ln.startswith("+"):
            devices[-1].append(ln)
    rnd.shuffle(devices)
    devices = [[f"X${k} " + d[0].split(" ", 1)[1]] + d[1:] for k, d in enumerate(devices, 1)]
    caps = [ln.split() for ln in lines if ln.startswith("Cext")]
    rnd.shuffle(caps)
    caps = [f"Cext_{k} {c[2]} {c[1]} {c[3]}" for k, c in enumerate(caps, 1)]
    return "\n".join([" ".join(f[:2] + ports)] + [ln for d in devices for ln in d] + caps
                     + [".ENDS irt_dly_1"]) + "\n"


def test_fixed_form_of_a_made_up_extraction():
    assert _body(pex.canonical(RAW, "irt_dly_1", PORTS)) == WANT


@pytest.mark.parametrize("seed", range(5))
def test_every_form_of_one_circuit_gives_the_same_text(seed):
    other = relabel(RAW, seed)
    assert other != RAW
    assert pex.canonical(other, "irt_dly_1", PORTS) == pex.canonical(RAW, "irt_dly_1", PORTS)


# Two identical branches from A to VSS: their inner nets cannot be told apart
# by what they touch, so the fixed form tries each and keeps the smallest text.
SYMMETRIC = """.SUBCKT irt_dly_1 A BIAS Y VDD VSS
X$1 \\$4 A VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
X$2 Y \\$4 \\$6 VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
X$3 \\$5 A VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
X$4 Y \\$5 \\$6 VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07
Cext_1 \\$4 VDD 0.01f
Cext_2 \\$5 VDD 0.01f
Cext_3 \\$6 BIAS 0.02f
.ENDS irt_dly_1
"""


@pytest.mark.parametrize("seed", range(5))
def test_a_symmetric_circuit_has_one_fixed_form(seed):
    assert pex.canonical(relabel(SYMMETRIC, seed), "irt_dly_1", PORTS) == \
        pex.canonical(SYMMETRIC, "irt_dly_1", PORTS)


def test_a_symmetry_beyond_the_branch_limit_is_refused(monkeypatch):
    monkeypatch.setattr(pex, "MAX_BRANCHES", 1)
    with pytest.raises(MissingInput, match="no fixed order"):
        pex.canonical(SYMMETRIC, "irt_dly_1", PORTS)
    pex.canonical(RAW, "irt_dly_1", PORTS)          # no symmetry: one branch


@pytest.mark.parametrize("change", [
    lambda t: t.replace("Cext_2 \\$5 VSS 0.1f", "Cext_2 \\$5 VSS 0.2f"),          # a value
    lambda t: t.replace("X$2 \\$5 A \\$7", "X$2 \\$7 A \\$5"),                    # drain and source
    lambda t: t.replace("Cext_6 A Y", "Cext_6 A BIAS"),                           # a net
])
def test_another_circuit_gives_another_text(change):
    assert change(RAW) != RAW
    assert pex.canonical(change(RAW), "irt_dly_1", PORTS) != pex.canonical(RAW, "irt_dly_1", PORTS)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Cext_6 A Y 0.04f", "R1 A Y 10"),                          # another element
    lambda t: t.replace("Cext_6 A Y 0.04f", "Cext_6 A Y"),                         # capacitor without value
    lambda t: t.replace("X$3 \\$7 BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07", "X$3 w=1"),
    lambda t: t.replace(".SUBCKT irt_dly_1 BIAS Y A VDD VSS", ".SUBCKT irt_dly_1 BIAS Y A VDD"),
    lambda t: t.replace(".ENDS irt_dly_1\n", ""),
    lambda t: t + ".SUBCKT other A\n.ENDS other\n",
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("Cext")),
    lambda t: "+ as=1\n" + t.replace("* made-up extraction\n", ""),
])
def test_fixed_form_refuses_what_it_cannot_place(garble):
    with pytest.raises(MissingInput):
        pex.canonical(garble(RAW), "irt_dly_1", PORTS)


@pytest.mark.slow
@pytest.mark.xdist_group("pex")
def test_a_real_extraction_in_another_form_gives_the_same_netlist():
    """The raw klayout-pex netlist of the shared extraction, renumbered and
    reordered: the fixed form is the very netlist the characterisation uses."""
    from test_char_shared import extracted_netlist
    fixed = extracted_netlist()
    raw = sorted(fixed.parent.glob("*/irt_dly_1_k25d_pex_netlist.spice"))
    assert len(raw) == 1, raw
    text = raw[0].read_text()
    source = f"{raw[0].parent.name}/{raw[0].name}"
    for seed in range(3):
        assert pex.canonical(relabel(text, seed), "irt_dly_1", PORTS, source) == fixed.read_text()


@pytest.mark.slow
@pytest.mark.xdist_group("pex")
def test_extractions_of_one_layout_give_one_netlist(tmp_path, dly_gds, dly_cdl):
    """klayout-pex run three times on one GDS: the same netlist, byte for byte."""
    texts = {pex.extract(dly_gds, "irt_dly_1", dly_cdl, tmp_path / f"x{k}").read_text() for k in range(3)}
    assert len(texts) == 1
    assert pex.subckt_ports(texts.pop(), "irt_dly_1") == PORTS


# --------------------------------------------------------------------------- irt_rbias
def _cdl_fingers(text: str) -> list[tuple[str, float, float]]:
    """(model, w um, l um) of every device finger of a CDL schematic: MOS lines
    (M name d g s b model w= l= ng=) split into ng fingers, rhigh lines (R name
    a b sub rhigh w= l=) as they are."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f or f[0][0] not in "MR":
            continue
        nets = 4 if f[0][0] == "M" else 3
        model, params = f[1 + nets], dict(p.split("=") for p in f[2 + nets:])
        ng = int(params.get("ng", "1"))
        w, l = (float(params[k].rstrip("u")) for k in ("w", "l"))
        out += [(model, round(w / ng, 6), round(l, 6))] * ng
    return sorted(out)


def _extracted_devices(text: str) -> list[tuple[str, float, float]]:
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f or not f[0].startswith("X"):
            continue
        k = next(i for i, w in enumerate(f) if "=" in w)
        params = dict(p.split("=") for p in f[k:])
        out.append((f[k - 1], round(float(params["w"]) * 1e6, 6), round(float(params["l"]) * 1e6, 6)))
    return sorted(out)


@pytest.mark.slow
@pytest.mark.xdist_group("pex-rbias")
def test_rbias_extraction_keeps_every_device_of_the_schematic():
    """The nine rhigh segments come through klayout-pex with their size and their
    substrate on VSS, and every transistor finger of the CDL schematic is there."""
    from test_char_shared import extracted_netlist
    from conftest import built
    text = extracted_netlist("irt_rbias").read_text()
    want = _cdl_fingers(built("irt_rbias", "cdl").read_text())
    got = _extracted_devices(text)
    assert got == want
    assert [d for d in got if d[0] == "rhigh"] == [("rhigh", 0.5, 2.0)] * 9
    res = [ln.split() for ln in text.splitlines() if ln.startswith("X") and " rhigh " in ln]
    assert all(f[3] == "VSS" for f in res)
    ends = [n for f in res for n in f[1:3]]
    assert ends.count("VDD") == 1 and ends.count("VSS") == 1


def test_finger_count_catches_a_missing_resistor():
    """The comparison above on made-up input: one rhigh line fewer fails."""
    cdl = ("R1 VDD a VSS rhigh w=0.5u l=2u\nR2 a VSS VSS rhigh w=0.5u l=2u\n"
           "MC VSS B VSS VSS sg13_lv_nmos w=1.28u l=3u ng=2 m=1\n")
    pexed = ("X$1 VDD \\$1 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1\n"
             "X$2 VSS B VSS VSS sg13_lv_nmos w=6.4e-07 l=3e-06\n"
             "X$3 VSS B VSS VSS sg13_lv_nmos w=6.4e-07 l=3e-06\n")
    assert _extracted_devices(pexed + "X$4 \\$1 VSS VSS rhigh w=5e-07 l=2e-06\n") == _cdl_fingers(cdl)
    assert _extracted_devices(pexed) != _cdl_fingers(cdl)
