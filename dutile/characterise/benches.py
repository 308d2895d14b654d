"""ngspice bench decks of the transistor-level DAC array driving the balun's simulation view.

Bench elements (ideal, outside the signed-off blocks): the 1.2 V supply VDD (its current is the
tile's supply current: array, latches, gate drivers, the bias branch's VBC generator, the DAC
current through the balun inductors, and IREF), IREF (the reference current into the tile's IREF
pin, fed from VDD, so the supply figure holds it, as docs/characterisation.md defines), the LO/LOB square
waves (20 ps edges), the enable pins (decoder replaced by its thermometer/binary outputs), the
load resistor RL (spec.rload) or the 50 ohm sp port.

Decks:
  tran_deck : one deck per (corner, MC run, chunk of codes); codes run one after the other with
              `alter` on the enable sources; settled window written by `wrdata`.
  sp_deck   : S22 at the RF output (ngspice `sp`, port at OUT) and the balun's in-situ path
              transfers (two `ac` runs, unit AC current into OUTP then OUTN), the DAC held
              static at a code with LO high (enabled cells steer into OUTP) or LO low (OUTN);
              the array is included in its static-latch bench view (static_latch_view:
              both retiming latches transparent, so the cells hold the code's state).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import kit
from ..array import netlist as an
from ..params import DacSpec, VDD

T_EDGE = 20e-12
WINDOW_PERIODS = 4         # LO periods in one Fourier window
# Settling (issue 14): each code's transient runs until two consecutive windows agree, checked
# every CHECK_STEP periods from SETTLE_MIN on, and stops at SETTLE_MAX periods (a count) at the
# latest.  The deck stops on half the tolerance (its own Fourier: ngspice `meas INTEG` on the
# simulator's time steps); post.settle_check judges the waveform with the full tolerance and a
# code that does not meet it is a failure (runner.Unsettled), never a figure.
SETTLE_MIN = 12            # first check of a deck's first code (from the operating point):
                           # windows [4, 8) and [8, 12) periods
SETTLE_NEXT = 8            # first check of a later code: windows [0, 4) and [4, 8) after its change
SETTLE_MAX = 96            # count bound (periods of one code)
CHECK_STEP = 2             # periods between checks
SETTLE_DB = 0.01           # amplitude agreement of two consecutive windows (dB)
SETTLE_DEG = 0.05          # phase agreement (deg)
# Largest time step of every transient deck (ngspice takes min(TSTEP, span/50) as its cap; the
# LO edges are 20 ps).  8 ps against 4 ps (docs/characterisation.md "Time step"): the extracted
# view at ss on codes 1 2 4 32 63 moves by at most 0.0003 dB in Pout, 0.008 LSB in INL, 0.045 deg
# in AM-PM, 0.07 dB in HD2 and 0.2 % in supply, every phase by the same 0.17 deg; the routed
# decoder's supply by 0.09 %; 1.7 times less CPU.  12 ps moved INL by 0.12 LSB: not taken.
TSTEP = 8e-12
# The routed-decoder bench (decoder_deck) reads mean supply currents over CLK periods and each
# code's amplitude against a delivery check: at 12 ps its decoder supply is within 0.14 % of 4 ps
# and its largest delivery error within 0.012 LSB (same table), for 0.45 of the 4 ps CPU.
DECODER_TSTEP = 12e-12


def balun_view(spec: DacSpec, build_root: Path | None = None) -> tuple[str, str]:
    """(simulation-view text, where it came from).  Order: the balun stage's extracted view
    build/<size>/balun/balun_extracted.spice (Magic C + our spiral models: the signed-off view),
    its schematic view balun_sim.spice; the balun stage's re-centred cache under build/; the
    balun tests' cached re-centred design (tests/cases/balun_2p5G.json) at 2.5 GHz / 50 ohm;
    else the balun design loop is run (slow)."""
    from ..balun import flow
    from ..balun.netlist import Balun
    root = Path(build_root) if build_root else Path(__file__).resolve().parents[2] / "build"
    for f in (root / spec.name / "balun" / "balun_extracted.spice", root / spec.name / "balun" / "balun_sim.spice"):
        if f.exists():
            return f.read_text(), str(f)
    repo = Path(__file__).resolve().parents[2]
    cands = [root / f"balun_cache_{spec.flo / 1e9:g}G_{spec.rload:g}ohm.json"]
    if abs(spec.flo - 2.5e9) < 1 and abs(spec.rload - 50) < 1e-9:
        cands.append(repo / "tests" / "cases" / "balun_2p5G.json")
    for c in cands:
        if c.exists():
            d = json.loads(c.read_text())
            # the post-layout values with their extraction overlay (Magic C on the named nets,
            # within 0.01-0.1 dB of the full extracted view: docs/balun.md), not the bare schematic
            # of values that were pre-distorted for the layout
            ovl = d.get("overlay") or None
            return Balun(flow.params_from_json(d["params"])).sim_view(parasitics=ovl), \
                f"{c} ({'post-layout values + extraction overlay' if ovl else 'schematic'})"
    d = flow.design_balun(spec.flo, spec.rload, spec.ifs, cache=cands[0])
    return Balun(d["params"]).sim_view(), "dutile.balun.flow.design_balun"


def _common(spec: DacSpec, arr: an.ArrayNetlist, corner: kit.Corner, mismatch: bool,
            array_file: str, balun_file: str | None) -> list[str]:
    """The bench around the array: supplies, reference current, LO/LOB, the array, and the
    balun from OUTP/OUTN to OUT (balun_file None: no balun, the outputs left to the caller)."""
    T = 1.0 / spec.flo
    L = [
        f"* dutile characterisation {spec.name} {corner.name}{' mismatch' if mismatch else ''}",
        corner.lib_lines(mismatch),
        f".include {array_file}",
        f"VDD vdd 0 {VDD}",
        f"IREF vdd iref {spec.iunit:.6e}",
        f"VLO lo 0 PULSE(0 {VDD} {T / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {T / 2 - T_EDGE:.6e} {T:.6e})",
        f"VLOB lob 0 PULSE({VDD} 0 {T / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {T / 2 - T_EDGE:.6e} {T:.6e})",
        f"XA outp outn vdd 0 iref lo lob {' '.join(p.lower() for p in arr.ports[7:])} {arr.top}",
    ]
    if balun_file is not None:
        L.insert(3, f".include {balun_file}")
        L.append("XB outp outn out vdd 0 balun")
    return L


def _fourier_sources(spec: DacSpec) -> list[str]:
    """Bench B-sources fc, fs: v(out) times cos / sin of the LO, read only by the settling loop."""
    w = 2 * math.pi * spec.flo
    return [f"BFC fc 0 V = v(out) * cos({w:.9e} * time)", f"BFS fs 0 V = v(out) * sin({w:.9e} * time)"]


def _en_sources(spec: DacSpec, code: int) -> list[str]:
    return [f"VE_{p} {p.lower()} 0 {VDD * v:g}" for p, v in an.code_levels(spec, code).items()]


def _alter(spec: DacSpec, code: int) -> list[str]:
    return [f"alter VE_{p} dc = {VDD * v:g}" for p, v in an.code_levels(spec, code).items()]


def settle_abs_tol(spec: DacSpec) -> float:
    """Agreement bound of code 0 (no carrier, no phase to compare): the vector change that the
    amplitude bound is at one LSB of the specification's least full-scale output (pout_fs limit
    into rload), in volts."""
    from .. import spec as specmod
    p_w = 1e-3 * 10 ** (float(specmod.by_id()["pout_fs"]["limit"]) / 10)
    lsb = math.sqrt(2 * spec.rload * p_w) / (2 ** spec.bits - 1)
    return lsb * (10 ** (SETTLE_DB / 20) - 1)


def _settle_loop(spec: DacSpec, code: int, out: str, first: bool) -> list[str]:
    """ngspice control lines for one code of a deck's transient.  The deck's codes follow one
    another in one transient (a code change is an `alter` of the enable sources at the stop
    where the previous code settled, as the DAC changes code; the first code starts from the
    operating point).  The run is stopped every CHECK_STEP periods from SETTLE_MIN (first code)
    or SETTLE_NEXT (later codes) periods after the code change on; the code is done when the
    last two WINDOW_PERIODS windows of v(out) agree within half of SETTLE_DB / SETTLE_DEG
    (code 0: half of settle_abs_tol), or at SETTLE_MAX periods.  Then the waveform so far is
    written (post.settle_check judges its last two windows with the full tolerance).
    Vectors: t0 = the code's start, tk = the stop, go / started = loop flags."""
    T = 1.0 / spec.flo
    W = WINDOW_PERIODS
    L = [f"let pk = {SETTLE_MIN if first else SETTLE_NEXT}", "let go = 1",
         "while go > 0",
         f"  let tk = t0 + pk * {T:.9e}", "  delete all", "  stop when time > $&tk"]
    if first:
        L += ["  if started = 0", f"    tran {TSTEP:.3e} $&tmax {(SETTLE_MIN - 2 * W) * T:.6e}",
              "    let started = 1", "  else", "    resume", "  end"]
    else:
        L += ["  resume"]
    L += [
          f"  let tb = tk - {W * T:.9e}", f"  let ta = tb - {W * T:.9e}",
          "  meas tran c1 INTEG v(fc) from=$&ta to=$&tb", "  meas tran s1 INTEG v(fs) from=$&ta to=$&tb",
          "  meas tran c2 INTEG v(fc) from=$&tb to=$&tk", "  meas tran s2 INTEG v(fs) from=$&tb to=$&tk",
          f"  let z1 = (c1 + j(s1)) * {2 / (W * T):.9e}", f"  let z2 = (c2 + j(s2)) * {2 / (W * T):.9e}"]
    if code == 0:
        L += [f"  let ok = mag(z2 - z1) <= {0.5 * settle_abs_tol(spec):.6e}"]
    else:
        L += ["  let r = z2 / z1",
              f"  let ok = (abs(db(r)) <= {0.5 * SETTLE_DB:g}) & (abs(ph(r)) <= {math.radians(0.5 * SETTLE_DEG):.6e})"]
    L += [f"  if ok | (pk >= {SETTLE_MAX})", "    let go = 0", "  else",
          f"    let pk = pk + {CHECK_STEP}", "  end", "end",
          f"wrdata {out} v(out) v(outp) v(outn) v(lo) i(vdd) i(vlo) i(vlob)",
          "let t0 = tk"]
    return L


