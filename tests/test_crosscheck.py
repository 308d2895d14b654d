"""A second simulation path for the tile's full-code figures (issue 38): its own deck, its own
sources, its own settling (a fixed count of LO periods) and its own Fourier reduction, on the same
extracted array view and extracted balun view as the CI benches (tests/chain.py), compared at
tt, ff and ss with the figures CI reports for the extracted tile at code 63.

What this path has of its own: the deck (tests/crosscheck/full_code_tran.sp, filled from the
views' own .subckt lines: the array's top cell and its port order, the balun's ports, by name),
the sources (supply VSUP, reference current from its own VREFSUP, LO rising at t = 0 where the
benches' LO rises at T/2, the enable pins on one source), the time step (XC_TSTEP, the benches
take 8 ps), the run length (XC_PERIODS LO periods from the operating point, no settle loop), the
window (the last XC_WINDOW periods) and the Fourier sums (a trapezoid over the simulator's own
time points: the benches resample onto a uniform grid), written in this file.  It imports nothing
of dutile/characterise (benches, post, runner).  What it shares with the benches: ngspice and the
kit's models (run through dutile.kit.run_ngspice: the kit's .spiceinit with one thread), the two
views, the compiler inputs (iunit, rload 50 ohm, the 2.5 GHz LO, 1.2 V) and the definitions of
docs/characterisation.md.

Compared (TOL, at each corner): Pout within 0.1 dB, amplitude within 1.2 %, phase of v(out)
against the LO fundamental within 1 deg (a swapped LO edge or sense is 180 deg), HD2 within
1 dB, supply within 0.5 % (the supply figure as docs/characterisation.md defines it: the current
of the 1.2 V source feeding the array's VDD pin and the balun's centre tap, plus the reference
current IREF, which this path feeds from a 1.2 V source of its own and adds; a supply figure
that leaves IREF out, 1.2 % of it at the default size, fails).  CI cost: three transients of XC_PERIODS periods (docs/characterisation.md "Second
simulation path" gives the CPU seconds).

Planted faults (tests/faults/pout_factor2.patch, tests/faults/phase_sense_swapped.patch on a copy
of dutile/characterise/post.py): CI's own written code-63 waveforms reduced by the damaged copy
must fail this comparison."""
from __future__ import annotations

import importlib.util
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
import pytest

from dutile import kit
from dutile.params import make_spec
from tests import tolerance

SPEC = make_spec(6)
DECK = Path(__file__).resolve().parent / "crosscheck" / "full_code_tran.sp"
CORNERS = {"tt": ("tt-typ-typ", "mos_tt", "cap_typ", "res_typ"),
           "ff": ("ff-bcs-bcs", "mos_ff", "cap_bcs", "res_bcs"),
           "ss": ("ss-wcs-wcs", "mos_ss", "cap_wcs", "res_wcs")}
FLO = 2.5e9
RL = 50.0
VSUP = 1.2
XC_PERIODS = 40           # LO periods from the operating point (a count, never a time)
XC_WINDOW = 8             # the last XC_WINDOW periods are reduced
XC_TSTEP = 5e-12          # largest time step
TOL = {"pout_dbm": ("abs", 0.1), "amp": ("rel", 0.012), "phase": ("deg", 1.0),
       "hd2_dbc": ("abs", 1.0), "idd": ("rel", 0.005)}


# ---- the deck, from the views' ports ---------------------------------------------------------
def subckt_ports(text: str) -> dict:
    """{name: [ports]} of every .subckt line of a SPICE view (continuation lines joined)."""
    t = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", t, re.M | re.I)}


def array_top(text: str) -> tuple[str, list[str]]:
    """The array view's top cell: the one subcircuit with the RF outputs, the LO pair and the
    reference pin among its ports."""
    tops = [(n, p) for n, p in subckt_ports(text).items()
            if {"OUTP", "OUTN", "LO", "LOB", "IREF", "VDD", "VSS"} <= {x.upper() for x in p}]
    assert len(tops) == 1, f"array view: {len(tops)} candidate top cells {[n for n, _ in tops]}"
    return tops[0]


