"""ngspice benches of the unit current source (decks written from templates, results via wrdata).

Bias in every bench (benches may use ideal sources): an ideal reference current iunit into a
low-voltage cascode replica of the unit (source + cascode, source gate tied to the top of the
replica) gives VBN, so the array current tracks the corner as the array's mirror does; VBC comes from a diode-connected sg13_lv_nmos (L = 1 um,
width sized at tt so that VBC puts the source drain at VX_TARGET) fed by a second iunit, so VBC
tracks VT across corners.  D (the unit output, the switch source in the array) is driven by an
ideal voltage source.
"""
from __future__ import annotations

import math
import tempfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import kit
from . import netlist, sizing

SUPPLIES = (1.08, 1.2, 1.32)
SWING = 0.35            # V peak fundamental per side (design.md): output bottom = VDD - SWING
# Compliance limit: the unit output D is the switch source (tail) node.  With its gate at VDD
# the switch sets that node at its tail voltage; the unit must hold its current (1 % criterion)
# below the tail at ss with TAIL_DIP left for the dip of the tail node at the LO crossing.  The
# tail is the hand analysis's of the switch the build draws (dutile.hand.switch_headroom, the
# build's hand/hand.json), never a number typed here: dutile.unitcell.stage.compliance_limit.
TAIL_DIP = 0.03
DROP = 0.01             # compliance: the D voltage where the current is 1 % below I(D = VDD)
FLO = 2.5e9
L_VBC = 1.0


def _subckt(p: netlist.UnitParams, name="dutile_unit") -> str:
    return "\n".join(l for l in netlist.UnitSource(p, name).spice().splitlines() if not l.startswith("*"))


def _run(deck: str, outs: list[str], tag: str, keep: Path | None = None) -> list[np.ndarray]:
    with tempfile.TemporaryDirectory(prefix=f"uc_{tag}_") as d:
        d = Path(keep) if keep else Path(d)
        d.mkdir(parents=True, exist_ok=True)
        f = d / f"{tag}.sp"
        f.write_text(deck)
        kit.run_ngspice(f, d)
        return [kit.read_wrdata(d / o) for o in outs]


@lru_cache(maxsize=None)
def vbc_diode_width(iunit: float, vbc: float) -> float:
    """Width (um, L = L_VBC) of the diode that gives VGS = vbc at iunit (tt).  Iterated: the
    current per um depends on the width (narrow-width effect)."""
    w = 1.0
    for _ in range(3):
        deck = f"""* VBC diode sizing
{kit.Corner().lib_lines()}
ib 0 g 1u
xd g g 0 0 sg13_lv_nmos w={w}u l={L_VBC}u ng=1
.control
dc ib 0.1u {max(2000e-6, 4 * iunit) * 1e6:g}u 0.1u
wrdata vbcd.txt v(g)
.endc
.end
"""
        (a,) = _run(deck, ["vbcd.txt"], "vbcd")
        i, v = a[:, 0], a[:, 1]
        j = float(np.interp(vbc, v, i)) / w       # current per um of width at VGS = vbc
        w = sizing.snap(max(0.3, iunit / j))
    return w


def _bias(sz: dict, p: netlist.UnitParams) -> str:
    wb = vbc_diode_width(sz["iunit"], sz["VBC"])
    # low-voltage cascode replica: iref into the top of a source+cascode replica whose source
    # gate is tied to that top node, so the replica source sees the same VDS (VX) as the units
    return (f"iref 0 vbn {sz['iunit']}\n"
            f"xreps xr vbn 0 0 sg13_lv_nmos w={p.ws}u l={p.ls}u ng={p.ngs}\n"
            f"xrepc vbn vbc xr 0 sg13_lv_nmos w={p.wc}u l={p.lc}u ng={p.ngc}\n"
            f"irefc 0 vbc {sz['iunit']}\n"
            f"xvbc vbc vbc 0 0 sg13_lv_nmos w={wb}u l={L_VBC}u ng=1\n")


