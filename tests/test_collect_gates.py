"""Gates that cannot pass what they cannot judge (issue 23): the characterisation collect, the tile
supply row, AM-PM and INL on too few codes, the post-layout tables and device match, the LO-skew
reader, the unit cell's hand-analysis targets and the balun cache.  For each, one test removes its
input and one garbles it (a word where a number stands, a truncated table, a missing section);
each must fail with one line naming what is missing.  No simulation runs: the collect tests write
synthetic ngspice wrdata files (a steady carrier whose windows agree) where the decks would."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dutile import kit
from dutile.characterise import post, runner
from dutile.params import make_spec

SPEC = make_spec(6)
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = [kit.Corner()]


def _one_line(e) -> str:
    s = str(e.value)
    assert s and "\n" not in s, repr(s)
    return s


# ---- the characterisation collect ---------------------------------------------------------------
@pytest.fixture
def root(tmp_path):
    """A build root holding only the balun the benches use (tests/cases), never a local build/."""
    r = tmp_path / "root"
    r.mkdir()
    shutil.copy(CASES / "balun_2p5G_n6m4_extracted.json", r / "balun_cache_2.5G_50ohm.json")
    return r


def _collect(work, root, partial=False, codes=(0, 32, 63), mc_runs=0, sp_codes=(), fresh=False, mc_codes=None):
    return runner.characterise(SPEC, work, corners=TT, codes=list(codes), mc_runs=mc_runs,
                               mc_codes=list(mc_codes or codes), sp_codes=list(sp_codes), jobs=1,
                               build_root=root, run_prefix=None, fresh=fresh, partial=partial)


def _wave(code, t0, periods=12, n=64):
    """time, v(out), v(outp), v(outn), v(lo), i(vdd), i(vlo), i(vlob): a steady carrier of 1 mV
    per code from t0 for `periods` LO periods (its last two 4-period windows agree exactly)."""
    T = 1 / SPEC.flo
    t = t0 + np.arange(periods * n + 1) * (T / n)
    w = 2 * np.pi * SPEC.flo * t
    a = 1e-3 * code
    return np.column_stack([t, a * np.cos(w - 0.7), 0.6 + a * np.cos(w), 0.6 - a * np.cos(w),
                            0.6 + 0.6 * np.cos(w), np.full_like(t, -5e-3), np.zeros_like(t), np.zeros_like(t)])


def _files(work, root, **kw):
    """Every output file the decks would write, in deck order: (deck folder, code, path), read
    from a partial collect of an empty work folder (which records each as left out)."""
    res = _collect(work, root, partial=True, fresh=True, **kw)
    out = [(Path(d["file"]).parent, d["code"], Path(d["file"])) for d in res["dropped"]["codes"]]
    return out, res


def _write_all(files, leave_out=()):
    """Write the synthetic waveform of each file; a deck's codes follow one another in time."""
    end = {}
    for deck, code, f in files:
        if (deck, code) in leave_out or code in leave_out:
            continue
        a = _wave(code, end.get(deck, 0.0))
        np.savetxt(f, a)
        end[deck] = float(a[-1, 0])


def test_collect_empty_partial_records_every_code(tmp_path, root):
    """A partial collect of nothing: every code of the corner is recorded as left out (with its
    file), the corner too; nothing is silently dropped."""
    files, res = _files(tmp_path / "w", root)
    assert sorted(c for _, c, _ in files) == [0, 32, 63]
    assert res["partial"] is True and res["corners"] == {}
    assert res["dropped"]["corners"] == [{"corner": "tt-typ-typ", "reason": "no code collected"}]


def test_collect_missing_output_is_one_line(tmp_path, root):
    """Outside a partial collect, the first missing output raises, naming its file and code."""
    with pytest.raises(runner.CollectError) as e:
        _collect(tmp_path / "w", root, fresh=True)
    s = _one_line(e)
    assert "missing (tt-typ-typ, code 0;" in s and "_c0.txt" in s


def test_collect_one_missing_code_among_present_ones(tmp_path, root):
    """All outputs written but code 32's: the collect raises naming code 32 (the rest present)."""
    files, _ = _files(tmp_path / "w", root)
    _write_all(files)
    f32 = next(f for _, c, f in files if c == 32)
    f32.unlink()
    with pytest.raises(runner.CollectError) as e:
        _collect(tmp_path / "w", root)
    assert str(f32) in _one_line(e) and "code 32" in _one_line(e)


