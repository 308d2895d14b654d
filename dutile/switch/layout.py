"""klayout.db layout of the switch cell: kit device PCells in one row, an internal-net channel
above it, a port channel below it (docs/switch.md, Layout).

Floor plan (all in um, origin at the bottom-left of the first device's active):
  * one row of separate device PCells (SG13_dev nmos/pmos, ng=1), top-aligned, in alternating
    groups N | P | N | ... | N: every PMOS group is an NWell island (NW_GAP on both sides, its own
    ntap1), every NMOS group has its own ptap1, a tap at the start of every group and after every
    further TAP_EVERY devices (LU.b: tap within 20 um).  The islands are joined by necks to a
    thin NWell strip below the row (< 3 um: no generated nBuLay), so the cell keeps one NWell net
    (the LVS views, here and in dutile/array/lvs.py, have one PMOS bulk net per cell);
  * the device order (which also sets the grouping) and the S/D orientation come from a seeded,
    deterministic annealing (`plan`) that minimises the x-span and riser count of the internal
    nets (sum plus worst net); the output devices MSN MCN MSP MCP sit at the right end;
  * internal nets leave a device upwards, port nets downwards: source/drain by a
    Metal1-Via1-Metal2-Via2-Metal3 stack and a Metal3 riser, the gate by a poly extension, a poly
    contact and a Metal1 riser; risers cross tracks on another layer.  Two neighbouring
    diffusions of one internal net share one riser (Metal2 strap at the stack height);
  * internal channel: horizontal Metal2 tracks packed into rows by left-edge channel routing,
    rows ordered for least adjacent overlap and short risers, ROW_INT apart (wider than the
    minimum: less sidewall coupling);
  * port channel, top down: EN | S | OUTP | OUTN | VSS | VDD LO LOB, each port one Metal2 track
    with a Metal2.pin shape and a Metal2.text label naming the port.  S VSS VDD LO LOB EN span
    the cell (the array extends EN and S to the left, the others to the right); OUTP and OUTN
    run from the output devices to the right edge, nothing else on their rows, with the same
    surroundings (S above OUTP, VSS below OUTN, ROW_OUT apart; ROW_OUT_PN between them).
Every wire/via dimension below is the minimum rule of the kit deck rounded up
(Via1/Via2 0.19 square; 0.29 landing pads give >= 0.05 enclosure on every metal).
"""
from __future__ import annotations

import math
import random
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit
from .cell import PORTS, SwitchParams, devices

UM = 1000            # dbu per um (dbu = 1 nm)
PITCH = 1.30         # NMOS / tap pitch in the row
PITCH_P = 1.50       # PMOS pitch: PCell pSD boxes 0.31 apart (pSD.b)
PAD = 0.29           # via landing pad
VIA = 0.19
ROW_INT = 1.12       # internal-net row pitch (0.83 um between tracks: less sidewall coupling)
ROW_PORT = 0.84      # port row pitch
ROW_OUT = 1.12       # S -> OUTP and OUTN -> VSS row pitch (0.83 um apart)
ROW_OUT_PN = 0.56    # OUTP -> OUTN: the OUTN risers are this much longer than the OUTP ones;
                     # a closer pair keeps that difference small against the common coupling
K_ROW_COUPLE = 1.0  # um of riser per um of adjacent-row overlap (row ordering)
END_GAP = 0.60       # end-to-end gap of two internal tracks sharing a row
M2_MIN_LEN = 1.0     # Metal2 minimum area (0.29 x 1.0 > M2.d 0.144 um2)
TAP_EVERY = 8        # at most 8 devices in a row without a tap (LU.b: tap within 20 um)
NW_GAP = 1.2         # NMOS element -> NWell edge clearance, both sides of every island
NW_ENC = 0.5         # NWell beyond the island's first/last active
NWELL_STRIP = (1.0, 0.8)   # NWell strip joining the islands: 1.0 below the lowest island
                           # and every active (NW.b, NW.d)
                           # (NW.b 0.62), 0.8 tall (NW.a 0.62; < 3 um: no generated nBuLay)
