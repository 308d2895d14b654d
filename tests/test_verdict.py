"""The verdict of a built size (dutile/verdict.py, run by `make` after `dutile build`) on small
build folders written here: stage records and reports shaped as the real stages write them
(dutile/*/stage.py, dutile/*/flow.py: stage.json, unitcell.json), results files in the
spec-check format (dutile/spec.py).  No simulation and no tool runs here.

Each case changes one thing of an all-pass folder: one row past its limit at one corner, listed
in an unmet list or not; one DRC or LVS failure per signing stage; a results file missing or
garbled; a stage that failed, did not finish or did not run."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from dutile import build as buildmod
from dutile import spec as specmod
from dutile import unmet as unmetmod
from dutile import verdict
from dutile.kit import ToolInterrupted
from dutile.params import make_spec
from tests.conftest import ROOT

SPEC = make_spec(6)
NAMES = [c.name for c in SPEC.corners]
ROWS = specmod.load()
PER_CORNER = [r for r in ROWS if r["per"] != specmod.LAYOUT]


def passing(row: dict) -> float:
    """A value inside the row's limit by a fifth of it (or 0.1 of the unit for a zero limit)."""
    lim = verdict.limit_of(row)
    d = abs(lim) * 0.2 or 0.1
    return lim + d if row["sense"] == "min" else lim - d


def results(mc_runs: int = 20) -> dict:
    fig = {}
    for r in PER_CORNER:
        v = passing(r)
        fig[r["id"]] = {"corners": {c: v for c in NAMES}}
        if r["monte_carlo"]:
            fig[r["id"]]["mc"] = {"n": mc_runs, "mean": v, "sigma": 0.0, "worst": v,
                                  "corner": "tt-typ-typ", "codes": 10}
    return {"figures": fig}


def stage_reports() -> dict:
    """{stage: stage.json} as the real stages return them (shapes read from a build of n6m4)."""
    return {
        "hand": {"figures": 10},
        "unitcell": {"cells": {"unit": "dutile_uc_unit_66p7u", "dummy": "dutile_uc_dummy_66p7u"},
                     "failing": [], "pitch_um": [9.17, 10.42]},
        "switch": {"cells": ["dutile_sw_i667_w1_c4", "dutile_sw_i667_w4"], "drc_clean": True,
                   "lvs_match": True, "datasheet_fails": 0},
        "decoder": {"top": "dut_dec_m4l2", "gds": "dut_dec_m4l2.gds", "cells": 348, "sim_codes": 64,
                    "drc": "clean", "lvs": "match"},
        "array": {"top": "dutile_array_n6m4_i667", "area_mm2": 0.1218, "drc_total": 0, "drc": {},
                  "lvs_match": True, "enable_map_errors": []},
        "spiral": {"spirals": 4, "geomcheck": "pass", "drc": "clean", "lvs": "match"},
        "balun": {"n_taps": 4, "area_mm2": 0.3265, "drc": "DRC balun: clean (full deck, no density)",
                  "drc_clean": True, "drc_violations": {}, "lvs": "LVS balun: match", "lvs_match": True},
        "tile": {"top": "dutile_tile_n6m4", "bbox_um": [938.15, 586.1], "area_mm2": 0.5498,
                 "area_limit_mm2": 0.6, "drc_total": 0, "drc": {}, "lvs_match": True},
        "array_netlist": {"netlist": "dutile_array_n6m4_i667.spice", "unit_instances": 63},
        "characterise": {"spec_ok": True, "datasheet": "datasheet.md",
                         "dropped": {"corners": [], "codes": [], "mc_runs": [], "sp": []}},
        "postlayout": {"spec_ok_after_extraction": True, "report": "postlayout.md"},
    }


def unitcell_signoff() -> dict:
    return {"signoff": {k: {"cell": f"dutile_uc_{k}_66p7u", "drc_total": 0, "drc": {},
                            "drc_summary": f"DRC dutile_uc_{k}_66p7u: clean (full deck, no density)",
                            "lvs_match": True, "lvs_summary": f"LVS dutile_uc_{k}_66p7u: match"}
                        for k in ("unit", "dummy", "edge_tb", "edge_lr", "corner", "ring")}}


