"""Geometric check of the decoder-to-cell wiring of a built array GDS.

LVS cannot see which unary cell a thermometer output drives: all unary cells are the same
circuit (2^lsb unit sources on one tail, one switch cell), so two swapped T routes still
match.  The switching order is a geometric property, checked here on the GDS alone:

  * connectivity of Metal2..Metal5 with Via2..Via4, extracted flat by klayout.db;
  * decoder output T[j] / B[i] (its Metal3 pin label inside the decoder cell) -> the switch
    cell whose EN track (label EN) is on that net -> the net of that switch's S track (label
    S) -> the unit cells whose D bar (label D) is on that net;
  * unit grid indices are the ranks of the unit/dummy instance positions (ring included),
    so site (r, c) of order(rows, cols) is grid row 1 + r, columns 1 + c*K .. c*K + K.

Expected: T[j] reaches exactly the 2^lsb units of site order(rows, cols)[j]; B[i] reaches
2^i units of the binary row (the top inner row).
"""
from __future__ import annotations

from pathlib import Path

from .. import kit
from ..params import DacSpec
from . import order as _order

METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via2", "Via3", "Via4")


def _labels(ly, cell, layer: str) -> dict:
    """text -> (x, y) dbu of `layer` labels in `cell` (first one per string)."""
    li = ly.find_layer(*kit.layer(layer, "text"))
    out = {}
    if li is None:
        return out
    for sh in cell.shapes(li).each():
        if sh.is_text():
            out.setdefault(sh.text_string, (sh.text.x, sh.text.y))
    return out


def enable_map(gds: Path, top: str, dec_name: str) -> dict:
    """{decoder output: [(grid row, grid col), ...] of the unit cells it finally drives}
    ([] if its net reaches no switch EN; a list of several switches is flattened)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    # probe points (top coordinates) from the labels of the placed cells
    dec_pins, en, s_tr, d_bar, grid = {}, [], [], [], []
    for inst in t.each_inst():
        c = ly.cell(inst.cell_index)
        tr = inst.trans
        p = lambda xy: tr * db.Point(*xy)
        if c.name == dec_name:
            for n, xy in _labels(ly, c, "Metal3").items():
                if n.startswith(("T[", "B[")):
                    dec_pins[n] = p(xy)
        elif c.name.startswith("dutile_sw_"):
            lb = _labels(ly, c, "Metal2")
            en.append(p(lb["EN"]))
            s_tr.append(p(lb["S"]))
        elif c.name.startswith("dutile_uc_unit_") or c.name.startswith("dutile_uc_dummy_"):
            grid.append((tr.disp.x, tr.disp.y))
            if c.name.startswith("dutile_uc_unit_"):
                d_bar.append((tr.disp.x, tr.disp.y, p(_labels(ly, c, "Metal2")["D"])))
    if not dec_pins:
        raise ValueError(f"wiring: no decoder {dec_name} with T/B labels in {top}")
    xs = {x: i for i, x in enumerate(sorted({g[0] for g in grid}))}
    ys = {y: i for i, y in enumerate(sorted({g[1] for g in grid}))}
    # flat connectivity of the routing metals
    keep = {ly.layer(*kit.layer(n)) for n in METALS + VIAS}
    for li in ly.layer_indexes():
        if li not in keep:
            ly.clear_layer(li)
    t.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, t, []))
    reg = {n: l2n.make_layer(ly.layer(*kit.layer(n)), n) for n in METALS + VIAS}
    for n in METALS + VIAS:
        l2n.connect(reg[n])
    for k, v in enumerate(VIAS):
        l2n.connect(reg[METALS[k]], reg[v])
        l2n.connect(reg[v], reg[METALS[k + 1]])
    l2n.extract_netlist()

    def nid(layer, pt):
        n = l2n.probe_net(reg[layer], db.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
        return None if n is None else n.cluster_id

    en_ids = [nid("Metal2", q) for q in en]
    s_ids = [nid("Metal2", q) for q in s_tr]
    d_ids = [(ys[y], xs[x], nid("Metal2", q)) for x, y, q in d_bar]
    out = {}
    for name, q in dec_pins.items():
        i = nid("Metal3", q)
        units = []
        for k, e in enumerate(en_ids):
            if i is not None and e == i:
                units += [(r, c) for r, c, d in d_ids if d is not None and d == s_ids[k]]
        out[name] = sorted(units)
    return out


def check(spec: DacSpec, found: dict) -> list[str]:
    """Errors of a traced enable map against the switching order (empty when right)."""
    rows, cols = spec.matrix_shape()
    K = spec.unary_weight
    errs = []
    for j, (r, c) in enumerate(_order.order(rows, cols)):
        want = sorted((1 + r, 1 + c * K + k) for k in range(K))
        got = found.get(f"T[{j}]")
        if got != want:
            errs.append(f"T[{j}] reaches units {got}, site {(r, c)} is {want}")
    top_row = rows + 1
    for i in range(spec.lsb):
        got = found.get(f"B[{i}]") or []
        if len(got) != 2 ** i or any(r != top_row for r, _ in got):
            errs.append(f"B[{i}] reaches units {got}, expected {2 ** i} in grid row {top_row}")
    return errs
