"""Benchmarks for `make bench`: bench() -> [(name, seconds)]."""
from __future__ import annotations

import time

from .geometry import SpiralGeom


def bench() -> list[tuple[str, float]]:
    from . import model
    out = []
    g = SpiralGeom(300.0, 10.0, 2.0, 6.0)
    model.ln_gmd.cache_clear()
    t = time.perf_counter()
    model.greenhouse_L(g)
    out.append(("spiral: Greenhouse L, 6-turn 300 um (cold GMD cache; target <= 50 ms)", time.perf_counter() - t))
    t = time.perf_counter()
    model.greenhouse_L(SpiralGeom(300.0, 10.0, 2.0, 5.5))
    out.append(("spiral: Greenhouse L, 5.5-turn 300 um (warm GMD cache)", time.perf_counter() - t))
    t = time.perf_counter()
    model.neumann_L(g)
    out.append(("spiral: Neumann cross-check, 6-turn 300 um", time.perf_counter() - t))
    from . import design
    t = time.perf_counter()
    design.size_for(6e-9, 2.5e9, max_d_out=320)
    out.append(("spiral: size_for 6 nH at 2.5 GHz", time.perf_counter() - t))
    return out


if __name__ == "__main__":
    for n, s in bench():
        print(f"{n}: {s * 1e3:.1f} ms")