def make_build(tmp_path: Path, record: bool = True) -> Path:
    """An all-pass build folder of n6m4, every stage in place (and its build record)."""
    root = tmp_path / "build" / SPEC.name
    for name, info in stage_reports().items():
        (root / name).mkdir(parents=True)
        (root / name / "stage.json").write_text(json.dumps(dict(info, seconds=1.0), indent=1))
    (root / "unitcell" / "unitcell.json").write_text(json.dumps(unitcell_signoff()))
    (root / "characterise" / "spec_results.json").write_text(json.dumps(results(), indent=1))
    ext = results()
    (root / "postlayout" / "results.json").write_text(json.dumps(ext, indent=1))
    if record:
        asked = buildmod.spec_dict(SPEC)
        for name in stage_reports():
            buildmod._note(root, name, status="ok", seconds=1.0, spec=asked)
    return root


def edit_json(path: Path, fn) -> None:
    d = json.loads(path.read_text())
    fn(d)
    path.write_text(json.dumps(d, indent=1))


def set_value(root: Path, view_file: str, fid: str, corner: str, value: float) -> None:
    edit_json(root / view_file, lambda d: d["figures"][fid]["corners"].__setitem__(corner, value))


def unmet_row(rid: str, block: str, figure: str, corner: str) -> dict:
    return {"id": rid, "block": block, "figure": figure, "corner": corner,
            "best": {"value": -8.59, "commit": "0000000", "date": "2026-12-17"},
            "attempts": [{"date": "2026-12-17", "commit": "0000000", "tried": "a test row",
                          "result": "-8.59"}], "out_of_reach": False}


def unmet_list(tmp_path: Path, rows: list[dict]) -> list[dict]:
    """Rows written to an unmet list and read back through dutile.unmet (validated as the real one)."""
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"version": 1, "rows": rows}, sort_keys=False))
    return unmetmod.load(f)


def table_line(v: verdict.Verdict, figure_id: str, view: str) -> str:
    fig = specmod.by_id(ROWS)[figure_id]["figure"]
    hits = [l for l in v.text.splitlines() if l.startswith(f"| {fig} |") and f"| {view} |" in l]
    assert len(hits) == 1, v.text
    return hits[0]


def cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


# ---- all pass ------------------------------------------------------------------------------
def test_all_pass(tmp_path, capsys):
    root = make_build(tmp_path)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert v.ok and v.failures == [], v.text
    assert v.text.startswith(f"# Verdict {SPEC.name}: PASS")
    for r in PER_CORNER:
        for view in ("schematic", "extracted"):
            line = cells(table_line(v, r["id"], view))
            assert line[7] == "PASS", line
            assert line[2] == f"{'>=' if r['sense'] == 'min' else '<='} {verdict.limit_of(r):g}"
    area = cells(table_line(v, "area", "layout"))
    assert area[4:8] == ["0.5498", "layout", "+0.0502", "PASS"], area
    for st in verdict.SIGNOFF:
        assert re.search(rf"^\| {st} \| clean[^|]* \| match[^|]* \| PASS \|$", v.text, re.M), st
    # the command: verdict.md written whole, the same text printed, exit 0, no temporary file left
    um = tmp_path / "empty_unmet.yaml"
    um.write_text("rows: []\n")
    rc = verdict.main(["--bits", "6", "--out", str(root), "--unmet", str(um)])
    out = capsys.readouterr().out
    assert rc == 0
    assert (root / "verdict.md").read_text() == out == \
        verdict.judge(SPEC, root, unmet_rows=[], unmet_name=str(um)).text
    assert f"the unmet list {um}." in out
    assert [p.name for p in root.iterdir() if p.name.startswith(".")] == []


def test_short_monte_carlo_is_not_a_signoff(tmp_path):
    """Fewer Monte Carlo runs than a sign-off's: the rows pass on those runs, and the verdict
    says plainly that it is not a sign-off of them (the list holds the sign-off not yet run)."""
    from dutile.characterise.stage import SIGNOFF_MC_RUNS
    root = make_build(tmp_path)
    (root / "characterise" / "spec_results.json").write_text(json.dumps(results(SIGNOFF_MC_RUNS - 1)))
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert f"Not a sign-off of the Monte Carlo rows: schematic: Monte Carlo of {SIGNOFF_MC_RUNS - 1} runs" in v.text
    assert "extracted: Monte Carlo" not in v.text.split("## Verdict")[1]
    assert "Not a sign-off" not in verdict.judge(SPEC, make_build(tmp_path / "full"), unmet_rows=[]).text


