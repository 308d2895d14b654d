"""Characterisation (issue 7), short form: the N = 6 schematic array driving the balun the product
builds (tests/conftest.py tile_runs: the balun stage's extracted view, as `make` uses it) at tt,
ff and ss: tt on the specification's code subset with a 2-run fixed-seed Monte Carlo on the codes
MC_CODES, ff and ss on tests/chain.py CI_CODES; S22 / in-situ balun at full code; the routed decoder's
supply at each corner (the tile row idd); every spec row at every corner of the default set as
its own test (a row of the unmet list is an expected failure through that list only); the
spec-check results file, the Verilog-A model against the transistor level, and the planted faults
(a half-width MSB cell at tt; a 0.85-width MSB cell that the CI Monte Carlo must report), on the
same balun.  The full sweeps (every code, the default corner set, 20 MC runs) are @long."""
import json
from pathlib import Path

import pytest

from dutile import kit, spec as specmod
from dutile.array import netlist as an
from dutile.characterise import runner, stage, veriloga
from dutile.params import make_spec
from tests.chain import CI_CODES, MC_CODES, MC_RUNS
from tests.unmet import unmet

SPEC = make_spec(6)
TT = [kit.Corner()]
CORNERS = {"tt": "tt-typ-typ", "ff": "ff-bcs-bcs", "ss": "ss-wcs-wcs"}


@pytest.fixture(scope="module")
def short(tile_runs, tmp_path_factory):
    """The schematic view of the CI benches (tests/chain.py _tile_runs), with the tile's supply."""
    w = tmp_path_factory.mktemp("char")
    res = tile_runs["sch"]
    (w / "results.json").write_text(json.dumps(res, default=float))
    return w, res


# every spec row of the table at every corner of the default set, schematic array with the
# product's balun; a row of the unmet list (spec/unmet.yaml) is an expected failure through it
ROWS = [("pout_fs", "pout_fs"), ("idd", "idd_tile_max"), ("inl", "inl"), ("dnl", "dnl"), ("ampm", "ampm"),
        ("hd2", "hd2_worst"), ("s22", "s22_worst"), ("imbalance", "imb_balun"), ("phase_err", "phase_err_balun")]


@pytest.mark.parametrize("fig,key,corner", [
    pytest.param(f, k, c, marks=unmet(f"n6m4.schematic.{f}.{c}"), id=f"{f}-{c}")
    for f, k in ROWS for c in CORNERS])
def test_schematic_row(short, fig, key, corner):
    """The row as the specification judges it: the value at the corner within the limit and,
    for a row that names Monte Carlo (INL, DNL), at the Monte Carlo's corner (tt) its worst run
    and its mean + 3 sigma too."""
    _, res = short
    row = specmod.by_id()[fig]
    d = res["corners"][CORNERS[corner]]
    v = d["summary"][key]
    print(f"{fig} schematic at {corner}: {v:.4g} {row['unit']} over codes {sorted(d['codes'])}; "
          f"limit {row['limit']}; margin {specmod.margin(row, v):+.4g}")
    assert specmod.margin(row, v) >= 0
    if row["monte_carlo"] and CORNERS[corner] == res["mc"]["corner"]:
        m = runner.mc_stats(res["mc"]["runs"], fig)
        judged = {"worst run": m["worst"], "mean + 3 sigma": m["mean"] + 3 * m["sigma"]}
        print(f"  Monte Carlo ({m['n']} runs): " + ", ".join(f"{k} {x:.4g}" for k, x in judged.items()))
        assert all(specmod.margin(row, x) >= 0 for x in judged.values())


def test_short_codes_list():
    assert runner.short_codes(6) == list(runner.SHORT_CODES)


def _passing_res(n_runs: int) -> dict:
    """A characterisation result (synthetic figures, every spec row of the corner set inside its
    limit, the tile supply with its decoder) with a Monte Carlo of n_runs runs."""
    sm = {"pout_fs": -2.0, "idd_max": 5.5, "idd_decoder": 0.3, "idd_tile_max": 5.8, "inl": 0.1,
          "dnl": 0.1, "ampm": 1.0, "hd2_worst": -30.0, "s22_worst": -12.0, "imb_balun": 0.1,
          "phase_err_balun": 1.0}
    codes = {str(c): {"settle": {"periods": 14}} for c in runner.SHORT_CODES}
    runs = [{"run": i, "seed": runner.MC_SEED0 + i, "inl": 0.1 + 0.001 * i, "dnl": 0.1,
             "ampm": 1.0 + 0.001 * i} for i in range(n_runs)]
    return {"corners": {c.name: {"summary": dict(sm), "codes": codes} for c in SPEC.corners},
            "mc": {"runs": runs, "corner": "tt-typ-typ", "codes": list(runner.SHORT_CODES)},
            "balun_view": "synthetic", "timing": {"decks": 1, "wall_s": 1, "jobs": 1, "cpu_s": 1}}


