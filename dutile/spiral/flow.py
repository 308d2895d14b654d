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


def write_sweep(geoms: list[SpiralGeom], out: Path, name: str = "sweep") -> tuple[Path, Path, str]:
    """Several spirals side by side under one top cell (one DRC / LVS run for a sweep), each in
    its own cell `name`_<i> with TopMetal2 pins LA<i>/LB<i>; one ptap1 tap with pin SUB."""
    import klayout.db as db
    from .. import kit
    from .layout import _li, draw_spiral, port_positions
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = kit.new_layout()
    top = ly.create_cell(f"{name}_top")
    x = 0.0
    lines = [f"* {name}_top: spiral sweep for kit LVS", f".subckt {name}_top "
             + " ".join(f"LA{i} LB{i}" for i in range(len(geoms))) + " SUB",
             "Rtap SUB sub_i ptap1 A=4p P=8u"]
    for i, g in enumerate(geoms):
        mx0, my0, mx1, my1 = g.marker_box()
        x += -mx0
        c = draw_spiral(ly, g, f"{name}_{i}")
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x, 0))))
        pp = port_positions(g)
        for pin in ("LA", "LB"):
            px, py = pp[pin]
            d = pp["dir"][pin]
            box = db.DBox(x + px - g.w / 2, min(py, py + 2 * d), x + px + g.w / 2, max(py, py + 2 * d))
            top.shapes(_li(ly, "TopMetal2")).insert(box)
            top.shapes(_li(ly, "TopMetal2", "pin")).insert(box)
            top.shapes(_li(ly, "TopMetal2", "text")).insert(db.DText(f"{pin}{i}", db.DTrans(db.DVector(x + px, py + d))))
        lines.append(model.lvs_instance(g, f"L{i}", f"LA{i}", f"LB{i}", "sub_i").strip())
        x += mx1 + 20.0
    tap = kit.pcell(ly, "ptap1", w="2u", l="2u")
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(-20.0, -40.0))))
    bb = tap.dbbox()
    cx, cy = -20.0 + bb.center().x, -40.0 + bb.center().y
    top.shapes(_li(ly, "Metal1", "pin")).insert(db.DBox(cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3))
    top.shapes(_li(ly, "Metal1", "text")).insert(db.DText("SUB", db.DTrans(db.DVector(cx, cy))))
    lines += [".ends", ""]
    gds = out / f"{name}.gds"
    ly.write(str(gds))
    cir = out / f"{name}_lvs.cir"
    cir.write_text("\n".join(lines))
    return gds, cir, top.name


STAGE_L = (2e-9, 4e-9, 8e-9, 12e-9)    # the balun's range at 2.5 GHz (issue 3: roughly 2-12 nH);
                                        # the stage scales it by 2.5 GHz / flo (L ~ R / w)


def stage(spec, out: Path, signoff: bool = True) -> dict:
    """`dutile build` stage `spiral`: size one spiral per STAGE_L at the LO frequency, draw them
    (one GDS, one cell each), write their simulation subcircuits, run the geometry-versus-model
    check on the GDS and that netlist, and (signoff=True) kit DRC and LVS of the GDS.  Any
    failure fails the stage."""
    import numpy as np
    from . import check, design
    out = Path(out)
    targets, geoms, missing = [], [], []
    for L0 in STAGE_L:
        L = L0 * 2.5e9 / spec.flo
        try:
            geoms.append(design.size_for(L, spec.flo, max_d_out=320.0))
            targets.append(L)
        except ValueError as e:
            missing.append((L, str(e)))
    if not geoms:
        raise RuntimeError(f"no spiral realizable at {spec.flo:.3g} Hz: {missing[0][1]}")
    gds, lvs_cir, top = write_sweep(geoms, out, "spirals")
    sim = out / "spirals_sim.cir"
    sim.write_text("\n".join(model.subckt(g, spec.flo, f"spirals_{i}") for i, g in enumerate(geoms)))
    rep = check.check(gds, sim)
    (out / "geomcheck.md").write_text(rep.text() + "\n")
    if not rep.ok:
        raise RuntimeError("spiral geometry-versus-model check failed: "
                           + ", ".join(r.name for r in rep.rows if not r.ok))
    rows = ["| target nH | geometry | Ls nH | Rs ohm | Q | SRF GHz | area mm2 |", "|---|---|---|---|---|---|---|"]
    for L, g in zip(targets, geoms):
        p = model.pi_params(g, spec.flo)
        srf = model.figures(p, np.linspace(0.1e9, 40e9, 2000))["srf"]
        mx0, my0, mx1, my1 = g.marker_box()
        rows.append(f"| {L * 1e9:g} | {g} | {p['Ls'] * 1e9:.3f} | {p['Rs']:.2f} | {design.q_at(g, spec.flo):.2f} | "
                    f"{f'{srf / 1e9:.2f}' if srf else '> 40'} | {(mx1 - mx0) * (my1 - my0) * 1e-6:.4f} |")
    for L, msg in missing:
        rows.append(f"| {L * 1e9:.3g} | not realizable: {msg} | | | | | |")
    (out / "spirals.md").write_text(f"Spirals sized at {spec.flo / 1e9:g} GHz (dutile.spiral.design.size_for)\n\n"
                                    + "\n".join(rows) + "\n")
    info = {"spirals": len(geoms), "geomcheck": "pass"}
    if signoff:
        from ..signoff import run_drc, run_lvs
        drc = run_drc(gds, top, out / "drc")
        lvs = run_lvs(gds, lvs_cir, top, out / "lvs")
        (out / "signoff.md").write_text(drc.summary() + "\n" + lvs.summary() + "\n")
        if not (drc.clean and lvs.match):
            raise RuntimeError(f"spiral sign-off failed: {drc.summary()}; {lvs.summary()}")
        info.update(drc="clean", lvs="match")
    return info