NWELL_NECK = 1.0     # width of the NWell neck from an island down to the strip
OUT_ORDER = ("MSN", "MCN", "MSP", "MCP")   # right end of the row, left to right
EMPTY = -2          # a row slot left empty (_plan_from); -1 is a tap
DUMMY_OF = {"MGLP": "MSP", "MGLN": "MSN"}   # dummy gate -> the switch it is stacked under
DUMMY_GAP = 0.30     # switch active bottom -> dummy active top; checked at run time against the
                     # kit's Act.b and against M1.b below the switch's Metal1 landing pad
                     # (PAD_DROP below its active) - dummy_gap_check(), sg13g2_tech.json
PAD_DROP = 0.055     # the down-stack Metal1 pad reaches PAD/2 - 0.20 below a device's active
DUMMY_FLOOR = -0.30  # lowest dummy active bottom (y): its poly end-cap and Metal1 stay clear of
                     # the port channel's first track (EN at -1.1 um)
PORT_ROWS = ("EN", "S", "OUTP", "OUTN", "VSS", "VDD", "LO", "LOB")   # below the row, top down
SEED = 2            # annealing seed: best worst-net C of seeds 1..8 and 20240611 by Magic
                     # extraction at 66.7 uA w1/w2/w4 (docs/switch.md)
ANNEAL_STEPS = 30000
N_SEEDS = 2


def _box(cell, ly, lay, x0, y0, x1, y1):
    import klayout.db as db
    cell.shapes(ly.layer(*kit.layer(*lay))).insert(
        db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))


def _sq(cell, ly, lay, xc, yc, a):
    _box(cell, ly, lay, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)


def _base(name: str) -> str:
    return re.sub(r"(_\d+)+$", "", name)


# ------------------------------------------------------------------------------ placement
@dataclass(frozen=True)
class Elem:
    kind: str          # "n" | "p" | "ptap1" | "ntap1"
    x: float           # PCell origin
    dev: object        # cell.Dev or None (tap)
    flip: bool         # True: drain on the left diffusion, source on the right

    @property
    def active_w(self) -> float:
        return 0.78 if self.dev is None else 0.81 + (self.dev.l * 1e6 - 0.13)

    def terminals(self) -> list[tuple[str, float, str]]:
        """(net, x, 'sd'|'g') of the element's terminals."""
        if self.dev is None:
            return [("VSS" if self.kind == "ptap1" else "VDD", self.x + 0.39, "sd")]
        d, lg = self.dev, self.dev.l * 1e6
        left, right = (d.d, d.s) if self.flip else (d.s, d.d)
        return [(left, self.x + 0.15, "sd"), (right, self.x + 0.66 + (lg - 0.13), "sd"),
                (d.g, self.x + 0.34 + lg / 2, "g")]


@dataclass(frozen=True)
class Plan:
    elems: tuple          # Elem, left to right
    wells: tuple          # (x0, x1, wp_max) per NWell island
    groups: tuple         # group kinds, e.g. ("n", "p", "n")
    cost: float


def _pitch(tok_kind: str) -> float:
    return PITCH_P if tok_kind == "p" else PITCH


def _layout_groups(kinds, seqs, devs, flips):
    """Element x positions of a group sequence (seqs: lists of device indices or -1 for a tap)."""
    elems, wells = [], []
    x = 0.0
    for k, seq in zip(kinds, seqs):
        if k == "p":
            x += NW_GAP
            nw0 = x - NW_ENC
        last = None
        for t in seq:
            if t == EMPTY:                 # a unary finger slot the cell has no device for
                x += _pitch(k)
                continue
            if t < 0:
                e = Elem("ntap1" if k == "p" else "ptap1", x, None, False)
                x += PITCH
            else:
                e = Elem(k, x, devs[t], flips[t])
                x += _pitch(k)
            elems.append(e)
            last = e
        if k == "p":
            nw1 = last.x + last.active_w + NW_ENC
            wp = max([devs[t].w * 1e6 for t in seq if t >= 0] + [0.78])
            wells.append((nw0, nw1, wp))
            x = nw1 + NW_GAP
    return elems, wells


