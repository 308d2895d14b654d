"""Switch cell (dutile.switch): sign-off and short benches on the default size.

Real runs: kit KLayout DRC (full deck, no density) and LVS on the generated GDS, ngspice
transients with the kit models at tt/ff/ss.  The long form (every weight, setup/hold sweep)
is the `switch` stage of `dutile build`.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dutile import kit
from dutile.params import default_iunit
from dutile.signoff import run_drc, run_lvs
from dutile.switch import bench, layout
from dutile.switch.cell import SwitchParams, spice_netlist

IUNIT = default_iunit(6)           # 69.8 uA, the default size's unit current
FLO = 2.5e9


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("switch_signoff")
    p = SwitchParams(iunit=IUNIT, weight=1)
    layout.build(p, d / "cell.gds")
    net = layout.lvs_netlist(p, d / "cell.lvs.cir")
    return p, d, d / "cell.gds", net


def test_switch_drc_clean(cell_gds):
    p, d, gds, _ = cell_gds
    r = run_drc(gds, p.name, d / "drc")
    assert r.clean, r.summary()


def test_switch_lvs_match(cell_gds):
    p, d, gds, net = cell_gds
    r = run_lvs(gds, net, p.name, d / "lvs")
    assert r.match, r.summary()


def test_switch_lvs_catches_planted_open(cell_gds):
    """Planted fault: remove the Via2 that lands the OUTP switch drain on the OUTP track."""
    import klayout.db as db
    p, d, gds, net = cell_gds
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(p.name)
    li = ly.layer(*kit.layer("Via2"))
    vias = sorted(top.shapes(li).each(), key=lambda s: -s.box.center().y)
    top.shapes(li).erase(vias[0])           # a via on the highest track: the first port track
    bad = d / "cell_open.gds"
    ly.write(str(bad))
    r = run_lvs(bad, net, p.name, d / "lvs_open")
    assert not r.match


def test_switch_netlist_ports_and_sizes():
    text = spice_netlist(SwitchParams(iunit=IUNIT, weight=4))
    head = text[text.index(".SUBCKT"):].split("\n")
    assert "OUTP OUTN VDD VSS S LO LOB EN" in " ".join(head[:2])
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text
    with pytest.raises(ValueError):
        SwitchParams(iunit=IUNIT, weight=3)
    with pytest.raises(ValueError):
        SwitchParams(iunit=600e-6)


@pytest.fixture(scope="module")
def corners_bench(tmp_path_factory):
    d = tmp_path_factory.mktemp("switch_bench")
    p = SwitchParams(iunit=IUNIT, weight=1)
    cs = kit.parse_corners("default")
    with ThreadPoolExecutor(max_workers=3) as ex:
        res = list(ex.map(lambda c: bench.characterise(p, c, FLO, d / c.mos), cs))
    return {c.mos: r for c, r in zip(cs, res)}


def test_switch_fundamental_tt(corners_bench):
    r = corners_bench["tt"]
    # fundamental per side against (2/pi) x the tail current the bench actually delivered;
    # the excess over 1 is gate-drain feedthrough of the LO-rate gate swing (docs/switch.md)
    assert abs(r["fund_ratio_act"] - 1) <= 0.10, r["fund_ratio_act"]
    assert abs(r["sym_db"]) <= 0.1
    assert abs(r["duty"] - 0.5) <= 0.01
    assert r["cross_min"] >= 0.6          # make-before-break: GP/GN cross above VDD/2
    assert r["vs_min_enabled"] >= 0.25    # tail node never collapses while enabled


def test_switch_disable_dumps_to_vdd(corners_bench):
    for c, r in corners_bench.items():
        assert r["dis_fund_p"] <= 0.01 * r["fund_p"], c
        assert r["dis_fund_n"] <= 0.01 * r["fund_n"], c
        assert abs(r["dis_iout"]) <= 0.01 * r["i_act"], c      # nothing into the outputs
        assert abs(r["dis_idd"] / r["i_act"] - 1) <= 0.05, c   # the tail current comes from VDD


def test_switch_delay_spread(corners_bench):
    T = 1 / FLO
    d = {c: r["delay"] for c, r in corners_bench.items()}
    assert all(0 < v < T / 2 for v in d.values()), d
    assert d["ff"] < d["tt"] < d["ss"], d
    spread_deg = (max(d.values()) - min(d.values())) / T * 360
    assert spread_deg <= 45.0, spread_deg
