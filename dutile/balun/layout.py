"""Balun layout (klayout.db), laid out whole.

Floorplan (um):
    top row:     L3 (OUTP-VDD)   L1 (OUTP-O)        spirals, ports pointing down
    top band:    TopMetal1 tracks OUTP, O, VDD, OUT
    device row:  cmim units, rppd resistors, ptap1 substrate taps
    bottom band: TopMetal1 tracks VDD, VSS, M, OUTN
    bottom row:  Lm (M-VDD)      L2 (OUTN-VDD)      spirals rotated 180 deg, ports up
Every connection is a TopMetal2 column from a terminal to its net's track with a TopVia2 array
at the crossing; columns in one band never share an x.  VDD has a track in both bands, tied by
a TopMetal2 column at the left end, where the pins (TopMetal2 pin + text) also sit.
Device PCells (cmim, rppd, ptap1) are instantiated from the kit library at build time; the
spirals are dutile.spiral.layout.draw_spiral cells.  Via stacks are drawn here from the kit's
rule values (sg13g2_tech.json: Vn_*, TV1_*, TV2_*).
"""
from __future__ import annotations

import json
import math
from functools import lru_cache
from pathlib import Path

from .. import kit
from .netlist import CMIM_FOOT_DH, RPPD_FOOT_DH, TAP_W, BalunParams, device_table, spiral_cell_name

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_OF = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
          ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1",
          ("TopMetal1", "TopMetal2"): "TopVia2"}
TRACK_W = 5.0       # TopMetal1 track width
TRACK_PITCH = 9.0
COL_W = 4.0         # TopMetal2 column width for device connections
MAX_COLUMN_SEARCH = 5000   # 1 um steps: the column search is bounded by count
PAD = 4.0           # via-stack pad size
GAP = 4.0           # between TopMetal2 columns (TM2.b = 2) and between device footprints
SPIRAL_GAP = 30.0   # between spiral markers
TOP_NETS = ["OUTP", "O", "VDD", "OUT"]        # top band, top to bottom
BOT_NETS = ["VDD", "VSS", "M", "OUTN"]        # bottom band, top to bottom
PINS = ["OUTP", "OUTN", "OUT", "VDD", "VSS"]


@lru_cache(maxsize=None)
def rules() -> dict:
    d = json.loads(kit.tech("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json").read_text())
    t = d["techParams"]
    vn = (float(t["Vn_a"]), float(t["Vn_b1"]), max(float(t["Vn_c1"]), float(t["Mn_c1"])) + 0.05)
    return {"Via1": (float(t["V1_a"]), float(t["V1_b1"]), float(t["V1_c1"]) + 0.05),
            "Via2": vn, "Via3": vn, "Via4": vn,
            "TopVia1": (float(t["TV1_a"]), float(t["TV1_b"]), max(float(t["TV1_c"]), float(t["TV1_d"]))),
            "TopVia2": (float(t["TV2_a"]), float(t["TV2_b"]), max(float(t["TV2_c"]), float(t["TV2_d"])))}


