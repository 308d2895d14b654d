"""Spiral model: Greenhouse segment inductance, Neumann cross-check, compact pi model, views.

Everything is computed from geometry.segments(g), the list the GDS is drawn from.

Greenhouse (the power-combiner dissertation, section 2.1, eq. 1-5):
  self   L0 = 2e-4 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)]        nH, um      (eq. 1)
  mutual between every pair of PARALLEL segments (perpendicular pairs have none), sign + when
  the currents run the same way, - when opposite (eq. 2).  Eq. 3-5 are for equal, aligned
  segments; for unequal lengths and offsets Grover's combination is used (Greenhouse 1974 eq. 6-8,
  Grover ch. 6): with the ends a1 < b1, a2 < b2 projected on the common axis,
      M = mu0/4pi [F(b1-a2) + F(a1-b2) - F(a1-a2) - F(b1-b2)],   F(x) = x asinh(x/D) - sqrt(x^2+D^2)
  which for a1 = a2, b1 = b2 = l is exactly eq. 5.  D is the geometric mean distance of the two
  rectangular cross-sections (w x t at their heights: TopMetal1 underpass and TopMetal2 legs are
  at different heights), computed by Gauss-Legendre quadrature of ln r over both sections
  (eq. 4's GMD; eq. 5 approximates it by the centre distance).  Collinear pairs use D -> 0.
Neumann cross-check (neumann_L): each segment is split into NW x NT filaments (uniform sub-cells);
  for every filament pair the Neumann integral  mu0/4pi Int Int dl1.dl2 / r  is evaluated with the
  inner integral in closed form (asinh) and the outer one by composite Gauss-Legendre (split at the
  other filament's ends); a filament with itself uses the sub-cell's own GMD 0.2235 (a + b).
Compact pi model (thesis Fig. 2-3, eq. 6-11): Ls; Rs with skin depth (eq. 6-7, per layer, plus
  TopVia2 resistance from the ITF); Cs = n_cross w^2 eps/t_gap (eq. 8, the underpass overlaps);
  Cox = 1/2 l w eps/t_ox per side (eq. 9, per layer height); Csub = 1/2 l w Csi, Rsub = 2/(l w Gsi)
  (eq. 10-11).

Substrate constants.  The kit ships no substrate Csi/Gsi for inductors (the ITF stack stops at
the field oxide; magic's extract tech only gives the pwell sheet value for resistors), so the
thesis's typical values are used as written engineering values (the power-combiner dissertation,
section 2.1, its ref. [15]): Gsi = 1e-7 S/um^2 and Csi = 1e-3 fF/um^2 (lower end of its 1e-3..1e-2
range; Csi/Gsi = 10 ps, the dielectric relaxation time eps_si*rho of a ~10 ohm.cm substrate).
"""
from __future__ import annotations

import math
from functools import lru_cache

import numpy as np

from .. import process
from .geometry import SpiralGeom, Segment, d_in, n_vias, segments

MU0 = 4e-7 * math.pi
EPS0 = process.EPS0
GSI = 1e-7          # S/um^2  (thesis line ~555, ref [15])
CSI = 1e-18          # F/um^2  (thesis line ~555, ref [15]: 1e-3 .. 1e-2 fF/um^2)


# --------------------------------------------------------------------------- layer helpers
def _cond(layer: str):
    st = process.stack()
    return st.tm2 if layer == "TopMetal2" else st.tm1


def _zc(layer: str) -> float:
    c = _cond(layer)
    return c.z + c.t / 2


# --------------------------------------------------------------------------- Greenhouse
def self_L(l_um: float, w_um: float, t_um: float) -> float:
    """Thesis eq. 1 (Greenhouse/Grover rectangular bar), H."""
    wt = w_um + t_um
    return 2e-4 * l_um * (math.log(2 * l_um / wt) + 0.50049 + wt / (3 * l_um)) * 1e-9


_GL_X, _GL_W = np.polynomial.legendre.leggauss(10)


@lru_cache(maxsize=200000)
def ln_gmd(du: float, dz: float, w1: float, t1: float, w2: float, t2: float) -> float:
    """ln of the GMD (um) between two rectangles w1 x t1 and w2 x t2 whose centres are du apart
    in-plane and dz apart vertically (Gauss-Legendre over both sections)."""
    x, wt = _GL_X / 2, _GL_W / 2
    u1, v1, u2, v2 = np.meshgrid(x * w1, x * t1, du + x * w2, dz + x * t2, indexing="ij", sparse=True)
    W = (wt[:, None, None, None] * wt[None, :, None, None] * wt[None, None, :, None] * wt[None, None, None, :])
    r2 = (u2 - u1) ** 2 + (v2 - v1) ** 2
    return float(np.sum(W * 0.5 * np.log(r2)))


