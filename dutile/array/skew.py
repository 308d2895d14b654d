"""LO skew of a built array, measured on the extracted layout.

1. Magic (kit tech) flattens the array GDS and extracts it with resistance (`extresist`) and
   all capacitances (`ext2spice cthresh 0`), so every LO gate of every switch cell is its own
   node of the LO wire network.  Two traps, both seen: a hierarchical extraction joins each
   switch cell's LO port at the net's root node; and a flatten that keeps the subcell labels
   (<cell>_<n>.LO, aliases of the net) lets extresist tie every cell's LO track to the root
   node with a 0.04 ohm resistor, which hides the bus.  Hence `flatten -nolabels`.
2. ngspice (kit models, tt) runs the extracted netlist with its real devices: supplies, IREF
   at the unit current, outputs held at VDD, decoder in reset (every cell dumped, the LO still
   drives every latch gate), LO / LOB ideal complementary 2.5 GHz-rate pulses at the pins.
3. The delay from the LO pin to the 50 % crossing at every LO gate terminal is measured
   (second rising edge); gates are grouped into switch cells by their position (Magic node
   names carry coordinates) and the skew is the spread of the per-cell delays.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from ..params import DacSpec

VDD = 1.2
T_EDGE = 20e-12


def extract_rc(gds: Path, top: str, run_dir: Path) -> Path:
    """Flat R+C extraction with Magic; returns the SPICE file."""
    from ..signoff.magic import _run_magic
    run_dir = Path(run_dir).resolve()
    out = run_dir / f"{top}_rc.spice"
    _run_magic(f"""gds read {Path(gds).resolve()}
load {top}
flatten -nolabels -dotoplabels {top}_flat
load {top}_flat
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
""", run_dir)
    if not out.exists():
        raise RuntimeError(f"magic wrote no RC netlist for {top} (log {run_dir / 'magic.log'})")
    return out


def without_antenna_diodes(gds: Path, top: str, out: Path) -> Path:
    """A copy of the array GDS without the kit antenna diodes (dantenna) of the decoder inputs.
    Magic's `extresist` segfaults on the array with them (exit -11, N = 4, seen); they sit
    between VSS and decoder inputs, which this bench holds with ideal sources, so they carry
    no current and load no LO node."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    for i in list(t.each_inst()):
        if ly.cell(i.cell_index).name.split("$")[0] in ("dantenna", "dpantenna"):
            i.delete()
    ly.write(str(out))
    return out


def _node(tok: str) -> str:
    return re.sub(r"[.\[\]#/]", "_", tok).lower()


def flatten_netlist(text: str) -> tuple[list[str], list[str], list[tuple]]:
    """(ports, top-level element lines with plain node names, LO gates) of Magic's flat RC
    netlist.  LO gates: (gate node, raw gate name, (x, y) Magic coordinates or None)."""
    lines, cur = [], ""
    for ln in text.splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:].strip()
        else:
            if cur:
                lines.append(cur)
            cur = ln.strip()
    if cur:
        lines.append(cur)
    ports, body, gates = [], [], []
    for ln in lines:
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        k = f[0][0].upper()
        if f[0].lower() == ".subckt":
            ports = f[2:]
            continue
        if f[0].lower() in (".ends", ".end"):
            continue
        if k in "RC":
            body.append(" ".join([f[0], _node(f[1]), _node(f[2])] + f[3:]))
        elif k == "X":
            nodes = f[1:5]
            body.append(" ".join([f[0]] + [_node(t) for t in nodes] + f[5:]))
            g = nodes[1]
            if re.fullmatch(r"LO(\.[tn]\d+)?", g):
                xy = None
                for t in (nodes[0], nodes[2]):
                    m = re.match(r"a_(-?\d+)_(-?\d+)", t)
                    if m:
                        xy = (int(m.group(1)), int(m.group(2)))
                        break
                gates.append((_node(g), g, xy))
        elif k != ".":
            # an element this bench does not know would be left out of the delay network
            raise RuntimeError(f"skew: unparsed element line in the extracted netlist: {ln[:60]!r}")
    return ports, body, gates


def deck(spec: DacSpec, ports: list[str], body: list[str], gates: list[tuple], tag: str) -> str:
    period = 1.0 / spec.flo
    hi = period / 2 - T_EDGE
    L = [f"* LO skew of the extracted array {spec.name} (dutile.array.skew)",
         kit.parse_corner("tt").lib_lines()] + body
    src = {"vdd": VDD, "vss": 0.0, "outp": VDD, "outn": VDD}
    for p in ports:
        n = _node(p)
        if n in src:
            L.append(f"V_{n} {n} 0 {src[n]:g}")
        elif n == "iref":
            L.append(f"I_iref vdd iref {spec.iunit:.6e}")
        elif n == "lo":
            L.append(f"V_lo lo 0 pulse(0 {VDD} {period / 4:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {hi:.4e} {period:.4e})")
        elif n == "lob":
            L.append(f"V_lob lob 0 pulse({VDD} 0 {period / 4:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {hi:.4e} {period:.4e})")
        else:                       # decoder inputs: reset held, clock and data low
            L.append(f"V_{n} {n} 0 0")
    t_ref = period / 4 + period + T_EDGE / 2           # LO pin, second rising 50 % crossing
    # metal islands Magic reports as floating (fill, unused stdcell pins) get a 1 Tohm shunt
    # KLU: 2.1 min instead of 14 min for N = 4 on this host, same crossings to the fs
    # stop 100 ps after the measured edge (N = 6 msb 5 once stopped converging on the next
    # falling edge, 700 ps, which nothing here needs)
    # gear: the trapezoidal rule stopped converging on N = 8 (timestep too small at 520 ps)
    L += [".option rshunt=1e12 klu method=gear", ".control", "option numdgt=8", f"tran 1p {t_ref + 100e-12:.4e}"]
    for i, (n, _, _) in enumerate(gates):
        L.append(f"meas tran d{i} when v({n})={VDD / 2} rise=2")
    L.append(f"echo \"REF {t_ref:.6e}\" > {tag}_skew.txt")
    for i in range(len(gates)):
        L.append(f"echo \"D {i} $&d{i}\" >> {tag}_skew.txt")
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def cluster(ys: list[float], gap: float) -> list[int]:
    """Cluster labels of sorted-position groups separated by more than `gap`."""
    order = sorted(range(len(ys)), key=lambda i: ys[i])
    lab, k, prev = [0] * len(ys), 0, None
    for i in order:
        if prev is not None and ys[i] - prev > gap:
            k += 1
        lab[i] = k
        prev = ys[i]
    return lab