def balun_top(text: str) -> tuple[str, list[str]]:
    """The balun view's cell: the one subcircuit whose ports are OUTP OUTN OUT VDD VSS (any order)."""
    tops = [(n, p) for n, p in subckt_ports(text).items()
            if sorted(x.upper() for x in p) == sorted(BALUN_NODE)]
    assert len(tops) == 1, f"balun view: {len(tops)} subcircuits with ports OUTP OUTN OUT VDD VSS"
    return tops[0]


DAC_NODE = {"OUTP": "np", "OUTN": "nn", "VDD": "nsup", "VSS": "0", "IREF": "nref", "LO": "nlo", "LOB": "nlob"}
BALUN_NODE = {"OUTP": "np", "OUTN": "nn", "OUT": "nrf", "VDD": "nsup", "VSS": "0"}


def deck(corner: str, array_file: Path, balun_file: Path, out: str) -> str:
    """The cross-check deck of one corner at full code (every EN pin of the array high)."""
    name, mos, cap, res = CORNERS[corner]
    atop, aports = array_top(array_file.read_text())
    btop, bports = balun_top(balun_file.read_text())
    dac = []
    for p in aports:
        u = p.upper()
        if u in DAC_NODE:
            dac.append(DAC_NODE[u])
        elif u.startswith("EN_"):
            dac.append("nen")
        else:
            raise AssertionError(f"array port {p}: not a port this deck knows")
    assert dac.count("nen") == 2 ** SPEC.msb - 1 + SPEC.lsb, "one enable pin per cell"
    T = 1.0 / FLO
    return Template(DECK.read_text()).substitute(
        title=f"{name} full code, {XC_PERIODS} LO periods", mos=mos, cap=cap, res=res,
        array_file=array_file, balun_file=balun_file, iref=f"{SPEC.iunit:.6e}",
        half_flat=f"{T / 2 - 20e-12:.6e}", period=f"{T:.6e}", array_top=atop, balun_top=btop,
        dac_nodes=" ".join(dac), balun_nodes=" ".join(BALUN_NODE[p.upper()] for p in bports),
        rload=f"{RL:g}", tstep=f"{XC_TSTEP:.3e}", tstop=f"{XC_PERIODS * T:.9e}",
        tsave=f"{(XC_PERIODS - 2 * XC_WINDOW - 0.5) * T:.9e}", out=out)


# ---- its own Fourier reduction -----------------------------------------------------------------
def _window(t, x, ta, tb):
    """The samples in [ta, tb], both ends taken by linear interpolation."""
    k = (t > ta) & (t < tb)
    return np.concatenate([[ta], t[k], [tb]]), np.concatenate([[np.interp(ta, t, x)], x[k], [np.interp(tb, t, x)]])


def _trapz(t, y):
    return np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2)


def phasor(t, x, k, ta, tb) -> complex:
    """Peak phasor of harmonic k of the LO in x over [ta, tb] (whole periods): the trapezoid
    sum over the simulator's own time points."""
    tt, xx = _window(t, x, ta, tb)
    return complex(2.0 / (tb - ta) * _trapz(tt, xx * np.exp(-2j * np.pi * k * FLO * tt)))


def mean(t, x, ta, tb) -> float:
    tt, xx = _window(t, x, ta, tb)
    return float(_trapz(tt, xx) / (tb - ta))


def figures(a: np.ndarray, periods: int = XC_PERIODS, window: int = XC_WINDOW) -> dict:
    """The full-code figures of one run: columns time, v(out), v(lo), i(vsup), i(vrefsup)."""
    T = 1.0 / FLO
    t = a[:, 0]
    tb = periods * T
    ta = tb - window * T
    assert t[0] <= ta + 1e-15 and abs(t[-1] - tb) < 1e-3 * T, \
        f"run {t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns does not hold the window {ta * 1e9:.3f}..{tb * 1e9:.3f} ns"
    v1, v2 = phasor(t, a[:, 1], 1, ta, tb), phasor(t, a[:, 1], 2, ta, tb)
    lo1 = phasor(t, a[:, 2], 1, ta, tb)
    amp = abs(v1)
    # the window before the last one: what the fixed run length leaves of the settling
    v1p = phasor(t, a[:, 1], 1, ta - window * T, ta) if t[0] <= ta - window * T + 1e-15 else None
    return {"amp": amp, "pout_dbm": 10 * math.log10(amp ** 2 / (2 * RL) / 1e-3),
            "phase": math.degrees(np.angle(v1 / lo1)), "hd2_dbc": 20 * math.log10(abs(v2) / amp),
            "idd_vsup": -mean(t, a[:, 3], ta, tb), "iref": -mean(t, a[:, 4], ta, tb),
            "drift_db": None if v1p is None else 20 * math.log10(amp / abs(v1p)),
            "drift_deg": None if v1p is None else math.degrees(np.angle(v1 / v1p))}