def _groups(order, devs, tail):
    """Split a device order (indices) into alternating N / P groups (every change of kind
    starts a group) and add the taps: one at the left end of every group and one after every
    further TAP_EVERY devices; the last group (it ends with the fixed output block) gets its
    taps at the right end instead, the outermost after MCP."""
    seq = list(order) + list(tail)
    kinds, groups = [], []
    for i in seq:
        k = devs[i].kind
        if not kinds or kinds[-1] != k:
            kinds.append(k)
            groups.append([])
        groups[-1].append(i)
    if kinds[0] != "n":
        raise ValueError("switch layout: the row must start with an NMOS group")
    out = []
    for g, grp in enumerate(groups):
        if g == len(groups) - 1:
            r = grp[::-1]
            s = []
            for j, i in enumerate(r):
                if j % TAP_EVERY == 0:
                    s.append(-1)
                s.append(i)
            out.append(s[::-1])
        else:
            s = []
            for j, i in enumerate(grp):
                if j % TAP_EVERY == 0:
                    s.append(-1)
                s.append(i)
            out.append(s)
    return kinds, out


class _Cost:
    """Cost of a device order, in units of um of track: per internal net its x-span plus
    K_TERM per vertical (every vertical is a via stack and a riser in the channel: about
    0.4 fF against 0.13 fF per um of track, fitted to Magic extractions of this layout), summed
    over the nets plus W_WORST x the worst net, plus a little width.  Two diffusions of one
    internal net side by side share one vertical (an M2 strap, `merged`).  The nets that swing
    rail to rail at the LO rate in an enabled cell (ACTIVE_NETS) count K_ACTIVE times: their
    capacitance is charged from VDD every LO period (supply current), the others only move when
    the code does."""
    W_WORST = 3.0
    K_TERM = 3.0
    K_WIDTH = 0.1
    K_ACTIVE = 3.0
    ACTIVE_NETS = ("NA", "NB", "GP", "GN", "NAM", "NBM", "DM3")

    def __init__(self, devs, tail):
        self.devs, self.tail = devs, tail
        internal = sorted({n for d in devs for n in (d.d, d.g, d.s)} - set(PORTS))
        self.nid = {n: i for i, n in enumerate(internal)}
        self.nn = len(internal)
        self.wt = [self.K_ACTIVE if n in self.ACTIVE_NETS else 1.0 for n in internal]
        # per device: (net id or -1 for s, d, g), x offsets
        self.t = []
        for d in devs:
            lg = d.l * 1e6
            self.t.append((self.nid.get(d.s, -1), self.nid.get(d.d, -1), self.nid.get(d.g, -1),
                           0.15, 0.66 + (lg - 0.13), 0.34 + lg / 2))

    def __call__(self, order, flips):
        kinds, seqs = _groups(order, self.devs, self.tail)
        lo = [1e9] * self.nn
        hi = [-1e9] * self.nn
        nv = [0] * self.nn
        x = 0.0
        for k, seq in zip(kinds, seqs):
            if k == "p":
                x += NW_GAP
            prev_r = -1
            lx = lw = 0.0
            for t in seq:
                if t < 0:
                    lx, lw = x, 0.78
                    x += PITCH
                    prev_r = -1
                    continue
                ns, nd, ng, os_, od, og = self.t[t]
                if flips[t]:
                    ns, nd = nd, ns
                for n, o in ((ns, os_), (nd, od), (ng, og)):
                    if n >= 0:
                        xx = x + o
                        if xx < lo[n]:
                            lo[n] = xx
                        if xx > hi[n]:
                            hi[n] = xx
                        nv[n] += 1
                if ns >= 0 and ns == prev_r:
                    nv[ns] -= 1
                if nd >= 0 and nd == ns:
                    nv[nd] -= 1
                prev_r = nd
                lx, lw = x, self.t[t][4] + 0.15
                x += PITCH_P if k == "p" else PITCH
            if k == "p":
                x = lx + lw + NW_ENC + NW_GAP
        tot, worst = 0.0, 0.0
        for n in range(self.nn):
            v = (hi[n] - lo[n] + self.K_TERM * nv[n]) * self.wt[n]
            tot += v
            if v > worst:
                worst = v
        return tot + self.W_WORST * worst + self.K_WIDTH * x


