"""Design equations of the differential-to-single-ended LC balun (our own derivation).

Topology (docs/balun.md has the derivation and the numbers):

    arm P (low-pass pi, inverter -90 deg):  Cp: P-VDD,  L1: P-O,  Co: O-VDD
    arm N (high-pass T, inverter +90 deg):  C1a: N-M,  Lm: M-VDD,  C1b: M-O
    DC feeds:  L3: P-VDD (inside Cp: L3 || Cp keeps the arm's shunt susceptance)
               L2: N-VDD with Cn: N-VDD (a tank resonant at flo: no admittance at the LO)
    output:    Cb: O-OUT (DC block), Rb (rppd): OUT-VSS (output DC level / bleed)
    back-termination: RtP, RtN (rppd): P-VDD, N-VDD (= Rt across the DAC outputs)
    Cdec: VDD-VSS MIM decoupling, the RF ground of every shunt element above.

Starting point: the lattice balun of the power-combiner dissertation, section 3.3 (Figure 3-14; series
L / shunt C on one input, series C / shunt L on the other, all of reactance X).  Read as two
impedance inverters whose output shunts (C and L at O) cancel:
    P: low-pass pi  C-L-C,   Y21 = -1/(jX_L)          (depends on L only)
    N: high-pass pi L-C-L,   Y21 = +1/(jX_C) = j w C   (depends on C only)
The output sums the two arm currents, so the MIM's +-10 % process spread (cornerCAP.lib
cap_bcs/cap_wcs) unbalances the arms 1:1: the plain lattice shows ~0.9 dB imbalance and a
few degrees at the cap corners (hand analysis: 1.2 dB), beyond the 0.5 dB limit.

Our change: arm N becomes a high-pass T (series C, shunt L, series C) with all three
reactances X.  For a T with series Za = Zb = -jXa and shunt Zs = jXs:
    D = Za Zb + Zs (Za + Zb) = -Xa^2 + 2 Xa Xs,     Y21 = -Zs / D,   Y11 = Y22 = (Zb + Zs)/D
At Xs = Xa = X:  D = X^2,  Y11 = Y22 = 0,  Y21 = -j/X  (+90 deg against the pi's -90 deg), and
    d ln|Y21| / d ln Xa = -1 + Xa/(2Xs - Xa) = 0
so arm N's transfer depends, to first order, on its inductor only - like arm P.  Both arms now
scale together with the spirals and stay balanced over the cap corners.  A second benefit: with
a lossy shunt Zs = r + jX, Y21 = -j(1 + j r/X)/X, the same +1/Q phase tilt as arm P's lossy
series L (Y21 = -1/(r + jX) = (j/X)(1 + j r/X)), so the spiral loss no longer shows up as a
phase error.
Because the T has no shunt at O, the pi's output capacitor Co stays (it cancels L1 at O).

Impedance level (both arms inverters of impedance X, currents summing into the load at O):
    I_O = (Vp - Vn)/(jX)  (up to sign),  Vo = R' I_O,  I_P = R' (Vp - Vn)/X^2
    Zl = Zdiff = X^2 / R'   =>   X = sqrt(Zl R'),  L = X/w0,  C = 1/(w0 X)
where R' || C' is the load RL behind the DC block Cb (series RL - jXb, Xb = RL/CB_RATIO):
    R' = (RL^2 + Xb^2)/RL,   X' = (RL^2 + Xb^2)/Xb,   and Co = C - 1/(w0 X') absorbs C'.

DC feed.  The DAC outputs need a DC path to the 1.2 V supply.  OUTP: L3 from P to VDD, with
the shunt capacitor there enlarged so that L3 || Cp keeps the arm's shunt reactance -jX:
    w0 Cp = 1/X + 1/(w0 L3),   L3 = L  =>  Cp = 2C.
OUTN: the T's series capacitor blocks DC, so L2 || Cn, resonant at flo (Cn = 1/(w0^2 L2)),
feeds it without loading the LO; L2 = L, Cn = C.  (L2 = L/2 with Cn = 2C = Cp, which equalises
the cap-corner detuning of the two input shunts, was simulated and is worse: +-3.3 deg phase
error over the cap corners against +-0.4 deg, so it was dropped.)  The loop re-centres RtP and
RtN separately: the feed tanks' parallel loss (Q X) differs between the inputs.  O sits at VDD through L1; Cb blocks the load.

Back-termination (rppd; roles of every resistor).  The DAC is a current source; seen from
the output the balun turns the differential source impedance Zs into Zout = X^2/Zs, so an
open DAC would reflect everything (S22 -> 0 dB).  RtP and RtN (each Rt/2 to VDD, so they also
terminate the common mode) set Zout = X^2/Rt = k RL with k = Zl/Rt; the DAC sees Rt || Zl.
Rb (>= RB_RATIO * RL) ties the DC-blocked output to VSS (defined DC level, charge bleed) and
takes < 1/RB_RATIO of the power.  The spiral loss also loads P and N (a feed tank of Q has a
parallel loss Q X): the closed loop (optimize.py) re-centres Rt and the capacitors on the
real elements.
"""
from __future__ import annotations

import math

S22_TARGET_DB = -11.0  # ideal S22 (current-source DAC) the back-termination is sized for, when
                       # no split k is given
CB_RATIO = 4.0         # X(Cb) = RL/4 at flo: blocking cap reactance small next to the load
RB_RATIO = 100.0       # bleed resistor >= 100 RL: < 1 % of the output power (0.04 dB)
CDEC_TOTAL = 20e-12    # VDD-VSS MIM decoupling: X = 3.2 ohm at 2.5 GHz, << X of the balun


