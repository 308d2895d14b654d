"""How far a figure is from the answer it is compared with, in units of its stated tolerance
(tests/test_figures_known.py, tests/test_crosscheck.py)."""
from __future__ import annotations

import math


def off(kind: str, tol: float, got: float, want: float) -> float:
    """|got - want| / tol for kind "abs" (dB, dBc, any absolute), "deg" (the angle difference
    wrapped to +-180 deg) or "rel" (|got / want - 1|); inf when either value is not finite (a
    NaN is never within a tolerance).  > 1: a miss."""
    if not (math.isfinite(got) and math.isfinite(want)):
        return math.inf
    if kind == "rel":
        return abs(got / want - 1) / tol
    if kind == "deg":
        return abs((got - want + 180.0) % 360.0 - 180.0) / tol
    if kind == "abs":
        return abs(got - want) / tol
    raise ValueError(f"tolerance kind {kind!r}: neither abs, deg nor rel")
