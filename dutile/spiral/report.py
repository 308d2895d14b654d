"""Reports for docs/: `python -m dutile.spiral.report [outdir]` prints (and writes) the
Greenhouse/Neumann sweep, the ngspice self-check and the thesis comparison tables."""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

from .geometry import SpiralGeom
from . import model

# the power-combiner dissertation, section 2.2, Table 2-1: name, L (nH, manufacturer), D inner (um), W (um), N
THESIS_T21 = [("ind 01", 0.585, 126, 6, 1.5), ("ind 02", 1.21, 238, 20, 1.5), ("ind 03", 6.03, 238, 9, 3.5),
              ("ind 04", 4.79, 126, 6, 4.5), ("ind 05", 0.91, 174, 6, 1.5), ("ind 06", 2.02, 158, 6, 2.5),
              ("ind 07", 3.36, 142, 6, 3.5), ("ind 08", 4.79, 126, 6, 4.5)]
S_THESIS = 2.0   # the thesis gives no spacing: our TopMetal2 minimum


def thesis_table() -> str:
    L = ["| inductor | D in um | W um | N | thesis L nH (circular, the dissertation's process) | our d_out um (square, s=2) | "
         "Greenhouse nH | Neumann nH | Mohan Wheeler nH | current sheet nH | ours/thesis | Rs(2.5G) ohm | Q(2.5G) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    from .design import q_at
    for name, Lt, D, W, N in THESIS_T21:
        d_out = D + 2 * N * W + 2 * (N - 1) * S_THESIS
        g = SpiralGeom(float(d_out), float(W), S_THESIS, float(N))
        gh, nm = model.greenhouse_L(g), model.neumann_L(g)
        p = model.pi_params(g, 2.5e9)
        L.append(f"| {name} | {D} | {W} | {N} | {Lt:.3f} | {d_out:g} | {gh * 1e9:.3f} | {nm * 1e9:.3f} | "
                 f"{model.mohan_wheeler_L(g) * 1e9:.3f} | {model.current_sheet_L(g) * 1e9:.3f} | "
                 f"{gh * 1e9 / Lt:.2f} | {p['Rs']:.2f} | {q_at(g, 2.5e9):.2f} |")
    return "\n".join(L)


def gh_neumann_table(sweep) -> tuple[str, float, float]:
    L = ["| geometry | Greenhouse L nH | Neumann L nH | L err | Greenhouse M nH | Neumann M nH | M err | Mohan W. nH | current sheet nH |",
         "|---|---|---|---|---|---|---|---|---|"]
    wl = wm = 0.0
    for geo in sweep:
        g = SpiralGeom(*map(float, geo))
        gh, nm = model.greenhouse_parts(g), model.neumann_parts(g)
        el, em = gh["L"] / nm["L"] - 1, gh["M"] / nm["M"] - 1
        wl, wm = max(wl, abs(el)), max(wm, abs(em))
        L.append(f"| {g} | {gh['L'] * 1e9:.4f} | {nm['L'] * 1e9:.4f} | {el:+.3%} | {gh['M'] * 1e9:.4f} | "
                 f"{nm['M'] * 1e9:.4f} | {em:+.3%} | {model.mohan_wheeler_L(g) * 1e9:.3f} | {model.current_sheet_L(g) * 1e9:.3f} |")
    return "\n".join(L), wl, wm


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    from . import spice
    import json
    cases = json.loads((Path(__file__).resolve().parents[2] / "tests" / "cases" /
                        "spiral_geometries.json").read_text())   # the geometries the tests assert on
    SWEEP, GEOMS = cases["model_sweep"], cases["spice"]
    t, wl, wm = gh_neumann_table(SWEEP)
    out = ["## Greenhouse versus Neumann (24 geometries)", "", t, "",
           f"worst |L error| {wl:.3%}, worst |mutual-sum error| {wm:.3%}", ""]
    with tempfile.TemporaryDirectory() as d:
        res = [spice.selfcheck(SpiralGeom(*map(float, g)), 2.5e9, Path(d) / str(i)) for i, g in enumerate(GEOMS)]
    out += ["## ngspice self-check (model at 2.5 GHz)", "", spice.report(res), ""]
    for r in res:
        out += [spice.sweep_table(r), ""]
    out += ["## Thesis Table 2-1 on our stack", "", thesis_table(), ""]
    text = "\n".join(out)
    print(text)
    if argv:
        Path(argv[0]).write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
