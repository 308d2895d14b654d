"""Unit current source: sizing, DRC/LVS of the default cell, bench figures from ngspice.

Short form (make test): DRC+LVS of the 70 uA unit and dummy cells, tt current, the default
size's compliance at tt/ff/ss against the switch tail of the switch it draws, a 30-instance mismatch MC against Pelgrom.  Long (make mc): 100-instance MC, the
ring assembly and the other unit currents' sign-off.
"""
import math
import shutil
from pathlib import Path

import pytest

from dutile import kit
from dutile.params import make_spec
from dutile.unitcell import benches, cells, sizing, stage
from tests.unmet import unmet

IU = 70e-6
BITS = 6


@pytest.fixture(scope="module")
def sz():
    return sizing.size_unit(IU, BITS)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("uc70")
    return out, cells.build_cells(IU, BITS, out, kinds=("unit", "dummy", "edge_lr"))


def test_sizing_meets_matching_target(sz):
    # Pelgrom from the kit mismatch file: predicted 3-sigma INL well under 0.5 LSB
    assert sz["sigma_pelgrom"] <= sz["sigma_target"]
    assert sz["inl_3sigma_lsb"] <= 0.3
    mp = sizing.mismatch_params()
    assert mp["A_VT"] > 0 and "sg13g2_moslv_mismatch.lib" in mp["source"]["delvto"]
    assert sz["src"]["l"] >= sizing.L_SRC_MIN and sz["src"]["ng"] % 2 == 0
    assert 0.3 < sz["VBN"] < 0.7 and sz["VBN"] < sz["VBC"] < 1.0


def test_sizing_rejects_bad_input():
    with pytest.raises(ValueError):
        sizing.size_unit(0.5e-6, 6)
    with pytest.raises(ValueError):
        sizing.size_unit(70e-6, 20)


@pytest.mark.parametrize("kind", ["unit", "dummy", "edge_lr"])
def test_default_cell_drc_lvs_clean(built, kind):
    out, info = built
    n = info["cells"][kind]["name"]
    r = cells.signoff_cell(out / f"{n}.gds", out / f"{n}.cdl", n, out / "signoff")
    assert r["drc_total"] == 0, r["drc_summary"]
    assert r["lvs_match"], r["lvs_summary"]


def test_lvs_catches_planted_size_fault(built, tmp_path):
    """Planted fault: the netlist's source width edited by 10 % must fail LVS (sizes compared)."""
    out, info = built
    n = info["cells"]["unit"]["name"]
    cdl = (out / f"{n}.cdl").read_text()
    w = info["sizing"]["src"]["w"]
    bad = cdl.replace(f"w={w:g}u", f"w={round(w * 1.1, 3):g}u", 1)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    from dutile.signoff import run_lvs
    r = run_lvs(out / f"{n}.gds", tmp_path / "bad.cdl", n, tmp_path / "lvs")
    assert not r.match


@pytest.fixture(scope="module")
def dcac(sz):
    return {c.mos: benches.dc_ac(sz, c) for c in (kit.parse_corner("tt"), kit.parse_corner("ss"))}


def test_tt_current_near_iunit(dcac):
    r = dcac["tt"]
    for v, i in r["i_vdd"].items():
        assert abs(i / IU - 1) < 0.05, (v, i)
    assert 0.25 <= r["vx"] <= 0.35


@pytest.fixture(scope="module")
def default_unit():
    """The default size's unit source at tt, ff, ss and the switch tail of the switch that size
    draws (the hand analysis's switch headroom bench, as the unit-cell stage reads it)."""
    spec = make_spec(6)
    z = sizing.size_unit(spec.iunit, spec.bits)
    comp = {c: benches.dc_ac(z, kit.parse_corner(c))["compliance"] for c in ("tt", "ff", "ss")}
    return comp, stage.hand_targets(Path("/nonexistent"), spec)


@pytest.mark.parametrize("corner", [pytest.param(c, marks=unmet(f"n6m4.unitcell.compliance.{c}"), id=c)
                                    for c in ("tt", "ff", "ss")])
def test_compliance_below_switch_tail(default_unit, corner):
    """The default size's unit holds its current (1 % below its saturated line) down to the
    switch tail at ss less the tail dip: the limit is that of the switch the build draws, judged
    by the function the unit-cell datasheet judges with."""
    comp, hand = default_unit
    lim = stage.compliance_limit(hand["v_tail_ss"])
    print(f"compliance {corner} {comp[corner]:.4f} V, limit {lim:.4f} V (tail at ss {hand['v_tail_ss']:.4f} V)")
    assert stage.compliance_ok(hand["v_tail_ss"], comp[corner]), (corner, comp[corner], lim)


def test_compliance_below_swing_bottom(dcac):
    for c, r in dcac.items():
        # the stack must stay saturated at the swing bottom
        assert r["compliance"] < 1.2 - benches.SWING
        assert abs(r["i_lo"][1.2] / IU - 1) < 0.05


def _compliance_cases():
    import csv
    f = Path(__file__).parent / "fixtures" / "c-compliance" / "cases.csv"
    return [pytest.param(r, id=r["case"]) for r in csv.DictReader(f.open())]


@pytest.mark.parametrize("case", _compliance_cases())
def test_compliance_judgement_cases(case):
    """Pairs (switch tail at ss, compliance) on both sides of the 30 mV rule and this build's
    pair (tests/fixtures/c-compliance): each gets its stated verdict from the one judgement."""
    assert case["expected"] in ("pass", "fail"), case
    got = stage.compliance_ok(float(case["v_tail_ss_V"]), float(case["compliance_V"]))
    assert got == (case["expected"] == "pass"), case


def test_compliance_judgement_refuses_garbage():
    for bad in (float("nan"), "abc", None):
        with pytest.raises(ValueError):
            stage.compliance_ok(bad, 0.3)
        with pytest.raises(ValueError):
            stage.compliance_ok(0.3, bad)


def test_rout_and_cout_figures(dcac, sz):
    r = dcac["tt"]
    assert r["rout_dc"] >= stage.rout_target(BITS)
    assert 0.5e-15 < r["cout_flo"] < 50e-15
    assert r["rout_flo"] > 10e3


def test_mc_sigma_matches_pelgrom(sz):
    m = benches.mc(sz, n=30, seed=11)
    assert m["n"] == 30
    # the Pelgrom prediction lies within a widened 95 % interval of the measured sigma
    lo, hi = m["ci95"]
    assert 0.7 * lo <= sz["sigma_pelgrom"] <= 1.3 * hi, (m["sigma_rel"], m["ci95"], sz["sigma_pelgrom"])
    assert m["sigma_rel"] < 2 * sz["sigma_target"]


@pytest.mark.long
def test_mc_long_100(sz):
    m = benches.mc(sz, n=100, seed=5)
    lo, hi = m["ci95"]
    assert lo <= sz["sigma_pelgrom"] * 1.1 and sz["sigma_pelgrom"] * 0.8 <= hi
    assert 3 * 0.5 * math.sqrt(2 ** BITS) * m["sigma_rel"] <= 0.5


@pytest.mark.long
@pytest.mark.parametrize("iu", [20e-6, 70e-6, 200e-6])
def test_family_and_ring_signoff(iu, tmp_path):
    info = cells.build_cells(iu, BITS, tmp_path)
    res = cells.signoff_all(info, tmp_path)
    for k, r in res.items():
        assert r["drc_total"] == 0, r["drc_summary"]
        assert r["lvs_match"], r["lvs_summary"]
