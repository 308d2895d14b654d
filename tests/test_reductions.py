"""Every worst, least or greatest value that is judged or reported, on unequal inputs in both
orders: each test feeds [a, b] and [b, a] (a != b) and asserts the expected extreme by value, so
that a min for a max (or a max for a min, or a reduction that takes the first or the last item)
fails.  Inputs are synthetic dicts shaped as the real ones; nothing is simulated.

Covered here: dutile.characterise.runner (summarise: idd_max, hd2_worst, s22_worst and the
in-situ balun worsts; results_json's Monte Carlo worst; decoder_figures: max_err_lsb,
idd_decoder_max), dutile.characterise.post (extreme, inl_max, dnl_max, AM-PM max - min),
dutile.characterise.stage (the datasheet's Monte Carlo worst), dutile.switch.stage (least margin,
greatest phase difference, delay spread, and the datasheet row that judges them),
dutile.balun.flow (worst corner), dutile.hand (corner worsts, the headroom sweep's edge),
dutile.array.skew (per-cell skew, gate spread), dutile.unitcell.stage (current error, compliance,
VX, Rout).  weight_phase_worst and unary_drift have theirs in tests/test_settle.py."""
from __future__ import annotations

import math

import pytest

from dutile.characterise import post, runner
from dutile.params import make_spec

SPEC = make_spec(6)
NAN = float("nan")
ORDERS = [pytest.param(1, id="ab"), pytest.param(-1, id="ba")]


def _o(seq, order):
    return list(seq)[::order]


# ---- post.extreme: the reduction the characterisation uses ------------------------------------
@pytest.mark.parametrize("order", ORDERS)
def test_extreme_both_senses(order):
    assert post.extreme(_o([1.5, -2.0], order), "max", "x") == 1.5
    assert post.extreme(_o([1.5, -2.0], order), "min", "x") == -2.0


@pytest.mark.parametrize("pos", [0, 1, 2])
def test_extreme_refuses_a_nan_anywhere(pos):
    v = [1.0, 2.0, 3.0]
    v[pos] = NAN
    for sense in ("max", "min"):
        with pytest.raises(ValueError, match="not finite"):
            post.extreme(v, sense, "figure x")
    with pytest.raises(ValueError, match="no value"):
        post.extreme([], "max", "figure x")


# ---- post.linearity and post.ampm --------------------------------------------------------------
# INL deviations orthogonal to 1 and to the code (sum e = 0, sum c e = 0 for c = 0..4), so the
# best-fit line is amplitude = LSB * code exactly and INL = K * E (LSB).  max |INL| = 0.5 at a
# positive deviation; the signed max of -E is 0.4, the least |INL| 0.
E = [5.0, -4.0, -4.0, 0.0, 3.0]
K = 0.1
LSB = 1e-3


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_and_dnl_max_consecutive(order, sign):
    codes = [0, 1, 2, 3, 4]
    amps = [LSB * (c + sign * K * e) for c, e in zip(codes, E)]
    lin = post.linearity(_o(codes, order), _o(amps, order))
    assert lin["inl_max"] == pytest.approx(0.5)
    # DNL = K * diff(E) = (-0.9, 0, 0.4, 0.3) (times sign): max |DNL| 0.9
    assert lin["dnl_max"] == pytest.approx(0.9)
    assert "dnl_partial" not in lin


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("sign", [1, -1])
def test_dnl_step_max_on_a_code_subset(order, sign):
    """Codes 0, 2, 4, 6, 8 (steps of 2: the step-error path): INL = K * E, step error =
    K * diff(E) / 2, max 0.45."""
    codes = [0, 2, 4, 6, 8]
    amps = [LSB * (c + sign * K * e) for c, e in zip(codes, E)]
    lin = post.linearity(_o(codes, order), _o(amps, order))
    assert lin["inl_max"] == pytest.approx(0.5)
    assert lin["dnl_max"] == pytest.approx(0.45)
    assert lin["dnl_partial"] is True