@pytest.mark.parametrize("garble,match", [
    ("word", "unreadable .*could not convert string 'abc'"),
    ("truncated_row", "unreadable .*number of columns changed"),
    ("nan", "not a finite number"),
    ("columns", r"row\(s\) of 4 column\(s\), at least 2 of 6 expected"),
    ("empty", r"holds 0 row\(s\)"),
    ("short", "holds no two 4-period windows"),
])
def test_collect_garbled_output_is_one_line(tmp_path, root, garble, match):
    """Code 63's output garbled: a word where a number stands, a last row cut short, a NaN, four
    columns instead of eight, an empty file, or a waveform too short for two windows: one line
    naming the file, never a figure."""
    files, _ = _files(tmp_path / "w", root)
    _write_all(files)
    deck, _, f = next(x for x in files if x[1] == 63)
    lines = f.read_text().splitlines()
    if garble == "word":
        t = lines[5].split()
        t[3] = "abc"
        lines[5] = " ".join(t)
    elif garble == "truncated_row":
        lines[-1] = " ".join(lines[-1].split()[:3])
    elif garble == "nan":
        t = lines[7].split()
        t[1] = "nan"
        lines[7] = " ".join(t)
    elif garble == "columns":
        lines = [" ".join(ln.split()[:4]) for ln in lines]
    elif garble == "empty":
        lines = []
    elif garble == "short":
        lines = lines[:len(lines) // 3]
    f.write_text("\n".join(lines) + ("\n" if lines else ""))
    with pytest.raises(runner.CollectError, match=match) as e:
        _collect(tmp_path / "w", root)
    assert f.name in _one_line(e)


def test_collect_too_few_codes_is_an_error(tmp_path, root):
    """Two codes collected in full: INL and AM-PM cannot be judged; outside a partial collect the
    corner is an error (it was deleted silently before)."""
    files, _ = _files(tmp_path / "w", root, codes=(32, 63))
    _write_all(files)
    with pytest.raises(runner.CollectError, match=r"corner tt-typ-typ holds 2 code\(s\) \[32, 63\]") as e:
        _collect(tmp_path / "w", root, codes=(32, 63))
    _one_line(e)


def test_collect_missing_sp_output_is_one_line(tmp_path, root):
    """Every transient output present, the S22 deck's outputs absent: one line naming the sp
    file, code and LO level."""
    files, _ = _files(tmp_path / "w", root, sp_codes=(63,))
    _write_all(files)
    with pytest.raises(runner.CollectError, match=r"missing \(tt-typ-typ, sp deck at code 63, LO hi\)") as e:
        _collect(tmp_path / "w", root, sp_codes=(63,))
    _one_line(e)


def test_partial_collect_records_what_it_dropped(tmp_path, root):
    """A partial collect where the corner kept one code and one of two Monte Carlo runs lost a
    code: the corner, its missing codes and the incomplete run are each recorded (run, seed,
    missing codes), the complete run is kept, and the datasheet lists them; a partial collect
    is never a spec pass (stage.dropped_any)."""
    from dutile.characterise import stage
    work = tmp_path / "w"
    res0 = _collect(work, root, partial=True, fresh=True, mc_runs=2)
    corner = [(Path(d["file"]).parent, d["code"], Path(d["file"])) for d in res0["dropped"]["codes"]]
    mc = {r["run"]: [(Path(f).parent, c, Path(f)) for c, f in r["outputs"]] for r in res0["dropped"]["mc_runs"]}
    assert sorted(mc) == [0, 1] and all(sorted(c for _, c, _ in v) == [0, 32, 63] for v in mc.values())
    _write_all([x for x in corner if x[1] == 0])                     # the corner: code 0 only
    _write_all(mc[0])                                                # MC run 0 complete
    _write_all([x for x in mc[1] if x[1] != 63])                     # MC run 1 without code 63
    for _, c, f in mc[1]:                                            # the runs differ
        if f.exists():
            a = np.loadtxt(f)
            a[:, 1] *= 1.01 + 0.001 * c
            np.savetxt(f, a)
    res = _collect(work, root, partial=True, mc_runs=2)
    d = res["dropped"]
    assert d["corners"] == [{"corner": "tt-typ-typ", "reason": "1 code(s) collected [0], three needed"}]
    assert sorted(c["code"] for c in d["codes"]) == [32, 63]
    assert [(r["run"], r["seed"], r["missing_codes"]) for r in d["mc_runs"]] == [(1, runner.MC_SEED0 + 1, [63])]
    assert [r["run"] for r in res["mc"]["runs"]] == [0]
    sr = runner.results_json(SPEC, res)
    assert sr["figures"]["inl"]["mc"]["dropped_runs"] == [1] and sr["figures"]["inl"]["mc"]["n"] == 1
    text = "\n".join(stage._not_judged(res, sr, None))
    assert "corner tt-typ-typ: 1 code(s) collected [0], three needed" in text
    assert "Monte Carlo run 1 (seed 1001, tt-typ-typ): codes [63] missing" in text
    assert "corner tt-typ-typ, code 32: no output" in text
    assert stage.dropped_any(res) and not stage.dropped_any({"dropped": {"codes": [], "corners": []}})
    # the same folder outside a partial collect: one line naming the first missing output
    with pytest.raises(runner.CollectError, match="missing") as e:
        _collect(work, root, mc_runs=2)
    _one_line(e)


def test_mc_codes_too_few_refused_before_any_deck(tmp_path, root):
    """Monte Carlo codes [0, 63] (one non-zero code: AM-PM and INL 0 by construction): refused
    with one line before a deck is written."""
    with pytest.raises(ValueError, match=r"Monte Carlo codes \[0, 63\]") as e:
        runner.characterise(SPEC, tmp_path / "w", corners=TT, codes=[0, 32, 63], mc_runs=2,
                            mc_codes=[0, 63], sp_codes=[], jobs=1, build_root=root, run_prefix=None)
    _one_line(e)
    assert not (tmp_path / "w").exists() or not any((tmp_path / "w").glob("m0_*"))


# ---- AM-PM and INL need codes to judge -----------------------------------------------------------
@pytest.mark.parametrize("codes", [[0, 63], [63], [0, 0, 5]])
def test_ampm_over_fewer_than_two_nonzero_codes_raises(codes):
    with pytest.raises(ValueError, match="two needed") as e:
        post.ampm(codes, [10.0] * len(codes))
    _one_line(e)


def test_ampm_and_linearity_refuse_nan():
    with pytest.raises(ValueError, match="not all finite"):
        post.ampm([1, 2, 3], [1.0, float("nan"), 2.0])
    with pytest.raises(ValueError, match="not all finite"):
        post.linearity([0, 1, 2], [0.0, float("nan"), 2.0])


@pytest.mark.parametrize("codes", [[0, 63], [63]])
def test_linearity_over_fewer_than_three_codes_raises(codes):
    with pytest.raises(ValueError, match="three needed") as e:
        post.linearity(codes, [1e-3 * c for c in codes])
    _one_line(e)


def test_linearity_of_a_falling_amplitude_raises():
    """An amplitude that falls with the code has no LSB to measure INL in (a reversed or dead
    array): an error, not an INL."""
    with pytest.raises(ValueError, match="does not rise with code"):
        post.linearity([0, 1, 2], [3e-3, 2e-3, 1e-3])


# ---- the tile supply row (spec row idd: the whole tile) ------------------------------------------
def _res_tt(tile=True):
    sm = {"idd_max": 5.55, "inl": 0.1, "dnl": 0.1, "ampm": 1.0}
    if tile:
        sm.update(idd_decoder=0.3, idd_tile_max=5.85)
    return {"corners": {"tt-typ-typ": {"summary": sm}}, "mc": {"runs": [], "corner": "tt-typ-typ", "codes": []}}


def test_tile_row_is_the_tile():
    f = runner.results_json(SPEC, _res_tt())["figures"]
    assert f["idd"]["corners"] == {"tt-typ-typ": 5.85} and "idd_array" not in f


def test_tile_row_without_decoder_fails_loudly():
    """No decoder supply in the summary: the idd row is never the array's alone."""
    with pytest.raises(runner.TileSupplyError, match="tt-typ-typ has no tile supply") as e:
        runner.results_json(SPEC, _res_tt(tile=False))
    _one_line(e)


def test_array_only_figure_under_its_own_name():
    """Asked explicitly: the array's figure as idd_array, no idd row (spec-check: FAIL missing)."""
    f = runner.results_json(SPEC, _res_tt(tile=False), array_only=True)["figures"]
    assert f["idd_array"]["corners"] == {"tt-typ-typ": 5.55} and "idd" not in f


def test_decoder_view_missing_is_one_line(tmp_path, root):
    from dutile.characterise import stage
    with pytest.raises(FileNotFoundError, match="routed decoder view .*decoder.*cdl missing") as e:
        stage.decoder_supply(SPEC, _res_tt(tile=False), tmp_path / "out", root, TT)
    _one_line(e)


def test_decoder_view_garbled_is_one_line(tmp_path, root):
    """A CDL without its .SUBCKT line: one line naming the file, no figure."""
    from dutile.characterise import stage
    from dutile.decoder.gen import DecoderSpec
    d = root / SPEC.name / "decoder"
    d.mkdir(parents=True)
    cdl = d / f"{DecoderSpec(SPEC.msb, SPEC.lsb).name}.cdl"
    cdl.write_text("* truncated by a crash\nX1 a b sg13g2_inv_1\n")
    with pytest.raises(ValueError, match="unreadable: decoder CDL: no .SUBCKT line") as e:
        stage.decoder_supply(SPEC, _res_tt(tile=False), tmp_path / "out", root, TT)
    assert str(cdl) in _one_line(e)


def test_decoder_supply_refuses_a_corner_it_was_not_given(tmp_path, root):
    from dutile.characterise import stage
    from dutile.decoder.gen import DecoderSpec
    d = root / SPEC.name / "decoder"
    d.mkdir(parents=True)
    (d / f"{DecoderSpec(SPEC.msb, SPEC.lsb).name}.cdl").write_text(".SUBCKT dec A B\n.ENDS\n")
    res = _res_tt(tile=False)
    res["corners"]["ss-wcs-wcs"] = res["corners"]["tt-typ-typ"]
    with pytest.raises(ValueError, match="ss-wcs-wcs"):
        stage.decoder_supply(SPEC, res, tmp_path / "out", root, TT)


@pytest.mark.parametrize("missing", ["tt-typ-typ", "ss-wcs-wcs"])
def test_add_decoder_supply_refuses_a_corner_without_its_bench(missing):
    """Two corners of results, the decoder bench of one of them only (either one): one line
    naming the corner without its bench, and no tile supply written to either corner."""
    from dutile.characterise import stage
    res = _res_tt(tile=False)
    res["corners"]["ss-wcs-wcs"] = {"summary": dict(res["corners"]["tt-typ-typ"]["summary"])}
    decs = {c: {"idd_decoder_max": 0.3e-3, "max_err_lsb": 0.01} for c in ("tt-typ-typ", "ss-wcs-wcs")
            if c != missing}
    with pytest.raises(ValueError, match=f"no decoder bench at \\['{missing}'\\]") as e:
        stage.add_decoder_supply(res, decs)
    _one_line(e)
    assert all("idd_tile_max" not in d["summary"] for d in res["corners"].values())


def test_add_decoder_supply_adds_each_corners_own_bench():
    """Unequal decoder supplies at two corners land each on its own corner (in both orders of
    the benches): idd_tile_max = idd_max + that corner's decoder supply."""
    from dutile.characterise import stage
    for order in (("tt-typ-typ", "ss-wcs-wcs"), ("ss-wcs-wcs", "tt-typ-typ")):
        res = _res_tt(tile=False)
        res["corners"]["ss-wcs-wcs"] = {"summary": dict(res["corners"]["tt-typ-typ"]["summary"], idd_max=5.0)}
        supply = {"tt-typ-typ": 0.30e-3, "ss-wcs-wcs": 0.25e-3}
        decs = {c: {"idd_decoder_max": supply[c], "max_err_lsb": 0.01} for c in order}
        stage.add_decoder_supply(res, decs)
        assert res["corners"]["tt-typ-typ"]["summary"]["idd_tile_max"] == pytest.approx(5.55 + 0.30)
        assert res["corners"]["ss-wcs-wcs"]["summary"]["idd_tile_max"] == pytest.approx(5.0 + 0.25)


# ---- the post-layout tables -------------------------------------------------------------------------
def _pl_summary(**kw):
    sm = {"pout_fs": 0.0, "idd_tile_max": 5.8, "idd_max": 5.5, "inl": 0.1, "dnl": 0.1, "ampm": 1.0,
          "hd2_worst": -30.0, "s22_worst": -12.0}
    sm.update(kw)
    return {"summary": sm, "codes": {}}


def test_postlayout_table_without_the_tile_row_is_no_pass():
    """The extracted tile supply absent (decoder not added): FAIL (missing), never a table
    without that row; with it present the table passes."""
    from dutile.characterise import postlayout as pl
    sch = {"corners": {"tt-typ-typ": _pl_summary()}}
    tab, ok = pl.table(SPEC, sch, {"corners": {"tt-typ-typ": _pl_summary()}})
    assert ok, tab
    ext = _pl_summary()
    del ext["summary"]["idd_tile_max"]
    tab, ok = pl.table(SPEC, sch, {"corners": {"tt-typ-typ": ext}})
    assert not ok
    assert any(l.startswith("| tile supply") and l.rstrip().endswith("FAIL (missing) |") for l in tab.splitlines())


@pytest.mark.parametrize("bad", ["abc", float("nan")])
def test_postlayout_table_garbled_figure_is_no_pass(bad):
    """A word or a NaN where the extracted HD2 stands: FAIL, naming it."""
    from dutile.characterise import postlayout as pl
    sch = {"corners": {"tt-typ-typ": _pl_summary()}}
    tab, ok = pl.table(SPEC, sch, {"corners": {"tt-typ-typ": _pl_summary(hd2_worst=bad)}})
    assert not ok
    assert any(l.startswith("| HD2 worst code") and f"FAIL (not a number: {bad!r})" in l for l in tab.splitlines())


def test_postlayout_table_extracted_corner_not_in_schematic_is_judged():
    from dutile.characterise import postlayout as pl
    tab, ok = pl.table(SPEC, {"corners": {}}, {"corners": {"ss-wcs-wcs": _pl_summary(s22_worst=-9.0)}})
    assert not ok and "| ss-wcs-wcs | - | -9.0 |" in tab


def test_postlayout_phase_table_without_its_bench_is_no_pass():
    """An extracted corner whose weight-phase codes were not characterised: FAIL (missing)."""
    from dutile.characterise import postlayout as pl
    codes = {c: {"amp": 1e-3 * c, "phase": 0.0, "settle": {"periods": 20}} for c in (0, 4, 32, 63)}
    ext = {"corners": {"tt-typ-typ": {"summary": {"unary_drift": 0.5}, "codes": codes}}}
    tab, ok = pl.phase_table(SPEC, {"corners": {}}, ext, {})
    assert not ok and "FAIL (missing: codes [1, 2, 4]" in tab
    ext["corners"]["tt-typ-typ"]["summary"] = {"weight_phase": {"1": 0.1, "2": 0.1}, "weight_phase_worst": 0.1}
    tab, ok = pl.phase_table(SPEC, {"corners": {}}, ext, {})
    assert not ok and "FAIL (missing: fewer than two unary codes)" in tab


# ---- the post-layout device match: the same pairing in every process ----------------------------------
MATCH = r"""
import json
from dutile.characterise import postlayout as pl
# two identical chains (nmos A, pmos B); the extracted list names the B devices crosswise, so
# the pairing depends on which tied class is individualised first
sch = [("A1", "P1", "G", "Q1", "VSS", "sg13_lv_nmos", 1.0, 0.13),
       ("A2", "P2", "G", "Q2", "VSS", "sg13_lv_nmos", 1.0, 0.13),
       ("B1", "Q1", "G", "VDD", "VDD", "sg13_lv_pmos", 2.0, 0.13),
       ("B2", "Q2", "G", "VDD", "VDD", "sg13_lv_pmos", 2.0, 0.13)]
ext = [("x0", "n1", "G", "m1", "VSS", "sg13_lv_nmos", 1.0, 0.13),
       ("x1", "n2", "G", "m2", "VSS", "sg13_lv_nmos", 1.0, 0.13),
       ("x2", "m2", "G", "VDD", "VDD", "sg13_lv_pmos", 2.0, 0.13),
       ("x3", "m1", "G", "VDD", "VDD", "sg13_lv_pmos", 2.0, 0.13)]
print(json.dumps(pl.match_devices(sch, ext, fixed=("G", "VDD", "VSS")), sort_keys=True))
"""


def test_device_match_same_in_every_process():
    """The match run in four Python processes with different PYTHONHASHSEED values gives one
    pairing (with the built-in hash() of strings, seeds 0 and 2 paired this case differently),
    and that pairing keeps the chains: x0-x3 and x1-x2 map onto one chain each."""
    out = set()
    for seed in ("0", "1", "2", "3"):
        env = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(ROOT))
        r = subprocess.run([sys.executable, "-c", MATCH], capture_output=True, text=True, env=env, cwd=ROOT)
        assert r.returncode == 0, r.stderr
        out.add(r.stdout.strip())
    assert len(out) == 1, out
    m = json.loads(out.pop())
    assert sorted(m.values()) == ["A1", "A2", "B1", "B2"]
    assert m["x0"][1] == m["x3"][1] and m["x1"][1] == m["x2"][1]      # chain kept
    assert m["x0"][0] == "A" and m["x3"][0] == "B"