@pytest.mark.parametrize("n_runs,signoff", [(3, False), (19, False), (20, True), (60, True)])
def test_datasheet_says_a_short_monte_carlo_is_not_a_sign_off(n_runs, signoff):
    """Every row passes; on fewer than stage.SIGNOFF_MC_RUNS (20) Monte Carlo runs the datasheet
    says plainly, above its spec-check table, that it is not a sign-off; on 20 or more it does not."""
    assert stage.SIGNOFF_MC_RUNS == 20
    res = _passing_res(n_runs)
    ok, text = stage.datasheet(SPEC, res, runner.results_json(SPEC, res), None, None)
    assert ok, text
    head = text.split("| Figure |")[0]
    assert ("**Not a sign-off:**" in head) is not signoff, head
    if not signoff:
        assert f"is {n_runs} runs; a sign-off takes a fixed-seed Monte Carlo of 20 runs or more" in head
    assert f"n={n_runs}," in text


def test_full_code_figures(short):
    """The tt figures beside the spec rows (the rows themselves: test_schematic_row, every
    corner): supply over codes against full code, the LO input load, and the amplitude rising
    with the code over the code subset (the outputs' swing split: test_swing_split)."""
    _, res = short
    s = res["corners"]["tt-typ-typ"]["summary"]
    print(json.dumps({k: v for k, v in s.items() if not isinstance(v, list)}, default=float))
    assert -20 < s["pout_fs"] < 2                # dBm into 50 ohm: a carrier, not a dead output
    assert 4.0 < s["idd_fs"] <= s["idd_max"] + 1e-9
    assert s["idd_tile_max"] == pytest.approx(s["idd_max"] + s["idd_decoder"])
    assert 0.1 < s["idd_decoder"] < 1.0          # mA: the routed decoder's share, not a zero
    assert 0 < s["ilo_fs"] < 2                   # mA: LO/LOB input load reported beside I_DD
    for cn, d in res["corners"].items():         # amplitude monotonic over the code subset
        cd = d["codes"]
        amps = [cd[c]["amp"] for c in sorted(cd)]
        assert all(b > a for a, b in zip(amps, amps[1:])), cn


@pytest.mark.parametrize("corner", [pytest.param(c, marks=unmet(f"n6m4.schematic.swing_split.{c}"), id=c)
                                    for c in CORNERS])
def test_swing_split(short, corner):
    """The two outputs swing alike on the balun: |20 log v(OUTP)/v(OUTN)| within the bench limit
    swing_split (the balun loop's design target) at the corner, the DAC's schematic output
    admittance at the balun's inputs (runner: yout.ydac_for_balun)."""
    _, res = short
    r = res["corners"][CORNERS[corner]]["summary"]["swing_ratio"]
    m = swing_split_margin(r)
    print(f"swing split at {corner}: v(OUTP)/v(OUTN) {r:.4f} = {swing_split_db(r):+.3f} dB; limit "
          f"{specmod.bench_limit('swing_split')} dB; margin {m:+.3f}")
    assert m >= 0
    assert r <= SWING_RATIO_MAX          # the bound this test held before the bench limit (0.98 dB)


SWING_RATIO_MAX = 1.12   # the ratio bound the test held before swing_split was a bench limit


def swing_split_db(ratio: float) -> float:
    import math
    return 20 * math.log10(ratio)


def swing_split_margin(ratio: float) -> float:
    """The bench limit swing_split judged as the specification judges a magnitude row."""
    row = {r["id"]: r for r in specmod.load_benches()}["swing_split"]
    return specmod.margin(row, swing_split_db(ratio))


@pytest.mark.parametrize("db,ok", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True),
                                   (0.0, True)])
def test_swing_split_edges(db, ok):
    """Just past the 1 dB either way (OUTP the larger, OUTN the larger) fails; just inside passes."""
    assert (swing_split_margin(10 ** (db / 20)) >= 0) is ok


