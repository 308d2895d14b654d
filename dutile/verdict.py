"""The verdict of one built size: every row of the specification, the stages and their DRC/LVS.

    python -m dutile.verdict --bits 6 [--msb M] [--iunit I] [--flo F] [--rload R]
        [--corners default] [--out build/n6m4] [--unmet spec/unmet.yaml]

`make` runs it after `dutile build`.  It reads the build folder and writes
build/<size>/verdict.md, prints it, and exits 0 when the size is signed off with only listed
misses, 1 otherwise, 2 on bad input (one line).  What it holds:

* stages: every stage of dutile.build.STAGES ran and its last run that ended is `ok` in
  build/<size>/build.json (a stage folder without a record counts when its stage.json is
  there), for the spec and corner set judged.  A stage that failed or never ran is a FAIL line,
  and the output an earlier run left in its folder is not judged;
* DRC and LVS of the stages that sign off, as each reports them (SIGNOFF below);
* each row of spec/spec.yaml (`figures`) measured per corner, twice: schematic (the
  characterise stage's spec_results.json) and extracted (the postlayout stage's results.json),
  judged by dutile.spec.check over the corner set of the build; a row measured on the layout
  (`per: layout`, the tile area) from the stage that reports it (LAYOUT_SOURCES);
* for each failing row, the rows of spec/unmet.yaml that touch it: the same spec row id
  (`figure`), the size named in the unmet row's id or block, the view named in its id
  (schematic; postlayout or extracted) or else in its block.  A failing row is `FAIL (listed)`
  when every corner it fails at is named by one of those rows' `corner` (tt/ff/ss for
  tt-typ-typ/ff-bcs-bcs/ss-wcs-wcs as in dutile.kit.SHORTHAND, a full corner name, a CAP-RES
  pair such as wcs-wcs, MC for the Monte Carlo terms); a listed row does not by itself fail the
  verdict.  A value that is missing, or any other reason the checker gives, is never listed.

A missing or garbled results file fails each row of its view with one line; nothing that
cannot be read is a pass.  A Monte Carlo shorter than a sign-off's (SIGNOFF_MC_RUNS of
dutile/characterise/stage.py) is said plainly: its rows pass on those runs only.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import secrets
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import build as buildmod
from . import kit
from . import spec as specmod
from . import unmet as unmetmod
from .characterise.stage import SIGNOFF_MC_RUNS
from .params import DacSpec, make_spec

VERDICT = "verdict.md"
# (view, stage, results file in the stage folder) of the rows measured per corner
VIEWS = (("schematic", "characterise", "spec_results.json"),
         ("extracted", "postlayout", "results.json"))
# spec row id of a `per: layout` row -> (stage, key of its stage.json)
LAYOUT_SOURCES = {"area": ("tile", "area_mm2")}
VIEW_WORDS = {"schematic": ("schematic",), "extracted": ("postlayout", "extracted")}


def limit_of(row: dict):
    """A row's limit (spec/spec.yaml `limit`; dutile.spec refuses a row without it)."""
    return row["limit"]


# ---- stages ---------------------------------------------------------------------------------
def _spec_differs(asked: dict, got) -> str | None:
    """The first field in which a stage's recorded spec differs from the verdict's, or None."""
    if not isinstance(got, dict):
        return None
    for k, v in asked.items():
        g = got.get(k)
        if k == "corners":
            if sorted(g or []) != sorted(v):
                return f"corners {', '.join(g or []) or 'none'}"
        elif g != v:
            return f"{k} {g!r}"
    return None


