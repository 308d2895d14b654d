"""Run the decoder flow for one size: RTL -> Yosys -> OpenROAD -> GDS (KLayout merge)
-> Icarus exhaustive gate-level check -> kit DRC / LVS -> Magic LEF.

Every process file is the kit's, read from $PDK_ROOT at run time (dutile.decoder.kitfiles,
through dutile.kit): tech and cell LEF, cell GDS, Liberty, CDL and Verilog models from
libs.ref/sg13g2_stdcell, the DEF -> GDS layer map from libs.tech/klayout/tech/sg13g2.map,
the dont-use lists from libs.tech/librelane/sg13g2_stdcell/{synth,pnr}_exclude.cells.  The
routing tracks (libs.tech/librelane/sg13g2_stdcell/tracks.info) and the layer RC
(libs.tech/librelane/config.tcl LAYERS_RC / VIAS_R) are written as Tcl into the run folder
from the kit's numbers.  Nothing of the kit is copied into the repository; templates here
are filled in at run time.
"""
from __future__ import annotations

import json
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..signoff.magic import check_log
from . import kitfiles
from .gen import DecoderSpec, testbench, verilog
from .kitfiles import LIB_CORNERS, sc  # noqa: F401  (sc: also used by dutile.array.lvs)

HERE = Path(__file__).resolve().parent
UTIL = 30               # core utilisation: low enough that the detailed router converges fast
PERIOD_NS = 2.5          # sample clock: 400 MS/s amplitude words (docs/decoder.md)
# signal and clock routing layers (set_routing_layers in pnr.tcl.tmpl); the placement-estimate
# wire RC is derived from the kit's LAYERS_RC over these (kitfiles.wire_rc)
ROUTING_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
# detailed-router threads: the flow shares its host with other runs, at most 2 cores each
THREADS = min(2, kit.usable_cores())


def _fill(template: str, **kv) -> str:
    text = (HERE / template).read_text()
    for k, v in kv.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RuntimeError(f"template {template}: unfilled {left[0]}")
    return text


def _run(cmd, cwd: Path, log: str, env=None) -> str:
    """Run a tool with its output streamed to cwd/log (readable while it runs); no time limit
    (kit.run_tool)."""
    rc, out = kit.run_tool(cmd, cwd, cwd / log, env=env or os.environ)
    if rc != 0:
        tail = [l for l in out.splitlines() if l.strip()][-3:]
        raise RuntimeError(f"{cmd[0]} failed (exit {rc}, log {cwd / log}): {' | '.join(tail)}")
    return out


@dataclass
class DecoderResult:
    spec: DecoderSpec
    out: Path
    seconds: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    @property
    def gds(self) -> Path:
        return self.out / f"{self.spec.name}.gds"

    @property
    def cdl(self) -> Path:
        return self.out / f"{self.spec.name}.cdl"

    @property
    def lef(self) -> Path:
        return self.out / f"{self.spec.name}.lef"


def synth(spec: DecoderSpec, out: Path) -> dict:
    out = Path(out).resolve()
    kit.require_tool("yosys")
    rtl = out / f"{spec.name}_rtl.v"
    rtl.write_text(verilog(spec))
    # dont-use: the kit's synth_exclude.cells (+ kitfiles.EXTRA_DONT_USE)
    dont = " ".join(f"-dont_use {c}" for c in kitfiles.synth_dont_use())
    ys = _fill("synth.ys.tmpl", LIB=kitfiles.liberty("typ"), LIB_SLOW=kitfiles.liberty("slow"), RTL=rtl,
               TOP=spec.name, OUT=out, PERIOD_PS=int(PERIOD_NS * 1000),
               DONT_USE_FF=dont, DONT_USE_ABC=dont, EXCLUDE_FILE=kitfiles.exclude_file("synth_exclude.cells"))
    (out / "synth.ys").write_text(ys)
    env = dict(os.environ, TMPDIR="/tmp")
    _run(["yosys", "-q", "-s", "synth.ys"], out, "yosys.log", env=env)
    path = out / "synth_stat.txt"
    stat = _text(path)
    m = re.search(r"Chip area for (?:top )?module.*?:\s*(\S+)", stat)
    cells = re.search(r"^\s*(\S+)\s+\S+\s+cells\s*$", stat, re.M)
    if not m or not cells:
        raise ReportError(f"decoder report {path}: no '{'Chip area' if not m else 'cells'}' line")
    return {"synth_area_um2": _num(path, m.group(1), "chip area"),
            "synth_cells": _int(path, cells.group(1), "cell count")}


