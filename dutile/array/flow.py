"""`dutile build` stage "array": GDS, LVS netlist, LEF, kit DRC (full deck plus the kit's
antenna deck, no density) and kit LVS of one DAC array; fails (no outputs kept) unless DRC
(antenna included) is clean and LVS matches.

Timing per step is recorded and split into our own code (layout + netlist generation) and
kit/EDA tools (KLayout DRC/LVS decks, Magic LEF, OpenROAD LEF read)."""
from __future__ import annotations

import json
import shutil
import time
from pathlib import Path

from ..params import DacSpec
from ..signoff import run_drc, run_lvs, write_lef
from . import layout, lvs, wiring

OWN = ("layout", "lvs_netlist", "wiring")
TOOLS = ("decoder", "sim_netlist", "drc", "lvs", "lef", "lef_read", "extract")   # sim_netlist:
# dutile.array.netlist.generate, whose time is ngspice sizing the VBC diode (the bias devices
# come from it); decoder: Yosys + OpenROAD + Icarus of dutile.decoder.flow (when not given)


def build_decoder(spec: DacSpec, out: Path) -> Path:
    """Routed decoder of spec's split in <out>/decoder (dutile.decoder.flow.run without its
    stand-alone sign-off: the merged array is signed off as a whole).  Raises unless the
    detailed route is clean and the exhaustive gate-level check passes."""
    from ..decoder.flow import run as drun
    from ..decoder.gen import DecoderSpec
    d = Path(out) / "decoder"
    drun(DecoderSpec(spec.msb, spec.lsb), d, signoff=False)
    return d


def read_lef_openroad(lef: Path, top: str, run_dir: Path) -> dict:
    """OpenROAD reads the kit's tech LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef) and the
    array LEF; returns the macro size, the pin count and the pin names it sees (with the layer
    of each pin's first shape)."""
    import re
    from ..decoder.flow import _run
    from ..decoder.kitfiles import tech_lef
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / "read_lef.tcl"
    tcl.write_text(f"""read_lef {tech_lef()}
read_lef {Path(lef).resolve()}
set m [[ord::get_db] findMaster {top}]
puts "MACRO [ord::dbu_to_microns [$m getWidth]] [ord::dbu_to_microns [$m getHeight]] [llength [$m getMTerms]]"
foreach t [$m getMTerms] {{
  set layer "-"
  foreach p [$t getMPins] {{ foreach b [$p getGeometry] {{ set layer [[$b getTechLayer] getName]; break }}; break }}
  puts "MTERM [$t getName] $layer"
}}
exit
""")
    log = _run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], run_dir, "read_lef.log")
    m = re.search(r"^MACRO (\S+) (\S+) (\d+)", log, re.M)
    if not m:
        raise RuntimeError(f"OpenROAD did not find macro {top} in {lef}")
    names = dict(re.findall(r"^MTERM (\S+) (\S+)", log, re.M))
    return {"width_um": float(m.group(1)), "height_um": float(m.group(2)), "pins": int(m.group(3)),
            "pin_layers": names}


def extracted_view(spec: DacSpec, gds: Path, out: Path) -> tuple[Path, dict]:
    """The post-layout simulation view of the array GDS: Magic C extraction turned into a
    drop-in replacement of the schematic array (dutile.characterise.postlayout.sim_view),
    written to <out>/<top>_extracted.spice.  The balun stage designs against its output
    admittance and the post-layout benches simulate it."""
    from ..characterise import postlayout
    from .netlist import generate
    top = generate(spec).top
    pex = postlayout.extract_array(spec, Path(gds), Path(out) / "pex")
    text, info = postlayout.sim_view(spec, pex.read_text())
    f = Path(out) / f"{top}_extracted.spice"
    f.write_text(text)
    f.with_suffix(".json").write_text(json.dumps(info, indent=1, default=str))
    return f, {k: v for k, v in info.items() if k not in ("switch_caps", "switch_match", "ports")}