def stage_status(root: Path, name: str, record: dict, asked: dict) -> tuple[bool, str, dict | None]:
    """(its last run is judged, one-line status, its stage.json or None)."""
    rec = record.get(name)
    sj = root / name / "stage.json"
    if rec is not None:
        st = rec.get("status")
        if st == "failed":
            return False, f"failed in its last run: {rec.get('error', '?')}", None
        if st != "ok":
            return False, f"build record status {st!r}, not ok", None
        other = _spec_differs(asked, rec.get("spec"))
        if other:
            return False, f"built for another spec ({other})", None
    if not sj.is_file():
        return False, f"did not run (no {sj})", None
    try:
        info = json.loads(sj.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        return False, f"{sj} cannot be read: {(str(e).splitlines() or [type(e).__name__])[0]}", None
    if not isinstance(info, dict):
        return False, f"{sj} is not a mapping", None
    secs = info.get("seconds")
    return True, (f"ran ({secs} s)" if secs is not None else "ran") + ("" if rec else ", no build record"), info


# ---- DRC and LVS as each stage reports them -------------------------------------------------
def _flag(info: dict, key: str, kind: str, where: str) -> tuple[bool, str]:
    """One stage figure: kind `true` (True passes), `zero` (an integer count, 0 passes), or a
    word (`clean`, `match`) that must be that word.  Anything else fails, naming it."""
    if key not in info or info[key] is None:
        return False, f"not reported ({key} missing from {where})"
    v = info[key]
    if kind == "true":
        return (True, "yes") if v is True else (False, f"{key} = {v!r}")
    if kind == "zero":
        if isinstance(v, bool) or not isinstance(v, int):
            return False, f"{key} = {v!r}, not a count"
        return (True, "0 violations") if v == 0 else (False, f"{v} violations")
    return (True, kind) if v == kind else (False, f"{key} = {str(v)[:80]!r}")


def _unitcell(root: Path, info: dict) -> tuple[tuple[bool, str], tuple[bool, str]]:
    f = root / "unitcell" / "unitcell.json"
    try:
        so = json.loads(f.read_text()).get("signoff")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, AttributeError) as e:
        bad = (False, f"{f} cannot be read: {(str(e).splitlines() or [type(e).__name__])[0]}")
        return bad, bad
    if not isinstance(so, dict) or not so or not all(isinstance(s, dict) for s in so.values()):
        bad = (False, f"not reported ({f} has no signoff per cell)")
        return bad, bad
    drc = [(k, _drc_word(*_flag(s, "drc_total", "zero", f.name))) for k, s in so.items()]
    lvs = [(k, _lvs_word(*_flag(s, "lvs_match", "true", f.name))) for k, s in so.items()]

    def one(rows, good):
        bad = [f"{k}: {t}" for k, (ok, t) in rows if not ok]
        return (False, "; ".join(bad)) if bad else (True, f"{good} ({len(rows)} cells)")
    return one(drc, "clean"), one(lvs, "match")


def _lvs_word(ok: bool, t: str) -> tuple[bool, str]:
    return (True, "match") if ok else (False, "MISMATCH" if t.endswith("False") else t)


def _drc_word(ok: bool, t: str) -> tuple[bool, str]:
    return (True, "clean") if ok else (False, t)


# stage -> (DRC, LVS) from its stage.json (and files beside it)
SIGNOFF = {
    "unitcell": _unitcell,
    "switch": lambda root, i: (_drc_word(*_flag(i, "drc_clean", "true", "stage.json")),
                               _lvs_word(*_flag(i, "lvs_match", "true", "stage.json"))),
    "decoder": lambda root, i: (_flag(i, "drc", "clean", "stage.json"), _flag(i, "lvs", "match", "stage.json")),
    "array": lambda root, i: (_drc_word(*_flag(i, "drc_total", "zero", "stage.json")),
                              _lvs_word(*_flag(i, "lvs_match", "true", "stage.json"))),
    "spiral": lambda root, i: (_flag(i, "drc", "clean", "stage.json"), _flag(i, "lvs", "match", "stage.json")),
    "balun": lambda root, i: (_drc_word(*_flag(i, "drc_clean", "true", "stage.json")),
                              _lvs_word(*_flag(i, "lvs_match", "true", "stage.json"))),
    "tile": lambda root, i: (_drc_word(*_flag(i, "drc_total", "zero", "stage.json")),
                             _lvs_word(*_flag(i, "lvs_match", "true", "stage.json"))),
}


