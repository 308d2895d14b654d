"""Our own density fill for the finished tile (klayout.db), generated at build time.

Why not the kit's filler macros (libs.tech/klayout/tech/macros/sg13g2_filler_*.lym): they fill
only inside an EdgeSeal (a tile has none), they do not keep fill out of inductors (IND) or
MIM capacitors, and their Activ pattern (3.4 um squares on a 5 um pitch, 46 %) cannot reach the
kit's 35 % global Activ density on a tile of which ~30 % is inductor.

Rule values come from the kit DRC deck's JSON at run time (layout.rules()); the rules are the
kit's filler tables (5.6 AFil, 5.9 GFil, 5.18 MFil, 5.23 TM1Fil, 5.26 TM2Fil of
libs.tech/klayout/tech/drc/rule_decks and docs/extra_rules.md), the density tables
(density.drc) and these exclusions of ours:

  * IND (27/0) and every `*.nofill` (x/23) layer: no fill of any layer (the spirals' model
    assumes none; the kit's inductor PCell draws the same nofill layers);
  * MIM (36/0) grown by MIM_KEEP: no metal fill M1..TopMetal2 (the capacitors' plates and their
    parasitics stay as extracted); Activ/GatPoly fill may pass under them;
  * the OUTP/OUTN TopMetal2 routes grown by RF_KEEP: no TopMetal1, Metal5 or TopMetal2 fill, so
    both routes keep the same (fill-free) surroundings;
  * Activ filler and GatPoly filler never overlap (the kit LVS joins filler and drawn layers:
    an overlap would extract as a floating MOSFET); AG_SPACE apart.

Fill shapes are instances of small fill cells placed by Cell.fill_region, all below one
container cell `<top>_fill`; nothing of the blocks is touched.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit
from .layout import rules, snap

MIM_KEEP = 3.0        # um: metal-fill keep-out around MIM
RF_KEEP = 3.0         # um: TM1/M5/TM2 fill keep-out around the OUTP/OUTN routes
AG_SPACE = 0.15       # um: Activ filler to GatPoly filler (no kit rule for fillers; > Gat.d 0.07)
EDGE_KEEP = 1.0       # um: fill stays this far inside the tile's bounding box
G_W = 1.75            # um: GatPoly strip width of the combined Activ+GatPoly fill cell
DEV_KEEP = 1.0        # um: keep-out of every fill layer around poly-resistor markers
IMP_KEEP = 0.3        # um: Activ fill stays off pSD/nSD (no implanted filler taps)


def _um(x: float) -> int:
    return int(round(x * 1000))


def _box(x0, y0, x1, y1):
    import klayout.db as db
    return db.Box(_um(x0), _um(y0), _um(x1), _um(y1))


def _ring(reg, d: float):
    """The band within d of the region's edges (inside and outside)."""
    return reg.sized(_um(d)) - reg.sized(-_um(d))


def _fill_cell(ly, name, shapes):
    """A fill cell with shapes [(layer name, (x0, y0, x1, y1))]."""
    c = ly.create_cell(name)
    for lname, b in shapes:
        c.shapes(ly.layer(*kit.layer(lname, "filler"))).insert(_box(*b))
    return c


