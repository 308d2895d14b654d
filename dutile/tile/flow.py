"""`dutile build` stage "tile": the finished tile of one DAC size, signed off.

Inputs are the outputs of the earlier stages of the same size (never rebuilt here):
build/<size>/array/array.json (+ its GDS and LVS view) and build/<size>/balun/balun.gds
(+ balun_lvs.spice).  Steps: layout (dutile.tile.layout) -> fill (dutile.tile.fill) ->
kit KLayout DRC, full deck WITH density and the antenna deck -> kit LVS (deep) against dutile.tile.lvs ->
Magic LEF -> OpenROAD reads the LEF.  The stage fails (no outputs kept) unless DRC has zero
violations, LVS matches and the area is within the spec row `area`.
"""
from __future__ import annotations

import json
import math
import re
import time
from pathlib import Path

from ..params import DacSpec
from ..signoff import run_drc, run_lvs, write_lef
from . import fill, layout, lvs

FILL_STEP = 20.0      # um: widening of the tile's fill strip per try (see run)
MAX_FILL_TRIES = 12     # loop bound by count (the area limit ends it sooner)
DENSITY_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                  "TopMetal1", "TopMetal2")


def inputs(root: Path) -> dict:
    """The array and balun views of one size's build directory; one-line error if missing."""
    root = Path(root)
    aj = root / "array" / "array.json"
    bg, bl = root / "balun" / "balun.gds", root / "balun" / "balun_lvs.spice"
    for f, st in ((aj, "array"), (bg, "balun"), (bl, "balun")):
        if not f.exists():
            raise FileNotFoundError(f"tile: {f} missing (run the {st} stage first)")
    a = json.loads(aj.read_text())
    return {"array_gds": root / "array" / a["gds"], "array_cdl": root / "array" / a["cdl"],
            "array_top": a["top"], "balun_gds": bg, "balun_lvs": bl, "balun_top": "balun"}


def area_limit() -> float:
    from ..spec import by_id
    return float(by_id()["area"]["limit"])


def deck_densities(drc_dir: Path) -> dict:
    """Density per layer as the kit density deck logs it ('<Layer> Density % = x%')."""
    out = {}
    for f in sorted(Path(drc_dir).glob("*.log")):
        for name, v in re.findall(r"(\w+)\s+Density % =\s*([\d.]+)%", f.read_text(errors="replace")):
            out[name] = float(v)
    return out


