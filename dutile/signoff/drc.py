"""Kit KLayout DRC (run_drc.py) on a GDS, with the violation count per rule read
from the result database the deck writes.

A run counts only when it can be judged (read_run): the kit runner's own log
(drc_run_<stamp>.log) holds exactly one verdict line and the runner's exit status agrees with
it (run_drc.py exits 0 after "DRC Check Passed" and 1 after "DRC Check Failed: Violations were
detected"); no rule table raised (with --mp > 1 the runner logs "<table> generated an exception"
and merges the other tables' reports as if nothing happened); every rule table the runner was
asked for left its log, ending with the deck's last log line; every result database is a
KLayout report with its <categories> and <items> sections; and the verdict agrees with the
reports.  Anything else raises one line naming the file.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

PASSED = "KLayout DRC Check Passed"
FAILED = "KLayout DRC Check Failed: Violations were detected"
# the kit runner's optional decks, each in rule_decks/<name>.drc; every other run is a table
# (or the whole table set, "main") of the main deck ihp-sg13g2.drc
OPTIONAL_DECKS = ("antenna", "density", "sg13g2_maximal")
# the kit runner's table folders (run_drc.py get_list_of_tables, no switch set)
TABLE_FOLDERS = ("feol", "beol", "forbidden", "geometry", "pin")


class DrcUnjudged(RuntimeError):
    """The DRC run cannot be judged (one line naming the file and what is missing)."""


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


def count_lyrdb(path: Path, topcell: str | None = None) -> dict:
    """Violation count per rule (category) in a KLayout report database.

    Raises DrcUnjudged when the file is missing, is not XML (truncated or garbled), is not a
    report database, lacks its <categories> or <items> section (a clean kit report has both,
    <items> empty), reports another top cell than `topcell`, or holds an item whose category
    is missing or not among the report's categories."""
    path = Path(path)
    if not path.is_file():
        raise DrcUnjudged(f"DRC report {path}: no such file")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise DrcUnjudged(f"DRC report {path}: not a readable XML report ({e})") from None
    if root.tag != "report-database":
        raise DrcUnjudged(f"DRC report {path}: no <report-database> root (found <{root.tag}>)")
    cats = root.find("categories")
    if cats is None:
        raise DrcUnjudged(f"DRC report {path}: no <categories> section")
    items = root.find("items")
    if items is None:
        raise DrcUnjudged(f"DRC report {path}: no <items> section")
    if topcell is not None and (root.findtext("top-cell") or "").strip() != topcell:
        raise DrcUnjudged(f"DRC report {path}: top cell {root.findtext('top-cell')!r}, not {topcell!r}")
    names = {(c.findtext("name") or "").strip() for c in cats.iter("category")}
    counts: dict = {}
    for i, it in enumerate(items.findall("item"), 1):
        raw = (it.findtext("category") or "").strip()
        quoted = re.findall(r"'([^']*)'", raw)
        cat = quoted[-1] if quoted else raw
        if not cat:
            raise DrcUnjudged(f"DRC report {path}: item {i} names no category")
        if cat not in names:
            raise DrcUnjudged(f"DRC report {path}: item {i} names category {cat!r}, not among the report's categories")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def kit_tables() -> list[str]:
    """The rule tables the kit runner runs one by one with --mp > 1 (its get_list_of_tables
    with no switch set): every rule_decks/{feol,beol,forbidden,geometry,pin}/*.drc, named by
    the file name without its first two '_' fields."""
    d = kit.drc_runner().parent / "rule_decks"
    out = []
    for sub in TABLE_FOLDERS:
        for f in sorted((d / sub).glob("*.drc")):
            parts = f.stem.split("_")
            out.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
    if not out:
        raise kit.KitError(f"kit DRC: no rule table under {d}/{{{','.join(TABLE_FOLDERS)}}}")
    return out


def table_runs(mp: int = 1, tables: list[str] | None = None, density: bool = False,
               density_only: bool = False, antenna: bool = False,
               antenna_only: bool = False) -> list[str]:
    """Names of the KLayout runs the kit runner makes for these options, as it names their
    logs (<layout>_<topcell>_<name>.log): run_drc.py run_single_processor (mp 1, or an *_only
    deck) and run_parallel_run (mp > 1, one run per table)."""
    if antenna_only:
        return ["antenna"]
    if density_only:
        return ["density"]
    extra = [] if tables else (["antenna"] if antenna else []) + (["density"] if density else []) + ["sg13g2_maximal"]
    if mp <= 1:
        return ["_".join(tables) if tables else "main"] + extra
    return (list(tables) if tables else kit_tables()) + extra


def completion_pattern(run: str) -> re.Pattern:
    """The last line the deck of `run` logs (its last logger.info call, read from the kit
    deck), as a pattern: a run's log without it did not finish."""
    d = kit.drc_runner().parent
    deck = d / "rule_decks" / f"{run}.drc" if run in OPTIONAL_DECKS else d / "ihp-sg13g2.drc"
    calls = re.findall(r"""^\s*logger\.info\((["'])(.+)\1\)\s*$""", deck.read_text(errors="replace"), re.M)
    if not calls:
        raise kit.KitError(f"kit DRC deck {deck}: no logger.info line to mark its end")
    parts = re.split(r"#\{[^}]*\}", calls[-1][1])
    return re.compile(".*".join(re.escape(p) for p in parts))