def test_every_row_of_the_specification_twice(tmp_path):
    """Each row measured per corner shows once schematic and once extracted; the layout row once."""
    v = verdict.judge(SPEC, make_build(tmp_path), unmet_rows=[])
    spec_part = v.text.split("## The specification")[1].split("Results read:")[0]
    body = [l for l in spec_part.splitlines() if l.startswith("| ") and not l.startswith("| Figure")]
    assert len(body) == 2 * len(PER_CORNER) + len(ROWS) - len(PER_CORNER)


# ---- one row failing: listed or not --------------------------------------------------------
S22_FF = ("characterise/spec_results.json", "s22", "ff-bcs-bcs", -8.59)


def test_failing_row_listed(tmp_path, capsys):
    root = make_build(tmp_path)
    set_value(root, *S22_FF)
    um = unmet_list(tmp_path, [unmet_row("n6m4.schematic.s22", "n6m4 array, schematic", "s22", "ff")])
    v = verdict.judge(SPEC, root, unmet_rows=um)
    line = cells(table_line(v, "s22", "schematic"))
    assert line[4:7] == ["-8.59", "ff-bcs-bcs", "-1.41"], line
    assert line[7].startswith("FAIL (listed") and line[8] == "n6m4.schematic.s22", line
    assert v.ok and v.failures == [], v.text
    assert cells(table_line(v, "s22", "extracted"))[7] == "PASS"
    rc = verdict.main(["--bits", "6", "--out", str(root), "--unmet", str(tmp_path / "unmet.yaml")])
    assert rc == 0 and "FAIL (listed" in capsys.readouterr().out


def test_failing_row_not_listed(tmp_path, capsys):
    root = make_build(tmp_path)
    set_value(root, *S22_FF)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    line = cells(table_line(v, "s22", "schematic"))
    assert line[7].startswith("FAIL (not listed") and "ff-bcs-bcs" in line[7], line
    assert not v.ok and v.failures == [f"schematic s22: {line[7]}"], v.failures
    um = tmp_path / "empty_unmet.yaml"
    um.write_text("rows: []\n")
    assert verdict.main(["--bits", "6", "--out", str(root), "--unmet", str(um)]) == 1
    assert "# Verdict n6m4: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("row", [
    unmet_row("n6m4.schematic.s22", "n6m4 array, schematic", "s22", "tt"),             # another corner
    unmet_row("n8m5.schematic.s22", "n8m5 array, schematic", "s22", "ff"),             # another size
    unmet_row("tile.postlayout.s22.ff", "n6m4 tile, extracted", "s22", "ff"),          # another view
    unmet_row("n6m4.schematic.hd2", "n6m4 array, schematic", "hd2", "ff"),             # another row
])
def test_failing_row_listed_elsewhere_is_not_listed(tmp_path, row):
    root = make_build(tmp_path)
    set_value(root, *S22_FF)
    v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, [row]))
    assert cells(table_line(v, "s22", "schematic"))[7].startswith("FAIL (not listed"), v.text
    assert not v.ok


def test_listed_row_missing_a_corner_is_not_listed(tmp_path):
    """A value that is not there is never a listed miss, even at a corner the list names."""
    root = make_build(tmp_path)
    edit_json(root / "characterise/spec_results.json",
              lambda d: d["figures"]["s22"]["corners"].pop("ff-bcs-bcs"))
    um = unmet_list(tmp_path, [unmet_row("n6m4.schematic.s22", "n6m4 array, schematic", "s22", "ff")])
    v = verdict.judge(SPEC, root, unmet_rows=um)
    res = cells(table_line(v, "s22", "schematic"))[7]
    assert res.startswith("FAIL (not listed") and "missing corner ff-bcs-bcs" in res, res
    assert not v.ok


def test_listed_row_failing_at_two_corners_needs_both(tmp_path):
    root = make_build(tmp_path)
    set_value(root, *S22_FF)
    set_value(root, "characterise/spec_results.json", "s22", "ss-wcs-wcs", -9.0)
    one = [unmet_row("n6m4.schematic.s22", "n6m4 array, schematic", "s22", "ff")]
    v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, one))
    assert cells(table_line(v, "s22", "schematic"))[7].startswith("FAIL (not listed at ss-wcs-wcs"), v.text
    both = one + [unmet_row("n6m4.schematic.s22.ss", "n6m4 array, schematic", "s22", "ss")]
    v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, both))
    assert cells(table_line(v, "s22", "schematic"))[7].startswith("FAIL (listed"), v.text
    assert v.ok


