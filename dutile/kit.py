"""The one module that knows the IHP SG13G2 kit.

Everything that touches a kit path, a kit runner or a model-library section
goes through here.  Nothing else in Dutile hard-codes a kit path.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """A missing or wrong kit, tool or package; str() is one line naming it."""


# --------------------------------------------------------------------------- paths
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


@lru_cache(maxsize=None)
def kit_dir() -> Path:
    d = pdk_root() / KIT_NAME
    for must in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib",
                 "libs.tech/klayout/tech/drc/run_drc.py", "libs.tech/klayout/tech/lvs/run_lvs.py"):
        if not (d / must).exists():
            raise KitError(f"kit {KIT_NAME} not found or incomplete: missing {d / must} (set PDK_ROOT)")
    return d


def tech(*parts: str) -> Path:
    """Path inside the kit's libs.tech."""
    return kit_dir() / "libs.tech" / Path(*parts)


def ref(*parts: str) -> Path:
    """Path inside the kit's libs.ref (stdcells etc.)."""
    return kit_dir() / "libs.ref" / Path(*parts)


def doc(*parts: str) -> Path:
    return kit_dir() / "libs.doc" / Path(*parts)


def models_dir() -> Path:
    return tech("ngspice", "models")


def magicrc() -> Path:
    return tech("magic", "ihp-sg13g2.magicrc")


def drc_runner() -> Path:
    return tech("klayout", "tech", "drc", "run_drc.py")


def lvs_runner() -> Path:
    return tech("klayout", "tech", "lvs", "run_lvs.py")


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (has klayout, docopt)."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not Path(exe).exists():
        raise KitError(f"kit runner python not found: {exe} (needed for run_drc.py/run_lvs.py)")
    return exe


def require_tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise KitError(f"tool not found on PATH: {name}")
    return p


class ToolInterrupted(RuntimeError):
    """A tool run stopped from outside (Ctrl-C, SIGTERM: a run that hung); str() is one line
    naming the tool and its log."""


def _end_group(p) -> None:
    """End a tool's process group: SIGTERM, then SIGKILL if it is still there after 50 polls."""
    import time
    for sig in (15, 9):
        try:
            os.killpg(p.pid, sig)
        except ProcessLookupError:
            break
        for _ in range(50):
            if p.poll() is not None:
                break
            time.sleep(0.05)
        if p.poll() is not None:
            break
    p.wait()


def run_tool(cmd: list, cwd: Path, log: Path, env: dict | None = None) -> tuple[int, str]:
    """Run an external tool with stdout and stderr streamed to `log` (readable while it runs);
    return (exit status, log text).

    No wall-clock limit: a correct run is never failed by time.  Each tool's own work is
    bounded by counts (ngspice iteration limits, the router's iteration count, ...).  A run
    that hangs is ended from outside (Ctrl-C, SIGTERM); the child is then ended and the
    interruption reported in one line with the log path."""
    cwd, log = Path(cwd), Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                             text=True, env=env if env is not None else os.environ,
                             start_new_session=True)
        try:
            rc = p.wait()
        except BaseException:
            _end_group(p)
            raise ToolInterrupted(f"{Path(str(cmd[0])).name} interrupted before it finished "
                                  f"(log {log})") from None
    return rc, log.read_text(errors="replace")


# --------------------------------------------------------------------------- corners
MOS_CORNERS = {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss"}
CAP_CORNERS = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}
RES_CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
# Shorthands: a MOS corner alone pairs with the passive corner that pushes the
# same way (fast devices with best-case passives, slow with worst-case).
SHORTHAND = {"tt": ("tt", "typ", "typ"), "ff": ("ff", "bcs", "bcs"), "ss": ("ss", "wcs", "wcs")}
CORNER_SETS = {
    "default": ["tt-typ-typ", "ff-bcs-bcs", "ss-wcs-wcs"],
    "typ": ["tt-typ-typ"],
    "full": [f"{m}-{c}-{r}" for m in MOS_CORNERS for c in CAP_CORNERS for r in RES_CORNERS],
}


@dataclass(frozen=True)
class Corner:
    mos: str = "tt"
    cap: str = "typ"
    res: str = "typ"

    @property
    def name(self) -> str:
        return f"{self.mos}-{self.cap}-{self.res}"

    def lib_lines(self, mismatch: bool = False) -> str:
        """The .lib lines selecting this corner from the kit's corner files."""
        sfx = "_mismatch" if mismatch else ""
        return "\n".join([
            f".lib cornerMOSlv.lib {MOS_CORNERS[self.mos]}{sfx}",
            f".lib cornerCAP.lib {CAP_CORNERS[self.cap]}{sfx}",
            f".lib cornerRES.lib {RES_CORNERS[self.res]}{sfx}",
        ])


def parse_corner(text: str) -> Corner:
    t = text.strip().lower()
    if t in SHORTHAND:
        return Corner(*SHORTHAND[t])
    parts = t.replace("/", "-").replace("_", "-").split("-")
    if len(parts) == 3 and parts[0] in MOS_CORNERS and parts[1] in CAP_CORNERS and parts[2] in RES_CORNERS:
        return Corner(*parts)
    raise ValueError(f"unknown corner '{text}': use tt|ff|ss, a set ({'|'.join(CORNER_SETS)}) "
                     f"or MOS-CAP-RES with MOS in {sorted(MOS_CORNERS)}, CAP/RES in typ|bcs|wcs")


def parse_corners(text: str) -> list[Corner]:
    out: list[Corner] = []
    for item in text.split(","):
        item = item.strip()
        if not item:
            continue
        names = CORNER_SETS.get(item.lower(), [item])
        for n in names:
            c = parse_corner(n)
            if c not in out:
                out.append(c)
    if not out:
        raise ValueError("empty corner list")
    return out