def measure(spec: DacSpec, gds: Path, top: str, run_dir: Path, n_cells: int,
            magic_unit_um: float = 0.005) -> dict:
    """Extract, simulate and return the LO delays (ps) per switch cell, bottom to top, and
    the skew.  magic_unit_um: Magic's internal unit of the kit tech (node names a_<x>_<y>)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    rc = extract_rc(without_antenna_diodes(gds, top, run_dir / "no_diodes.gds"), top, run_dir)
    ports, body, gates = flatten_netlist(rc.read_text())
    if not gates:
        raise RuntimeError("skew: no LO gate found in the extracted netlist")
    tag = "lo"
    d = run_dir / "lo_skew.cir"
    d.write_text(deck(spec, ports, body, gates, tag))
    kit.run_ngspice(d, run_dir)
    return summarize(spec, gates, run_dir, n_cells, magic_unit_um)


def read_delays(path: Path, n_gates: int) -> dict:
    """{gate index: LO delay (ps) from the pin's reference crossing} from the bench's echo file
    (REF <t>, then D <i> <t> per gate).  Every gate 0..n_gates-1 needs its finite delay: a missing
    file, a missing or garbled REF, a gate without its D line (a failed `meas`), a word where a
    number stands or a line that is neither is a RuntimeError, one line naming the file."""
    import math
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"skew: {path} missing (ngspice wrote no delays)")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0][0] != "REF" or len(lines[0]) != 2:
        raise RuntimeError(f"skew: {path} has no 'REF <time>' first line")
    try:
        ref = float(lines[0][1])
    except ValueError:
        raise RuntimeError(f"skew: {path}: REF {lines[0][1]!r} is not a number") from None
    delay = {}
    for f in lines[1:]:
        if f[0] != "D" or len(f) not in (2, 3):
            raise RuntimeError(f"skew: {path}: unparsed line {' '.join(f)[:60]!r}")
        try:
            i = int(f[1])
            t = float(f[2]) if len(f) == 3 else math.nan
        except ValueError:
            raise RuntimeError(f"skew: {path}: line {' '.join(f)[:60]!r} holds a word where a number stands") from None
        if not math.isfinite(t) or not math.isfinite(ref):
            raise RuntimeError(f"skew: {path}: gate {i} has no measured crossing")
        delay[i] = (t - ref) * 1e12
    missing = [i for i in range(n_gates) if i not in delay]
    if missing:
        raise RuntimeError(f"skew: {path}: {len(missing)} of {n_gates} LO gates without a delay (first {missing[0]})")
    return delay


def spread(values, what: str) -> float:
    """max - min of `values` (ValueError, one line, on an empty set or a value that is not finite)."""
    import math
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise ValueError(f"skew: {what}: {v[:4]}... not finite numbers" if v else f"skew: {what}: no value")
    return max(v) - min(v)


def summarize(spec: DacSpec, gates: list, run_dir: Path, n_cells: int,
              magic_unit_um: float = 0.005) -> dict:
    """Per-cell delays, skew and per-code mean delay from a finished run in run_dir.  Every LO
    gate must have its delay (read_delays); gates that carry no Magic coordinates are counted
    ("unlocated") and not grouped into a cell."""
    tag = "lo"
    delay = read_delays(Path(run_dir) / f"{tag}_skew.txt", len(gates))
    located = [i for i, g in enumerate(gates) if g[2] is not None and i in delay]
    ys = [gates[i][2][1] * magic_unit_um for i in located]
    lab = cluster(ys, 2.5)
    cells: dict = {}
    for i, k in zip(located, lab):
        cells.setdefault(k, []).append(delay[i])
    per_cell = [sum(v) / len(v) for _, v in sorted(cells.items())]
    if not per_cell:
        raise RuntimeError(f"skew: no LO gate with Magic coordinates among {len(gates)} ({run_dir})")
    # mean LO delay of the unary cells switched on at each thermometer count k: T[j] sits in
    # unary slot column_slots(...)[j] above the spec.lsb binary cells (bottom = 0)
    from .order import column_slots
    code_mean = []
    if len(per_cell) == spec.n_unary + spec.lsb:
        sl = column_slots(spec.n_unary, spec.lsb)
        nb = spec.lsb
        code_mean = [sum(per_cell[nb + sl[j]] for j in range(k)) / k for k in range(1, spec.n_unary + 1)]
    return {"lo_gates": len(gates), "measured": len(delay), "cells_found": len(per_cell),
            "cells_expected": n_cells, "unlocated": len(gates) - len(located),
            "delay_ps_per_cell": [round(v, 2) for v in per_cell],
            "skew_ps": round(spread(per_cell, "per-cell delays"), 2),
            "gate_spread_ps": round(spread(delay.values(), "gate delays"), 2),
            "code_mean_delay_ps": [round(v, 2) for v in code_mean],
            "code_mean_drift_ps": round(spread(code_mean, "per-code mean delays"), 2) if code_mean else None}
