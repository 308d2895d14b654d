"""Post-layout characterisation of the DAC array (issue 8, "After extraction").

The array GDS of the `array` stage (unit matrix, dummy ring, switch column, bias branch and the
merged stdcell decoder) is extracted by Magic (kit magicrc, `extract all`, `ext2spice cthresh 0`:
devices as drawn plus every routing capacitance to substrate and net to net; no resistance -
dutile.signoff.extract_pex, as for the balun), and turned into a simulation subcircuit that
replaces the schematic array (dutile.array.netlist.generate) in the characterisation benches:

* same name and port order as the schematic: OUTP OUTN VDD VSS IREF LO LOB EN_T0.. EN_B0..;
* the decoder: its transistors are removed from the extracted top cell and the nets its
  T[j] / B[i] outputs drive become the EN_T<j> / EN_B<i> ports (the benches drive them with
  ideal DC sources, as they do the schematic's EN pins).  Everything Magic extracted on those
  nets stays: the EN channel (Metal2 extension, Metal3 verticals, Metal4 runs) and its coupling
  to LO, LOB and the supplies.  Every other decoder node (its inputs CLK, RST_N, M[..], L[..]
  and the stdcell nodes) is a static logic level in these benches: tied to VSS (an AC ground,
  as a driven logic level is), its capacitances kept (they land on VSS);
* Magic's device cells (PCells: nmos, pmos, ...), the unit, dummy and edge cells are inlined;
  each switch cell stays one subcircuit per weight (dutile_sw_..._w<k>_pex), its transistors
  renamed to the schematic's names (xMNAT, xMSP, ...) by a graph match against the schematic
  switch (device type, W, L and connectivity, ports fixed) - the match is the check that the
  extracted switch is the schematic's, and the names let benches.static_latch_view make the
  latches transparent in the static sp/ac decks exactly as for the schematic;
* capacitances are summed per node pair over the hierarchy: Magic writes, in the parent,
  corrections (often negative) to its subcells' capacitances on the nets the subcell exposes as
  ports; a capacitor between two ports of a switch is therefore moved to the parent (per
  instance) and added to those corrections (Magic exposes every switch net, so in practice
  all switch capacitance ends up per instance in the top cell);
* nodes that touch only capacitors (metal with no device terminal, no port: e.g. floating
  edge-cell metal) are eliminated exactly by the star-mesh transform (C_ij = C_i C_j / sum C),
  so ngspice's operating point has no floating node (same purpose as
  dutile.balun.extract.fold_resistor_bodies; the array has no resistor);
* antenna diodes (dantenna) on the decoder inputs sit between two nodes tied to VSS: dropped;
* transistors whose four terminals are one net (the dummy ring's devices: drain, gate, source
  and bulk all on VSS) carry no current into any node and are dropped, and the fingers of one
  transistor become one instance with the kit's multiplier m (merge_fingers); both keep the
  circuit's equations (docs/postlayout.md "Issue 32" has the runs that compared them);
* capacitors of 0 F (and pairs whose corrected sum is not positive) are dropped.

    PYTHONPATH=. .venv/bin/python -m dutile.characterise.postlayout --bits 6 \
        [--corners default] [--codes short|all|c1,c2] [--jobs 4] [--build-root build] \
        [--out build/<size>/postlayout] [--schematic-json results.json]

writes <out>/postlayout.md (schematic beside extracted per corner, spec limits and margins),
<out>/results.json (the extracted run's figures in the dutile spec-check format),
<out>/results_full.json (both runs' raw results), <out>/array_extracted.spice.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

from .. import kit
from ..params import DacSpec, make_spec

SW_PORTS = ("OUTP", "OUTN", "VDD", "VSS", "S", "LO", "LOB", "EN")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DIODES = ("dantenna", "dpantenna")          # antenna diodes on the decoder inputs


# ----------------------------------------------------------------------------- SPICE parsing
def _lines(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.strip())
    return [l for l in out if l and not l.startswith("*")]


def _val(tok: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}
    t = tok.strip().lower()
    if t and t[-1] in scale:
        return float(t[:-1]) * scale[t[-1]]
    return float(t)


def parse(text: str) -> dict:
    """{subckt: {"ports": [...], "x": [(name, nodes, cell, params)], "c": [(name, a, b, F)]}}.
    X lines whose cell is a MOS model are devices (cell = model, params = 'w=.. l=..' text)."""
    cells: dict = {}
    cur = None
    for ln in _lines(text):
        t = ln.split()
        k = t[0].lower()
        if k == ".subckt":
            cur = {"ports": t[2:], "x": [], "c": []}
            cells[t[1]] = cur
        elif k == ".ends":
            cur = None
        elif k.startswith("."):
            if k != ".end":        # (.include, .option, .param ... would change what is simulated)
                raise ValueError(f"postlayout: unexpected control line in extracted netlist: {ln[:60]}")
        elif cur is None:
            raise ValueError(f"postlayout: element outside any .subckt in extracted netlist: {ln[:60]}")
        elif k[0] == "x":
            i = next((j for j in range(1, len(t)) if "=" in t[j]), len(t))
            cur["x"].append((t[0], t[1:i - 1], t[i - 1], " ".join(t[i:])))
        elif k[0] == "c":
            cur["c"].append((t[0], t[1], t[2], _val(t[3])))
        else:
            raise ValueError(f"postlayout: unexpected element in extracted netlist: {ln[:60]}")
    return cells


def _flatten(cells: dict, name: str, keep, prefix: str, conn: dict, out: dict, gname) -> None:
    """Inline `name` (nodes mapped by conn, internal nodes prefixed) into out; instances of
    cells for which keep(cell) is true stay instances."""
    c = cells[name]

    def n(x):
        return conn[x] if x in conn else gname(prefix + x)
    for xn, nodes, cell, par in c["x"]:
        if cell in cells and cell != name and not keep(cell):   # (a kit device cell may carry the model's name)
            sub = cells[cell]
            _flatten(cells, cell, keep, prefix + xn + "/", dict(zip(sub["ports"], [n(a) for a in nodes])),
                     out, gname)
        else:
            out["x"].append((prefix + xn, [n(a) for a in nodes], cell, par))
    for cn, a, b, v in c["c"]:
        out["c"].append((prefix + cn, n(a), n(b), v))


def _safe(node: str) -> str:
    s = re.sub(r"[^A-Za-z0-9_]", "_", node)
    return s if not s[:1].isdigit() else "n" + s


# ----------------------------------------------------------------------------- graph match
def _colour(obj) -> str:
    """A stable colour id for a colour-refinement label: a digest of its repr (tuples of str,
    int and float only), the same in every Python process (the built-in hash() of a str is
    salted per process, PYTHONHASHSEED)."""
    return hashlib.blake2b(repr(obj).encode(), digest_size=10).hexdigest()


def match_devices(sch: list, ext: list, fixed: tuple = SW_PORTS) -> dict:
    """Map extracted MOS devices onto schematic devices.  sch / ext: [(name, d, g, s, b, model,
    w_um, l_um)].  Colour refinement on the bipartite device/net graph (source and drain
    interchangeable), port nets fixed by name, ties broken by individualisation (the tied class
    with the least colour id, its first device in list order; colour ids are stable digests,
    _colour, so the pairing is the same in every process).
    Returns {ext name: sch name}; raises ValueError if the two are not the same circuit."""
    if len(sch) != len(ext):
        raise ValueError(f"switch match: {len(sch)} schematic vs {len(ext)} extracted devices")

    def graph(devs, tag):
        nets = defaultdict(list)
        for i, (nm, d, g, s, b, m, w, l) in enumerate(devs):
            for role, x in (("sd", d), ("g", g), ("sd", s), ("b", b)):
                nets[x].append((i, role))
        dcol = [(m, round(w, 3), round(l, 3)) for (_, _, _, _, _, m, w, l) in devs]
        ncol = {x: (x if x in fixed else "~") for x in nets}
        return devs, nets, dcol, ncol

    G = [graph(sch, "s"), graph(ext, "e")]

    def refine():
        for _ in range(60):
            new = []
            for devs, nets, dcol, ncol in G:
                dc = [_colour((dcol[i], ncol[g], tuple(sorted((ncol[d], ncol[s]))), ncol[b]))
                      for i, (_, d, g, s, b, _, _, _) in enumerate(devs)]
                nc = {x: _colour((ncol[x], tuple(sorted((dc[i], r) for i, r in v)))) for x, v in nets.items()}
                new.append((dc, nc))
            changed = False
            for k, (dc, nc) in enumerate(new):
                devs, nets, dcol, ncol = G[k]
                if len(set(dc)) != len(set(dcol)) or len(set(nc.values())) != len(set(ncol.values())):
                    changed = True
                G[k] = (devs, nets, dc, nc)
            if not changed:
                return

    refine()
    for _ in range(len(G[0][2]) + 1):      # each pass individualises one device: bounded
        cs, ce = G[0][2], G[1][2]
        if sorted(cs) != sorted(ce):
            raise ValueError("switch match: extracted switch differs from the schematic "
                             "(device sizes or connectivity)")
        amb = [c for c in set(cs) if cs.count(c) > 1]
        if not amb:
            break
        c = min(amb)                       # individualise one device of the first tied class
        i, j = cs.index(c), ce.index(c)
        for k, idx in ((0, i), (1, j)):
            dcol = list(G[k][2])
            dcol[idx] = _colour((c, "pick"))
            G[k] = (G[k][0], G[k][1], dcol, G[k][3])
        refine()
    else:
        raise ValueError("switch match: ties left after individualising every device")
    by = {c: sch[i][0] for i, c in enumerate(G[0][2])}
    return {ext[i][0]: by[c] for i, c in enumerate(G[1][2])}


def _schematic_switches(spec: DacSpec) -> dict:
    from ..array import netlist as an
    cells = parse(an.generate(spec).text)
    out = {}
    for name, c in cells.items():
        if not name.startswith("dutile_sw_"):
            continue
        devs = []
        for xn, nodes, model, par in c["x"]:
            p = dict(kv.split("=") for kv in par.split())
            w = _val(p["w"].strip("'")) * 1e6
            l = _val(p["l"].strip("'")) * 1e6
            devs.append((xn[1:], *nodes[:4], model, w, l))
        out[name] = devs
    return out


# ----------------------------------------------------------------------------- star-mesh
def sum_caps(caps: list) -> tuple[dict, float]:
    """Capacitances summed per unordered node pair: {(a, b): F}, a < b.  Magic's hierarchical
    extraction writes, in a parent cell, corrections to its subcells' capacitances (negative
    entries where a parent shape shields a subcell wire); only the sum per pair is physical.
    Pairs whose sum stays negative are dropped; returns (pairs, the sum dropped that way)."""
    acc: dict = defaultdict(float)
    for a, b, v in sorted(caps):        # one summation order, whatever order Magic wrote them in
        if a != b:
            acc[(a, b) if a < b else (b, a)] += v
    neg = sum(v for v in acc.values() if v < 0)
    return {k: v for k, v in acc.items() if v > 0}, neg


from ..signoff.magic import CAP_GRID, CAP_UNIT, cap_af  # noqa: E402  (the 1 aF grid)


def cap_card(i: int, a: str, b: str, v: float) -> str | None:
    """The SPICE card of capacitor i between a and b, its value on a 1 aF grid, or None when it
    rounds to nothing.  Two runs of Magic on one GDS write the same capacitances in another
    order and split a pair's parts between the hierarchy levels differently, so the sums per
    pair differ: by float rounding (196 of 3293 pairs of the n6m4 array, about 1e-16 of the
    value) and, for a pair or two, by one unit of Magic's printed resolution (two CI runs:
    9.03292 / 9.03293 fF, 1.53247 / 1.53248 fF).  The settled benches turn so small a change
    into another stop (docs/postlayout.md, issue 32).  The value is first taken in Magic's own
    unit (0.01 aF: the float rounding goes), then to the aF, half up on whole units
    (signoff.magic.cap_af): one unit
    of Magic's moves a card only from 49.xx to 50 hundredths (or back), about one such pair in
    fifty.  The grid moves the array's total by 0.8 fF of 3396 fF (sum of magnitudes)."""
    n = cap_af(v)
    return f"C{i} {_safe(a)} {_safe(b)} {n}e-18" if n > 0 else None


