"""`make bench` rows of the characterisation (N = 6): wall time of one corner on one worker and
on every core (the parallel speed-up), the CPU cost per code-deck, and the cost of the default
corner set + 20-run Monte Carlo (measured from the last full run's results.json when it exists,
else extrapolated from the per-code cost measured here, and said so).

Issue 7 target: default corner set + 20-run MC within 10 minutes on 2 cores."""
from __future__ import annotations

import json
import os
import tempfile
import time
from pathlib import Path

CODES = [0, 32, 63]          # three codes: enough decks for the speed-up on a few cores


def bench() -> list:
    from .. import kit
    from ..params import make_spec
    from . import runner
    spec = make_spec(6)
    rows = []
    per_code = {}
    for jobs in (1, os.cpu_count() or 2):
        with tempfile.TemporaryDirectory(prefix="dutile_char_bench_") as d:
            t0 = time.time()
            res = runner.characterise(spec, Path(d) / "w", corners=[kit.Corner()], codes=CODES,
                                      sp_codes=[], mc_runs=0, jobs=jobs)
            wall = time.time() - t0
        per_code[jobs] = (wall, res["timing"]["cpu_s"])
        rows.append((f"n6m4 tt, {len(CODES)} codes, {jobs} worker(s)", wall,
                     f"ngspice CPU {res['timing']['cpu_s']:.0f} s in {res['timing']['decks']} decks"))
    w1, wn = per_code[1][0], per_code[os.cpu_count() or 2][0]
    rows.append(("parallel speed-up (1 worker / all cores)", w1 / wn, f"{os.cpu_count()} cores"))
    cpu_code = per_code[1][1] / len(CODES)
    n_default = 3 * 64 + 20 * len(runner.short_codes(6))
    rows.append(("CPU seconds per code-deck (tt)", cpu_code, "one code: 12 LO periods, 4 ps steps"))
    full = Path(__file__).resolve().parents[2] / "build" / "n6m4" / "characterise" / "results.json"
    if full.exists():
        t = json.loads(full.read_text())["timing"]
        rows.append(("last full run (build/n6m4/characterise): wall", t["wall_s"],
                     f"{t['decks']} decks on {t['jobs']} workers, ngspice CPU {t['cpu_s']:.0f} s; "
                     f"on 2 cores >= {t['cpu_s'] / 2 / 60:.0f} min (target 10 min)"))
    rows.append(("default set (3 x 64 codes) + 20-run MC (10 codes), extrapolated to 2 cores",
                 n_default * cpu_code / 2, f"{n_default} code-decks x {cpu_code:.0f} CPU-s / 2 (target 600 s)"))
    return rows
