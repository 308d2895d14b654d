"""The specification table (spec/spec.yaml) and the checker `dutile spec-check`.

Results file (JSON or YAML):
  figures:
    <id>:
      corners: {<corner name>: value, ...}     # per-corner measurements
      mc: {n: 60, mean: .., sigma: .., worst: ..}   # optional Monte Carlo statistic
The worst value over corners and MC worst is held against the project limit.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import yaml

SPEC_FILE = Path(__file__).resolve().parent.parent / "spec" / "spec.yaml"


def load(path: Path = SPEC_FILE) -> list[dict]:
    data = yaml.safe_load(Path(path).read_text())
    return data["figures"]


def by_id(rows=None) -> dict:
    return {r["id"]: r for r in (rows or load())}


def load_benches(path: Path = SPEC_FILE) -> list[dict]:
    """The bench limits of spec/spec.yaml (`benches:`): checks of one mechanism behind a row
    (`serves`), with the rows' keys id, figure, unit, sense, project_limit, condition."""
    data = yaml.safe_load(Path(path).read_text())
    rows = data.get("benches")
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{path}: no `benches` list")
    ids = {r["id"] for r in data["figures"]}
    for r in rows:
        if r.get("serves") not in ids:
            raise ValueError(f"{path}: bench limit {r.get('id')} serves no row of the table")
    return rows


def bench_limit(bench_id: str) -> float:
    """The limit of one bench check (spec/spec.yaml `benches:`); KeyError if it is not there."""
    return float({r["id"]: r for r in load_benches()}[bench_id]["project_limit"])


def render_table(rows: list[dict], hand: dict | None = None) -> str:
    head = "| Figure | Unit | Brief limit | Project limit | Condition |"
    if hand is not None:
        head = "| Figure | Unit | Brief limit | Project limit | Hand analysis | Margin | Condition |"
    out = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in rows:
        lim = f"{'>=' if r['sense'] == 'min' else '<='} {r['brief_limit']:g}"
        plim = f"{'>=' if r['sense'] == 'min' else '<='} {r['project_limit']:g}"
        if hand is not None:
            h = hand.get(r["id"])
            hv = "n/a" if h is None else f"{h:.3g}"
            m = "n/a" if h is None else f"{margin(r, h):+.3g}"
            out.append(f"| {r['figure']} | {r['unit']} | {lim} | {plim} | {hv} | {m} | {r['condition']} |")
        else:
            out.append(f"| {r['figure']} | {r['unit']} | {lim} | {plim} | {r['condition']} |")
    return "\n".join(out)


def margin(row: dict, value: float) -> float:
    """Positive = passes by that much, in the figure's unit."""
    lim = row["project_limit"]
    return value - lim if row["sense"] == "min" else lim - value


def worst(row: dict, values: list[float]) -> float:
    return min(values) if row["sense"] == "min" else max(values)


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
    """The `figures` mapping of a results file, checked: {id: {"corners": {name: float},
    "mc": {"worst": float, ...} or absent}}.  ResultsError (one line) otherwise."""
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
        g = dict(f)
        cv = f.get("corners")
        if cv is not None:
            if not isinstance(cv, dict):
                raise ResultsError(f"{where}: 'corners' is {_show(cv)}, not a mapping of corner: value")
            g["corners"] = {str(c): _number(v, f"{where}, corner {c}") for c, v in cv.items()}
        mc = f.get("mc")
        if mc is not None:
            if not isinstance(mc, dict):
                raise ResultsError(f"{where}: 'mc' is {_show(mc)}, not a mapping with 'worst'")
            if "worst" not in mc:
                raise ResultsError(f"{where}: 'mc' has no 'worst'")
            g["mc"] = dict(mc, worst=_number(mc["worst"], f"{where}, mc worst"))
            for k in ("mean", "sigma"):
                if k in mc:
                    g["mc"][k] = _number(mc[k], f"{where}, mc {k}")
            if "sigma" in mc and "mean" not in mc:
                raise ResultsError(f"{where}: 'mc' has 'sigma' but no 'mean'")
        out[str(fid)] = g
    return out


def check(rows: list[dict], results_path: Path) -> tuple[bool, str]:
    res = read_results(Path(results_path))
    corners = sorted({c for f in res.values() for c in (f.get("corners") or {})})
    head = ["Figure", "Unit", "Brief limit", "Project limit"] + corners + ["MC", "Worst", "Margin", "Result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    ok = True
    for r in rows:
        f = res.get(r["id"])
        sgn = ">=" if r["sense"] == "min" else "<="
        cells = [r["figure"], r["unit"], f"{sgn} {r['brief_limit']:g}", f"{sgn} {r['project_limit']:g}"]
        if not f:
            ok = False
            lines.append("| " + " | ".join(cells + ["-"] * len(corners) + ["-", "-", "-", "FAIL (missing)"]) + " |")
            continue
        cv = f.get("corners") or {}
        vals = [float(v) for v in cv.values()]
        cells += [f"{float(cv[c]):.3g}" if c in cv else "-" for c in corners]
        mc = f.get("mc")
        if mc:
            vals.append(float(mc["worst"]))
            cells.append(f"n={mc.get('n', '?')} worst {float(mc['worst']):.3g}"
                         + (f" 3s {float(mc['mean']) + 3 * float(mc['sigma']):.3g}" if "sigma" in mc else ""))
        else:
            cells.append("-")
        if not vals:
            ok = False
            lines.append("| " + " | ".join(cells + ["-", "-", "FAIL (missing)"]) + " |")
            continue
        w = worst(r, vals)
        m = margin(r, w)
        passed = m >= 0
        ok &= passed
        cells += [f"{w:.3g}", f"{m:+.3g}", "PASS" if passed else "FAIL"]
        lines.append("| " + " | ".join(cells) + " |")
    extra = sorted(set(res) - {r["id"] for r in rows})
    if extra:
        lines.append(f"(results not in the spec table, ignored: {', '.join(extra)})")
    return ok, "\n".join(lines)
