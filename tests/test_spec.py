"""The specification table is fixed after milestone 1: this test pins every limit.  The checker
`dutile spec-check` (dutile/spec.py): every corner of the set, the Monte Carlo block where the
row's condition names it, magnitudes judged as magnitudes, each row at its edge."""
import json
from pathlib import Path

import pytest
import yaml

from dutile import kit
from dutile import spec as spectab
from dutile.spec import ResultsError, SpecError
from tests.conftest import CASES

PINNED = {  # id: (sense, limit), the specification's
    "pout_fs": ("min", -3.0),
    "idd": ("max", 6.0),
    "inl": ("max", 0.5),
    "dnl": ("max", 0.5),
    "ampm": ("max", 5.0),
    "imbalance": ("max", 0.5),
    "phase_err": ("max", 5.0),
    "s22": ("max", -10.0),
    "hd2": ("max", -25.0),
    "area": ("max", 0.6),
}
# each row's unit and condition as written: the single `limit` field changed none of them
PINNED_UNITS = {"pout_fs": "dBm", "idd": "mA", "inl": "LSB", "dnl": "LSB", "ampm": "deg", "imbalance": "dB",
                "phase_err": "deg", "s22": "dB", "hd2": "dBc", "area": "mm2"}


BENCHES_PINNED = {"weight_phase": ("max", 1.0, "ampm"), "unary_drift": ("max", 2.0, "ampm"),
                  "swing_split": ("max", 1.0, "hd2"), "compliance_headroom": ("min", 0.0, "inl")}


def test_bench_limits_pinned():
    """The bench limits of issue 14 (spec/spec.yaml `benches:`) as written there, each serving a
    row of the table."""
    rows = spectab.load_benches()
    assert {r["id"]: (r["sense"], r["limit"], r["serves"]) for r in rows} == BENCHES_PINNED
    assert all(r["condition"].strip() and r["source"] for r in rows)


def test_swing_split_is_the_balun_loops_target():
    """The bench limit swing_split is the design target the balun loop centres on."""
    from dutile.balun import optimize
    assert spectab.bench_limit("swing_split") == optimize.SWING_TOL_DB


def test_compliance_headroom_is_the_unit_cells_rule():
    """The bench limit compliance_headroom takes the tail dip the unit-cell stage subtracts
    (benches.TAIL_DIP) as its condition states it, and the stage judges it through the table."""
    from dutile.unitcell import benches, stage
    row = {r["id"]: r for r in spectab.load_benches()}["compliance_headroom"]
    assert f"{benches.TAIL_DIP * 1e3:.0f} mV" in row["condition"] and benches.TAIL_DIP == 0.03
    assert stage.compliance_margin(0.40, 0.37) == pytest.approx(0.0)
    assert stage.compliance_margin(0.40, 0.3701) < 0 < stage.compliance_margin(0.40, 0.3699)


def test_bench_limits_refuse_a_garbled_table(tmp_path):
    """No `benches` list, or a bench serving no row of the table: an error, never a limit."""
    data = yaml.safe_load(spectab.SPEC_FILE.read_text())
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump({k: v for k, v in data.items() if k != "benches"}))
    with pytest.raises(ValueError, match="no `benches`"):
        spectab.load_benches(f)
    data["benches"][0]["serves"] = "nosuch"
    f.write_text(yaml.safe_dump(data))
    with pytest.raises(ValueError, match="serves no row"):
        spectab.load_benches(f)


def test_spec_table_pinned():
    """Each row's one `limit` (and its sense and unit) read from the table file itself equals
    the value pinned here; no row carries another limit field."""
    raw = yaml.safe_load(spectab.SPEC_FILE.read_text())["figures"]
    assert [r["id"] for r in raw] == list(PINNED)
    for r in raw:
        assert (r["sense"], r["limit"]) == PINNED[r["id"]], r["id"]
        assert r["unit"] == PINNED_UNITS[r["id"]], r["id"]
        assert not [k for k in r if k.endswith("limit") and k != "limit"], r["id"]
        assert r["reason"].strip() and r["condition"].strip()
    rows = spectab.load()                    # the checker's reading of the same table
    assert {r["id"]: (r["sense"], r["limit"]) for r in rows} == PINNED


