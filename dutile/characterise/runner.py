"""Characterisation runner: writes the decks, runs them in parallel (process pool, one ngspice
per worker, OMP_NUM_THREADS=1), reads the wrdata files and reduces them.

characterise(spec, work, corners, codes, mc_runs, mc_codes, ...) -> results dict:
  corners.<corner>.codes.<code> : analyse_wave figures per code
  corners.<corner>.sp.<code>.<lo> : S22 / in-situ balun figures (lo = hi | lo)
  corners.<corner>.summary       : pout_fs, idd_fs, idd_max, eff, inl, dnl, ampm, hd2 ...
  mc.runs[i]                      : per-run amplitude/phase per mc code, INL, DNL, AM-PM
"""
from __future__ import annotations

import json
import math
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit
from ..array import netlist as an
from ..params import DacSpec, VDD
from . import benches, post

SHORT_CODES = (0, 1, 2, 3, 4, 8, 16, 32, 48, 63)
MC_SEED0 = 1000


class Unsettled(RuntimeError):
    """A code's transient did not settle within the count bound (benches.SETTLE_MAX periods):
    its figures are not judged; str() is one line naming the deck's output and the code."""


def settled_figures(spec: DacSpec, wave, code: int, where: str, name: str, t_start: float = 0.0) -> dict:
    """post.analyse_wave of one code's waveform, with its settle record ("settle"), once
    post.settle_check has found its last two windows agreeing; Unsettled otherwise."""
    st = post.settle_check(wave, spec.flo, code, benches.WINDOW_PERIODS, benches.SETTLE_DB,
                           benches.SETTLE_DEG, benches.settle_abs_tol(spec), t_start)
    if not st["settled"]:
        raise Unsettled(f"{name}: code {code} ({where}) not settled in {st['periods']} LO periods "
                        f"(count bound {benches.SETTLE_MAX}): last two windows differ by "
                        f"{st['d_db']:.4f} dB, {st['d_deg']:.3f} deg, {st['dv'] * 1e6:.2f} uV")
    fig = post.analyse_wave(wave, spec.flo, spec.rload, benches.WINDOW_PERIODS)
    fig["settle"] = st
    return fig


def short_codes(bits: int) -> list[int]:
    """The short-form code subset scaled to `bits` (the brief's list at 6 bits)."""
    full = 2 ** bits - 1
    cs = {0, 1, 2, 3, 4, full}
    k = 8
    while k < full:
        cs.add(k)
        k *= 2
    cs.add(3 * 2 ** (bits - 2))
    return sorted(cs)


def _chunks(codes: list[int], n: int) -> list[list[int]]:
    n = max(1, min(n, len(codes)))
    return [codes[i::n] for i in range(n)]


def _job(args) -> tuple[str, float]:
    deck, run_dir = args      # one run directory per deck (the kit .spiceinit is copied per run)
    os.environ["OMP_NUM_THREADS"] = "1"
    t = time.time()
    kit.run_ngspice(Path(deck), Path(run_dir))
    return deck, time.time() - t


def _put(work: Path, tag: str, deck: str) -> tuple[str, str]:
    d = work / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{tag}.sp").write_text(deck)
    return str(d / f"{tag}.sp"), str(d)


def jobs_default() -> int:
    return int(os.environ.get("DUTILE_JOBS", os.cpu_count() or 2))


