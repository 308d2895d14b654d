"""LVS view of one DAC array, written from the same leaf generators as the layout and the
simulation netlist (dutile.array.netlist):

  * the same devices as the simulation view: per cell, `weight` unit sources (dutile.unitcell
    netlist: source + cascode) on the cell's tail net, and one switch cell of that weight
    (dutile.switch.cell device list);
  * with the merged decoder, one kit antenna diode (dantenna) per decoder input;
  * plus the layout-only devices: dummy sources (every terminal on VSS), the kit ptap1 ties of
    the guard edge/corner cells and of the switch cells, and the ntap1 ties of the switch NWells.
The view is flat (M / R cards in one subcircuit): the kit deck's `align` then flattens the
layout to the same single level, so no cell of ours is compared as a black box.  Substrate =
VSS (every unit cell carries a VSS tap); each switch cell's NWell is its own net tied to VDD
by its ntap1 ties.

Ports and the bias branch are those of the simulation view: VBN is the IREF node, VBC an
internal net.  Layout-only: dummies, ptap1/ntap1 ties; the bias PMOS are drawn with several
fingers (NWell under 3 um), compared by total W and L.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..unitcell import layout as ul, netlist as ucn
from .layout import ArrayLayout


def _m_lines(cdl: str) -> list[list[str]]:
    return [l.split() for l in cdl.splitlines() if l[:1] in "Mm"]


def ports(a: ArrayLayout) -> list[str]:
    """Ports of the LVS top: with the merged decoder its inputs (CLK RST_N M[..] L[..]),
    the EN nets then being internal; without it the EN pins of the simulation view."""
    head = ["OUTP", "OUTN", "VDD", "VSS", "IREF", "LO", "LOB"]
    if a.decoder is not None:
        from ..decoder.gen import DecoderSpec
        return head + DecoderSpec(a.spec.msb, a.spec.lsb).inputs
    t = sorted((c.en for c in a.cells if c.kind == "unary"), key=lambda s: int(s[4:]))
    b = sorted((c.en for c in a.cells if c.kind == "binary"), key=lambda s: int(s[4:]))
    return head + t + b


def decoder_cdl(a: ArrayLayout) -> str:
    """The decoder's routed CDL (OpenROAD write_cdl -include_fillers) with plain bus brackets,
    after a quoted include of the kit's stdcell CDL (as dutile.decoder.flow.lvs_netlist)."""
    from ..decoder.flow import sc
    cdl = a.decoder.cdl.read_text().replace("\\[", "[").replace("\\]", "]")
    return f'.INCLUDE "{sc("cdl", "sg13g2_stdcell.cdl")}"\n' + cdl


def decoder_call(a: ArrayLayout) -> str:
    """The decoder instance: T[j] on net EN_T<j>, B[i] on EN_B<i>, the rest by name."""
    m = lambda p: (f"EN_T{p[2:-1]}" if p.startswith("T[") else
                   f"EN_B{p[2:-1]}" if p.startswith("B[") else p)
    return f"Xdec {' '.join(m(p) for p in a.decoder.ports)} {a.decoder.name}"


def antenna_diodes(a: ArrayLayout) -> list[str]:
    """The kit antenna diodes on the decoder inputs (dutile.array.layout._antenna_diodes), as
    the kit deck extracts them: device `dantenna` (EnDiode: anode = the PWell = substrate =
    VSS, cathode = the input net; area and perimeter compared within 1 %), written as the kit's
    own stdcell CDL writes its antenna cell (`D.. VSS A dantenna m=1 w= l= a= p=`)."""
    from .layout import antenna_diode
    ad = antenna_diode()
    return [f"Dant_{k} VSS {net} {ad['model']} m=1 w={ad['w']:g}u l={ad['l']:g}u "
            f"a={ad['a']:g}p p={ad['p']:g}u" for k, (net, _, _) in enumerate(a.decoder.diodes)]


def netlist(a: ArrayLayout) -> str:
    from ..switch.cell import devices, array_params
    from ..switch.layout import tap_counts
    p = a.unit_params
    unit = _m_lines(ucn.UnitSource(p, "u").cdl())
    dummy = _m_lines(ucn.DummySource(p, "d").cdl())
    out = [f"* LVS view of {a.top} (dutile.array.lvs)"]
    if a.decoder is not None:
        out.append(decoder_cdl(a))
    out.append(f".SUBCKT {a.top} {' '.join(ports(a))}")
    if a.decoder is not None:
        out.append(decoder_call(a))
        out += antenna_diodes(a)
    k = 0
    for c in a.cells:
        s = f"s_{c.label}"
        for u in range(c.weight):
            for f in unit:
                # Mxs x VBN VSS VSS ... / Mxc D VBC x VSS ...
                m = {"x": f"x_{c.label}_{u}", "D": s, "VBN": "IREF"}
                out.append(" ".join([f"{f[0]}_{c.label}_{u}"] + [m.get(t, t) for t in f[1:5]] + f[5:]))
        sp = array_params(a.spec.iunit, c.weight, a.spec.unary_weight)
        pm = {"OUTP": "OUTP", "OUTN": "OUTN", "VDD": "VDD", "VSS": "VSS", "S": s, "LO": "LO",
              "LOB": "LOB", "EN": c.en}
        nw = f"nw_{c.label}"
        ren = lambda net: pm.get(net, f"{net}_{c.label}")
        for dv in devices(sp):
            model = "sg13_lv_nmos" if dv.kind == "n" else "sg13_lv_pmos"
            b = "VSS" if dv.kind == "n" else nw
            out.append(f"M{dv.name}_{c.label} {ren(dv.d)} {ren(dv.g)} {ren(dv.s)} {b} {model} "
                       f"W={dv.w * 1e6:.3f}u L={dv.l * 1e6:.3f}u")
        npt, nnt = tap_counts(sp)
        out += [f"Rptap{i}_{c.label} VSS VSS ptap1 A=0.6084p P=3.12u" for i in range(npt)]
        out += [f"Rntap{i}_{c.label} VDD {nw} ntap1 A=0.6084p P=3.12u" for i in range(nnt)]
        k += 1
    # bias branch: the simulation netlist's xb_ devices; PMOS bulks on the bias NWell (ntap1)
    for v in a.bias:
        b = "nw_bias" if v["model"].endswith("pmos") else v["b"]
        out.append(f"M{v['name']} {v['d']} {v['g']} {v['s']} {b} {v['model']} "
                   f"W={v['w']:g}u L={v['l']:g}u")
    for i in range(a.bias[0]["ntaps"] if a.bias else 0):
        out.append(f"Rntap_bias{i} VDD nw_bias ntap1 A=0.6084p P=3.12u")
    for i in range(a.counts["dummy"]):
        for f in dummy:
            out.append(" ".join([f"{f[0]}_d{i}"] + f[1:]))
    kinds = {"edge_tb": "tb", "edge_tb_bus": "tb", "edge_lr": "lr", "corner": "corner"}
    for kind, kk in kinds.items():
        ar, pe = ul.ptap1_size(p, kk)
        for i in range(a.counts[kind]):
            out.append(f"R{kind}{i} VSS VSS ptap1 A={ar:g}p P={pe:g}u")
    out += [".ENDS", ""]
    return "\n".join(out)


def write(a: ArrayLayout, path: Path) -> Path:
    path = Path(path)
    path.write_text(netlist(a))
    return path
