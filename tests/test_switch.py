"""Switch cell (dutile.switch): sign-off and short benches on the default size.

Real runs: kit KLayout DRC (full deck, no density) and LVS on the generated GDS, ngspice
transients with the kit models at tt/ff/ss.  The long form (every weight, setup/hold sweep)
is the `switch` stage of `dutile build`.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dutile import kit
from dutile.params import default_iunit
from dutile.signoff import run_drc, run_lvs
from dutile.switch import bench, layout
from dutile.switch.cell import SwitchParams, array_params, spice_netlist

IUNIT = default_iunit(6)           # 66.7 uA, the default size's unit current
UNARY = 4                          # the default size's unary weight: every cell carries its chain
FLO = 2.5e9


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("switch_signoff")
    p = array_params(IUNIT, 1, UNARY)
    layout.build(p, d / "cell.gds")
    net = layout.lvs_netlist(p, d / "cell.lvs.cir")
    return p, d, d / "cell.gds", net


def test_switch_drc_clean(cell_gds):
    p, d, gds, _ = cell_gds
    r = run_drc(gds, p.name, d / "drc")
    assert r.clean, r.summary()


def test_switch_lvs_match(cell_gds):
    p, d, gds, net = cell_gds
    r = run_lvs(gds, net, p.name, d / "lvs")
    assert r.match, r.summary()


def test_switch_lvs_catches_planted_open(cell_gds):
    """Planted fault: remove the Via2 that lands the OUTP switch drain on the OUTP track."""
    import klayout.db as db
    p, d, gds, net = cell_gds
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(p.name)
    li = ly.layer(*kit.layer("Via2"))
    pin = next(s.box for s in top.shapes(ly.layer(*kit.layer("Metal2", "pin"))).each()
               if any(t.text.string == "OUTP" and s.box.contains(db.Point(t.text.x, t.text.y))
                      for t in top.shapes(ly.layer(*kit.layer("Metal2", "text"))).each()))
    vias = [v for v in top.shapes(li).each() if pin.contains(v.box.center())]
    assert vias, "no Via2 on the OUTP track"
    top.shapes(li).erase(vias[0])           # the via landing the switch drain on OUTP
    bad = d / "cell_open.gds"
    ly.write(str(bad))
    r = run_lvs(bad, net, p.name, d / "lvs_open")
    assert not r.match


def test_switch_netlist_ports_and_sizes():
    text = spice_netlist(SwitchParams(iunit=IUNIT, weight=4))
    head = text[text.index(".SUBCKT"):].split("\n")
    assert "OUTP OUTN VDD VSS S LO LOB EN" in " ".join(head[:2])
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text
    with pytest.raises(ValueError):
        SwitchParams(iunit=IUNIT, weight=3)
    with pytest.raises(ValueError):
        SwitchParams(iunit=600e-6)


@pytest.fixture(scope="module")
def weights_bench(tmp_path_factory):
    """The switch bench of the weight-1, weight-2 and unary (weight-4) cells as the array builds
    them (array_params) at tt / ff / ss: {(weight, mos corner): figures}."""
    d = tmp_path_factory.mktemp("switch_bench")
    cs = kit.parse_corners("default")
    jobs = [(w, c) for w in (1, 2, 4) for c in cs]
    with ThreadPoolExecutor(max_workers=6) as ex:
        res = list(ex.map(lambda j: bench.characterise(array_params(IUNIT, j[0], UNARY), j[1], FLO,
                                                        d / f"w{j[0]}_{j[1].mos}"), jobs))
    return {(w, c.mos): r for (w, c), r in zip(jobs, res)}


@pytest.fixture(scope="module")
def corners_bench(weights_bench):
    """The weight-1 (LSB) cell at tt / ff / ss."""
    return {c: r for (w, c), r in weights_bench.items() if w == 1}


def test_switch_fundamental_tt(corners_bench):
    r = corners_bench["tt"]
    # fundamental per side against (2/pi) x the tail current the bench actually delivered;
    # the excess over 1 is gate-drain feedthrough of the LO-rate gate swing (docs/switch.md).
    # The weight-1 cell carries it on the smallest current: measured 1.111 / 1.098 / 1.126
    # (tt/ff/ss) against 1.065 / 1.058 / 1.073 for the weight-4 cell at 66.7 uA, i.e. the LSB
    # is ~0.05 LSB heavy (DNL, against 0.5 LSB); the array INL/DNL rows carry the spec.
    # Bounds: no current lost (>= 1.00: the steered current all reaches the outputs) and the
    # feedthrough no more than 2 points above the measured 1.111 at tt.
    assert 1.00 <= r["fund_ratio_act"] <= 1.13, r["fund_ratio_act"]
    assert abs(r["sym_db"]) <= 0.1
    assert abs(r["duty"] - 0.5) <= 0.01
    assert r["cross_min"] >= 0.6          # make-before-break: GP/GN cross above VDD/2
    assert r["vs_min_enabled"] >= 0.25    # tail node never collapses while enabled


def test_switch_disable_dumps_to_vdd(corners_bench):
    for c, r in corners_bench.items():
        assert r["dis_fund_p"] <= 0.01 * r["fund_p"], c
        assert r["dis_fund_n"] <= 0.01 * r["fund_n"], c
        assert abs(r["dis_iout"]) <= 0.01 * r["i_act"], c      # nothing into the outputs
        assert abs(r["dis_idd"] / r["i_act"] - 1) <= 0.05, c   # the tail current comes from VDD


def test_switch_delay_spread(corners_bench):
    T = 1 / FLO
    d = {c: r["delay"] for c, r in corners_bench.items()}
    assert all(0 < v < T / 2 for v in d.values()), d
    assert d["ff"] < d["tt"] < d["ss"], d
    spread_deg = (max(d.values()) - min(d.values())) / T * 360
    assert spread_deg <= 45.0, spread_deg


def test_weight1_phase_matches_unary(weights_bench):
    """The weight-1 and weight-2 (LSB) cells against the unary (weight-4) cell at tt/ff/ss, as
    the array builds them (array_params: every cell carries the unary cell's gate chain, the
    narrower switches a dummy gate load): output phase within PHASE_W_MAX.  Without the shared
    chain the weight-1 cell ran on a minimum-size chain whose extracted wiring made it lag the
    unary cells by 46 deg (docs/postlayout.md)."""
    from dutile.switch.stage import PHASE_W_MAX
    ph = {k: r["phase_deg"] for k, r in weights_bench.items()}
    diff = {(w, c): ph[(w, c)] - ph[(4, c)] for (w, c) in ph if w != 4}
    print("phase w - w4 (deg):", {k: round(v, 2) for k, v in diff.items()})
    assert len(diff) == 6
    assert all(abs(v) <= PHASE_W_MAX for v in diff.values()), diff


def test_gate_chain_and_load_rule():
    """Every cell of an array carries the unary cell's gate chain (same NAND and driver sizes);
    the binary cells get the dummy gate load GATE_LOAD_FRACTION x the missing switch width,
    the unary cell none."""
    from dutile.switch.cell import GATE_LOAD_FRACTION, W_MIN, devices
    p1, p2, p4 = (array_params(IUNIT, w, UNARY) for w in (1, 2, 4))
    chain = lambda p: {(d.name, d.w) for d in devices(p) if d.name.startswith(("MNP", "MPP", "MNN", "MPN", "MNG", "MPG"))}
    assert chain(p1) == chain(p2) == chain(p4)
    for p in (p1, p2):
        want = max(W_MIN, GATE_LOAD_FRACTION * (p4.w_switch - p.w_switch))
        assert abs(p.w_gate_load - want) < 1e-8, (p.weight, p.w_gate_load, want)
    assert p1.w_gate_load >= W_MIN        # narrower devices broke the cell's DRC/LVS (2383dad)
    assert p4.w_gate_load == 0
    names1 = {d.name.split("_")[0] for d in devices(p1)}
    assert {"MGLP", "MGLN", "MCP", "MCN"} <= names1
    assert not {"MGLP", "MGLN"} & {d.name.split("_")[0] for d in devices(p4)}


# --------------------------------------------------------------------------- layout parasitics
ACTIVE_C_MAX_FF = 13.0     # the nets charged at the LO rate (NA NB GP GN NAM NBM DM3), summed, of
                           # the weight-4 cell at 66.7 uA: 12.0 fF measured with the activity-
                           # weighted placement, 15.9 fF before it (docs/switch.md, Layout)
WIRE_C_MAX_FF = 10.0       # worst internal net: the static latch nets (QP/QN 8.2 / 9.0 fF measured)
                           # gave up the room; they move only with the code (latch setup, which
                           # the switch stage's setup/hold sweep measures); the old one-row
                           # layout had 37.6 fF
OUT_C_MAX_FF = 3.0         # OUTP / OUTN each (2.6 / 2.8 fF measured)


def _net_caps(spice: Path) -> dict:
    """Total capacitance per node (fF) of a Magic-extracted netlist: every C card counted on
    both of its nodes."""
    import re
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6}
    tot: dict = {}
    for ln in Path(spice).read_text().splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "Cc":
            m = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)f?", f[3].lower())
            v = float(m.group(1)) * scale[m.group(2)]
            for n in f[1:3]:
                tot[n] = tot.get(n, 0.0) + v
    return tot


def _extracted_net_caps(p, d: Path) -> dict:
    """Magic extraction of the cell p, its internal nets named by a Metal2 label on their track
    in a copy of the GDS: total C per net (fF)."""
    import klayout.db as db
    from dutile.signoff.magic import extract_pex
    from dutile.switch.cell import PORTS
    d.mkdir(parents=True, exist_ok=True)
    info = layout.build(p, d / "cell.gds")
    ly = db.Layout()
    ly.read(str(d / "cell.gds"))
    top = ly.cell(p.name)
    tl = ly.layer(*kit.layer("Metal2", "text"))
    for n in [n for n in info["net_tracks"] if n not in PORTS]:
        x0, y, _ = info["net_tracks"][n]
        top.shapes(tl).insert(db.Text(n, db.Trans(db.Vector(round((x0 + 0.2) * 1000), round(y * 1000)))))
    ly.write(str(d / "labelled.gds"))
    return _net_caps(extract_pex(d / "labelled.gds", p.name, d / "pex"))


@pytest.fixture(scope="module")
def cell_caps(tmp_path_factory):
    """Extracted net capacitances of the unary (weight-4) and the weight-1 cell (66.7 uA)."""
    d = tmp_path_factory.mktemp("switch_pex")
    return {w: _extracted_net_caps(array_params(IUNIT, w, UNARY), d / f"w{w}") for w in (4, 1)}


def test_switch_layout_wiring_capacitance(cell_caps):
    """Magic extraction of the weight-4 cell (66.7 uA): every internal net (the latch, NAND/AOI
    and gate-driver nets) stays below WIRE_C_MAX_FF, and OUTP and OUTN see the same small
    capacitance (within 10 %)."""
    from dutile.switch.cell import PORTS
    from dutile.switch.layout import _Cost
    c = cell_caps[4]
    assert {"QP", "QN", "GP", "GN", "GD", "NA", "NB"} <= set(c), sorted(c)
    internal = {n: v for n, v in c.items() if n not in PORTS}
    worst = max(internal, key=internal.get)
    print({n: round(v, 2) for n, v in sorted(internal.items(), key=lambda t: -t[1])[:8]},
          "OUTP", round(c["OUTP"], 2), "OUTN", round(c["OUTN"], 2))
    assert internal[worst] <= WIRE_C_MAX_FF, (worst, internal[worst])
    active = sum(c.get(n, 0.0) for n in _Cost.ACTIVE_NETS)
    print("LO-rate nets", round(active, 2), "fF")
    assert active <= ACTIVE_C_MAX_FF, active
    assert c["OUTP"] <= OUT_C_MAX_FF and c["OUTN"] <= OUT_C_MAX_FF, (c["OUTP"], c["OUTN"])
    assert abs(c["OUTP"] - c["OUTN"]) <= 0.10 * max(c["OUTP"], c["OUTN"]), (c["OUTP"], c["OUTN"])


# the nets the binary cell shares with the unary cell's row: every net but QN (it is also the
# channel node of the output-compensation devices, sized per cell current: +0.25 fF at w1).
# GP and GN since the dummy gate loads are stacked under their switch (issue 14; with the dummies
# in their own slots GP/GN carried +0.78 / +0.38 fF, worth 3.4 deg of binary-cell lag after
# extraction at tt).  Separately annealed rows differed by ~1 fF on NA and the extracted binary
# cells lagged by ~14 deg
SHARED_NETS = ("NA", "NB", "QP", "QPB", "QNB", "XA", "XB", "GD", "DM3", "GP", "GN")
SHARED_C_TOL_FF = 0.10


def test_binary_cell_chain_wiring_equals_unary(cell_caps):
    """The weight-1 cell takes the unary cell's row (dutile.switch.layout._plan_from): after
    Magic extraction its gate-chain and latch nets carry the unary cell's wiring capacitance."""
    c1, c4 = cell_caps[1], cell_caps[4]
    d = {n: c1[n] - c4[n] for n in SHARED_NETS}
    print("w1 - w4 (fF):", {n: round(v, 3) for n, v in d.items()})
    assert all(abs(v) <= SHARED_C_TOL_FF for v in d.values()), d


