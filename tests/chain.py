"""The CI chain of the default size: array -> the product's balun stage -> the DAC benches,
run as its own process (`python -m tests.chain ROOT`) beside the test session (tests/conftest.py
starts it at the first test that needs it).  A process of its own, so that no test's monkeypatch
of a product module (tests that patch dutile.kit or the bench constants for a planted fault) can
reach the chain's runs.  After each step it writes ROOT/<step>.pkl (written to a temporary name,
then renamed) and prints `done <step>`; a step that raises prints `error <step> <one line>` and
the process exits 1.  Steps: array_n6, product_balun, tile_runs.
"""
from __future__ import annotations

import os
import pickle
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
STEPS = ("array_n6", "product_balun", "tile_runs")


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
# The routed decoder's bench in CI: the bench's own codes but its last (63 31 1, without 48).
# Each code's supply window holds the decoder's change to the next code; in `make` on 9a46789
# the greatest supply was code 31's (31 -> 1) at tt, ff and ss (271.9 / 281.5 / 264.7 uA;
# code 48, the last, 211.1 / 218.2 / 205.6 uA), and 63 -> 31 -> 1 keeps that window as it is.
DEC_CODES = [63, 31, 1]


def _tile_runs(root: Path, arr, bal):
    """The n6m4 tile through the characterisation benches (dutile.characterise.runner) on the
    balun the product builds (its extracted view, as `make` uses it), at tt, ff and ss: the
    schematic array (tt: runner.SHORT_CODES with the CI Monte Carlo; ff, ss: CI_CODES) and the
    extracted array (CI_CODES), S22 at SP_CODES; the routed decoder's supply at each corner
    (characterise.stage.decoder_benches) added to both views' summaries (the spec row idd is
    the whole tile's).
    Returns {"sch": results, "ext": results, "dec": decoder benches, "root": root}."""
    from concurrent.futures import ThreadPoolExecutor
    from dutile import kit
    from dutile.characterise import runner, stage
    spec, aout, r = arr
    text = (aout / r["extracted_view"]).read_text()
    w = root / "ci_benches"
    tt, ff, ss = (kit.parse_corners(c)[0] for c in kit.CORNER_SETS["default"])
    # two runs at a time, two ngspice workers each (the longest first: the extracted corners and
    # the decoder benches, then the schematic): with the session's own tests beside them the two
    # cores stay busy without a dozen processes sharing them
    jobs = 2
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_ext = ex.submit(runner.characterise, spec, w / "ext", array_text=text, corners=[tt, ff, ss],
                          codes=CI_CODES, sp_codes=SP_CODES, mc_runs=0, jobs=jobs, build_root=root)
        f_dec = ex.submit(stage.decoder_benches, spec, w / "dec", root, [tt, ff, ss], DEC_CODES, jobs)
        f_tt = ex.submit(runner.characterise, spec, w / "sch_tt", corners=[tt], codes=runner.SHORT_CODES,
                         sp_codes=SP_CODES, mc_runs=MC_RUNS, mc_codes=MC_CODES, jobs=jobs, build_root=root)
        f_fs = ex.submit(runner.characterise, spec, w / "sch_fs", corners=[ff, ss], codes=CI_CODES,
                         sp_codes=SP_CODES, mc_runs=0, jobs=jobs, build_root=root)
        ext, sch, sfs, decs = f_ext.result(), f_tt.result(), f_fs.result(), f_dec.result()
    sch["corners"].update(sfs["corners"])
    sch["timing"] = {"tt": sch["timing"], "ff/ss": sfs["timing"]}
    for res in (sch, ext):
        stage.add_decoder_supply(res, decs)
    return {"sch": sch, "ext": ext, "dec": decs, "root": root}



def main(argv=None) -> int:
    root = Path((argv or sys.argv[1:])[0])
    # the report lines go to the session on the original stdout; everything else written to
    # stdout from here on (this process's prints, tools that inherit it) goes to the log
    proto = os.fdopen(os.dup(1), "w", buffering=1)
    os.dup2(2, 1)
    done = {}
    fns = {"array_n6": lambda: _build_array(root),
           "product_balun": lambda: _product_balun(root, done["array_n6"]),
           "tile_runs": lambda: _tile_runs(root, done["array_n6"], done["product_balun"])}
    for step in STEPS:
        try:
            done[step] = fns[step]()
        except BaseException as e:  # noqa: BLE001  reported as one line; the session fails the step
            line = (str(e).splitlines() or [""])[0] or type(e).__name__
            print(f"error {step} {type(e).__name__}: {line}", file=proto, flush=True)
            import traceback
            traceback.print_exc()
            return 1
        tmp = root / f".{step}.pkl.tmp-{os.getpid()}"
        tmp.write_bytes(pickle.dumps(done[step]))
        os.replace(tmp, root / f"{step}.pkl")
        print(f"done {step}", file=proto, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