def _anneal(p: SwitchParams, seed: int, steps: int):
    devs = devices(p)
    tail = [i for b in OUT_ORDER for i, d in enumerate(devs) if _base(d.name) == b]
    free = [i for i in range(len(devs)) if i not in tail]
    # start: NMOS then PMOS in list order (today's floor plan), the output block at the end
    order = [i for i in free if devs[i].kind == "n"] + [i for i in free if devs[i].kind == "p"]
    flips = [False] * len(devs)
    cost = _Cost(devs, tail)
    rng = random.Random(seed)
    c = cost(order, flips)
    best = (c, order[:], flips[:])
    T0, T1 = 8.0, 0.05
    nf = len(order)
    for step in range(steps):
        T = T0 * (T1 / T0) ** (step / steps)
        r = rng.random()
        new, nfl = order, flips
        if r < 0.15:
            nfl = flips[:]
            i = rng.choice(free)
            nfl[i] = not nfl[i]
        elif r < 0.45:
            a, b = rng.sample(range(nf), 2)
            new = order[:]
            new[a], new[b] = new[b], new[a]
        elif r < 0.8:
            a, b = rng.sample(range(nf), 2)
            new = order[:]
            t = new.pop(a)
            new.insert(b, t)
        else:           # move a block of 2..6 devices
            L = rng.randint(2, 6)
            a = rng.randrange(0, nf - L + 1)
            blk = order[a:a + L]
            rest = order[:a] + order[a + L:]
            b = rng.randrange(0, len(rest) + 1)
            if rng.random() < 0.3:
                blk = blk[::-1]
            new = rest[:b] + blk + rest[b:]
        if devs[new[0]].kind != "n":
            continue
        cn = cost(new, nfl)
        if cn <= c or rng.random() < math.exp(-(cn - c) / T):
            order, flips, c = new, nfl, cn
            if c < best[0]:
                best = (c, order[:], flips[:])
    c, order, flips = best
    kinds, seqs = _groups(order, devs, tail)
    elems, wells = _layout_groups(kinds, seqs, devs, flips)
    return Plan(tuple(elems), tuple(wells), tuple(kinds), c)


def _plan_from(template: Plan, p: SwitchParams) -> Plan:
    """The row of `template` (the unary cell that carries the same gate chain) with p's
    devices: every chain device and every tap sits where it sits in the unary cell, so the nets
    of the gate chain (NA, NB, GP, GN, the latches) have the same spans and risers, hence the
    same wiring capacitance, and the cell switches at the same instant as the unary cells.
    Devices are drawn with their width vertical and top-aligned: a narrower switch moves no x
    position.  p's dummy gate loads sit under their switch in its slot where they fit
    (stacked_dummies: GP and GN keep the unary cell's wiring); an extra device that does not
    fit (NMOS) goes just left of the output block (MSN MCN MSP MCP), inside the spans of GP and
    GN, which then both grow by the same pitches;
    unary fingers without a counterpart (a switch split into more fingers) leave their slot
    empty, so no later device moves.
    Before this, each weight was annealed on its own: the binary cells' chains came out with
    ~1 fF more on NA and 0.6 fF more on GP, and after extraction they lagged the unary cells
    by ~14 deg at 2.5 GHz (docs/postlayout.md)."""
    devs = devices(p)
    by_name = {d.name: i for i, d in enumerate(devs)}
    kinds, seqs, flips, used = [], [], [False] * len(devs), set()
    for e in template.elems:
        k = "n" if e.kind in ("n", "ptap1") else "p"
        if not kinds or kinds[-1] != k:
            kinds.append(k)
            seqs.append([])
        if e.dev is None:
            seqs[-1].append(-1)
            continue
        nm = e.dev.name
        if nm not in by_name:
            nm = _base(nm) if _base(nm) in by_name else _base(nm) + "_0"
        i = by_name.get(nm)
        if i is None or i in used:
            seqs[-1].append(EMPTY)         # keep the slot: every later device keeps its x
            continue
        used.add(i)
        seqs[-1].append(i)
        flips[i] = e.flip
    stacked = {i for i, _ in stacked_dummies(p, template)}
    extra = [i for i in range(len(devs)) if i not in used and i not in stacked]
    if extra:
        if kinds[-1] != "n" or any(devs[i].kind != "n" for i in extra):
            raise ValueError(f"switch layout {p.name}: extra devices need an NMOS group at the row end")
        last = seqs[-1]
        first_out = min(k for k, i in enumerate(last) if i >= 0 and _base(devs[i].name) in OUT_ORDER)
        while first_out > 0 and last[first_out - 1] == EMPTY:   # before the empty slots too
            first_out -= 1
        seqs[-1] = last[:first_out] + extra + last[first_out:]
    elems, wells = _layout_groups(kinds, seqs, devs, flips)
    return Plan(tuple(elems), tuple(wells), tuple(kinds), template.cost)


