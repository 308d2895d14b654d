"""The kit module: corners, layer table, parallel PCell-library loads."""
import subprocess
import sys

import pytest

from dutile import kit
from tests.conftest import ROOT


def test_corner_sets_and_lib_lines():
    assert [c.name for c in kit.parse_corners("default")] == ["tt-typ-typ", "ff-bcs-bcs", "ss-wcs-wcs"]
    assert len(kit.parse_corners("full")) == 27
    assert kit.parse_corner("ss").lib_lines(mismatch=True).splitlines() == [
        ".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerCAP.lib cap_wcs_mismatch", ".lib cornerRES.lib res_wcs_mismatch"]
    with pytest.raises(ValueError):
        kit.parse_corner("tt-typ-hot")


def test_layers_from_kit_table():
    assert kit.layer("TopMetal2") == (134, 0)
    assert kit.layer("IND") == (27, 0) and kit.layer("IND", "pin") == (27, 2) and kit.layer("IND", "text") == (27, 25)


def test_parallel_pcell_library_loads():
    """The kit library writes <module>_pre.py into the temp dir while importing; kit.pcell_library
    gives each process its own, so 8 processes loading at once all succeed (they raced before)."""
    code = "from dutile import kit; ly = kit.new_layout(); kit.pcell(ly, 'nmos', w='1u', l='0.13u'); print('ok')"
    env = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", **{k: v for k, v in __import__("os").environ.items()
                                                               if k in ("PDK_ROOT", "HOME")}}
    ps = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           env=env) for _ in range(8)]
    outs = [p.communicate()[0].strip().splitlines()[-1:] for p in ps]
    assert all(o == ["ok"] for o in outs), outs


INVERTER_DECK = """* one inverter driven at 2.5 GHz for 20 ns (long enough to sample the run's threads)
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
VIN in 0 pulse(0 1.2 0 10p 10p 190p 400p)
XM1 out in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XM2 out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
C1 out 0 10f
.control
tran 1p 20n
.endc
.end
"""


def _max_threads(deck, run_dir):
    """Run kit.run_ngspice in a thread and sample the ngspice child's thread count."""
    import threading
    import time

    import psutil
    box = {}
    def run():
        try:
            box["log"] = kit.run_ngspice(deck, run_dir)
        except Exception as e:  # noqa: BLE001  re-raised in the test's thread
            box["error"] = e
    t = threading.Thread(target=run)
    t.start()
    seen = 0
    me = psutil.Process()
    while t.is_alive():
        for c in me.children(recursive=True):
            try:
                if c.name() == "ngspice":
                    seen = max(seen, c.num_threads())
            except psutil.NoSuchProcess:
                pass
        time.sleep(0.02)
    t.join()
    if "error" in box:
        raise box["error"]
    return seen, box["log"]


def test_ngspice_runs_one_thread(tmp_path, monkeypatch):
    """ngspice 45 ignores OMP_NUM_THREADS and runs 2 threads; every run directory's .spiceinit
    sets num_threads=1.  Measured on the running process; the same deck with the kit's plain
    .spiceinit (the planted fault: the line removed) runs more than one thread.  The OpenMP
    threads wait passively (OMP_WAIT_POLICY) and the deck is 20 ns: with the two CI cores shared
    with the CI chain's runs (tests/conftest.py) the 2-thread run of a 100 ns deck was still
    running after 27 minutes (6 CPU-minutes); the thread count does not depend on either."""
    monkeypatch.setenv("OMP_WAIT_POLICY", "PASSIVE")
    deck = tmp_path / "inv.sp"
    deck.write_text(INVERTER_DECK)
    n, log = _max_threads(deck, tmp_path)
    assert n == 1, n
    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    # the planted fault: the kit's .spiceinit alone (prepare_spice_rundir replaced for this run)
    import shutil
    orig = kit.prepare_spice_rundir
    try:
        def plain(run_dir):
            shutil.copy(kit.tech("ngspice", ".spiceinit"), run_dir / ".spiceinit")
            return run_dir
        kit.prepare_spice_rundir = plain
        n2, _ = _max_threads(deck, tmp_path)
    finally:
        kit.prepare_spice_rundir = orig
    assert n2 > 1, n2


def test_tool_interrupted_is_one_line_with_its_log(tmp_path):
    """No wall-clock limit: a tool that hangs is ended from outside (here: a SIGINT to this
    process while `sleep` runs) and reported in one line naming the tool and its log; the child
    does not survive."""
    import os
    import signal
    import threading

    import psutil
    me = psutil.Process()
    # the handler this test relies on, set here: under a parent that ignores SIGINT (nohup, a
    # background job of a non-interactive shell) Python installs none and the signal is lost
    saved = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        threading.Timer(1.0, lambda: os.kill(os.getpid(), signal.SIGINT)).start()
        with pytest.raises(kit.ToolInterrupted) as e:
            kit.run_tool(["sleep", "600"], tmp_path, tmp_path / "sleep.log")
    finally:
        signal.signal(signal.SIGINT, saved)
    msg = str(e.value)
    assert len(msg.splitlines()) == 1 and "sleep" in msg and str(tmp_path / "sleep.log") in msg
    assert not [c for c in me.children(recursive=True) if c.name() == "sleep"]
