"""Balun netlist views: Hdl21 generator (kit cap_cmim, rppd; spirals as subcircuits).

Views
  sim : spirals as our pi-model subcircuits (dutile.spiral.model.subckt) -> ngspice
  lvs : spirals as kit `inductor` devices (dutile.spiral.model.lvs_instance) -> KLayout LVS

Ports: OUTP OUTN (DAC outputs), OUT (single-ended RF output), VDD, VSS.
MIM capacitors are split into equal square units no larger than MIM.g allows; the process
numbers (MIM area/perimeter capacitance, rppd sheet and head resistance) are read from the
kit's model files at run time (kit_facts()).
"""
from __future__ import annotations

import io
import math
import re
from dataclasses import dataclass, field, replace
from functools import lru_cache

from .. import kit
from .design import TOPOLOGY

PORTS = ["OUTP", "OUTN", "OUT", "VDD", "VSS"]
MIM_AREA_MAX = 5625.0     # um^2, MIM.g (kit rule deck sg13g2_maximal.drc: "Max. MIM area per MIM device")
MIM_SIDE_MIN = 1.14       # um, MIM.a
CMIM_SIDE_MIN = 5.0       # um: dutile/balun/layout.py lands a 4 um TopMetal2 pad (COL_W) with a
                          # 2 x 2 TopVia2 array (2.86 um) on the cmim's TopMetal1 plate, which must
                          # enclose it by TV2.c 0.5 um: the PCell's plate is 3.78 um at a 4.5 um side
                          # (TV2.c failed) and 5.04 um from 5.0 um; the kit's own minimum is MIM.a
                          # (sg13g2_tech.json Mim_a, read in cmim_units).
                          # It was 6 um with no reason given: the extracted layout's C at node O left
                          # the loop wanting Co below 55 fF (a 6 um unit), imbalance -0.68 dB at wcs
GRID = 0.01               # um, device sizes snapped to 10 nm
RPPD_W_RT = 4.0           # um, back-termination halves (~350 ohm): wide so the heads stay small
RPPD_W_STEPS = (4.0, 3.0, 2.0, 1.5, 1.0)   # narrower when the body would outgrow the device row
# (dutile/balun/layout.py: an rppd footprint is l + 12 um tall, a cmim one side + 1.2 um; the row
# is as tall as its tallest device, normally Cdec's MIM.  Against the extracted array's source
# admittance the loop took RtN to 7.1 kohm: 109 um at 4 um width, a 125 um row and a tile over
# the 0.6 mm2 area row)
RPPD_W_RB = 1.0           # um, output bleed (~5 kohm)
TAP_W = 2.0               # um, ptap1 substrate tap side
CMIM_FOOT_DH = 1.2        # um, a cmim's footprint in the balun's device row is its side + this tall
RPPD_FOOT_DH = 12.0       # um, an rppd's footprint is its body length + this tall (heads, stacks)


@lru_cache(maxsize=None)
def kit_facts() -> dict:
    """Process numbers parsed from the kit's ngspice model files (typical corner)."""
    capcorner = (kit.models_dir() / "cornerCAP.lib").read_text()
    capmod = (kit.models_dir() / "capacitors_mod.lib").read_text()
    rescorner = (kit.models_dir() / "cornerRES.lib").read_text()
    resmod = (kit.models_dir() / "resistors_mod.lib").read_text()
    typ = re.search(r"\.LIB cap_typ\s*\n(.*?)\.ENDL", capcorner, re.S | re.I).group(1)
    carea = float(re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)", typ).group(1))      # F/um^2
    cjsw = float(re.search(r"model cmim_core.*?CJSW=([0-9.eE+-]+)", capmod, re.S).group(1))  # F/um
    rtyp = re.search(r"\.LIB res_typ\s*\n(.*?)\.ENDL", rescorner, re.S | re.I).group(1)
    rsh = float(re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", rtyp).group(1))
    rppd = re.search(r"\.subckt rppd .*?\.ends", resmod, re.S | re.I).group(0)
    rzspec = float(re.search(r"rzspec=([0-9.eE+-]+)", rppd).group(1))   # ohm*m, per head
    return {"cmim_carea": carea, "cmim_cjsw": cjsw, "rppd_rsh": rsh, "rppd_rzspec": rzspec,
            "src": "cornerCAP.lib cap_typ, capacitors_mod.lib cmim_core, cornerRES.lib res_typ, "
                   "resistors_mod.lib rppd"}


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 4)


def cmim_cap(w: float, l: float, facts: dict | None = None) -> float:
    f = facts or kit_facts()
    return f["cmim_carea"] * w * l + f["cmim_cjsw"] * 2 * (w + l)


