"""The hand analysis runs on the kit (ngspice + model files) and docs/hand-analysis.md is its output."""
from dutile import hand
from dutile.params import make_spec
from tests.conftest import ROOT


def test_hand_analysis_figures_and_doc(tmp_path):
    spec = make_spec(6)
    r = hand.analyse(spec)
    f = r["facts"]
    # facts really come from the kit files
    assert f["avt_n"]["source"].endswith("sg13g2_moslv_mismatch.lib:20")
    assert 1e-15 < f["cmim_typ"]["value"] < 3e-15
    assert f["cmim_bcs"]["value"] < f["cmim_typ"]["value"] < f["cmim_wcs"]["value"]
    # headroom came from ngspice, ordered by corner
    hr = {h["mos"]: h for h in r["headroom"]}
    assert hr["ss"]["vs"] < hr["tt"]["vs"] < hr["ff"]["vs"]
    # every spec row has a figure
    assert set(r["spec_rows"]) == {"pout_fs", "idd", "inl", "dnl", "ampm", "imbalance", "phase_err",
                                   "s22", "hd2", "area"}
    # power: a lossless ideal check of the arithmetic (Q -> inf, no termination: all of I1^2 Rin / 2)
    ideal = hand.balun_solve(spec, spec.flo, q_l=1e12, q_c=1e12, rterm=1e15)
    import math
    i1 = 2 / math.pi * spec.ifs
    assert abs(ideal["pout_dbm"] - 10 * math.log10(0.5 * i1 ** 2 * hand.RIN_DIFF / 1e-3)) < 0.01
    assert ideal["s22_db"] < -60 or ideal["s22_db"] > -0.1   # matched inputs or fully reflecting
    assert ideal["imb_db"] < 1e-6 and ideal["phase_err"] < 1e-6
    # the committed document is exactly what the script writes
    out = tmp_path / "hand.md"
    hand.write_doc(spec, r, out)
    assert out.read_text() == (ROOT / "docs" / "hand-analysis.md").read_text()