def off(key: str, got: float, want: float) -> float:
    """|got - want| in units of the key's tolerance (> 1: a miss)."""
    return tolerance.off(*TOL[key], got, want)


# ---- the CI chain's views and figures ------------------------------------------------------------
def _views(array_n6, product_balun) -> tuple[Path, Path]:
    _, aout, r = array_n6
    root = product_balun[0]
    return aout / r["extracted_view"], root / SPEC.name / "balun" / "balun_extracted.spice"


def _ci_deck(tile_runs, cname: str) -> str:
    """The benches' transient deck of the extracted view at this corner (the CI run's own file)."""
    ds = sorted((tile_runs["root"] / "ci_benches" / "ext").glob(f"t_{cname}_*/t_{cname}_*.sp"))
    assert ds, f"no CI transient deck of the extracted view at {cname}"
    return ds[0].read_text()


def ci_figures(tile_runs, corner: str) -> dict:
    """CI's reported figures of the extracted tile at full code at this corner: the code-63
    figures and the corner summary's pout_fs, idd_fs, hd2_fs (the datasheet's)."""
    cname = CORNERS[corner][0]
    d = tile_runs["ext"]["corners"][cname]
    full = 2 ** SPEC.bits - 1
    c = d["codes"][full]
    s = d["summary"]
    assert (s["pout_fs"], s["hd2_fs"]) == (c["pout_dbm"], c["hd2_dbc"]) and s["idd_fs"] == c["idd"] * 1e3
    return {"amp": c["amp"], "pout_dbm": s["pout_fs"], "phase": c["phase"], "hd2_dbc": s["hd2_fs"],
            "idd": s["idd_fs"] * 1e-3, "periods": c["settle"]["periods"]}


def compare(ci: dict, xc: dict) -> dict:
    """{figure: (CI, second path, off in tolerances)} for every figure of TOL; the second path's
    supply holds the reference current (the definition's supply current)."""
    mine = dict(xc, idd=xc["idd_vsup"] + xc["iref"])
    return {k: (ci[k], mine[k], off(k, ci[k], mine[k])) for k in TOL}


@pytest.fixture(scope="module")
def second_path(array_n6, product_balun, tile_runs, tmp_path_factory):
    """The three cross-check runs (two at a time) on the chain's views: {corner: figures}."""
    import os
    import time
    afile, bfile = _views(array_n6, product_balun)
    w = tmp_path_factory.mktemp("crosscheck")

    def run(corner):
        d = w / corner
        kit.prepare_spice_rundir(d)
        (d / "xc.sp").write_text(deck(corner, afile, bfile, "xc.txt"))
        t1 = time.time()
        log = kit.run_ngspice(d / "xc.sp", d)
        a = np.loadtxt(d / "xc.txt", ndmin=2)
        # wr_singlescale: one time column, then the 4 vectors
        assert a.shape[1] == 5 and np.all(np.isfinite(a)), f"{d / 'xc.txt'}: not a 5-column table of numbers"
        m = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
        assert m, f"{d}: ngspice printed no analysis time"
        return corner, dict(figures(a), wall_s=round(time.time() - t1, 1), analysis_s=float(m.group(1)))

    jobs = max(1, min(len(CORNERS), len(os.sched_getaffinity(0)), 2))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        out = dict(ex.map(run, CORNERS))
    return out


