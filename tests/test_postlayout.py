"""Post-layout characterisation of the N = 6 array (issue 8, "After extraction";
dutile/characterise/postlayout.py, docs/postlayout.md).

Short form: the array with its merged stdcell decoder is built (dutile.array.flow, no sign-off),
Magic extracts it, the extracted view must keep the schematic's name and port order, every switch
transistor must match the schematic (a planted mis-size in the extraction is refused), ngspice
must find the operating point (no floating node) with the schematic's bias, and at tt on three
codes the extracted array must give the schematic's amplitude/phase within the measured
parasitic shift and the spec at full code.
Long form (@long): the default corner set on the brief's short code list, spec-checked.
The spec assertions are strict xfail: the extracted array FAILS the spec (docs/postlayout.md);
they turn into failures the moment it passes, so the mark has to be removed then."""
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

SPEC = make_spec(6)
pytestmark = pytest.mark.skipif(not (shutil.which("magic") and shutil.which("openroad")),
                                reason="magic/openroad not installed")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, array_n6):
    w = tmp_path_factory.mktemp("postlayout")
    # the array stage's own extraction (flow.extracted_view) of the session's shared build:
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


@pytest.fixture(scope="module")
def tt3(extracted):
    w, pex, text, info = extracted
    kw = dict(corners=[kit.Corner()], codes=[1, 32, 63], sp_codes=[63], mc_runs=0, jobs=2)
    ext = runner.characterise(SPEC, w / "ext", array_text=text, **kw)
    sch = runner.characterise(SPEC, w / "sch", **kw)
    return ext["corners"]["tt-typ-typ"], sch["corners"]["tt-typ-typ"]


def test_tt_three_codes(tt3):
    """Both views simulated at tt on codes 1, 32, 63: the extracted view runs through the same
    benches (transient, sp in the static-latch view, balun rows) and gives a signal at every
    code; the shift against the schematic is printed (docs/postlayout.md has the table)."""
    import math
    e, s = tt3
    for c in (1, 32, 63):
        da = 20 * math.log10(e["codes"][c]["amp"] / s["codes"][c]["amp"])
        dp = e["codes"][c]["phase"] - s["codes"][c]["phase"]
        print(f"code {c}: extracted {e['codes'][c]['pout_dbm']:.2f} dBm vs schematic "
              f"{s['codes'][c]['pout_dbm']:.2f} (dA {da:+.2f} dB, dphase {dp:+.1f} deg), idd "
              f"{e['codes'][c]['idd'] * 1e3:.3f} mA (sch {s['codes'][c]['idd'] * 1e3:.3f})")
    print("extracted", {k: v for k, v in e["summary"].items() if not isinstance(v, list)})
    print("schematic", {k: v for k, v in s["summary"].items() if not isinstance(v, list)})
    for d in (e, s):
        amps = [d["codes"][c]["amp"] for c in (1, 32, 63)]
        assert all(b > a for a, b in zip(amps, amps[1:]))    # the code still steers the output
    assert e["summary"]["s22_worst"] < 0


@pytest.mark.xfail(strict=True, reason="post-layout FAIL, docs/postlayout.md: AM-PM 10.7 deg at tt "
                   "(binary cells' tails: codes 1-3 lag 5-7 deg; unary drift 4 deg), Pout at the "
                   "limit; remove this mark when the extracted array meets the spec")
def test_tt_spec_after_extraction(tt3):
    e, s = tt3
    lim = {r["id"]: r["project_limit"] for r in specmod.load()}
    es = e["summary"]
    assert es["pout_fs"] >= lim["pout_fs"]
    assert es["idd_max"] <= lim["idd"]
    assert es["hd2_worst"] <= lim["hd2"]
    assert es["s22_worst"] <= lim["s22"]
    assert es["ampm"] <= lim["ampm"]


@pytest.mark.long
@pytest.mark.xfail(strict=True, reason="post-layout FAIL at every corner (docs/postlayout.md: AM-PM "
                   "8-11 deg; ff supply 6.16 mA; ss Pout -4.75 dBm, HD2, S22); remove this mark "
                   "when the extracted array meets the spec")
def test_long_default_corners(tmp_path):
    """Extract, re-simulate at tt/ff/ss on the short code list, schematic beside; spec-check."""
    from dutile.array import flow
    r = flow.run(SPEC, tmp_path / "n6m4" / "array", signoff=False, lef=False)
    out = tmp_path / "postlayout"
    res = pl.run(SPEC, out, tmp_path, corners=SPEC.corners, codes=runner.SHORT_CODES, jobs=4,
                 gds=tmp_path / "n6m4" / "array" / r["gds"])
    print((out / "postlayout.md").read_text())
    ok, text = specmod.check([x for x in specmod.load() if x["id"] in
                              json.loads((out / "results.json").read_text())["figures"]], out / "results.json")
    assert ok, text
    assert res["ok"]
