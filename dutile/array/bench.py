"""`make bench` rows of the array stage: per size, seconds per step of `dutile.array.flow.run`
(layout + LVS netlist = our code; kit DRC/LVS decks, Magic LEF, OpenROAD LEF read = tools)."""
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
        tot = r["own_seconds"] + r["tool_seconds"]
        for k, v in st.items():
            rows.append((f"{s.name} {k}", v, "own code" if k in flow.OWN else "kit tool"))
        rows.append((f"{s.name} total (netlist, GDS, LEF, DRC, LVS)", tot,
                     f"own {r['own_seconds']:.1f} s = {100 * r['own_seconds'] / tot:.1f} %; "
                     f"DRC {r['drc_total']}, LVS {'match' if r['lvs_match'] else 'MISMATCH'}"))
    return rows