def test_dummy_gates_stacked_under_the_switch():
    """At N = 6 the binary cells' dummy gate loads sit under their switch in the switch's own
    slot (their gate poly continues the switch's): the binary cells have the unary cell's
    footprint, and MSP / MSN at the unary cell's x, so GP and GN keep its track spans."""
    from dutile.params import make_spec
    s = make_spec(6)
    un = layout.plan(array_params(s.iunit, s.unary_weight, s.unary_weight))
    ux = {e.dev.name: e.x for e in un.elems if e.dev is not None}
    for w in (1, 2):
        p = array_params(s.iunit, w, s.unary_weight)
        assert [sw for _, sw in layout.stacked_dummies(p)] == ["MSP", "MSN"], w
        pl = layout.plan(p)
        got = {e.dev.name: e.x for e in pl.elems if e.dev is not None}
        assert not any(n.startswith("MGL") for n in got), w          # no slot of their own
        assert got["MSP"] == ux["MSP"] and got["MSN"] == ux["MSN"], w
        assert max(e.x for e in pl.elems) == max(e.x for e in un.elems), w


def test_dummy_gap_against_the_kit_rules(monkeypatch):
    """The stacked dummy's gap is held at run time against the kit's Act.b and M1.b (read from
    sg13g2_tech.json): at the kit's need it passes, 0.01 um under it the layout refuses."""
    from dutile import kit as kitmod
    from dutile.process import rule_value
    need = max(rule_value("Act_b"), rule_value("M1_b") + layout.PAD_DROP)
    layout.dummy_gap_check()                                  # the drawn gap
    monkeypatch.setattr(layout, "DUMMY_GAP", need)
    layout.dummy_gap_check()
    monkeypatch.setattr(layout, "DUMMY_GAP", need - 0.01)
    with pytest.raises(kitmod.KitError, match="dummy gap"):
        layout.dummy_gap_check()


