"""The specification table (spec/spec.yaml) and the checker `dutile spec-check`.

Results file (JSON or YAML):
  figures:
    <id>:
      corners: {<corner name>: value, ...}                  # per-corner measurements
      mc: {n: 60, mean: .., sigma: .., worst: ..}            # Monte Carlo statistic (sigma
                                                             # left out only when n is 1)
check(rows, results, corners) holds each row against its limit (the row's `limit`):
  - a row with `per: corner` needs a value at every corner of `corners` (the set that was asked
    for); a row with `per: layout` needs its one value under the corner name `layout`;
  - a row with `monte_carlo: true` needs the `mc` block of two runs or more; its worst run and
    its mean + 3 sigma (mean - 3 sigma for a `min` row) are both judged (on another row a block
    given is judged the same way, on its worst run alone when it holds one run);
  - a row with `magnitude: true` judges |value|, and a negative value fails;
  - every value given is judged (a corner outside the set as well); the worst of them is
    reported with its margin.  A missing row, corner or Monte Carlo block is a FAIL naming it.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import yaml

SPEC_FILE = Path(__file__).resolve().parent.parent / "spec" / "spec.yaml"
LAYOUT = "layout"          # the corner name of a `per: layout` row's one value
PER = ("corner", LAYOUT)
MISSING_MC = "missing Monte Carlo"    # the reason a monte_carlo row without its block fails
OLD_LIMIT_KEYS = ("brief_limit", "project_limit")   # two limit fields of an older table: refused


class SpecError(ValueError):
    """A specification table that cannot be read or has a malformed row; str() is one line
    naming the file (or the row) and what is wrong."""


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def check_row(r, where: str) -> None:
    """A row of the table as the checker needs it; SpecError (one line) otherwise."""
    if not isinstance(r, dict):
        raise SpecError(f"{where} is not a mapping")
    old = [k for k in OLD_LIMIT_KEYS if k in r]
    if old:
        raise SpecError(f"{where} carries '{old[0]}': a row holds one 'limit', the specification's")
    for k in ("id", "figure", "unit", "sense", "limit", "per", "monte_carlo", "magnitude",
              "resolution"):
        if k not in r:
            raise SpecError(f"{where} has no '{k}'")
    if r["sense"] not in ("min", "max"):
        raise SpecError(f"{where}: sense is {r['sense']!r}, not min or max")
    if not _finite(r["limit"]):
        raise SpecError(f"{where}: limit is {r['limit']!r}, not a number")
    if r["per"] not in PER:
        raise SpecError(f"{where}: per is {r['per']!r}, not corner or {LAYOUT}")
    for k in ("monte_carlo", "magnitude"):
        if not isinstance(r[k], bool):
            raise SpecError(f"{where}: {k} is {r[k]!r}, not true or false")
    if not _finite(r["resolution"]) or r["resolution"] <= 0:
        raise SpecError(f"{where}: resolution is {r['resolution']!r}, not a positive number")


def load(path: Path = SPEC_FILE) -> list[dict]:
    """The rows of the table (`figures:`), each checked by check_row."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as e:
        raise SpecError(f"{path}: cannot read the specification table: "
                        f"{(str(e).splitlines() or [type(e).__name__])[0]}") from None
    rows = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{path}: no `figures` list")
    seen = set()
    for i, r in enumerate(rows):
        check_row(r, f"{path}: row {i + 1} ({r.get('id', '?') if isinstance(r, dict) else '?'})")
        if r["id"] in seen:
            raise SpecError(f"{path}: row {i + 1}: duplicate id {r['id']}")
        seen.add(r["id"])
    return rows


def by_id(rows=None) -> dict:
    return {r["id"]: r for r in (load() if rows is None else rows)}


