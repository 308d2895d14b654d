"""Stdcell decoder (dutile/decoder): the whole flow on a real size -- Yosys, OpenROAD,
KLayout GDS merge, exhaustive Icarus gate-level check of the routed netlist, kit DRC
(full deck, no density) and LVS (pins, with fillers), Magic LEF read back by OpenROAD --
plus planted faults that the checks must catch."""
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from dutile import kit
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
    # the run read only kit files: its generated Tcl and the GDS merge's inputs
    _assert_kit_only(res.out)


# ---- the flow reads the kit only ---------------------------------------------------------
# The kit files are parsed here on their own (not with dutile.decoder.kitfiles), and the flow's
# generated Tcl is compared with them.
def _kit_tracks() -> dict:
    """libs.tech/librelane/sg13g2_stdcell/tracks.info: {(layer, 'X'|'Y'): (offset, pitch)}."""
    out = {}
    for line in kit.tech("librelane", "sg13g2_stdcell", "tracks.info").read_text().splitlines():
        f = line.split()
        if len(f) == 4:
            out[(f[0], f[1])] = (float(f[2]), float(f[3]))
    return out


def _kit_rc() -> tuple[dict, dict]:
    """libs.tech/librelane/config.tcl: LAYERS_RC {layer: {res, cap}}, VIAS_R {via: res}."""
    layers, vias = {}, {}
    for line in kit.tech("librelane", "config.tcl").read_text().splitlines():
        m = re.match(r'\s*dict set ::env\((LAYERS_RC|VIAS_R)\) "\*" (\w+) (res|cap) (\S+)', line)
        if m:
            table, name, what, val = m.groups()
            if table == "LAYERS_RC":
                layers.setdefault(name, {})[what] = float(val)
            else:
                vias[name] = float(val)
    return layers, vias


def _abs_paths(text: str) -> list[str]:
    return re.findall(r"(?<![\w.$])(/[\w.+-]+(?:/[\w.+-]+)+)", text)


def _assert_kit_only(out: Path):
    """Every absolute path in the flow's generated Tcl / Yosys script / GDS-merge record lies
    under $PDK_ROOT or in the run folder itself; nothing names FLOW_HOME or a platform."""
    root = str(kit.pdk_root().resolve()) + "/"
    out = Path(out).resolve()
    files = [out / n for n in ("pnr.tcl", "kit_tracks.tcl", "kit_rc.tcl", "synth.ys", "merge_gds.json")
             if (out / n).exists()]
    assert {f.name for f in files} >= {"pnr.tcl", "kit_tracks.tcl", "kit_rc.tcl"}
    for f in files:
        text = f.read_text()
        assert "FLOW_HOME" not in text and "platforms" not in text and "/orfs" not in text, f
        for p in _abs_paths(text):
            assert p.startswith(root) or p.startswith(str(out) + "/") or p == str(out), (f.name, p)
            if p.startswith(root):
                assert Path(p).exists(), (f.name, p)
    pnr = (out / "pnr.tcl").read_text()
    assert f"source {out}/kit_tracks.tcl" in pnr and f"source {out}/kit_rc.tcl" in pnr
    sc = kit.ref("sg13g2_stdcell")
    assert f"read_lef {sc}/lef/sg13g2_tech.lef" in pnr and f"read_lef {sc}/lef/sg13g2_stdcell.lef" in pnr


def test_generated_files_use_only_kit_files_and_kit_numbers(tmp_path):
    """pnr.tcl, kit_tracks.tcl, kit_rc.tcl and the GDS merge's map/LEF/GDS: only kit paths, no
    FLOW_HOME or platform; the make_tracks and set_layer_rc numbers equal the kit's
    tracks.info and config.tcl; set_wire_rc is the mean of the routing layers' LAYERS_RC."""
    spec = DecoderSpec(4, 2)
    gen = flow.pnr_inputs(spec, tmp_path)
    assert gen["tracks"].parent == tmp_path.resolve() and gen["rc"].parent == tmp_path.resolve()
    src = flow.merge_inputs()
    (tmp_path / "merge_gds.json").write_text(json.dumps(src))
    _assert_kit_only(tmp_path)
    assert Path(src["map_file"]) == kit.tech("klayout", "tech", "sg13g2.map")
    assert src["lef_files"] == [str(kit.ref("sg13g2_stdcell", "lef", "sg13g2_tech.lef")),
                                str(kit.ref("sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))]
    assert Path(src["cell_gds"]) == kit.ref("sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    assert not hasattr(flow, "platform_dir")
    for f in Path(flow.__file__).parent.iterdir():
        if f.is_file() and f.suffix in (".py", ".tmpl"):
            assert "FLOW_HOME" not in f.read_text() and "platform_dir" not in f.read_text(), f

    # tracks: one make_tracks per kit layer, offsets and pitches equal to tracks.info
    kt = _kit_tracks()
    mt = re.findall(r"^make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)",
                    gen["tracks"].read_text(), re.M)
    assert sorted(l for l, *_ in mt) == sorted({l for l, _ in kt})
    for layer, xo, xp, yo, yp in mt:
        assert (float(xo), float(xp)) == kt[(layer, "X")], layer
        assert (float(yo), float(yp)) == kt[(layer, "Y")], layer
    assert "tracks.info" in gen["tracks"].read_text().splitlines()[0]

    # RC: every kit layer and via, with the kit's values
    kl, kv = _kit_rc()
    rc = gen["rc"].read_text()
    assert "librelane/config.tcl" in rc.splitlines()[0]
    lr = {l: (float(r), float(c)) for l, r, c in
          re.findall(r"^set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+)", rc, re.M)}
    vr = {v: float(r) for v, r in re.findall(r"^set_layer_rc -via (\S+) -resistance (\S+)", rc, re.M)}
    assert lr == {l: (d["res"], d["cap"]) for l, d in kl.items()} and len(lr) >= 5
    assert vr == kv and len(vr) >= 6
    wr = dict((k, (float(r), float(c))) for k, r, c in
              re.findall(r"^set_wire_rc -(signal|clock) -resistance (\S+) -capacitance (\S+)", rc, re.M))
    routing = re.search(r"set_routing_layers -signal (\w+)-(\w+) -clock \1-\2", (tmp_path / "pnr.tcl").read_text())
    names = list(kl)
    used = names[names.index(routing.group(1)):names.index(routing.group(2)) + 1]
    assert used == ["Metal2", "Metal3", "Metal4", "Metal5"]
    mean = (sum(kl[l]["res"] for l in used) / len(used), sum(kl[l]["cap"] for l in used) / len(used))
    assert set(wr) == {"signal", "clock"}
    for k in wr:
        assert wr[k] == pytest.approx(mean, rel=1e-6), k

    # dont-use: the kit's exclude lists, in synthesis and in place and route
    excl = lambda n: [c.strip() for c in kit.tech("librelane", "sg13g2_stdcell", n).read_text().splitlines() if c.strip()]
    m = re.search(r"^set_dont_use \{([^}]*)\}", (tmp_path / "pnr.tcl").read_text(), re.M)
    assert set(m.group(1).split()) == set(excl("pnr_exclude.cells"))
    from dutile.decoder import kitfiles
    assert set(kitfiles.synth_dont_use()) == set(excl("synth_exclude.cells")) | set(kitfiles.EXTRA_DONT_USE)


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