@pytest.mark.parametrize("order", ORDERS)
def test_ampm_is_max_minus_min_over_nonzero_codes(order):
    """Phases -40, -38, -43 deg at codes 1, 32, 63 (code 0, no carrier, at +100 is not counted):
    5 deg; min - max would give -5, a first-minus-last 3 or 2."""
    codes = [0, 1, 32, 63]
    ph = [100.0, -40.0, -38.0, -43.0]
    assert post.ampm(_o(codes, order), _o(ph, order)) == pytest.approx(5.0)
    # across the +-180 deg cut: 178, -179 (= 181), 179 -> 3 deg
    assert post.ampm(_o([1, 2, 3], order), _o([178.0, -179.0, 179.0], order)) == pytest.approx(3.0)


# ---- runner.summarise ---------------------------------------------------------------------------
def _code(amp, phase, idd, hd2):
    return {"amp": amp, "phase": phase, "idd": idd, "hd2_dbc": hd2, "pout_dbm": -2.0, "ilo": 1e-4,
            "vmin_p": 0.9, "vmin_n": 0.9}


def _corner(idd, hd2, s22, imb=(0.1, -0.3), perr=(2.0, -5.0)):
    """A corner as runner.characterise leaves it before summarise: codes 0, 32, 63 (full) with
    idd and hd2 at codes 32 and 63 from the pairs given, code 0 with a larger hd2 (no carrier:
    not counted) and the least idd; sp at codes 32 and 63 with S22 and in-situ balance."""
    codes = {0: _code(2e-6, 0.0, 4.0e-3, 10.0),
             32: _code(32 * LSB, -40.0, idd[0], hd2[0]),
             63: _code(63 * LSB, -41.0, idd[1], hd2[1])}
    sp = {"32": {"hi": {"s22_db": s22[0], "imb_db": imb[0], "phase_err": perr[0]}},
          "63": {"hi": {"s22_db": s22[1], "imb_db": imb[1], "phase_err": perr[1]}}}
    return {"codes": codes, "sp": sp}


@pytest.mark.parametrize("order", ORDERS)
def test_summarise_worsts(order):
    s = runner.summarise(SPEC, _corner(_o([5.2e-3, 5.6e-3], order), _o([-30.0, -24.0], order),
                                       _o([-14.0, -11.0], order), _o([0.1, -0.3], order),
                                       _o([2.0, -5.0], order)))
    assert s["idd_max"] == pytest.approx(5.6)          # mA: the greater of the two codes
    assert s["hd2_worst"] == pytest.approx(-24.0)      # the greater (worse) HD2, code 0 not counted
    assert s["s22_worst"] == pytest.approx(-11.0)      # the greater (worse) S22
    assert s["imb_cd_worst"] == pytest.approx(0.3)     # the greater magnitude
    assert s["phase_err_cd_worst"] == pytest.approx(5.0)


@pytest.mark.parametrize("pos", [0, 1])
def test_summarise_refuses_a_nan_supply_current(pos):
    idd = [5.2e-3, 5.6e-3]
    idd[pos] = NAN
    with pytest.raises(ValueError, match="supply current over codes: 1 of 3 values not finite"):
        runner.summarise(SPEC, _corner(idd, [-30.0, -24.0], [-14.0, -11.0]))


# ---- runner.results_json: the Monte Carlo worst, the tile supply ----------------------------------
def _runs(inl, dnl, ampm):
    return [{"run": i, "seed": runner.MC_SEED0 + i, "inl": a, "dnl": b, "ampm": c}
            for i, (a, b, c) in enumerate(zip(inl, dnl, ampm))]


def _res(runs, tile=(5.9,)):
    sm = {"idd_max": 5.5, "inl": 0.1, "dnl": 0.1, "ampm": 1.0}
    if tile:
        sm["idd_tile_max"] = tile[0]
    return {"corners": {"tt-typ-typ": {"summary": sm}},
            "mc": {"runs": runs, "corner": "tt-typ-typ", "codes": [0, 1, 3, 4, 32, 63]}}


