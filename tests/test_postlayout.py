"""Post-layout characterisation of the N = 6 array (issue 8, "After extraction";
dutile/characterise/postlayout.py, docs/postlayout.md).

Short form: the array with its merged stdcell decoder is built (dutile.array.flow, no sign-off),
Magic extracts it, the extracted view must keep the schematic's name and port order, every switch
transistor must match the schematic (a planted mis-size in the extraction is refused), ngspice
must find the operating point (no floating node) with the schematic's bias.  At tt on SHORT_CODES
(1 2 4 32 63) both views run through the same settled benches: the extracted view must still steer
(amplitude rising with code) and every code must settle; the shift of amplitude and phase against
the schematic is printed, not asserted.  The per-weight phase and unary-drift benches and the spec
rows at tt (pout_fs, idd of the whole tile, hd2, s22, ampm) are asserted against their limits.
Long form (@long): the default corner set on the specification's short code list
(runner.SHORT_CODES), spec-checked.
Each spec row is its own test; the rows the extracted tile fails are rows of the unmet list
(spec/unmet.yaml) and expected failures through it alone (tests/unmet.py); a listed row that
passes fails CI until it leaves the list."""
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


def _tile_root(root: Path) -> Path:
    """A build root holding only the balun the balun stage centred against the extracted array
    (tests/cases/balun_2p5G_n6m4_extracted.json), where the benches look for it
    (characterise.benches.balun_view): the tile's balun, and never a local build/."""
    root.mkdir(parents=True)
    shutil.copy(Path(__file__).parent / "cases" / "balun_2p5G_n6m4_extracted.json",
                root / "balun_cache_2.5G_50ohm.json")
    return root


# Codes of the short post-layout benches: each binary cell alone (1, 2), one unary cell alone
# (4), mid and full scale (32, 63); the per-weight phase bench reads 1 and 2 against 4, the
# unary-drift bench 4 .. 63 (spec/spec.yaml benches weight_phase, unary_drift; issue 14).
SHORT_CODES = [1, 2, 4, 32, 63]
CORNERS = {"tt": "tt-typ-typ", "ff": "ff-bcs-bcs", "ss": "ss-wcs-wcs"}


@pytest.fixture(scope="module")
def ext3(extracted):
    """The extracted array with the balun the balun stage centres against it
    (tests/cases/balun_2p5G_n6m4_extracted.json, written by the balun stage of `make` at
    8c02938: post-layout values + extraction overlay) at tt on SHORT_CODES, settled benches
    (each code until two consecutive 4-period windows agree), S22 at full code.  ff and ss are
    the long form's (one extracted code costs ~100-300 CPU-s settled; the three corners were
    ~50 min of the 2-core CI hour).  The build root is the test's own, so a local build/ never
    changes the figures."""
    w, pex, text, info = extracted
    root = _tile_root(w / "build_root")
    res = runner.characterise(SPEC, w / "ext", array_text=text, corners=[kit.Corner()],
                              codes=SHORT_CODES, sp_codes=[63], mc_runs=0, jobs=2, build_root=root)
    return res, root


