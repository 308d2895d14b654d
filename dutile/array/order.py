"""Common-centroid switching order over the unary matrix.

`order(rows, cols)` returns the 2^msb - 1 unit-cell sites (row, col) in the order the
thermometer code turns them on: thermometer output T[j] of the decoder drives the cell at
order(rows, cols)[j].  The one site not in the list is the dummy, `dummy_site(rows, cols)`.

Construction (docs/switching-order.md):
  * Sites pair up by point reflection through the array centre, (r, c) <-> (R-1-r, C-1-c).
    A pair switched on together adds nothing to any linear gradient and keeps the
    centroid on the centre.
  * The dummy is one of the four sites touching the centre; its mirror, also touching the
    centre, is the first cell switched on (T[0]) and stays unpaired.
  * The remaining pairs are switched in a greedy sequence that keeps the running sum of
    the three quadratic gradient shapes (x^2, y^2, x*y, each scaled to the array) as
    close to its ideal pro-rata share as possible, so a quadratic (bowl, saddle,
    cylindrical) gradient also averages out along the code, not only at full scale.
    Within a pair, the member that pulls the running linear error back towards zero goes
    first.  Each candidate must keep the centroid of every code within `max_dist` pitches
    of the centre (one pitch, per the issue).
Coordinates are in cell pitches per axis (x = column, y = row), so "distance" is
sqrt((dx/pitch_x)^2 + (dy/pitch_y)^2) whatever the cell aspect ratio.
"""
from __future__ import annotations

import math
from functools import lru_cache

Site = tuple[int, int]


def _check(rows: int, cols: int) -> None:
    if rows < 1 or cols < 1 or rows * cols < 4 or rows * cols % 2:
        raise ValueError(f"order: a {rows} x {cols} matrix is not an even matrix of at least 4 sites")


def _xy(site: Site, rows: int, cols: int) -> tuple[float, float]:
    r, c = site
    return c - (cols - 1) / 2, r - (rows - 1) / 2


def mirror(site: Site, rows: int, cols: int) -> Site:
    return rows - 1 - site[0], cols - 1 - site[1]


def dummy_site(rows: int, cols: int) -> Site:
    """The dummy: the site touching the centre at lower row / lower column."""
    _check(rows, cols)
    return (rows - 1) // 2, (cols - 1) // 2


def _shape_values(rows: int, cols: int, sites: list[Site]):
    """Per site, the gradient shapes the order is judged on: six linear directions and
    four quadratic shapes (bowl, x^2, y^2, saddle), each scaled to 1 across the array."""
    import numpy as np
    hx, hy = max((cols - 1) / 2, 0.5), max((rows - 1) / 2, 0.5)
    cols_out = []
    for s in sites:
        x, y = _xy(s, rows, cols)
        u, v = x / hx, y / hy
        row = []
        for a in LINEAR_ANGLES:
            th = math.radians(a)
            span = 2 * (abs(math.cos(th)) * hx + abs(math.sin(th)) * hy)
            row.append((x * math.cos(th) + y * math.sin(th)) / span)
        row += [(u * u + v * v) / 2, u * u, v * v, u * v]
        cols_out.append(row)
    return np.array(cols_out)


