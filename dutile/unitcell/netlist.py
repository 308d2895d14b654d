"""Hdl21 generators of the unit-source family: a plain class per cell with a params dataclass.

Cells (ports; bulk of every NMOS = VSS):
  unit  : D VBN VBC VSS   cascoded sg13_lv_nmos source (xs: source, xc: cascode)
  dummy : VBN VBC VSS     same devices, gates/drains/sources on VSS: conducts nothing; the
                          VBN/VBC rails pass through so the array bias lines continue
  edge_tb, edge_lr, corner: substrate guard cells, one kit ptap1 tie each (TapCell), see layout.py
"""
from __future__ import annotations

import io
from dataclasses import dataclass
from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives.primitives import LV_NMOS


def _um(x: float) -> h.Prefixed:
    return h.Prefixed(number=Decimal(str(round(x, 4))), prefix=µ)


@dataclass(frozen=True)
class UnitParams:
    """Device sizes in um (from sizing.size_unit)."""
    ws: float
    ls: float
    ngs: int
    wc: float
    lc: float
    ngc: int

    @classmethod
    def from_sizing(cls, sz: dict) -> "UnitParams":
        return cls(sz["src"]["w"], sz["src"]["l"], sz["src"]["ng"],
                   sz["cas"]["w"], sz["cas"]["l"], sz["cas"]["ng"])

    @property
    def tag(self) -> str:
        return f"w{self.ws:g}l{self.ls:g}".replace(".", "p")


class UnitSource:
    """Cascoded NMOS unit current source."""
    kind = "unit"

    def __init__(self, p: UnitParams, name: str = "dutile_unit"):
        self.p, self.name = p, name

    def _devs(self):
        p = self.p
        return (LV_NMOS(IhpMosParams(w=_um(p.ws), l=_um(p.ls), ng=p.ngs)),
                LV_NMOS(IhpMosParams(w=_um(p.wc), l=_um(p.lc), ng=p.ngc)))

    def module(self) -> h.Module:
        src, cas = self._devs()
        m = h.Module(name=self.name)
        m.D, m.VBN, m.VBC, m.VSS = h.Port(), h.Port(), h.Port(), h.Port()
        m.x = h.Signal()
        m.xs = src(d=m.x, g=m.VBN, s=m.VSS, b=m.VSS)
        m.xc = cas(d=m.D, g=m.VBC, s=m.x, b=m.VSS)
        return m

    def spice(self) -> str:
        buf = io.StringIO()
        h.netlist(self.module(), buf, fmt="spice")
        return buf.getvalue()

    def cdl(self) -> str:
        return to_cdl(self.spice())


class DummySource(UnitSource):
    """Same devices as the unit source, every terminal on VSS: conducts nothing."""
    kind = "dummy"

    def __init__(self, p: UnitParams, name: str = "dutile_unit_dummy"):
        super().__init__(p, name)

    def module(self) -> h.Module:
        src, cas = self._devs()
        m = h.Module(name=self.name)
        m.VBN, m.VBC, m.VSS = h.Port(), h.Port(), h.Port()
        m.xs = src(d=m.VSS, g=m.VSS, s=m.VSS, b=m.VSS)
        m.xc = cas(d=m.VSS, g=m.VSS, s=m.VSS, b=m.VSS)
        return m


class TapCell(UnitSource):
    """Edge / corner guard cell: one kit ptap1 substrate tie (TIE = VSS, WELL = the substrate
    under its marker), ports VSS (plus the bias pass-through VBN VBC of the top/bottom edges).
    ptap1 has no Hdl21 primitive: the netlist is written directly in the kit's CDL form
    (R element, model ptap1, A/P of the tie Activ as the kit LVS compares them)."""

    def __init__(self, name: str, ports=("VSS",), area_um2: float = 0.0, perim_um: float = 0.0):
        self.name, self.ports, self.p = name, ports, None
        self.kind = name
        self.area, self.perim = area_um2, perim_um

    def module(self) -> h.Module:
        raise NotImplementedError("TapCell: ptap1 has no Hdl21 primitive; use spice()/cdl()")

    def cdl(self, sub_port: bool = False) -> str:
        return "* " + self.name + "\n" + self.spice(sub_port)

    def spice(self, sub_port: bool = False) -> str:
        """sub_port: bring the substrate node out as port SUB (in an assembly the substrate is
        one node with the rest of the array, tied to VSS by every unit cell's tap)."""
        ports = list(self.ports) + (["SUB"] if sub_port else [])
        return (f".SUBCKT {self.name} {' '.join(ports)}\n"
                f"R1 VSS {'SUB' if sub_port else 'sub'} ptap1 A={self.area:g}p P={self.perim:g}u\n.ENDS\n")


KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def to_cdl(spice: str) -> str:
    """The Hdl21 SPICE netlist in the form the kit LVS reader takes: a title line, no '+'
    continuations, unquoted values, kit MOS devices as M elements (the reader maps M lines to
    its MOS4 class; X calls to sg13_lv_nmos are not seen as devices)."""
    import re
    lines: list[str] = []
    for l in spice.splitlines():
        if l.startswith("*") or not l.strip():
            continue
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:].strip()
        else:
            lines.append(l.strip())
    out = ["* dutile unitcell CDL (from the Hdl21 netlist)"]
    for l in lines:
        l = re.sub(r"'([^']*)'", r"\1", l)
        f = l.split()
        if f and f[0][0] in "xX" and any(m in f for m in KIT_MOS):
            f[0] = "M" + f[0][1:]
            l = " ".join(f)
        out.append(l)
    return "\n".join(out) + "\n"