@pytest.mark.parametrize("bits", [4, 6, 8])
def test_binary_cells_take_the_unary_row(bits):
    """Every device the binary cells share with the unary cell (the whole gate chain and latches)
    and every tap sits at the unary cell's x with its orientation, at N = 4 (a three-finger unary
    switch), 6 and 8."""
    from dutile.params import make_spec
    s = make_spec(bits)
    un = layout.plan(array_params(s.iunit, s.unary_weight, s.unary_weight))
    ref = {e.dev.name: (round(e.x, 4), e.flip) for e in un.elems if e.dev is not None}
    taps = [round(e.x, 4) for e in un.elems if e.dev is None]
    for w in [2 ** i for i in range(s.lsb)]:
        pl = layout.plan(array_params(s.iunit, w, s.unary_weight))
        got = {e.dev.name: (round(e.x, 4), e.flip) for e in pl.elems if e.dev is not None}
        shared = [n for n in got if n in ref and not n.startswith(("MSP", "MSN", "MSD", "MCP", "MCN"))]
        assert len(shared) >= 32, (bits, w, len(shared))
        assert all(got[n] == ref[n] for n in shared), [(n, got[n], ref[n]) for n in shared if got[n] != ref[n]]
        t = [round(e.x, 4) for e in pl.elems if e.dev is None]
        assert t[:len(taps) - 1] == taps[:-1], (bits, w)
