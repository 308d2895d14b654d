"""Build the unit-source cell family for one unit current: netlists (SPICE + LVS CDL), GDS,
and kit DRC (full deck, no density) + LVS per cell."""
from __future__ import annotations

import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from ..signoff import run_drc, run_lvs
from . import layout, netlist, sizing

KINDS = ("unit", "dummy", "edge_tb", "edge_lr", "corner")
RING = (2, 2)   # unit rows x columns inside the dummy ring of the ring demo


def cell_name(kind: str, iunit: float) -> str:
    return f"dutile_uc_{kind}_{round(iunit * 1e7):d}n"[: 60].replace("_0n", "_0n")


def build_cells(iunit: float, bits: int, out: Path, kinds=KINDS) -> dict:
    """Write <cell>.gds, <cell>.sp (Hdl21 SPICE) and <cell>.cdl (LVS form) for each kind."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sz = sizing.size_unit(iunit, bits)
    p = netlist.UnitParams.from_sizing(sz)
    tag = f"{iunit * 1e6:g}u".replace(".", "p")
    info = {"sizing": sz, "cells": {}}
    for kind in kinds:
        name = f"dutile_uc_{kind}_{tag}"
        ly = kit.new_layout()
        if kind in ("unit", "dummy"):
            cell, g = layout.draw_unit(ly, p, name, dummy=(kind == "dummy"))
            gen = (netlist.UnitSource if kind == "unit" else netlist.DummySource)(p, name)
        else:
            k = {"edge_tb": "tb", "edge_lr": "lr", "corner": "corner"}[kind]
            cell = layout.draw_edge(ly, p, name, k)
            gen = netlist.TapCell(name, ("VBN", "VBC", "VSS") if k == "tb" else ("VSS",),
                                  *layout.ptap1_size(p, k))
            g = layout.geometry(p)
        gds = layout.write_gds(ly, cell, out / f"{name}.gds")
        (out / f"{name}.sp").write_text(gen.spice())
        (out / f"{name}.cdl").write_text(gen.cdl())
        bb = cell.dbbox()
        info["cells"][kind] = {"name": name, "gds": str(gds), "w_um": round(bb.width(), 3),
                               "h_um": round(bb.height(), 3)}
    # the ring demo: rows x cols units in a dummy ring in the guard ring, all by abutment
    ly = kit.new_layout()
    cs = layout.draw_family(ly, p, tag)
    rname = f"dutile_uc_ring_{tag}"
    top, units = layout.assemble_ring(ly, p, RING[0], RING[1], rname, cs)
    layout.write_gds(ly, top, out / f"{rname}.gds")
    sub = lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("*")) + "\n"
    taps = {k: netlist.TapCell(cs[k].name, ("VBN", "VBC", "VSS") if k.startswith("edge_tb") else ("VSS",),
                               *layout.ptap1_size(p, {"edge_tb": "tb", "edge_tb_bus": "tb", "edge_lr": "lr",
                                                      "corner": "corner"}[k]))
            for k in ("edge_tb", "edge_tb_bus", "edge_lr", "corner")}
    (out / f"{rname}.cdl").write_text(
        "* ring demo\n" + layout.ring_netlist(RING[0], RING[1], rname, {k: c.name for k, c in cs.items()}, units)
        + sub(netlist.UnitSource(p, cs["unit"].name).cdl())
        + sub(netlist.DummySource(p, cs["dummy"].name).cdl())
        + "".join(sub(t.cdl(sub_port=True)) for t in taps.values()))
    bb = top.dbbox()
    info["cells"]["ring"] = {"name": rname, "gds": str(out / f"{rname}.gds"), "w_um": round(bb.width(), 3),
                             "h_um": round(bb.height(), 3), "units": len(units)}
    info["pitch"] = {"w_um": layout.geometry(p)["w"], "h_um": layout.geometry(p)["h"],
                     "guard_um": layout.geometry(p)["guard"]}
    (out / "cells.json").write_text(json.dumps(info, indent=1, default=float))
    return info


def signoff_cell(gds: Path, cdl: Path, name: str, run_root: Path) -> dict:
    """Kit DRC (no density) and LVS of one cell in fresh run directories."""
    d, l = Path(run_root) / f"drc_{name}", Path(run_root) / f"lvs_{name}"
    for r in (d, l):
        shutil.rmtree(r, ignore_errors=True)   # the kit LVS appends to its logs: start clean
    drc = run_drc(gds, name, d)
    lvs = run_lvs(gds, cdl, name, l)
    return {"cell": name, "drc_total": drc.total, "drc": drc.violations, "drc_summary": drc.summary(),
            "lvs_match": lvs.match, "lvs_summary": lvs.summary()}


def signoff_all(info: dict, out: Path, workers: int = 2) -> dict:
    out = Path(out)
    jobs = []
    with ThreadPoolExecutor(max_workers=workers) as ex:
        for kind, c in info["cells"].items():
            n = c["name"]
            jobs.append((kind, ex.submit(signoff_cell, out / f"{n}.gds", out / f"{n}.cdl", n, out / "signoff")))
        res = {k: f.result() for k, f in jobs}
    return res


if __name__ == "__main__":  # pragma: no cover
    import sys
    iu = sizing_iu = float(sys.argv[1]) if len(sys.argv) > 1 else 70e-6
    out = Path(sys.argv[2] if len(sys.argv) > 2 else f"build/unitcell_{iu * 1e6:g}u")
    info = build_cells(iu, 6, out)
    res = signoff_all(info, out)
    for k, r in res.items():
        print(f"{k:8s} {r['drc_summary']} | {r['lvs_summary']}")
    (out / "signoff.json").write_text(json.dumps(res, indent=1))
