"""`dutile build` stage "unitcell": size, generate, sign off and characterise the unit-source
cell family for the spec's unit current; write datasheet.md (figure, target, per corner, margin)."""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import kit
from ..params import RDIFF_TARGET, VDD
from . import benches, cells, sizing

INL_LIMIT = 0.5          # LSB (spec/spec.yaml)
I_TOL = 0.05             # unit current within 5 % of iunit at every corner and supply
INL_ROUT_BUDGET = 0.25   # LSB of single-ended INL allowed from finite unit output resistance


def rout_target(bits: int) -> float:
    """Single-ended INL from a finite unit output resistance Ru with load R_L per side:
    INL_max ~ (2^N)^2 R_L / (4 Ru) LSB  ->  Ru >= (2^N)^2 R_L / (4 INL_budget)."""
    return (2 ** bits) ** 2 * (RDIFF_TARGET / 2) / (4 * INL_ROUT_BUDGET)


def characterise(sz: dict, corners, mc_n: int = 60, mc_seed: int = 5, keep: Path | None = None) -> dict:
    res = {"corners": {}, "mc": None}
    for c in corners:
        res["corners"][c.name] = benches.dc_ac(sz, c, keep=(keep / f"bench_{c.mos}") if keep else None)
    if mc_n:
        res["mc"] = benches.mc(sz, mc_n, mc_seed, keep=(keep / "mc") if keep else None)
    return res


def _num(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"unitcell datasheet: {what} is {x!r}, not a finite number")
    return float(x)


def current_error(per_corner: dict, iu: float, what: str) -> tuple[dict, float]:
    """{corner: (least, greatest) current} over the supplies of each corner, and the greatest
    relative error |I / iu - 1| over every corner and supply.  per_corner: {corner: {supply: A}}.
    ValueError (one line) on an empty set or a value that is not a finite number."""
    if not per_corner:
        raise ValueError(f"unitcell datasheet: {what}: no corner")
    span, errs = {}, []
    for c, d in per_corner.items():
        if not d:
            raise ValueError(f"unitcell datasheet: {what} at {c}: no supply point")
        v = [_num(x, f"{what} at {c}, supply {k}") for k, x in d.items()]
        span[c] = (min(v), max(v))
        errs += [abs(x / iu - 1) for x in v]
    return span, max(errs)


def corner_extreme(per_corner: dict, sense: str, what: str) -> float:
    """The greatest (sense "max") or least ("min") value over the corners; ValueError (one line)
    on an empty set or a value that is not a finite number (never skipped)."""
    if not per_corner:
        raise ValueError(f"unitcell datasheet: {what}: no corner")
    v = [_num(x, f"{what} at {c}") for c, x in per_corner.items()]
    if sense == "max":
        return max(v)
    if sense == "min":
        return min(v)
    raise ValueError(f"unitcell datasheet: sense {sense!r} is neither max nor min")


def _fmt(x, unit, k=1.0, nd=3):
    return f"{x / k:.{nd}g} {unit}"


def compliance_limit(v_tail_ss: float) -> float:
    """The compliance the unit source must reach: the switch tail at ss less TAIL_DIP (the dip
    of the tail node at the LO crossing)."""
    return _num(v_tail_ss, "switch tail at ss") - benches.TAIL_DIP


def compliance_margin(v_tail_ss: float, compliance: float) -> float:
    """The bench limit compliance_headroom (spec/spec.yaml) judged as the specification judges
    a row: the headroom (switch tail at ss - TAIL_DIP - compliance) against its limit; >= 0
    passes.  The one judgement of the unit-cell datasheet's compliance row and of its test."""
    from .. import spec as spectab
    row = {r["id"]: r for r in spectab.load_benches()}["compliance_headroom"]
    return spectab.margin(row, compliance_limit(v_tail_ss) - _num(compliance, "compliance"))


def compliance_ok(v_tail_ss: float, compliance: float) -> bool:
    return compliance_margin(v_tail_ss, compliance) >= 0


