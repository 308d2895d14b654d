"""Geometry-versus-model check on real built GDS files, with planted faults in the GDS."""
import klayout.db as db
import pytest

from dutile import kit
from dutile.spiral import check, flow
from dutile.spiral.geometry import SpiralGeom
from dutile.spiral.layout import draw_spiral

G = SpiralGeom(207.36, 6.0, 2.0, 8.0)


@pytest.fixture
def built(tmp_path):
    gds, _, _ = flow.write(G, tmp_path)
    return gds, tmp_path / "spiral_sim.cir"


def _metal(ly, name):
    return ly.layer(*kit.layer(name))


def test_clean_build_passes(built):
    rep = check.check(*built)
    assert rep.ok, rep.text()
    assert rep.rows[0].geom == str(G)


def test_one_turn_removed_from_gds_fails(built):
    gds, net = built
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell("spiral")
    for n in ("TopMetal2", "TopMetal1", "TopVia2"):
        cell.shapes(_metal(ly, n)).clear()
    # redraw the same cell with one turn fewer (same d_out, w, s): the netlist is not touched
    tmp = kit.new_layout()
    c7 = draw_spiral(tmp, SpiralGeom(G.d_out, G.w, G.s, G.turns - 1), "x")
    for n in ("TopMetal2", "TopMetal1", "TopVia2"):
        cell.shapes(_metal(ly, n)).insert(c7.shapes(tmp.layer(*kit.layer(n))))
    ly.write(str(gds))
    rep = check.check(gds, net)
    assert not rep.ok
    assert rep.rows[0].name == "spiral" and "Ls" in rep.rows[0].msg, rep.text()
    assert "turns=7" in rep.rows[0].geom


def test_inner_turn_cut_out_of_gds_fails(built):
    gds, net = built
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell("spiral")
    li = _metal(ly, "TopMetal2")
    r = db.Region(cell.shapes(li))
    hole = db.Region(db.DBox(-60, -60, 60, 60).to_itype(ly.dbu))
    cell.shapes(li).clear()
    cell.shapes(li).insert(r - hole)
    ly.write(str(gds))
    rep = check.check(gds, net)
    assert not rep.ok and rep.rows[0].name == "spiral", rep.text()


def test_missing_model_fails(built, tmp_path):
    gds, _ = built
    other = tmp_path / "other.cir"
    other.write_text("* no spirals\n.subckt foo a b\nR1 a b 1\n.ends\n")
    rep = check.check(gds, other)
    assert not rep.ok and "no model subcircuit" in rep.rows[0].msg


def test_cli_exit_status(built):
    from dutile.cli import main
    assert main(["geomcheck", str(built[0]), str(built[1])]) == 0
    assert main(["geomcheck", str(built[0]) + ".missing", str(built[1])]) == 2
