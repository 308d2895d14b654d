"""Balun benches: 3-port S-parameters with ngspice `sp`, Touchstone, scikit-rf figures.

Ports (ngspice, all z0 = 50 ohm, renormalised afterwards in scikit-rf):
  1 = OUTP, 2 = OUTN (the DAC outputs), 3 = OUT (single-ended RF output).
VDD is an ideal 1.2 V source (bench element), the block's own MIM decoupling is in the netlist.

Figures at the LO (balun input = the differential port 1-2 of 2*rdiff/2 ohm, i.e. ports 1, 2
renormalised to rdiff/2 each, port 3 to rload):
  gp_db        transducer gain differential -> single ended, |Ssd|^2,  Ssd = (S31 - S32)/sqrt2
  imb_db       amplitude imbalance 20 log10 |S31/S32|
  phase_err    angle(S31) - angle(S32) - 180 deg (wrapped)
  s22_db       S33 (the RF output; "S22" of the mixed-mode two-port) with rdiff at the input
  zin          differential input impedance of the block (from Sdd11); zin_err = |zin/rdiff - 1|
With the DAC at the inputs (the spec's condition; Z-parameters of the same 3-port with the DAC's
own output admittance ydac - a small-signal measurement of the array, dutile.characterise.benches.
yout_deck - as a shunt at ports 1 and 2; ydac = 0 is an ideal current source):
  imb_cd_db    amplitude imbalance 20 log10 |z31'/z32'|: the two inputs' paths to OUT under the
               DAC's current drive (the spec rows "balun amplitude imbalance" / "phase error")
  phase_err_cd angle(z31'/(-z32')) in deg
  swing_ratio  |v(OUTP)/v(OUTN)| for a differential drive (the two DAC outputs' swings)
  s22_dac_db   output reflection with the DAC at the inputs (back-termination + ydac)
  pout_dbm     output power into rload for a fundamental current +-(2/pi) I_FS into OUTP/OUTN
  zdac_re/im   differential load the DAC sees (balun + back-termination), vswing_side the
               fundamental swing per side at I_FS
  hd2_dm_db    DM transfer at 2 flo relative to flo (2nd-harmonic rejection, DM)
  hd2_cm_db    CM transfer at 2 flo relative to DM at flo (a 2nd harmonic common-mode current)
"""
from __future__ import annotations

import math
import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit

