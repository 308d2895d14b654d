"""Post-layout characterisation of the N = 6 array (issue 8, "After extraction";
dutile/characterise/postlayout.py, docs/postlayout.md).

Short form: the array with its merged stdcell decoder is built (tests/chain.py _build_array), Magic extracts
it, the extracted view must keep the schematic's name and port order, every switch transistor must
match the schematic (a planted mis-size in the extraction is refused), ngspice must find the
operating point (no floating node) with the schematic's bias.  The balun is the product's
(tests/chain.py _product_balun: the balun stage against the session's extracted array; its key must be
the committed design's).  At tt, ff and ss on tests/chain.py CI_CODES (1 2 4 32 63) both views run
through the same settled benches (tests/chain.py _tile_runs): the extracted view must still steer
(amplitude rising with code) and every code must settle; the shift against the schematic is
printed.  The per-weight phase and unary-drift benches and every spec row (pout_fs, idd of the
whole tile, inl, dnl, ampm, hd2, s22, imbalance, phase_err) are asserted against their limits at
each corner.  Each is its own test; the rows the extracted tile fails are rows of the unmet list
(spec/unmet.yaml) and expected failures through it alone (tests/unmet.py); a listed row that
passes fails CI until it leaves the list.
Long form (@long): the postlayout stage's run on the specification's short code list
(runner.SHORT_CODES) at the default corner set, spec-checked."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from dutile import kit, spec as specmod
from dutile.array import netlist as an
from dutile.characterise import postlayout as pl
from dutile.characterise import runner
from dutile.params import make_spec
from tests.unmet import unmet

SPEC = make_spec(6)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, array_n6):
    w = tmp_path_factory.mktemp("postlayout")
    # the array stage's own extraction (flow.extracted_view) of the test session's shared build:
    # Magic netlist + drop-in view
    _, out, r = array_n6
    pex = out / "pex" / "magic" / f"{r['top']}_pex.spice"
    view = out / r["extracted_view"]
    info = json.loads(view.with_suffix(".json").read_text())
    return w, pex, view.read_text(), info


def test_view_is_a_drop_in(extracted):
    w, pex, text, info = extracted
    sch = an.generate(SPEC)
    m = re.search(rf"^\.subckt {sch.top} (.*)$", text, re.M)
    assert m and m.group(1).split() == sch.ports          # same name, same port order
    print(json.dumps({k: v for k, v in info.items() if k != "ports"}, default=float))
    # every transistor of every switch weight matched to the schematic's (count per weight)
    sw = pl._schematic_switches(SPEC)
    assert info["switch_match"] == {k: len(v) for k, v in sw.items()}
    assert info["switches"] == SPEC.n_unary + SPEC.lsb
    assert info["c_total_f"] > 0.5e-12                     # the routing capacitance is there
    # the dummy ring's transistors with all four terminals on one net are dropped (they carry no
    # current); no MOS of the view has its four terminals on one net, and the rest stay
    assert info["shorted_mos_dropped"] > 0
    # the unit cells' fingers are merged into one instance per transistor (m = the fingers)
    assert info["fingers_merged"] > 0 and any(" m=4" in l for l in text.splitlines())
    mos = [l.split() for l in text.splitlines() if l.startswith("x") and " sg13_lv_" in l]
    assert mos and all(len(set(f[1:5])) > 1 for f in mos)
    # the static-latch bench view finds the renamed latch gates (8 per switch weight)
    from dutile.characterise import benches
    st = benches.static_latch_view(text)
    assert sum(a != b for a, b in zip(text.splitlines(), st.splitlines())) == 8 * len(sw)


def test_planted_switch_misize_refused(extracted):
    """A real edit of the extracted netlist: one switch transistor of the weight-4 cell at 1.5x
    width.  The graph match must refuse it (the view is not the schematic's circuit)."""
    w, pex, text, info = extracted
    t = pex.read_text()
    cells = pl.parse(t)
    sw = next(k for k in cells if k.startswith("dutile_sw_") and k.endswith(f"_w{SPEC.unary_weight}"))
    # the device cell of that switch's S-connected transistors (MSP/MSN/MSD: drain/source on S)
    inst = next(x for x in cells[sw]["x"] if "S" in x[1])
    cell = inst[2]
    blk = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", t, re.M | re.S)
    w0 = re.search(r"w=([0-9.]+)u", blk.group(0)).group(1)
    bad = t[:blk.start()] + blk.group(0).replace(f"w={w0}u", f"w={float(w0) * 1.5:g}u", 1) + t[blk.end():]
    with pytest.raises(ValueError, match="differs from the schematic"):
        pl.sim_view(SPEC, bad)


def test_operating_point_matches_schematic(extracted, tmp_path):
    w, pex, text, info = extracted
    e = pl.op_check(SPEC, text, tmp_path / "ext")
    s = pl.op_check(SPEC, an.generate(SPEC).text, tmp_path / "sch")
    print("op extracted", e, "schematic", s)
    assert e["ok"] and s["ok"]                             # no floating node, ngspice converges
    assert abs(e["i_vdd"] / s["i_vdd"] - 1) < 0.005        # same DC currents (C only)
    assert abs(e["v"]["iref"] - s["v"]["iref"]) < 2e-3


# ---- the balun the CI benches use is the product's ---------------------------------------------
def test_ci_balun_is_the_committed_design(product_balun):
    """The balun stage of the test session (tests/chain.py _product_balun) computed, from this tree and
    the session's extracted array, the key of the committed design (tests/cases/
    balun_2p5G_n6m4_extracted.json, the balun stage's cache of `make`): so it took those values,
    and they are what `make` designs on this tree.  A key that differs means the committed
    design is stale (the array, the spiral models, the kit facts or the balun sources changed):
    re-run `make` and commit build/balun_cache_2.5G_50ohm.json in its place."""
    from tests.chain import BALUN_CASE
    root, info, key = product_balun
    case = json.loads(BALUN_CASE.read_text())
    built = json.loads((root / SPEC.name / "balun" / "balun.json").read_text())
    print(f"balun stage key {key}, committed {case['key']}; stage: {info.get('drc')}; {info.get('lvs')}")
    assert key == case["key"], (f"{BALUN_CASE.name} is not the balun this tree builds (key {case['key']}, "
                                f"this tree {key}): re-run make and commit its balun cache")
    assert built["params"]["caps"] == case["params"]["caps"]
    assert (built["params"]["RtP"], built["params"]["RtN"]) == (case["params"]["RtP"], case["params"]["RtN"])
    assert info["drc_clean"] and info["lvs_match"]


# Codes of the CI benches (tests/chain.py CI_CODES): each binary cell alone (1, 2), one unary cell
# alone (4), mid and full scale (32, 63); the per-weight phase bench reads 1 and 2 against 4, the
# unary-drift bench 4 .. 63 (spec/spec.yaml benches weight_phase, unary_drift; issue 14).
CORNERS = {"tt": "tt-typ-typ", "ff": "ff-bcs-bcs", "ss": "ss-wcs-wcs"}


@pytest.fixture(scope="module")
def tt3(tile_runs):
    """Both views at tt from the CI benches (tests/chain.py _tile_runs)."""
    return tile_runs["ext"]["corners"]["tt-typ-typ"], tile_runs["sch"]["corners"]["tt-typ-typ"]


def test_tt_short_codes(tt3, tile_runs):
    """Both views simulated at tt on the CI codes: the extracted view runs through the same
    benches (transient, sp in the static-latch view, balun rows) and gives a signal at every
    code; the shift against the schematic is printed (docs/postlayout.md has the table)."""
    import math
    from tests.chain import CI_CODES
    e, s = tt3
    assert sorted(e["codes"]) == CI_CODES
    for c in CI_CODES:
        da = 20 * math.log10(e["codes"][c]["amp"] / s["codes"][c]["amp"])
        dp = e["codes"][c]["phase"] - s["codes"][c]["phase"]
        print(f"code {c}: extracted {e['codes'][c]['pout_dbm']:.2f} dBm vs schematic "
              f"{s['codes'][c]['pout_dbm']:.2f} (dA {da:+.2f} dB, dphase {dp:+.1f} deg), idd "
              f"{e['codes'][c]['idd'] * 1e3:.3f} mA (sch {s['codes'][c]['idd'] * 1e3:.3f})")
    print("extracted", {k: v for k, v in e["summary"].items() if not isinstance(v, list)})
    print("schematic", {k: v for k, v in s["summary"].items() if not isinstance(v, list)})
    print("timing", tile_runs["ext"]["timing"], tile_runs["sch"]["timing"])
    for cn in CORNERS.values():
        d = tile_runs["ext"]["corners"][cn]
        amps = [d["codes"][c]["amp"] for c in CI_CODES]
        assert all(b > a for a, b in zip(amps, amps[1:])), cn    # the code still steers the output
        assert d["summary"]["s22_worst"] < 0


# ---- issue 14: settled benches, per-weight phase, unary drift (every corner) ------------------
def test_every_code_settled(tile_runs):
    """Each code of the extracted benches ran until its last two 4-period windows agreed
    (runner raises Unsettled otherwise); the periods each code needed are printed."""
    from dutile.characterise import benches
    from tests.chain import CI_CODES
    ext = tile_runs["ext"]
    assert set(ext["corners"]) == set(CORNERS.values())
    for cn in ext["corners"]:
        d = ext["corners"][cn]
        per = {c: f["settle"]["periods"] for c, f in d["codes"].items()}
        print(cn, "periods per code:", per)
        assert set(per) == set(CI_CODES)
        assert all(f["settle"]["settled"] for f in d["codes"].values())
        assert max(per.values()) <= benches.SETTLE_MAX


@pytest.mark.parametrize("corner", [pytest.param(c, marks=unmet(f"tile.postlayout.weight_phase.{c}"), id=c)
                                    for c in CORNERS])
def test_weight_phase_after_extraction(tile_runs, corner):
    """Each binary cell alone (codes 1, 2) against one unary cell alone (code 4), extracted
    view: within the bench limit weight_phase (spec/spec.yaml)."""
    sm = tile_runs["ext"]["corners"][CORNERS[corner]]["summary"]
    lim = specmod.bench_limit("weight_phase")
    print(f"{corner}: binary cell phase against the unary cell (deg): {sm['weight_phase']}; limit {lim}")
    assert sm["weight_phase_worst"] <= lim


@pytest.mark.parametrize("corner", [pytest.param(c, marks=unmet(f"tile.postlayout.unary_drift.{c}"), id=c)
                                    for c in CORNERS])
def test_unary_drift_after_extraction(tile_runs, corner):
    """Phase max - min over codes 4, 32, 63 (one unary cell to full scale), extracted view:
    within the bench limit unary_drift (spec/spec.yaml)."""
    d = tile_runs["ext"]["corners"][CORNERS[corner]]
    lim = specmod.bench_limit("unary_drift")
    print(f"{corner}: phase per code {({c: round(f['phase'], 2) for c, f in d['codes'].items()})}; "
          f"drift {d['summary']['unary_drift']:.2f} deg, limit {lim}")
    assert d["summary"]["unary_drift"] <= lim


# every spec row at every corner of the default set, extracted array with the product's balun:
# each figure its own test; a figure of the unmet list (spec/unmet.yaml) is an expected failure
# through that list only
ROWS = [("pout_fs", "pout_fs"), ("idd", "idd_tile_max"), ("inl", "inl"), ("dnl", "dnl"), ("ampm", "ampm"),
        ("hd2", "hd2_worst"), ("s22", "s22_worst"), ("imbalance", "imb_balun"), ("phase_err", "phase_err_balun")]


@pytest.mark.parametrize("fig,key,corner", [pytest.param(f, k, c, marks=unmet(f"tile.postlayout.{f}.{c}"),
                                                         id=f"{f}-{c}")
                                            for f, k in ROWS for c in CORNERS])
def test_spec_row_after_extraction(tile_runs, fig, key, corner):
    """The row's value at the corner within the limit (for INL and DNL the corner value; their
    Monte Carlo terms: test_monte_carlo_rows_after_extraction)."""
    e = tile_runs["ext"]["corners"][CORNERS[corner]]
    s = tile_runs["sch"]["corners"][CORNERS[corner]]
    row = specmod.by_id()[fig]
    v = e["summary"][key]
    print(f"{fig} extracted at {corner}: {v:.4g} {row['unit']} (schematic {s['summary'][key]:.4g}) "
          f"over codes {sorted(e['codes'])}; limit {row['limit']}; margin {specmod.margin(row, v):+.4g}")
    assert specmod.margin(row, v) >= 0


@pytest.mark.parametrize("fig", [pytest.param(f, marks=unmet("n6m4.postlayout.mismatch"), id=f)
                                 for f, _ in ROWS if specmod.by_id()[f]["monte_carlo"]])
def test_monte_carlo_rows_after_extraction(tile_runs, fig):
    """A row that names Monte Carlo (INL, DNL) is judged on its Monte Carlo runs too; after
    extraction there are none (the extracted Monte Carlo is the not-built row
    n6m4.postlayout.mismatch), so the row cannot pass there, whatever its corner values."""
    runs = tile_runs["ext"]["mc"]["runs"]
    print(f"{fig} after extraction: {len(runs)} Monte Carlo runs")
    assert runs, f"{fig} after extraction: no Monte Carlo (the row needs it)"


# ---- long form: the postlayout stage's run on the specification's short code list -------------
@pytest.fixture(scope="module")
def long_run(product_balun, array_n6, tmp_path_factory):
    """The postlayout stage's run (dutile.characterise.postlayout.run) on the session's build
    root (the product's balun), the default corner set on runner.SHORT_CODES."""
    root, _, _ = product_balun
    spec, aout, r = array_n6
    out = tmp_path_factory.mktemp("postlayout_long")
    res = pl.run(SPEC, out, root, corners=SPEC.corners, codes=runner.SHORT_CODES, jobs=4,
                 gds=aout / r["gds"])
    print((out / "postlayout.md").read_text())
    return json.loads((out / "results.json").read_text())["figures"], res


@pytest.mark.long
@pytest.mark.parametrize("bench,corner", [
    pytest.param(b, c, marks=unmet(f"tile.postlayout.{b}.{c}"), id=f"{b}-{c}")
    for b in ("weight_phase", "unary_drift") for c in CORNERS])
def test_long_phase_benches(long_run, bench, corner):
    """The per-weight phase and unary-drift benches (spec/spec.yaml benches) after extraction at
    each corner of the default set, on the specification's short code list."""
    _, res = long_run
    full = json.loads((res["out"] / "results_full.json").read_text())["extracted"]
    sm = full["corners"][CORNERS[corner]]["summary"]
    v = sm["weight_phase_worst"] if bench == "weight_phase" else sm["unary_drift"]
    lim = specmod.bench_limit(bench)
    print(f"{bench} at {corner}: {v:.3f} deg, limit {lim}")
    assert v <= lim


@pytest.mark.long
@pytest.mark.parametrize("fig,corner", [
    pytest.param(f, c, marks=unmet(f"tile.postlayout.{f}.{c}"), id=f"{f}-{c}")
    for f, _ in ROWS for c in CORNERS])
def test_long_default_corners(long_run, fig, corner):
    """Every spec row after extraction at each corner of the default set."""
    figs, _ = long_run
    row = specmod.by_id()[fig]
    v = float(figs[fig]["corners"][CORNERS[corner]])
    print(f"{fig} at {corner}: {v:.4g} {row['unit']}, limit {row['limit']}")
    assert specmod.margin(row, v) >= 0