def hand_targets(root: Path, spec=None) -> dict:
    """Targets from the hand analysis of the switch the build draws: the switch tail voltage at
    ss (compliance limit) and the hand analysis's unit sigma, read from the hand stage's output
    (root/hand/hand.json).  Without that file the switch headroom bench of the hand analysis
    (dutile.hand.switch_headroom) is run here for `spec` ("src" says so; no unit sigma); without
    either a ValueError (one line): no typed value stands in.  A hand.json without its headroom
    ss row or its matching sigma_u is a ValueError (one line)."""
    f = Path(root) / "hand" / "hand.json"
    if not f.exists():
        if spec is None:
            raise ValueError(f"unitcell: no hand analysis {f} and no size to run its switch headroom bench for")
        from .. import hand
        ss = [r for r in hand.switch_headroom(spec) if r["mos"] == "ss"]
        return {"v_tail_ss": _num(ss[0]["vs"], "switch headroom ss vs"),
                "src": "switch headroom bench of the hand analysis, run by the unit-cell stage"}
    out = {}
    try:
        h = json.loads(f.read_text())
        ss = [r for r in h["headroom"] if r["mos"] == "ss"]
        if len(ss) != 1:
            raise ValueError(f"{len(ss)} ss rows in 'headroom'")
        out["v_tail_ss"] = _num(ss[0]["vs"], "hand.json headroom ss vs")
        out["sigma_hand"] = _num(h["matching"]["sigma_u"], "hand.json matching sigma_u")
    except (ValueError, KeyError, TypeError) as e:
        what = f"no {e}" if isinstance(e, KeyError) else str(e).splitlines()[0]
        raise ValueError(f"unitcell: hand analysis {f} unreadable: {what}") from None
    out["src"] = "hand.json of this build"
    return out


