"""`dutile build`: run the stages of one DAC size into build/<size>/.

Each stage writes into a temporary sibling directory and is moved into place only when it
succeeds, so a failed or interrupted stage leaves the previous outputs untouched and no
partial ones.  Blocks add their stage to STAGES (name, callable(spec, outdir) -> dict).
"""
from __future__ import annotations

import json
import shutil
import tempfile
import time
from pathlib import Path
from typing import Callable

from .params import DacSpec


def _hand(spec: DacSpec, out: Path) -> dict:
    from . import hand
    res = hand.analyse(spec)
    (out / "hand.md").write_text(hand.report(spec, res))
    (out / "hand.json").write_text(json.dumps(res, indent=1, default=float))
    return {"figures": len(res["spec_rows"])}


# Ordered: later stages may read earlier stages' outputs from outdir.parent / <stage>.
STAGES: list[tuple[str, Callable[[DacSpec, Path], dict]]] = [
    ("hand", _hand),
    ("unitcell", lambda spec, out: __import__("dutile.unitcell.stage", fromlist=["run"]).run(spec, out)),
    ("switch", lambda spec, out: __import__("dutile.switch.stage", fromlist=["run"]).run(spec, out)),
    ("decoder", lambda spec, out: __import__("dutile.decoder", fromlist=["build_stage"]).build_stage(spec, out)),
    ("array", lambda spec, out: __import__("dutile.array.flow", fromlist=["stage"]).stage(spec, out)),
    ("spiral", lambda spec, out: __import__("dutile.spiral.flow", fromlist=["stage"]).stage(spec, out)),
    ("balun", lambda spec, out: __import__("dutile.balun.flow", fromlist=["stage"]).stage(spec, out)),
    ("tile", lambda spec, out: __import__("dutile.tile.flow", fromlist=["stage"]).stage(spec, out)),
    ("array_netlist", lambda spec, out: __import__("dutile.array.netlist", fromlist=["stage"]).stage(spec, out)),
    ("characterise", lambda spec, out: __import__("dutile.characterise.stage", fromlist=["stage"]).stage(spec, out)),
    ("postlayout", lambda spec, out: __import__("dutile.characterise.postlayout", fromlist=["stage"]).stage(spec, out)),
]


def stage_names() -> list[str]:
    return [n for n, _ in STAGES]


def run_stage(name: str, fn, spec: DacSpec, root: Path) -> dict:
    root.mkdir(parents=True, exist_ok=True)
    final = root / name
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}.tmp-", dir=root))
    try:
        t0 = time.time()
        info = fn(spec, tmp) or {}
        info["seconds"] = round(time.time() - t0, 2)
        (tmp / "stage.json").write_text(json.dumps(info, indent=1, default=str))
        old = None
        if final.exists():
            old = root / f".{name}.old"
            if old.exists():
                shutil.rmtree(old)
            final.rename(old)
        tmp.rename(final)
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
        return info
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise


def build(spec: DacSpec, root: Path, only: list[str] | None = None) -> dict:
    results = {}
    for name, fn in STAGES:
        if only and name not in only:
            continue
        results[name] = run_stage(name, fn, spec, root)
        print(f"[{spec.name}] stage {name}: ok ({results[name]['seconds']} s)", flush=True)
    (root / "spec.json").write_text(json.dumps({
        "bits": spec.bits, "msb": spec.msb, "iunit": spec.iunit, "flo": spec.flo,
        "rload": spec.rload, "corners": [c.name for c in spec.corners]}, indent=1))
    return results
