"""Balun flow: design -> spiral sizing -> closed-loop re-centring -> views -> corner table.

`design_balun(flo, rload)` is the whole sizing step for one LO frequency; `stage(spec, out)` is
the `dutile build` stage (netlists, Touchstone, corner table, datasheet rows).
"""
from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

from . import bench, design
from .netlist import Balun, BalunParams, device_table

MAX_D_OUT = 320.0    # um, largest spiral the tile budget allows (hand analysis: 3 spirals ~0.2 mm2)
# the power-combiner dissertation, section 4.3, Table 4-6: LC balun at 2.5 GHz in the dissertation's process: compared only
THESIS_T46 = [("ADS schematic", -0.640, 173.966, 52.285, 0.349),
              ("Cadence schematic", -0.638, 174.1, 52.18, 0.238),
              ("Cadence with parasitics", -0.716, 172.8, 50.48, 0.35),
              ("ADS Momentum", -0.746, 180.604, 56.668, 4.941)]


def size_spiral(L: float, f: float, max_d_out: float = MAX_D_OUT):
    """The spiral package's own sizing (dutile.spiral.design.size_for): the best-Q square spiral
    within 1 % of L at f, d_out <= max_d_out.  Its import failing is an error, never a fallback
    to another sizing."""
    from ..spiral import design as sd
    return sd.size_for(L, f, max_d_out=max_d_out)


def initial_params(flo: float, rload: float, name: str = "balun") -> tuple[BalunParams, dict]:
    h = design.hand_defaults()
    v = design.element_values(h["rdiff"], rload, flo, k=h["k"])
    from .netlist import CAP_NAMES, SPIRAL_NAMES
    geoms = {}
    for lname in SPIRAL_NAMES:
        geoms[lname] = size_spiral(v[lname], flo)
    p = BalunParams(flo=flo, caps={c: v[c] for c in CAP_NAMES}, RtP=v["Rt"] / 2,
                    RtN=v["Rt"] / 2, Rb=v["Rb"],
                    geoms=geoms, name=name, targets=v)
    return p, v


def sim_block(p: BalunParams) -> str:
    return Balun(p).sim_view()


KEY_DIGITS = 4      # significant digits of each part of the DAC admittance the loop reads (loop_admittance)
LOOP_SOURCES = ("balun/*.py", "spiral/*.py", "signoff/magic.py", "kit.py", "process.py")
KIT_MODEL_FILES = ("cornerCAP.lib", "capacitors_mod.lib", "cornerRES.lib", "resistors_mod.lib")


def loop_admittance(ydac: complex) -> complex:
    """The DAC admittance as the balun loop reads it and the cache key holds it: each part (self
    and, where given, the OUTP-OUTN transfer `.mutual`) to KEY_DIGITS significant digits.  The
    loop's result is not smooth in its inputs: it picks one of several near-equal optima, and a
    change of 3e-5 of the admittance picks another (issue 36).  Rounded here, two admittances
    that give one key give the loop one input, so one key is one design; a change that crosses a
    rounding step changes the key, and the committed design no longer matches."""
    def q(x: float) -> float:
        x = float(x)
        if x != x or x in (float("inf"), float("-inf")):
            raise ValueError(f"balun loop: DAC admittance part {x!r} is not a finite number")
        return float(f"{x:.{KEY_DIGITS - 1}e}")
    y = complex(q(ydac.real), q(ydac.imag))
    m = getattr(ydac, "mutual", None)
    if m is None:
        return y
    return type(ydac)(y, complex(q(complex(m).real), q(complex(m).imag)))


