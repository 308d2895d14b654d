"""Array sign-off over every size (long: `make mc` / `pytest -m long`): N = 4..8 at the default
split and unit current, N = 4 at 69.8 uA, and the extra splits msb = 3 and msb = 5 at N = 6.
Each case builds the stdcell decoder of its split (dutile.decoder flow) and merges it into the
array.  Kit DRC (full deck, no density) zero errors, kit LVS match (decoder CDL included),
decoder wiring traced on the GDS in the switching order, Magic LEF read by OpenROAD with
every pin.

Kit DRC zero errors and LVS match are required for every case.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from dutile.decoder.gen import DecoderSpec
from dutile.params import make_spec

pytestmark = pytest.mark.long

CASES = json.loads((Path(__file__).parent / "cases" / "array_layout.json").read_text())["long"]


@pytest.mark.parametrize("case", CASES, ids=lambda c: "-".join(f"{k}{v}" for k, v in c.items()))
def test_size_signoff(case, tmp_path):
    from dutile.array import flow
    s = make_spec(case["bits"], msb=case.get("msb"), iunit=case.get("iunit"))
    r = flow.run(s, tmp_path)       # raises with the DRC summary / LVS verdict on failure
    print(f"{s.name}: {r['bbox_um']} um ({r['area_mm2']} mm2), DRC {r['drc_total']}, "
          f"LVS {'match' if r['lvs_match'] else 'MISMATCH'}, LEF pins {r['lef_openroad']['pins']}, "
          f"decoder {r['decoder']}, "
          f"s {r['step_seconds']}")
    assert r["drc_total"] == 0 and r["lvs_match"] and r["enable_map_errors"] == []
    want = ["OUTP", "OUTN", "VDD", "VSS", "IREF", "LO", "LOB"] + DecoderSpec(s.msb, s.lsb).inputs
    assert sorted(r["lef_openroad"]["pin_layers"]) == sorted(want)
    assert r["lef_openroad"]["pins"] == len(want)


def test_lo_skew_extracted_n6_msb5(tmp_path):
    """LO skew on the Magic R+C extraction of the built N = 6 msb 5 array (32 switch cells,
    the longest LO bus of the N <= 7 sizes): every switch cell found, delay growing with the
    distance from the LO pin at the top, and the switch-column order keeping the mean delay of
    the switched-on cells within a quarter of the column's skew over all codes."""
    from dutile.array import flow, skew
    s = make_spec(6, msb=5)
    r = flow.run(s, tmp_path, signoff=False, lef=False)
    n = s.n_unary + s.lsb
    k = skew.measure(s, tmp_path / r["gds"], r["top"], tmp_path / "skew", n)
    print(f"{s.name}: LO skew {k['skew_ps']} ps over {k['cells_found']} cells "
          f"(bottom to top {k['delay_ps_per_cell']}), mean delay of the on cells over the codes "
          f"drifts {k['code_mean_drift_ps']} ps")
    assert k["cells_found"] == n and k["measured"] == k["lo_gates"]
    d = k["delay_ps_per_cell"]
    assert all(a >= b - 0.05 for a, b in zip(d, d[1:]))      # farther from the feed: later
    assert k["skew_ps"] > 0
    assert k["code_mean_drift_ps"] < k["skew_ps"] / 4