def test_device_match_refuses_a_different_circuit():
    from dutile.characterise import postlayout as pl
    sch = [("A1", "P", "G", "Q", "VSS", "sg13_lv_nmos", 1.0, 0.13)]
    ext = [("x0", "P", "G", "Q", "VSS", "sg13_lv_nmos", 1.5, 0.13)]
    with pytest.raises(ValueError, match="differs from the schematic"):
        pl.match_devices(sch, ext, fixed=("G", "VSS", "P", "Q"))


# ---- the LO-skew reader -------------------------------------------------------------------------------
def _skew_file(tmp_path, lines):
    (tmp_path / "lo_skew.txt").write_text("\n".join(lines) + "\n")
    return tmp_path / "lo_skew.txt"


@pytest.mark.parametrize("lines,match", [
    (None, "missing"),
    (["D 0 1.01e-09", "D 1 1.02e-09"], "no 'REF <time>' first line"),
    (["REF abc", "D 0 1.01e-09", "D 1 1.02e-09"], "REF 'abc' is not a number"),
    (["REF 1e-09", "D 0 1.01e-09", "D 1 $&d1"], "holds a word where a number stands"),
    (["REF 1e-09", "D 0 1.01e-09"], "1 of 2 LO gates without a delay"),
    (["REF 1e-09", "D 0 1.01e-09", "D 1"], "gate 1 has no measured crossing"),
    (["REF 1e-09", "D 0 1.01e-09", "X 1 1.0"], "unparsed line"),
])
def test_skew_reader_refuses_missing_or_garbled(tmp_path, lines, match):
    from dutile.array import skew
    f = tmp_path / "lo_skew.txt" if lines is None else _skew_file(tmp_path, lines)
    with pytest.raises(RuntimeError, match=match) as e:
        skew.read_delays(f, 2)
    assert str(f) in _one_line(e)


