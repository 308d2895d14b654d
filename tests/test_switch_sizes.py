"""Switch cell sign-off over unit currents and weights (long: `make mc` / pytest -m long).

Kit DRC (full deck, no density) clean and LVS match with device sizes for the default unit
current at weights 1, 2, 4 and for 20 uA, 250 uA and 500 uA unit currents."""
from __future__ import annotations

import pytest

from dutile.signoff import run_drc, run_lvs
from dutile.switch import layout
from dutile.switch.cell import SwitchParams

CASES = [(69.8e-6, 1), (69.8e-6, 2), (69.8e-6, 4), (20e-6, 1), (20e-6, 4), (250e-6, 1), (250e-6, 4), (500e-6, 4)]


@pytest.mark.long
@pytest.mark.parametrize("iunit,weight", CASES, ids=[f"i{round(i * 1e6, 1)}u_w{w}" for i, w in CASES])
def test_switch_signoff_size(tmp_path, iunit, weight):
    p = SwitchParams(iunit=iunit, weight=weight)
    layout.build(p, tmp_path / "c.gds")
    net = layout.lvs_netlist(p, tmp_path / "c.cir")
    drc = run_drc(tmp_path / "c.gds", p.name, tmp_path / "drc")
    assert drc.clean, drc.summary()
    lvs = run_lvs(tmp_path / "c.gds", net, p.name, tmp_path / "lvs")
    assert lvs.match, lvs.summary()
