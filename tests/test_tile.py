"""Finished tile (issue 8), N = 6 default split: the array (decoder merged) and the balun laid
out together (dutile.tile), filled, and signed off by the kit's FULL KLayout DRC deck WITH
density and the kit LVS (deep) against the tile view built from the two blocks' LVS views;
Magic LEF read back by OpenROAD.  Planted faults are edits of the built, filled tile GDS.

Inputs are built in the test session, not taken from build/: the array by dutile.array.flow.run
(tests/conftest.py array_n6) and the balun by the product's balun stage against it
(tests/conftest.py product_balun), read as the tile stage reads them (dutile.tile.flow.inputs)."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from dutile.params import make_spec

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tile(tmp_path_factory, array_n6, product_balun):
    from dutile.tile import flow
    spec, aout, a = array_n6                      # the test session's shared array build (conftest)
    root, _, _ = product_balun                    # and the product's balun stage beside it
    src = flow.inputs(root / spec.name)           # what the tile stage reads
    assert src["array_top"] == a["top"]
    out = tmp_path_factory.mktemp("tile") / "tile"
    res = flow.run(spec, out, src)
    return spec, out, src, res


def test_tile_signoff(tile):
    spec, out, src, r = tile
    print(f"tile {r['top']}: {r['bbox_um']} um, {r['area_mm2']} mm2, DRC {r['drc_total']} "
          f"{r['drc']}, density {r['density_deck']}, LVS {r['lvs_match']}, s {r['step_seconds']}")
    # full deck including density: the density deck ran and logged every layer, zero violations
    assert r["drc_total"] == 0 and r["drc"] == {}
    assert any(out.glob("drc/*density*.log"))       # the kit density deck ran (its log)
    # and the kit antenna deck (its log): the pin extensions to the tile edge add Metal4 to
    # the decoder inputs, the array's antenna diodes cover them
    assert any("Ant.b" in f.read_text() for f in out.glob("drc/*antenna*.log"))
    from dutile.tile.flow import DENSITY_LAYERS
    assert set(DENSITY_LAYERS) <= set(r["density_deck"])
    assert r["density_deck"]["Activ"] >= 35.0 and r["density_deck"]["GatPoly"] >= 15.0
    assert r["lvs_match"]
    # area from the GDS bounding box, within the spec row
    w, h = r["bbox_um"]
    assert r["area_mm2"] == pytest.approx(w * h * 1e-6, abs=1e-4)
    assert r["area_mm2"] <= r["area_limit_mm2"] == 0.6
    # balanced outputs: same layer, width and length
    assert r["routes"]["OUTP_um"] == pytest.approx(r["routes"]["OUTN_um"], abs=0.01)
    assert r["routes"]["topvia2"]["OUTP"] == r["routes"]["topvia2"]["OUTN"]
    # LEF: OpenROAD sees the tile at its GDS size with exactly the LVS ports
    from dutile.tile import lvs
    lo = r["lef_openroad"]
    assert (lo["width_um"], lo["height_um"]) == pytest.approx((w, h), abs=0.01)
    _, aports, _ = lvs.split_subckt(Path(src["array_cdl"]).read_text(), src["array_top"])
    assert sorted(lo["pin_layers"]) == sorted(lvs.ports(aports))
    assert {"VDD", "VSS", "IREF", "LO", "LOB", "OUT", "CLK", "RST_N"} <= set(lo["pin_layers"])


def _edit(gds_in: Path, gds_out: Path, top: str, fn):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_in))
    fn(ly, ly.cell(top))
    ly.write(str(gds_out))


def _tm2_box(ly, cell, box_um):
    """The TopMetal2 shape of the tile's top cell equal to box_um (x0, y0, x1, y1)."""
    import klayout.db as db
    from dutile import kit
    li = ly.layer(*kit.layer("TopMetal2"))
    want = db.DBox(*box_um)
    hits = [s for s in cell.shapes(li).each() if s.dbox == want]
    assert len(hits) == 1, (box_um, len(hits))
    return li, hits[0]