@pytest.mark.parametrize("old", ["brief_limit", "project_limit"])
@pytest.mark.parametrize("table", ["figures", "benches"])
def test_a_row_with_an_old_limit_field_is_refused(tmp_path, old, table):
    """A row (or bench limit) that still carries `brief_limit` or `project_limit`, beside its
    `limit` or in its place: refused with one line naming the file, the row and the field."""
    for keep in (True, False):
        data = yaml.safe_load(spectab.SPEC_FILE.read_text())
        r = data[table][1]
        r[old] = r["limit"]
        if not keep:
            del r["limit"]
        f = tmp_path / "spec.yaml"
        f.write_text(yaml.safe_dump(data))
        with pytest.raises(SpecError) as e:
            spectab.load_benches(f) if table == "benches" else spectab.load(f)
        line = str(e.value)
        assert len(line.splitlines()) == 1 and str(f) in line and r["id"] in line, line
        assert f"carries '{old}'" in line, line


def test_spec_check_pass(dutile):
    r = dutile("spec-check", str(CASES / "results_pass.yaml"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.count("PASS") == len(PINNED) and "FAIL" not in r.stdout


def test_spec_check_fail(dutile):
    r = dutile("spec-check", str(CASES / "results_fail.yaml"))
    assert r.returncode == 1
    out = r.stdout
    assert "| Output at full code | dBm | >= -3 |" in out
    assert out.splitlines()[0].startswith("| Figure | Unit | Limit | tt-typ-typ |"), out
    fails = [l for l in out.splitlines() if "FAIL" in l]
    # S22 at ss is -9.2 dB (fails by 0.8 dB), HD2 is missing
    assert any(l.startswith("| S22 ") and "-9.2" in l and "-0.8" in l for l in fails), out
    assert any(l.startswith("| Second harmonic ") and "missing" in l for l in fails), out
    assert len(fails) == 2


def test_spec_check_mc_worst_counts(tmp_path, dutile):
    p = tmp_path / "r.json"
    p.write_text('{"figures": {"inl": {"corners": {"tt-typ-typ": 0.2}, "mc": {"n": 60, "mean": 0.2, '
                 '"sigma": 0.05, "worst": 0.55}}}}')
    r = dutile("spec-check", "--corners", "typ", str(p))     # at tt alone: only the MC worst is past
    assert r.returncode == 1
    inl = [l for l in r.stdout.splitlines() if l.startswith("| Amplitude INL")][0]
    assert "FAIL (past the limit at MC worst)" in inl and "0.55" in inl, inl


# ---- how spec-check judges a row (issue 23): corners, Monte Carlo, magnitudes, edges --------
ROWS = spectab.load()
BY_ID = {r["id"]: r for r in ROWS}
DEFAULT = [c.name for c in kit.parse_corners("default")]
PER_CORNER = [r["id"] for r in ROWS if r["per"] == "corner"]
MAGNITUDE = [r["id"] for r in ROWS if r["magnitude"]]
# one unit of each row's last reported digit past its limit, written out
JUST_PAST = {"pout_fs": -3.01, "idd": 6.01, "inl": 0.501, "dnl": 0.501, "ampm": 5.01, "imbalance": 0.501,
             "phase_err": 5.01, "s22": -9.99, "hd2": -24.99, "area": 0.6001}


def test_spec_rules_pinned():
    """How each row is judged (spec/spec.yaml per, monte_carlo, magnitude, resolution): the area
    row is one value of the GDS (per: layout), every other row is per corner; Monte Carlo is
    required exactly where the row's condition names it."""
    got = {r["id"]: (r["per"], r["monte_carlo"], r["magnitude"], r["resolution"]) for r in ROWS}
    assert got == {
        "pout_fs": ("corner", False, False, 0.01), "idd": ("corner", False, False, 0.01),
        "inl": ("corner", True, True, 0.001), "dnl": ("corner", True, True, 0.001),
        "ampm": ("corner", False, True, 0.01), "imbalance": ("corner", False, True, 0.001),
        "phase_err": ("corner", False, True, 0.01), "s22": ("corner", False, False, 0.01),
        "hd2": ("corner", False, False, 0.01), "area": ("layout", False, False, 0.0001)}
    for r in ROWS:
        assert r["monte_carlo"] == ("monte carlo" in r["condition"].lower()), r["id"]
    assert {b["id"]: b["magnitude"] for b in spectab.load_benches()} == {"weight_phase": True,
                                                                         "unary_drift": True,
                                                                         "swing_split": True,
                                                                         "compliance_headroom": False}


def _inside(row: dict, steps: float = 100) -> float:
    """A value `steps` reported digits inside the row's limit."""
    d = steps * row["resolution"]
    return row["limit"] + d if row["sense"] == "min" else row["limit"] - d


def _passing(corners=DEFAULT) -> dict:
    """A results mapping that passes every row: each per-corner row inside its limit at every
    corner (unequal values), the area row at `layout`, Monte Carlo where the row needs it."""
    figs = {}
    for r in ROWS:
        if r["per"] == "layout":
            figs[r["id"]] = {"corners": {"layout": _inside(r)}}
            continue
        figs[r["id"]] = {"corners": {c: _inside(r, 100 + 10 * i) for i, c in enumerate(corners)}}
        if r["monte_carlo"]:
            v = _inside(r)
            figs[r["id"]]["mc"] = {"n": 20, "mean": v / 2, "sigma": v / 10, "worst": v}
    return figs


def _check(tmp_path, figs, rows=ROWS, corners=DEFAULT, name="r.json"):
    p = tmp_path / name
    p.write_text(json.dumps({"figures": figs}))
    return spectab.check(rows, p, corners=corners)


def _line(table: str, rid: str) -> str:
    lines = [l for l in table.splitlines() if l.startswith(f"| {BY_ID[rid]['figure']} |")]
    assert len(lines) == 1, table
    return lines[0]


def _verdict(table: str, rid: str) -> str:
    return _line(table, rid).rsplit("|", 2)[1].strip()


def test_check_passes_the_complete_case(tmp_path):
    ok, table = _check(tmp_path, _passing())
    assert ok, table
    assert all(_verdict(table, r["id"]) == "PASS" for r in ROWS), table


def test_just_past_values_are_one_reported_digit_past():
    for r in ROWS:
        d = r["resolution"]
        past = r["limit"] - d if r["sense"] == "min" else r["limit"] + d
        assert past == pytest.approx(JUST_PAST[r["id"]], abs=1e-12), r["id"]


@pytest.mark.parametrize("rid", list(BY_ID))
@pytest.mark.parametrize("where,verdict", [("past", "FAIL"), ("at", "PASS"), ("inside", "PASS")])
def test_edge_of_each_row(tmp_path, rid, where, verdict):
    """Every corner at the value: one reported digit past the limit, exactly at it, one digit
    inside it."""
    r = BY_ID[rid]
    lim, d = r["limit"], r["resolution"]
    if where == "past":
        v = JUST_PAST[rid]
    elif where == "at":
        v = lim
    else:
        v = lim + d if r["sense"] == "min" else lim - d
    figs = _passing()
    figs[rid]["corners"] = {c: v for c in figs[rid]["corners"]}
    ok, table = _check(tmp_path, figs)
    assert _verdict(table, rid).split(" (")[0] == verdict, table
    assert ok is (verdict == "PASS")
    if verdict == "FAIL":
        assert "past the limit" in _verdict(table, rid)


@pytest.mark.parametrize("rid", PER_CORNER)
@pytest.mark.parametrize("k", range(len(DEFAULT)))
def test_one_corner_past_the_rest_inside(tmp_path, rid, k):
    """One corner one reported digit past the limit, the others inside: FAIL naming that corner
    (pout_fs is the min side, the others the max side)."""
    figs = _passing()
    figs[rid]["corners"][DEFAULT[k]] = JUST_PAST[rid]
    ok, table = _check(tmp_path, figs)
    assert not ok
    assert _verdict(table, rid) == f"FAIL (past the limit at {DEFAULT[k]})", table
    assert [r["id"] for r in ROWS if _verdict(table, r["id"]) != "PASS"] == [rid]


@pytest.mark.parametrize("rid", PER_CORNER)
@pytest.mark.parametrize("k", range(len(DEFAULT)))
def test_one_corner_missing(tmp_path, rid, k):
    figs = _passing()
    del figs[rid]["corners"][DEFAULT[k]]
    ok, table = _check(tmp_path, figs)
    assert not ok
    assert _verdict(table, rid) == f"FAIL (missing corner {DEFAULT[k]})", table


@pytest.mark.parametrize("rid", list(BY_ID))
def test_missing_row(tmp_path, rid):
    figs = _passing()
    del figs[rid]
    ok, table = _check(tmp_path, figs)
    assert not ok and _verdict(table, rid) == "FAIL (missing)", table


@pytest.mark.parametrize("rid", list(BY_ID))
@pytest.mark.parametrize("bad,msg", [(float("nan"), "is nan, not a number"), ("high", "is 'high', not a number")])
def test_nan_or_word_refused(tmp_path, rid, bad, msg):
    """A NaN or a word where a value stands: the results file is refused with one line naming
    the file, the figure and the corner (the CLI exits 2 with it)."""
    figs = _passing()
    c = next(iter(figs[rid]["corners"]))
    figs[rid]["corners"][c] = bad
    with pytest.raises(ResultsError) as e:
        _check(tmp_path, figs)
    line = str(e.value)
    assert len(line.splitlines()) == 1
    assert str(tmp_path / "r.json") in line and f"figure {rid}, corner {c} {msg}" in line, line


@pytest.mark.parametrize("rid", MAGNITUDE)
@pytest.mark.parametrize("scale", [0.5, 1.6])
def test_magnitude_row_negative_value(tmp_path, rid, scale):
    """A magnitude row with a negative value at one corner fails: inside the limit in magnitude
    (scale 0.5: the sign is wrong) and past it (scale 1.6: |value| is judged, the margin is
    that of the magnitude)."""
    r = BY_ID[rid]
    figs = _passing()
    v = -scale * r["limit"]
    figs[rid]["corners"][DEFAULT[1]] = v
    ok, table = _check(tmp_path, figs)
    assert not ok
    verdict = _verdict(table, rid)
    assert verdict.startswith("FAIL (negative value") and DEFAULT[1] in verdict, table
    if scale > 1:
        cells = [c.strip() for c in _line(table, rid).split("|")]
        assert float(cells[-4]) == pytest.approx(abs(v)) and float(cells[-3]) == pytest.approx(
            r["limit"] - abs(v)), table
        assert "past the limit" in verdict


def test_cli_issue_cases(dutile):
    """The two results files spec-check used to pass: tt only without Monte Carlo, and the balun
    rows signed (-0.8 dB, -7 deg)."""
    r = dutile("spec-check", str(CASES / "results_tt_only.yaml"))
    assert r.returncode == 1, r.stdout + r.stderr
    for rid in PER_CORNER:
        v = _verdict(r.stdout, rid)
        assert v.startswith("FAIL (missing corners ff-bcs-bcs, ss-wcs-wcs"), r.stdout
        assert ("missing Monte Carlo" in v) is BY_ID[rid]["monte_carlo"], r.stdout
    assert _verdict(r.stdout, "area") == "PASS"
    # at tt alone only the Monte Carlo is missing
    r = dutile("spec-check", "--corners", "typ", str(CASES / "results_tt_only.yaml"))
    assert r.returncode == 1
    assert [rid for rid in BY_ID if _verdict(r.stdout, rid) != "PASS"] == ["inl", "dnl"], r.stdout
    assert _verdict(r.stdout, "inl") == "FAIL (missing Monte Carlo)"
    r = dutile("spec-check", str(CASES / "results_signed_balun.yaml"))
    assert r.returncode == 1, r.stdout + r.stderr
    assert [rid for rid in BY_ID if _verdict(r.stdout, rid) != "PASS"] == ["imbalance", "phase_err"]
    imb, ph = _line(r.stdout, "imbalance"), _line(r.stdout, "phase_err")
    assert "| 0.800 | -0.300 | FAIL (negative value -0.800 at ss-wcs-wcs" in imb, imb
    assert "| 7.00 | -2.00 | FAIL (negative value -7.00 at ff-bcs-bcs" in ph, ph


def test_cli_corners_option(dutile):
    """--corners is the set every per-corner row must hold (kit.parse_corners names); the
    committed passing case holds the default set, so `full` fails naming what is missing."""
    r = dutile("spec-check", "--corners", "tt,ff,ss", str(CASES / "results_pass.yaml"))
    assert r.returncode == 0, r.stdout + r.stderr
    r = dutile("spec-check", "--corners", "full", str(CASES / "results_pass.yaml"))
    assert r.returncode == 1
    assert "missing corners tt-typ-bcs" in _verdict(r.stdout, "pout_fs"), r.stdout
    assert _verdict(r.stdout, "area") == "PASS"
    r = dutile("spec-check", "--corners", "nokit", str(CASES / "results_pass.yaml"))
    assert r.returncode == 2 and r.stdout == ""
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and "unknown corner 'nokit'" in err[0], r.stderr


def test_area_row_is_one_layout_value(tmp_path):
    """The area row (per: layout) needs its value under `layout`, whatever the corner set;
    a value at a MOS corner does not stand in for it."""
    figs = _passing()
    ok, table = _check(tmp_path, figs, corners=["tt-typ-typ"])
    assert _verdict(table, "area") == "PASS"
    figs["area"] = {"corners": {"tt-typ-typ": 0.41}}
    ok, table = _check(tmp_path, figs)
    assert not ok and _verdict(table, "area") == "FAIL (missing corner layout)", table


def test_a_corner_outside_the_set_is_judged(tmp_path):
    figs = _passing()
    figs["s22"]["corners"]["ff-typ-typ"] = JUST_PAST["s22"]
    ok, table = _check(tmp_path, figs)
    assert not ok and _verdict(table, "s22") == "FAIL (past the limit at ff-typ-typ)", table


# ---- Monte Carlo: required where the condition names it; worst run and mean + 3 sigma --------
MC_ROWS = [r["id"] for r in ROWS if r["monte_carlo"]]


@pytest.mark.parametrize("rid", MC_ROWS)
def test_mc_missing(tmp_path, rid):
    figs = _passing()
    del figs[rid]["mc"]
    ok, table = _check(tmp_path, figs)
    assert not ok and _verdict(table, rid) == "FAIL (missing Monte Carlo)", table


@pytest.mark.parametrize("rid", MC_ROWS)
@pytest.mark.parametrize("sigma", ["left out", 0.0])
def test_mc_of_one_run_has_no_sigma(tmp_path, rid, sigma):
    """One run (sigma left out, as characterise.runner writes it, or written as 0): the rule's
    mean + 3 sigma cannot be judged, the row fails."""
    figs = _passing()
    figs[rid]["mc"].update(n=1, worst=figs[rid]["mc"]["mean"])
    if sigma == "left out":
        del figs[rid]["mc"]["sigma"]
    else:
        figs[rid]["mc"]["sigma"] = sigma
    ok, table = _check(tmp_path, figs)
    assert not ok and _verdict(table, rid) == "FAIL (Monte Carlo of 1 run: no sigma)", table


@pytest.mark.parametrize("where,verdict", [("past", "FAIL"), ("inside", "PASS")])
def test_one_run_mc_on_a_row_without_the_rule(tmp_path, where, verdict):
    """AM-PM does not name Monte Carlo: a one-run block (no sigma) is judged on its worst run."""
    figs = _passing()
    w = JUST_PAST["ampm"] if where == "past" else _inside(BY_ID["ampm"])
    figs["ampm"]["mc"] = {"n": 1, "mean": w, "worst": w}
    ok, table = _check(tmp_path, figs)
    assert _verdict(table, "ampm") == ("PASS" if verdict == "PASS" else "FAIL (past the limit at MC worst)"), table


def _mc_row(rid: str, sense: str) -> dict:
    """The row itself (sense max), or a copy judged with Monte Carlo for the min side (pout_fs
    with monte_carlo true: the table has no min row that names Monte Carlo)."""
    return BY_ID[rid] if sense == "max" else dict(BY_ID["pout_fs"], monte_carlo=True)


@pytest.mark.parametrize("rid", MC_ROWS)
@pytest.mark.parametrize("sense", ["max", "min"])
@pytest.mark.parametrize("term,where,verdict", [
    ("worst", "past", "FAIL"), ("worst", "at", "PASS"),
    ("3 sigma", "past", "FAIL"), ("3 sigma", "at", "PASS")])
def test_mc_terms_at_their_edge(tmp_path, rid, sense, term, where, verdict):
    """Each term of the Monte Carlo rule at its edge with the other term and the corners inside:
    the worst run at the limit / one digit past it; mean + 3 sigma (mean - 3 sigma for a min
    row) at the limit / one digit past it.  Values in binary fractions of the limit, so that
    "at" is exact."""
    r = _mc_row(rid, sense)
    lim, d = r["limit"], r["resolution"]
    out = 1 if sense == "max" else -1          # the direction of failing
    figs = _passing()
    figs = {r["id"]: figs[r["id"] if sense == "max" else "pout_fs"]}
    q = abs(lim) / 4                           # exact in binary for the table's limits
    if term == "worst":
        w = lim + (out * d if where == "past" else 0)
        mc = {"n": 20, "mean": lim - out * 3 * q, "sigma": q / 2, "worst": w}     # mean +- 3s inside
    else:
        mean = lim - out * 3 * q + (out * d if where == "past" else 0)
        mc = {"n": 20, "mean": mean, "sigma": q, "worst": lim - out * d * 10}
        assert (mean + out * 3 * q == lim) is (where == "at")
    figs[r["id"]]["mc"] = mc
    ok, table = _check(tmp_path, figs, rows=[r])
    v = _verdict(table, r["id"])
    assert v.split(" (")[0] == verdict, table
    if verdict == "FAIL":
        at = "MC worst" if term == "worst" else f"MC mean {'+' if sense == 'max' else '-'} 3 sigma"
        assert v == f"FAIL (past the limit at {at})", table


def test_mc_judged_where_given_though_not_required(tmp_path):
    """AM-PM's condition does not name Monte Carlo; a Monte Carlo block given is judged."""
    figs = _passing()
    lim = BY_ID["ampm"]["limit"]
    figs["ampm"]["mc"] = {"n": 20, "mean": lim / 2, "sigma": lim / 40, "worst": JUST_PAST["ampm"]}
    ok, table = _check(tmp_path, figs)
    assert not ok and _verdict(table, "ampm") == "FAIL (past the limit at MC worst)", table


# ---- the spec's worst: both senses, unequal inputs in both orders ---------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_senses_both_orders(order):
    lo, hi = [-2.5, -2.0][::order], [5.0, 5.5][::order]
    assert spectab.worst(BY_ID["pout_fs"], lo) == -2.5        # min row: the least
    assert spectab.worst(BY_ID["idd"], hi) == 5.5             # max row: the greatest
    assert spectab.worst(BY_ID["pout_fs"], [5.0, 5.5][::order]) == 5.0
    assert spectab.worst(BY_ID["idd"], [-2.5, -2.0][::order]) == -2.0


@pytest.mark.parametrize("order", [1, -1])
def test_check_worst_both_senses_both_orders(tmp_path, order):
    """Through the checker: the reported worst and margin of a min row and a max row on unequal
    corners, written in both orders."""
    figs = _passing()
    p = dict(zip(DEFAULT, [-2.0, -2.5, -1.5][::order]))
    i = dict(zip(DEFAULT, [5.0, 5.5, 4.5][::order]))
    figs["pout_fs"]["corners"], figs["idd"]["corners"] = p, i
    ok, table = _check(tmp_path, figs)
    assert ok, table
    assert "| -2.50 | +0.50 | PASS |" in _line(table, "pout_fs"), table
    assert "| 5.50 | +0.50 | PASS |" in _line(table, "idd"), table


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError, match="no value"):
        spectab.worst(BY_ID["idd"], [])
    for vals in ([float("nan"), 1.0], [1.0, float("nan")]):
        with pytest.raises(ValueError, match="not a number"):
            spectab.worst(BY_ID["idd"], vals)


def test_margin_of_a_magnitude_row():
    assert spectab.margin(BY_ID["imbalance"], -0.8) == pytest.approx(-0.3)
    assert spectab.margin(BY_ID["imbalance"], 0.3) == pytest.approx(0.2)
    assert spectab.margin(BY_ID["s22"], -9.0) == pytest.approx(-1.0)    # signed row: as given


# ---- the balun stage's own corner names (cap-res) ---------------------------------------------
def test_balun_results_with_their_own_corner_list(tmp_path):
    """dutile/balun/flow.py results_rows writes cap-res corner names (9 of them); checked against
    that list they pass, against the default MOS set they fail naming the missing corners; a
    signed imbalance it writes as its magnitude."""
    from dutile.balun import flow
    cr = [(c, r) for c in kit.CAP_CORNERS for r in kit.RES_CORNERS]
    figs = {k: {"imb_db": 0.1 + 0.01 * i, "phase_err": -1.0 - 0.1 * i, "s22_dac_db": -12.0 + 0.1 * i,
                "pout_dbm": -2.0 - 0.05 * i} for i, k in enumerate(cr)}
    rows = [BY_ID[i] for i in ("imbalance", "phase_err", "s22", "pout_fs")]
    names = [f"{c}-{r}" for c, r in cr]
    f = tmp_path / "balun_results.json"
    f.write_text(json.dumps(flow.results_rows(figs)))
    ok, table = spectab.check(rows, f, corners=names)
    assert ok, table
    ok, table = spectab.check(rows, f, corners=kit.parse_corners("default"))
    assert not ok
    assert _verdict(table, "s22").startswith("FAIL (missing corners tt-typ-typ, ff-bcs-bcs, ss-wcs-wcs")
    figs[("wcs", "bcs")]["imb_db"] = -0.6
    f.write_text(json.dumps(flow.results_rows(figs)))
    ok, table = spectab.check(rows, f, corners=names)
    assert not ok and _verdict(table, "imbalance") == "FAIL (past the limit at wcs-bcs)", table


def test_check_needs_a_corner_set(tmp_path):
    with pytest.raises(ValueError, match="no corner"):
        _check(tmp_path, _passing(), corners=[])


# ---- the table itself: a garbled specification is one line ------------------------------------
def _spec_copy(tmp_path, edit) -> Path:
    data = yaml.safe_load(spectab.SPEC_FILE.read_text())
    edit(data)
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(data))
    return f


