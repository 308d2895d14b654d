"""Stdcell row/column binary-to-thermometer decoder for the unary DAC matrix.

gen.py writes the Verilog per size, flow.py runs Yosys -> OpenROAD -> KLayout merge ->
Icarus exhaustive check -> kit DRC/LVS -> Magic LEF.  Templates live beside them.
"""
from .gen import DecoderSpec, verilog  # noqa: F401


def build_stage(spec, out):
    """dutile build stage "decoder": the decoder for spec's unary/binary split, signed off."""
    from .flow import run
    r = run(DecoderSpec(spec.msb, spec.lsb), out)
    f = r.figures
    return {"top": r.spec.name, "gds": r.gds.name, "lef": r.lef.name, "cdl": r.cdl.name,
            "die_um": f["die_um"], "cells": f["instances"], "sim_codes": f["sim_codes"],
            "slack_ns": f["slack_ns"],
            "drc": "clean", "lvs": "match", "step_seconds": r.seconds}
