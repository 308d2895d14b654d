"""Sign-off every block calls: kit KLayout DRC and LVS, Magic extraction, LEF."""
from .drc import run_drc, DrcResult  # noqa: F401
from .lvs import run_lvs, LvsResult  # noqa: F401
