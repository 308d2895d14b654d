"""Small-signal output admittance of the DAC array at OUTP/OUTN (the source the balun sees).

One ngspice `ac` deck per (corner, code, LO state) at the LO frequency, array in its static-latch
bench view (benches.static_latch_view), outputs held at VDD (the balun's DC feed) by ideal
sources: Y_PP, Y_NN (self) and Y_PN (transfer).  The balun is designed for the time average over
the two LO half-periods, ydac = (Y(LO high) + Y(LO low)) / 2 per side, at the mid code: the
switch cells' output compensation (dutile/switch/cell.py, comp_area) keeps it flat over codes,
which yout_table() shows.
"""
from __future__ import annotations

import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit
from ..array import netlist as an
from ..params import DacSpec
from . import benches


def measure(spec: DacSpec, work: Path | None = None, corners=None, codes=None,
            arr: an.ArrayNetlist | None = None, array_text: str | None = None) -> dict:
    """{(corner name, code): {"hi": [ypp, ynp, ynn, ypn], "lo": [...]}} (complex S).
    array_text: a drop-in view of the array (e.g. the extracted one) instead of the schematic."""
    work = Path(work or tempfile.mkdtemp(prefix="dutile_yout_"))
    kit.prepare_spice_rundir(work)
    arr = arr or an.generate(spec)
    (work / "array_static.sp").write_text(benches.static_latch_view(array_text or arr.text))
    corners = list(corners or [kit.Corner()])
    full = 2 ** spec.bits - 1
    codes = list(codes if codes is not None else [2 ** (spec.bits - 1)])
    jobs = []
    for c in corners:
        for code in codes:
            if not 0 <= code <= full:
                raise ValueError(f"yout: code {code} outside 0..{full}")
            for lo in (True, False):
                tag = f"y_{c.name}_{code}_{'hi' if lo else 'lo'}"
                deck, outs = benches.yout_deck(spec, arr, c, code, lo, "array_static.sp", tag)
                (work / f"{tag}.cir").write_text(deck)
                jobs.append((c.name, code, "hi" if lo else "lo", tag, outs[0]))

    def run(j):
        kit.run_ngspice(work / f"{j[3]}.cir", work)
        d = np.loadtxt(work / j[4], ndmin=2)[0]
        return j, [complex(d[1 + 2 * k], d[2 + 2 * k]) for k in range(4)]

    res: dict = {}
    with ThreadPoolExecutor(max(1, min(len(jobs), kit_jobs()))) as ex:
        for j, y in ex.map(run, jobs):
            res.setdefault((j[0], j[1]), {})[j[2]] = y
    return res


def kit_jobs() -> int:
    import os
    return int(os.environ.get("DUTILE_JOBS", kit.usable_cores()))


def average(entry: dict) -> complex:
    """Time-average self admittance per side over the two LO states (OUTP and OUTN pooled)."""
    ys = [entry["hi"][0], entry["hi"][2], entry["lo"][0], entry["lo"][2]]
    return complex(np.mean(ys))


class DacAdmittance(complex):
    """The DAC's LO-averaged self admittance per side (the complex value itself) with the
    OUTP-OUTN transfer admittance `.mutual` (Y_PN = Y_NP, LO-averaged).  The extracted array's
    output buses couple ~60 fF from OUTP to OUTN (n6m4, Magic): in differential drive that is
    twice 60 fF per side, which a self-admittance-only source model leaves out of the balun."""

    def __new__(cls, y_self: complex, mutual: complex = 0j):
        o = super().__new__(cls, y_self)
        o.mutual = complex(mutual)
        return o


def mutual(entry: dict) -> complex:
    """Time-average transfer admittance OUTP-OUTN over the two LO states (Y_PN and Y_NP pooled)."""
    return complex(np.mean([entry["hi"][1], entry["hi"][3], entry["lo"][1], entry["lo"][3]]))


def ydac_for_balun(spec: DacSpec, work: Path | None = None, array_text: str | None = None) -> complex:
    """The DAC source admittance the balun is designed for: tt, mid code, LO-averaged, of the
    schematic array or of `array_text` (the array stage's extracted view, when it exists: the
    routing adds ~120 fF per side and 60 fF OUTP-OUTN that the schematic does not have); a
    DacAdmittance (self per side, .mutual)."""
    r = measure(spec, work, corners=[kit.Corner()], codes=[2 ** (spec.bits - 1)], array_text=array_text)
    e = next(iter(r.values()))
    return DacAdmittance(average(e), mutual(e))


def extracted_array(spec: DacSpec, build_size_dir: Path) -> Path | None:
    """The array stage's extracted view of this size, if it was built."""
    f = Path(build_size_dir) / "array" / f"{an.generate(spec).top}_extracted.spice"
    return f if f.exists() else None


def yout_table(spec: DacSpec, res: dict) -> str:
    w = 2 * math.pi * spec.flo
    L = ["| corner | code | C avg per side (fF) | G avg per side (uS) | C LO high OUTP / OUTN (fF) |",
         "|---|---|---|---|---|"]
    for (cn, code), e in sorted(res.items()):
        y = average(e)
        L.append(f"| {cn} | {code} | {y.imag / w * 1e15:.1f} | {y.real * 1e6:.1f} | "
                 f"{e['hi'][0].imag / w * 1e15:.1f} / {e['hi'][2].imag / w * 1e15:.1f} |")
    return "\n".join(L) + "\n"
