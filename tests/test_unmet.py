"""The unmet list (spec/unmet.yaml, dutile/unmet.py) and the rule that nothing else is skipped or
xfailed: the only expected failures in tests/ come through tests/unmet.py."""
from __future__ import annotations

import io
import re
import tokenize
from pathlib import Path

import pytest
import yaml

from dutile import spec as specmod
from dutile import unmet
from tests import unmet as unmet_marks

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
BANNED = {"skip", "skipif", "xfail", "importorskip"}


def _names(path: Path):
    """(line, name) of every NAME token of a Python file: code only, no strings or comments."""
    toks = tokenize.generate_tokens(io.StringIO(path.read_text()).readline)
    return [(t.start[0], t.string) for t in toks if t.type == tokenize.NAME]


def test_no_skip_or_xfail_outside_the_list():
    found = []
    for f in sorted(TESTS.rglob("*.py")):
        if f == TESTS / "unmet.py":
            continue
        found += [f"{f.relative_to(ROOT)}:{ln}: {n}" for ln, n in _names(f) if n in BANNED]
    assert not found, "skip/xfail outside tests/unmet.py:\n" + "\n".join(found)
    ini = (ROOT / "pytest.ini").read_text()
    assert "xfail_strict = true" in ini and "runxfail" not in ini


def test_scan_catches_a_planted_skip(tmp_path):
    """The scan itself: a skipif mark and an importorskip written into a test file are found."""
    f = tmp_path / "test_planted.py"
    f.write_text('import pytest\nnp = pytest.importorskip("numpy")\n'
                 '@pytest.mark.skipif(True, reason="tool missing")\ndef test_x():\n    "xfail in a string"\n')
    assert [n for _, n in _names(f) if n in BANNED] == ["importorskip", "skipif"]


def test_rows_are_well_formed_and_limits_come_from_the_spec():
    rows = unmet.load()
    assert rows, "the list is empty only when everything is built and met"
    spec = {**specmod.by_id(), **{b["id"]: b for b in specmod.load_benches()}}   # rows and bench limits
    raw = yaml.safe_load(unmet.UNMET_FILE.read_text())["rows"]
    for r, src in zip(rows, raw):
        assert "limit" not in src                      # never restated in the list
        if r["figure"] == unmet.NOT_BUILT:
            assert r["best"]["value"] is None and r["limit"] == "-"
        else:
            s = spec[r["figure"]]
            assert r["limit"] == f"{'>=' if s['sense'] == 'min' else '<='} {s['limit']:g}"
            # a listed figure fails its limit: its best value is past it
            assert specmod.margin(s, r["best"]["value"]) < 0, r["id"]
        assert re.fullmatch(r"[0-9a-f]{7,40}", str(r["best"]["commit"])), r["id"]
        for a in r["attempts"]:
            assert re.fullmatch(r"[0-9a-f]{7,40}", str(a["commit"])), r["id"]


def test_open_work_is_listed():
    """The rows the specification, issue 13 and issue 26 require while they are open: the next
    blocks, the sizes not characterised after extraction, and each size's 20-run Monte Carlo
    sign-off not run on the current cells."""
    ids = unmet.ids()
    for need in ("wilkinson", "branchline", "n4m2.postlayout", "n5m3.postlayout",
                 "n7m4.postlayout", "n8m5.postlayout", "n4m2.mc_signoff", "n5m3.mc_signoff",
                 "n7m4.mc_signoff", "n8m5.mc_signoff"):
        assert need in ids
    figs = {(r["figure"], r["corner"]) for r in unmet.load() if r["id"].startswith("tile.postlayout.")}
    # the balun the loops design on the admittance read as the key holds it (issue 36) misses
    # AM-PM at every corner, Pout at tt and the phase error at ff after extraction; the extracted
    # INL at ss is missed on CI's codes (0.530 LSB); HD2 at ss left the list (-25.14 dBc)
    assert {("ampm", "tt"), ("ampm", "ff"), ("ampm", "ss"), ("pout_fs", "tt"), ("phase_err", "ff"),
            ("inl", "ss")} <= figs


