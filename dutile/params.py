"""Compiler inputs, their validation, and the design constants the hand analysis fixes.

Every input error is a ValueError whose text is one line; the CLI prints it and exits 2.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from . import kit

# ---- ranges the compiler accepts (stated, with reasons) -------------------------------
BITS_RANGE = (4, 8)            # the sizes a tile is built in: N = 4..8
MSB_MIN = 2                    # a unary matrix needs at least 3 cells (2 MSBs) to be a matrix
IUNIT_RANGE = (1e-6, 500e-6)   # below 1 uA the unit source is leakage/mismatch dominated;
                               # above 500 uA one unit needs a cell wider than the array pitch
IFS_MAX = 12e-3                # full-scale current: output lines and headroom sized up to here
FLO_RANGE = (0.5e9, 6e9)       # lumped spiral/MIM balun and 1.2 V switching in SG13G2 LV CMOS
RLOAD_RANGE = (10.0, 200.0)    # single-ended load the lumped balun can match

# ---- design constants fixed by the hand analysis (dutile hand prints their origin) ----
VDD = 1.2
IFS_TARGET = 4.2e-3            # DAC full-scale current (A).  4.4 mA from the hand analysis
                               # (docs/hand-analysis.md) gave Pout -1.75..-1.86 dBm at the default
                               # corners at transistor level (1.1 dB margin) but a tile supply of
                               # 6.2 mA with the routed decoder (limit 6): 4.2 mA trades 0.4 dB of
                               # output power for 0.27 mA (docs/characterisation.md)
RDIFF_TARGET = 250.0           # differential load the balun presents to the DAC outputs
DEFAULT_MSB = {4: 2, 5: 3, 6: 4, 7: 4, 8: 5}   # default unary/binary split per N

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0,
       "k": 1e3, "meg": 1e6, "g": 1e9, "G": 1e9, "M": 1e6}


def parse_si(text, what: str) -> float:
    """'70u', '2.5G', '2.5e9', '50' -> float; one-line ValueError otherwise."""
    if isinstance(text, (int, float)):
        return float(text)
    t = str(text).strip()
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*(meg|[fpnuµmkMgG]?)(?:hz|Hz|A|ohm|Ohm)?", t)
    if not m:
        raise ValueError(f"{what}: cannot read '{text}' as a number (e.g. 70u, 2.5G, 50)")
    unit = m.group(2)
    mult = _SI["meg"] if unit == "meg" else _SI[unit if unit in ("M", "G", "g") else unit.lower() if unit != "m" else "m"]
    v = float(m.group(1)) * mult
    if not math.isfinite(v):   # 1e999: no range message can print it
        raise ValueError(f"{what}: '{text}' is too large to be a value")
    return v


def eng(x: float, unit: str = "") -> str:
    """Engineering notation for reports."""
    if x == 0:
        return f"0 {unit}".strip()
    exp = int(math.floor(math.log10(abs(x)) / 3) * 3)
    exp = max(-15, min(9, exp))
    pre = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}[exp]
    return f"{x / 10 ** exp:.4g} {pre}{unit}".strip()


@dataclass(frozen=True)
class DacSpec:
    """One DAC size: what the user asks the compiler for."""
    bits: int = 6
    msb: int = 4
    iunit: float = 70e-6
    flo: float = 2.5e9
    rload: float = 50.0
    corners: tuple = field(default_factory=lambda: tuple(kit.parse_corners("default")))

    @property
    def lsb(self) -> int:
        return self.bits - self.msb

    @property
    def n_unary(self) -> int:
        return 2 ** self.msb - 1

    @property
    def unary_weight(self) -> int:
        """Units per unary (MSB) cell."""
        return 2 ** self.lsb

    @property
    def ifs(self) -> float:
        return (2 ** self.bits - 1) * self.iunit

    @property
    def name(self) -> str:
        return f"n{self.bits}m{self.msb}"

    def matrix_shape(self) -> tuple[int, int]:
        """Rows x columns of the unary matrix (without the dummy ring): 2^msb sites,
        2^msb - 1 unit cells and one centre site left as a dummy."""
        rows = 2 ** (self.msb // 2)
        cols = 2 ** (self.msb - self.msb // 2)
        return rows, cols


def default_iunit(bits: int) -> float:
    """Unit current that puts the full scale at IFS_TARGET, rounded to 0.1 uA."""
    return round(IFS_TARGET / (2 ** bits - 1) * 1e7) / 1e7


def make_spec(bits, msb=None, iunit=None, flo="2.5G", rload="50", corners="default") -> DacSpec:
    """Validate the compiler inputs; raise ValueError with a one-line reason."""
    try:
        b = int(str(bits))
    except ValueError:
        raise ValueError(f"--bits: '{bits}' is not an integer") from None
    if not BITS_RANGE[0] <= b <= BITS_RANGE[1]:
        raise ValueError(f"--bits {b} is outside {BITS_RANGE[0]}..{BITS_RANGE[1]}")
    if msb is None:
        m = DEFAULT_MSB[b]
    else:
        try:
            m = int(str(msb))
        except ValueError:
            raise ValueError(f"--msb: '{msb}' is not an integer") from None
    if not 1 <= m <= b:
        raise ValueError(f"--msb {m} is outside 1..{b} (bits)")
    if m < MSB_MIN:
        raise ValueError(f"--msb {m}: a unary matrix needs at least {MSB_MIN} MSBs (3 unit cells)")
    iu = default_iunit(b) if iunit is None else parse_si(iunit, "--iunit")
    if not IUNIT_RANGE[0] <= iu <= IUNIT_RANGE[1]:
        raise ValueError(f"--iunit {eng(iu, 'A')} is outside {eng(IUNIT_RANGE[0], 'A')}..{eng(IUNIT_RANGE[1], 'A')}")
    ifs = (2 ** b - 1) * iu
    if ifs > IFS_MAX:
        raise ValueError(f"--iunit {eng(iu, 'A')}: full scale {eng(ifs, 'A')} exceeds {eng(IFS_MAX, 'A')}")
    f = parse_si(flo, "--flo")
    if not FLO_RANGE[0] <= f <= FLO_RANGE[1]:
        raise ValueError(f"--flo {eng(f, 'Hz')} is outside {eng(FLO_RANGE[0], 'Hz')}..{eng(FLO_RANGE[1], 'Hz')}")
    r = parse_si(rload, "--rload")
    if not RLOAD_RANGE[0] <= r <= RLOAD_RANGE[1]:
        raise ValueError(f"--rload {r:g} ohm is outside {RLOAD_RANGE[0]:g}..{RLOAD_RANGE[1]:g} ohm")
    cs = tuple(kit.parse_corners(corners) if isinstance(corners, str) else corners)
    return DacSpec(b, m, iu, f, r, cs)
