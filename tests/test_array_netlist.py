"""Array netlist (issue 6, simulation view): every N = 4..8 generates with separate unit-source
instances; at N = 6 the netlist runs in ngspice and the full-code output current is
(2^N - 1) * iunit within 3 % at tt (short transient, LO toggling so the retiming latches load)."""
from pathlib import Path

import pytest

from dutile import kit
from dutile.array import netlist as an
from dutile.params import make_spec


@pytest.mark.parametrize("bits", [4, 5, 6, 7, 8])
def test_structure(bits):
    s = make_spec(bits)
    a = an.generate(s)
    units = [l for l in a.text.splitlines() if l.startswith("xu_")]
    assert len(units) == 2 ** bits - 1                 # one instance per unit source, no m=
    assert len([c for c in a.cells if c[0] == "unary"]) == s.n_unary
    for kind, label, en, w, insts in a.cells:
        assert len(insts) == w
    assert a.ports[:7] == ["OUTP", "OUTN", "VDD", "VSS", "IREF", "LO", "LOB"]
    assert len(a.ports) == 7 + s.n_unary + s.lsb
    assert " m=" not in "".join(units)


def test_full_code_current(tmp_path):
    s = make_spec(6)
    a = an.generate(s)
    a.write(tmp_path / "arr.sp")
    lv = an.code_levels(s, 2 ** s.bits - 1)
    src = "\n".join(f"V{p} {p} 0 {1.2 * v}" for p, v in lv.items())
    T = 1 / s.flo
    deck = f"""* array full-code current
{kit.Corner().lib_lines()}
.include arr.sp
VDD VDD 0 1.2
VSS VSS 0 0
VOUTP OUTP 0 1.0
VOUTN OUTN 0 1.0
IREF VDD IREF {s.iunit}
VLO LO 0 PULSE(0 1.2 {T / 2} 20p 20p {T / 2 - 20e-12} {T})
VLOB LOB 0 PULSE(1.2 0 {T / 2} 20p 20p {T / 2 - 20e-12} {T})
{src}
XA {' '.join(a.ports)} {a.top}
.control
tran 2p {6 * T}
linearize
let iout = i(VOUTP) + i(VOUTN)
meas tran iavg avg iout from={2 * T} to={6 * T}
echo $&iavg > iavg.txt
.endc
.end
"""
    (tmp_path / "dc.sp").write_text(deck)
    kit.run_ngspice(tmp_path / "dc.sp", tmp_path)
    i = -float((tmp_path / "iavg.txt").read_text().split()[0])
    print(f"full-code output current {i * 1e3:.4f} mA, ideal {s.ifs * 1e3:.4f} mA")
    assert abs(i / s.ifs - 1) < 0.03


def test_half_width_patches_apply_to_the_netlist():
    """The planted-fault patches (tests/faults/*.patch, applied to a copy of the generated
    netlist) re-point the instances they name, and only those, to one half-width copy of the
    unit subcircuit."""
    from tests import faults
    s = make_spec(6)
    a = an.generate(s)
    cell = next(c for c in a.cells if c[0] == "unary" and c[2] == "EN_T0")
    for name, insts in (("one_unit_half_width", cell[4][:1]), ("msb_cell_half_width", cell[4])):
        t = faults.apply(name, a.text)
        assert t.count(f".SUBCKT {a.unit_name}_halfw ") == 1
        halfw = [l.split()[0] for l in t.splitlines() if l.endswith(f" {a.unit_name}_halfw")]
        assert halfw == list(insts), (name, halfw)
        sub = t[t.index(f".SUBCKT {a.unit_name}_halfw "):]
        ws = [l for l in sub.splitlines()[:3] if l.startswith("xxs")]
        w0 = [l for l in a.text.splitlines() if l.startswith("xxs")][0]
        import re
        f = lambda l: float(re.search(r"w='([0-9.]+)u'", l).group(1))
        assert f(ws[0]) == pytest.approx(f(w0) / 2, abs=0.01)


def test_fault_patch_refuses_a_changed_netlist():
    """A patch that no longer matches the product's view is a failure, never a silent no-op."""
    from tests import faults
    a = an.generate(make_spec(6))
    bad = a.text.replace("xu_r2c2_0 ", "xu_r2c2_9 ", 1)
    with pytest.raises(AssertionError, match="does not apply"):
        faults.apply("one_unit_half_width", bad)
