"""Kit LVS just past and just inside its tolerance (issue 39; case tests/fixtures/c-just-past).

The default size's unit-cell ring as the unit-cell stage writes it (dutile.unitcell.cells
.build_cells, cell dutile_uc_ring_<iunit>, which instantiates the unit subcircuit by position):
each row of tests/fixtures/c-just-past/lvs.csv is one edit of a copy of the ring's CDL, then the
kit LVS (deep; pins and device sizes compared) of the unedited GDS against it, and the row's
verdict must come out.  Each edit is a transformation of whatever CDL the stage writes (one MOS
device's W or L of the unit subcircuit offset by a length, the unit subcircuit's two gate ports
swapped in its .SUBCKT line); on the default size it must reproduce the row's edit exactly
(`test_edit_is_the_rows_edit`).  A mix-up of top-level pins must fail LVS too, and a copy of
dutile/signoff/lvs.py with a planted fault (tests/faults/lvs_ignore_top_ports.patch) must
change a verdict that these tests assert.
"""
from __future__ import annotations

import csv
import re
from decimal import Decimal
from pathlib import Path

import pytest

from dutile.params import make_spec
from dutile.signoff import run_lvs
from dutile.unitcell import cells

CASE = Path(__file__).resolve().parent / "fixtures" / "c-just-past"
ROWS = list(csv.DictReader((CASE / "lvs.csv").open(newline="")))
SPEC = make_spec(6)           # the default size, as `make` builds it


# ---- edits of a CDL: each a transformation of the text, for any cell the stage writes ----------

