"""Stand-alone sign-off of one spiral: GDS (spiral cell under a top cell with pins and a substrate
tap), its LVS netlist, kit DRC (full deck, no density) and kit LVS."""
from __future__ import annotations

from pathlib import Path

from .geometry import SpiralGeom
from . import layout, model


def lvs_netlist(g: SpiralGeom, name: str = "spiral") -> str:
    """Top-cell LVS netlist: the kit inductor device and the ptap1 tap (the kit deck extracts a
    ptap1 as a 2-terminal R between its Metal1 net and the substrate)."""
    return "\n".join([
        f"* {name}_top: stand-alone spiral for kit LVS",
        f".subckt {name}_top LA LB SUB",
        "Rtap SUB sub_i ptap1 A=4p P=8u",
        model.lvs_instance(g, "L1", "LA", "LB", "sub_i").strip(),
        ".ends", ""])


def write(g: SpiralGeom, out: Path, name: str = "spiral") -> tuple[Path, Path, str]:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly, top = layout.standalone(g, name)
    gds = out / f"{name}.gds"
    ly.write(str(gds))
    cir = out / f"{name}_lvs.cir"
    cir.write_text(lvs_netlist(g, name))
    sim = out / f"{name}_sim.cir"
    sim.write_text(model.subckt(g, 2.5e9, name))
    return gds, cir, top.name


def signoff(g: SpiralGeom, out: Path, name: str = "spiral"):
    """(DrcResult, LvsResult) for g, run in out/."""
    from ..signoff import run_drc, run_lvs
    import shutil
    for d in ("drc", "lvs"):      # the LVS runner reads every *.log in its run dir: start clean
        shutil.rmtree(Path(out) / d, ignore_errors=True)
    gds, cir, top = write(g, out, name)
    drc = run_drc(gds, top, Path(out) / "drc")
    lvs = run_lvs(gds, cir, top, Path(out) / "lvs")
    return drc, lvs
