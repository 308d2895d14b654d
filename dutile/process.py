"""The SG13G2 back-end layer stack, read at run time from the kit's own files.

Sources (all under $PDK_ROOT/ihp-sg13g2/libs.tech):
  parasitics/itf/sg13g2_typ.itf  -- dielectric thickness and ER, conductor THICKNESS and RPSQ,
                                    WMIN/SMIN, TopVia2 RPV (ohm per via).  The stack is listed top
                                    down; a conductor sits on the dielectric listed below it
                                    (the ITF convention), so a conductor's height above the
                                    silicon surface is the sum of the dielectrics below it.
                                    The `Trench` (STI, below the silicon surface) is not counted.
  klayout/tech/xsect/sg13g2_for_EM.xs -- the same stack as a cross-section script (t_tm1 = 2.0,
                                    t_topvia2 = 2.8, t_tm2 = 3); read here as a cross-check of the
                                    heights (TopMetal2 bottom at 11.23 um in both files).
  magic/ihp-sg13g2-extract.tech  -- TopMetal2->substrate area cap 3.233 aF/um2 (line ~444), the
                                    same eps*ER/h as computed here from the ITF (cross-check).
  klayout/python/sg13g2_pycell_lib/sg13g2_tech.json -- TM1_a/TM2_a/TM2_b/TV2_a..d rules.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from functools import lru_cache

from . import kit

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * 3.141592653589793  # close enough to CODATA for 1e-9 relative


@dataclass(frozen=True)
class Conductor:
    name: str
    t: float        # thickness, um
    rpsq: float     # sheet resistance, ohm/sq
    z: float        # bottom height above the silicon surface, um
    wmin: float
    smin: float

    @property
    def rho(self) -> float:
        """Resistivity in ohm*m (RPSQ * thickness)."""
        return self.rpsq * self.t * 1e-6


@dataclass(frozen=True)
class Stack:
    tm1: Conductor
    tm2: Conductor
    er_ox: float            # ER of the oxide below TopMetal2 (oxTopMetal1, ITF)
    gap_tm1_tm2: float      # um, oxide between TM1 top and TM2 bottom (TopVia2 height)
    rpv_tv2: float          # ohm per TopVia2
    tv2_size: float         # TV2.a
    tv2_space: float        # TV2.b
    tv2_enc_tm1: float      # TV2.c
    tv2_enc_tm2: float      # TV2.d
    source: str


def itf_path():
    return kit.tech("parasitics", "itf", "sg13g2_typ.itf")


@lru_cache(maxsize=None)
def read_itf() -> list[dict]:
    """ITF entries top-down: {'kind','name','THICKNESS',...}."""
    out = []
    for ln in itf_path().read_text().splitlines():
        m = re.match(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", ln)
        if not m:
            continue
        d = {"kind": m.group(1), "name": m.group(2)}
        for k, v in re.findall(r"(\w+)\s*=\s*([^\s}]+)", m.group(3)):
            try:
                d[k] = float(v)
            except ValueError:
                d[k] = v
        out.append(d)
    if not out:
        raise kit.KitError(f"no layer stack found in {itf_path()}")
    return out


def _conductor(entries, name) -> Conductor:
    idx = [i for i, e in enumerate(entries) if e["kind"] == "CONDUCTOR" and e["name"] == name]
    if not idx:
        raise kit.KitError(f"conductor {name} not in {itf_path()}")
    i = idx[0]
    z = sum(e["THICKNESS"] for e in entries[i + 1:]
            if e["kind"] == "DIELECTRIC" and e["name"].lower() != "trench")
    e = entries[i]
    return Conductor(name, e["THICKNESS"], e["RPSQ"], z, e["WMIN"], e["SMIN"])


@lru_cache(maxsize=None)
def xs_heights() -> dict:
    """t_* values of the EM cross-section script (um), for the cross-check."""
    text = kit.tech("klayout", "tech", "xsect", "sg13g2_for_EM.xs").read_text()
    return {k: float(v) for k, v in re.findall(r"^\s*(t_\w+)\s*=\s*([0-9.]+)\s*$", text, re.M)}


@lru_cache(maxsize=None)
def stack() -> Stack:
    e = read_itf()
    tm1, tm2 = _conductor(e, "TopMetal1"), _conductor(e, "TopMetal2")
    er = [x for x in e if x["name"] == "oxTopMetal1"][0]["ER"]
    gap = tm2.z - (tm1.z + tm1.t)
    via = [x for x in e if x["kind"] == "VIA" and x["name"] == "TopVia2"][0]
    rule = rule_value
    xs = xs_heights()
    if abs(xs.get("t_topvia2", gap) - gap) > 0.01 or abs(xs.get("t_tm2", tm2.t) - tm2.t) > 0.01:
        raise kit.KitError(f"ITF and sg13g2_for_EM.xs disagree on the top stack ({gap} vs {xs.get('t_topvia2')})")
    return Stack(tm1=tm1, tm2=tm2, er_ox=er, gap_tm1_tm2=gap, rpv_tv2=via["RPV"],
                 tv2_size=rule("TV2_a"), tv2_space=rule("TV2_b"), tv2_enc_tm1=rule("TV2_c"),
                 tv2_enc_tm2=rule("TV2_d"), source=str(itf_path()))


@lru_cache(maxsize=None)
def _tech_json() -> dict:
    return json.loads(kit.tech("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json").read_text())


def rule_value(key: str) -> float:
    """A design-rule value from sg13g2_tech.json (e.g. "TM2_a", "GFil_i")."""
    v = _find(_tech_json(), key)
    if v is None:
        raise kit.KitError(f"rule {key} not in sg13g2_tech.json")
    return float(v)


def min_width(layer: str) -> float:
    """Deck minimum width (TM1_a / TM2_a) in um, from sg13g2_tech.json."""
    return rule_value({"TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}[layer])


def min_space(layer: str) -> float:
    return rule_value({"TopMetal1": "TM1_b", "TopMetal2": "TM2_b"}[layer])


def _find(o, k):
    if isinstance(o, dict):
        if k in o:
            return o[k]
        for v in o.values():
            r = _find(v, k)
            if r is not None:
                return r
    return None