def row_height(p: SwitchParams) -> float:
    """Top of the device row (um): the widest device of the cell whose row this cell takes (the
    unary cell for a binary cell of an array, so both have the same height and the same port
    risers), dummy gates excluded (they are stacked under their switch)."""
    from dataclasses import replace
    q = replace(p, weight=p.chain_weight) if p.chain_weight and p.chain_weight != p.weight else p
    return max(d.w for d in devices(q) if _base(d.name) not in DUMMY_OF) * 1e6


def dummy_gap_check() -> None:
    """DUMMY_GAP against the kit rules read at run time (sg13g2_tech.json): active spacing Act.b,
    and Metal1 spacing M1.b from the switch's down-stack pad to the dummy's S/D Metal1."""
    from ..process import rule_value
    need = max(rule_value("Act_b"), rule_value("M1_b") + PAD_DROP)
    if DUMMY_GAP < need - 1e-9:
        raise kit.KitError(f"switch layout: dummy gap {DUMMY_GAP} um below the kit's {need:.3f} um "
                           "(Act.b, M1.b + pad)")


def stacked_dummies(p: SwitchParams, template: Plan | None = None) -> list:
    """[(device index, name of the switch finger it sits under)] for the dummy gates that fit
    under their switch in the switch's own row slot: the dummy's gate poly continues the
    switch's, so the dummy adds no slot, no riser and no track length to GP / GN (the unary
    cell's chain wiring, by construction; issue 14).  A dummy that does not fit above
    DUMMY_FLOOR is not stacked (it takes a slot left of the output block, _plan_from)."""
    devs = devices(p)
    ytop = max([row_height(p)] + [d.w * 1e6 for d in devs if _base(d.name) not in DUMMY_OF])
    out = []
    for i, d in enumerate(devs):
        base = _base(d.name)
        if base not in DUMMY_OF:
            continue
        suffix = d.name[len(base):]
        sw = next((x for x in devs if x.name == DUMMY_OF[base] + suffix), None) or \
            next((x for x in devs if _base(x.name) == DUMMY_OF[base]), None)
        taken = {s for _, s in out}
        if sw is None or sw.name in taken:
            continue
        if ytop - sw.w * 1e6 - DUMMY_GAP - d.w * 1e6 < DUMMY_FLOOR - 1e-9:
            continue
        out.append((i, sw.name))
    return out


@lru_cache(maxsize=None)
def plan(p: SwitchParams) -> Plan:
    """Device order and N / P grouping of the cell: seeded annealing (deterministic), best of
    a few seeds.  A cell that carries another weight's gate chain (array_params: the binary
    cells carry the unary cell's) takes that cell's plan (_plan_from)."""
    if p.chain_weight and p.chain_weight != p.weight:
        from dataclasses import replace
        return _plan_from(plan(replace(p, weight=p.chain_weight)), p)
    best = None
    for k in range(N_SEEDS):
        pl = _anneal(p, SEED + k, ANNEAL_STEPS)
        if best is None or pl.cost < best.cost:
            best = pl
    return best


# ------------------------------------------------------------------------------ channel
def _left_edge(intervals: dict) -> dict:
    """Left-edge channel routing: net -> row index; nets sharing a row do not overlap."""
    rows: list[float] = []
    out = {}
    for n, (x0, x1) in sorted(intervals.items(), key=lambda t: (t[1][0], t[1][1], t[0])):
        for r, end in enumerate(rows):
            if end + END_GAP <= x0:
                rows[r] = x1
                out[n] = r
                break
        else:
            rows.append(x1)
            out[n] = len(rows) - 1
    return out


def _order_rows(row: dict, iv: dict, nvert: dict) -> dict:
    """Order the left-edge rows (all permutations up to 7 rows, else as packed): least overlap
    between nets in adjacent rows (sidewall coupling, ROW_INT apart) plus the riser length of
    every vertical (a net in row r has risers r x ROW_INT longer than in row 0)."""
    import itertools
    nr = max(row.values()) + 1 if row else 0
    if nr < 2 or nr > 7:
        return row
    members = [[n for n in row if row[n] == r] for r in range(nr)]

    def ov(a, b):
        return sum(max(0.0, min(iv[x][1], iv[y][1]) - max(iv[x][0], iv[y][0]))
                   for x in members[a] for y in members[b])
    O = [[ov(a, b) for b in range(nr)] for a in range(nr)]
    V = [sum(nvert.get(n, 0) for n in members[r]) for r in range(nr)]
    best = None
    for perm in itertools.permutations(range(nr)):
        c = sum(O[perm[i]][perm[i + 1]] for i in range(nr - 1)) * K_ROW_COUPLE + \
            sum(V[r] * i * ROW_INT for i, r in enumerate(perm))
        if best is None or c < best[0]:
            best = (c, perm)
    pos = {r: i for i, r in enumerate(best[1])}
    return {n: pos[r] for n, r in row.items()}


