"""Kit KLayout LVS (run_lvs.py --run_mode=deep) of a GDS against a SPICE/CDL netlist.

The verdict is read from the deck's own log (<layout name>.log, the name run_lvs.py gives it):
the deck (sg13g2.lvs) logs "INFO : Congratulations! Netlists match." or "ERROR : Netlists don't
match".  Exactly one of the two, and a runner exit status of 0, decide the run; anything else
(no log, an empty log, neither line, both lines, a non-zero exit) leaves it undecided, and an
undecided run raises one line naming the log.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import kit

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


class LvsUndecided(RuntimeError):
    """The LVS run gave no verdict that can be read (one line naming the log)."""


@dataclass
class LvsResult:
    gds: Path
    topcell: str
    run_dir: Path
    match: bool
    log: str

    @property
    def extracted(self) -> Path | None:
        c = sorted(self.run_dir.glob("*_extracted.cir"))
        return c[0] if c else None

    @property
    def lvsdb(self) -> Path | None:
        c = sorted(self.run_dir.glob("*.lvsdb"))
        return c[0] if c else None

    def summary(self) -> str:
        return f"LVS {self.topcell}: {'match' if self.match else 'MISMATCH'} (run dir {self.run_dir})"


def deck_log(run_dir: Path, gds: Path) -> Path:
    """The deck's log as run_lvs.py names it: the layout file name up to its first dot."""
    return Path(run_dir) / f"{Path(gds).name.split('.')[0]}.log"


def verdict(log: Path, rc: int) -> bool:
    """True for a match, False for a mismatch; LvsUndecided for anything else."""
    log = Path(log)
    if not log.is_file():
        raise LvsUndecided(f"LVS undecided: no deck log {log} (runner exit {rc})")
    text = log.read_text(errors="replace")
    if not text.strip():
        raise LvsUndecided(f"LVS undecided: the deck log {log} is empty (runner exit {rc})")
    match, mismatch = MATCH in text, MISMATCH in text
    if match and mismatch:
        raise LvsUndecided(f"LVS undecided: both verdict lines in {log}")
    if not (match or mismatch):
        raise LvsUndecided(f"LVS undecided: no verdict line in {log} (runner exit {rc})")
    if rc != 0:
        raise LvsUndecided(f"LVS undecided: runner exit {rc} after the verdict "
                           f"'{MATCH if match else MISMATCH}' in {log}")
    return match


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path) -> LvsResult:
    """Compare `topcell` of `gds` with `netlist` using the kit deck in deep mode.

    Pins and device sizes are compared (the deck's default); nothing is waived.
    Raises LvsUndecided when the run gives no readable verdict (verdict()).
    """
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*_extracted.cir")) + list(run_dir.glob("*.log")):
        old.unlink()
    cmd = [kit.kit_python(), str(kit.lvs_runner()), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    rc, log = kit.run_tool(cmd, run_dir, run_dir / "run_lvs.out", env=kit.spice_env())
    return LvsResult(gds, topcell, run_dir, verdict(deck_log(run_dir, gds), rc), log)
