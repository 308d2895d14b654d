"""Magic (kit tech file) on a GDS: parasitic-capacitance extraction and LEF abstract.

Magic runs headless with the kit's magicrc (kit.magicrc()).  `extresist` is not used: it
segfaults on spirals whose two port labels share a net; blocks with spirals take each spiral's
R and L from our own model (see dutile/spiral) and only C from Magic.

The output of an earlier run (the extracted netlist, the .ext files, the LEF) is removed before
each run, so that a view left by an earlier run never stands in for a failed one.  Magic reports
a GDS it cannot read, a cell it cannot load or an extraction with errors on its log and still
exits 0: check_log reads the log and raises one line on any of these.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit

# lines Magic writes when the script did not do what it says (Magic 8.3 messages: GDS read
# errors, a `load` of a cell that is not there, extraction with errors, an empty extraction,
# an output file it cannot open, a fatal error)
ERRORS = re.compile(r"^(Error\b.*|.*couldn't be read.*|Creating new cell.*|.*There is nothing here to extract.*"
                    r"|.*uncorrected errors.*|.*Unable to open file.*|Fatal.*)$", re.M | re.I)
SCRIPT_START = "from command line."


class MagicFailed(RuntimeError):
    """Magic did not produce the view (one line naming the log)."""


CAP_UNIT = 1e-20    # F: the resolution Magic prints capacitances with (0.01 aF, "0.08596f")
CAP_GRID = 100      # units of CAP_UNIT: extracted views write capacitances on a 1 aF grid


def cap_af(v: float) -> int:
    """A capacitance Magic extracted (F, possibly a sum of its parts) in whole aF: first in
    Magic's own unit (0.01 aF: the float rounding of a sum goes), then to the aF, half up on
    whole units.  Two Magic runs on one GDS can split and sum a pair's parts differently (by
    float rounding, and for a pair or two by one unit of Magic's: docs/postlayout.md, issue
    32): on this grid they write one value, but where one unit moves a value across 49.xx /
    50 hundredths of an aF."""
    return (round(v / CAP_UNIT) + CAP_GRID // 2) // CAP_GRID


def check_log(log: Path, what: str) -> str:
    """Raise MagicFailed naming `log` when it shows an error of the run script; return its text."""
    log = Path(log)
    if not log.is_file():
        raise MagicFailed(f"magic {what}: no log {log}")
    text = log.read_text(errors="replace")
    if SCRIPT_START not in text:
        raise MagicFailed(f"magic {what}: the run script never started (log {log})")
    m = ERRORS.search(text)
    if m:
        raise MagicFailed(f"magic {what}: {m.group(0).strip()} (log {log})")
    return text


def _run_magic(script: str, run_dir: Path, what: str) -> str:
    kit.require_tool("magic")
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / "run.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    rc, _ = kit.run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl)],
                         run_dir, run_dir / "magic.log", env=kit.spice_env())
    if rc != 0:
        raise MagicFailed(f"magic {what} failed (exit {rc}); log: {run_dir / 'magic.log'}")
    return check_log(run_dir / "magic.log", what)


def extract_pex(gds: Path, topcell: str, run_dir: Path) -> Path:
    """Device + parasitic-capacitance netlist of `topcell` (hierarchical SPICE, all caps kept)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    out = run_dir / f"{topcell}_pex.spice"
    if run_dir.exists():
        for old in [out] + list(run_dir.glob("*.ext")):
            old.unlink(missing_ok=True)
    what = f"extraction of {topcell}"
    try:
        log = _run_magic(f"""gds read {gds}
load {topcell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
""", run_dir, what)
        if "exttospice finished." not in log:
            raise MagicFailed(f"magic {what}: ext2spice did not finish (log {run_dir / 'magic.log'})")
        if not out.is_file() or not out.stat().st_size:
            raise MagicFailed(f"magic wrote no extracted netlist for {topcell} (log: {run_dir / 'magic.log'})")
    except MagicFailed:
        out.unlink(missing_ok=True)         # what a failed run wrote is not a view
        raise
    return out


def write_lef(gds: Path, topcell: str, out: Path, run_dir: Path) -> Path:
    """LEF abstract of `topcell` (Magic `lef write -hide`: pins and obstructions only)."""
    gds, out, run_dir = Path(gds).resolve(), Path(out).resolve(), Path(run_dir).resolve()
    out.unlink(missing_ok=True)
    try:
        _run_magic(f"""gds read {gds}
load {topcell}
select top cell
lef write {out} -hide
""", run_dir, f"LEF of {topcell}")
        if not out.is_file() or not out.stat().st_size:
            raise MagicFailed(f"magic wrote no LEF for {topcell} (log: {run_dir / 'magic.log'})")
    except MagicFailed:
        out.unlink(missing_ok=True)         # what a failed run wrote is not a view
        raise
    return out