# ---- the unmet list -------------------------------------------------------------------------
def _words(text: str) -> set[str]:
    return set(re.split(r"[^0-9A-Za-z_]+", text))


def touching(unmet_rows: list[dict], fid: str, size: str, view: str) -> list[dict]:
    """The unmet rows of spec row `fid` for `size` in `view` (schematic, extracted, layout)."""
    out = []
    for u in unmet_rows:
        if u.get("figure") != fid:
            continue
        idw, blw = _words(str(u["id"])), _words(str(u.get("block", "")))
        if size not in idw | blw:
            continue
        if view in VIEW_WORDS:
            named = [v for v, ws in VIEW_WORDS.items() if idw & set(ws)] or \
                    [v for v, ws in VIEW_WORDS.items() if blw & set(ws)]
            if view not in named:
                continue
        out.append(u)
    return out


MISSING_MC = specmod.MISSING_MC


def mc_not_built(unmet_rows: list[dict], size: str, view: str) -> list[dict]:
    """The `not built` rows of the unmet list that hold this size's Monte Carlo in this view
    (the size and the view named in the row's id or block as in `touching`, and `mismatch` or
    `Monte Carlo` in them): a row that fails only as missing Monte Carlo is listed through them."""
    out = []
    for u in unmet_rows:
        if u.get("figure") != unmetmod.NOT_BUILT:
            continue
        text = f"{u['id']} {u.get('block', '')}"
        idw, blw = _words(str(u["id"])), _words(str(u.get("block", "")))
        if size not in idw | blw or not re.search(r"\bmismatch\b|Monte Carlo", text):
            continue
        named = [v for v, ws in VIEW_WORDS.items() if idw & set(ws)] or \
                [v for v, ws in VIEW_WORDS.items() if blw & set(ws)]
        if view in named:
            out.append(u)
    return out


def covers(corner_field, item: str) -> bool:
    """Whether an unmet row's `corner` names the judged item: a corner name, or `MC ...`."""
    f = str(corner_field)
    if item.startswith("MC"):
        return re.search(r"\bMC\b|Monte Carlo", f) is not None
    if re.search(rf"(?<![\w-]){re.escape(item)}(?![\w-])", f):
        return True
    parts = tuple(item.split("-"))
    if len(parts) != 3:
        return False
    for short, full in kit.SHORTHAND.items():
        if full == parts and re.search(rf"(?<![\w-]){short}(?![\w-])", f):
            return True
    return re.search(rf"(?<![\w-]){parts[1]}-{parts[2]}(?![\w-])", f) is not None


# ---- spec rows ------------------------------------------------------------------------------
@dataclass
class Row:
    fid: str
    figure: str
    unit: str
    limit: str
    view: str
    worst: str = "-"
    at: str = "-"
    margin: str = "-"
    result: str = "FAIL"
    unmet: list = field(default_factory=list)
    fails_verdict: bool = True
    whole: str | None = None       # the one line that failed the row's whole view


def _limit_text(row: dict) -> str:
    return f"{'>=' if row['sense'] == 'min' else '<='} {limit_of(row):g}"


