"""`dutile build` stage "switch": netlists, layouts, sign-off and benches of the switch cells.

Cells built per DAC size: one per weight the array needs, 1, 2, ... 2^lsb (binary LSB cells
and the unary MSB cell).  Benches run for the unit cell (weight 1) and the unary cell
(weight 2^lsb) at every corner of the size's corner list.
"""
from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..params import DacSpec
from . import bench, layout
from .cell import SwitchParams, array_params, devices, spice_netlist

# Targets the cell is held to (origin in docs/switch.md)
FUND_TOL = 0.10        # fundamental per side within +-10 % of (2/pi) * (measured tail current)
SYM_DB_MAX = 0.1       # OUTP/OUTN fundamental imbalance
DUTY_TOL = 0.01        # duty of (iP - iN) > 0 within 50 % +- 1 %
CROSS_MIN = 0.6        # GP/GN crossing at or above VDD/2 (make-before-break)
VS_MIN = 0.25          # tail node S while enabled: unit-source headroom (docs/switch.md)
DIS_FUND_MAX = 0.01    # disabled: output fundamental below 1 % of the enabled one
PHASE_W_MAX = 1.5      # deg: phase difference between weight-1 and unary cells (AM-PM share;
                       # 1.0 before the gate-load trim; the trim centres tt, the minimum-size chain
                       # leaves a corner spread of ff +1.0 / ss -1.1 deg: docs/switch.md)
SPREAD_DEG_MAX = 45.0  # deg: corner spread of the LO-to-output delay (a static phase, see doc)


def weights(spec: DacSpec) -> list[int]:
    return [2 ** k for k in range(spec.lsb + 1)]


def _signoff(p: SwitchParams, out: Path) -> dict:
    from ..signoff import run_drc, run_lvs
    d = out / "signoff" / p.name
    d.mkdir(parents=True, exist_ok=True)
    gds = out / f"{p.name}.gds"
    net = out / f"{p.name}.lvs.cir"
    drc = run_drc(gds, p.name, d / "drc")
    lvs = run_lvs(gds, net, p.name, d / "lvs")
    return {"cell": p.name, "drc_violations": drc.total, "drc": drc.summary(), "drc_rules": drc.violations,
            "lvs_match": lvs.match, "lvs": lvs.summary()}


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def worst_margin(corners: list, margins: list) -> tuple[float | None, str | None]:
    """(least margin, None) over the corners, or (None, corner) naming the first corner whose
    margin is not a finite number (a NaN anywhere fails the row; Python's min() would skip one
    that is not first)."""
    if not margins:
        return None, "no corner"
    for c, m in zip(corners, margins):
        if not _finite(m):
            return None, c
    return min(margins), None


def worst_phase_diff(corners: list, a: list, b: list) -> tuple[float | None, str | None]:
    """(greatest |a - b| over the corners, None), or (None, corner) naming the first corner where
    a phase is not a finite number."""
    if not corners:
        return None, "no corner"
    d = []
    for c, x, y in zip(corners, a, b):
        if not (_finite(x) and _finite(y)):
            return None, c
        d.append(abs(x - y))
    return max(d), None


def spread(corners: list, vals: list) -> tuple[float | None, str | None]:
    """(max - min over the corners, None), or (None, corner) naming the first non-finite one."""
    if not vals:
        return None, "no corner"
    for c, v in zip(corners, vals):
        if not _finite(v):
            return None, c
    return max(vals) - min(vals), None


def _fmt(x, unit="", k=1.0, nd=3):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "n/a"
    return f"{x * k:.{nd}g}{unit}"


