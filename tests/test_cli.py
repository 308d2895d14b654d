"""Every bad input is one line on stderr and exit status 2; a failed stage leaves no partial output."""
import json

import pytest

from dutile import build as buildmod
from dutile import params
from dutile.params import make_spec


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
    (["--bits", "6", "--flo", "0"], "--flo"),
    (["--bits", "6", "--flo", "-2.5G"], "--flo"),
    (["--bits", "6", "--flo", "100G"], "--flo 100 GHz is outside"),
    (["--bits", "6", "--rload", "0"], "--rload 0 ohm is outside"),
    (["--bits", "6", "--rload", "1meg"], "--rload"),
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