# ---- the unit cell's targets from the hand analysis ------------------------------------------------------
def test_unitcell_hand_targets(tmp_path):
    """No hand stage output and no size: one line naming the missing file (no typed value stands
    in); a hand.json without its headroom ss row, without matching, or with a word for a number:
    one line naming the file."""
    from dutile.unitcell import stage
    with pytest.raises(ValueError, match="no hand analysis") as e:
        stage.hand_targets(tmp_path)
    assert str(tmp_path / "hand" / "hand.json") in _one_line(e)
    (tmp_path / "hand").mkdir()
    f = tmp_path / "hand" / "hand.json"
    good = {"headroom": [{"mos": "tt", "vs": 0.5}, {"mos": "ss", "vs": 0.42}], "matching": {"sigma_u": 0.01}}
    f.write_text(json.dumps(good))
    t = stage.hand_targets(tmp_path)
    assert t["v_tail_ss"] == 0.42 and t["sigma_hand"] == 0.01 and "this build" in t["src"]
    for bad, match in [({"matching": {"sigma_u": 0.01}}, "no 'headroom'"),
                       ({"headroom": [{"mos": "tt", "vs": 0.5}], "matching": {"sigma_u": 0.01}}, "0 ss rows"),
                       ({"headroom": good["headroom"]}, "no 'matching'"),
                       ({"headroom": [{"mos": "ss", "vs": "abc"}], "matching": {"sigma_u": 0.01}}, "not a finite number")]:
        f.write_text(json.dumps(bad))
        with pytest.raises(ValueError, match=match) as e:
            stage.hand_targets(tmp_path)
        assert str(f) in _one_line(e)
    f.write_text('{"headroom": [')
    with pytest.raises(ValueError, match="unreadable") as e:
        stage.hand_targets(tmp_path)
    _one_line(e)


