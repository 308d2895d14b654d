"""The field rules of DEVELOPERS.md that the code itself must show (issues 13 and 26): limits by
count, not by seconds; names of processes; what git hides; what CI installs; the project's own
words (a limit is the specification's; no file gives a session, helper process or reviewing party
as the one that did something).  (One thread per ngspice run: tests/test_kit.py; nothing skipped outside the unmet
list: tests/test_unmet.py.)"""
from __future__ import annotations

import io
import re
import tokenize
from pathlib import Path

import pytest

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


PROCESS_NAME = re.compile(r"(\d+(?:\.\d+)?\s?(?:um|nm|µm))\s+(CMOS|process|technology|node)\b", re.I)


def _project_texts() -> list[Path]:
    """The project's own text: code, tests, docs, the specification, the build and CI files.
    tests/fixtures/ holds tool output recorded as it was written (its logs name the scratch
    directories of the runs that wrote them) and is not the project's wording.  This file is
    scanned too: its planted lines are split into string pieces so that its own text carries none
    of the words its rules look for."""
    files = CODE + sorted((ROOT / "docs").rglob("*.md")) + sorted((ROOT / "spec").glob("*.yaml")) + \
        sorted((ROOT / "tests" / "cases").glob("*")) + sorted((ROOT / "tests" / "faults").glob("*")) + \
        [ROOT / n for n in ("README.md", "DEVELOPERS.md", "Makefile", "pytest.ini", ".ci/run")]
    return [f for f in files if f.is_file()]


def _hits(pattern: re.Pattern, files, root: Path = ROOT) -> list[str]:
    return [f"{f.relative_to(root)}:{i}: {line.strip()[:100]}"
            for f in files for i, line in enumerate(f.read_text().splitlines(), 1) if pattern.search(line)]


def _process_hits(files, root: Path = ROOT) -> list[str]:
    return [f"{f.relative_to(root)}:{i}: {line.strip()[:100]}"
            for f in files for i, line in enumerate(f.read_text().splitlines(), 1)
            if PROCESS_NAME.search(line) and "SG13G2" not in line]


def test_other_processes_unnamed():
    """A process that is not on this machine is never named, not by its feature size with a
    word like process, CMOS, technology or node either: the dissertation's process is "the
    dissertation's process".  Only a line that names SG13G2 may give a feature size so."""
    bad = _process_hits(_project_texts())
    assert not bad, "\n".join(bad)


# The word for the user's requirements document: the project says "the specification" and "the
# limit".
BRIEF_WORD = re.compile(r"\bbrief\b", re.I)

# Phrases that give a session, helper process or reviewing party as the one that did something,
# and build paths named after helper processes.  pytest's test session (scope="session", "the test session's shared build") and code
# identifiers named helper (def _helper, "layer helpers") are not among them.
ACTOR = re.compile(r"\b(this|previous|earlier|last|other)\s+sessions?\b"
                   r"|\bsessions?\s+(before|earlier)\b"
                   r"|\bhelper\s+sessions?\b|\ba\s+helper\b(?!\s+(function|method|class|module))"
                   r"|\bthe\s+review('s)?\b|\breview(er)?s?\s+(found|ran|measured|run)\b"
                   r"|\bindependent\s+review\b|\breviewers?\b"
                   r"|[/\\]helper[0-9A-Za-z_]*[/\\]", re.I)


def test_no_brief_word():
    """No project file uses the word for the user's requirements document: a limit is the
    specification's (issue 26)."""
    bad = _hits(BRIEF_WORD, _project_texts())
    assert not bad, "\n".join(bad)


def test_no_session_helper_or_reviewer_as_actor():
    """No project file gives a session, helper process or reviewing party as the one that did
    something, nor names a build path after helper processes: a doc says what was run, with
    its command and commit (issue 26)."""
    bad = _hits(ACTOR, _project_texts())
    assert not bad, "\n".join(bad)


# Planted lines, each split into string pieces so that this file's own text does not match.
@pytest.mark.parametrize("line, rule", [
    ("Cited against the thesis's 0.18 u" "m process.", "process"),
    ("a 65 nm" " CMOS reference", "process"),
    ("the 130nm" " technology of the paper", "process"),
    ("The Bri" "ef limit column.", "word"),
    ("as the bri" "ef asks", "word"),
    ("The previous" " session's characterisation found 0.49 dB.", "actor"),
    ("measured in this" " session", "actor"),
    ("History (earlier" " sessions)", "actor"),
    ("the" " review's 25-period run", "actor"),
    ("a" " helper ran the antenna deck", "actor"),
    ("dutile build --out build/hel" "per8/n6m4", "actor"),
    ("an independent rev" "iew found it", "actor"),
])
def test_word_rules_fail_on_a_planted_line(tmp_path, line, rule):
    """Each word rule fails on one planted line in a file among clean ones, and names only it."""
    clean = tmp_path / "clean.md"
    clean.write_text("Measured by `make` on 5a6c4e9 (IHP SG13G2, 130 nm SG13G2 process).\n"
                     "@pytest.fixture(scope=\"session\") gives the test session's shared build.\n"
                     "def _helper(): a helper function; the limit is the specification's.\n")
    planted = tmp_path / "planted.md"
    planted.write_text("first line\n" + line + "\n")
    check = {"process": lambda fs: _process_hits(fs, tmp_path),
             "word": lambda fs: _hits(BRIEF_WORD, fs, tmp_path),
             "actor": lambda fs: _hits(ACTOR, fs, tmp_path)}[rule]
    assert check([clean, planted]) == [f"planted.md:2: {line}"]
    assert check([clean]) == []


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
