"""The extraction gate refuses missing or garbled input (the run itself is in the char tests)."""
from __future__ import annotations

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
