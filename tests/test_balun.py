"""Balun: design equations, netlist views, 9-corner S-parameter bench (schematic and extracted),
planted fault, layout sign-off.  Figures come from ngspice runs on the kit models (cornerCAP /
cornerRES) with our spiral pi models; the re-centred values (schematic loop: params_sch,
post-layout loop: params) are the committed design in tests/cases/balun_2p5G.json (written by
flow.design_balun); the tests simulate them afresh with the current models and code, so a design
that no longer meets the spec fails here even when the cache key is stale."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

from dutile.balun import bench, design, flow
from dutile.balun.netlist import (CAP_NAMES, MIM_AREA_MAX, Balun, cmim_cap, device_table,
                                  kit_facts)

CASES = Path(__file__).resolve().parent / "cases"
FLO = 2.5e9
IFS = __import__('dutile.params', fromlist=['make_spec']).make_spec(6).ifs


def dac_admittance(flo: float = FLO, work=None) -> complex:
    """The DAC source admittance the balun is designed and checked with (measured afresh on the
    default size's array netlist: dutile.characterise.yout)."""
    from dutile.characterise import yout
    from dutile.params import make_spec
    return yout.ydac_for_balun(make_spec(6, flo=flo), work)


@pytest.fixture(scope="module")
def centred(tmp_path_factory):
    work = tmp_path_factory.mktemp("balun")
    d = flow.design_balun(FLO, 50.0, IFS, work=work, cache=CASES / "balun_2p5G.json", reuse_stale=True,
                          ydac=dac_admittance(FLO, work / "yout"))
    if d["stale"]:
        print("balun: tests/cases/balun_2p5G.json was centred with other model/code versions; "
              "checking those values against the current models (rebuild: flow.design_balun)")
    return d, work


# ---------------------------------------------------------------- design equations (fast)
def test_element_values_equations():
    h = design.hand_defaults()
    v = design.element_values(h["rdiff"], 50.0, FLO, k=h["k"])
    w0 = 2 * math.pi * FLO
    assert v["Zl"] == pytest.approx(h["rdiff"] * (1 + h["k"]))
    assert v["Rt"] == pytest.approx(v["Zl"] / h["k"])
    # every reactance X at flo; the feed tank and the pi shunt at OUTP
    assert w0 * v["L1"] == pytest.approx(v["X"]) and 1 / (w0 * v["C1a"]) == pytest.approx(v["X"])
    assert w0 ** 2 * v["L2"] * v["Cn"] == pytest.approx(1.0)
    assert v["Cp"] == pytest.approx(2 * v["C1a"])
    # nodal solve of the ideal network: the DAC sees rdiff, the output is sqrt(R'/Zl) of Vd
    r = design.ideal_response(v, FLO)
    assert abs(r["zdiff"] - h["rdiff"]) < 1e-6 * h["rdiff"]
    xb = 50.0 / design.CB_RATIO
    assert abs(r["vout_over_vd"]) == pytest.approx(math.sqrt((50 ** 2 + xb ** 2) / 50 / v["Zl"]) * 50 /
                                                   abs(complex(50, -xb)), rel=1e-6)


def test_element_values_rejects_bad_input():
    for bad in ((0, 50, FLO), (250, -1, FLO), (250, 50, float("nan"))):
        with pytest.raises(ValueError):
            design.element_values(*bad)


def test_high_pass_T_arm_is_cap_insensitive():
    """The reason for the T arm: with ideal lossless elements the diff->SE transfer moves
    < 0.2 dB for a +-10 % cap spread (the plain lattice's C arm moves ~0.8 dB)."""
    h = design.hand_defaults()
    v = design.element_values(h["rdiff"], 50.0, FLO, k=h["k"])
    g = [20 * math.log10(abs(design.ideal_response(v, FLO, cscale=c)["vout_over_vd"])) for c in (0.9, 1.0, 1.1)]
    assert max(g) - min(g) < 0.2


# ---------------------------------------------------------------- netlist views
def test_views(centred):
    d, _ = centred
    p = d["params"]
    rows = device_table(p)
    facts = kit_facts()
    for r in rows:
        if r["kind"] == "cmim":
            assert r["w"] * r["l"] <= MIM_AREA_MAX            # MIM.g
    for c in CAP_NAMES:        # units add up to the re-centred value
        tot = sum(cmim_cap(r["w"], r["l"], facts) for r in rows if r.get("elem") == c)
        assert tot == pytest.approx(p.caps[c], rel=0.01)
    assert {r["inst"] for r in rows if r["kind"] == "rppd"} == {"RtP", "RtN", "Rb"}
    sim = Balun(p).sim_view()
    lvs = Balun(p).lvs_view(4)
    assert sim.count(".subckt balun_l") == 4 and "cap_cmim" in sim and " rppd " in sim
    assert len(re.findall(r"^L\w+ .* inductor w=", lvs, re.M)) == 4
    assert len(re.findall(r"^R\w+ .* ptap1 ", lvs, re.M)) == 4 and "'" not in lvs
    # no ideal element in the block: only kit devices and our spiral subcircuits at top level
    body = sim.split(".SUBCKT balun")[1]
    for ln in body.splitlines():
        if ln and ln[0].lower() in "rclvi":
            raise AssertionError(f"ideal element in the block: {ln}")


# ---------------------------------------------------------------- 9 corners at 2.5 GHz
def test_corners_meet_spec(centred, tmp_path):
    """Schematic view of the schematic-loop values."""
    d, _ = centred
    p = d["params_sch"]
    figs = bench.corner_sweep(Balun(p).sim_view(), FLO, tmp_path, ifs=IFS, rdiff=d["values"]["rdiff"],
                              ydac=d["ydac"])
    assert len(figs) == 9
    for c, f in figs.items():
        for sid, (key, sense, lim) in bench.load_limits().items():
            assert bench.margin(key, sense, lim, f[key]) >= 0, (c, sid, f[key], lim)
        assert f["zin_err"] < 0.15, (c, f["zin_re"], f["zin_im"])
    # Touchstone written and read back by scikit-rf
    import skrf as rf
    nw = rf.Network(str(tmp_path / "sp_typ_typ" / "balun_typ_typ.s3p"))
    assert nw.nports == 3 and nw.f[0] <= 1e9 and nw.f[-1] >= 4e9
    assert flow.thesis_table(figs[("typ", "typ")]).count("|") > 20


def test_post_layout_meets_spec(centred, tmp_path):
    """Layout of the post-layout-loop values, extracted by Magic (spirals from our model):
    every figure within the specification's limits at all 9 cap/res corners."""
    from dutile.balun import extract
    d, _ = centred
    ex = extract.extracted_block(d["params"], tmp_path / "ext")
    assert ex["n_parasitic_c"] > 10 and ex["c_total_f"] > 50e-15
    figs = bench.corner_sweep(ex["block"], FLO, tmp_path / "sp", ifs=IFS, rdiff=d["values"]["rdiff"],
                              touchstone=False, ydac=d["ydac"])
    for c, f in figs.items():
        for sid, (key, sense, lim) in bench.load_limits().items():
            assert bench.margin(key, sense, lim, f[key]) >= 0, (c, sid, f[key], lim)


# ---------------------------------------------------------------- planted fault
FAULT_CAP = "Cp"


def test_planted_fault_cap_30pct_small(centred, tmp_path):
    """A real edit of the simulation netlist: the cmim instance(s) of FAULT_CAP (arm P's input
    shunt, the largest capacitor) get w and l scaled by sqrt(0.7), 30 % less capacitance.  Over
    the 9 cap/res corners the output power, the imbalance and the phase error must fail (the
    unedited netlist passes them: test_corners_meet_spec).  S22 is printed: with the DAC's own
    admittance at the inputs the back-termination holds it (-12.7 dB measured), no single
    capacitor 30 % small moves it past -10 dB any more (docs/balun.md, planted-fault table)."""
    d, _ = centred
    p = d["params_sch"]
    good = Balun(p).sim_view()
    k = math.sqrt(0.7)

    def shrink(m):
        return f"{m.group(1)}w='{float(m.group(2)) * k:.3f}u' l='{float(m.group(3)) * k:.3f}u'"
    bad, n = re.subn(rf"^(x{FAULT_CAP}_\d+ .*cap_cmim )w='([\d.]+)u' l='([\d.]+)u'", shrink, good, flags=re.M)
    assert n >= 1 and bad != good
    figs = bench.corner_sweep(bad, FLO, tmp_path, ifs=IFS, rdiff=d["values"]["rdiff"], touchstone=False,
                              ydac=d["ydac"])
    lim = bench.load_limits()
    worst = {sid: max(figs.values(), key=lambda f: -bench.margin(key, sense, l, f[key]))[key]
             for sid, (key, sense, l) in lim.items()}
    print("faulted", FAULT_CAP, worst)
    for sid in ("pout_fs", "imbalance", "phase_err"):
        key, sense, l = lim[sid]
        assert bench.margin(key, sense, l, worst[sid]) < 0, (sid, worst[sid])


# ---------------------------------------------------------------- layout
def test_layout_drc_lvs_clean(product_balun, tmp_path):
    """The balun the product builds, as its balun stage laid it out and signed it off in the
    test session (tests/chain.py _product_balun: kit DRC, kit LVS, the geometry check): clean
    and matched, within the area; the geometry-versus-model check on its GDS passes and catches
    a spiral model that no longer matches the drawing."""
    root, info, _ = product_balun
    out = root / "n6m4" / "balun"
    assert info["drc_clean"], info["drc"]
    assert info["lvs_match"], info["lvs"]
    assert info["area_mm2"] < 0.6
    # geometry-versus-model check on the balun's own GDS: all four spirals match their models
    from dutile.balun.netlist import Balun
    from dutile.spiral.check import check
    p = flow.params_from_json(json.loads((out / "balun.json").read_text())["params"])
    sim = tmp_path / "balun_sim.spice"
    sim.write_text(Balun(p).sim_view())
    assert sim.read_text() == (out / "balun_sim.spice").read_text()
    rep = check(out / f"{p.name}.gds", sim)
    assert rep.ok and len(rep.rows) == 4, rep.text()
    # and it catches a spiral model that no longer matches the drawing (L1's model from 7 turns)
    from dataclasses import replace
    p2 = p.with_(geoms={**p.geoms, "L1": replace(p.geoms["L1"], turns=7)})
    sim.write_text(Balun(p2).sim_view())
    bad = check(out / f"{p.name}.gds", sim)
    assert not bad.ok and any(not r.ok and r.name.endswith("_l1") for r in bad.rows), bad.text()


# ---------------------------------------------------------------- other LO frequencies (long)
@pytest.mark.long
@pytest.mark.parametrize("flo", [2.0e9, 3.0e9])
def test_other_lo_frequencies(flo, tmp_path):
    """Re-sized, both loops, extracted: the specification's limits at all 9 corners."""
    from dutile.balun import extract
    yd = dac_admittance(flo, tmp_path / "yout")
    d = flow.design_balun(flo, 50.0, IFS, work=tmp_path, ydac=yd)
    ex = extract.extracted_block(d["params"], tmp_path / "ext")
    figs = bench.corner_sweep(ex["block"], flo, tmp_path / "sp", ifs=IFS,
                              rdiff=d["values"]["rdiff"], touchstone=False, ydac=yd)
    for c, f in figs.items():
        for sid, (key, sense, lim) in bench.load_limits().items():
            assert bench.margin(key, sense, lim, f[key]) >= 0, (flo, c, sid, f[key])


def test_cmim_floor_holds_the_via_landing():
    """The smallest cmim unit (netlist.CMIM_SIDE_MIN) against the kit: the PCell's TopMetal1
    plate at that side encloses the layout's TopVia2 landing by TV2.c; at 4.5 um it does not
    (that balun failed the kit DRC with TV2.c: 8)."""
    from dutile.balun import layout as blayout
    from dutile.balun.netlist import CMIM_SIDE_MIN, cmim_min_side
    plate, need = blayout.cmim_landing(CMIM_SIDE_MIN)
    print(f"plate at {CMIM_SIDE_MIN} um: {plate:.2f} um, landing needs {need:.2f} um")
    assert plate >= need and cmim_min_side() == CMIM_SIDE_MIN
    assert blayout.cmim_landing(4.5)[0] < need


def test_extracted_view_order_does_not_depend_on_magics():
    """The same elements in two orders (and a capacitor with its nets the other way round) give
    the same extracted body (extract.canonical_order); a continuation line is refused."""
    from dutile.balun.extract import canonical_order
    a = ["Xcmim_0 VSS OUTP VDD rc_cmim", "Xrppd_0 VSS VDD OUTP rc_rppd", "C0 M O 0.7198f",
         "C1 OUTP O 10.4782f", "C2_f1 VDD OUT 6.935e-18", "C3 OUTN VDD 4.5639f"]
    b = [a[3], "C9 O M 0.7198f", a[1], a[4], a[0], a[5]]
    assert canonical_order("\n".join(a)) == canonical_order("\n".join(b))
    out = canonical_order("\n".join(b)).splitlines()
    assert [l.split()[0] for l in out if l.startswith("C")] == ["C0", "C1", "C2", "C3"]
    assert sum(l.startswith("X") for l in out) == 2
    with pytest.raises(ValueError, match="continuation line"):
        canonical_order("C0 M O 1f\n+ m=2")


# ---------------------------------------------------------------- one key, one design (issue 36)
def _case_admittance():
    """The DAC admittance stored in the committed design (tests/cases, the balun stage's cache of
    `make`), as the stage hands it to the loop."""
    from dutile.characterise.yout import DacAdmittance
    case = json.loads((CASES / "balun_2p5G_n6m4_extracted.json").read_text())
    return DacAdmittance(complex(*case["ydac"]), complex(*case["ydac_mutual"])), case


def _moved(y, frac: float):
    """y with each part put `frac` of the way from the centre of its rounding step at KEY_DIGITS
    significant digits to the step's edge (frac in (-1, 1): inside the step, the same key)."""
    from dutile.characterise.yout import DacAdmittance

    def mv(x):
        half = 0.5 * 10.0 ** (math.floor(math.log10(abs(x))) - (flow.KEY_DIGITS - 1))
        return float(f"{x:.{flow.KEY_DIGITS - 1}e}") + frac * half
    m = y.mutual
    return DacAdmittance(complex(mv(y.real), mv(y.imag)), complex(mv(m.real), mv(m.imag)))


def test_key_holds_the_admittance_the_loop_reads():
    """Admittances inside one rounding step of the key give one key and one loop input, to the
    bit; the moves of issue 36 (x (1 + 3e-5), x (1 - 2e-5)) among them; a move across a step
    gives another key.  A part that is not a finite number is refused."""
    from dutile.characterise.yout import DacAdmittance
    y, case = _case_admittance()
    p0, _ = flow.initial_params(FLO, 50.0)
    k0 = flow.cache_key(p0, 50.0, IFS, y)
    assert k0 + "-pl" == case["key"]
    q0 = flow.loop_admittance(y)
    for z in (_moved(y, 0.9), _moved(y, -0.9),
              DacAdmittance(y * (1 + 3e-5), y.mutual * (1 + 3e-5)),
              DacAdmittance(y * (1 - 2e-5), y.mutual * (1 - 2e-5))):
        q = flow.loop_admittance(z)
        assert (q, q.mutual) == (q0, q0.mutual)
        assert flow.cache_key(p0, 50.0, IFS, z) == k0
    assert flow.cache_key(p0, 50.0, IFS, _moved(y, 2.5)) != k0
    assert flow.cache_key(p0, 50.0, IFS, y, maxiter=249) != k0
    for bad in (complex(float("nan"), 1.0), complex(1.0, float("inf"))):
        with pytest.raises(ValueError, match="not a finite number"):
            flow.loop_admittance(bad)


def test_loop_designs_the_committed_balun_on_an_admittance_moved_inside_the_key(tmp_path):
    """Both loops of the balun (schematic, then on its Magic extraction), run here from nothing
    (no cache) on the committed design's admittance moved to 0.9 of its rounding step, design
    the committed balun value for value: one key, one design, whatever the admittance within
    the key's rounding."""
    y, case = _case_admittance()
    z = _moved(y, 0.9)
    d = flow.design_balun(FLO, 50.0, IFS, work=tmp_path / "work", cache=None, ydac=z)
    assert d["key"] == case["key"] and not d["cached"]
    got = {"params": flow.params_json(d["params"]), "params_sch": flow.params_json(d["params_sch"]),
           "overlay": d["overlay"]}
    want = {k: case[k] for k in got}
    print(f"loop on the moved admittance: Cb {got['params']['caps'].get('Cb')}, RtP {got['params']['RtP']}, "
          f"RtN {got['params']['RtN']}; committed: Cb {want['params']['caps'].get('Cb')}")
    assert json.loads(json.dumps(got, default=str)) == want
