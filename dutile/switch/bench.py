"""ngspice benches of the switch cell (transient at the LO frequency, tt/ff/ss).

Bench circuit (bench-only ideal elements: supplies, LO/LOB/EN sources, the reference
current and the cascode bias voltage):
  tail = sg13_lv_nmos current mirror (diode reference fed by an ideal I = weight*iunit) with
         a sg13_lv_nmos cascode biased at VBC, drain = cell node S;
  OUTP/OUTN each through 125 ohm (the balun's 250 ohm differential, per side) to 1.2 V;
  cell VDD from its own 1.2 V source so the latch+driver supply current is measured apart
  from the load current.
Results are read back from `wrdata` files.
"""
from __future__ import annotations

import math
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from .cell import VDD, SwitchParams, spice_netlist

R_SIDE = 125.0     # balun differential 250 ohm, per side
VBC = 0.8          # cascode gate bias of the bench tail (V)
T_EDGE = 25e-12    # LO/LOB and EN rise/fall time (0-100 %)


@dataclass
class Wave:
    t: np.ndarray
    ip: np.ndarray    # current into OUTP (A, positive into the cell)
    in_: np.ndarray
    idd: np.ndarray   # current drawn from the cell VDD source (A)
    ilo_lo: np.ndarray   # current drawn from the LO source
    ilo_lob: np.ndarray
    gp: np.ndarray
    gn: np.ndarray
    gd: np.ndarray
    vs: np.ndarray
    q: np.ndarray


def _deck(p: SwitchParams, corner: kit.Corner, flo: float, t_en: float, tstop: float,
          out: str, en_fall: float | None = None) -> str:
    T = 1.0 / flo
    i = p.current
    wsrc = max(1e-6, i / 7.0)          # bench tail: ~7 uA/um at L = 0.5 um
    sub = spice_netlist(p)
    en_pwl = f"0 0 {t_en:.6e} 0 {t_en + T_EDGE:.6e} {VDD}"
    if en_fall is not None:
        en_pwl += f" {en_fall:.6e} {VDD} {en_fall + T_EDGE:.6e} 0"
    return f"""* dutile switch bench {p.name} {corner.name}
{corner.lib_lines()}
{sub}
VDDC vddc 0 {VDD}
VLD vld 0 {VDD}
VAP vld outp_r 0
VAN vld outn_r 0
RP outp_r outp {R_SIDE}
RN outn_r outn {R_SIDE}
VLO lo 0 PULSE(0 {VDD} {T / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {T / 2 - T_EDGE:.6e} {T:.6e})
VLOB lob 0 PULSE({VDD} 0 {T / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {T / 2 - T_EDGE:.6e} {T:.6e})
VEN en 0 PWL({en_pwl})
VREFS vrefs 0 {VDD}
IREF vrefs vbn {i:.6e}
XMREF vbn vbn 0 0 sg13_lv_nmos w={wsrc:.4e} l=0.5e-6 ng=1 m=1
XMSRC nsrc vbn 0 0 sg13_lv_nmos w={wsrc:.4e} l=0.5e-6 ng=1 m=1
VBC vbc 0 {VBC}
XMCAS s vbc nsrc 0 sg13_lv_nmos w={wsrc:.4e} l=0.13e-6 ng=1 m=1
XDUT outp outn vddc 0 s lo lob en {p.name}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p {tstop:.6e}
wrdata {out} i(VAP) i(VAN) i(VDDC) i(VLO) i(VLOB) v(xdut.gp) v(xdut.gn) v(xdut.gd) v(s) v(xdut.qp)
.endc
.end
"""


def simulate(p: SwitchParams, corner: kit.Corner, flo: float, t_en: float, tstop: float,
             run_dir: Path, tag: str, en_fall: float | None = None) -> Wave:
    run_dir = kit.prepare_spice_rundir(Path(run_dir))
    deck = run_dir / f"{tag}.cir"
    out = f"{tag}.dat"
    deck.write_text(_deck(p, corner, flo, t_en, tstop, out, en_fall))
    kit.run_ngspice(deck, run_dir)
    a = np.loadtxt(run_dir / out, skiprows=1, ndmin=2)
    # ammeters VAP/VAN: current flows from vld (+) through the source into the load: i(VAP) > 0
    return Wave(t=a[:, 0], ip=a[:, 1], in_=a[:, 2], idd=-a[:, 3], ilo_lo=-a[:, 4], ilo_lob=-a[:, 5],
                gp=a[:, 6], gn=a[:, 7], gd=a[:, 8], vs=a[:, 9], q=a[:, 10])


