"""Spiral GDS through klayout.db, drawn from geometry.paths() (the same source as the model).

The cell carries the kit LVS deck's inductor2 recognition (libs.tech/klayout/tech/lvs/rule_decks/
ind_derivations.lvs): IND 27/0 marker, IND.pin 27/2 port boxes straddling the marker edge on the
port leads, LA/LB text on IND.text 27/25, `inductor2` on TEXT 63/0 inside the marker.  Like the
kit's own inductor cell it blocks PWell and all fillers under the marker.
"""
from __future__ import annotations

from .. import kit
from .geometry import PORT_STUB, SpiralGeom, paths, via_boxes

NOFILL = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def _li(ly, name, purpose="drawing"):
    l, d = kit.layer(name, purpose)
    return ly.layer(l, d)


def port_positions(g: SpiralGeom) -> dict:
    """Lead ends (cell coordinates, um) where the balun's TopMetal2 (width g.w) must connect.

    The leads run vertically: LA always leaves downwards; LB downwards for integer turns,
    upwards for half turns.  Returned as {'LA': (x, y), 'LB': (x, y), 'layer': 'TopMetal2',
    'width': w, 'dir': {'LA': -1, 'LB': +-1}} (dir = y direction pointing away from the spiral)."""
    e = g.inner_end
    return {"LA": (g.x_la, g.y_port_la), "LB": (e[0], g.y_port_lb), "layer": "TopMetal2",
            "width": g.w, "dir": {"LA": -1, "LB": 1 if g.exits_top else -1}}


def draw_spiral(ly, g: SpiralGeom, name: str | None = None):
    """Draw g into a new cell of layout ly; return the cell."""
    import klayout.db as db
    cell = ly.create_cell(name or f"spiral_d{g.d_out:g}_w{g.w:g}_s{g.s:g}_n{g.turns:g}".replace(".", "p"))
    for layer, pts, b, e in paths(g):
        path = db.DPath([db.DPoint(x, y) for x, y in pts], g.w, b, e)
        cell.shapes(_li(ly, layer)).insert(path.polygon())
    # merge per layer so each metal is stored as its true polygons
    for layer in ("TopMetal2", "TopMetal1"):
        li = _li(ly, layer)
        r = db.Region(cell.shapes(li)).merged()
        cell.shapes(li).clear()
        cell.shapes(li).insert(r)
    tv2 = _li(ly, "TopVia2")
    for x0, y0, x1, y1 in via_boxes(g):
        cell.shapes(tv2).insert(db.DBox(x0, y0, x1, y1))
    mx0, my0, mx1, my1 = g.marker_box()
    mk = db.DBox(mx0, my0, mx1, my1)
    cell.shapes(_li(ly, "IND")).insert(mk)
    cell.shapes(_li(ly, "PWell", "block")).insert(mk)
    for n in NOFILL:
        box = mk
        if n == "GatPoly":
            # GFil.i: a GatPoly:nofill shape may be at most GFil_i x GFil_i (400 um, kit deck)
            from .. import process
            lim = process.rule_value("GFil_i")
            cy = (my0 + my1) / 2
            box = mk & db.DBox(-lim / 2, cy - lim / 2, lim / 2, cy + lim / 2)
        cell.shapes(_li(ly, n, "nofill")).insert(box)
    pp = port_positions(g)
    for pin in ("LA", "LB"):
        x, y = pp[pin]
        yc = y + PORT_STUB * pp["dir"][pin] * -1      # on the marker edge
        box = db.DBox(x - g.w / 2, yc - PORT_STUB, x + g.w / 2, yc + PORT_STUB)
        cell.shapes(_li(ly, "IND", "pin")).insert(box)
        cell.shapes(_li(ly, "IND", "text")).insert(db.DText(pin, db.DTrans(db.DVector(x, yc))))
    cell.shapes(_li(ly, "TEXT")).insert(db.DText("inductor2", db.DTrans(db.DVector(0, 0))))
    return cell


def standalone(g: SpiralGeom, name: str = "spiral", with_tap: bool = True):
    """A layout with one spiral cell under a top cell `name`_top that has TopMetal2 pins LA/LB on the
    lead ends (and a kit ptap1 tap with a Metal1 pin SUB 10 um beside the marker); for sign-off
    tests and the geometry check's planted fault.  Returns (layout, top cell)."""
    import klayout.db as db
    ly = kit.new_layout()
    top = ly.create_cell(f"{name}_top")
    sp = draw_spiral(ly, g, name)
    top.insert(db.DCellInstArray(sp.cell_index(), db.DTrans()))
    pp = port_positions(g)
    for pin in ("LA", "LB"):
        x, y = pp[pin]
        d = pp["dir"][pin]
        box = db.DBox(x - g.w / 2, min(y, y + d * 2.0), x + g.w / 2, max(y, y + d * 2.0))
        top.shapes(_li(ly, "TopMetal2")).insert(box)
        top.shapes(_li(ly, "TopMetal2", "pin")).insert(box)
        top.shapes(_li(ly, "TopMetal2", "text")).insert(db.DText(pin, db.DTrans(db.DVector(x, y + d))))
    if with_tap:
        tap = kit.pcell(ly, "ptap1", w="2u", l="2u")
        mx0, my0, mx1, my1 = g.marker_box()
        x, y = mx0 - 10.0, my0
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x, y))))
        bb = tap.dbbox()
        cx, cy = x + bb.center().x, y + bb.center().y
        top.shapes(_li(ly, "Metal1", "pin")).insert(db.DBox(cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3))
        top.shapes(_li(ly, "Metal1", "text")).insert(db.DText("SUB", db.DTrans(db.DVector(cx, cy))))
    return ly, top