@lru_cache(maxsize=None)
def cmim_landing(side: float) -> tuple[float, float]:
    """(TopMetal1 plate width of the kit's cmim PCell at `side`, the width the plus-terminal
    landing needs): the COL_W TopMetal2 pad at the plate centre gets a TopVia2 array (via_array)
    which the plate must enclose by TV2.c.  Both from the kit at run time (PCell, sg13g2_tech.json)."""
    import klayout.db as db
    a, s, enc = rules()["TopVia2"]
    tv2_c = float(json.loads(kit.tech("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
                             .read_text())["techParams"]["TV2_c"])
    n = int((COL_W - 2 * enc + s) // (a + s))
    need = n * a + (n - 1) * s + 2 * tv2_c
    ly = kit.new_layout()
    c = kit.pcell(ly, "cmim", w=f"{side}u", l=f"{side}u")
    plate = db.Region(c.begin_shapes_rec(_li(ly, "TopMetal1"))).bbox()
    return min(plate.width(), plate.height()) / 1000.0, need


def _li(ly, name, purpose="drawing"):
    l, d = kit.layer(name, purpose)
    return ly.layer(l, d)


def _snap(v: float) -> float:
    return round(round(v / 0.005) * 0.005, 4)


def via_array(ly, cell, box, via: str):
    """Fill box (DBox, the overlap of the two metals) with a via array respecting the enclosure."""
    import klayout.db as db
    a, s, enc = rules()[via]
    w, h = box.width() - 2 * enc, box.height() - 2 * enc
    nx, ny = int((w + s) // (a + s)), int((h + s) // (a + s))
    if nx < 1 or ny < 1:
        raise ValueError(f"layout: {via} does not fit in {box}")
    x0 = box.center().x - (nx * a + (nx - 1) * s) / 2
    y0 = box.center().y - (ny * a + (ny - 1) * s) / 2
    li = _li(ly, via)
    for i in range(nx):
        for j in range(ny):
            bx, by = _snap(x0 + i * (a + s)), _snap(y0 + j * (a + s))
            cell.shapes(li).insert(db.DBox(bx, by, bx + a, by + a))


def stack(ly, cell, x, y, bottom: str, top: str, size: float = PAD):
    """Pads on every metal from bottom to top at (x, y) and the via arrays between them."""
    import klayout.db as db
    i0, i1 = METALS.index(bottom), METALS.index(top)
    box = db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for m in METALS[i0:i1 + 1]:
        cell.shapes(_li(ly, m)).insert(box)
    for k in range(i0, i1):
        via_array(ly, cell, box, VIA_OF[(METALS[k], METALS[k + 1])])


class _Placer:
    def __init__(self):
        self.cols = {"top": [], "bot": []}   # (x, width) per band

    def free(self, band: str, x: float, w: float) -> bool:
        return all(abs(x - cx) >= (w + cw) / 2 + GAP - 1e-6 for cx, cw in self.cols[band])

    def take(self, band: str, x: float, w: float):
        self.cols[band].append((x, w))


def build(p: BalunParams, top_name: str | None = None):
    """Draw the whole balun; return (layout, top cell, info)."""
    import klayout.db as db
    from ..spiral.layout import draw_spiral, port_positions
    from .design import TOPOLOGY

    ly = kit.new_layout()
    top = ly.create_cell(top_name or p.name)
    tm1, tm2 = _li(ly, "TopMetal1"), _li(ly, "TopMetal2")

    # ---- spirals
    geoms = p.geoms
    # one spiral cell per inductor, named as the simulation view names its subcircuit, so the
    # geometry-versus-model check (dutile.spiral.check) pairs every drawn spiral with its model
    from .netlist import spiral_cell_name
    cells = {}
    for lname in ("L3", "L1", "Lm", "L2"):
        cells[lname] = draw_spiral(ly, geoms[lname], spiral_cell_name(p, lname))
    mw = max(g.marker_box()[2] - g.marker_box()[0] for g in geoms.values())
    mh = max(g.marker_box()[3] - g.marker_box()[1] for g in geoms.values())

    devs = [d for d in device_table(p) if d["kind"] != "spiral"]
    # device footprints (width, height) and terminal columns
    foot = []
    for d in devs:
        if d["kind"] == "cmim":
            foot.append((d["w"] + 0.6 + 2 + PAD + 0.6, d["w"] + CMIM_FOOT_DH))
        else:
            foot.append((d["w"] + 8 + PAD, d["l"] + RPPD_FOOT_DH))
    n_taps = 4
    row_h = max(h for _, h in foot) + 4
    nt, nb = len(TOP_NETS), len(BOT_NETS)
    band_t = nt * TRACK_PITCH + 6
    band_b = nb * TRACK_PITCH + 6

    x_link = 0.0                              # VDD link column (and the VDD pin)
    x_pin = x_link + COL_W + GAP + 2          # the other pins, on their tracks
    xs0 = 40.0                                # spirals and devices start here
    # y levels (bottom row marker top = 0)
    y_bot_band0 = 0.0
    y_row0 = band_b
    y_top_band0 = y_row0 + row_h
    y_top_row = y_top_band0 + band_t          # top row marker bottom
    tracks = {}
    for i, n in enumerate(TOP_NETS):
        tracks[("top", n)] = y_top_row - 6 - i * TRACK_PITCH
    for i, n in enumerate(BOT_NETS):
        tracks[("bot", n)] = y_bot_band0 + 6 + (nb - 1 - i) * TRACK_PITCH

    placer = _Placer()
    columns = []   # (band, net, x, y_from, width)

    placed = []

    def place_spiral(lname, col, row):
        g = geoms[lname]
        mx0, my0, mx1, my1 = g.marker_box()
        xc = xs0 + col * (mw + SPIRAL_GAP)
        if row == "top":
            t = db.DTrans(db.DVector(xc - mx0, y_top_row - my0))
        else:
            t = db.DTrans(db.DTrans.R180, db.DVector(xc + mx1, y_bot_band0 + my0 - 0.0))
        top.insert(db.DCellInstArray(cells[lname].cell_index(), t))
        placed.append((lname, t, g))
        pp = port_positions(g)
        a, b, _ = TOPOLOGY[lname]
        for pin, net in (("LA", a), ("LB", b)):
            v = t * db.DPoint(*pp[pin])
            placer.take(row, v.x, g.w)
            columns.append((row, net, v.x, v.y, g.w))
        return t

    place_spiral("L3", 0, "top")
    place_spiral("L1", 1, "top")
    place_spiral("Lm", 0, "bot")
    place_spiral("L2", 1, "bot")

    # ---- devices in the row
    x = xs0
    y0 = y_row0 + 2
    tap_every = max(1, len(devs) // n_taps)
    items = []
    for k, d in enumerate(devs):
        items.append(d)
        if k % tap_every == 0:
            items.append({"kind": "tap", "inst": f"tap{k}", "p": "VSS"})

    def band_of(net, prefer):
        inb = {"top": net in TOP_NETS, "bot": net in BOT_NETS}
        if inb[prefer]:
            return prefer
        return "top" if inb["top"] else "bot"

    for d in items:
        # terminal columns relative to the device origin: [(dx, net, band, y_rel)]
        if d["kind"] == "cmim":
            w = d["w"]
            terms = [(w / 2, d["p"], band_of(d["p"], "top"), w / 2),
                     (w + 0.6 + 2 + PAD / 2, d["n"], band_of(d["n"], "bot"), w / 2)]
            width = w + 0.6 + 2 + PAD + 0.6
        elif d["kind"] == "rppd":
            w, l = d["w"], d["l"]
            # orient: the terminal whose net lives only in the bottom band goes to the bottom
            pa, pb = d["p"], d["n"]
            if not (pa in TOP_NETS and pb in BOT_NETS):
                pa, pb = pb, pa
            if not (pa in TOP_NETS and pb in BOT_NETS):
                raise ValueError(f"layout: {d['inst']} nets {pa}/{pb} need one track in each band")
            terms = [(w / 2, pa, "top", l + 3.5), (w / 2, pb, "bot", -3.5)]
            width = w + 1
        else:
            terms = [(1.0, "VSS", "bot", 1.0)]
            width = 2.0
        # find x where every column is free in its band
        for _ in range(MAX_COLUMN_SEARCH):
            ok = all(placer.free(band, x + dx, COL_W) for dx, _, band, _ in terms)
            if ok:
                break
            x += 1.0
        else:
            raise RuntimeError(f"balun layout: no free column for {d['kind']} within "
                               f"{MAX_COLUMN_SEARCH} um of the row start")
        ox = x + (0.6 if d["kind"] == "cmim" else 0.0)
        if d["kind"] == "cmim":
            c = kit.pcell(ly, "cmim", w=f"{d['w']}u", l=f"{d['l']}u")
            top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(ox, y0))))
            w = d["w"]
            # plus: TopVia2 on the TopMetal1 plate under the column start
            px, py = ox + w / 2, y0 + w / 2
            pad = db.DBox(px - COL_W / 2, py - COL_W / 2, px + COL_W / 2, py + COL_W / 2)
            top.shapes(tm2).insert(pad)
            via_array(ly, top, pad, "TopVia2")
            # minus: Metal5 tongue from the bottom plate to a Metal5 -> TopMetal2 stack
            mx = ox + w + 0.6 + 2 + PAD / 2
            top.shapes(_li(ly, "Metal5")).insert(db.DBox(ox + w, py - PAD / 2, mx, py + PAD / 2))
            stack(ly, top, mx, py, "Metal5", "TopMetal2")
            terms_abs = [(px, terms[0][1], terms[0][2], py), (mx, terms[1][1], terms[1][2], py)]
        elif d["kind"] == "rppd":
            c = kit.pcell(ly, "rppd", w=f"{d['w']}u", l=f"{d['l']}u")
            w, l = d["w"], d["l"]
            top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(ox, y0 + 6))))
            yb = y0 + 6
            m1 = _li(ly, "Metal1")
            top.shapes(m1).insert(db.DBox(ox, yb + l + 0.13, ox + w, yb + l + 3.5 + PAD / 2))
            top.shapes(m1).insert(db.DBox(ox, yb - 3.5 - PAD / 2, ox + w, yb - 0.13))
            stack(ly, top, ox + w / 2, yb + l + 3.5, "Metal1", "TopMetal2")
            stack(ly, top, ox + w / 2, yb - 3.5, "Metal1", "TopMetal2")
            terms_abs = [(ox + w / 2, terms[0][1], "top", yb + l + 3.5),
                         (ox + w / 2, terms[1][1], "bot", yb - 3.5)]
        else:
            c = kit.pcell(ly, "ptap1", w=f"{TAP_W}u", l=f"{TAP_W}u")
            top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(ox, y0 + 6))))
            stack(ly, top, ox + 1.0, y0 + 7.0, "Metal1", "TopMetal2")
            terms_abs = [(ox + 1.0, "VSS", "bot", y0 + 7.0)]
        for tx, net, band, ty in terms_abs:
            placer.take(band, tx, COL_W)
            columns.append((band, net, tx, ty, COL_W))
        x += width + GAP

    x_end = max(x, xs0 + 2 * mw + SPIRAL_GAP) + 10

    # ---- columns and tracks
    span = {}
    for band, net, cx, cy, w in columns:
        ty = tracks[(band, net)]
        top.shapes(tm2).insert(db.DBox(cx - w / 2, min(cy, ty - TRACK_W / 2), cx + w / 2, max(cy, ty + TRACK_W / 2)))
        ov = db.DBox(cx - w / 2, ty - TRACK_W / 2, cx + w / 2, ty + TRACK_W / 2)
        via_array(ly, top, ov, "TopVia2")
        lo, hi = span.get((band, net), (cx, cx))
        span[(band, net)] = (min(lo, cx - w / 2), max(hi, cx + w / 2))
    # the VDD link and the pins at the left end
    for key in list(tracks):
        band, net = key
        if key not in span:
            continue
        lo, hi = span[key]
        if net == "VDD":
            lo = x_link - COL_W / 2
        elif net in PINS:
            lo = x_pin - COL_W / 2
        ty = tracks[key]
        top.shapes(tm1).insert(db.DBox(lo, ty - TRACK_W / 2, hi, ty + TRACK_W / 2))
    pin_li, txt_li = _li(ly, "TopMetal2", "pin"), _li(ly, "TopMetal2", "text")
    yv0, yv1 = tracks[("bot", "VDD")], tracks[("top", "VDD")]
    top.shapes(tm2).insert(db.DBox(x_link - COL_W / 2, yv0 - TRACK_W / 2, x_link + COL_W / 2, yv1 + TRACK_W / 2))
    for yv in (yv0, yv1):
        via_array(ly, top, db.DBox(x_link - COL_W / 2, yv - TRACK_W / 2, x_link + COL_W / 2, yv + TRACK_W / 2), "TopVia2")
    for net in PINS:
        key = ("top", net) if ("top", net) in span else ("bot", net)
        ty = tracks[key]
        if net == "VDD":
            box = db.DBox(x_link - COL_W / 2, ty - TRACK_W / 2, x_link + COL_W / 2, ty + TRACK_W / 2)
        else:
            box = db.DBox(x_pin - COL_W / 2, ty - TRACK_W / 2, x_pin + COL_W / 2, ty + TRACK_W / 2)
            top.shapes(tm2).insert(box)
            via_array(ly, top, box, "TopVia2")
        top.shapes(pin_li).insert(box)
        top.shapes(txt_li).insert(db.DText(net, db.DTrans(db.DVector(box.center().x, box.center().y))))
    bb = top.dbbox()
    n_taps = sum(1 for d in items if d["kind"] == "tap")
    info = {"n_taps": n_taps, "spirals": placed, "width_um": bb.width(), "height_um": bb.height(), "area_mm2": bb.width() * bb.height() * 1e-6}
    return ly, top, info


