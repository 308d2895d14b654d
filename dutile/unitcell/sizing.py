"""Unit current source sizing: Pelgrom matching from the kit's mismatch parameters, gm/Id
current density from a short ngspice characterisation of the kit model, bias voltages from a
replica-biased stack simulation.

Nothing here is a typed-in process number: A_VT, A_beta, dW, dL are read from
libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib (lines 20..23 in the kit as installed:
sg13g2_lv_nmos_delvto_mm = 0.0039, _factuo_mm = 0.005, _dw_mm = 4e-9, _dl_mm = 2e-9), used by
sg13g2_moslv_mod_mismatch.lib lines 87-88 as
    delvto = agauss(0, delvto_mm / sqrt(m*l*w*1e12), 1)        -> sigma(VT)  = A_VT / sqrt(W L [um^2])
    factuo = agauss(1, factuo_mm / sqrt(m*l*w*1e12), 1)        -> sigma(u0)/u0 = A_beta / sqrt(W L)
(the file states "values are one-sigma deviations", line 64).
"""
from __future__ import annotations

import math
import re
import tempfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import kit

# ---- design choices (written reasons in docs/unitcell.md) ---------------------------------
GMID_SRC = 10.0       # 1/V: source in moderate/strong inversion, Vdsat ~ 0.2 V (headroom at 0.3 V)
GMID_CAS = 15.0       # 1/V: cascode near weak inversion: small Vdsat (compliance)
VX_TARGET = 0.27      # V: source drain (cascode source) at tt
L_SRC_MIN = 1.0       # um: long source: with L = 0.5 um channel-length modulation of the source
                      # alone held the 1 % compliance at 0.37..0.38 V (= the switch source voltage
                      # at ss of the hand analysis); L = 1 um gives 0.33 V and 2x matching margin
L_CAS = 0.3           # um: cascode length (speed at the switch node, enough ro gain)
FINGER_MAX = 4.0      # um: max finger width (cell height)
INL_3SIGMA_BUDGET = 0.25  # LSB: 3-sigma INL budget = half of the 0.5 LSB limit (2x margin)
GRID = 0.005          # um: kit grid (sg13g2_tech_default.json "grid")
L_TABLE = (0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)