def run(spec: DacSpec, out: Path, src: dict, signoff: bool = True, lef: bool = True) -> dict:
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    sec: dict = {}
    raw = out / "raw"
    limit = area_limit()
    sec["layout"] = sec["fill"] = 0.0
    fill_w = 0.0
    tried: list = []          # (strip um, Activ/GatPoly margin)
    for _ in range(MAX_FILL_TRIES):
        # the blocks' free area must carry the kit's global Activ/GatPoly minima; when it does
        # not (the balun is ~1/3 inductor, no fill), the tile is widened by an empty fill strip
        # right of the balun, FILL_STEP at a time, within the area limit
        t = time.time()
        tl = layout.build(spec, raw, src["array_gds"], src["array_top"], src["balun_gds"],
                          src["balun_top"], fill_w=fill_w)
        sec["layout"] += time.time() - t
        print(f"[{spec.name}] tile {tl.top}: {tl.bbox_um[0]:.2f} x {tl.bbox_um[1]:.2f} um = "
              f"{tl.area_mm2:.4f} mm2 (spec row area: <= {limit:g} mm2), fill strip "
              f"{fill_w:g} um", flush=True)
        if tl.area_mm2 > limit:
            raise RuntimeError(f"tile {spec.name}: area {tl.area_mm2:.4f} mm2 over the limit "
                               f"{limit:g}" + (f" (with a {fill_w:g} um fill strip for the "
                                               f"Activ/GatPoly density)" if fill_w else ""))
        t = time.time()
        gds = out / f"{tl.top}.gds"
        fi = fill.fill_balanced(tl.gds, tl.top, gds, rf_boxes=tl.routes["boxes"])
        sec["fill"] += time.time() - t
        tried.append((fill_w, fi["density_margin"]))
        if fi["density_margin"] >= fill.MARGIN:
            break
        if len(tried) >= 2 and tried[-1][1] > tried[-2][1]:
            # the margin grows about linearly with the strip: aim at MARGIN from the last two
            # tries (rounded up to 5 um), at least one FILL_STEP/2 further
            (w0, m0), (w1, m1) = tried[-2:]
            aim = w1 + (fill.MARGIN + 0.0005 - m1) * (w1 - w0) / (m1 - m0)
            fill_w = max(w1 + FILL_STEP / 2, 5.0 * math.ceil(aim / 5.0))
        else:
            fill_w += FILL_STEP
    else:
        raise RuntimeError(f"tile {spec.name}: Activ/GatPoly density not met after "
                           f"{MAX_FILL_TRIES} fill-strip tries {tried}")
    fi["fill_strip_um"] = fill_w
    fi["fill_strip_tries"] = tried
    t = time.time()
    cdl = lvs.write(out / f"{tl.top}.cdl", tl.top, src["array_cdl"], src["array_top"],
                    src["balun_lvs"], src["balun_top"])
    sec["lvs_netlist"] = time.time() - t
    res = {"top": tl.top, "gds": gds.name, "cdl": cdl.name, "bbox_um": list(tl.bbox_um),
           "area_mm2": tl.area_mm2, "area_limit_mm2": limit,
           "array": {"top": tl.array.name, "gds": str(tl.array.gds), "offset_um": tl.array.offset,
                     "bbox_um": tl.array.bbox},
           "balun": {"top": tl.balun.name, "gds": str(tl.balun.gds), "offset_um": tl.balun.offset,
                     "bbox_um": tl.balun.bbox},
           "pins": {k: [v[0], [round(x, 3) for x in v[1]]] for k, v in tl.pins.items()},
           "routes": {k: v for k, v in tl.routes.items() if k != "boxes"},
           "routes_boxes": tl.routes["boxes"],
           "fill": fi, "density_own": fill.densities(gds, tl.top)}
    if signoff:
        t = time.time()
        d = run_drc(gds, tl.top, out / "drc", density=True, antenna=True)
        sec["drc"] = time.time() - t
        t = time.time()
        lv = run_lvs(gds, cdl, tl.top, out / "lvs")
        sec["lvs"] = time.time() - t
        res.update(drc_total=d.total, drc=d.violations, density_deck=deck_densities(out / "drc"),
                   lvs_match=lv.match)
        if not (d.clean and lv.match):
            raise RuntimeError(f"tile {spec.name}: {d.summary()}; LVS {'match' if lv.match else 'MISMATCH'}")
    if lef:
        from ..array.flow import read_lef_openroad
        t = time.time()
        f = write_lef(gds, tl.top, out / f"{tl.top}.lef", out / "magic_lef")
        sec["lef"] = time.time() - t
        t = time.time()
        res["lef_openroad"] = read_lef_openroad(f, tl.top, out / "lef_read")
        sec["lef_read"] = time.time() - t
        res["lef"] = f.name
        want = sorted(lvs.ports(_array_ports(src)))
        got = sorted(res["lef_openroad"]["pin_layers"])
        if got != want:
            raise RuntimeError(f"tile {spec.name}: LEF pins {got} differ from the LVS ports {want}")
    # the unfilled drawing was only the fill's input
    (raw / f"{tl.top}.gds").unlink(missing_ok=True)
    try:
        raw.rmdir()
    except OSError:
        pass
    res["step_seconds"] = {k: round(v, 2) for k, v in sec.items()}
    (out / "tile.json").write_text(json.dumps(res, indent=1, default=str))
    (out / "tile.md").write_text(report(spec, res))
    return res


def _array_ports(src: dict) -> list[str]:
    _, ports, _ = lvs.split_subckt(Path(src["array_cdl"]).read_text(), src["array_top"])
    return ports


def report(spec: DacSpec, res: dict) -> str:
    w, h = res["bbox_um"]
    L = [f"# Tile {res['top']} ({spec.name})", "",
         f"- bounding box {w:.2f} x {h:.2f} um = **{res['area_mm2']:.4f} mm2** "
         f"(spec row area <= {res['area_limit_mm2']:g} mm2)",
         f"- OUTP/OUTN routes: {res['routes']['layer']} {res['routes']['width_um']:g} um wide, "
         f"{res['routes']['OUTP_um']:.3f} / {res['routes']['OUTN_um']:.3f} um long",
         f"- fill strip right of the balun (for the global Activ/GatPoly density): "
         f"{res['fill'].get('fill_strip_um', 0):g} um"]
    if "drc_total" in res:
        L.append(f"- kit DRC, full deck with density and antenna: {res['drc_total']} violations"
                 + (f" {res['drc']}" if res['drc'] else ""))
        L.append(f"- kit LVS (deep): {'match' if res['lvs_match'] else 'MISMATCH'}")
    if "lef_openroad" in res:
        lo = res["lef_openroad"]
        L.append(f"- LEF read by OpenROAD: {lo['width_um']} x {lo['height_um']} um, {lo['pins']} pins "
                 f"({', '.join(sorted(lo['pin_layers']))})")
    L += ["", "| layer | density (own count) | density (kit deck log) |", "|---|---|---|"]
    for k in DENSITY_LAYERS:
        dd = res.get("density_deck", {}).get(k)
        L.append(f"| {k} | {res['density_own'][k] * 100:.2f} % | "
                 f"{'' if dd is None else f'{dd:.2f} %'} |")
    return "\n".join(L) + "\n"


def stage(spec: DacSpec, out: Path) -> dict:
    """Build stage "tile": reads build/<size>/array and build/<size>/balun."""
    return run(spec, out, inputs(Path(out).resolve().parent))
