"""LO-gated differential switch cell with retiming latch: parameters, device list, Hdl21 netlist.

Circuit (one cell; `weight` unit sources sit behind its tail node S):

  latch (transparent while LO is low, holds while LO is high; LO and LOB are both
  distributed by the array, no local inverter):
      TGi : EN -> X   (nmos gate LOB, pmos gate LO)
      I1  : X -> QB,  I2 : QB -> Q
      TGf : Q -> X    (nmos gate LO, pmos gate LOB)   keeps the state while LO is high
  so Q (the retimed enable) changes at the LO falling edge for data that settled
  during the LO-high half period: every cell changes state at the same LO edge.

  gate drivers:
      NA = NAND(Q, LO),  GP = INV(NA)   -> switch to OUTP on while enabled and LO high
      NB = NAND(Q, LOB), GN = INV(NB)   -> switch to OUTN on while enabled and LO low
      GD = INV(Q)                       -> dump switch to VDD on while disabled
  The GP/GN driver inverters have a strong PMOS and a weak NMOS: rising gate edges are
  faster than falling ones, so GP and GN cross above VDD/2 (make-before-break) and the tail
  node S never floats.

  switches (sg13_lv_nmos, bulk VSS): MSP (OUTP, GP, S), MSN (OUTN, GN, S), MSD (VDD, GD, S).
"""
from __future__ import annotations

import math
import threading
from functools import lru_cache
from dataclasses import dataclass

VDD = 1.2
PORTS = ["OUTP", "OUTN", "VDD", "VSS", "S", "LO", "LOB", "EN"]

J_SWITCH = 120e-6 / 1.0e-6  # A per metre of switch width (120 uA/um): the switch gates are most of
                            # the LO-rate supply current (100 uA/um: tile 0.3 mA more at tt,
                            # array schematic); tail node S >= 0.28 V at ss (bench); docs/switch.md
W_MIN = 0.3e-6             # smallest width used (kit minimum is 0.15 um; 0.3 um keeps logic robust)
W_FINGER_MAX = 4.0e-6      # wider devices are split into separate parallel instances
W_FINGER_MAX_P = 1.8e-6    # PMOS: keeps the NWell under 3 um tall, so the deck generates no
                           # nBuLay from it (sg13g2_maximal.drc: NWell sized -1.5/+0.5 um)
L_MIN = 0.13e-6
W_CHAIN = 1.0e-6           # switch width the minimum-size gate chain is drawn for (scale 1)
# Output-capacitance compensation (docs/switch.md): gate area per ampere of cell current.  An
# enabled cell shows more capacitance at its conducting output than a disabled one (the tail
# node's capacitance seen through the cascoding switch, C_S / (gm ro)): measured with the yout
# bench (dutile.characterise.yout), N = 6, 69.8 uA, tt, the LO-averaged C per side rose 27 fF from
# code 0 to 63 without compensation.  K_COMP is the area that keeps it flat (docs/switch.md table).
K_COMP = 0.05e-12 / 69.8e-6
L_COMP = 0.26e-6
# Gate-load trim: a cell whose switch is narrower than the switch its gate chain is drawn for
# (the binary LSB cells in an array, which carry the unary cell's chain) gets a dummy gate of
# this share of the missing width on GP and GN.  Swept on the switch bench (N = 6, 66.7 uA,
# weight 1 against weight 4, tt / ff / ss): 0.6 leads 2.3 / 1.8 / 2.9 deg, 0.8 leads 1.0 / 0.8 /
# 1.2, 1.0 lags 0.5 / 0.3 / 0.6 (docs/switch.md).
GATE_LOAD_FRACTION = 0.9           # share of the missing switch width: centres the weight-1 and weight-2
                                   # cells on the unary cell at tt/ff/ss (switch bench, docs/switch.md)