MC_RUNS_RE = re.compile(r"^## Monte Carlo \((\d+) runs?,", re.M)


def test_each_short_monte_carlo_datasheet_has_its_sign_off_row():
    """A committed datasheet (docs/datasheets/<size>.md) whose Monte Carlo has fewer runs than a
    sign-off's (characterise.stage.SIGNOFF_MC_RUNS) has its `<size>.mc_signoff` row, `not built`."""
    from dutile.characterise.stage import SIGNOFF_MC_RUNS
    rows = {r["id"]: r for r in unmet.load()}
    sheets = sorted((ROOT / "docs" / "datasheets").glob("n*m*.md"))
    assert sheets
    short = []
    for f in sheets:
        runs = [int(n) for n in MC_RUNS_RE.findall(f.read_text())]
        assert len(runs) == 1, f"{f}: no one '## Monte Carlo (K runs, ...' heading"
        if runs[0] < SIGNOFF_MC_RUNS:
            short.append(f.stem)
    assert short, "every committed datasheet ran a sign-off Monte Carlo"
    for size in short:
        r = rows.get(f"{size}.mc_signoff")
        assert r is not None and r["figure"] == unmet.NOT_BUILT, size


def _write(tmp_path, rows):
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"version": 1, "rows": rows}))
    return f


ROW = {"id": "x.ampm.tt", "block": "x", "figure": "ampm", "corner": "tt", "best":
       {"value": 6.0, "commit": "abcdef0", "date": "2026-12-17"}, "attempts": [], "out_of_reach": False}


@pytest.mark.parametrize("edit,msg", [
    (lambda r: r.pop("best"), "missing field best"),
    (lambda r: r.update(limit=5.0), "unknown field limit"),
    (lambda r: r.update(figure="nosuch"), "neither a spec row or bench id"),
    (lambda r: r.update(out_of_reach=True), "needs 3 recorded attempts"),
    (lambda r: r["best"].update(value=None), "needs a measured best value"),
])
def test_malformed_list_is_refused(tmp_path, edit, msg):
    r = {**ROW, "best": dict(ROW["best"])}
    edit(r)
    with pytest.raises(unmet.UnmetError, match=msg):
        unmet.load(_write(tmp_path, [r]))


def test_cli_prints_the_table_and_count(dutile):
    p = dutile("unmet")
    assert p.returncode == 0, p.stderr
    lines = p.stdout.strip().splitlines()
    n = len(unmet.load())
    assert lines[-1] == f"unmet: {n} rows"
    assert lines[0].startswith("| id | block | figure | corner | limit | best | attempts |")
    assert len([l for l in lines if l.startswith("| ")]) == n + 1


def test_release_refuses_and_names_the_rows(dutile, tmp_path):
    p = dutile("unmet", "--release")
    assert p.returncode == 1
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and "no release" in err[0]
    assert all(r["id"] in err[0] for r in unmet.load() if not r["out_of_reach"])
    # a list whose only row is out of reach (three attempts, analysis) lets a release through,
    # and still prints that row with its best figure
    att = [{"date": "2026-12-17", "commit": "abcdef0", "tried": f"try {i}", "result": "no"} for i in range(3)]
    f = _write(tmp_path, [{**ROW, "attempts": att, "out_of_reach": True, "analysis": "why not"}])
    p = dutile("unmet", "--release", "--file", str(f))
    assert p.returncode == 0, p.stderr
    assert "| x.ampm.tt |" in p.stdout and "6 deg" in p.stdout and "(out of reach)" in p.stdout
    # a malformed list: one line, exit 2
    p = dutile("unmet", "--file", str(_write(tmp_path, [{"id": "only"}])))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1


def test_marks_only_listed_ids():
    listed = next(iter(unmet.ids()))
    m = unmet_marks.unmet(listed)
    assert m.name == "xfail" and m.kwargs["strict"] is True
    assert unmet_marks.unmet("not.a.row").name == "unmet_met"


