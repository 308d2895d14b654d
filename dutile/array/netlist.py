"""Hierarchical SPICE netlist of one DAC array (simulation view; leaf subcircuits referenced).

Top subcircuit `dutile_array_<size>` ports (in this order):
    OUTP OUTN VDD VSS IREF LO LOB EN_T0 .. EN_T<2^msb-2> EN_B0 .. EN_B<lsb-1>
  EN_T<j>: thermometer output j of the decoder; it enables the unary cell at site
           dutile.array.order.order(rows, cols)[j] (common-centroid order; the site is named in
           the instance names, xu_r<r>c<c>_<k>).
  EN_B<i>: binary LSB bit i (weight 2^i).
  IREF   : reference current pin (current flows INTO the pin; iunit nominal).

Contents (no ideal element: only kit sg13_lv_nmos / sg13_lv_pmos devices):
  * unary cell at site (r, c): 2^lsb separate unit-source INSTANCES (each its own mismatch draw)
    whose drains join the tail node of one switch cell of weight 2^lsb;
  * binary cell i: 2^i unit-source instances + one switch cell of weight 2^i;
  * bias branch: IREF into a low-voltage cascode replica of the unit source (source gate tied to
    the top = VBN, the dutile.unitcell.sizing.bias_point arrangement); a 1/k copy of the unit
    source (gate VBN, k = vbc_scale(iunit): iunit / k nearest I_VBC_MAX) sinks iunit/k from a PMOS mirror that feeds a diode-connected sg13_lv_nmos
    (L = 1 um, width from dutile.unitcell.benches.vbc_diode_width) giving VBC;
    MOS capacitors on VBN and VBC hold the bias lines against the switching kick-back.
  The dummy ring (dummy / edge / corner cells) conducts nothing and is not in the simulation view
  (it is in the layout/LVS view of issue 6).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..params import DacSpec
from . import order as _order

L_BIAS_P = 0.5        # um, PMOS mirror length
J_BIAS_P = 10e-6      # A per um of PMOS mirror width (|Vov| ~ 0.2 V at tt)
I_VBC_MAX = 20e-6     # A: the VBC branch (copy, PMOS mirror, diode) carries iunit / k, k the
                      # integer nearest iunit / I_VBC_MAX (>= 1): VBC only biases cascode gates
                      # (no DC current), so the branch is kept small: at N = 4 (280 uA units) a
                      # full-unit copy was 0.21 mA of the 6 mA supply budget, and at N = 6 the
                      # 66.7 uA branch was 67 uA of it (22 uA now: k = 3)


def vbc_scale(iunit: float) -> int:
    return max(1, round(iunit / I_VBC_MAX))
BIAS_CAP_W, BIAS_CAP_L = 10.0, 5.0   # um, MOS bias-line capacitors (~0.4 pF each)


@dataclass
class ArrayNetlist:
    spec: DacSpec
    top: str
    ports: list
    text: str            # leaf subcircuits + top subcircuit
    unit_name: str
    sizing: dict
    cells: list          # [(kind, label, enable pin, weight, [unit instance names])]

    def write(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text)
        return path


def _flat(spice: str) -> str:
    """Hdl21 netlist -> one line per element, comments dropped, quotes kept."""
    out: list[str] = []
    for ln in spice.splitlines():
        if ln.startswith("*") or not ln.strip():
            continue
        if ln.startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return "\n".join(out) + "\n"


def en_pins(spec: DacSpec) -> tuple[list[str], list[str]]:
    return [f"EN_T{j}" for j in range(spec.n_unary)], [f"EN_B{i}" for i in range(spec.lsb)]


def ports(spec: DacSpec) -> list[str]:
    t, b = en_pins(spec)
    return ["OUTP", "OUTN", "VDD", "VSS", "IREF", "LO", "LOB"] + t + b


def code_levels(spec: DacSpec, code: int) -> dict:
    """{pin: 0/1} of the enable pins for a binary input code (decoder function, ideal)."""
    if not 0 <= code < 2 ** spec.bits:
        raise ValueError(f"code {code} outside 0..{2 ** spec.bits - 1}")
    t, b = en_pins(spec)
    nt = code >> spec.lsb
    lv = {p: int(j < nt) for j, p in enumerate(t)}
    lv.update({p: (code >> i) & 1 for i, p in enumerate(b)})
    return lv


def generate(spec: DacSpec, sz: dict | None = None) -> ArrayNetlist:
    from ..switch.cell import array_params, spice_netlist
    from ..unitcell import netlist as ucn, sizing
    from ..unitcell.benches import L_VBC, vbc_diode_width

    sz = sz or sizing.size_unit(spec.iunit, spec.bits)
    up = ucn.UnitParams.from_sizing(sz)
    tag = f"{round(spec.iunit * 1e7):d}"
    unit_name = f"dutile_unit_i{tag}"
    top = f"dutile_array_{spec.name}_i{tag}"
    parts = [f"* Dutile DAC array {spec.name}: {spec.bits} bits, {spec.msb} unary MSBs "
             f"({spec.n_unary} cells of {spec.unary_weight} units), {spec.lsb} binary LSBs, "
             f"iunit {spec.iunit * 1e6:.4g} uA\n"]
    parts.append(_flat(ucn.UnitSource(up, unit_name).spice()))
    sw_names = {}
    for w in sorted({spec.unary_weight} | {2 ** i for i in range(spec.lsb)}):
        p = array_params(spec.iunit, w, spec.unary_weight)
        sw_names[w] = p.name
        parts.append(_flat(spice_netlist(p)))

    pts = ports(spec)
    tpins, bpins = en_pins(spec)
    rows, cols = spec.matrix_shape()
    seq = _order.order(rows, cols)
    body = [f".SUBCKT {top} {' '.join(pts)}"]
    cells = []

    def cell(label, en, weight):
        s = f"s_{label}"
        insts = []
        for k in range(weight):
            n = f"xu_{label}_{k}"
            body.append(f"{n} {s} VBN VBC VSS {unit_name}")
            insts.append(n)
        body.append(f"xsw_{label} OUTP OUTN VDD VSS {s} LO LOB {en} {sw_names[weight]}")
        cells.append(("unary" if weight == spec.unary_weight and label.startswith("r") else "binary",
                      label, en, weight, insts))

    for j, (r, c) in enumerate(seq):
        cell(f"r{r}c{c}", tpins[j], spec.unary_weight)
    for i in range(spec.lsb):
        cell(f"b{i}", bpins[i], 2 ** i)

    k = vbc_scale(spec.iunit)
    wb = vbc_diode_width(spec.iunit / k, sz["VBC"])
    wp = max(0.5, round(spec.iunit / k / J_BIAS_P, 2))
    ngc = max(1, round(up.ngs / k))
    wcs = round(round(up.ws / k / ngc / 0.005) * 0.005 * ngc, 3)   # fingers on the 5 nm grid
    body += [
        "* bias branch: IREF -> low-voltage cascode replica (VBN), PMOS mirror -> VBC diode",
        f"xb_rs bx IREF VSS VSS sg13_lv_nmos w={up.ws}u l={up.ls}u ng={up.ngs} m=1",
        f"xb_rc IREF VBC bx VSS sg13_lv_nmos w={up.wc}u l={up.lc}u ng={up.ngc} m=1",
        "rb_n IREF VBN 0",  # placeholder removed below (VBN is the IREF node)
        f"xb_cs bp IREF VSS VSS sg13_lv_nmos w={wcs}u l={up.ls}u ng={ngc} m=1",
        f"xb_p1 bp bp VDD VDD sg13_lv_pmos w={wp}u l={L_BIAS_P}u ng=1 m=1",
        f"xb_p2 VBC bp VDD VDD sg13_lv_pmos w={wp}u l={L_BIAS_P}u ng=1 m=1",
        f"xb_vc VBC VBC VSS VSS sg13_lv_nmos w={wb}u l={L_VBC}u ng=1 m=1",
        f"xb_cn VSS IREF VSS VSS sg13_lv_nmos w={BIAS_CAP_W}u l={BIAS_CAP_L}u ng=1 m=1",
        f"xb_cc VSS VBC VSS VSS sg13_lv_nmos w={BIAS_CAP_W}u l={BIAS_CAP_L}u ng=1 m=1",
        f".ENDS {top}",
    ]
    # VBN is the IREF node itself: no element between them
    body = [l for l in body if not l.startswith("rb_n")]
    body = [re.sub(r"\bVBN\b", "IREF", l) if l.startswith("xu_") else l for l in body]
    parts.append("\n".join(body) + "\n")
    return ArrayNetlist(spec, top, pts, "".join(parts), unit_name, sz, cells)


def stage(spec: DacSpec, out: Path) -> dict:
    """`dutile build` stage array_netlist: build/<size>/array_netlist/<top>.spice."""
    a = generate(spec)
    f = a.write(Path(out) / f"{a.top}.spice")
    n_units = sum(len(c[4]) for c in a.cells)
    return {"netlist": f.name, "top": a.top, "ports": a.ports, "unit_instances": n_units,
            "cells": len(a.cells)}
