"""The kit files the decoder flow reads, and the two Tcl files it writes from kit data.

Every path comes from dutile.kit (the one module that knows kit paths); nothing is taken
from any digital flow's own copies.  Kit files used (relative to $PDK_ROOT/ihp-sg13g2):

* libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, lef/sg13g2_stdcell.lef    tech and cell LEF
* libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds                          cell GDS
* libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{typ,slow,fast}_*.lib        Liberty
* libs.tech/klayout/tech/sg13g2.map                                       DEF -> GDS layer map
* libs.tech/librelane/sg13g2_stdcell/tracks.info                          routing tracks:
  one line per layer and axis, `<layer> X|Y <offset um> <pitch um>`
* libs.tech/librelane/config.tcl                                          layer RC:
  `dict set ::env(LAYERS_RC) "*" <layer> res|cap <value>` and
  `dict set ::env(VIAS_R) "*" <via> res <value>` (OpenROAD units: kOhm/um, pF/um, kOhm)
* libs.tech/librelane/sg13g2_stdcell/synth_exclude.cells, pnr_exclude.cells   dont-use lists

The flow writes kit_tracks.tcl (make_tracks) and kit_rc.tcl (set_layer_rc, set_wire_rc) into
its run folder; each line carries the kit file and line it came from.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit

STDCELL = "sg13g2_stdcell"
LIB_CORNERS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
               "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# project-specific dont-use additions on top of the kit's lists, cell -> reason (none today:
# the kit's synth_exclude.cells / pnr_exclude.cells hold every cell the flow excludes)
EXTRA_DONT_USE: dict[str, str] = {}


# --------------------------------------------------------------------------- paths
def sc(*parts) -> Path:
    """Path inside the kit's sg13g2_stdcell library (libs.ref/sg13g2_stdcell)."""
    return kit.ref(STDCELL, *parts)


def tech_lef() -> Path:
    return sc("lef", "sg13g2_tech.lef")


def cell_lef() -> Path:
    return sc("lef", "sg13g2_stdcell.lef")


def cell_gds() -> Path:
    return sc("gds", "sg13g2_stdcell.gds")


def liberty(corner: str) -> Path:
    return sc("lib", LIB_CORNERS[corner])


def def_map() -> Path:
    """DEF -> GDS layer map: libs.tech/klayout/tech/sg13g2.map."""
    return kit.tech("klayout", "tech", "sg13g2.map")


def tracks_info() -> Path:
    """libs.tech/librelane/sg13g2_stdcell/tracks.info."""
    return kit.tech("librelane", STDCELL, "tracks.info")


def librelane_config() -> Path:
    """libs.tech/librelane/config.tcl (LAYERS_RC, VIAS_R)."""
    return kit.tech("librelane", "config.tcl")


def _cite(path: Path, line: int | None = None) -> str:
    rel = f"$PDK_ROOT/{Path(path).relative_to(kit.pdk_root())}"
    return rel if line is None else f"{rel}:{line}"


def _num(path: Path, line: int, text: str) -> str:
    """`text` if it is a number, else a one-line KitError naming the kit file and line."""
    try:
        float(text)
    except ValueError:
        raise kit.KitError(f"{_cite(path, line)}: not a number: {text!r}") from None
    return text


def _need(path: Path) -> Path:
    if not path.exists():
        raise kit.KitError(f"kit file missing: {path} (set PDK_ROOT)")
    return path


def _complete(path: Path, table: dict, keys: tuple, what: str, lack: str) -> dict:
    """`table` if it has entries and each entry has every key; else a one-line KitError."""
    for name, d in table.items():
        if any(k not in d for k in keys):
            raise kit.KitError(f"{_cite(path)}: {name} lacks {lack}")
    if not table:
        raise kit.KitError(f"{_cite(path)}: no {what}")
    return table


# --------------------------------------------------------------------------- readers
def read_tracks() -> dict:
    """tracks.info -> {layer: {"x_offset", "x_pitch", "y_offset", "y_pitch": str (um, the
    kit's text), "lines": [line numbers]}}, in file order.  An X line gives the offset and
    pitch of the tracks laid out along x (make_tracks -x_offset/-x_pitch), a Y line those
    along y."""
    path = _need(tracks_info())
    out: dict = {}
    for i, line in enumerate(path.read_text().splitlines(), 1):
        s = line.split("#", 1)[0].split()
        if not s:
            continue
        if len(s) != 4 or s[1] not in ("X", "Y"):
            raise kit.KitError(f"{_cite(path, i)}: not '<layer> X|Y <offset> <pitch>': {line!r}")
        layer, axis, off, pitch = s[0], s[1], _num(path, i, s[2]), _num(path, i, s[3])
        d = out.setdefault(layer, {"lines": []})
        d[f"{axis.lower()}_offset"], d[f"{axis.lower()}_pitch"] = off, pitch
        d["lines"].append(i)
    return _complete(path, out, ("x_pitch", "y_pitch"), "tracks", "an X or a Y line")


_DICT_SET = re.compile(r'^dict\s+set\s+::env\((LAYERS_RC|VIAS_R)\)\s+"([^"]*)"\s+(\S+)\s+(res|cap)\s+(\S+)\s*$')


