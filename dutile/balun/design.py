"""Design equations of the differential-to-single-ended lattice LC balun (our own derivation).

Topology (docs/balun.md has the figure and the derivation):

    OUTP (P) --- L1 (series L) ---+--- O --- Cb (DC block) --- OUT (SE port, load RL to VSS)
    OUTN (N) --- C1 (series C) ---+                             |
    P --- Cp (shunt C) --- VDD                                   Rb (rppd bleed) --- VSS
    P --- L3 (DC feed, shunt L) --- VDD
    N --- L2 (shunt L) --- VDD
    P --- Rt/2 (rppd) --- VDD,  N --- Rt/2 (rppd) --- VDD   (back-termination, CM damping)
    VDD --- Cdec (MIM decoupling, RF ground of the lattice) --- VSS

Lattice (Fig. 3-14 of 000_0fe3a43c1dbda7e0.txt, section 3.3): series L and shunt C on one
input, series C and shunt L on the other, all four elements with the same reactance X at flo.
KCL at O with the inputs at Vp = +Vd/2, Vn = -Vd/2:
    I_O = (Vp - Vo)/(jX) + (Vn - Vo)/(-jX) = Vd/(jX)           (Vo cancels: a current source)
    Vo  = RL * Vd / (jX)                                        (|Vo| = Vd*RL/X, 90 deg)
    I_P = (Vp - Vo)/(jX) + Vp/(-jX) = -Vo/(jX) = RL*Vd/X^2
    Z_diff = Vd / I_P = X^2 / RL   =>   X = sqrt(Rdiff * RL)
so L = X/w0 and C = 1/(w0 X).

Back-termination.  The DAC is a current source: seen from the output, the lattice transforms
the differential source impedance Zs to Zout = X^2/Zs, so an open (ideal current-source) DAC
would give Zout -> 0 and S22 -> 0 dB.  A resistive back-termination Rt across the DAC
outputs (two rppd halves Rt/2 from OUTP and OUTN to VDD, so they also terminate the common
mode and damp the lattice's floating common-mode resonance at flo) sets Zout = X^2/Rt.
The DAC must still see rdiff in total (the swing budget of the hand analysis):
    Rt || Zl = rdiff,  Zl = X^2/RL (lattice input),  k = Zl/Rt
    =>  Zl = rdiff (1 + k),  Rt = rdiff (1 + k)/k,  Zout = k RL,  Gamma_out = (k-1)/(k+1)
and the share of the DAC's power that reaches the lattice is 1/(1 + k).  k trades S22 with a
current-source DAC against output power; K_DEFAULT puts the ideal S22 at S22_TARGET_DB,
which leaves margin to the -10 dB limit for the element tolerances.  The lattice shunts return to VDD, which the on-chip MIM
decoupling makes the RF ground; that gives OUTN its DC path (through L2).  OUTP has only
capacitors to VDD in the plain lattice, so a DC-feed spiral L3 goes from OUTP to VDD and the
shunt capacitor there is enlarged so that L3 || Cp still has the lattice reactance -jX:
    w0 Cp = 1/X + 1/(w0 L3);  with L3 = L (the same spiral as L1, L2):  Cp = 2 C.
O sits at VDD (DC, through L1); Cb blocks it from the load.  Cb's reactance in series with
the load is 1/(w0 Cb) = RL/CB_RATIO; the closed loop (optimize.py) re-centres all values.
Rb (rppd) ties the DC-blocked SE output to VSS: it fixes the output pin's DC level and bleeds
charge (ESD / floating node); it is >= RB_RATIO * RL so that it takes < 1/RB_RATIO of the power.
"""
from __future__ import annotations

import math

S22_TARGET_DB = -11.0  # ideal S22 (current-source DAC) the back-termination is sized for
CB_RATIO = 4.0        # X(Cb) = RL/4 at flo: blocking cap reactance small next to the load
RB_RATIO = 100.0      # bleed resistor >= 100 RL: < 1 % of the output power (0.04 dB)
CDEC_TOTAL = 20e-12   # VDD-VSS MIM decoupling: X = 3.2 ohm at 2.5 GHz, << X of the lattice


def k_for_s22(s22_db: float) -> float:
    g = 10 ** (s22_db / 20)
    return (1 - g) / (1 + g)


