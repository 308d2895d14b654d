"""`dutile build`: run the stages of one DAC size into build/<size>/.

Each stage writes into a temporary sibling directory and is moved into place only when it
succeeds, so a failed or interrupted stage leaves the previous outputs untouched and no
partial ones.  Blocks add their stage to STAGES (name, callable(spec, outdir) -> dict).

The output folder is probed for writing before any stage runs (one-line OutDirError), and
temporary or half-swapped stage folders a killed build left behind are cleared at start.
A stage folder is created with the ordinary mode (0777 less the umask: 0755 under umask 022),
and the JSON files at its top level name its final path, never the temporary one.

build/<size>/build.json records each stage's last run that ended: `ok`, or `failed` with the
error's first line, with the spec it was asked for (bits, msb, iunit, flo, rload, corners).  A
failed stage keeps its previous output in place; the record is what tells the verdict
(dutile/verdict.py, `python -m dutile.verdict`, run by `make` after the build) that this output
is not the last run's.  A stage ended by a signal (or its tool stopped from outside,
kit.ToolInterrupted) writes nothing: the build folder is left as it was.  The record is replaced whole (a temporary file renamed over it, under a lock on the build
folder), never left half-written.
"""
from __future__ import annotations

import fcntl
import json
import os
import re
import secrets
import shutil
import time
from pathlib import Path
from typing import Callable

from .kit import ToolInterrupted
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


RECORD = "build.json"      # the stages' last runs, in the build folder


def stage_names() -> list[str]:
    return [n for n, _ in STAGES]


def spec_dict(spec: DacSpec) -> dict:
    """What a build of `spec` was asked for (spec.json, and each stage's build record)."""
    return {"bits": spec.bits, "msb": spec.msb, "iunit": spec.iunit, "flo": spec.flo,
            "rload": spec.rload, "corners": [c.name for c in spec.corners]}


def read_record(root: Path) -> dict:
    """The stage records of build/<size>/build.json ({stage: {status, ...}}); {} when the file
    is missing.  ValueError (one line, naming the file) when it cannot be read as a record."""
    f = Path(root) / RECORD
    try:
        data = json.loads(f.read_text())
    except FileNotFoundError:
        return {}
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ValueError(f"build record {f} cannot be read: {(str(e).splitlines() or [type(e).__name__])[0]}") from None
    st = data.get("stages") if isinstance(data, dict) else None
    if not isinstance(st, dict) or not all(isinstance(v, dict) for v in st.values()):
        raise ValueError(f"build record {f} has no 'stages' mapping of stage records")
    return st


def _note(root: Path, name: str, **entry) -> None:
    """Set the record of stage `name` in build/<size>/build.json: read, change and replace the
    file under an exclusive lock on the build folder (builds of other stages into the same
    folder at the same time keep their records).  An unreadable record is replaced by a new one
    (the stages it held then count as having no record)."""
    fd = os.open(root, os.O_RDONLY)
    tmp = root / f".{RECORD}.tmp-{os.getpid()}-{secrets.token_hex(4)}"
    try:
        fcntl.flock(fd, fcntl.LOCK_EX)
        try:
            stages = read_record(root)
        except ValueError:
            stages = {}
        stages[name] = dict(entry, pid=os.getpid(),
                            time=time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()))
        tmp.write_text(json.dumps({"stages": stages}, indent=1, default=str))
        os.replace(tmp, root / RECORD)
    finally:
        tmp.unlink(missing_ok=True)
        os.close(fd)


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
    for t in root.glob(f".{RECORD}.tmp-*"):          # a record write cut off by a forced exit
        if not _running_elsewhere(t):
            t.unlink(missing_ok=True)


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
    asked = spec_dict(spec)
    for name, fn in STAGES:
        if only and name not in only:
            continue
        try:
            results[name] = run_stage(name, fn, spec, root)
        except Exception as e:
            if isinstance(e, ToolInterrupted):     # a signal: the folder is left as it was
                raise
            try:
                _note(root, name, status="failed", spec=asked,
                      error=(str(e).splitlines() or [""])[0] or type(e).__name__)
            except Exception:  # noqa: BLE001  the stage's error is the one raised
                pass
            raise
        _note(root, name, status="ok", seconds=results[name]["seconds"], spec=asked)
        print(f"[{spec.name}] stage {name}: ok ({results[name]['seconds']} s)", flush=True)
    (root / "spec.json").write_text(json.dumps(asked, indent=1))
    return results
