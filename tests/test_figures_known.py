"""Known answers for the figures the DAC benches report (issue 38): inputs whose truth is planted,
read and reduced by the product's own code, compared with the truth within a stated tolerance.

tests/fixtures/c-figures (a copy of ../shared/cases/c-figures; its README.md gives every planted
signal) holds a written transient window in the column order of the transient benches (time,
v(out), v(outp), v(outn), v(lo), i(vdd), i(vlo), i(vlob): 20 LO periods at 2.5 GHz, 1 ps steps),
an S22 table and the two in-situ path transfers; expected.json holds the figures computed from
the definitions of docs/characterisation.md, not from the product.  Each file is read by
dutile.characterise.runner.read_table (kit.read_wrdata and its checks) and reduced by
dutile.characterise.post (analyse_wave over the benches' window of benches.WINDOW_PERIODS
periods, sp_figures), then through runner.settled_figures and runner.summarise to the figures
the datasheet and the results file report (pout_fs, idd_fs, hd2_fs, efficiency, S22 and the
in-situ balun worsts).

Tolerances (TOL): 0.01 dB on Pout, HD2, S22 and the in-situ imbalance; 0.01 deg on the phase
against the LO fundamental, the OUTP-OUTN angle and the in-situ phase error; 0.1 % on the
amplitudes and the supply current.  The resampling of the written 1 ps steps onto the Fourier
grid moves the amplitude by 2e-5 relative (Pout by 2e-4 dB); a factor of 2 in a power (3.01 dB),
in an amplitude (6.02 dB) or a radian for a degree is hundreds of tolerances away.

Planted faults (tests/faults/pout_factor2.patch, tests/faults/phase_err_radians.patch, applied
by tests/faults.py to a copy of dutile/characterise/post.py and imported from that copy): the
comparison must then fail on exactly the figure each one damages.  A missing, cut or garbled
input must raise, never give a figure."""
from __future__ import annotations

import importlib.util
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dutile.characterise import benches, post, runner
from dutile.params import VDD, make_spec
from tests import tolerance

FIX = Path(__file__).resolve().parent / "fixtures" / "c-figures"
EXPECTED = json.loads((FIX / "expected.json").read_text())
SPEC = make_spec(6)
FLO = 2.5e9          # the planted signals' LO (README.md)
RL = 50.0            # the load the planted Pout is given into (README.md)
POST_PY = Path(post.__file__)

# figure of expected.json -> (kind, tolerance) (tests/tolerance.py): "abs" (dB), "deg" (wrapped to
# +-180), "rel" relative
TOL = {
    "amp_V": ("rel", 1e-3),
    "phase_deg_vs_LO_fundamental": ("deg", 0.01),
    "pout_dbm_into_50_ohm": ("abs", 0.01),
    "hd2_dbc": ("abs", 0.01),
    "idd_mA": ("rel", 1e-3),
    "vp1_V": ("rel", 1e-3),
    "vn1_V": ("rel", 1e-3),
    "vp_vn_deg_abs": ("deg", 0.01),
    "s22_db_at_2p5GHz": ("abs", 0.01),
    "in_situ_imbalance_db": ("abs", 0.01),
    "in_situ_phase_error_deg": ("deg", 0.01),
}


def _read_inputs(d: Path = FIX):
    """The four tables through the product's checked reader (runner.read_table)."""
    wave = runner.read_table(d / "wave_known.txt", "known-answer transient window", 8)
    s22 = runner.read_table(d / "s22_known.txt", "known-answer S22", 3, 1)
    hp = runner.read_table(d / "hp_known.txt", "known-answer path into OUTP", 3, 1)
    hn = runner.read_table(d / "hn_known.txt", "known-answer path into OUTN", 3, 1)
    return wave, s22, hp, hn


def product_figures(pm, d: Path = FIX) -> dict:
    """The figures of expected.json as the post-processing module `pm` computes them."""
    wave, s22, hp, hn = _read_inputs(d)
    w = pm.analyse_wave(wave, FLO, RL, benches.WINDOW_PERIODS)
    sp = pm.sp_figures(s22, hp, hn, FLO)
    return {"amp_V": w["amp"], "phase_deg_vs_LO_fundamental": w["phase"], "pout_dbm_into_50_ohm": w["pout_dbm"],
            "hd2_dbc": w["hd2_dbc"], "idd_mA": w["idd"] * 1e3, "vp1_V": w["vp1"], "vn1_V": w["vn1"],
            "vp_vn_deg_abs": abs(w["vp_vn_deg"]), "s22_db_at_2p5GHz": sp["s22_db"],
            "in_situ_imbalance_db": sp["imb_db"], "in_situ_phase_error_deg": sp["phase_err"]}


