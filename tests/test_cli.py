"""Every bad input is one line on stderr and exit status 2; a failed stage leaves no partial output."""
import json
import re
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import psutil
import pytest

from dutile import build as buildmod
from dutile import params
from dutile.params import make_spec
from tests.conftest import ROOT


BAD = [
    (["--bits", "3"], "--bits 3 is outside 4..8"),
    (["--bits", "9"], "--bits 9 is outside 4..8"),
    (["--bits", "six"], "is not an integer"),
    (["--bits", "6", "--msb", "7"], "--msb 7 is outside 1..6"),
    (["--bits", "6", "--msb", "0"], "--msb 0 is outside 1..6"),
    (["--bits", "6", "--msb", "1"], "unary matrix needs at least 2 MSBs"),
    (["--bits", "6", "--iunit", "1"], "--iunit 1 A is outside"),
    (["--bits", "6", "--iunit", "0.1u"], "is outside 1 uA..500 uA"),
    (["--bits", "8", "--iunit", "100u"], "exceeds"),
    (["--bits", "6", "--flo", "0"], "--flo 0 Hz is outside 500 MHz..6 GHz"),
    (["--bits", "6", "--flo", "-2.5G"], "--flo -2.5 GHz is outside 500 MHz..6 GHz"),
    (["--bits", "6", "--flo", "-2.5e9"], "--flo -2.5 GHz is outside 500 MHz..6 GHz"),
    (["--bits", "6", "--fl", "-2.5G"], "--flo -2.5 GHz is outside 500 MHz..6 GHz"),
    (["--bits", "6", "--flo=-2.5G"], "--flo -2.5 GHz is outside 500 MHz..6 GHz"),
    (["--bits", "6", "--flo", "1e999"], "--flo: '1e999' is too large"),
    (["--bits", "6", "--iunit", "-70u"], "--iunit -70 uA is outside 1 uA..500 uA"),
    (["--bits", "-3"], "--bits -3 is outside 4..8"),
    (["--bits", "6", "--msb", "-1"], "--msb -1 is outside 1..6"),
    (["--bits", "6", "--flo", "100G"], "--flo 100 GHz is outside"),
    (["--bits", "6", "--rload", "0"], "--rload 0 ohm is outside"),
    (["--bits", "6", "--rload", "1meg"], "--rload 1e+06 ohm is outside 10..200 ohm"),
    (["--bits", "6", "--rload", "-50"], "--rload -50 ohm is outside 10..200 ohm"),
    (["--bits", "6", "--corners", "tt,xx"], "unknown corner 'xx'"),
    (["--bits", "6", "--corners", "tt-typ-hot"], "unknown corner"),
]


@pytest.mark.parametrize("args,msg", BAD)
def test_bad_input_one_line(dutile, args, msg, tmp_path):
    r = dutile("build", *args, "--out", str(tmp_path / "out"))
    assert r.returncode == 2
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("dutile: error: ") and msg in lines[0], lines[0]
    assert not (tmp_path / "out").exists()


