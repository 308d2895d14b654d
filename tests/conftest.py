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
# One chain, run in a background thread from the first test of a session that needs any of it:
# array -> balun stage -> DAC benches.  The tests that need none of it run meanwhile (the chain's
# tools and the foreground tests share the cores), and the modules that read it run last
# (pytest_collection_modifyitems), in the order of the chain.  A step that raises fails every
# test that reads it or a later step, with its own error.
_CHAIN_STEPS = ("array_n6", "product_balun", "tile_runs")


def _build_array(root: Path):
    """The default size's array (dutile.array.flow.run as the array build stage runs it: decoder
    place and route, GDS, kit DRC with the antenna deck, kit LVS, the enable-map check, Magic
    LEF read by OpenROAD, the extracted simulation view) into <root>/n6m4/array; its routed
    decoder is <root>/n6m4/decoder (where the decoder stage puts it)."""
    from dutile.array import flow
    from dutile.params import make_spec
    spec = make_spec(6)
    out = root / spec.name / "array"
    out.mkdir(parents=True)
    r = flow.run(spec, out, extract=True)
    (root / spec.name / "decoder").symlink_to(out / "decoder", target_is_directory=True)
    return spec, out, r


# The balun the product builds for the default size: the balun stage's cache of `make` (the
# closed loop against the extracted array), committed verbatim.  The stage takes it only when its
# key is the one this tree computes (dutile.balun.flow.cache_key: the extracted array's
# admittance, the spiral models, the kit facts and the balun sources); otherwise it runs the loop
# itself and tests/test_postlayout.py test_ci_balun_is_the_committed_design fails.
BALUN_CASE = CASES / "balun_2p5G_n6m4_extracted.json"


def _product_balun(root: Path, arr):
    """The product's balun stage (dutile.build STAGES "balun": closed loop or its cache, layout,
    kit DRC/LVS, geometry check, Magic extraction, 9-corner tables) on the build root, against
    the extracted array.  Returns (root, stage info, the cache key the stage computed)."""
    import json
    import shutil
    from dutile import build
    spec = arr[0]
    shutil.copy(BALUN_CASE, root / f"balun_cache_{spec.flo / 1e9:g}G_{spec.rload:g}ohm.json")
    info = build.run_stage("balun", dict(build.STAGES)["balun"], spec, root / spec.name)
    key = json.loads((root / spec.name / "balun" / "balun.json").read_text())["key"]
    return root, info, key


# ---- the DAC benches of CI: both views at every corner of the default set -------------------
# Codes of the CI benches at ff and ss (both views) and of the extracted view at tt: each binary
# cell alone (1, 2), one unary cell alone (4), mid and full scale (32, 63).  The schematic at tt
# runs the specification's short code list (runner.SHORT_CODES) and the CI Monte Carlo.
CI_CODES = [1, 2, 4, 32, 63]
# The CI Monte Carlo codes (issue 23): 0, 1, the binary carry 3 -> 4 (the first unary cell turns
# on), the MSB step 31 -> 32, mid and full scale: INL, DNL (step errors between the characterised
# codes; 3 -> 4 and 31 -> 32 are unit steps) and AM-PM can all fail on them.
MC_CODES = [0, 1, 3, 4, 31, 32, 63]
MC_RUNS = 2          # as before issue 23 (issue 25 restores 3 runs within the CI hour)
SP_CODES = [63]


