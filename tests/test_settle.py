"""Settled benches and the post-layout phase reductions (issue 14): dutile.characterise.post
settle_check, weight_phases, unary_drift; the count bound of the benches' settling loop.

The gate tests run on synthetic waveforms whose window-to-window change is known exactly (a
carrier whose amplitude or phase steps between the last two 4-period windows), so each side of
each tolerance is probed just inside and just past.  The count bound runs one real deck."""
from __future__ import annotations

import math

import numpy as np
import pytest

from dutile import kit
from dutile.characterise import benches, post, runner
from dutile.params import make_spec

F = 2.5e9
T = 1 / F
N = benches.WINDOW_PERIODS
TOL_DB, TOL_DEG = benches.SETTLE_DB, benches.SETTLE_DEG
SPEC = make_spec(6)
TOL_ABS = benches.settle_abs_tol(SPEC)


def _wave(a1, a2, ph1=0.0, ph2=0.0, periods=12, t0=0.0):
    """time, v(out) (+ 6 dummy columns): a carrier of amplitude a1 / phase ph1 (deg) up to the
    last window, a2 / ph2 in the last window."""
    t = t0 + np.arange(periods * 256 + 1) * (T / 256)
    last = t >= t[-1] - N * T - 1e-18
    a = np.where(last, a2, a1)
    ph = np.radians(np.where(last, ph2, ph1))
    v = a * np.cos(2 * np.pi * F * t + ph)
    return np.column_stack([t, v] + [np.zeros_like(t)] * 6)


def _check(w, code=5, t_start=0.0):
    return post.settle_check(w, F, code, N, TOL_DB, TOL_DEG, TOL_ABS, t_start)


@pytest.mark.parametrize("sign", [1, -1])
def test_amplitude_step_at_the_tolerance(sign):
    """A window-to-window amplitude change just inside the tolerance settles, just past it does
    not, for a rise and for a fall."""
    inside = 10 ** (sign * TOL_DB * 0.98 / 20)
    past = 10 ** (sign * TOL_DB * 1.02 / 20)
    assert _check(_wave(0.1, 0.1 * inside))["settled"]
    r = _check(_wave(0.1, 0.1 * past))
    assert not r["settled"] and abs(r["d_db"]) > TOL_DB


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_step_at_the_tolerance(sign):
    assert _check(_wave(0.1, 0.1, 0.0, sign * TOL_DEG * 0.98))["settled"]
    r = _check(_wave(0.1, 0.1, 0.0, sign * TOL_DEG * 1.02))
    assert not r["settled"] and abs(r["d_deg"]) > TOL_DEG


def test_both_terms_must_hold():
    """Amplitude within and phase past, and the other way round: not settled."""
    assert not _check(_wave(0.1, 0.1, 0.0, TOL_DEG * 1.5))["settled"]
    assert not _check(_wave(0.1, 0.1 * 10 ** (TOL_DB * 1.5 / 20)))["settled"]


def test_code_zero_judges_the_vector_change():
    """Code 0 (no carrier): the vector change between the windows against settle_abs_tol, just
    inside and just past; the phase of a residual does not count."""
    a = 1e-4
    assert _check(_wave(a, a + 0.98 * TOL_ABS, 0.0, 0.0), code=0)["settled"]
    assert not _check(_wave(a, a + 1.02 * TOL_ABS, 0.0, 0.0), code=0)["settled"]
    # a residual whose phase turns by 90 deg with a vector change below the bound: settled
    tiny = 0.4 * TOL_ABS
    assert _check(_wave(tiny, tiny, 0.0, 90.0), code=0)["settled"]


def test_abs_tolerance_is_one_lsb_at_the_spec_floor():
    """settle_abs_tol: the 0.01 dB change of one LSB of the least full-scale output the pout_fs
    row allows (-3 dBm into 50 ohm: 0.2236 V peak / 63), about 4.1 uV."""
    from dutile import spec as specmod
    p = 1e-3 * 10 ** (specmod.by_id()["pout_fs"]["limit"] / 10)
    lsb = math.sqrt(2 * SPEC.rload * p) / 63
    assert TOL_ABS == pytest.approx(lsb * (10 ** (0.01 / 20) - 1), rel=1e-12)
    assert 3.5e-6 < TOL_ABS < 4.5e-6


def test_periods_counted_from_the_code_change():
    w = _wave(0.1, 0.1, periods=20, t0=0.0)
    assert _check(w)["periods"] == 20
    assert _check(w, t_start=6 * T)["periods"] == 14


def test_short_or_missing_waveform_is_an_error():
    """Fewer than two windows after the code change, or no carrier at a non-zero code: an error,
    never a verdict."""
    with pytest.raises(ValueError, match="no two"):
        _check(_wave(0.1, 0.1, periods=7))
    with pytest.raises(ValueError, match="no two"):
        _check(_wave(0.1, 0.1, periods=12), t_start=6 * T)
    with pytest.raises(ValueError, match="no carrier"):
        _check(_wave(0.0, 0.0), code=3)


# ---- the phase reductions: unequal inputs in both orders ---------------------------------------
def test_weight_phases_against_the_unary_cell():
    wp = post.weight_phases([1, 2, 4, 63], [-50.0, -47.0, -48.0, -44.0], 2)
    assert wp == {1: pytest.approx(-2.0), 2: pytest.approx(1.0)}
    # wrapped across +-180 deg
    wp = post.weight_phases([1, 2, 4], [179.0, -179.0, -178.0], 2)
    assert wp[1] == pytest.approx(-3.0) and wp[2] == pytest.approx(-1.0)
    with pytest.raises(ValueError, match="not characterised"):
        post.weight_phases([1, 4, 63], [0.0, 0.0, 0.0], 2)


