"""klayout.db layout of one DAC array (issue 6): unit-source matrix in a dummy ring, switch
column, routing, pins.  The LVS view of the same drawing is dutile/array/lvs.py.

Floorplan (x to the right, y up; all leaf cells are the signed-off generators of
dutile/unitcell and dutile/switch, instantiated, never redrawn):

  guard ring | dummy ring | unit-source matrix          | channel | switch column | output/bus
             |            |  rows x cols unary sites     |  M4     |  one switch   | TM1 OUTP, OUTN
             |            |  (each site = 2^lsb units in |  jogs   |  cell per     | M3 LO LOB VDD VSS
             |            |   one row, abutted)          |         |  unary/binary | M2 EN pins
             |            |  + one binary row on top     |         |  cell         |

* Unary site (r, c) of DacSpec.matrix_shape() holds the 2^lsb unit sources of one MSB cell
  side by side (grouped, not spread): the common-centroid order of dutile.array.order already
  cancels linear and quadratic gradients between the MSB cells at the site scale; spreading
  the 2^lsb units of one cell would need 2^lsb tail wires per cell instead of one strap and
  buys only the residual gradient across one site (a few unit pitches).  The dummy site of
  order.dummy_site() holds 2^lsb dummy sources.
* Binary LSB cells: 2^i unit sources each, contiguous, centred in one extra unit row on top of
  the unary matrix, inside the dummy ring (same surroundings as every unary unit: no edge
  effect); the rest of that row is dummies.  Their weights are below one MSB cell together, so
  their gradient error is a fraction of one unit pitch's gradient.
* Tail routing: the D bars of a cell's units are joined by a Metal2 strap; a Via2/Via3 stack
  lifts it to Metal4, a Metal4 jog moves it to the cell's own Metal5 track (one track per cell
  of a row), Metal5 runs right out of the ring into the channel, a Metal4 channel vertical
  climbs to the switch cell's S track (Metal5 again to the switch's left edge, stack down to
  the Metal2 S track, extended out of the switch cell).
* Switch cells stacked in one column above the matrix top, unary cells in the slots of
  order.column_slots (the LO buses are fed from the top: the mean LO delay of the cells
  switched on stays nearly code-independent), binary cells at the bottom (next to the binary
  unit row: short tails); their Metal2 port tracks
  are extended to the right: OUTP/OUTN to Via2..TopVia1 stacks under two TopMetal1 output
  buses (same stack, same bus for every cell), LO/LOB/VDD/VSS to Metal3 buses; EN to the
  left, to the merged decoder (or, without it, to Metal2 pins at the right edge).
* Bias: VBN/VBC Metal3 columns through every unit column, fed by the Metal4 buses of the
  bottom guard row (edge_tbbus cells); pins VBN/VBC (Metal4) at its left end.
* VSS: the ring's Metal1 guard joins the VSS bus by a Metal1 strap along the top guard row.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..params import DacSpec
from . import order as _order

G = 0.005
TRACK = 0.9          # Metal5 tail-track pitch within a unit row (0.4 wide)
CH_PITCH = 2.0       # Metal4 channel pitch (0.4 wide: 1.6 um apart - the tails run in parallel
                     # over the switch column; at 1.0 um pitch neighbouring S nodes coupled by
                     # up to 38 fF after extraction)
SW_GAP = 3.0         # vertical gap between switch cells
TM_W = 2.5           # TopMetal1 output bus width (>= TM1.a 1.64)
TM_S = 2.0           # TopMetal1 bus spacing (>= TM1.b 1.64)
BUS_W = 1.0          # Metal3 LO/LOB/VDD/VSS bus width
BUS_PITCH = 2.0
OUT_SUP_GAP = 3.0    # OUTN bus edge to the first (VDD) Metal3 bus; the VDD bus carries the decoder
                     # strap's TopMetal1 pad (SUP_PAD_HALF), which must clear OUTN by TM1.b
SUP_PAD_HALF = 1.1   # half width of the decoder-strap TopMetal1 pad on a supply bus


def check_rules() -> None:
    """The bus geometry against the kit's TopMetal1 rules (sg13g2_tech.json, read at run time):
    output buses TM1.a wide and TM1.b apart, the supply-strap pad TM1.b from OUTN."""
    from ..process import rule_value
    a, b = rule_value("TM1_a"), rule_value("TM1_b")
    pad_gap = OUT_SUP_GAP + BUS_W / 2 - SUP_PAD_HALF
    if TM_W < a or TM_S < b or pad_gap < b:
        raise kit.KitError(f"array: TopMetal1 bus geometry (width {TM_W}, spacing {TM_S}, strap pad "
                           f"gap {pad_gap:.2f} um) against TM1.a {a} / TM1.b {b} um")


def _s(x: float) -> int:
    return int(round(x / G)) * 5


@dataclass
class Cell:
    """One DAC cell (unary or binary) as placed."""
    label: str          # r<r>c<c> or b<i>
    kind: str           # unary | binary
    en: str             # enable pin
    weight: int
    units: list         # [(row i, col j)] grid positions of its unit sources
    track_y: float = 0.0
    ch_x: float = 0.0
    sw_name: str = ""
    sw_origin: tuple = (0.0, 0.0)
    sw_s_y: float = 0.0


@dataclass
class ArrayLayout:
    spec: DacSpec
    top: str
    gds: Path
    cells: list
    counts: dict = field(default_factory=dict)   # dummies, edges, ...
    unit_params: object = None
    sizing: dict = field(default_factory=dict)
    switch_weights: list = field(default_factory=list)
    bbox_um: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)     # pin -> (layer, box um)
    switch_pins: dict = field(default_factory=dict)  # weight -> {port: track box um, cell frame}
    bias: list = field(default_factory=list)     # bias-branch devices (from the sim netlist)
    t_bias_netlist: float = 0.0                  # s spent in netlist.generate (ngspice VBC sizing)
    decoder: "Decoder | None" = None             # merged stdcell decoder (None: EN pins)


CH_EN = 1.0          # Metal3 pitch of the EN channel between the decoder and the tail channel
DEC_GAP = 3.0        # decoder right edge (+ pin stubs) -> EN channel
TM2_W = 2.4          # TopMetal2 width of the decoder supply connections (TM2.a 2.0)
TV2_DY = 1.3         # TopVia2 above the TopVia1 stack on the bus side (no stacked top vias)


@dataclass
class Decoder:
    """The routed stdcell decoder (dutile.decoder) as merged into the array."""
    name: str
    gds: Path
    cdl: Path
    ports: list                                  # .SUBCKT port order of its routed CDL
    size: tuple                                  # die (um)
    pins: dict                                   # Metal3 pin -> box (um, decoder frame)
    straps: dict                                 # VDD/VSS -> TopMetal1 strap box (um)
    origin: tuple = (0.0, 0.0)
    diodes: list = field(default_factory=list)   # antenna diodes: [(net, x, y um)] as drawn


def read_decoder(ddir: Path, msb: int, lsb: int) -> Decoder:
    """The decoder built by dutile.decoder.flow in `ddir` (GDS + routed CDL), with its pin
    boxes; its outputs must be on the left edge and its inputs on the right edge
    (dutile.decoder.flow.pin_constraints)."""
    import klayout.db as db
    from ..decoder.gen import DecoderSpec
    ds = DecoderSpec(msb, lsb)
    ddir = Path(ddir)
    gds, cdl = ddir / f"{ds.name}.gds", ddir / f"{ds.name}.cdl"
    for f in (gds, cdl):
        if not f.exists():
            raise FileNotFoundError(f"array: decoder view {f} missing (run the decoder stage first)")
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(ds.name)
    bb = t.dbbox()
    if abs(bb.left) > 1e-6 or abs(bb.bottom) > 1e-6:
        raise ValueError(f"array: decoder {ds.name} origin is not its lower-left corner")

    def labelled(layer):
        pl, tl = ly.layer(*kit.layer(layer, "pin")), ly.layer(*kit.layer(layer, "text"))
        boxes = [sh.bbox() for sh in t.shapes(pl).each()]
        out = {}
        for sh in t.shapes(tl).each():
            if not sh.is_text():
                continue
            p = db.Point(sh.text.x, sh.text.y)
            hit = [b for b in boxes if b.contains(p)]
            if hit:
                b = max(hit, key=lambda b: b.area())
                out[sh.text_string] = (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
        return out
    pins = {**labelled("Metal3"), **labelled("Metal4")}
    straps = {k: v for k, v in labelled("TopMetal1").items() if k in ("VDD", "VSS")}
    miss = [n for n in ds.inputs + ds.outputs if n not in pins] + \
           [n for n in ("VDD", "VSS") if n not in straps]
    if miss:
        raise ValueError(f"array: decoder {gds} lacks pins {miss[:4]} on Metal3/4, TopMetal1")
    m3 = labelled("Metal3")
    off = [n for n in ds.outputs if n not in m3 or pins[n][2] < bb.right - 1e-6] + \
          [n for n in ds.inputs if pins[n][3] < bb.top - 1e-6 or n in m3]
    if off:
        raise ValueError(f"array: decoder {gds}: pins {off[:4]} not on the required edge "
                         f"(outputs right on Metal3, inputs top on Metal4; rebuild it with the "
                         f"current decoder flow)")
    text = cdl.read_text()
    m = re.search(rf"^\.SUBCKT\s+{ds.name}\s+(.*?)^(?!\+)", text, re.M | re.S)
    ports = [p.replace("\\[", "[").replace("\\]", "]")
             for p in m.group(1).replace("\n+", " ").split()]
    return Decoder(ds.name, gds, cdl, ports, (round(bb.width(), 3), round(bb.height(), 3)), pins, straps)


def top_name(spec: DacSpec) -> str:
    return f"dutile_array_{spec.name}_i{round(spec.iunit * 1e7):d}"


class _D:
    """Drawing helpers on one cell (um in, 5 nm grid)."""

    def __init__(self, ly, cell):
        import klayout.db as db
        self.db, self.ly, self.cell = db, ly, cell

    def li(self, name, purpose="drawing"):
        return self.ly.layer(*kit.layer(name, purpose))

    def box(self, name, x0, y0, x1, y1, purpose="drawing"):
        self.cell.shapes(self.li(name, purpose)).insert(
            self.db.Box(_s(min(x0, x1)), _s(min(y0, y1)), _s(max(x0, x1)), _s(max(y0, y1))))

    def sq(self, name, xc, yc, a):
        self.box(name, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, x0, y0, x1, y1, "pin")
        t = self.db.Text(net, self.db.Trans(_s((x0 + x1) / 2), _s((y0 + y1) / 2)))
        t.size = 200
        self.cell.shapes(self.li(layer, "text")).insert(t)

    def stack(self, xc, yc, lo: int, hi: int, pad=0.4):
        """Via stack from Metal<lo> to Metal<hi> (2..5) at (xc, yc), pads on every metal."""
        xc, yc = _s(xc) / 1000, _s(yc) / 1000
        for m in range(lo, hi + 1):
            self.sq(f"Metal{m}", xc, yc, pad)
        for m in range(lo, hi):
            self.sq(f"Via{m}", xc, yc, 0.19)

    def topvia1(self, xc, yc):
        """Metal5 -> TopMetal1: TopVia1 0.42 (TV1.a), Metal5 enclosure 0.10 (TV1.c),
        TopMetal1 enclosure 0.42 (TV1.d) - the bus itself provides the TopMetal1."""
        xc, yc = _s(xc) / 1000, _s(yc) / 1000
        self.sq("Metal5", xc, yc, 0.42 + 2 * 0.12)
        self.sq("TopVia1", xc, yc, 0.42)


def _switch_cells(ly, spec: DacSpec, weights, tmp: Path) -> dict:
    """Build each switch weight with dutile.switch.layout and copy it into `ly`."""
    import klayout.db as db
    from ..switch import layout as sl
    from ..switch.cell import array_params
    out = {}
    for w in weights:
        p = array_params(spec.iunit, w, spec.unary_weight)
        f = Path(tmp) / f"{p.name}.gds"
        sl.build(p, f)
        src = db.Layout()
        src.read(str(f))
        s = src.cell(p.name)
        c = ly.create_cell(p.name)
        c.copy_tree(s)
        # port tracks (Metal2 pin boxes) by label
        pins = {}
        pl, tl = src.layer(*kit.layer("Metal2", "pin")), src.layer(*kit.layer("Metal2", "text"))
        boxes = [sh.box for sh in s.shapes(pl).each()]
        for sh in s.shapes(tl).each():
            t = sh.text
            for b in boxes:
                if b.contains(db.Point(t.x, t.y)):
                    pins[t.string] = (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
        bb = c.dbbox()
        out[w] = {"name": p.name, "cell": c, "pins": pins,
                  "bbox": (bb.left, bb.bottom, bb.right, bb.top), "params": p}
    return out


def bias_devices(spec: DacSpec) -> list[dict]:
    """The bias-branch devices of the simulation netlist (dutile.array.netlist.generate), parsed
    from its `xb_` lines, so layout and LVS view carry exactly those devices."""
    import time
    from .netlist import generate
    t0 = time.time()
    text = generate(spec).text
    bias_devices.seconds = time.time() - t0
    devs = []
    for ln in text.splitlines():
        f = ln.split()
        if not f or not f[0].startswith("xb_"):
            continue
        kv = dict(t.split("=") for t in f[6:])
        num = lambda v: float(v.strip("'").rstrip("u"))
        devs.append({"name": f[0], "d": f[1], "g": f[2], "s": f[3], "b": f[4], "model": f[5],
                     "w": num(kv["w"]), "l": num(kv["l"]), "ng": int(kv.get("ng", 1))})
    return devs


BIAS_RAILS = ("VSS", "IREF", "VBC", "bx", "bp", "VDD")


def _bias_block(ly, d: "_D", spec: DacSpec, x_start: float):
    """Bias branch below the bottom guard row: kit PCells in one row (gate poly bar below each
    device, S strips to a Metal2 strap via Via1, D strips up on Metal1 to a Metal1/Metal2 bar),
    every terminal on a Metal3 vertical down to its Metal4 rail (BIAS_RAILS).  PMOS fingers are
    chosen so that the NWell stays under 3 um tall (no generated nBuLay), total W as the netlist.
    Returns {rail: y}, x_end, the per-device draw record."""
    import math
    from ..unitcell.layout import Drawer
    dr = Drawer(ly, d.cell)
    devs = bias_devices(spec)
    parts = []       # drawn instances: a PMOS wider than one NWell-safe finger set is drawn as
                     # parallel instances (LVS sums W of parallel devices of equal L)
    for v in devs:
        if v["model"].endswith("pmos"):
            # fingers <= 1.6 um (NWell = finger + 1.2 < 3 um: no generated nBuLay), widths on
            # the 5 nm grid (LVS compares the total W exactly)
            n0 = max(v["ng"], math.ceil(v["w"] / 1.6 - 1e-9))
            k = next((k for k in range(n0, n0 + 8)
                      if abs(round(v["w"] / k / 0.005) * 0.005 * k - v["w"]) < 1e-6), None)
            if k is not None:
                parts.append(dict(v, ngl=k))
            else:
                fa = math.floor(v["w"] / n0 / 0.005) * 0.005
                rest = round(v["w"] - (n0 - 1) * fa, 3)
                parts.append(dict(v, w=round(fa * (n0 - 1), 3), ngl=n0 - 1))
                parts.append(dict(v, w=rest, ngl=1))
        else:
            parts.append(dict(v, ngl=v["ng"]))
    for v in parts:
        v["h"] = v["w"] / v["ngl"]
    hmax = max(v["h"] for v in parts)
    y0 = -1.6 - 0.8 - hmax
    rail_y = {n: y0 - 1.6 - k * 1.0 for k, n in enumerate(BIAS_RAILS)}
    x = x_start
    order = [v for v in parts if v["model"].endswith("nmos")] + [v for v in parts if v["model"].endswith("pmos")]
    drops = []       # (net, x, y) Metal3 drop points
    nw = None
    ntaps = []

    def _ntap(x):
        """kit ntap1 PCell (0.78 um square) at x + 0.6; returns the next free x."""
        import klayout.db as kdb
        xt = x + 0.6
        nt = kit.pcell(ly, "ntap1")
        d.cell.insert(kdb.CellInstArray(nt.cell_index(), kdb.Trans(_s(xt), _s(y0))))
        dr.via1(xt + 0.39, y0 + 0.39)
        dr.via2(xt + 0.39, y0 + 0.39)
        drops.append(("VDD", xt + 0.39, y0 + 0.39))
        ntaps.append(xt)
        return xt + 0.78 + 0.6

    for k, v in enumerate(order):
        pm = v["model"].endswith("pmos")
        if pm and nw is None:
            x += 1.4
            nw = [x - 0.2, None]
        if pm:
            # an ntap1 tie before every PMOS (and one after the last): LU.a, p+ in NWell
            # within 20 um of an NWell tie
            x = _ntap(x)
        x0 = x + 1.7
        name = "pmos" if pm else "nmos"
        import klayout.db as kdb
        pc = kit.pcell(ly, name, w=f"{v['w']:g}u", l=f"{v['l']:g}u", ng=str(v["ngl"]))
        d.cell.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans(_s(x0), _s(y0))))
        # merged: the pmos PCell draws some strips twice
        m1 = sorted(kdb.Region(pc.begin_shapes_rec(ly.layer(*kit.layer("Metal1")))).merged().each(), key=lambda q: q.bbox().left)
        gp = sorted(kdb.Region(pc.begin_shapes_rec(ly.layer(*kit.layer("GatPoly")))).merged().each(), key=lambda q: q.bbox().left)
        act = kdb.Region(pc.begin_shapes_rec(ly.layer(*kit.layer("Activ")))).bbox()
        f = lambda b: (x0 + b.left / 1000, y0 + b.bottom / 1000, x0 + b.right / 1000, y0 + b.top / 1000)
        strips, gates, a = [f(q.bbox()) for q in m1], [f(q.bbox()) for q in gp], f(act)
        h = a[3] - a[1]
        ya, yt = a[1], a[3]
        # gate bar below
        gx0, gx1 = gates[0][0], gates[-1][2]
        yb = ya - 0.18 - 0.36
        d.box("GatPoly", gx0, yb, gx1, ya - 0.18)
        for gg in gates:
            dr.conts(gg[0] + 0.07, gg[2] - 0.07, yb + 0.18)
        d.box("Metal1", gx0 - 1.0, yb + 0.05, gx1, yb + 0.31)
        xg = gx0 - 0.75
        dr.via1(xg, yb + 0.18)
        dr.via2(xg, yb + 0.18)
        drops.append((v["g"], xg, yb + 0.18))
        # S strips (even): Via1 at mid height onto a Metal2 strap, out to the left
        ym = (ya + yt) / 2
        xs = x0 - 1.45
        for i, st in enumerate(strips):
            if i % 2 == 0:
                dr.via1((st[0] + st[2]) / 2, ym)
        d.box("Metal2", xs - 0.2, ym - 0.2, strips[-1 if len(strips) % 2 else -2][2], ym + 0.2)
        dr.via2(xs, ym)
        drops.append((v["s"], xs, ym))
        # D strips (odd): Metal1 up to the D bar, out to the right
        yd = yt + 0.3
        odd = [st for i, st in enumerate(strips) if i % 2 == 1]
        for st in odd:
            d.box("Metal1", st[0], st[1], st[2], yd + 0.25)
            dr.via1((st[0] + st[2]) / 2, yd + 0.25)
        xd = a[2] + 0.75
        d.box("Metal1", odd[0][0] - 0.1, yd, odd[-1][2] + 0.1, yd + 0.5)
        d.box("Metal2", odd[0][0] - 0.1, yd, xd + 0.2, yd + 0.5)
        dr.via2(xd, yd + 0.25)
        drops.append((v["d"], xd, yd + 0.25))
        v["drawn"] = (x0, y0, a)
        x = xd + 0.6
    # closing NWell tie and the NWell around the PMOS group
    x = _ntap(x)
    pmos_top = max(v["drawn"][2][3] for v in parts if v["model"].endswith("pmos"))
    d.box("NWell", nw[0], y0 - 0.6, x - 0.6 + 0.6, max(pmos_top, y0 + 0.78) + 0.6)
    x_end = x + 0.4
    for net, xx, yy in drops:
        d.box("Metal3", xx - 0.2, rail_y[net] - 0.2, xx + 0.2, yy)
        d.stack(xx, rail_y[net], 3, 4)
    for v in devs:
        v["ntaps"] = len(ntaps)
    return rail_y, x_end, devs


def _dec_net(c: Cell) -> str:
    """Decoder output that drives cell c: T[j] for EN_T<j>, B[i] for EN_B<i>."""
    return f"T[{c.en[4:]}]" if c.kind == "unary" else f"B[{c.en[4:]}]"


ANT_ROW_DY = 1.8     # y pitch of the antenna-diode rows above the decoder
ANT_DX_MIN = 1.8     # x distance of two diodes in one row (0.78 Activ, 0.4 Metal1-3 pads)


def antenna_diode() -> dict:
    """The kit antenna diode used on every decoder input: PCell `dantenna` (SG13_dev) at the
    kit's default size, and the rule values it has to meet, all read at run time:
      * w, l: dantenna_defW / dantenna_defL of the PCell library's techParams
        (libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json);
      * Ant_b (max. cumulative metal / gate area without a diode), Ant_e (with a diode),
        Ant_g (min. diode area) of the antenna deck (libs.tech/klayout/tech/drc/rule_decks/
        sg13g2_tech_default.json, merged over the pycell library's sg13g2_tech_mod.json as the
        deck does: the default file wins).
    The antenna deck counts a net as protected when its connected diffusion exceeds Ant_g."""
    import json
    tp = json.loads(kit.tech("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
                    .read_text())["techParams"]
    num = lambda v: float(str(v).rstrip("u"))
    w, l = num(tp["dantenna_defW"]), num(tp["dantenna_defL"])
    rules = {}
    for f in (kit.tech("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"),
              kit.tech("klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")):
        rules.update(json.loads(f.read_text()).get("drc_rules", {}))
    r = {k: float(rules[k]) for k in ("Ant_b", "Ant_e", "Ant_g")}
    if w * l <= r["Ant_g"]:
        raise ValueError(f"array: kit dantenna default {w} x {l} um is not above Ant.g {r['Ant_g']} um2")
    return {"model": tp.get("dantenna_model", "dantenna"), "w": w, "l": l,
            "a": round(w * l, 6), "p": round(2 * (w + l), 6), **r}


M1_PAD = 0.62        # Metal1 over the dantenna contacts (0.14..0.64 in 0.78): 0.06 enclosure
                     # >= M1.c1 0.05 (sg13g2_tech_default.json)


def _antenna_diodes(ly, d: "_D", T, nets: dict, ytop: float) -> list:
    """One kit dantenna per decoder input, right above the decoder's top edge (`ytop`), on the
    net's own Metal4 riser: diode Metal1 -> Via1..Via3 stack -> the riser.  Its cathode is the
    net, its anode the substrate (VSS).  `nets`: {net: riser x}.  Inputs closer than
    ANT_DX_MIN share no row: the rows are stacked ANT_ROW_DY apart.  Returns [(net, x, y)]."""
    import klayout.db as db
    ad = antenna_diode()
    pc = kit.pcell(ly, "dantenna", w=f"{ad['w']:g}u", l=f"{ad['l']:g}u")
    rows: list = []          # last x per row
    out = []
    for net, x in sorted(nets.items(), key=lambda t: t[1]):
        r = next((k for k, xl in enumerate(rows) if x - xl >= ANT_DX_MIN), None)
        if r is None:
            rows.append(x)
            r = len(rows) - 1
        rows[r] = x
        y = ytop + 1.4 + r * ANT_ROW_DY
        x, y = _s(x) / 1000, _s(y) / 1000
        T.insert(db.CellInstArray(pc.cell_index(), db.Trans(_s(x - ad["w"] / 2), _s(y - ad["l"] / 2))))
        # the PCell's Metal1 is the bare contact-array box (no endcap: M1.c1); a Metal1 pad
        # over it with 0.06 um of enclosure on every side
        d.sq("Metal1", x, y, M1_PAD)
        d.sq("Via1", x, y, 0.19)
        d.stack(x, y, 2, 4)
        out.append((net, x, y))
    return out


def _place_decoder(ly, d: "_D", T, dec: Decoder, cells, sw, xch0: float, ytop: float,
                   yb1: float, xmin: float):
    """Instantiate the decoder in the free area above the unit matrix, left of the tail
    channel and the switch column, and route every cell's EN track to its decoder output:
      switch EN track (Metal2, extended out of the switch cell to the LEFT, across the Metal4/5
      tail channel) -> Via2 -> Metal3 vertical at the net's own EN-channel x (pitch CH_EN,
      left of the tail channel) -> Via3 -> Metal4 horizontal at the decoder pin's height ->
      Via3 -> Metal3 stub -> the decoder's Metal3 pin on its right edge.
    Metal2/Metal4 run horizontal and Metal3 vertical only, so the channel has no crossing of
    equal layers for any pin order.  The decoder's inputs (Metal4 pins on its top edge) run
    straight up on Metal4 to the array's top edge (y = yb1), where they are the array pins.
    Returns the placed record and {input: Metal4 pin box at the top edge}."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(dec.gds))
    dc = ly.create_cell(dec.name)
    dc.copy_tree(src.cell(dec.name))
    names = {c.name for c in ly.each_cell()}
    lost = {c.name for c in src.each_cell()} - names
    if lost:
        raise RuntimeError(f"array: decoder cells renamed on merge: {sorted(lost)[:3]}")
    en_y = {}
    for c in cells:
        b = sw[c.weight]["pins"]["EN"]
        en_y[c.label] = c.sw_origin[1] + (b[1] + b[3]) / 2
    for k, c in enumerate(cells):
        c._en_x = xch0 - 1.5 - (len(cells) - 1 - k) * CH_EN
    w, h = dec.size
    x1 = min(c._en_x for c in cells) - DEC_GAP - 1.6
    x0 = x1 - w
    ys = [en_y[c.label] for c in cells]
    y0 = (min(ys) + max(ys)) / 2 - h / 2
    y0 = min(y0, yb1 - 6.0 - h)          # room for the input risers below the top edge
    y0 = max(y0, ytop + 6.0)             # clear of the top guard row
    if x0 < xmin or y0 + h > yb1 - 4.0:
        raise ValueError(f"array: decoder {dec.name} ({w} x {h} um) does not fit above the "
                         f"unit matrix ({x1 - xmin:.1f} x {yb1 - 4.0 - ytop - 6.0:.1f} um free)")
    x0, y0 = _s(x0) / 1000, _s(y0) / 1000
    T.insert(db.CellInstArray(dc.cell_index(), db.Trans(_s(x0), _s(y0))))
    dec.origin = (x0, y0)
    xr = x0 + w
    xstub = xr + 1.3
    for c in cells:
        pb = dec.pins[_dec_net(c)]
        yp = y0 + (pb[1] + pb[3]) / 2
        xk, ye = c._en_x, en_y[c.label]
        d.stack(xk, ye, 2, 3)
        # a short vertical is drawn at the pad width: two 0.4 um pads joined by a 0.3 um neck
        # less than 0.21 um long leave a notch (M3.b, seen at N = 7 and N = 4 / 69.8 uA)
        hw = 0.2 if abs(ye - yp) < 1.0 else 0.15
        d.box("Metal3", xk - hw, min(ye, yp), xk + hw, max(ye, yp))
        d.stack(xk, yp, 3, 4)
        d.box("Metal4", xstub, yp - 0.15, xk + 0.15, yp + 0.15)
        d.stack(xstub, yp, 3, 4)
        d.box("Metal3", x0 + pb[0], y0 + pb[1], xstub + 0.2, y0 + pb[3])
    top_pins = {}
    risers = {}
    for n, pb in dec.pins.items():
        if n.startswith(("T[", "B[")):
            continue
        px0, px1 = x0 + pb[0], x0 + pb[2]
        d.box("Metal4", px0, y0 + pb[1], px1, yb1)
        top_pins[n] = (px0, yb1 - 1.0, px1, yb1)
        risers[n] = (px0 + px1) / 2
    # antenna: each input riser (and, in the tile, its extension to the tile edge) is far more
    # Metal4 than the few stdcell gates it drives can take (kit Ant.b); a kit antenna diode on
    # every input, next to the decoder, protects its gates (Ant.e applies then)
    dec.diodes = _antenna_diodes(ly, d, T, risers, y0 + h)
    ytop_d = max(y for _, _, y in dec.diodes) + 0.39
    if ytop_d > yb1 - 1.5:
        raise ValueError(f"array: antenna diodes of decoder {dec.name} reach {ytop_d:.2f} um, "
                         f"too close to the array top edge {yb1:.2f} um")
    return dec, top_pins