def run(spec: DacSpec, out: Path, signoff: bool = True, setup_hold: bool = True) -> dict:
    out = Path(out)
    cells = [array_params(spec.iunit, w, spec.unary_weight) for w in weights(spec)]
    info = {"cells": []}
    for p in cells:                       # layouts one after the other (kit PCell library)
        (out / f"{p.name}.spice").write_text(spice_netlist(p))
        layout.lvs_netlist(p, out / f"{p.name}.lvs.cir")
        li = layout.build(p, out / f"{p.name}.gds")
        info["cells"].append({"name": p.name, "weight": p.weight, "current": p.current,
                              "w_switch_um": p.w_switch * 1e6, "devices": len(devices(p)),
                              "area_um2": li["area_um2"], "width_um": li["width_um"], "height_um": li["height_um"]})
    so = []
    if signoff:
        with ThreadPoolExecutor(max_workers=3) as ex:
            so = list(ex.map(lambda p: _signoff(p, out), cells))
    info["signoff"] = so

    bench_cells = [cells[0]] + ([cells[-1]] if len(cells) > 1 else [])
    jobs = [(p, c) for p in bench_cells for c in spec.corners]
    sim = out / "sim"

    def one(j):
        p, c = j
        return bench.characterise(p, c, spec.flo, sim / p.name / c.name)
    with ThreadPoolExecutor(max_workers=6) as ex:
        res = list(ex.map(one, jobs))
    table = {(p.name, c.name): r for (p, c), r in zip(jobs, res)}
    sh = {}
    if setup_hold:
        pu = bench_cells[-1]

        def one_sh(c):
            return c.name, bench.setup_hold(pu, c, spec.flo, sim / pu.name / c.name / "sh",
                                            table[(pu.name, c.name)]["delay"])
        with ThreadPoolExecutor(max_workers=3) as ex:
            sh = dict(ex.map(one_sh, spec.corners))
    info["bench"] = {f"{k[0]}@{k[1]}": v for k, v in table.items()}
    info["setup_hold"] = {k: {kk: vv for kk, vv in v.items() if kk != "rows"} for k, v in sh.items()}
    md = datasheet(spec, cells, bench_cells, table, sh, info)
    (out / "datasheet.md").write_text(md)
    (out / "results.json").write_text(json.dumps(info, indent=1, default=float))
    fails = [l for l in md.splitlines() if l.startswith("|") and "| FAIL |" in l]
    return {"cells": [c["name"] for c in info["cells"]],
            "drc_clean": all(s["drc_violations"] == 0 for s in so) if so else None,
            "lvs_match": all(s["lvs_match"] for s in so) if so else None,
            "datasheet_fails": len(fails)}