# ---- the balun cache ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("garble", ["removed", "word"])
def test_balun_cache_without_overlay_is_refused(tmp_path, garble):
    """A post-layout cache hit without its extraction overlay, or with a word in its place: one
    line, before any simulation (it would have simulated the bare schematic of pre-distorted
    values)."""
    from dutile.balun import flow
    d = json.loads((CASES / "balun_2p5G.json").read_text())
    if garble == "removed":
        del d["overlay"]
    else:
        d["overlay"] = "abc"
    c = tmp_path / "cache.json"
    c.write_text(json.dumps(d))
    with pytest.raises(ValueError, match="no 'overlay' list") as e:
        flow.design_balun(2.5e9, 50.0, cache=c, reuse_stale=True, work=tmp_path / "w")
    _one_line(e)
    assert not (tmp_path / "w").exists()


# ---- the extracted netlists' readers: nothing is left out unread ----------------------------------------
def test_postlayout_parse_refuses_what_it_would_leave_out():
    """An element outside any .subckt, or a control line (.include) in the extracted netlist,
    would have been skipped: one line naming it."""
    from dutile.characterise import postlayout as pl
    good = ".subckt top A B\nC1 A B 1f\n.ends\n.end\n"
    assert pl.parse(good)["top"]["c"] == [("C1", "A", "B", 1e-15)]
    with pytest.raises(ValueError, match="element outside any .subckt.*C9 A B 2f") as e:
        pl.parse(good.replace(".end\n", "C9 A B 2f\n.end\n"))
    _one_line(e)
    with pytest.raises(ValueError, match="unexpected control line.*.include") as e:
        pl.parse(good.replace("C1 A B 1f", ".include other.spice\nC1 A B 1f"))
    _one_line(e)
    with pytest.raises(ValueError, match="unexpected element"):
        pl.parse(good.replace("C1 A B 1f", "L1 A B 1n"))


