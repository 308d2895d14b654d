"""The kit module: corners, layer table, parallel PCell-library loads."""
import subprocess
import sys

import pytest

from dutile import kit
from tests.conftest import ROOT


def test_corner_sets_and_lib_lines():
    assert [c.name for c in kit.parse_corners("default")] == ["tt-typ-typ", "ff-bcs-bcs", "ss-wcs-wcs"]
    assert len(kit.parse_corners("full")) == 27
    assert kit.parse_corner("ss").lib_lines(mismatch=True).splitlines() == [
        ".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerCAP.lib cap_wcs_mismatch", ".lib cornerRES.lib res_wcs_mismatch"]
    with pytest.raises(ValueError):
        kit.parse_corner("tt-typ-hot")


def test_layers_from_kit_table():
    assert kit.layer("TopMetal2") == (134, 0)
    assert kit.layer("IND") == (27, 0) and kit.layer("IND", "pin") == (27, 2) and kit.layer("IND", "text") == (27, 25)


def test_parallel_pcell_library_loads():
    """The kit library writes <module>_pre.py into the temp dir while importing; kit.pcell_library
    gives each process its own, so 8 processes loading at once all succeed (they raced before)."""
    code = "from dutile import kit; ly = kit.new_layout(); kit.pcell(ly, 'nmos', w='1u', l='0.13u'); print('ok')"
    env = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", **{k: v for k, v in __import__("os").environ.items()
                                                               if k in ("PDK_ROOT", "HOME")}}
    ps = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           env=env) for _ in range(8)]
    outs = [p.communicate(timeout=300)[0].strip().splitlines()[-1:] for p in ps]
    assert all(o == ["ok"] for o in outs), outs
