"""Array layout sign-off (issue 6): real GDS from dutile.array.layout, the kit's full KLayout DRC
deck (no density) and kit LVS against dutile.array.lvs, Magic LEF read back by OpenROAD, and
planted faults that edit the built GDS with klayout.db.

Short form: N = 6 and N = 4, default split and unit current (69.8 uA, 293.3 uA).  Long form (tests/test_array_layout_sizes.py):
N = 4..8 and two extra splits at N = 6."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from dutile.params import make_spec

kit_ok = shutil.which("magic") and shutil.which("openroad")
pytestmark = pytest.mark.skipif(not kit_ok, reason="magic/openroad not installed")

CASES = json.loads((Path(__file__).parent / "cases" / "array_layout.json").read_text())


def _spec(case):
    return make_spec(case["bits"], msb=case.get("msb"), iunit=case.get("iunit"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from concurrent.futures import ProcessPoolExecutor
    from dutile.array import flow
    jobs = {}
    with ProcessPoolExecutor(max_workers=2) as ex:   # the two sizes side by side (2 CI cores)
        for case in CASES["short"]:
            s = _spec(case)
            out = tmp_path_factory.mktemp(s.name)
            jobs[s.name] = (s, out, ex.submit(flow.run, s, out))
        return {k: (s, out, f.result()) for k, (s, out, f) in jobs.items()}


@pytest.mark.parametrize("name", [f"n{c['bits']}m{make_spec(c['bits'], c.get('msb')).msb}" for c in CASES["short"]])
def test_signoff(built, name):
    s, out, r = built[name]
    print(f"{name}: {r['bbox_um']} um, area {r['area_mm2']} mm2, cells {r['counts']}, "
          f"DRC {r['drc_total']}, LVS {'match' if r['lvs_match'] else 'MISMATCH'}, s {r['step_seconds']}")
    assert r["drc_total"] == 0 and r["lvs_match"]
    rows, cols = s.matrix_shape()
    K = s.unary_weight
    nr, nc = rows + (1 if s.lsb else 0), cols * K
    assert r["counts"]["unit"] == s.n_unary * K + 2 ** s.lsb - 1
    assert r["counts"]["unit"] + r["counts"]["dummy"] == (nr + 2) * (nc + 2)
    assert r["counts"]["corner"] == 4
    assert r["area_mm2"] <= 0.6
    # LEF: every port of the LVS view is a pin OpenROAD sees
    n_ports = 7 + s.n_unary + s.lsb     # OUTP OUTN VDD VSS IREF LO LOB + enables
    assert r["lef_openroad"]["pins"] == n_ports
    assert abs(r["lef_openroad"]["width_um"] - r["bbox_um"][0]) < 0.01
    cdl = (out / r["cdl"]).read_text()
    # flat: only M / R cards, no subcircuit call of our own cells (no black box)
    assert cdl.count("sg13_lv_nmos") > 0
    assert not [l for l in cdl.splitlines() if l[:1] in "Xx"]
    # the simulation view's bias-branch devices are in the LVS view
    for dev in ("Mxb_rs", "Mxb_rc", "Mxb_cs", "Mxb_p1", "Mxb_p2", "Mxb_vc", "Mxb_cn", "Mxb_cc"):
        assert dev + " " in cdl


def test_planted_drain_short_fails_lvs(built, tmp_path):
    """Cell r*'s OUTP switch drain re-wired to OUTN (its OUTP track extension removed, a Metal2
    bridge from its OUTP track to its OUTN track added): LVS must fail."""
    import klayout.db as db
    from dutile import kit
    from dutile.array import layout, lvs
    from dutile.signoff import run_lvs
    s, out, r = built["n6m4"]
    a = layout.build(s, tmp_path)
    c = a.cells[3]
    ox, oy = c.sw_origin
    bp, bn = a.switch_pins[c.weight]["OUTP"], a.switch_pins[c.weight]["OUTN"]
    ly = db.Layout()
    ly.read(str(a.gds))
    top = ly.cell(a.top)
    m2 = ly.layer(*kit.layer("Metal2"))
    G = lambda v: int(round(v * 200)) * 5
    victim = [sh for sh in top.shapes(m2).each()
              if sh.box.bottom == G(oy + bp[1]) and sh.box.left == G(ox + bp[2] - 0.3)]
    assert len(victim) == 1
    top.shapes(m2).erase(victim[0])
    xa = ox + bp[2] - 0.3
    top.shapes(m2).insert(db.Box(G(xa), G(oy + bp[1]), G(xa + 0.3), G(oy + bn[3])))
    top.shapes(m2).insert(db.Box(G(xa), G(oy + bn[1]), G(ox + bn[0] + 0.3), G(oy + bn[3])))
    bad = tmp_path / "fault.gds"
    ly.write(str(bad))
    cdl = lvs.write(a, tmp_path / "ref.cdl")
    ok = run_lvs(a.gds, cdl, a.top, tmp_path / "lvs_ok")
    res = run_lvs(bad, cdl, a.top, tmp_path / "lvs_bad")
    print(f"unedited: {ok.summary()}\nplanted drain short in {c.label}: {res.summary()}")
    assert ok.match and not res.match


def test_planted_topmetal_spacing_fails_drc(built, tmp_path):
    """The OUTN TopMetal1 bus moved 1.0 um towards OUTP (gap 1.0 < TM1.b 1.64 um): DRC must
    report TM1.b."""
    import klayout.db as db
    from dutile import kit
    from dutile.array import layout
    from dutile.signoff import run_drc
    s, out, r = built["n4m2"]
    gds = out / r["gds"]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(r["top"])
    tm = ly.layer(*kit.layer("TopMetal1"))
    boxes = sorted((sh for sh in top.shapes(tm).each() if sh.is_box()), key=lambda sh: sh.box.left)
    xs = sorted({sh.box.left for sh in boxes})
    assert len(xs) == 2 and (xs[1] - xs[0]) / 1000 == pytest.approx(layout.TM_W + layout.TM_S)
    for sh in boxes:
        if sh.box.left == xs[1]:
            sh.box = sh.box.moved(db.Vector(-1000, 0))
    bad = tmp_path / "fault.gds"
    ly.write(str(bad))
    d = run_drc(bad, r["top"], tmp_path / "drc")
    print(d.summary())
    assert d.violations.get("TM1.b", 0) >= 1