def test_skew_netlist_refuses_an_unknown_element():
    from dutile.array import skew
    net = (".subckt top LO VSS\nR1 LO a_10_20 5\nC1 a_10_20 VSS 1f\n"
           "X1 a_0_0 LO a_5_0 VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    ports, body, gates = skew.flatten_netlist(net)
    assert ports == ["LO", "VSS"] and len(body) == 3 and gates == [("lo", "LO", (0, 0))]
    with pytest.raises(RuntimeError, match="unparsed element line.*D1") as e:
        skew.flatten_netlist(net.replace(".ends", "D1 a_0_0 VSS dantenna\n.ends"))
    _one_line(e)


# ---- the CI chain's report (tests/conftest.py _Chain) ------------------------------------------
def _fake_chain(tmp_path, script: str):
    """A _Chain whose process is `script` (python -c) instead of tests/chain.py."""
    import subprocess
    import sys
    from tests.conftest import _Chain
    ch = _Chain()
    ch.root = tmp_path
    ch.proc = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True)
    return ch


def test_chain_step_error_fails_that_step_and_the_later_ones(tmp_path):
    """The chain reports an error at the balun step: the array (done before) is read, the balun
    step and the benches after it fail with the chain's one line."""
    import pickle
    (tmp_path / "array_n6.pkl").write_bytes(pickle.dumps(("spec", "out", {"top": "x"})))
    ch = _fake_chain(tmp_path, "print('done array_n6'); print('a tool line'); "
                               "print('error product_balun ValueError: balun cache garbled')")
    assert ch.result("array_n6") == ("spec", "out", {"top": "x"})
    for step in ("product_balun", "tile_runs"):
        with pytest.raises(RuntimeError, match="error product_balun ValueError: balun cache garbled") as e:
            ch.result(step)
        _one_line(e)