def _settled_codes(spec: DacSpec, codes: list[int], tag: str) -> tuple[list[str], list[str]]:
    """The control lines that run `codes` one after the other (_settle_loop); returns (lines,
    output file per code)."""
    T = 1.0 / spec.flo
    L = ["let t0 = 0", "let started = 0", f"let tmax = {len(codes) * (SETTLE_MAX + 1) * T:.6e}"]
    outs = []
    for k, c in enumerate(codes):
        o = f"{tag}_c{c}.txt"
        outs.append(o)
        if k:
            L += _alter(spec, c)
        L += _settle_loop(spec, c, o, k == 0)
    return L + ["destroy all"], outs


def tran_deck(spec: DacSpec, arr: an.ArrayNetlist, corner: kit.Corner, codes: list[int],
              seed: int | None, array_file: str, balun_file: str, tag: str) -> tuple[str, list[str]]:
    """Steady-state transient for each code, run until settled (_settle_loop); returns
    (deck, [output file per code]).  Columns: time v(out) v(outp) v(outn) v(lo) i(vdd) i(vlo)
    i(vlob).  The two Fourier products fc, fs of v(out) are bench B-sources (ideal, outside
    the blocks) read only by the deck's settling check."""
    L = _common(spec, arr, corner, seed is not None, array_file, balun_file)
    L += [f"RL out 0 {spec.rload:g}"] + _en_sources(spec, codes[0]) + _fourier_sources(spec)
    L += [".control", "set wr_singlescale", "option numdgt=8"]
    if seed is not None:
        L += [f"let seed = {int(seed)}", "setseed $&seed", "reset"]
    C, outs = _settled_codes(spec, codes, tag)
    L += C + [".endc", ".end"]
    return "\n".join(L) + "\n", outs