def off(key: str, got: float, want: float) -> float:
    """How far `got` is from `want` in units of the figure's tolerance (> 1: a miss)."""
    return tolerance.off(*TOL[key], got, want)


def misses(figs: dict) -> dict:
    """{figure: (got, expected)} of every figure outside its tolerance."""
    return {k: (figs[k], EXPECTED[k]) for k in EXPECTED if off(k, figs[k], EXPECTED[k]) > 1}


def _copy_of_post(tmp_path: Path, fault: str | None):
    """dutile/characterise/post.py copied into tmp_path, with tests/faults/<fault>.patch applied
    (tests/faults.py), imported from that copy as a module of its own."""
    from tests import faults
    text = POST_PY.read_text()
    if fault:
        text = faults.apply(fault, text, target="post.py")
    d = tmp_path / (fault or "unpatched")
    d.mkdir()
    f = d / "post.py"
    f.write_text(text)
    spec = importlib.util.spec_from_file_location(f"known_answer_post_{fault or 'unpatched'}", f)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    assert Path(m.__file__) == f
    return m


def test_every_expected_figure_has_a_tolerance():
    assert set(TOL) == set(EXPECTED)
    # each tolerance far tighter than a factor of 2 in the figure: 3.01 dB in a power, 6.02 dB in
    # an amplitude ratio, a radian read as a degree (57.3 - 1 deg off on a 1-deg figure)
    for k, (kind, tol) in TOL.items():
        assert tol <= {"abs": 0.01, "deg": 0.01, "rel": 1e-3}[kind], k


@pytest.mark.parametrize("key", sorted(EXPECTED))
def test_known_answer(key):
    """One figure of expected.json through the product's reader and post.analyse_wave /
    post.sp_figures, within its stated tolerance."""
    got = product_figures(post)[key]
    kind, tol = TOL[key]
    print(f"{key}: product {got:.6g}, known {EXPECTED[key]:.6g} (tolerance {tol:g} {kind})")
    assert off(key, got, EXPECTED[key]) <= 1, (key, got, EXPECTED[key])


def _scaled(wave: np.ndarray, k: float) -> np.ndarray:
    """The planted window with v(out) scaled by k (its harmonics by k, the rest as planted)."""
    w = wave.copy()
    w[:, 1] *= k
    return w


def test_known_answers_through_the_reported_summary():
    """The planted window as the full code 63 of a corner (and scaled by 21/63 and 42/63 as codes
    21 and 42), through runner.settled_figures (the settle check over the benches' windows, then
    analyse_wave) and runner.summarise with the S22 and in-situ tables as the LO-high and LO-low
    sp decks: the figures the datasheet and the results file carry.
    Known: pout_fs = 10 log10(0.2^2 / (2 x 50) / 1 mW) = -3.9794 dBm; idd_fs 5.0 mA; hd2_fs and the
    worst HD2 -26.0206 dBc (v(out) scaled as a whole keeps V2/V1); efficiency 0.4 mW / (1.2 V x
    5 mA) = 6.667 %; INL 0 and AM-PM 0 (amplitudes exactly proportional to code, one phase);
    S22 worst -12.0412 dB; in-situ imbalance worst 0.32452 dB, phase error worst |-4.7636| deg."""
    wave, s22, hp, hn = _read_inputs()
    assert (SPEC.flo, SPEC.rload) == (FLO, RL)
    codes = {}
    for c in (21, 42, 63):
        codes[c] = runner.settled_figures(SPEC, _scaled(wave, c / 63), c, "known answer", "wave_known.txt")
        assert codes[c]["settle"]["settled"]
    sp = post.sp_figures(s22, hp, hn, FLO)
    s = runner.summarise(SPEC, {"codes": codes, "sp": {"63": {"hi": sp, "lo": dict(sp)}}})
    p_w = 0.2 ** 2 / (2 * RL)
    want = {"pout_fs": (10 * math.log10(p_w / 1e-3), 0.01, "abs"),
            "idd_fs": (5.0, 1e-3, "rel"), "idd_max": (5.0, 1e-3, "rel"),
            "hd2_fs": (EXPECTED["hd2_dbc"], 0.01, "abs"), "hd2_worst": (EXPECTED["hd2_dbc"], 0.01, "abs"),
            "eff": (p_w / (VDD * 5e-3) * 100, 1e-3, "rel"),
            "inl": (0.0, 1e-3, "abs"), "ampm": (0.0, 0.01, "abs"),
            "s22_worst": (EXPECTED["s22_db_at_2p5GHz"], 0.01, "abs"),
            "imb_cd_worst": (abs(EXPECTED["in_situ_imbalance_db"]), 0.01, "abs"),
            "phase_err_cd_worst": (abs(EXPECTED["in_situ_phase_error_deg"]), 0.01, "abs")}
    bad = {}
    for k, (v, tol, kind) in want.items():
        got = s[k]
        print(f"{k}: reported {got:.6g}, known {v:.6g}")
        if tolerance.off(kind, tol, got, v) > 1:
            bad[k] = (got, v)
    assert abs(10 * math.log10(p_w / 1e-3) - EXPECTED["pout_dbm_into_50_ohm"]) < 1e-4
    assert not bad, bad