@pytest.mark.parametrize("order", [1, -1])
def test_weight_phase_worst_is_the_largest_magnitude(order):
    """A lag and a lead of unequal size, in both orders: the larger magnitude is judged (a min
    for max, or a signed max, would give 0.5 or -0.5)."""
    items = [(1, -1.5), (2, 0.5)][::order]
    assert post.weight_phase_worst(dict(items)) == pytest.approx(1.5)
    items = [(1, 0.5), (2, -1.5)][::order]
    assert post.weight_phase_worst(dict(items)) == pytest.approx(1.5)
    for bad in ({}, {1: float("nan")}):
        with pytest.raises(ValueError):
            post.weight_phase_worst(bad)


def _corner(wp, drift_ph, periods=20):
    """A post-layout corner as runner.summarise leaves it (codes 0 1 2 4 63)."""
    codes = {0: {"amp": 5e-5, "phase": 0.0}, 1: {"amp": 1e-3, "phase": wp[0]},
             2: {"amp": 2e-3, "phase": wp[1]}, 4: {"amp": 4e-3, "phase": 0.0},
             63: {"amp": 6e-2, "phase": drift_ph}}
    for c in codes.values():
        c["settle"] = {"periods": periods, "settled": True}
    sm = {"weight_phase": {"1": wp[0], "2": wp[1]}, "weight_phase_worst": post.weight_phase_worst(
        {1: wp[0], 2: wp[1]}), "unary_drift": abs(drift_ph)}
    return {"codes": codes, "summary": sm}


@pytest.mark.parametrize("bad", ["weight_lag", "weight_lead", "drift"])
def test_phase_table_one_corner_past_its_limit(bad):
    """The post-layout phase table over three corners: all just inside pass; one corner just
    past one bench limit (a lag, a lead, or the drift) fails the verdict while the others pass;
    a corner without its settle record is an error."""
    from dutile.characterise import postlayout as pl
    from dutile import spec as specmod
    lw, ld = specmod.bench_limit("weight_phase"), specmod.bench_limit("unary_drift")
    ok = {"tt": _corner((-0.99 * lw, 0.99 * lw), 0.99 * ld)}
    ok["ff"], ok["ss"] = _corner((0.5, -0.5), 1.0), _corner((0.0, 0.2), 0.3)
    ext = {"corners": dict(ok)}
    table, good = pl.phase_table(SPEC, {"corners": {}}, ext, {})
    assert good, table
    wp, dr = {"weight_lag": ((-1.01 * lw, 0.0), 0.5), "weight_lead": ((0.0, 1.01 * lw), 0.5),
              "drift": ((0.0, 0.0), 1.01 * ld)}[bad]
    ext["corners"]["ff"] = _corner(wp, dr)
    table, good = pl.phase_table(SPEC, {"corners": {}}, ext, {})
    assert not good and "FAIL" in table
    ext["corners"]["ff"] = _corner((0.0, 0.0), 0.5)
    del ext["corners"]["ff"]["codes"][4]["settle"]
    with pytest.raises(RuntimeError, match="settle record"):
        pl.phase_table(SPEC, {"corners": {}}, ext, {})


@pytest.mark.parametrize("order", [1, -1])
def test_unary_drift_is_max_minus_min(order):
    codes = [1, 2, 4, 8, 32, 63][::order]
    ph = [-90.0, -80.0, -50.0, -48.5, -47.0, -46.0][::order]   # binary codes far off: not counted
    assert post.unary_drift(codes, ph, 2) == pytest.approx(4.0)
    assert post.unary_codes(codes, 2) == [4, 8, 32, 63]
    with pytest.raises(ValueError, match="two needed"):
        post.unary_drift([1, 2, 4], [0.0, 1.0, 2.0], 2)


# ---- the count bound: a deck that cannot settle in its count fails loudly ------------------------
def test_unsettled_code_fails_loudly(tmp_path, monkeypatch):
    """With the count bound at the first check (12 periods), code 63 of the schematic array at
    tt is not settled (it needs more than 12 periods from the operating point): the runner
    raises Unsettled naming the code, and returns no figure."""
    import shutil
    from pathlib import Path
    monkeypatch.setattr(benches, "SETTLE_MAX", benches.SETTLE_MIN)
    root = tmp_path / "root"
    root.mkdir()
    shutil.copy(Path(__file__).parent / "cases" / "balun_2p5G_n6m4_extracted.json",
                root / "balun_cache_2.5G_50ohm.json")
    with pytest.raises(runner.Unsettled, match="code 63 .* not settled in 12 LO periods"):
        runner.characterise(SPEC, tmp_path / "w", corners=[kit.Corner()], codes=[63], sp_codes=[],
                            jobs=1, build_root=root)


@pytest.mark.parametrize("pos", [0, 2])
def test_unary_drift_refuses_a_nan_phase(pos):
    """A NaN phase among the unary codes (first or last) is an error, never skipped by the
    max - min."""
    ph = [-48.0, -47.0, -46.0]
    ph[pos] = float("nan")
    with pytest.raises(ValueError, match="not all finite"):
        post.unary_drift([4, 32, 63], ph, 2)