def test_missing_kit_one_line(dutile, tmp_path):
    r = dutile("hand", "--bits", "6", env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert r.returncode == 2
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "kit ihp-sg13g2 not found" in lines[0], r.stderr


def test_unknown_stage(dutile, tmp_path):
    r = dutile("build", "--bits", "6", "--stage", "nosuch", "--out", str(tmp_path / "o"))
    assert r.returncode == 2 and "unknown stage nosuch" in r.stderr


def test_defaults_per_n():
    for n, m in {4: 2, 5: 3, 6: 4, 7: 4, 8: 5}.items():
        s = make_spec(n)
        assert s.msb == m
        assert abs(s.ifs - params.IFS_TARGET) / params.IFS_TARGET < 0.01   # the design full scale
        r, c = s.matrix_shape()
        assert r * c == 2 ** m and s.n_unary == r * c - 1


def test_failed_stage_leaves_previous_outputs(tmp_path, monkeypatch):
    """A stage that fails half-way leaves the previous outputs untouched and no partial ones."""
    spec = make_spec(6)
    root = tmp_path / "n6"

    def good(spec, out):
        (out / "view.sp").write_text("good\n")
        return {}

    def bad(spec, out):
        (out / "view.sp").write_text("half-written")
        raise RuntimeError("simulated tool failure")

    monkeypatch.setattr(buildmod, "STAGES", [("cell", good)])
    buildmod.build(spec, root)
    assert (root / "cell" / "view.sp").read_text() == "good\n"
    monkeypatch.setattr(buildmod, "STAGES", [("cell", bad)])
    with pytest.raises(RuntimeError):
        buildmod.build(spec, root)
    assert (root / "cell" / "view.sp").read_text() == "good\n"
    assert sorted(p.name for p in root.iterdir() if p.name.startswith(".")) == []
    assert json.loads((root / "cell" / "stage.json").read_text())["seconds"] >= 0


def _one_error_line(r) -> str:
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("dutile: error: "), lines[0]
    return lines[0]


def test_negative_value_hand_one_line(dutile):
    r = dutile("hand", "--bits", "6", "--iunit", "-70u")
    assert r.returncode == 2
    assert "--iunit -70 uA is outside 1 uA..500 uA" in _one_error_line(r)


# ---- an output folder that cannot be written: one line naming it, exit 2, before any stage ----
def _env(**kw):
    e = dict(os.environ)
    e["PYTHONPATH"] = str(ROOT) + os.pathsep + e.get("PYTHONPATH", "")
    e.update(kw)
    return e


def _unprivileged() -> list[str]:
    """Prefix running a command without the root privilege of writing anywhere: as root, the
    same uid with every capability dropped (CAP_DAC_OVERRIDE gone, so mode bits hold: the
    project venv under /root stays readable to its owner)."""
    if os.geteuid() != 0:
        return []
    setpriv = shutil.which("setpriv")
    assert setpriv, "setpriv (util-linux) is needed to drop root's capabilities for this test"
    return [setpriv, "--inh-caps=-all", "--bounding-set=-all"]


@pytest.mark.parametrize("case", ["under-file", "under-proc", "is-file", "ro-0555", "under-ro-0555"])
def test_unwritable_out_one_line(tmp_path, case):
    prefix = []
    if case == "under-file":
        (tmp_path / "afile").write_text("x\n")
        out = tmp_path / "afile" / "out"
    elif case == "under-proc":
        out = Path("/proc/dutile-no-such/out")
    elif case == "is-file":
        out = tmp_path / "afile"
        out.write_text("x\n")
    else:
        ro = tmp_path / "ro"
        ro.mkdir()
        ro.chmod(0o555)
        out = ro if case == "ro-0555" else ro / "sub"
        prefix = _unprivileged()
    cmd = prefix + [sys.executable, "-m", "dutile", "build", "--bits", "6", "--stage", "hand,unitcell",
                    "--out", str(out)]
    r = subprocess.run(cmd, capture_output=True, text=True, env=_env(), cwd=ROOT)
    assert r.returncode == 2, r.stdout + r.stderr
    line = _one_error_line(r)
    assert str(out) in line and ("not writable" in line or "cannot create" in line or "not a folder" in line), line
    assert "stage" not in r.stdout, r.stdout            # no stage ran
    if case.endswith("0555"):
        assert list((tmp_path / "ro").iterdir()) == []


# ---- the specification table as the CLI prints it: one limit per row, the specification's ------
def test_spec_prints_one_limit_column(dutile):
    from dutile import spec as spectab
    r = dutile("spec")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.strip().splitlines()
    assert lines[0] == "| Figure | Unit | Limit | Condition |", lines[0]
    rows = spectab.load()
    assert len(lines) == len(rows) + 2
    for r_, line in zip(rows, lines[2:]):
        cells = [c.strip() for c in line.split("|")[1:-1]]
        assert cells[:3] == [r_["figure"], r_["unit"], f"{'>=' if r_['sense'] == 'min' else '<='} {r_['limit']:g}"]


@pytest.mark.parametrize("cmd", [[], ["spec"], ["spec-check"], ["hand"]])
def test_help_speaks_of_the_specification(dutile, cmd):
    r = dutile(*cmd, "--help")
    assert r.returncode == 0, r.stderr
    assert "project limit" not in r.stdout.lower(), r.stdout      # the word itself: test_field_rules
    if cmd in ([], ["spec-check"]):
        assert "specification table" in r.stdout, r.stdout


# ---- a malformed results file: one line naming it, exit 2 (exit 1 is a spec FAIL) ----------------
BAD_RESULTS = [
    ("r.json", '{"figures": {', "is not valid JSON"),
    ("r.yaml", "figures:\n  inl: [1\n", "is not valid YAML"),
    ("r.yaml", "- 1\n- 2\n", "has no 'figures' mapping"),
    ("r.json", "[]", "has no 'figures' mapping"),
    ("r.yaml", "version: 1\n", "has no 'figures' mapping"),
    ("r.yaml", "", "has no 'figures' mapping"),
    ("r.json", '{"figures": [1, 2]}', "'figures' is a list, not a mapping"),
    ("r.yaml", "figures:\n  inl: 0.3\n", "figure inl is 0.3, not a mapping"),
    ("r.yaml", "figures:\n  inl:\n    corners: [0.1, 0.2]\n", "figure inl: 'corners' is [0.1, 0.2], not a mapping"),
    ("r.yaml", "figures:\n  inl:\n    corners: {tt-typ-typ: high}\n", "corner tt-typ-typ is 'high', not a number"),
    ("r.json", '{"figures": {"inl": {"corners": {"tt-typ-typ": null}}}}', "corner tt-typ-typ is None, not a number"),
    ("r.json", '{"figures": {"inl": {"corners": {"tt-typ-typ": true}}}}', "is True, not a number"),
    ("r.json", '{"figures": {"inl": {"corners": {"tt-typ-typ": NaN}}}}', "is nan, not a number"),
    ("r.yaml", "figures:\n  inl:\n    corners: {tt-typ-typ: 0.2}\n    mc: {n: 60, mean: 0.2, sigma: 0.05}\n",
     "figure inl: 'mc' has no 'worst'"),
    ("r.yaml", "figures:\n  inl:\n    mc: {n: 60, worst: much}\n", "mc worst is 'much', not a number"),
    ("r.yaml", "figures:\n  inl:\n    mc: 0.5\n", "'mc' is 0.5, not a mapping"),
    # the Monte Carlo block needs n, mean, sigma and worst (both terms of its rule are judged)
    ("r.yaml", "figures:\n  inl:\n    mc: {n: 60, sigma: 0.05, worst: 0.3}\n", "figure inl: 'mc' has no 'mean'"),
    ("r.yaml", "figures:\n  inl:\n    mc: {n: 60, mean: 0.2, worst: 0.3}\n", "figure inl: 'mc' has no 'sigma' (60 runs)"),
    ("r.yaml", "figures:\n  inl:\n    mc: {mean: 0.2, sigma: 0.05, worst: 0.3}\n", "figure inl: 'mc' has no 'n'"),
    ("r.yaml", "figures:\n  inl:\n    mc: {n: many, mean: 0.2, sigma: 0.05, worst: 0.3}\n", "mc n is 'many', not a number"),
    ("r.yaml", "figures:\n  inl:\n    mc: {n: 2.5, mean: 0.2, sigma: 0.05, worst: 0.3}\n", "mc n is 2.5, not a count of runs"),
    ("r.yaml", "figures:\n  inl:\n    mc: {n: 60, mean: 0.2, sigma: -0.05, worst: 0.3}\n", "mc sigma is -0.05, negative"),
    ("r.yaml", "figures:\n  inl:\n    mc: {n: 60, mean: .nan, sigma: 0.05, worst: 0.3}\n", "mc mean is nan, not a number"),
]


@pytest.mark.parametrize("name,text,msg", BAD_RESULTS)
def test_spec_check_bad_results_one_line(dutile, tmp_path, name, text, msg):
    p = tmp_path / name
    p.write_text(text)
    r = dutile("spec-check", str(p))
    assert r.returncode == 2, r.stdout + r.stderr
    line = _one_error_line(r)
    assert str(p) in line and msg in line, line
    assert r.stdout == ""


@pytest.mark.parametrize("case", ["missing", "folder", "binary"])
def test_spec_check_unreadable_results_one_line(dutile, tmp_path, case):
    p = tmp_path / "r.yaml"
    if case == "folder":
        p.mkdir()
    elif case == "binary":
        p.write_bytes(b"\xff\xfe\x00figures")
    r = dutile("spec-check", str(p))
    assert r.returncode == 2, r.stdout + r.stderr
    line = _one_error_line(r)
    assert str(p) in line and {"missing": "not found", "folder": "is a folder", "binary": "not text"}[case] in line, line


# ---- stage folders: final paths in their JSON, ordinary mode, stale folders cleared -------------
def test_stage_json_names_final_paths(tmp_path, monkeypatch):
    """Paths a stage records while it runs in `.<stage>.tmp-*` name `<stage>` once it is in place."""
    monkeypatch.chdir(tmp_path)
    root = tmp_path / "n6"

    def stage(spec, out):
        (out / "cell.gds").write_text("gds\n")
        (out / "cells.json").write_text(json.dumps({
            "gds": str(out / "cell.gds"), "abs": str(out.resolve() / "cell.gds"),
            "rel": os.path.relpath(out / "cell.gds"), "runs": [str(out / "sim" / "a.log")]}))
        (out / "cell.md").write_text(f"LVS: match (run dir {out / 'lvs'})\n")
        return {"gds": out / "cell.gds", "dir": str(out), "n": 3}

    monkeypatch.setattr(buildmod, "STAGES", [("cell", stage)])
    res = buildmod.build(make_spec(6), root)
    final = root / "cell"
    for f in list(final.glob("*.json")) + list(final.glob("*.md")):
        assert ".cell.tmp-" not in f.read_text(), f
    assert (final / "cell.md").read_text() == f"LVS: match (run dir {final / 'lvs'})\n"
    cells = json.loads((final / "cells.json").read_text())
    assert Path(cells["gds"]) == final / "cell.gds" and Path(cells["abs"]) == (final / "cell.gds").resolve()
    assert Path(cells["rel"]).resolve() == (final / "cell.gds").resolve()
    assert cells["runs"] == [str(final / "sim" / "a.log")]
    info = json.loads((final / "stage.json").read_text())
    assert info["gds"] == str(final / "cell.gds") and info["dir"] == str(final) and info["n"] == 3
    assert res["cell"]["gds"] == final / "cell.gds"
    assert [p.name for p in root.iterdir() if p.name.startswith(".")] == []


@pytest.mark.parametrize("umask,mode", [(0o022, 0o755), (0o027, 0o750)])
def test_stage_folder_mode(tmp_path, monkeypatch, umask, mode):
    monkeypatch.setattr(buildmod, "STAGES", [("cell", lambda spec, out: {})])
    saved = os.umask(umask)
    try:
        buildmod.build(make_spec(6), tmp_path / "n6")
    finally:
        os.umask(saved)
    assert (tmp_path / "n6" / "cell").stat().st_mode & 0o777 == mode


def test_hand_stage_final_paths_and_mode(tmp_path):
    """The real `hand` stage through the CLI (umask 022): folder 0755, no tmp path in its JSON."""
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "dutile", "build", "--bits", "6", "--stage", "hand", "--out", str(out)],
                       capture_output=True, text=True, env=_env(), cwd=ROOT, umask=0o022)
    assert r.returncode == 0, r.stderr
    assert (out / "hand").stat().st_mode & 0o777 == 0o755
    jsons = list((out / "hand").glob("*.json"))
    assert {p.name for p in jsons} >= {"stage.json", "hand.json"}
    for f in jsons:
        assert ".hand.tmp-" not in f.read_text(), f
    assert [p.name for p in out.iterdir() if p.name.startswith(".")] == []