def held_deck(spec: DacSpec, arr: an.ArrayNetlist, corner: kit.Corner, codes: list[int],
              array_file: str, tag: str) -> tuple[str, list[str]]:
    """Diagnosis bench (issue 14): the DAC with its switch drains held at VDD by two 0 V
    ammeters (no balun, no output swing); `out` is a bench B-source carrying
    rload x (i(OUTP) - i(OUTN)), so the same settling loop and Fourier reduction read the
    phase of the differential output current.  Same columns as tran_deck."""
    L = _common(spec, arr, corner, False, array_file, None)
    L[0] = f"* dutile held-drain bench {spec.name} {corner.name}"
    L += ["VHP vdd outp 0", "VHN vdd outn 0", f"BOUT out 0 V = {spec.rload:g} * (i(vhp) - i(vhn))"]
    L += _fourier_sources(spec) + _en_sources(spec, codes[0])
    L += [".control", "set wr_singlescale", "option numdgt=8"]
    C, outs = _settled_codes(spec, codes, tag)
    L += C + [".endc", ".end"]
    return "\n".join(L) + "\n", outs


# Static-latch bench view (sp / ac decks only).  A small-signal analysis needs one operating
# point, but each cell's retiming latches are clocked by LO: with LO held static, one of the two
# latches is in hold and its state is whatever the DC solver lands on (`.nodeset` does not hold
# it: ngspice's gmin stepping drops the hint, and the latch falls to 0 - seen on every cell).
# The bench view therefore ties the latches' clock gates so that both latches are transparent
# (QP = QN = EN); the NAND/driver chain and the switches still see the real LO/LOB levels.
# Only the transmission gates' gate connections change; every device stays as sized.
_STATIC_LATCH_GATE = {"MNAT": "VDD", "MPAT": "VSS", "MNAF": "VSS", "MPAF": "VDD",
                      "MNBT": "VDD", "MPBT": "VSS", "MNBF": "VSS", "MPBF": "VDD"}