def test_monte_carlo_miss_listed_by_mc(tmp_path):
    root = make_build(tmp_path)
    edit_json(root / "characterise/spec_results.json",
              lambda d: d["figures"]["inl"]["mc"].update(worst=0.62))
    tt = [unmet_row("n6m4.schematic.inl", "n6m4 array, schematic", "inl", "tt")]
    v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, tt))
    assert cells(table_line(v, "inl", "schematic"))[7].startswith("FAIL (not listed at MC worst"), v.text
    mc = [unmet_row("n6m4.schematic.inl", "n6m4 array, schematic", "inl", "tt (MC worst)")]
    v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, mc))
    assert cells(table_line(v, "inl", "schematic"))[7].startswith("FAIL (listed"), v.text


def test_listed_row_that_passes_is_shown(tmp_path):
    um = unmet_list(tmp_path, [unmet_row("n6m4.schematic.s22", "n6m4 array, schematic", "s22", "ff")])
    v = verdict.judge(SPEC, make_build(tmp_path), unmet_rows=um)
    assert cells(table_line(v, "s22", "schematic"))[7] == "PASS (still listed)"
    assert v.ok


# ---- worst corner and margin: both orders, both senses -------------------------------------
@pytest.mark.parametrize("fid,a,b", [("s22", -12.0, -11.0), ("pout_fs", -2.0, -1.0), ("ampm", 2.0, 4.0)])
def test_worst_corner_both_orders(tmp_path, fid, a, b):
    row = specmod.by_id(ROWS)[fid]
    worse = b if row["sense"] == "max" else a
    for first, second in ((a, b), (b, a)):
        root = make_build(tmp_path / f"{first}")
        set_value(root, "characterise/spec_results.json", fid, NAMES[0], first)
        for c in NAMES[1:]:
            set_value(root, "characterise/spec_results.json", fid, c, second)
        v = verdict.judge(SPEC, root, unmet_rows=[])
        line = cells(table_line(v, fid, "schematic"))
        at = NAMES[0] if first == worse else NAMES[1]
        assert float(line[4]) == worse and line[5] == at, line
        assert float(line[6]) == pytest.approx(specmod.margin(row, worse)), line


# ---- DRC and LVS ---------------------------------------------------------------------------
def _unit_drc(root):
    edit_json(root / "unitcell/unitcell.json", lambda d: d["signoff"]["edge_lr"].update(drc_total=2))


def _unit_lvs(root):
    edit_json(root / "unitcell/unitcell.json", lambda d: d["signoff"]["ring"].update(lvs_match=False))


def _stage(name, **kw):
    return lambda root: edit_json(root / name / "stage.json", lambda d: d.update(kw))


DRC_FAILS = {
    "unitcell": _unit_drc,
    "switch": _stage("switch", drc_clean=False),
    "decoder": _stage("decoder", drc="2 violations"),
    "array": _stage("array", drc_total=1, drc={"M1.b": 1}),
    "spiral": _stage("spiral", drc="TM2.a: 1"),
    "balun": _stage("balun", drc_clean=False, drc="DRC balun: 1 violation"),
    "tile": _stage("tile", drc_total=3, drc={"M3.d": 3}),
}
LVS_FAILS = {
    "unitcell": _unit_lvs,
    "switch": _stage("switch", lvs_match=False),
    "decoder": _stage("decoder", lvs="MISMATCH"),
    "array": _stage("array", lvs_match=False),
    "spiral": _stage("spiral", lvs="MISMATCH"),
    "balun": _stage("balun", lvs_match=False),
    "tile": _stage("tile", lvs_match=False),
}


@pytest.mark.parametrize("stage", sorted(DRC_FAILS))
def test_drc_failure_is_a_fail(tmp_path, stage):
    root = make_build(tmp_path)
    DRC_FAILS[stage](root)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok
    assert [f for f in v.failures] == [next(f for f in v.failures if f.startswith(f"{stage}: DRC "))], v.failures
    assert re.search(rf"^\| {stage} \| .* \| FAIL \|$", v.text, re.M)
    assert verdict.main(["--bits", "6", "--out", str(root), "--unmet", str(_empty(tmp_path))]) == 1


