"""Stdcell decoder (dutile/decoder): the whole flow on a real size -- Yosys, OpenROAD,
KLayout GDS merge, exhaustive Icarus gate-level check of the routed netlist, kit DRC
(full deck, no density) and LVS (pins, with fillers), Magic LEF read back by OpenROAD --
plus planted faults that the checks must catch."""
import re
import shutil
from pathlib import Path

import pytest

from dutile.decoder import flow
from dutile.decoder.gen import DecoderSpec, verilog
from dutile.signoff import run_lvs

ROOT = Path(__file__).resolve().parents[1]


def _run(m, l, tag):
    out = ROOT / "build" / "tests" / f"decoder_{tag}_m{m}l{l}"
    if out.exists():
        shutil.rmtree(out)
    return flow.run(DecoderSpec(m, l), out)


def _check(res):
    s, f = res.spec, res.figures
    print(f"\n{s.name}: die {f['die_um'][0]:.1f} x {f['die_um'][1]:.1f} um, {f['instances']} instances "
          f"({f['synth_cells']} logic cells), slack at {flow.PERIOD_NS} ns per stdcell corner {f['slack_ns']}, sim {f['sim_codes']} codes pass, DRC {f['drc_violations'] or 'clean'}, "
          f"LVS {'match' if f['lvs_match'] else 'MISMATCH'}, seconds {res.seconds}")
    assert f["sim_pass"] and f["sim_codes"] == 2 ** (s.msb + s.lsb)
    assert f["route_drc"] == 0 and f["antenna_nets"] == 0
    assert f["drc_violations"] == {}
    assert f["lvs_match"]
    assert min(f["slack_ns"].values()) >= 0 and len(f["slack_ns"]) == 6     # typ/slow/fast x setup/hold
    # the LEF is readable by OpenROAD, same size as the GDS, every port a pin
    lef = flow.read_lef_openroad(res.lef, s.name, res.out / "lefread")
    assert lef["width_um"] == pytest.approx(f["gds_bbox_um"][0], abs=0.01)
    assert lef["height_um"] == pytest.approx(f["gds_bbox_um"][1], abs=0.01)
    assert lef["pins"] == len(s.inputs) + len(s.outputs) + 2          # + VDD, VSS


@pytest.fixture(scope="module")
def m4():
    return _run(4, 2, "short")


def test_decoder_msb4_signed_off(m4):
    _check(m4)


def test_planted_fault_netlist_swap_caught_by_simulation(m4, tmp_path):
    """Swap two thermometer outputs in the routed netlist: the exhaustive check must fail."""
    out = tmp_path / "fault"
    shutil.copytree(m4.out, out, ignore=shutil.ignore_patterns("drc", "lvs", "lefread"))
    v = out / f"{m4.spec.name}.v"
    text = v.read_text()
    assert ".X(\\T[3] )" in text and ".X(\\T[4] )" in text or \
        re.search(r"\.\w+\(\\T\[3\] \)", text) and re.search(r"\.\w+\(\\T\[4\] \)", text)
    text = re.sub(r"(\.\w+\()\\T\[3\] \)", r"\1\\T[@] )", text)
    text = re.sub(r"(\.\w+\()\\T\[4\] \)", r"\1\\T[3] )", text)
    text = text.replace("\\T[@] ", "\\T[4] ")
    v.write_text(text)
    r = flow.simulate(m4.spec, out)
    assert not r["sim_pass"] and r["sim_fail"], r


def test_planted_fault_swapped_pin_labels_caught_by_lvs(m4, tmp_path):
    """Swap the pin labels of T[0] and T[1] in the real GDS: LVS must fail."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(m4.gds))
    top = ly.top_cell()
    swapped = 0
    for li in ly.layer_indexes():
        for sh in top.shapes(li).each():
            if sh.is_text() and sh.text_string in ("T[0]", "T[1]"):
                sh.text_string = {"T[0]": "T[1]", "T[1]": "T[0]"}[sh.text_string]
                swapped += 1
    assert swapped >= 2
    bad = tmp_path / "swapped.gds"
    ly.write(str(bad))
    r = run_lvs(bad, flow.lvs_netlist(m4.spec, m4.out), m4.spec.name, tmp_path / "lvs")
    assert not r.match


def test_bad_size_is_a_one_line_error():
    for m in (1, 9):
        with pytest.raises(ValueError, match="outside 2..8"):
            DecoderSpec(m, 2)


def test_rtl_has_the_row_column_structure():
    v = verilog(DecoderSpec(6, 0))
    assert v.count("assign T[") == 63 and "rg[7]" in v and "cg[7]" in v


@pytest.mark.long
@pytest.mark.parametrize("m,l", [(2, 2), (3, 2), (4, 3), (5, 3), (3, 3), (5, 1), (6, 0), (7, 1), (8, 0)])
def test_decoder_every_size_signed_off(m, l):
    _check(_run(m, l, "long"))