def load_benches(path: Path = SPEC_FILE) -> list[dict]:
    """The bench limits of spec/spec.yaml (`benches:`): checks of one mechanism behind a row
    (`serves`), with the rows' keys id, figure, unit, sense, limit, magnitude, condition."""
    ids = {r["id"] for r in load(path)}
    rows = yaml.safe_load(Path(path).read_text()).get("benches")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{path}: no `benches` list")
    for r in rows:
        if not isinstance(r, dict) or r.get("serves") not in ids:
            raise SpecError(f"{path}: bench limit {r.get('id') if isinstance(r, dict) else r!r} "
                            f"serves no row of the table")
        where = f"{path}: bench limit {r.get('id', '?')}"
        old = [k for k in OLD_LIMIT_KEYS if k in r]
        if old:
            raise SpecError(f"{where} carries '{old[0]}': a row holds one 'limit', the specification's")
        if "limit" not in r:
            raise SpecError(f"{where} has no 'limit'")
        if not _finite(r["limit"]):
            raise SpecError(f"{where}: limit is {r['limit']!r}, not a number")
    return rows


def bench_limit(bench_id: str) -> float:
    """The limit of one bench check (spec/spec.yaml `benches:`); KeyError if it is not there."""
    return float({r["id"]: r for r in load_benches()}[bench_id]["limit"])


def render_table(rows: list[dict], hand: dict | None = None) -> str:
    head = "| Figure | Unit | Limit | Condition |"
    if hand is not None:
        head = "| Figure | Unit | Limit | Hand analysis | Margin | Condition |"
    out = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in rows:
        lim = f"{'>=' if r['sense'] == 'min' else '<='} {r['limit']:g}"
        if hand is not None:
            h = hand.get(r["id"])
            hv = "n/a" if h is None else f"{h:.3g}"
            m = "n/a" if h is None else f"{margin(r, h):+.3g}"
            out.append(f"| {r['figure']} | {r['unit']} | {lim} | {hv} | {m} | {r['condition']} |")
        else:
            out.append(f"| {r['figure']} | {r['unit']} | {lim} | {r['condition']} |")
    return "\n".join(out)


def margin(row: dict, value: float) -> float:
    """Positive = passes by that much, in the figure's unit; a magnitude row (`magnitude: true`)
    is judged on |value|."""
    if not isinstance(row.get("magnitude"), bool):
        raise SpecError(f"spec row {row.get('id', '?')}: no 'magnitude' true or false")
    lim = row["limit"]
    v = abs(value) if row["magnitude"] else value
    return v - lim if row["sense"] == "min" else lim - v


def worst(row: dict, values: list[float]) -> float:
    """The worst of the values for the row's sense: the least for a `min` row, the greatest
    for a `max` row.  No value, or a value that is not a finite number, is an error (max()
    over a NaN depends on the order)."""
    vals = list(values)
    if not vals:
        raise ValueError(f"spec row {row.get('id', '?')}: no value to take the worst of")
    bad = [v for v in vals if not _finite(v)]
    if bad:
        raise ValueError(f"spec row {row.get('id', '?')}: {bad[0]!r} is not a number")
    if row["sense"] == "min":
        return min(vals)
    if row["sense"] == "max":
        return max(vals)
    raise SpecError(f"spec row {row.get('id', '?')}: sense is {row['sense']!r}, not min or max")


class ResultsError(ValueError):
    """A results file that cannot be read or does not have the shape above; str() is one line
    naming the file (the CLI prints it and exits 2; exit 1 is kept for a spec FAIL)."""


def _show(v) -> str:
    r = repr(v)
    return r if len(r) <= 60 else r[:57] + "..."


