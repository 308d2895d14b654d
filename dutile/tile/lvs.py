"""LVS netlist of the tile, composed from the two blocks' own LVS views:

  * the array's LVS view (dutile/array/lvs.py, written by the array stage as <array top>.cdl):
    its preamble (kit stdcell CDL include, the decoder's routed CDL subcircuit) is kept as is,
    the body of its top subcircuit goes flat into the tile's subcircuit (every net name of the
    array is already the array-wide name);
  * the balun's LVS view (dutile/balun/netlist.py Balun(...).lvs_view, written by the balun
    stage as balun_lvs.spice): its body goes flat into the tile, its internal nets prefixed
    `balun_`; its substrate net SUB is the tile's substrate, which the array's guard ring and
    every unit cell's ptap tie to VSS, so SUB -> VSS.

OUTP and OUTN become internal nets of the tile (the routed connection).  The tile's ports are
the array's ports without OUTP/OUTN, plus the balun's RF output OUT.
"""
from __future__ import annotations

import re
from pathlib import Path


MODELS = {"cap_cmim", "rppd", "rsil", "rhigh", "ptap1", "ntap1", "inductor", "inductor2",
          "inductor3", "sg13_lv_nmos", "sg13_lv_pmos"}


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def split_subckt(text: str, name: str) -> tuple[list[str], list[str], list[str]]:
    """(lines before `.SUBCKT name`, its ports, its body lines) of a SPICE/CDL text."""
    lines = _logical_lines(text)
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == name:
            for j in range(i + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].upper() == ".ENDS":
                    return lines[:i], f[2:], lines[i + 1:j]
            raise ValueError(f"tile lvs: .SUBCKT {name} has no .ENDS")
    raise ValueError(f"tile lvs: no .SUBCKT {name}")


def _rename(line: str, nets: dict) -> str:
    """Rename node fields of one element line (M/C/R/X/L and numbered inductor cards): every
    whitespace field that is exactly a key of `nets` and carries no '='."""
    f = line.split()
    if not f or f[0].startswith("*"):
        return line
    return " ".join([f[0]] + [nets.get(t, t) if "=" not in t else t for t in f[1:]])


def ports(array_ports: list[str]) -> list[str]:
    return [p for p in array_ports if p not in ("OUTP", "OUTN")] + ["OUT"]


def netlist(top: str, array_cdl: Path, array_top: str, balun_lvs: Path,
            balun_top: str = "balun") -> str:
    pre, aports, abody = split_subckt(Path(array_cdl).read_text(), array_top)
    _, bports, bbody = split_subckt(Path(balun_lvs).read_text(), balun_top)
    for n in ("OUTP", "OUTN", "VDD", "VSS"):
        if n not in aports or n not in bports:
            raise ValueError(f"tile lvs: port {n} missing from the array or the balun view")
    if "OUT" not in bports:
        raise ValueError("tile lvs: the balun view has no OUT port")
    ren = {}
    for ln in bbody:
        f = ln.split()
        if not f or f[0].startswith("*") or f[0].startswith("."):
            continue
        # nodes: the fields before the first model / parameter field
        nn = next((i for i, t in enumerate(f[1:]) if "=" in t or t.lower() in MODELS), None)
        if nn is None:
            raise ValueError(f"tile lvs: unexpected balun element line: {ln}")
        for t in f[1:1 + nn]:
            if t == "SUB":
                ren[t] = "VSS"
            elif t not in bports:
                ren[t] = f"balun_{t}"
    out = [f"* LVS view of the tile {top} (dutile.tile.lvs): array {array_top} + balun {balun_top}"]
    out += [ln for ln in pre if not ln.startswith("*") or ln.startswith("*.")]
    out.append(f".SUBCKT {top} {' '.join(ports(aports))}")
    out.append(f"* --- array {array_top} (its LVS view, flat)")
    out += abody
    out.append(f"* --- balun {balun_top} (its LVS view, flat; internal nets prefixed, SUB = VSS)")
    out += [_rename(ln, ren) for ln in bbody if ln.strip() and not ln.startswith("*")]
    out += [".ENDS", ""]
    return "\n".join(out)


def write(path: Path, *a, **kw) -> Path:
    path = Path(path)
    path.write_text(netlist(*a, **kw))
    return path