@pytest.fixture(scope="module")
def tt3(ext3, extracted, array_n6):
    """The tile at tt: the extracted array of ext3 and the schematic array through the same
    benches and balun.  The supply row is the whole tile's: the routed decoder of the test
    session's array build at transistor level (characterise.stage.decoder_supply, as the postlayout stage
    adds it) on top of the array, bias and balun."""
    from dutile.characterise.stage import decoder_supply
    w, pex, text, info = extracted
    ext, root = ext3
    (root / SPEC.name).mkdir(exist_ok=True)
    if not (root / SPEC.name / "decoder").exists():
        (root / SPEC.name / "decoder").symlink_to(array_n6[1] / "decoder")
    tt = {"corners": {"tt-typ-typ": ext["corners"]["tt-typ-typ"]}}
    # the decoder bench is one ngspice run: it runs beside the schematic decks, not after them
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_sch = ex.submit(runner.characterise, SPEC, w / "sch", corners=[kit.Corner()], codes=SHORT_CODES,
                          sp_codes=[63], mc_runs=0, jobs=2, build_root=root)
        f_dec = ex.submit(decoder_supply, SPEC, tt, w / "dec", root, [kit.Corner()])
        sch, dec = f_sch.result(), f_dec.result()
    assert "idd_decoder" in ext["corners"]["tt-typ-typ"]["summary"], "the routed decoder's supply was not added"
    e, s = ext["corners"]["tt-typ-typ"], sch["corners"]["tt-typ-typ"]
    s["summary"]["idd_decoder"] = e["summary"]["idd_decoder"]
    s["summary"]["idd_tile_max"] = s["summary"]["idd_max"] + s["summary"]["idd_decoder"]
    return e, s


def test_tt_short_codes(tt3):
    """Both views simulated at tt on SHORT_CODES: the extracted view runs through the same
    benches (transient, sp in the static-latch view, balun rows) and gives a signal at every
    code; the shift against the schematic is printed (docs/postlayout.md has the table)."""
    import math
    e, s = tt3
    for c in SHORT_CODES:
        da = 20 * math.log10(e["codes"][c]["amp"] / s["codes"][c]["amp"])
        dp = e["codes"][c]["phase"] - s["codes"][c]["phase"]
        print(f"code {c}: extracted {e['codes'][c]['pout_dbm']:.2f} dBm vs schematic "
              f"{s['codes'][c]['pout_dbm']:.2f} (dA {da:+.2f} dB, dphase {dp:+.1f} deg), idd "
              f"{e['codes'][c]['idd'] * 1e3:.3f} mA (sch {s['codes'][c]['idd'] * 1e3:.3f})")
    print("extracted", {k: v for k, v in e["summary"].items() if not isinstance(v, list)})
    print("schematic", {k: v for k, v in s["summary"].items() if not isinstance(v, list)})
    for d in (e, s):
        amps = [d["codes"][c]["amp"] for c in SHORT_CODES]
        assert all(b > a for a, b in zip(amps, amps[1:]))    # the code still steers the output
    assert e["summary"]["s22_worst"] < 0


# ---- issue 14: settled benches, per-weight phase, unary drift (tt; ff and ss: long form) -----
def test_every_code_settled(ext3):
    """Each code of the extracted benches ran until its last two 4-period windows agreed
    (runner raises Unsettled otherwise); the periods each code needed are printed."""
    from dutile.characterise import benches
    ext, _ = ext3
    for cn in ext["corners"]:
        d = ext["corners"][cn]
        per = {c: f["settle"]["periods"] for c, f in d["codes"].items()}
        print(cn, "periods per code:", per)
        assert set(per) == set(SHORT_CODES)
        assert all(f["settle"]["settled"] for f in d["codes"].values())
        assert max(per.values()) <= benches.SETTLE_MAX


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=unmet("tile.postlayout.weight_phase.tt"), id="tt")])
def test_weight_phase_after_extraction(ext3, corner):
    """Each binary cell alone (codes 1, 2) against one unary cell alone (code 4), extracted
    view: within the bench limit weight_phase (spec/spec.yaml)."""
    ext, _ = ext3
    sm = ext["corners"][CORNERS[corner]]["summary"]
    lim = specmod.bench_limit("weight_phase")
    print(f"{corner}: binary cell phase against the unary cell (deg): {sm['weight_phase']}; limit {lim}")
    assert sm["weight_phase_worst"] <= lim


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=unmet("tile.postlayout.unary_drift.tt"), id="tt")])
def test_unary_drift_after_extraction(ext3, corner):
    """Phase max - min over codes 4, 32, 63 (one unary cell to full scale), extracted view:
    within the bench limit unary_drift (spec/spec.yaml)."""
    ext, _ = ext3
    d = ext["corners"][CORNERS[corner]]
    lim = specmod.bench_limit("unary_drift")
    print(f"{corner}: phase per code {({c: round(f['phase'], 2) for c, f in d['codes'].items()})}; "
          f"drift {d['summary']['unary_drift']:.2f} deg, limit {lim}")
    assert d["summary"]["unary_drift"] <= lim