def static_latch_view(array_text: str) -> str:
    """The array netlist with every switch cell's latches made transparent (bench view for the
    static sp/ac decks; never a signed-off netlist)."""
    import re
    pat = re.compile(r"^(x(" + "|".join(_STATIC_LATCH_GATE) + r")\s+\S+\s+)(\S+)(\s.*)$", re.M)
    out, n = pat.subn(lambda m: m.group(1) + _STATIC_LATCH_GATE[m.group(2)] + m.group(4), array_text)
    if n == 0:
        raise ValueError("static_latch_view: no latch transmission gate found in the array netlist")
    return out


def sp_deck(spec: DacSpec, arr: an.ArrayNetlist, corner: kit.Corner, code: int, lo_high: bool,
            array_file: str, balun_file: str, tag: str, fstart=0.5e9, fstop=5e9, npts=91):
    """S22 at OUT (port 1, z0 = rload) over fstart..fstop and the in-situ path transfers
    v(out)/i(OUTP), v(out)/i(OUTN) at the LO (load RL).  Outputs: <tag>_s22.txt
    (freq, re, im of S_1_1), <tag>_hp.txt, <tag>_hn.txt (freq, re, im of v(out))."""
    L = _common(spec, arr, corner, False, array_file, balun_file)
    # static LO: replace the pulses by levels
    lo, lob = (VDD, 0.0) if lo_high else (0.0, VDD)
    L = [l for l in L if not l.startswith(("VLO ", "VLOB "))]
    L += [f"VLO lo 0 {lo:g}", f"VLOB lob 0 {lob:g}"] + _en_sources(spec, code)
    L += [f"VP out 0 dc 0 ac 1 portnum 1 z0 {spec.rload:g}",
          # ngspice sp needs two ports: port 2 on an isolated dummy node (S11 is unaffected)
          f"VP2 pdummy 0 dc 0 ac 0 portnum 2 z0 {spec.rload:g}", f"RPD pdummy 0 {spec.rload:g}",
          "IACP 0 outp dc 0 ac 0", "IACN 0 outn dc 0 ac 0",
          ".control", "set wr_singlescale", "option numdgt=8",
          f"let Rbase = {spec.rload:g}",
          f"sp lin {npts} {fstart:.6e} {fstop:.6e}",
          f"wrdata {tag}_s22.txt real(S_1_1) imag(S_1_1)",
          "destroy all",
          # path transfers: the port as a plain 50 ohm-terminated node -> replace by RL
          f"alter VP ac = 0",
          f"alter IACP ac = 1",
          f"ac lin 1 {spec.flo:.6e} {spec.flo:.6e}",
          f"wrdata {tag}_hp.txt real(v(out)) imag(v(out))",
          "destroy all",
          f"alter IACP ac = 0",
          f"alter IACN ac = 1",
          f"ac lin 1 {spec.flo:.6e} {spec.flo:.6e}",
          f"wrdata {tag}_hn.txt real(v(out)) imag(v(out))",
          ".endc", ".end"]
    return "\n".join(L) + "\n", [f"{tag}_s22.txt", f"{tag}_hp.txt", f"{tag}_hn.txt"]


