"""Array layout sign-off (issue 6): real GDS from dutile.array.layout with the routed stdcell
decoder merged in (dutile.decoder flow run by the array flow), the kit's full KLayout DRC deck
(no density) and kit LVS against dutile.array.lvs (decoder CDL included), the decoder-to-cell
wiring traced on the GDS against the switching order, Magic LEF read back by OpenROAD with
every pin, and planted faults that edit the built GDS with klayout.db.

Short form: N = 6, the default size (its build is shared with the post-layout and tile tests,
tests/conftest.py array_n6); the planted faults edit copies of it.  Long form
(tests/test_array_layout_sizes.py): N = 4..8 and two extra splits at N = 6."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from dutile.decoder.gen import DecoderSpec
from dutile.params import make_spec


CASES = json.loads((Path(__file__).parent / "cases" / "array_layout.json").read_text())


def _spec(case):
    return make_spec(case["bits"], msb=case.get("msb"), iunit=case.get("iunit"))


@pytest.fixture(scope="module")
def built(tmp_path_factory, array_n6):
    """The short cases: the default size from the test session's shared build (conftest.array_n6),
    the others built here."""
    from dutile.array import flow
    res = {array_n6[0].name: array_n6}
    for case in CASES["short"]:
        s = _spec(case)
        if s.name not in res:
            out = tmp_path_factory.mktemp(s.name)
            res[s.name] = (s, out, flow.run(s, out))
    return res


@pytest.mark.parametrize("name", [f"n{c['bits']}m{make_spec(c['bits'], c.get('msb')).msb}" for c in CASES["short"]])
def test_signoff(built, name):
    s, out, r = built[name]
    print(f"{name}: {r['bbox_um']} um, area {r['area_mm2']} mm2, cells {r['counts']}, "
          f"DRC {r['drc_total']}, LVS {'match' if r['lvs_match'] else 'MISMATCH'}, s {r['step_seconds']}")
    assert r["drc_total"] == 0 and r["lvs_match"]
    # the kit antenna deck ran in the sign-off (its log), clean: one kit antenna diode per
    # decoder input, in layout and in the LVS view
    assert any("Ant.b" in f.read_text() for f in (out / "drc").glob("*antenna*.log"))
    dec_in = DecoderSpec(s.msb, s.lsb).inputs
    assert sorted(n for n, _, _ in r["antenna_diodes"]) == sorted(dec_in)
    dl = [l.split() for l in (out / r["cdl"]).read_text().splitlines() if l.startswith("Dant_")]
    assert sorted(f[2] for f in dl) == sorted(dec_in) and {f[1] for f in dl} == {"VSS"}
    assert {f[3] for f in dl} == {"dantenna"}
    rows, cols = s.matrix_shape()
    K = s.unary_weight
    nr, nc = rows + (1 if s.lsb else 0), cols * K
    assert r["counts"]["unit"] == s.n_unary * K + 2 ** s.lsb - 1
    assert r["counts"]["unit"] + r["counts"]["dummy"] == (nr + 2) * (nc + 2)
    assert r["counts"]["corner"] == 4
    assert r["area_mm2"] <= 0.6
    # ports: OUTP OUTN VDD VSS IREF LO LOB + the decoder inputs; the enables are internal
    dec = DecoderSpec(s.msb, s.lsb)
    assert sorted(r["pins"]) == sorted(["OUTP", "OUTN", "VDD", "VSS", "IREF", "LO", "LOB"] + dec.inputs)
    assert r["enable_map_errors"] == []
    cdl = (out / r["cdl"]).read_text()
    # our own cells flat (only M / R cards in the top), the decoder as its routed CDL with the
    # kit stdcell CDL included (stdcells only through the digital flow)
    assert cdl.count("sg13_lv_nmos") > 0
    top = cdl[cdl.index(f".SUBCKT {r['top']} "):]
    calls = [l for l in top.splitlines() if l[:1] in "Xx"]
    assert len(calls) == 1 and calls[0].split()[-1] == dec.name
    assert f".SUBCKT {dec.name} " in cdl and "sg13g2_stdcell.cdl" in cdl
    for j in range(s.n_unary):
        assert f" EN_T{j} " in f" {calls[0]} "
    # the simulation view's bias-branch devices are in the LVS view
    for dev in ("Mxb_rs", "Mxb_rc", "Mxb_cs", "Mxb_p1", "Mxb_p2", "Mxb_vc", "Mxb_cn", "Mxb_cc"):
        assert dev + " " in cdl


@pytest.mark.parametrize("name", [f"n{c['bits']}m{make_spec(c['bits'], c.get('msb')).msb}" for c in CASES["short"]])
def test_merged_lef_reads_in_openroad_with_all_pins(built, name):
    """The Magic LEF of the merged array (decoder included) reads in OpenROAD: macro at the
    GDS size, every port of the LVS view a pin, none more."""
    from dutile.array import flow
    s, out, r = built[name]
    lef = flow.read_lef_openroad(out / r["lef"], r["top"], out / "lef_read_test")
    print(f"{name}: OpenROAD macro {lef['width_um']} x {lef['height_um']} um, {lef['pins']} pins "
          f"{lef['pin_layers']}")
    want = ["OUTP", "OUTN", "VDD", "VSS", "IREF", "LO", "LOB"] + DecoderSpec(s.msb, s.lsb).inputs
    assert sorted(lef["pin_layers"]) == sorted(want) and lef["pins"] == len(want)
    assert lef["width_um"] == pytest.approx(r["bbox_um"][0], abs=0.01)
    assert lef["height_um"] == pytest.approx(r["bbox_um"][1], abs=0.01)
    assert lef["pin_layers"]["OUTP"] == "TopMetal1" and lef["pin_layers"]["CLK"] == "Metal4"


def test_planted_swapped_enable_routes_caught_by_wiring_check(built, tmp_path):
    """T[0] and T[1] re-routed to each other's switch cell in the GDS (channel verticals,
    Via3 and Metal4 horizontals moved): kit LVS still matches (unary cells are the same
    circuit), the GDS wiring trace against the switching order must fail."""
    import klayout.db as db
    from dutile import kit
    from dutile.array import layout, lvs, wiring
    from dutile.signoff import run_lvs
    s, out, r = built["n6m4"]
    a = layout.build(s, tmp_path, decoder=out / "decoder")
    assert wiring.check(s, wiring.enable_map(a.gds, a.top, a.decoder.name)) == []
    ly = db.Layout()
    ly.read(str(a.gds))
    top = ly.cell(a.top)
    G = lambda v: int(round(v * 200)) * 5
    L = {n: ly.layer(*kit.layer(n)) for n in ("Metal3", "Via3", "Metal4")}
    ox, oy = a.decoder.origin
    xstub = ox + a.decoder.size[0] + 1.3            # Via3 of the pin stubs, right of the decoder
    c0, c1 = a.cells[0], a.cells[1]
    yp = [oy + (a.decoder.pins[f"T[{k}]"][1] + a.decoder.pins[f"T[{k}]"][3]) / 2 for k in (0, 1)]

    def erase_at(layer, x, y):
        hit = [sh for sh in top.shapes(L[layer]).each() if sh.box.contains(db.Point(G(x), G(y)))]
        assert hit, (layer, x, y)
        for sh in hit:
            top.shapes(L[layer]).erase(sh)

    def put(layer, x0, y0, x1, y1):
        top.shapes(L[layer]).insert(db.Box(G(min(x0, x1)), G(min(y0, y1)), G(max(x0, x1)), G(max(y0, y1))))

    for c, y in ((c0, yp[0]), (c1, yp[1])):
        erase_at("Via3", c._en_x, y)                  # its channel via
        erase_at("Metal4", xstub + 0.5, y)            # its Metal4 horizontal
        erase_at("Metal4", c._en_x, y)
        erase_at("Metal3", c._en_x, y)                # its channel vertical and pad
    for c, y_to in ((c0, yp[1]), (c1, yp[0])):
        b = a.switch_pins[c.weight]["EN"]
        ye = c.sw_origin[1] + (b[1] + b[3]) / 2
        x = c._en_x
        put("Metal3", x - 0.15, ye, x + 0.15, y_to)
        put("Metal3", x - 0.2, y_to - 0.2, x + 0.2, y_to + 0.2)
        put("Via3", x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)
        put("Metal4", x - 0.2, y_to - 0.2, x + 0.2, y_to + 0.2)
        put("Metal4", x - 0.15, y_to - 0.15, xstub, y_to + 0.15)
    bad = tmp_path / "swapped.gds"
    ly.write(str(bad))
    errs = wiring.check(s, wiring.enable_map(bad, a.top, a.decoder.name))
    cdl = lvs.write(a, tmp_path / "ref.cdl")
    lv = run_lvs(bad, cdl, a.top, tmp_path / "lvs_swapped")
    print(f"swapped T[0]/T[1] routes: wiring check {len(errs)} errors {errs}; {lv.summary()}")
    assert len(errs) == 2 and errs[0].startswith("T[0]") and errs[1].startswith("T[1]")
    assert lv.match        # why the wiring check exists: LVS is blind to the swap


def test_planted_drain_short_fails_lvs(built, tmp_path):
    """Cell r*'s OUTP switch drain re-wired to OUTN (its OUTP track extension removed, a Metal2
    bridge from its OUTP track to its OUTN track added): LVS must fail."""
    import klayout.db as db
    from dutile import kit
    from dutile.array import layout, lvs
    from dutile.signoff import run_lvs
    s, out, r = built["n6m4"]
    a = layout.build(s, tmp_path, decoder=out / "decoder")     # the merged GDS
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
    s, out, r = built["n6m4"]
    gds = out / r["gds"]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(r["top"])
    tm = ly.layer(*kit.layer("TopMetal1"))
    # the two output buses: the TopMetal1 boxes under the OUTP / OUTN labels (the decoder's
    # supply pads are TopMetal1 too)
    tl = ly.layer(*kit.layer("TopMetal1", "text"))
    lab = [db.Point(sh.text.x, sh.text.y) for sh in top.shapes(tl).each()
           if sh.is_text() and sh.text_string in ("OUTP", "OUTN")]
    assert len(lab) == 2
    xs = sorted({sh.box.left for sh in top.shapes(tm).each()
                 if sh.is_box() and any(sh.box.contains(p) for p in lab)})
    boxes = [sh for sh in top.shapes(tm).each() if sh.is_box() and sh.box.left in xs]
    assert len(xs) == 2 and (xs[1] - xs[0]) / 1000 == pytest.approx(layout.TM_W + layout.TM_S)
    for sh in boxes:
        if sh.box.left == xs[1]:
            sh.box = sh.box.moved(db.Vector(-1000, 0))
    bad = tmp_path / "fault.gds"
    ly.write(str(bad))
    d = run_drc(bad, r["top"], tmp_path / "drc", tables=["topmetal1"])   # the TopMetal1 rule table
    print(d.summary())
    assert d.violations.get("TM1.b", 0) >= 1


def test_planted_missing_antenna_diode_fails_antenna_deck(built, tmp_path):
    """The kit antenna diode of one decoder input (M[0]) deleted from the built N = 6 GDS: the
    kit antenna deck must report Ant.b for the gates of that net (its Metal4 riser to the
    array's top edge is over the kit's Ant.b ratio without a diode; at N = 4 the riser is
    short enough to pass without one); the unedited GDS was clean in the sign-off
    (test_signoff)."""
    import klayout.db as db
    from dutile.signoff import run_drc
    s, out, r = built["n6m4"]
    net, x, y = next(t for t in r["antenna_diodes"] if t[0] == "M[0]")
    ly = db.Layout()
    ly.read(str(out / r["gds"]))
    top = ly.cell(r["top"])
    p = db.DPoint(x, y)
    hit = [i for i in top.each_inst()
           if ly.cell(i.cell_index).name.split("$")[0] == "dantenna" and i.dbbox().contains(p)]
    assert len(hit) == 1
    hit[0].delete()
    bad = tmp_path / "no_diode.gds"
    ly.write(str(bad))
    d = run_drc(bad, r["top"], tmp_path / "ant", antenna_only=True)
    print(f"diode of {net} removed: {d.summary()}")
    assert d.violations.get("Ant.b_Metal4", 0) >= 1
    assert set(d.violations) <= {f"Ant.b_{m}" for m in ("Metal4", "Metal5", "TopMetal1", "TopMetal2")}


def test_column_slots_keep_the_mean_lo_delay_flat():
    """order.column_slots: a permutation of the unary slots; under its own top-fed line model
    the mean delay of T[0..k-1] stays within 1/4 of the column's delay spread for every k
    from 7 unary cells up (3 cells cannot: one cell alone is not the mean), where stacking
    T[j] in slot j drifts by more than 1/3 of it."""
    from dutile.array.order import column_slots
    for nu, nb in ((3, 2), (7, 2), (15, 2), (15, 3), (7, 3), (31, 1), (31, 3)):
        sl = column_slots(nu, nb)
        assert sorted(sl) == list(range(nu))
        L = nu + nb
        dl = [(L - i - nb) * (L + i + nb) for i in range(nu)]   # x (2L - x), x = L - i - nb
        spread = max(dl) - min(dl)
        drift = lambda pos: (max(sum(dl[p] for p in pos[:k]) / k for k in range(1, nu + 1))
                             - min(sum(dl[p] for p in pos[:k]) / k for k in range(1, nu + 1)))
        assert drift(sl) <= (spread / 4 if nu >= 7 else drift(list(range(nu)))), (nu, nb)
        assert drift(list(range(nu))) > spread / 3

