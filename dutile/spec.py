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
from pathlib import Path

import yaml

SPEC_FILE = Path(__file__).resolve().parent.parent / "spec" / "spec.yaml"


def load(path: Path = SPEC_FILE) -> list[dict]:
    data = yaml.safe_load(Path(path).read_text())
    return data["figures"]


def by_id(rows=None) -> dict:
    return {r["id"]: r for r in (rows or load())}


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


def read_results(path: Path) -> dict:
    text = Path(path).read_text()
    data = json.loads(text) if path.suffix == ".json" else yaml.safe_load(text)
    if not isinstance(data, dict) or "figures" not in data:
        raise ValueError(f"results file {path} has no 'figures' mapping")
    return data["figures"]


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
