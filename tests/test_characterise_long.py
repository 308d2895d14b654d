"""Characterisation, long form (`make mc`): N = 6, every code at the default corner set,
20-run fixed-seed Monte Carlo at tt on the short code list, datasheet + spec-check + Verilog-A
check; and the single-unit planted fault (one MSB unit source at half width) over every code."""
import json
from pathlib import Path

import pytest

from dutile import kit, spec as specmod
from dutile.array import netlist as an
from dutile.characterise import runner, stage
from dutile.params import make_spec

SPEC = make_spec(6)
pytestmark = pytest.mark.long


def test_full_characterisation(tmp_path):
    out = tmp_path / "characterise"
    info = stage.run(SPEC, out, codes="all", mc=20)
    res = json.loads((out / "results.json").read_text())
    print((out / "datasheet.md").read_text())
    assert len(res["mc"]["runs"]) == 20
    for c in SPEC.corners:
        s = res["corners"][c.name]["summary"]
        assert s["n_codes"] == 64 and not s["dnl_partial"]
    va = json.loads((out / "veriloga_check.json").read_text())
    assert va["max_d_amp_db"] <= 0.1 and va["max_d_phase_deg"] <= 1.0
    # the spec rows themselves are the design-iteration input: the test asserts they were
    # all measured (pass/fail is in the datasheet), not that they pass
    sr = json.loads((out / "spec_results.json").read_text())["figures"]
    assert {"pout_fs", "idd", "inl", "dnl", "ampm", "hd2", "s22", "imbalance", "phase_err"} <= set(sr)


def test_single_unit_half_width(tmp_path):
    """One unit source of the first MSB cell at half width: the cell loses ~0.5 LSB from code
    2^lsb on.  Over all codes a 0.5 LSB step at code 4 alone gives a best-fit INL of 0.39 LSB
    and a DNL of -0.5 LSB at code 4: the test asserts the DNL step is seen there."""
    from tests import faults
    text = faults.apply("one_unit_half_width", an.generate(SPEC).text)   # tests/faults/*.patch
    res = runner.characterise(SPEC, tmp_path / "f", corners=[kit.Corner()], codes=list(range(64)),
                              sp_codes=[], array_text=text)
    cd = res["corners"]["tt-typ-typ"]["codes"]
    s = res["corners"]["tt-typ-typ"]["summary"]
    step = (cd[4]["amp"] - cd[3]["amp"]) / (s["lsb_mv"] * 1e-3) - 1
    print(f"faulted: INL {s['inl']:.3f} LSB, DNL {s['dnl']:.3f} LSB, DNL at code 4 {step:.3f}")
    assert step < -0.35
