import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_dutile(*args, env=None, cwd=None):
    e = dict(os.environ)
    e["PYTHONPATH"] = str(ROOT) + os.pathsep + e.get("PYTHONPATH", "")
    if env:
        e.update(env)
    return subprocess.run([sys.executable, "-m", "dutile", *args], capture_output=True, text=True,
                          env=e, cwd=cwd or ROOT)


@pytest.fixture
def dutile():
    return run_dutile


# ---- the session's build of the default size (array, the product's balun, the DAC benches) ----
# tests/chain.py runs array -> balun stage -> DAC benches in a process of its own, started at the
# first test of a session that needs any of it.  The tests that need none of it run meanwhile (the
# chain's tools and the foreground tests share the cores), and the modules that read it run last
# (pytest_collection_modifyitems), in the order of the chain.  A step that fails fails every test
# that reads it or a later step, with the step's one-line error.
from tests.chain import BALUN_CASE, CI_CODES, DEC_CODES, MC_CODES, MC_RUNS, SP_CODES, STEPS as _CHAIN_STEPS  # noqa: E402,F401


class _Chain:
    """The chain's process and what it has reported (`done <step>` / `error <step> <line>`)."""

    def __init__(self):
        self.proc = None
        self.root = None
        self.lines: list[str] = []

    def start(self, root: Path) -> None:
        if self.proc is None:
            self.root = Path(root)
            env = dict(os.environ)
            env["PYTHONPATH"] = str(ROOT) + os.pathsep + env.get("PYTHONPATH", "")
            log = open(self.root / "chain.log", "w")
            self.proc = subprocess.Popen([sys.executable, "-m", "tests.chain", str(self.root)], cwd=ROOT,
                                         env=env, stdout=subprocess.PIPE, stderr=log, text=True)

    def result(self, step: str):
        """The step's result, once the chain has reported it; RuntimeError (one line) when the
        chain reported an error at this step or before it, or ended without reporting it."""
        import pickle
        if self.proc is None:
            raise RuntimeError(f"CI chain: not started (step {step})")
        while not any(l == f"done {step}" or l.startswith("error ") for l in self.lines):
            line = self.proc.stdout.readline()
            if not line:
                rc = self.proc.wait()
                raise RuntimeError(f"CI chain: ended (exit {rc}) without step {step} "
                                   f"(log {self.root / 'chain.log'})")
            self.lines.append(line.strip())
        err = next((l for l in self.lines if l.startswith("error ")), None)
        if err is not None and f"done {step}" not in self.lines:
            raise RuntimeError(f"CI chain: {err} (log {self.root / 'chain.log'})")
        return pickle.loads((self.root / f"{step}.pkl").read_bytes())

    def stop(self) -> None:
        if self.proc is not None and self.proc.poll() is None:
            self.proc.terminate()
            self.proc.wait()


_CHAIN = _Chain()


def _chain_rank(item) -> int:
    """0: needs nothing of the chain; 1 + the index of the last chain step it reads."""
    names = set(getattr(item, "fixturenames", ()))
    return max([1 + i for i, k in enumerate(_CHAIN_STEPS) if k in names], default=0)


def pytest_collection_modifyitems(session, config, items):
    """Modules that read the chain run after those that do not, in the chain's order (a module
    keeps its tests together and in their order)."""
    rank: dict = {}
    first: dict = {}
    for i, it in enumerate(items):
        m = it.nodeid.split("::")[0]
        rank[m] = max(rank.get(m, 0), _chain_rank(it))
        first.setdefault(m, i)
    items.sort(key=lambda it: (rank[it.nodeid.split("::")[0]], first[it.nodeid.split("::")[0]]))


@pytest.fixture(scope="session", autouse=True)
def _chain_start(request, tmp_path_factory):
    """Start the chain at the first test of a session in which any test reads it; end it with
    the session (a session stopped early does not leave it running)."""
    if any(_chain_rank(it) for it in request.session.items):
        _CHAIN.start(tmp_path_factory.mktemp("build"))
    yield
    _CHAIN.stop()


@pytest.fixture(scope="session")
def array_n6():
    """The default size's array of the session (tests/chain.py _build_array), shared by every
    module that needs it (array sign-off, post-layout, tile).  Returns (spec, out, result);
    tests edit copies, never these files."""
    return _CHAIN.result("array_n6")


@pytest.fixture(scope="session")
def product_balun(array_n6):
    """The product's balun stage on the session's build root (tests/chain.py _product_balun):
    (root, stage info, cache key)."""
    return _CHAIN.result("product_balun")


@pytest.fixture(scope="session")
def tile_runs(product_balun):
    """The CI DAC benches of the session (tests/chain.py _tile_runs): {"sch", "ext", "dec", "root"}."""
    return _CHAIN.result("tile_runs")


# ---- CI summary (issue 8): checks run, planted faults caught, total time ---------------------
import re as _re
import time as _time

_T0 = _time.time()
_FAULT = _re.compile(r"planted|catches|_fails$", _re.I)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    tr = terminalreporter
    reps = [r for k in ("passed", "failed", "error") for r in tr.stats.get(k, []) if r.when == "call"]
    faults = [r for r in reps if _FAULT.search(r.nodeid.split("::")[-1])]
    caught = [r for r in faults if r.passed]
    tr.write_sep("=", "Dutile CI summary")
    tr.write_line(f"checks run: {len(reps)} (ngspice benches, kit DRC/LVS, spec checks)")
    tr.write_line(f"planted faults: {len(faults)} planted, {len(caught)} caught"
                  + ("" if len(caught) == len(faults) else
                     "; NOT caught: " + ", ".join(r.nodeid for r in faults if not r.passed)))
    for r in faults:
        tr.write_line(f"  {'caught' if r.passed else 'MISSED'}  {r.nodeid}")
    n_pass = len(tr.stats.get("passed", []))
    n_fail = len(tr.stats.get("failed", [])) + len(tr.stats.get("error", []))
    tr.write_line(f"total time: {_time.time() - _T0:.0f} s")
    n_x = len(tr.stats.get("xfailed", []))
    tr.write_line(f"{n_pass} passed, {n_fail} failed, {n_x} expected failures (rows of the unmet "
                  f"list, printed below)")
