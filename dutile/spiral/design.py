"""Sizing: a spiral for a target inductance at a frequency.

Search: integer turns 2..8 (LA and LB on the same, bottom side: the balun routes both ports one
way and the kit deck then extracts a meaningful diameter), widths WIDTHS, spacing at the TopMetal2
minimum (the closest spacing gives the most mutual inductance per length, so the least series
resistance for the target).  For each (turns, w) the outer diameter is solved by bisection on
the Greenhouse inductance and rounded to the 0.01 um grid; the candidate must hit the target
within TOL and resonate above SRF_MIN_RATIO * f (pi model, port 2 grounded).  Of those, the best
Q at f wins; within 1 % of the best Q the smaller one.
"""
from __future__ import annotations

import math

import numpy as np

from .geometry import GRID, SpiralGeom
from . import model

WIDTHS = (4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)
TURNS = (2, 3, 4, 5, 6, 7, 8)
TOL = 0.01
SRF_MIN_RATIO = 2.0


def q_at(g: SpiralGeom, f: float) -> float:
    p = model.pi_params(g, f)
    y11, _, _ = model.y_matrix(p, np.array([f]))
    return float(-np.imag(y11[0]) / np.real(y11[0]))


def srf(g: SpiralGeom, f: float) -> float | None:
    fs = np.linspace(0.1e9, 40e9, 800)
    return model.figures(model.pi_params(g, f), fs)["srf"]


def _solve_d(L: float, w: float, s: float, n: float, d_lo: float, d_hi: float) -> SpiralGeom | None:
    def mk(d):
        d = round(round(d / GRID) * GRID, 2)
        try:
            return SpiralGeom(d, w, s, n)
        except ValueError:
            return None
    lo = d_lo
    while mk(lo) is None and lo < d_hi:
        lo += max(w, 2.0)
    glo, ghi = mk(lo), mk(d_hi)
    if glo is None or ghi is None:
        return None
    if model.greenhouse_L(glo) > L * (1 + TOL) or model.greenhouse_L(ghi) < L * (1 - TOL):
        return None
    a, b = lo, d_hi
    for _ in range(40):
        m = (a + b) / 2
        g = mk(m)
        if g is None:
            a = m
            continue
        Lm = model.greenhouse_L(g)
        if abs(Lm / L - 1) < TOL / 4:
            return g
        if Lm < L:
            a = m
        else:
            b = m
        if b - a < GRID:
            break
    g = mk((a + b) / 2)
    return g if g is not None and abs(model.greenhouse_L(g) / L - 1) < TOL else None


def candidates(L_target: float, f: float, max_d_out: float = 400.0, s: float = 2.0):
    out = []
    for n in TURNS:
        for w in WIDTHS:
            g = _solve_d(L_target, w, s, n, 40.0, max_d_out)
            if g is None:
                continue
            out.append((g, q_at(g, f)))
    return out


def size_for(L_target: float, f: float, max_d_out: float = 400.0) -> SpiralGeom:
    """A geometry within 1 % of L_target (Greenhouse) with the best Q at f, d_out <= max_d_out."""
    if not (0.1e-9 <= L_target <= 50e-9):
        raise ValueError(f"spiral: target inductance {L_target:.3g} H outside 0.1..50 nH")
    if not (1e8 <= f <= 2e10):
        raise ValueError(f"spiral: frequency {f:.3g} Hz outside 0.1..20 GHz")
    cands = candidates(L_target, f, max_d_out)
    ok = [(g, q) for g, q in cands if (srf(g, f) or math.inf) >= SRF_MIN_RATIO * f]
    if not ok:
        raise ValueError(f"spiral: no square spiral of d_out <= {max_d_out:g} um gives "
                         f"{L_target * 1e9:.3g} nH within {TOL:.0%} with SRF >= {SRF_MIN_RATIO:g} f")
    qbest = max(q for _, q in ok)
    near = [(g, q) for g, q in ok if q >= qbest * 0.99]
    return min(near, key=lambda gq: gq[0].d_out)[0]
