"""`dutile build`: run the stages of one DAC size into build/<size>/.

Each stage writes into a temporary sibling directory and is moved into place only when it
succeeds, so a failed or interrupted stage leaves the previous outputs untouched and no
partial ones.  Blocks add their stage to STAGES (name, callable(spec, outdir) -> dict).

The output folder is probed for writing before any stage runs (one-line OutDirError), and
temporary or half-swapped stage folders a killed build left behind are cleared at start.
A stage folder is created with the ordinary mode (0777 less the umask: 0755 under umask 022),
and the JSON files at its top level name its final path, never the temporary one.
"""
from __future__ import annotations

import json
import os
import re
import secrets
import shutil
import time
from pathlib import Path
from typing import Callable

from .params import DacSpec


class OutDirError(ValueError):
    """The output folder cannot be created or written; str() is one line naming it."""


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

# Temporary folders of the stages running now: tmp -> (final, old).  abandon() clears them
# when the process must end without unwinding (the CLI's second signal).
_ACTIVE: dict[Path, tuple[Path, Path]] = {}
_DISCARDED: list[Path] = []     # temporary folders discarded; abandon() clears them again


def stage_names() -> list[str]:
    return [n for n, _ in STAGES]


def check_out(root: Path) -> None:
    """Create the output folder and probe that files can be made in it; OutDirError (one line,
    naming the folder) otherwise.  Run before any stage work."""
    root = Path(root)
    try:
        if root.exists() and not root.is_dir():
            raise OutDirError(f"output folder {root} exists and is not a folder")
        root.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise OutDirError(f"cannot create output folder {root}: {e.strerror or e}") from None
    probe = root / f".dutile-probe-{os.getpid()}-{secrets.token_hex(4)}"
    try:
        probe.mkdir()
        probe.rmdir()
    except OSError as e:
        raise OutDirError(f"output folder {root} is not writable: {e.strerror or e}") from None


def _running_elsewhere(tmp: Path) -> bool:
    """True when `tmp` (`.<stage>.tmp-<pid>-<hex>`) belongs to another live process: a build
    of other stages into the same folder at the same time."""
    m = re.search(r"\.tmp-(\d+)-[0-9a-f]+$", tmp.name)
    if not m or int(m.group(1)) == os.getpid():
        return False
    try:
        os.kill(int(m.group(1)), 0)
    except ProcessLookupError:
        return False
    except PermissionError:   # alive, another user's
        pass
    return True


def clean_stale(root: Path) -> None:
    """Clear what a killed build left in `root`: `.<stage>.tmp-*` folders are removed (not
    those of a build still running); a `.<stage>.old` folder is the previous output of a stage
    killed between its two renames: it is put back when `<stage>` is missing, else removed."""
    root = Path(root)
    for name in stage_names():
        for t in root.glob(f".{name}.tmp-*"):
            if t in _ACTIVE or _running_elsewhere(t):
                continue
            shutil.rmtree(t, ignore_errors=True)
        old = root / f".{name}.old"
        if old.is_dir():
            if not (root / name).exists():
                old.rename(root / name)
            else:
                shutil.rmtree(old, ignore_errors=True)


def _make_tmp(root: Path, name: str) -> Path:
    """A fresh `.<name>.tmp-<pid>-<hex>` folder with the ordinary mode (0777 less the umask;
    tempfile.mkdtemp would make it 0700)."""
    for _ in range(100):
        tmp = root / f".{name}.tmp-{os.getpid()}-{secrets.token_hex(4)}"
        try:
            tmp.mkdir()
            return tmp
        except FileExistsError:
            continue
    raise FileExistsError(f"no free temporary folder name for stage {name} in {root}")


def _retarget(obj, old: str, new: str):
    """`obj` with every string (or path) naming the folder `old` renamed to `new`."""
    if isinstance(obj, dict):
        return {k: _retarget(v, old, new) for k, v in obj.items()}
    if isinstance(obj, list) or type(obj) is tuple:
        return type(obj)(_retarget(v, old, new) for v in obj)
    if isinstance(obj, str) and old in obj:
        return obj.replace(old, new)
    if isinstance(obj, Path) and old in str(obj):
        return Path(str(obj).replace(old, new))
    return obj


def _final_paths(tmp: Path, name: str) -> None:
    """Rewrite the temporary folder's name to the stage name in the stage's top-level JSON
    files and reports (*.json, *.md).  The name `.<stage>.tmp-<pid>-<hex>` is unique and is
    always a path component (the sibling of `<stage>`), so this maps relative and absolute
    paths alike."""
    for f in sorted(tmp.glob("*.json")) + sorted(tmp.glob("*.md")):
        if not f.is_file():
            continue
        text = f.read_text(errors="surrogateescape")
        if tmp.name in text:
            f.write_text(text.replace(tmp.name, name), errors="surrogateescape")


def run_stage(name: str, fn, spec: DacSpec, root: Path) -> dict:
    root.mkdir(parents=True, exist_ok=True)
    final = root / name
    old = root / f".{name}.old"
    tmp = _make_tmp(root, name)
    _ACTIVE[tmp] = (final, old)
    try:
        t0 = time.time()
        info = fn(spec, tmp) or {}
        info["seconds"] = round(time.time() - t0, 2)
        info = _retarget(info, tmp.name, name)
        (tmp / "stage.json").write_text(json.dumps(info, indent=1, default=str))
        _final_paths(tmp, name)
        if final.exists():
            if old.exists():
                shutil.rmtree(old)
            final.rename(old)
        tmp.rename(final)
        shutil.rmtree(old, ignore_errors=True)
        return info
    except BaseException:
        _discard(tmp, final, old)
        raise
    finally:
        _ACTIVE.pop(tmp, None)


def _discard(tmp: Path, final: Path, old: Path) -> None:
    _DISCARDED.append(tmp)
    shutil.rmtree(tmp, ignore_errors=True)
    if old.is_dir() and not final.exists():   # stopped between the two renames
        try:
            old.rename(final)
        except OSError:
            pass                               # clean_stale puts it back at the next build


def abandon() -> None:
    """Discard the stages running now (their temporary folders), restoring a previous output
    moved aside, and remove again the folders of stages discarded before (worker threads may
    have written into them after): for a process ending on a signal."""
    for tmp, (final, old) in list(_ACTIVE.items()):
        _discard(tmp, final, old)
    for tmp in _DISCARDED:
        shutil.rmtree(tmp, ignore_errors=True)


def build(spec: DacSpec, root: Path, only: list[str] | None = None) -> dict:
    root = Path(root)
    check_out(root)
    clean_stale(root)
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
