"""Square spiral geometry: the single source for the GDS (layout.py) and the model (model.py).

Conventions (micrometres, spiral centred at the origin):
  d_out  outer edge to outer edge of the outermost turn (x extent of the drawn metal)
  w, s   track width and spacing (edge to edge) of TopMetal2; the underpass (TopMetal1) has width w
  turns  multiple of 0.5, >= 1.  4*turns straight legs, directions up, right, down, left, ...

The current path LA -> LB, as centre-line segments:
  the LA lead comes up from below at x = -a0 + p, jogs left one pitch below the spiral to the outer
  corner, and leg 0 (x = -a0, a0 = d_out/2 - w/2) runs up; each later
  leg turns clockwise; from leg 3 on every second leg steps one pitch p = w + s inward.
  Integer turns end on the bottom side: the TopMetal1 underpass runs down from the inner end under
  the bottom legs to a landing one pitch outside the spiral, TopVia2 back up, and a TopMetal2 lead
  goes down to LB (LA and LB both at the bottom).  Half turns end on the top side: the underpass
  runs up and LB is at the top.  At least 1.5 turns.
Port leads end PORT_STUB um outside the IND marker (port boxes straddle the marker edge as in the
kit's own inductor2 cell).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

GRID = 0.01          # inputs are rounded to this (keeps every drawn edge on the 5 nm grid)
PORT_STUB = 1.0      # um of lead outside the IND marker (port box = +-PORT_STUB about the edge)
W_MAX = 30.0         # um, widest track the generator draws


@lru_cache(maxsize=None)
def _rules() -> tuple[float, float, float]:
    from .. import process
    return process.min_width("TopMetal2"), process.min_space("TopMetal2"), process.min_width("TopMetal1")


@dataclass(frozen=True)
class SpiralGeom:
    d_out: float
    w: float
    s: float
    turns: float

    def __post_init__(self):
        for k in ("d_out", "w", "s", "turns"):
            v = getattr(self, k)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"spiral: {k} must be a number, got {v!r}")
        wmin, smin, w1min = _rules()
        if self.w < max(wmin, w1min) - 1e-9:
            raise ValueError(f"spiral: width {self.w} um below TopMetal2 minimum {wmin} um (TM2.a)")
        if self.w > W_MAX:
            raise ValueError(f"spiral: width {self.w} um above the generator's {W_MAX} um")
        if self.s < smin - 1e-9:
            raise ValueError(f"spiral: spacing {self.s} um below TopMetal2 minimum {smin} um (TM2.b)")
        for k in ("d_out", "w", "s"):
            v = getattr(self, k)
            if abs(v / GRID - round(v / GRID)) > 1e-6:
                raise ValueError(f"spiral: {k}={v} um is not on the {GRID} um grid")
        if abs(self.turns * 2 - round(self.turns * 2)) > 1e-9 or self.turns < 1.5:
            raise ValueError(f"spiral: turns={self.turns} must be a multiple of 0.5 and >= 1.5")
        last = self.leg_length(self.nlegs - 1)
        need = 2 * self.pitch
        if last < need - 1e-9:
            raise ValueError(f"spiral: {self.turns} turns of w={self.w} s={self.s} do not fit d_out={self.d_out} um "
                             f"(innermost leg {last:.2f} um < {need:.2f} um)")

    # -- derived
    @property
    def pitch(self) -> float:
        return self.w + self.s

    @property
    def a0(self) -> float:
        return self.d_out / 2 - self.w / 2

    @property
    def nlegs(self) -> int:
        return int(round(4 * self.turns))

    def leg_length(self, k: int) -> float:
        if k == 0:
            return 2 * self.a0
        return 2 * self.a0 - ((k - 1) // 2) * self.pitch

    @property
    def exits_top(self) -> bool:
        """Half-turn spirals end on the top side (LB at the top)."""
        return self.nlegs % 4 == 2

    @property
    def has_underpass(self) -> bool:
        return True

    @property
    def n_cross(self) -> int:
        """Number of TopMetal2 tracks the underpass crosses."""
        if not self.has_underpass:
            return 0
        e = self.inner_end
        side = [g for g in spiral_legs(self) if g.y0 == g.y1 and
                ((g.y0 > e[1]) if self.exits_top else (g.y0 < e[1]))]
        return sum(1 for g in side if min(g.x0, g.x1) - 1e-9 <= e[0] <= max(g.x0, g.x1) + 1e-9)

    @property
    def inner_end(self) -> tuple[float, float]:
        return spiral_legs(self)[-1].x1, spiral_legs(self)[-1].y1

    @property
    def x_la(self) -> float:
        """x of the LA lead: one pitch in from the outer left track (a jog one pitch below the
        spiral joins it to leg 0), so that the kit deck's diameter edge (the core's top extent
        edge, see model.lvs_params) is not touched by a port."""
        return -self.a0 + self.pitch

    @property
    def y_port_la(self) -> float:
        """y of the LA lead end (bottom), outside the marker by PORT_STUB."""
        return -(self.a0 + self.pitch + self.w / 2 + max(self.w, 2.0)) - PORT_STUB

    @property
    def y_port_lb(self) -> float:
        return -self.y_port_la if self.exits_top else self.y_port_la

    @property
    def y_land(self) -> float:
        """Centre y of the underpass landing outside the spiral."""
        return (self.a0 + self.pitch) * (1 if self.exits_top else -1)

    def marker_box(self) -> tuple[float, float, float, float]:
        """IND marker (x0, y0, x1, y1)."""
        m = max(self.s, 5.0)
        y0 = self.y_port_la + PORT_STUB
        y1 = (self.y_port_lb - PORT_STUB) if self.exits_top else (self.d_out / 2 + m)
        return (-self.d_out / 2 - m, y0, self.d_out / 2 + m, y1)

    def __str__(self):
        return f"d_out={self.d_out:g}u w={self.w:g}u s={self.s:g}u turns={self.turns:g}"


@dataclass(frozen=True)
class Segment:
    """Centre-line segment; current flows from (x0, y0) to (x1, y1)."""
    x0: float
    y0: float
    x1: float
    y1: float
    width: float
    layer: str          # "TopMetal2" | "TopMetal1"

    @property
    def length(self) -> float:
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)

    @property
    def axis(self) -> str:
        return "x" if self.y0 == self.y1 else "y"

    @property
    def sign(self) -> int:
        """+1 if the current flows towards +x / +y, -1 otherwise."""
        d = (self.x1 - self.x0) + (self.y1 - self.y0)
        return 1 if d > 0 else -1


_DIRS = [(0, 1), (1, 0), (0, -1), (-1, 0)]


@lru_cache(maxsize=4096)
def spiral_legs(g: SpiralGeom) -> tuple:
    """The 4*turns legs of the spiral proper (leg 0 from the corner (-a0, -a0))."""
    x, y = -g.a0, -g.a0
    out = []
    for k in range(g.nlegs):
        dx, dy = _DIRS[k % 4]
        L = g.leg_length(k)
        x1, y1 = _r(x + dx * L), _r(y + dy * L)
        out.append(Segment(x, y, x1, y1, g.w, "TopMetal2"))
        x, y = x1, y1
    return tuple(out)


def _r(v: float) -> float:
    return round(v, 6)


def paths(g: SpiralGeom) -> list[tuple[str, list[tuple[float, float]], float, float]]:
    """Drawn centre-line polylines: (layer, points, begin_ext, end_ext), in current order."""
    legs = spiral_legs(g)
    yj = -g.a0 - g.pitch
    main = [(g.x_la, g.y_port_la), (g.x_la, yj), (-g.a0, yj)] + [(s.x1, s.y1) for s in legs]
    e = g.inner_end
    return [("TopMetal2", main, 0.0, g.w / 2),
            ("TopMetal1", [e, (e[0], g.y_land)], g.w / 2, g.w / 2),
            ("TopMetal2", [(e[0], g.y_land), (e[0], g.y_port_lb)], g.w / 2, 0.0)]


@lru_cache(maxsize=4096)
def _segments(g: SpiralGeom) -> tuple:
    out = []
    for layer, pts, _, _ in paths(g):
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            out.append(Segment(_r(x0), _r(y0), _r(x1), _r(y1), g.w, layer))
    return tuple(out)


def segments(g: SpiralGeom) -> list[Segment]:
    """Every current-carrying centre-line segment LA -> LB (leads, spiral legs, underpass)."""
    return list(_segments(g))


def via_boxes(g: SpiralGeom) -> list[tuple[float, float, float, float]]:
    """TopVia2 squares at both ends of the underpass (kit rules TV2.a/b/c/d)."""
    if not g.has_underpass:
        return []
    from .. import process
    st = process.stack()
    size, space, enc = st.tv2_size, st.tv2_space, max(st.tv2_enc_tm1, st.tv2_enc_tm2)
    n = int(math.floor((g.w - 2 * enc + space) / (size + space) + 1e-9))
    span = n * size + (n - 1) * space
    out = []
    e = g.inner_end
    for cx, cy in (e, (e[0], g.y_land)):
        x0 = cx - span / 2
        y0 = cy - span / 2
        for i in range(n):
            for j in range(n):
                bx, by = x0 + i * (size + space), y0 + j * (size + space)
                out.append((_snap(bx), _snap(by), _snap(bx) + size, _snap(by) + size))
    return out


def n_vias(g: SpiralGeom) -> int:
    """TopVia2 count per landing."""
    return len(via_boxes(g)) // 2


def _snap(v: float, grid: float = 0.005) -> float:
    return round(round(v / grid) * grid, 6)


def total_length(g: SpiralGeom, layer: str | None = None) -> float:
    return sum(s.length for s in segments(g) if layer is None or s.layer == layer)


def d_in(g: SpiralGeom) -> float:
    """Inner diameter as in Mohan's formulas: d_out - 2 n w - 2 (n - 1) s."""
    n = g.turns
    return g.d_out - 2 * n * g.w - 2 * (n - 1) * g.s
