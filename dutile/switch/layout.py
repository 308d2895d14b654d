"""klayout.db layout of the switch cell: kit device PCells in one row, a routing channel above.

Floor plan (all in um, origin at the bottom-left of the first device's active):
  * one row of separate device PCells (SG13_dev nmos/pmos, ng=1), NMOS group first, then the
    PMOS group inside one NWell; ptap1 (VSS) and ntap1 (VDD) tap PCells sit in the row;
  * every device terminal is lifted into a channel above the row: source/drain by a
    Metal1-Via1-Metal2-Via2-Metal3 stack and a Metal3 vertical, the gate by a poly
    extension, a poly contact and a Metal1 vertical;
  * each net owns one horizontal Metal2 track in the channel; a vertical lands on its own track
    with Via2 (Metal3) or Via1 (Metal1); verticals cross other tracks on a different layer;
  * ports are the Metal2 tracks of OUTP, OUTN, VDD, VSS, S, LO, LOB, EN: Metal2.pin shape plus a
    Metal2.text label naming the port.
Every wire/via dimension below is the minimum rule of the kit deck rounded up
(Via1/Via2 0.19 square; 0.29 landing pads give >= 0.05 enclosure on every metal).
"""
from __future__ import annotations

from pathlib import Path

from .. import kit
from .cell import PORTS, SwitchParams, devices

UM = 1000            # dbu per um (dbu = 1 nm)
PITCH = 1.30         # NMOS / tap pitch in the row
PITCH_P = 1.50       # PMOS pitch: PCell pSD boxes 0.31 apart (pSD.b)
PAD = 0.29           # via landing pad
VIA = 0.19
TRACK_PITCH = 0.56
TAP_EVERY = 8        # a tap after every 8 devices (LU.b: tap within 20 um)
NW_GAP = 1.2         # NMOS group -> NWell edge clearance


def _box(cell, ly, lay, x0, y0, x1, y1):
    import klayout.db as db
    cell.shapes(ly.layer(*kit.layer(*lay))).insert(
        db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))


def _sq(cell, ly, lay, xc, yc, a):
    _box(cell, ly, lay, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)