def _decoder_supplies(d: "_D", dec: Decoder, bus_x: dict, gaps: list):
    """The decoder's TopMetal1 straps to the array's Metal3 VDD/VSS buses: one TopMetal2
    horizontal per net (over the channels, the switch column and the output buses), TopVia2
    onto the strap, and at the bus a TopMetal1 pad with TopVia2 and, 1.3 um lower, a
    TopVia1..Via3 stack onto the bus in a gap between two switch cells (no switch track
    there).  `gaps`: the y of the gaps between switch cells."""
    x0, y0 = dec.origin
    h = dec.size[1]
    yc = y0 + h / 2
    ok = sorted((g for g in gaps if y0 + 2.5 < g + TV2_DY < y0 + h - 2.5), key=lambda g: abs(g - yc))
    if len(ok) < 2:
        raise ValueError(f"array: fewer than two switch-cell gaps beside decoder {dec.name}")
    for net, g in zip(("VDD", "VSS"), sorted(ok[:2])):
        sb = dec.straps[net]
        xs = x0 + (sb[0] + sb[2]) / 2
        xb = bus_x[net]
        yt = g + TV2_DY
        d.box("TopMetal2", xs - TM2_W / 2, yt - TM2_W / 2, xb + TM2_W / 2, yt + TM2_W / 2)
        d.sq("TopVia2", xs, yt, 0.9)
        d.sq("TopVia2", xb, yt, 0.9)
        d.box("TopMetal1", xb - SUP_PAD_HALF, g - SUP_PAD_HALF, xb + SUP_PAD_HALF, yt + SUP_PAD_HALF)
        d.topvia1(xb, g)
        d.stack(xb, g, 3, 5)