def test_unpatched_copy_meets_every_known_answer(tmp_path):
    """The copy-and-import route of the planted-fault tests, without a fault: no miss."""
    m = _copy_of_post(tmp_path, None)
    assert misses(product_figures(m)) == {}


def test_planted_pout_factor2_fails(tmp_path):
    """B3 of issue 38: Pout = |V1|^2 / RL (tests/faults/pout_factor2.patch) on a copy of post.py.
    The known-answer comparison fails on Pout alone, 3.01 dB high."""
    m = _copy_of_post(tmp_path, "pout_factor2")
    miss = misses(product_figures(m))
    print(miss)
    assert set(miss) == {"pout_dbm_into_50_ohm"}
    got, want = miss["pout_dbm_into_50_ohm"]
    assert abs(got - want - 10 * math.log10(2)) < 0.01


def test_planted_phase_err_radians_fails(tmp_path):
    """B5 of issue 38: the in-situ phase error in radians (tests/faults/phase_err_radians.patch)
    on a copy of post.py.  The known-answer comparison fails on the phase error alone."""
    m = _copy_of_post(tmp_path, "phase_err_radians")
    miss = misses(product_figures(m))
    print(miss)
    assert set(miss) == {"in_situ_phase_error_deg"}
    got, want = miss["in_situ_phase_error_deg"]
    assert abs(got - math.radians(want)) < 1e-4


# ---- a missing, cut or garbled input raises, never gives a figure -----------------------------
def _copy_fixture(tmp_path: Path) -> Path:
    d = tmp_path / "c-figures"
    shutil.copytree(FIX, d)
    return d


@pytest.mark.parametrize("name", ["wave_known.txt", "s22_known.txt", "hp_known.txt", "hn_known.txt"])
def test_missing_input_raises(tmp_path, name):
    d = _copy_fixture(tmp_path)
    (d / name).unlink()
    with pytest.raises(runner.CollectError, match=f"{name} missing"):
        product_figures(post, d)


@pytest.mark.parametrize("name", ["wave_known.txt", "s22_known.txt"])
def test_input_cut_inside_a_line_raises(tmp_path, name):
    """The file cut in the middle of a line (a run ended while writing): unreadable."""
    d = _copy_fixture(tmp_path)
    b = (d / name).read_bytes()
    cut = b.rindex(b" ", 0, len(b) // 2)            # inside a line, after a complete number
    (d / name).write_bytes(b[:cut])
    with pytest.raises(runner.CollectError, match="unreadable|column"):
        product_figures(post, d)


@pytest.mark.parametrize("name", ["hp_known.txt", "hn_known.txt"])
def test_empty_input_raises(tmp_path, name):
    d = _copy_fixture(tmp_path)
    (d / name).write_text("")
    with pytest.raises(runner.CollectError, match="row"):
        product_figures(post, d)


@pytest.mark.parametrize("word", ["nan", "inf", "error"])
def test_garbled_number_raises(tmp_path, word):
    d = _copy_fixture(tmp_path)
    lines = (d / "wave_known.txt").read_text().splitlines()
    f = lines[4000].split()
    f[1] = word
    lines[4000] = " ".join(f)
    (d / "wave_known.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(runner.CollectError, match="finite|unreadable"):
        product_figures(post, d)


@pytest.mark.parametrize("periods", [0.75, 1.5, 3.5])
def test_window_cut_short_raises(tmp_path, periods):
    """The file cut on a line boundary to fewer LO periods than the benches' window
    (benches.WINDOW_PERIODS = 4): analyse_wave refuses it (a shorter window or values held past
    the waveform's end would give a figure of the wrong window)."""
    d = _copy_fixture(tmp_path)
    lines = (d / "wave_known.txt").read_text().splitlines(keepends=True)
    n = int(periods / FLO / 1e-12) + 1                # 1 ps steps
    (d / "wave_known.txt").write_text("".join(lines[:n]))
    with pytest.raises(ValueError, match="fewer than 4 LO periods"):
        product_figures(post, d)
