"""The unmet list (spec/unmet.yaml): every figure not yet met and everything of the
specification not yet built, in one committed file.  `dutile unmet` prints it; `make test`
prints it after the CI summary; `make release` refuses while it holds a row that is not shown
out of reach.  A file without its `rows` list is refused (one line), never read as empty.

A row:
  id            unique dotted name, e.g. tile.postlayout.ampm.tt (the name tests use)
  block         what it is about (block, size, view)
  figure        a spec row id of spec/spec.yaml (a row or a bench limit), or `not built`
  corner        corner name(s) or `-`
  best          {value, commit, date[, note]}: the best measured figure (value null when not built)
  attempts      [{date, commit, tried, result}, ...]
  out_of_reach  true only with three recorded attempts and an `analysis` paragraph
The limit is never written here: it is read from spec/spec.yaml by the figure id.
"""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from . import spec as specmod

UNMET_FILE = Path(__file__).resolve().parent.parent / "spec" / "unmet.yaml"
NOT_BUILT = "not built"
FIELDS = ("id", "block", "figure", "corner", "best", "attempts", "out_of_reach")
OPTIONAL = ("analysis", "issue", "note")
MIN_ATTEMPTS_OUT_OF_REACH = 3


class UnmetError(ValueError):
    """A malformed unmet list; str() is one line naming the file, the row and the field."""


def _fail(path: Path, where: str, what: str):
    raise UnmetError(f"{path}: {where}: {what}")


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def load(path: Path = UNMET_FILE) -> list[dict]:
    """The rows, validated, each with `limit` and `unit` filled in from spec/spec.yaml.  The file
    must hold a `rows` list: a missing `rows` key, `rows:` left empty (null) or a `rows` that is
    not a list is an error; `rows: []` is the one empty list."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as e:
        raise UnmetError(f"{path}: cannot read the unmet list: "
                         f"{(str(e).splitlines() or [type(e).__name__])[0]}") from None
    if not isinstance(data, dict):
        raise UnmetError(f"{path}: the unmet list is not a mapping with a `rows` list")
    if "rows" not in data:
        raise UnmetError(f"{path}: the unmet list has no `rows` key (an empty list is `rows: []`)")
    rows = data["rows"]
    if not isinstance(rows, list):
        raise UnmetError(f"{path}: `rows` is {'empty (null)' if rows is None else repr(rows)[:40]}, "
                         "not a list (an empty list is `rows: []`)")
    spec = {**specmod.by_id(), **{r["id"]: r for r in specmod.load_benches()}}
    seen = set()
    out = []
    for i, r in enumerate(rows):
        where = f"row {i + 1} ({r.get('id', '?') if isinstance(r, dict) else '?'})"
        if not isinstance(r, dict):
            _fail(path, where, "is not a mapping")
        missing = [k for k in FIELDS if k not in r]
        if missing:
            _fail(path, where, f"missing field {missing[0]}")
        extra = sorted(set(r) - set(FIELDS) - set(OPTIONAL))
        if extra:
            _fail(path, where, f"unknown field {extra[0]} (the limit is read from spec/spec.yaml, "
                               "never restated)")
        if r["id"] in seen:
            _fail(path, where, "duplicate id")
        seen.add(r["id"])
        fig = r["figure"]
        if fig != NOT_BUILT and fig not in spec:
            _fail(path, where, f"figure {fig!r} is neither a spec row or bench id nor "
                               f"'{NOT_BUILT}'")
        best = r["best"]
        if not isinstance(best, dict) or not {"value", "commit", "date"} <= set(best):
            _fail(path, where, "best needs value, commit and date")
        if fig != NOT_BUILT and not _number(best["value"]):
            _fail(path, where, "a figure row needs a measured best value")
        att = r["attempts"]
        if not isinstance(att, list):
            _fail(path, where, "attempts must be a list")
        for a in att:
            if not isinstance(a, dict) or not {"date", "commit", "tried", "result"} <= set(a):
                _fail(path, where, "each attempt needs date, commit, tried and result")
        if not isinstance(r["out_of_reach"], bool):
            _fail(path, where, "out_of_reach must be true or false")
        if r["out_of_reach"] and (len(att) < MIN_ATTEMPTS_OUT_OF_REACH
                                  or not str(r.get("analysis") or "").strip()):
            _fail(path, where, f"out_of_reach needs {MIN_ATTEMPTS_OUT_OF_REACH} recorded attempts "
                               "and an analysis paragraph")
        row = dict(r)
        if fig == NOT_BUILT:
            row["limit"], row["unit"] = "-", ""
        else:
            s = spec[fig]
            row["limit"] = f"{'>=' if s['sense'] == 'min' else '<='} {s['limit']:g}"
            row["unit"] = s["unit"]
        out.append(row)
    return out


def ids(path: Path = UNMET_FILE) -> set[str]:
    return {r["id"] for r in load(path)}


def blocking(rows: list[dict]) -> list[dict]:
    """Rows that hold a release: every row not shown out of reach (load() has checked that an
    out-of-reach row carries its three attempts and analysis)."""
    return [r for r in rows if not r["out_of_reach"]]


def _best(r: dict) -> str:
    b = r["best"]
    if b["value"] is None:
        return "-"
    v = b["value"]
    return f"{v:g} {r['unit']} ({b['commit']}, {b['date']})".replace("  ", " ")


def render(rows: list[dict]) -> str:
    head = ["id", "block", "figure", "corner", "limit", "best", "attempts"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        lim = r["limit"] if r["limit"] == "-" else f"{r['limit']} {r['unit']}"
        att = str(len(r["attempts"])) + (" (out of reach)" if r["out_of_reach"] else "")
        lines.append("| " + " | ".join([r["id"], str(r["block"]), r["figure"], str(r["corner"]),
                                          lim, _best(r), att]) + " |")
    lines.append(f"unmet: {len(rows)} rows")
    return "\n".join(lines)