def _dead_pid() -> int:
    p = subprocess.Popen([sys.executable, "-c", "pass"])
    p.wait()
    return p.pid


def test_stale_stage_folders_cleared(tmp_path, monkeypatch):
    """A killed build's `.<stage>.tmp-*` and `.<stage>.old` are cleared at the next build's start;
    a `.<stage>.old` without `<stage>` (killed between the two renames) is put back; the
    temporary folder of another build still running into the same folder is left alone."""
    root = tmp_path / "n6"
    root.mkdir()
    live = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
    try:
        stale = [root / ".cell.tmp-k2j4h5g6", root / f".cell.tmp-{_dead_pid()}-0a1b2c3d", root / ".other.tmp-x1"]
        running = root / f".cell.tmp-{live.pid}-0a1b2c3d"
        for d in stale + [running]:
            (d / "sub").mkdir(parents=True)
            (d / "sub" / "f.sp").write_text("partial\n")
        (root / ".cell.old").mkdir()
        (root / ".cell.old" / "view.sp").write_text("previous\n")

        def bad(spec, out):
            raise RuntimeError("simulated tool failure")

        monkeypatch.setattr(buildmod, "STAGES", [("cell", bad), ("other", bad)])
        with pytest.raises(RuntimeError):
            buildmod.build(make_spec(6), root)
        assert (root / "cell" / "view.sp").read_text() == "previous\n"     # put back
        assert sorted(p.name for p in root.iterdir() if p.name.startswith(".")) == [running.name]

        (root / ".cell.old").mkdir()
        (root / ".cell.old" / "view.sp").write_text("older\n")
        monkeypatch.setattr(buildmod, "STAGES", [("cell", lambda spec, out: (out / "view.sp").write_text("new\n") and {})])
        buildmod.build(make_spec(6), root)
        assert (root / "cell" / "view.sp").read_text() == "new\n"
        assert sorted(p.name for p in root.iterdir() if p.name.startswith(".")) == [running.name]
    finally:
        live.kill()
        live.wait()


