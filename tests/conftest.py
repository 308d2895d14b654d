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
def build_n6(tmp_path_factory):
    """The test session's build root, laid out as `make` lays out build/: <root>/n6m4/array,
    <root>/n6m4/decoder, <root>/n6m4/balun and the balun stage's cache beside the size folder.
    Never the repository's own build/."""
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def array_n6(build_n6):
    """The default size's array, built once for every module that needs it (array sign-off,
    post-layout, tile): decoder place and route, GDS, kit DRC with the antenna deck, kit LVS,
    the enable-map check, Magic LEF read by OpenROAD, and the extracted simulation view
    (dutile.array.flow.run as the array build stage runs it), into <build_n6>/n6m4/array; its
    routed decoder is <build_n6>/n6m4/decoder (where the decoder stage puts it).  Returns (spec,
    out, result); tests edit copies, never these files."""
    from dutile.array import flow
    from dutile.params import make_spec
    spec = make_spec(6)
    out = build_n6 / spec.name / "array"
    out.mkdir(parents=True)
    r = flow.run(spec, out, extract=True)
    (build_n6 / spec.name / "decoder").symlink_to(out / "decoder", target_is_directory=True)
    return spec, out, r


# The balun the product builds for the default size: the balun stage's cache of `make` (the
# closed loop against the extracted array), committed verbatim.  The stage takes it only when its
# key is the one this tree computes (dutile.balun.flow.cache_key: the extracted array's
# admittance, the spiral models, the kit facts and the balun sources); otherwise it runs the loop
# itself and tests/test_postlayout.py test_ci_balun_is_the_committed_design fails.
BALUN_CASE = CASES / "balun_2p5G_n6m4_extracted.json"


@pytest.fixture(scope="session")
def product_balun(array_n6):
    """The product's balun stage (dutile.build STAGES "balun": closed loop or its cache, layout,
    kit DRC/LVS, geometry check, Magic extraction, 9-corner tables) run on the session's build
    root against the extracted array of array_n6.  Returns (root, stage info, cache key the
    stage computed)."""
    import json
    import shutil
    from dutile import build
    spec, aout, _ = array_n6
    root = aout.parent.parent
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


@pytest.fixture(scope="session")
def tile_runs(product_balun, array_n6):
    """The n6m4 tile through the characterisation benches (dutile.characterise.runner) on the
    balun the product builds (product_balun: its extracted view, as `make` uses it), at tt, ff
    and ss: the schematic array (tt: runner.SHORT_CODES with the CI Monte Carlo; ff, ss:
    CI_CODES) and the extracted array of array_n6 (CI_CODES), S22 at SP_CODES; the routed
    decoder's supply at each corner (characterise.stage.decoder_benches) added to both views'
    summaries (the spec row idd is the whole tile's).  All runs start together and share the
    cores.  Returns {"sch": results, "ext": results, "dec": decoder benches, "root": root}."""
    from concurrent.futures import ThreadPoolExecutor
    from dutile import kit
    from dutile.characterise import runner, stage
    root, _, _ = product_balun
    spec, aout, r = array_n6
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
