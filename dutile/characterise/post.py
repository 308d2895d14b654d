"""Post-processing: Fourier of a settled window (numpy), INL/DNL, AM-PM, S-parameter figures.

Definitions (docs/characterisation.md):
  amplitude(code) : |V1| of v(out) at the LO frequency, from the Fourier sum over an integer
                    number of LO periods of the settled window (uniform resampling, 128/period)
  phase(code)     : angle of V1 minus the angle of the LO source's fundamental in the same window
  INL (best fit)  : amplitude(code) minus the least-squares straight line over all characterised
                    codes (0..full, at least three), in LSB, LSB = slope of that line; reported
                    max |INL|
  DNL             : (A(k+1) - A(k)) / LSB - 1 over consecutive codes (only when every code is
                    characterised); reported max |DNL|
  AM-PM           : max - min of phase over codes 1..full (code 0 has no carrier; at least two)
  HD2             : 20 log10 |V2/V1| at v(out)
"""
from __future__ import annotations

import math

import numpy as np

N_PER = 128


def harmonics(t, x, flo, t0, nper, nh=3) -> np.ndarray:
    """Complex amplitudes (peak) of harmonics 0..nh of x over [t0, t0 + nper/flo)."""
    T = 1.0 / flo
    tu = t0 + np.arange(nper * N_PER) * (T / N_PER)
    xu = np.interp(tu, t, x)
    out = []
    for k in range(nh + 1):
        c = np.mean(xu * np.exp(-2j * np.pi * k * flo * tu))
        out.append(c if k == 0 else 2 * c)
    return np.array(out)


def analyse_wave(a: np.ndarray, flo: float, rload: float, nper: int) -> dict:
    """a: wrdata columns time v(out) v(outp) v(outn) v(lo) i(vdd) [i(vlo) i(vlob)] (single scale).
    The figures of the last `nper` LO periods; a waveform that holds fewer (a truncated file)
    raises ValueError (one line): a shorter window is never taken in its place."""
    t = a[:, 0]
    T = 1 / flo
    if a.ndim != 2 or a.shape[1] < 6 or a.shape[0] < 2:
        raise ValueError(f"analyse_wave: a table of {a.shape} holds no waveform of six columns")
    if t[-1] - t[0] < (nper - 1e-3) * T:
        raise ValueError(f"analyse_wave: waveform {t[0] * 1e9:.4f}..{t[-1] * 1e9:.4f} ns holds fewer than "
                         f"{nper} LO periods")
    t0 = t[-1] - nper * T
    ho = harmonics(t, a[:, 1], flo, t0, nper)
    hp = harmonics(t, a[:, 2], flo, t0, nper)
    hn = harmonics(t, a[:, 3], flo, t0, nper)
    hl = harmonics(t, a[:, 4], flo, t0, nper)
    tu = t0 + np.arange(nper * N_PER) * (T / N_PER)
    idd = -float(np.mean(np.interp(tu, t, a[:, 5])))
    # LO/LOB input load: the charge the LO sources deliver into the tile per period, as the mean
    # supply current a buffer from VDD would draw for it (only the delivering half counts)
    ilo = float(np.mean(np.maximum(-np.interp(tu, t, a[:, 6]), 0) + np.maximum(-np.interp(tu, t, a[:, 7]), 0))) \
        if a.shape[1] >= 8 else float("nan")
    v1 = abs(ho[1])
    ph = math.degrees(np.angle(ho[1] / hl[1]))
    pout_w = v1 ** 2 / (2 * rload)
    return {"amp": float(v1), "phase": float(ph), "phase_abs": float(math.degrees(np.angle(ho[1]))),
            "pout_dbm": float(10 * math.log10(max(pout_w, 1e-30) / 1e-3)),
            "hd2_dbc": float(20 * math.log10(max(abs(ho[2]), 1e-15) / max(v1, 1e-15))),
            "hd3_dbc": float(20 * math.log10(max(abs(ho[3]), 1e-15) / max(v1, 1e-15))),
            "idd": idd, "ilo": ilo, "vp1": float(abs(hp[1])), "vn1": float(abs(hn[1])),
            "vp_vn_deg": float(math.degrees(np.angle(hp[1] / hn[1]))),
            "vdc_p": float(hp[0].real), "vdc_n": float(hn[0].real),
            "vmin_p": float(a[:, 2].min()), "vmin_n": float(a[:, 3].min())}