@pytest.mark.parametrize("order", ORDERS)
def test_mc_worst_is_the_greatest_run(order):
    runs = _runs(_o([0.2, 0.45], order), _o([0.3, 0.1], order), _o([2.5, 1.5], order))
    f = runner.results_json(SPEC, _res(runs))["figures"]
    assert f["inl"]["mc"]["worst"] == pytest.approx(0.45)
    assert f["dnl"]["mc"]["worst"] == pytest.approx(0.3)
    assert f["ampm"]["mc"]["worst"] == pytest.approx(2.5)
    assert f["inl"]["mc"]["mean"] == pytest.approx(0.325) and f["inl"]["mc"]["n"] == 2
    assert f["inl"]["mc"]["sigma"] == pytest.approx(math.sqrt(2) * 0.125)


def test_mc_single_run_has_no_sigma():
    """One run has no spread: sigma is left out (spec-check shows no 3-sigma), never 0."""
    f = runner.results_json(SPEC, _res(_runs([0.2], [0.1], [1.0])))["figures"]
    assert "sigma" not in f["inl"]["mc"] and f["inl"]["mc"]["worst"] == 0.2


@pytest.mark.parametrize("pos", [0, 1])
def test_mc_worst_refuses_a_nan_run(pos):
    inl = [0.2, 0.3]
    inl[pos] = NAN
    with pytest.raises(ValueError, match="Monte Carlo inl"):
        runner.results_json(SPEC, _res(_runs(inl, [0.1, 0.1], [1.0, 1.0])))


@pytest.mark.parametrize("order", ORDERS)
def test_mc_stats_in_the_datasheet(order):
    """characterise.stage's datasheet quotes the same worst (runner.mc_stats)."""
    m = runner.mc_stats(_runs(_o([0.2, 0.45], order), [0.1, 0.1], [1.0, 1.0]), "inl")
    assert m["worst"] == pytest.approx(0.45) and m["mean"] == pytest.approx(0.325)


# ---- runner.decoder_figures ------------------------------------------------------------------------
def _dec_rows(errs, idds):
    codes = [63, 31, 1, 48]
    return [{"code": c, "amp": LSB * (c + e), "idd_decoder": i} for c, e, i in zip(codes, errs, idds)]


@pytest.mark.parametrize("order", ORDERS)
def test_decoder_worst_error_and_supply(order):
    """Errors (LSB) chosen orthogonal to the codes (sum c e = 0: the line through the origin stays
    LSB exactly): -0.3 at 63, +0.6 at 31, ... max |error| 0.6; decoder supply max 0.31 mA."""
    errs = [-0.3, 0.6, 0.0, 63 * 0.3 / 48 - 31 * 0.6 / 48]          # sum c e = 0
    idds = [0.25e-3, 0.31e-3, 0.12e-3, 0.2e-3]
    rows = _o(_dec_rows(errs, idds), order)
    red = runner.decoder_figures(rows)
    assert red["lsb_v"] == pytest.approx(LSB)
    assert red["max_err_lsb"] == pytest.approx(0.6)
    assert red["idd_decoder_max"] == pytest.approx(0.31e-3)
    assert {r["code"]: round(r["err_lsb"], 9) for r in rows}[63] == pytest.approx(-0.3)


@pytest.mark.parametrize("pos", [0, 3])
def test_decoder_supply_nan_anywhere_is_an_error(pos):
    idds = [0.25e-3, 0.31e-3, 0.12e-3, 0.2e-3]
    idds[pos] = NAN
    with pytest.raises(ValueError, match="decoder supply"):
        runner.decoder_figures(_dec_rows([0.0, 0.0, 0.0, 0.0], idds))


# ---- dutile.switch.stage ------------------------------------------------------------------------
CN = ["tt-typ-typ", "ff-bcs-bcs", "ss-wcs-wcs"]


@pytest.mark.parametrize("order", ORDERS)
def test_switch_least_margin_greatest_phase_spread(order):
    from dutile.switch import stage
    assert stage.worst_margin(_o(CN[:2], order), _o([0.02, -0.01], order)) == (-0.01, None)
    assert stage.worst_phase_diff(_o(CN[:2], order), _o([10.0, 12.0], order), _o([10.5, 10.8], order)) \
        == (pytest.approx(1.2), None)
    assert stage.spread(_o(CN[:2], order), _o([30e-12, 42e-12], order)) == (pytest.approx(12e-12), None)


