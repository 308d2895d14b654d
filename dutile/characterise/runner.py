"""Characterisation runner: writes the decks, runs them in parallel (process pool, one ngspice
per worker, OMP_NUM_THREADS=1), reads the wrdata files and reduces them.

characterise(spec, work, corners, codes, mc_runs, mc_codes, ...) -> results dict:
  corners.<corner>.codes.<code> : analyse_wave figures per code
  corners.<corner>.sp.<code>.<lo> : S22 / in-situ balun figures (lo = hi | lo)
  corners.<corner>.summary       : pout_fs, idd_fs, idd_max, eff, inl, dnl, ampm, hd2 ...
  mc.runs[i]                      : per-run amplitude/phase per mc code, INL, DNL, AM-PM
  partial, dropped                : whether this was a partial collect, and what it left out
                                    (codes, MC runs, sp decks, corners; each named)
A missing or unreadable output of any code, MC run or corner raises CollectError (one line naming
the file) unless partial=True.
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


class CollectError(RuntimeError):
    """An output of the characterisation decks that is missing or cannot be read (no file, a
    word where a number stands, a truncated table, a non-finite value), or a corner with too few
    codes to judge; str() is one line naming the file or the corner."""


class TileSupplyError(ValueError):
    """The tile's supply row (idd) asked for a corner whose routed decoder supply was not
    simulated; str() is one line."""


def read_table(f: Path, what: str, ncols: int, min_rows: int = 2) -> np.ndarray:
    """An ngspice wrdata table, checked: the file exists, every entry is a finite number, at least
    `ncols` columns and `min_rows` rows.  CollectError (one line naming the file) otherwise."""
    f = Path(f)
    if not f.is_file():
        raise CollectError(f"characterise: {f} missing ({what})")
    import warnings
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")          # an empty file: caught by the row count below
            a = kit.read_wrdata(f)
    except ValueError as e:
        raise CollectError(f"characterise: {f} unreadable ({what}): {str(e).splitlines()[0]}") from None
    if a.shape[0] < min_rows or a.shape[1] < ncols:
        raise CollectError(f"characterise: {f} holds {a.shape[0]} row(s) of {a.shape[1]} column(s), "
                           f"at least {min_rows} of {ncols} expected ({what})")
    if not np.all(np.isfinite(a)):
        raise CollectError(f"characterise: {f} holds a value that is not a finite number ({what})")
    return a


class Unsettled(RuntimeError):
    """A code's transient did not settle within the count bound (benches.SETTLE_MAX periods):
    its figures are not judged; str() is one line naming the deck's output and the code."""


def settled_figures(spec: DacSpec, wave, code: int, where: str, name: str, t_start: float = 0.0) -> dict:
    """post.analyse_wave of one code's waveform, with its settle record ("settle"), once
    post.settle_check has found its last two windows agreeing; Unsettled otherwise."""
    try:
        st = post.settle_check(wave, spec.flo, code, benches.WINDOW_PERIODS, benches.SETTLE_DB,
                               benches.SETTLE_DEG, benches.settle_abs_tol(spec), t_start)
    except ValueError as e:               # too short a waveform, no carrier: nothing to judge
        raise CollectError(f"characterise: {name}: code {code} ({where}): {e}") from None
    if not st["settled"]:
        raise Unsettled(f"{name}: code {code} ({where}) not settled in {st['periods']} LO periods "
                        f"(count bound {benches.SETTLE_MAX}): last two windows differ by "
                        f"{st['d_db']:.4f} dB, {st['d_deg']:.3f} deg, {st['dv'] * 1e6:.2f} uV")
    fig = post.analyse_wave(wave, spec.flo, spec.rload, benches.WINDOW_PERIODS)
    fig["settle"] = st
    return fig


def short_codes(bits: int) -> list[int]:
    """The short-form code subset scaled to `bits` (at 6 bits: 0, 1, 2, 3, 4, 8, 16, 32, 48, 63)."""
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
    return int(os.environ.get("DUTILE_JOBS", kit.usable_cores()))