def hand_defaults() -> dict:
    """rdiff and k fixed by the hand analysis (dutile/hand.py RIN_DIFF, R_TERM)."""
    from .. import hand
    rin, rt = hand.RIN_DIFF, hand.R_TERM
    return {"rdiff": rin * rt / (rin + rt), "k": rin / rt}


def k_for_s22(s22_db: float) -> float:
    g = 10 ** (s22_db / 20)
    return (1 - g) / (1 + g)


def element_values(rdiff: float, rload: float, flo: float, s22_db: float | None = None,
                   k: float | None = None) -> dict:
    """Ideal element values (SI units) of the balun that presents rdiff (differential,
    back-termination included) to the DAC and drives a single-ended load rload, at flo.
    The split between balun input and back-termination is k = Zl/Rt, or from s22_db (the
    ideal S22 with a current-source DAC), default S22_TARGET_DB."""
    for v, n in ((rdiff, "rdiff"), (rload, "rload"), (flo, "flo")):
        if not (isinstance(v, (int, float)) and v > 0 and math.isfinite(v)):
            raise ValueError(f"element_values: {n} must be a positive number, got {v!r}")
    if k is None:
        s22_db = S22_TARGET_DB if s22_db is None else s22_db
        if not s22_db < 0:
            raise ValueError(f"element_values: s22_db must be negative, got {s22_db}")
        k = k_for_s22(s22_db)
    if not k > 0:
        raise ValueError(f"element_values: k must be positive, got {k}")
    w0 = 2 * math.pi * flo
    zl = rdiff * (1 + k)
    rt = rdiff * (1 + k) / k
    # Cb in series with the load, seen at O as a parallel R' || C':
    xb = rload / CB_RATIO
    r_par = (rload ** 2 + xb ** 2) / rload
    x_par = (rload ** 2 + xb ** 2) / xb
    x = math.sqrt(zl * r_par)
    L = x / w0
    C = 1 / (w0 * x)
    return {
        "X": x,                        # ohm, reactance of every balun element at flo
        "L1": L,                       # H, arm P series L, OUTP -> O
        "Cp": C + 1 / (w0 ** 2 * L),   # F, arm P shunt C at OUTP (pi C + L3 compensation) = 2C
        "Co": C - 1 / (w0 * x_par),    # F, arm P shunt C at O (pi output C less Cb's C')
        "C1a": C,                      # F, arm N series C, OUTN -> M
        "C1b": C,                      # F, arm N series C, M -> O
        "Lm": L,                       # H, arm N shunt L, M -> VDD
        "L3": L,                       # H, DC feed of OUTP (P -> VDD)
        "L2": L,                       # H, DC feed of OUTN (N -> VDD), tank with Cn
        "Cn": 1 / (w0 ** 2 * L),       # F, resonates L2 at flo (= C)
        "Cb": 1 / (w0 * xb),           # F, output DC block, O -> OUT (X = RL/CB_RATIO)
        "Rt": rt,                      # ohm, back-termination across OUTP-OUTN (2 x Rt/2 to VDD)
        "Rb": RB_RATIO * rload,        # ohm, rppd bleed, OUT -> VSS
        "Cdec": CDEC_TOTAL,            # F, VDD -> VSS decoupling
        "Zl": zl, "k": k,              # balun input impedance (diff.), Zl/Rt
        "share": 1 / (1 + k),          # share of the DAC power reaching the balun
        "rdiff": rdiff, "rload": rload, "flo": flo,
    }


# two-terminal elements of the block: name -> (node a, node b, kind); VDD is the RF ground here
TOPOLOGY = {
    "L1": ("OUTP", "O", "L"), "L3": ("OUTP", "VDD", "L"), "Cp": ("OUTP", "VDD", "C"),
    "Co": ("O", "VDD", "C"), "C1a": ("OUTN", "M", "C"), "C1b": ("M", "O", "C"),
    "Lm": ("M", "VDD", "L"), "L2": ("OUTN", "VDD", "L"), "Cn": ("OUTN", "VDD", "C"),
    "Cb": ("O", "OUT", "C"),
}


def ideal_response(v: dict, f: float, q_l: float = float("inf"), cscale: float = 1.0) -> dict:
    """Nodal solve of the balun with ideal elements (optional inductor Q at f, cap scale),
    VDD = AC ground, load rload at OUT, back-termination included, Rb and Cdec left out.
    Returns the differential input impedance and the transfer Vout/Vd."""
    import numpy as np
    nodes = ["OUTP", "OUTN", "O", "M", "OUT"]
    ix = {n: i for i, n in enumerate(nodes)}
    w = 2 * math.pi * f
    Y = np.zeros((5, 5), complex)

    def stamp(a, b, z):
        y = 1 / z
        for i, j, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i in ix and j in ix:
                Y[ix[i], ix[j]] += s * y

    for name, (a, b, kind) in TOPOLOGY.items():
        if kind == "L":
            z = 1j * w * v[name] + (w * v[name] / q_l if math.isfinite(q_l) else 0)
        else:
            z = 1 / (1j * w * v[name] * cscale)
        stamp(a, b, z)
    stamp("OUT", "GND", v["rload"])
    stamp("OUTP", "VDD", v["Rt"] / 2)
    stamp("OUTN", "VDD", v["Rt"] / 2)
    I = np.zeros(5, complex)
    I[ix["OUTP"]], I[ix["OUTN"]] = 1, -1
    V = np.linalg.solve(Y, I)
    vd = V[ix["OUTP"]] - V[ix["OUTN"]]
    return {"zdiff": vd, "vout_over_vd": V[ix["OUT"]] / vd}