def build(spec: DacSpec, out: Path, decoder: Path | None = None) -> ArrayLayout:
    """Draw the array of `spec`; write <out>/<top>.gds.  Returns the placement record.

    decoder: directory of the routed stdcell decoder of this split (dutile.decoder.flow.run);
    it is merged right of the buses and its T/B outputs drive the switch EN tracks through a
    channel, its VDD/VSS straps join the array supplies, and CLK/RST_N/M/L become array pins.
    Without it the EN tracks end in Metal2 pins EN_T<j>/EN_B<i> (the simulation view's ports)."""
    import klayout.db as db
    from ..unitcell import layout as ul, netlist as ucn, sizing

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sz = sizing.size_unit(spec.iunit, spec.bits)
    p = ucn.UnitParams.from_sizing(sz)
    g = ul.geometry(p)
    W, H, Gd = g["w"], g["h"], g["guard"]
    top = top_name(spec)
    tag = f"i{round(spec.iunit * 1e7):d}"
    ly = kit.new_layout()
    cs = ul.draw_family(ly, p, tag)
    K = spec.unary_weight
    rows, cols = spec.matrix_shape()
    NR, NC = rows + (1 if spec.lsb else 0), cols * K
    weights = sorted({K} | {2 ** i for i in range(spec.lsb)}, reverse=True)
    sw = _switch_cells(ly, spec, weights, out)

    T = ly.create_cell(top)
    d = _D(ly, T)
    put = lambda c, x, y: T.insert(db.CellInstArray(c.cell_index(), db.Trans(_s(x), _s(y))))
    X = lambda j: Gd + j * W            # grid column j (0 .. NC+1, ring included)
    Y = lambda i: Gd + i * H            # grid row i
    # ---- cells and their unit positions (grid indices incl. the dummy ring: inner from 1)
    seq = _order.order(rows, cols)
    cells: list[Cell] = []
    for j, (r, c) in enumerate(seq):
        cells.append(Cell(f"r{r}c{c}", "unary", f"EN_T{j}", K,
                          [(1 + r, 1 + c * K + k) for k in range(K)]))
    if spec.lsb:
        j0 = 1 + (NC - (K - 1)) // 2
        for i in range(spec.lsb):
            w = 2 ** i
            cells.append(Cell(f"b{i}", "binary", f"EN_B{i}", w, [(NR, j0 + k) for k in range(w)]))
            j0 += w
    active = {u for c in cells for u in c.units}
    # ---- matrix, dummy ring, guard ring
    nr, nc = NR + 2, NC + 2
    ytop, xr = Gd + nr * H, Gd + nc * W
    n = {"unit": 0, "dummy": 0, "edge_tb": 0, "edge_tb_bus": 0, "edge_lr": 0, "corner": 0}
    for x, y in ((0, 0), (xr, 0), (0, ytop), (xr, ytop)):
        put(cs["corner"], x, y)
        n["corner"] += 1
    for j in range(nc):
        put(cs["edge_tb_bus"], X(j), 0)
        put(cs["edge_tb"], X(j), ytop)
        n["edge_tb_bus"] += 1
        n["edge_tb"] += 1
    for i in range(nr):
        put(cs["edge_lr"], 0, Y(i))
        put(cs["edge_lr"], xr, Y(i))
        n["edge_lr"] += 2
        for j in range(nc):
            k = "unit" if (i, j) in active else "dummy"
            put(cs[k], X(j), Y(i))
            n[k] += 1
    # ---- tail straps, stacks, Metal4 jogs, Metal5 tracks
    dp = cs["unit"].dbbox_per_layer(ly.layer(*kit.layer("Metal2", "pin")))
    dx0, dx1, yd0, yd1 = dp.left, dp.right, dp.bottom, dp.top
    ymid = (yd0 + yd1) / 2
    per_row: dict = {}
    for c in cells:
        i = c.units[0][0]
        t = per_row.setdefault(i, 0)
        per_row[i] = t + 1
        ja, jb = c.units[0][1], c.units[-1][1]
        d.box("Metal2", X(ja) + dx0, Y(i) + yd0, X(jb) + dx1, Y(i) + yd1)
        xs = X(ja) + (dx0 + dx1) / 2
        ys = Y(i) + ymid
        d.stack(xs, ys, 2, 4)
        c.track_y = ys - TRACK * t
        if c.track_y - 0.2 < Y(i) + 0.8:
            raise ValueError(f"array: {per_row[i]} cells in one unit row do not fit its height {H} um")
        d.box("Metal4", xs - 0.2, c.track_y - 0.2, xs + 0.2, ys + 0.2)
        d.stack(xs, c.track_y, 4, 5)
        c._xs = xs
    ty = sorted(c.track_y for c in cells)
    if any(b - a < 0.4 + 0.21 for a, b in zip(ty, ty[1:])):
        raise ValueError("array: Metal5 tail tracks of adjacent rows collide (unit height too small)")
    # ---- channel and switch column
    xch0 = xr + Gd + 2.0
    for k, c in enumerate(cells):
        c.ch_x = xch0 + k * CH_PITCH
    XS = xch0 + len(cells) * CH_PITCH + 2.0
    ycur = ytop + Gd + 4.0
    wmax = 0.0
    # stacking order (bottom to top): the binary cells (nearest the binary unit row: short
    # tails), then the unary cells by order.column_slots (mean LO delay of the cells switched
    # on nearly code-independent)
    unary = [c for c in cells if c.kind == "unary"]
    slot = _order.column_slots(len(unary), len(cells) - len(unary))
    stack = [c for c in cells if c.kind != "unary"] + \
            [c for _, c in sorted(zip(slot, unary), key=lambda t: t[0])]
    for c in stack:
        s = sw[c.weight]
        bl, bb, br, bt = s["bbox"]
        oy = ycur - bb
        ox = XS - bl + 1.5        # room for the S stack left of the cell
        put(s["cell"], ox, oy)
        c.sw_name, c.sw_origin = s["name"], (ox, oy)
        sp = s["pins"]["S"]
        c.sw_s_y = oy + (sp[1] + sp[3]) / 2
        wmax = max(wmax, ox + br)
        ycur = oy + bt + SW_GAP
    ysw_top = ycur - SW_GAP
    for c in cells:
        xs = c._xs
        d.box("Metal5", xs - 0.2, c.track_y - 0.2, c.ch_x + 0.2, c.track_y + 0.2)
        d.stack(c.ch_x, c.track_y, 4, 5)
        d.box("Metal4", c.ch_x - 0.2, c.track_y, c.ch_x + 0.2, c.sw_s_y)
        d.stack(c.ch_x, c.sw_s_y, 4, 5)
        xl = XS + 0.6
        d.box("Metal5", c.ch_x - 0.2, c.sw_s_y - 0.2, xl + 0.2, c.sw_s_y + 0.2)
        d.stack(xl, c.sw_s_y, 2, 5)
        ox, oy = c.sw_origin
        sp = sw[c.weight]["pins"]["S"]
        d.box("Metal2", xl, oy + sp[1], ox + sp[0] + 0.3, oy + sp[3])
    # ---- buses right of the switch column
    xb = wmax + 2.0
    bus = {"OUTP": (xb, xb + TM_W), "OUTN": (xb + TM_W + TM_S, xb + 2 * TM_W + TM_S)}
    check_rules()
    x = bus["OUTN"][1] + OUT_SUP_GAP
    # the supply buses between the outputs and LO/LOB: the OUTN bus next to the LO bus (2 um)
    # coupled 3.4 fF to LO and 2.1 fF to LOB against OUTP's 0.72 / 0.66 fF (Magic, n6m4), a
    # differential LO feedthrough of 0.56 mV at code 0 (0.17 LSB) that bent the phase of the
    # small codes; VDD and VSS are AC ground and shield LO/LOB from both outputs
    for net in ("VDD", "VSS", "LO", "LOB"):
        bus[net] = (x, x + BUS_W)
        x += BUS_PITCH
    xen = x + 1.0
    yb0, yb1 = ytop + Gd + 2.0, ysw_top + 1.0
    pins = {}
    dec = None
    if decoder is not None:
        dec = read_decoder(decoder, spec.msb, spec.lsb)
        dec, dec_top_pins = _place_decoder(ly, d, T, dec, cells, sw, xch0, ytop + Gd, yb1, Gd + 1.0)
        for pn, box in dec_top_pins.items():
            d.pin("Metal4", pn, *box)
            pins[pn] = ("Metal4", box)
        gaps = []
        for lo, hi in zip(stack, stack[1:]):
            bl = sw[lo.weight]["bbox"]
            bh = sw[hi.weight]["bbox"]
            gaps.append((lo.sw_origin[1] + bl[3] + hi.sw_origin[1] + bh[1]) / 2)
    for net, (a, b) in bus.items():
        lay = "TopMetal1" if net in ("OUTP", "OUTN") else "Metal3"
        y0 = ytop + 0.1 if net == "VSS" else yb0
        d.box(lay, a, y0, b, yb1)
        d.pin(lay, net, a, yb1 - (3.0 if lay == "TopMetal1" else 1.0), b, yb1)
        pins[net] = (lay, (a, yb1 - 1.0, b, yb1))
    for c in cells:
        ox, oy = c.sw_origin
        pp = sw[c.weight]["pins"]
        for net in ("OUTP", "OUTN", "LO", "LOB", "VDD", "VSS", "EN"):
            b = pp[net]
            yc = oy + (b[1] + b[3]) / 2
            a0 = ox + b[2] - 0.3
            if net == "EN" and dec is not None:
                # out of the switch cell to the left, to the EN channel
                d.box("Metal2", c._en_x - 0.2, oy + b[1], ox + b[0] + 0.3, oy + b[3])
                continue
            if net == "EN":
                d.box("Metal2", a0, oy + b[1], xen + 1.0, oy + b[3])
                d.pin("Metal2", c.en, xen, oy + b[1], xen + 1.0, oy + b[3])
                pins[c.en] = ("Metal2", (xen, oy + b[1], xen + 1.0, oy + b[3]))
                continue
            xc = (bus[net][0] + bus[net][1]) / 2
            d.box("Metal2", a0, oy + b[1], xc + 0.2, oy + b[3])
            if net in ("OUTP", "OUTN"):
                d.stack(xc, yc, 2, 5)
                d.topvia1(xc, yc)
            else:
                d.stack(xc, yc, 2, 3)
    # VSS: Metal1 strap along the top guard row to the VSS bus
    xv = (bus["VSS"][0] + bus["VSS"][1]) / 2
    d.box("Metal1", xr, ytop + 0.1, xv + 0.3, ytop + Gd - 0.1)
    yv = ytop + Gd / 2
    d.sq("Via1", xv, yv, 0.19)
    d.stack(xv, yv, 2, 3)
    # bias branch below the bottom guard row; VBN (= IREF) and VBC reach the Metal4 buses of
    # the bottom guard row by Metal5 verticals, VSS the guard corner, VDD the VDD bus
    rail_y, x_end, bdevs = _bias_block(ly, d, spec, Gd + 3.6)
    xv_vdd = (bus["VDD"][0] + bus["VDD"][1]) / 2
    if dec is not None:
        _decoder_supplies(d, dec, {n: (bus[n][0] + bus[n][1]) / 2 for n in ("VDD", "VSS")}, gaps)
    for net, xx, yy, lo in (("VSS", 0.6, 0.6, 1), ("IREF", 1.6, 0.35, 4), ("VBC", 2.6, 0.97, 4)):
        d.box("Metal4", xx - 0.2, rail_y[net] - 0.25, x_end, rail_y[net] + 0.25)
        d.stack(xx, rail_y[net], 4, 5)
        d.box("Metal5", xx - 0.2, rail_y[net], xx + 0.2, yy)
        d.stack(xx, yy, lo, 5)
        if lo == 1:
            d.sq("Via1", xx, yy, 0.19)
    for net in ("bx", "bp"):
        d.box("Metal4", Gd + 3.6, rail_y[net] - 0.25, x_end, rail_y[net] + 0.25)
    d.box("Metal4", Gd + 3.6, rail_y["VDD"] - 0.25, xv_vdd + 0.2, rail_y["VDD"] + 0.25)
    d.box("Metal3", bus["VDD"][0], rail_y["VDD"] - 0.25, bus["VDD"][1], yb0)
    d.stack(xv_vdd, rail_y["VDD"], 3, 4)
    ir = (1.4, rail_y["IREF"] - 0.25, 2.2, rail_y["IREF"] + 0.25)
    d.pin("Metal4", "IREF", *ir)
    pins["IREF"] = ("Metal4", ir)
    gds = out / f"{top}.gds"
    ly.write(str(gds))
    bb = T.dbbox()
    return ArrayLayout(spec, top, gds, cells, n, p, sz, weights, (round(bb.width(), 3), round(bb.height(), 3)), pins,
                       {w: s["pins"] for w, s in sw.items()}, bdevs,
                       getattr(bias_devices, "seconds", 0.0), dec)