def test_make_release_refuses(tmp_path):
    """`make release` stops at the list (exit non-zero, the rows named) and tags nothing."""
    import subprocess
    tags = subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout
    p = subprocess.run(["make", "-s", "release"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    assert "no release" in p.stderr and "wilkinson" in p.stderr
    assert subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout == tags


# ---- the reader refuses a list it cannot read: one line, exit 2, never "0 rows" ----------------
def _rows_file(tmp_path, text: str) -> Path:
    f = tmp_path / "unmet.yaml"
    f.write_text(text)
    return f


def _truncated() -> str:
    """A two-row list cut after the second row's id line (the rest of that row lost)."""
    text = yaml.safe_dump({"version": 1, "rows": [ROW, {**ROW, "id": "y.ampm.ff"}]}, sort_keys=False)
    cut = text.index("- id: y.ampm.ff")
    return text[: text.index("\n", cut) + 1]


GARBLED = [
    ("no rows key", "version: 1\n", "has no `rows` key"),
    ("rows null", "version: 1\nrows:\n", "`rows` is empty (null), not a list"),
    ("rows a mapping", "version: 1\nrows: {id: x}\n", "`rows` is {'id': 'x'}, not a list"),
    ("rows a number", "version: 1\nrows: 0\n", "`rows` is 0, not a list"),
    ("section renamed", "version: 1\nrow:\n  - id: x\n", "has no `rows` key"),
    ("not a mapping", "- 1\n- 2\n", "is not a mapping with a `rows` list"),
    ("empty file", "", "is not a mapping with a `rows` list"),
    ("truncated", None, "row 2 (y.ampm.ff): missing field block"),
    ("word for a number", None, "row 1 (x.ampm.tt): a figure row needs a measured best value"),
    ("a NaN best", None, "row 1 (x.ampm.tt): a figure row needs a measured best value"),
    ("not YAML", "rows: [1\n", "cannot read the unmet list"),
]


@pytest.mark.parametrize("release", [False, True], ids=["print", "release"])
@pytest.mark.parametrize("case,text,msg", GARBLED, ids=[g[0] for g in GARBLED])
def test_cli_garbled_list_one_line(dutile, tmp_path, case, text, msg, release):
    """A list without its `rows`, with `rows` not a list, truncated, or with a word where the best
    figure stands: one line naming the file, exit 2 (a release is never allowed by it)."""
    if case == "truncated":
        text = _truncated()
    elif case == "word for a number":
        text = yaml.safe_dump({"version": 1, "rows": [{**ROW, "best": {**ROW["best"], "value": "much"}}]})
    elif case == "a NaN best":
        text = yaml.safe_dump({"version": 1, "rows": [{**ROW, "best": {**ROW["best"], "value": float("nan")}}]})
    f = _rows_file(tmp_path, text)
    p = dutile("unmet", *(["--release"] if release else []), "--file", str(f))
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stdout == "" and "unmet: 0 rows" not in p.stdout
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("dutile: error: ") and str(f) in err[0] and msg in err[0], p.stderr


@pytest.mark.parametrize("release", [False, True], ids=["print", "release"])
def test_cli_missing_list_one_line(dutile, tmp_path, release):
    f = tmp_path / "nosuch.yaml"
    p = dutile("unmet", *(["--release"] if release else []), "--file", str(f))
    assert p.returncode == 2 and p.stdout == ""
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and str(f) in err[0] and "cannot read the unmet list" in err[0], p.stderr


def test_cli_explicit_empty_list(dutile, tmp_path):
    """`rows: []` is the one empty list: 0 rows, and a release is allowed by it."""
    f = _rows_file(tmp_path, "version: 1\nrows: []\n")
    p = dutile("unmet", "--release", "--file", str(f))
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip().splitlines()[-1] == "unmet: 0 rows"