@pytest.mark.parametrize("pos", [0, 1, 2])
def test_switch_reductions_name_the_nan_corner(pos):
    from dutile.switch import stage
    m = [0.02, 0.03, 0.04]
    m[pos] = NAN
    assert stage.worst_margin(CN, m) == (None, CN[pos])
    assert stage.worst_phase_diff(CN, m, [0.0, 0.0, 0.0]) == (None, CN[pos])
    assert stage.spread(CN, m) == (None, CN[pos])


def _sw_table(cells, fund=None, phase=None):
    base = {"fund_ratio_act": 1.0, "fund_ratio": 1.0, "i_act": 70e-6, "sym_db": 0.01, "duty": 0.5,
            "cross_min": 0.7, "vs_min_enabled": 0.3, "vs_min_all": 0.28, "dis_fund_p": 1e-5,
            "fund_p": 1e-2, "dis_idd": 70e-6, "delay": 30e-12, "delay_ss": 25e-12,
            "idd_logic": 20e-6, "ilo": 5e-6, "phase_deg": 10.0}
    t = {}
    for k, p in enumerate(cells):
        for j, c in enumerate(CN):
            r = dict(base)
            if fund is not None and k == 0:
                r["fund_ratio_act"] = fund[j]
            if phase is not None:
                r["phase_deg"] = phase[k][j]
            t[(p.name, c)] = r
    return t


def _sw_datasheet(table):
    """switch.stage.datasheet on the default corner set (CN) with a synthetic bench table."""
    from dutile.switch import stage
    from dutile.switch.cell import array_params
    assert [c.name for c in SPEC.corners] == CN
    cells = [array_params(SPEC.iunit, w, SPEC.unary_weight) for w in stage.weights(SPEC)]
    bench = [cells[0], cells[-1]]
    return stage.datasheet(SPEC, cells, bench, table(bench), {}, {"signoff": [], "cells": []})


@pytest.mark.parametrize("order", ORDERS)
def test_switch_datasheet_judges_the_worst_corner(order):
    """The fundamental row (1 +- 0.1): 1.05 and 1.12 at two corners in both orders -> the least
    margin -0.02 and FAIL; 1.05 and 0.98 -> +0.05 pass."""
    md = _sw_datasheet(lambda b: _sw_table(b, fund=_o([1.05, 1.12], order) + [1.0]))
    row = next(l for l in md.splitlines() if "(2/pi) I_tail" in l and "w1" in l.split("|")[1])
    assert row.rstrip().endswith("| FAIL |") and "-0.02" in row
    md = _sw_datasheet(lambda b: _sw_table(b, fund=_o([1.05, 0.98], order) + [1.0]))
    row = next(l for l in md.splitlines() if "(2/pi) I_tail" in l and "w1" in l.split("|")[1])
    assert row.rstrip().endswith("| pass |") and "0.05" in row


@pytest.mark.parametrize("pos", [1, 2])
def test_switch_datasheet_nan_not_first_is_a_fail(pos):
    """A NaN at the second or third corner (Python's min() skipped those) fails the row and
    names the corner; so does a NaN phase in the weight-phase row."""
    fund = [1.0, 1.0, 1.0]
    fund[pos] = NAN
    md = _sw_datasheet(lambda b: _sw_table(b, fund=fund))
    row = next(l for l in md.splitlines() if "(2/pi) I_tail" in l and "w1" in l.split("|")[1])
    assert row.rstrip().endswith("| FAIL |") and f"not a number at {CN[pos]}" in row
    ph = [[10.0, 10.0, 10.0], [10.2, 10.2, 10.2]]
    ph[1][pos] = NAN
    md = _sw_datasheet(lambda b: _sw_table(b, phase=ph))
    row = next(l for l in md.splitlines() if l.startswith("| phase weight 1 vs weight"))
    assert row.rstrip().endswith("| FAIL |") and f"phase not a number at {CN[pos]}" in row