def judge_row(row: dict, path: Path, res: dict, names: list[str], unmet_rows: list[dict],
              size: str, view: str) -> Row:
    """One spec row against one results file (already read: `res`, read_results' mapping)."""
    r = Row(row["id"], row["figure"], row["unit"], _limit_text(row), view)
    ok, _ = specmod.check([row], path, names)
    f = res.get(row["id"])
    if f:
        vals, why = specmod._judge(row, f, names)          # the checker's own list of judged values
    else:
        vals, why = [], ["missing"]
    past = []
    if vals:
        w = specmod.worst(row, [v for _, v in vals])
        r.at = next(c for c, v in vals if v == w)
        r.worst, r.margin = specmod._fmt(row, w), specmod._fmt(row, specmod.margin(row, w), "+")
        past = [c for c, v in vals if specmod.margin(row, v) < 0]
    r.unmet = touching(unmet_rows, row["id"], size, view)
    reasons = list(why) + ([f"past the limit at {', '.join(past)}"] if past else [])
    if ok:
        r.result, r.fails_verdict = "PASS" + (" (still listed)" if r.unmet else ""), False
        return r
    if not reasons:
        reasons = ["the checker's FAIL"]
        why = reasons
    # a value past the limit is listed only by a row of this figure (its corner names it)
    uncovered = [c for c in past if not any(covers(u["corner"], c) for u in r.unmet)]
    if why and set(why) == {MISSING_MC}:          # the view's Monte Carlo listed as not built
        mc_rows = mc_not_built(unmet_rows, size, view)
        if mc_rows:
            r.unmet = r.unmet + [u for u in mc_rows if u not in r.unmet]
            why = []
    if r.unmet and not why and not uncovered:
        r.result, r.fails_verdict = f"FAIL (listed: {'; '.join(reasons)})", False
    else:
        at = f" at {', '.join(uncovered)}" if r.unmet and not why else ""
        r.result = f"FAIL (not listed{at}: {'; '.join(reasons)})"
    return r


def _all_fail(rows: list[dict], view: str, line: str, unmet_rows, size) -> list[Row]:
    """Every row of a view that could not be judged: FAIL, with the one line that says why."""
    return [Row(r["id"], r["figure"], r["unit"], _limit_text(r), view,
                result="FAIL (not judged: see Results read)", whole=line,
                unmet=touching(unmet_rows, r["id"], size, view)) for r in rows]


def judge_view(rows: list[dict], path: Path, names: list[str], unmet_rows, size: str,
               view: str) -> tuple[list[Row], str | None, str, list[int]]:
    """(rows judged, the one line that failed the whole view or None, Monte Carlo note, the run
    counts of the Monte Carlo blocks of the `monte_carlo` rows)."""
    try:
        res = specmod.read_results(path)
    except specmod.ResultsError as e:
        line = str(e).splitlines()[0]
        return _all_fail(rows, view, line, unmet_rows, size), line, "", []
    mcs = sorted({(f["mc"]["n"], str(f["mc"].get("corner", "?"))) for f in res.values() if f.get("mc")})
    note = ("Monte Carlo: " + "; ".join(f"{n} runs at {c}" for n, c in mcs)) if mcs else "no Monte Carlo"
    ns = [res[r["id"]]["mc"]["n"] for r in rows if r["monte_carlo"] and (res.get(r["id"]) or {}).get("mc")]
    return [judge_row(r, path, res, names, unmet_rows, size, view) for r in rows], None, note, ns


def judge_layout(rows: list[dict], root: Path, infos: dict, status: dict, unmet_rows, size: str,
                 tmp: Path) -> list[Row]:
    out = []
    for r in rows:
        src = LAYOUT_SOURCES.get(r["id"])
        if src is None:
            out += _all_fail([r], "layout", f"{r['id']}: no stage reports this row", unmet_rows, size)
            continue
        stage, key = src
        if infos.get(stage) is None:
            line = f"{r['id']}: stage {stage} {status.get(stage, 'is not a stage of this build')}"
            out += _all_fail([r], "layout", line, unmet_rows, size)
            continue
        v = infos[stage].get(key)
        f = tmp / f"{r['id']}.json"
        f.write_text(json.dumps({"figures": {r["id"]: {"corners": {specmod.LAYOUT: v}}}}))
        try:
            res = specmod.read_results(f)
        except specmod.ResultsError:
            out += _all_fail([r], "layout", f"{r['id']}: {key} is {v!r}, not a number "
                                             f"({root / stage / 'stage.json'})", unmet_rows, size)
            continue
        out.append(judge_row(r, f, res, [specmod.LAYOUT], unmet_rows, size, "layout"))
    return out


# ---- the verdict ----------------------------------------------------------------------------
@dataclass
class Verdict:
    size: str
    ok: bool
    text: str
    failures: list[str]      # one line each: what fails the verdict