def yout_deck(spec: DacSpec, arr: an.ArrayNetlist, corner: kit.Corner, code: int, lo_high: bool,
              array_file: str, tag: str, vout: float = VDD) -> tuple[str, list[str]]:
    """Small-signal output admittance of the DAC at OUTP and OUTN (outputs held at `vout` by
    ideal sources, AC 1 V on one output at a time) at the LO, array in its static-latch view.
    Output <tag>_y.txt: columns re/im of Y_PP, Y_NP (AC on OUTP) then Y_NN, Y_PN (AC on OUTN)."""
    L = [f"* dutile DAC output admittance {spec.name} {corner.name} code {code} LO {'hi' if lo_high else 'lo'}",
         corner.lib_lines(), f".include {array_file}", f"VDD vdd 0 {VDD}",
         f"IREF vdd iref {spec.iunit:.6e}"]
    lo, lob = (VDD, 0.0) if lo_high else (0.0, VDD)
    L += [f"VLO lo 0 {lo:g}", f"VLOB lob 0 {lob:g}"] + _en_sources(spec, code)
    L += [f"XA outp outn vdd 0 iref lo lob {' '.join(p.lower() for p in arr.ports[7:])} {arr.top}",
          f"VOP outp 0 dc {vout:g} ac 1", f"VON outn 0 dc {vout:g} ac 0",
          ".control", "set wr_singlescale", "option numdgt=8",
          f"ac lin 1 {spec.flo:.6e} {spec.flo:.6e}",
          "let ypp = -i(vop)", "let ynp = -i(von)",
          "alter VOP ac = 0", "alter VON ac = 1",
          f"ac lin 1 {spec.flo:.6e} {spec.flo:.6e}",
          "let ynn = -i(von)", "let ypn = -i(vop)",
          f"wrdata {tag}_y.txt real(ac1.ypp) imag(ac1.ypp) real(ac1.ynp) imag(ac1.ynp) "
          "real(ynn) imag(ynn) real(ypn) imag(ypn)",
          ".endc", ".end"]
    return "\n".join(L) + "\n", [f"{tag}_y.txt"]