def characterise(spec: DacSpec, work: Path, corners=None, codes=None, mc_runs: int = 0,
                 mc_codes=None, mc_corner: kit.Corner | None = None, sp_codes=None,
                 jobs: int | None = None, array_text: str | None = None,
                 build_root: Path | None = None, fresh: bool = True, run_prefix: str | None = "",
                 partial: bool = False) -> dict:
    """fresh=False keeps an existing work directory (decks are rewritten identically);
    run_prefix: run only the decks whose name starts with it ("" = all, None = none: collect
    only); partial=True collects what finished (missing codes skipped, incomplete MC runs
    dropped) -- the datasheet then says how many codes/runs it holds."""
    work = Path(work)
    if fresh and work.exists():
        shutil.rmtree(work)
    kit.prepare_spice_rundir(work)
    corners = list(corners or spec.corners)
    full = 2 ** spec.bits - 1
    codes = sorted(set(codes if codes is not None else range(full + 1)))
    mc_codes = sorted(set(mc_codes if mc_codes is not None else short_codes(spec.bits)))
    sp_codes = list(sp_codes if sp_codes is not None else [2 ** (spec.bits - 1), full])
    jobs = jobs or jobs_default()
    arr = an.generate(spec)
    (work / "array.sp").write_text(array_text if array_text is not None else arr.text)
    btxt, bsrc = benches.balun_view(spec, build_root)
    (work / "balun.sp").write_text(btxt)
    (work / "array_static.sp").write_text(benches.static_latch_view((work / "array.sp").read_text()))
    afile, bfile = str((work / "array.sp").resolve()), str((work / "balun.sp").resolve())
    sfile = str((work / "array_static.sp").resolve())

    tasks, tran_map, sp_map = [], [], []
    # split every corner's codes into chunks so that all workers stay busy
    n_tran = len(corners) + mc_runs
    per = max(1, math.ceil(jobs * 2 / max(1, n_tran)))
    if mc_runs:           # the corner decks carry every code: split them so they end with the MC decks
        per = max(per, math.ceil(len(codes) / max(1, len(mc_codes))))
    for c in corners:
        for i, ch in enumerate(_chunks(codes, per)):
            tag = f"t_{c.name}_{i}"
            deck, outs = benches.tran_deck(spec, arr, c, ch, None, afile, bfile, tag)
            tasks.append(_put(work, tag, deck))
            tran_map.append((c.name, None, ch, outs))
        for code in sp_codes:
            for lo in (True, False):
                tag = f"s_{c.name}_{code}_{'hi' if lo else 'lo'}"
                deck, outs = benches.sp_deck(spec, arr, c, code, lo, sfile, bfile, tag)
                tasks.append(_put(work, tag, deck))
                sp_map.append((c.name, code, "hi" if lo else "lo", outs))
    mcc = mc_corner or kit.Corner()
    per_mc = max(1, math.ceil(jobs * 2 / max(1, n_tran))) if mc_runs else 1
    for r in range(mc_runs):
        for i, ch in enumerate(_chunks(mc_codes, per_mc)):
            tag = f"m{r}_{i}"
            deck, outs = benches.tran_deck(spec, arr, mcc, ch, MC_SEED0 + r, afile, bfile, tag)
            tasks.append(_put(work, tag, deck))
            tran_map.append((mcc.name, r, ch, outs))

    t0 = time.time()
    times = []
    # longest first: transient decks before the short sp decks
    tasks.sort(key=lambda t: 0 if Path(t[0]).name.startswith(("t_", "m")) else 1)
    if run_prefix is None:
        tasks = []
    else:
        tasks = [t for t in tasks if Path(t[0]).name.startswith(run_prefix)]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        for deck, dt in ex.map(_job, tasks):
            times.append((Path(deck).name, round(dt, 1)))
    wall = time.time() - t0

    res = {"spec": {"bits": spec.bits, "msb": spec.msb, "iunit": spec.iunit, "flo": spec.flo,
                    "rload": spec.rload, "name": spec.name},
           "balun_view": bsrc, "corners": {}, "mc": {"runs": [], "corner": mcc.name, "codes": mc_codes},
           "timing": {"wall_s": round(wall, 1), "jobs": jobs, "cpu_s": round(sum(t for _, t in times), 1),
                      "decks": len(tasks)}}
    mc_raw: dict = {}
    incomplete = set()
    for cname, run, ch, outs in tran_map:
        t_start = 0.0                  # a deck's codes follow one another in one transient
        for code, o in zip(ch, outs):
            f = work / o.rsplit("_c", 1)[0] / o
            if partial and not f.exists():
                incomplete.add(run)
                break
            wave = kit.read_wrdata(f)
            fig = settled_figures(spec, wave, code, f"{cname}{'' if run is None else f', MC run {run}'}",
                                  f.name, t_start)
            t_start = float(wave[-1, 0])
            if run is None:
                res["corners"].setdefault(cname, {"codes": {}, "sp": {}})["codes"][code] = fig
            else:
                mc_raw.setdefault(run, {})[code] = fig
    for cname, code, lo, outs in sp_map:
        fs = [work / o.rsplit("_", 1)[0] / o for o in outs]
        if partial and not all(f.exists() for f in fs):
            continue
        s22, hp, hn = (np.loadtxt(f, ndmin=2) for f in fs)
        res["corners"].setdefault(cname, {"codes": {}, "sp": {}})["sp"].setdefault(str(code), {})[lo] = post.sp_figures(s22, hp, hn, spec.flo)
    # the balun's own figures (ports at their design impedances; spec rows imbalance / phase
    # error) on the same view and cap/res corner, with the DAC's output admittance at its inputs
    from ..balun import bench as bbench
    from ..balun import design as bdesign
    from . import yout
    yd = yout.ydac_for_balun(spec, work / "yout")
    rdiff = bdesign.hand_defaults()["rdiff"]
    for c in corners:
        if c.name in res["corners"]:
            nw = bbench.run_sp(btxt, c.cap, c.res, spec.flo, work / f"balun_{c.name}")
            res["corners"][c.name]["balun"] = bbench.figures(nw, spec.flo, rdiff, spec.rload, spec.ifs, yd)
    res["ydac"] = [yd.real, yd.imag]
    res["ydac_mutual"] = [yd.mutual.real, yd.mutual.imag]
    for cname in list(res["corners"]):
        if len(res["corners"][cname]["codes"]) < 3:      # (partial collect) too few codes
            del res["corners"][cname]
            continue
        res["corners"][cname]["summary"] = summarise(spec, res["corners"][cname])
    for run in sorted(mc_raw):
        if run in incomplete:
            continue
        cs = sorted(mc_raw[run])
        lin = post.linearity(cs, [mc_raw[run][c]["amp"] for c in cs])
        res["mc"]["runs"].append({"run": run, "seed": MC_SEED0 + run, "inl": lin["inl_max"],
                                  "dnl": lin["dnl_max"], "dnl_partial": lin.get("dnl_partial", False),
                                  "ampm": post.ampm(cs, [mc_raw[run][c]["phase"] for c in cs]),
                                  "amp": {c: mc_raw[run][c]["amp"] for c in cs},
                                  "phase": {c: mc_raw[run][c]["phase"] for c in cs},
                                  "inl_curve": lin["inl"]})
    return res