def cache_key(p0: BalunParams, rload: float, ifs: float, ydac: complex = 0j, maxiter: int = 250) -> str:
    """What the re-centred result depends on, each as the loop reads it: the ideal values, the
    spiral geometries and their model's numbers (as the subcircuit text writes them), the kit's
    passive model files (whole), the DAC source admittance (loop_admittance), the load, the
    full-scale current, the loop settings and iteration bound, and the sources the loop runs
    (LOOP_SOURCES: layout, extraction, netlist, loop, benches, the spiral model and layout,
    the Magic run, the kit reader).  Not held: the versions of ngspice and Magic on the
    machine."""
    import hashlib
    from .. import kit
    from .netlist import kit_facts
    from . import optimize
    h = hashlib.sha256()
    h.update(json.dumps({k: round(v, 18) for k, v in p0.targets.items()}, sort_keys=True).encode())
    h.update(json.dumps([repr(float(p0.flo)), p0.name]).encode())
    from ..spiral import model as sm
    for lname in sorted(p0.geoms):            # the spiral model's numbers (not its comment text)
        g = p0.geoms[lname]
        pp = sm.pi_params(g, p0.flo)
        h.update(json.dumps([str(g)] + [sm._eng(pp[k]) for k in ("Ls", "Rs", "Cs", "Cox", "Csub", "Rsub")]).encode())
    h.update(json.dumps(kit_facts(), sort_keys=True).encode())
    for f in KIT_MODEL_FILES:
        h.update((kit.models_dir() / f).read_bytes())
    y = loop_admittance(ydac)
    h.update(json.dumps([rload, ifs, optimize.LOOP_CORNERS, optimize.SHAPE, optimize.ZIN_TOL,
                         optimize.SWING_TOL_DB, bench.load_limits(), bench.LIMITS,
                         f"{y.real:.3e}", f"{y.imag:.3e}"]
                        + ([f"{y.mutual.real:.3e}", f"{y.mutual.imag:.3e}"] if getattr(y, "mutual", 0) else [])
                        + [int(maxiter)],
                        sort_keys=True, default=str).encode())
    root = Path(__file__).resolve().parent.parent
    for pat in LOOP_SOURCES:
        for src in sorted(root.glob(pat)):
            h.update(src.relative_to(root).as_posix().encode())
            h.update(src.read_bytes())
    return h.hexdigest()[:16]


def params_from_json(d: dict, name: str = "balun") -> BalunParams:
    from ..spiral.geometry import SpiralGeom
    geoms = {k: SpiralGeom(g["d_out"], g["w"], g["s"], g["turns"]) for k, g in d["geoms"].items()}
    return BalunParams(flo=d["flo"], caps=dict(d["caps"]), RtP=d["RtP"], RtN=d["RtN"], Rb=d["Rb"],
                       geoms=geoms, name=name, targets=dict(d.get("targets", {})))


