"""DAC output admittance (dutile.characterise.yout): the switch cells' output-capacitance
compensation keeps the LO-averaged capacitance per side flat over the codes.

Real runs: the array's simulation netlist (kit models) in its static-latch bench view, ngspice
`ac` at the LO, tt.  Planted fault: the same netlist with the compensation devices removed from
every switch cell (a real edit of the netlist: each switch subcircuit regenerated with
k_comp = 0 and the instances re-pointed) must fail the flatness limit.
"""
from __future__ import annotations

import math
import re

import pytest

from dutile import kit
from dutile.array import netlist as an
from dutile.characterise import yout
from dutile.params import make_spec
from dataclasses import replace

from dutile.switch.cell import array_params, spice_netlist

# LO-averaged C per side may move by at most this much from code 0 to full code (tt).  Without
# compensation the array moves 27 fF (docs/switch.md); the AM-PM budget (docs/characterisation.md)
# gives this mechanism 1.5 deg, about 8 fF at the balun's input conductance.
DC_MAX_FF = 8.0


@pytest.fixture(scope="module")
def spec_arr():
    spec = make_spec(6)
    return spec, an.generate(spec)


def _swing(spec, res):
    w = 2 * math.pi * spec.flo
    full = 2 ** spec.bits - 1
    c = {code: yout.average(e).imag / w * 1e15 for (_, code), e in res.items()}
    return c[full] - c[0], c


def test_output_capacitance_flat_over_codes(spec_arr, tmp_path):
    spec, arr = spec_arr
    res = yout.measure(spec, tmp_path, corners=[kit.Corner()], codes=[0, 2 ** (spec.bits - 1), 2 ** spec.bits - 1], arr=arr)
    dc, c = _swing(spec, res)
    print("C per side (fF) by code:", {k: round(v, 1) for k, v in c.items()})
    assert abs(dc) <= DC_MAX_FF, c


def test_planted_fault_no_compensation(spec_arr, tmp_path):
    spec, arr = spec_arr
    text = arr.text
    for w in sorted({spec.unary_weight} | {2 ** i for i in range(spec.lsb)}):
        a = array_params(spec.iunit, w, spec.unary_weight)      # the cell the array instantiates
        b = replace(a, k_comp=0.0)
        text += an._flat(spice_netlist(b))
        text, n = re.subn(rf" {a.name}$", f" {b.name}", text, flags=re.M)
        assert n > 0
    bad = an.ArrayNetlist(spec, arr.top, arr.ports, text, arr.unit_name, arr.sizing, arr.cells)
    res = yout.measure(spec, tmp_path, corners=[kit.Corner()], codes=[0, 2 ** spec.bits - 1], arr=bad)
    dc, c = _swing(spec, res)
    print("uncompensated C per side (fF):", {k: round(v, 1) for k, v in c.items()})
    assert abs(dc) > DC_MAX_FF, c
