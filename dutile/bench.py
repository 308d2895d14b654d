"""`make bench`: performance table (not a test).  Each block may provide
dutile/<block>/bench.py with bench() -> list of (what, seconds, note); this module runs them
and writes a short markdown table."""
from __future__ import annotations

import importlib
import os
import platform
import sys
import time
from pathlib import Path

BLOCKS = ["spiral", "unitcell", "switch", "balun", "decoder", "array", "characterise"]


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    out = Path(argv[0] if argv else "build/bench.md")
    rows = []
    for b in BLOCKS:
        try:
            mod = importlib.import_module(f"dutile.{b}.bench")
        except ModuleNotFoundError:
            continue
        t0 = time.time()
        for r in mod.bench():
            r = tuple(r) + ("",) * (3 - len(r))
            rows.append((b, *r[:3]))
        print(f"bench {b}: {time.time() - t0:.1f} s", flush=True)
    text = [f"# Dutile benchmark ({platform.node()}, {os.cpu_count()} cores, {time.strftime('%Y-%m-%d %H:%M')})", "",
            "| block | what | seconds | note |", "|---|---|---|---|"]
    text += [f"| {b} | {w} | {s:.3f} | {n} |" for b, w, s, n in rows]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
