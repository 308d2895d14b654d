"""klayout.db layout of the finished tile: the DAC array GDS (build stage `array`, decoder
merged) and the balun GDS (build stage `balun`) placed side by side and routed.

Floorplan (x right, y up; tile origin = lower-left corner of the bounding box):

    +--------------------------+----+------------------------------------------+
    | pin extensions (M3/M4)   |    |                                          |
    | VDD/VSS stacks M3 -> TM1 | V  |                                          |
    +--------------------------+ D  |  balun (its own GDS, pins OUTP OUTN OUT   |
    |                          | D  |  VDD VSS on TopMetal2 at its left edge)  |
    |  DAC array + decoder     |    |                                          |
    |  (its own GDS; pins on   | gap|                                          |
    |  its top edge, IREF at   |    |                                          |
    |  its bottom)             |    |                                          |
    +--------------------------+----+------------------------------------------+

Gap between array and balun, left to right: the OUTP/OUTN TopMetal2 verticals (one x, OUTP
above the tap, OUTN below), the VSS TopMetal1 vertical, the OUT TopMetal1 vertical (down to
the tile's bottom edge); the VDD TopMetal1 vertical runs down the balun's left strip onto its
VDD TopMetal1 track.

OUTP/OUTN: each output bus of the array (TopMetal1) is tapped by TopVia2 under a TopMetal2
route that runs right to the gap, turns up (OUTP) or down (OUTN) and enters the balun pin
from the left.  Both routes have the same width and, by the choice of the two tap heights
(y_P + y_N = pin_P + pin_N + (x_N - x_P)), the same length; every segment is TopMetal2 and
each has one tap of two TopVia2s, so both see the same resistance and nearly the same
capacitance.

Every rule value used for drawing (via sizes, enclosures, spacings) is read from the kit DRC
deck's JSON at run time (rules()).
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..params import DacSpec

G = 0.005                 # layout grid (rules()["grid"])
W_RF = 4.0                # TopMetal2 width of the OUTP/OUTN routes (< TM2.bR width 5: no 5 um rule)
W_SUP = 5.0               # TopMetal1 width of VDD/VSS/OUT routes
EDGE = 3.0                # clearance of new top metal from the array's bounding box
STACK = ["Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
TILE_PINS_ORDER = ["VDD", "VSS", "IREF", "LO", "LOB", "OUT"]


@lru_cache(maxsize=None)
def rules() -> dict:
    """Rule values of the kit DRC deck: sg13g2_tech_default.json overridden by the pycell
    library's sg13g2_tech_mod.json, as the deck itself merges them (density.drc
    get_drc_values)."""
    base = kit.tech("klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    mod = kit.tech("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
    r = dict(json.loads(base.read_text())["drc_rules"])
    if mod.exists():
        r.update(json.loads(mod.read_text()).get("drc_rules", {}))
    return r


def via_rule(via: str) -> tuple[float, float, float, float]:
    """(size, space, lower-metal enclosure, upper-metal enclosure) of a via layer."""
    r = rules()
    if via in ("Via1", "Via2", "Via3", "Via4"):
        # Vn.a size, Vn.b1 space (arrays of more than 3 vias), Vn.c1 enclosure on all sides
        return r["Vn_a"], r["Vn_b1"], r["Vn_c1"], r["Vn_c1"]
    if via == "TopVia1":
        return r["TV1_a"], r["TV1_b"], r["TV1_c"], r["TV1_d"]
    if via == "TopVia2":
        return r["TV2_a"], r["TV2_b"], r["TV2_c"], r["TV2_d"]
    raise ValueError(via)


def snap(x: float) -> float:
    return round(round(x / G) * G, 3)


@dataclass
class Block:
    name: str                 # top cell name
    gds: Path
    offset: tuple             # (dx, dy) um of its instance in the tile
    bbox: tuple               # (x0, y0, x1, y1) um, tile frame
    pins: dict                # name -> (layer, (x0, y0, x1, y1)) tile frame


@dataclass
class TileLayout:
    spec: DacSpec
    top: str
    gds: Path
    bbox_um: tuple
    area_mm2: float
    array: Block
    balun: Block
    pins: dict                # tile pin -> (layer, box)
    routes: dict = field(default_factory=dict)   # OUTP/OUTN route facts


def top_name(spec: DacSpec) -> str:
    return f"dutile_tile_{spec.name}"


def read_pins(ly, cell, dbu: float = 0.001) -> dict:
    """Pins of a block: every text on a kit `*.text` layer (datatype 25) of its top cell with
    the `*.pin` box of the same layer that contains it."""
    import klayout.db as db
    names = {v: k.split(".")[0] for k, v in kit.layer_map().items() if k.endswith(".text")}
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        lname = names.get((info.layer, info.datatype))
        if lname is None:
            continue
        pli = ly.find_layer(*kit.layer(lname, "pin"))
        boxes = [s.bbox() for s in cell.shapes(pli).each()] if pli is not None else []
        for s in cell.shapes(li).each():
            if not s.is_text():
                continue
            p = db.Point(s.text.x, s.text.y)
            hit = [b for b in boxes if b.contains(p)]
            if not hit:
                continue
            b = max(hit, key=lambda b: b.area())
            out[s.text_string] = (lname, (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return out


class _Draw:
    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell

    def li(self, name, purpose="drawing"):
        return self.ly.layer(*kit.layer(name, purpose))

    def box(self, name, x0, y0, x1, y1, purpose="drawing"):
        import klayout.db as db
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < G or y1 - y0 < G:
            raise ValueError(f"tile: empty {name} box {x0, y0, x1, y1}")
        self.cell.shapes(self.li(name, purpose)).insert(db.DBox(x0, y0, x1, y1))

    def vias(self, via, x0, y0, x1, y1, n_max: int | None = None):
        """Array of `via` inside the box (x0..y1) shrunk by the larger metal enclosure."""
        import klayout.db as db
        a, s, e_lo, e_hi = via_rule(via)
        e = max(e_lo, e_hi)
        wx, wy = x1 - x0 - 2 * e, y1 - y0 - 2 * e
        nx, ny = int((wx + s) // (a + s)), int((wy + s) // (a + s))
        if nx < 1 or ny < 1:
            raise ValueError(f"tile: {via} does not fit in {x0, y0, x1, y1}")
        if n_max:
            nx, ny = min(nx, n_max), min(ny, n_max)
        # centre the array on the grid
        bx = snap(x0 + (x1 - x0 - (nx * a + (nx - 1) * s)) / 2)
        by = snap(y0 + (y1 - y0 - (ny * a + (ny - 1) * s)) / 2)
        sh = self.cell.shapes(self.li(via))
        for i in range(nx):
            for j in range(ny):
                vx, vy = bx + i * (a + s), by + j * (a + s)
                sh.insert(db.DBox(snap(vx), snap(vy), snap(vx + a), snap(vy + a)))
        return nx * ny

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Metal boxes lo..hi (names in STACK) on one footprint with via arrays between."""
        i0, i1 = STACK.index(lo), STACK.index(hi)
        for k in range(i0, i1 + 1):
            n = STACK[k]
            if "Via" in n:
                self.vias(n, x0, y0, x1, y1)
            else:
                self.box(n, x0, y0, x1, y1)

    def pin(self, name, layer, x0, y0, x1, y1):
        import klayout.db as db
        self.box(layer, x0, y0, x1, y1, "pin")
        t = db.DText(name, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        self.cell.shapes(self.li(layer, "text")).insert(t)


def _import(ly, path: Path, topname: str):
    """Copy the cell tree of `topname` from `path` into `ly` (names kept where free)."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(path))
    t = src.cell(topname)
    if t is None:
        raise ValueError(f"tile: {path} has no cell {topname}")
    c = ly.create_cell(topname)
    c.copy_tree(t)
    return c


def _tm_obstacles(ly, cell, layer: str, dx: float, dy: float) -> list:
    """Merged `layer` shapes of a block as tile-frame boxes (x0, y0, x1, y1)."""
    import klayout.db as db
    li = ly.find_layer(*kit.layer(layer))
    if li is None:
        return []
    r = db.Region(cell.begin_shapes_rec(li)).merged()
    return [(p.bbox().left / 1000 + dx, p.bbox().bottom / 1000 + dy,
             p.bbox().right / 1000 + dx, p.bbox().top / 1000 + dy) for p in r.each()]


def _clear(box, obstacles, space) -> bool:
    x0, y0, x1, y1 = box
    return all(x1 + space <= a or a1 + space <= x0 or y1 + space <= b or b1 + space <= y0
               for a, b, a1, b1 in obstacles)



def _supply_jog(d, pin, y0: float, y1: float, x0: float, x1: float) -> None:
    """An array supply pin (Metal3, top edge) up to the jog band y0..y1, onto Metal4, right to
    the TopMetal1 vertical at x0..x1 and up the stack to it.  The jog is on Metal4 because it
    crosses the LO/LOB Metal3 pin extensions (the array's LO/LOB buses lie right of its supply
    buses)."""
    d.box("Metal3", pin[0], pin[1], pin[2], y1)
    d.stack("Metal3", "Metal4", pin[0], y0, pin[2], y1)
    d.box("Metal4", pin[0], y0, x1, y1)
    d.stack("Metal4", "TopMetal1", x0, y0 - 1.0, x1, y1 + 4.0)

def build(spec: DacSpec, out: Path, array_gds: Path, array_top: str, balun_gds: Path,
          balun_top: str = "balun", fill_w: float = 0.0) -> TileLayout:
    """Draw the tile GDS (no fill: fill.add_fill does that) into out/<top>.gds.

    The tile outline is drawn as one prBoundary (189/0) rectangle, which the kit density deck
    takes as the chip area.  fill_w: an empty strip that wide right of the balun, inside the
    outline, for density fill only (dutile.tile.flow widens the tile by it when the blocks
    leave too little free area for the kit's global Activ/GatPoly minima)."""
    import klayout.db as db
    r = rules()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name(spec))
    ca = _import(ly, array_gds, array_top)
    cb = _import(ly, balun_gds, balun_top)
    apins_local = read_pins(ly, ca)
    bpins_local = read_pins(ly, cb)
    ab, bb = ca.dbbox(), cb.dbbox()

    # ---- placement: array at the origin, balun right of the gap, bottoms aligned --------------
    # gap columns (left to right, from the array's right edge): EDGE, RF vertical (W_RF),
    # TM2 space, VSS vertical (W_SUP), TM1 space, OUT vertical (W_SUP), TM1 space -> balun.
    s1, s2 = max(r["TM1_b"], 2.0), r["TM2_b"]
    x_rf0 = ab.width() + EDGE
    x_vss0 = x_rf0 + W_RF + s2
    x_out0 = x_vss0 + W_SUP + s1
    x_bal = x_out0 + W_SUP + s1
    adx, ady = -ab.left, -ab.bottom
    bdx, bdy = x_bal - bb.left, -bb.bottom
    for c, dx, dy in ((ca, adx, ady), (cb, bdx, bdy)):
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(snap(dx), snap(dy)))))
    adx, ady, bdx, bdy = snap(adx), snap(ady), snap(bdx), snap(bdy)
    mv = lambda p, dx, dy: (p[0], (p[1][0] + dx, p[1][1] + dy, p[1][2] + dx, p[1][3] + dy))
    apins = {k: mv(v, adx, ady) for k, v in apins_local.items()}
    bpins = {k: mv(v, bdx, bdy) for k, v in bpins_local.items()}
    A = Block(array_top, Path(array_gds), (adx, ady),
              (0.0, 0.0, snap(ab.width()), snap(ab.height())), apins)
    B = Block(balun_top, Path(balun_gds), (bdx, bdy),
              (x_bal, 0.0, snap(x_bal + bb.width()), snap(bb.height())), bpins)
    W = snap(B.bbox[2] + fill_w)
    H = snap(max(A.bbox[3], B.bbox[3]))
    d = _Draw(ly, top)

    for n in ("OUTP", "OUTN", "VDD", "VSS"):
        if n not in apins:
            raise ValueError(f"tile: array {array_top} has no pin {n}")
    for n in ("OUTP", "OUTN", "OUT", "VDD", "VSS"):
        if n not in bpins or bpins[n][0] != "TopMetal2":
            raise ValueError(f"tile: balun {balun_top} lacks TopMetal2 pin {n}")
    if apins["OUTP"][0] != "TopMetal1" or apins["OUTN"][0] != "TopMetal1":
        raise ValueError("tile: the array's OUTP/OUTN pins are not TopMetal1 buses")

    # ---- OUTP / OUTN ------------------------------------------------------------------------
    # the TopMetal1 bus under each output pin (the array's drawn polygon containing the pin)
    tm1_a = _tm_obstacles(ly, ca, "TopMetal1", adx, ady)
    tm2_a = _tm_obstacles(ly, ca, "TopMetal2", adx, ady)
    tv1_a = _tm_obstacles(ly, ca, "TopVia1", adx, ady)

    def bus(n):
        px = (apins[n][1][0] + apins[n][1][2]) / 2
        py = (apins[n][1][1] + apins[n][1][3]) / 2
        hit = [b for b in tm1_a if b[0] <= px <= b[2] and b[1] <= py <= b[3]]
        if not hit:
            raise ValueError(f"tile: no TopMetal1 bus under the array pin {n}")
        return hit[0]
    busP, busN = bus("OUTP"), bus("OUTN")
    xP, xN = (busP[0] + busP[2]) / 2, (busN[0] + busN[2]) / 2
    pP, pN = bpins["OUTP"][1], bpins["OUTN"][1]
    yPp, yNp = (pP[1] + pP[3]) / 2, (pN[1] + pN[3]) / 2
    if not (xP < xN and yPp > yNp):
        raise ValueError("tile: expected OUTP left of OUTN on the array and above it on the balun")
    total = yPp + yNp + (xN - xP)          # y_P + y_N for equal lengths
    tv2 = via_rule("TopVia2")
    x_rf1 = x_rf0 + W_RF
    x_pin = (pP[0] + pP[2]) / 2
    chosen = None
    hw = W_RF / 2
    # smallest split 2*dd (>= W_RF + TM2 space) whose two taps clear the array's TopMetal2,
    # sit on their bus, and whose TopVia2s stay off the bus's TopVia1s
    dd = (W_RF + s2) / 2
    while dd < 120:
        yP, yN = snap(total / 2 + dd), snap(total / 2 - dd)
        # exact equality on the grid: move yN by the residual
        yN = snap(total - yP)
        hP = (busP[0], yP - hw, x_rf1, yP + hw)
        hN = (busN[0], yN - hw, x_rf1, yN + hw)
        onbus = busP[1] + hw <= yP <= busP[3] - hw and busN[1] + hw <= yN <= busN[3] - hw
        viaP = (busP[0], yP - hw, busP[2], yP + hw)
        viaN = (busN[0], yN - hw, busN[2], yN + hw)
        if onbus and _clear(hP, tm2_a, s2) and _clear(hN, tm2_a, s2) \
                and _clear(viaP, tv1_a, 0.0) and _clear(viaN, tv1_a, 0.0):
            chosen = (yP, yN)
            break
        dd += G * 10
    if chosen is None:
        raise ValueError("tile: found no tap heights for OUTP/OUTN clear of the array's TopMetal2")
    yP, yN = chosen
    rf_boxes = [
        # OUTP: tap, right to the RF column, up to the pin height, right into the pin
        (busP[0], yP - hw, x_rf1, yP + hw), (x_rf0, yP - hw, x_rf1, yPp + hw),
        (x_rf0, yPp - hw, pP[2], yPp + hw),
        # OUTN: tap, right, down, right into the pin
        (busN[0], yN - hw, x_rf1, yN + hw), (x_rf0, yNp - hw, x_rf1, yN + hw),
        (x_rf0, yNp - hw, pN[2], yNp + hw)]
    for b in rf_boxes:
        d.box("TopMetal2", *b)
    nvP = d.vias("TopVia2", busP[0], yP - hw, busP[2], yP + hw)
    nvN = d.vias("TopVia2", busN[0], yN - hw, busN[2], yN + hw)
    xc = (x_rf0 + x_rf1) / 2
    lenP = (xc - xP) + (yPp - yP) + (x_pin - xc)
    lenN = (xc - xN) + (yN - yNp) + (x_pin - xc)
    routes = {"width_um": W_RF, "layer": "TopMetal2", "OUTP_um": round(lenP, 3),
              "OUTN_um": round(lenN, 3), "tap_y_um": {"OUTP": yP, "OUTN": yN},
              "balun_pin_y_um": {"OUTP": yPp, "OUTN": yNp}, "topvia2": {"OUTP": nvP, "OUTN": nvN},
              "boxes": [[round(v, 3) for v in b] for b in rf_boxes]}

    # ---- VSS: array M3 pin -> M3 jog right -> stack to TM1 -> TM1 vertical down the gap ->
    #      TopVia2 + TM2 stub into the balun's VSS pin; the TM1 vertical continues to the top edge
    x_vss1 = x_vss0 + W_SUP
    pv = apins["VSS"][1]
    if abs(pv[3] - A.bbox[3]) > 1e-3:
        raise ValueError("tile: the array's VSS pin is not on its top edge")
    ytop = A.bbox[3]
    yj0, yj1 = ytop + 1.0, ytop + 3.0                     # M3 jog (2 um)
    _supply_jog(d, pv, yj0, yj1, x_vss0, x_vss1)
    bv = bpins["VSS"][1]
    yv = (bv[1] + bv[3]) / 2
    d.box("TopMetal1", x_vss0, yv - W_SUP / 2, x_vss1, H)
    d.vias("TopVia2", x_vss0, yv - W_RF / 2, x_vss1, yv + W_RF / 2)
    d.box("TopMetal2", x_vss0, yv - W_RF / 2, bv[2], yv + W_RF / 2)
    # ---- VDD: array M3 pin -> up above the VSS stack -> M3 right to the balun's strip ->
    #      stack to TM1 -> TM1 vertical down onto the balun's VDD TopMetal1 (under its VDD
    #      pin) and up to the top edge
    pd = apins["VDD"][1]
    if not (pd[2] < pv[0]):
        raise ValueError("tile: expected the array's VDD pin left of its VSS pin")
    bd = bpins["VDD"][1]
    x_vdd0 = bd[0]
    x_vdd1 = x_vdd0 + W_SUP - 1.0
    yd0 = yj1 + 4.0 + 3.0
    yd1 = yd0 + 2.0
    _supply_jog(d, pd, yd0, yd1, x_vdd0, x_vdd1)
    d.box("TopMetal1", x_vdd0, bd[1], x_vdd1, H)
    tm1_b = _tm_obstacles(ly, cb, "TopMetal1", bdx, bdy)
    if not any(b[0] <= x_vdd0 + 0.5 and b[2] >= x_vdd0 + 0.5 and b[1] <= bd[1] + 0.5 <= b[3]
               for b in tm1_b):
        raise ValueError("tile: no balun TopMetal1 under its VDD pin to land the VDD route on")
    # ---- OUT: balun OUT track (TM1 under its OUT pin) -> TM1 left to the OUT column -> down
    #      to the tile's bottom edge (tile pin OUT)
    x_out1 = x_out0 + W_SUP
    bo = bpins["OUT"][1]
    d.box("TopMetal1", x_out0, bo[1], bo[2], bo[3])
    d.box("TopMetal1", x_out0, 0.0, x_out1, bo[3])
    if not any(b[0] <= bo[0] + 0.5 and b[2] >= bo[0] + 0.5 and b[1] <= bo[1] + 0.5 <= b[3]
               for b in tm1_b):
        raise ValueError("tile: no balun TopMetal1 under its OUT pin to land the OUT route on")

    # ---- tile pins ---------------------------------------------------------------------------
    pins: dict = {}
    pins["VSS"] = ("TopMetal1", (x_vss0, H - 2.0, x_vss1, H))
    pins["VDD"] = ("TopMetal1", (x_vdd0, H - 2.0, x_vdd1, H))
    pins["OUT"] = ("TopMetal1", (x_out0, 0.0, x_out1, 2.0))
    for n, (lay, b) in apins.items():
        if n in ("OUTP", "OUTN", "VDD", "VSS"):
            continue
        x0, y0, x1, y1 = b
        if abs(y1 - A.bbox[3]) < 1e-3:          # top edge: straight up to the tile's top edge
            d.box(lay, x0, y0, x1, H)
            pins[n] = (lay, (x0, H - 1.0, x1, H))
        elif min(x0 - A.bbox[0], y0 - A.bbox[1]) < 5.0:
            # near the array's left or bottom edge (= the tile's): extend to the nearer one
            if x0 - A.bbox[0] <= y0 - A.bbox[1]:
                d.box(lay, 0.0, y0, x1, y1)
                pins[n] = (lay, (0.0, y0, x1, y1))
            else:
                d.box(lay, x0, 0.0, x1, y1)
                pins[n] = (lay, (x0, 0.0, x1, y1))
        else:
            raise ValueError(f"tile: array pin {n} at {b} is not on the top, bottom or left edge")
    for n, (lay, b) in pins.items():
        d.pin(n, lay, *b)

    # ---- outline ------------------------------------------------------------------------------
    d.box("prBoundary", 0.0, 0.0, W, H)

    # ---- write --------------------------------------------------------------------------------
    gds = out / f"{top.name}.gds"
    bbx = top.dbbox()
    if abs(bbx.left) > 1e-6 or abs(bbx.bottom) > 1e-6 or abs(bbx.right - W) > 1e-3 \
            or abs(bbx.top - H) > 1e-3:
        raise ValueError(f"tile: bounding box {bbx} is not the floorplan's 0,0..{W},{H}")
    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            raise ValueError(f"tile: stray top cell {c.name}")
    ly.write(str(gds))
    return TileLayout(spec, top.name, gds, (round(W, 3), round(H, 3)),
                      round(W * H * 1e-6, 4), A, B, pins, routes)