def build(p: SwitchParams, gds: Path) -> dict:
    import klayout.db as db
    ly = kit.new_layout()
    top = ly.create_cell(p.name)
    devs = devices(p)
    M1, M2, M3 = ("Metal1",), ("Metal2",), ("Metal3",)

    # ---------------------------------------------------------------- placement
    elems = []   # (kind, x, dev|None)
    x = 0.0
    nmos = [d for d in devs if d.kind == "n"]
    pmos = [d for d in devs if d.kind == "p"]
    for grp, tap in ((nmos, "ptap1"), (pmos, "ntap1")):
        if grp is pmos:
            x += NW_GAP
            nw_x0 = x - 0.5
        for i, d in enumerate(grp):
            if i % TAP_EVERY == 0:
                elems.append((tap, x, None))
                x += PITCH
            elems.append((d.kind, x, d))
            x += PITCH if d.kind == "n" else PITCH_P
        elems.append((tap, x, None))
        x += PITCH
    nw_x1 = x - PITCH + 0.78 + 0.5
    wmax = max(d.w for d in devs) * 1e6

    # terminal list: (net, x, y, layer) layer "m3" for s/d stacks and taps, "m1" for gates
    terms = []
    cells = {}
    for kind, ex, d in elems:
        if d is None:
            key = kind
            if key not in cells:
                cells[key] = kit.pcell(ly, kind)
            top.insert(db.DCellInstArray(cells[key].cell_index(), db.DTrans(db.DVector(ex, 0.0))))
            terms.append(("VSS" if kind == "ptap1" else "VDD", ex + 0.39, 0.39, "m3"))
            continue
        w = d.w * 1e6
        key = (d.kind, round(w, 3), round(d.l * 1e6, 3))
        if key not in cells:
            cells[key] = kit.pcell(ly, "nmos" if d.kind == "n" else "pmos",
                                   w=f"{w:.3f}u", l=f"{d.l * 1e6:.3f}u", ng="1")
        top.insert(db.DCellInstArray(cells[key].cell_index(), db.DTrans(db.DVector(ex, 0.0))))
        lg = d.l * 1e6
        yc = max(w - PAD / 2, PAD / 2 - 0.135)
        # PCell terminal 1 (left diffusion) is the drain in the kit netlist order? -> it does
        # not matter for LVS (S/D are swappable); left = d.s, right = d.d
        terms.append((d.s, ex + 0.15, yc, "m3"))
        terms.append((d.d, ex + 0.66 + (lg - 0.13), yc, "m3"))
        # gate: poly strip up to a contacted poly pad
        gx = ex + 0.34 + lg / 2
        _box(top, ly, ("GatPoly",), ex + 0.34, w, ex + 0.34 + lg, w + 0.50)
        _box(top, ly, ("GatPoly",), gx - 0.15, w + 0.20, gx + 0.15, w + 0.50)
        _sq(top, ly, ("Cont",), gx, w + 0.35, 0.16)
        _sq(top, ly, M1, gx, w + 0.35, PAD)
        terms.append((d.g, gx, w + 0.35, "m1"))

    # ---------------------------------------------------------------- channel
    nets = []
    for n in PORTS + sorted({t[0] for t in terms}):
        if n not in nets and any(t[0] == n for t in terms):
            nets.append(n)
    y0 = wmax + 0.50 + 0.60
    ty = {n: y0 + i * TRACK_PITCH for i, n in enumerate(nets)}
    for n in nets:
        xs = [t[1] for t in terms if t[0] == n]
        x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
        if x1 - x0 < 1.0:          # Metal2 minimum area
            x1 = x0 + 1.0
        _box(top, ly, M2, x0, ty[n] - PAD / 2, x1, ty[n] + PAD / 2)
        if n in PORTS:
            _box(top, ly, ("Metal2", "pin"), x0, ty[n] - PAD / 2, x1, ty[n] + PAD / 2)
            top.shapes(ly.layer(*kit.layer("Metal2", "text"))).insert(
                db.Text(n, db.Trans(db.Vector(round((x0 + 0.2) * UM), round(ty[n] * UM)))))
    for n, tx, tyy, lay in terms:
        yt = ty[n]
        if lay == "m3":
            # landing pads sized for the minimum-area rules (M1.d 0.09, M2.d 0.144 um2)
            _box(top, ly, M1, tx - PAD / 2, tyy - 0.20, tx + PAD / 2, tyy + PAD / 2)
            _box(top, ly, M2, tx - PAD / 2, tyy - 0.375, tx + PAD / 2, tyy + PAD / 2)
            _sq(top, ly, M3, tx, tyy, PAD)
            _sq(top, ly, ("Via1",), tx, tyy, VIA)
            _sq(top, ly, ("Via2",), tx, tyy, VIA)
            _box(top, ly, M3, tx - 0.1, tyy, tx + 0.1, yt)
            _sq(top, ly, M3, tx, yt, PAD)
            _sq(top, ly, ("Via2",), tx, yt, VIA)
        else:
            _box(top, ly, M1, tx - 0.1, tyy, tx + 0.1, yt)
            _sq(top, ly, M1, tx, yt, PAD)
            _sq(top, ly, ("Via1",), tx, yt, VIA)

    # ---------------------------------------------------------------- wells
    wpmax = max(d.w for d in pmos) * 1e6
    _box(top, ly, ("NWell",), nw_x0, -0.6, nw_x1, wpmax + 0.6)

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    bb = top.dbbox()
    return {"gds": str(gds), "topcell": p.name, "width_um": bb.width(), "height_um": bb.height(),
            "area_um2": bb.width() * bb.height(), "devices": len(devs), "tracks": len(nets)}


def tap_counts(p: SwitchParams) -> tuple[int, int]:
    """(ptap1, ntap1) instances the layout places: one per TAP_EVERY devices plus one closing."""
    import math
    devs = devices(p)
    nn = sum(d.kind == "n" for d in devs)
    np_ = len(devs) - nn
    return math.ceil(nn / TAP_EVERY) + 1, math.ceil(np_ / TAP_EVERY) + 1


def lvs_netlist(p: SwitchParams, path: Path) -> Path:
    """Schematic netlist for LVS, written from the same device list the Hdl21 generator uses
    (flat M cards: the kit LVS reader takes MOS devices as M elements), with the NMOS bulks on
    the substrate net SUB and the PMOS bulks on the NWell net NW, plus the kit tap devices the
    layout draws (ptap1 SUB->VSS, ntap1 NW->VDD, extracted by the deck as 2-terminal tap devices
    with the area A and perimeter P of the PCell's 0.78 um x 0.78 um active)."""
    npt, nnt = tap_counts(p)
    lines = [f"* LVS netlist of {p.name} (dutile.switch)", f".SUBCKT {p.name} {' '.join(PORTS)}"]
    for d in devices(p):
        model = "sg13_lv_nmos" if d.kind == "n" else "sg13_lv_pmos"
        b = "SUB" if d.kind == "n" else "NW"
        lines.append(f"M{d.name} {d.d} {d.g} {d.s} {b} {model} W={d.w * 1e6:.3f}u L={d.l * 1e6:.3f}u")
    lines += [f"Rptap{i} VSS SUB ptap1 A=0.6084p P=3.12u" for i in range(npt)]
    lines += [f"Rntap{i} VDD NW ntap1 A=0.6084p P=3.12u" for i in range(nnt)]
    lines += [".ENDS", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return path