@pytest.mark.parametrize("stage", sorted(LVS_FAILS))
def test_lvs_mismatch_is_a_fail(tmp_path, stage):
    root = make_build(tmp_path)
    LVS_FAILS[stage](root)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok
    assert len(v.failures) == 1 and v.failures[0].startswith(f"{stage}: LVS "), v.failures
    assert "MISMATCH" in v.failures[0], v.failures
    assert verdict.main(["--bits", "6", "--out", str(root), "--unmet", str(_empty(tmp_path))]) == 1


@pytest.mark.parametrize("stage,key", [("switch", "lvs_match"), ("array", "drc_total"), ("tile", "lvs_match"),
                                       ("decoder", "drc"), ("balun", "drc_clean"), ("spiral", "lvs")])
def test_drc_lvs_not_reported_is_a_fail(tmp_path, stage, key):
    """A stage report without its DRC or LVS figure (or with it as null) is never clean."""
    for how in ("drop", "null"):
        root = make_build(tmp_path / how)
        edit_json(root / stage / "stage.json", (lambda d: d.pop(key)) if how == "drop" else
                  (lambda d: d.__setitem__(key, None)))
        v = verdict.judge(SPEC, root, unmet_rows=[])
        assert not v.ok and len(v.failures) == 1 and "not reported" in v.failures[0], v.failures


def test_drc_count_not_a_number_is_a_fail(tmp_path):
    root = make_build(tmp_path)
    _stage("tile", drc_total="0")(root)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert v.failures == ["tile: DRC drc_total = '0', not a count"], v.failures


def test_unitcell_signoff_missing_is_a_fail(tmp_path):
    root = make_build(tmp_path)
    (root / "unitcell" / "unitcell.json").unlink()
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok and [f.split(":")[0] for f in v.failures] == ["unitcell", "unitcell"], v.failures


def _empty(tmp_path: Path) -> Path:
    f = tmp_path / "empty_unmet.yaml"
    f.write_text("rows: []\n")
    return f


# ---- results files: missing, garbled -------------------------------------------------------
def test_missing_results_file_is_a_fail(tmp_path, capsys):
    root = make_build(tmp_path)
    (root / "postlayout" / "results.json").unlink()
    v = verdict.judge(SPEC, root, unmet_rows=[])
    for r in PER_CORNER:
        assert cells(table_line(v, r["id"], "extracted"))[7].startswith("FAIL"), r["id"]
        assert cells(table_line(v, r["id"], "schematic"))[7] == "PASS"
    want = f"results file {root / 'postlayout' / 'results.json'} not found"
    assert v.failures == [f"extracted: not judged: {want}"], v.failures
    assert verdict.main(["--bits", "6", "--out", str(root), "--unmet", str(_empty(tmp_path))]) == 1


@pytest.mark.parametrize("text,msg", [
    ('{"figures": {', "is not valid JSON"),
    ('{"figures": {"s22": {"corners": {"tt-typ-typ": "high"}}}}', "corner tt-typ-typ is 'high', not a number"),
    ('{"figures": [1, 2]}', "'figures' is a list, not a mapping"),
    ("", "is not valid JSON"),
])
def test_garbled_results_file_is_a_fail(tmp_path, text, msg):
    root = make_build(tmp_path)
    (root / "characterise" / "spec_results.json").write_text(text)
    um = unmet_list(tmp_path, [unmet_row("n6m4.schematic.s22", "n6m4 array, schematic", "s22", "ff")])
    v = verdict.judge(SPEC, root, unmet_rows=um)
    for r in PER_CORNER:
        assert cells(table_line(v, r["id"], "schematic"))[7].startswith("FAIL (not judged"), r["id"]
    assert len(v.failures) == 1 and v.failures[0].startswith("schematic: not judged: results file") \
        and msg in v.failures[0], v.failures


def test_row_missing_from_results_is_a_fail(tmp_path):
    root = make_build(tmp_path)
    edit_json(root / "postlayout/results.json", lambda d: d["figures"].pop("hd2"))
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert v.failures == ["extracted hd2: FAIL (not listed: missing)"], v.failures


