"""Sign-off every block calls: kit KLayout DRC and LVS, Magic extraction, LEF."""
from .drc import run_drc, DrcResult  # noqa: F401
from .lvs import run_lvs, LvsResult  # noqa: F401
from .magic import extract_pex, write_lef  # noqa: F401