def build(p: SwitchParams, gds: Path) -> dict:
    import klayout.db as db
    ly = kit.new_layout()
    top = ly.create_cell(p.name)
    devs = devices(p)
    pl = plan(p)
    M1, M2, M3 = ("Metal1",), ("Metal2",), ("Metal3",)
    st = stacked_dummies(p)
    if st:
        dummy_gap_check()
    under = {sw: devs[i] for i, sw in st}     # switch name -> the dummy gate stacked under it
    wmax = max([row_height(p)] + [d.w * 1e6 for i, d in enumerate(devs) if i not in {j for j, _ in st}])
    ytop = wmax            # every element is top-aligned: internal verticals start level
    dummy_sd = []          # x of the stacked dummies' S/D Metal1 strips and their bottom y

    # ---------------------------------------------------------------- row
    terms = []   # (net, x, y, layer, up, grow_up, local): "m3" s/d stacks and taps, "m1" gates;
                 # local: a diffusion strapped on Metal2 to its neighbour's stack, no vertical
    cells = {}
    prev_r = None    # (net, x, y) of the previous device's right diffusion
    for e in pl.elems:
        h = 0.78 if e.dev is None else e.dev.w * 1e6
        oy = ytop - h
        if e.dev is None:
            if e.kind not in cells:
                cells[e.kind] = kit.pcell(ly, e.kind)
            top.insert(db.DCellInstArray(cells[e.kind].cell_index(), db.DTrans(db.DVector(e.x, oy))))
            (n, tx, _), = e.terminals()
            terms.append((n, tx, oy + 0.39, "m3", False, False, False))
            prev_r = None
            continue
        d = e.dev
        w, lg = h, d.l * 1e6
        key = (d.kind, round(w, 3), round(lg, 3))
        if key not in cells:
            cells[key] = kit.pcell(ly, "nmos" if d.kind == "n" else "pmos",
                                   w=f"{w:.3f}u", l=f"{lg:.3f}u", ng="1")
        top.insert(db.DCellInstArray(cells[key].cell_index(), db.DTrans(db.DVector(e.x, oy))))
        if d.name in under:
            # the dummy gate under its switch: same slot, the switch's gate poly continued down
            # across the gap onto the dummy's; S/D (VSS) leave downwards on Metal1 strips
            dm = under[d.name]
            wd = dm.w * 1e6
            dkey = ("n", round(wd, 3), round(dm.l * 1e6, 3))
            if dkey not in cells:
                cells[dkey] = kit.pcell(ly, "nmos", w=f"{wd:.3f}u", l=f"{dm.l * 1e6:.3f}u", ng="1")
            oyd = oy - DUMMY_GAP - wd
            top.insert(db.DCellInstArray(cells[dkey].cell_index(), db.DTrans(db.DVector(e.x, oyd))))
            _box(top, ly, ("GatPoly",), e.x + 0.34, oyd + wd, e.x + 0.34 + lg, oy)
            dummy_sd += [(e.x + 0.15, oyd), (e.x + 0.66, oyd)]
        # S/D are swappable for LVS: the plan picks which diffusion carries which net.  Internal
        # nets leave the device upwards (channel above), port nets downwards (port channel below)
        gate_up = d.g not in PORTS
        sd = []
        for n, tx, role in e.terminals():
            up = n not in PORTS
            if role == "sd":
                yc = oy + (max(w - PAD / 2, PAD / 2 - 0.135) if up else min(PAD / 2, w - 0.01))
                # two diffusions of one internal net side by side (this device's left one and
                # the previous device's right one, or both of this device): one Metal2 strap
                # at the common top-aligned stack height, one vertical
                other = prev_r if not sd else sd[0]
                local = up and other is not None and other[0] == n and abs(other[2] - yc) < 1e-6
                if local:
                    _box(top, ly, M2, other[1] - PAD / 2, yc - PAD / 2, tx + PAD / 2, yc + PAD / 2)
                # landing pads grow away from the gate contact (M1.b to the poly pad's Metal1)
                terms.append((n, tx, yc, "m3", up, not gate_up, local))
                sd.append((n, tx, yc) if not local else other)
                continue
            # gate: poly strip to a contacted poly pad above (internal) or below (port) the device
            yb = oy + w if up else oy
            sgn = 1 if up else -1
            _box(top, ly, ("GatPoly",), e.x + 0.34, yb, e.x + 0.34 + lg, yb + sgn * 0.50)
            _box(top, ly, ("GatPoly",), tx - 0.15, yb + sgn * 0.20, tx + 0.15, yb + sgn * 0.50)
            _sq(top, ly, ("Cont",), tx, yb + sgn * 0.35, 0.16)
            _sq(top, ly, M1, tx, yb + sgn * 0.35, PAD)
            terms.append((n, tx, yb + sgn * 0.35, "m1", up, up, False))
        prev_r = sd[1]
    x_left = 0.0
    x_right = max(e.x + e.active_w for e in pl.elems)

    # ---------------------------------------------------------------- internal channel (above)
    y0 = ytop + 0.50 + 0.60
    span = {}
    for n, tx, *_ in terms:
        a, b = span.get(n, (tx, tx))
        span[n] = (min(a, tx), max(b, tx))
    span_v = {}      # verticals per internal net
    for n, *_r in terms:
        if not _r[-1]:
            span_v[n] = span_v.get(n, 0) + 1
    # a net whose diffusions are all strapped together needs no vertical and no track
    single = {n for n, v in span_v.items() if v == 1 and n not in PORTS}
    terms = [t[:6] + (True,) if t[0] in single else t for t in terms]
    internal = {}
    for n, (a, b) in span.items():
        if n in PORTS or n in single:
            continue
        x0, x1 = a - PAD / 2, b + PAD / 2
        if x1 - x0 < M2_MIN_LEN:
            x1 = x0 + M2_MIN_LEN
        internal[n] = (x0, x1)
    row = _order_rows(_left_edge(internal), internal, span_v)
    nrows = max(row.values()) + 1 if row else 0
    ty = {n: y0 + r * ROW_INT for n, r in row.items()}
    seg = dict(internal)
    # ---------------------------------------------------------------- port channel (below)
    # top to bottom: EN | S | OUTP | OUTN | VSS | VDD LO LOB.  OUTP sees S above, OUTN below;
    # OUTN sees OUTP above, VSS below (ROW_OUT apart): the same surroundings for both outputs
    yp = -(0.50 + 0.60)
    out_x0 = min(span[n][0] for n in ("OUTP", "OUTN")) - PAD / 2
    for n in PORT_ROWS:
        ty[n] = yp
        seg[n] = (out_x0, x_right) if n in ("OUTP", "OUTN") else (x_left, x_right)
        yp -= {"S": ROW_OUT, "OUTP": ROW_OUT_PN, "OUTN": ROW_OUT}.get(n, ROW_PORT)
    for n, (x0, x1) in seg.items():
        _box(top, ly, M2, x0, ty[n] - PAD / 2, x1, ty[n] + PAD / 2)
        if n in PORTS:
            _box(top, ly, ("Metal2", "pin"), x0, ty[n] - PAD / 2, x1, ty[n] + PAD / 2)
            top.shapes(ly.layer(*kit.layer("Metal2", "text"))).insert(
                db.Text(n, db.Trans(db.Vector(round((x0 + 0.2) * UM), round(ty[n] * UM)))))

    for n, tx, tyy, lay, up, grow_up, local in terms:
        yt = ty.get(n, tyy)
        lo, hi = (tyy, yt) if up else (yt, tyy)
        if lay == "m3":
            # landing pads sized for the minimum-area rules (M1.d 0.09, M2.d 0.144 um2)
            if grow_up:
                _box(top, ly, M1, tx - PAD / 2, tyy - PAD / 2, tx + PAD / 2, tyy + 0.20)
                _box(top, ly, M2, tx - PAD / 2, tyy - PAD / 2, tx + PAD / 2, tyy + 0.375)
            else:
                _box(top, ly, M1, tx - PAD / 2, tyy - 0.20, tx + PAD / 2, tyy + PAD / 2)
                _box(top, ly, M2, tx - PAD / 2, tyy - 0.375, tx + PAD / 2, tyy + PAD / 2)
            _sq(top, ly, ("Via1",), tx, tyy, VIA)
            if local:
                continue
            _sq(top, ly, M3, tx, tyy, PAD)
            _sq(top, ly, ("Via2",), tx, tyy, VIA)
            _box(top, ly, M3, tx - 0.1, lo, tx + 0.1, hi)
            _sq(top, ly, M3, tx, yt, PAD)
            _sq(top, ly, ("Via2",), tx, yt, VIA)
        else:
            _box(top, ly, M1, tx - 0.1, lo, tx + 0.1, hi)
            _sq(top, ly, M1, tx, yt, PAD)
            _sq(top, ly, ("Via1",), tx, yt, VIA)

    # stacked dummy gates: each S/D Metal1 strip continues down to the VSS track (Metal1 under
    # the Metal2 port tracks it crosses), Via1 onto the track
    if dummy_sd:
        from ..process import rule_value
        m1w = rule_value("M1_a")              # the PCell's S/D strips are this wide
    for tx, yb in dummy_sd:
        yv = ty["VSS"]
        _box(top, ly, M1, tx - m1w / 2, yv, tx + m1w / 2, yb + 0.05)
        _sq(top, ly, M1, tx, yv, PAD)
        _sq(top, ly, ("Via1",), tx, yv, VIA)

    # ---------------------------------------------------------------- wells
    for x0, x1, wp in pl.wells:
        _box(top, ly, ("NWell",), x0, ytop - wp - 0.6, x1, ytop + 0.6)
    if len(pl.wells) > 1:
        # one NWell net: necks from every island down to a strip below the row
        s1 = min([ytop - wp - 0.6 for _, _, wp in pl.wells] + [ytop - wmax]) - NWELL_STRIP[0]
        s0 = s1 - NWELL_STRIP[1]
        for x0, _, wp in pl.wells:
            _box(top, ly, ("NWell",), x0, s1, x0 + NWELL_NECK, ytop - wp - 0.6)
        _box(top, ly, ("NWell",), pl.wells[0][0], s0, pl.wells[-1][0] + NWELL_NECK, s1)

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    bb = top.dbbox()
    return {"gds": str(gds), "topcell": p.name, "width_um": bb.width(), "height_um": bb.height(),
            "area_um2": bb.width() * bb.height(), "devices": len(devs),
            "tracks": len(seg), "internal_rows": nrows, "groups": "".join(pl.groups).upper(),
            "net_tracks": {n: (x0, ty[n], x1) for n, (x0, x1) in seg.items()}}