MAX_ONE_EDGE_MSB = 5     # outputs on one edge up to msb 5 (the array uses msb <= 5; larger: unverified)


def _tcl_names(names) -> str:
    return "{" + " ".join(n.replace("[", "\\[").replace("]", "\\]") for n in names) + "}"


def pin_constraints(spec: DecoderSpec) -> str:
    """OpenROAD pin-side constraints for the array assembly (dutile.array.layout places the
    decoder above the unit matrix, left of the switch column): the outputs T[0..], B[0..] on
    the right edge (Metal3), bottom to top in that order (the order of the switch column, so
    the channel between them is a plain fan), the inputs on the top edge (Metal4), from where
    they run straight up to the array's top edge.  Above MAX_ONE_EDGE_MSB the outputs do not
    fit one edge: no constraint."""
    if spec.msb > MAX_ONE_EDGE_MSB:
        return "# msb > %d: pins unconstrained" % MAX_ONE_EDGE_MSB
    return (f"set_io_pin_constraint -group -order -region right:* -pin_names {_tcl_names(spec.outputs)}\n"
            f"set_io_pin_constraint -region top:* -pin_names {_tcl_names(spec.inputs)}")


def pnr_inputs(spec: DecoderSpec, out: Path) -> dict:
    """Write the OpenROAD inputs into `out` without running anything: kit_tracks.tcl and
    kit_rc.tcl from the kit's tracks.info / config.tcl (kitfiles), and pnr.tcl, which reads
    the kit's tech and cell LEF, Liberty and CDL and sources those two.  Returns the paths."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    tracks = kitfiles.write_tracks_tcl(out / "kit_tracks.tcl")
    rc = kitfiles.write_rc_tcl(out / "kit_rc.tcl", ROUTING_LAYERS)
    tcl = _fill("pnr.tcl.tmpl", THREADS=THREADS, TECH_LEF=kitfiles.tech_lef(), SC_LEF=kitfiles.cell_lef(),
                LIB=kitfiles.liberty("typ"), LIB_SLOW=kitfiles.liberty("slow"),
                LIB_FAST=kitfiles.liberty("fast"), OUT=out, TOP=spec.name, PERIOD_NS=PERIOD_NS,
                SETRC=rc, TRACKS=tracks, UTIL=UTIL, CORE_SPACE=2.0,
                STRAP_W=2.2, STRAP_OFF=0.5, DENSITY=0.7,
                ROUTE_LAYERS=f"{ROUTING_LAYERS[0]}-{ROUTING_LAYERS[-1]}",
                DONT_USE=" ".join(kitfiles.pnr_dont_use()), EXCLUDE_FILE=kitfiles.exclude_file("pnr_exclude.cells"),
                SC_CDL=sc("cdl", "sg13g2_stdcell.cdl"), PIN_CONSTRAINTS=pin_constraints(spec))
    (out / "pnr.tcl").write_text(tcl)
    return {"pnr": out / "pnr.tcl", "tracks": tracks, "rc": rc}


def pnr(spec: DecoderSpec, out: Path) -> dict:
    out = Path(out).resolve()
    kit.require_tool("openroad")
    pnr_inputs(spec, out)
    for old in REPORTS + ("route_drc.rpt", "antenna.rpt"):
        (out / old).unlink(missing_ok=True)
    _run(["openroad", "-exit", "-no_init", "-no_splash", "pnr.tcl"], out, "openroad.log")
    return {**read_reports(out), "utilisation": UTIL}


class ReportError(RuntimeError):
    """A decoder report is missing or cannot be read (one line naming the file)."""


# the reports pnr.tcl writes (besides route_drc.rpt, which the detailed router writes, and the
# log); slack_<corner>_<max|min>.txt per stdcell corner
REPORTS = ("die.txt", "wns_setup.txt", "wns_hold.txt") + tuple(
    f"slack_{c}_{k}.txt" for c in LIB_CORNERS for k in ("max", "min"))


def _text(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"decoder report {path}: no such file")
    return path.read_text(errors="replace")


def _num(path: Path, word: str, what: str) -> float:
    try:
        v = float(word)
    except ValueError:
        raise ReportError(f"decoder report {path}: {what} {word!r} is not a number") from None
    if v != v:
        raise ReportError(f"decoder report {path}: {what} is NaN")
    return v


def _int(path: Path, word: str, what: str) -> int:
    if not re.fullmatch(r"\d+", word):
        raise ReportError(f"decoder report {path}: {what} {word!r} is not a count")
    return int(word)


def read_slack(path: Path) -> float:
    """Worst (least) slack in an OpenROAD `report_checks -format slack_only` file: the
    header 'Group Slack', a dashed rule, then one '<group> <slack>' line per path group."""
    vals = []
    for line in _text(path).splitlines():
        f = line.split()
        if not f or f == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if len(f) != 2:
            raise ReportError(f"decoder report {path}: unreadable line {line.strip()!r}")
        vals.append(_num(path, f[1], f"slack of group {f[0]}"))
    if not vals:
        raise ReportError(f"decoder report {path}: no slack line")
    return min(vals)


def read_reports(out: Path) -> dict:
    """The figures of the OpenROAD run in `out`: die size and instance count (die.txt), route
    DRC count (route_drc.rpt, with the log's last router count), antenna nets (the log's last
    'Found N net violations'), worst setup / hold slack (wns_*.txt), the worst slack per
    stdcell corner and kind (slack_*.txt) and the worst of those.  Raises ReportError, one line
    naming the file, on a missing file, a missing line or a word where a number stands."""
    out = Path(out)
    log_path = out / "openroad.log"
    log = _text(log_path)
    # route DRC: the detailed router writes one 'violation type' block per violation (an empty
    # file when there is none) and logs its count after each iteration
    rpt = out / "route_drc.rpt"
    text = _text(rpt)
    nviol = len(re.findall(r"^\s*violation type", text, re.I | re.M))
    if text.strip() and not nviol:
        raise ReportError(f"decoder report {rpt}: no 'violation type' line in a non-empty report")
    if "Complete detail routing" not in log:
        raise ReportError(f"decoder report {log_path}: no 'Complete detail routing' line")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise ReportError(f"decoder report {log_path}: no 'Number of violations' line of the router")
    last = _num(log_path, counts[-1], "the router's last violation count")
    if (last == 0) != (nviol == 0):
        raise ReportError(f"decoder report {rpt}: {nviol} violations, the router's last count {last:g} "
                          f"in {log_path}")
    ant = re.findall(r"Found (\S+) net violations", log)
    if not ant:
        raise ReportError(f"decoder report {log_path}: no 'Found N net violations' line (antenna check)")
    antenna = _int(log_path, ant[-1], "antenna net violations")
    die_path = out / "die.txt"
    f = _text(die_path).split()
    if len(f) != 5:
        raise ReportError(f"decoder report {die_path}: {len(f)} fields, not 'x0 y0 x1 y1 instances'")
    x0, y0, x1, y1 = (_num(die_path, v, k) for v, k in zip(f[:4], ("x0", "y0", "x1", "y1")))
    ninst = _int(die_path, f[4], "instance count")
    wns = {}
    for kind, name in (("max", "wns_setup.txt"), ("min", "wns_hold.txt")):
        p = out / name
        m = re.fullmatch(rf"\s*worst slack {kind} (\S+)\s*", _text(p))
        if not m:
            raise ReportError(f"decoder report {p}: no single 'worst slack {kind} <ns>' line")
        wns[kind] = _num(p, m.group(1), f"worst {kind} slack")
    slack = {f"{c}_{'setup' if kind == 'max' else 'hold'}_ns": read_slack(out / f"slack_{c}_{kind}.txt")
             for c in LIB_CORNERS for kind in ("max", "min")}
    return {"die_um": [x1 - x0, y1 - y0], "instances": ninst, "route_drc": nviol,
            "antenna_nets": antenna, "wns_setup_ns": wns["max"], "wns_hold_ns": wns["min"],
            "slack_ns": slack, "worst_slack_ns": min(slack.values())}


def merge_inputs() -> dict:
    """The kit files merge_gds reads: the DEF -> GDS layer map (libs.tech/klayout/tech/
    sg13g2.map), the tech and cell LEF and the cell GDS (libs.ref/sg13g2_stdcell)."""
    return {"map_file": str(kitfiles.def_map()),
            "lef_files": [str(kitfiles.tech_lef()), str(kitfiles.cell_lef())],
            "cell_gds": str(kitfiles.cell_gds())}


def merge_gds(spec: DecoderSpec, out: Path) -> dict:
    """DEF + stdcell GDS -> one GDS (klayout.db): read the routed DEF with the kit's LEFs
    and layer map (pins on x/2, pin names as text on x/25, the kit's pin/label layers),
    empty the LEF-made cell views and read the kit's stdcell GDS into them.  The kit files
    used are recorded in merge_gds.json."""
    import klayout.db as db
    out = Path(out).resolve()
    src = merge_inputs()
    (out / "merge_gds.json").write_text(json.dumps(src, indent=1))
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = src["map_file"]
    cfg.read_lef_with_def = False
    cfg.lef_files = list(src["lef_files"])
    cfg.dbu = 0.001
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(out / f"{spec.name}.def"), opt)
    top = ly.cell(spec.name)
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    ly.read(src["cell_gds"])
    fin = db.Layout()
    fin.dbu = ly.dbu
    t = fin.create_cell(spec.name)
    t.copy_tree(ly.cell(spec.name))
    empty = [c.name for c in fin.each_cell() if c.is_empty()]
    if empty:
        raise RuntimeError(f"GDS merge: cells without GDS view: {', '.join(empty[:5])}")
    fin.write(str(out / f"{spec.name}.gds"))
    bb = t.dbbox()
    return {"gds_bbox_um": [round(bb.width(), 3), round(bb.height(), 3)],
            "gds_cells": fin.cells()}


def lvs_netlist(spec: DecoderSpec, out: Path) -> Path:
    """The LVS schematic: the routed CDL (fillers and decaps included) with plain bus
    brackets, after an include of the kit's stdcell CDL for the cell subcircuits."""
    out = Path(out).resolve()
    cdl = (out / f"{spec.name}.cdl").read_text().replace("\\[", "[").replace("\\]", "]")
    path = out / f"{spec.name}_lvs.cdl"
    path.write_text(f'.INCLUDE "{sc("cdl", "sg13g2_stdcell.cdl")}"\n' + cdl)
    return path


def simulate(spec: DecoderSpec, out: Path) -> dict:
    """Exhaustive gate-level check of the routed netlist (OpenROAD write_verilog, CTS
    buffers, hold buffers and all) with Icarus and the kit's stdcell Verilog models."""
    kit.require_tool("iverilog")
    kit.require_tool("vvp")
    out = Path(out).resolve()
    tb = out / "tb.v"
    tb.write_text(testbench(spec))
    cmd = ["iverilog", "-g2012", "-o", "tb.vvp", "-s", "tb",
           str(sc("verilog", "sg13g2_udp.v")), str(sc("verilog", "sg13g2_stdcell.v")),
           str(out / f"{spec.name}.v"), str(tb)]
    _run(cmd, out, "iverilog.log")
    log = _run(["vvp", "-n", "tb.vvp"], out, "vvp.log")
    m = re.search(r"^PASS (\S+)", log, re.M)
    fails = [l for l in log.splitlines() if l.startswith("FAIL")]
    if not m and not fails:
        raise ReportError(f"decoder simulation {out / 'vvp.log'}: neither a PASS nor a FAIL line")
    return {"sim_codes": _int(out / "vvp.log", m.group(1), "checked codes") if m else 0,
            "sim_pass": bool(m) and not fails, "sim_fail": fails[:3]}


def write_lef(spec: DecoderSpec, out: Path) -> dict:
    """Abstract LEF with Magic `lef write -hide` (kit magicrc), then read back by OpenROAD."""
    kit.require_tool("magic")
    out = Path(out).resolve()
    tcl = _fill("lef.tcl.tmpl", GDS=out / f"{spec.name}.gds", TOP=spec.name, OUT=out)
    (out / "lef.tcl").write_text(tcl)
    lef = out / f"{spec.name}.lef"
    lef.unlink(missing_ok=True)          # an earlier run's LEF never stands in for this one
    _run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "lef.tcl"], out, "magic_lef.log")
    try:
        check_log(out / "magic_lef.log", f"LEF of {spec.name}")
    except RuntimeError:
        lef.unlink(missing_ok=True)         # what a failed run wrote is not a view
        raise
    if not lef.is_file() or not lef.stat().st_size:
        raise RuntimeError(f"Magic wrote no LEF (log {out / 'magic_lef.log'})")
    pins = re.findall(r"^\s*PIN (\S+)", lef.read_text(), re.M)
    if not pins:
        raise RuntimeError(f"Magic wrote a LEF without a PIN: {lef}")
    return {"lef_pins": len(pins)}