@lru_cache(maxsize=None)
def cmim_min_side() -> float:
    """CMIM_SIDE_MIN, checked against the kit at run time: not below MIM.a, and the PCell's
    TopMetal1 plate at that side encloses the layout's TopVia2 landing (layout.cmim_landing)."""
    from ..process import rule_value
    from .layout import cmim_landing
    plate, need = cmim_landing(CMIM_SIDE_MIN)
    if CMIM_SIDE_MIN < rule_value("Mim_a") or plate < need:
        raise kit.KitError(f"balun: cmim floor {CMIM_SIDE_MIN} um: plate {plate:.2f} um, the TopVia2 "
                           f"landing needs {need:.2f} um (MIM.a {rule_value('Mim_a')} um)")
    return CMIM_SIDE_MIN


def cmim_units(c: float) -> tuple[int, float]:
    """(n, side_um): n equal square cmim units of side side_um summing to c (F)."""
    if c <= 0:
        raise ValueError(f"cmim: capacitance must be positive, got {c}")
    f = kit_facts()
    side_max = math.floor(math.sqrt(MIM_AREA_MAX) * 100) / 100
    n = max(1, math.ceil(c / cmim_cap(side_max, side_max)))
    cu = c / n
    a, b = f["cmim_carea"], 4 * f["cmim_cjsw"]
    side = (-b + math.sqrt(b * b + 4 * a * cu)) / (2 * a)
    side = snap(side)
    smin = cmim_min_side()
    if side < smin:
        raise ValueError(f"cmim: {c:.3g} F needs a {side:g} um unit, below the {smin:g} um minimum")
    return n, side


def rppd_length(r: float, w: float) -> float:
    """Body length (um) of an rppd of width w (um) for resistance r (typical corner):
    r = rsh*l/w + 2*rz, rz = rzspec/w (the kit model's head resistance)."""
    f = kit_facts()
    rz = f["rppd_rzspec"] / (w * 1e-6)
    l = (r - 2 * rz) * w / f["rppd_rsh"]
    if l < 0.5:
        raise ValueError(f"rppd: {r:g} ohm too small for w={w} um")
    return snap(l)


def rppd_res(w: float, l: float) -> float:
    f = kit_facts()
    return f["rppd_rsh"] * l / w + 2 * f["rppd_rzspec"] / (w * 1e-6)


@dataclass
class BalunParams:
    """Everything the balun's views need.  caps: {name: F} for every capacitor of
    design.TOPOLOGY plus "Cdec"; RtP, RtN (the two halves of the back-termination), Rb in ohm; geoms: {spiral name: SpiralGeom}."""
    flo: float
    caps: dict
    RtP: float
    RtN: float
    Rb: float
    geoms: dict
    name: str = "balun"
    targets: dict = field(default_factory=dict)   # the ideal design values (design.element_values)

    def with_(self, **kw) -> "BalunParams":
        return replace(self, **kw)

    def with_caps(self, **scaled) -> "BalunParams":
        c = dict(self.caps)
        c.update(scaled)
        return replace(self, caps=c)


CAP_NAMES = [n for n, (_, _, k) in TOPOLOGY.items() if k == "C"] + ["Cdec"]
SPIRAL_NAMES = [n for n, (_, _, k) in TOPOLOGY.items() if k == "L"]


def _nodes(name: str) -> tuple[str, str]:
    return ("VDD", "VSS") if name == "Cdec" else TOPOLOGY[name][:2]


def rppd_width(r: float, w0: float, l_max: float) -> float:
    """w0, or the first narrower step of RPPD_W_STEPS whose body is at most l_max long."""
    for w in [w0] + [x for x in RPPD_W_STEPS if x < w0]:
        if rppd_length(r, w) <= l_max:
            return w
    return min(RPPD_W_STEPS)


def rppd_list(p: BalunParams) -> list[tuple]:
    """(name, p, n, width um, resistance); roles in design.py.  The back-termination halves are
    RPPD_W_RT wide unless their body would be taller than the tallest cmim's footprint (then the
    next narrower step: the device row, and the tile, keep their height)."""
    side = max(cmim_units(p.caps[c])[1] for c in CAP_NAMES)
    l_max = side + CMIM_FOOT_DH - RPPD_FOOT_DH
    return [("RtP", "OUTP", "VDD", rppd_width(p.RtP, RPPD_W_RT, l_max), p.RtP),
            ("RtN", "OUTN", "VDD", rppd_width(p.RtN, RPPD_W_RT, l_max), p.RtN),
            ("Rb", "OUT", "VSS", RPPD_W_RB, p.Rb)]


def device_table(p: BalunParams) -> list[dict]:
    """Every device instance of the block with its kit sizes (layout and netlists use this)."""
    rows = []
    for cname in CAP_NAMES:
        n, side = cmim_units(p.caps[cname])
        a, b = _nodes(cname)
        for i in range(n):
            rows.append({"kind": "cmim", "inst": f"{cname}_{i}", "elem": cname, "p": a, "n": b,
                         "w": side, "l": side, "value": cmim_cap(side, side)})
    for name, a, b, w, r in rppd_list(p):
        l = rppd_length(r, w)
        rows.append({"kind": "rppd", "inst": name, "elem": name, "p": a, "n": b, "w": w, "l": l,
                     "value": rppd_res(w, l)})
    for lname in SPIRAL_NAMES:
        a, b = _nodes(lname)
        rows.append({"kind": "spiral", "inst": lname, "elem": lname, "p": a, "n": b,
                     "geom": p.geoms[lname]})
    return rows


