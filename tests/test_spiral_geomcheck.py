"""Geometry-versus-model check on real built GDS files, with planted faults in the GDS."""
import klayout.db as db
import pytest

from dutile import kit
from dutile.spiral import check
from dutile.spiral.geometry import SpiralGeom
from dutile.spiral.layout import draw_spiral

CELL = "spirals_3"    # the 12 nH spiral of the build stage (8 turns at 2.5 GHz)


@pytest.fixture(scope="module")
def stage_dir(tmp_path_factory):
    """The `spiral` build stage (default size, 2.5 GHz); its DRC/LVS is left to
    test_spiral_signoff (same drawing code), so this fixture stays quick."""
    from dutile.params import make_spec
    from dutile.spiral.flow import stage
    root = tmp_path_factory.mktemp("build") / "spiral"
    root.mkdir()
    stage(make_spec("6", None, None, "2.5G", "50", "typ"), root, signoff=False)
    return root


@pytest.fixture
def built(stage_dir, tmp_path):
    import shutil
    gds = tmp_path / "spirals.gds"
    shutil.copy(stage_dir / "spirals.gds", gds)
    return gds, stage_dir / "spirals_sim.cir"


def _geom(gds):
    f = [x for x in check.find_spirals(gds) if x.cell == CELL][0]
    return f.geom


def _metal(ly, name):
    return ly.layer(*kit.layer(name))


def test_clean_build_passes(built):
    rep = check.check(*built)
    assert rep.ok, rep.text()
    assert len(rep.rows) == 4


def test_one_turn_removed_from_gds_fails(built):
    gds, net = built
    ly = db.Layout()
    ly.read(str(gds))
    G = _geom(gds)
    assert G.turns == 8
    cell = ly.cell(CELL)
    for n in ("TopMetal2", "TopMetal1", "TopVia2"):
        cell.shapes(_metal(ly, n)).clear()
    # redraw the same cell with one turn fewer (same d_out, w, s): the netlist is not touched
    tmp = kit.new_layout()
    c7 = draw_spiral(tmp, SpiralGeom(G.d_out, G.w, G.s, G.turns - 1), "x")
    for n in ("TopMetal2", "TopMetal1", "TopVia2"):
        cell.shapes(_metal(ly, n)).insert(c7.shapes(tmp.layer(*kit.layer(n))))
    ly.write(str(gds))
    rep = check.check(gds, net)
    bad = [r for r in rep.rows if not r.ok]
    assert not rep.ok and [r.name for r in bad] == [CELL], rep.text()
    assert "Ls" in bad[0].msg and "turns=7" in bad[0].geom


def test_inner_turn_cut_out_of_gds_fails(built):
    gds, net = built
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(CELL)
    li = _metal(ly, "TopMetal2")
    r = db.Region(cell.shapes(li))
    hole = db.Region(db.DBox(-60, -60, 60, 60).to_itype(ly.dbu))
    cell.shapes(li).clear()
    cell.shapes(li).insert(r - hole)
    ly.write(str(gds))
    rep = check.check(gds, net)
    assert not rep.ok and [r.name for r in rep.rows if not r.ok] == [CELL], rep.text()


def test_missing_model_fails(built, tmp_path):
    gds, _ = built
    other = tmp_path / "other.cir"
    other.write_text("* no spirals\n.subckt foo a b\nR1 a b 1\n.ends\n")
    rep = check.check(gds, other)
    assert not rep.ok and all("no model subcircuit" in r.msg for r in rep.rows) and len(rep.rows) == 4


def test_cli_exit_status(built):
    from dutile.cli import main
    assert main(["geomcheck", str(built[0]), str(built[1])]) == 0
    assert main(["geomcheck", str(built[0]) + ".missing", str(built[1])]) == 2


def _netlist_with(net, tmp_path, old, new):
    text = net.read_text()
    assert old in text
    out = tmp_path / "garbled_sim.cir"
    out.write_text(text.replace(old, new))
    return out


def test_missing_model_frequency_fails_with_one_line(built, tmp_path):
    """A spiral subcircuit whose `* dutile-spiral` line has no f=: Rs cannot be recomputed, the
    check raises one line naming the netlist (no frequency is assumed)."""
    import re
    gds, net = built
    f = re.search(r"^\*\s*dutile-spiral name=\S+ .*?( f=\S+)", net.read_text(), re.M).group(1)
    other = _netlist_with(net, tmp_path, f, "")
    with pytest.raises(ValueError) as e:
        check.check(gds, other)
    s = str(e.value)
    assert "\n" not in s and str(other) in s and "no model frequency" in s and "no f=" in s, s
    from dutile.cli import main
    assert main(["geomcheck", str(gds), str(other)]) == 2


def test_garbled_model_frequency_fails_with_one_line(built, tmp_path):
    import re
    gds, net = built
    f = re.search(r"^\*\s*dutile-spiral name=\S+ .*?( f=\S+)", net.read_text(), re.M).group(1)
    other = _netlist_with(net, tmp_path, f, " f=2.5GHz")
    with pytest.raises(ValueError) as e:
        check.check(gds, other)
    s = str(e.value)
    assert "\n" not in s and str(other) in s and "'2.5GHz' is not a number" in s, s
    other = _netlist_with(net, tmp_path, f, " f=0")
    with pytest.raises(ValueError) as e:
        check.check(gds, other)
    assert "no model frequency" in str(e.value) and "f=0" in str(e.value), str(e.value)


def test_unreadable_gds_fails_with_one_line(built, tmp_path):
    gds, net = built
    bad = tmp_path / "truncated.gds"
    bad.write_bytes(gds.read_bytes()[:1000])
    with pytest.raises(ValueError) as e:
        check.check(bad, net)
    s = str(e.value)
    assert "\n" not in s and str(bad) in s and "not a readable GDS" in s, s