@lru_cache(maxsize=None)
def mismatch_params(dev: str = "sg13g2_lv_nmos") -> dict:
    """A_VT [V um], A_beta [1 um], dW, dL [m] read from the kit's mismatch library."""
    f = kit.models_dir() / "sg13g2_moslv_mismatch.lib"
    out = {}
    for ln, line in enumerate(f.read_text().splitlines(), 1):
        m = re.match(rf"\.param\s+{dev}_(delvto|factuo|dw|dl)_mm\s*=\s*([-+0-9.eE]+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
            out[m.group(1) + "_line"] = f"{f.name}:{ln}"
    for k in ("delvto", "factuo", "dw", "dl"):
        if k not in out:
            raise kit.KitError(f"{dev}_{k}_mm not found in {f}")
    return {"A_VT": out["delvto"], "A_beta": out["factuo"], "dW": out["dw"], "dL": out["dl"],
            "source": {k: out[k + "_line"] for k in ("delvto", "factuo", "dw", "dl")}}


def sigma_target(bits: int) -> float:
    """sigma(I)/I of one unit so that 3 sigma of the mid-scale INL (sqrt(2^N)/2 sigma_u, in LSB)
    is INL_3SIGMA_BUDGET."""
    return INL_3SIGMA_BUDGET / (3 * 0.5 * math.sqrt(2 ** bits))


def sigma_pelgrom(w_um: float, l_um: float, gmid: float) -> float:
    """Predicted sigma(I)/I of one saturated device (cascode contribution neglected: degenerated)."""
    mp = mismatch_params()
    a = w_um * l_um
    sv = mp["A_VT"] / math.sqrt(a)
    sb = mp["A_beta"] / math.sqrt(a)
    sw = mp["dW"] * 1e6 / w_um
    sl = mp["dL"] * 1e6 / l_um
    return math.sqrt((gmid * sv) ** 2 + sb ** 2 + sw ** 2 + sl ** 2)


def snap(x: float, g: float = GRID) -> float:
    return round(round(x / g) * g, 6)


# ---- gm/Id characterisation of the kit model (tt, 27 C) ---------------------------------------
@lru_cache(maxsize=None)
def gmid_table(vds: float = VX_TARGET, corner: str = "tt") -> dict:
    """For each L in L_TABLE: arrays (gm/Id, Id per square W/L) at Vds, Vsb = 0, W = 10 um."""
    c = kit.parse_corner(corner)
    lines = ["* gm/Id table: sg13_lv_nmos, W=10u", c.lib_lines(), "vg g 0 0.5"]
    for i, l in enumerate(L_TABLE):
        lines += [f"vd{i} d{i} 0 {vds}", f"xm{i} d{i} g 0 0 sg13_lv_nmos w=10u l={l}u ng=1"]
    cols = " ".join(f"i(vd{i})" for i in range(len(L_TABLE)))
    lines += [".control", "dc vg 0.05 1.2 0.005", f"wrdata gmid.txt {cols}", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="uc_gmid_") as d:
        deck = Path(d) / "gmid.sp"
        deck.write_text("\n".join(lines) + "\n")
        kit.run_ngspice(deck, Path(d))
        a = kit.read_wrdata(Path(d) / "gmid.txt")
    vg = a[:, 0]
    out = {}
    for i, l in enumerate(L_TABLE):
        idd = -a[:, 2 * i + 1]
        gm = np.gradient(idd, vg)
        ok = idd > 1e-12
        out[l] = (vg[ok], (gm / idd)[ok], (idd * l / 10.0)[ok])
    return out


def jd_at(l_um: float, gmid: float) -> float:
    """Current per square (A) at gm/Id = gmid, interpolated in log L between table lengths."""
    tab = gmid_table()
    def one(l):
        vg, g, j = tab[l]
        # gm/Id falls monotonically above its weak-inversion plateau: take that branch
        k = int(np.argmax(g))
        gg, jj = g[k:][::-1], j[k:][::-1]
        return float(np.exp(np.interp(gmid, gg, np.log(jj))))
    ls = sorted(tab)
    l_um = min(max(l_um, ls[0]), ls[-1])
    for lo, hi in zip(ls, ls[1:]):
        if lo <= l_um <= hi:
            t = (math.log(l_um) - math.log(lo)) / (math.log(hi) - math.log(lo))
            return math.exp((1 - t) * math.log(one(lo)) + t * math.log(one(hi)))
    return one(ls[-1])


def _fingers(w_um: float) -> int:
    ng = 2
    while w_um / ng > FINGER_MAX:
        ng += 2
    return ng


@lru_cache(maxsize=None)
def bias_point(ws: float, ls: float, ngs: int, wc: float, lc: float, ngc: int, iunit: float,
               corner: str = "tt") -> dict:
    """Replica bias at `corner`: iunit into the top of a low-voltage cascode replica (source +
    cascode, source gate tied to the top) gives VBN; VBC swept so that the unit's source drain
    sits at VX_TARGET with the output at 1.0 V."""
    c = kit.parse_corner(corner)
    deck = f"""* unit source bias point
{c.lib_lines()}
iref 0 vbn {iunit}
xrs xr vbn 0 0 sg13_lv_nmos w={ws}u l={ls}u ng={ngs}
xrc vbn vbc xr 0 sg13_lv_nmos w={wc}u l={lc}u ng={ngc}
vbc vbc 0 0.8
vd d 0 1.0
xs x vbn 0 0 sg13_lv_nmos w={ws}u l={ls}u ng={ngs}
xc d vbc x 0 sg13_lv_nmos w={wc}u l={lc}u ng={ngc}
.control
dc vbc 0.45 1.2 0.002
wrdata bias.txt v(x) v(vbn) i(vd)
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="uc_bias_") as d:
        p = Path(d) / "bias.sp"
        p.write_text(deck)
        kit.run_ngspice(p, Path(d))
        a = kit.read_wrdata(Path(d) / "bias.txt")
    vbc, vx, vbn, idd = a[:, 0], a[:, 1], a[:, 3], -a[:, 5]
    vbc_t = float(np.interp(VX_TARGET, vx, vbc))
    return {"VBN": float(np.interp(vbc_t, vbc, vbn)), "VBC": vbc_t, "I_at_VBC": float(np.interp(vbc_t, vbc, idd))}


def size_unit(iunit: float, bits: int) -> dict:
    """Size the cascoded unit source for `iunit` (A) and a `bits`-bit array.

    Returns W/L/ng of source and cascode (um), the gm/Id design points, Vov (2/(gm/Id)),
    sigma(I)/I target and Pelgrom prediction, the predicted 3-sigma INL (LSB) and VBN/VBC (tt).
    """
    if not 1e-6 <= iunit <= 500e-6:
        raise ValueError(f"iunit {iunit:g} A outside 1 uA .. 500 uA")
    if not 2 <= bits <= 10:
        raise ValueError(f"bits {bits} outside 2..10")
    mp = mismatch_params()
    sig_t = sigma_target(bits)
    # area from Pelgrom: sigma^2 = ((gm/Id A_VT)^2 + A_beta^2) / (W L)   (dW, dL terms checked after)
    # 1.15: room for the dW/dL terms and the snapping to the grid
    area = 1.15 * ((GMID_SRC * mp["A_VT"]) ** 2 + mp["A_beta"] ** 2) / sig_t ** 2
    # W/L from the current density at the gm/Id point; iterate because density depends on L
    l = L_SRC_MIN
    for _ in range(20):
        wl = iunit / jd_at(l, GMID_SRC)
        l_new = max(L_SRC_MIN, math.sqrt(area / wl))
        if abs(l_new - l) < 1e-3:
            break
        l = l_new
    wl = iunit / jd_at(l, GMID_SRC)
    ls = snap(l)
    ws = snap(wl * ls)
    if ws < 0.3:
        raise ValueError(f"iunit {iunit:g} A: source W {ws} um below 0.3 um")
    ngs = _fingers(ws)
    ws = snap(ngs * snap(ws / ngs))
    lc = L_CAS
    wc = iunit / jd_at(lc, GMID_CAS) * lc
    wc = max(wc, 0.3)
    ngc = _fingers(wc)
    wc = snap(ngc * snap(wc / ngc))
    sig_p = sigma_pelgrom(ws, ls, GMID_SRC)
    bp = bias_point(ws, ls, ngs, wc, lc, ngc, iunit)
    return {
        "iunit": iunit, "bits": bits,
        "src": {"w": ws, "l": ls, "ng": ngs}, "cas": {"w": wc, "l": lc, "ng": ngc},
        "gmid_src": GMID_SRC, "gmid_cas": GMID_CAS,
        "vov_src": 2 / GMID_SRC, "vov_cas": 2 / GMID_CAS,
        "sigma_target": sig_t, "sigma_pelgrom": sig_p,
        "inl_3sigma_lsb": 3 * 0.5 * math.sqrt(2 ** bits) * sig_p,
        "VBN": bp["VBN"], "VBC": bp["VBC"], "VX": VX_TARGET,
        "mismatch_source": mp["source"],
    }


if __name__ == "__main__":  # pragma: no cover
    import json, sys
    print(json.dumps(size_unit(float(sys.argv[1]) if len(sys.argv) > 1 else 70e-6, 6), indent=1))