# spec rows at tt on the short codes: each figure its own test; a figure of the unmet list
# (spec/unmet.yaml) is an expected failure through that list only
TT_ROWS = [("pout_fs", "pout_fs"), ("idd", "idd_tile_max"), ("hd2", "hd2_worst"), ("s22", "s22_worst"),
           ("ampm", "ampm")]


@pytest.mark.parametrize("fig,key", [pytest.param(f, k, marks=unmet(f"tile.postlayout.{f}.tt"), id=f)
                                     for f, k in TT_ROWS])
def test_tt_spec_after_extraction(tt3, fig, key):
    e, s = tt3
    row = specmod.by_id()[fig]
    v = e["summary"][key]
    print(f"{fig} extracted at tt: {v:.4g} {row['unit']} (schematic {s['summary'][key]:.4g}); "
          f"limit {row['limit']}")
    assert specmod.margin(row, v) >= 0


# ---- long form: the default corner set on the specification's short code list --------------
LONG_FIGS = ["pout_fs", "idd", "inl", "dnl", "ampm", "hd2", "s22", "imbalance", "phase_err"]
LONG_CORNERS = {"tt": "tt-typ-typ", "ff": "ff-bcs-bcs", "ss": "ss-wcs-wcs"}


@pytest.fixture(scope="module")
def long_run(tmp_path_factory):
    """Extract, re-simulate at tt/ff/ss on the short code list, schematic beside."""
    from dutile.array import flow
    w = _tile_root(tmp_path_factory.mktemp("postlayout_long") / "build")
    r = flow.run(SPEC, w / "n6m4" / "array", signoff=False, lef=False)
    out = w / "postlayout"
    res = pl.run(SPEC, out, w, corners=SPEC.corners, codes=runner.SHORT_CODES, jobs=4,
                 gds=w / "n6m4" / "array" / r["gds"])
    print((out / "postlayout.md").read_text())
    return json.loads((out / "results.json").read_text())["figures"], res


@pytest.mark.long
@pytest.mark.parametrize("bench,corner", [
    pytest.param(b, c, marks=unmet(f"tile.postlayout.{b}.{c}"), id=f"{b}-{c}")
    for b in ("weight_phase", "unary_drift") for c in LONG_CORNERS])
def test_long_phase_benches(long_run, bench, corner):
    """The per-weight phase and unary-drift benches (spec/spec.yaml benches) after extraction at
    each corner of the default set, on the specification's short code list."""
    _, res = long_run
    full = json.loads((res["out"] / "results_full.json").read_text())["extracted"]
    sm = full["corners"][LONG_CORNERS[corner]]["summary"]
    v = sm["weight_phase_worst"] if bench == "weight_phase" else sm["unary_drift"]
    lim = specmod.bench_limit(bench)
    print(f"{bench} at {corner}: {v:.3f} deg, limit {lim}")
    assert v <= lim


@pytest.mark.long
@pytest.mark.parametrize("fig,corner", [
    pytest.param(f, c, marks=unmet(f"tile.postlayout.{f}.{c}"), id=f"{f}-{c}")
    for f in LONG_FIGS for c in LONG_CORNERS])
def test_long_default_corners(long_run, fig, corner):
    """Every spec row after extraction at each corner of the default set."""
    figs, _ = long_run
    row = specmod.by_id()[fig]
    v = float(figs[fig]["corners"][LONG_CORNERS[corner]])
    print(f"{fig} at {corner}: {v:.4g} {row['unit']}, limit {row['limit']}")
    assert specmod.margin(row, v) >= 0
