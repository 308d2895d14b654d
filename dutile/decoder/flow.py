"""Run the decoder flow for one size: RTL -> Yosys -> OpenROAD -> GDS (KLayout merge)
-> Icarus exhaustive gate-level check -> kit DRC / LVS -> Magic LEF.

Kit files are read from $PDK_ROOT (via dutile.kit); the OpenROAD platform files (tech
and cell LEF, track script, RC script) from $FLOW_HOME/platforms/ihp-sg13g2.  Nothing of
either is copied into the repository; templates here are filled in at run time.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from .gen import DecoderSpec, testbench, verilog

HERE = Path(__file__).resolve().parent
UTIL = 30               # core utilisation: low enough that the detailed router converges fast
PERIOD_NS = 2.5          # sample clock: 400 MS/s amplitude words (docs/decoder.md)
DONT_USE = ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2"]
LIB_CORNERS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
               "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def platform_dir() -> Path:
    d = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    if not (d / "lef" / "sg13g2_tech.lef").exists():
        raise kit.KitError(f"OpenROAD platform ihp-sg13g2 not found under {d} (set FLOW_HOME)")
    return d


def sc(*parts) -> Path:
    return kit.ref("sg13g2_stdcell", *parts)


def _fill(template: str, **kv) -> str:
    text = (HERE / template).read_text()
    for k, v in kv.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RuntimeError(f"template {template}: unfilled {left[0]}")
    return text


def _run(cmd, cwd: Path, log: str, timeout=600, env=None) -> str:
    """Run a tool with its output streamed to cwd/log (readable while it runs)."""
    with open(cwd / log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, text=True,
                           timeout=timeout, env=env or os.environ)
    out = (cwd / log).read_text(errors="replace")
    if p.returncode != 0:
        tail = [l for l in out.splitlines() if l.strip()][-3:]
        raise RuntimeError(f"{cmd[0]} failed (exit {p.returncode}, log {cwd / log}): {' | '.join(tail)}")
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
    lib = sc("lib", LIB_CORNERS["typ"])
    ys = _fill("synth.ys.tmpl", LIB=lib, LIB_SLOW=sc("lib", LIB_CORNERS["slow"]), RTL=rtl, TOP=spec.name, OUT=out,
               PERIOD_PS=int(PERIOD_NS * 1000),
               DONT_USE_FF=" ".join(f"-dont_use {c}" for c in DONT_USE),
               DONT_USE_ABC=" ".join(f"-dont_use {c}" for c in DONT_USE))
    (out / "synth.ys").write_text(ys)
    env = dict(os.environ, TMPDIR="/tmp")
    _run(["yosys", "-q", "-s", "synth.ys"], out, "yosys.log", env=env)
    stat = (out / "synth_stat.txt").read_text()
    m = re.search(r"Chip area for (?:top )?module.*?:\s*([\d.]+)", stat)
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", stat, re.M)
    return {"synth_area_um2": float(m.group(1)) if m else None,
            "synth_cells": int(cells.group(1)) if cells else None}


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


def pnr(spec: DecoderSpec, out: Path) -> dict:
    out = Path(out).resolve()
    kit.require_tool("openroad")
    pf = platform_dir()
    # small blocks get a lower utilisation so the router and the straps have room
    util = UTIL
    tcl = _fill("pnr.tcl.tmpl", THREADS=min(4, os.cpu_count() or 1), TECH_LEF=pf / "lef" / "sg13g2_tech.lef", SC_LEF=pf / "lef" / "sg13g2_stdcell.lef",
                LIB=sc("lib", LIB_CORNERS["typ"]), LIB_SLOW=sc("lib", LIB_CORNERS["slow"]),
                LIB_FAST=sc("lib", LIB_CORNERS["fast"]), OUT=out, TOP=spec.name, PERIOD_NS=PERIOD_NS,
                SETRC=pf / "setRC.tcl", TRACKS=pf / "make_tracks.tcl", UTIL=util, CORE_SPACE=2.0,
                STRAP_W=2.2, STRAP_OFF=0.5, DENSITY=0.7,
                SC_CDL=sc("cdl", "sg13g2_stdcell.cdl"), PIN_CONSTRAINTS=pin_constraints(spec))
    (out / "pnr.tcl").write_text(tcl)
    log = _run(["openroad", "-exit", "-no_init", "-no_splash", "pnr.tcl"], out, "openroad.log", timeout=2400)
    drc = (out / "route_drc.rpt")
    nviol = 0
    if drc.exists():
        nviol = len(re.findall(r"violation type", drc.read_text(), re.I))
    x0, y0, x1, y1, ninst = (out / "die.txt").read_text().split()
    wns = float((out / "wns_setup.txt").read_text().split()[-1])
    whs = float((out / "wns_hold.txt").read_text().split()[-1])
    slack = {}
    for c in LIB_CORNERS:
        for kind in ("max", "min"):
            vals = re.findall(r"^\S+\s+(-?[\d.]+)\s*$", (out / f"slack_{c}_{kind}.txt").read_text(), re.M)
            slack[f"{c}_{'setup' if kind == 'max' else 'hold'}_ns"] = min(float(v) for v in vals)
    ant = re.search(r"Found (\d+) net violations", log)
    return {"die_um": [float(x1) - float(x0), float(y1) - float(y0)], "instances": int(ninst),
            "route_drc": nviol, "antenna_nets": int(ant.group(1)) if ant else 0,
            "wns_setup_ns": wns, "wns_hold_ns": whs, "slack_ns": slack, "utilisation": util}


def merge_gds(spec: DecoderSpec, out: Path) -> dict:
    """DEF + stdcell GDS -> one GDS (klayout.db): read the routed DEF with the platform LEFs
    and layer map (pins on x/2, pin names as text on x/25, the kit's pin/label layers),
    empty the LEF-made cell views and read the kit's stdcell GDS into them."""
    import klayout.db as db
    out = Path(out).resolve()
    pf = platform_dir()
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(pf / "sg13g2.map")
    cfg.read_lef_with_def = False
    cfg.lef_files = [str(pf / "lef" / "sg13g2_tech.lef"), str(pf / "lef" / "sg13g2_stdcell.lef")]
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
    ly.read(str(sc("gds", "sg13g2_stdcell.gds")))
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
    m = re.search(r"^PASS (\d+)", log, re.M)
    fails = [l for l in log.splitlines() if l.startswith("FAIL")]
    return {"sim_codes": int(m.group(1)) if m else 0, "sim_pass": bool(m) and not fails,
            "sim_fail": fails[:3]}


def write_lef(spec: DecoderSpec, out: Path) -> dict:
    """Abstract LEF with Magic `lef write -hide` (kit magicrc), then read back by OpenROAD."""
    kit.require_tool("magic")
    out = Path(out).resolve()
    tcl = _fill("lef.tcl.tmpl", GDS=out / f"{spec.name}.gds", TOP=spec.name, OUT=out)
    (out / "lef.tcl").write_text(tcl)
    _run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "lef.tcl"], out, "magic_lef.log")
    lef = out / f"{spec.name}.lef"
    if not lef.exists():
        raise RuntimeError(f"Magic wrote no LEF (log {out / 'magic_lef.log'})")
    pins = re.findall(r"^\s*PIN (\S+)", lef.read_text(), re.M)
    return {"lef_pins": len(pins)}


def read_lef_openroad(lef: Path, top: str, run_dir: Path) -> dict:
    """OpenROAD reads the tech LEF and the block LEF; returns the macro size and pin count
    it sees (the check that the LEF is usable by the array's placer)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    pf = platform_dir()
    tcl = run_dir / "read_lef.tcl"
    tcl.write_text(f"""read_lef {pf / 'lef' / 'sg13g2_tech.lef'}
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