def _window(t, x, t0, t1, n=4000):
    tu = np.linspace(t0, t1, n, endpoint=False)
    return tu, np.interp(tu, t, x)


def fundamental(t, x, t0, nper, flo):
    """Complex amplitude of the LO fundamental of x over nper whole periods from t0."""
    T = 1 / flo
    tu, xu = _window(t, x, t0, t0 + nper * T, 400 * nper)
    return 2 * np.mean(xu * np.exp(-2j * np.pi * flo * tu))


def mean(t, x, t0, t1):
    return float(np.mean(_window(t, x, t0, t1)[1]))


def _first_cross(t, x, level, after, rising=True):
    m = t >= after
    tt, xx = t[m], x[m]
    s = (xx >= level) if rising else (xx <= level)
    idx = np.argmax(s)
    if not s[idx] or idx == 0:
        return math.nan
    return float(tt[idx - 1] + (level - xx[idx - 1]) * (tt[idx] - tt[idx - 1]) / (xx[idx] - xx[idx - 1]))


# ------------------------------------------------------------------ main bench per corner
N_DIS = 5        # EN rises in the LO-high half before the falling edge at N_DIS*T
N_END = 14       # stop time in periods


def characterise(p: SwitchParams, corner: kit.Corner, flo: float, run_dir: Path) -> dict:
    T = 1 / flo
    t_en = N_DIS * T - T / 4
    w = simulate(p, corner, flo, t_en, N_END * T, run_dir, f"main_{corner.mos}")
    r: dict = {"corner": corner.name}
    # disabled window: periods 2..N_DIS-1 (latch transparent from t=0 with EN low)
    d0, d1 = 2 * T, (N_DIS - 1) * T
    r["dis_fund_p"] = abs(fundamental(w.t, w.ip, d0, N_DIS - 3, flo))
    r["dis_fund_n"] = abs(fundamental(w.t, w.in_, d0, N_DIS - 3, flo))
    r["dis_iout"] = mean(w.t, w.ip + w.in_, d0, d1)
    r["dis_idd"] = mean(w.t, w.idd, d0, d1)
    # enabled window: settled periods N_DIS+3 .. N_END
    e0, ne = (N_DIS + 3) * T, N_END - N_DIS - 3
    e1 = e0 + ne * T
    ap = fundamental(w.t, w.ip, e0, ne, flo)
    an = fundamental(w.t, w.in_, e0, ne, flo)
    ip_m, in_m = mean(w.t, w.ip, e0, e1), mean(w.t, w.in_, e0, e1)
    r["i_nom"] = p.current
    r["i_act"] = ip_m + in_m
    r["fund_p"], r["fund_n"] = abs(ap), abs(an)
    r["fund_ideal"] = 2 / math.pi * p.current
    r["fund_ratio"] = r["fund_p"] / r["fund_ideal"]
    r["fund_ratio_act"] = r["fund_p"] / (2 / math.pi * r["i_act"])
    r["sym_db"] = 20 * math.log10(abs(ap) / abs(an))
    r["sym_phase_deg"] = (math.degrees(np.angle(-an / ap)) + 180) % 360 - 180
    tu, xu = _window(w.t, w.ip - w.in_, e0, e1)
    r["duty"] = float(np.mean(xu > 0))
    # phase of OUTP fundamental relative to an ideal LO square wave (high from T/2 mod T)
    tu2, lu = _window(w.t, (np.mod(w.t - T / 2, T) < T / 2).astype(float), e0, e1)
    alo = 2 * np.mean(lu * np.exp(-2j * np.pi * flo * tu2))
    r["phase_deg"] = float((math.degrees(np.angle(ap / alo)) + 180) % 360 - 180)
    r["delay_ss"] = -r["phase_deg"] / 360 * T
    r["idd_logic"] = mean(w.t, w.idd, e0, e1)
    # LO/LOB load: charge drawn from the LO sources per period -> the supply current an LO
    # buffer spends on this cell (only the charging half of the source current counts)
    r["ilo"] = mean(w.t, np.maximum(w.ilo_lo, 0) + np.maximum(w.ilo_lob, 0), e0, e1)
    # gate crossing points GP/GN in the enabled window
    m = (w.t >= e0) & (w.t <= e1)
    t, dgp, gp = w.t[m], (w.gp - w.gn)[m], w.gp[m]
    k = np.where(np.sign(dgp[:-1]) != np.sign(dgp[1:]))[0]
    xs = [gp[i] + (gp[i + 1] - gp[i]) * (-dgp[i]) / (dgp[i + 1] - dgp[i]) for i in k]
    r["cross_min"] = float(min(xs)) if xs else math.nan
    r["cross_mean"] = float(np.mean(xs)) if xs else math.nan
    r["vs_min_enabled"] = float(np.min(w.vs[m]))
    r["vs_min_all"] = float(np.min(w.vs[w.t > 2 * T]))
    # data-to-output delay: EN settles in the LO-high half before N_DIS*T, latch A passes it at
    # that LO fall, and the first OUTP half-period starts at the next LO rise (50 % at
    # N_DIS*T + T/2 + T_EDGE/2): delay = that LO edge -> OUTP current at half the cell current
    t_lo = N_DIS * T + T / 2 + T_EDGE / 2
    t_out = _first_cross(w.t, w.ip + w.in_, r["i_act"] / 2, t_en)
    r["delay"] = t_out - t_lo
    r["delay_en"] = t_out - (t_en + T_EDGE / 2)
    return r