def decoder_spice(cdl_text: str) -> tuple[str, str, list[str]]:
    """The routed decoder's CDL (OpenROAD write_cdl -include_fillers) as an ngspice subcircuit:
    bus names D\\[i\\] -> D_i.  Returns (text, subcircuit name, port list)."""
    import re
    t = re.sub(r"\\\[(\d+)\\\]", r"_\1", cdl_text)
    t = re.sub(r"\n\+", " ", t)
    m = re.search(r"^\.SUBCKT (\S+) (.*)$", t, re.M | re.I)
    if not m:
        raise ValueError("decoder CDL: no .SUBCKT line")
    return t, m.group(1), m.group(2).split()


def decoder_deck(spec: DacSpec, arr: an.ArrayNetlist, corner: kit.Corner, codes: list[int],
                 array_file: str, balun_file: str, decoder_file: str, dec_name: str,
                 dec_ports: list[str], tag: str, clk_period: float, hold_cycles: int = 4) -> tuple[str, dict]:
    """Transient of the whole signal path with the decoder at transistor level (kit stdcell
    SPICE): binary code words into the routed decoder (CLK, RST_N, M, L), its T/B outputs onto
    the array's enable pins, array into the balun into RL.  Each code is applied at a CLK falling
    edge and held `hold_cycles` clocks; the decoder's supply is its own source VDDD (reported
    apart; the tile's supply is the sum).  Returns (deck, {"out": wrdata file, "windows": [(code,
    t0, t1)], ...}): each window is the last 4 LO periods before the next code reaches the
    output (2 CLK latency, docs/decoder.md)."""
    T = 1.0 / spec.flo
    tc = clk_period
    hold = hold_cycles * tc
    t_first = 2 * tc                                   # first code after two clocks of reset/code 0
    lsb, msb = spec.lsb, spec.msb
    L = _common(spec, arr, corner, False, array_file, balun_file)
    L.insert(2, f".include {kit.ref('sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}")
    L.insert(3, f".include {decoder_file}")
    L += [f"RL out 0 {spec.rload:g}", f"VDDD vddd 0 {VDD}",
          f"VCLK clk 0 PULSE(0 {VDD} {tc / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {tc / 2 - T_EDGE:.6e} {tc:.6e})",
          f"VRST rst_n 0 PWL(0 0 {tc / 4:.6e} 0 {tc / 4 + T_EDGE:.6e} {VDD})"]
    # code words: bit b of code k from t_first + k*hold (a CLK falling edge) for `hold`
    bits = [f"L_{i}" for i in range(lsb)] + [f"M_{i}" for i in range(msb)]
    for b, name in enumerate(bits):
        pts = ["0 0"]
        prev = 0.0
        for k, c in enumerate(codes):
            v = VDD * ((c >> b) & 1)
            t = t_first + k * hold
            pts.append(f"{t:.6e} {prev:g} {t + T_EDGE:.6e} {v:g}")
            prev = v
        L.append(f"V{name} {name.lower()} 0 PWL({' '.join(pts)})")
    conn = {p: p.lower() for p in dec_ports}
    conn.update({"VDD": "vddd", "VSS": "0", "CLK": "clk", "RST_N": "rst_n"})
    for j in range(spec.n_unary):
        conn[f"T_{j}"] = f"en_t{j}"
    for i in range(lsb):
        conn[f"B_{i}"] = f"en_b{i}"
    L.append(f"XDEC {' '.join(conn[p] for p in dec_ports)} {dec_name}")
    tstop = t_first + len(codes) * hold + 2 * tc
    out = f"{tag}.txt"
    L += [".control", "set wr_singlescale", "option numdgt=8",
          f"tran {DECODER_TSTEP:.3e} {tstop:.6e}",
          f"wrdata {out} v(out) v(outp) v(outn) v(lo) i(vdd) i(vddd)", ".endc", ".end"]
    wins = []
    for k, c in enumerate(codes):
        t_next = t_first + (k + 1) * hold + 1.5 * tc      # the next code reaches the cells' latches
        t1 = T * math.floor((t_next - 0.5 * T) / T)      # whole LO periods, half a period of margin
        wins.append((c, t1 - WINDOW_PERIODS * T, t1))
    return "\n".join(L) + "\n", {"out": out, "windows": wins, "tstop": tstop}