def datasheet(sz: dict, ch: dict, sign: dict | None, bits: int, hand: dict) -> tuple[str, list[dict]]:
    """hand: hand_targets of the build (the compliance limit and the unit sigma come from it)."""
    iu = sz["iunit"]
    cmax = compliance_limit(hand["v_tail_ss"])
    rows = []
    cn = list(ch["corners"])

    def row(fig, target, vals, margin, ok):
        rows.append({"figure": fig, "target": target, "values": vals, "margin": margin, "pass": ok})

    # current at D = VDD over supply, per corner
    span, worst = current_error({c: r["i_vdd"] for c, r in ch["corners"].items()}, iu, "I at D = VDD")
    vals = {c: f"{lo * 1e6:.2f}..{hi * 1e6:.2f} uA" for c, (lo, hi) in span.items()}
    row(f"I unit, D = VDD, VDD {benches.SUPPLIES[0]}..{benches.SUPPLIES[-1]} V",
        f"{iu * 1e6:.2f} uA +-{I_TOL * 100:.0f} %", vals, f"{(I_TOL - worst) * 100:+.1f} %-pt", worst <= I_TOL)
    # the least current at the swing bottom per corner, judged by its error (as before: the
    # least, which the swing bottom's compliance lowers)
    span, _ = current_error({c: r["i_lo"] for c, r in ch["corners"].items()}, iu, "I at the swing bottom")
    vals = {c: f"{lo * 1e6:.2f} uA" for c, (lo, _) in span.items()}
    worst = corner_extreme({c: abs(lo / iu - 1) for c, (lo, _) in span.items()}, "max", "I error at the swing bottom")
    row(f"I unit, D = VDD - {benches.SWING} V (swing bottom)", f"{iu * 1e6:.2f} uA +-{I_TOL * 100:.0f} %",
        vals, f"{(I_TOL - worst) * 100:+.1f} %-pt", worst <= I_TOL)
    comp = {c: r["compliance"] for c, r in ch["corners"].items()}
    w = corner_extreme(comp, "max", "compliance")
    row("compliance (1 % below saturated line)",
        f"<= {cmax:.3f} V (switch tail at ss {hand['v_tail_ss']:.3f} V - {benches.TAIL_DIP * 1e3:.0f} mV; {hand['src']})",
        {c: f"{v:.3f} V" for c, v in comp.items()}, f"{compliance_margin(hand['v_tail_ss'], w):+.3f} V",
        compliance_ok(hand["v_tail_ss"], w))
    vx = {c: r["vx"] for c, r in ch["corners"].items()}
    vlo, vhi = corner_extreme(vx, "min", "VX"), corner_extreme(vx, "max", "VX")
    row("source drain VX (D = VDD)", "0.25..0.35 V", {c: f"{v:.3f} V" for c, v in vx.items()},
        f"{min(vlo - 0.25, 0.35 - vhi):+.3f} V", 0.25 <= vlo and vhi <= 0.35)
    rt = rout_target(bits)
    ro = {c: r["rout_dc"] for c, r in ch["corners"].items()}
    rmin = corner_extreme(ro, "min", "Rout DC")
    row(f"Rout DC at D = 1.2 V (INL <= {INL_ROUT_BUDGET} LSB s.e.)", f">= {rt / 1e3:.0f} kohm",
        {c: f"{v / 1e3:.0f} kohm" for c, v in ro.items()}, f"x{rmin / rt:.2f}", rmin >= rt)
    row(f"Rout at {benches.FLO / 1e9:g} GHz", "info (switch/array)",
        {c: f"{r['rout_flo'] / 1e3:.1f} kohm" for c, r in ch["corners"].items()}, "-", True)
    row(f"Cout at {benches.FLO / 1e9:g} GHz", "info (switch/array)",
        {c: f"{r['cout_flo'] * 1e15:.2f} fF" for c, r in ch["corners"].items()}, "-", True)
    row("VBN / VBC (replica bias)", "info",
        {c: f"{r['vbn']:.3f} / {r['vbc']:.3f} V" for c, r in ch["corners"].items()}, "-", True)
    m = ch.get("mc")
    if m:
        row(f"sigma(I)/I, MC {m['n']} instances, seed {m['seed']} (tt)",
            f"<= {sz['sigma_target'] * 100:.2f} % (Pelgrom pred. {sz['sigma_pelgrom'] * 100:.2f} %"
            + (f"; hand analysis {hand['sigma_hand'] * 100:.2f} %" if "sigma_hand" in hand else "") + ")",
            {"tt-typ-typ": f"{m['sigma_rel'] * 100:.2f} % (95 % CI {m['ci95'][0] * 100:.2f}..{m['ci95'][1] * 100:.2f})"},
            f"x{sz['sigma_target'] / m['sigma_rel']:.2f}", m["sigma_rel"] <= sz["sigma_target"])
        inl = 3 * 0.5 * math.sqrt(2 ** bits) * m["sigma_rel"]
        row(f"INL 3-sigma from MC sigma ({bits} bit)", f"<= {INL_LIMIT} LSB",
            {"tt-typ-typ": f"{inl:.3f} LSB"}, f"{INL_LIMIT - inl:+.3f} LSB", inl <= INL_LIMIT)
    if sign:
        for k, s in sign.items():
            lvs = "match" if s["lvs_match"] else "MISMATCH"
            row(f"sign-off {s['cell']}", "DRC 0 (full deck, no density), LVS match",
                {"-": f"DRC {s['drc_total']}, LVS {lvs}"}, "-", s["drc_total"] == 0 and s["lvs_match"])
    # markdown
    hdr = "| figure | target | " + " | ".join(cn) + " | margin | pass |"
    out = [f"# Unit current source, iunit = {iu * 1e6:g} uA, {bits} bit", "",
           f"Sizes: source W/L = {sz['src']['w']}/{sz['src']['l']} um (ng {sz['src']['ng']}), "
           f"cascode W/L = {sz['cas']['w']}/{sz['cas']['l']} um (ng {sz['cas']['ng']}); "
           f"gm/Id {sz['gmid_src']:g} / {sz['gmid_cas']:g} 1/V; "
           f"Pelgrom from {', '.join(sz['mismatch_source'].values())}.", "",
           hdr, "|" + "---|" * (len(cn) + 4)]
    for r in rows:
        if "-" in r["values"]:      # corner-independent figure: shown once
            vals = [r["values"]["-"]] + [""] * (len(cn) - 1)
        else:
            vals = [r["values"].get(c, "") for c in cn]
        out.append(f"| {r['figure']} | {r['target']} | " + " | ".join(vals) + f" | {r['margin']} | {'yes' if r['pass'] else 'NO'} |")
    return "\n".join(out) + "\n", rows


def run(spec, out: Path) -> dict:
    out = Path(out)
    info = cells.build_cells(spec.iunit, spec.bits, out)
    sign = cells.signoff_all(info, out)
    sz = info["sizing"]
    ch = characterise(sz, spec.corners, mc_n=60, keep=out / "sim")
    md, rows = datasheet(sz, ch, sign, spec.bits, hand_targets(out.parent, spec))
    (out / "datasheet.md").write_text(md)
    (out / "unitcell.json").write_text(json.dumps({"sizing": sz, "bench": ch, "signoff": sign,
                                                   "rows": rows, "pitch": info["pitch"]}, indent=1, default=float))
    bad = [r["figure"] for r in rows if not r["pass"]]
    return {"cells": {k: v["name"] for k, v in info["cells"].items()}, "failing": bad,
            "pitch_um": [info["pitch"]["w_um"], info["pitch"]["h_um"]]}
