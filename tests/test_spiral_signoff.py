"""Kit DRC (full deck, no density) and kit LVS (inductor2 recognition) of spirals: one GDS with a
sweep of geometries side by side, so each is one kit run."""
import json
from pathlib import Path

import pytest

from dutile.signoff import run_drc, run_lvs
from dutile.spiral import flow, model
from dutile.spiral.geometry import SpiralGeom

# the range the balun may use: d_out 100..400, w 2..20, s 2..6, integer and half turns
CASES = json.loads((Path(__file__).parent / "cases" / "spiral_geometries.json").read_text())
SWEEP = [SpiralGeom(*map(float, g)) for g in CASES["signoff"]]


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    return flow.write_sweep(SWEEP, tmp_path_factory.mktemp("spiral_sweep"))


def test_drc_clean_sweep(sweep, tmp_path):
    gds, _, top = sweep
    r = run_drc(gds, top, tmp_path / "drc")
    assert r.clean, r.summary()


def test_lvs_clean_sweep(sweep, tmp_path):
    gds, cir, top = sweep
    r = run_lvs(gds, cir, top, tmp_path / "lvs")
    assert r.match, r.summary()
    ext = r.extracted.read_text()
    assert ext.count(" inductor ") == len(SWEEP)
    for g in SWEEP:
        p = model.lvs_params(g)
        assert f"w={g.w:g}u s={g.s:g}u d={p['d']:g}u nr_r={p['nr_r']}" in ext, (g, ext)


def test_lvs_catches_wrong_diameter(sweep, tmp_path):
    """The kit deck compares d (5 %): a netlist claiming another diameter must not match."""
    gds, cir, top = sweep
    g = SWEEP[2]
    good = model.lvs_instance(g, "L2", "LA2", "LB2", "sub_i").strip()
    bad = good.replace(f"d={model.lvs_params(g)['d']:.3f}u", "d=120.000u")
    assert bad != good
    cir2 = tmp_path / "bad.cir"
    cir2.write_text(cir.read_text().replace(good, bad))
    r = run_lvs(gds, cir2, top, tmp_path / "lvs")
    assert not r.match


@pytest.mark.long
def test_drc_lvs_all_model_sweep_geometries(tmp_path):
    """All 24 geometries of the Greenhouse/Neumann sweep in one GDS: DRC clean, LVS match."""
    gs = [SpiralGeom(*map(float, g)) for g in CASES["model_sweep"]]
    gds, cir, top = flow.write_sweep(gs, tmp_path)
    assert run_drc(gds, top, tmp_path / "drc").clean
    assert run_lvs(gds, cir, top, tmp_path / "lvs").match