def setup_hold(p: SwitchParams, corner: kit.Corner, flo: float, run_dir: Path, delay0: float,
               tol: float = 10e-12, res: float = 2.5e-12) -> dict:
    """Latch setup/hold against the LO by bisection on the EN rising edge (50 % point).

    The cell is meant to change state at the LO rise t_r = k*T + T/2 (50 %).  Data is good
    when the first output event (OUTP+OUTN current reaching half the cell current) falls at
    t_r + delay0 within tol.  Latch A is transparent while LO is low, so the good window runs
    from just after the previous LO rise (t_r - T + hold) to t_r - setup.  Each boundary is
    bisected to `res`; the two run in parallel, each simulation in its own run directory.
    Returns setup and hold (s, positive = data must be that far inside the period) and the
    window width T - setup - hold."""
    T = 1 / flo
    k = 4
    t_r = k * T + T / 2 + T_EDGE / 2
    nominal = t_r + delay0
    log = []

    def good(o: float, side: str) -> bool:
        ten = t_r + o
        tag = f"sh_{corner.mos}_{side}_{int(round(o * 1e14)):+d}"
        d = Path(run_dir) / tag
        w = simulate(p, corner, flo, ten - T_EDGE / 2, t_r + 0.9 * T, d, tag)
        t_out = _first_cross(w.t, w.ip + w.in_, 0.5 * p.current, ten)
        ok = (not math.isnan(t_out)) and abs(t_out - nominal) <= tol
        log.append({"side": side, "offset": o, "event_err": None if math.isnan(t_out) else t_out - nominal, "ok": ok})
        return ok

    def bisect(lo_bad: float, hi_good: float, side: str) -> float:
        """Boundary between a bad offset and a good one; returns the good-side end."""
        if good(lo_bad, side) or not good(hi_good, side):
            return math.nan
        while abs(hi_good - lo_bad) > res:
            mid = (lo_bad + hi_good) / 2
            if good(mid, side):
                hi_good = mid
            else:
                lo_bad = mid
        return hi_good

    with ThreadPoolExecutor(max_workers=2) as ex:
        fh = ex.submit(bisect, -T - 150e-12, -T + 60e-12, "h")     # hold side: too early is bad
        fs = ex.submit(bisect, 40e-12, -T / 2, "s")               # setup side: too late is bad
        oh, os_ = fh.result(), fs.result()
    hold = oh + T
    setup = -os_
    window = T - setup - hold
    return {"setup": setup, "hold": hold, "window": window, "rows": log, "res": res, "tol": tol}