def eliminate_cap_only_nodes(caps: list, keep: set) -> tuple[list, int]:
    """Remove every node (not in keep) that only capacitors touch, exactly (star-mesh:
    C_ij = C_i C_j / sum C; a purely capacitive star is eliminated at every frequency).
    caps: [(a, b, F)] with positive F (sum_caps first).  Returns (caps, nodes eliminated)."""
    adj: dict = defaultdict(lambda: defaultdict(float))
    for a, b, v in caps:
        if a == b:
            continue
        if v <= 0:
            raise ValueError("eliminate_cap_only_nodes: non-positive capacitance (sum the pairs first)")
        adj[a][b] += v
        adj[b][a] += v
    cand = sorted((n for n in adj if n not in keep), key=lambda n: len(adj[n]))
    k = 0
    for n in cand:
        nb = adj.pop(n)
        for m in nb:
            adj[m].pop(n, None)
        tot = sum(nb.values())
        items = list(nb.items())
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                (p, cp), (q, cq) = items[i], items[j]
                c = cp * cq / tot
                adj[p][q] += c
                adj[q][p] += c
        k += 1
    out = []
    for a in adj:
        for b, v in adj[a].items():
            if a < b and v > 0:
                out.append((a, b, v))
    return out, k


JUNCTION = (("ad", "as"), ("pd", "ps"))     # drain-side and source-side junction geometry