def _F(x: float, D: float) -> float:
    if D <= 1e-12:
        ax = abs(x)
        return ax * math.log(ax) - ax if ax > 0 else 0.0
    return x * math.asinh(x / D) - math.sqrt(x * x + D * D)


def _axis_coords(s: Segment):
    """(a, b, transverse u, axis) with a < b along the segment axis."""
    if s.axis == "x":
        return min(s.x0, s.x1), max(s.x0, s.x1), s.y0
    return min(s.y0, s.y1), max(s.y0, s.y1), s.x0


def mutual(s1: Segment, s2: Segment) -> float:
    """Greenhouse/Grover mutual inductance of two segments (H), signed by current direction."""
    if s1.axis != s2.axis:
        return 0.0
    a1, b1, u1 = _axis_coords(s1)
    a2, b2, u2 = _axis_coords(s2)
    du, dz = round(abs(u2 - u1), 6), round(abs(_zc(s2.layer) - _zc(s1.layer)), 6)
    t1, t2 = _cond(s1.layer).t, _cond(s2.layer).t
    if du < 1e-9 and dz < 1e-9:
        D = 0.0      # collinear (never two overlapping pieces: those are one segment)
    else:
        D = math.exp(ln_gmd(du, dz, s1.width, t1, s2.width, t2))
    # lengths in um -> m: F is homogeneous of degree 1
    m = 1e-7 * (_F(b1 - a2, D) + _F(a1 - b2, D) - _F(a1 - a2, D) - _F(b1 - b2, D)) * 1e-6
    return m * s1.sign * s2.sign


def greenhouse_parts(g: SpiralGeom) -> dict:
    segs = segments(g)
    L0 = sum(self_L(s.length, s.width, _cond(s.layer).t) for s in segs)
    mp = mm = 0.0
    for i in range(len(segs)):
        for j in range(i + 1, len(segs)):
            m = 2 * mutual(segs[i], segs[j])
            if m > 0:
                mp += m
            else:
                mm += m
    return {"L0": L0, "Mplus": mp, "Mminus": mm, "M": mp + mm, "L": L0 + mp + mm}


def greenhouse_L(g: SpiralGeom) -> float:
    """Total inductance (H) by the Greenhouse segment method over the drawn segments."""
    return greenhouse_parts(g)["L"]


# --------------------------------------------------------------------------- Neumann
NW, NT = 6, 3            # filaments across the width and the thickness
NSUB, NGAUSS = 48, 8     # outer integral: sub-intervals x Gauss points


def _filaments(s: Segment):
    c = _cond(s.layer)
    uw = (np.arange(NW) + 0.5) / NW - 0.5
    ut = (np.arange(NT) + 0.5) / NT - 0.5
    U, V = np.meshgrid(uw * s.width, ut * c.t, indexing="ij")
    return U.ravel(), V.ravel() + _zc(s.layer), 0.2235 * (s.width / NW + c.t / NT)


def _outer_nodes(a: float, b: float, breaks):
    pts = sorted({a, b, *[x for x in breaks if a < x < b]})
    gx, gw = np.polynomial.legendre.leggauss(NGAUSS)
    X, Wt = [], []
    for p, q in zip(pts, pts[1:]):
        n = max(1, int(round(NSUB * (q - p) / (b - a))))
        e = np.linspace(p, q, n + 1)
        for lo, hi in zip(e, e[1:]):
            X.append((hi + lo) / 2 + (hi - lo) / 2 * gx)
            Wt.append((hi - lo) / 2 * gw)
    return np.concatenate(X), np.concatenate(Wt)


def neumann_pair(s1: Segment, s2: Segment, same: bool = False) -> float:
    """Neumann mutual (H) of two parallel segments as averages over filament pairs."""
    if s1.axis != s2.axis:
        return 0.0
    a1, b1, u1 = _axis_coords(s1)
    a2, b2, u2 = _axis_coords(s2)
    U1, Z1, g1 = _filaments(s1)
    U2, Z2, _ = _filaments(s2)
    x, wx = _outer_nodes(a1, b1, (a2, b2))
    R = np.sqrt(((u2 + U2)[None, :] - (u1 + U1)[:, None]) ** 2 + (Z2[None, :] - Z1[:, None]) ** 2)
    if same:
        R[np.diag_indices_from(R)] = g1
    R = np.maximum(R, 1e-9)
    # inner integral over filament 2 in closed form, outer over filament 1 numerically
    xr = x[:, None, None]
    inner = np.arcsinh((b2 - xr) / R[None]) - np.arcsinh((a2 - xr) / R[None])
    val = np.tensordot(wx, inner, axes=(0, 0)).mean()
    return 1e-7 * val * 1e-6 * s1.sign * s2.sign


