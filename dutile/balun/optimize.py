"""Closed-loop re-centring of the balun on the real elements (ngspice over the kit models).

The ideal lattice values (design.element_values) assume lossless, parasitic-free elements.
The spiral pi models (series R, oxide and substrate shunts) and the cmim series resistance move
the balance point, mostly the phase (hand analysis: ~10 deg at Q = 10).  Here the three
capacitors C1 (series), Cp (shunt at OUTP) and Cb (DC block) are re-centred by Nelder-Mead over
ngspice runs: the objective is the worst normalised margin over the cap x res corners of
imbalance, phase error and S22 (DAC as current source), with a small weight on output power.
The spirals stay at their sized geometry (discrete turns); if the caps cannot reach the
targets the report says so.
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
LOOP_CORNERS = [("typ", "typ"), ("bcs", "bcs"), ("bcs", "wcs"), ("wcs", "bcs"), ("wcs", "wcs")]


def norm_margins(fig: dict, limits: dict | None = None) -> dict:
    lim = limits or bench.load_limits()
    out = {}
    for sid in ("imbalance", "phase_err", "s22", "pout_fs"):
        key, sense, l = lim[sid]
        scale = {"imbalance": 0.5, "phase_err": 5.0, "s22": 5.0, "pout_fs": 1.0}[sid]
        out[sid] = bench.margin(key, sense, l, fig[key]) / scale
    return out


def recentre(p: BalunParams, block_of: Callable[[BalunParams], str], rdiff: float, rload: float,
             ifs: float, work: Path | None = None, corners=LOOP_CORNERS, maxiter: int = 60,
             log: list | None = None) -> tuple[BalunParams, dict]:
    """Return re-centred params and {corner: figures} at the optimum."""
    from scipy.optimize import minimize
    work = Path(work or tempfile.mkdtemp(prefix="balun_opt_"))
    base = {"C1": p.C1, "Cp": p.Cp, "Cb": p.Cb}
    names = list(base)
    cache: dict = {}
    n_eval = [0]

    def params_of(x):
        return p.with_(**{n: base[n] * math.exp(xi) for n, xi in zip(names, x)})

    def evaluate(x):
        key = tuple(round(float(v), 5) for v in x)
        if key in cache:
            return cache[key]
        q = params_of(x)
        n_eval[0] += 1
        figs = bench.corner_sweep(block_of(q), q.flo, work / f"e{n_eval[0] % 4}", ifs=ifs,
                                  rdiff=rdiff, rload=rload, corners=corners, touchstone=False)
        ms = {c: norm_margins(f) for c, f in figs.items()}
        shape = ("imbalance", "phase_err", "s22", "pout_fs")
        typ = min(ms[("typ", "typ")][s] for s in shape)
        worst = min(min(m[s] for s in shape) for m in ms.values())
        # typical first (it must pass), then the worst corner; margins normalised (see norm_margins)
        cost = -(min(typ, 0.3) + 0.5 * worst + 0.1 * typ)
        cache[key] = (cost, figs)
        if log is not None:
            log.append({"x": key, "cost": cost, "worst": worst})
        return cache[key]

    x0 = np.zeros(len(names))
    res = minimize(lambda x: evaluate(x)[0], x0, method="Nelder-Mead",
                   options={"maxiter": maxiter, "xatol": 2e-3, "fatol": 2e-3,
                            "initial_simplex": np.vstack([x0] + [x0 + 0.15 * np.eye(len(names))[i]
                                                                  for i in range(len(names))])})
    best = params_of(res.x)
    return best, evaluate(res.x)[1]