@pytest.mark.parametrize("order", ORDERS)
def test_switch_datasheet_phase_row_takes_the_greatest(order):
    """Weight-1 against unary phase: differences 0.4 and 1.6 deg (limit 1.5) in both orders: FAIL
    at 1.6."""
    ph = [[10.0, 10.0, 10.0], _o([10.4, 11.6], order) + [10.0]]
    md = _sw_datasheet(lambda b: _sw_table(b, phase=ph))
    row = next(l for l in md.splitlines() if l.startswith("| phase weight 1 vs weight"))
    assert "| 1.6 deg |" in row and row.rstrip().endswith("| FAIL |")


# ---- dutile.balun.flow ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", ORDERS)
def test_balun_worst_corner_each_sense(order):
    from dutile.balun import flow
    figs = dict(_o([(("typ", "typ"), {"k": -0.2}), (("wcs", "bcs"), {"k": 0.5})], order))
    # absmax limit 0.4: |0.5| is the worst (margin -0.1)
    c, v, m = flow.worst_corner(figs, "k", "absmax", 0.4)
    assert c == ("wcs", "bcs") and v == 0.5 and m == pytest.approx(-0.1)
    # max limit 0.4: 0.5 worst
    assert flow.worst_corner(figs, "k", "max", 0.4)[0] == ("wcs", "bcs")
    # min limit 0.0: -0.2 worst (margin -0.2)
    c, v, m = flow.worst_corner(figs, "k", "min", 0.0)
    assert c == ("typ", "typ") and m == pytest.approx(-0.2)


@pytest.mark.parametrize("pos", [0, 1])
def test_balun_worst_corner_refuses_nan(pos):
    from dutile.balun import flow
    v = [0.1, 0.2]
    v[pos] = NAN
    figs = {("typ", "typ"): {"k": v[0]}, ("bcs", "bcs"): {"k": v[1]}}
    with pytest.raises(ValueError, match="not a number"):
        flow.worst_corner(figs, "k", "absmax", 0.4)


# ---- dutile.hand --------------------------------------------------------------------------------------
@pytest.mark.parametrize("order", ORDERS)
def test_hand_balun_worsts(order):
    from dutile import hand
    rows = _o([{"cap": "typ", "res": "typ", "pout_dbm": -1.5, "imb_db": 0.1, "phase_err": 2.5, "s22_db": -14.0},
               {"cap": "wcs", "res": "bcs", "pout_dbm": -2.5, "imb_db": 0.3, "phase_err": 1.0, "s22_db": -11.5}],
              order)
    w = hand.balun_worst(rows)
    assert w == {"pout_fs": -2.5, "imbalance": 0.3, "phase_err": 2.5, "s22": -11.5}
    rows[1]["s22_db"] = NAN
    with pytest.raises(ValueError, match="s22_db at cap"):
        hand.balun_worst(rows)


@pytest.mark.parametrize("order", ORDERS)
def test_hand_saturation_edge_any_sweep_order(order):
    """Source voltage 0.40 at the top of the sweep (VD 1.2); saturated (within 20 mV) from
    VD 0.6 up: the least such drain voltage, in an ascending or descending sweep."""
    from dutile import hand
    vd = [0.2, 0.4, 0.6, 0.8, 1.2]
    vs = [0.10, 0.30, 0.385, 0.395, 0.40]
    vs_top, vd_min = hand.saturation_edge(_o(vd, order), _o(vs, order))
    assert vs_top == pytest.approx(0.40) and vd_min == pytest.approx(0.6)


