"""The field rules of DEVELOPERS.md that the code itself must show (issue 13): limits by count,
not by seconds; names of processes; what git hides; what CI installs.  (One thread per ngspice
run: tests/test_kit.py; nothing skipped outside the unmet list: tests/test_unmet.py.)"""
from __future__ import annotations

import io
import re
import tokenize
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODE = sorted((ROOT / "dutile").rglob("*.py")) + sorted((ROOT / "tests").rglob("*.py"))


def _tokens(path: Path):
    return [t for t in tokenize.generate_tokens(io.StringIO(path.read_text()).readline)
            if t.type not in (tokenize.COMMENT, tokenize.NL, tokenize.NEWLINE)]


def test_no_wall_clock_limit():
    """No `timeout=` argument and no `while True` in the code: a correct run is never failed
    by time, and every loop is bounded by a count (tools are run by kit.run_tool)."""
    found = []
    for f in CODE:
        toks = _tokens(f)
        for a, b in zip(toks, toks[1:]):
            if a.type == tokenize.NAME and a.string == "timeout" and b.string == "=":
                found.append(f"{f.relative_to(ROOT)}:{a.start[0]}: timeout=")
            if a.string == "while" and b.string == "True":
                found.append(f"{f.relative_to(ROOT)}:{a.start[0]}: while True")
    assert not found, "\n".join(found)


def test_tools_run_through_the_kit_runner():
    """External tools go through kit.run_tool (streamed log, interruption reported with it):
    no subprocess call in dutile/ outside kit.py."""
    bad = [f"{f.relative_to(ROOT)}" for f in (ROOT / "dutile").rglob("*.py")
           if f.name != "kit.py" and re.search(r"\bsubprocess\.(run|Popen|call|check_\w+)\(", f.read_text())]
    assert not bad, bad


PROCESS_NAME = re.compile(r"(\d+(?:\.\d+)?\s?(?:um|nm|µm))\s+(CMOS|process|technology|node)\b")


def test_other_processes_unnamed():
    """A process that is not on this machine is named only as the thesis's process, never by
    its foundry's name."""
    texts = CODE + sorted((ROOT / "docs").rglob("*.md")) + [ROOT / "README.md", ROOT / "DEVELOPERS.md"]
    bad = []
    for f in texts:
        for i, line in enumerate(f.read_text().splitlines(), 1):
            for m in PROCESS_NAME.finditer(line):
                if "thesis's" not in line[max(0, m.start() - 20):m.start()] and "SG13G2" not in line:
                    bad.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()[:100]}")
    assert not bad, "\n".join(bad)


def test_gitignore_hides_build_products():
    gi = (ROOT / ".gitignore").read_text().split()
    for pat in ("build/", "*.spef", "*.def", "*.log", "*.gds", "*.raw"):
        assert pat in gi, pat


def test_ci_installs_what_it_uses():
    """apt packages after apt-get update, before the venv and the tests; `patch` among them
    (the planted faults are patches, tests/faults.py)."""
    run = "\n".join(l for l in (ROOT / ".ci" / "run").read_text().splitlines()
                    if not l.lstrip().startswith("#"))
    assert "apt-get update" in run and re.search(r"apt-get install -y", run)
    assert run.index("apt-get update") < run.index("apt-get install") < run.index("make venv") \
        < run.index("make test")
    assert re.search(r"apt-get install -y[^\n]*\bpatch\b", run)


def test_reference_documents_cited_by_title():
    """No project file names a reference document's file (../shared/refs/INDEX.md, column
    `file`): they are cited by title and section."""
    index = ROOT.parent / "shared" / "refs" / "INDEX.md"
    files = re.findall(r"^\|[^|]+\|\s*([^|\s]+\.txt)\s*\|", index.read_text(), re.M)
    assert files, f"{index}: no reference file names found"
    texts = CODE + sorted((ROOT / "docs").rglob("*.md")) + sorted((ROOT / "spec").glob("*.yaml")) + \
        [ROOT / "README.md", ROOT / "DEVELOPERS.md"]
    pat = re.compile("|".join(re.escape(f) for f in files) + r"|\b[0-9]{3}_[0-9a-f]{16}\.txt\b")
    bad = [f"{f.relative_to(ROOT)}:{i}" for f in texts for i, line in enumerate(f.read_text().splitlines(), 1)
           if pat.search(line) and f.name != "test_field_rules.py"]
    assert not bad, bad