@dataclass(frozen=True)
class SwitchParams:
    iunit: float = 70e-6      # unit (LSB) current, A
    weight: int = 1           # unit sources behind this cell (1, 2, 4, ... 2^lsb)
    chain_weight: int = 0     # weight whose switch the gate chain is drawn for (0: this cell's
                              # own); the array gives every cell the unary cell's chain
    l_sw: float = L_MIN       # switch length
    j_switch: float = J_SWITCH  # switch current density, A per metre of width
    # logic sizes (m); the NAND and the GP/GN drivers scale with the chain's switch width
    wn_logic: float = 0.3e-6    # latch / dump inverter nmos
    wp_logic: float = 0.4e-6    # latch / dump inverter pmos
    wn_nand: float = 0.25e-6    # NAND series nmos (sets the rising gate edge with the driver pmos)
    wp_nand: float = 0.15e-6    # NAND parallel pmos
    wn_aoi: float = 0.3e-6      # AOI22 (dump gate) nmos
    wp_aoi: float = 0.3e-6      # AOI22 (dump gate) series pmos (its middle node DM3 swings at the LO
                                # rate in an enabled cell: smallest)
    k_drv_p: float = 0.4        # driver pmos width / chain switch width
    k_drv_n: float = 0.11       # driver nmos width / chain switch width
    k_comp: float = K_COMP      # output-compensation gate area per ampere of cell current (0: none)

    def __post_init__(self):
        if not 1e-6 <= self.iunit <= 500e-6:
            raise ValueError(f"switch: iunit {self.iunit:g} A outside 1 uA..500 uA")
        for w in (self.weight, self.chain_weight or 1):
            if w < 1 or w & (w - 1) or w > 256:
                raise ValueError(f"switch: weight {w} is not a power of two in 1..256")
        if self.chain_weight and self.chain_weight < self.weight:
            raise ValueError(f"switch: chain weight {self.chain_weight} below the cell weight {self.weight}")

    @property
    def current(self) -> float:
        return self.iunit * self.weight

    def _w_sw(self, weight: int) -> float:
        return _snap(max(W_MIN, self.iunit * weight / self.j_switch))

    @property
    def w_switch(self) -> float:
        return self._w_sw(self.weight)

    @property
    def w_chain(self) -> float:
        """Switch width the gate chain is drawn for: at least W_CHAIN."""
        return max(W_CHAIN, self._w_sw(self.chain_weight or self.weight))

    @property
    def w_drv_p(self) -> float:   # strong pull-up: fast rising gate edge
        return _snap(max(0.4e-6, self.k_drv_p * self.w_chain))

    @property
    def w_drv_n(self) -> float:   # weak pull-down: slow falling edge, crossing high
        return _snap(max(W_MIN, self.k_drv_n * self.w_chain))

    @property
    def scale(self) -> float:
        """Gate-chain scale: NAND, latch output and driver widths follow the chain's switch
        width (1 at 1 um), so that the cells of every weight have the same LO-to-output delay."""
        return self.w_chain / W_CHAIN

    def ws(self, w: float) -> float:
        return _snap(max(W_MIN, w * self.scale))

    @property
    def w_gate_load(self) -> float:
        """Dummy gate width on GP and GN (S/D on VSS) of a cell whose switch is narrower than
        the switch its gate chain is drawn for, so that every cell's chain sees the same load
        and every cell switches at the same instant (no code-dependent phase: AM-PM)."""
        missing = self.w_chain - self.w_switch
        if missing <= 1e-12:
            return 0.0
        # not narrower than W_MIN: the cell layout draws contacted devices of >= 0.3 um (a 0.2 um
        # PCell broke Act.c/Gat.d/M1.b and LVS W in the weight-1 cell at 66.7 uA)
        return _snap(max(W_MIN, GATE_LOAD_FRACTION * missing))

    @property
    def comp_area(self) -> float:
        return self.k_comp * self.current

    @property
    def name(self) -> str:
        cp = "" if self.k_comp == K_COMP else f"_k{round(self.k_comp * 1e6)}"
        ch = f"_c{self.chain_weight}" if self.chain_weight and self.chain_weight != self.weight else ""
        return f"dutile_sw_i{round(self.iunit * 1e7):d}_w{self.weight}{ch}{cp}"


def array_params(iunit: float, weight: int, unary_weight: int) -> SwitchParams:
    """The switch cell of weight `weight` in an array whose unary cells have `unary_weight`:
    every cell carries the unary cell's gate chain (same sizes, same wiring, same delay), the
    binary cells with the gate-load trim for their narrower switch."""
    return SwitchParams(iunit=iunit, weight=weight, chain_weight=max(weight, unary_weight))