def add_fill(gds_in: Path, top: str, gds_out: Path, rf_boxes: list | None = None,
             g_w: float = G_W) -> dict:
    """Read the tile, add fill below a `<top>_fill` container, write gds_out.  Returns the
    fill area per layer (um2) and the instance counts.  g_w: GatPoly strip width of the
    combined Activ+GatPoly cell (sets the Activ/GatPoly split; see fill_balanced)."""
    import klayout.db as db
    r = rules()
    ly = db.Layout()
    ly.read(str(gds_in))
    t = ly.cell(top)
    dbu = ly.dbu
    chip = db.Region(t.bbox())
    inner = chip.sized(-_um(EDGE_KEEP))

    def reg(lname, purpose="drawing"):
        li = ly.find_layer(*kit.layer(lname, purpose))
        return db.Region() if li is None else db.Region(t.begin_shapes_rec(li)).merged()

    ind = reg("IND")
    mim = reg("MIM")
    trans = reg("TRANS")
    nwell, nbl = reg("NWell"), reg("nBuLay")
    activ, gatpoly, cont = reg("Activ"), reg("GatPoly"), reg("Cont")
    psd, nsdb, salb = reg("pSD"), reg("nSD", "block"), reg("SalBlock")
    pwb = reg("PWell", "block")
    # device-defining markers of the blocks (poly resistors: PolyRes/RES/EXTBlock/SalBlock,
    # implants): no fill of any layer on or next to them, so every device stays as drawn
    dev = (reg("PolyRes") | reg("RES") | reg("EXTBlock") | salb).sized(_um(DEV_KEEP))
    implant = (psd | reg("nSD")).sized(_um(IMP_KEEP))
    rf = db.Region()
    for b in rf_boxes or []:
        rf.insert(_box(*b))

    # ---------------- Activ / GatPoly -------------------------------------------------------
    well = nwell | nbl
    a_excl = (activ.sized(_um(r["AFil_c1"])) | gatpoly.sized(_um(r["AFil_c"]))
              | cont.sized(_um(r["AFil_c"])) | _ring(well, r["AFil_d"])
              | trans.sized(_um(r["AFil_e"])) | _ring(pwb, r["AFil_i"]) | pwb
              | reg("Activ", "nofill") | ind | dev | implant)
    g_excl = ((activ | gatpoly | cont | psd | nsdb | salb).sized(_um(r["GFil_d"]))
              | _ring(well, r["GFil_e"]) | trans.sized(_um(r["GFil_f"])) | pwb
              | reg("GatPoly", "nofill") | ind | dev)
    a_ok = inner - a_excl
    g_ok = inner - g_excl
    ag_ok = a_ok & g_ok

    a_w = min(r["AFil_a"], 5.0)                # Activ filler square (AFil.a max width)
    a_s = r["AFil_b"]                          # Activ filler space
    g_s = r["GFil_c"]                          # GatPoly filler space
    g_w = min(max(r["GFil_b"], g_w), r["GFil_a"])   # GatPoly strip width (GFil.b .. GFil.a)
    # combined cell (footprint px x py): a GatPoly strip of the full cell height, AG_SPACE,
    # the Activ square, AG_SPACE.  On the one global grid, cells abutting in y join their
    # strips into continuous lines (no GatPoly end-to-end space needed); cells abutting in x
    # keep a_s between Activ squares (px - a_w >= a_s) and AG_SPACE strip to square.
    px = g_w + 2 * AG_SPACE + a_w
    py = a_w + a_s
    if px - a_w < a_s:
        px = a_w + a_s
    ha, hg = a_s / 2, g_s / 2
    ag = _fill_cell(ly, f"{top}_fill_ag", [
        ("GatPoly", (0.0, 0.0, g_w, py)),
        ("Activ", (g_w + AG_SPACE, ha, g_w + AG_SPACE + a_w, ha + a_w))])
    a1 = _fill_cell(ly, f"{top}_fill_a", [("Activ", (ha, ha, ha + a_w, ha + a_w))])
    a_small = max(r["AFil_a1"], 1.0) * 2       # 2 um squares in the leftovers
    a2 = _fill_cell(ly, f"{top}_fill_a2", [("Activ", (ha, ha, ha + a_small, ha + a_small))])
    g1 = _fill_cell(ly, f"{top}_fill_g", [("GatPoly", (hg, hg, hg + g_w, py - hg))])

    cont_cell = ly.create_cell(f"{top}_fill")
    t.insert(db.CellInstArray(cont_cell.cell_index(), db.Trans()))

    def fill(region, cell, w, h):
        """Place `cell` (footprint w x h um) on a fixed global grid inside region; returns the
        region left unfilled."""
        if region.is_empty():
            return region
        fb = db.Box(0, 0, _um(w), _um(h))
        rem = db.Region()
        cont_cell.fill_region(region, cell.cell_index(), fb, db.Point(0, 0), rem, db.Vector(0, 0), None,
                              db.Box())
        return rem

    # 1) combined Activ+GatPoly cells where both are allowed
    fill(ag_ok, ag, px, py)
    placed_ag = _placed(cont_cell, ag, ly)
    # 2) Activ-only cells in what is left for Activ (away from the placed GatPoly strips)
    g_placed = _layer_of(cont_cell, ly, "GatPoly")
    a_left = a_ok - _layer_of(cont_cell, ly, "Activ").sized(_um(a_s)) - g_placed.sized(_um(AG_SPACE))
    fill(a_left, a1, a_w + a_s, a_w + a_s)
    a_left = a_ok - _layer_of(cont_cell, ly, "Activ").sized(_um(a_s)) - g_placed.sized(_um(AG_SPACE))
    fill(a_left, a2, a_small + a_s, a_small + a_s)
    # 3) GatPoly-only strips where GatPoly is allowed and no Activ filler is near
    g_left = g_ok - _layer_of(cont_cell, ly, "GatPoly").sized(_um(g_s)) \
        - _layer_of(cont_cell, ly, "Activ").sized(_um(AG_SPACE))
    fill(g_left, g1, g_w + g_s, py)

    # ---------------- metals ----------------------------------------------------------------
    mkeep = mim.sized(_um(MIM_KEEP))
    m_w = r["MFil_a2"]                         # 5 um squares (MFil.a2 max width)
    m_s = max(r["MFil_b"], r["MFil_c"])        # filler space
    m_small = 2.0
    for k, lname in enumerate(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 1):
        excl = (reg(lname).sized(_um(r["MFil_c"])) | trans.sized(_um(r["MFil_d"]))
                | reg(lname, "nofill") | reg(lname, "slit") | ind | mkeep | dev)
        if lname == "Metal5":
            excl |= rf.sized(_um(RF_KEEP))
        ok = inner - excl
        big = _fill_cell(ly, f"{top}_fill_m{k}", [(lname, (m_s / 2, m_s / 2, m_s / 2 + m_w, m_s / 2 + m_w))])
        sm = _fill_cell(ly, f"{top}_fill_m{k}s", [(lname, (m_s / 2, m_s / 2, m_s / 2 + m_small, m_s / 2 + m_small))])
        fill(ok, big, m_w + m_s, m_w + m_s)
        left = ok - _layer_of(cont_cell, ly, lname).sized(_um(m_s))
        fill(left, sm, m_small + m_s, m_small + m_s)
    for k, (lname, pre) in enumerate([("TopMetal1", "TM1Fil"), ("TopMetal2", "TM2Fil")], 1):
        w, s = r[f"{pre}_a1"], r[f"{pre}_b"]   # 10 um squares (max width), filler space
        # TMxFil.c 3 um is the deck's minimum; the kit's own filler macro keeps 3.05 um
        # ("exact value of 3.0 ... causes random DRC violations"): we keep 3.1
        excl = (reg(lname).sized(_um(r[f"{pre}_c"] + 0.1)) | trans.sized(_um(r[f"{pre}_d"]))
                | reg(lname, "nofill") | reg(lname, "slit") | ind | mkeep | dev
                | rf.sized(_um(RF_KEEP)))
        ok = inner - excl
        big = _fill_cell(ly, f"{top}_fill_tm{k}", [(lname, (s / 2, s / 2, s / 2 + w, s / 2 + w))])
        wsm = r[f"{pre}_a"]                    # 5 um squares (min width) in the leftovers
        sm = _fill_cell(ly, f"{top}_fill_tm{k}s", [(lname, (s / 2, s / 2, s / 2 + wsm, s / 2 + wsm))])
        fill(ok, big, w + s, w + s)
        left = ok - _layer_of(cont_cell, ly, lname).sized(_um(s))
        fill(left, sm, wsm + s, wsm + s)

    ly.write(str(gds_out))
    area = {}
    for lname in ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                  "TopMetal1", "TopMetal2"]:
        area[lname] = round(_layer_of(cont_cell, ly, lname).area() * dbu * dbu, 1)
    return {"fill_area_um2": area, "ag_cells": placed_ag, "g_w_um": g_w,
            "chip_um2": round(chip.area() * dbu * dbu, 1)}


