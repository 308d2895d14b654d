"""Post-layout view of the balun: Magic extraction of everything but the spirals, plus the
spirals' own model.

What comes from where (no capacitance is counted twice):
- Magic (kit magicrc, `extract all`, `ext2spice cthresh 0`) on the laid-out balun with the four
  spiral instances removed: the kit devices as drawn (cap_cmim w/l, rppd w/l), every routing
  net's capacitance to substrate and between nets (TopMetal1 tracks, TopMetal2 columns, via
  stacks, MIM feed metal).  Without the spirals the nets OUTP, OUTN, O, M stay apart (Magic
  would merge a spiral's two ports into one wire; `extresist` segfaults there).
- dutile.spiral.model.subckt: each spiral's Ls, Rs (skin effect), Cs and its Cox/Csub/Rsub to
  the substrate, at flo - the spiral metal's capacitance comes only from here.
- Not modelled: the coupling capacitance between a spiral and the routing next to it (the
  spirals sit >= 6 um from any track and the tracks run outside the IND marker), and the
  resistance of the routing (Magic gives C only; the TopMetal tracks are 5 um wide).
Net labels: O and M get a TopMetal2 text label 1.5 um inside the TopMetal2 column at a spiral port lead so the extracted netlist
names them; OUTP, OUTN, OUT, VDD, VSS are the pins.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..signoff.magic import cap_af
from .netlist import Balun, BalunParams, SPIRAL_NAMES, spiral_cell_name


def extracted_block(p: BalunParams, run_dir: Path) -> dict:
    """Extract; return {'block': sim netlist text with subckt p.name (OUTP OUTN OUT VDD VSS),
    'pex': path, 'n_parasitic_c': count, 'c_total_f': sum of parasitic C}."""
    import klayout.db as db
    from ..signoff import extract_pex
    from ..spiral import model as sm
    from ..spiral.layout import port_positions
    from . import layout
    from .design import TOPOLOGY

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    rc_name = f"{p.name}_rc"
    ly, top, info = layout.build(p, top_name=rc_name)
    spiral_names = {spiral_cell_name(p, n) for n in SPIRAL_NAMES}
    spiral_cells = {c.cell_index() for c in ly.each_cell() if c.name in spiral_names}
    # label O and M at a lead end of a spiral they connect to, then drop the spiral instances
    txt = layout._li(ly, "TopMetal2", "text")
    need = {"O": None, "M": None}
    for inst in list(top.each_inst()):
        if inst.cell_index in spiral_cells:
            inst.delete()
    for lname, t, g in info["spirals"]:
        a, b, _ = TOPOLOGY[lname]
        pp = port_positions(g)
        for pin, net in (("LA", a), ("LB", b)):
            if net in need and need[net] is None:
                v = t * db.DPoint(*pp[pin])
                into = t * db.DPoint(pp[pin][0], pp[pin][1] + pp["dir"][pin] * 1.5)   # 1.5 um into the column
                need[net] = (into.x, into.y)
    for net, xy in need.items():
        top.shapes(txt).insert(db.DText(net, db.DTrans(db.DVector(*xy))))
    for ci in spiral_cells:
        ly.delete_cell(ci)
    gds = run_dir / f"{rc_name}.gds"
    ly.write(str(gds))
    pex = extract_pex(gds, rc_name, run_dir / "magic")
    text = pex.read_text()
    m = re.search(rf"^\.subckt {re.escape(rc_name)} (.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"extraction: no .subckt {rc_name} in {pex}")
    ports = m.group(1).split()
    end = re.search(r"^\.ends", text[m.end():], re.M | re.I)
    body = text[m.end():m.end() + end.start()]
    nets = set(re.findall(r"\S+", " ".join(l for l in body.splitlines() if l and l[0] in "XxCc")))
    if not {"OUTP", "OUTN", "OUT", "VDD", "VSS"} <= set(ports) or not {"O", "M"} <= nets:
        raise RuntimeError(f"extraction: ports {ports} / internal O, M missing (a short or a lost label)")
    caps = re.findall(r"^C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([fpa]?)", body, re.M)
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}
    c_tot = sum(float(v) * scale[u] for v, u in caps)
    # the device subcircuits Magic wrote (everything before the top cell), renamed rc_<cell> so
    # that the PCell cells "rppd", "cmim" do not shadow the kit's model subcircuits
    cellnames = set(re.findall(r"^\.subckt (\S+)", text[:m.start()], re.M | re.I))
    pre = re.sub(r"^(\.subckt )(\S+)", lambda k: k.group(1) + "rc_" + k.group(2), text[:m.start()],
                 flags=re.M | re.I)
    body = "\n".join(
        (ln.rsplit(None, 1)[0] + " rc_" + ln.rsplit(None, 1)[1])
        if ln[:1] in ("X", "x") and ln.split()[-1] in cellnames else ln
        for ln in body.splitlines())
    pre, body = fold_resistor_bodies(pre, body)
    body = canonical_order(body)
    lines = [f"* {p.name}: extracted view (Magic C + devices, spirals from dutile.spiral.model)", pre]
    for lname in SPIRAL_NAMES:
        lines.append(sm.subckt(p.geoms[lname], p.flo, spiral_cell_name(p, lname)))
    lines.append(f".subckt {p.name} {' '.join(ports)}")
    lines.append(body.strip("\n"))
    for lname in SPIRAL_NAMES:
        a_, b_, _ = TOPOLOGY[lname]
        lines.append(f"X{lname} {a_} {b_} VSS {spiral_cell_name(p, lname)}")
    lines.append(f".ends {p.name}")
    block = "\n".join(lines) + "\n"
    if ports != ["OUTP", "OUTN", "OUT", "VDD", "VSS"]:
        raise RuntimeError(f"extraction: port order {ports} differs from the schematic's")
    par, dropped = parasitic_overlay(text, rc_name)
    return {"block": block, "pex": str(pex), "n_parasitic_c": len(caps),
            "c_total_f": c_tot, "ports": ports, "overlay": par, "dropped_f": dropped}


def canonical_order(body: str) -> str:
    """The top cell's elements in an order that does not depend on Magic's: devices (X) sorted
    by their nodes, cell and parameters, then capacitors (each with its two nets in name order)
    sorted by nets and value and renamed C0, C1, ... in that order; other lines first, as they
    came.  A continuation line (`+`) is refused: ValueError.  Magic writes the same
    elements in another order from one run to the next (the same layout, two runs: C0 `M O
    0.7198f` in one is C8 in the other), and ngspice numbers nodes in the order it meets them,
    so the order moves the numerics: a settled code of the DAC benches stops one check earlier
    or later, which moved the extracted INL at ss on five codes by 0.1 LSB (docs/postlayout.md
    "Issue 32")."""
    other, xs, cs = [], [], []
    for ln in body.splitlines():
        if not ln.strip():
            continue
        f = ln.split()
        if ln[0] == "+":
            raise ValueError("balun extraction: a continuation line in the top cell; the canonical "
                             "order needs one element per line")
        if ln[0] in "Xx":
            xs.append((f[1:], ln))
        elif ln[0] in "Cc" and len(f) >= 4:
            cs.append(sorted(f[1:3]) + f[3:])         # a capacitor's two nets in either order
        else:
            other.append(ln)
    xs.sort(key=lambda x: x[0])
    cs.sort()
    return "\n".join(other + [ln for _, ln in xs] + [f"C{i} " + " ".join(f) for i, f in enumerate(cs)]) + "\n"


def fold_resistor_bodies(pre: str, body: str) -> tuple[str, str]:
    """Magic gives each rppd a body node (the resistor's poly under the salicide block) that is
    tied to the rest of the circuit by capacitances only: no DC path, so ngspice's operating
    point is singular once the block meets MOS devices.  The body is the resistor itself: its
    capacitance is folded onto the two ends, half to each (the pi section of a distributed RC),
    and the end-to-body couplings (one conductor) are dropped.  Same charge, no floating node."""
    subs = {}
    out_pre = []
    for blk in re.split(r"(?=^\.subckt )", pre, flags=re.M | re.I):
        m = re.match(r"^\.subckt (\S+) (.*)$", blk, re.M | re.I)
        x0 = re.search(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\b", blk, re.M | re.I) if m else None
        if not m or not x0:
            out_pre.append(blk)
            continue
        ports = m.group(2).split()
        a, b, sub = x0.groups()
        bodies = [q for q in ports if q not in (a, b, sub)]
        if not bodies:
            out_pre.append(blk)
            continue
        subs[m.group(1)] = (ports, a, b, bodies)
        lines = []
        for ln in blk.splitlines():
            if ln.lower().startswith(".subckt"):
                ln = f".subckt {m.group(1)} " + " ".join(q for q in ports if q not in bodies)
            elif ln[:1] and ln[0] in "Cc":
                lines.extend(_fold_cap(ln, {q: (a, b) for q in bodies}))
                continue
            lines.append(ln)
        out_pre.append("\n".join(lines) + "\n")
    # top level: instances of those subcircuits lose the body argument; caps on a body net fold
    fold = {}
    new_body = []
    for ln in body.splitlines():
        t = ln.split()
        if t and ln[0] in "Xx" and t[-1] in subs:
            ports, a, b, bodies = subs[t[-1]]
            conn = dict(zip(ports, t[1:-1]))
            for q in bodies:
                fold[conn[q]] = (conn[a], conn[b])
            ln = " ".join([t[0]] + [conn[q] for q in ports if q not in bodies] + [t[-1]])
        new_body.append(ln)
    body = "\n".join(sum((_fold_cap(l, fold) if l[:1] and l[0] in "Cc" else [l] for l in new_body), []))
    return "".join(out_pre), body


def _fold_cap(ln: str, fold: dict) -> list[str]:
    """A capacitor line with any node in fold (node -> (end a, end b)) split over the ends."""
    t = ln.split()
    if len(t) < 4 or not (t[1] in fold or t[2] in fold):
        return [ln]
    c = _val(t[3])

    def ends(n):
        return fold.get(n, (n, n))
    out = []
    k = 0
    for x in ends(t[1]):
        for y in ends(t[2]):
            k += 1
            if x != y:
                out.append(f"{t[0]}_f{k} {x} {y} {c / 4:.6g}")
    return out


NAMED = ("OUTP", "OUTN", "OUT", "VDD", "VSS", "O", "M")


def parasitic_overlay(pex_text: str, top: str) -> tuple[dict, float]:
    """Magic's capacitances flattened onto the named nets: {(a, b): C in F} (a < b), each pair's
    sum on the 1 aF grid, and the sum of the capacitance left out because one end is not a
    named net (rppd body nodes)."""
    cells: dict = {}
    cur = None
    for ln in pex_text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            cells[cur] = {"ports": t[2:], "caps": [], "inst": []}
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "Cc":
            cells[cur]["caps"].append((t[1], t[2], _val(t[3])))
        elif cur and t[0][0] in "Xx":
            cells[cur]["inst"].append((t[-1], t[1:-1]))
    out: dict = {}
    dropped = 0.0

    def add(a, b, c):
        nonlocal dropped
        if a == b:
            return
        if a in NAMED and b in NAMED:
            k = tuple(sorted((a, b)))
            out[k] = out.get(k, 0.0) + c
        else:
            dropped += c
    t = cells[top]
    for a, b, c in t["caps"]:
        add(a, b, c)
    for cname, nets in t["inst"]:
        if cname not in cells:
            continue          # a kit device (cap_cmim / rppd): not a parasitic
        m = dict(zip(cells[cname]["ports"], nets))
        m["sub"] = m.get("sub", "VSS")
        for a, b, c in cells[cname]["caps"]:
            add(m.get(a, a + "@"), m.get(b, b + "@"), c)
    # on the 1 aF grid of the extracted views (signoff.magic.cap_af): the balun loop reads this
    # overlay, and another summation order of Magic's parts must not give it another input
    return {k: cap_af(c) * 1e-18 for k, c in out.items()}, dropped


def _val(tok: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
    tok = tok.strip()
    if tok[-1].isalpha():
        return float(tok[:-1]) * scale[tok[-1].lower()]
    return float(tok)


def overlay_lines(par: dict) -> list[str]:
    """The overlay's cards, each value in whole aF (parasitic_overlay puts it on that grid)."""
    return [f"Cpar{i} {a} {b} {round(c / 1e-18)}e-18" for i, ((a, b), c) in enumerate(sorted(par.items()))]