def spiral_cell_name(p: BalunParams, lname: str) -> str:
    return f"{p.name}_{lname.lower()}"


class Balun:
    """Hdl21 generator (plain class): Balun(params).module() -> h.Module."""

    def __init__(self, params: BalunParams):
        self.p = params

    def module(self):
        import hdl21 as h
        from hdl21.prefix import µ
        import ihp_hdl21 as ihp
        from ihp_hdl21.primitives import primitives as s

        p = self.p
        m = h.Module(name=p.name)
        sig = {}
        for n in PORTS:
            sig[n] = m.add(h.Port(name=n))
        for n in ("O", "M"):
            sig[n] = m.add(h.Signal(name=n))
        for row in device_table(p):
            k = row["kind"]
            if k == "cmim":
                inst = s.CAP_CMIM(ihp.IhpCapParams(w=row["w"] * µ, l=row["l"] * µ))(
                    p=sig[row["p"]], n=sig[row["n"]])
            elif k == "rppd":
                inst = s.RPPD(ihp.IhpResParams(w=row["w"] * µ, l=row["l"] * µ))(
                    p=sig[row["p"]], n=sig[row["n"]], b=sig["VSS"])
            else:
                ext = h.ExternalModule(name=spiral_cell_name(p, row["inst"]), domain="dutile",
                                       port_list=[h.Port(name="LA"), h.Port(name="LB"),
                                                  h.Port(name="SUB")], paramtype=h.HasNoParams)
                inst = ext(h.NoParams)(LA=sig[row["p"]], LB=sig[row["n"]], SUB=sig["VSS"])
            m.add(inst, name=row["inst"])
        return m

    def spice(self) -> str:
        """The Hdl21 netlist (spirals as external subcircuit instances)."""
        import hdl21 as h
        buf = io.StringIO()
        h.netlist(self.module(), buf, fmt="spice")
        return _flatten_continuations(buf.getvalue())

    def sim_view(self, f_model: float | None = None, parasitics: list[str] | None = None) -> str:
        """Netlist with the spiral pi subcircuits (evaluated at f_model, default flo).
        parasitics: extra capacitor lines (the extraction overlay, extract.overlay_lines) put
        inside the block - only for the post-layout re-centring loop, never a signed-off view."""
        from ..spiral import model as sm
        f = f_model or self.p.flo
        out = [f"* {self.p.name}: simulation view (spirals: dutile.spiral.model pi at {f:.4g} Hz)"]
        for lname in SPIRAL_NAMES:
            out.append(sm.subckt(self.p.geoms[lname], f, spiral_cell_name(self.p, lname)))
        body = self.spice()
        if parasitics:
            i = body.rindex(".ENDS")
            body = body[:i] + "* extraction overlay (Magic C on the named nets)\n" + \
                "\n".join(parasitics) + "\n" + body[i:]
        out.append(body)
        return "\n".join(out) + "\n"

    def lvs_view(self, n_taps: int = 0) -> str:
        """Netlist for the kit KLayout LVS: spirals as kit `inductor` devices, cap_cmim as C lines,
        rppd as R lines; device bulks (rppd, inductor substrate) on the substrate net SUB, tied
        to VSS by n_taps kit ptap1 taps (2 um x 2 um each, as the layout draws them)."""
        from ..spiral import model as sm
        text = self.spice().replace("'", "")
        lines = []
        for ln in text.splitlines():
            mc = re.match(r"^x(\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", ln, re.I)
            mr = re.match(r"^x(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$", ln, re.I)
            if mc:
                lines.append(f"C{mc.group(1)} {mc.group(2)} {mc.group(3)} cap_cmim {mc.group(4)}")
                continue
            if mr:
                lines.append(f"R{mr.group(1)} {mr.group(2)} {mr.group(3)} SUB rppd {mr.group(5)}")
                continue
            if ln.startswith(".ENDS") and n_taps:
                for i in range(n_taps):
                    lines.append(f"Rtap{i} VSS SUB ptap1 A={TAP_W * TAP_W:g}p P={4 * TAP_W:g}u")
            mm = re.match(r"^x(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", ln, re.I)
            names = {spiral_cell_name(self.p, n): n for n in SPIRAL_NAMES}
            if mm and mm.group(5) in names:
                lname = names[mm.group(5)]
                lines.append(sm.lvs_instance(self.p.geoms[lname], lname, mm.group(2), mm.group(3),
                                             "SUB").strip())
            else:
                lines.append(ln)
        return f"* {self.p.name}: LVS view (spirals as kit inductor devices)\n" + "\n".join(lines) + "\n"


def _flatten_continuations(text: str) -> str:
    """Join Hdl21's '+' continuation lines so every instance is one line."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + ln[1:].strip()
        else:
            out.append(ln)
    return "\n".join(out)