def design_balun(flo: float, rload: float = 50.0, ifs: float = 4.2e-3, work: Path | None = None,
                 maxiter: int = 250, name: str = "balun", cache: Path | None = None,
                 post_layout: bool = True, reuse_stale: bool = False, ydac: complex = 0j) -> dict:
    """Size and re-centre the balun at flo.

    1. ideal values (design.py) -> spirals sized -> closed loop on the schematic view (params_sch)
    2. post_layout: lay it out, extract with Magic (extract.py), and run the loop again with the
       extracted capacitances overlaid on the schematic (params): the values that, once drawn,
       give the centred response.  The layout and every view are built from these.
    ydac: the DAC's source admittance at the balun's inputs; the loops read it as the key holds
    it (loop_admittance), and the returned 'ydac' is that.
    Returns {'params', 'params_sch', 'params0', 'values', 'before', 'overlay', 'key', 'cached'}.
    cache: a JSON file with a previous result, used only when its key (cache_key) matches;
    otherwise the loops run and the file is rewritten.  reuse_stale=True (tests) takes the cached
    values even when the key no longer matches - the figures are simulated afresh anyway, so a
    design that drifted out of spec with the models still fails; 'stale' says so."""
    from . import optimize
    ydac = loop_admittance(ydac)
    p0, v = initial_params(flo, rload, name)
    rdiff = v["rdiff"]
    key = cache_key(p0, rload, ifs, ydac, maxiter) + ("-pl" if post_layout else "")
    hit = None
    if cache is not None and Path(cache).exists():
        d = json.loads(Path(cache).read_text())
        if d.get("key") == key or (reuse_stale and d.get("flo") == flo and d.get("rload") == rload):
            if post_layout and not isinstance(d.get("overlay"), list):
                raise ValueError(f"balun cache {cache}: no 'overlay' list (post-layout values need "
                                 "their extraction overlay)")
            hit = d
    work = Path(work) if work else _tmp()
    before = bench.corner_sweep(sim_block(p0), flo, work / "before",
                                ifs=ifs, rdiff=rdiff, rload=rload, touchstone=False, ydac=ydac)
    if hit is not None:
        d = hit
        return {"params": params_from_json(d["params"], name), "stale": d.get("key") != key,
                "params_sch": params_from_json(d["params_sch"], name), "params0": p0,
                "values": v, "before": before, "overlay": d["overlay"] if post_layout else d.get("overlay", []),
                "key": key, "cached": True, "ydac": ydac}
    p1, _ = optimize.recentre(p0, sim_block, rdiff, rload, ifs, work=work / "opt", maxiter=maxiter,
                              ydac=ydac)
    p2, ovl = p1, []
    if post_layout:
        from . import extract
        from .netlist import Balun as _B
        ex = extract.extracted_block(p1, work / "ext1")
        ovl = extract.overlay_lines(ex["overlay"])
        p2, _ = optimize.recentre(p1, lambda q: _B(q).sim_view(parasitics=ovl), rdiff, rload, ifs,
                                  work=work / "opt2", maxiter=maxiter, ydac=ydac)
    if cache is not None:
        Path(cache).write_text(json.dumps({"key": key, "flo": flo, "rload": rload, "ifs": ifs,
                                           "ydac": [ydac.real, ydac.imag],
                                           "ydac_mutual": [complex(getattr(ydac, "mutual", 0)).real,
                                                           complex(getattr(ydac, "mutual", 0)).imag],
                                           "params": params_json(p2), "params_sch": params_json(p1),
                                           "overlay": ovl}, indent=1, default=str))
    return {"params": p2, "params_sch": p1, "params0": p0, "values": v, "before": before,
            "overlay": ovl, "key": key, "cached": False, "stale": False, "ydac": ydac}


def _tmp() -> Path:
    import tempfile
    return Path(tempfile.mkdtemp(prefix="balun_"))


def params_json(p: BalunParams) -> dict:
    g = {k: {"d_out": x.d_out, "w": x.w, "s": x.s, "turns": x.turns} for k, x in p.geoms.items()}
    return {"flo": p.flo, "caps": p.caps, "RtP": p.RtP, "RtN": p.RtN, "Rb": p.Rb,
            "geoms": g, "targets": p.targets,
            "devices": [{k: (v if k != "geom" else str(v)) for k, v in r.items()} for r in device_table(p)]}


def worst_corner(figs: dict, key: str, sense: str, lim: float) -> tuple:
    """(corner, value, margin) of the corner with the least margin (bench.margin: positive passes)
    over figs {(cap, res): {key: value}}; ValueError (one line naming the corner and figure) when
    there is no corner or a value is not a finite number (min() would skip a NaN that is not
    first)."""
    if not figs:
        raise ValueError(f"balun corner table: no corner holds {key}")
    ms = []
    for c, f in figs.items():
        v = f.get(key) if isinstance(f, dict) else None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"balun corner table: {key} at {'-'.join(c)} is {v!r}, not a number")
        ms.append((bench.margin(key, sense, lim, v), c, v))
    m, c, v = min(ms, key=lambda t: t[0])
    return c, v, m