def dc_ac(sz: dict, corner: kit.Corner, keep: Path | None = None) -> dict:
    """Current at D = VDD for each supply, at D = VDD - SWING, compliance, Rout (DC), and
    Rout / Cout at FLO (small signal at D = 1.2 V)."""
    p = netlist.UnitParams.from_sizing(sz)
    inst = []
    for k, v in enumerate(SUPPLIES):
        inst += [f"vdd{k} dd{k} 0 {v}", f"xu{k} dd{k} vbn vbc 0 dutile_unit",
                 f"vlo{k} dl{k} 0 {v - SWING}", f"xl{k} dl{k} vbn vbc 0 dutile_unit"]
    deck = f"""* unit source: current, compliance, Rout, Cout  ({corner.name})
{corner.lib_lines()}
{_subckt(p)}
{_bias(sz, p)}
{chr(10).join(inst)}
vsw dsw 0 1.2
xsw dsw vbn vbc 0 dutile_unit
vac dac 0 1.2 ac 1
xac dac vbn vbc 0 dutile_unit
.control
dc vsw 0 1.32 0.002
wrdata sweep.txt i(vsw) v(xsw.x)
op
wrdata op.txt {' '.join(f'i(vdd{k}) i(vlo{k})' for k in range(len(SUPPLIES)))} v(vbn) v(vbc) v(xu1.x)
ac lin 1 {FLO} {FLO}
wrdata ac.txt real(i(vac)) imag(i(vac))
.endc
.end
"""
    sw, op, ac = _run(deck, ["sweep.txt", "op.txt", "ac.txt"], f"dcac_{corner.mos}", keep)
    vd, isw, vx = sw[:, 0], -sw[:, 1], sw[:, 3]
    o = op[0]
    vals = o[1::2]                        # wrdata: (x, y) pairs
    n = len(SUPPLIES)
    i_vdd = {v: -float(vals[2 * k]) for k, v in enumerate(SUPPLIES)}
    i_lo = {v: -float(vals[2 * k + 1]) for k, v in enumerate(SUPPLIES)}
    vbn, vbc, vx_op = float(vals[2 * n]), float(vals[2 * n + 1]), float(vals[2 * n + 2])
    # DC output resistance around D = 1.2 V (+-0.1 V)
    sl = (np.interp(1.3, vd, isw) - np.interp(1.1, vd, isw)) / 0.2
    # compliance: lowest D where the current is within DROP of the saturated line (the linear
    # extrapolation of I(D) around 1.2 V), i.e. where the stack leaves saturation; the plain
    # Rout slope is reported separately
    line = np.interp(1.2, vd, isw) + sl * (vd - 1.2)
    below = np.where((isw < (1 - DROP) * line) & (vd < 1.2))[0]
    comp = float(vd[below[-1] + 1]) if len(below) else float(vd[0])
    i_ref = float(np.interp(1.2, vd, isw))
    below2 = np.where((isw < (1 - DROP) * i_ref) & (vd < 1.2))[0]
    comp_abs = float(vd[below2[-1] + 1]) if len(below2) else float(vd[0])
    rout_dc = 1 / sl if sl > 0 else float("inf")
    a = ac[0]
    y = complex(-a[1], -a[3]) if a.shape[0] >= 4 else complex(-a[1], -a[2])
    w = 2 * math.pi * FLO
    return {"corner": corner.name, "i_vdd": i_vdd, "i_lo": i_lo, "vbn": vbn, "vbc": vbc,
            "vx": vx_op, "compliance": comp, "compliance_abs": comp_abs, "rout_dc": rout_dc,
            "rout_flo": (1 / y.real) if y.real > 0 else float("inf"), "cout_flo": abs(y.imag) / w}


def mc(sz: dict, n: int = 60, seed: int = 5, corner: kit.Corner | None = None,
       keep: Path | None = None) -> dict:
    """Mismatch Monte Carlo: n separate unit-source instances (per-instance draws from the kit's
    _mismatch libraries) on one shared replica bias, fixed seed; sigma(I)/I across instances."""
    corner = corner or kit.Corner()
    p = netlist.UnitParams.from_sizing(sz)
    inst = []
    for k in range(n):
        inst += [f"vd{k} d{k} 0 1.2", f"xu{k} d{k} vbn vbc 0 dutile_unit"]
    deck = f"""* unit source mismatch MC: {n} instances, seed {seed} ({corner.name})
{corner.lib_lines(mismatch=True)}
{_subckt(p)}
{_bias(sz, p)}
{chr(10).join(inst)}
.control
let seed = {seed}
setseed $&seed
reset
op
wrdata mc.txt {' '.join(f'i(vd{k})' for k in range(n))}
.endc
.end
"""
    (a,) = _run(deck, ["mc.txt"], f"mc{n}", keep)
    i = -a[0][1::2]
    assert len(i) == n, (len(i), n)
    s = float(np.std(i, ddof=1) / np.mean(i))
    # 95 % confidence interval of sigma from the chi-square distribution (n - 1 dof)
    from scipy.stats import chi2
    lo = s * math.sqrt((n - 1) / chi2.ppf(0.975, n - 1))
    hi = s * math.sqrt((n - 1) / chi2.ppf(0.025, n - 1))
    return {"n": n, "seed": seed, "mean": float(np.mean(i)), "sigma_rel": s, "ci95": (lo, hi),
            "pelgrom": sz["sigma_pelgrom"], "target": sz["sigma_target"], "currents": i.tolist()}
