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


# ---- just past and just inside the 1 % tolerance (issue 39; tests/fixtures/c-just-past) --------
# Each row of geomcheck.csv is one edit of a copy of the spiral stage's simulation netlist: the
# Ls or Rs element of one spiral subcircuit times the row's factor, then the check of the
# unedited GDS against it.
import csv  # noqa: E402
import re  # noqa: E402
from pathlib import Path  # noqa: E402

CASE = Path(__file__).resolve().parent / "fixtures" / "c-just-past"
GEOM_ROWS = list(csv.DictReader((CASE / "geomcheck.csv").open(newline="")))
VERDICT = {"pass": True, "fail": False}


def row_edit(what: str):
    """(element, factor) read from a row's edit ("the Ls element of one spiral subcircuit x
    1.011"), None for "none"; AssertionError for an edit that names no single element and factor."""
    if what == "none":
        return None
    el = set(re.findall(r"\b(Ls|Rs)\b", what))
    fac = re.findall(r"\bx (\d+(?:\.\d+)?)\b", what)
    assert len(el) == 1 and len(fac) == 1, f"geomcheck.csv: edit not read: {what!r}"
    return el.pop(), float(fac[0])


def first_spiral(text: str) -> str:
    """The first spiral subcircuit of a simulation netlist (its `* dutile-spiral name=` line)."""
    m = re.search(r"^\*\s*dutile-spiral\s+name=(\S+)", text, re.M)
    assert m, "no dutile-spiral subcircuit in the netlist"
    return m.group(1)


def scale_element(text: str, cell: str, element: str, factor: float) -> str:
    """`text` with the value of the `element` line (Ls or Rs) of subcircuit `cell` times `factor`;
    every other line as it was."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"no .subckt {cell}"
    body = m.group(1)
    e = list(re.finditer(rf"^({element}\s+\S+\s+\S+\s+)(\S+)\s*$", body, re.M))
    assert len(e) == 1, f"{len(e)} {element} lines in {cell}"
    v = float(e[0].group(2)) * factor
    new = body[:e[0].start(2)] + f"{v:.9e}" + body[e[0].end(2):]
    return text[:m.start(1)] + new + text[m.end(1):]


def _edited(net: Path, tmp_path: Path, row: dict):
    """(netlist path, edited cell or None, element, factor) of a row."""
    text = net.read_text()
    ed = row_edit(row["edit_of_the_spiral_simulation_netlist"])
    if ed is None:
        out = text
        cell = None
    else:
        cell = first_spiral(text)
        out = scale_element(text, cell, *ed)
        assert out != text
    p = tmp_path / f"{row['case']}_sim.cir"
    p.write_text(out)
    return p, cell, ed


def test_geomcheck_case_rows_read():
    assert [r["case"] for r in GEOM_ROWS][0] == "unedited" and len(GEOM_ROWS) == 6
    assert all(r["expected"] in VERDICT for r in GEOM_ROWS), GEOM_ROWS
    assert [row_edit(r["edit_of_the_spiral_simulation_netlist"]) for r in GEOM_ROWS] == [
        None, ("Ls", 1.011), ("Ls", 1.009), ("Ls", 0.989), ("Rs", 1.011), ("Rs", 0.991)]


@pytest.mark.parametrize("row", GEOM_ROWS, ids=[r["case"] for r in GEOM_ROWS])
def test_geomcheck_case_row(built, row, tmp_path):
    """The row's verdict; a failing row fails on the edited spiral alone, the others pass; the
    edited element differs from the drawn geometry by the row's factor (the unedited netlist
    holds Ls and Rs to better than 1e-5 of the GDS)."""
    gds, net = built
    p, cell, ed = _edited(net, tmp_path, row)
    rep = check.check(gds, p)
    assert rep.ok is VERDICT[row["expected"]], (row["case"], rep.text())
    assert len(rep.rows) == 4, rep.text()
    for r in rep.rows:
        for k in ("Ls", "Rs"):
            ratio = getattr(r, f"{k}_net") / getattr(r, f"{k}_gds")
            want = ed[1] if (ed and r.name == cell and ed[0] == k) else 1.0
            assert abs(ratio / want - 1) < 1e-5, (row["case"], r.name, k, ratio, want)
    bad = [r for r in rep.rows if not r.ok]
    if VERDICT[row["expected"]]:
        assert not bad
    else:
        assert [r.name for r in bad] == [cell] and f"{ed[0]} {abs(ed[1] - 1):.1%}" in bad[0].msg, rep.text()


def test_geomcheck_edges_catch_planted_ten_percent_tolerance(built, tmp_path):
    """A copy of dutile/spiral/check.py with a 10 % tolerance
    (tests/faults/geomcheck_tolerance_ten_percent.patch) gives another verdict than the case on
    its just-past rows, i.e. test_geomcheck_case_row fails with it."""
    from tests import faults
    bad = faults.module("geomcheck_tolerance_ten_percent", "dutile.spiral.check", "check.py")
    gds, net = built
    got = {}
    for row in GEOM_ROWS:
        p, _, _ = _edited(net, tmp_path, row)
        got[row["case"]] = "pass" if bad.check(gds, p).ok else "fail"
    wrong = [k for k in got if got[k] != {r["case"]: r["expected"] for r in GEOM_ROWS}[k]]
    assert wrong, f"with a 10 % tolerance every row still gives the case's verdict: {got}"
    print(f"planted 10 % tolerance: verdicts {got}; wrong on {wrong}")


# The sides the case leaves out, in the same form: Ls just inside below, Rs just past below and
# just inside above.
MORE_ROWS = [{"case": "ls_just_inside_low", "edit_of_the_spiral_simulation_netlist": "the same Ls x 0.991", "expected": "pass"},
             {"case": "rs_just_past_low", "edit_of_the_spiral_simulation_netlist": "the same Rs x 0.989", "expected": "fail"},
             {"case": "rs_just_inside_high", "edit_of_the_spiral_simulation_netlist": "the same Rs x 1.009", "expected": "pass"}]


@pytest.mark.parametrize("row", MORE_ROWS, ids=[r["case"] for r in MORE_ROWS])
def test_geomcheck_other_sides(built, row, tmp_path):
    test_geomcheck_case_row(built, row, tmp_path)
