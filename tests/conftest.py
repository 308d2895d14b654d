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


@pytest.fixture(scope="session")
def array_n6(tmp_path_factory):
    """The default size's array, built once for every module that needs it (array sign-off,
    post-layout, tile): decoder place and route, GDS, kit DRC with the antenna deck, kit LVS,
    the enable-map check, Magic LEF read by OpenROAD, and the extracted simulation view
    (dutile.array.flow.run as the array build stage runs it).  Returns (spec, out, result);
    tests edit copies, never these files."""
    from dutile.array import flow
    from dutile.params import make_spec
    spec = make_spec(6)
    out = tmp_path_factory.mktemp(spec.name) / "array"
    return spec, out, flow.run(spec, out, extract=True)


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