def merge_fingers(devs: list) -> tuple[list, int]:
    """Parallel fingers of one transistor as one instance with the kit's multiplier m: MOS
    instances [(name, [d, g, s, b], model, params)] of one model, the same gate, bulk, W and L
    and the same two channel nets (in either order) become the first of them with m = their
    count and each junction parameter the mean over them, taken on the same net (a finger drawn
    the other way round has its ad/as and pd/ps exchanged: the kit's PSP device is symmetric).
    The kit passes m to PSP's MULT, which multiplies the device's currents and charges; the
    junction currents and charges are linear in the junction areas and perimeters, so the sum of
    the fingers is kept.  An instance with any other parameter, or with m already, stays as it
    is.  Returns (instances, fingers merged away)."""
    groups: dict = {}
    order = []
    for xn, nodes, model, par in devs:
        p = dict(kv.split("=", 1) for kv in par.split())
        d, g, s, b = nodes[:4]
        if set(p) != {"ad", "as", "pd", "ps", "w", "l"} or len(nodes) != 4:
            key = ("single", xn)
        else:
            key = (model, g, b, frozenset((d, s)), p["w"], p["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((xn, nodes, model, par, p))
    out, merged = [], 0
    for key in order:
        grp = groups[key]
        if key[0] == "single" or len(grp) == 1:
            out += [(xn, nodes, model, par) for xn, nodes, model, par, _ in grp]
            continue
        xn0, nodes0, model0, _, p0 = grp[0]
        d0 = nodes0[0]
        acc = {k: 0.0 for pair in JUNCTION for k in pair}
        for _, nodes, _, _, p in grp:
            flip = nodes[0] != d0
            for dk, sk in JUNCTION:
                acc[dk] += _val(p[sk] if flip else p[dk])
                acc[sk] += _val(p[dk] if flip else p[sk])
        n = len(grp)
        par = " ".join([f"{k}={acc[k] / n:.6g}" for k in ("ad", "pd", "as", "ps")] +
                       [f"w={p0['w']}", f"l={p0['l']}", f"m={n}"])
        out.append((xn0, nodes0, model0, par))
        merged += n - 1
    return out, merged


# ----------------------------------------------------------------------------- sim view
def sim_view(spec: DacSpec, pex_text: str) -> tuple[str, dict]:
    """The extracted array as a drop-in for dutile.array.netlist.generate(spec).text.
    Returns (text, info)."""
    from ..array import netlist as an
    from ..decoder.gen import DecoderSpec
    sch = an.generate(spec)
    top = sch.top
    cells = parse(pex_text)
    if top not in cells:
        raise RuntimeError(f"postlayout: no .subckt {top} in the extracted netlist")
    dec = DecoderSpec(spec.msb, spec.lsb).name
    sw_sch = _schematic_switches(spec)
    sw_names = [c for c in cells if c in sw_sch]
    if len(sw_names) != len(sw_sch):
        raise RuntimeError(f"postlayout: switch cells {sorted(sw_sch)} not all in the extraction ({sw_names})")

    # -- switch subcircuits: inline their device cells, match and rename the transistors
    sub_txt, info = [], {"switch_match": {}}
    port_caps: dict = {}
    for sw in sw_names:
        flat = {"x": [], "c": []}
        ports = cells[sw]["ports"]
        names: dict = {}

        def gname(x, names=names):
            return names.setdefault(x, x)
        _flatten(cells, sw, lambda c: False, "", {p: p for p in ports}, flat, gname)
        missing = [p for p in SW_PORTS if p not in ports]
        if missing:
            raise RuntimeError(f"postlayout: extracted {sw} lacks ports {missing}")
        ext = []
        for xn, nodes, model, par in flat["x"]:
            if model not in MOS_MODELS:
                raise RuntimeError(f"postlayout: unexpected device {model} in {sw}")
            p = dict(kv.split("=") for kv in par.split())
            ext.append((xn, *nodes[:4], model, _val(p["w"]) * 1e6, _val(p["l"]) * 1e6))
        m = match_devices(sw_sch[sw], ext)
        info["switch_match"][sw] = len(m)
        # capacitors between two ports go to the parent (summed there with Magic's corrections
        # of this cell's capacitances, which the parent writes on the same port nets)
        pset = set(ports)
        inner = [(a, b, v) for _, a, b, v in flat["c"] if not (a in pset and b in pset)]
        port_caps[sw] = [(a, b, v) for _, a, b, v in flat["c"] if a in pset and b in pset]
        keep = pset | {n for x in flat["x"] for n in x[1]}
        pairs, neg = sum_caps(inner)
        caps, nel = eliminate_cap_only_nodes([(a, b, v) for (a, b), v in pairs.items()], keep)
        sp = [_safe(p) for p in ports]
        L = [f".subckt {sw}_pex {' '.join(sp)}"]
        for xn, nodes, model, par in sorted(flat["x"], key=lambda x: m[x[0]]):
            L.append(f"x{m[xn]} {' '.join(_safe(n) for n in nodes)} {model} {par}")
        L += [c for c in (cap_card(i, a, b, v) for i, (a, b, v) in enumerate(sorted(caps))) if c]
        L.append(f".ends {sw}_pex")
        sub_txt.append("\n".join(L))
        info.setdefault("switch_caps", {})[sw] = {"n": len(caps), "c_f": sum(v for _, _, v in caps),
                                                  "eliminated": nel, "negative_dropped_f": neg}

    # -- top: inline everything but the switches.  The decoder: its transistors go, its outputs
    # T[j] / B[i] become EN_T<j> / EN_B<i>, every other decoder node (inputs, stdcell nodes) is
    # a static logic level in these benches and is tied to VSS (AC ground); its capacitances
    # stay (onto EN, onto VSS), so that Magic's parent-level corrections find their partners.
    tc = cells[top]
    dec_inst = [x for x in tc["x"] if x[2] == dec]
    if len(dec_inst) != 1:
        raise RuntimeError(f"postlayout: expected one {dec} instance in {top}, found {len(dec_inst)}")
    dname = dec_inst[0][0]
    dports = cells[dec]["ports"]
    dconn = dict(zip(dports, dec_inst[0][1]))
    ren = {}
    for j in range(spec.n_unary):
        ren[dconn[f"T[{j}]"]] = f"EN_T{j}"
    for i in range(spec.lsb):
        ren[dconn[f"B[{i}]"]] = f"EN_B{i}"
    tie = {n for p, n in dconn.items() if n not in ren} - {"VDD", "VSS"}
    tie |= {p for p in tc["ports"] if p not in sch.ports} - {"VDD", "VSS"}   # CLK, RST_N, M[..], L[..]
    flat = {"x": [], "c": []}
    _flatten(cells, top, lambda c: c in sw_names, "", {p: p for p in tc["ports"]}, flat, lambda x: x)

    def nm(x):
        x = ren.get(x, x)
        return "VSS" if (x in tie or x.startswith(dname + "/")) else x
    devs, insts, ndec, ndiode, nshort = [], [], 0, 0, 0
    for xn, nodes, cell, par in flat["x"]:
        if xn.startswith(dname + "/"):
            ndec += 1                                             # a decoder transistor
        elif cell in sw_names:
            insts.append((xn, [nm(n) for n in nodes], cell))
        elif cell in MOS_MODELS:
            if len({nm(n) for n in nodes[:4]}) == 1:
                nshort += 1                                       # every terminal on one net
            else:
                devs.append((xn, [nm(n) for n in nodes], cell, par))
        elif cell in DIODES:
            if len({nm(n) for n in nodes}) > 1:
                devs.append((xn, [nm(n) for n in nodes], cell, par))
            else:
                ndiode += 1                                       # on a tied input: shorted
        else:
            raise RuntimeError(f"postlayout: unexpected cell {cell} at the top level")
    allc = [(nm(a), nm(b), v) for _, a, b, v in flat["c"]]
    for xn, nodes, cell in insts:
        pc = dict(zip(cells[cell]["ports"], nodes))
        allc += [(pc[a], pc[b], v) for a, b, v in port_caps[cell]]
    devs, nmerged = merge_fingers(devs)
    ports = sch.ports
    keep = set(ports) | {n for _, ns, _, _ in devs for n in ns} | {n for _, ns, _ in insts for n in ns}
    pairs, neg = sum_caps(allc)
    caps, nel = eliminate_cap_only_nodes([(a, b, v) for (a, b), v in pairs.items()], keep)
    missing = [p for p in ports if p not in keep]
    if missing:
        raise RuntimeError(f"postlayout: extracted array lacks nets {missing}")
    L = [f"* {top}: EXTRACTED view (Magic C + devices as drawn; dutile.characterise.postlayout)",
         f"* decoder {dec} removed: EN_T/EN_B are its output nets (ideal drive by the bench); its",
         f"* other nets tied to VSS: {', '.join(sorted(_safe(t) for t in tie if '/' not in t))} + "
         f"the stdcell nodes ({ndec} decoder transistors dropped)", ""]
    L += sub_txt
    L.append(f".subckt {top} {' '.join(ports)}")
    for k, (xn, nodes, cell) in enumerate(insts):
        L.append(f"x{_safe(xn)} {' '.join(_safe(n) for n in nodes)} {cell}_pex")
    for k, (xn, nodes, model, par) in enumerate(devs):
        L.append(f"x{_safe(xn)} {' '.join(_safe(n) for n in nodes)} {model} {par}")
    L += [c for c in (cap_card(i, a, b, v) for i, (a, b, v) in enumerate(sorted(caps))) if c]
    L.append(f".ends {top}")
    info.update(top=top, ports=ports, mos_top=len(devs), switches=len(insts), caps_top=len(caps),
                cap_only_nodes_eliminated=nel, tied_to_vss=len(tie), decoder_mos_dropped=ndec, antenna_diodes_on_tied_inputs=ndiode,
                shorted_mos_dropped=nshort, fingers_merged=nmerged,
                negative_pairs_dropped_f=neg, c_total_f=sum(v for _, _, v in caps))
    return "\n".join(L) + "\n", info


# ----------------------------------------------------------------------------- checks
def op_check(spec: DacSpec, text: str, run_dir: Path, code: int | None = None,
             corner: kit.Corner | None = None) -> dict:
    """ngspice operating point of the view in the transient bench's DC conditions (LO high)
    at `code` (default full), latches transparent (benches.static_latch_view: a plain op of
    the bistable latches may settle either way, view for view): returns {"ok", "i_vdd",
    "v": {outp, outn, iref}}."""
    from ..array import netlist as an
    from . import benches
    run_dir = Path(run_dir)
    kit.prepare_spice_rundir(run_dir)
    (run_dir / "array.sp").write_text(benches.static_latch_view(text))
    arr = an.generate(spec)
    code = 2 ** spec.bits - 1 if code is None else code
    corner = corner or kit.Corner()
    L = [f"* op check of the extracted array", corner.lib_lines(), f".include array.sp",
         f"VDD vdd 0 1.2", f"IREF vdd iref {spec.iunit:.6e}", "VLO lo 0 1.2", "VLOB lob 0 0",
         f"XA outp outn vdd 0 iref lo lob {' '.join(p.lower() for p in arr.ports[7:])} {arr.top}",
         "RP vdd outp 100", "RN vdd outn 100"] + benches._en_sources(spec, code)
    L += [".control", "op", "echo \"OP $&i(vdd) $&v(outp) $&v(outn) $&v(iref)\" > op.txt", ".endc", ".end"]
    (run_dir / "op.sp").write_text("\n".join(L) + "\n")
    kit.run_ngspice(run_dir / "op.sp", run_dir)
    f = run_dir / "op.txt"
    if not f.exists():
        return {"ok": False}
    t = f.read_text().split()
    try:
        if len(t) < 5 or t[0] != "OP":
            raise ValueError(f"{len(t)} field(s)")
        i, vp, vn, vi = (float(x) for x in t[1:5])
    except ValueError as e:
        raise RuntimeError(f"postlayout: operating point {f} unreadable: {e}") from None
    return {"ok": True, "i_vdd": -i, "v": {"outp": vp, "outn": vn, "iref": vi}}


def extract_array(spec: DacSpec, gds: Path, run_dir: Path) -> Path:
    from ..signoff import extract_pex
    from ..array.netlist import generate
    return extract_pex(Path(gds), generate(spec).top, Path(run_dir) / "magic")


# ----------------------------------------------------------------------------- report
ROWS = [("pout_fs", "pout_fs", "Pout full code", "dBm", 2),
        ("idd", "idd_tile_max", "tile supply max over codes (array, bias, balun + routed decoder)", "mA", 3),
        ("idd", "idd_max", "supply current max over codes without the decoder", "mA", 3),
        ("inl", "inl", "INL best fit", "LSB", 3), ("dnl", "dnl", "DNL / step error", "LSB", 3),
        ("ampm", "ampm", "AM-PM", "deg", 2), ("hd2", "hd2_worst", "HD2 worst code", "dBc", 1),
        ("s22", "s22_worst", "S22 worst (mid/full code, LO hi/lo)", "dB", 1)]


def table(spec: DacSpec, sch: dict, ext: dict) -> tuple[str, bool]:
    from .. import spec as specmod
    lim = {r["id"]: r for r in specmod.load()}
    corners = list(ext["corners"])
    if not corners:
        raise RuntimeError("postlayout: the extracted run holds no corner to tabulate")
    L = ["| figure | unit | limit | corner | schematic | extracted | delta | margin (extracted) | |",
         "|---|---|---|---|---|---|---|---|---|"]
    ok = True
    for fid, key, name, unit, nd in ROWS:
        r = lim[fid]
        sense, lv = r["sense"], float(r["limit"])
        for c in corners:
            a = sch["corners"][c]["summary"].get(key) if c in sch["corners"] else None
            b = ext["corners"][c]["summary"].get(key)
            if not isinstance(a, (int, float)) or isinstance(a, bool) or not math.isfinite(a):
                a = None                   # the schematic column is reported, not judged
            if b is None or isinstance(b, bool) or not isinstance(b, (int, float)) or not math.isfinite(b):
                ok = False                 # not measured on the extracted view: never a pass
                L.append(f"| {name} | {unit} | {'>=' if sense == 'min' else '<='} {lv:g} | {c} | "
                         f"{'-' if a is None else f'{a:.{nd}f}'} | - | - | - | "
                         f"FAIL ({'missing' if b is None else f'not a number: {b!r}'}) |")
                continue
            mg = (b - lv) if sense == "min" else (lv - b)
            good = mg >= 0
            ok &= good
            L.append(f"| {name} | {unit} | {'>=' if sense == 'min' else '<='} {lv:g} | {c} | "
                     f"{'-' if a is None else f'{a:.{nd}f}'} | {b:.{nd}f} | "
                     f"{'-' if a is None else f'{b - a:+.{nd}f}'} | {mg:+.{nd}f} | {'PASS' if good else 'FAIL'} |")
    return "\n".join(L), ok


def phase_table(spec: DacSpec, sch: dict, ext: dict, held: dict) -> tuple[str, bool]:
    """Per corner: each binary cell's phase against one unary cell (bench limit weight_phase),
    the drift over the codes from one unary cell up (unary_drift) beside the same drift with the
    switch drains held at VDD (diagnosis), the code-0 output (LO feedthrough) and the LO periods
    each view's codes ran before their window (settled benches).  An extracted corner without
    its weight phases or its unary drift (their codes not characterised) is FAIL (missing):
    those bench limits are judged on the extracted view only."""
    from .. import spec as specmod
    from . import post
    lw, ld = specmod.bench_limit("weight_phase"), specmod.bench_limit("unary_drift")
    L = ["| corner | view | binary cell phase vs unary cell (deg) | unary drift (deg) | drift, drains held (deg) "
         "| code 0 output (mV) | periods per code (min-max) |", "|---|---|---|---|---|---|---|"]
    ok = True
    for c in ext["corners"]:
        for view, res in (("extracted", ext), ("schematic", sch)):
            d = res["corners"].get(c)
            if d is None:
                continue
            sm = d["summary"]
            wp = sm.get("weight_phase")
            wtxt = ", ".join(f"w{k} {v:+.2f}" for k, v in wp.items()) if wp else "-"
            dr = sm.get("unary_drift")
            code0 = d["codes"].get(0) or d["codes"].get("0")
            if view == "extracted":
                if wp:
                    good = sm["weight_phase_worst"] <= lw
                    ok &= good
                    wtxt += f" {'PASS' if good else 'FAIL'} (<= {lw:g})"
                else:
                    ok = False
                    wtxt += " FAIL (missing: codes " f"{post.weight_codes(spec.lsb)} not all characterised)"
                if dr is not None:
                    ok &= dr <= ld
                else:
                    ok = False
            h = held.get(c, {}).get("unary_drift") if view == "extracted" else None
            dtxt = "-" if dr is None else f"{dr:.2f}"
            if dr is not None and view == "extracted":
                dtxt += f" {'PASS' if dr <= ld else 'FAIL'} (<= {ld:g})"
            elif view == "extracted":
                dtxt += " FAIL (missing: fewer than two unary codes)"
            htxt = "-" if h is None else f"{h:.2f}"
            c0txt = "-" if code0 is None else f"{code0['amp'] * 1e3:.3f}"
            per = [f["settle"]["periods"] for f in d["codes"].values() if "settle" in f]
            ptxt = f"{min(per)}-{max(per)}" if len(per) == len(d["codes"]) else "- (quoted run without settle record)"
            if view == "extracted" and len(per) != len(d["codes"]):
                raise RuntimeError(f"postlayout: extracted {c} codes without a settle record")
            L.append(f"| {c} | {view} | {wtxt} | {dtxt} | {htxt} | {c0txt} | {ptxt} |")
    return "\n".join(L), ok


def run(spec: DacSpec, out: Path, build_root: Path, corners=None, codes=None, jobs: int = 4,
        schematic_json: Path | None = None, sp_codes=None, gds: Path | None = None) -> dict:
    from ..array.netlist import generate
    from . import runner
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    build_root = Path(build_root)
    top = generate(spec).top
    gds = Path(gds) if gds else build_root / spec.name / "array" / f"{top}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"postlayout: array GDS {gds} missing (run `dutile build --stage decoder,array`)")
    corners = corners or spec.corners
    codes = list(codes if codes is not None else runner.SHORT_CODES)
    t0 = time.time()
    xa = gds.parent / f"{top}_extracted.spice"       # the array stage's extracted view
    if xa.exists() and xa.with_suffix(".json").exists() and xa.stat().st_mtime >= gds.stat().st_mtime:
        text, info = xa.read_text(), json.loads(xa.with_suffix(".json").read_text())
        info["view"] = str(xa)
    else:
        pex = extract_array(spec, gds, out / "pex")
        text, info = sim_view(spec, pex.read_text())
    (out / "array_extracted.spice").write_text(text)
    info["extract_s"] = round(time.time() - t0, 1)
    opc = op_check(spec, text, out / "op")
    info["op"] = opc
    if not opc["ok"]:
        raise RuntimeError(f"postlayout: ngspice found no operating point for the extracted array ({out / 'op'})")
    ext = runner.characterise(spec, out / "work_ext", corners=corners, codes=codes, mc_runs=0,
                              jobs=jobs, array_text=text, build_root=build_root, sp_codes=sp_codes)
    if schematic_json:
        sch = json.loads(Path(schematic_json).read_text())
        sch_src = str(schematic_json)
    else:
        sch = runner.characterise(spec, out / "work_sch", corners=corners, codes=codes, mc_runs=0,
                                  jobs=jobs, build_root=build_root, sp_codes=sp_codes)
        sch_src = "this run (same benches, schematic array)"
    # the routed decoder's supply at transistor level (the spec row idd is the whole tile): the
    # same bench and numbers as the schematic characterisation's, added to both columns
    from .stage import decoder_supply
    # (no routed decoder view: one line, FileNotFoundError; the tile row is never the array's alone)
    decoder_supply(spec, ext, out, build_root, corners)
    for n, d in sch["corners"].items():
        sm = d["summary"]
        if n in ext["corners"]:
            sm["idd_decoder"] = ext["corners"][n]["summary"]["idd_decoder"]
            sm["idd_tile_max"] = sm["idd_max"] + sm["idd_decoder"]
    # issue 14 diagnosis: the unary codes with the switch drains held at VDD (no output swing)
    from . import post
    hcodes = [c for c in post.unary_codes(codes, spec.lsb) if c in (2 ** spec.lsb, 2 ** (spec.bits - 1),
                                                                   2 ** spec.bits - 1)]
    held = runner.held_drain(spec, out / "work_held", corners, hcodes, array_text=text, jobs=jobs) \
        if len(hcodes) >= 2 else {}
    sr = runner.results_json(spec, ext)
    (out / "results.json").write_text(json.dumps(sr, indent=1))
    (out / "results_full.json").write_text(json.dumps({"extracted": ext, "schematic": sch, "info": info,
                                                       "held_drain": held}, indent=1, default=float))
    tab, ok = table(spec, sch, ext)
    ptab, pok = phase_table(spec, sch, ext, held)
    ok &= pok
    from .. import spec as specmod
    sc_ok, sc_text = specmod.check([r for r in specmod.load() if r["per"] == "corner"],
                                   out / "results.json", corners=corners)
    md = [f"# Post-layout characterisation {spec.name} (dutile.characterise.postlayout)", "",
          f"Array: {gds} extracted by Magic (C only) -> {out / 'array_extracted.spice'}; "
          f"balun view: {ext['balun_view']}; codes {codes}; schematic column: {sch_src}.", "",
          f"Extraction: {info['switches']} switch cells (every transistor matched to the schematic), "
          f"{info['mos_top']} top-level MOS, {info['caps_top']} top-level capacitors "
          f"({info['c_total_f'] * 1e12:.2f} pF), {info['cap_only_nodes_eliminated']} capacitor-only nodes "
          f"eliminated (star-mesh), {info['tied_to_vss']} decoder-side nodes tied to VSS.", "",
          f"Operating point (tt, full code, LO high, outputs 100 ohm to VDD): I(VDD) "
          f"{opc['i_vdd'] * 1e3:.3f} mA.", "", tab, "",
          "## Phase benches and settling (issue 14; bench limits of spec/spec.yaml)", "", ptab, "",
          "## dutile spec-check (extracted)", "", sc_text, "",
          f"Simulation: extracted {ext['timing']}, schematic {sch.get('timing')}.", ""]
    (out / "postlayout.md").write_text("\n".join(md))
    return {"ok": ok and sc_ok, "info": info, "table": tab, "out": out}


def stage(spec: DacSpec, out: Path) -> dict:
    """`dutile build` stage "postlayout": the array stage's extracted view (and the balun
    stage's extracted balun) through the characterisation benches at every corner of the
    size's set on the short code list, the schematic array beside it through the same benches
    and the same balun view in the same run.  The spec-check of the extracted figures is
    reported (postlayout.md), not enforced: the datasheet shows it."""
    from . import runner
    out = Path(out)
    codes = list(runner.SHORT_CODES) if spec.bits == 6 else runner.short_codes(spec.bits)
    r = run(spec, out, out.parent.parent, corners=spec.corners, codes=codes, jobs=runner.jobs_default())
    print((out / "postlayout.md").read_text(), flush=True)
    return {"spec_ok_after_extraction": r["ok"], "report": "postlayout.md"}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dutile.characterise.postlayout")
    ap.add_argument("--bits", default=6)
    ap.add_argument("--msb", default=None)
    ap.add_argument("--corners", default="default")
    ap.add_argument("--codes", default="short", help="short | all | comma list")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--build-root", default="build")
    ap.add_argument("--gds", default=None, help="array GDS (default <build-root>/<size>/array/<top>.gds)")
    ap.add_argument("--out", default=None)
    ap.add_argument("--schematic-json", default=None,
                    help="results.json of a schematic characterisation to quote instead of re-running it")
    a = ap.parse_args(argv)
    try:
        spec = make_spec(a.bits, a.msb, corners=a.corners)
        from . import runner
        codes = (list(runner.SHORT_CODES) if a.codes == "short" and spec.bits == 6 else
                 runner.short_codes(spec.bits) if a.codes == "short" else
                 list(range(2 ** spec.bits)) if a.codes == "all" else [int(x) for x in a.codes.split(",")])
        out = Path(a.out or Path(a.build_root) / spec.name / "postlayout")
        r = run(spec, out, Path(a.build_root), codes=codes, jobs=a.jobs, schematic_json=a.schematic_json,
                gds=a.gds)
    except (ValueError, FileNotFoundError, RuntimeError, kit.KitError) as e:
        print(f"error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    print((out / "postlayout.md").read_text())
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
