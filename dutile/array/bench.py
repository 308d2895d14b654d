"""`make bench` rows of the array stage: per size, seconds per step of `dutile.array.flow.run`
(layout + LVS netlist + wiring trace = our code; Yosys/OpenROAD/Icarus decoder build, ngspice
bias sizing, kit DRC/LVS decks, Magic LEF, OpenROAD LEF read = tools).

Two totals per size: the whole build with the decoder's place and route, and the array stage
as `dutile build` runs it (the decoder is its own stage before it, so the array stage merges
the decoder stage's output and skips that step)."""
from __future__ import annotations

import tempfile
from pathlib import Path

SIZES = (4, 6)
IUNIT: dict = {}         # default unit current per size


def bench() -> list:
    from ..params import make_spec
    from . import flow
    rows = []
    for bits in SIZES:
        s = make_spec(bits, iunit=IUNIT.get(bits))
        with tempfile.TemporaryDirectory(prefix=f"dutile_array_bench_{s.name}_") as d:
            r = flow.run(s, Path(d))
        st = r["step_seconds"]
        own = r["own_seconds"]
        tot = own + r["tool_seconds"]
        for k, v in st.items():
            rows.append((f"{s.name} {k}", v, "own code" if k in flow.OWN else "tool"))
        verdict = (f"DRC {r['drc_total']}, LVS {'match' if r['lvs_match'] else 'MISMATCH'}, "
                   f"wiring {'ok' if not r.get('enable_map_errors') else 'WRONG'}")
        rows.append((f"{s.name} total with decoder PnR (netlist, GDS, LEF, DRC, LVS)", tot,
                     f"own {own:.1f} s = {100 * own / tot:.1f} %; {verdict}"))
        stage = tot - st.get("decoder", 0.0)
        rows.append((f"{s.name} array stage (decoder from its own stage)", stage,
                     f"own {own:.1f} s = {100 * own / stage:.1f} %; target N=6 <= 120 s"))
    return rows
