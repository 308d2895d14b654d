"""Kit KLayout LVS (run_lvs.py --run_mode=deep) of a GDS against a SPICE/CDL netlist."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import kit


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


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path) -> LvsResult:
    """Compare `topcell` of `gds` with `netlist` using the kit deck in deep mode.

    Pins and device sizes are compared (the deck's default); nothing is waived.
    """
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*_extracted.cir")) + list(run_dir.glob("*.log")):
        old.unlink()
    cmd = [kit.kit_python(), str(kit.lvs_runner()), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    _, log = kit.run_tool(cmd, run_dir, run_dir / "run_lvs.out", env=kit.spice_env())
    logs = "".join(f.read_text(errors="replace") for f in run_dir.glob("*.log"))
    match = ("Congratulations! Netlists match." in logs or "Congratulations! Netlists match." in log) \
        and "Netlists don't match" not in logs + log
    return LvsResult(gds, topcell, run_dir, match, log)
