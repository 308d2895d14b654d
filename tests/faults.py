"""Planted faults: patches under tests/faults/ applied to a copy of a generated view or of a
product module.

A planted fault is never a switch or a function of the product (dutile/): it is a unified diff,
whose first lines say it is a deliberate test bug, applied here with GNU patch (no fuzz) to a
copy of the text the product generated or of a product source file.  A patch that does not
apply exactly - the product changed under it - fails the test that uses it, with patch's own
message."""
from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

FAULTS = Path(__file__).resolve().parent / "faults"


def apply(name: str, text: str, target: str = "array.sp") -> str:
    """`text` (a copy of a generated view, written as `target`) with tests/faults/<name>.patch
    applied; AssertionError naming the patch when it does not apply exactly."""
    patch = FAULTS / f"{name}.patch"
    head = patch.read_text().splitlines()[0]
    assert head.startswith("DELIBERATE TEST BUG"), f"{patch}: first line must say it is a deliberate test bug"
    with tempfile.TemporaryDirectory(prefix="dutile-fault-") as d:
        f = Path(d) / target
        f.write_text(text)
        r = subprocess.run(["patch", "--fuzz=0", "--no-backup-if-mismatch", "-s", "-p0", "-i", str(patch)],
                           cwd=d, capture_output=True, text=True)
        assert r.returncode == 0, f"{patch.name} does not apply: {(r.stdout + r.stderr).strip()[:300]}"
        out = f.read_text()
    assert out != text, f"{patch.name} changed nothing"
    return out
