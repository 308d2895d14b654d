"""Array sign-off over every size (long: `make mc` / `pytest -m long`): N = 4..8 at the default
split and unit current, N = 4 at 69.8 uA, and the extra splits msb = 3 and msb = 5 at N = 6.
Kit DRC (full deck, no density) zero errors, kit LVS match, Magic LEF read by OpenROAD.

Sizes whose switch cells carry more than ~450 uA (N = 4 and 5 at their default unit current,
N = 6 with msb = 3) currently stop on NBL.a inside the SWITCH leaf cell (dutile/switch: the
latch output PMOS, 0.4 x switch-width scaled, is not split at 1.8 um, so its NWell exceeds 3 um
and the deck generates nBuLay next to the ntap1 PCell's own).  Those cases xfail only when
NBL.a is the sole violation and LVS matches; anything else fails."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from dutile.params import make_spec

pytestmark = [pytest.mark.long,
              pytest.mark.skipif(not (shutil.which("magic") and shutil.which("openroad")),
                                 reason="magic/openroad not installed")]

CASES = json.loads((Path(__file__).parent / "cases" / "array_layout.json").read_text())["long"]


@pytest.mark.parametrize("case", CASES, ids=lambda c: "-".join(f"{k}{v}" for k, v in c.items()))
def test_size_signoff(case, tmp_path):
    from dutile.array import flow
    s = make_spec(case["bits"], msb=case.get("msb"), iunit=case.get("iunit"))
    try:
        r = flow.run(s, tmp_path)
    except RuntimeError as e:
        msg = str(e)
        print(msg)
        rules = set(re.findall(r"([A-Za-z0-9_.]+):\d+", msg.split("violations", 1)[-1]))
        if rules == {"NBL.a"} and msg.endswith("LVS match"):
            pytest.xfail(f"{s.name}: switch leaf NBL.a ({msg})")
        raise
    print(f"{s.name}: {r['bbox_um']} um ({r['area_mm2']} mm2), DRC {r['drc_total']}, "
          f"LVS {'match' if r['lvs_match'] else 'MISMATCH'}, LEF pins {r['lef_openroad']['pins']}, "
          f"s {r['step_seconds']}")
    assert r["drc_total"] == 0 and r["lvs_match"]
    assert r["lef_openroad"]["pins"] == 7 + s.n_unary + s.lsb
