"""klayout.db layouts of the unit-source family, drawn on one pitch so they abut.

Unit cell, bottom to top (x: devices on the left, bias columns on the right):
  VSS rail   Metal1 across the full width over a p+ substrate tap strip (Activ+pSD+Cont):
             every cell carries its own tap (LU.b), rails of neighbours merge by abutment
  source     kit PCell nmos (ng even): outer S/D strips = VSS, run down on Metal1 to the rail;
             inner strips = X, tied by a Metal2 strap
  gate bars  poly bars with contacts and Metal1 bars; the source gate bar runs right to the VBN
             column, the cascode gate bar to the VBC column (Via1 + Via2 stacks)
  cascode    kit PCell nmos: outer strips = X (Metal2 strap, Metal2 spine on the left to the
             source strap), inner strips = D, run up on Metal1 to the D bar
  D bar      Metal1 + Metal2 bar at the top; pin D on Metal2
  VBN, VBC   Metal3 columns over the full cell height on the right: they continue through every
             cell of a column (unit, dummy, top/bottom edge cells), pins on Metal3
Dummy: the same drawing with gate bars, X and D tied to VSS through a Metal2 spine; the bias
columns still pass through.  Edge cells (top/bottom: the cell width, left/right: the cell height)
and corner cells are substrate guard cells: a kit ptap1 tie (Substrate marker + "sub!" text over
a p+ tap) under Metal1 VSS; the top/bottom edges carry the
bias columns so the bias enters the matrix from outside the ring.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .netlist import UnitParams

G = 0.005


def _s(x: float) -> int:
    """um -> dbu on the 5 nm grid."""
    return int(round(x / G)) * 5


@dataclass
class Pitch:
    w: float      # unit/dummy cell width (um)
    h: float      # unit/dummy cell height (um)
    guard: float  # edge-cell thickness (um)


class Drawer:
    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell
        self.db = kit.pcell_library()[0]

    def li(self, name, purpose="drawing"):
        return self.ly.layer(*kit.layer(name, purpose))

    def box(self, name, x0, y0, x1, y1, purpose="drawing"):
        self.cell.shapes(self.li(name, purpose)).insert(
            self.db.Box(_s(min(x0, x1)), _s(min(y0, y1)), _s(max(x0, x1)), _s(max(y0, y1))))

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1, "pin")
        t = self.db.Text(net, self.db.Trans(_s((x0 + x1) / 2), _s((y0 + y1) / 2)))
        t.size = 100
        self.cell.shapes(self.li(layer, "text")).insert(t)

    def via1(self, xc, yc, m1=True):
        """Via1 0.19 centred at (xc, yc) with Metal1 (0.05 x-endcap... both axes) and Metal2 pads."""
        h = 0.095
        xc, yc = _s(xc) / 1000, _s(yc) / 1000     # centre on the grid: the via stays 0.19 square
        self.box("Via1", xc - h, yc - h, xc + h, yc + h)
        if m1:
            self.box("Metal1", xc - h - 0.05, yc - h - 0.05, xc + h + 0.05, yc + h + 0.05)
        self.box("Metal2", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)   # 0.16 um2 >= M2.d

    def via2(self, xc, yc):
        h = 0.095
        xc, yc = _s(xc) / 1000, _s(yc) / 1000
        self.box("Via2", xc - h, yc - h, xc + h, yc + h)
        self.box("Metal2", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        self.box("Metal3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)

    def conts(self, x0, x1, yc):
        """A row of 0.16 contacts between x0 and x1 (edges), pitch 0.36, centred row at yc."""
        n = max(1, int((x1 - x0 - 0.16) / 0.36) + 1)
        span = (n - 1) * 0.36 + 0.16
        xs = x0 + (x1 - x0 - span) / 2
        for i in range(n):
            a = _s(xs + i * 0.36) / 1000
            self.box("Cont", a, yc - 0.08, a + 0.16, yc + 0.08)

    def tap_h(self, x0, x1, y0, y1, psd_top=None):
        """Horizontal p+ tap strip with Metal1 over it (y0..y1 is the Metal1 rail).  Activ is
        pulled 0.15 in from every cell edge (abutted taps: 0.3 >= Act.b); pSD runs to the cell
        edges so that it merges across abutments (no pSD.b gaps), up to psd_top if given."""
        self.box("Metal1", x0, y0, x1, y1)
        yt = y1 if psd_top is None else psd_top
        self.box("Activ", x0 + 0.15, y0 + 0.15, x1 - 0.15, min(y1, yt) - 0.15 + (0.1 if psd_top else 0))
        self.box("pSD", x0, y0, x1, yt)
        ya, yb = y0 + 0.15, min(y1, yt) - 0.05 if psd_top else y1 - 0.15
        self.conts(x0 + 0.2, x1 - 0.2, (ya + yb) / 2)

    def tap_v(self, x0, x1, y0, y1):
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Activ", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)
        self.box("pSD", x0, y0, x1, y1)
        xc = (x0 + x1) / 2
        n = max(1, int((y1 - y0 - 0.4) / 0.36) + 1)
        for i in range(n):
            yc = y0 + 0.30 + i * 0.36
            if yc + 0.08 > y1 - 0.15 - 0.07 + 1e-6:   # Activ inset 0.15, Cnt.c 0.07
                break
            self.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    def device(self, w, l, ng, x0, y0):
        """Place a kit nmos PCell with its Activ origin at (x0, y0); return strips and gates (um)."""
        db = self.db
        pc = kit.pcell(self.ly, "nmos", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(_s(x0), _s(y0))))
        m1 = sorted(db.Region(pc.begin_shapes_rec(self.li("Metal1"))).each(), key=lambda p: p.bbox().left)
        gp = sorted(db.Region(pc.begin_shapes_rec(self.li("GatPoly"))).each(), key=lambda p: p.bbox().left)
        act = db.Region(pc.begin_shapes_rec(self.li("Activ"))).bbox()
        f = lambda b: (x0 + b.left / 1000, y0 + b.bottom / 1000, x0 + b.right / 1000, y0 + b.top / 1000)
        return [f(p.bbox()) for p in m1], [f(p.bbox()) for p in gp], f(act)


def geometry(p: UnitParams) -> dict:
    """Cell pitch and key coordinates for sizes p (um)."""
    pitch_s, pitch_c = p.ls + 0.38, p.lc + 0.38
    wact = max(p.ngs * pitch_s, p.ngc * pitch_c) + 0.30
    x0 = 1.0                          # devices start (left spine of Metal2 at 0.35..0.65)
    xr = x0 + wact + 0.6              # first bias column
    x_vbn, x_vbc = xr, xr + 0.9       # Metal3 columns (0.4 wide)
    wcell = round(x_vbc + 0.4 + 0.45, 3)
    hs, hc = p.ws / p.ngs, p.wc / p.ngc
    ys0 = 1.0
    ygs = ys0 + hs + 0.18             # source gate poly bar bottom
    ygc = ygs + 0.36 + 0.55           # cascode gate poly bar bottom
    yc0 = ygc + 0.36 + 0.18           # cascode Activ bottom
    yd = yc0 + hc + 0.30              # D bar bottom
    hcell = yd + 0.5 + 0.45
    wcell, hcell = _s(wcell) / 1000, _s(hcell) / 1000
    return dict(x0=x0, x_vbn=x_vbn, x_vbc=x_vbc, w=wcell, h=hcell, ys0=ys0, ygs=ygs, ygc=ygc,
                yc0=yc0, yd=yd, guard=1.2)


def _gate_bar(d: Drawer, gates, ybar, x_end, col_x, dummy: bool, x_spine=None):
    """Poly bar joining `gates` at ybar..ybar+0.36, contacts, Metal1 bar to col_x (or spine)."""
    gx0, gx1 = gates[0][0], gates[-1][2]
    d.box("GatPoly", gx0, ybar, gx1, ybar + 0.36)
    for g in gates:
        d.conts(g[0] + 0.07, g[2] - 0.07, ybar + 0.18) if g[2] - g[0] >= 0.30 else None
    if any(g[2] - g[0] < 0.30 for g in gates):
        # short gates: contacts on a poly tab left of the first gate
        d.box("GatPoly", gx0 - 0.5, ybar, gx0, ybar + 0.36)
        d.box("Cont", gx0 - 0.41, ybar + 0.10, gx0 - 0.25, ybar + 0.26)
    m1x0 = gx0 - 0.5
    if not dummy:
        d.box("Metal1", m1x0, ybar + 0.05, col_x + 0.4, ybar + 0.31)
        d.box("Metal1", col_x, ybar - 0.02, col_x + 0.4, ybar + 0.38)
        d.via1(col_x + 0.2, ybar + 0.18)
        d.via2(col_x + 0.2, ybar + 0.18)
    else:
        d.box("Metal1", x_spine - 0.15, ybar + 0.05, gx1, ybar + 0.31)
        d.box("Metal1", x_spine - 0.15, ybar - 0.02, x_spine + 0.15, ybar + 0.38)
        d.via1(x_spine, ybar + 0.18)


def draw_unit(ly, p: UnitParams, name: str, dummy: bool = False):
    """Draw the unit (or dummy) cell; returns (cell, geometry)."""
    g = geometry(p)
    cell = ly.create_cell(name)
    d = Drawer(ly, cell)
    W, H = g["w"], g["h"]
    x_spine = 0.5                      # Metal2 spine centre (X in the unit, VSS in the dummy)
    # VSS rail + tap
    d.tap_h(0, W, 0, 0.6, psd_top=0.5)
    # devices
    s_strips, s_gates, s_act = d.device(p.ws, p.ls, p.ngs, g["x0"], g["ys0"])
    c_strips, c_gates, c_act = d.device(p.wc, p.lc, p.ngc, g["x0"], g["yc0"])
    # source: even strips to the VSS rail, odd strips to the X strap
    ymid_s = (s_act[1] + s_act[3]) / 2
    for i, st in enumerate(s_strips):
        if i % 2 == 0:
            d.box("Metal1", st[0], 0.3, st[2], st[3])
        else:
            d.via1((st[0] + st[2]) / 2, ymid_s)
    d.box("Metal2", x_spine - 0.2, ymid_s - 0.2, s_strips[-1][2], ymid_s + 0.2)
    # cascode: even strips to the X strap, odd strips up to the D bar
    ymid_c = (c_act[1] + c_act[3]) / 2
    for i, st in enumerate(c_strips):
        if i % 2 == 0:
            d.via1((st[0] + st[2]) / 2, ymid_c)
        else:
            d.box("Metal1", st[0], st[1], st[2], g["yd"] + 0.25)
    d.box("Metal2", x_spine - 0.2, ymid_c - 0.2, c_strips[-1][2], ymid_c + 0.2)
    # D bar (Metal1 + Metal2 with vias)
    dx0, dx1 = c_strips[1][0] - 0.1, c_strips[-2][2] + 0.1
    d.box("Metal1", dx0, g["yd"], dx1, g["yd"] + 0.5)
    d.box("Metal2", dx0, g["yd"], dx1, g["yd"] + 0.5)
    for i, st in enumerate(c_strips):
        if i % 2 == 1:
            d.via1((st[0] + st[2]) / 2, g["yd"] + 0.25)
    # gate bars
    _gate_bar(d, s_gates, g["ygs"], 0, g["x_vbn"], dummy, x_spine)
    _gate_bar(d, c_gates, g["ygc"], 0, g["x_vbc"], dummy, x_spine)
    # spine
    if not dummy:
        d.box("Metal2", x_spine - 0.2, ymid_s - 0.2, x_spine + 0.2, ymid_c + 0.2)
        d.pin("Metal2", "D", dx0, g["yd"], dx1, g["yd"] + 0.5)
    else:
        # everything to VSS: spine from the rail to the D bar
        d.box("Metal2", x_spine - 0.2, 0.1, x_spine + 0.2, g["yd"] + 0.5)
        d.box("Metal2", x_spine - 0.2, g["yd"], dx0, g["yd"] + 0.5)
        d.via1(x_spine, 0.3, m1=False)
    # bias columns
    for x, net in ((g["x_vbn"], "VBN"), (g["x_vbc"], "VBC")):
        d.box("Metal3", x, 0, x + 0.4, H)
        d.pin("Metal3", net, x, H - 0.6, x + 0.4, H - 0.2)
    d.pin("Metal1", "VSS", 0.1, 0.05, 0.6, 0.55)
    d.box("prBoundary", 0, 0, W, H, "boundary") if "prBoundary.boundary" in kit.layer_map() else None
    return cell, g


def draw_edge(ly, p: UnitParams, name: str, kind: str, bias_bus: bool = False):
    """kind: 'tb' (cell width x guard, bias columns pass), 'lr' (guard x cell height), 'corner'."""
    g = geometry(p)
    cell = ly.create_cell(name)
    d = Drawer(ly, cell)
    gd = g["guard"]
    if kind == "tb":
        W, H = g["w"], gd
        d.tap_h(0, W, 0, H)
        for x, net in ((g["x_vbn"], "VBN"), (g["x_vbc"], "VBC")):
            d.box("Metal3", x, 0, x + 0.4, H)
            d.pin("Metal3", net, x, 0.4, x + 0.4, 0.8)
        if bias_bus:
            # Metal4 bias buses along the bottom ring row (abut cell to cell), Via3 to the columns
            for x, yb in ((g["x_vbn"], 0.15), (g["x_vbc"], 0.77)):
                d.box("Metal4", 0, yb, W, yb + 0.3 + 0.1)
                d.box("Via3", x + 0.105, yb + 0.105, x + 0.295, yb + 0.295)
                d.box("Metal3", x, yb, x + 0.4, yb + 0.4)
    elif kind == "lr":
        W, H = gd, g["h"]
        d.tap_v(0, W, 0, H)
    elif kind == "corner":
        W, H = gd, gd
        d.tap_h(0, W, 0, H)
    else:
        raise ValueError(kind)
    # the guard tap is a kit ptap1 device: Substrate marker over the tap Activ + "sub!" text
    # (an LVS-visible substrate tie, so the edge cells compare in LVS on their own)
    d.box("Substrate", 0.15, 0.15, W - 0.15, H - 0.15)
    t = d.db.Text("sub!", d.db.Trans(_s(W / 2), _s(min(H, 1.2) / 2)))
    cell.shapes(d.li("TEXT")).insert(t)
    d.pin("Metal1", "VSS", 0.1, 0.1, W - 0.1, min(H, 1.0) - 0.1)
    d.box("prBoundary", 0, 0, W, H, "boundary")
    return cell


def ptap1_size(p: UnitParams, kind: str) -> tuple[float, float]:
    """(area um2, perimeter um) of the ptap1 tie Activ of an edge cell (Activ inset 0.15)."""
    g = geometry(p)
    W, H = {"tb": (g["w"], g["guard"]), "lr": (g["guard"], g["h"]),
            "corner": (g["guard"], g["guard"])}[kind]
    a, b = W - 0.3, H - 0.3
    return round(a * b, 6), round(2 * (a + b), 6)


def write_gds(ly, cell, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # one top cell per file: copy the cell tree into a fresh layout
    out = kit.new_layout()
    top = out.create_cell(cell.name)
    top.copy_tree(cell)
    out.write(str(path))
    return path


def assemble_ring(ly, p: UnitParams, rows: int, cols: int, name: str, cells: dict):
    """rows x cols unit cells inside a one-site dummy ring inside the guard edges/corners, all
    by abutment on the cell pitch.  cells: kind -> klayout cell (unit, dummy, edge_tb,
    edge_tb_bus, edge_lr, corner).  Top-level: D pins D_<r>_<c> (Metal2), VBN/VBC (Metal4 buses of
    the bottom edge row), VSS (Metal1).  Returns (top cell, list of (r, c) unit sites)."""
    db = kit.pcell_library()[0]
    g = geometry(p)
    W, H, Gd = g["w"], g["h"], g["guard"]
    top = ly.create_cell(name)
    d = Drawer(ly, top)
    nr, nc = rows + 2, cols + 2
    dpin = cells["unit"].bbox_per_layer(ly.layer(*kit.layer("Metal2", "pin")))
    put = lambda c, x, y: top.insert(db.CellInstArray(c.cell_index(), db.Trans(_s(x), _s(y))))
    ytop = Gd + nr * H
    for j in range(nc + 2):
        x = 0 if j == 0 else Gd + (j - 1) * W
        if j in (0, nc + 1):
            put(cells["corner"], x if j == 0 else Gd + nc * W, 0)
            put(cells["corner"], x if j == 0 else Gd + nc * W, ytop)
        else:
            put(cells["edge_tb_bus"], x, 0)
            put(cells["edge_tb"], x, ytop)
    units = []
    for i in range(nr):
        y = Gd + i * H
        put(cells["edge_lr"], 0, y)
        put(cells["edge_lr"], Gd + nc * W, y)
        for j in range(nc):
            inner = 1 <= i <= rows and 1 <= j <= cols
            put(cells["unit" if inner else "dummy"], Gd + j * W, y)
            if inner:
                units.append((i - 1, j - 1))
                # D pin at the top level over the unit's D bar
                # over the unit's own D pin (inside its Metal2 D bar)
                b = dpin
                d.pin("Metal2", f"D_{i - 1}_{j - 1}", Gd + j * W + b.left / 1000, y + b.bottom / 1000,
                      Gd + j * W + b.right / 1000, y + b.top / 1000)
    d.pin("Metal4", "VBN", Gd + 0.2, 0.2, Gd + 0.8, 0.5)
    d.pin("Metal4", "VBC", Gd + 0.2, 0.8, Gd + 0.8, 1.1)
    d.pin("Metal1", "VSS", 0.2, 0.2, 0.8, 0.8)
    return top, units


def ring_netlist(rows: int, cols: int, name: str, names: dict, units) -> str:
    """Reference netlist of assemble_ring (subcircuits appended by the caller)."""
    ports = [f"D_{r}_{c}" for r, c in units] + ["VBN", "VBC", "VSS"]
    lines = [f".SUBCKT {name} " + " ".join(ports)]
    k = 0
    for r, c in units:
        lines.append(f"XU{k} D_{r}_{c} VBN VBC VSS {names['unit']}")
        k += 1
    ndum = (rows + 2) * (cols + 2) - rows * cols
    for i in range(ndum):
        lines.append(f"XD{i} VBN VBC VSS {names['dummy']}")
    if "corner" in names:
        nr, nc = rows + 2, cols + 2
        for j in range(nc):
            lines.append(f"XT{j} VBN VBC VSS VSS {names['edge_tb']}")
            lines.append(f"XB{j} VBN VBC VSS VSS {names['edge_tb_bus']}")
        for i in range(nr):
            lines.append(f"XL{i} VSS VSS {names['edge_lr']}")
            lines.append(f"XR{i} VSS VSS {names['edge_lr']}")
        for k in range(4):
            lines.append(f"XC{k} VSS VSS {names['corner']}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def draw_family(ly, p, tag: str) -> dict:
    """The unit-source family on one pitch (unit, dummy, edges, corner), as the ring demo and the
    array both place it: name -> cell."""
    return {"unit": draw_unit(ly, p, f"dutile_uc_unit_{tag}")[0],
            "dummy": draw_unit(ly, p, f"dutile_uc_dummy_{tag}", dummy=True)[0],
            "edge_tb": draw_edge(ly, p, f"dutile_uc_edge_tb_{tag}", "tb"),
            "edge_tb_bus": draw_edge(ly, p, f"dutile_uc_edge_tbbus_{tag}", "tb", bias_bus=True),
            "edge_lr": draw_edge(ly, p, f"dutile_uc_edge_lr_{tag}", "lr"),
            "corner": draw_edge(ly, p, f"dutile_uc_corner_{tag}", "corner")}
