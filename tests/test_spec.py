"""The specification table is fixed after milestone 1: this test pins every limit."""
import pytest

from dutile import spec as spectab
from tests.conftest import CASES

PINNED = {  # id: (sense, brief limit, project limit)
    "pout_fs": ("min", -3.0, -3.0),
    "idd": ("max", 6.0, 6.0),
    "inl": ("max", 0.5, 0.5),
    "dnl": ("max", 0.5, 0.5),
    "ampm": ("max", 5.0, 5.0),
    "imbalance": ("max", 0.5, 0.5),
    "phase_err": ("max", 5.0, 5.0),
    "s22": ("max", -10.0, -10.0),
    "hd2": ("max", -25.0, -25.0),
    "area": ("max", 0.6, 0.6),
}


BENCHES_PINNED = {"weight_phase": ("max", 1.0, "ampm"), "unary_drift": ("max", 2.0, "ampm")}


def test_bench_limits_pinned():
    """The bench limits of issue 14 (spec/spec.yaml `benches:`) as written there, each serving a
    row of the table."""
    rows = spectab.load_benches()
    assert {r["id"]: (r["sense"], r["project_limit"], r["serves"]) for r in rows} == BENCHES_PINNED
    assert all(r["condition"].strip() and r["source"] for r in rows)


def test_bench_limits_refuse_a_garbled_table(tmp_path):
    """No `benches` list, or a bench serving no row of the table: an error, never a limit."""
    import yaml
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
    rows = spectab.load()
    assert [r["id"] for r in rows] == list(PINNED)
    for r in rows:
        assert (r["sense"], r["brief_limit"], r["project_limit"]) == PINNED[r["id"]], r["id"]
        assert r["reason"].strip() and r["condition"].strip()
    revised = [r["id"] for r in rows if r["brief_limit"] != r["project_limit"]]
    assert revised == []                     # milestone 1 revised no limit


def test_spec_check_pass(dutile):
    r = dutile("spec-check", str(CASES / "results_pass.yaml"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.count("PASS") == len(PINNED) and "FAIL" not in r.stdout


def test_spec_check_fail(dutile):
    r = dutile("spec-check", str(CASES / "results_fail.yaml"))
    assert r.returncode == 1
    out = r.stdout
    assert "| Output at full code | dBm | >= -3 | >= -3 |" in out
    fails = [l for l in out.splitlines() if "FAIL" in l]
    # S22 at ss is -9.2 dB (fails by 0.8 dB), HD2 is missing
    assert any(l.startswith("| S22 ") and "-9.2" in l and "-0.8" in l for l in fails), out
    assert any(l.startswith("| Second harmonic ") and "missing" in l for l in fails), out
    assert len(fails) == 2


def test_spec_check_mc_worst_counts(tmp_path, dutile):
    p = tmp_path / "r.json"
    p.write_text('{"figures": {"inl": {"corners": {"tt-typ-typ": 0.2}, "mc": {"n": 60, "mean": 0.2, '
                 '"sigma": 0.05, "worst": 0.55}}}}')
    r = dutile("spec-check", str(p))
    assert r.returncode == 1
    inl = [l for l in r.stdout.splitlines() if l.startswith("| Amplitude INL")][0]
    assert "FAIL" in inl and "0.55" in inl