def min_density() -> dict:
    """The deck's global minimum densities (fractions) of Activ and GatPoly."""
    r = rules()
    return {"Activ": r["AFil_g"], "GatPoly": r["GFil_g"]}


MARGIN = 0.003        # fraction: Activ/GatPoly global density kept above the kit minima


def fill_balanced(gds_in: Path, top: str, gds_out: Path, rf_boxes: list | None = None,
                  margin: float = MARGIN, widths=(G_W, 1.5, 2.0, 1.25, 2.25, 1.0, 2.5)) -> dict:
    """add_fill with the GatPoly strip width chosen so that both Activ and GatPoly clear the
    deck's global minimum density by `margin` (tried in order, the first that does wins; else
    the one with the largest smaller margin, and the DRC run reports the shortfall)."""
    lim = min_density()
    best = None
    for w in widths:
        info = add_fill(gds_in, top, gds_out, rf_boxes, g_w=w)
        dens = densities(gds_out, top)
        m = min(dens[k] - lim[k] for k in lim)
        if best is None or m > best[0]:
            best = (m, w)
        if m >= margin:
            info["density_margin"] = round(m, 4)
            return info
    info = add_fill(gds_in, top, gds_out, rf_boxes, g_w=best[1])
    info["density_margin"] = round(best[0], 4)
    return info


def _layer_of(cell, ly, lname):
    import klayout.db as db
    li = ly.find_layer(*kit.layer(lname, "filler"))
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def _placed(cell, fc, ly) -> int:
    return sum(1 for i in cell.each_inst() if i.cell_index == fc.cell_index())


def densities(gds: Path, top: str) -> dict:
    """Drawn + filler density per layer over the bounding box (the deck's chip area when there
    is no prBoundary/EdgeSeal), as density.drc computes it."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    chip = t.bbox().area()
    out = {}
    for lname in ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                  "TopMetal1", "TopMetal2"]:
        reg = db.Region()
        for p in ("drawing", "filler"):
            li = ly.find_layer(*kit.layer(lname, p))
            if li is not None:
                reg |= db.Region(t.begin_shapes_rec(li))
        if lname == "Activ":
            li = ly.find_layer(1, 20)      # Activ.mask, counted by density.drc
            if li is not None:
                reg |= db.Region(t.begin_shapes_rec(li))
        li = ly.find_layer(*kit.layer(lname, "slit")) if lname.startswith(("Metal", "Top")) else None
        if li is not None:
            reg -= db.Region(t.begin_shapes_rec(li))
        out[lname] = round(reg.merged().area() / chip, 4)
    return out
