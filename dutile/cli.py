"""dutile command line: build, hand, spec, spec-check.

Every input error is printed as one line `dutile: error: ...` with exit status 2.
A build stopped by SIGTERM or SIGINT prints one such line and exits 128 + the signal number,
leaving no partial stage folder and no tool running.
"""
from __future__ import annotations

import argparse
import os
import re
import signal
import sys
import threading
import time
from pathlib import Path

from .kit import KitError, ToolInterrupted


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
    from .kit import parse_corners
    ok, text = spectab.check(spectab.load(), Path(a.results), corners=parse_corners(a.corners))
    print(text)
    return 0 if ok else 1


def cmd_unmet(a) -> int:
    from . import unmet
    rows = unmet.load(Path(a.file)) if a.file else unmet.load()
    print(unmet.render(rows))
    if a.release:
        held = unmet.blocking(rows)
        if held:
            print(f"dutile: error: no release: {len(held)} unmet rows not shown out of reach: "
                  + ", ".join(r["id"] for r in held), file=sys.stderr)
            return 1
    return 0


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
    p = sub.add_parser("hand", help="print the hand analysis beside the specification table")
    _spec_args(p)
    p.add_argument("--doc", default=None, help="also write the explained analysis to this markdown file")
    p.set_defaults(fn=cmd_hand)
    p = sub.add_parser("spec", help="print the specification table")
    p.set_defaults(fn=cmd_spec)
    p = sub.add_parser("spec-check", help="hold measured results against the specification table (spec/spec.yaml)",
                       description="Hold a results file against each row's limit in the specification "
                                   "table (spec/spec.yaml): exit 0 when every row passes, 1 on a FAIL, "
                                   "2 on a results file or table that cannot be read.")
    p.add_argument("results", help="results file (JSON or YAML)")
    p.add_argument("--corners", default="default",
                   help="the corner set every per-corner row must hold: default|typ|full|tt,ff,ss|tt-typ-typ,...")
    p.set_defaults(fn=cmd_spec_check)
    p = sub.add_parser("unmet", help="print the unmet list (spec/unmet.yaml) and its count")
    p.add_argument("--release", action="store_true",
                   help="exit 1 naming the rows that hold a release (all but out-of-reach rows)")
    p.add_argument("--file", default=None, help="the list to read (default spec/unmet.yaml)")
    p.set_defaults(fn=cmd_unmet)
    p = sub.add_parser("geomcheck", help="spiral geometry (GDS) versus model (simulation netlist)")
    p.add_argument("gds")
    p.add_argument("netlist")
    p.set_defaults(fn=cmd_geomcheck)
    a = ap.parse_args(_join_negative_values(sys.argv[1:] if argv is None else list(argv)))
    with _Unwind() as uw:
        try:
            return a.fn(a)
        except BaseException as e:
            if uw.signals or isinstance(e, (KeyboardInterrupt, _Interrupted)):
                sig = uw.signals[0] if uw.signals else signal.SIGINT
                uw.settle()
                tool = f" ({e})" if isinstance(e, ToolInterrupted) else ""
                return uw.last_line(f"interrupted by {signal.Signals(sig).name}{tool}; the running "
                                    f"stage was discarded, earlier outputs are kept", 128 + sig)
            if isinstance(e, ImportError):
                return uw.last_line(f"venv package missing: {e.name or e} (run `make venv`)", 2)
            if isinstance(e, (ValueError, KitError, OSError, RuntimeError)):
                return uw.last_line(str(e).splitlines()[0] if str(e).strip() else type(e).__name__, 2)
            raise


# ---- argv: a negative number is the value of the option before it ----------------------
# argparse reads `--flo -2.5G` as two options ("expected one argument"); joined as
# `--flo=-2.5G` the value reaches make_spec, which names the range it is outside.
_VALUE_OPTS = ("--bits", "--msb", "--iunit", "--flo", "--rload")
_NEGATIVE = re.compile(r"-\.?\d")


