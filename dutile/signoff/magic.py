"""Magic (kit tech file) on a GDS: parasitic-capacitance extraction and LEF abstract.

Magic runs headless with the kit's magicrc (kit.magicrc()).  `extresist` is not used: it
segfaults on spirals whose two port labels share a net; blocks with spirals take each spiral's
R and L from our own model (see dutile/spiral) and only C from Magic.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit


def _run_magic(script: str, run_dir: Path) -> str:
    kit.require_tool("magic")
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / "run.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    rc, log = kit.run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl)],
                           run_dir, run_dir / "magic.log", env=kit.spice_env())
    if rc != 0:
        raise RuntimeError(f"magic failed (exit {rc}); log: {run_dir / 'magic.log'}")
    return log


def extract_pex(gds: Path, topcell: str, run_dir: Path) -> Path:
    """Device + parasitic-capacitance netlist of `topcell` (hierarchical SPICE, all caps kept)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    out = run_dir / f"{topcell}_pex.spice"
    _run_magic(f"""gds read {gds}
load {topcell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
""", run_dir)
    if not out.exists():
        raise RuntimeError(f"magic wrote no extracted netlist for {topcell} (log: {run_dir / 'magic.log'})")
    return out


def write_lef(gds: Path, topcell: str, out: Path, run_dir: Path) -> Path:
    """LEF abstract of `topcell` (Magic `lef write -hide`: pins and obstructions only)."""
    gds, out, run_dir = Path(gds).resolve(), Path(out).resolve(), Path(run_dir).resolve()
    _run_magic(f"""gds read {gds}
load {topcell}
select top cell
lef write {out} -hide
""", run_dir)
    if not out.exists():
        raise RuntimeError(f"magic wrote no LEF for {topcell} (log: {run_dir / 'magic.log'})")
    return out