def read_rc() -> tuple[dict, dict]:
    """config.tcl -> (layers {layer: {"res": str, "cap": str, "lines": [..]}},
    vias {via: {"res": str, "lines": [..]}}), the entries of corner "*" (the kit's only one),
    commented lines skipped; values as the kit writes them."""
    path = _need(librelane_config())
    layers: dict = {}
    vias: dict = {}
    for i, line in enumerate(path.read_text().splitlines(), 1):
        m = _DICT_SET.match(line.strip())
        if not m or m.group(2) != "*":
            continue
        table, _, name, what, val = m.groups()
        _num(path, i, val)
        d = (layers if table == "LAYERS_RC" else vias).setdefault(name, {"lines": []})
        d[what] = val
        d["lines"].append(i)
    return _complete(path, layers, ("res", "cap"), "LAYERS_RC entries", "res or cap"), vias


def exclude_file(name: str) -> Path:
    """libs.tech/librelane/sg13g2_stdcell/<name> (synth_exclude.cells, pnr_exclude.cells)."""
    return kit.tech("librelane", STDCELL, name)


def _read_cells(name: str) -> list[str]:
    path = _need(exclude_file(name))
    cells: list[str] = []
    for line in path.read_text().splitlines():
        c = line.split("#", 1)[0].strip()
        if c and c not in cells:
            cells.append(c)
    return cells


def _with_extra(cells: list[str]) -> list[str]:
    return cells + [c for c in EXTRA_DONT_USE if c not in cells]


def synth_dont_use() -> list[str]:
    """The kit's libs.tech/librelane/sg13g2_stdcell/synth_exclude.cells + EXTRA_DONT_USE."""
    return _with_extra(_read_cells("synth_exclude.cells"))


def pnr_dont_use() -> list[str]:
    """The kit's libs.tech/librelane/sg13g2_stdcell/pnr_exclude.cells + EXTRA_DONT_USE."""
    return _with_extra(_read_cells("pnr_exclude.cells"))


# --------------------------------------------------------------------------- writers
def write_tracks_tcl(path: Path) -> Path:
    """make_tracks for every layer of the kit's tracks.info, the kit's numbers unchanged."""
    src = tracks_info()
    lines = [f"# routing tracks from the kit: {_cite(src)}",
             f"#   ({src}; per layer: X offset/pitch -> -x_offset/-x_pitch, Y -> -y_*, um)",
             "# written by dutile.decoder.kitfiles.write_tracks_tcl"]
    for layer, d in read_tracks().items():
        lines.append(f"make_tracks {layer} -x_offset {d['x_offset']} -x_pitch {d['x_pitch']} "
                     f"-y_offset {d['y_offset']} -y_pitch {d['y_pitch']}"
                     f"    ;# tracks.info lines {','.join(map(str, d['lines']))}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def wire_rc(routing_layers) -> tuple[float, float]:
    """Wire RC for the placement estimate of signal and clock nets, derived from the kit:
    the arithmetic mean of the kit's LAYERS_RC res and cap over the layers the flow routes
    on (pnr.tcl.tmpl set_routing_layers, the same for signal and clock).  The kit gives no
    wire RC of its own."""
    layers, _ = read_rc()
    miss = [l for l in routing_layers if l not in layers]
    if miss:
        raise kit.KitError(f"{_cite(librelane_config())}: no LAYERS_RC for routing layer(s) {miss}")
    n = len(routing_layers)
    return (sum(float(layers[l]["res"]) for l in routing_layers) / n,
            sum(float(layers[l]["cap"]) for l in routing_layers) / n)


def write_rc_tcl(path: Path, routing_layers) -> Path:
    """set_layer_rc (every LAYERS_RC layer, every VIAS_R via) with the kit's numbers, and
    set_wire_rc -signal / -clock from wire_rc(routing_layers)."""
    src = librelane_config()
    layers, vias = read_rc()
    lines = [f"# layer and via RC from the kit: {_cite(src)}",
             f"#   ({src}; LAYERS_RC res kOhm/um, cap pF/um; VIAS_R res kOhm per cut)",
             "# written by dutile.decoder.kitfiles.write_rc_tcl"]
    for name, d in layers.items():
        lines.append(f"set_layer_rc -layer {name} -resistance {d['res']} -capacitance {d['cap']}"
                     f"    ;# config.tcl lines {','.join(map(str, d['lines']))}")
    for name, d in vias.items():
        if "res" in d:
            lines.append(f"set_layer_rc -via {name} -resistance {d['res']}"
                         f"    ;# config.tcl line {d['lines'][0]}")
    r, c = wire_rc(routing_layers)
    rl = " ".join(routing_layers)
    lines += [f"# wire RC (placement estimate): mean of the LAYERS_RC lines above over the routing",
              f"# layers {rl} (set_routing_layers -signal and -clock); the kit gives none itself",
              f"set_wire_rc -signal -resistance {r:.6E} -capacitance {c:.6E}",
              f"set_wire_rc -clock -resistance {r:.6E} -capacitance {c:.6E}"]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
