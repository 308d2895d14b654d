"""Kit DRC (full deck, no density) on a sweep of spirals; kit LVS (inductor2 recognition) on some."""
import pytest

from dutile.signoff import run_drc
from dutile.spiral import flow
from dutile.spiral.geometry import SpiralGeom

# the range the balun may use: d_out 100..400, w 2..20, s 2..6, integer and half turns
DRC_SWEEP = [(100, 2, 2, 1.5), (150, 5, 2, 2.5), (207.36, 6, 2, 8), (225.94, 20, 2, 3),
             (320, 10, 6, 4), (400, 16, 3, 5.5)]
LVS = [(150, 5, 2, 2.5), (207.36, 6, 2, 8), (225.94, 20, 2, 3)]


@pytest.mark.parametrize("geo", DRC_SWEEP, ids=lambda g: "d%g_w%g_s%g_n%g" % g)
def test_drc_clean(geo, tmp_path):
    g = SpiralGeom(*map(float, geo))
    gds, _, top = flow.write(g, tmp_path)
    r = run_drc(gds, top, tmp_path / "drc")
    assert r.clean, r.summary()


@pytest.mark.parametrize("geo", LVS, ids=lambda g: "d%g_w%g_s%g_n%g" % g)
def test_lvs_clean(geo, tmp_path):
    from dutile.signoff import run_lvs
    g = SpiralGeom(*map(float, geo))
    gds, cir, top = flow.write(g, tmp_path)
    r = run_lvs(gds, cir, top, tmp_path / "lvs")
    assert r.match, r.summary()
    ext = r.extracted.read_text()
    assert " inductor " in ext and f"w={g.w:g}u" in ext


def test_lvs_catches_wrong_turn_count(tmp_path):
    """The kit deck compares d: a netlist claiming a different diameter must not match."""
    from dutile.signoff import run_lvs
    from dutile.spiral import model
    g = SpiralGeom(207.36, 6.0, 2.0, 8.0)
    gds, cir, top = flow.write(g, tmp_path)
    good = model.lvs_instance(g, "L1", "LA", "LB", "sub_i").strip()
    bad = good.replace(f"d={model.lvs_params(g)['d']:.3f}u", "d=120.000u")
    assert bad != good
    cir.write_text(cir.read_text().replace(good, bad))
    r = run_lvs(gds, cir, top, tmp_path / "lvs")
    assert not r.match