def test_same_views_as_ci(array_n6, product_balun, tile_runs):
    """The CI benches of the extracted view ran on these two files, to the byte."""
    afile, bfile = _views(array_n6, product_balun)
    ext = tile_runs["root"] / "ci_benches" / "ext"
    assert (ext / "array.sp").read_text() == afile.read_text()
    assert (ext / "balun.sp").read_text() == bfile.read_text()
    assert tile_runs["ext"]["balun_view"] == str(bfile)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_full_code_matches_second_path(second_path, tile_runs, corner):
    """CI's reported full-code figures of the extracted tile against the second path, within
    TOL; the second path's own settling (last window against the one before) is printed and
    bounded well inside TOL."""
    ci = ci_figures(tile_runs, corner)
    xc = second_path[corner]
    cmp = compare(ci, xc)
    for k, (a, b, o) in cmp.items():
        print(f"{corner} {k}: CI {a:.6g}, second path {b:.6g} ({o:.2f} of the tolerance)")
    print(f"{corner}: CI settled in {ci['periods']} LO periods; second path {XC_PERIODS} periods, "
          f"last window against the one before {xc['drift_db']:+.4f} dB {xc['drift_deg']:+.3f} deg; "
          f"reference current {xc['iref'] * 1e6:.2f} uA (in the supply figure); ngspice analysis {xc['analysis_s']:.1f} s, wall {xc['wall_s']} s")
    assert abs(xc["drift_db"]) < 0.25 * TOL["pout_dbm"][1] and abs(xc["drift_deg"]) < 0.25 * TOL["phase"][1]
    bad = {k: v for k, v in cmp.items() if v[2] > 1}
    assert not bad, bad


# ---- planted faults: CI's written waveforms reduced by a damaged copy of post.py ------------------
def _copy_of_post(tmp_path: Path, fault: str):
    from dutile.characterise import post
    from tests import faults
    text = faults.apply(fault, Path(post.__file__).read_text(), target="post.py")
    f = tmp_path / fault / "post.py"
    f.parent.mkdir()
    f.write_text(text)
    spec = importlib.util.spec_from_file_location(f"crosscheck_post_{fault}", f)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def _ci_full_code_wave(tile_runs, corner: str) -> np.ndarray:
    cname = CORNERS[corner][0]
    fs = sorted((tile_runs["root"] / "ci_benches" / "ext").glob(f"t_{cname}_*/t_{cname}_*_c{2 ** SPEC.bits - 1}.txt"))
    assert len(fs) == 1, f"CI's code-{2 ** SPEC.bits - 1} waveform at {cname}: {fs}"
    return kit.read_wrdata(fs[0])


def _rereduced(pm, tile_runs, corner: str) -> dict:
    """CI's code-63 waveform at `corner` reduced by the post-processing module `pm` as the
    benches reduce it (analyse_wave over benches.WINDOW_PERIODS)."""
    from dutile.characterise import benches
    a = pm.analyse_wave(_ci_full_code_wave(tile_runs, corner), SPEC.flo, SPEC.rload, benches.WINDOW_PERIODS)
    return {"amp": a["amp"], "pout_dbm": a["pout_dbm"], "phase": a["phase"], "hd2_dbc": a["hd2_dbc"], "idd": a["idd"]}


@pytest.mark.parametrize("fault, fails", [("pout_factor2", {"pout_dbm"}), ("phase_sense_swapped", {"phase"})])
def test_second_path_catches_planted(second_path, tile_runs, tmp_path, fault, fails):
    """CI's code-63 waveforms at tt, ff and ss reduced by post.py with a planted fault: the
    comparison with the second path fails on the damaged figure at every corner.  The same
    waveforms reduced by the unpatched post.py give CI's own figures."""
    from dutile.characterise import post
    m = _copy_of_post(tmp_path, fault)
    for corner in CORNERS:
        ci = ci_figures(tile_runs, corner)
        own = _rereduced(post, tile_runs, corner)
        assert own["pout_dbm"] == ci["pout_dbm"] and own["phase"] == ci["phase"]
        bad = _rereduced(m, tile_runs, corner)
        cmp = compare(dict(ci, **bad), second_path[corner])
        missed = {k for k, v in cmp.items() if v[2] > 1}
        print(corner, fault, {k: cmp[k] for k in missed})
        assert missed == fails, (corner, cmp)