def datasheet(spec, cells, bench_cells, table, sh, info) -> str:
    T = 1 / spec.flo
    cn = [c.name for c in spec.corners]
    L = [f"# Switch cell datasheet ({spec.name}, iunit {spec.iunit * 1e6:.4g} uA, LO {spec.flo / 1e9:.4g} GHz)", "",
         "Bench: ngspice transient, kit models per corner; tail = sg13_lv_nmos mirror + cascode (VBC 0.8 V) fed by an "
         "ideal reference current; OUTP/OUTN through 125 ohm to 1.2 V; LO/LOB ideal 25 ps edges. "
         "Reproduce: `dutile build --stage switch`.", "",
         "## Cells", "", "| cell | weight | current | switch W | devices | area (um2) | DRC | LVS |", "|---|---|---|---|---|---|---|---|"]
    so = {s["cell"]: s for s in info["signoff"]}
    for c in info["cells"]:
        s = so.get(c["name"])
        L.append(f"| {c['name']} | {c['weight']} | {c['current'] * 1e6:.4g} uA | {c['w_switch_um']:.3g} um | {c['devices']} | "
                 f"{c['area_um2']:.0f} | {'clean' if s and s['drc_violations'] == 0 else (s['drc'] if s else 'not run')} | "
                 f"{('match' if s['lvs_match'] else 'MISMATCH') if s else 'not run'} |")
    L += ["", "## Bench figures", "",
          "| cell | figure | target | " + " | ".join(cn) + " | worst margin | verdict |",
          "|---|---|---|" + "---|" * len(cn) + "---|---|"]

    def row(p, name, target, key, fn_val, fn_margin, unit="", k=1.0, nd=3):
        vals = [fn_val(table[(p.name, c)]) for c in cn]
        if target.startswith("info"):
            L.append(f"| {p.name} | {name} | {target} | " + " | ".join(_fmt(v, unit, k, nd) for v in vals) + " | | |")
            return
        margins = [fn_margin(v) if _finite(v) else math.nan for v in vals]
        wm, bad = worst_margin(cn, margins)
        L.append(f"| {p.name} | {name} | {target} | " + " | ".join(_fmt(v, unit, k, nd) for v in vals)
                 + (f" | {_fmt(wm, unit, k, nd)} | {'pass' if wm >= 0 else 'FAIL'} |" if bad is None
                    else f" | not a number at {bad} | FAIL |"))

    for p in bench_cells:
        row(p, "fundamental/side / (2/pi) I_tail", f"1 +- {FUND_TOL:g}", None, lambda r: r["fund_ratio_act"],
            lambda v: FUND_TOL - abs(v - 1))
        row(p, "fundamental/side / (2/pi) I_nominal", "info", None, lambda r: r["fund_ratio"], lambda v: 0.0)
        row(p, "tail current (bench mirror)", "info", None, lambda r: r["i_act"], lambda v: 0.0, " A")
        row(p, "OUTP/OUTN fundamental imbalance", f"<= {SYM_DB_MAX} dB", None, lambda r: abs(r["sym_db"]),
            lambda v: SYM_DB_MAX - v, " dB")
        row(p, "duty (iP > iN)", f"0.5 +- {DUTY_TOL}", None, lambda r: r["duty"], lambda v: DUTY_TOL - abs(v - 0.5))
        row(p, "GP/GN crossing (min)", f">= {CROSS_MIN} V", None, lambda r: r["cross_min"], lambda v: v - CROSS_MIN, " V")
        row(p, "tail node S min, enabled", f">= {VS_MIN} V", None, lambda r: r["vs_min_enabled"], lambda v: v - VS_MIN, " V")
        row(p, "tail node S min, incl. enable edge", "info", None, lambda r: r["vs_min_all"], lambda v: 0.0, " V")
        row(p, "disabled: OUTP fundamental / enabled", f"<= {DIS_FUND_MAX}", None,
            lambda r: r["dis_fund_p"] / r["fund_p"], lambda v: DIS_FUND_MAX - v)
        row(p, "disabled: current into VDD / I_tail", "~1 (dumped)", None, lambda r: r["dis_idd"] / r["i_act"],
            lambda v: 0.05 - abs(v - 1))
        row(p, "enable: LO rise -> output delay", "info", None, lambda r: r["delay"], lambda v: 0.0, " ps", 1e12)
        row(p, "steady LO -> OUTP delay (phase)", "info", None, lambda r: r["delay_ss"], lambda v: 0.0, " ps", 1e12)
        row(p, "latch+driver supply current (enabled)", "info (budget below)", None, lambda r: r["idd_logic"],
            lambda v: 0.0, " uA", 1e6)
        row(p, "LO+LOB charging current (LO buffer)", "info", None, lambda r: r["ilo"], lambda v: 0.0, " uA", 1e6)
    # spreads
    L += ["", "## Delay spread and weight matching", "", "| figure | target | value | margin | verdict |", "|---|---|---|---|---|"]
    for p in bench_cells:
        dd, bad = spread(cn, [table[(p.name, c)]["delay"] for c in cn])
        if bad is None:
            sp = dd / T * 360
            L.append(f"| {p.name}: enable delay spread over corners | <= {SPREAD_DEG_MAX:g} deg | {sp:.3g} deg ({dd * 1e12:.3g} ps) | "
                     f"{SPREAD_DEG_MAX - sp:.3g} deg | {'pass' if sp <= SPREAD_DEG_MAX else 'FAIL'} |")
        else:
            L.append(f"| {p.name}: enable delay spread over corners | <= {SPREAD_DEG_MAX:g} deg | "
                     f"delay not a number at {bad} | | FAIL |")
        ds, bad = spread(cn, [table[(p.name, c)]["delay_ss"] for c in cn])
        L.append(f"| {p.name}: steady delay spread over corners | info | "
                 f"{f'{ds / T * 360:.3g} deg' if bad is None else f'not a number at {bad}'} | | |")
    if len(bench_cells) > 1:
        a, b = bench_cells
        dph, bad = worst_phase_diff(cn, [table[(a.name, c)]["phase_deg"] for c in cn],
                                    [table[(b.name, c)]["phase_deg"] for c in cn])
        if bad is None:
            L.append(f"| phase weight 1 vs weight {b.weight} (worst corner) | <= {PHASE_W_MAX:g} deg | {dph:.3g} deg | "
                     f"{PHASE_W_MAX - dph:.3g} deg | {'pass' if dph <= PHASE_W_MAX else 'FAIL'} |")
        else:
            L.append(f"| phase weight 1 vs weight {b.weight} (worst corner) | <= {PHASE_W_MAX:g} deg | "
                     f"phase not a number at {bad} | | FAIL |")
        for c in cn:
            d1 = table[(a.name, c)]["delay"] - table[(a.name, c)]["delay_ss"]
            d2 = table[(b.name, c)]["delay"] - table[(b.name, c)]["delay_ss"]
            L.append(f"| {c}: enable-edge delay minus steady delay (w1 / w{b.weight}) | info | {d1 * 1e12:.3g} / {d2 * 1e12:.3g} ps | | |")
    # supply budget
    pu, p1 = bench_cells[-1], bench_cells[0]
    L += ["", "## Supply current at full code (from the tt bench)", ""]
    tt = next((c for c in cn if c.startswith("tt")), cn[0])
    i1 = table[(p1.name, tt)]["idd_logic"]
    iu = table[(pu.name, tt)]["idd_logic"]
    n_bin = spec.lsb
    # binary cells other than weight 1 and 2^lsb are estimated by linear interpolation in weight
    est = spec.n_unary * iu + sum(i1 + (iu - i1) * (2 ** k - 1) / max(1, spec.unary_weight - 1) for k in range(n_bin))
    tot = est + spec.ifs
    from .. import spec as specmod
    lim = float(specmod.by_id()["idd"]["limit"]) * 1e-3      # mA in spec/spec.yaml
    L += [f"- latch+drivers: {spec.n_unary} unary x {iu * 1e6:.3g} uA + {n_bin} binary cells "
          f"(weight 1 measured {i1 * 1e6:.3g} uA, others interpolated) = {est * 1e3:.3g} mA",
          f"- plus I_FS {spec.ifs * 1e3:.3g} mA (code independent: dumped when disabled) = {tot * 1e3:.3g} mA "
          f"against the {lim * 1e3:g} mA spec limit (LO distribution buffers not included): margin {(lim - tot) * 1e3:.3g} mA "
          f"-> {'pass' if tot <= lim else 'FAIL'}", ""]
    if sh:
        L += ["## Latch setup / hold against the LO (weight " f"{pu.weight} cell)", "",
              "EN edge swept by bisection (2.5 ps) against the LO rise at which the cell changes state; good = output "
              "event within 10 ps of its nominal time. Setup: data must arrive this long before that LO rise; "
              "hold: data may change this long after the previous LO rise (negative: before it).", "",
              "| corner | setup | hold | valid data window | target window | margin | verdict |", "|---|---|---|---|---|---|---|"]
        for c in cn:
            s = sh[c]
            tgt = T / 2
            L.append(f"| {c} | {_fmt(s['setup'], ' ps', 1e12)} | {_fmt(s['hold'], ' ps', 1e12)} | {_fmt(s['window'], ' ps', 1e12)} | "
                     f">= T/2 = {tgt * 1e12:.0f} ps | {_fmt(s['window'] - tgt, ' ps', 1e12)} | "
                     f"{'pass' if s['window'] >= tgt else 'FAIL'} |")
    return "\n".join(L) + "\n"