@pytest.mark.parametrize("edit,msg", [
    (lambda d: d["figures"][9].pop("per"), "row 10 (area) has no 'per'"),
    (lambda d: d["figures"][2].update(per="corners"), "per is 'corners', not corner or layout"),
    (lambda d: d["figures"][2].update(monte_carlo="yes"), "monte_carlo is 'yes', not true or false"),
    (lambda d: d["figures"][5].pop("magnitude"), "row 6 (imbalance) has no 'magnitude'"),
    (lambda d: d["figures"][0].update(sense="least"), "sense is 'least', not min or max"),
    (lambda d: d["figures"][1].update(limit="six"), "limit is 'six', not a number"),
    (lambda d: d["figures"][1].pop("limit"), "row 2 (idd) has no 'limit'"),
    (lambda d: d["figures"][1].update(resolution=0), "resolution is 0, not a positive number"),
    (lambda d: d.update(figs=d.pop("figures")), "no `figures` list"),
    (lambda d: d["figures"].append(dict(d["figures"][0])), "duplicate id pout_fs"),
])
def test_garbled_spec_table_one_line(tmp_path, edit, msg):
    f = _spec_copy(tmp_path, edit)
    with pytest.raises(SpecError) as e:
        spectab.load(f)
    line = str(e.value)
    assert len(line.splitlines()) == 1 and str(f) in line and msg in line, line


@pytest.mark.parametrize("case", ["missing", "truncated"])
def test_unreadable_spec_table_one_line(tmp_path, case):
    f = tmp_path / "spec.yaml"
    if case == "truncated":
        text = spectab.SPEC_FILE.read_text()
        f.write_text(text[: text.index("  - id: idd") + 20])     # cut inside the second row
    with pytest.raises(SpecError) as e:
        spectab.load(f)
    line = str(e.value)
    assert len(line.splitlines()) == 1 and str(f) in line, line