def _block(lines: list[str], cell: str) -> tuple[int, int]:
    """(index of the `.SUBCKT cell` line, index of its `.ENDS`); AssertionError unless the cell is
    defined exactly once, without continuation lines."""
    starts = [i for i, l in enumerate(lines)
              if re.match(r"\.subckt\s", l, re.I) and l.split()[1].lower() == cell.lower()]
    assert len(starts) == 1, f"CDL: {len(starts)} definitions of .SUBCKT {cell}"
    i0 = starts[0]
    i1 = next((i for i in range(i0 + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    assert i1 is not None, f"CDL: .SUBCKT {cell} has no .ENDS"
    assert not any(l.startswith("+") for l in lines[i0:i1]), f"CDL: .SUBCKT {cell} has continuation lines"
    return i0, i1


def _mos(lines: list[str], cell: str) -> list[int]:
    """Indices of the MOS device lines (M...) of `cell`, in the order the subcircuit lists them."""
    i0, i1 = _block(lines, cell)
    out = [i for i in range(i0 + 1, i1) if lines[i][:1] in "Mm"]
    assert out, f"CDL: .SUBCKT {cell} has no MOS device"
    return out


_SCALE = {"": "1", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}


def _offset(line: str, key: str, delta_m: str) -> str:
    """`line` with its `key=` value (a number with an optional SI suffix) offset by `delta_m`
    metres, in decimal arithmetic and in the value's own unit: w=12.44u + 5e-9 -> w=12.445u."""
    m = re.search(rf"(?<=\s){key}=('?)([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)\1(?=\s|$)", line)
    assert m, f"CDL: no {key}= on {line!r}"
    suffix = m.group(3).lower()
    assert suffix in _SCALE, f"CDL: unit {m.group(3)!r} of {key}= on {line!r}"
    new = Decimal(m.group(2)) + Decimal(delta_m) / Decimal(_SCALE[suffix])
    return line[:m.start(2)] + format(new.normalize(), "f") + line[m.end(2):]


def size_offset(cdl: str, cell: str, key: str, delta_m: str, device: int) -> str:
    """The `key` (w or l) of the `device`-th MOS device of `cell` (0: the first listed, -1: the
    last) offset by `delta_m` metres; every other line as it was."""
    lines = cdl.splitlines()
    i = _mos(lines, cell)[device]
    lines[i] = _offset(lines[i], key, delta_m)
    return "\n".join(lines) + "\n"


def gate_ports(lines: list[str], cell: str) -> list[str]:
    """The ports of `cell` that are the gate of one of its MOS devices (SPICE M d g s b), in
    port order; AssertionError unless there are exactly two."""
    i0, _ = _block(lines, cell)
    ports = lines[i0].split()[2:]
    gates = {lines[i].split()[2] for i in _mos(lines, cell)}
    g = [p for p in ports if p in gates]
    assert len(g) == 2, f"CDL: .SUBCKT {cell} has gate ports {g}, not two"
    return g


def swap_gate_ports(cdl: str, cell: str) -> str:
    """The two gate ports of `cell` swapped in its .SUBCKT line; its body unchanged (every
    instance of the cell now ties each of the two nets to the other gate)."""
    lines = cdl.splitlines()
    i0, _ = _block(lines, cell)
    a, b = gate_ports(lines, cell)
    t = lines[i0].split()
    ia, ib = t.index(a), t.index(b)
    t[ia], t[ib] = b, a
    lines[i0] = " ".join(t)
    return "\n".join(lines) + "\n"


def swap_nets(cdl: str, cell: str, a: str, b: str) -> str:
    """Nets `a` and `b` swapped on every line of the body of `cell` (its .SUBCKT line, and so the
    pin names, unchanged): the two pins are wired to each other's devices."""
    lines = cdl.splitlines()
    i0, i1 = _block(lines, cell)
    swap = {a: b, b: a}
    for i in range(i0 + 1, i1):
        lines[i] = " ".join(swap.get(w, w) for w in lines[i].split())
    assert lines != cdl.splitlines(), f"CDL: nets {a}, {b} not in the body of {cell}"
    return "\n".join(lines) + "\n"


def swap_top_gate_nets(cdl: str, top: str, unit: str) -> str:
    """In the top cell `top`: the two nets its first instance of `unit` ties to the unit's gate
    ports, swapped on every body line (a top-level pin mix-up)."""
    lines = cdl.splitlines()
    i0, i1 = _block(lines, top)
    ports = lines[_block(lines, unit)[0]].split()[2:]
    inst = next((lines[i].split() for i in range(i0 + 1, i1)
                 if lines[i][:1] in "Xx" and lines[i].split()[-1].lower() == unit.lower()), None)
    assert inst is not None, f"CDL: no instance of {unit} in {top}"
    a, b = (inst[1 + ports.index(p)] for p in gate_ports(lines, unit))
    return swap_nets(cdl, top, a, b)


# The rows' edits (tests/fixtures/c-just-past/lvs.csv, column edit_of_the_ring_cdl): the W of the
# unit's first MOS device and the L of its last, each 5 nm longer (past the deck's tolerance);
# the same W 0.1 pm longer (inside it); the unit's two gate ports swapped in its .SUBCKT line.
EDITS = {
    "unedited": lambda cdl, unit: cdl,
    "w_just_past": lambda cdl, unit: size_offset(cdl, unit, "w", "5e-9", 0),
    "l_just_past": lambda cdl, unit: size_offset(cdl, unit, "l", "5e-9", -1),
    "w_within_numeric": lambda cdl, unit: size_offset(cdl, unit, "w", "1e-13", 0),
    "ports_swapped_in_subckt_line": lambda cdl, unit: swap_gate_ports(cdl, unit),
}
VERDICT = {"match": True, "mismatch": False}


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    """The default size's unit cells and ring as the unit-cell stage writes them:
    (folder, ring cell, unit cell)."""
    out = tmp_path_factory.mktemp("uc_default")
    info = cells.build_cells(SPEC.iunit, SPEC.bits, out)
    return out, info["cells"]["ring"]["name"], info["cells"]["unit"]["name"]


def _changed(a: str, b: str) -> list[int]:
    la, lb = a.splitlines(), b.splitlines()
    assert len(la) == len(lb), "an edit changed the number of lines"
    return [i for i, (x, y) in enumerate(zip(la, lb)) if x != y]


def test_case_rows_are_the_edits():
    """Every row of the case has its edit here and every edit its row (a row without one fails)."""
    assert [r["case"] for r in ROWS] == list(EDITS), [r["case"] for r in ROWS]
    assert all(r["expected"] in VERDICT for r in ROWS), ROWS


@pytest.mark.parametrize("row", ROWS, ids=[r["case"] for r in ROWS])
def test_edit_is_the_rows_edit(ring, row):
    """On the default size the transformation makes exactly the row's edit: one line changed,
    in the subcircuit and device the row names, `old -> new` as the row writes it."""
    out, top, unit = ring
    cdl = (out / f"{top}.cdl").read_text()
    new = EDITS[row["case"]](cdl, unit)
    what = row["edit_of_the_ring_cdl"]
    if what == "none":
        assert new == cdl
        return
    ch = _changed(cdl, new)
    assert len(ch) == 1, (row["case"], ch)
    old_l, new_l = cdl.splitlines()[ch[0]], new.splitlines()[ch[0]]
    m = re.fullmatch(r"(\.SUBCKT .+?) -> (\.SUBCKT .+?) \(body unchanged\)", what)
    if m:
        assert (old_l, new_l) == (m.group(1), m.group(2)), (old_l, new_l, what)
        return
    m = re.fullmatch(r"(?:in \.SUBCKT (\S+): )?(M\S+) \.\.\. (\w+=\S+) -> (\w+=\S+) \(.*\)", what)
    assert m, f"row {row['case']}: edit not read: {what!r}"
    cell, dev, a, b = m.groups()
    i0, i1 = _block(cdl.splitlines(), cell or unit)
    assert i0 < ch[0] < i1, (row["case"], cell, ch)
    assert old_l.split()[0] == dev and old_l.split().count(a) == 1, (old_l, what)
    assert new_l == old_l.replace(a, b), (old_l, new_l, what)


@pytest.mark.parametrize("row", ROWS, ids=[r["case"] for r in ROWS])
def test_lvs_case_row(ring, row, tmp_path):
    """The kit LVS of the ring's GDS against the row's edit of its CDL gives the row's verdict."""
    out, top, unit = ring
    cdl = tmp_path / f"{top}.cdl"
    cdl.write_text(EDITS[row["case"]]((out / f"{top}.cdl").read_text(), unit))
    r = run_lvs(out / f"{top}.gds", cdl, top, tmp_path / "lvs")
    assert r.match is VERDICT[row["expected"]], (row["case"], row["expected"], r.summary())


def _pin_mixups(out: Path, top: str, unit: str) -> dict:
    """{name: (gds, edited CDL text, top cell)}: the ring with the two nets its units take at
    their gate ports swapped in its own body, and the unit cell alone with its two gate pins
    swapped in its body."""
    ring_cdl = (out / f"{top}.cdl").read_text()
    unit_cdl = (out / f"{unit}.cdl").read_text()
    a, b = gate_ports(unit_cdl.splitlines(), unit)
    return {"ring_top_gate_nets": (out / f"{top}.gds", swap_top_gate_nets(ring_cdl, top, unit), top),
            "unit_gate_pins": (out / f"{unit}.gds", swap_nets(unit_cdl, unit, a, b), unit)}


@pytest.mark.parametrize("case", ["ring_top_gate_nets", "unit_gate_pins"])
def test_lvs_catches_top_level_pin_mixup(ring, case, tmp_path):
    """Two top-level pins wired to each other's devices must fail LVS (the deck's strict port
    mode; the nets are otherwise alike: each is the gate of one device kind)."""
    out, top, unit = ring
    gds, text, cell = _pin_mixups(out, top, unit)[case]
    (tmp_path / "mixup.cdl").write_text(text)
    r = run_lvs(gds, tmp_path / "mixup.cdl", cell, tmp_path / "lvs")
    assert not r.match, r.summary()


def test_kit_lvs_pairs_a_top_cells_pins_by_name(ring, tmp_path):
    """What the kit LVS does not compare (docs/gates.md): the port order of the top cell's own
    .SUBCKT line.  The unit cell alone with its two gate ports swapped in that line, body
    unchanged, matches: its pins are paired by name.  The same swap is a mismatch where the
    subcircuit is instantiated by position (test_lvs_case_row, ports_swapped_in_subckt_line).
    Should the kit start to compare it, this test fails and the docs are to be changed."""
    out, _, unit = ring
    (tmp_path / "unit.cdl").write_text(swap_gate_ports((out / f"{unit}.cdl").read_text(), unit))
    r = run_lvs(out / f"{unit}.gds", tmp_path / "unit.cdl", unit, tmp_path / "lvs")
    assert r.match, r.summary()


def test_lvs_edges_catch_planted_ignored_top_ports(ring, tmp_path):
    """A copy of dutile/signoff/lvs.py that runs the kit LVS with --ignore_top_ports_mismatch
    (tests/faults/lvs_ignore_top_ports.patch): the damage cases of this file whose verdict
    depends on pin names must then come out as a match, i.e. the tests above fail with it."""
    from tests import faults
    bad = faults.module("lvs_ignore_top_ports", "dutile.signoff.lvs", "lvs.py")
    out, top, unit = ring
    cases = {k: v for k, v in _pin_mixups(out, top, unit).items()}
    cases["ports_swapped_in_subckt_line"] = (out / f"{top}.gds",
                                             EDITS["ports_swapped_in_subckt_line"]((out / f"{top}.cdl").read_text(), unit), top)
    wrong = []
    for k, (gds, text, cell) in cases.items():
        (tmp_path / f"{k}.cdl").write_text(text)
        if bad.run_lvs(gds, tmp_path / f"{k}.cdl", cell, tmp_path / f"lvs_{k}").match:
            wrong.append(k)
    assert wrong, "with --ignore_top_ports_mismatch every damage case still fails LVS: the fault is not caught"
    print(f"planted ignore_top_ports: match (the wrong verdict) on {wrong} of {list(cases)}")


def test_edits_apply_to_another_unit_current(tmp_path):
    """The transformations read the cell, not the default size's numbers: on the 20 uA family
    each changes one line of its unit subcircuit, by exactly the length asked for."""
    info = cells.build_cells(20e-6, SPEC.bits, tmp_path)
    top, unit = info["cells"]["ring"]["name"], info["cells"]["unit"]["name"]
    cdl = (tmp_path / f"{top}.cdl").read_text()
    i0, i1 = _block(cdl.splitlines(), unit)

    def val(line, key):
        m = re.search(rf"\s{key}=([0-9.]+)u\b", line)
        return Decimal(m.group(1)) * Decimal("1e-6")
    for case, key, delta in (("w_just_past", "w", "5e-9"), ("l_just_past", "l", "5e-9"),
                             ("w_within_numeric", "w", "1e-13")):
        new = EDITS[case](cdl, unit)
        ch = _changed(cdl, new)
        assert len(ch) == 1 and i0 < ch[0] < i1, (case, ch)
        a, b = cdl.splitlines()[ch[0]], new.splitlines()[ch[0]]
        assert val(b, key) - val(a, key) == Decimal(delta), (case, a, b)
    new = EDITS["ports_swapped_in_subckt_line"](cdl, unit)
    assert _changed(cdl, new) == [i0]
    assert sorted(new.splitlines()[i0].split()) == sorted(cdl.splitlines()[i0].split())