@lru_cache(maxsize=None)
def _order(rows: int, cols: int, max_dist: float, beam: int = 64) -> tuple[Site, ...]:
    """Beam search over the pair sequence (and which member of a pair goes first)
    minimising the worst running gradient excess, i.e. the worst endpoint-fit INL of
    every gradient shape in _shape_values, over every code."""
    import numpy as np
    _check(rows, cols)
    d = dummy_site(rows, cols)
    first = mirror(d, rows, cols)
    sites = [(r, c) for r in range(rows) for c in range(cols)]
    seen, pairs = {d, first}, []
    for s in sites:
        if s not in seen:
            m = mirror(s, rows, cols)
            seen.update((s, m))
            pairs.append((s, m))
    used = [s for s in sites if s != d]
    val = _shape_values(rows, cols, used)
    mean = val.mean(axis=0)
    idx = {s: i for i, s in enumerate(used)}
    P = len(pairs)
    # candidate moves: pair p with member o (0/1) first; excess after the first / both cells
    ea = np.array([[val[idx[pairs[p][o]]] - mean for o in (0, 1)] for p in range(P)]).reshape(2 * P, -1) \
        if P else np.zeros((0, val.shape[1]))
    eb = np.array([[val[idx[pairs[p][1 - o]]] - mean for o in (0, 1)] for p in range(P)]).reshape(2 * P, -1) \
        if P else np.zeros((0, val.shape[1]))
    xa = np.array([_xy(pairs[p][o], rows, cols) for p in range(P) for o in (0, 1)]).reshape(2 * P, 2) \
        if P else np.zeros((0, 2))
    e0 = val[idx[first]] - mean
    x0 = np.array(_xy(first, rows, cols))
    # beam state: excess vector, worst so far, used-pair mask, move history
    st_e = e0[None, :]
    st_w = np.abs(e0).max()[None]
    st_m = np.zeros((1, P), bool)
    hist = [[]]
    for step in range(P):
        k = 2 + 2 * step                                   # code after the first member
        ne_a = st_e[:, None, :] + ea[None, :, :]           # (B, 2P, S)
        ne_b = ne_a + eb[None, :, :]
        w = np.maximum(st_w[:, None], np.maximum(np.abs(ne_a).max(-1), np.abs(ne_b).max(-1)))
        cen = np.hypot(*(x0[None, :] + xa).T) / k          # centroid after the first member
        ok = (~np.repeat(st_m, 2, axis=1)) & (cen <= max_dist + 1e-12)[None, :]
        if not ok.any():
            raise RuntimeError(f"order: no pair keeps the centroid within {max_dist} pitch ({rows} x {cols})")
        score = np.where(ok, w - 1e-3 * np.abs(ea + eb).max(-1)[None, :], np.inf)
        flat = np.argsort(score, axis=None, kind="stable")[:beam]
        flat = flat[np.isfinite(score.ravel()[flat])]
        bi, mi = np.unravel_index(flat, score.shape)
        st_e = ne_b[bi, mi]
        st_w = w[bi, mi]
        st_m = st_m[bi].copy()
        st_m[np.arange(len(bi)), mi // 2] = True
        hist = [hist[b] + [m] for b, m in zip(bi, mi)]
    best = hist[0]
    seq = [first]
    for m in best:
        p, o = divmod(int(m), 2)
        seq += [pairs[p][o], pairs[p][1 - o]]
    return tuple(seq)


def order(rows: int, cols: int, max_dist: float = 0.9) -> list[Site]:
    """Common-centroid switching order: 2^msb - 1 sites (row, col), T[j] -> order[j]."""
    return list(_order(int(rows), int(cols), float(max_dist)))


def row_by_row(rows: int, cols: int) -> list[Site]:
    """The plain reference order: row 0 left to right, then row 1, ...; last site dummy."""
    _check(rows, cols)
    return [(r, c) for r in range(rows) for c in range(cols)][:-1]


# ----------------------------------------------------------------------------- figures
def centroid_distances(seq: list[Site], rows: int, cols: int) -> list[float]:
    """Distance (pitches) of the on-cell centroid from the array centre for k = 1..len(seq)."""
    out, sx, sy = [], 0.0, 0.0
    for k, s in enumerate(seq, 1):
        x, y = _xy(s, rows, cols)
        sx, sy = sx + x, sy + y
        out.append(math.hypot(sx / k, sy / k))
    return out


def gradient_inl(seq: list[Site], rows: int, cols: int, shape: str, amount: float = 0.01,
                 angle_deg: float = 0.0) -> float:
    """Worst |INL| (endpoint fit, in unary-cell LSB) of a process gradient over the codes.

    shape "linear": unit current 1 + amount * (projection on angle) / span, i.e. `amount`
    (1 %) from one edge of the array to the other along `angle_deg`.
    shape "quad-r", "quad-x", "quad-y", "quad-xy": 1 + amount * q, q = (u^2+v^2)/2, u^2,
    v^2, u*v with u, v the coordinates scaled to +-1 at the outer cell centres, so the
    bowl rises `amount` from the centre to the corner cell.
    """
    hx, hy = max((cols - 1) / 2, 0.5), max((rows - 1) / 2, 0.5)
    th = math.radians(angle_deg)
    ux, uy = math.cos(th), math.sin(th)
    span = 2 * (abs(ux) * hx + abs(uy) * hy)

    def cur(s):
        x, y = _xy(s, rows, cols)
        u, v = x / hx, y / hy
        if shape == "linear":
            return 1 + amount * (x * ux + y * uy) / span
        q = {"quad-r": (u * u + v * v) / 2, "quad-x": u * u, "quad-y": v * v, "quad-xy": u * v}[shape]
        return 1 + amount * q

    cum, s_k = [0.0], 0.0
    for s in seq:
        s_k += cur(s)
        cum.append(s_k)
    n = len(seq)
    step = cum[-1] / n
    return max(abs(cum[k] - k * step) / step for k in range(n + 1))


LINEAR_ANGLES = (0.0, 30.0, 45.0, 60.0, 90.0, 135.0)
QUAD_SHAPES = ("quad-r", "quad-x", "quad-y", "quad-xy")


def worst_inl(seq, rows, cols, kind: str, amount: float = 0.01) -> float:
    if kind == "linear":
        return max(gradient_inl(seq, rows, cols, "linear", amount, a) for a in LINEAR_ANGLES)
    return max(gradient_inl(seq, rows, cols, q, amount) for q in QUAD_SHAPES)


def table(msbs=range(2, 9), amount: float = 0.01) -> list[dict]:
    """Per msb: worst centroid distance and worst gradient INL, chosen order vs row-by-row."""
    rows_out = []
    for m in msbs:
        R, C = 2 ** (m // 2), 2 ** (m - m // 2)
        cc, rr = order(R, C), row_by_row(R, C)
        rows_out.append({
            "msb": m, "rows": R, "cols": C,
            "worst_centroid_pitch": max(centroid_distances(cc, R, C)),
            "rowwise_centroid_pitch": max(centroid_distances(rr, R, C)),
            "inl_lin_cc": worst_inl(cc, R, C, "linear", amount),
            "inl_lin_row": worst_inl(rr, R, C, "linear", amount),
            "inl_quad_cc": worst_inl(cc, R, C, "quad", amount),
            "inl_quad_row": worst_inl(rr, R, C, "quad", amount),
        })
    return rows_out


def render(rows_out: list[dict]) -> str:
    h = ("| msb | matrix | worst centroid (pitch) | row-by-row centroid | linear INL cc / row (LSB) "
         "| quadratic INL cc / row (LSB) |\n|---|---|---|---|---|---|")
    lines = [h]
    for t in rows_out:
        lines.append(f"| {t['msb']} | {t['rows']}x{t['cols']} | {t['worst_centroid_pitch']:.3f} | "
                     f"{t['rowwise_centroid_pitch']:.3f} | {t['inl_lin_cc']:.4f} / {t['inl_lin_row']:.4f} | "
                     f"{t['inl_quad_cc']:.4f} / {t['inl_quad_row']:.4f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(render(table()))


def column_slots(n_unary: int, n_binary: int = 0) -> list[int]:
    """Slot (0 = lowest unary slot) of each unary cell T[j] in the switch column, whose LO /
    LOB buses are fed from the top end (dutile/array/layout.py); the binary cells take the
    bottom n_binary slots (nearest the binary unit row at the matrix top: their tail wires,
    whose capacitance is weight-independent while the switch gm scales with the weight, stay
    short - measured after extraction: 38 fF of S-to-S coupling between the weight-1 and
    weight-2 tails with the binary cells at the top of the column, a 30 deg lag of codes 1-3).

    A uniformly tapped line fed at one end delays a tap at distance x from the feed by
    Elmore ~ x (2 L - x) (L = line length, x in slot pitches).  Stacking T[0], T[1], ... from
    the bottom makes the mean LO delay of the cells switched on drift with the code by
    nearly the whole column's skew (an AM-PM term).  Instead each next T[j] takes the free
    slot that keeps the mean model delay of T[0..j] closest to the column's mean, so the
    mean LO delay of the on cells is nearly the same for every code.  The model is geometric
    (slot positions), not fitted to a measurement.  docs/array.md gives the measured result."""
    L = n_unary + n_binary
    x = [L - (i + n_binary) for i in range(n_unary)]       # distance from the fed (top) end
    delay = [xi * (2 * L - xi) for xi in x]
    mean = sum(delay) / n_unary
    free, slots, s = set(range(n_unary)), [], 0.0
    while free:
        k = len(slots) + 1
        b = min(free, key=lambda i: (abs((s + delay[i]) / k - mean), i))
        slots.append(b)
        s += delay[b]
        free.remove(b)
    return slots