def judge(spec: DacSpec, root: Path, rows: list[dict] | None = None,
          unmet_rows: list[dict] | None = None, unmet_name: str = "spec/unmet.yaml") -> Verdict:
    """The verdict of the build folder `root` for `spec` (its corner set is the one judged);
    `unmet_rows` as dutile.unmet.load gives them (default: spec/unmet.yaml), `unmet_name` the
    file they were read from."""
    root = Path(root)
    rows = specmod.load() if rows is None else rows
    unmet_rows = unmetmod.load() if unmet_rows is None else unmet_rows
    names = [c.name for c in spec.corners]
    size = spec.name
    asked = buildmod.spec_dict(spec)
    fails: list[str] = []
    try:
        record = buildmod.read_record(root)
        rec_line = None
    except ValueError as e:
        record, rec_line = {}, str(e)
        fails.append(rec_line)

    status, infos = {}, {}
    for name in buildmod.stage_names():
        ok, line, info = stage_status(root, name, record, asked)
        status[name], infos[name] = line, info
        if not ok:
            fails.append(f"stage {name}: {line}")

    so_lines = []
    for name, fn in SIGNOFF.items():
        if name not in status:
            continue
        if infos[name] is None:
            so_lines.append(f"| {name} | - | - | FAIL (stage {status[name]}) |")
            fails.append(f"{name}: DRC/LVS not judged: stage {status[name]}")
            continue
        (dok, dtxt), (lok, ltxt) = fn(root, infos[name])
        so_lines.append(f"| {name} | {dtxt} | {ltxt} | {'PASS' if dok and lok else 'FAIL'} |")
        if not dok:
            fails.append(f"{name}: DRC {dtxt}")
        if not lok:
            fails.append(f"{name}: LVS {ltxt}")

    per_corner = [r for r in rows if r["per"] != specmod.LAYOUT]
    judged: list[Row] = []
    notes, short = [], []
    for view, stage, fname in VIEWS:
        path = root / stage / fname
        if infos.get(stage) is None:
            line = f"stage {stage} {status.get(stage, 'is not a stage of this build')}"
            judged += _all_fail(per_corner, view, line, unmet_rows, size)
            notes.append(f"- {view}: FAIL, {line}")
            continue
        if stage == "characterise" and any((infos[stage].get("dropped") or {}).values()):
            line = f"{path}: a partial collect (stage.json `dropped`), not every corner, code and run"
            judged += _all_fail(per_corner, view, line, unmet_rows, size)
            notes.append(f"- {view}: FAIL, {line}")
            continue
        got, line, note, ns = judge_view(per_corner, path, names, unmet_rows, size, view)
        judged += got
        if ns and min(ns) < SIGNOFF_MC_RUNS:
            short.append(f"{view}: Monte Carlo of {min(ns)} runs")
        notes.append(f"- {view}: {path}" + (f": FAIL, {line}" if line else f" ({note})"))
    with tempfile.TemporaryDirectory(prefix="dutile_verdict_") as tmp:
        judged += judge_layout([r for r in rows if r["per"] == specmod.LAYOUT], root, infos, status,
                               unmet_rows, size, Path(tmp))
    order = {r["id"]: i for i, r in enumerate(rows)}
    judged.sort(key=lambda j: order[j.fid])
    for j in judged:
        if j.whole is None and j.fails_verdict:
            fails.append(f"{j.view} {j.fid}: {j.result}")
    for view, whole in dict.fromkeys((j.view, j.whole) for j in judged if j.whole is not None):
        fails.append(f"{view}: not judged: {whole}")

    ok = not fails
    L = [f"# Verdict {size}: {'PASS' if ok else 'FAIL'}", "",
         f"Build folder {root}; corners {', '.join(names)}; the specification spec/spec.yaml, the "
         f"unmet list {unmet_name}.  Written by `python -m dutile.verdict` (dutile/verdict.py "
         "says how each part is judged).", "",
         "## Stages", "", "| stage | last run |", "|---|---|"]
    L += [f"| {n} | {status[n]} |" for n in status]
    if rec_line:
        L += ["", f"Build record: {rec_line}"]
    L += ["", "## DRC and LVS", "", "| stage | DRC | LVS | result |", "|---|---|---|---|"] + so_lines
    L += ["", "## The specification", "", "| Figure | Unit | Limit | View | Worst | At | Margin | Result | Unmet rows |",
          "|---|---|---|---|---|---|---|---|---|"]
    for j in judged:
        L.append(f"| {j.figure} | {j.unit} | {j.limit} | {j.view} | {j.worst} | {j.at} | {j.margin} | "
                 f"{j.result} | {', '.join(u['id'] for u in j.unmet) or '-'} |")
    L += ["", "Results read:"] + notes + ["- layout: " + ", ".join(
        f"{fid} from {root / st / 'stage.json'} `{k}`" for fid, (st, k) in LAYOUT_SOURCES.items())]
    L += [f"- layout: FAIL, {j.whole}" for j in judged if j.view == "layout" and j.whole is not None]
    listed = [j for j in judged if j.result.startswith("FAIL (listed")]
    L += ["", "## Verdict", ""]
    if short:
        L.append(f"Not a sign-off of the Monte Carlo rows: {'; '.join(short)}; a sign-off takes "
                 f"{SIGNOFF_MC_RUNS} runs or more (dutile/characterise/stage.py SIGNOFF_MC_RUNS). "
                 "Their PASS holds for these runs only.")
    if listed:
        L.append(f"Failing and listed in {unmet_name} (these do not fail the verdict): "
                 + ", ".join(f"{j.view} {j.fid}" for j in listed) + ".")
    if ok:
        L.append(f"PASS: every stage ran, DRC clean and LVS match, every row of the specification "
                 f"passes{' or is listed' if listed else ''}.")
    else:
        L.append(f"FAIL ({len(fails)}):")
        L += [f"- {x}" for x in fails]
    return Verdict(size, ok, "\n".join(L) + "\n", fails)


