"""Closed-loop re-centring of the balun on the real elements (ngspice over the kit models).

The ideal values (design.element_values) assume lossless, parasitic-free elements.  The spiral
pi models (series R, oxide and substrate shunts), the sized spirals' actual inductance and the
cmim series resistance move the balance point; the feed tanks' loss adds to the
back-termination.  Here the capacitors (all but Cdec) and the back-termination Rt are re-centred
by Nelder-Mead over ngspice runs on the kit models: the objective puts the typical corner first
(its worst normalised margin of imbalance, phase error, S22 with the DAC as current source and
output power, capped at 0.3) and then the worst margin over the loop corners.  The spirals
stay at their sized geometry (discrete turns).
"""
from __future__ import annotations

import math
import tempfile
from pathlib import Path
from typing import Callable

import numpy as np

from . import bench
from .netlist import BalunParams

# corners in the loop: typical and the four extreme cap/res pairs (the middle ones lie inside)
SHAPE = ("imbalance", "phase_err", "s22", "pout_fs", "zin", "swing")
ZIN_TOL = 0.15   # design target (not a spec row): the DAC sees rdiff within 15 % (its swing budget)
SWING_TOL_DB = 1.0   # design target: the two DAC outputs swing alike (|20 log v(OUTP)/v(OUTN)|):
                     # an unequal split puts one output's trough below the switch's headroom
INFEASIBLE = 1e3   # cost of a point whose elements cannot be drawn (the loop steps back)
LOOP_CORNERS = [("typ", "typ"), ("bcs", "bcs"), ("bcs", "wcs"), ("wcs", "bcs"), ("wcs", "wcs")]


def norm_margins(fig: dict, limits: dict | None = None) -> dict:
    lim = limits or bench.load_limits()
    out = {}
    out["zin"] = (ZIN_TOL - fig["zin_err"]) / ZIN_TOL
    out["swing"] = (SWING_TOL_DB - abs(20 * math.log10(fig["swing_ratio"]))) / SWING_TOL_DB
    for sid in SHAPE[:4]:
        key, sense, l = lim[sid]
        scale = {"imbalance": 0.5, "phase_err": 5.0, "s22": 5.0, "pout_fs": 1.0}[sid]
        out[sid] = bench.margin(key, sense, l, fig[key]) / scale
    return out


def recentre(p: BalunParams, block_of: Callable[[BalunParams], str], rdiff: float, rload: float,
             ifs: float, work: Path | None = None, corners=LOOP_CORNERS, maxiter: int = 250,
             log: list | None = None, ydac: complex = 0j) -> tuple[BalunParams, dict]:
    """Return re-centred params and {corner: figures} at the optimum.  ydac: the DAC's output
    admittance per side (dutile.characterise.yout), the source the figures are taken with."""
    from scipy.optimize import minimize
    work = Path(work or tempfile.mkdtemp(prefix="balun_opt_"))
    base = {n: v for n, v in p.caps.items() if n != "Cdec"}
    base["RtP"], base["RtN"] = p.RtP, p.RtN
    names = list(base)
    cache: dict = {}
    n_eval = [0]

    def params_of(x):
        new = {n: base[n] * math.exp(xi) for n, xi in zip(names, x)}
        rp, rn = new.pop("RtP"), new.pop("RtN")
        return p.with_caps(**new).with_(RtP=rp, RtN=rn)

    def evaluate(x):
        key = tuple(round(float(v), 5) for v in x)
        if key in cache:
            return cache[key]
        q = params_of(x)
        try:
            block = block_of(q)
        except ValueError as e:          # a value the kit devices cannot draw (e.g. a cmim below
            cache[key] = (INFEASIBLE, None)   # the smallest unit): outside the search space
            if log is not None:
                log.append({"x": key, "cost": INFEASIBLE, "why": str(e)})
            return cache[key]
        n_eval[0] += 1
        figs = bench.corner_sweep(block, q.flo, work / f"e{n_eval[0] % 4}", ifs=ifs,
                                  rdiff=rdiff, rload=rload, corners=corners, touchstone=False,
                                  ydac=ydac)
        ms = {c: norm_margins(f) for c, f in figs.items()}
        shape = SHAPE
        typ = min(ms[("typ", "typ")][s] for s in shape)
        worst = min(min(m[s] for s in shape) for m in ms.values())
        # typical first (it must pass), then the worst corner; margins normalised (see norm_margins)
        cost = -(min(typ, 0.3) + 0.5 * worst + 0.1 * typ)
        cache[key] = (cost, figs)
        if log is not None:
            log.append({"x": key, "cost": cost, "worst": worst})
        return cache[key]

    x = np.zeros(len(names))
    for step in (0.1, 0.05, 0.02):      # Nelder-Mead with restarts on shrinking simplices
        res = minimize(lambda x: evaluate(x)[0], x, method="Nelder-Mead",
                       options={"maxfev": maxiter, "xatol": 1e-3, "fatol": 1e-4,
                                "initial_simplex": np.vstack([x] + [x + step * np.eye(len(names))[i]
                                                                     for i in range(len(names))])})
        x = res.x
    best = params_of(x)
    return best, evaluate(x)[1]