def held_drain(spec: DacSpec, work: Path, corners, codes, array_text: str | None = None,
               jobs: int | None = None) -> dict:
    """Diagnosis (issue 14): the unary codes with the switch drains held at VDD
    (benches.held_deck): {corner: {"phase": {code: deg}, "unary_drift": deg}}.  The drift of the
    loaded DAC beside this one is the share the output swing adds."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    kit.prepare_spice_rundir(work)
    arr = an.generate(spec)
    (work / "array.sp").write_text(array_text if array_text is not None else arr.text)
    afile = str((work / "array.sp").resolve())
    tasks, cmap = [], []
    for c in corners:
        for code in codes:
            tag = f"h_{c.name}_{code}"
            deck, outs = benches.held_deck(spec, arr, c, [code], afile, tag)
            tasks.append(_put(work, tag, deck))
            cmap.append((c.name, code, outs[0]))
    with ProcessPoolExecutor(max_workers=jobs or jobs_default()) as ex:
        list(ex.map(_job, tasks))
    res: dict = {}
    for cname, code, o in cmap:
        f = work / o.rsplit("_c", 1)[0] / o
        fig = settled_figures(spec, kit.read_wrdata(f), code, f"{cname}, drains held", f.name)
        res.setdefault(cname, {"phase": {}, "periods": {}})["phase"][code] = fig["phase"]
        res[cname]["periods"][code] = fig["settle"]["periods"]
    for cname, d in res.items():
        cs = sorted(d["phase"])
        d["unary_drift"] = post.unary_drift(cs, [d["phase"][c] for c in cs], spec.lsb)
    return res


def summarise(spec: DacSpec, d: dict) -> dict:
    full = 2 ** spec.bits - 1
    cd = {int(k): v for k, v in d["codes"].items()}
    cs = sorted(cd)
    lin = post.linearity(cs, [cd[c]["amp"] for c in cs])
    s = {"n_codes": len(cs), "inl": lin["inl_max"], "dnl": lin["dnl_max"],
         "dnl_partial": lin.get("dnl_partial", False), "lsb_mv": lin["lsb_v"] * 1e3,
         "inl_curve": lin["inl"], "ampm": post.ampm(cs, [cd[c]["phase"] for c in cs]),
         "idd_max": max(cd[c]["idd"] for c in cs) * 1e3,
         "hd2_worst": max(cd[c]["hd2_dbc"] for c in cs if c > 0)}
    ph = [cd[c]["phase"] for c in cs]
    if all(c in cd for c in post.weight_codes(spec.lsb)):
        wp = post.weight_phases(cs, ph, spec.lsb)
        s["weight_phase"] = {str(k): v for k, v in wp.items()}
        s["weight_phase_worst"] = post.weight_phase_worst(wp)
    if len(post.unary_codes(cs, spec.lsb)) >= 2:
        s["unary_drift"] = post.unary_drift(cs, ph, spec.lsb)
    if full in cd:
        f = cd[full]
        s.update(pout_fs=f["pout_dbm"], idd_fs=f["idd"] * 1e3, hd2_fs=f["hd2_dbc"], ilo_fs=f.get("ilo", float("nan")) * 1e3,
                 eff=10 ** (f["pout_dbm"] / 10) * 1e-3 / (f["idd"] * VDD) * 100,
                 vmin_outp=f["vmin_p"], vmin_outn=f["vmin_n"])
    sp = d.get("sp", {})
    if sp:
        s["s22_worst"] = max(v["s22_db"] for c in sp.values() for v in c.values())
        # in situ, under the DAC's current drive (common-mode rejection; reported)
        s["imb_cd_worst"] = max(abs(v["imb_db"]) for c in sp.values() for v in c.values())
        s["phase_err_cd_worst"] = max(abs(v["phase_err"]) for c in sp.values() for v in c.values())
    b = d.get("balun")
    if b:
        s["imb_balun"], s["phase_err_balun"] = b["imb_db"], b["phase_err"]
        s["swing_ratio"] = b["swing_ratio"]
    return s


def results_json(spec: DacSpec, res: dict) -> dict:
    """The dutile.spec results format: figures.<id>.corners / mc."""
    fig: dict = {}

    def put(fid, key, absval=False):
        for cname, d in res["corners"].items():
            v = d["summary"].get(key)
            if v is not None:
                fig.setdefault(fid, {"corners": {}})["corners"][cname] = abs(v) if absval else v
    put("pout_fs", "pout_fs")
    # the whole tile: array + bias + balun, plus the routed decoder where its bench ran
    for cname, d in res["corners"].items():
        v = d["summary"].get("idd_tile_max", d["summary"].get("idd_max"))
        if v is not None:
            fig.setdefault("idd", {"corners": {}})["corners"][cname] = v
    put("inl", "inl")
    put("dnl", "dnl")
    put("ampm", "ampm")
    put("hd2", "hd2_worst")
    put("s22", "s22_worst")
    put("imbalance", "imb_balun", absval=True)
    put("phase_err", "phase_err_balun", absval=True)
    runs = res["mc"]["runs"]
    if runs:
        for fid in ("inl", "dnl", "ampm"):
            v = np.array([r[fid] for r in runs])
            fig.setdefault(fid, {"corners": {}})["mc"] = {
                "n": len(v), "mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
                "worst": float(v.max()), "corner": res["mc"]["corner"], "codes": len(res["mc"]["codes"])}
    return {"figures": fig}


def decoder_bench(spec: DacSpec, work: Path, cdl: Path, corner: kit.Corner | None = None,
                  codes=None, build_root: Path | None = None) -> dict:
    """The signal path with the routed stdcell decoder at transistor level (benches.decoder_deck):
    per code the fundamental at OUT (amplitude, phase against the LO) in its settled window and
    the mean supply currents of the array+balun (VDD) and of the decoder (VDDD); the amplitude in
    LSB of the best-fit line through (0, 0) and the codes (the decoder must deliver each code)."""
    from ..decoder.flow import PERIOD_NS
    work = Path(work)
    kit.prepare_spice_rundir(work)
    corner = corner or kit.Corner()
    full = 2 ** spec.bits - 1
    codes = list(codes or [full, 2 ** (spec.bits - 1) - 1, 1, 3 * 2 ** (spec.bits - 2)])
    arr = an.generate(spec)
    (work / "array.sp").write_text(arr.text)
    btxt, bsrc = benches.balun_view(spec, build_root)
    (work / "balun.sp").write_text(btxt)
    dtxt, dname, dports = benches.decoder_spice(Path(cdl).read_text())
    (work / "decoder.sp").write_text(dtxt)
    deck, meta = benches.decoder_deck(spec, arr, corner, codes, str((work / "array.sp").resolve()),
                                      str((work / "balun.sp").resolve()), str((work / "decoder.sp").resolve()),
                                      dname, dports, "dec", PERIOD_NS * 1e-9)
    (work / "dec.sp").write_text(deck)
    t0 = time.time()
    kit.run_ngspice(work / "dec.sp", work)
    a = kit.read_wrdata(work / meta["out"])
    t = a[:, 0]
    rows = []
    for c, w0, w1 in meta["windows"]:
        n = int(round((w1 - w0) * spec.flo))
        ho = post.harmonics(t, a[:, 1], spec.flo, w0, n)
        hl = post.harmonics(t, a[:, 4], spec.flo, w0, n)
        tu = np.linspace(w0, w1, n * post.N_PER, endpoint=False)    # uniform: ngspice steps are not
        rows.append({"code": c, "amp": float(abs(ho[1])),
                     "phase": float(math.degrees(np.angle(ho[1] / hl[1]))),
                     "idd_array": float(-np.mean(np.interp(tu, t, a[:, 5]))),
                     # the decoder's current over the last two whole CLK periods (its own rate)
                     "idd_decoder": float(-np.mean(np.interp(
                         np.linspace(w1 - 2 * PERIOD_NS * 1e-9, w1, 2000, endpoint=False), t, a[:, 6])))})
    cs = np.array([r["code"] for r in rows], float)
    am = np.array([r["amp"] for r in rows])
    lsb = float(np.dot(cs, am) / np.dot(cs, cs))            # line through the origin
    for r in rows:
        r["amp_lsb"] = r["amp"] / lsb
        r["err_lsb"] = r["amp"] / lsb - r["code"]
    return {"corner": corner.name, "codes": codes, "rows": rows, "lsb_v": lsb, "balun_view": bsrc,
            "decoder": str(cdl), "seconds": round(time.time() - t0, 1),
            "max_err_lsb": float(max(abs(r["err_lsb"]) for r in rows)),
            "idd_decoder_max": float(max(r["idd_decoder"] for r in rows))}
