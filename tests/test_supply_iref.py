"""The supply figure holds everything the tile draws from 1.2 V, the reference current IREF too
(docs/characterisation.md, "Definitions": supply current = mean of the VDD source current,
"DAC current through the balun inductors, latches and gate drivers, bias branch and IREF").

One ngspice operating point of the bench the transient decks are built on (benches._common, the
schematic array of the default size at full code), its outputs tied to VDD through 0 V ammeters
(where the balun's inductors tie them in the real bench), the tile's ground pin through a 0 V
ammeter of its own: by Kirchhoff, the current the VDD source delivers equals the current that
leaves at the tile's ground when, and only when, every current the tile draws comes from VDD.
A bench that fed IREF from a source of its own (as it did before issue 37) is short of it by
iunit (66.7 uA at the default size): the test runs that bench too and sees the difference.
"""
from pathlib import Path

import pytest

from dutile import kit
from dutile.array import netlist as an
from dutile.characterise import benches
from dutile.params import make_spec

SPEC = make_spec(6)


def _op(run: Path, lines: list[str]) -> tuple[float, float]:
    kit.prepare_spice_rundir(run)
    arr = an.generate(SPEC)
    (run / "array.sp").write_text(arr.text)
    deck = run / "op.sp"
    deck.write_text("\n".join(lines + [".control", "op", "let idd = -i(vdd)", "let ignd = i(vgnd)",
                                       "wrdata op.txt idd ignd", ".endc", ".end"]) + "\n")
    kit.run_ngspice(deck, run)
    a = kit.read_wrdata(run / "op.txt")
    assert a.shape == (1, 4), a.shape
    return float(a[0, 1]), float(a[0, 3])


def _bench(run: Path, separate_ref: bool) -> list[str]:
    arr = an.generate(SPEC)
    L = benches._common(SPEC, arr, kit.parse_corner("tt"), False, str((run / "array.sp").resolve()), None)
    xa = [i for i, l in enumerate(L) if l.startswith("XA ")]
    assert len(xa) == 1 and " vdd 0 iref " in L[xa[0]], L
    L[xa[0]] = L[xa[0]].replace(" vdd 0 iref ", " vdd tgnd iref ")      # the tile's ground pin
    if separate_ref:
        ir = [i for i, l in enumerate(L) if l.split()[0] == "IREF"]
        assert len(ir) == 1, L
        L[ir[0]] = f"IREF vref iref {SPEC.iunit:.6e}"
        L.append("VREF vref 0 1.2")
    L += ["VGND tgnd 0 0", "VOP vdd outp 0", "VON vdd outn 0"] + benches._en_sources(SPEC, 2 ** SPEC.bits - 1)
    return L


def test_supply_figure_holds_the_reference_current(tmp_path):
    idd, ignd = _op(tmp_path / "bench", _bench(tmp_path / "bench", False))
    print(f"VDD delivers {idd * 1e3:.6f} mA, the tile's ground returns {ignd * 1e3:.6f} mA")
    assert idd > 1e-3 and abs(idd - ignd) <= 1e-6 * ignd, (idd, ignd)


def test_supply_check_sees_a_reference_fed_apart(tmp_path):
    """The same check on the bench with IREF fed from a source of its own must see iunit missing."""
    idd, ignd = _op(tmp_path / "apart", _bench(tmp_path / "apart", True))
    print(f"VDD delivers {idd * 1e3:.6f} mA, the tile's ground returns {ignd * 1e3:.6f} mA")
    assert abs((ignd - idd) - SPEC.iunit) <= 0.01 * SPEC.iunit, (idd, ignd, SPEC.iunit)
