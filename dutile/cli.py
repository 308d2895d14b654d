"""dutile command line: build, hand, spec, spec-check.

Every input error is printed as one line `dutile: error: ...` with exit status 2.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .kit import KitError


class _Parser(argparse.ArgumentParser):
    """argparse with one-line errors (no usage dump)."""

    def error(self, message):
        print(f"dutile: error: {message}", file=sys.stderr)
        raise SystemExit(2)


def _spec_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("--bits", default="6", help="resolution N, 4..8 (default 6)")
    p.add_argument("--msb", default=None, help="unary MSBs, 2..N (default per N)")
    p.add_argument("--iunit", default=None, help="unit (LSB) current, e.g. 70u (default: full scale / (2^N-1))")
    p.add_argument("--flo", default="2.5G", help="LO frequency (default 2.5G)")
    p.add_argument("--rload", default="50", help="single-ended load in ohm (default 50)")
    p.add_argument("--corners", default="default", help="corner list or set: default|typ|full|tt,ff,ss|tt-typ-typ,...")


def _make_spec(a):
    from .params import make_spec
    return make_spec(a.bits, a.msb, a.iunit, a.flo, a.rload, a.corners)


def cmd_build(a) -> int:
    from .build import build, stage_names
    spec = _make_spec(a)
    only = a.stage.split(",") if a.stage else None
    if only:
        bad = [s for s in only if s not in stage_names()]
        if bad:
            raise ValueError(f"unknown stage {bad[0]}: stages are {', '.join(stage_names())}")
    out = Path(a.out) if a.out else Path("build") / spec.name
    build(spec, out, only)
    return 0


def cmd_hand(a) -> int:
    from . import hand
    spec = _make_spec(a)
    res = hand.analyse(spec)
    print(hand.report(spec, res))
    if a.doc:
        hand.write_doc(spec, res, Path(a.doc))
    return 0


def cmd_spec(a) -> int:
    from . import spec as spectab
    print(spectab.render_table(spectab.load()))
    return 0


def cmd_spec_check(a) -> int:
    from . import spec as spectab
    ok, text = spectab.check(spectab.load(), Path(a.results))
    print(text)
    return 0 if ok else 1


def cmd_geomcheck(a) -> int:
    from .spiral import check
    rep = check.check(Path(a.gds), Path(a.netlist))
    print(rep.text())
    return 0 if rep.ok else 1


def main(argv=None) -> int:
    ap = _Parser(prog="dutile", description="SG13G2 current-steering DAC + LC balun compiler")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    p = sub.add_parser("build", help="build and sign off one size")
    _spec_args(p)
    p.add_argument("--out", default=None, help="output directory (default build/n<N>m<M>)")
    p.add_argument("--stage", default=None, help="comma list of stages to run (default all)")
    p.set_defaults(fn=cmd_build)
    p = sub.add_parser("hand", help="print the hand analysis beside the brief")
    _spec_args(p)
    p.add_argument("--doc", default=None, help="also write the explained analysis to this markdown file")
    p.set_defaults(fn=cmd_hand)
    p = sub.add_parser("spec", help="print the specification table")
    p.set_defaults(fn=cmd_spec)
    p = sub.add_parser("spec-check", help="hold measured results against the spec")
    p.add_argument("results", help="results file (JSON or YAML)")
    p.set_defaults(fn=cmd_spec_check)
    p = sub.add_parser("geomcheck", help="spiral geometry (GDS) versus model (simulation netlist)")
    p.add_argument("gds")
    p.add_argument("netlist")
    p.set_defaults(fn=cmd_geomcheck)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except (ValueError, KitError, FileNotFoundError, RuntimeError) as e:
        print(f"dutile: error: {str(e).splitlines()[0] if str(e) else type(e).__name__}", file=sys.stderr)
        return 2
    except ImportError as e:
        print(f"dutile: error: venv package missing: {e.name or e} (run `make venv`)", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("dutile: error: interrupted", file=sys.stderr)
        return 130