def test_mc_draws_differ(short):
    _, res = short
    runs = res["mc"]["runs"]
    assert len(runs) == MC_RUNS
    assert all(sorted(r["amp"]) == MC_CODES for r in runs)
    a63 = [r["amp"][63] for r in runs]
    assert max(a63) - min(a63) > 0               # mismatch draws are live (per-instance)
    assert max(a63) / min(a63) < 1.05            # and small (sigma(I)/I ~ 1 % per unit)


def test_spec_results_and_check(short):
    """The spec-check results file of the CI benches (the tile supply with the routed decoder at
    every corner) judged over the default corner set: every row present at every corner, the
    Monte Carlo block's worst run the greatest of the runs.  The verdict per row is
    test_schematic_row's; the table is printed."""
    w, res = short
    sr = runner.results_json(SPEC, res)
    f = w / "spec_results.json"
    f.write_text(json.dumps(sr))
    rows = [r for r in specmod.load() if r["per"] == "corner"]
    assert {r["id"] for r in rows} <= set(sr["figures"])
    for r in rows:
        assert set(sr["figures"][r["id"]]["corners"]) == {c.name for c in SPEC.corners}, r["id"]
    for fid in ("inl", "dnl", "ampm"):
        mc = sr["figures"][fid]["mc"]
        assert mc["n"] == MC_RUNS and mc["codes"] == len(MC_CODES)
        assert mc["worst"] == max(r[fid] for r in res["mc"]["runs"])
    ok, table = specmod.check(rows, f, corners=SPEC.corners)
    print(table)
    assert all(c.name in table for c in SPEC.corners) and f"n={MC_RUNS}" in table


def test_veriloga_matches_transistor_level(short, tmp_path):
    _, res = short
    cd = {int(k): v for k, v in res["corners"]["tt-typ-typ"]["codes"].items()}
    va = veriloga.check(SPEC, cd, tmp_path / "va")
    for r in va["rows"]:
        print(r)
    assert len(va["rows"]) == len(runner.SHORT_CODES)
    assert va["max_d_amp_db"] <= 0.1
    assert va["max_d_phase_deg"] <= 1.0


def test_planted_fault_msb_cell_half_width_fails_inl(tile_runs, tmp_path):
    """Planted fault (tests/faults/msb_cell_half_width.patch, applied to a copy of the generated
    netlist): the unit sources of the first unary (MSB) cell at half width.  INL must exceed the
    0.5 LSB limit (the product's balun, as the CI benches)."""
    from tests import faults
    text = faults.apply("msb_cell_half_width", an.generate(SPEC).text)
    # codes around the faulted cell's first step (3 -> 4) and the ends of the line
    res = runner.characterise(SPEC, tmp_path / "work", corners=TT, codes=[0, 3, 4, 8, 63],
                              sp_codes=[], array_text=text, build_root=tile_runs["root"])
    inl = res["corners"]["tt-typ-typ"]["summary"]["inl"]
    lim = specmod.by_id()["inl"]["limit"]
    print(f"INL with the faulted MSB cell: {inl:.3f} LSB (limit {lim})")
    assert inl > lim


def test_planted_mismatch_caught_by_ci_monte_carlo(tile_runs, tmp_path):
    """Planted fault (tests/faults/msb_cell_mismatch.patch, applied to a copy of the generated
    netlist): the first unary cell's unit sources at 0.85 of their width, a step error near
    -0.6 LSB where it turns on (3 -> 4).  One Monte Carlo run (the first CI seed) on the CI codes
    MC_CODES, no corner decks: its DNL must be past the 0.5 LSB limit (the product's balun, as the CI benches)."""
    from tests import faults
    text = faults.apply("msb_cell_mismatch", an.generate(SPEC).text)
    res = runner.characterise(SPEC, tmp_path / "work", corners=[], codes=[], sp_codes=[],
                              mc_runs=1, mc_codes=MC_CODES, array_text=text, build_root=tile_runs["root"])
    (run,) = res["mc"]["runs"]
    lim = specmod.by_id()["dnl"]["limit"]
    print(f"Monte Carlo run {run['run']} (seed {run['seed']}) with the 0.85-width MSB cell: "
          f"DNL {run['dnl']:.3f} LSB, INL {run['inl']:.3f} LSB (limit {lim})")
    assert run["dnl"] > lim