# ---- an interrupted build: nothing partial left, its tools ended, one line, non-zero --------------
def _descendants(pid: int) -> list[psutil.Process]:
    try:
        return psutil.Process(pid).children(recursive=True)
    except psutil.NoSuchProcess:
        return []


def _running(p: psutil.Process) -> bool:
    try:
        return p.is_running() and p.status() != psutil.STATUS_ZOMBIE
    except psutil.NoSuchProcess:
        return False


def _cmdline(p: psutil.Process) -> str:
    try:
        return " ".join(p.cmdline())
    except psutil.Error:
        return ""


POLLS = 4000      # 0.05 s apart: the unit cell stage reaches its tools in a few seconds


@pytest.mark.parametrize("sig,tool", [(signal.SIGTERM, "ngspice"), (signal.SIGINT, "klayout")])
def test_interrupted_build_leaves_no_partial_output(tmp_path, sig, tool):
    """SIGTERM while the unit cell's sizing runs ngspice (main thread), SIGINT while its sign-off
    runs kit DRC in two worker threads: the `.unitcell.tmp-*` folder is removed, the earlier
    output stays, no tool of the build survives, one line on stderr, exit 128 + signal."""
    out = tmp_path / "out"
    (out / "unitcell").mkdir(parents=True)
    (out / "unitcell" / "keep.txt").write_text("earlier\n")
    err = tmp_path / "stderr.txt"
    with open(err, "w") as ef:
        p = subprocess.Popen([sys.executable, "-m", "dutile", "build", "--bits", "6", "--stage", "unitcell",
                              "--out", str(out)], stdout=subprocess.DEVNULL, stderr=ef,
                             env=_env(DUTILE_JOBS="2"), cwd=ROOT)
    try:
        kids = []
        for _ in range(POLLS):                       # bounded by count: poll until the tool runs
            if p.poll() is not None:
                break
            if list(out.glob(".unitcell.tmp-*")):
                kids = _descendants(p.pid)
                if any(tool in _cmdline(k) for k in kids if _running(k)):
                    break
            time.sleep(0.05)
        else:
            pytest.fail(f"no {tool} of the build after {POLLS} polls (exit {p.poll()}): {err.read_text()}")
        assert p.poll() is None, f"the build ended before {tool} ran: {err.read_text()}"
        kids = _descendants(p.pid)
        os.kill(p.pid, sig)
        rc = p.wait()
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
    assert rc == 128 + sig, err.read_text()
    lines = err.read_text().strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("dutile: error: interrupted by"), lines
    if sig == signal.SIGTERM:        # ngspice in the main thread: the line names it and its log
        assert re.search(r"\(ngspice interrupted before it finished \(log /\S+\.log\)\)", lines[0]), lines[0]
    assert sorted(x.name for x in out.iterdir()) == ["unitcell"]          # no .unitcell.tmp-*, no .old
    assert [x.name for x in (out / "unitcell").iterdir()] == ["keep.txt"]
    assert (out / "unitcell" / "keep.txt").read_text() == "earlier\n"
    time.sleep(0.5)
    alive = [k for k in kids if _running(k)]
    assert alive == [], [(k.pid, k.name()) for k in alive]
    left = [q.pid for q in psutil.process_iter(["cmdline"]) if str(out) in " ".join(q.info["cmdline"] or [])]
    assert left == [], left