CAP_RES = [(c, r) for c in ("typ", "bcs", "wcs") for r in ("typ", "bcs", "wcs")]
SP_NAMES = [f"S_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3)]


def passive_lib_lines(cap: str = "typ", res: str = "typ") -> str:
    """cornerCAP/cornerRES .lib lines from kit.Corner (the block has no MOS: its line is dropped)."""
    lines = kit.Corner("tt", cap, res).lib_lines().splitlines()
    return "\n".join(l for l in lines if "cornerMOS" not in l)


def freq_grid(flo: float) -> tuple[float, float, int]:
    """Linear grid with step flo/100 covering 1..4 GHz and 0.4..2.4 flo (flo and 2 flo on it)."""
    step = flo / 100
    f0 = math.floor(min(1e9, 0.4 * flo) / step) * step
    f1 = math.ceil(max(4e9, 2.4 * flo) / step) * step
    n = int(round((f1 - f0) / step)) + 1
    return f0, f1, n


def sp_deck(block: str, cap: str, res: str, flo: float, top: str = "balun") -> str:
    f0, f1, n = freq_grid(flo)
    return f"""* balun 3-port S-parameters, cap_{cap} res_{res}
{passive_lib_lines(cap, res)}
{block}
Xdut outp outn out vdd 0 {top}
Vdd vdd 0 dc 1.2
VP outp 0 dc 1.2 ac 1 portnum 1 z0 50
VN outn 0 dc 1.2 ac 1 portnum 2 z0 50
VO out 0 dc 0 ac 1 portnum 3 z0 50
.control
sp lin {n} {f0:.6g} {f1:.6g}
wrdata sp.dat {' '.join(SP_NAMES)}
.endc
.end
"""


def run_sp(block: str, cap: str = "typ", res: str = "typ", flo: float = 2.5e9,
           run_dir: Path | None = None, top: str = "balun"):
    """Simulate; return a scikit-rf Network (z0 = 50 on every port)."""
    import skrf as rf
    rd = Path(run_dir) if run_dir else Path(tempfile.mkdtemp(prefix="balun_sp_"))
    kit.prepare_spice_rundir(rd)
    deck = rd / "sp.cir"
    deck.write_text(sp_deck(block, cap, res, flo, top))
    kit.run_ngspice(deck, rd)
    d = kit.read_wrdata(rd / "sp.dat")
    f = d[:, 0]
    s = np.zeros((len(f), 3, 3), complex)
    for k, name in enumerate(SP_NAMES):
        i, j = int(name[2]) - 1, int(name[4]) - 1
        s[:, i, j] = d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2]
    nw = rf.Network(frequency=rf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    nw.name = f"balun_{cap}_{res}"
    return nw


def _at(f: np.ndarray, x: np.ndarray, f0: float):
    i = int(np.argmin(abs(f - f0)))
    if abs(f[i] - f0) > 1e-6 * f0:
        raise ValueError(f"{f0:g} Hz not on the simulated grid")
    return x[i]


def with_source(Z: np.ndarray, ydac: complex) -> np.ndarray:
    """3-port Z (..., 3, 3) with the DAC's output admittance across ports 1 and 2 (the DAC
    outputs): ydac per side, and its OUTP-OUTN transfer admittance ydac.mutual when it carries
    one (dutile.characterise.yout.DacAdmittance)."""
    ym = complex(getattr(ydac, "mutual", 0j))
    if ydac == 0 and ym == 0:
        return Z
    Y = np.linalg.inv(Z)
    Y[..., 0, 0] += ydac
    Y[..., 1, 1] += ydac
    Y[..., 0, 1] += ym
    Y[..., 1, 0] += ym
    return np.linalg.inv(Y)


def figures(nw, flo: float, rdiff: float = 250.0, rload: float = 50.0, ifs: float = 4.2e-3,
            ydac: complex = 0j) -> dict:
    """All balun figures at flo (and 2 flo) from a 50-ohm 3-port network.  ydac: the DAC's
    output admittance per side at flo (S), applied at every frequency of the sweep."""
    f = nw.f
    n2 = nw.copy()
    n2.renormalize([rdiff / 2, rdiff / 2, rload])
    S = n2.s
    s31, s32, s33 = S[:, 2, 0], S[:, 2, 1], S[:, 2, 2]
    ssd = (s31 - s32) / math.sqrt(2)
    sdd = (S[:, 0, 0] - S[:, 0, 1] - S[:, 1, 0] + S[:, 1, 1]) / 2
    zin = rdiff * (1 + sdd) / (1 - sdd)
    Z = with_source(nw.z, ydac)
    # the load rload on port 3: the ports-1/2 transfer into the loaded output
    Zl = Z - Z[:, :, 2:3] * Z[:, 2:3, :] / (Z[:, 2:3, 2:3] + rload)
    z31, z32, z33 = Zl[:, 2, 0], Zl[:, 2, 1], Z[:, 2, 2]
    i1 = 2 / math.pi * ifs
    v3 = i1 * (z31 - z32)
    pout = np.abs(v3) ** 2 / (2 * rload)
    g_out = (z33 - rload) / (z33 + rload)
    vp, vn = Zl[:, 0, 0] - Zl[:, 0, 1], Zl[:, 1, 0] - Zl[:, 1, 1]
    tdm = np.abs(z31 - z32)          # V out per A differential drive
    tcm = np.abs((z31 + z32) / 2)    # V out per A into each input (CM)
    r_cd = z31 / (-z32)
    ph = np.degrees(np.angle(s31 / s32))
    perr = (ph % 360) - 180
    a = lambda x: _at(f, x, flo)
    a2 = lambda x: _at(f, x, 2 * flo)
    zd = a(vp - vn)
    return {
        "flo": flo,
        "gp_db": float(10 * np.log10(abs(a(ssd)) ** 2)),
        "imb_db": float(20 * np.log10(abs(a(s31)) / abs(a(s32)))),
        "phase_err": float(a(perr)),
        "imb_cd_db": float(20 * np.log10(abs(a(r_cd)))),
        "phase_err_cd": float(np.degrees(np.angle(a(r_cd)))),
        "swing_ratio": float(abs(a(vp) / a(vn))),
        "zdac_re": float(zd.real), "zdac_im": float(zd.imag),
        "vswing_side": float(i1 * max(abs(a(vp)), abs(a(vn)))),
        "s22_db": float(20 * np.log10(abs(a(s33)))),
        "zin_re": float(a(zin).real), "zin_im": float(a(zin).imag),
        "zin_err": float(abs(a(zin) / rdiff - 1)),
        "s22_dac_db": float(20 * np.log10(abs(a(g_out)))),
        "pout_dbm": float(10 * np.log10(a(pout) / 1e-3)),
        "hd2_dm_db": float(20 * np.log10(a2(tdm) / a(tdm))),
        "hd2_cm_db": float(20 * np.log10(a2(tcm) / a(tdm))),
    }


def curves(nw, rdiff: float = 250.0, rload: float = 50.0) -> dict:
    """Gp, imbalance, phase error, S22 over the whole grid (for the report / plots)."""
    n2 = nw.copy()
    n2.renormalize([rdiff / 2, rdiff / 2, rload])
    S = n2.s
    s31, s32, s33 = S[:, 2, 0], S[:, 2, 1], S[:, 2, 2]
    return {"f": nw.f, "gp_db": 20 * np.log10(abs((s31 - s32) / math.sqrt(2))),
            "imb_db": 20 * np.log10(abs(s31 / s32)),
            "phase_err": np.degrees(np.angle(s31 / s32)) % 360 - 180,
            "s22_db": 20 * np.log10(abs(s33))}


def corner_sweep(block: str, flo: float, root: Path, ifs: float = 4.2e-3, rdiff: float = 250.0,
                 rload: float = 50.0, corners=CAP_RES, touchstone: bool = True,
                 ydac: complex = 0j) -> dict:
    """Run the 3-port over cap x res corners in parallel; {(cap, res): figures}."""
    root = Path(root)

    def one(cr):
        cap, res = cr
        rd = root / f"sp_{cap}_{res}"
        nw = run_sp(block, cap, res, flo, rd)
        if touchstone:
            nw.write_touchstone(str(rd / f"balun_{cap}_{res}"))
        return cr, figures(nw, flo, rdiff, rload, ifs, ydac)

    workers = max(1, min(len(corners), kit.usable_cores()))
    with ThreadPoolExecutor(workers) as ex:
        return dict(ex.map(one, corners))


LIMITS = {  # spec/spec.yaml ids -> (figure key, sense, limit).
    # Imbalance / phase error: the balun's own figures with its ports terminated in their design
    # impedances (rdiff/2 per input, rload at the output) - the standard balun characterisation
    # (spec.yaml condition).  Under the DAC's current drive the same two paths (imb_cd_db,
    # phase_err_cd) measure how much common-mode input current reaches the output; reported, and
    # the swing split they imply (swing_ratio) is a design target of the loop (optimize.py).
    # S22 and output power: the spec's condition, the DAC (its output admittance ydac) at the inputs.
    "imbalance": ("imb_db", "absmax", 0.5),
    "phase_err": ("phase_err", "absmax", 5.0),
    "s22": ("s22_dac_db", "max", -10.0),
    "pout_fs": ("pout_dbm", "min", -3.0),
}


def margin(key: str, sense: str, lim: float, val: float) -> float:
    """Positive = passes by that much."""
    if sense == "absmax":
        return lim - abs(val)
    if sense == "max":
        return lim - val
    return val - lim


def load_limits() -> dict:
    """{spec id: (figure key, sense, limit)} with each row's limit read from spec/spec.yaml
    (the specification's; the balun is designed to it)."""
    from .. import spec as sp
    rows = sp.by_id()
    return {sid: (key, sense, float(rows[sid]["limit"])) for sid, (key, sense, _) in LIMITS.items()}