def write(root: Path, v: Verdict) -> Path:
    """build/<size>/verdict.md, replaced whole (a temporary file renamed over it)."""
    out = Path(root) / VERDICT
    tmp = Path(root) / f".{VERDICT}.tmp-{os.getpid()}-{secrets.token_hex(4)}"
    try:
        tmp.write_text(v.text)
        os.replace(tmp, out)
    finally:
        tmp.unlink(missing_ok=True)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dutile.verdict",
                                 description="the verdict of one built size (build/<size>/verdict.md)")
    ap.add_argument("--bits", default="6")
    ap.add_argument("--msb", default=None)
    ap.add_argument("--iunit", default=None)
    ap.add_argument("--flo", default="2.5G")
    ap.add_argument("--rload", default="50")
    ap.add_argument("--corners", default="default", help="the corner set the build was asked for")
    ap.add_argument("--out", default=None, help="build folder (default build/n<N>m<M>)")
    ap.add_argument("--unmet", default=None, help="the unmet list (default spec/unmet.yaml)")
    a = ap.parse_args(argv)
    try:
        spec = make_spec(a.bits, a.msb, a.iunit, a.flo, a.rload, a.corners)
        root = Path(a.out) if a.out else Path("build") / spec.name
        if not root.is_dir():
            raise ValueError(f"no build folder {root}: run `dutile build` for {spec.name} first")
        um = unmetmod.load(Path(a.unmet)) if a.unmet else unmetmod.load()
        v = judge(spec, root, unmet_rows=um, unmet_name=a.unmet or "spec/unmet.yaml")
        write(root, v)
    except (ValueError, OSError, kit.KitError) as e:
        print(f"dutile verdict: error: {(str(e).splitlines() or [type(e).__name__])[0]}", file=sys.stderr)
        return 2
    print(v.text, end="", flush=True)
    return 0 if v.ok else 1


if __name__ == "__main__":
    sys.exit(main())
