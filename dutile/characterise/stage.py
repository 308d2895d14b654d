"""`dutile build` stage "characterise" and its command line.

  python -m dutile.characterise.stage --bits 6 [--corners default] [--codes all|short]
        [--mc 20] [--jobs 8] [--out build/n6m4/characterise]

Writes results.json (raw figures), spec_results.json (dutile spec-check format),
datasheet.md (spec-check table + per-corner detail + MC table + Verilog-A check), PNG plots,
the Verilog-A model and its OSDI.
Environment for the build stage: DUTILE_CHAR_CODES=all|short (default short),
DUTILE_CHAR_MC=<runs> (default 5: fewer than the 20 of a sign-off, which the datasheet then says), DUTILE_JOBS.
The spec row idd is the whole tile's supply: the routed decoder's CDL (decoder stage) is needed;
without it the stage fails with one line, unless --no-decoder asks for the array's own figure
(idd_array; the idd row is then FAIL (missing) in the spec-check).
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from .. import kit, spec as specmod
from ..params import DacSpec, make_spec
from . import benches, runner, veriloga

FIGS = [("pout_fs", "Pout full code", "dBm"), ("idd_fs", "I_DD full code", "mA"),
        ("idd_max", "I_DD max over codes (array, bias, balun)", "mA"),
        ("idd_decoder", "routed stdcell decoder supply (transistor level)", "mA"),
        ("idd_tile_max", "tile supply: I_DD max + decoder (spec row)", "mA"),
        ("ilo_fs", "LO/LOB input load at full code (supply current of an LO buffer, not in I_DD)", "mA"), ("eff", "efficiency P_out/P_DC", "%"),
        ("inl", "INL best fit", "LSB"), ("dnl", "DNL", "LSB"), ("ampm", "AM-PM", "deg"),
        ("hd2_fs", "HD2 full code", "dBc"), ("hd2_worst", "HD2 worst code", "dBc"),
        ("s22_worst", "S22 (mid, full code; LO hi/lo)", "dB"),
        ("imb_balun", "balun imbalance (ports at design impedances)", "dB"),
        ("phase_err_balun", "balun phase error (ports)", "deg"),
        ("imb_cd_worst", "balun imbalance in situ (current drive; CM rejection)", "dB"),
        ("phase_err_cd_worst", "balun phase error in situ (current drive)", "deg"),
        ("swing_ratio", "v(OUTP)/v(OUTN) swing split (balun bench)", ""),
        ("vmin_outp", "min v(OUTP) full code", "V"), ("vmin_outn", "min v(OUTN) full code", "V"),
        ("lsb_mv", "LSB of the fundamental", "mV")]

# The Monte Carlo a sign-off rests on.  The INL and DNL rows of spec/spec.yaml hold "every Monte
# Carlo run" without a count; the count is the characterisation's (issue 7: a fixed-seed
# mismatch Monte Carlo of 20 to 60 runs), and the project's sign-off runs 20
# (docs/characterisation.md, `--mc 20`).  A datasheet on fewer runs says that it is not a sign-off.
SIGNOFF_MC_RUNS = 20


def mc_signoff_note(n_runs: int) -> list[str]:
    """Datasheet lines for a Monte Carlo shorter than a sign-off's (none at SIGNOFF_MC_RUNS runs
    or more)."""
    if n_runs >= SIGNOFF_MC_RUNS:
        return []
    return [f"**Not a sign-off:** the Monte Carlo of this datasheet is {n_runs} run"
            f"{'' if n_runs == 1 else 's'}; a sign-off takes a fixed-seed Monte Carlo of "
            f"{SIGNOFF_MC_RUNS} runs or more (`--mc {SIGNOFF_MC_RUNS}`, DUTILE_CHAR_MC={SIGNOFF_MC_RUNS}). "
            f"A PASS below holds for these {n_runs} run{'' if n_runs == 1 else 's'} only.", ""]


def plots(res: dict, out: Path) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    files = []
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for cname, d in res["corners"].items():
        cs = sorted(int(c) for c in d["codes"])
        ax[0].plot(cs, [d["codes"][c]["amp"] * 1e3 for c in cs], "o-", label=cname)
        ph = np.array([d["codes"][c]["phase"] for c in cs])
        ax[1].plot(cs[1:], np.degrees(np.unwrap(np.radians(ph[1:]))), "o-", label=cname)
    ax[0].set(xlabel="code", ylabel="fundamental at OUT (mV peak)")
    ax[1].set(xlabel="code", ylabel="phase vs LO (deg)")
    ax[0].legend(); ax[0].grid(); ax[1].grid()
    fig.tight_layout(); fig.savefig(out / "amp_phase.png", dpi=110); plt.close(fig)
    files.append("amp_phase.png")
    fig, ax = plt.subplots(figsize=(6, 4))
    for cname, d in res["corners"].items():
        cs = sorted(int(c) for c in d["codes"])
        ax.plot(cs, d["summary"]["inl_curve"], "o-", label=f"INL {cname}")
    for r in res["mc"]["runs"]:
        ax.plot(res["mc"]["codes"], r["inl_curve"], "-", color="grey", alpha=0.5)
    ax.set(xlabel="code", ylabel="INL (LSB, best fit)", title="INL (grey: MC runs)")
    ax.grid(); ax.legend(); fig.tight_layout(); fig.savefig(out / "inl.png", dpi=110); plt.close(fig)
    files.append("inl.png")
    fig, ax = plt.subplots(figsize=(6, 4))
    for cname, d in res["corners"].items():
        for code, v in d["sp"].items():
            for lo, f in v.items():
                ax.plot(np.array(f["s22_curve"]["f"]) / 1e9, f["s22_curve"]["db"], label=f"{cname} c{code} LO {lo}")
    ax.axhline(-10, color="r", ls="--")
    ax.set(xlabel="GHz", ylabel="S22 (dB)"); ax.grid(); ax.legend(fontsize=6)
    fig.tight_layout(); fig.savefig(out / "s22.png", dpi=110); plt.close(fig)
    files.append("s22.png")
    return files


def datasheet(spec: DacSpec, res: dict, sr: dict, va: dict | None, dec: dict | None = None) -> tuple[bool, str]:
    rows = specmod.load()
    ok, table = specmod.check([r for r in rows if r["per"] == "corner"], _tmpjson(sr),
                              corners=spec.corners)
    corners = list(res["corners"])
    L = [f"# Datasheet {spec.name}: {spec.bits} bits ({spec.msb} unary + {spec.lsb} binary), "
         f"iunit {spec.iunit * 1e6:.4g} uA, LO {spec.flo / 1e9:g} GHz, load {spec.rload:g} ohm", "",
         "Transistor-level array (dutile.array.netlist) + balun simulation view "
         f"({res['balun_view']}), ngspice; decoder replaced by ideal thermometer/binary enables, ideal "
         "LO/LOB square waves (their drivers are not in the supply current). Definitions: "
         "docs/characterisation.md.", "",
         "## Against the specification (dutile spec-check)", ""] + mc_signoff_note(len(res["mc"]["runs"])) + [
         table, "",
         "Not measured here: tile area (layout, issue 6).", ""] + _not_judged(res, sr, dec) + [
         "## Per corner", "", "| figure | unit | " + " | ".join(corners) + " |",
         "|---|---|" + "---|" * len(corners)]
    for key, name, unit in FIGS:
        vals = [res["corners"][c]["summary"].get(key) for c in corners]
        L.append(f"| {name} | {unit} | " + " | ".join("-" if v is None else f"{v:.4g}" for v in vals) + " |")
    L += ["", "Codes characterised per corner: " + ", ".join(
        f"{c}: {len(d['codes'])} of {2 ** spec.bits} ({sorted(int(k) for k in d['codes'])})"
        for c, d in res["corners"].items()),
          "DNL on a code subset is the step error between neighbouring characterised codes "
          "(docs/characterisation.md); it is a DNL only where the codes are consecutive.", "",
          "Settled benches: each code ran until its last two 4-period windows agreed within "
          f"{benches.SETTLE_DB:g} dB and {benches.SETTLE_DEG:g} deg (count bound {benches.SETTLE_MAX} "
          "periods); LO periods per code after its change, per corner: " + "; ".join(
              f"{c}: " + ", ".join(f"{k} {v['settle']['periods']}" for k, v in sorted(
                  d["codes"].items(), key=lambda kv: int(kv[0]))) for c, d in res["corners"].items()) + "."]
    if res["mc"]["runs"]:
        L.append("Monte Carlo runs: the same settling rule per code (every run's codes settled).")
    runs = res["mc"]["runs"]
    if runs:
        from .runner import mc_stats
        L += ["", f"## Monte Carlo ({len(runs)} runs, {res['mc']['corner']} with mismatch libraries, "
              f"fixed seeds {runs[0]['seed']}..{runs[-1]['seed']}, codes {res['mc']['codes']})", "",
              "| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |", "|---|---|---|---|---|"]
        for r in runs:
            L.append(f"| {r['run']} | {r['seed']} | {r['inl']:.3f} | {r['dnl']:.3f} | {r['ampm']:.2f} |")
        for k in ("inl", "dnl", "ampm"):
            m = mc_stats(runs, k)
            L.append(f"\n{k}: mean {m['mean']:.3f}, " + (
                f"sigma {m['sigma']:.3f}, worst {m['worst']:.3f}, mean+3 sigma {m['mean'] + 3 * m['sigma']:.3f}"
                if "sigma" in m else f"worst {m['worst']:.3f} (one run: no sigma)"))
    if va:
        L += ["", "## Verilog-A model check (OpenVAF, ngspice pre_osdi)", "",
              f"max |d amplitude| {va['max_d_amp_db']:.4f} dB (limit 0.1), max |d phase| "
              f"{va['max_d_phase_deg']:.3f} deg (limit 1) over {len(va['rows'])} codes"]
    if dec:
        L += ["", f"## Signal path with the routed stdcell decoder at transistor level ({dec['corner']})", "",
              f"Kit stdcell SPICE + the decoder's routed CDL ({dec['decoder']}); binary words on CLK "
              "(2.5 ns), T/B outputs on the array's enable pins; amplitude in LSB of the line through "
              "the origin.", "",
              "| code | amplitude (mV) | amplitude (LSB) | error (LSB) | phase (deg) | I array+balun (mA) | I decoder (mA) |",
              "|---|---|---|---|---|---|---|"]
        for r in dec["rows"]:
            L.append(f"| {r['code']} | {r['amp'] * 1e3:.2f} | {r['amp_lsb']:.2f} | {r['err_lsb']:+.3f} | "
                     f"{r['phase']:.2f} | {r['idd_array'] * 1e3:.3f} | {r['idd_decoder'] * 1e3:.3f} |")
        L.append(f"\nmax |error| {dec['max_err_lsb']:.3f} LSB; decoder supply at most "
                 f"{dec['idd_decoder_max'] * 1e3:.3f} mA (part of the tile's supply)")
        if dec.get("per_corner"):
            L.append("\nPer corner (same bench): decoder supply " + ", ".join(
                f"{n} {v * 1e3:.3f} mA" for n, v in dec["per_corner"].items()) + "; max |error| " +
                ", ".join(f"{n} {v:.3f} LSB" for n, v in dec["max_err_per_corner"].items()) +
                ". The supply-current row is the array+balun maximum over codes plus this.")
    t = res["timing"]
    L += ["", f"Simulation: {t['decks']} decks, {t['wall_s']} s wall on {t['jobs']} workers, {t['cpu_s']} s summed."]
    L += ["", "![amplitude and phase](amp_phase.png)", "![INL](inl.png)", "![S22](s22.png)", ""]
    return ok, "\n".join(L)


def _not_judged(res: dict, sr: dict, dec: dict | None) -> list[str]:
    """Datasheet lines for what this run did not judge: a partial collect's dropped corners,
    codes, MC runs and sp decks (runner.characterise partial=True), and an array-only supply."""
    L = []
    dr = res.get("dropped") or {}
    if any(dr.get(k) for k in ("corners", "codes", "mc_runs", "sp")):
        L += ["## Not collected (partial collect: these were left out, the figures do not cover them)", ""]
        for c in dr.get("corners", []):
            L.append(f"- corner {c['corner']}: {c['reason']}")
        for c in dr.get("codes", []):
            L.append(f"- corner {c['corner']}, code {c['code']}: no output ({c['file']})")
        for r in dr.get("mc_runs", []):
            L.append(f"- Monte Carlo run {r['run']} (seed {r['seed']}, {r['corner']}): codes "
                     f"{r['missing_codes']} missing")
        for c in dr.get("sp", []):
            L.append(f"- corner {c['corner']}, S22 deck at code {c['code']} LO {c['lo']}: no output ({c['file']})")
        L.append("")
    if "idd_array" in sr["figures"]:
        L += ["Tile supply (idd): the routed decoder's supply was not simulated in this run "
              "(--no-decoder); the array, bias and balun alone are idd_array (not the spec row).", ""]
    return L


def dropped_any(res: dict) -> bool:
    dr = res.get("dropped") or {}
    return any(dr.get(k) for k in ("corners", "codes", "mc_runs", "sp"))


def _tmpjson(sr: dict) -> Path:
    import tempfile
    f = Path(tempfile.mkstemp(suffix=".json", prefix="dutile_sr_")[1])
    f.write_text(json.dumps(sr))
    return f


def decoder_supply(spec: DacSpec, res: dict, out: Path, build_root: Path | None = None,
                   corners=None) -> dict | None:
    """The routed decoder at transistor level, one deck per corner of `res`: its supply current
    is part of the tile's (spec row idd: whole tile on 1.2 V).  Adds idd_decoder and
    idd_tile_max (= idd_max + idd_decoder) to each corner's summary; returns the tt entry (with
    per_corner).  The decoder's CDL missing (decoder stage not run), or a corner of `res`
    outside `corners`: FileNotFoundError / ValueError, one line."""
    cmap = {c.name: c for c in (corners or spec.corners)}
    names = list(res["corners"])
    out_of = [n for n in names if n not in cmap]
    if not names or out_of:
        raise ValueError(f"characterise: decoder supply: corners {out_of or names} of the results "
                         f"{'are not among ' + str(sorted(cmap)) if out_of else 'hold nothing to add to'}")
    decs = decoder_benches(spec, out, build_root, [cmap[n] for n in names])
    return add_decoder_supply(res, decs)


def decoder_benches(spec: DacSpec, out: Path, build_root: Path | None, corners, codes=None,
                    jobs: int | None = None) -> dict:
    """runner.decoder_bench of the routed decoder at each of `corners` (on `codes`, default the
    bench's own four), one ngspice run per corner, `jobs` at a time (default all at once):
    {corner name: bench result}; also written to <out>/decoder_bench.json.  The decoder's CDL
    missing (decoder stage not run): FileNotFoundError, one line."""
    root = Path(build_root) if build_root else Path(__file__).resolve().parents[2] / "build"
    from ..decoder.gen import DecoderSpec
    cdl = root / spec.name / "decoder" / f"{DecoderSpec(spec.msb, spec.lsb).name}.cdl"
    if not cdl.is_file():
        raise FileNotFoundError(f"characterise: routed decoder view {cdl} missing: the tile supply row "
                                "(idd) needs its supply (run `dutile build --stage decoder`)")
    from concurrent.futures import ThreadPoolExecutor
    corners = list(corners)
    with ThreadPoolExecutor(max_workers=max(1, jobs or len(corners))) as ex:
        decs = dict(zip([c.name for c in corners], ex.map(lambda c: runner.decoder_bench(
            spec, Path(out) / f"work_decoder_{c.name}", cdl, corner=c, codes=codes, build_root=build_root),
            corners)))
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "decoder_bench.json").write_text(json.dumps(decs, indent=1))
    return decs


def add_decoder_supply(res: dict, decs: dict) -> dict:
    """Add each corner's decoder supply (decoder_benches) to the corner's summary of `res`:
    idd_decoder and idd_tile_max (= idd_max + idd_decoder, the spec row idd).  A corner of `res`
    without its decoder bench: ValueError (one line).  Returns the tt entry (with per_corner)."""
    miss = [n for n in res["corners"] if n not in decs]
    if miss:
        raise ValueError(f"characterise: decoder supply: no decoder bench at {miss}")
    for n in res["corners"]:
        dd = decs[n]
        sm = res["corners"][n]["summary"]
        sm["idd_decoder"] = dd["idd_decoder_max"] * 1e3
        sm["idd_tile_max"] = sm["idd_max"] + sm["idd_decoder"]
    dec = decs.get("tt-typ-typ") or next(iter(decs.values()))
    dec["per_corner"] = {n: dd["idd_decoder_max"] for n, dd in decs.items()}
    dec["max_err_per_corner"] = {n: dd["max_err_lsb"] for n, dd in decs.items()}
    return dec


def run(spec: DacSpec, out: Path, codes="short", mc: int = 5, jobs=None, corners=None,
        build_root: Path | None = None, va_check: bool = True, run_prefix: str | None = "",
        collect: bool = False, decoder_bench: bool = True) -> dict:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    full = 2 ** spec.bits - 1
    cl = list(range(full + 1)) if codes == "all" else (runner.short_codes(spec.bits) if codes == "short" else codes)
    res = runner.characterise(spec, out / "work", corners=corners, codes=cl, mc_runs=mc,
                              mc_codes=runner.short_codes(spec.bits), jobs=jobs, build_root=build_root,
                              fresh=not collect and run_prefix == "", run_prefix=run_prefix,
                              partial=collect)
    if not res["corners"]:
        raise RuntimeError(f"characterise: no corner collected in {out / 'work'} "
                           f"(left out: {[c['corner'] for c in res['dropped']['corners']]})")
    dec = decoder_supply(spec, res, out, build_root, corners) if decoder_bench else None
    (out / "results.json").write_text(json.dumps(res, indent=1, default=float))
    sr = runner.results_json(spec, res, array_only=not decoder_bench)
    (out / "spec_results.json").write_text(json.dumps(sr, indent=1))
    va = None
    if va_check:
        tt = res["corners"].get("tt-typ-typ") or next(iter(res["corners"].values()))
        va = veriloga.check(spec, {int(k): v for k, v in tt["codes"].items()}, out / "veriloga")
        (out / "veriloga_check.json").write_text(json.dumps(va, indent=1))
    plots(res, out)
    ok, text = datasheet(spec, res, sr, va, dec)
    (out / "datasheet.md").write_text(text)
    # a partial collect judges only what it holds: never a spec pass (the datasheet lists the rest)
    # a sign-off also needs the Monte Carlo of SIGNOFF_MC_RUNS runs (the datasheet says so)
    n_mc = len(res["mc"]["runs"])
    return {"spec_ok": ok and not dropped_any(res), "mc_runs": n_mc,
            "signed_off": ok and not dropped_any(res) and n_mc >= SIGNOFF_MC_RUNS,
            "datasheet": "datasheet.md", "timing": res["timing"], "dropped": res["dropped"]}


def stage(spec: DacSpec, out: Path) -> dict:
    return run(spec, out, codes=os.environ.get("DUTILE_CHAR_CODES", "short"),
               mc=int(os.environ.get("DUTILE_CHAR_MC", "5")), build_root=Path(out).parent.parent)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dutile.characterise.stage")
    ap.add_argument("--bits", default=6)
    ap.add_argument("--msb", default=None)
    ap.add_argument("--iunit", default=None)
    ap.add_argument("--flo", default="2.5G")
    ap.add_argument("--corners", default="default")
    ap.add_argument("--codes", default="short", help="all | short | comma list")
    ap.add_argument("--mc", type=int, default=5)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--run-prefix", default="", help="rerun only decks starting with this (keeps work/)")
    ap.add_argument("--collect", action="store_true",
                    help="run nothing; collect the finished decks of an existing work/ (partial: "
                         "what is left out is listed in the datasheet and fails the spec-check)")
    ap.add_argument("--no-decoder", action="store_true",
                    help="no routed-decoder bench: the array's supply alone as idd_array; the tile "
                         "row idd is then FAIL (missing)")
    a = ap.parse_args(argv)
    try:
        spec = make_spec(a.bits, a.msb, a.iunit, a.flo, corners=a.corners)
        codes = a.codes if a.codes in ("all", "short") else [int(x) for x in a.codes.split(",")]
        out = Path(a.out or f"build/{spec.name}/characterise")
        info = run(spec, out, codes=codes, mc=a.mc, jobs=a.jobs, collect=a.collect,
                   run_prefix=None if a.collect else a.run_prefix, decoder_bench=not a.no_decoder)
    except (ValueError, FileNotFoundError, RuntimeError, kit.KitError) as e:
        print(f"error: {str(e).splitlines()[0] if str(e) else type(e).__name__}", file=sys.stderr)
        return 2
    print((out / "datasheet.md").read_text())
    return 0 if info["spec_ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