def test_chain_that_ends_without_a_step_fails_it(tmp_path):
    """The chain's process ends (exit 3) after the array: the balun step is never a pass."""
    import pickle
    (tmp_path / "array_n6.pkl").write_bytes(pickle.dumps(1))
    ch = _fake_chain(tmp_path, "import sys; print('done array_n6'); sys.exit(3)")
    assert ch.result("array_n6") == 1
    with pytest.raises(RuntimeError, match=r"ended \(exit 3\) without step product_balun") as e:
        ch.result("product_balun")
    _one_line(e)


def test_chain_not_started_fails(tmp_path):
    from tests.conftest import _Chain
    with pytest.raises(RuntimeError, match="not started"):
        _Chain().result("array_n6")


def test_extracted_capacitances_sum_the_same_in_any_order():
    """postlayout.sum_caps sums each node pair in one order, so the sums are the same to the
    last bit whatever order Magic wrote the capacitances in."""
    import random
    from dutile.characterise import postlayout as pl
    rnd = random.Random(7)
    caps = [("A", "B", rnd.uniform(-1e-15, 3e-15)) for _ in range(200)] + \
           [("B", "A", rnd.uniform(0, 1e-16)) for _ in range(50)] + [("A", "C", 1e-15), ("C", "C", 5e-15)]
    ref = pl.sum_caps(caps)
    for seed in range(3):
        sh = list(caps)
        random.Random(seed).shuffle(sh)
        assert pl.sum_caps(sh) == ref