def run(spec: DacSpec, out: Path, signoff: bool = True, lef: bool = True,
        decoder: Path | None | bool = None, extract: bool = False) -> dict:
    """Build and sign off one array into `out`.  decoder: directory of a routed decoder of
    this split (e.g. the decoder build stage's output); None builds it into <out>/decoder;
    False draws the array without it (EN pins, the simulation view's ports).  extract: write
    the extracted simulation view (needs the merged decoder)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    sec: dict = {}
    if decoder is None:
        t = time.time()
        decoder = build_decoder(spec, out)
        sec["decoder"] = time.time() - t
    t = time.time()
    a = layout.build(spec, out, decoder=decoder or None)
    sec["layout"] = time.time() - t - a.t_bias_netlist
    sec["sim_netlist"] = a.t_bias_netlist
    t = time.time()
    cdl = lvs.write(a, out / f"{a.top}.cdl")
    sec["lvs_netlist"] = time.time() - t
    res = {"top": a.top, "gds": a.gds.name, "cdl": cdl.name, "bbox_um": list(a.bbox_um),
           "area_mm2": round(a.bbox_um[0] * a.bbox_um[1] * 1e-6, 4), "counts": a.counts,
           "cells": len(a.cells), "switch_weights": a.switch_weights, "pins": sorted(a.pins)}
    if a.decoder is not None:
        res["decoder"] = {"name": a.decoder.name, "dir": str(a.decoder.gds.parent),
                          "die_um": list(a.decoder.size), "origin_um": list(a.decoder.origin)}
        res["antenna_diodes"] = [list(t) for t in a.decoder.diodes]
        res["antenna_diode"] = layout.antenna_diode()
    # the leaf switch GDS files were only inputs of the merge
    for f in out.glob("dutile_sw_*.gds"):
        f.unlink()
    if signoff:
        t = time.time()
        # the antenna deck (optional in the kit runner) belongs to the sign-off: the decoder
        # inputs' long Metal4 risers fail Ant.b without their antenna diodes
        d = run_drc(a.gds, a.top, out / "drc", antenna=True)
        sec["drc"] = time.time() - t
        t = time.time()
        shutil.rmtree(out / "lvs", ignore_errors=True)
        lv = run_lvs(a.gds, cdl, a.top, out / "lvs")
        sec["lvs"] = time.time() - t
        res.update(drc_total=d.total, drc=d.violations, lvs_match=lv.match)
        if not (d.clean and lv.match):
            raise RuntimeError(f"array {spec.name}: {d.summary()}; "
                               f"LVS {'match' if lv.match else 'MISMATCH'}")
        if a.decoder is not None:
            # LVS cannot tell unary cells apart: the T[j] -> site order is checked on the GDS
            t = time.time()
            errs = wiring.check(spec, wiring.enable_map(a.gds, a.top, a.decoder.name))
            sec["wiring"] = time.time() - t
            res["enable_map_errors"] = errs
            if errs:
                raise RuntimeError(f"array {spec.name}: decoder wiring off the switching order: "
                                   f"{errs[0]} ({len(errs)} errors)")
    if extract and a.decoder is not None:
        t = time.time()
        f, xinfo = extracted_view(spec, a.gds, out)
        sec["extract"] = time.time() - t
        res["extracted_view"] = f.name
        res["extraction"] = xinfo
    if lef:
        t = time.time()
        f = write_lef(a.gds, a.top, out / f"{a.top}.lef", out / "magic_lef")
        sec["lef"] = time.time() - t
        t = time.time()
        res["lef_openroad"] = read_lef_openroad(f, a.top, out / "lef_read")
        sec["lef_read"] = time.time() - t
        res["lef"] = f.name
    res["step_seconds"] = {k: round(v, 2) for k, v in sec.items()}
    res["own_seconds"] = round(sum(v for k, v in sec.items() if k in OWN), 2)
    res["tool_seconds"] = round(sum(v for k, v in sec.items() if k in TOOLS), 2)
    (out / "array.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def stage(spec: DacSpec, out: Path) -> dict:
    """Build stage "array": merges the decoder stage's routed decoder (build/<size>/decoder)."""
    d = Path(out).resolve().parent / "decoder"
    return run(spec, out, decoder=d if d.is_dir() else None, extract=True)