def corner_table(figs: dict, title: str = "") -> str:
    L = [f"### {title}".rstrip(), "",
         "| cap | res | imbalance (DAC) dB | phase err (DAC) deg | v(OUTP)/v(OUTN) | S22 (DAC) dB | Pout dBm | "
         "Z DAC load ohm | imbalance (rdiff/2 ports) dB | phase err (ports) deg | S22 (rdiff src) dB | Gp dB | 2f0 DM dB | 2f0 CM dB |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (c, r), f in figs.items():
        L.append(f"| {c} | {r} | {f['imb_cd_db']:+.2f} | {f['phase_err_cd']:+.2f} | {f['swing_ratio']:.3f} | "
                 f"{f['s22_dac_db']:.1f} | {f['pout_dbm']:.2f} | {f['zdac_re']:.0f}{f['zdac_im']:+.0f}j | "
                 f"{f['imb_db']:+.2f} | {f['phase_err']:+.2f} | {f['s22_db']:.1f} | {f['gp_db']:.2f} | "
                 f"{f['hd2_dm_db']:.1f} | {f['hd2_cm_db']:.1f} |")
    L.append("")
    L.append("| figure | limit | worst | corner | margin |")
    L.append("|---|---|---|---|---|")
    for sid, (key, sense, l) in bench.load_limits().items():
        wc, wv, m = worst_corner(figs, key, sense, l)
        fmt = {"absmax": "abs <= {:g}", "max": "<= {:g}", "min": ">= {:g}"}[sense]
        L.append(f"| {sid} ({key}) | {fmt.format(l)} | {wv:+.2f} | "
                 f"{'-'.join(wc)} | {m:+.2f}{'' if m >= 0 else ' FAIL'} |")
    return "\n".join(L) + "\n"


def thesis_table(fig_typ: dict) -> str:
    L = ["| source | Gp dB | alpha deg | Re Zin ohm | Im Zin ohm |", "|---|---|---|---|---|"]
    for row in THESIS_T46:
        L.append(f"| the power-combiner dissertation, Table 4-6: {row[0]} | {row[1]:.3f} | {row[2]:.2f} | {row[3]:.2f} | {row[4]:.2f} |")
    L.append(f"| Dutile (ngspice, typ) | {fig_typ['gp_db']:.3f} | {180 + fig_typ['phase_err']:.2f} | "
             f"{fig_typ['zin_re']:.2f} | {fig_typ['zin_im']:.2f} |")
    L.append("\n(the dissertation: 50-ohm-class balun in the dissertation's process, Zin single ended; ours: differential "
             "Zin of a 321-ohm DAC load with back-termination; compared only)")
    return "\n".join(L) + "\n"


def results_rows(figs: dict) -> dict:
    """spec-check results format (dutile.spec): figures.<id>.corners.{cap-res: value}."""
    lim = bench.load_limits()
    out = {}
    for sid, (key, sense, _) in lim.items():
        out[sid] = {"corners": {f"{c}-{r}": (abs(f[key]) if sense == "absmax" else f[key])
                                for (c, r), f in figs.items()}}
    return {"figures": out}


def sch_vs_ext_table(fs: dict, fe: dict) -> str:
    keys = [("gp_db", "Gp dB"), ("imb_db", "imbalance dB"), ("phase_err", "phase err deg"),
            ("s22_dac_db", "S22 (DAC) dB"), ("pout_dbm", "Pout dBm"), ("zin_re", "Re Zin"), ("zin_im", "Im Zin")]
    L = ["| cap | res | view | " + " | ".join(k[1] for k in keys) + " |",
         "|---|---|---|" + "---|" * len(keys)]
    for c in fe:
        for tag, f in (("schematic", fs[c]), ("extracted", fe[c])):
            L.append(f"| {c[0]} | {c[1]} | {tag} | " + " | ".join(f"{f[k]:.2f}" for k, _ in keys) + " |")
    return "\n".join(L) + "\n"


def stage(spec, out: Path) -> dict:
    """`dutile build` stage "balun": design + both closed loops (cached under build/ by key),
    views, 9-corner S-parameter tables (schematic and extracted) with Touchstone files, layout
    with DRC/LVS/LEF, datasheet rows (from the extracted view)."""
    from . import extract, layout
    out = Path(out)
    cache = out.parent.parent / f"balun_cache_{spec.flo / 1e9:g}G_{spec.rload:g}ohm.json"
    from ..characterise import yout
    xa = yout.extracted_array(spec, out.parent)
    yd = yout.ydac_for_balun(spec, out / "yout", xa.read_text() if xa else None)
    ysrc = f"extracted array {xa.name}" if xa else "schematic array"
    d = design_balun(spec.flo, spec.rload, spec.ifs, work=out / "work", cache=cache, ydac=yd)
    p = d["params"]
    rdiff = d["values"]["rdiff"]
    blk = Balun(p)
    (out / "balun_sim.spice").write_text(blk.sim_view())
    info = layout.build_and_signoff(p, out)
    # the inductor model must match the drawn geometry (issue 3): every spiral in the GDS against
    # its subcircuit in the simulation view; a mismatch fails the build
    from ..spiral.check import check as geomcheck
    gc = geomcheck(out / f"{p.name}.gds", out / "balun_sim.spice")
    (out / "geomcheck.md").write_text(gc.text())
    if not gc.ok:
        raise RuntimeError(f"balun geometry-versus-model check failed: see {out / 'geomcheck.md'}")
    info["geomcheck"] = f"{len(gc.rows)} spirals match their models"
    ex = extract.extracted_block(p, out / "pex")
    (out / "balun_extracted.spice").write_text(ex["block"])
    fs = bench.corner_sweep(blk.sim_view(), p.flo, out / "sp_sch", ifs=spec.ifs, rdiff=rdiff,
                            rload=spec.rload, ydac=yd)
    fe = bench.corner_sweep(ex["block"], p.flo, out / "sp_ext", ifs=spec.ifs, rdiff=rdiff,
                            rload=spec.rload, ydac=yd)
    fs1 = bench.corner_sweep(Balun(d["params_sch"]).sim_view(), p.flo, out / "sp_sch1", ifs=spec.ifs,
                             rdiff=rdiff, rload=spec.rload, touchstone=False, ydac=yd)
    rep = ["# Balun", "", f"LO {p.flo / 1e9:g} GHz, load {spec.rload:g} ohm, I_FS {spec.ifs * 1e3:.3f} mA; "
           f"spirals {p.geoms['L1']}; layout {info['width_um']:.0f} x {info['height_um']:.0f} um "
           f"({info['area_mm2']:.3f} mm2); {info['drc']}; {info['lvs']}; Magic: {ex['n_parasitic_c']} "
           f"parasitic C, {ex['c_total_f'] * 1e15:.0f} fF at the top level; DAC source admittance per side "
           f"(dutile.characterise.yout, {ysrc}, tt, mid code, LO-averaged) {yd.real * 1e6:.1f} uS + "
           f"{yd.imag / (2 * math.pi * p.flo) * 1e15:.1f} fF, OUTP-OUTN {yd.mutual.real * 1e6:.1f} uS + "
           f"{yd.mutual.imag / (2 * math.pi * p.flo) * 1e15:.1f} fF (transfer admittance)", ""]
    rep.append(corner_table(d["before"], "Ideal values on the real elements (before the loop)"))
    rep.append(corner_table(fs1, "Schematic loop (params_sch, schematic view)"))
    rep.append(corner_table(fe, "Post-layout loop (params), extracted view - the signed-off figures"))
    rep.append("### Schematic vs extracted (params)\n")
    rep.append(sch_vs_ext_table(fs, fe))
    rep.append(thesis_table(fe[("typ", "typ")]))
    (out / "balun.md").write_text("\n".join(rep))
    (out / "balun_results.json").write_text(json.dumps(results_rows(fe), indent=1))
    (out / "balun.json").write_text(json.dumps({
        "key": d["key"], "ydac": [yd.real, yd.imag], "ydac_mutual": [yd.mutual.real, yd.mutual.imag], "ydac_source": ysrc, "params": params_json(p), "params_sch": params_json(d["params_sch"]),
        "extracted": {f"{c}-{r}": f for (c, r), f in fe.items()},
        "schematic": {f"{c}-{r}": f for (c, r), f in fs.items()},
        "before": {f"{c}-{r}": f for (c, r), f in d["before"].items()}}, indent=1, default=str))
    shutil.rmtree(out / "work", ignore_errors=True)
    info["corners"] = len(fe)
    return info