def test_extracted_capacitance_cards_on_the_1aF_grid():
    """postlayout.cap_card: the two pairs that differed by Magic's last printed unit between two
    CI runs of one GDS (9.03292 / 9.03293 fF, 1.53247 / 1.53248 fF) give one card each, and so
    does a sum on the half aF that float rounding puts either side of it; values
    1 aF apart give two cards; a value under half an aF gives none; the card's value is the
    capacitance to within half an aF."""
    from dutile.characterise import postlayout as pl
    for x, y in ((9.03292e-15, 9.03293e-15), (1.53247e-15, 1.53248e-15)):
        assert pl.cap_card(3, "EN_T3", "VSS", x) == pl.cap_card(3, "EN_T3", "VSS", y)
    # a sum on the half aF with float rounding either side (a pair of two Magic runs): one card
    assert pl.cap_card(1, "A", "B", 1.1425e-15 + 2e-28) == pl.cap_card(1, "A", "B", 1.1425e-15 - 2e-28)
    assert pl.cap_card(0, "A", "B", 2.000e-15) != pl.cap_card(0, "A", "B", 2.001e-15)
    assert pl.cap_card(0, "A", "B", 0.4e-18) is None
    for v in (9.03292e-15, 0.6e-18, 123.4567e-15):
        card = pl.cap_card(5, "A", "B", v)
        assert card.split()[:3] == ["C5", "A", "B"]
        assert abs(float(card.split()[3]) - v) <= 0.5e-18 + 1e-30


def test_extracted_fingers_merge_keeps_each_nets_junctions():
    """postlayout.merge_fingers: two fingers of one transistor, the second drawn the other way
    round, become one instance with m=2 whose junction area and perimeter on each net, times m,
    are the fingers' sums on that net; a finger of another width, a device with another
    parameter and a device on other nets stay as they are."""
    from dutile.characterise import postlayout as pl
    devs = [("x1", ["A", "G", "B", "VSS"], "sg13_lv_nmos", "ad=1p pd=2u as=3p ps=4u w=1u l=0.5u"),
            ("x2", ["B", "G", "A", "VSS"], "sg13_lv_nmos", "ad=5p pd=6u as=9p ps=11u w=1u l=0.5u"),
            ("x3", ["A", "G", "B", "VSS"], "sg13_lv_nmos", "ad=1p pd=2u as=3p ps=4u w=2u l=0.5u"),
            ("x4", ["A", "G", "B", "VSS"], "sg13_lv_nmos", "ad=1p pd=2u as=3p ps=4u w=1u l=0.5u ng=2"),
            ("x5", ["A", "G", "C", "VSS"], "sg13_lv_nmos", "ad=1p pd=2u as=3p ps=4u w=1u l=0.5u")]
    out, n = pl.merge_fingers(devs)
    assert n == 1 and [d[0] for d in out] == ["x1", "x3", "x4", "x5"]
    p = dict(kv.split("=") for kv in out[0][3].split())
    assert out[0][1] == ["A", "G", "B", "VSS"] and p["m"] == "2" and p["w"] == "1u"
    # on net A: x1's drain (1p, 2u) and x2's source (9p, 11u); on net B: x1's source (3p, 4u) and
    # x2's drain (5p, 6u)
    assert 2 * pl._val(p["ad"]) == pytest.approx(10e-12) and 2 * pl._val(p["pd"]) == pytest.approx(13e-6)
    assert 2 * pl._val(p["as"]) == pytest.approx(8e-12) and 2 * pl._val(p["ps"]) == pytest.approx(10e-6)
    assert out[1:] == [tuple(d) for d in devs[2:]]