def test_deck_follows_the_views_port_order(tmp_path):
    """The deck connects by port name in the order the views' .subckt lines give: the array's
    OUTP/OUTN and LO/LOB swapped in a copy of its .subckt line (and the balun's OUTP/OUTN) swap
    the nodes of XDAC (XBAL); a port the deck does not know is refused."""
    from dutile.array import netlist as an
    a = an.generate(SPEC)
    bal = ".subckt balun OUTP OUTN OUT VDD VSS\nR1 OUTP OUT 1\n.ends\n"
    fa, fb = tmp_path / "a.sp", tmp_path / "b.sp"
    fa.write_text(a.text)
    fb.write_text(bal)

    def xline(d, name):
        return next(l for l in d.splitlines() if l.startswith(name + " ")).split()

    d0 = deck("tt", fa, fb, "o.txt")
    assert xline(d0, "XDAC")[1:8] == ["np", "nn", "nsup", "0", "nref", "nlo", "nlob"]
    assert xline(d0, "XDAC")[-1] == a.top and xline(d0, "XBAL")[1:] == ["np", "nn", "nrf", "nsup", "0", "balun"]
    line = f".SUBCKT {a.top} " + " ".join(a.ports)
    assert line in a.text
    sw = a.ports[:]
    sw[0], sw[1], sw[5], sw[6] = sw[1], sw[0], sw[6], sw[5]
    fa.write_text(a.text.replace(line, f".SUBCKT {a.top} " + " ".join(sw)))
    fb.write_text(bal.replace("OUTP OUTN OUT", "OUTN OUTP OUT"))
    d1 = deck("tt", fa, fb, "o.txt")
    assert xline(d1, "XDAC")[1:8] == ["nn", "np", "nsup", "0", "nref", "nlob", "nlo"]
    assert xline(d1, "XBAL")[1:3] == ["nn", "np"]
    fa.write_text(a.text.replace(line, line + " EXTRA"))
    with pytest.raises(AssertionError, match="EXTRA"):
        deck("tt", fa, fb, "o.txt")


def test_fourier_of_this_file_on_a_known_signal():
    """The reduction of this file on a known waveform with uneven time points: 0.3 V at
    +25 deg against an LO of 0.6 + 0.6 sin(wt) (-90 deg), HD2 0.03 V at -40 deg, supply 4 mA
    with a 1 mA second harmonic, reference 66.7 uA."""
    T = 1.0 / FLO
    rng = np.random.default_rng(38)
    t = np.sort(np.concatenate([[0.0, XC_PERIODS * T], rng.uniform(0, XC_PERIODS * T, 40 * 200)]))
    w = 2 * np.pi * FLO
    a = np.column_stack([t, 0.3 * np.cos(w * t + math.radians(25)) + 0.03 * np.cos(2 * w * t - math.radians(40)),
                         0.6 + 0.6 * np.sin(w * t), -4e-3 - 1e-3 * np.cos(2 * w * t), np.full_like(t, -66.7e-6)])
    f = figures(a)
    assert abs(f["amp"] / 0.3 - 1) < 1e-3
    assert abs(f["pout_dbm"] - 10 * math.log10(0.09 / 100 / 1e-3)) < 0.01
    assert abs(f["phase"] - 115.0) < 0.05
    assert abs(f["hd2_dbc"] - 20 * math.log10(0.1)) < 0.05
    assert abs(f["idd_vsup"] / 4e-3 - 1) < 1e-3 and abs(f["iref"] / 66.7e-6 - 1) < 1e-6
    assert abs(f["drift_db"]) < 1e-3


def test_second_path_sees_a_supply_without_the_reference_current(second_path, tile_runs):
    """CI's full-code supply short of iunit (the transient benches fed IREF from a source of their
    own until issue 37) fails the comparison at every corner; nothing else does."""
    for corner in CORNERS:
        ci = ci_figures(tile_runs, corner)
        cmp = compare(dict(ci, idd=ci["idd"] - SPEC.iunit), second_path[corner])
        assert {k for k, v in cmp.items() if v[2] > 1} == {"idd"}, (corner, cmp)