def read_lef_openroad(lef: Path, top: str, run_dir: Path) -> dict:
    """OpenROAD reads the kit's tech LEF and the block LEF; returns the macro size and pin
    count it sees (the check that the LEF is usable by the array's placer)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / "read_lef.tcl"
    tcl.write_text(f"""read_lef {kitfiles.tech_lef()}
read_lef {Path(lef).resolve()}
set m [[ord::get_db] findMaster {top}]
puts "MACRO [ord::dbu_to_microns [$m getWidth]] [ord::dbu_to_microns [$m getHeight]] [llength [$m getMTerms]]"
exit
""")
    log = _run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], run_dir, "read_lef.log")
    m = re.search(r"^MACRO (\S+) (\S+) (\d+)", log, re.M)
    if not m:
        raise RuntimeError(f"OpenROAD did not find macro {top} in {lef}")
    return {"width_um": float(m.group(1)), "height_um": float(m.group(2)), "pins": int(m.group(3))}


def run(spec: DecoderSpec, out: Path, signoff: bool = True, mp: int = 1) -> DecoderResult:
    """The whole flow for one size into `out`; raises on any failure (synthesis, routing
    DRC, gate-level mismatch, kit DRC or LVS)."""
    from ..signoff import run_drc, run_lvs
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    res = DecoderResult(spec, out)
    steps = [("synth", synth), ("pnr", pnr), ("gds", merge_gds), ("sim", simulate), ("lef", write_lef)]
    for name, fn in steps:
        t0 = time.time()
        res.figures.update(fn(spec, out))
        res.seconds[name] = round(time.time() - t0, 2)
    if res.figures["route_drc"]:
        raise RuntimeError(f"{spec.name}: detailed route left {res.figures['route_drc']} violations")
    if not res.figures["sim_pass"]:
        raise RuntimeError(f"{spec.name}: gate-level simulation failed: {res.figures['sim_fail']}")
    if res.figures["sim_codes"] != 2 ** (spec.msb + spec.lsb):
        raise RuntimeError(f"{spec.name}: gate-level simulation checked {res.figures['sim_codes']} codes, "
                           f"not all {2 ** (spec.msb + spec.lsb)}")
    if res.figures["antenna_nets"]:
        raise RuntimeError(f"{spec.name}: {res.figures['antenna_nets']} nets with antenna violations after repair")
    if res.figures["worst_slack_ns"] < 0:
        raise RuntimeError(f"{spec.name}: negative slack {res.figures['worst_slack_ns']} ns at the "
                           f"{PERIOD_NS} ns sample clock ({res.figures['slack_ns']})")
    if signoff:
        t0 = time.time()
        d = run_drc(res.gds, spec.name, out / "drc", mp=mp)
        res.seconds["drc"] = round(time.time() - t0, 2)
        res.figures["drc_violations"] = d.violations
        t0 = time.time()
        lv = run_lvs(res.gds, lvs_netlist(spec, out), spec.name, out / "lvs")
        res.seconds["lvs"] = round(time.time() - t0, 2)
        res.figures["lvs_match"] = lv.match
        if not d.clean:
            raise RuntimeError(f"{spec.name}: {d.summary()}")
        if not lv.match:
            raise RuntimeError(f"{spec.name}: {lv.summary()}")
    (out / "decoder.json").write_text(json.dumps({"msb": spec.msb, "lsb": spec.lsb, "figures": res.figures,
                                                  "seconds": res.seconds}, indent=1, default=str))
    return res