def _tile_runs(root: Path, arr, bal):
    """The n6m4 tile through the characterisation benches (dutile.characterise.runner) on the
    balun the product builds (its extracted view, as `make` uses it), at tt, ff and ss: the
    schematic array (tt: runner.SHORT_CODES with the CI Monte Carlo; ff, ss: CI_CODES) and the
    extracted array (CI_CODES), S22 at SP_CODES; the routed decoder's supply at each corner
    (characterise.stage.decoder_benches) added to both views' summaries (the spec row idd is
    the whole tile's).  All runs start together and share the cores.
    Returns {"sch": results, "ext": results, "dec": decoder benches, "root": root}."""
    from concurrent.futures import ThreadPoolExecutor
    from dutile import kit
    from dutile.characterise import runner, stage
    spec, aout, r = arr
    text = (aout / r["extracted_view"]).read_text()
    w = root / "ci_benches"
    tt, ff, ss = (kit.parse_corners(c)[0] for c in kit.CORNER_SETS["default"])
    jobs = 2
    with ThreadPoolExecutor(max_workers=4) as ex:
        f_ext = ex.submit(runner.characterise, spec, w / "ext", array_text=text, corners=[tt, ff, ss],
                          codes=CI_CODES, sp_codes=SP_CODES, mc_runs=0, jobs=jobs, build_root=root)
        f_tt = ex.submit(runner.characterise, spec, w / "sch_tt", corners=[tt], codes=runner.SHORT_CODES,
                         sp_codes=SP_CODES, mc_runs=MC_RUNS, mc_codes=MC_CODES, jobs=jobs, build_root=root)
        f_fs = ex.submit(runner.characterise, spec, w / "sch_fs", corners=[ff, ss], codes=CI_CODES,
                         sp_codes=SP_CODES, mc_runs=0, jobs=jobs, build_root=root)
        f_dec = ex.submit(stage.decoder_benches, spec, w / "dec", root, [tt, ff, ss])
        ext, sch, sfs, decs = f_ext.result(), f_tt.result(), f_fs.result(), f_dec.result()
    sch["corners"].update(sfs["corners"])
    sch["timing"] = {"tt": sch["timing"], "ff/ss": sfs["timing"]}
    for res in (sch, ext):
        stage.add_decoder_supply(res, decs)
    return {"sch": sch, "ext": ext, "dec": decs, "root": root}


class _Chain:
    """The session's chain array -> balun -> benches in one daemon thread; each step's result
    (or its error) in a Future read by the fixture of the same name."""

    def __init__(self):
        import concurrent.futures as cf
        self.futures = {k: cf.Future() for k in _CHAIN_STEPS}
        self.started = False

    def start(self, root: Path) -> None:
        import threading
        if not self.started:
            self.started = True
            threading.Thread(target=self._run, args=(root,), daemon=True, name="dutile-ci-chain").start()

    def _run(self, root: Path) -> None:
        done = {}
        try:
            done["array_n6"] = _build_array(root)
            self.futures["array_n6"].set_result(done["array_n6"])
            done["product_balun"] = _product_balun(root, done["array_n6"])
            self.futures["product_balun"].set_result(done["product_balun"])
            done["tile_runs"] = _tile_runs(root, done["array_n6"], done["product_balun"])
            self.futures["tile_runs"].set_result(done["tile_runs"])
        except BaseException as e:  # noqa: BLE001  every later step fails with this error
            for k in _CHAIN_STEPS:
                if k not in done:
                    self.futures[k].set_exception(e)


_CHAIN = _Chain()


def _chain_rank(item) -> int:
    """0: needs nothing of the chain; 1 + the index of the last chain step it reads."""
    names = set(getattr(item, "fixturenames", ()))
    return max([1 + i for i, k in enumerate(_CHAIN_STEPS) if k in names], default=0)


def pytest_collection_modifyitems(session, config, items):
    """Modules that read the chain run after those that do not, in the chain's order (a module
    keeps its tests together and in their order)."""
    rank: dict = {}
    for it in items:
        m = it.nodeid.split("::")[0]
        rank[m] = max(rank.get(m, 0), _chain_rank(it))
    first = {}
    for i, it in enumerate(items):
        first.setdefault(it.nodeid.split("::")[0], i)
    items.sort(key=lambda it: (rank[it.nodeid.split("::")[0]], first[it.nodeid.split("::")[0]]))


@pytest.fixture(scope="session", autouse=True)
def _chain_start(request, tmp_path_factory):
    """Start the chain at the first test of a session in which any test reads it."""
    if any(_chain_rank(it) for it in request.session.items):
        _CHAIN.start(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="session")
def array_n6():
    """The default size's array of the session (_build_array), shared by every module that needs
    it (array sign-off, post-layout, tile).  Returns (spec, out, result); tests edit copies,
    never these files."""
    return _CHAIN.futures["array_n6"].result()


@pytest.fixture(scope="session")
def product_balun(array_n6):
    """The product's balun stage on the session's build root (_product_balun): (root, stage
    info, cache key)."""
    return _CHAIN.futures["product_balun"].result()


@pytest.fixture(scope="session")
def tile_runs(product_balun):
    """The CI DAC benches of the session (_tile_runs): {"sch", "ext", "dec", "root"}."""
    return _CHAIN.futures["tile_runs"].result()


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