def _number(v, where: str) -> float:
    """A measured value: an int or float (not a bool), finite."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ResultsError(f"{where} is {_show(v)}, not a number")
    return float(v)


def _parse(path: Path, text: str):
    if path.suffix.lower() == ".json":
        try:
            return json.loads(text)
        except json.JSONDecodeError as e:
            raise ResultsError(f"results file {path} is not valid JSON: {e.msg} "
                               f"(line {e.lineno}, column {e.colno})") from None
    try:
        return yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        what = getattr(e, "problem", None) or str(e).splitlines()[0]
        at = f" (line {mark.line + 1}, column {mark.column + 1})" if mark is not None else ""
        raise ResultsError(f"results file {path} is not valid YAML: {what}{at}") from None


def read_results(path: Path) -> dict:
    """The `figures` mapping of a results file, checked: {id: {"corners": {name: float} (empty
    when none is given), "mc": {"n": int, "mean", "sigma" (absent only when n is 1), "worst":
    float} or absent}}; a figure given as null is {}.  ResultsError (one line) otherwise."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResultsError(f"results file {path} not found") from None
    except IsADirectoryError:
        raise ResultsError(f"results file {path} is a folder, not a file") from None
    except UnicodeDecodeError:
        raise ResultsError(f"results file {path} is not text (JSON or YAML)") from None
    except OSError as e:
        raise ResultsError(f"results file {path} cannot be read: {e.strerror or e}") from None
    data = _parse(path, text)
    if not isinstance(data, dict) or "figures" not in data:
        raise ResultsError(f"results file {path} has no 'figures' mapping")
    figs = data["figures"]
    if not isinstance(figs, dict):
        raise ResultsError(f"results file {path}: 'figures' is a {type(figs).__name__}, not a mapping")
    out = {}
    for fid, f in figs.items():
        where = f"results file {path}: figure {fid}"
        if f is None:
            out[str(fid)] = {}
            continue
        if not isinstance(f, dict):
            raise ResultsError(f"{where} is {_show(f)}, not a mapping with 'corners' and/or 'mc'")
        g = {k: v for k, v in f.items() if k not in ("corners", "mc")}
        g["corners"] = {}            # no corners given: every corner the row needs is missing
        cv = f.get("corners")
        if cv is not None:
            if not isinstance(cv, dict):
                raise ResultsError(f"{where}: 'corners' is {_show(cv)}, not a mapping of corner: value")
            g["corners"] = {str(c): _number(v, f"{where}, corner {c}") for c, v in cv.items()}
        mc = f.get("mc")
        if mc is not None:
            if not isinstance(mc, dict):
                raise ResultsError(f"{where}: 'mc' is {_show(mc)}, not a mapping with n, mean, sigma, worst")
            if "worst" not in mc:
                raise ResultsError(f"{where}: 'mc' has no 'worst'")
            g["mc"] = dict(mc, worst=_number(mc["worst"], f"{where}, mc worst"))
            for k in ("n", "mean"):
                if k not in mc:
                    raise ResultsError(f"{where}: 'mc' has no '{k}'")
                g["mc"][k] = _number(mc[k], f"{where}, mc {k}")
            n = g["mc"]["n"]
            if n != int(n) or n < 1:
                raise ResultsError(f"{where}: mc n is {_show(mc['n'])}, not a count of runs")
            n = g["mc"]["n"] = int(n)
            if "sigma" in mc:                # one run has no spread: its block may leave sigma out
                g["mc"]["sigma"] = _number(mc["sigma"], f"{where}, mc sigma")
                if g["mc"]["sigma"] < 0:
                    raise ResultsError(f"{where}: mc sigma is {_show(mc['sigma'])}, negative")
            elif n >= 2:
                raise ResultsError(f"{where}: 'mc' has no 'sigma' ({n} runs)")
        out[str(fid)] = g
    return out


def _fmt(row: dict, v: float, sign: str = "") -> str:
    """A value to the row's last reported digit (`resolution`)."""
    d = max(0, -math.floor(math.log10(row["resolution"]) + 1e-9))
    return f"{v:{sign}.{d}f}"