def test_area_not_reported_is_a_fail(tmp_path):
    root = make_build(tmp_path)
    edit_json(root / "tile/stage.json", lambda d: d.pop("area_mm2"))
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok and len(v.failures) == 1 and "area_mm2 is None, not a number" in v.failures[0]


def test_area_past_limit_is_a_fail(tmp_path):
    root = make_build(tmp_path)
    lim = verdict.limit_of(specmod.by_id(ROWS)["area"])
    _stage("tile", area_mm2=lim + 0.0001)(root)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert v.failures == [f"layout area: {cells(table_line(v, 'area', 'layout'))[7]}"]
    assert cells(table_line(v, "area", "layout"))[7].startswith("FAIL (not listed")
    _stage("tile", area_mm2=lim)(root)
    assert verdict.judge(SPEC, root, unmet_rows=[]).ok


# ---- stages that did not run, failed or did not finish -------------------------------------
def test_stage_not_run_is_a_fail(tmp_path):
    root = make_build(tmp_path, record=False)
    import shutil
    shutil.rmtree(root / "postlayout")
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok
    assert v.failures[0] == f"stage postlayout: did not run (no {root / 'postlayout' / 'stage.json'})"
    assert v.failures[1].startswith("extracted: not judged: stage postlayout did not run"), v.failures
    assert len(v.failures) == 2


def test_failed_stage_keeps_old_output_but_is_a_fail(tmp_path, monkeypatch):
    """A stage that fails in `dutile build` leaves its previous (clean) output in place; the build
    record says it failed, and the verdict judges none of that output."""
    root = make_build(tmp_path)

    def tile(spec, out):
        raise RuntimeError("tile n6m4: DRC 3 violations; LVS match")

    real = list(buildmod.STAGES)
    monkeypatch.setattr(buildmod, "STAGES", [(n, tile if n == "tile" else f) for n, f in real])
    with pytest.raises(RuntimeError):
        buildmod.build(SPEC, root, only=["tile"])
    assert json.loads((root / "tile" / "stage.json").read_text())["drc_total"] == 0   # the old output
    assert buildmod.read_record(root)["tile"]["status"] == "failed"
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok
    assert "stage tile: failed in its last run: tile n6m4: DRC 3 violations; LVS match" in v.failures
    assert re.search(r"^\| tile \| - \| - \| FAIL \(stage failed", v.text, re.M)
    assert cells(table_line(v, "area", "layout"))[7].startswith("FAIL")
    assert [p.name for p in root.iterdir() if p.name.startswith(".")] == []


def test_build_records_each_stage(tmp_path, monkeypatch):
    root = tmp_path / "n6m4"
    monkeypatch.setattr(buildmod, "STAGES", [("hand", lambda spec, out: {"figures": 1})])
    buildmod.build(SPEC, root)
    rec = buildmod.read_record(root)
    assert rec["hand"]["status"] == "ok" and rec["hand"]["spec"] == buildmod.spec_dict(SPEC)
    assert rec["hand"]["pid"] == os.getpid()


@pytest.mark.parametrize("exc", [KeyboardInterrupt, lambda: ToolInterrupted("ngspice interrupted")])
def test_interrupted_stage_writes_no_record(tmp_path, monkeypatch, exc):
    """A stage ended by a signal, or whose tool was stopped from outside, leaves the build folder
    as it was (tests/test_cli.py sends the real signals)."""
    root = tmp_path / "n6m4"

    def hand(spec, out):
        raise exc()

    monkeypatch.setattr(buildmod, "STAGES", [("hand", hand)])
    with pytest.raises((KeyboardInterrupt, ToolInterrupted)):
        buildmod.build(SPEC, root)
    assert list(root.iterdir()) == []


@pytest.mark.parametrize("entry,msg", [
    ({"status": "failed", "error": "characterise: no corner collected"},
     "failed in its last run: characterise: no corner collected"),
    ({"status": "running"}, "build record status 'running', not ok"),
    ({"status": "ok", "spec": dict(buildmod.spec_dict(SPEC), corners=["tt-typ-typ"])},
     "built for another spec (corners tt-typ-typ)"),
    ({"status": "ok", "spec": dict(buildmod.spec_dict(SPEC), iunit=70e-6)}, "built for another spec (iunit"),
])
def test_stage_record_not_ok_is_a_fail(tmp_path, entry, msg):
    root = make_build(tmp_path)
    buildmod._note(root, "characterise", **entry)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok and v.failures[0].startswith("stage characterise: ") and msg in v.failures[0], v.failures
    assert all(cells(table_line(v, r["id"], "schematic"))[7].startswith("FAIL") for r in PER_CORNER)