def neumann_parts(g: SpiralGeom) -> dict:
    segs = segments(g)
    L0 = sum(neumann_pair(s, s, same=True) for s in segs)
    M = 0.0
    for i in range(len(segs)):
        for j in range(i + 1, len(segs)):
            M += 2 * neumann_pair(segs[i], segs[j])
    return {"L0": L0, "M": M, "L": L0 + M}


def neumann_L(g: SpiralGeom) -> float:
    """Total inductance (H) by the filament Neumann integral over the same segments."""
    return neumann_parts(g)["L"]


# --------------------------------------------------------------------------- closed forms (compared only)
def mohan_wheeler_L(g: SpiralGeom) -> float:
    """Mohan et al. 1999 modified Wheeler, square: K1 = 2.34, K2 = 2.75 (H)."""
    do, di = g.d_out * 1e-6, max(d_in(g), 0.0) * 1e-6
    rho = (do - di) / (do + di)
    return 2.34 * MU0 * g.turns ** 2 * (do + di) / 2 / (1 + 2.75 * rho)


def current_sheet_L(g: SpiralGeom) -> float:
    """Mohan et al. 1999 current-sheet expression, square: c1..c4 = 1.27, 2.07, 0.18, 0.13 (H)."""
    do, di = g.d_out * 1e-6, max(d_in(g), 0.0) * 1e-6
    rho = (do - di) / (do + di)
    return MU0 * g.turns ** 2 * (do + di) / 2 * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho ** 2)


# --------------------------------------------------------------------------- compact pi model
def skin_depth(rho: float, f: float) -> float:
    """Thesis eq. 7 (m)."""
    return math.sqrt(2 * rho / (2 * math.pi * f * MU0)) if f > 0 else math.inf


def series_R(g: SpiralGeom, f: float) -> float:
    """Thesis eq. 6 per segment and layer, plus the TopVia2 arrays (ITF RPV), ohm."""
    R = 0.0
    for s in segments(g):
        c = _cond(s.layer)
        t, w, l = c.t * 1e-6, s.width * 1e-6, s.length * 1e-6
        d = skin_depth(c.rho, f)
        teff = t if math.isinf(d) else d * (1 - math.exp(-t / d))
        R += l * c.rho / (w * teff)
    nv = n_vias(g)
    if nv:
        R += 2 * process.stack().rpv_tv2 / nv
    return R


def pi_params(g: SpiralGeom, f: float) -> dict:
    """Compact pi model element values (SI) at frequency f (Hz)."""
    st = process.stack()
    eox = EPS0 * st.er_ox
    area = {"TopMetal2": 0.0, "TopMetal1": 0.0}
    for s in segments(g):
        area[s.layer] += s.length * s.width
    a_tot = sum(area.values())                                   # um^2
    cox_tot = sum(eox * a * 1e-12 / (_cond(k).z * 1e-6) for k, a in area.items())
    Ls = greenhouse_L(g)
    Rs = series_R(g, f)
    return {
        "Ls": Ls, "Rs": Rs, "Rdc": series_R(g, 0.0), "f": f,
        "Cs": g.n_cross * (g.w * 1e-6) ** 2 * eox / (st.gap_tm1_tm2 * 1e-6),
        "Cox": cox_tot / 2,
        "Csub": a_tot * CSI / 2,
        "Rsub": 2 / (a_tot * GSI),
        "length_um": sum(s.length for s in segments(g)),
        "area_um2": a_tot, "n_cross": g.n_cross, "n_vias": n_vias(g),
    }