def hand_defaults() -> dict:
    """rdiff and k fixed by the hand analysis (dutile/hand.py RIN_DIFF, R_TERM)."""
    from .. import hand
    rin, rt = hand.RIN_DIFF, hand.R_TERM
    return {"rdiff": rin * rt / (rin + rt), "k": rin / rt}


def element_values(rdiff: float, rload: float, flo: float, s22_db: float | None = None,
                   k: float | None = None) -> dict:
    """Ideal element values (SI units) of the lattice balun that presents rdiff (differential,
    back-termination included) to the DAC and drives a single-ended load rload, at flo.
    The split between lattice and back-termination is k = Zl/Rt, or from s22_db (the ideal
    S22 with a current-source DAC), default S22_TARGET_DB."""
    s22_db = S22_TARGET_DB if s22_db is None else s22_db
    for v, n in ((rdiff, "rdiff"), (rload, "rload"), (flo, "flo")):
        if not (isinstance(v, (int, float)) and v > 0 and math.isfinite(v)):
            raise ValueError(f"element_values: {n} must be a positive number, got {v!r}")
    w0 = 2 * math.pi * flo
    if k is None:
        if not s22_db < 0:
            raise ValueError(f"element_values: s22_db must be negative, got {s22_db}")
        k = k_for_s22(s22_db)
    if not 0 < k:
        raise ValueError(f"element_values: k must be positive, got {k}")
    zl = rdiff * (1 + k)
    rt = rdiff * (1 + k) / k
    x = math.sqrt(zl * rload)
    L = x / w0
    C = 1 / (w0 * x)
    L3 = L
    Cp = C + 1 / (w0 ** 2 * L3)
    return {
        "X": x,                       # ohm, reactance of every lattice element at flo
        "L1": L,                      # H, series L, OUTP -> O
        "C1": C,                      # F, series C, OUTN -> O
        "L2": L,                      # H, shunt L, OUTN -> VDD (DC feed of OUTN)
        "L3": L3,                     # H, shunt L, OUTP -> VDD (DC feed of OUTP)
        "Cp": Cp,                     # F, shunt C, OUTP -> VDD (lattice C plus L3 resonance)
        "Cb": CB_RATIO / (w0 * rload),  # F, output DC block, O -> OUT
        "Rt": rt,                     # ohm, back-termination across OUTP-OUTN (2 x Rt/2 to VDD)
        "Zl": zl, "k": k,             # lattice input impedance, Zl/Rt
        "share": 1 / (1 + k),         # share of the DAC power reaching the lattice
        "Rb": RB_RATIO * rload,       # ohm, rppd bleed, OUT -> VSS
        "Cdec": CDEC_TOTAL,           # F, VDD -> VSS decoupling
        "rdiff": rdiff, "rload": rload, "flo": flo,
    }


def ideal_response(v: dict, f: float, rdiff: float | None = None, rload: float | None = None) -> dict:
    """Nodal check of the ideal lattice at f (lossless elements, Cb and Rb ignored):
    differential input impedance and the diff->SE voltage ratio."""
    rload = rload or v["rload"]
    w = 2 * math.pi * f
    zl1, zc1, zl2 = 1j * w * v["L1"], 1 / (1j * w * v["C1"]), 1j * w * v["L2"]
    zp = 1 / (1 / (1j * w * v["L3"]) + 1j * w * v["Cp"])
    # nodal analysis: nodes P, N, O with 1 A into P and out of N
    import numpy as np
    Y = np.zeros((3, 3), complex)
    def stamp(a, b, z):
        y = 1 / z
        for i, j, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                Y[i, j] += s * y
    stamp(0, 2, zl1); stamp(1, 2, zc1); stamp(1, None, zl2); stamp(0, None, zp); stamp(2, None, rload)
    if "Rt" in v:
        stamp(0, None, v["Rt"] / 2); stamp(1, None, v["Rt"] / 2)
    # at exactly flo the ideal lattice has a floating common-mode resonance (P, N, O):
    # the differential solution is unique, so a least-squares solve picks it
    V = np.linalg.lstsq(Y, np.array([1, -1, 0], complex), rcond=None)[0]
    return {"zdiff": V[0] - V[1], "vo_over_vd": V[2] / (V[0] - V[1])}