def _join_negative_values(argv: list[str]) -> list[str]:
    out, i = [], 0
    while i < len(argv):
        t = argv[i]
        if t == "--":
            return out + argv[i:]
        if (t.startswith("--") and len(t) > 2 and "=" not in t and any(o.startswith(t) for o in _VALUE_OPTS)
                and i + 1 < len(argv) and _NEGATIVE.match(argv[i + 1])):
            out.append(f"{t}={argv[i + 1]}")
            i += 2
            continue
        out.append(t)
        i += 1
    return out


# ---- SIGTERM / SIGINT: unwind, so every stage removes its temporary folder ----------------
# Python's default SIGTERM ends the process without cleanup.  The first signal raises
# _Interrupted in the main thread (run_stage discards its folder, kit.run_tool ends its tool)
# and starts a reaper that ends every tool this process started, so that worker threads
# waiting on a tool return too; main() then waits for those threads and removes what they
# wrote after the stage was discarded.  A second signal, or a process still running GRACE
# seconds after the first, ends at once (temporary folders removed, tools killed).
GRACE = 30.0


class _Interrupted(BaseException):
    """SIGTERM / SIGINT received (a BaseException: `except Exception` in a stage lets it pass)."""


def _end_tools(sig=signal.SIGTERM) -> int:
    """Signal every process this one started and their descendants (a tool started by
    kit.run_tool runs under setsid: its whole process group); return how many were left."""
    try:
        import psutil
        procs = psutil.Process().children(recursive=True)
    except Exception:  # noqa: BLE001  psutil missing or the table changed under us
        return 0
    left = 0
    for p in procs:
        try:
            if p.status() == psutil.STATUS_ZOMBIE:
                continue
            left += 1
            if os.getpgid(p.pid) == p.pid:
                os.killpg(p.pid, sig)
            else:
                os.kill(p.pid, sig)
        except (OSError, psutil.Error):
            pass
    return left


def _abandon_stages() -> None:
    build = sys.modules.get(f"{__package__}.build")
    if build is not None:
        build.abandon()


class _Unwind:
    """While a command runs (main thread only): SIGTERM and SIGINT raise _Interrupted."""

    def __enter__(self):
        self.signals: list[int] = []
        self.t_signal = None
        self.stop = threading.Event()
        self.printed = threading.Lock()
        self.saved = {}
        if threading.current_thread() is threading.main_thread():
            for s in (signal.SIGTERM, signal.SIGINT):
                self.saved[s] = signal.signal(s, self.on_signal)
        return self

    def __exit__(self, *exc):
        self.stop.set()
        for s, h in self.saved.items():
            signal.signal(s, h)
        return False

    def last_line(self, msg: str, rc: int) -> int:
        """Print the one error line, once (the main thread and the reaper may both get here)."""
        if self.printed.acquire(blocking=False):
            print(f"dutile: error: {msg}", file=sys.stderr, flush=True)
        return rc

    def on_signal(self, signum, frame):
        self.signals.append(signum)
        if len(self.signals) > 1:
            self.hard_exit()
        self.t_signal = time.monotonic()
        threading.Thread(target=self.reaper, name="dutile-reaper", daemon=True).start()
        raise _Interrupted(signum)

    def reaper(self) -> None:
        while not self.stop.wait(0.1):
            age = time.monotonic() - self.t_signal
            if age > GRACE:
                self.hard_exit()
            _end_tools(signal.SIGTERM if age < 3 else signal.SIGKILL)

    def settle(self) -> None:
        """After the stack unwound: wait (reaper running) for the worker threads still ending
        their work, then remove what they wrote into discarded stage folders."""
        if self.t_signal is not None:
            for t in threading.enumerate():
                if t is not threading.current_thread() and not t.daemon:
                    t.join(max(0.0, self.t_signal + GRACE - time.monotonic()))
        _abandon_stages()

    def hard_exit(self) -> None:
        try:
            sys.setswitchinterval(60.0)   # worker threads rarely get to start another tool now
            for _ in range(40):           # until no tool is left (one may start while we kill)
                if not _end_tools(signal.SIGKILL):
                    break
                time.sleep(0.05)
            _abandon_stages()
        finally:
            sig = self.signals[0]
            self.last_line(f"interrupted by {signal.Signals(sig).name}; the running stage was "
                           f"discarded (forced exit)", 0)
            os._exit(128 + sig)
