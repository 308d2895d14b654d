"""ngspice self-check of the emitted pi subcircuit.

Two copies of the subcircuit (substrate grounded) are driven by 1 A AC current sources, one at
LA and one at LB; the node voltages give the open-circuit Z matrix, inverted to Y in numpy.
Z = -1/Y12 gives Ls = Im(Z)/(2 pi f) and Rs = Re(Z); Y11 (port 2 shorted) gives Q = -Im/Re and
the self-resonance (Im Y11 crossing zero).  Results are read from `wrdata` files.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .. import kit
from .geometry import SpiralGeom
from . import model


def _deck(sub: str, name: str, analyses: list[tuple[str, str]]) -> str:
    L = [f"* dutile spiral self-check: {name}", sub,
         f"XA a1 a2 0 {name}", f"XB b1 b2 0 {name}",
         "IA 0 a1 dc 0 ac 1", "IB 0 b2 dc 0 ac 1",
         ".control", "set wr_singlescale", "set wr_vecnames"]
    for an, out in analyses:
        L += [an, f"wrdata {out} v(a1) v(a2) v(b1) v(b2)"]
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def _read(path: Path):
    lines = path.read_text().splitlines()
    data = np.loadtxt(lines[1:], ndmin=2)
    f = data[:, 0]
    c = data[:, 1:]
    v = c[:, 0::2] + 1j * c[:, 1::2]          # a1 a2 b1 b2
    Z = np.empty((len(f), 2, 2), complex)
    Z[:, 0, 0], Z[:, 1, 0], Z[:, 0, 1], Z[:, 1, 1] = v[:, 0], v[:, 1], v[:, 2], v[:, 3]
    Y = np.linalg.inv(Z)
    return f, Y


def selfcheck(g: SpiralGeom, f_model: float, work: Path, name: str = "spiral_chk") -> dict:
    """Run the emitted subckt in ngspice; return figures and errors (see module doc)."""
    work = kit.prepare_spice_rundir(Path(work))
    p = model.pi_params(g, f_model)
    # low frequency where w^2 Ls Cs = 5e-4 (< 0.002 of the issue), capped at f_model
    f_low = min(f_model, math.sqrt(5e-4 / (p["Ls"] * max(p["Cs"], 1e-30))) / (2 * math.pi))
    deck = _deck(model.subckt(g, f_model, name), name, [
        (f"ac lin 1 {f_low:.9g} {f_low:.9g}", "low.txt"),
        (f"ac lin 1 {f_model:.9g} {f_model:.9g}", "fmod.txt"),
        ("ac dec 200 0.5e9 20e9", "sweep.txt")])
    d = work / "selfcheck.cir"
    d.write_text(deck)
    for old in ("low.txt", "fmod.txt", "sweep.txt"):
        (work / old).unlink(missing_ok=True)
    kit.run_ngspice(d, work)
    out = {"geom": str(g), "f_model": f_model, "f_low": f_low, "w2LC_low": (2 * math.pi * f_low) ** 2 * p["Ls"] * p["Cs"],
           "Ls_model": p["Ls"], "Rs_model": p["Rs"]}
    f, Y = _read(work / "low.txt")
    z = -1 / Y[0, 0, 1]
    out["Ls_low"] = z.imag / (2 * math.pi * f[0])
    out["Rs_low"] = z.real
    out["err_Ls_low"] = out["Ls_low"] / p["Ls"] - 1
    out["err_Rs_low"] = out["Rs_low"] / p["Rs"] - 1
    f, Y = _read(work / "fmod.txt")
    z = -1 / Y[0, 0, 1]
    y11a, y12a, _ = model.y_matrix(p, f)
    za = -1 / y12a[0]
    out["Z_spice"], out["Z_analytic"] = complex(z), complex(za)
    out["err_Z_fmod"] = abs(z - za) / abs(za)
    out["err_Ls_fmod"] = (z.imag / za.imag) - 1
    out["err_Rs_fmod"] = (z.real / za.real) - 1
    f, Y = _read(work / "sweep.txt")
    z = -1 / Y[:, 0, 1]
    y11 = Y[:, 0, 0]
    q = -np.imag(y11) / np.real(y11)
    idx = np.where((np.imag(y11[:-1]) < 0) & (np.imag(y11[1:]) >= 0))[0]
    srf = None
    if len(idx):
        i = idx[0]
        a, b = np.imag(y11[i]), np.imag(y11[i + 1])
        srf = float(f[i] + (f[i + 1] - f[i]) * (-a) / (b - a))
    out["sweep"] = {"f": f, "Ls": np.imag(z) / (2 * np.pi * f), "Rs": np.real(z), "Q": q}
    out["srf"] = srf
    out["Qmax"] = float(np.max(q))
    out["f_Qmax"] = float(f[int(np.argmax(q))])
    out["Q_fmod"] = float(np.interp(f_model, f, q))
    return out


def report(res: list[dict]) -> str:
    L = ["| spiral | f_low GHz | w2LsCs | Ls model nH | Ls(f_low) err | Rs(f_low) err | |dZ| at f_model | Q(f_model) | Qmax @ GHz | SRF GHz |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        srf = f"{r['srf'] / 1e9:.2f}" if r["srf"] else "> 20"
        L.append(f"| {r['geom']} | {r['f_low'] / 1e9:.3f} | {r['w2LC_low']:.1e} | {r['Ls_model'] * 1e9:.4f} | "
                 f"{r['err_Ls_low']:+.3%} | {r['err_Rs_low']:+.3%} | {r['err_Z_fmod']:.2e} | {r['Q_fmod']:.2f} | "
                 f"{r['Qmax']:.2f} @ {r['f_Qmax'] / 1e9:.2f} | {srf} |")
    return "\n".join(L)


def sweep_table(r: dict, points=(0.5e9, 1e9, 2e9, 2.5e9, 5e9, 10e9, 15e9, 20e9)) -> str:
    s = r["sweep"]
    L = [f"{r['geom']} (model at {r['f_model'] / 1e9:g} GHz)", "",
         "| f GHz | Ls nH (-1/Y12) | Rs ohm (-1/Y12) | Q (Y11) |", "|---|---|---|---|"]
    for fp in points:
        i = int(np.argmin(abs(s["f"] - fp)))
        L.append(f"| {s['f'][i] / 1e9:.2f} | {s['Ls'][i] * 1e9:.4f} | {s['Rs'][i]:.3f} | {s['Q'][i]:.2f} |")
    return "\n".join(L)
