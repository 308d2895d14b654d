"""Spiral model: Greenhouse versus Neumann over a sweep, input validation, stack from the kit."""
import json
import math
from pathlib import Path

import pytest

from dutile import process
from dutile.spiral import design, model
from dutile.spiral.geometry import SpiralGeom, segments

# 24 geometries: d_out 100-400 um, w 2-20 um, s 2-6 um, 1.5-6 turns (integer and half turns)
CASES = json.loads((Path(__file__).parent / "cases" / "spiral_geometries.json").read_text())
SWEEP = [tuple(g) for g in CASES["model_sweep"]]


@pytest.mark.parametrize("geo", SWEEP, ids=lambda g: "d%g_w%g_s%g_n%g" % g)
def test_greenhouse_vs_neumann(geo):
    g = SpiralGeom(*map(float, geo))
    gh, nm = model.greenhouse_parts(g), model.neumann_parts(g)
    e_m = gh["M"] / nm["M"] - 1
    e_l = gh["L"] / nm["L"] - 1
    assert abs(e_m) <= 0.005, f"{g}: mutual sum Greenhouse {gh['M']:.4e} vs Neumann {nm['M']:.4e} ({e_m:+.3%})"
    assert abs(e_l) <= 0.01, f"{g}: total L Greenhouse {gh['L']:.4e} vs Neumann {nm['L']:.4e} ({e_l:+.3%})"
    # sanity against the closed forms (reported, loose bound only)
    assert 0.7 < gh["L"] / model.current_sheet_L(g) < 1.3


def test_sweep_spans_the_issue_range():
    d = [s[0] for s in SWEEP]; w = [s[1] for s in SWEEP]; s_ = [s[2] for s in SWEEP]; n = [s[3] for s in SWEEP]
    assert len(SWEEP) >= 20 and min(d) == 100 and max(d) == 400 and min(w) == 2 and max(w) == 20
    assert min(s_) == 2 and max(s_) == 6 and min(n) == 1.5 and max(n) == 6


def test_mutual_unequal_offset_matches_aligned_formula():
    """Grover's combination reduces to thesis eq. 5 for equal aligned segments (filament D)."""
    from dutile.spiral.model import _F
    l, d = 100.0, 7.0
    m = 1e-7 * (_F(l, d) + _F(-l, d) - 2 * _F(0, d))
    eq5 = 2e-7 * l * (math.log(l / d + math.sqrt(1 + l * l / d / d)) - math.sqrt(1 + d * d / l / l) + d / l)
    assert m == pytest.approx(eq5, rel=1e-12)


@pytest.mark.parametrize("args,msg", [
    ((200, 1.5, 2, 3), "below TopMetal2 minimum"),
    ((200, 8, 1.9, 3), "below TopMetal2 minimum"),
    ((100, 20, 6, 6), "do not fit"),
    ((200, 8, 2, 2.25), "multiple of 0.5"),
    ((200, 8, 2, 1), "multiple of 0.5"),
])
def test_bad_geometry_is_one_line_error(args, msg):
    with pytest.raises(ValueError) as e:
        SpiralGeom(*map(float, args))
    assert msg in str(e.value) and "\n" not in str(e.value)


def test_stack_read_from_kit_files():
    st = process.stack()
    # TopMetal2->substrate area cap computed from the ITF equals magic's extract value (3.233 aF/um2)
    c = process.EPS0 * st.er_ox / (st.tm2.z * 1e-6) * 1e6
    assert c == pytest.approx(3.233, rel=0.005)
    assert st.tm2.t == 3.0 and st.gap_tm1_tm2 == pytest.approx(2.8)


def test_segments_are_the_drawn_path():
    g = SpiralGeom(200.0, 8.0, 3.0, 3.0)
    segs = segments(g)
    for a, b in zip(segs, segs[1:]):
        assert (a.x1, a.y1) == (b.x0, b.y0)         # one continuous current path LA -> LB
    assert {s.layer for s in segs} == {"TopMetal2", "TopMetal1"}
    assert g.n_cross == 2


@pytest.mark.parametrize("L", [2e-9, 6e-9, 12e-9])
def test_size_for_hits_target(L):
    g = design.size_for(L, 2.5e9, max_d_out=320)
    assert g.d_out <= 320
    assert model.greenhouse_L(g) == pytest.approx(L, rel=0.01)
    assert design.q_at(g, 2.5e9) > 4


def test_size_for_impossible_is_error():
    with pytest.raises(ValueError, match="no square spiral"):
        design.size_for(40e-9, 2.5e9, max_d_out=120)