def runner_log(run_dir: Path) -> Path:
    logs = sorted(Path(run_dir).glob("drc_run_*.log"))
    if not logs:
        raise DrcUnjudged(f"kit DRC: no runner log drc_run_*.log in {run_dir}")
    if len(logs) > 1:
        raise DrcUnjudged(f"kit DRC: {len(logs)} runner logs in {run_dir} (a stale run is mixed in)")
    return logs[0]


def console_tail(run_dir: Path) -> str:
    """The last line of the kit runner's console output (run_drc.out: where a KLayout run that
    died, a traceback of the runner, or a kill by the system shows; the runner's own log does not
    say), as '; its console ends: ...', or '' when that file is absent or empty."""
    f = Path(run_dir) / "run_drc.out"
    lines = [x.strip() for x in f.read_text(errors="replace").splitlines() if x.strip()] if f.is_file() else []
    return f"; its console ends: {lines[-1][:200]}" if lines else ""


def check_runner(run_dir: Path, rc: int) -> bool:
    """Judge the kit runner's own log and exit status; return True when it reports
    violations.  Raises DrcUnjudged on a crashed or skipped rule table, a missing or double
    verdict, or an exit status that does not go with the verdict."""
    log = runner_log(run_dir)
    text = log.read_text(errors="replace")
    crashed = re.findall(r"^.*\|\s*ERROR\s*\|\s*(\S+) generated an exception", text, re.M)
    if crashed:
        raise DrcUnjudged(f"kit DRC: rule table {crashed[0]} crashed ({log})")
    skipped = re.findall(r"Error parsing '([^']*)'", text)
    if skipped:
        raise DrcUnjudged(f"kit DRC: the runner skipped the unreadable report {skipped[0]} ({log})")
    passed, failed = PASSED in text, FAILED in text
    if passed == failed:
        errs = re.findall(r"^.*\|\s*ERROR\s*\|\s*(.*\S)", text, re.M)
        last = f"; its last error: {errs[-1][:160]}" if errs else "; it logged no error line"
        raise DrcUnjudged(f"kit DRC: {'both verdicts' if passed else 'no verdict'} in the runner log {log} "
                          f"(runner exit {rc}{last}{console_tail(run_dir)})")
    if rc != (1 if failed else 0):
        raise DrcUnjudged(f"kit DRC: runner exit {rc} after the verdict "
                          f"'{FAILED if failed else PASSED}' ({log})")
    return failed


def check_table_logs(run_dir: Path, gds_stem: str, topcell: str, runs: list[str]) -> None:
    """Each run the kit runner was asked for left its log, ending with its deck's last line."""
    for run in runs:
        log = Path(run_dir) / f"{gds_stem}_{topcell}_{run}.log"
        if not log.is_file():
            raise DrcUnjudged(f"kit DRC: rule table {run} left no log {log}")
        if not completion_pattern(run).search(log.read_text(errors="replace")):
            raise DrcUnjudged(f"kit DRC: rule table {run} did not finish (no end line in {log})")


def read_run(run_dir: Path, gds_stem: str, topcell: str, rc: int, runs: list[str]) -> dict:
    """Violations per rule of a finished kit DRC run in `run_dir`, judged as described at the
    top of this module.  `runs`: table_runs() for the options of the run."""
    run_dir = Path(run_dir)
    failed = check_runner(run_dir, rc)
    check_table_logs(run_dir, gds_stem, topcell, runs)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise DrcUnjudged(f"kit DRC: no result database *.lyrdb in {run_dir}")
    viol: dict = {}
    for d in dbs:
        for k, v in count_lyrdb(d, topcell).items():
            viol[k] = viol.get(k, 0) + v
    if failed != bool(viol):
        raise DrcUnjudged(f"kit DRC: the runner log says {'violations' if failed else 'no violation'}, "
                          f"the reports in {run_dir} hold {sum(viol.values())}")
    return viol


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
    Raises DrcUnjudged when the run cannot be judged (read_run).
    """
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        old.unlink()
    cmd = [kit.kit_python(), str(kit.drc_runner()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", f"--mp={mp}"]
    if not density and not density_only and not antenna_only:
        cmd.append("--no_density")
    cmd += [f"--table={t}" for t in tables or []]      # no tables: the whole deck
    if density_only:
        cmd.append("--density_only")
    if antenna:
        cmd.append("--antenna")
    if antenna_only:
        cmd.append("--antenna_only")
    runs = table_runs(mp, tables, density, density_only, antenna, antenna_only)
    rc, _ = kit.run_tool(cmd, run_dir, run_dir / "run_drc.out", env=kit.spice_env())
    viol = read_run(run_dir, gds.stem, topcell, rc, runs)
    return DrcResult(gds, topcell, run_dir, viol, density or density_only, antenna or antenna_only)