# --------------------------------------------------------------------------- ngspice
NGSPICE_THREADS = 1     # one thread per run: the workers share the cores, one run each


def usable_cores() -> int:
    """The cores this process may run on (its CPU affinity, as `taskset` sets it), not the
    machine's count: the default number of parallel tool runs."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


def spice_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT_NAME
    return env


def prepare_spice_rundir(run_dir: Path) -> Path:
    """Make run_dir an ngspice run directory for the kit (copies the kit .spiceinit)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # copy to a private name, then rename: runs that share a directory never read a half-copied file
    fd, name = tempfile.mkstemp(prefix=".spiceinit.", dir=run_dir)
    with os.fdopen(fd, "w") as f:
        f.write(tech("ngspice", ".spiceinit").read_text())
        f.write(f"\n* dutile: one thread per ngspice run (ngspice ignores OMP_NUM_THREADS)\n"
                f"set num_threads={NGSPICE_THREADS}\n")
    os.chmod(name, 0o644)
    Path(name).replace(run_dir / ".spiceinit")
    return run_dir


def run_ngspice(deck: Path, run_dir: Path | None = None) -> str:
    """Run an ngspice deck in batch mode in its (prepared) run directory, one thread
    (the run directory's .spiceinit sets num_threads=1); return the log."""
    require_tool("ngspice")
    deck = Path(deck)
    run_dir = prepare_spice_rundir(run_dir or deck.parent)
    rc, log = run_tool(["ngspice", "-b", str(deck.resolve())], run_dir,
                       run_dir / (deck.stem + ".log"), env=spice_env())
    fatal = [l for l in log.splitlines() if l.lower().startswith(("error", "fatal"))
             or "simulation(s) aborted" in l.lower() or "no such vector" in l.lower()]
    if rc != 0 or fatal:
        msg = fatal[0] if fatal else f"exit {rc}"
        raise RuntimeError(f"ngspice failed on {deck.name}: {msg} (log: {run_dir / (deck.stem + '.log')})")
    return log


def read_wrdata(path: Path):
    """Read an ngspice `wrdata` file into a numpy array (columns as written)."""
    import numpy as np
    return np.loadtxt(path, ndmin=2)


# --------------------------------------------------------------------------- klayout.db PCells
@lru_cache(maxsize=None)
def pcell_library():
    """Load the kit PCell library SG13_dev into klayout.db; return (db module, library)."""
    k = tech("klayout")
    for p in (k / "python" / "pycell4klayout-api" / "source" / "python", k / "python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    try:
        import klayout.db as db
        import pya  # noqa: F401  (the kit's PCell code imports pya)
        import psutil  # noqa: F401
    except ImportError as e:
        raise KitError(f"venv package missing: {e.name} (run `make venv`)") from e
    # The kit's library preprocesses each PCell module into tempfile.gettempdir()/<name>_pre.py and
    # deletes it after import: two processes loading it at once race on those names.  Give the
    # import a private temporary directory.
    import tempfile
    saved = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="dutile-pcell-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("kit PCell library SG13_dev did not register")
    return db, lib


def new_layout():
    """A klayout.db Layout with the kit technology and the PCell library loaded."""
    db, _ = pcell_library()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


def pcell(ly, name: str, **params):
    """Instantiate a kit device PCell (SG13_dev) in ly; parameters as strings ('2u')."""
    pcell_library()
    c = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if c is None:
        raise KitError(f"kit PCell {name} could not be created with {params}")
    return c


# Layer numbers (GDS layer/datatype) by "Name.purpose", read at run time from the
# kit's layer properties: libs.tech/klayout/tech/sg13g2.lyp.
@lru_cache(maxsize=None)
def layer_map() -> dict:
    import re
    text = tech("klayout", "tech", "sg13g2.lyp").read_text()
    m: dict = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        l, d = src.split("/")
        m[name.strip()] = (int(l), int(d))
    return m


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """GDS (layer, datatype) of kit layer `name`.`purpose`, e.g. layer("TopMetal2")."""
    try:
        return layer_map()[f"{name}.{purpose}"]
    except KeyError:
        raise KitError(f"layer {name}.{purpose} not in the kit layer table") from None


# --------------------------------------------------------------------------- process facts from model files
def model_param(filename: str, name: str, section: str | None = None) -> tuple[float, str]:
    """Read `.param name = value` (or `name = value` inside a model card) from a kit
    ngspice model file, optionally inside `.LIB section`; return (value, 'file:line').

    Simple products like '0.9*1.5E-15' or '2.2404e-09*factor' (factor taken as 1) are evaluated.
    """
    import re
    path = models_dir() / filename
    lines = path.read_text(errors="replace").splitlines()
    inside = section is None
    pat = re.compile(r"(?:^|[\s+])" + re.escape(name) + r"\s*=\s*'?([-+0-9.eE*]+(?:\*[A-Za-z_][\w]*)?)'?", re.I)
    for i, line in enumerate(lines, 1):
        s = line.strip()
        if section is not None:
            if s.lower().startswith(".lib ") and s.split()[1:2] == [section]:
                inside = True
                continue
            if s.lower().startswith(".endl"):
                if inside and section is not None:
                    inside = False
                continue
        if not inside or s.startswith("*"):
            continue
        m = pat.search(s)
        if m:
            expr = re.sub(r"\*[A-Za-z_]\w*", "", m.group(1))   # drop symbolic corner factors (=1 at typ)
            val = 1.0
            for part in filter(None, expr.split("*")):
                val *= float(part)
            return val, f"{path.relative_to(kit_dir())}:{i}"
    raise KitError(f"parameter {name} not found in {path}" + (f" section {section}" if section else ""))