def settle_check(a: np.ndarray, flo: float, code: int, nper: int, tol_db: float, tol_deg: float,
                 tol_abs: float, t_start: float = 0.0) -> dict:
    """Whether the run of one code had settled: the LO fundamental of v(out) in the last two
    consecutive windows of `nper` periods (a: wrdata columns, time first) must agree within
    tol_db and tol_deg (code 0, no carrier: the vector change within tol_abs volts).
    t_start: when the code was applied (its deck's previous code ended there).
    Returns {"periods" (since t_start), "d_db", "d_deg", "dv", "settled"}; a waveform whose two
    windows do not lie after t_start raises ValueError (nothing to judge)."""
    t, x = a[:, 0], a[:, 1]
    T = 1.0 / flo
    t_end = t[-1]
    if t_end - 2 * nper * T < max(t[0], t_start) - 1e-3 * T:
        raise ValueError(f"settle check: waveform {t[0] * 1e9:.3f}..{t_end * 1e9:.3f} ns holds no two "
                         f"{nper}-period windows")
    z1 = harmonics(t, x, flo, t_end - 2 * nper * T, nper, nh=1)[1]
    z2 = harmonics(t, x, flo, t_end - nper * T, nper, nh=1)[1]
    dv = float(abs(z2 - z1))
    if code == 0:
        d_db = d_deg = float("nan")
        ok = dv <= tol_abs
    else:
        if abs(z1) == 0 or abs(z2) == 0:
            raise ValueError(f"settle check: code {code} has no carrier in its windows")
        d_db = float(20 * math.log10(abs(z2) / abs(z1)))
        d_deg = float(math.degrees(np.angle(z2 / z1)))
        ok = abs(d_db) <= tol_db and abs(d_deg) <= tol_deg
    return {"periods": int(round((t_end - t_start) * flo)), "d_db": d_db, "d_deg": d_deg, "dv": dv, "settled": bool(ok)}


def unwrap_deg(ph: np.ndarray) -> np.ndarray:
    return np.degrees(np.unwrap(np.radians(ph)))


def extreme(values, sense: str, what: str) -> float:
    """The greatest (sense "max") or the least (sense "min") of `values`: the reduction of every
    judged or reported worst value here.  ValueError (one line naming `what`) when there is no
    value or one is not a finite number (a NaN is never skipped)."""
    if sense not in ("max", "min"):
        raise ValueError(f"{what}: sense {sense!r} is neither max nor min")
    v = [float(x) for x in values]
    if not v:
        raise ValueError(f"{what}: no value to reduce")
    bad = [x for x in v if not math.isfinite(x)]
    if bad:
        raise ValueError(f"{what}: {len(bad)} of {len(v)} values not finite ({bad[0]})")
    return max(v) if sense == "max" else min(v)


def linearity(codes, amps) -> dict:
    """Best-fit INL and DNL (LSB) of amplitude vs code.  At least three codes (through two a
    straight line leaves no INL to judge) and finite amplitudes; ValueError (one line) otherwise."""
    c = np.asarray(codes, float)
    a = np.asarray(amps, float)
    if len(c) < 3:
        raise ValueError(f"linearity: {len(c)} code(s) characterised ({[int(x) for x in c]}), "
                         "three needed for a best-fit INL")
    if len(a) != len(c) or not np.all(np.isfinite(a)):
        raise ValueError(f"linearity: amplitudes {list(a)} of codes {[int(x) for x in c]} not all finite")
    k = np.argsort(c)
    c, a = c[k], a[k]
    slope, icpt = np.polyfit(c, a, 1)
    if not slope > 0:
        raise ValueError(f"linearity: amplitude does not rise with code (best-fit slope {slope:.3g} V/code)")
    inl = (a - (slope * c + icpt)) / slope
    out = {"codes": c.astype(int).tolist(), "inl": inl.tolist(), "lsb_v": float(slope),
           "offset_lsb": float(icpt / slope), "inl_max": extreme(np.abs(inl), "max", "INL")}
    if np.all(np.diff(c) == 1):
        dnl = np.diff(a) / slope - 1
        out["dnl"] = dnl.tolist()
        out["dnl_max"] = extreme(np.abs(dnl), "max", "DNL")
    else:
        # codes subset: DNL between characterised neighbours is not a DNL; report the step
        # error per code step between characterised codes (equal to DNL for unit steps)
        steps = np.diff(a) / (slope * np.diff(c)) - 1
        out["dnl_step"] = steps.tolist()
        out["dnl_max"] = extreme(np.abs(steps), "max", "DNL step error")
        out["dnl_partial"] = True
    return out


