"""Kit KLayout DRC (run_drc.py) on a GDS, with the violation count per rule read
from the result database the deck writes."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit


@dataclass
class DrcResult:
    gds: Path
    topcell: str
    run_dir: Path
    violations: dict = field(default_factory=dict)   # rule -> count
    density: bool = False
    antenna: bool = False

    @property
    def total(self) -> int:
        return sum(self.violations.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return (f"DRC {self.topcell}: clean (full deck{'' if self.density else ', no density'}"
                    f"{', antenna' if self.antenna else ''})")
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(self.violations.items()))
        return f"DRC {self.topcell}: {self.total} violations ({rules})"


def count_lyrdb(path: Path) -> dict:
    """Violation count per rule (category) in a KLayout report database."""
    root = ET.parse(path).getroot()
    counts: dict = {}
    items = root.find("items")
    if items is None:
        return counts
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run_drc(gds: Path, topcell: str, run_dir: Path, density: bool = False,
            mp: int = 1, tables: list[str] | None = None,
            density_only: bool = False, antenna: bool = False,
            antenna_only: bool = False) -> DrcResult:
    """Run the kit's full KLayout DRC deck on `topcell` of `gds` in `run_dir`.

    density=False passes --no_density (density rules apply to a finished tile only).
    tables / density_only: the kit runner's --table=<name> / --density_only, to re-check one
    rule table of an edited GDS (planted faults); sign-off runs use neither.
    antenna / antenna_only: the kit runner's --antenna (its optional antenna deck,
    rule_decks/antenna.drc, in addition to the deck) / --antenna_only (that deck alone).
    """
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [kit.kit_python(), str(kit.drc_runner()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", f"--mp={mp}"]
    if not density and not density_only and not antenna_only:
        cmd.append("--no_density")
    cmd += [f"--table={t}" for t in tables or []]
    if density_only:
        cmd.append("--density_only")
    if antenna:
        cmd.append("--antenna")
    if antenna_only:
        cmd.append("--antenna_only")
    kit.run_tool(cmd, run_dir, run_dir / "run_drc.out", env=kit.spice_env())
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if (antenna or antenna_only) and not any(
            "Ant.b" in f.read_text(errors="replace") for f in run_dir.glob("*antenna*.log")):
        raise RuntimeError(f"kit DRC: the antenna deck did not run for {topcell} (no antenna log "
                           f"with Ant.b in {run_dir})")
    if not dbs:
        raise RuntimeError(f"kit DRC wrote no result database for {topcell} (see {run_dir}/run_drc.out)")
    viol: dict = {}
    for d in dbs:
        for k, v in count_lyrdb(d).items():
            viol[k] = viol.get(k, 0) + v
    return DrcResult(gds, topcell, run_dir, viol, density or density_only, antenna or antenna_only)