def test_garbled_build_record_is_a_fail(tmp_path):
    root = make_build(tmp_path)
    (root / "build.json").write_text('{"stages": ')
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert not v.ok and v.failures[0].startswith(f"build record {root / 'build.json'} cannot be read")


def test_partial_collect_is_a_fail(tmp_path):
    root = make_build(tmp_path)
    _stage("characterise", dropped={"corners": [{"corner": "ss-wcs-wcs", "reason": "no output"}],
                                    "codes": [], "mc_runs": [], "sp": []})(root)
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert v.failures and v.failures[0].startswith("schematic: not judged:") and "partial collect" in v.failures[0]


# ---- the command -----------------------------------------------------------------------------
def test_no_build_folder_one_line(tmp_path):
    r = subprocess.run([sys.executable, "-m", "dutile.verdict", "--bits", "6", "--out", str(tmp_path / "none")],
                       capture_output=True, text=True, cwd=ROOT,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert r.returncode == 2 and r.stdout == ""
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "no build folder" in lines[0] and str(tmp_path / "none") in lines[0], r.stderr


def test_garbled_unmet_list_one_line(tmp_path, capsys):
    root = make_build(tmp_path)
    bad = tmp_path / "unmet.yaml"
    bad.write_text("rows:\n")
    assert verdict.main(["--bits", "6", "--out", str(root), "--unmet", str(bad)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "not a list" in err[0], err
    assert not (root / "verdict.md").exists()


def test_make_ends_with_the_verdict():
    """`make` (the default target) runs the verdict after the build, also after a failed build,
    and exits with the build's status, else the verdict's."""
    mk = (ROOT / "Makefile").read_text()
    recipe = mk.split("\ndefault:", 1)[1].split("\n\n", 1)[0]
    assert recipe.index("$(DUTILE) build") < recipe.index("-m dutile.verdict")
    assert "|| rc=$$?" in recipe and "exit $$rc" in recipe


def test_missing_monte_carlo_listed_by_the_views_not_built_row(tmp_path):
    """A row that fails only as missing Monte Carlo is listed through the view's `not built`
    Monte Carlo row of the unmet list (n6m4.postlayout.mismatch), never through another view's
    or size's; a value past the limit beside it still needs its own row."""
    root = make_build(tmp_path)
    edit_json(root / "postlayout/results.json", lambda d: d["figures"]["inl"].pop("mc"))
    nb = {"id": "n6m4.postlayout.mismatch", "block": "n6m4 tile after extraction, Monte Carlo (mismatch libraries)",
          "figure": "not built", "corner": "tt", "best": {"value": None, "commit": "0000000", "date": "2026-12-17"},
          "attempts": [], "out_of_reach": False}
    v = verdict.judge(SPEC, root, unmet_rows=[])
    assert cells(table_line(v, "inl", "extracted"))[7].startswith("FAIL (not listed: missing Monte Carlo"), v.text
    assert not v.ok
    v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, [nb]))
    line = cells(table_line(v, "inl", "extracted"))
    assert line[7].startswith("FAIL (listed: missing Monte Carlo") and line[8] == "n6m4.postlayout.mismatch", line
    assert v.ok, v.failures
    for other in (dict(nb, id="n8m5.postlayout.mismatch", block="n8m5 tile after extraction, Monte Carlo"),
                  dict(nb, id="n6m4.schematic.mismatch", block="n6m4 array, schematic, Monte Carlo")):
        v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, [other]))
        assert cells(table_line(v, "inl", "extracted"))[7].startswith("FAIL (not listed"), v.text
    set_value(root, "postlayout/results.json", "inl", "tt-typ-typ", 0.62)
    v = verdict.judge(SPEC, root, unmet_rows=unmet_list(tmp_path, [nb]))
    assert cells(table_line(v, "inl", "extracted"))[7].startswith("FAIL (not listed at tt-typ-typ"), v.text