def ampm(codes, phases) -> float:
    """Phase max - min (deg, unwrapped) over the non-zero codes; at least two of them and finite
    phases (ValueError, one line): over one code it would be 0 by construction."""
    c = np.asarray(codes)
    p = np.asarray(phases, float)
    k = np.argsort(c)
    c, p = c[k], p[k]
    nz = c > 0
    if int(nz.sum()) < 2:
        raise ValueError(f"AM-PM: {int(nz.sum())} non-zero code(s) characterised "
                         f"({[int(x) for x in c]}), two needed")
    if not np.all(np.isfinite(p[nz])):
        raise ValueError(f"AM-PM: phases {list(p[nz])} of codes {[int(x) for x in c[nz]]} not all finite")
    p = unwrap_deg(p[nz])
    return extreme(p, "max", "AM-PM") - extreme(p, "min", "AM-PM")


# Post-layout phase benches (issue 14): their limits are the bench limits weight_phase and
# unary_drift of spec/spec.yaml (dutile.spec.bench_limit); both serve the AM-PM row.


def weight_codes(lsb: int) -> list[int]:
    """The codes that turn on one cell alone: each binary cell (1, 2, .. 2^(lsb-1)) and the first
    unary cell (2^lsb)."""
    return [2 ** i for i in range(lsb + 1)]


def unary_codes(codes, lsb: int) -> list[int]:
    """The characterised codes from one unary cell up (>= 2^lsb): the unary cells carry the
    output there (at a code k the binary cells carry (k mod 2^lsb) / k of it, at most 3/63 of
    full scale for n6m4)."""
    u = 2 ** lsb
    return sorted(c for c in codes if c >= u)


def weight_phases(codes, phases, lsb: int) -> dict:
    """{weight: phase of that binary cell alone minus the phase of one unary cell alone} (deg,
    wrapped to +-180).  Every code of weight_codes(lsb) must be among `codes` (ValueError)."""
    ph = dict(zip((int(c) for c in codes), (float(p) for p in phases)))
    need = weight_codes(lsb)
    missing = [c for c in need if c not in ph]
    if missing:
        raise ValueError(f"weight phases: codes {missing} not characterised")
    ref = ph[need[-1]]
    return {c: float((ph[c] - ref + 180.0) % 360.0 - 180.0) for c in need[:-1]}


def weight_phase_worst(wp: dict) -> float:
    """The judged figure of weight_phases: the largest magnitude over the binary cells (a lead
    and a lag count alike); ValueError on an empty or non-finite set."""
    v = [abs(float(x)) for x in wp.values()]
    if not v or not all(math.isfinite(x) for x in v):
        raise ValueError(f"weight phases: nothing to judge in {wp}")
    return max(v)


def unary_drift(codes, phases, lsb: int) -> float:
    """Phase max - min (deg, unwrapped) over the codes from one unary cell up (unary_codes); at
    least two needed (ValueError)."""
    ph = dict(zip((int(c) for c in codes), (float(p) for p in phases)))
    u = unary_codes(ph, lsb)
    if len(u) < 2:
        raise ValueError(f"unary drift: {len(u)} unary code(s) characterised, two needed")
    p = np.array([ph[c] for c in u])
    if not np.all(np.isfinite(p)):
        raise ValueError(f"unary drift: phases {list(p)} of codes {u} not all finite")
    p = unwrap_deg(p)
    return extreme(p, "max", "unary drift") - extreme(p, "min", "unary drift")


def sp_figures(s22: np.ndarray, hp: np.ndarray, hn: np.ndarray, flo: float) -> dict:
    f = s22[:, 0]
    s = s22[:, 1] + 1j * s22[:, 2]
    s_lo = np.interp(flo, f, s.real) + 1j * np.interp(flo, f, s.imag)
    zp = hp[0, 1] + 1j * hp[0, 2]
    zn = hn[0, 1] + 1j * hn[0, 2]
    r = zp / (-zn)
    return {"s22_db": float(20 * math.log10(abs(s_lo))),
            "s22_curve": {"f": f.tolist(), "db": (20 * np.log10(np.abs(s))).tolist()},
            "imb_db": float(20 * math.log10(abs(r))),
            "phase_err": float(math.degrees(np.angle(r))),
            "zt_diff_ohm": float(abs(zp - zn) / 2 * 2)}
