"""ngspice self-check of the emitted pi subcircuit (real ngspice runs, wrdata output)."""
import json
from pathlib import Path

import pytest

from dutile.spiral import spice
from dutile.spiral.geometry import SpiralGeom

GEOMS = [tuple(g) for g in json.loads(
    (Path(__file__).parent / "cases" / "spiral_geometries.json").read_text())["spice"]]


@pytest.mark.parametrize("geo", GEOMS, ids=lambda g: "d%g_w%g_s%g_n%g" % g)
def test_subckt_reproduces_model(geo, tmp_path):
    g = SpiralGeom(*map(float, geo))
    r = spice.selfcheck(g, 2.5e9, tmp_path)
    assert r["w2LC_low"] < 0.002
    assert abs(r["err_Ls_low"]) < 0.01, r
    assert abs(r["err_Rs_low"]) < 0.01, r
    # ngspice -1/Y12 versus the analytic pi network at 2.5 GHz
    assert r["err_Z_fmod"] < 1e-3, r
    assert abs(r["err_Ls_fmod"]) < 1e-3 and abs(r["err_Rs_fmod"]) < 1e-3
    assert r["Q_fmod"] > 1