# ---- dutile.array.skew ----------------------------------------------------------------------------------
def _skew_run(tmp_path, delays_ps):
    """Gates of three cells at y = 0, 2000 and 4000 Magic units (10 um apart), two gates each,
    and the bench's echo file with the given delays (ps)."""
    gates = [(f"g{i}", "LO", (50 * (i % 2), 2000 * (i // 2))) for i in range(6)]
    ref = 1.0e-9
    lines = [f"REF {ref:.6e}"] + [f"D {i} {ref + d * 1e-12:.9e}" for i, d in enumerate(delays_ps)]
    (tmp_path / "lo_skew.txt").write_text("\n".join(lines) + "\n")
    return gates


@pytest.mark.parametrize("order", ORDERS)
def test_skew_is_max_minus_min_over_cells(tmp_path, order):
    """Cell means 10, 13, 11 ps (the greatest in the middle), then 11, 13, 10: skew 3 ps, never
    the first-to-last difference (1) or min - max; gate spread over all six gates."""
    from dutile.array import skew
    d = _o([10.0, 13.0, 11.0], order)
    gates = _skew_run(tmp_path, [d[0] - 1, d[0] + 1, d[1] - 0.5, d[1] + 0.5, d[2], d[2]])
    k = skew.summarize(SPEC, gates, tmp_path, 3)
    assert k["delay_ps_per_cell"] == d
    assert k["skew_ps"] == pytest.approx(3.0)
    assert k["gate_spread_ps"] == pytest.approx(4.5 if order == 1 else 13.5 - 10.0)


@pytest.mark.parametrize("order", ORDERS)
def test_skew_spread(order):
    from dutile.array import skew
    assert skew.spread(_o([3.0, 7.5], order), "x") == pytest.approx(4.5)
    with pytest.raises(ValueError, match="not finite"):
        skew.spread(_o([3.0, NAN], order), "x")


# ---- dutile.unitcell.stage ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", ORDERS)
def test_unitcell_current_error_and_extremes(order):
    from dutile.unitcell import stage
    iu = 10e-6
    per = {"tt": dict(_o([(1.1, 10.2e-6), (1.3, 9.7e-6)], order)),
           "ss": dict(_o([(1.1, 9.9e-6), (1.3, 10.1e-6)], order))}
    span, worst = stage.current_error(per, iu, "I")
    assert span["tt"] == (9.7e-6, 10.2e-6)
    assert worst == pytest.approx(0.03)
    assert stage.corner_extreme(dict(_o([("tt", 0.30), ("ss", 0.34)], order)), "max", "x") == 0.34
    assert stage.corner_extreme(dict(_o([("tt", 0.30), ("ss", 0.34)], order)), "min", "x") == 0.30
    with pytest.raises(ValueError, match="not a finite number"):
        stage.corner_extreme(dict(_o([("tt", 0.30), ("ss", NAN)], order)), "max", "x")


def _uc_corner(ivdd, ilo, comp, vx, rout):
    return {"i_vdd": ivdd, "i_lo": ilo, "compliance": comp, "vx": vx, "rout_dc": rout,
            "rout_flo": 1e5, "cout_flo": 1e-15, "vbn": 0.5, "vbc": 0.8}


@pytest.mark.parametrize("order", ORDERS)
def test_unitcell_datasheet_rows_take_the_worst_corner(order):
    """Two corners, each row's bad value at one of them (both orders): the compliance row judges
    the greater, the Rout row the least, the VX row both ends."""
    from dutile.unitcell import stage
    iu = 10e-6
    sz = {"iunit": iu, "src": {"w": 1, "l": 1, "ng": 1}, "cas": {"w": 1, "l": 1, "ng": 1},
          "gmid_src": 10, "gmid_cas": 12, "mismatch_source": {"a": "kit"}}
    rt = stage.rout_target(6)
    a = _uc_corner({1.2: iu}, {1.2: iu}, 0.30, 0.30, 2 * rt)
    b = _uc_corner({1.2: iu}, {1.2: iu}, 0.60, 0.36, 0.5 * rt)
    ch = {"corners": dict(_o([("tt", a), ("ss", b)], order)), "mc": None}
    hand = {"v_tail_ss": 0.5, "src": "test"}
    _, rows = stage.datasheet(sz, ch, None, 6, hand)
    comp = next(r for r in rows if r["figure"].startswith("compliance"))
    assert comp["margin"] == "-0.130 V" and not comp["pass"]            # 0.47 - 0.60
    rr = next(r for r in rows if r["figure"].startswith("Rout DC"))
    assert rr["margin"] == "x0.50" and not rr["pass"]
    vx = next(r for r in rows if r["figure"].startswith("source drain VX"))
    assert vx["margin"] == "-0.010 V" and not vx["pass"]