def _snap(w: float) -> float:
    """Round a width to 10 nm (layout grid 5 nm, LVS compares W)."""
    return round(w / 10e-9) * 10e-9


@dataclass(frozen=True)
class Dev:
    name: str
    kind: str       # "n" | "p"
    w: float
    l: float
    d: str
    g: str
    s: str

    @property
    def b(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"


def _split(name, kind, w, l, d, g, s) -> list[Dev]:
    wmax = W_FINGER_MAX if kind == "n" else W_FINGER_MAX_P
    n = max(1, math.ceil(w / wmax - 1e-9))
    wf = _snap(w / n)
    if n == 1:
        return [Dev(name, kind, wf, l, d, g, s)]
    return [Dev(f"{name}_{i}", kind, wf, l, d, g, s) for i in range(n)]


def devices(p: SwitchParams) -> list[Dev]:
    """The cell's devices in placement order (layout uses the same list)."""
    wn, wp, L = p.wn_logic, p.wp_logic, L_MIN
    nm: list[Dev] = [
        # latch A (transparent while LO low): EN -> QP
        Dev("MNAT", "n", wn, L, "XA", "LOB", "EN"),
        Dev("MNAF", "n", wn, L, "XA", "LO", "QP"),
        Dev("MNA1", "n", wn, L, "QPB", "XA", "VSS"),
        Dev("MNA2", "n", p.ws(wn), L, "QP", "QPB", "VSS"),
        # latch B (transparent while LO high): QP -> QN
        Dev("MNBT", "n", wn, L, "XB", "LO", "QP"),
        Dev("MNBF", "n", wn, L, "XB", "LOB", "QN"),
        Dev("MNB1", "n", wn, L, "QNB", "XB", "VSS"),
        Dev("MNB2", "n", p.ws(wn), L, "QN", "QNB", "VSS"),
        # NAND(QP, LO) -> NA ; NAND(QN, LOB) -> NB
        Dev("MNPA", "n", p.ws(p.wn_nand), L, "NA", "LO", "NAM"),
        Dev("MNPB", "n", p.ws(p.wn_nand), L, "NAM", "QP", "VSS"),
        Dev("MNNA", "n", p.ws(p.wn_nand), L, "NB", "LOB", "NBM"),
        Dev("MNNB", "n", p.ws(p.wn_nand), L, "NBM", "QN", "VSS"),
        # AOI22: GD = not(QP.LO + QN.LOB)
        Dev("MNDA", "n", p.wn_aoi, L, "GD", "LO", "DM1"),
        Dev("MNDB", "n", p.wn_aoi, L, "DM1", "QP", "VSS"),
        Dev("MNDC", "n", p.wn_aoi, L, "GD", "LOB", "DM2"),
        Dev("MNDD", "n", p.wn_aoi, L, "DM2", "QN", "VSS"),
    ]
    nm += _split("MNGP", "n", p.w_drv_n, L, "GP", "NA", "VSS")
    nm += _split("MNGN", "n", p.w_drv_n, L, "GN", "NB", "VSS")
    nm += _split("MSP", "n", p.w_switch, p.l_sw, "OUTP", "GP", "S")
    nm += _split("MSN", "n", p.w_switch, p.l_sw, "OUTN", "GN", "S")
    nm += _split("MSD", "n", p.w_switch, p.l_sw, "VDD", "GD", "S")
    if p.w_gate_load > 0:
        nm += _split("MGLP", "n", p.w_gate_load, L_MIN, "VSS", "GP", "VSS")
        nm += _split("MGLN", "n", p.w_gate_load, L_MIN, "VSS", "GN", "VSS")
    if p.comp_area > 0:
        # output-capacitance compensation: an NMOS gate on each output whose channel node is the
        # retimed enable QN.  Disabled (QN = 0): inverted, the output sees Cox W L to an AC
        # ground; enabled (QN = VDD): off.  It stands in for the capacitance an enabled cell's
        # conducting switch shows at its output, so the LO-averaged output capacitance does not
        # change with the code (the AM-PM mechanism it cancels; docs/switch.md).
        wc = _snap(max(W_MIN, p.comp_area / L_COMP))
        nm += _split("MCP", "n", wc, L_COMP, "QN", "OUTP", "QN")
        nm += _split("MCN", "n", wc, L_COMP, "QN", "OUTN", "QN")
    pm = [
        Dev("MPAT", "p", wp, L, "XA", "LO", "EN"),
        Dev("MPAF", "p", wp, L, "XA", "LOB", "QP"),
        Dev("MPA1", "p", wp, L, "QPB", "XA", "VDD"),
        Dev("MPA2", "p", p.ws(wp), L, "QP", "QPB", "VDD"),
        Dev("MPBT", "p", wp, L, "XB", "LOB", "QP"),
        Dev("MPBF", "p", wp, L, "XB", "LO", "QN"),
        Dev("MPB1", "p", wp, L, "QNB", "XB", "VDD"),
        Dev("MPB2", "p", p.ws(wp), L, "QN", "QNB", "VDD"),
        Dev("MPPA", "p", p.ws(p.wp_nand), L, "NA", "LO", "VDD"),
        Dev("MPPB", "p", p.ws(p.wp_nand), L, "NA", "QP", "VDD"),
        Dev("MPNA", "p", p.ws(p.wp_nand), L, "NB", "LOB", "VDD"),
        Dev("MPNB", "p", p.ws(p.wp_nand), L, "NB", "QN", "VDD"),
        Dev("MPDA", "p", p.wp_aoi, L, "DM3", "LO", "VDD"),
        Dev("MPDB", "p", p.wp_aoi, L, "DM3", "QP", "VDD"),
        Dev("MPDC", "p", p.wp_aoi, L, "GD", "LOB", "DM3"),
        Dev("MPDD", "p", p.wp_aoi, L, "GD", "QN", "DM3"),
    ]
    pm += _split("MPGP", "p", p.w_drv_p, L, "GP", "NA", "VDD")
    pm += _split("MPGN", "p", p.w_drv_p, L, "GN", "NB", "VDD")
    # every device wider than its finger limit becomes parallel instances (scaled gate chain too)
    return [x for d in nm + pm for x in _split(d.name, d.kind, d.w, d.l, d.d, d.g, d.s)]


def hdl21_module(p: SwitchParams, bulks: tuple[str, str] = ("VSS", "VDD")):
    """The cell as an Hdl21 module (ihp-hdl21 sg13_lv_nmos / sg13_lv_pmos).

    bulks = (NMOS bulk net, PMOS bulk net): the ports VSS/VDD for simulation; for LVS the
    substrate and NWell nets, which the layout ties to VSS/VDD through ptap1/ntap1 taps."""
    import hdl21 as h
    from hdl21.prefix import µ
    from ihp_hdl21 import IhpMosParams
    from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

    m = h.Module(name=p.name)
    sig = {}
    for n in PORTS:
        sig[n] = m.add(h.Inout(name=n))
    bmap = {"VSS": bulks[0], "VDD": bulks[1]}
    for d in devices(p):
        for n in (d.d, d.g, d.s, bmap[d.b]):
            if n not in sig:
                sig[n] = m.add(h.Signal(name=n))
    for d in devices(p):
        prim = LV_NMOS if d.kind == "n" else LV_PMOS
        par = IhpMosParams(w=round(d.w * 1e8) / 100 * µ, l=round(d.l * 1e8) / 100 * µ, ng=1)
        m.add(prim(par)(d=sig[d.d], g=sig[d.g], s=sig[d.s], b=sig[bmap[d.b]]), name=d.name)
    return m


_LOCK = threading.Lock()


@lru_cache(maxsize=None)
def spice_netlist(p: SwitchParams, bulks: tuple[str, str] = ("VSS", "VDD")) -> str:
    """SPICE subcircuit text of the cell, written by Hdl21 (vlsirtools SpiceNetlister).

    Hdl21 elaboration is not thread-safe: serialised here and cached per parameter set."""
    import io
    import hdl21 as h
    with _LOCK:
        buf = io.StringIO()
        h.netlist(hdl21_module(p, bulks), buf, fmt="spice")
        return buf.getvalue()