def tap_counts(p: SwitchParams) -> tuple[int, int]:
    """(ptap1, ntap1) instances the layout places (from the same plan as `build`)."""
    pl = plan(p)
    return (sum(e.kind == "ptap1" for e in pl.elems), sum(e.kind == "ntap1" for e in pl.elems))


def lvs_netlist(p: SwitchParams, path: Path) -> Path:
    """Schematic netlist for LVS, written from the same device list the Hdl21 generator uses
    (flat M cards: the kit LVS reader takes MOS devices as M elements), with the NMOS bulks on
    the substrate net SUB and the PMOS bulks on the NWell net NW (one net: the islands are
    joined below the row), plus the kit tap devices the layout draws (ptap1 SUB->VSS, ntap1
    NW->VDD, extracted by the deck as 2-terminal tap devices with the area A and perimeter P of
    the PCell's 0.78 um x 0.78 um active)."""
    npt, nnt = tap_counts(p)
    lines = [f"* LVS netlist of {p.name} (dutile.switch)", f".SUBCKT {p.name} {' '.join(PORTS)}"]
    for d in devices(p):
        model = "sg13_lv_nmos" if d.kind == "n" else "sg13_lv_pmos"
        b = "SUB" if d.kind == "n" else "NW"
        lines.append(f"M{d.name} {d.d} {d.g} {d.s} {b} {model} W={d.w * 1e6:.3f}u L={d.l * 1e6:.3f}u")
    lines += [f"Rptap{i} VSS SUB ptap1 A=0.6084p P=3.12u" for i in range(npt)]
    lines += [f"Rntap{i} VDD NW ntap1 A=0.6084p P=3.12u" for i in range(nnt)]
    lines += [".ENDS", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return path