def characterise(spec: DacSpec, work: Path, corners=None, codes=None, mc_runs: int = 0,
                 mc_codes=None, mc_corner: kit.Corner | None = None, sp_codes=None,
                 jobs: int | None = None, array_text: str | None = None,
                 build_root: Path | None = None, fresh: bool = True, run_prefix: str | None = "",
                 partial: bool = False) -> dict:
    """fresh=False keeps an existing work directory (decks are rewritten identically);
    run_prefix: run only the decks whose name starts with it ("" = all, None = none: collect
    only); partial=False (the default): a missing or unreadable output of any code, MC run, sp
    deck or corner raises CollectError (one line naming it); partial=True collects what finished
    and records what it left out in res["dropped"] (corner / code / MC run / sp deck, each named;
    a corner with fewer than three codes is left out and recorded too) -- the datasheet lists it.
    Monte Carlo codes: at least three, two of them non-zero (INL and AM-PM need them; ValueError
    before any deck runs)."""
    work = Path(work)
    if fresh and work.exists():
        shutil.rmtree(work)
    kit.prepare_spice_rundir(work)
    corners = list(spec.corners if corners is None else corners)     # [] : the Monte Carlo alone
    full = 2 ** spec.bits - 1
    codes = sorted(set(codes if codes is not None else range(full + 1)))
    mc_codes = sorted(set(mc_codes if mc_codes is not None else short_codes(spec.bits)))
    sp_codes = list(sp_codes if sp_codes is not None else [2 ** (spec.bits - 1), full])
    jobs = jobs or jobs_default()
    if mc_runs and (len(mc_codes) < 3 or sum(1 for c in mc_codes if c > 0) < 2):
        raise ValueError(f"characterise: Monte Carlo codes {mc_codes}: at least three, two of them "
                         "non-zero, are needed for INL and AM-PM")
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
    # one chunk per worker: each deck starts from the operating point and pays the first code's
    # longer settling once, so fewer, longer decks cost less CPU than two per worker
    per = max(1, math.ceil(jobs / max(1, n_tran)))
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
    per_mc = max(1, math.ceil(jobs / max(1, n_tran))) if mc_runs else 1
    for r in range(mc_runs):
        for i, ch in enumerate(_chunks(mc_codes, per_mc)):
            tag = f"m{r}_{i}"
            deck, outs = benches.tran_deck(spec, arr, mcc, ch, MC_SEED0 + r, afile, bfile, tag)
            tasks.append(_put(work, tag, deck))
            tran_map.append((mcc.name, r, ch, outs))

    t0 = time.time()
    times = []
    # longest first (the workers take the decks in this order): the transient decks by their
    # number of codes (each code a settled stretch of the one transient), then the short sp decks
    n_codes = {outs[0].rsplit("_c", 1)[0]: len(ch) for _, _, ch, outs in tran_map}
    tasks.sort(key=lambda t: -n_codes.get(Path(t[0]).stem, 0))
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
    res["partial"] = bool(partial)
    dropped: dict = {"codes": [], "mc_runs": [], "sp": [], "corners": []}
    res["dropped"] = dropped
    mc_raw: dict = {}
    mc_missing: dict = {}
    for cname, run, ch, outs in tran_map:
        t_start = 0.0                  # a deck's codes follow one another in one transient
        where = f"{cname}{'' if run is None else f', MC run {run}'}"
        for k, (code, o) in enumerate(zip(ch, outs)):
            f = work / o.rsplit("_c", 1)[0] / o
            if not f.is_file():
                if not partial:
                    raise CollectError(f"characterise: {f} missing ({where}, code {code}; "
                                       f"its deck's log is in {f.parent})")
                if run is None:        # this code and the ones after it in the same transient
                    dropped["codes"] += [{"corner": cname, "code": int(c),
                                          "file": str(work / oo.rsplit("_c", 1)[0] / oo)}
                                         for c, oo in zip(ch[k:], outs[k:])]
                else:
                    mc_missing.setdefault(run, []).extend(
                        (int(c), str(work / oo.rsplit("_c", 1)[0] / oo)) for c, oo in zip(ch[k:], outs[k:]))
                break
            wave = read_table(f, f"{where}, code {code}", 6)
            fig = settled_figures(spec, wave, code, where, f.name, t_start)
            t_start = float(wave[-1, 0])
            if run is None:
                res["corners"].setdefault(cname, {"codes": {}, "sp": {}})["codes"][code] = fig
            else:
                mc_raw.setdefault(run, {})[code] = fig
    for run in sorted(mc_missing):
        dropped["mc_runs"].append({"run": run, "seed": MC_SEED0 + run, "corner": mcc.name,
                                   "missing_codes": sorted(c for c, _ in mc_missing[run]),
                                   "outputs": [list(x) for x in mc_missing[run]]})
    for cname, code, lo, outs in sp_map:
        fs = [work / o.rsplit("_", 1)[0] / o for o in outs]
        miss = [f for f in fs if not f.is_file()]
        if miss:
            if not partial:
                raise CollectError(f"characterise: {miss[0]} missing ({cname}, sp deck at code {code}, LO {lo})")
            dropped["sp"].append({"corner": cname, "code": int(code), "lo": lo, "file": str(miss[0])})
            continue
        if cname not in res["corners"]:    # (partial) a corner none of whose codes finished
            continue
        s22, hp, hn = (read_table(f, f"{cname}, sp at code {code}, LO {lo}", 3, 1) for f in fs)
        res["corners"][cname]["sp"].setdefault(str(code), {})[lo] = post.sp_figures(s22, hp, hn, spec.flo)
    for c in corners:
        if c.name not in res["corners"]:
            if not partial:
                raise CollectError(f"characterise: corner {c.name}: no code collected ({work})")
            dropped["corners"].append({"corner": c.name, "reason": "no code collected"})
    for cname in list(res["corners"]):
        n = len(res["corners"][cname]["codes"])
        if n < 3:
            cs = sorted(res["corners"][cname]["codes"])
            if not partial:
                raise CollectError(f"characterise: corner {cname} holds {n} code(s) {cs}; INL and "
                                   "AM-PM need three")
            dropped["corners"].append({"corner": cname, "reason": f"{n} code(s) collected {cs}, three needed"})
            del res["corners"][cname]
    # the balun's own figures (ports at their design impedances; spec rows imbalance / phase
    # error) on the same view and cap/res corner, with the DAC's output admittance at its inputs
    if res["corners"]:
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
    for cname in res["corners"]:
        try:
            res["corners"][cname]["summary"] = summarise(spec, res["corners"][cname])
        except ValueError as e:
            raise CollectError(f"characterise: corner {cname}: {e}") from None
    for run in sorted(mc_raw):
        if run in mc_missing:
            continue
        cs = sorted(mc_raw[run])
        try:
            lin = post.linearity(cs, [mc_raw[run][c]["amp"] for c in cs])
            am = post.ampm(cs, [mc_raw[run][c]["phase"] for c in cs])
        except ValueError as e:
            raise CollectError(f"characterise: MC run {run} (seed {MC_SEED0 + run}): {e}") from None
        res["mc"]["runs"].append({"run": run, "seed": MC_SEED0 + run, "inl": lin["inl_max"],
                                  "dnl": lin["dnl_max"], "dnl_partial": lin.get("dnl_partial", False),
                                  "ampm": am,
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
        fig = settled_figures(spec, read_table(f, f"{cname}, code {code}, drains held", 6), code,
                              f"{cname}, drains held", f.name)
        res.setdefault(cname, {"phase": {}, "periods": {}})["phase"][code] = fig["phase"]
        res[cname]["periods"][code] = fig["settle"]["periods"]
    for cname, d in res.items():
        cs = sorted(d["phase"])
        d["unary_drift"] = post.unary_drift(cs, [d["phase"][c] for c in cs], spec.lsb)
    return res


def summarise(spec: DacSpec, d: dict) -> dict:
    """The figures of one corner over its codes (docs/characterisation.md); every worst value is
    post.extreme's (a NaN or an empty set is a ValueError, never skipped)."""
    full = 2 ** spec.bits - 1
    cd = {int(k): v for k, v in d["codes"].items()}
    cs = sorted(cd)
    lin = post.linearity(cs, [cd[c]["amp"] for c in cs])
    s = {"n_codes": len(cs), "inl": lin["inl_max"], "dnl": lin["dnl_max"],
         "dnl_partial": lin.get("dnl_partial", False), "lsb_mv": lin["lsb_v"] * 1e3,
         "inl_curve": lin["inl"], "ampm": post.ampm(cs, [cd[c]["phase"] for c in cs]),
         "idd_max": post.extreme([cd[c]["idd"] for c in cs], "max", "supply current over codes") * 1e3,
         "hd2_worst": post.extreme([cd[c]["hd2_dbc"] for c in cs if c > 0], "max", "HD2 over codes")}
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
        vs = [v for c in sp.values() for v in c.values()]
        s["s22_worst"] = post.extreme([v["s22_db"] for v in vs], "max", "S22 over sp decks")
        # in situ, under the DAC's current drive (common-mode rejection; reported)
        s["imb_cd_worst"] = post.extreme([abs(v["imb_db"]) for v in vs], "max", "in-situ imbalance")
        s["phase_err_cd_worst"] = post.extreme([abs(v["phase_err"]) for v in vs], "max", "in-situ phase error")
    b = d.get("balun")
    if b:
        s["imb_balun"], s["phase_err_balun"] = b["imb_db"], b["phase_err"]
        s["swing_ratio"] = b["swing_ratio"]
    return s


def mc_stats(runs: list, fid: str) -> dict:
    """The Monte Carlo block of one figure over the runs: n, mean, worst (the greatest: inl, dnl
    and ampm are judged at most) and sigma when there are two runs or more (one run has none:
    it is left out, never written as 0)."""
    v = [r[fid] for r in runs]
    worst = post.extreme(v, "max", f"Monte Carlo {fid}")
    a = np.array(v, float)
    out = {"n": len(v), "mean": float(a.mean()), "worst": worst}
    if len(v) > 1:
        out["sigma"] = float(a.std(ddof=1))
    return out


def results_json(spec: DacSpec, res: dict, array_only: bool = False) -> dict:
    """The dutile.spec results format: figures.<id>.corners / mc.
    The spec row idd is the whole tile's supply (idd_tile_max: the array, bias and balun plus
    the routed decoder, characterise.stage.decoder_supply); a corner without it raises
    TileSupplyError (one line) unless array_only=True, which writes the array's own maximum
    under its own id, idd_array (no spec row: spec-check lists it as not judged), and the tile's
    idd only for the corners that have it."""
    fig: dict = {}

    def put(fid, key, absval=False):
        for cname, d in res["corners"].items():
            v = d["summary"].get(key)
            if v is not None:
                fig.setdefault(fid, {"corners": {}})["corners"][cname] = abs(v) if absval else v
    put("pout_fs", "pout_fs")
    # the whole tile: array + bias + balun + the routed decoder
    for cname, d in res["corners"].items():
        sm = d["summary"]
        if array_only:
            fig.setdefault("idd_array", {"corners": {}})["corners"][cname] = sm["idd_max"]
        if "idd_tile_max" in sm:
            fig.setdefault("idd", {"corners": {}})["corners"][cname] = sm["idd_tile_max"]
        elif not array_only:
            raise TileSupplyError(f"characterise: corner {cname} has no tile supply (idd_tile_max): the "
                                  "routed decoder's supply was not simulated (characterise.stage."
                                  "decoder_supply); the array alone is idd_array, asked with array_only")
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
            fig.setdefault(fid, {"corners": {}})["mc"] = dict(
                mc_stats(runs, fid), corner=res["mc"]["corner"], codes=len(res["mc"]["codes"]))
            dr = res.get("dropped", {}).get("mc_runs")
            if dr:
                fig[fid]["mc"]["dropped_runs"] = [r["run"] for r in dr]
    return {"figures": fig}


def decoder_figures(rows: list) -> dict:
    """The reduction of decoder_bench's rows ({"code", "amp", "idd_decoder", ...} per code): the
    LSB of the best-fit line through the origin, each row's amplitude and error in LSB, the
    greatest |error| and the greatest decoder supply (post.extreme: a NaN is an error)."""
    if not rows:
        raise ValueError("decoder bench: no code row to reduce")
    cs = np.array([r["code"] for r in rows], float)
    am = np.array([r["amp"] for r in rows], float)
    if not np.all(np.isfinite(am)) or not np.dot(cs, cs) > 0:
        raise ValueError(f"decoder bench: amplitudes {list(am)} at codes {list(cs)} cannot give an LSB")
    lsb = float(np.dot(cs, am) / np.dot(cs, cs))            # line through the origin
    if not lsb > 0:
        raise ValueError(f"decoder bench: LSB {lsb:.3g} V from codes {list(cs)}: no signal")
    for r in rows:
        r["amp_lsb"] = r["amp"] / lsb
        r["err_lsb"] = r["amp"] / lsb - r["code"]
    return {"lsb_v": lsb,
            "max_err_lsb": post.extreme([abs(r["err_lsb"]) for r in rows], "max", "decoder bench |error|"),
            "idd_decoder_max": post.extreme([r["idd_decoder"] for r in rows], "max", "decoder supply")}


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
    try:
        dtxt, dname, dports = benches.decoder_spice(Path(cdl).read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise ValueError(f"characterise: routed decoder view {cdl} unreadable: {str(e).splitlines()[0]}") from None
    (work / "decoder.sp").write_text(dtxt)
    deck, meta = benches.decoder_deck(spec, arr, corner, codes, str((work / "array.sp").resolve()),
                                      str((work / "balun.sp").resolve()), str((work / "decoder.sp").resolve()),
                                      dname, dports, "dec", PERIOD_NS * 1e-9)
    (work / "dec.sp").write_text(deck)
    t0 = time.time()
    kit.run_ngspice(work / "dec.sp", work)
    a = read_table(work / meta["out"], f"decoder bench at {corner.name}", 7)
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
    red = decoder_figures(rows)
    return {"corner": corner.name, "codes": codes, "rows": rows, "balun_view": bsrc,
            "decoder": str(cdl), "seconds": round(time.time() - t0, 1), **red}