def test_planted_open_outn_route_lvs(tile, tmp_path):
    """OUTN opened in layout: the vertical TopMetal2 segment of the OUTN route is deleted from
    the built tile GDS -> LVS must fail (the unedited tile matches in test_tile_signoff)."""
    from dutile.signoff import run_lvs
    spec, out, src, r = tile
    boxes = r["routes_boxes"]
    bad = tmp_path / f"{r['top']}.gds"

    def cut(ly, top):
        _, s = _tm2_box(ly, top, boxes[4])          # OUTN: tap, [vertical], into the pin
        s.delete()
    _edit(out / r["gds"], bad, r["top"], cut)
    lv = run_lvs(bad, out / r["cdl"], r["top"], tmp_path / "lvs")
    assert not lv.match, lv.summary()


def test_planted_spacing_cut_drc(tile, tmp_path):
    """Spacing cut: the VSS TopMetal2 stub into the balun is drawn 1.0 um further left, 1.0 um
    from the OUTN TopMetal2 vertical (TM2.b 2.0 um) -> the kit TopMetal2 table must flag it."""
    import klayout.db as db
    from dutile import kit
    from dutile.signoff import run_drc
    spec, out, src, r = tile
    outn_vert = r["routes_boxes"][4]
    bad = tmp_path / f"{r['top']}.gds"

    def cut(ly, top):
        li = ly.layer(*kit.layer("TopMetal2"))
        # the VSS stub starts TM2.b right of the OUTN vertical; widen it 1 um to the left
        x = outn_vert[2] + 1.0
        stubs = [s for s in top.shapes(li).each()
                 if abs(s.dbox.left - (outn_vert[2] + 2.0)) < 1e-3 and s.dbox.bottom > outn_vert[1]
                 and s.dbox.top < outn_vert[3]]
        assert len(stubs) == 1, len(stubs)
        b = stubs[0].dbox
        top.shapes(li).insert(db.DBox(x, b.bottom, b.left + 0.5, b.top))
    _edit(out / r["gds"], bad, r["top"], cut)
    d = run_drc(bad, r["top"], tmp_path / "drc", tables=["topmetal2"])
    print(d.summary())
    assert d.violations.get("TM2.b", 0) >= 1, d.summary()


def test_planted_fill_removed_density(tile, tmp_path):
    """Density: the Activ/GatPoly fill instances are deleted from the built tile -> the kit
    density deck must report the global Activ and GatPoly minimum densities."""
    from dutile.signoff import run_drc
    spec, out, src, r = tile
    bad = tmp_path / f"{r['top']}.gds"

    def strip(ly, top):
        fc = ly.cell(f"{r['top']}_fill")
        names = {f"{r['top']}_fill_ag", f"{r['top']}_fill_a", f"{r['top']}_fill_a2",
                 f"{r['top']}_fill_g"}
        doomed = [i for i in fc.each_inst() if ly.cell(i.cell_index).name in names]
        assert doomed
        for i in doomed:
            i.delete()
    _edit(out / r["gds"], bad, r["top"], strip)
    d = run_drc(bad, r["top"], tmp_path / "drc", density_only=True)
    print(d.summary())
    assert d.violations.get("AFil.g", 0) == 1 and d.violations.get("GFil.g", 0) == 1, d.summary()


def test_planted_missing_antenna_diode(tile, tmp_path):
    """The kit antenna diode of decoder input RST_N deleted from the array cell inside the built,
    filled tile -> the kit antenna deck must report Ant.b (the tile was clean with it)."""
    import klayout.db as db
    from dutile.signoff import run_drc
    spec, out, src, r = tile
    aj = json.loads((Path(src["array_gds"]).parent / "array.json").read_text())
    net, x, y = next(t for t in aj["antenna_diodes"] if t[0] == "RST_N")
    bad = tmp_path / f"{r['top']}.gds"

    def strip(ly, top):
        ac = ly.cell(src["array_top"])
        p = db.DPoint(x, y)                          # array frame
        hit = [i for i in ac.each_inst()
               if ly.cell(i.cell_index).name.split("$")[0] == "dantenna" and i.dbbox().contains(p)]
        assert len(hit) == 1
        hit[0].delete()
    _edit(out / r["gds"], bad, r["top"], strip)
    d = run_drc(bad, r["top"], tmp_path / "ant", antenna_only=True)
    print(f"diode of {net} removed: {d.summary()}")
    assert d.violations.get("Ant.b_Metal4", 0) >= 1, d.summary()