def _judge(row: dict, f: dict, names: list[str]) -> tuple[list[tuple[str, float]], list[str]]:
    """(judged values as (where, value), reasons the row fails other than its margin)."""
    why = []
    cv = f.get("corners", {})
    need = [LAYOUT] if row["per"] == LAYOUT else names
    miss = [c for c in need if c not in cv]
    if miss:
        why.append(f"missing corner{'s' if len(miss) > 1 else ''} {', '.join(miss)}")
    vals = list(cv.items())
    mc = f.get("mc")
    if mc is None:
        if row["monte_carlo"]:
            why.append(MISSING_MC)
    else:
        if row["monte_carlo"] and mc["n"] < 2:
            why.append(f"Monte Carlo of {mc['n']} run: no sigma")
        vals.append(("MC worst", mc["worst"]))
        if mc["n"] >= 2:
            k = 3 if row["sense"] == "max" else -3
            vals.append((f"MC mean {'+' if k > 0 else '-'} 3 sigma", mc["mean"] + k * mc["sigma"]))
        if row["magnitude"] and mc["mean"] < 0:
            why.append(f"negative MC mean {_fmt(row, mc['mean'])} (a magnitude)")
    if row["magnitude"]:
        neg = [(c, v) for c, v in vals if v < 0 and not c.startswith("MC mean")]
        if neg:
            why.append(f"negative value {_fmt(row, neg[0][1])} at {neg[0][0]} (a magnitude)")
        vals = [(c, abs(v)) for c, v in vals]
    return vals, why


def check(rows: list[dict], results_path: Path, corners) -> tuple[bool, str]:
    """Hold a results file against the rows over `corners`, the corner set that was asked for
    (kit.Corner objects or corner names).  (all rows pass, markdown table)."""
    names = [c if isinstance(c, str) else c.name for c in corners]
    if not names:
        raise ValueError("spec-check: no corner to check against")
    for r in rows:
        check_row(r, f"spec row {r.get('id', '?') if isinstance(r, dict) else r!r}")
    res = read_results(Path(results_path))
    given = {c for f in res.values() for c in f.get("corners", {})}
    lay = [LAYOUT] if any(r["per"] == LAYOUT for r in rows) or LAYOUT in given else []
    cols = names + [c for c in lay if c not in names] + sorted(given - set(names) - set(lay))
    head = ["Figure", "Unit", "Limit"] + cols + ["MC", "Worst", "Margin", "Result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    ok = True
    for r in rows:
        f = res.get(r["id"])
        sgn = ">=" if r["sense"] == "min" else "<="
        cells = [r["figure"], r["unit"], f"{sgn} {r['limit']:g}"]
        if not f:
            ok = False
            lines.append("| " + " | ".join(cells + ["-"] * len(cols) + ["-", "-", "-", "FAIL (missing)"]) + " |")
            continue
        cv = f.get("corners", {})
        cells += [_fmt(r, cv[c]) if c in cv else "-" for c in cols]
        mc = f.get("mc")
        if mc is None:
            cells.append("-")
        elif mc["n"] < 2:
            cells.append(f"n={mc['n']}, worst {_fmt(r, mc['worst'])} (no sigma)")
        else:
            pm = "+" if r["sense"] == "max" else "-"
            s3 = mc["mean"] + (3 if pm == "+" else -3) * mc["sigma"]
            cells.append(f"n={mc['n']}, worst {_fmt(r, mc['worst'])}, mean {_fmt(r, mc['mean'])} "
                         f"{pm} 3 x {_fmt(r, mc['sigma'])} = {_fmt(r, s3)}")
        vals, why = _judge(r, f, names)
        if vals:
            w = worst(r, [v for _, v in vals])
            at = next(c for c, v in vals if v == w)
            m = margin(r, w)
            if m < 0:
                why.append(f"past the limit at {at}")
            cells += [_fmt(r, w), _fmt(r, m, "+")]
        else:
            why = why or ["missing"]
            cells += ["-", "-"]
        ok &= not why
        cells.append("FAIL (" + "; ".join(why) + ")" if why else "PASS")
        lines.append("| " + " | ".join(cells) + " |")
    extra = sorted(set(res) - {r["id"] for r in rows})
    if extra:
        lines.append(f"(results not in the spec table, ignored: {', '.join(extra)})")
    return ok, "\n".join(lines)
