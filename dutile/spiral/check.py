"""Geometry-versus-model check: the inductor model always matches the drawn geometry.

check(gds, netlist) reads any Dutile GDS, finds every spiral cell by its IND 27/0 marker,
recovers the geometry from the TopMetal shapes (outer diameter from the TopMetal2 extent, width
from the port leads, spacing from the LA lead's offset, turns by counting the tracks crossed by
the horizontal centre line, the underpass from TopMetal1), redraws that geometry and requires the
redrawing to equal the GDS shapes (TopMetal2, TopMetal1, TopVia2 XOR empty: otherwise the cell is
not a Dutile spiral and fails), recomputes Ls (Greenhouse) and Rs (at the model's frequency), and
compares them with the Ls/Rs elements of the subcircuit of the same name in the simulation
netlist.  A difference above 1 %, a spiral in the GDS without a subcircuit, or a Dutile spiral
subcircuit without a spiral cell fails, naming the cell.  A spiral subcircuit without its model
frequency (f= on its `* dutile-spiral` line), or with a word where a number stands, raises
ValueError, one line naming the netlist: Rs is never computed at an assumed frequency.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from .geometry import GRID, SpiralGeom

TOL = 0.01


@dataclass
class Found:
    cell: str
    geom: SpiralGeom | None = None
    origin: tuple = (0.0, 0.0)
    problem: str = ""
    n_cross: int = 0


@dataclass
class Row:
    name: str
    ok: bool
    msg: str
    geom: str = ""
    Ls_gds: float = float("nan")
    Ls_net: float = float("nan")
    Rs_gds: float = float("nan")
    Rs_net: float = float("nan")


@dataclass
class Report:
    rows: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return bool(self.rows) and all(r.ok for r in self.rows)

    def text(self) -> str:
        L = ["| spiral | geometry from GDS | Ls GDS nH | Ls netlist nH | Rs GDS ohm | Rs netlist ohm | result |",
             "|---|---|---|---|---|---|---|"]
        for r in self.rows:
            L.append(f"| {r.name} | {r.geom} | {r.Ls_gds * 1e9:.4f} | {r.Ls_net * 1e9:.4f} | "
                     f"{r.Rs_gds:.4f} | {r.Rs_net:.4f} | {'ok' if r.ok else 'FAIL: ' + r.msg} |")
        if not self.rows:
            L.append("| (none) | | | | | | FAIL: no spiral in GDS or netlist |")
        L.append("")
        L.append("geomcheck: " + ("PASS" if self.ok else "FAIL " + ", ".join(r.name for r in self.rows if not r.ok)))
        return "\n".join(L)


def _layers(ly):
    return {k: ly.layer(*kit.layer(*k.split("."))) for k in
            ("IND.drawing", "TopMetal2.drawing", "TopMetal1.drawing", "TopVia2.drawing")}


def _intervals(region, horizontal: bool, coord: float, lo: float, hi: float):
    """Merged intervals of `region` along a line (y = coord if horizontal else x = coord)."""
    import klayout.db as db
    eps = 0.0005
    probe = db.DBox(lo, coord - eps, hi, coord + eps) if horizontal else db.DBox(coord - eps, lo, coord + eps, hi)
    r = (region & db.Region(probe.to_itype(0.001))).merged()
    out = []
    for p in r.each():
        b = p.bbox().to_dtype(0.001)
        out.append((b.left, b.right) if horizontal else (b.bottom, b.top))
    return sorted(out)


def recover(ly, cell) -> Found:
    """Recover the SpiralGeom drawn in `cell` (own shapes only)."""
    import klayout.db as db
    L = _layers(ly)
    f = Found(cell.name)
    r2 = db.Region(cell.shapes(L["TopMetal2.drawing"])).merged()
    r1 = db.Region(cell.shapes(L["TopMetal1.drawing"])).merged()
    if r2.is_empty():
        f.problem = "no TopMetal2 inside the IND marker cell"
        return f
    bb = r2.bbox().to_dtype(0.001)
    d_out = bb.width()
    # port leads: the TopMetal2 crossing a line just above the lowest edge
    leads = _intervals(r2, True, bb.bottom + 0.25, bb.left - 1, bb.right + 1)
    if not leads:
        f.problem = "no port lead found"
        return f
    w = min(b - a for a, b in leads)
    x_la = (leads[0][0] + leads[0][1]) / 2
    s = (x_la - (bb.left + w / 2)) - w
    # leg 0: the TopMetal2 on the vertical line through the outer left track
    col = _intervals(r2, False, bb.left + w / 2, bb.bottom - 1, bb.top + 1)
    if not col:
        f.problem = "no outer left track"
        return f
    top0 = max(col, key=lambda ab: ab[1] - ab[0])[1]
    cx, cy = bb.left + d_out / 2, top0 - d_out / 2
    row = _intervals(r2, True, cy, bb.left - 1, bb.right + 1)
    turns = len(row) / 2
    q = lambda v: round(round(v / GRID) * GRID, 2)  # noqa: E731
    try:
        f.geom = SpiralGeom(q(d_out), q(w), q(s), turns)
    except ValueError as e:
        f.problem = f"recovered geometry invalid ({e})"
        return f
    f.origin = (cx, cy)
    f.n_cross = int(round((r1 & r2).area() * 1e-6 / (w * w))) if not r1.is_empty() else 0
    # the redrawing must equal the drawing
    from .layout import draw_spiral
    ref = kit.new_layout()
    rc = draw_spiral(ref, f.geom, "ref")
    t = db.DCplxTrans(1.0, 0, False, db.DVector(cx, cy)).to_itrans(0.001)
    bad = []
    for k in ("TopMetal2.drawing", "TopMetal1.drawing", "TopVia2.drawing"):
        a = db.Region(cell.shapes(L[k])).merged()
        b = db.Region(rc.shapes(ref.layer(*kit.layer(*k.split("."))))).transformed(t).merged()
        x = a ^ b
        if not x.is_empty():
            bad.append(f"{k.split('.')[0]} differs by {x.area() * 1e-6:.1f} um2")
    if bad:
        f.problem = f"drawing is not the spiral {f.geom} ({'; '.join(bad)})"
    return f


def find_spirals(gds: Path) -> list[Found]:
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ValueError(f"geomcheck: {gds}: not a readable GDS ({str(e).splitlines()[0]})") from None
    L = _layers(ly)
    out = []
    for cell in ly.each_cell():
        if not cell.shapes(L["IND.drawing"]).is_empty():
            out.append(recover(ly, cell))
    return out


_NUM = r"[-+0-9.eE]+"


def _float(path: Path, cell: str, what: str, word: str) -> float:
    try:
        v = float(word)
    except ValueError:
        raise ValueError(f"geomcheck: {path}: spiral {cell}: {what} {word!r} is not a number") from None
    if not v == v or v in (float("inf"), float("-inf")):
        raise ValueError(f"geomcheck: {path}: spiral {cell}: {what} is {v}")
    return v


def read_netlist(path: Path) -> dict:
    """{subckt name (lower): {'Ls','Rs','f','dutile': bool}} for every subckt with Ls/Rs elements.

    'f' is the model frequency of the `* dutile-spiral name=... f=...` line (None for a
    subcircuit without that line); a value that is not a number raises ValueError naming the file."""
    path = Path(path)
    text = path.read_text()
    out = {}
    meta = {m.group(1).lower(): m.group(2) for m in
            re.finditer(r"^\*\s*dutile-spiral\s+name=(\S+)\s+(.*)$", text, re.M)}
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
        name, body = m.group(1).lower(), m.group(2)
        ls = re.search(rf"^Ls\s+\S+\s+\S+\s+({_NUM})\s*$", body, re.M | re.I)
        rs = re.search(rf"^Rs\s+\S+\s+\S+\s+({_NUM})\s*$", body, re.M | re.I)
        if name in meta or (ls and rs):
            fm = re.search(r"\bf=(\S+)", meta[name]) if name in meta else None
            out[name] = {"Ls": _float(path, name, "Ls", ls.group(1)) if ls else None,
                         "Rs": _float(path, name, "Rs", rs.group(1)) if rs else None,
                         "f": _float(path, name, "model frequency f", fm.group(1)) if fm else None,
                         "dutile": name in meta}
    return out


def check(gds: Path, netlist: Path) -> Report:
    from . import model
    gds, netlist = Path(gds), Path(netlist)
    for p in (gds, netlist):
        if not p.exists():
            raise FileNotFoundError(f"geomcheck: no such file {p}")
    found = find_spirals(gds)
    net = read_netlist(netlist)
    rep = Report()
    seen = set()
    for f in found:
        key = f.cell.lower()
        seen.add(key)
        if f.geom is None or f.problem:
            rep.rows.append(Row(f.cell, False, f.problem, str(f.geom) if f.geom else "?"))
            continue
        n = net.get(key)
        if n is None or n["Ls"] is None or n["Rs"] is None:
            rep.rows.append(Row(f.cell, False, "spiral in GDS but no model subcircuit of the same name in the netlist", str(f.geom)))
            continue
        if n["f"] is None or n["f"] <= 0:
            got = "no f=" if n["f"] is None else f"f={n['f']:g}"
            raise ValueError(f"geomcheck: {netlist}: spiral {f.cell} has no model frequency "
                             f"({got} on a '* dutile-spiral name={f.cell}' line)")
        fr = n["f"]
        Ls = model.greenhouse_L(f.geom)
        Rs = model.series_R(f.geom, fr)
        eL, eR = abs(n["Ls"] / Ls - 1), abs(n["Rs"] / Rs - 1)
        ok = eL <= TOL and eR <= TOL
        msg = "" if ok else f"netlist differs from the drawn geometry: Ls {eL:.1%}, Rs {eR:.1%}"
        rep.rows.append(Row(f.cell, ok, msg, str(f.geom), Ls, n["Ls"], Rs, n["Rs"]))
    for key, n in net.items():
        if n["dutile"] and key not in seen:
            rep.rows.append(Row(key, False, "spiral model in the netlist but no spiral cell in the GDS",
                                "", float("nan"), n["Ls"] or float("nan"), float("nan"), n["Rs"] or float("nan")))
    return rep