def write_gds(p: BalunParams, path: Path) -> dict:
    ly, top, info = build(p)
    info.pop("spirals")
    ly.write(str(path))
    info["gds"] = str(path)
    info["topcell"] = top.name
    return info


def build_and_signoff(p: BalunParams, out: Path, lef: bool = True) -> dict:
    """GDS, LVS view, kit DRC (full deck, no density) and LVS, and the LEF, under out/.
    Raises RuntimeError when DRC or LVS is not clean (a failed sign-off is a failed build)."""
    import shutil
    from ..signoff import run_drc, run_lvs, write_lef
    from .netlist import Balun
    out = Path(out)
    gds = out / f"{p.name}.gds"
    info = write_gds(p, gds)
    lvs_net = out / f"{p.name}_lvs.spice"
    lvs_net.write_text(Balun(p).lvs_view(info["n_taps"]))
    for d in ("drc", "lvs"):
        shutil.rmtree(out / d, ignore_errors=True)      # fresh run dirs: no stale logs
    drc = run_drc(gds, info["topcell"], out / "drc", mp=2)
    lvs = run_lvs(gds, lvs_net, info["topcell"], out / "lvs")
    info.update({"drc": drc.summary(), "drc_clean": drc.clean, "drc_violations": drc.violations,
                 "lvs": lvs.summary(), "lvs_match": lvs.match})
    if lef:
        try:
            write_lef(gds, info["topcell"], out / f"{p.name}.lef", out / "lef")
            info["lef"] = str(out / f"{p.name}.lef")
        except Exception as e:     # LEF is a view for the top-level flow; report, do not hide
            info["lef_error"] = str(e).splitlines()[0]
    if not drc.clean or not lvs.match:
        raise RuntimeError(f"balun sign-off failed: {drc.summary()}; {lvs.summary()}")
    return info