def y_matrix(p: dict, f) -> tuple:
    """Analytic two-port Y (Y11, Y12, Y22) of the pi network at frequencies f (array), SUB grounded."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    ys = 1 / (p["Rs"] + 1j * w * p["Ls"]) + 1j * w * p["Cs"]
    zsh = 1 / (1j * w * p["Cox"]) + 1 / (1 / p["Rsub"] + 1j * w * p["Csub"])
    ysh = 1 / zsh
    return ys + ysh, -ys, ys + ysh


def figures(p: dict, f) -> dict:
    """Ls, Rs from -1/Y12; Q and the self resonance from Y11 (port 2 grounded)."""
    f = np.asarray(f, dtype=float)
    y11, y12, _ = y_matrix(p, f)
    z = -1 / y12
    q = -np.imag(y11) / np.real(y11)
    srf = None
    idx = np.where((np.imag(y11[:-1]) < 0) & (np.imag(y11[1:]) >= 0))[0]
    if len(idx):
        i = idx[0]
        a, b = np.imag(y11[i]), np.imag(y11[i + 1])
        srf = float(f[i] + (f[i + 1] - f[i]) * (-a) / (b - a))
    return {"f": f, "Ls": np.imag(z) / (2 * np.pi * f), "Rs": np.real(z), "Q": q, "srf": srf}


def _eng(v: float) -> str:
    return f"{v:.6e}"


def subckt(g: SpiralGeom, f: float, name: str, shunts: bool = True) -> str:
    """SPICE .subckt `name` LA LB SUB: the compact pi model at f, with geometry and values in it.

    shunts=False leaves out Cox/Csub/Rsub (SUB stays a port): for a post-layout netlist whose
    Magic extraction already carries the spiral's capacitance to substrate, so that Cox is not
    counted twice (DEVELOPERS.md, Magic/extresist note)."""
    p = pi_params(g, f)
    st = process.stack()
    shunt_lines = [
        f"Cox1 LA s1 {_eng(p['Cox'])}",
        f"Csub1 s1 SUB {_eng(p['Csub'])}",
        f"Rsub1 s1 SUB {_eng(p['Rsub'])}",
        f"Cox2 LB s2 {_eng(p['Cox'])}",
        f"Csub2 s2 SUB {_eng(p['Csub'])}",
        f"Rsub2 s2 SUB {_eng(p['Rsub'])}",
    ] if shunts else ["* shunts to substrate omitted (shunts=False): taken from the layout extraction"]
    return "\n".join([
        f"* dutile spiral {name}: square spiral on TopMetal2 with TopMetal1 underpass",
        f"* geometry (um): d_out={g.d_out:g} w={g.w:g} s={g.s:g} turns={g.turns:g} "
        f"length={p['length_um']:.2f} n_cross={p['n_cross']} vias/landing={p['n_vias']}",
        f"* stack: {st.source} (TM2 t={st.tm2.t} um Rsh={st.tm2.rpsq} ohm/sq z={st.tm2.z:.2f} um; "
        f"TM1 t={st.tm1.t} Rsh={st.tm1.rpsq} z={st.tm1.z:.2f}; gap {st.gap_tm1_tm2:.2f} um; er={st.er_ox})",
        f"* model: Greenhouse Ls, Rs (skin depth) at f={f:.6g} Hz, Cs, Cox, Csub, Rsub per thesis eq. 6-11 "
        f"(Gsi={GSI:g} S/um2, Csi={CSI * 1e15:g} fF/um2)",
        f"* dutile-spiral name={name} d_out={g.d_out:g} w={g.w:g} s={g.s:g} turns={g.turns:g} "
        f"f={f:.6g} Ls={_eng(p['Ls'])} Rs={_eng(p['Rs'])}",
        f".subckt {name} LA LB SUB",
        f"Ls LA n1 {_eng(p['Ls'])}",
        f"Rs n1 LB {_eng(p['Rs'])}",
        f"Cs LA LB {_eng(p['Cs'])}",
        *shunt_lines,
        f".ends {name}",
        ""])


# --------------------------------------------------------------------------- LVS view
def lvs_params(g: SpiralGeom) -> dict:
    """w, s, d, nr_r as the kit deck extracts them from our drawing.

    libs.tech/klayout/tech/lvs/rule_decks/custom_extractor.lvs (calc_ind_params): w = min width,
    s = min space of the TopMetal2 in the core; nr_r = count of merged TopMetal2 polygons in the
    core (not turns: 2 here, the spiral and the LB lead); d = length of the core's extent edges
    that touch neither a port nor an edge touching a port, minus 2 (nr_r-1) s + 2 nr_r w.  Our
    ports are on the bottom edge only for integer turns, so that leaves the top edge (= d_out);
    half-turn spirals have ports on top and bottom and the deck gets d = 0.
    """
    nr = 2 if g.has_underpass else 1
    if g.exits_top:
        d = 0.0
    else:
        d = max(0.0, g.d_out - 2 * (nr - 1) * g.s - 2 * nr * g.w)
    return {"w": g.w, "s": g.s, "d": d, "nr_r": nr}


def lvs_instance(g: SpiralGeom, inst: str, a: str, b: str, sub: str) -> str:
    """The LVS-view line: kit device `inductor` (LA, LB, substrate)."""
    p = lvs_params(g)
    name = inst if inst.upper().startswith("L") else "L" + inst
    return (f"{name} {a} {b} {sub} inductor w={p['w']:g}u s={p['s']:g}u d={p['d']:.3f}u "
            f"nr_r={p['nr_r']}\n")
